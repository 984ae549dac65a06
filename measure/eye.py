# ============================================================================
# eye.py : inner eye opening around 0 V of a burst
# ============================================================================
"""Usage: python3 measure/eye.py FILE --rate 1.244e9 --start-ns 600 [--prbs 7]

FILE (wrdata): time [s], v_in [V] (source emf, differential), v_out [V]
(differential at the load).  The bit grid comes from the source's zero
crossings after --start-ns; each bit is the sign of v_in at its centre, and
only bits centred after --start-ns count.  Latency: the delay (0 to 20 ns,
1/32 UI steps) whose samples of v_out correlate most with the bits; a
negative best correlation is an inverted chain, reported with a closed eye.
At 32 phases across the UI: opening = min(v_out of 1-bits) - max(v_out of
0-bits) where 0 V lies between them, else 0.  Prints eye_mv (best phase),
eye_phase_ui (from the output bit's start), latency_ns, bits, polarity (sign
of the best correlation).
--prbs N also checks that the bits repeat every 2^N - 1.
"""
import argparse
import sys

import numpy as np

import sweepfile

LATENCY_MAX = 20e-9
PHASES = 32
FEWEST_BITS = 50
FEWEST_EDGES = 10
EDGE_SPREAD = 0.9   # length of the mean edge phasor: 1 when every edge sits on the bit grid


def peak(values):
    """Index of the largest value; on a flat top (ideal edges) the middle of its first run."""
    first = int(np.argmax(values))
    lower = np.flatnonzero(values[first:] < values[first] * (1 - 1e-9))
    return first + ((int(lower[0]) if lower.size else values.size - first) - 1) // 2


def bit_centres(time, source, rate, start):
    """Centres of the source's bits after start, from its zero crossings."""
    unit = 1 / rate
    high = source > 0
    change = np.flatnonzero(high[:-1] != high[1:])
    change = change[time[change] >= start]
    if change.size < FEWEST_EDGES:
        raise ValueError(f"{change.size} source edges after {start * 1e9:g} ns, at least {FEWEST_EDGES} needed")
    share = source[change] / (source[change] - source[change + 1])
    edges = time[change] + share * (time[change + 1] - time[change])
    phasor = np.exp(2j * np.pi * edges / unit).mean()
    if abs(phasor) < EDGE_SPREAD:
        raise ValueError(f"the source's edges do not fall on a {rate:g} b/s grid "
                         f"(phase coherence {abs(phasor):.2f}): wrong --rate?")
    edge = (np.angle(phasor) / (2 * np.pi) % 1) * unit
    first = np.ceil((start - edge) / unit - 0.5)
    last = np.floor((time[-1] - edge) / unit - 0.5)
    return edge + (np.arange(first, last + 1) + 0.5) * unit


def eye(time, source, output, rate=1.244e9, start=600e-9, prbs=None):
    """Figures of a burst as a dict: eye_mv, eye_phase_ui, latency_ns, bits, polarity."""
    time, source, output = (np.asarray(trace, dtype=float) for trace in (time, source, output))
    if not time.size == source.size == output.size:
        raise ValueError("traces of unequal length")
    if not all(np.isfinite(trace).all() for trace in (time, source, output)):
        raise ValueError("NaN or inf in the traces")
    if time.size < 10:
        raise ValueError(f"{time.size} points, too few for a burst")
    sweepfile.check_rising(time, "time")
    unit = 1 / rate
    centres = bit_centres(time, source, rate, start)
    levels = np.interp(centres, time, source)
    faint = np.abs(levels) < 0.5 * np.median(np.abs(levels))
    if faint.any():
        raise ValueError(f"the source is silent or mid-edge at the bit centred at "
                         f"{centres[faint][0] * 1e9:.3f} ns")
    bits = levels > 0
    if prbs:
        period = 2 ** prbs - 1
        if bits.size <= period:
            raise ValueError(f"{bits.size} bits after {start * 1e9:g} ns: too few to check a PRBS{prbs} period")
        if (bits[period:] != bits[:-period]).any():
            raise ValueError(f"the source's bits do not repeat every {period}: not PRBS{prbs} at {rate:g} b/s")
    # latency: one set of bits for every delay, so the correlations compare
    usable = centres + LATENCY_MAX + unit / 2 <= time[-1]
    if usable.sum() < FEWEST_BITS:
        raise ValueError(f"{usable.sum()} bits after {start * 1e9:g} ns leave room for the "
                         f"{LATENCY_MAX * 1e9:g} ns latency search; at least {FEWEST_BITS} needed")
    delays = np.arange(0, LATENCY_MAX + unit / 64, unit / 32)
    samples = np.interp(centres[usable][:, None] + delays[None, :], time, output)
    signs = np.where(bits[usable], 1.0, -1.0)
    correlation = ((samples - samples.mean(axis=0)) * (signs - signs.mean())[:, None]).mean(axis=0)
    best = peak(np.abs(correlation))
    latency = delays[best]
    polarity = int(np.sign(correlation[best]))
    counted = centres + latency + unit / 2 <= time[-1]
    count = int(counted.sum())
    ones = bits[counted]
    if ones.all() or not ones.any():
        raise ValueError("the source sends one level only")
    phases = np.arange(PHASES) / PHASES
    values = np.interp(centres[counted][:, None] + latency + (phases[None, :] - 0.5) * unit, time, output)
    lowest_one = values[ones].min(axis=0)
    highest_zero = values[~ones].max(axis=0)
    opening = np.where((highest_zero < 0) & (lowest_one > 0), lowest_one - highest_zero, 0.0)
    if polarity <= 0:
        kind = "negatively: an inverted chain" if polarity else "not at all"
        print(f"eye.py: note: v_out correlates {kind} with the bits ({correlation[best]:.3g} V "
              f"at {latency * 1e9:.3f} ns), eye closed", file=sys.stderr)
        opening[:] = 0.0
    phase = peak(opening)
    return {"eye_mv": float(opening[phase] * 1e3), "eye_phase_ui": float(phases[phase]),
            "latency_ns": float(latency * 1e9), "bits": count, "polarity": polarity}


def measure(path, rate=1.244e9, start=600e-9, prbs=None):
    return sweepfile.measured(path, 2, lambda time, source, output: eye(time, source, output, rate, start, prbs))


def main(argv=None):
    parser = argparse.ArgumentParser(description="inner eye opening around 0 V of a burst")
    parser.add_argument("file", help="wrdata file: time, v_in, v_out")
    parser.add_argument("--rate", type=float, required=True, help="bit rate [b/s]")
    parser.add_argument("--start-ns", type=float, required=True, help="count bits centred after this time")
    parser.add_argument("--prbs", type=int, help="check the bits repeat every 2^N - 1")
    args = parser.parse_args(argv)
    if not args.rate > 0 or not args.start_ns >= 0 or args.prbs is not None and not 2 <= args.prbs <= 31:
        parser.error("--rate must be positive, --start-ns not negative, --prbs 2 to 31")
    return sweepfile.run(lambda: measure(args.file, args.rate, args.start_ns * 1e-9, args.prbs))


if __name__ == "__main__":
    sys.exit(main())
