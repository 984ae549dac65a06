# ============================================================================
# wake.py : enable-to-settled time of the burst output
# ============================================================================
"""Usage: python3 measure/wake.py FILE [FILE ...] [--rate 1.244e9]

Each FILE (wrdata): time [s], v_load [V] (differential at the AC-coupled
load), v_pins [V] (differential at the pins), v_en [V] (the EN input),
v_cm [V] (the load's common mode), v_acq [V] (the ACQ control), while the
input carries a 1010 preamble at --rate.

Traces are resampled on a uniform grid of about 5 ps.  Over each window of
exactly 2 pattern periods: amplitude = peak-to-peak of v_load, dated by the
window's end (a peak may sit anywhere in it, so the end is the safe date);
offset = mean of v_pins, dated by the window's centre (the mean of a full
number of periods is the value at its centre).  EN time: the last rising
crossing of v_en through half its final value (the only one unless the run
sleeps and wakes again).  Final values: means over the run's last 200 ns;
the run must last >= 1 us after EN.  t_wake: the last time amplitude is
outside +-0.5 dB or offset outside +-10 mV of its final value, less the EN
time (negative if the output was settled before EN).  Prints t_wake_ns_<i>
per file, t_wake_ns (the worst), and amp_final_mv, offset_final_mv of the
worst file.

load_cm_mv: the largest |v_cm| from the EN time to the end.  ACQ's release:
the last falling crossing of v_acq through half its largest value, after EN.
release_step_db: |20 log10| of the mean amplitude over [release + 100 ns,
release + 150 ns] against that over the last 50 ns of ACQ, each the mean of
the 2-period amplitudes whose windows lie inside the span.  Both per file
(_<i>) and the worst of the files.
"""
import argparse
import sys

import numpy as np

import sweepfile

STEP = 5e-12
TAIL = 200e-9
AFTER_EN = 1e-6
BAND_DB = 0.5
BAND_V = 0.010
ACQ_SPAN = 50e-9
HOLD_START = 100e-9


def sliding(values, width, reduce):
    """reduce (np.maximum or np.minimum) over every run of `width` samples (van Herk)."""
    size = values.size
    padded = np.concatenate([values, np.full(-size % width, values[-1])]).reshape(-1, width)
    forward = reduce.accumulate(padded, axis=1).ravel()
    backward = reduce.accumulate(padded[:, ::-1], axis=1)[:, ::-1].ravel()
    return reduce(backward[:size - width + 1], forward[width - 1:size])


def windows(time, load, pins, rate):
    """Amplitude and offset over sliding windows of two pattern periods on a 5 ps grid.

    Returns window, (amplitude, its times: each window's end), (offset, its
    times: each window's centre), and the grid's last time.
    """
    window = 2 * 2 / rate
    width = int(round(window / STEP))
    step = window / width
    grid = time[0] + step * np.arange(int((time[-1] - time[0]) / step) + 1)
    load, pins = np.interp(grid, time, load), np.interp(grid, time, pins)
    amplitude = sliding(load, width, np.maximum) - sliding(load, width, np.minimum)
    total = np.concatenate([[0.0], np.cumsum(pins)])
    offset = (total[width:] - total[:-width]) / width
    return window, (amplitude, grid[width - 1:]), (offset, grid[:offset.size] + step * (width - 1) / 2), grid[-1]


def enable_time(time, enable):
    """Last rising crossing of EN through half its final value (mean of the last 200 ns).

    With one enable this is the first crossing too; a run that sleeps and wakes
    again is timed from the enable it settles after.
    """
    final = enable[time >= time[-1] - TAIL].mean()
    half = final / 2
    rising = np.flatnonzero((enable[:-1] < half) & (enable[1:] >= half)) if final > 0 else []
    if not len(rising):
        raise ValueError(f"EN never rises through half its final value ({final:.4g} V): no enable seen")
    index = int(rising[-1])
    share = (half - enable[index]) / (enable[index + 1] - enable[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def release_time(time, acq, start):
    """Last falling crossing of ACQ through half its largest value, after `start`."""
    half = acq.max() / 2
    falling = np.flatnonzero((acq[:-1] >= half) & (acq[1:] < half) & (time[1:] > start)) if half > 0 else []
    if not len(falling):
        raise ValueError("ACQ never falls after EN: no release seen")
    index = int(falling[-1])
    share = (acq[index] - half) / (acq[index] - acq[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def span_amplitude(amplitude, amplitude_time, width, low, high):
    """Mean of the 2-period amplitudes whose windows lie inside [low, high]."""
    inside = (amplitude_time - width >= low) & (amplitude_time <= high)
    if not inside.any():
        raise ValueError(f"no amplitude window inside {low * 1e9:.1f} to {high * 1e9:.1f} ns")
    return amplitude[inside].mean()


def wake(time, load, pins, enable, common, acq, rate=1.244e9):
    """Figures of one wake-up run: t_wake_ns, amp_final_mv, offset_final_mv, load_cm_mv, release_step_db."""
    traces = time, load, pins, enable, common, acq
    time, load, pins, enable, common, acq = (np.asarray(trace, dtype=float) for trace in traces)
    if len({trace.size for trace in (time, load, pins, enable, common, acq)}) != 1:
        raise ValueError("traces of unequal length")
    if not all(np.isfinite(trace).all() for trace in (time, load, pins, enable, common, acq)):
        raise ValueError("NaN or inf in the traces")
    if time.size < 10:
        raise ValueError(f"{time.size} points, too few for a run")
    sweepfile.check_rising(time, "time")
    start = enable_time(time, enable)
    if time[-1] - start < AFTER_EN:
        raise ValueError(f"the run ends {(time[-1] - start) * 1e9:.1f} ns after EN; "
                         f"at least {AFTER_EN * 1e9:g} ns needed")
    release = release_time(time, acq, start)
    if time[-1] < release + HOLD_START + ACQ_SPAN:
        raise ValueError(f"the run ends {(time[-1] - release) * 1e9:.1f} ns after ACQ falls; "
                         f"at least {(HOLD_START + ACQ_SPAN) * 1e9:g} ns needed")
    load_cm = np.abs(common[time >= start]).max()
    window, (amplitude, amplitude_time), (offset, offset_time), end = windows(time, load, pins, rate)
    amplitude_final = amplitude[amplitude_time >= end - TAIL].mean()
    offset_final = offset[offset_time >= end - TAIL].mean()
    if amplitude_final <= 0:
        raise ValueError("no signal at the load over the last 200 ns")
    in_acq = span_amplitude(amplitude, amplitude_time, window, release - ACQ_SPAN, release)
    in_hold = span_amplitude(amplitude, amplitude_time, window, release + HOLD_START, release + HOLD_START + ACQ_SPAN)
    if in_acq <= 0 or in_hold <= 0:
        raise ValueError("no signal at the load around ACQ's release")
    ratio = amplitude / amplitude_final
    outside = [amplitude_time[(ratio < 10 ** (-BAND_DB / 20)) | (ratio > 10 ** (BAND_DB / 20))],
               offset_time[np.abs(offset - offset_final) > BAND_V]]
    last = max((times[-1] for times in outside if times.size), default=None)
    if last is None:
        raise ValueError("amplitude and offset never leave their bands: no wake-up seen in the run")
    return {"t_wake_ns": (last - start) * 1e9, "amp_final_mv": amplitude_final * 1e3,
            "offset_final_mv": offset_final * 1e3, "load_cm_mv": load_cm * 1e3,
            "release_step_db": abs(20 * np.log10(in_hold / in_acq))}


def measure(paths, rate=1.244e9):
    """Figures over several runs: each file's t_wake_ns_<i>, load_cm_mv_<i> and release_step_db_<i>,
    the worst file's t_wake_ns, amp_final_mv and offset_final_mv, and the worst load_cm_mv and
    release_step_db of any file."""
    results = [sweepfile.measured(path, 5, lambda time, *traces: wake(time, *traces, rate=rate)) for path in paths]
    figures = {}
    for name in ("t_wake_ns", "load_cm_mv", "release_step_db"):
        figures |= {f"{name}_{number}": float(result[name]) for number, result in enumerate(results, 1)}
    worst = max(results, key=lambda result: result["t_wake_ns"])
    figures |= {name: float(worst[name]) for name in ("t_wake_ns", "amp_final_mv", "offset_final_mv")}
    for name in ("load_cm_mv", "release_step_db"):
        figures[name] = max(float(result[name]) for result in results)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="enable-to-settled time of the burst output")
    parser.add_argument("files", nargs="+", help="wrdata files: time, v_load, v_pins, v_en, v_cm, v_acq")
    parser.add_argument("--rate", type=float, default=1.244e9, help="preamble bit rate [b/s]")
    args = parser.parse_args(argv)
    if not args.rate > 0:
        parser.error("--rate must be positive")
    return sweepfile.run(lambda: measure(args.files, args.rate))


if __name__ == "__main__":
    sys.exit(main())
