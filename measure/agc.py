# ============================================================================
# agc.py : settling, level and release of the AGC's bursts
# ============================================================================
"""Usage: python3 measure/agc.py FILE [FILE ...] [--rate 1.244e9] [--target 0.4]

Each FILE (wrdata): time [s], v_load [V] (differential at the AC-coupled
load), v_pins [V] (differential at the pins), v_acq [V] (the ACQ control),
v_reacq [V] (the REACQ input), while the input carries a chain of bursts of
a 1010 preamble at --rate.

Amplitude (peak-to-peak of v_load) and offset (mean of v_pins) are taken
over sliding windows of two pattern periods, as measure/wake.py takes them.
A burst is one ACQ-high interval.  It starts at the last REACQ rise since
the previous ACQ fell, or at ACQ's rise when there is none (the wake-up's
acquisition).  Its end values are the means over the last 20 ns of ACQ, and
its last 100 ns of ACQ must be steady (amplitude within 0.2 dB and offset
within 2 mV of the end values), or the run fails.  Per burst:
  settle  from its start to the last time, inside ACQ, that the amplitude
          is outside +-1 dB or the offset outside +-10 mV of the end values
  target  20 log10(end amplitude / target)
  release |20 log10(amplitude 100 ns after ACQ falls / end amplitude)|
Prints each burst's figures and, over every burst of every file,
agc_settle_ns (worst), agc_level_db (spread of the end amplitudes),
agc_target_db (the target error of largest size, signed) and
agc_release_db (worst).
"""
import argparse
import sys

import numpy as np

import sweepfile
from wake import windows

END_SPAN = 20e-9
STEADY_SPAN = 100e-9
STEADY_DB = 0.2
STEADY_V = 0.002
BAND_DB = 1.0
BAND_V = 0.010
RELEASE_AFTER = 100e-9
RELEASE_SPAN = 20e-9


def crossings(time, trace, level):
    """Rising and falling crossing times of trace through level, interpolated."""
    above = trace >= level
    found = {}
    for name, index in (("rise", np.flatnonzero(~above[:-1] & above[1:])),
                        ("fall", np.flatnonzero(above[:-1] & ~above[1:]))):
        share = (level - trace[index]) / (trace[index + 1] - trace[index])
        found[name] = time[index] + share * (time[index + 1] - time[index])
    return found["rise"], found["fall"]


def mean_over(times, values, start, stop, what):
    inside = (times >= start) & (times <= stop)
    if not inside.any():
        raise ValueError(f"no {what} samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return values[inside].mean()


def bursts(time, load, pins, acq, reacq, rate=1.244e9, target=0.4):
    """Per-burst figures of one chain: a list of dicts."""
    time, load, pins, acq, reacq = (np.asarray(trace, dtype=float) for trace in (time, load, pins, acq, reacq))
    if not time.size == load.size == pins.size == acq.size == reacq.size:
        raise ValueError("traces of unequal length")
    if not all(np.isfinite(trace).all() for trace in (time, load, pins, acq, reacq)):
        raise ValueError("NaN or inf in the traces")
    if time.size < 10:
        raise ValueError(f"{time.size} points, too few for a run")
    sweepfile.check_rising(time, "time")
    high = acq.max()
    if not high > 0:
        raise ValueError("ACQ never rises: no acquisition in the run")
    acq_rise, acq_fall = crossings(time, acq, high / 2)
    reacq_rise, _ = crossings(time, reacq, high / 2) if reacq.max() > high / 4 else (np.array([]), None)
    if not acq_rise.size:
        raise ValueError("ACQ never rises: no acquisition in the run")
    if acq_fall.size < acq_rise.size or (acq_fall.size and acq_fall[0] < acq_rise[0]):
        raise ValueError("ACQ does not fall after each rise: a burst without its end")

    window, (amplitude, amplitude_time), (offset, offset_time), end = windows(time, load, pins, rate)

    figures = []
    previous_fall = -np.inf
    for number, (rise, fall) in enumerate(zip(acq_rise, acq_fall[:acq_rise.size]), 1):
        requests = reacq_rise[(reacq_rise > previous_fall) & (reacq_rise <= rise)]
        start = requests[-1] if requests.size else rise
        if fall - rise < STEADY_SPAN + window:
            raise ValueError(f"burst {number}: ACQ lasts {(fall - rise) * 1e9:.1f} ns, too short to judge")
        if end < fall + RELEASE_AFTER + RELEASE_SPAN / 2 + window:
            raise ValueError(f"burst {number}: the run ends before 100 ns after ACQ falls")
        amp_end = mean_over(amplitude_time, amplitude, fall - END_SPAN, fall, "amplitude")
        off_end = mean_over(offset_time, offset, fall - END_SPAN, fall - window / 2, "offset")
        if not amp_end > 0:
            raise ValueError(f"burst {number}: no signal at the load at the end of ACQ")

        # steadiness over ACQ's last 100 ns
        tail_amp = (amplitude_time >= fall - STEADY_SPAN) & (amplitude_time <= fall)
        tail_off = (offset_time >= fall - STEADY_SPAN) & (offset_time <= fall - window / 2)
        amp_drift = np.abs(20 * np.log10(amplitude[tail_amp] / amp_end)).max()
        off_drift = np.abs(offset[tail_off] - off_end).max()
        if amp_drift > STEADY_DB or off_drift > STEADY_V:
            raise ValueError(f"burst {number}: ACQ's last 100 ns not steady (amplitude {amp_drift:.3f} dB, "
                             f"offset {off_drift * 1e3:.2f} mV from the end values)")

        # settling inside ACQ, last exit from either band
        in_amp = (amplitude_time >= start + window) & (amplitude_time <= fall)
        in_off = (offset_time >= start + window / 2) & (offset_time <= fall - window / 2)
        ratio = amplitude[in_amp] / amp_end
        outside = [amplitude_time[in_amp][(ratio < 10 ** (-BAND_DB / 20)) | (ratio > 10 ** (BAND_DB / 20))],
                   offset_time[in_off][np.abs(offset[in_off] - off_end) > BAND_V]]
        last = max((times[-1] for times in outside if times.size), default=None)
        if last is None:
            raise ValueError(f"burst {number}: amplitude and offset never leave their bands after its start")

        released = mean_over(amplitude_time, amplitude, fall + RELEASE_AFTER - RELEASE_SPAN / 2,
                             fall + RELEASE_AFTER + RELEASE_SPAN / 2, "amplitude")
        figures.append({"settle_ns": (last - start) * 1e9,
                        "amp_mv": amp_end * 1e3,
                        "offset_mv": off_end * 1e3,
                        "target_db": 20 * np.log10(amp_end / target),
                        "release_db": abs(20 * np.log10(released / amp_end))})
        previous_fall = fall
    return figures


def measure(paths, rate=1.244e9, target=0.4):
    """Each burst's figures, then the worst over every burst of every file."""
    chains = [sweepfile.measured(path, 4, lambda time, *traces: bursts(time, *traces, rate=rate, target=target))
              for path in paths]
    figures, every = {}, []
    for chain, results in enumerate(chains, 1):
        for number, result in enumerate(results, 1):
            figures |= {f"burst_{chain}_{number}_{name}": float(value) for name, value in result.items()}
            every.append(result)
    levels = [20 * np.log10(result["amp_mv"]) for result in every]
    return figures | {
        "agc_settle_ns": max(result["settle_ns"] for result in every),
        "agc_level_db": float(max(levels) - min(levels)),
        "agc_target_db": float(max((result["target_db"] for result in every), key=abs)),
        "agc_release_db": max(result["release_db"] for result in every),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling, level and release of the AGC's bursts")
    parser.add_argument("files", nargs="+", help="wrdata files: time, v_load, v_pins, v_acq, v_reacq")
    parser.add_argument("--rate", type=float, default=1.244e9, help="preamble bit rate [b/s]")
    parser.add_argument("--target", type=float, default=0.4, help="target amplitude at the load [Vppd]")
    args = parser.parse_args(argv)
    if not args.rate > 0 or not args.target > 0:
        parser.error("--rate and --target must be positive")
    return sweepfile.run(lambda: measure(args.files, args.rate, args.target))


if __name__ == "__main__":
    sys.exit(main())
