# ============================================================================
# agc_margin.py : the AGC loop's gain, crossing and margin, composed
# ============================================================================
"""Usage: python3 measure/agc_margin.py settle DIR
       python3 measure/agc_margin.py compose DIR

The AGC loop closes through the pins' amplitude A, so its loop gain is the
product of three pieces that the stability bench (benches/stability.py)
measures apart:

  G_env = d ln(A) / d VC = ln(10)/20 x S      S (dB/V): the chain's gain
                                              slope at 622 MHz
  D     = d(err_p - err_n) / d ln(A)          at the balance amplitude A_t
  P(f)  = 1 / (1 + j f / f_p)                 the detector's envelope pole
  H(f)  = vci / v_inj                         error OTA onto the hold node

  T(f)  = -G_env x D x P(f) x H(f)

T is the return ratio: D is negative (the error falls as A rises) and H is
a positive integrator, so T is |G_env D| P H when the polarity is right and
a loop of the wrong sign reads its margin 180 degrees off.

Files in DIR (wrdata form, the scale before each vector):
  agc_gain.txt      VC [V], Re G, VC, Im G   G = v_pins / v_source at 622 MHz
  agc_detector.txt  time, err, time, amp     err = err_p - err_n [V], amp the
                                             sine's differential pk-pk [V]
  agc_h_<in>.txt    f, Re H, f, Im H         one file an input
  agc_h_vc.txt      <in> VC e0 a line        the VC that each H was run at
  pm_circuit.txt    the circuit loops' least margin [deg]

Each input <in> (mVppd, a 1010 preamble) settles where the chain's
fundamental at the pins, G(VC) x 4/pi x <in>, equals A_t: the lowest VC at
which the gain rises through that level.  A_t and D come from the mean
error over the last ten periods of each amplitude level of the detector's
run, interpolated in ln(A) between the two levels that bracket zero.  The
pole's time constant is the worst over the level steps of the area under
the normalised step residue of the error, averaged over one period, less
the half period that the average itself adds (for one pole, exactly tau).

settle writes DIR/agc_settled.raw (ngspice ASCII raw: vin, vc), the VCs at
which the bench runs H; it prints nothing.  compose prints det_balance_mvpp,
det_slope_mv_np, det_pole_mhz and, per input, agc_vc_<in>_v,
agc_slope_<in>_db_per_v, ugf_agc_<in>_mhz and pm_agc_<in>_deg, then
pm_min_deg, the least of pm_circuit.txt's and the AGC margins.
"""
import math
import os
import sys

import numpy as np

import sweepfile

INPUTS_MVPP = (32, 100, 320, 1000)
FUNDAMENTAL = 622e6                 # the 1010 preamble's at 1.244 Gb/s
SQUARE_FUNDAMENTAL = 4 / math.pi    # fundamental of a square over its pk-pk
AVERAGE_PERIODS = 10
VC_AGREE = 1e-4                     # V, the bench's VC against this script's


# ---- detector ----
def level_spans(time, amp):
    """(start, stop, level) of each flat stretch of the amplitude."""
    step = np.abs(np.diff(amp))
    flat = np.concatenate(([True], step <= 1e-6 * max(np.max(np.abs(amp)), 1e-12)))
    spans, start = [], None
    for index, quiet in enumerate(flat):
        if quiet and start is None:
            start = index
        if (not quiet or index == len(flat) - 1) and start is not None:
            stop = index if quiet else index - 1
            if stop > start:
                spans.append((time[start], time[stop], float(np.median(amp[start:stop + 1]))))
            start = None
    return spans


def window_mean(time, value, start, stop):
    """Mean of value over [start, stop], trapezoids, ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return np.trapezoid(values, points) / (stop - start)


def level_means(time, err, amp, frequency=FUNDAMENTAL):
    """[(level, mean error, start, stop)] over the last AVERAGE_PERIODS of each level."""
    window = AVERAGE_PERIODS / frequency
    found = []
    for start, stop, level in level_spans(time, amp):
        if stop - start < 2 / frequency:
            continue
        if stop - start < 2 * window:
            raise ValueError(f"level {level * 1e3:.1f} mVpp lasts {(stop - start) * 1e9:.2f} ns, "
                             f"under the {2 * window * 1e9:.1f} ns needed")
        if level <= 0:
            raise ValueError(f"level {level:g} V: the amplitude must be positive")
        found.append((level, window_mean(time, err, stop - window, stop), start, stop))
    if len(found) < 3:
        raise ValueError(f"{len(found)} amplitude levels, at least 3 needed")
    return found


def balance(levels, means):
    """A_t [V pk-pk] and D [V per neper] where the mean error falls through zero."""
    order = np.argsort(levels)
    amplitude, error = np.asarray(levels, float)[order], np.asarray(means, float)[order]
    merged_a, merged_e = [], []
    for a, e in zip(amplitude, error):
        if merged_a and abs(a / merged_a[-1][0] - 1) < 1e-6:
            merged_a[-1].append(a)
            merged_e[-1].append(e)
        else:
            merged_a.append([a])
            merged_e.append([e])
    x = np.log([np.mean(a) for a in merged_a])
    y = np.array([np.mean(e) for e in merged_e])
    falls = np.flatnonzero((y[:-1] >= 0) & (y[1:] < 0))
    rises = np.flatnonzero((y[:-1] < 0) & (y[1:] >= 0))
    if rises.size:
        raise ValueError("the error rises through zero with the amplitude: the detector's sign is wrong")
    if falls.size != 1:
        span = f"{math.exp(x[0]) * 1e3:.0f} to {math.exp(x[-1]) * 1e3:.0f} mVpp"
        raise ValueError(f"the error crosses zero {falls.size} times over {span}, expected once")
    i = int(falls[0])
    slope = (y[i + 1] - y[i]) / (x[i + 1] - x[i])
    return math.exp(x[i] - y[i] / slope), slope


def step_time_constant(time, err, before, after, frequency=FUNDAMENTAL):
    """Time constant of the error's step from level span `before` to `after`.

    Spans are (level, mean, start, stop).  The step sits halfway between the
    first span's stop and the second's start."""
    period = 1 / frequency
    at = (before[3] + after[2]) / 2
    y0, y1 = before[1], after[1]
    if abs(y1 - y0) < 1e-6:
        raise ValueError(f"the error moves {abs(y1 - y0) * 1e6:.2f} uV between "
                         f"{before[0] * 1e3:.0f} and {after[0] * 1e3:.0f} mVpp: no step to time")
    grid = np.arange(at - period, after[3], period / 200)
    running = np.concatenate(([0], np.cumsum((np.interp(grid[1:], time, err) + np.interp(grid[:-1], time, err))
                                             / 2 * np.diff(grid))))
    shift = 200
    averaged = (running[shift:] - running[:-shift]) / period
    residue = (averaged - y1) / (y0 - y1)
    return np.trapezoid(residue, grid[shift:]) - period / 2


def detector(path, frequency=FUNDAMENTAL):
    """A_t [V pk-pk], D [V/Np], tau [s] from the detector's run."""
    def measure(time, err, amp):
        spans = level_means(time, err, amp, frequency)
        at, slope = balance([s[0] for s in spans], [s[1] for s in spans])
        taus = [step_time_constant(time, err, spans[k - 1], spans[k], frequency) for k in range(1, len(spans))]
        tau = max(taus)
        if tau <= 0:
            raise ValueError(f"time constant {tau * 1e9:.3f} ns: the error leads its step")
        return at, slope, tau
    return sweepfile.measured(path, 2, measure)


# ---- chain ----
def settled(vc, gain_db, level_db):
    """Lowest VC at which gain_db rises through level_db, and the slope there [dB/V]."""
    sweepfile.check_rising(vc, "VC")
    if vc.size < 3:
        raise ValueError(f"{vc.size} VC points, at least 3 needed")
    slope = np.gradient(gain_db, vc)
    above = gain_db >= level_db
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if gain_db[0] >= level_db:
        raise ValueError(f"the gain at VC {vc[0]:.3f} V already reaches {level_db:.2f} dB")
    if not rising.size:
        raise ValueError(f"the gain never reaches {level_db:.2f} dB up to VC {vc[-1]:.3f} V "
                         f"(at most {gain_db.max():.2f} dB)")
    i = int(rising[0])
    share = (level_db - gain_db[i]) / (gain_db[i + 1] - gain_db[i])
    point = vc[i] + share * (vc[i + 1] - vc[i])
    return point, slope[i] + share * (slope[i + 1] - slope[i])


def chain(path):
    """VC [V] and |G| in dB from the gain sweep."""
    return sweepfile.measured(path, 2, lambda vc, re, im: (vc, 20 * np.log10(np.hypot(re, im))))


def settle_points(directory):
    """{input mVppd: (VC, S dB/V)} and the detector's (A_t, D, tau)."""
    at, slope, tau = detector(os.path.join(directory, "agc_detector.txt"))
    vc, gain_db = chain(os.path.join(directory, "agc_gain.txt"))
    points = {}
    for vin in INPUTS_MVPP:
        level_db = 20 * math.log10(at / (SQUARE_FUNDAMENTAL * vin * 1e-3))
        try:
            points[vin] = settled(vc, gain_db, level_db)
        except ValueError as error:
            raise ValueError(f"{vin} mVppd: {error}") from None
    return points, (at, slope, tau)


def write_raw(path, points):
    rows = sorted(points.items())
    lines = ["Title: AGC settled VC, measure/agc_margin.py", "Date: -", "Plotname: settled", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(rows)}", "Variables:",
             "\t0\tindex\tnotype", "\t1\tvin\tnotype", "\t2\tvc\tvoltage", "Values:"]
    for index, (vin, (vc, _)) in enumerate(rows):
        lines += [f" {index}\t{index}", f"\t{vin}", f"\t{vc:.9g}"]
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")


# ---- loop ----
def margin(frequency, loop):
    """Last 0 dB crossing [Hz] and phase margin [deg] of return ratio loop."""
    sweepfile.check_rising(frequency, "frequency")
    gain = 20 * np.log10(np.abs(loop))
    above = gain >= 0
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not falls.size:
        where = "above" if above.all() else "below"
        raise ValueError(f"no 0 dB crossing: the loop gain stays {where} 0 dB from "
                         f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    i = int(falls[-1])
    share = gain[i] / (gain[i] - gain[i + 1])
    log_f = math.log(frequency[i]) + share * math.log(frequency[i + 1] / frequency[i])
    phase = np.degrees(np.unwrap(np.angle(loop)))
    at = phase[i] + share * (phase[i + 1] - phase[i])
    result = 180 + at
    return math.exp(log_f), result - 360 * math.floor((result + 180) / 360)


def loop_gain(frequency, h, slope_db_per_v, detector_slope, tau):
    g_env = math.log(10) / 20 * slope_db_per_v
    pole = 1 / (1 + 2j * math.pi * frequency * tau)
    return -g_env * detector_slope * pole * h


def run_vcs(path):
    """{input: VC} that the bench ran H at."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error.strerror}") from None
    found = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            vin, vc = int(float(fields[0])), float(fields[1])
            float(fields[2])
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: expected 'input VC e0': {line!r}") from None
        if vin in found:
            raise ValueError(f"{path}:{number}: input {vin} twice")
        found[vin] = vc
    return found


def circuit_margin(path):
    try:
        text = open(path).read().split()
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error.strerror}") from None
    if len(text) != 1:
        raise ValueError(f"{path}: expected one number, found {len(text)} fields")
    try:
        return float(text[0])
    except ValueError:
        raise ValueError(f"{path}: not a number: {text[0]!r}") from None


def compose(directory):
    points, (at, slope, tau) = settle_points(directory)
    ran = run_vcs(os.path.join(directory, "agc_h_vc.txt"))
    figures = {"det_balance_mvpp": at * 1e3, "det_slope_mv_np": slope * 1e3,
               "det_pole_mhz": 1 / (2 * math.pi * tau) / 1e6}
    margins = [circuit_margin(os.path.join(directory, "pm_circuit.txt"))]
    for vin in INPUTS_MVPP:
        vc, s = points[vin]
        if vin not in ran:
            raise ValueError(f"agc_h_vc.txt: no run for {vin} mVppd")
        if abs(ran[vin] - vc) > VC_AGREE:
            raise ValueError(f"{vin} mVppd: H was run at VC {ran[vin]:.5f} V, settled VC is {vc:.5f} V")
        frequency, (re, im) = sweepfile.read(os.path.join(directory, f"agc_h_{vin}.txt"), 2)
        try:
            crossing, phase_margin = margin(frequency, loop_gain(frequency, re + 1j * im, s, slope, tau))
        except ValueError as error:
            raise ValueError(f"{vin} mVppd: {error}") from None
        figures[f"agc_vc_{vin}_v"] = vc
        figures[f"agc_slope_{vin}_db_per_v"] = s
        figures[f"ugf_agc_{vin}_mhz"] = crossing / 1e6
        figures[f"pm_agc_{vin}_deg"] = phase_margin
        margins.append(phase_margin)
    figures["pm_min_deg"] = min(margins)
    return figures


def main(argv):
    if len(argv) != 3 or argv[1] not in ("settle", "compose"):
        print(__doc__.split("\n\n")[0], file=sys.stderr)
        return 2
    directory = argv[2]
    if argv[1] == "compose":
        return sweepfile.run(lambda: compose(directory))
    try:
        points, _ = settle_points(directory)
        write_raw(os.path.join(directory, "agc_settled.raw"), points)
    except ValueError as error:
        print(f"agc_margin.py: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
