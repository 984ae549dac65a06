# ============================================================================
# test_bandwidth.py : tests of the -3 dB bandwidth measure
# ============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import bandwidth

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(6, np.log10(5e9), int(round(20 * np.log10(5e9 / 1e6))) + 1)   # 20 a decade


def coupled_two_pole(frequency):
    """dB of 10 (20 dB) behind a 1.5 MHz first-order high-pass, poles at 800 MHz and 2 GHz."""
    s = 1j * np.asarray(frequency, dtype=float)
    response = 10 * (s / 1.5e6) / (1 + s / 1.5e6) / (1 + s / 800e6) / (1 + s / 2e9)
    return 20 * np.log10(np.abs(response))


def peaked(frequency):
    """dB of a second-order low-pass at 1 GHz, Q 1.5 (3.6 dB peak), behind the high-pass."""
    x = np.asarray(frequency, dtype=float) / 1e9
    s = 1j * np.asarray(frequency, dtype=float)
    response = (s / 1.5e6) / (1 + s / 1.5e6) / (1 - x ** 2 + 1j * x / 1.5)
    return 20 * np.log10(np.abs(response))


def crossing(response, low, high):
    """Frequency in (low, high) where response falls through its 20 MHz value - 3 dB (bisection in log f)."""
    target = response(20e6) - 3
    low, high = np.log10(low), np.log10(high)
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if response(10 ** middle) > target else (low, middle)
    return 10 ** low


def write(path, frequency, gain):
    path.write_text("".join(f" {f:.8e} {g:.8e}\n" for f, g in zip(frequency, gain)))
    return path


def test_two_pole_behind_high_pass():
    exact = crossing(coupled_two_pole, 100e6, 2e9)
    figures = bandwidth.bandwidth(FREQUENCY, coupled_two_pole(FREQUENCY))
    assert figures["bw_mhz"] == pytest.approx(exact / 1e6, rel=0.005)
    assert figures["gain_ref_db"] == pytest.approx(coupled_two_pole(20e6), abs=0.01)


def test_reference_is_not_the_lowest_point():
    gain = coupled_two_pole(FREQUENCY)
    assert gain[0] < gain.max() - 5                      # the 1 MHz point sits on the high-pass
    from_lowest = FREQUENCY[np.flatnonzero(gain < gain[0] - 3)[0]]   # referred to 1 MHz: far too high
    exact = crossing(coupled_two_pole, 100e6, 2e9)
    assert from_lowest > 1.4 * exact
    figures = bandwidth.bandwidth(FREQUENCY, gain)
    for moved in (-40.0, 30.0):                          # the 1 MHz point does not enter the figure
        changed = gain.copy()
        changed[0] = moved
        assert bandwidth.bandwidth(FREQUENCY, changed) == figures
    assert figures["bw_mhz"] == pytest.approx(exact / 1e6, rel=0.005)


def test_peak_gives_first_falling_crossing():
    gain = peaked(FREQUENCY)
    assert gain.max() > gain[FREQUENCY >= 20e6][0] + 3   # rises well above the reference first
    exact = crossing(peaked, 1.1e9, 3e9)
    figures = bandwidth.bandwidth(FREQUENCY, gain)
    assert figures["bw_mhz"] == pytest.approx(exact / 1e6, rel=0.005)
    assert figures["bw_mhz"] > 1000


def test_no_crossing_fails(tmp_path, capsys):
    flat = np.full(FREQUENCY.size, 20.0) - 2.9 * (FREQUENCY / 5e9)   # only -2.9 dB at the top
    with pytest.raises(ValueError, match="bandwidth unknown"):
        bandwidth.bandwidth(FREQUENCY, flat)
    assert bandwidth.main([str(write(tmp_path / "ac.dat", FREQUENCY, flat))]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "bandwidth unknown" in captured.err


def test_sweep_without_reference_fails():
    above = FREQUENCY[FREQUENCY > 25e6]
    with pytest.raises(ValueError, match="20 MHz"):
        bandwidth.bandwidth(above, coupled_two_pole(above))


GARBLED = {
    "text": " 1.0e+06 1.0\n 2.0e+06 x1.0\n",
    "nan": " 1.0e+06 1.0\n 2.0e+06 nan\n",
    "inf": " 1.0e+06 1.0\n 2.0e+06 -inf\n",
    "duplicate": "".join(f" {f:.4e} 0\n" for f in [1e6, 1e7, 2e7, 2e7, 1e8, 1e9, 2e9]),
    "backward": "".join(f" {f:.4e} 0\n" for f in [1e6, 1e7, 2e7, 1.5e7, 1e8, 1e9, 2e9]),
    "missing column": " 1.0e+06 1.0\n 2.0e+06\n",
    "complex": " 1.0e+06 1.0 0.0\n 2.0e+06 1.0 0.0\n",
    "too few": " 1.0e+06 0\n 2.0e+07 0\n 1.0e+09 -10\n",
    "empty": "",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_input_fails(tmp_path, capsys, name):
    path = tmp_path / "ac.dat"
    path.write_text(GARBLED[name])
    assert bandwidth.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "ac.dat" in captured.err


def test_missing_file_fails(tmp_path, capsys):
    assert bandwidth.main([str(tmp_path / "nothing.dat")]) != 0
    assert "nothing.dat" in capsys.readouterr().err


def test_program_on_case():
    done = subprocess.run([sys.executable, "measure/bandwidth.py", "tests/cases/bandwidth_two_pole.dat"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert set(figures) == {"bw_mhz", "gain_ref_db"}
    assert figures["bw_mhz"] == pytest.approx(crossing(coupled_two_pole, 100e6, 2e9) / 1e6, rel=0.005)
