#!/usr/bin/env python3
# ============================================================================
# make_burst_pattern.py : writes burst_pattern.inc (preamble, PRBS7)
# ============================================================================
"""Writes the burst's source: 1.244 Gb/s, 1010 preamble until the sequencer
holds, then PRBS7 (x^7 + x^6 + 1), 40 mVppd differential about 1.4 V, 50 ps
edges.  Run from the project root: python3 benches/make_burst_pattern.py"""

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


def main():
    bits = [(index + 1) % 2 for index in range(PREAMBLE_BITS)]
    bits += prbs7(TOTAL_BITS - PREAMBLE_BITS)
    lines = ["* burst_pattern.inc : written by benches/make_burst_pattern.py, do not edit",
             f"* {PREAMBLE_BITS} bits of 1010 preamble, then PRBS7; {len(bits)} bits at {RATE:g} b/s"]
    for name, node, sign in (("vsp", "srcp", 1), ("vsn", "srcn", -1)):
        pairs = " ".join(f"{time:.6e} {value:.4f}" for time, value in points(bits, sign))
        words, line, out = pairs.split(" "), "", []
        for index in range(0, len(words), 8):
            out.append("+ " + " ".join(words[index:index + 8]))
        lines.append(f"{name} {node} 0 pwl(")
        lines += out
        lines.append("+ )")
    with open("benches/burst_pattern.inc", "w") as file:
        file.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
