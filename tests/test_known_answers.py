"""Known answers for the arithmetic in the benches' control code (R34).

tests/cases/thd_known.sp feeds benches/thd_harmonics.inc, which
benches/thd.sp includes, a source of known harmonics;
tests/cases/loop_known.sp feeds benches/loop_margin.inc, which
benches/stability_loops.sp includes, a two-pole loop of known margin.
"""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")


def printed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    assert found, f"{name} not printed:\n{text[-800:]}"
    return float(found[-1])


def run_thd(tmp_path, a1, a2, a3, a5):
    deck = (CASES / "thd_known.sp").read_text()
    deck = re.sub(r"^\.param a1 = .*$", f".param a1 = {a1} a2 = {a2} a3 = {a3} a5 = {a5}", deck, flags=re.M)
    deck = deck.replace("../../benches/", f"{ROOT / 'benches'}/")
    path = tmp_path / "thd_known.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-800:]
    return {name: printed(result.stdout, name) for name in ("h1", "hd3_dbc", "thd_dbc")}


def expected(a1, a2, a3, a5):
    return {"h1": a1, "hd3_dbc": 20 * math.log10(a3 / a1) if a3 else -math.inf,
            "thd_dbc": 10 * math.log10((a2 ** 2 + a3 ** 2 + a5 ** 2) / a1 ** 2)}


def test_thd_deck_as_committed(tmp_path):
    shutil.copy(CASES / "thd_known.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", str(CASES / "thd_known.sp")], cwd=tmp_path,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120)
    assert result.returncode == 0
    # -40 dBc HD2, -46 dBc HD3, -52 dBc HD5: THD -38.82 dBc
    assert printed(result.stdout, "thd_dbc") == pytest.approx(-38.822, abs=0.02)
    assert printed(result.stdout, "hd3_dbc") == pytest.approx(-46.021, abs=0.02)


@pytest.mark.parametrize("amplitudes", [(0.2, 0.002, 0.001, 0.0005),     # HD2 above HD3
                                        (0.2, 0.0005, 0.004, 0.0),       # HD3 above HD2
                                        (0.1, 0.0, 0.0, 0.003)])         # HD5 alone
def test_thd_known_harmonics(tmp_path, amplitudes):
    got, want = run_thd(tmp_path, *amplitudes), expected(*amplitudes)
    assert got["h1"] == pytest.approx(want["h1"], rel=2e-3)
    assert got["thd_dbc"] == pytest.approx(want["thd_dbc"], abs=0.05)
    if amplitudes[2]:
        assert got["hd3_dbc"] == pytest.approx(want["hd3_dbc"], abs=0.05)
    else:
        assert got["hd3_dbc"] < -80


def test_thd_without_fundamental_reads_far_above_any_limit(tmp_path):
    got = run_thd(tmp_path, 0.0, 0.002, 0.001, 0.0)
    assert got["h1"] < 1e-5
    assert got["thd_dbc"] > 20


# ---- loop arithmetic: a0/1.1 / ((1 + jf/p1)(1 + jf/p2)) ----
def run_loop(tmp_path, a0=1000, p1=1e3, p2=1.5e6, fb=1):
    deck = (CASES / "loop_known.sp").read_text()
    deck = re.sub(r"^\.param a0 = .*$", f".param a0 = {a0} p1 = {p1} p2 = {p2} fb = {fb}", deck, flags=re.M)
    deck = deck.replace("../../benches/", f"{ROOT / 'benches'}/")
    path = tmp_path / "loop_known.sp"
    path.write_text(deck)
    return subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=120)


def loop_answer(a0, p1, p2):
    """Crossing (Hz), margin (deg) and largest -20 log|1 + T| on the deck's grid."""
    gain = a0 / 1.1
    magnitude = lambda f: gain / math.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2))
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / p1) + math.atan(low / p2))
    grid = [10 ** (k / 50) for k in range(451)]
    peak = max(-20 * math.log10(abs(1 + gain / ((1 + 1j * f / p1) * (1 + 1j * f / p2)))) for f in grid)
    return low, margin, peak


@pytest.mark.parametrize("a0, p2", [(1000, 1.5e6), (2000, 1.5e6), (1000, 4e6)])
def test_loop_known_margin(tmp_path, a0, p2):
    result = run_loop(tmp_path, a0=a0, p2=p2)
    assert result.returncode == 0, result.stdout[-800:]
    crossing, margin, peak = loop_answer(a0, 1e3, p2)
    assert printed(result.stdout, "ugf_hz") == pytest.approx(crossing, rel=5e-3)
    assert printed(result.stdout, "margin_deg") == pytest.approx(margin, abs=0.2)
    assert printed(result.stdout, "peak_db") == pytest.approx(peak, abs=0.1)


def test_loop_deck_as_committed(tmp_path):
    result = subprocess.run(["ngspice", "-b", str(CASES / "loop_known.sp")], cwd=tmp_path,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120)
    assert result.returncode == 0
    # 909 at DC, poles at 1 kHz and 1.5 MHz: crossing 0.80 MHz, margin 61.9 deg
    assert printed(result.stdout, "margin_deg") == pytest.approx(61.95, abs=0.1)


def test_loop_positive_feedback_reads_180_off(tmp_path):
    result = run_loop(tmp_path, fb=-1)
    assert result.returncode == 0, result.stdout[-800:]
    _, margin, _ = loop_answer(1000, 1e3, 1.5e6)
    assert printed(result.stdout, "margin_deg") == pytest.approx(margin - 180, abs=0.2)


def test_loop_without_crossing_fails(tmp_path):
    result = run_loop(tmp_path, a0=0.5)
    assert result.returncode != 0
    assert "no 0 dB crossing" in result.stdout
    assert not re.search(r"^margin_deg", result.stdout, re.M)
