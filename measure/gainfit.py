# ============================================================================
# gainfit.py : dB-linear window of gain against VC
# ============================================================================
"""Usage: python3 measure/gainfit.py FILE   (wrdata: vc [V], gain [dB])

A window is a contiguous run of points in VC order, at least 3 long.  Its
span is max - min gain, its top the max, its error the largest
|gain - least-squares line|.  Of the windows spanning >= 36 dB:
  gain_error_db  the least error of those topping >= 16 dB; with none
                 topping 16 dB, the least error of them all;
  max_gain_db    the highest top of those at error <= 1.0 dB; with none
                 that straight, the top of the least-error one;
  slope_db_per_v, vc_low_v, vc_high_v
                 the line and ends of the window that gives gain_error_db
                 (errors within 1e-6 dB tie: higher top, then wider span).
So gain_error_db <= 1.0 and max_gain_db >= 16 hold together exactly when
one window spans >= 36 dB at error <= 1.0 dB with top >= 16 dB (unrounded;
figures print to 6 digits).  With no window spanning 36 dB none of these is
printed.
range_db: the widest span at error <= 1.0 dB (0 with none).
Only windows whose line rises with VC count: a falling window is no gain
control, and a sweep with no rising window fails.
"""
import argparse
import sys

import numpy as np

import sweepfile

SPAN_DB = 36.0
ERROR_DB = 1.0
TOP_DB = 16.0
SHORTEST = 3        # a line through two points is exact
FEWEST = 5


def windows(vc, gain):
    """Every window: arrays start, end (inclusive), top, span, error, slope."""
    found = {key: [] for key in ("start", "end", "top", "span", "error", "slope")}
    size = len(vc)
    for start in range(size - SHORTEST + 1):
        x = vc[start:] - vc[start]
        y = gain[start:]
        count = np.arange(1, x.size + 1)
        sx, sy = np.cumsum(x), np.cumsum(y)
        sxx, sxy = np.cumsum(x * x), np.cumsum(x * y)
        last = slice(SHORTEST - 1, None)
        slope = (count * sxy - sx * sy)[last] / (count * sxx - sx * sx)[last]
        intercept = (sy[last] - slope * sx[last]) / count[last]
        # residual[row, column]: point `row` against the line of the window ending at column + SHORTEST - 1
        residual = np.abs(y[:, None] - intercept[None, :] - x[:, None] * slope[None, :])
        error = np.triu(residual, k=-(SHORTEST - 1)).max(axis=0)
        top = np.maximum.accumulate(y)[last]
        found["start"].append(np.full(error.size, start))
        found["end"].append(start + np.arange(SHORTEST - 1, x.size))
        found["top"].append(top)
        found["span"].append(top - np.minimum.accumulate(y)[last])
        found["error"].append(error)
        found["slope"].append(slope)
    return {key: np.concatenate(parts) for key, parts in found.items()}


def fit(vc, gain):
    """Figures of a VC sweep (either order) as a dict."""
    vc, gain = np.asarray(vc, dtype=float), np.asarray(gain, dtype=float)
    if vc.size != gain.size:
        raise ValueError(f"{vc.size} VC points but {gain.size} gains")
    if vc.size < FEWEST:
        raise ValueError(f"{vc.size} points, at least {FEWEST} needed")
    if not (np.isfinite(vc).all() and np.isfinite(gain).all()):
        raise ValueError("NaN or inf in the sweep")
    order = np.argsort(vc, kind="stable")
    vc, gain = vc[order], gain[order]
    sweepfile.check_rising(vc, "VC")
    every = windows(vc, gain)
    rising = every["slope"] > 0
    if not rising.any():
        raise ValueError("the gain falls as VC rises: no rising window")
    wide = rising & (every["span"] >= SPAN_DB)
    straight = wide & (every["error"] <= ERROR_DB)
    high = wide & (every["top"] >= TOP_DB)
    # Errors equal to 1e-6 dB tie, so exact data picks by top and span, not by rounding noise.
    tied = np.round(every["error"], 6)

    def least_error(mask):
        pick = np.flatnonzero(mask)
        return pick[np.lexsort((-every["span"][pick], -every["top"][pick], tied[pick]))[0]]

    figures = {}
    if wide.any():
        among = high if high.any() else wide
        best = least_error(among)
        if straight.any():
            top = every["top"][straight].max()
        else:
            top = every["top"][least_error(wide)]
        figures = {"gain_error_db": float(every["error"][among].min()), "max_gain_db": float(top),
                   "slope_db_per_v": float(every["slope"][best]),
                   "vc_low_v": float(vc[every["start"][best]]), "vc_high_v": float(vc[every["end"][best]])}
    valid = rising & (every["error"] <= ERROR_DB)
    figures["range_db"] = float(every["span"][valid].max()) if valid.any() else 0.0
    return figures


def measure(path):
    return sweepfile.measured(path, 1, fit, order="either")


def main(argv=None):
    parser = argparse.ArgumentParser(description="dB-linear window of a gain sweep against VC")
    parser.add_argument("file", help="wrdata file: vc [V], gain [dB]")
    args = parser.parse_args(argv)
    return sweepfile.run(lambda: measure(args.file))


if __name__ == "__main__":
    sys.exit(main())
