# ============================================================================
# test_model_fit.py : tests of the model's fits and its bench's checks
# ============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import modelfit

ROOT = Path(__file__).resolve().parents[1]
VC_MAX = 1.62
VC = np.round(np.arange(1.17, VC_MAX + 1e-9, 0.005), 6)
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402


def law_db(params, vc=VC):
    return 20 * np.log10(modelfit.stage_gain(params, vc, VC_MAX))


# stage law
def test_exponential_of_known_slope():
    # 20 dB a stage over the window, 44.4 dB/V: two such stages make a
    # 40 dB exponential for the chain
    slope = 20.0 / (VC_MAX - 1.17)
    target = -10 + slope * (VC - 1.17)
    params, error = modelfit.fit_stage(VC, target, VC_MAX)
    fitted = law_db(params)
    assert error == pytest.approx(np.abs(fitted - target).max())
    assert error <= 0.1
    assert np.abs(2 * fitted - 2 * target).max() <= 0.1
    middle = (law_db(params, np.array([1.40])) - law_db(params, np.array([1.39])))[0] / 0.01
    assert middle == pytest.approx(slope, rel=0.03)


def test_law_recovered():
    known = {"k": 23.0, "a": 1.50, "b": 0.0174, "lam": 1.2, "vov": 0.435, "d": 0.0}
    params, error = modelfit.fit_stage(VC, law_db(known), VC_MAX)
    assert error <= 0.01
    assert np.abs(law_db(params) - law_db(known)).max() <= 0.01


def test_gain_scale_is_kept():
    # a factor of 2 in gain is 6 dB everywhere
    known = {"k": 8.0, "a": 1.46, "b": 0.048, "lam": 0.95, "vov": 0.32, "d": 0.0}
    doubled = dict(known, k=16.0)
    one, _ = modelfit.fit_stage(VC, law_db(known), VC_MAX)
    two, _ = modelfit.fit_stage(VC, law_db(doubled), VC_MAX)
    assert (law_db(two) - law_db(one)) == pytest.approx(np.full(VC.size, 20 * math.log10(2)), abs=0.02)


@pytest.mark.parametrize("garble", ["backward", "repeat", "nan", "short", "flat", "falling", "sizes"])
def test_garbled_sweep_fails(garble):
    vc, gain = VC.copy(), -10 + 44.4 * (VC - 1.17)
    if garble == "backward":
        vc[10], vc[11] = vc[11], vc[10]
    elif garble == "repeat":
        vc[20] = vc[19]
    elif garble == "nan":
        gain[5] = np.nan
    elif garble == "short":
        vc, gain = vc[:5], gain[:5]
    elif garble == "flat":
        gain = np.full(vc.size, 3.0)
    elif garble == "falling":
        gain = gain[::-1]
    elif garble == "sizes":
        gain = gain[:-1]
    with pytest.raises(ValueError):
        modelfit.fit_stage(vc, gain, VC_MAX)


# poles, gm cells, integrator
FREQ = np.logspace(6, 10.3, 87)


def test_pole_of_one_real_pole():
    gain = 20 - 10 * np.log10(1 + (FREQ / 1.3e9) ** 2)
    assert modelfit.pole_hz(FREQ, gain) == pytest.approx(1.3e9, rel=0.02)


def test_pole_after_peaking_is_the_fall():
    # a zero at 0.5 GHz under poles at 1 and 2 GHz: peaking first, then the fall
    s = 1j * FREQ
    response = (1 + s / 0.5e9) / ((1 + s / 1e9) * (1 + s / 2e9))
    gain = 20 * np.log10(np.abs(response))
    expected = FREQ[np.flatnonzero((FREQ > 2e8) & (gain < gain[0] - 3))[0]]
    assert modelfit.pole_hz(FREQ, gain) == pytest.approx(expected, rel=0.12)
    assert modelfit.pole_hz(FREQ, gain) > 1.5e9


def test_pole_missing_fails():
    with pytest.raises(ValueError, match="no -3 dB"):
        modelfit.pole_hz(FREQ, np.zeros(FREQ.size))
    with pytest.raises(ValueError):
        modelfit.pole_hz(FREQ[::-1], np.zeros(FREQ.size))


# second-order sections: pole pair with Q (or two real poles), and a zero
SECTIONS = [{"f0": 1.2e9, "q": 0.70, "fz": 0.9e9},     # post_amp's kind: zero under the pair
            {"f0": 1.5e9, "q": 0.35, "fz": 0.0},       # two real poles, 0.64 and 3.5 GHz
            {"f0": 2.0e9, "q": 1.10, "fz": 0.0}]       # peaking pair


@pytest.mark.parametrize("known", SECTIONS, ids=["zero", "real_poles", "peaking"])
def test_section_fits_back_to_its_poles(known):
    gain = 12.0 + modelfit.section_db(known, FREQ)
    section, error = modelfit.fit_section(FREQ, gain, 2.5e9)
    assert error < 0.01
    assert section["f0"] == pytest.approx(known["f0"], rel=0.03)
    assert section["q"] == pytest.approx(known["q"], rel=0.03)
    if known["fz"]:
        assert section["fz"] == pytest.approx(known["fz"], rel=0.03)
    else:
        assert section["fz"] == 0.0


def test_section_is_not_one_pole():
    # a pair at 1.2 GHz, Q 0.7, read as one pole at its -3 dB point, is 2.5 dB
    # off at twice that frequency; the section is not
    known = SECTIONS[0] | {"fz": 0.0}
    gain = modelfit.section_db(known, FREQ)
    section, _ = modelfit.fit_section(FREQ, gain, 2.5e9)
    pole = modelfit.pole_hz(FREQ, gain)
    at = np.array([2 * pole])
    one_pole = -10 * math.log10(1 + 4.0)
    assert abs(modelfit.section_db(section, at)[0] - modelfit.section_db(known, at)[0]) < 0.01
    assert abs(one_pole - modelfit.section_db(known, at)[0]) > 2.0


@pytest.mark.parametrize("garble", ["nan", "backward", "sizes", "band", "short"])
def test_garbled_response_fails(garble):
    freq, gain = FREQ.copy(), modelfit.section_db(SECTIONS[0], FREQ)
    top = 2.5e9
    if garble == "nan":
        gain[40] = np.nan
    elif garble == "backward":
        freq[30], freq[31] = freq[31], freq[30]
    elif garble == "sizes":
        gain = gain[:-1]
    elif garble == "band":
        top = 3e10
    elif garble == "short":
        top = 3e7
    with pytest.raises(ValueError):
        modelfit.fit_section(freq, gain, top)


# wake-up: bias settling and the gain in acquisition
def bias_run(delay, tau, enable_at=10e-9, power=4):
    time = np.arange(0, 250e-9, 10e-12)
    period = 2 / 1.244e9
    pattern = np.where((time % period) < period / 2, 1.0, -1.0) * 0.2
    after = np.clip(time - enable_at - delay, 0, None)
    bias = np.where(time > enable_at + delay, 1 - np.exp(-after / tau), 0.0)
    enable = np.where(time >= enable_at, 1.2, 0.0)
    return time, pattern * bias ** power, enable, period


@pytest.mark.parametrize("delay, tau", [(80e-9, 8e-9), (30e-9, 16e-9)])
def test_bias_settling_recovered(delay, tau):
    time, pins, enable, period = bias_run(delay, tau)
    found_delay, found_tau = modelfit.bias_settling(time, pins, enable, period)
    assert found_tau == pytest.approx(tau, rel=0.05)
    assert found_delay == pytest.approx(delay, abs=1.5e-9)


def test_bias_settling_without_a_rise_fails():
    time, pins, enable, period = bias_run(80e-9, 8e-9)
    with pytest.raises(ValueError, match="no signal"):
        modelfit.bias_settling(time, np.zeros(time.size), enable, period)
    with pytest.raises(ValueError, match="enable"):
        modelfit.bias_settling(time, pins, np.zeros(time.size), period)
    with pytest.raises(ValueError):
        modelfit.bias_settling(time, pins[:-1], enable, period)


def test_acquisition_gain_takes_the_loop_sign():
    # a2 g1 + g2 = 1: a feedthrough of -0.25 returned negatively gives 1/1.25,
    # one of +0.2 positively gives 1/0.8
    assert modelfit.acquisition_gain(1, 0.5, 2, 0, -0.25, 0) == pytest.approx(0.8)
    assert modelfit.acquisition_gain(1, 0.5, 2, 0, 0.2, 0) == pytest.approx(1.25)
    assert modelfit.acquisition_gain(1, 0.5, 2, 0, -0.25, -0.25) == pytest.approx(1.0)
    # a quarter turn of loop phase leaves the gain near its hold value
    assert modelfit.acquisition_gain(1, 0.5, 2, 0, 0.1j, 0) == pytest.approx(1 / abs(1 - 0.1j))
    with pytest.raises(ValueError):
        modelfit.acquisition_gain(1, float("nan"), 2, 0, 0.1, 0)


@pytest.mark.parametrize("model, transistors", [(105.0, 100.0), (95.0, 100.0)])
def test_percent_error_either_side(model, transistors):
    assert modelfit.percent_error(model, transistors) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        modelfit.percent_error(model, 0.0)


def test_highpass_corner():
    corner = 1.8e6
    loss = 10 * math.log10(1 + (corner / 20e6) ** 2)
    assert modelfit.highpass_hz(loss) == pytest.approx(corner, rel=1e-6)
    with pytest.raises(ValueError):
        modelfit.highpass_hz(-0.01)


def test_steering_recovered():
    control = np.round(np.arange(-0.6, 0.6001, 0.01), 6)
    output = 0.022 * np.tanh(0.08 * control / 0.022)
    limit, gain = modelfit.fit_steering(control, -output)
    assert limit == pytest.approx(0.022, rel=0.02)
    assert gain == pytest.approx(0.08, rel=0.01)
    with pytest.raises(ValueError):
        modelfit.fit_steering(control, np.zeros(control.size))


def test_time_constant_of_integrator():
    tau = 105e-9
    freq = np.logspace(3, 9, 121)
    gain = -20 * np.log10(2 * math.pi * freq * tau)
    assert modelfit.time_constant(freq, gain) == pytest.approx(tau, rel=1e-3)
    with pytest.raises(ValueError, match="unity"):
        modelfit.time_constant(freq, gain - 200)


# model against the chain
@pytest.mark.parametrize("order", [1, -1], ids=["high_first", "low_first"])
def test_model_error_takes_the_worst_of_either_sign(order):
    vc = np.round(np.arange(1.17, 1.6201, 0.004), 6)
    chain = -14 + 90 * (vc - 1.17)
    model = chain.copy()
    deviations = [(10, 0.31), (60, -0.42)][::order]
    for index, value in deviations:
        model[index] += value
    assert modelfit.model_error(vc, model, vc, chain) == pytest.approx(0.42, abs=1e-9)


def test_model_error_needs_cover_and_numbers():
    vc = np.round(np.arange(1.17, 1.6201, 0.004), 6)
    chain = -14 + 90 * (vc - 1.17)
    with pytest.raises(ValueError, match="cover"):
        modelfit.model_error(vc[:-5], chain[:-5], vc, chain)
    garbled = chain.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        modelfit.model_error(vc, garbled, vc, chain)


# bench inputs
def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="cannot read"):
        model_bench.Run.rows(tmp_path / "stage1.txt", 3)


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "stage1.txt"
    path.write_text("1.17 -9.0 -1.4\n1.175 -8.8\n")
    with pytest.raises(model_bench.BenchError, match="2 numbers"):
        model_bench.Run.rows(path, 3)
    path.write_text("1.17 -9.0 -1.4\n1.175 nan -1.4\n")
    with pytest.raises(model_bench.BenchError, match="NaN"):
        model_bench.Run.rows(path, 3)


def test_bench_outside_signoff_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR not set" in result.stderr
    assert "model_error_db" not in result.stdout


def test_top_wiring_is_taken_from_the_ip():
    top = model_bench.top_subckt()
    assert top.splitlines()[0].split()[:2] == [".subckt", "begal"]
    assert top.rstrip().endswith(".ends begal")
    assert ".include" not in top


def wake_file(path, times):
    # 1010 at 1.244 Gb/s on the load, its amplitude doubling at 300 ns; EN at 20 ns;
    # ACQ from 170 to 410 ns
    rows = []
    for t in times:
        level = (0.05 if t < 300e-9 else 0.1) * (1 if (t * 1.244e9) % 2 < 1 else -1)
        acq = 1.2 if 170e-9 < t < 410e-9 else 0
        rows.append(f"{t:.6e} {level:.6e} {t:.6e} 0 {t:.6e} {1.2 if t > 20e-9 else 0} {t:.6e} 0 {t:.6e} {acq}")
    path.write_text("\n".join(rows) + "\n")


def test_wake_file_drops_a_repeated_time_only(tmp_path):
    # a time written twice around a breakpoint is dropped; a file too short
    # after EN still fails in measure/wake.py
    path = tmp_path / "wake_chain.txt"
    times = list(np.arange(0, 1.3e-6, 20e-12))
    times.insert(500, times[500])
    wake_file(path, times)
    assert model_bench.wake_figures(path)["t_wake_ns"] == pytest.approx(280, abs=4)
    wake_file(path, times[:30000])
    with pytest.raises(model_bench.BenchError, match="after EN"):
        model_bench.wake_figures(path)


def test_wake_file_with_unequal_time_columns_fails(tmp_path):
    path = tmp_path / "wake_chain.txt"
    path.write_text("0 0 0 0 0 0 0 0 0 0\n1e-11 0 2e-11 0 1e-11 0 1e-11 0 1e-11 0\n")
    with pytest.raises(model_bench.BenchError, match="time columns"):
        model_bench.wake_figures(path)


# ctl's kick at ACQ's fall
RELEASE = {"a1": -0.085, "t1": 0.7e-9, "a2": 0.065, "t2": 1.6e-9, "tau": 0.22e-9}


def release_run(known=RELEASE, fall=50e-9, base=0.0123):
    time = np.arange(0, 150e-9, 10e-12)
    return time, base + modelfit.release_kick(time - fall, known)


def test_release_kick_recovered():
    time, kick = release_run()
    params, worst = modelfit.fit_release(time, kick, 50e-9)
    assert worst < 1e-4
    for name in ("a1", "a2", "tau"):
        assert params[name] == pytest.approx(RELEASE[name], rel=0.02)
    for name in ("t1", "t2"):
        assert params[name] == pytest.approx(RELEASE[name], abs=20e-12)


def test_release_packets_in_either_order():
    # the PMOS's packet first: the fit does not assume the sign of the first
    swapped = RELEASE | {"a1": 0.065, "a2": -0.085}
    time, kick = release_run(swapped)
    params, worst = modelfit.fit_release(time, kick, 50e-9)
    assert worst < 1e-4
    assert params["a1"] == pytest.approx(0.065, rel=0.02)
    assert params["a2"] == pytest.approx(-0.085, rel=0.02)


@pytest.mark.parametrize("garble", ["flat", "nan", "late", "backward"])
def test_garbled_release_run_fails(garble):
    time, kick = release_run()
    fall = 50e-9
    if garble == "flat":
        kick = np.full(time.size, 0.0123)
    elif garble == "nan":
        kick[5100] = np.nan
    elif garble == "late":
        fall = 149e-9
    elif garble == "backward":
        time[100], time[101] = time[101], time[100]
    with pytest.raises(ValueError):
        modelfit.fit_release(time, kick, fall)


# ---- the chain sweep's parts (model_bench.chain_parts) ----
def test_chain_parts_cover_the_grid_once():
    parts = model_bench.chain_parts(1.17, 1.62, step=0.004, parts=3)
    assert [points for _, _, points in parts] == [38, 37, 38]
    # 112 steps of 4 mV, the last interval 6 mV (a half step goes down), as one run had it
    assert sum(points for _, _, points in parts) == 113
    assert parts[0][0] == 1.17 and parts[-1][1] == 1.62
    assert parts[0][1] == pytest.approx(1.17 + 37 * 0.004)
    assert parts[1][0] == pytest.approx(parts[0][1] + 0.004)
    assert parts[2][0] == pytest.approx(parts[1][1] + 0.004)
    assert model_bench.chain_parts(1.0, 1.011, step=0.004, parts=1) == [(1.0, 1.011, 4)]


def test_chain_parts_too_few_points_fail():
    with pytest.raises(model_bench.BenchError, match="3 parts"):
        model_bench.chain_parts(1.0, 1.004, step=0.004, parts=3)


class _Part:
    def __init__(self, folder):
        self.folder = folder


class _Finished:
    dir = None

    def finish(self, started):
        return ""

    rows = staticmethod(model_bench.Run.rows)


def _parts(tmp_path, tables):
    started = []
    for i, table in enumerate(tables, 1):
        folder = tmp_path / f"chain_gain_{i}"
        folder.mkdir()
        (folder / "chain.txt").write_text("".join(f"{v} {g}\n" for v, g in table))
        started.append((_Part(folder), len(table)))
    run = _Finished()
    run.dir = tmp_path
    return run, started


def test_chain_gain_parts_join_in_order(tmp_path):
    run, started = _parts(tmp_path, [[(1.0, -5.0), (1.1, 0.0)], [(1.2, 4.0), (1.3, 7.5)]])
    chain = model_bench.finish_chain_gain(run, started)
    assert chain[:, 0].tolist() == [1.0, 1.1, 1.2, 1.3]
    assert chain[:, 1].tolist() == [-5.0, 0.0, 4.0, 7.5]
    assert (tmp_path / "chain_gain.txt").is_file()


def test_chain_gain_parts_short_or_swapped_fail(tmp_path):
    run, started = _parts(tmp_path, [[(1.0, -5.0)], [(1.2, 4.0), (1.3, 7.5)]])
    started[0] = (started[0][0], 2)
    with pytest.raises(model_bench.BenchError, match="1 points, expected 2"):
        model_bench.finish_chain_gain(run, started)
    swapped = tmp_path / "swapped"
    swapped.mkdir()
    run, started = _parts(swapped, [[(1.2, 4.0), (1.3, 7.5)], [(1.0, -5.0), (1.1, 0.0)]])
    with pytest.raises(ValueError, match="chain VC"):
        model_bench.finish_chain_gain(run, started)
