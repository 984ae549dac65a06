# ============================================================================
# test_agc_margin.py : tests of the AGC loop's composed margin
# ============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import agc_margin

ROOT = Path(__file__).resolve().parents[1]
F = agc_margin.FUNDAMENTAL
ns = 1e-9


def write_pairs(path, scale, *vectors):
    rows = [" ".join(f"{x:.12e} {v[i]:.12e}" for v in vectors) for i, x in enumerate(scale)]
    path.write_text("\n".join(rows) + "\n")


# ---- detector: err = -D_TRUE ln(A/A_TRUE), first order with tau, plus ripple ----
A_TRUE = 0.43
D_TRUE = 0.060
LEVELS = [1.0, 0.8, 0.9, 1.1, 1.25, 1.1]


def detector_run(tau_up, tau_down, levels=LEVELS, step=40 * ns, ref=0.4):
    time = np.arange(0, len(levels) * step, 10e-12)
    amp = np.full_like(time, levels[0] * ref)
    err = np.full_like(time, -D_TRUE * math.log(levels[0] * ref / A_TRUE))
    for k in range(1, len(levels)):
        at = k * step
        old, new = levels[k - 1] * ref, levels[k] * ref
        ramp = np.clip((time - at) / 50e-12, 0, 1)
        amp = np.where(time >= at, old + (new - old) * ramp, amp)
        tau = tau_up if new > old else tau_down
        y0, y1 = -D_TRUE * math.log(old / A_TRUE), -D_TRUE * math.log(new / A_TRUE)
        after = time >= at
        err[after] = y1 + (y0 - y1) * np.exp(-(time[after] - at) / tau)
    # full-wave ripple at twice the fundamental
    err = err + 0.004 * np.cos(2 * math.pi * 2 * F * time)
    return time, err, amp


def test_balance_slope_and_pole_of_known_detector(tmp_path):
    time, err, amp = detector_run(2 * ns, 2 * ns)
    write_pairs(tmp_path / "det.txt", time, err, amp)
    at, slope, tau = agc_margin.detector(str(tmp_path / "det.txt"))
    assert at == pytest.approx(A_TRUE, rel=0.005)
    assert slope == pytest.approx(-D_TRUE, rel=0.01)
    assert tau == pytest.approx(2 * ns, rel=0.05)


@pytest.mark.parametrize("up, down", [(1 * ns, 3 * ns), (3 * ns, 1 * ns)])
def test_pole_takes_the_slower_step_either_way(tmp_path, up, down):
    time, err, amp = detector_run(up, down)
    write_pairs(tmp_path / "det.txt", time, err, amp)
    _, _, tau = agc_margin.detector(str(tmp_path / "det.txt"))
    assert tau == pytest.approx(3 * ns, rel=0.05)


def test_balance_by_interpolation_between_levels():
    # a straight line in ln(A) between 0.36 and 0.44: exact zero at 0.4
    levels = [0.32, 0.36, 0.44, 0.5]
    means = [-0.05 * math.log(a / 0.4) for a in levels]
    at, slope = agc_margin.balance(levels, means)
    assert at == pytest.approx(0.4, rel=1e-9)
    assert slope == pytest.approx(-0.05, rel=1e-9)
    # the same levels in another order give the same answer
    at2, slope2 = agc_margin.balance(levels[::-1], means[::-1])
    assert (at2, slope2) == pytest.approx((at, slope))


def test_detector_of_wrong_sign_or_out_of_range_fails():
    levels = [0.32, 0.36, 0.44, 0.5]
    with pytest.raises(ValueError, match="sign"):
        agc_margin.balance(levels, [0.05 * math.log(a / 0.4) for a in levels])
    with pytest.raises(ValueError, match="0 times"):
        agc_margin.balance(levels, [-0.05 * math.log(a / 0.6) for a in levels])


# ---- chain: gain in dB rising linearly with VC ----
def test_settled_vc_and_slope_of_known_curve():
    vc = np.arange(1.12, 1.801, 0.02)
    gain_db = -20 + 80 * (vc - 1.2)
    point, slope = agc_margin.settled(vc, gain_db, 4.0)
    assert point == pytest.approx(1.5, abs=1e-9)
    assert slope == pytest.approx(80, rel=1e-9)


def test_settled_vc_on_a_curve_of_changing_slope():
    # slope 100 dB/V at 1.2 V falling to 20 dB/V at 1.8 V
    vc = np.arange(1.12, 1.801, 0.01)
    gain_db = 100 * (vc - 1.2) - 66.667 * (vc - 1.2) ** 2
    level = 100 * 0.4 - 66.667 * 0.16
    point, slope = agc_margin.settled(vc, gain_db, level)
    assert point == pytest.approx(1.6, abs=1e-3)
    assert slope == pytest.approx(100 - 2 * 66.667 * 0.4, rel=0.01)


def test_settled_vc_takes_the_lowest_rising_crossing():
    vc = np.arange(1.0, 2.001, 0.05)
    gain_db = -40 * (vc - 1.5) ** 2 + 5            # rises to 5 dB at 1.5 V, falls again
    point, slope = agc_margin.settled(vc, gain_db, 0.0)
    assert point == pytest.approx(1.5 - math.sqrt(5 / 40), abs=0.01)
    assert slope > 0


def test_out_of_reach_level_fails():
    vc = np.arange(1.12, 1.801, 0.02)
    with pytest.raises(ValueError, match="never reaches"):
        agc_margin.settled(vc, 10 * vc, 30.0)


# ---- loop: integrator and one pole ----
def integrator_and_pole(frequency, unity, pole):
    return unity / (1j * frequency) / (1 + 1j * frequency / pole)


def test_margin_of_integrator_and_pole():
    frequency = np.logspace(4, 10, 121)
    unity, pole = 10e6, 20e6
    x = pole ** 2 / 2 * (-1 + math.sqrt(1 + 4 * unity ** 2 / pole ** 2))
    crossing = math.sqrt(x)
    crossing_found, margin = agc_margin.margin(frequency, integrator_and_pole(frequency, unity, pole))
    assert crossing_found == pytest.approx(crossing, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossing / pole)), abs=0.3)


def test_composed_loop_carries_the_detector_pole_and_sign():
    frequency = np.logspace(4, 10, 241)
    h = 2 * math.pi * 1e6 / (2j * math.pi * frequency)        # vci/v_inj: 1 MHz unity integrator
    slope_db = 20 / math.log(10) * 2.0                        # G_env = 2 Np/V
    tau = 1 / (2 * math.pi * 8e6)
    loop = agc_margin.loop_gain(frequency, h, slope_db, -5.0, tau)   # |G_env D| = 10
    crossing, margin = agc_margin.margin(frequency, loop)
    x = 8e6 ** 2 / 2 * (-1 + math.sqrt(1 + 4 * 10e6 ** 2 / 8e6 ** 2))
    assert crossing == pytest.approx(math.sqrt(x), rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(math.sqrt(x) / 8e6)), abs=0.3)
    # a detector of the wrong sign makes positive feedback: the margin reads 180 degrees off
    _, wrong = agc_margin.margin(frequency, agc_margin.loop_gain(frequency, h, slope_db, 5.0, tau))
    assert wrong == pytest.approx(margin - 180, abs=0.5)


def test_no_crossing_fails():
    frequency = np.logspace(4, 10, 61)
    with pytest.raises(ValueError, match="no 0 dB crossing"):
        agc_margin.margin(frequency, integrator_and_pole(frequency, 1e3, 1e9))


# ---- the whole post on a run folder ----
def make_run(folder, unity_hz, circuit=95.0, vc_shift=0.0):
    vc = np.round(np.arange(1.12, 1.801, 0.02), 6)
    gain_db = -21 + 85 * (vc - 1.12)
    g = 10 ** (gain_db / 20)
    write_pairs(folder / "agc_gain.txt", vc, g * math.cos(0.3), g * math.sin(0.3))
    time, err, amp = detector_run(2 * ns, 2 * ns)
    write_pairs(folder / "agc_detector.txt", time, err, amp)
    (folder / "pm_circuit.txt").write_text(f"{circuit}\n")
    points, _ = agc_margin.settle_points(str(folder))
    frequency = np.logspace(4, 10, 121)
    lines = []
    for vin, (point, _) in points.items():
        h = unity_hz[vin] / (1j * frequency) / (1 + 1j * frequency / 40e6)
        write_pairs(folder / f"agc_h_{vin}.txt", frequency, h.real, h.imag)
        lines.append(f"{vin} {point + vc_shift:.6g} 0.0231")
    (folder / "agc_h_vc.txt").write_text("\n".join(lines) + "\n")
    return points


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "agc_margin.py"), "compose", str(folder)],
                          capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.strip().split("\n")}


def test_post_prints_each_input_and_the_least_margin(tmp_path):
    points = make_run(tmp_path, {32: 1e5, 100: 2e5, 320: 3e5, 1000: 4e5})
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    # the settled VC: 85 dB/V line through -21 dB at 1.12 V
    level = 20 * math.log10(A_TRUE / (4 / math.pi * 0.032))
    assert found["agc_vc_32_v"] == pytest.approx(1.12 + (level + 21) / 85, abs=1e-4)
    assert found["agc_slope_32_db_per_v"] == pytest.approx(85, rel=1e-6)
    assert found["agc_vc_1000_v"] < found["agc_vc_32_v"]
    assert found["det_balance_mvpp"] == pytest.approx(1e3 * A_TRUE, rel=0.005)
    assert found["pm_min_deg"] == min(found[f"pm_agc_{vin}_deg"] for vin in points)
    assert list(found).count("pm_min_deg") == 1


@pytest.mark.parametrize("unity", [{32: 1e5, 100: 2e5, 320: 3e5, 1000: 6e6},
                                   {32: 6e6, 100: 3e5, 320: 2e5, 1000: 1e5}])
def test_post_picks_the_least_margin_either_order(tmp_path, unity):
    make_run(tmp_path, unity)
    found = figures(post(tmp_path).stdout)
    margins = {vin: found[f"pm_agc_{vin}_deg"] for vin in unity}
    fastest = max(unity, key=unity.get)
    assert min(margins, key=margins.get) == fastest
    assert found["pm_min_deg"] == pytest.approx(margins[fastest])


def test_post_takes_the_circuit_margin_when_lower(tmp_path):
    make_run(tmp_path, {32: 1e5, 100: 1e5, 320: 1e5, 1000: 1e5}, circuit=41.5)
    assert figures(post(tmp_path).stdout)["pm_min_deg"] == pytest.approx(41.5)


def test_post_fails_when_h_was_run_at_another_vc(tmp_path):
    make_run(tmp_path, {32: 1e5, 100: 1e5, 320: 1e5, 1000: 1e5}, vc_shift=0.01)
    done = post(tmp_path)
    assert done.returncode == 1 and "settled VC" in done.stderr and not done.stdout


@pytest.mark.parametrize("name, text", [("agc_h_320.txt", None), ("agc_gain.txt", "1.12 0.1 1.12\n"),
                                        ("agc_detector.txt", ""), ("pm_circuit.txt", "nan deg\n"),
                                        ("agc_h_vc.txt", "32 1.4\n")])
def test_post_fails_on_missing_or_garbled_file(tmp_path, name, text):
    make_run(tmp_path, {32: 1e5, 100: 1e5, 320: 1e5, 1000: 1e5})
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    done = post(tmp_path)
    assert done.returncode == 1 and "failed" in done.stderr and not done.stdout


def test_settle_writes_the_raw_file_and_fails_without_input(tmp_path):
    points = make_run(tmp_path, {32: 1e5, 100: 1e5, 320: 1e5, 1000: 1e5})
    script = str(ROOT / "measure" / "agc_margin.py")
    done = subprocess.run([sys.executable, script, "settle", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0 and not done.stdout
    raw = (tmp_path / "agc_settled.raw").read_text()
    assert "No. Points: 4" in raw and f"{points[32][0]:.9g}" in raw
    (tmp_path / "agc_detector.txt").unlink()
    done = subprocess.run([sys.executable, script, "settle", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1 and "cannot read" in done.stderr
