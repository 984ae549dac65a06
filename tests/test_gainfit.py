# ============================================================================
# test_gainfit.py : tests of the dB-linear window fit
# ============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import gainfit

ROOT = Path(__file__).resolve().parents[1]
STEPS = np.arange(401)
VC = 1.8 + 0.002 * STEPS          # the control window in 2 mV steps


def write(path, vc, gain):
    path.write_text("".join(f" {x:.8e} {y:.8e}\n" for x, y in zip(vc, gain)))
    return path


def fails(tmp_path, capsys, text):
    """main() on a file holding `text`: exit status and stderr."""
    path = tmp_path / "gain.dat"
    path.write_text(text)
    status = gainfit.main([str(path)])
    return status, capsys.readouterr()


def test_exponential_is_one_line():
    vc = 1.8 + 0.002 * np.arange(351)                      # 0.7 V
    figures = gainfit.fit(vc, -20 + 60 * (vc - 1.8))        # -20 to +22 dB
    assert figures["gain_error_db"] == pytest.approx(0, abs=0.01)
    assert figures["slope_db_per_v"] == pytest.approx(60, rel=1e-3)
    assert figures["range_db"] == pytest.approx(42, abs=1e-9)
    assert figures["max_gain_db"] == pytest.approx(22, abs=1e-9)
    assert (figures["vc_low_v"], figures["vc_high_v"]) == pytest.approx((1.8, 2.5))


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_compressive_top(order):
    # 60 dB/V from -20 dB, clipped flat at 16 dB from step 300 (VC 2.4 V) on: the window
    # ending at the knee is exact and holds the highest top, so it wins every tie on top.
    gain = np.minimum(-20 + 0.12 * STEPS, 16.0)
    figures = gainfit.fit(VC[::order], gain[::order])
    assert figures["max_gain_db"] == pytest.approx(16, abs=1e-9)
    assert figures["gain_error_db"] == pytest.approx(0, abs=1e-6)
    assert figures["slope_db_per_v"] == pytest.approx(60, rel=1e-6)
    assert figures["vc_low_v"] == pytest.approx(1.8)
    assert figures["vc_high_v"] == pytest.approx(2.4)
    assert figures["range_db"] == pytest.approx(36, abs=1e-9)


def r6_curve():
    """Within +-1 dB from about -20 to +16 dB, most linear from about -22 to +14 dB."""
    return -22 + 60 * (VC - 1.9) + 100 * (VC - 2.2) ** 3


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_highest_valid_window_not_most_linear(order):
    gain = r6_curve()
    every = gainfit.windows(VC, gain)
    wide = every["span"] >= 36
    linear = np.flatnonzero(wide)[np.argmin(every["error"][wide])]
    assert every["top"][linear] == pytest.approx(14, abs=0.3)
    figures = gainfit.fit(VC[::order], gain[::order])
    assert figures["max_gain_db"] == pytest.approx(16, abs=0.3)
    assert figures["gain_error_db"] <= 1.0
    assert figures["gain_error_db"] > every["error"][linear]
    top = gain[VC <= figures["vc_high_v"] + 1e-9].max()
    low = gain[VC >= figures["vc_low_v"] - 1e-9].min()
    assert top - low >= 36


@pytest.mark.parametrize("curve", [lambda: np.minimum(-20 + 0.12 * STEPS, 16.0), r6_curve],
                         ids=["clipped", "r6"])
def test_same_figures_either_order(curve):
    gain = curve()
    assert gainfit.fit(VC, gain) == gainfit.fit(VC[::-1], gain[::-1])


def test_short_range_prints_range_only(tmp_path, capsys):
    gain = np.minimum(-20 + 0.12 * STEPS, 10.0)            # 30 dB, then flat
    figures = gainfit.fit(VC, gain)
    assert set(figures) == {"range_db"}
    assert figures["range_db"] == pytest.approx(30, abs=1e-9)
    assert gainfit.main([str(write(tmp_path / "gain.dat", VC, gain))]) == 0
    out = capsys.readouterr().out
    assert "gain_error_db" not in out and "max_gain_db" not in out
    assert "range_db = 30" in out


def test_no_valid_window_uses_least_error():
    gain = -20 + 0.12 * STEPS + 3 * np.sin(STEPS / 3.0)   # wide but never within 1 dB
    figures = gainfit.fit(VC, gain)
    every = gainfit.windows(VC, gain)
    wide = every["span"] >= 36
    assert figures["gain_error_db"] > 1.0
    assert figures["gain_error_db"] == pytest.approx(every["error"][wide].min())


GARBLED = {
    "text": " 1.800e+00 -2.0e+01\n 1.802e+00 abc\n",
    "nan": "".join(f" {1.8 + 0.002 * k:.4e} {k:.1f}\n" for k in range(9)) + " 1.818e+00 nan\n",
    "inf": "".join(f" {1.8 + 0.002 * k:.4e} {k:.1f}\n" for k in range(9)) + " 1.818e+00 inf\n",
    "duplicate": " 1.800e+00 1\n 1.802e+00 2\n 1.802e+00 3\n 1.804e+00 4\n 1.806e+00 5\n 1.808e+00 6\n",
    "zigzag": " 1.800e+00 1\n 1.804e+00 2\n 1.802e+00 3\n 1.806e+00 4\n 1.808e+00 5\n 1.810e+00 6\n",
    "missing column": " 1.800e+00 1\n 1.802e+00 2\n 1.804e+00\n 1.806e+00 4\n 1.808e+00 5\n",
    "complex": " 1.800e+00 1 0\n 1.802e+00 2 0\n",
    "too few": " 1.800e+00 1\n 1.802e+00 2\n 1.804e+00 3\n 1.806e+00 4\n",
    "empty": "",
    "blank": "\n \n",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_input_fails(tmp_path, capsys, name):
    status, captured = fails(tmp_path, capsys, GARBLED[name])
    assert status != 0
    assert captured.out == ""
    assert "gain.dat" in captured.err


def test_missing_file_fails(tmp_path, capsys):
    assert gainfit.main([str(tmp_path / "nothing.dat")]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "nothing.dat" in captured.err


def test_message_names_the_line(tmp_path):
    path = tmp_path / "gain.dat"
    path.write_text(GARBLED["text"])
    with pytest.raises(ValueError, match=r"gain\.dat:2: not a number: 'abc'"):
        gainfit.measure(path)


def test_program_on_case():
    done = subprocess.run([sys.executable, "measure/gainfit.py", "tests/cases/gain_r6.dat"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(figures) == {"gain_error_db", "max_gain_db", "slope_db_per_v", "vc_low_v", "vc_high_v", "range_db"}
    assert float(figures["max_gain_db"]) == pytest.approx(16, abs=0.3)
    assert float(figures["gain_error_db"]) <= 1.0
