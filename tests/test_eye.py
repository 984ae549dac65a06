# ============================================================================
# test_eye.py : tests of the burst eye measure
# ============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import eye

ROOT = Path(__file__).resolve().parents[1]
RATE = 1.244e9
UI = 1 / RATE
ORIGIN = 0.37e-9                     # first bit edge
DELAY = 3.3e-9
TAU = UI / 3
AMPLITUDE = 0.2                      # output levels +-0.2 V
START = 100e-9
END = 400e-9
ns = 1e-9


def prbs(count, degree=7):
    """PRBS7 (x^7 + x^6 + 1) or PRBS9 (x^9 + x^5 + 1), register all ones."""
    tap = {7: 6, 9: 5}[degree]
    bits = [1] * degree
    while len(bits) < count:
        bits.append(bits[-degree] ^ bits[-tap])
    return np.array(bits[:count], dtype=bool)


def source(time, bits, edge=10e-12):
    """NRZ emf +-0.02 V, linear edges of `edge` centred on the bit boundaries."""
    levels = np.where(bits, 0.02, -0.02)
    boundaries = ORIGIN + UI * np.arange(1, bits.size)
    knots = np.concatenate([[ORIGIN], np.column_stack([boundaries - edge / 2, boundaries + edge / 2]).ravel()])
    values = np.concatenate([[levels[0]], np.column_stack([levels[:-1], levels[1:]]).ravel()])
    return np.interp(time, knots, values)


def lowpassed(time, bits, delay=DELAY, tau=TAU):
    """Exact first-order low-pass of the ideal NRZ, +-AMPLITUDE, delayed."""
    levels = np.where(bits, AMPLITUDE, -AMPLITUDE)
    start = np.empty(bits.size)                 # output at each bit's start
    start[0] = levels[0]
    for index in range(1, bits.size):
        start[index] = levels[index - 1] + (start[index - 1] - levels[index - 1]) * np.exp(-UI / tau)
    since = np.asarray(time) - ORIGIN - delay
    index = np.clip(np.floor(since / UI).astype(int), 0, bits.size - 1)
    phase = np.maximum(since - index * UI, 0)
    return levels[index] + (start[index] - levels[index]) * np.exp(-phase / tau)


def burst(end=END, degree=7):
    """time, v_in, v_out and the bits, sampled at UI/64 plus the source's edge corners."""
    bits = prbs(int(end / UI) + 2, degree)
    edges = ORIGIN + UI * np.arange(1, bits.size)
    time = np.concatenate([np.arange(0, end, UI / 64), edges - 5e-12, edges + 5e-12, [end]])
    time = np.unique(time[(time >= 0) & (time <= end)])
    return time, source(time, bits), lowpassed(time, bits), bits


def brute_force_eye(bits, wave, end=END, offset=0.0):
    """Best inner eye around 0 V over 2048 phases, bits centred after START."""
    first = int(np.ceil((START - ORIGIN) / UI - 0.5))
    last = int((end - ORIGIN - DELAY) / UI) - 1
    index = np.arange(first, last)
    best = 0.0
    for phase in np.arange(2048) / 2048 * UI:
        values = wave(ORIGIN + DELAY + index * UI + phase) + offset
        low, high = values[bits[index]].min(), values[~bits[index]].max()
        if high < 0 < low:
            best = max(best, low - high)
    return best


def test_low_pass_eye():
    time, v_in, v_out, bits = burst()
    expected = brute_force_eye(bits, lambda t: lowpassed(t, bits))
    assert expected == pytest.approx(2 * AMPLITUDE * (1 - 2 * np.exp(-UI / TAU)), rel=0.01)
    figures = eye.eye(time, v_in, v_out, RATE, START, prbs=7)
    assert figures["eye_mv"] == pytest.approx(expected * 1e3, rel=0.02)
    assert figures["bits"] >= 350
    assert figures["polarity"] == 1
    assert DELAY / ns <= figures["latency_ns"] <= (DELAY + UI) / ns
    # the best phase is the end of the output bit (the low-pass's widest point)
    place = (figures["latency_ns"] * ns + figures["eye_phase_ui"] * UI - DELAY) / UI % 1
    assert min(place, 1 - place) <= 1 / 32 + 1e-9


def test_small_offset_keeps_the_inner_eye():
    # 0 V still inside the eye: min(1s) - max(0s) is unchanged
    time, v_in, v_out, bits = burst()
    plain = eye.eye(time, v_in, v_out, RATE, START)["eye_mv"]
    shifted = eye.eye(time, v_in, v_out + 0.05, RATE, START)
    assert shifted["eye_mv"] == pytest.approx(plain, rel=1e-6)
    assert shifted["eye_mv"] == pytest.approx(brute_force_eye(bits, lambda t: lowpassed(t, bits), offset=0.05) * 1e3,
                                              rel=0.02)


def test_offset_past_the_eye_closes_it():
    # the whole eye shifted above 0 V: the 0-bits never fall below 0, so no opening around 0 V
    time, v_in, v_out, bits = burst()
    half = eye.eye(time, v_in, v_out, RATE, START)["eye_mv"] / 2e3
    figures = eye.eye(time, v_in, v_out + 1.1 * half, RATE, START)
    assert figures["eye_mv"] == 0
    assert brute_force_eye(bits, lambda t: lowpassed(t, bits), offset=1.1 * half) == 0


def test_inverted_output_is_closed(capsys):
    time, v_in, v_out, _ = burst()
    figures = eye.eye(time, v_in, -v_out, RATE, START)
    assert figures["polarity"] == -1
    assert figures["eye_mv"] <= 0
    assert "inverted" in capsys.readouterr().err


def test_too_few_bits_fail():
    time, v_in, v_out, _ = burst(end=START + 50 * ns)
    with pytest.raises(ValueError, match="at least 50"):
        eye.eye(time, v_in, v_out, RATE, START)


def test_wrong_rate_fails():
    time, v_in, v_out, _ = burst()
    with pytest.raises(ValueError, match="wrong --rate"):
        eye.eye(time, v_in, v_out, 1.25e9, START)


def test_prbs_check():
    time, v_in, v_out, _ = burst(degree=9)
    assert eye.eye(time, v_in, v_out, RATE, START)["eye_mv"] > 0
    with pytest.raises(ValueError, match="not PRBS7"):
        eye.eye(time, v_in, v_out, RATE, START, prbs=7)


ROW = " 0.0e+00 0.0 0.0e+00 0.0\n"
GARBLED = {
    "text": ROW + " 1.0e-12 0.0 1.0e-12 -O.1\n",
    "nan": ROW + " 1.0e-12 nan 1.0e-12 0.0\n",
    "inf": ROW + " 1.0e-12 0.0 1.0e-12 inf\n",
    "scale differs": ROW + " 1.0e-12 0.0 1.1e-12 0.0\n",
    "missing column": ROW + " 1.0e-12 0.0 1.0e-12\n",
    "duplicate time": ROW + " 1.0e-12 0.0 1.0e-12 0.0\n" * 2,
    "too few": ROW + " 1.0e-12 0.0 1.0e-12 0.0\n",
    "empty": "",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_input_fails(tmp_path, capsys, name):
    path = tmp_path / "burst.dat"
    path.write_text(GARBLED[name])
    assert eye.main([str(path), "--rate", "1.244e9", "--start-ns", "0"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "burst.dat" in captured.err


def test_missing_file_fails(tmp_path, capsys):
    assert eye.main([str(tmp_path / "nothing.dat"), "--rate", "1.244e9", "--start-ns", "600"]) != 0
    assert "nothing.dat" in capsys.readouterr().err


def test_program_on_case():
    # case: PRBS7 from 0.37 ns, output +-0.2 V delayed 2.5 ns with 60 ps edges, to 200 ns
    done = subprocess.run([sys.executable, "measure/eye.py", "tests/cases/eye_prbs7.dat",
                           "--rate", "1.244e9", "--start-ns", "50", "--prbs", "7"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert set(figures) == {"eye_mv", "eye_phase_ui", "latency_ns", "bits", "polarity"}
    assert figures["eye_mv"] == pytest.approx(400, rel=1e-3)
    assert figures["latency_ns"] == pytest.approx(2.5, abs=UI / 32 / ns)
    assert figures["bits"] >= 150
