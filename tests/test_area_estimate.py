# ============================================================================
# test_area_estimate.py : tests of the area estimate
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import area_estimate  # noqa: E402

STAGE = """.subckt gain_stage a b
xm1 a b 0 0 sg13_hv_nmos w=20u l=0.5u ng=2
xr1 a b 0 rppd w=2u l=5u
.ends
"""
OTHER = """.subckt other a b
xm1 a b 0 0 sg13_hv_pmos w=4e-6 l=1e-6
xc1 a 0 cap_cmim w=10u l=10u
.ends
"""
TOP = "xs1 a b gain_stage\nxo1 a b other\nxo2 a b other\nvsup a 0 1\n"


def test_known_answer():
    # stage: 10 + 10 um2 of devices drawn in 200 um2 -> ratio 10
    found, ratio = area_estimate.estimate({"gain_stage": STAGE, "other": OTHER}, TOP, 200.0)
    assert ratio == pytest.approx(10.0)
    assert found["gain_stage"] == (1, 200.0)
    # other: 4 um2 x 10 + 100 um2 x 1.2, twice
    assert found["other"] == (2, pytest.approx(2 * (40.0 + 120.0)))


def test_device_without_length_fails():
    with pytest.raises(ValueError, match="without w and l"):
        area_estimate.devices("xm1 a b 0 0 sg13_hv_nmos w=2u\n")


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="missing_cell"):
        area_estimate.estimate({"gain_stage": STAGE}, TOP.replace("other", "missing_cell"), 200.0)


def test_project_total_is_positive():
    assert area_estimate.main(["--top", str(ROOT / "ip" / "begal.spice")]) == 0


def test_datasheet_block_rewritten_once(tmp_path):
    found = {"gain_stage": (1, 2589.0), "logic_shifter": (5, 1187.4)}
    block = area_estimate.table(found)
    assert "| logic_shifter | 5 | 1187 | estimate |" in block
    assert "| total | | 3776 (about 0.004 mm2) | estimate |" in block
    text = f"top\n{area_estimate.BEGIN}\nold\n{area_estimate.END}\nbottom"
    assert area_estimate.rewrite(text, block) == f"top\n{block}\nbottom"
    with pytest.raises(ValueError, match="not exactly one"):
        area_estimate.rewrite("top\nbottom", block)
