#!/usr/bin/env python3
# ============================================================================
# make_burst_pattern.py : writes burst_pattern.inc (preamble, PRBS7)
# ============================================================================
"""Writes the burst's source: 1.244 Gb/s, 1010 preamble until the sequencer
holds, then PRBS7 (x^7 + x^6 + 1), 40 mVppd differential about 1.4 V, 50 ps
edges.  Run from the project root: python3 benches/make_burst_pattern.py
[--preamble-bits N --total-bits N --out FILE]; the defaults write the burst
bench's pattern, the demo's is
--preamble-bits 520 --total-bits 780 --out benches/burst_demo_pattern.inc"""
import argparse

RATE = 1.244e9
PREAMBLE_BITS = 600          # 482 ns: past HOLD at every corner
TOTAL_BITS = 1617            # 1.3 us
SWING = 0.040                # V peak-to-peak, differential
COMMON = 1.4
EDGE = 50e-12


def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def points(bits, sign):
    period, level = 1 / RATE, []
    for index, bit in enumerate(bits):
        value = COMMON + sign * (SWING / 4 if bit else -SWING / 4)
        start = index * period
        if not level or level[-1][1] != value:
            if level:
                level.append((start, level[-1][1]))
            level.append((start + EDGE, value))
    if level[0][0] != 0:
        level.insert(0, (0.0, level[0][1]))
    return level


def main(argv=None):
    parser = argparse.ArgumentParser(description="burst source: 1010 preamble, then PRBS7")
    parser.add_argument("--preamble-bits", type=int, default=PREAMBLE_BITS)
    parser.add_argument("--total-bits", type=int, default=TOTAL_BITS)
    parser.add_argument("--out", default="benches/burst_pattern.inc")
    args = parser.parse_args(argv)
    if not 0 < args.preamble_bits < args.total_bits:
        parser.error("need 0 < --preamble-bits < --total-bits")
    name = args.out.rsplit("/", 1)[-1]
    bits = [(index + 1) % 2 for index in range(args.preamble_bits)]
    bits += prbs7(args.total_bits - args.preamble_bits)
    lines = [f"* {name} : written by benches/make_burst_pattern.py, do not edit",
             f"* {args.preamble_bits} bits of 1010 preamble, then PRBS7; {len(bits)} bits at {RATE:g} b/s"]
    for name, node, sign in (("vsp", "srcp", 1), ("vsn", "srcn", -1)):
        pairs = " ".join(f"{time:.6e} {value:.4f}" for time, value in points(bits, sign))
        words, line, out = pairs.split(" "), "", []
        for index in range(0, len(words), 8):
            out.append("+ " + " ".join(words[index:index + 8]))
        lines.append(f"{name} {node} 0 pwl(")
        lines += out
        lines.append("+ )")
    with open(args.out, "w") as file:
        file.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
