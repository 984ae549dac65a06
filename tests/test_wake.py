# ============================================================================
# test_wake.py : tests of the wake-up settling measure
# ============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import wake

ROOT = Path(__file__).resolve().parents[1]
RATE = 1.244e9
BIT = 1 / RATE
WINDOW = 4 * BIT                     # two periods of the 1010 preamble
EN_AT = 100e-9
END = 1.3e-6
BAND = 10 ** (0.5 / 20)              # +-0.5 dB as a ratio
ns = 1e-9


def square(time):
    """1010 preamble, +-1, 80 ps edges."""
    phase = (time / (2 * BIT)) % 1
    return np.clip(10 * (1 - 4 * np.abs(phase - 0.5)), -1, 1)


def rising(start, tau):
    return lambda t: 0.3 * np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)


def falling(start, tau, size, final=0.002):
    return lambda t: final + size * np.exp(-np.maximum(t - start, 0) / tau)


def corners(end):
    """The square's corners, where a simulator puts its breakpoints."""
    period = 2 * BIT
    starts = period * np.arange(int(end / period) + 1)
    return (starts[:, None] + period * np.array([0.225, 0.275, 0.725, 0.775])).ravel()


def acquisition(start, stop):
    """ACQ high from start to stop, 50 ps edges."""
    return lambda t: 1.2 * (np.clip((t - start) / 50e-12, 0, 1) - np.clip((t - stop) / 50e-12, 0, 1))


ACQ = acquisition(EN_AT + 150 * ns, EN_AT + 400 * ns)
RELEASE = EN_AT + 400 * ns + 25e-12


def traces(envelope, offset, end=END, enable=None, seed=1, common=None, acq=ACQ):
    """time, v_load (peak-to-peak = envelope), v_pins (half the signal plus offset), v_en, v_cm, v_acq."""
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0, end], corners(end), rng.uniform(0, end, int(end / 25e-12))])
    time = np.unique(time[time <= end])
    load = envelope(time) / 2 * square(time)
    pins = load / 2 + offset(time)
    en = 1.2 * np.clip((time - EN_AT) / ns + 0.5, 0, 1) if enable is None else enable(time)
    cm = np.zeros(time.size) if common is None else common(time)
    return time, load, pins, en, cm, acq(time)


def last_exit(inside, low, high):
    """Last time in (low, high) where inside(t) turns true (bisection)."""
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (low, middle) if inside(middle) else (middle, high)
    return high


def final(wave, end=END):
    """Mean over the run's last 200 ns, as the measure takes it."""
    return wave(np.linspace(end - 200 * ns, end, 20001)).mean()


def write(path, columns):
    time = columns[0]
    rows = np.column_stack([value for column in columns[1:] for value in (time, column)])
    np.savetxt(path, rows, fmt="%.9e")
    return path


AMPLITUDE = rising(150 * ns, 40 * ns)
AMPLITUDE_IN = last_exit(lambda t: AMPLITUDE(t) >= 0.3 / BAND, 150 * ns, 1e-6)      # 265.3 ns
OFFSET = falling(EN_AT, 60 * ns, 0.05)
OFFSET_IN = last_exit(lambda t: OFFSET(t) - final(OFFSET) <= 0.01, EN_AT, 1e-6)              # 196.6 ns


def test_amplitude_settles_last():
    figures = wake.wake(*traces(AMPLITUDE, OFFSET))
    assert AMPLITUDE_IN > OFFSET_IN
    assert figures["t_wake_ns"] == pytest.approx((AMPLITUDE_IN - EN_AT) / ns, abs=1.0)
    assert figures["amp_final_mv"] == pytest.approx(300, rel=1e-3)
    assert figures["offset_final_mv"] == pytest.approx(2, abs=0.2)


def test_offset_settles_last():
    offset = falling(EN_AT, 150 * ns, 0.05)
    expected = last_exit(lambda t: offset(t) - final(offset) <= 0.01, EN_AT, 1e-6)    # 341.4 ns
    figures = wake.wake(*traces(AMPLITUDE, offset))
    assert expected > AMPLITUDE_IN
    assert figures["t_wake_ns"] == pytest.approx((expected - EN_AT) / ns, abs=1.0)


def test_offset_leaves_band_again():
    offset = lambda t: OFFSET(t) + 0.04 * np.where(t > 400 * ns, np.exp(-(t - 400 * ns) / (30 * ns)), 0)
    expected = last_exit(lambda t: abs(offset(t) - final(offset)) <= 0.01, 400 * ns, 1e-6)   # 441.6 ns
    figures = wake.wake(*traces(AMPLITUDE, offset))
    assert figures["t_wake_ns"] == pytest.approx((expected - EN_AT) / ns, abs=1.0)


def test_amplitude_leaves_band_again():
    # an overshoot read from windows dated by their end: late by at most one window, never early
    amplitude = lambda t: AMPLITUDE(t) + 0.09 * np.where(t > 500 * ns, np.exp(-(t - 500 * ns) / (20 * ns)), 0)
    expected = last_exit(lambda t: amplitude(t) <= 0.3 * BAND, 500 * ns, 1e-6)       # 532.4 ns
    figures = wake.wake(*traces(amplitude, OFFSET))
    assert (expected - EN_AT) / ns - 0.5 <= figures["t_wake_ns"] <= (expected - EN_AT + WINDOW) / ns + 0.5


def test_worst_of_two_files_either_order(tmp_path):
    early = write(tmp_path / "early.dat", traces(AMPLITUDE, OFFSET))
    late = write(tmp_path / "late.dat", traces(AMPLITUDE, falling(EN_AT, 150 * ns, 0.05, final=-0.004), seed=2))
    forward, backward = wake.measure([early, late]), wake.measure([late, early])
    assert forward["t_wake_ns"] == backward["t_wake_ns"] == forward["t_wake_ns_2"] == backward["t_wake_ns_1"]
    assert forward["t_wake_ns_1"] == backward["t_wake_ns_2"] < forward["t_wake_ns"]
    offset = falling(EN_AT, 150 * ns, 0.05, final=-0.004)
    expected = last_exit(lambda t: offset(t) - final(offset) <= 0.01, EN_AT, 1e-6)    # 341 ns
    assert forward["t_wake_ns"] == pytest.approx((expected - EN_AT) / ns, abs=1.0)
    assert forward["offset_final_mv"] == backward["offset_final_mv"] == pytest.approx(-4, abs=0.2)


def test_unsettled_amplitude_reads_near_the_end():
    growing = lambda t: 0.3 * (t / END) ** 3          # still rising through the last 200 ns
    figures = wake.wake(*traces(growing, OFFSET))
    assert figures["t_wake_ns"] > (END - EN_AT) / ns - 50


@pytest.mark.parametrize("level", [0.0, 1.2], ids=["low", "high"])
def test_flat_enable_fails(level):
    with pytest.raises(ValueError, match="EN never rises"):
        wake.wake(*traces(AMPLITUDE, OFFSET, enable=lambda t: np.full(t.size, level)))


def test_second_enable_after_sleep():
    # awake at 100 ns, asleep 700 to 900 ns (EN low, output dead), awake again at 900 ns
    again = 900 * ns
    enable = lambda t: 1.2 * (np.clip((t - EN_AT) / ns + 0.5, 0, 1) - np.clip((t - 700 * ns) / ns + 0.5, 0, 1)
                              + np.clip((t - again) / ns + 0.5, 0, 1))
    amplitude = lambda t: np.where(t < 700 * ns, AMPLITUDE(t), rising(950 * ns, 40 * ns)(t))
    end = 2.0e-6
    expected = last_exit(lambda t: amplitude(t) >= 0.3 / BAND, 950 * ns, end)
    figures = wake.wake(*traces(amplitude, OFFSET, end=end, enable=enable,
                                acq=acquisition(again + 150 * ns, again + 400 * ns)))
    assert figures["t_wake_ns"] == pytest.approx((expected - again) / ns, abs=1.0)


def cm_step(size, start=EN_AT + 20 * ns, tau=100 * ns, before=0.0):
    """Load CM: `before` until EN (1 ns before its crossing), then a step of `size` at start decaying over tau."""
    step = lambda t: np.where(t < start, 0.0, size * np.exp(-np.maximum(t - start, 0) / tau))
    return lambda t: np.where(t < EN_AT - ns, before, step(t))


@pytest.mark.parametrize("size", [-0.120, 0.045], ids=["down", "up"])
def test_load_cm_step(size):
    figures = wake.wake(*traces(AMPLITUDE, OFFSET, common=cm_step(size)))
    assert figures["load_cm_mv"] == pytest.approx(abs(size) * 1e3, abs=0.5)


def test_load_cm_before_enable_ignored():
    # 0.9 V on the load before EN, as in power-down, then 30 mV after it
    figures = wake.wake(*traces(AMPLITUDE, OFFSET, common=cm_step(0.030, before=0.9)))
    assert figures["load_cm_mv"] == pytest.approx(30, abs=0.5)


def step_at_release(ratio_db):
    """Amplitude settled at 0.3 V in ACQ, ratio_db higher from ACQ's release on (5 ns edge)."""
    return lambda t: AMPLITUDE(t) * 10 ** (ratio_db / 20 * np.clip((t - RELEASE) / (5 * ns), 0, 1))


@pytest.mark.parametrize("ratio_db", [1.07, -0.6], ids=["up", "down"])
def test_release_step_known(ratio_db):
    figures = wake.wake(*traces(step_at_release(ratio_db), OFFSET))
    assert figures["release_step_db"] == pytest.approx(abs(ratio_db), abs=0.01)


def test_release_step_after_late_release():
    # the step sits at ACQ's release, not at a fixed time: ACQ 200 ns longer
    late = RELEASE + 200 * ns
    amplitude = lambda t: AMPLITUDE(t) * 10 ** (0.8 / 20 * (t > late))
    figures = wake.wake(*traces(amplitude, OFFSET, acq=acquisition(EN_AT + 150 * ns, EN_AT + 600 * ns)))
    assert figures["release_step_db"] == pytest.approx(0.8, abs=0.01)


def test_worst_cm_and_step_either_order(tmp_path):
    small = write(tmp_path / "small.dat", traces(step_at_release(0.2), OFFSET, common=cm_step(-0.02)))
    large = write(tmp_path / "large.dat", traces(step_at_release(-0.9), OFFSET, common=cm_step(0.07), seed=2))
    for order in ([small, large], [large, small]):
        figures = wake.measure(order)
        assert figures["load_cm_mv"] == pytest.approx(70, abs=0.5)
        assert figures["release_step_db"] == pytest.approx(0.9, abs=0.01)
    forward = wake.measure([small, large])
    assert forward["load_cm_mv_1"] == pytest.approx(20, abs=0.5)
    assert forward["release_step_db_1"] == pytest.approx(0.2, abs=0.01)


def test_acq_never_falls_fails():
    with pytest.raises(ValueError, match="ACQ never falls"):
        wake.wake(*traces(AMPLITUDE, OFFSET, acq=lambda t: np.zeros(t.size)))


def test_release_before_enable_fails():
    with pytest.raises(ValueError, match="ACQ never falls"):
        wake.wake(*traces(AMPLITUDE, OFFSET, acq=acquisition(10 * ns, 50 * ns)))


def test_run_ending_soon_after_release_fails():
    with pytest.raises(ValueError, match="after ACQ falls"):
        wake.wake(*traces(AMPLITUDE, OFFSET, acq=acquisition(EN_AT + 150 * ns, END - 120 * ns)))


def test_short_run_fails():
    with pytest.raises(ValueError, match="at least 1000 ns"):
        wake.wake(*traces(AMPLITUDE, OFFSET, end=1.05e-6))


def test_no_signal_fails():
    with pytest.raises(ValueError, match="no signal"):
        wake.wake(*traces(lambda t: 0 * t, OFFSET))


ROW = " 0.0e+00 0.0 0.0e+00 0.0 0.0e+00 0.0 0.0e+00 0.0 0.0e+00 0.0\n"
GARBLED = {
    "text": ROW + " 1.0e-12 0.0 1.0e-12 O.1 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0\n",
    "nan": ROW + " 1.0e-12 0.0 1.0e-12 nan 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0\n",
    "inf": ROW + " 1.0e-12 inf 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0\n",
    "scale differs": ROW + " 1.0e-12 0.0 1.0e-12 0.0 2.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0\n",
    "missing column": ROW + " 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0 1.0e-12\n",
    "three columns": " 0.0e+00 0.0 0.0e+00 0.0 0.0e+00 0.0\n 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0\n",
    "duplicate time": ROW + " 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0\n" * 2,
    "backward time": ROW + " 2.0e-12 0.0 2.0e-12 0.0 2.0e-12 0.0 2.0e-12 0.0 2.0e-12 0.0\n"
                           " 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0\n",
    "too few": ROW + " 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0\n",
    "empty": "",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_input_fails(tmp_path, capsys, name):
    path = tmp_path / "wake.dat"
    path.write_text(GARBLED[name])
    assert wake.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "wake.dat" in captured.err


def test_one_bad_file_fails_all(tmp_path, capsys):
    good = write(tmp_path / "good.dat", traces(AMPLITUDE, OFFSET))
    assert wake.main([str(good), str(tmp_path / "nothing.dat")]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "nothing.dat" in captured.err


def test_program_on_case():
    # case: EN at 20 ns; amplitude rising from 40 ns (tau 40 ns) as a triangle through the
    # preamble's peaks; offset 50 mV falling from 20 ns (tau 150 ns), settling last; load CM
    # -80 mV at 150 ns; ACQ from 150 to 390 ns, with the amplitude settled across its release
    done = subprocess.run([sys.executable, "measure/wake.py", "tests/cases/wake_preamble.dat"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert set(figures) == {"t_wake_ns_1", "t_wake_ns", "amp_final_mv", "offset_final_mv", "load_cm_mv_1",
                            "load_cm_mv", "release_step_db_1", "release_step_db"}
    assert figures["load_cm_mv"] == pytest.approx(80, abs=1)
    assert figures["release_step_db"] < 0.01
    offset = falling(20 * ns, 150 * ns, 0.05)
    expected = last_exit(lambda t: offset(t) - final(offset, 1.1e-6) <= 0.01, 20 * ns, 1e-6) - 20 * ns
    assert figures["t_wake_ns"] == pytest.approx(expected / ns, abs=1.0)
    assert figures["amp_final_mv"] == pytest.approx(300, abs=2)
