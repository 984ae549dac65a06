# ============================================================================
# wake.py : enable-to-settled time of the burst output
# ============================================================================
"""Usage: python3 measure/wake.py FILE [FILE ...] [--rate 1.244e9]

Each FILE (wrdata): time [s], v_load [V] (differential at the AC-coupled
load), v_pins [V] (differential at the pins), v_en [V] (the EN input), while
the input carries a 1010 preamble at --rate.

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


def sliding(values, width, reduce):
    """reduce (np.maximum or np.minimum) over every run of `width` samples (van Herk)."""
    size = values.size
    padded = np.concatenate([values, np.full(-size % width, values[-1])]).reshape(-1, width)
    forward = reduce.accumulate(padded, axis=1).ravel()
    backward = reduce.accumulate(padded[:, ::-1], axis=1)[:, ::-1].ravel()
    return reduce(backward[:size - width + 1], forward[width - 1:size])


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


def wake(time, load, pins, enable, rate=1.244e9):
    """Figures of one wake-up run: t_wake_ns, amp_final_mv, offset_final_mv."""
    time, load, pins, enable = (np.asarray(trace, dtype=float) for trace in (time, load, pins, enable))
    if not time.size == load.size == pins.size == enable.size:
        raise ValueError("traces of unequal length")
    if not all(np.isfinite(trace).all() for trace in (time, load, pins, enable)):
        raise ValueError("NaN or inf in the traces")
    if time.size < 10:
        raise ValueError(f"{time.size} points, too few for a run")
    sweepfile.check_rising(time, "time")
    start = enable_time(time, enable)
    if time[-1] - start < AFTER_EN:
        raise ValueError(f"the run ends {(time[-1] - start) * 1e9:.1f} ns after EN; "
                         f"at least {AFTER_EN * 1e9:g} ns needed")
    window = 2 * 2 / rate
    width = int(round(window / STEP))
    step = window / width
    grid = time[0] + step * np.arange(int((time[-1] - time[0]) / step) + 1)
    load, pins = np.interp(grid, time, load), np.interp(grid, time, pins)
    amplitude = sliding(load, width, np.maximum) - sliding(load, width, np.minimum)
    amplitude_time = grid[width - 1:]
    total = np.concatenate([[0.0], np.cumsum(pins)])
    offset = (total[width:] - total[:-width]) / width
    offset_time = grid[:offset.size] + step * (width - 1) / 2
    end = grid[-1]
    amplitude_final = amplitude[amplitude_time >= end - TAIL].mean()
    offset_final = offset[offset_time >= end - TAIL].mean()
    if amplitude_final <= 0:
        raise ValueError("no signal at the load over the last 200 ns")
    ratio = amplitude / amplitude_final
    outside = [amplitude_time[(ratio < 10 ** (-BAND_DB / 20)) | (ratio > 10 ** (BAND_DB / 20))],
               offset_time[np.abs(offset - offset_final) > BAND_V]]
    last = max((times[-1] for times in outside if times.size), default=None)
    if last is None:
        raise ValueError("amplitude and offset never leave their bands: no wake-up seen in the run")
    return {"t_wake_ns": (last - start) * 1e9, "amp_final_mv": amplitude_final * 1e3,
            "offset_final_mv": offset_final * 1e3}


def measure(paths, rate=1.244e9):
    """Figures over several runs: each file's t_wake_ns_<i>, then the worst file's."""
    results = [sweepfile.measured(path, 3, lambda time, *traces: wake(time, *traces, rate=rate)) for path in paths]
    figures = {f"t_wake_ns_{number}": result["t_wake_ns"] for number, result in enumerate(results, 1)}
    worst = max(results, key=lambda result: result["t_wake_ns"])
    return figures | {name: float(value) for name, value in worst.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="enable-to-settled time of the burst output")
    parser.add_argument("files", nargs="+", help="wrdata files: time, v_load, v_pins, v_en")
    parser.add_argument("--rate", type=float, default=1.244e9, help="preamble bit rate [b/s]")
    args = parser.parse_args(argv)
    if not args.rate > 0:
        parser.error("--rate must be positive")
    return sweepfile.run(lambda: measure(args.files, args.rate))


if __name__ == "__main__":
    sys.exit(main())
