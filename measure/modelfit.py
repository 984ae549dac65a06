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


# ----------------------------------------------------------------------------
# model against the transistors
# ----------------------------------------------------------------------------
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
