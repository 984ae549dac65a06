# ============================================================================
# modelfit.py : parameters of the real-number model from block sweeps
# ============================================================================
"""Fits for model/begal_rnm.sv; model/model_bench.py runs them.

Gain stage at VC (Kwon and Ryu, eq. (6), section II; tail, section III.2):
    B    = b (1 + lam (VC - VC_MAX))            tail current falls with VC
    Vds  = (VC - a) + sqrt((VC - a)^2 + B)      eq. (6), positive root
    gm1  = beta Vds / sqrt(1 + (Vds/vov)^2)     triode, limited at beta Vov
    gain = k gm1/beta / (1 + d max(a - VC, 0))  cascode divider gm3/(gm3 + gds1),
                                                gds1 = beta (a - VC), d = beta/gm3
Block response (magnitude, in band), one second-order section a block:
    H(s) = (1 + s/wz) / (1 + s/(w0 Q) + s^2/w0^2)     Q < 0.5: two real poles
    fitted from the reference frequency up to the band's top; no zero: fz = 0
Every failure is a ValueError.
"""
import math

import numpy as np

import sweepfile

STAGE_NAMES = ("k", "a", "b", "lam", "vov", "d")
FEWEST = 8
REFERENCE_HZ = 20e6


# ----------------------------------------------------------------------------
# stage law
# ----------------------------------------------------------------------------
def stage_gain(params, vc, vc_max):
    """Gain (V/V) of a stage with parameters `params` (dict) at VC."""
    vc = np.asarray(vc, dtype=float)
    b = np.maximum(params["b"] * (1.0 + params["lam"] * (vc - vc_max)), 1e-9)
    x = vc - params["a"]
    vds = x + np.sqrt(x * x + b)
    gm = vds / np.sqrt(1.0 + (vds / params["vov"]) ** 2)
    gds = np.maximum(params["a"] - vc, 0.0)
    return params["k"] * gm / (1.0 + params["d"] * gds)


def _unpack(p):
    # positive parameters fitted as logs, d as a square
    e = np.exp(np.clip([p[0], p[2], p[4]], -700, 700))
    return {"k": float(e[0]), "a": float(p[1]), "b": float(e[1]), "lam": float(p[3]),
            "vov": float(e[2]), "d": float(p[5] * p[5])}


def _levenberg_marquardt(residual, start, iterations=300):
    """Least squares of residual(p) from `start`: (p, residual)."""
    p = np.asarray(start, dtype=float)
    with np.errstate(all="ignore"):
        r = residual(p)
    cost = float(r @ r) if np.isfinite(r).all() else math.inf
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((r.size, p.size))
        for column in range(p.size):
            delta = np.zeros(p.size)
            delta[column] = 1e-6 * max(1.0, abs(p[column]))
            with np.errstate(all="ignore"):
                jacobian[:, column] = (residual(p + delta) - residual(p - delta)) / (2 * delta[column])
        if not np.isfinite(jacobian).all():
            break
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ r
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            with np.errstate(all="ignore"):
                trial = residual(p + step)
            trial_cost = float(trial @ trial) if np.isfinite(trial).all() else math.inf
            if trial_cost < cost:
                improved = cost - trial_cost
                p, r, cost = p + step, trial, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e12:
                return p, r
        if improved < 1e-14 * max(cost, 1e-30):
            break
    return p, r


def fit_stage(vc, gain_db, vc_max):
    """Stage parameters from a VC sweep of gain in dB: (params, largest |error| in dB)."""
    vc, gain_db = np.asarray(vc, dtype=float), np.asarray(gain_db, dtype=float)
    if vc.size != gain_db.size:
        raise ValueError(f"{vc.size} VC points but {gain_db.size} gains")
    if vc.size < FEWEST:
        raise ValueError(f"{vc.size} points, at least {FEWEST} needed")
    if not (np.isfinite(vc).all() and np.isfinite(gain_db).all()):
        raise ValueError("NaN or inf in the sweep")
    sweepfile.check_rising(vc, "VC")
    if gain_db[-1] - gain_db[0] < 3.0:
        raise ValueError(f"gain rises {gain_db[-1] - gain_db[0]:.3g} dB over the sweep: no VGA stage")

    def residual(p):
        return 20 * np.log10(stage_gain(_unpack(p), vc, vc_max)) - gain_db

    # without the divider first (d = 0), then all six from the best start
    best = None
    for a in (vc_max - 0.1, vc_max, vc_max + 0.1, vc_max + 0.3):
        for b in (0.002, 0.01, 0.05):
            start = [0.0, a, math.log(b), 0.5, math.log(0.2), 0.0]
            start[0] = float(np.mean(gain_db - 20 * np.log10(stage_gain(_unpack(start), vc, vc_max))) / 20
                             * math.log(10))
            p, r = _levenberg_marquardt(residual, start)
            error = float(np.abs(r).max())
            if best is None or error < best[0]:
                best = (error, p)
    for d in (0.3, 1.0, 3.0):
        start = best[1].copy()
        start[5] = math.sqrt(d)
        p, r = _levenberg_marquardt(residual, start)
        error = float(np.abs(r).max())
        if error < best[0]:
            best = (error, p)
    error, p = best
    if not math.isfinite(error):
        raise ValueError("stage fit did not converge")
    return _unpack(p), error


# ----------------------------------------------------------------------------
# poles, gm cells, integrator
# ----------------------------------------------------------------------------
def pole_hz(freq, gain_db, reference_hz=REFERENCE_HZ):
    """First frequency above reference_hz where gain falls 3 dB below its value there."""
    freq, gain_db = np.asarray(freq, dtype=float), np.asarray(gain_db, dtype=float)
    sweepfile.check_rising(freq, "frequency")
    if not freq[0] <= reference_hz < freq[-1]:
        raise ValueError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz misses {reference_hz:g} Hz")
    log_f = np.log(freq)
    edge = np.interp(math.log(reference_hz), log_f, gain_db) - 3.0
    below = np.flatnonzero((freq > reference_hz) & (gain_db < edge))
    if not below.size:
        raise ValueError(f"no -3 dB point up to {freq[-1]:g} Hz")
    i = int(below[0])
    t = (gain_db[i - 1] - edge) / (gain_db[i - 1] - gain_db[i])
    return float(math.exp(log_f[i - 1] + t * (log_f[i] - log_f[i - 1])))


def section_db(section, freq):
    """|H| in dB of a section {"f0", "q", "fz"} (Hz; fz = 0: no zero)."""
    x = np.asarray(freq, dtype=float) / section["f0"]
    zero = (np.asarray(freq, dtype=float) / section["fz"]) ** 2 if section["fz"] > 0 else 0.0
    return 10 * np.log10((1.0 + zero) / ((1.0 - x * x) ** 2 + (x / section["q"]) ** 2))


def _section_of(t1, t2, tz):
    """Section from 1 + s t1 + s^2 t2^2 over 1 + s tz (seconds)."""
    t2 = max(abs(t2), 1e-3 * t1)
    return {"f0": 1.0 / (2 * math.pi * t2), "q": t2 / t1,
            "fz": 1.0 / (2 * math.pi * abs(tz)) if abs(tz) > 1e-18 else 0.0}


def fit_section(freq, gain_db, top_hz, reference_hz=REFERENCE_HZ):
    """Second-order section through a block's response from reference_hz to top_hz.

    The section is referred to the gain at reference_hz, so a block's gain
    there stays its own. Returns (section, largest |error| in dB over the band).
    """
    freq, gain_db = np.asarray(freq, dtype=float), np.asarray(gain_db, dtype=float)
    if freq.size != gain_db.size:
        raise ValueError(f"{freq.size} frequencies but {gain_db.size} gains")
    if not (np.isfinite(freq).all() and np.isfinite(gain_db).all()):
        raise ValueError("NaN or inf in the response")
    sweepfile.check_rising(freq, "frequency")
    if not freq[0] <= reference_hz < top_hz <= freq[-1]:
        raise ValueError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz misses the band "
                         f"{reference_hz:g} to {top_hz:g} Hz")
    band = (freq >= reference_hz) & (freq <= top_hz)
    if np.count_nonzero(band) < FEWEST:
        raise ValueError(f"{np.count_nonzero(band)} points in the band, at least {FEWEST} needed")
    w = 2 * math.pi * freq[band]
    w_ref = 2 * math.pi * reference_hz
    relative = gain_db[band] - float(np.interp(math.log(reference_hz), np.log(freq), gain_db))

    # time constants in ns, where the Jacobian's steps are sized
    def magnitude_db(p, omega):
        t1, t2, tz = np.asarray(p) * 1e-9
        return 10 * np.log10((1 + (omega * tz) ** 2) / ((1 - (omega * t2) ** 2) ** 2 + (omega * t1) ** 2))

    def residual(p):
        return magnitude_db(p, w) - magnitude_db(p, w_ref) - relative

    # linear start from 1/|H|^2 = (1 + c1 w^2 + c2 w^4) / (1 + z w^2)
    inverse = 10 ** (-relative / 10)
    design = np.column_stack([w ** 2, w ** 4, -w ** 2 * inverse])
    (c1, c2, z), *_ = np.linalg.lstsq(design, inverse - 1, rcond=None)
    t2 = math.sqrt(math.sqrt(max(c2, 0.0)))
    t1 = math.sqrt(max(c1 + 2 * t2 * t2, 0.0)) or 1.0 / (2 * math.pi * top_hz)
    starts = [[t1 * 1e9, t2 * 1e9, math.sqrt(max(z, 0.0)) * 1e9]]
    for f0 in (0.3, 1.0, 3.0):
        t = 1e9 / (2 * math.pi * f0 * top_hz)
        starts += [[t, 0.3 * t, 0.0], [1.4 * t, t, 0.5 * t], [3 * t, t, 2 * t]]
    best = None
    for start in starts:
        p, r = _levenberg_marquardt(residual, start)
        error = float(np.abs(r).max()) if np.isfinite(r).all() else math.inf
        if best is None or error < best[0]:
            best = (error, p)
    error, p = best
    # the magnitude holds t1, t2 and tz only squared: -t is the same fit as t
    p = np.abs(p)
    if not math.isfinite(error) or not p[0] > 0:
        raise ValueError("section fit did not converge")
    t1, t2, tz = p * 1e-9
    # a zero a hundred times above the band is no zero
    if abs(tz) * 2 * math.pi * top_hz < 1e-2:
        tz = 0.0
    return _section_of(t1, t2, tz), error


def pole_loss(pole, freq=REFERENCE_HZ):
    """|1 / (1 + j f/pole)|."""
    return 1.0 / math.sqrt(1.0 + (freq / pole) ** 2)


def highpass_hz(loss_db, freq=REFERENCE_HZ):
    """Corner of a first-order high-pass that loses loss_db (> 0) at freq."""
    if not 0 < loss_db < 3.0:
        raise ValueError(f"high-pass loss {loss_db:g} dB at {freq:g} Hz is not a corner below it")
    return freq * math.sqrt(10 ** (loss_db / 10) - 1.0)


def fit_steering(control, output):
    """range * tanh(gain * x / range) through a DC sweep: (range, gain)."""
    control, output = np.asarray(control, dtype=float), np.asarray(output, dtype=float)
    sweepfile.check_rising(control, "control")
    if not control[0] < 0 < control[-1]:
        raise ValueError("control sweep does not cross 0")
    output = output - np.interp(0.0, control, output)
    slope = float(np.gradient(output, control)[np.argmin(np.abs(control))])
    if not abs(slope) > 0:
        raise ValueError("no steering: slope 0 at ctl = ref")
    slope = abs(slope)
    output = np.abs(output)
    best = None
    for limit in np.linspace(output.max() * 0.8, output.max() * 1.5, 141):
        error = float(np.abs(limit * np.tanh(slope * np.abs(control) / limit) - output).max())
        if best is None or error < best[0]:
            best = (error, float(limit))
    return best[1], slope


def time_constant(freq, gain_db):
    """Integrator time constant from its unity-gain frequency: 1/(2 pi f_unity)."""
    freq, gain_db = np.asarray(freq, dtype=float), np.asarray(gain_db, dtype=float)
    sweepfile.check_rising(freq, "frequency")
    below = np.flatnonzero(gain_db < 0)
    if not below.size or below[0] == 0:
        raise ValueError("no unity-gain crossing in the sweep")
    i = int(below[0])
    t = gain_db[i - 1] / (gain_db[i - 1] - gain_db[i])
    unity = math.exp(math.log(freq[i - 1]) + t * math.log(freq[i] / freq[i - 1]))
    return 1.0 / (2 * math.pi * unity)


def bias_settling(time, signal, enable, period, power=4):
    """Bias delay and time constant from a signal's amplitude after power-up.

    The model scales `power` blocks by bias = 1 - exp(-(t - t_en - delay)/tau),
    so the amplitude over its final value is bias**power. The amplitude is the
    peak-to-peak over one period of the pattern, dated at the window's centre;
    its final value the mean over the last 40 ns; t_en the enable's rise
    through half its final value. delay and tau put the model's amplitude
    through the run's at half its final value and at -0.5 dB (last rising
    crossing of each). Returns (delay, tau) in seconds.
    """
    time, signal, enable = (np.asarray(trace, dtype=float) for trace in (time, signal, enable))
    if not time.size == signal.size == enable.size:
        raise ValueError("traces of unequal length")
    if time.size < 10 or not all(np.isfinite(trace).all() for trace in (time, signal, enable)):
        raise ValueError("too few points, or NaN or inf in the traces")
    sweepfile.check_rising(time, "time")
    step = period / 200
    grid = np.arange(time[0], time[-1], step)
    values = np.interp(grid, time, signal)
    width = 200
    if grid.size < 4 * width:
        raise ValueError("the run is shorter than four periods")
    windows = np.lib.stride_tricks.sliding_window_view(values, width)
    amplitude = windows.max(axis=1) - windows.min(axis=1)
    centre = grid[:amplitude.size] + period / 2
    final = amplitude[centre >= centre[-1] - 40e-9].mean()
    if not final > 0:
        raise ValueError("no signal at the end of the run")
    level = np.interp(grid, time, enable)
    half = level[-1] / 2
    rising = np.flatnonzero((level[:-1] < half) & (level[1:] >= half))
    if not level[-1] > 0 or not rising.size:
        raise ValueError("the enable never rises")
    start = grid[rising[0]]
    ratio = amplitude / final
    times = []
    for target in (0.5, 10 ** (-0.5 / 20)):
        below = np.flatnonzero((ratio[:-1] < target) & (ratio[1:] >= target))
        if not below.size:
            raise ValueError(f"the amplitude never rises through {target:.3f} of its final value")
        i = int(below[-1])
        share = (target - ratio[i]) / (ratio[i + 1] - ratio[i])
        times.append(centre[i] + share * (centre[i + 1] - centre[i]))
    depth = [-math.log(1 - target ** (1 / power)) for target in (0.5, 10 ** (-0.5 / 20))]
    tau = (times[1] - times[0]) / (depth[1] - depth[0])
    delay = times[0] - start - tau * depth[0]
    if not tau > 0:
        raise ValueError("the amplitude reaches -0.5 dB before half its final value")
    return max(delay, 0.0), tau


def acquisition_gain(a1, g1, a2, g2, feed_acq, feed_hold):
    """Signal gain in ACQ over that in HOLD, from complex block responses at one frequency.

    a1: followers' output per volt of source EMF; g1: per volt of ctl - ref;
    a2: pins per volt of followers' output; g2: pins per volt of ctl - ref;
    feed: ctl - ref per volt at the pins, in each mode. The loop through ctl
    closes pins = a2 a1 e / (1 - feed (a2 g1 + g2)).
    """
    values = [complex(value) for value in (a1, g1, a2, g2, feed_acq, feed_hold)]
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in values):
        raise ValueError("NaN or inf in the block responses")
    a1, g1, a2, g2, feed_acq, feed_hold = values
    if a1 == 0 or a2 == 0:
        raise ValueError("no forward gain")
    back = a2 * g1 + g2
    return abs(1 - feed_hold * back) / abs(1 - feed_acq * back)


def release_kick(time, params):
    """ctl's kick after ACQ falls at time 0: two charge packets through the OTA.

    a1 alpha(t - t1) + a2 alpha(t - t2), alpha(x) = (x/tau) exp(1 - x/tau)
    for x > 0: each packet peaks at its amplitude tau after it arrives.
    """
    time = np.asarray(time, dtype=float)
    kick = np.zeros_like(time)
    for amplitude, delay in ((params["a1"], params["t1"]), (params["a2"], params["t2"])):
        x = np.maximum(time - delay, 0.0) / params["tau"]
        kick += amplitude * x * np.exp(1.0 - x)
    return kick


def fit_release(time, kick, fall, span=20e-9):
    """release_kick's parameters through ctl - ref after ACQ falls at `fall`.

    The kick is taken relative to its mean over the 5 ns before the fall, from
    the fall to `span` after it. Returns ({"a1", "t1", "a2", "t2", "tau"},
    largest |error| in V).
    """
    time, kick = np.asarray(time, dtype=float), np.asarray(kick, dtype=float)
    if time.size != kick.size or time.size < 10:
        raise ValueError("unequal or too short release traces")
    if not (np.isfinite(time).all() and np.isfinite(kick).all()):
        raise ValueError("NaN or inf in the release run")
    sweepfile.check_rising(time, "time")
    before = (time >= fall - 5e-9) & (time < fall)
    after = (time >= fall) & (time <= fall + span)
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 20:
        raise ValueError("the run does not cover the fall and the span after it")
    x, y = time[after] - fall, kick[after] - kick[before].mean()
    peak = int(np.argmax(np.abs(y)))
    if not abs(y[peak]) > 1e-4:
        raise ValueError("no kick on ctl at the fall")

    def unpack(p):
        return {"a1": p[0], "t1": p[1] * 1e-9, "a2": p[2], "t2": p[3] * 1e-9, "tau": abs(p[4]) * 1e-9 + 1e-13}

    def residual(p):
        return release_kick(x, unpack(p)) - y

    # the largest excursion taken as either packet
    best = None
    arrival = x[peak] * 1e9
    for tau in (0.2, 0.4, 0.8):
        for gap in (0.5, 1.0, 2.0):
            for start in ([y[peak], max(arrival - tau, 0.0), -0.5 * y[peak], arrival - tau + gap, tau],
                          [-0.5 * y[peak], max(arrival - tau - gap, 0.0), y[peak], arrival - tau, tau]):
                p, r = _levenberg_marquardt(residual, start, iterations=200)
                worst = float(np.abs(r).max()) if np.isfinite(r).all() else math.inf
                if best is None or worst < best[0]:
                    best = (worst, p)
    worst, p = best
    if not math.isfinite(worst):
        raise ValueError("release fit did not converge")
    return unpack(p), worst


# ----------------------------------------------------------------------------
# AGC detector
# ----------------------------------------------------------------------------
DETECTOR_POINTS = 160        # steps a period of the sine, about the model's 10 ps
DETECTOR_PERIODS = 8         # the last quarter of them averaged


def soft_min(gates, n):
    """-n ln cosh(gates / 2n): the min-selector's drop for a gate difference."""
    x = np.abs(np.asarray(gates, dtype=float)) / (2 * n)
    return -n * (x + np.log1p(np.exp(-2 * x)) - math.log(2))


def detector_rect(amplitude, n, slew, gain, freq):
    """Settled mean of the rectifier node for sines of peak-to-peak `amplitude` at the pins.

    C rect' = I (1 - exp((rect - m)/n)), m = soft_min(gain v, n), stepped
    exactly for m held over each step, as model/begal_rnm.sv steps it.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    step = 1.0 / (freq * DETECTOR_POINTS)
    decay = math.exp(-slew * step / n)
    phase = np.sin(2 * math.pi * np.arange(DETECTOR_POINTS) / DETECTOR_POINTS)
    rect, total = np.zeros_like(amplitude), np.zeros_like(amplitude)
    kept = DETECTOR_PERIODS // 4
    for period in range(DETECTOR_PERIODS):
        for value in phase:
            m = soft_min(gain * amplitude / 2 * value, n)
            rect = m - n * np.log1p((np.exp(-(rect - m) / n) - 1) * decay)
            if period >= DETECTOR_PERIODS - kept:
                total += rect
    return total / (kept * DETECTOR_POINTS)


def detector_levels(time, amplitude, error, settled=0.3):
    """Each amplitude plateau of a stepped run and its error's mean over the plateau's last `settled`.

    Returns (levels, errors, starts): plateau amplitudes (rising), mean
    errors and the plateaus' start times.
    """
    time, amplitude, error = (np.asarray(trace, dtype=float) for trace in (time, amplitude, error))
    if not time.size == amplitude.size == error.size:
        raise ValueError("traces of unequal length")
    if time.size < 10 or not all(np.isfinite(trace).all() for trace in (time, amplitude, error)):
        raise ValueError("too few points, or NaN or inf in the traces")
    sweepfile.check_rising(time, "time")
    flat = np.abs(np.diff(amplitude)) <= 1e-9
    levels, errors, starts = [], [], []
    index = 0
    while index < flat.size:
        if not flat[index]:
            index += 1
            continue
        end = index
        while end < flat.size and flat[end]:
            end += 1
        begin, stop = time[index], time[end]
        inside = (time >= stop - settled * (stop - begin)) & (time <= stop)
        if stop - begin > 0 and np.count_nonzero(inside) >= 3:
            levels.append(amplitude[index])
            errors.append(error[inside].mean())
            starts.append(begin)
        index = end
    levels, errors, starts = np.array(levels), np.array(errors), np.array(starts)
    if levels.size < FEWEST:
        raise ValueError(f"{levels.size} amplitude plateaus, at least {FEWEST} needed")
    sweepfile.check_rising(levels, "amplitude")
    return levels, errors, starts


def fit_detector(amplitude, error, gain, freq):
    """det_n, det_slew and det_ref through a detector's error against sine amplitude.

    error = detector_rect(amplitude) - det_ref; det_ref, which enters
    linearly, is the mean difference at each trial. Returns
    ({"n", "slew", "ref"}, largest |error| in V).
    """
    amplitude, error = np.asarray(amplitude, dtype=float), np.asarray(error, dtype=float)
    if amplitude.size != error.size:
        raise ValueError(f"{amplitude.size} amplitudes but {error.size} errors")
    if amplitude.size < FEWEST:
        raise ValueError(f"{amplitude.size} points, at least {FEWEST} needed")
    if not (np.isfinite(amplitude).all() and np.isfinite(error).all()):
        raise ValueError("NaN or inf in the detector's curve")
    sweepfile.check_rising(amplitude, "amplitude")
    if amplitude[0] < 0:
        raise ValueError("a negative amplitude")
    if not error[0] - error[-1] > 0.01:
        raise ValueError(f"error falls {(error[0] - error[-1]) * 1e3:.3g} mV over the amplitudes: "
                         "no detector")
    if not 0 < gain <= 2 or not freq > 0:
        raise ValueError(f"gain {gain:g} or frequency {freq:g} out of range")

    def unpack(p):
        return math.exp(min(p[0], 0.0)), math.exp(min(p[1], 30.0))

    def residual(p):
        n, slew = unpack(p)
        rect = detector_rect(amplitude, n, slew, gain, freq)
        return rect - np.mean(rect - error) - error

    best = None
    for slew in (3e7, 2e8, 1e9):
        p, r = _levenberg_marquardt(residual, [math.log(0.04), math.log(slew)], iterations=60)
        worst = float(np.abs(r).max()) if np.isfinite(r).all() else math.inf
        if best is None or worst < best[0]:
            best = (worst, p)
    worst, p = best
    if not math.isfinite(worst):
        raise ValueError("detector fit did not converge")
    n, slew = unpack(p)
    rect = detector_rect(amplitude, n, slew, gain, freq)
    return {"n": n, "slew": slew, "ref": float(np.mean(rect - error))}, worst


def lag_time_constant(time, error, starts, period, least=0.005):
    """Time constant of the error's settling after each amplitude step.

    The error is averaged over one ripple period; after each step from
    starts[1:] that moves it by at least `least` (V), the log of its distance
    from the value at the next step is fitted from 0.5 to 0.05 of the move.
    Returns the median over the steps (s).
    """
    time, error, starts = (np.asarray(trace, dtype=float) for trace in (time, error, starts))
    sweepfile.check_rising(time, "time")
    step = float(np.median(np.diff(time)))
    width = max(int(round(period / step)), 1)
    grid = np.arange(time[0], time[-1], step)
    mean = np.convolve(np.interp(grid, time, error), np.ones(width) / width, mode="same")
    found = []
    for begin, end in zip(starts[1:], np.append(starts[2:], grid[-1])):
        before = np.interp(begin - 2 * period, grid, mean)
        after = np.interp(end - 2 * period, grid, mean)
        if abs(after - before) < least:
            continue
        inside = (grid > begin + period) & (grid < end - 2 * period)
        share = (mean[inside] - after) / (before - after)
        use = (share < 0.5) & (share > 0.05)
        if np.count_nonzero(use) < 5:
            continue
        slope = np.polyfit(grid[inside][use], np.log(share[use]), 1)[0]
        if slope < 0:
            found.append(-1.0 / slope)
    if not found:
        raise ValueError("no amplitude step settles the error by a measurable lag")
    return float(np.median(found))


def highpass_corner(freq, gain_db, reference_hz):
    """Gain (V/V) at reference_hz and the frequency below it where the gain is 3 dB lower."""
    freq, gain_db = np.asarray(freq, dtype=float), np.asarray(gain_db, dtype=float)
    sweepfile.check_rising(freq, "frequency")
    if not freq[0] < reference_hz <= freq[-1]:
        raise ValueError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz misses {reference_hz:g} Hz")
    log_f = np.log(freq)
    top = float(np.interp(math.log(reference_hz), log_f, gain_db))
    below = np.flatnonzero((freq < reference_hz) & (gain_db < top - 3.0))
    if not below.size:
        raise ValueError(f"no -3 dB point down to {freq[0]:g} Hz")
    i = int(below[-1])
    t = (top - 3.0 - gain_db[i]) / (gain_db[i + 1] - gain_db[i])
    return 10 ** (top / 20), float(math.exp(log_f[i] + t * (log_f[i + 1] - log_f[i])))


# ----------------------------------------------------------------------------
# AGC integrator, pass device and start value
# ----------------------------------------------------------------------------
def zero_crossing(x, y):
    """The first x where y changes sign, interpolated."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    change = np.flatnonzero(np.sign(y[:-1]) * np.sign(y[1:]) <= 0)
    if not change.size:
        raise ValueError("no zero crossing in the sweep")
    i = int(change[0])
    if y[i] == y[i + 1]:
        return float(x[i])
    return float(x[i] + (x[i + 1] - x[i]) * y[i] / (y[i] - y[i + 1]))


def fit_integrator(error, current):
    """Error OTA into vci: (gm, ilim, eos) of ilim tanh(gm (error - eos) / ilim)."""
    error, current = np.asarray(error, dtype=float), np.asarray(current, dtype=float)
    if error.size != current.size or error.size < FEWEST:
        raise ValueError(f"{error.size} errors and {current.size} currents, at least {FEWEST} each")
    if not (np.isfinite(error).all() and np.isfinite(current).all()):
        raise ValueError("NaN or inf in the integrator's sweep")
    sweepfile.check_rising(error, "error")
    if not current[-1] > 0 > current[0]:
        raise ValueError("the current does not rise through 0 with the error")
    eos = zero_crossing(error, current)
    shifted = error - eos
    if not shifted[0] < 0 < shifted[-1]:
        raise ValueError("the zero crossing is at the sweep's end")
    ilim, gm = fit_steering(shifted, current)
    return gm, ilim, eos


def fit_pass_limit(vci, current, ilim):
    """Sink limit k (vci - v)^2 of the pass device on vci: (k, v), from a sweep at the lowest error.

    Uses the points whose current is between 5% and 80% of ilim.
    """
    vci, current = np.asarray(vci, dtype=float), np.asarray(current, dtype=float)
    if vci.size != current.size or not (np.isfinite(vci).all() and np.isfinite(current).all()):
        raise ValueError("unequal or non-finite pass-device sweep")
    sweepfile.check_rising(vci, "vci")
    sink = -current
    use = (sink > 0.05 * ilim) & (sink < 0.8 * ilim)
    if np.count_nonzero(use) < 4:
        raise ValueError("too few points where the pass device limits the sink")
    slope, offset = np.polyfit(vci[use], np.sqrt(sink[use]), 1)
    if not slope > 0:
        raise ValueError("the sink limit does not grow with vci")
    return float(slope * slope), float(-offset / slope)


def fit_start(vci, current, span=0.1, plateau=0.15):
    """Start path's (v, r, isink): current (v - vci)/r from below, at most isink drawn from above.

    current is the start path's alone, against vci; r from the points within
    `span` below the crossing, isink the mean beyond `plateau` above it.
    """
    vci, current = np.asarray(vci, dtype=float), np.asarray(current, dtype=float)
    if vci.size != current.size or not (np.isfinite(vci).all() and np.isfinite(current).all()):
        raise ValueError("unequal or non-finite start-path sweep")
    sweepfile.check_rising(vci, "vci")
    if not current[0] > 0 > current[-1]:
        raise ValueError("the start path does not pull vci toward a value inside the sweep")
    value = zero_crossing(vci, current)
    near = (vci >= value - span) & (vci <= value)
    if np.count_nonzero(near) < 4:
        raise ValueError("too few points below the start value")
    slope = np.polyfit(vci[near], current[near], 1)[0]
    if not slope < 0:
        raise ValueError("the start path's current does not fall with vci")
    above = vci >= value + plateau
    if np.count_nonzero(above) < 2:
        raise ValueError("no points on the sink's plateau")
    return value, float(-1.0 / slope), float(-current[above].mean())


# ----------------------------------------------------------------------------
# model against the transistors
# ----------------------------------------------------------------------------
def percent_error(model, transistors):
    """|model - transistors| in percent of the transistors' figure."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors == 0:
        raise ValueError(f"figures {model!r} and {transistors!r}: no percentage")
    return abs(model - transistors) / abs(transistors) * 100


def model_error(model_vc, model_db, chain_vc, chain_db):
    """Largest |model - chain| in dB, the model interpolated at the chain's VC points."""
    model_vc, model_db = np.asarray(model_vc, dtype=float), np.asarray(model_db, dtype=float)
    chain_vc, chain_db = np.asarray(chain_vc, dtype=float), np.asarray(chain_db, dtype=float)
    for name, values in (("model", model_db), ("chain", chain_db)):
        if not np.isfinite(values).all():
            raise ValueError(f"NaN or inf in the {name} sweep")
    sweepfile.check_rising(model_vc, "model VC")
    sweepfile.check_rising(chain_vc, "chain VC")
    if chain_vc.size < FEWEST:
        raise ValueError(f"{chain_vc.size} chain points, at least {FEWEST} needed")
    if chain_vc[0] < model_vc[0] - 1e-9 or chain_vc[-1] > model_vc[-1] + 1e-9:
        raise ValueError("the model sweep does not cover the chain's VC range")
    return float(np.abs(np.interp(chain_vc, model_vc, model_db) - chain_db).max())
