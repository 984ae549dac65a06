# ============================================================================
# test_thd_sweeps.py : reading the thd bench's printed figures
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import thd_sweeps  # noqa: E402


def test_reads_each_run_line():
    text = ("signoff 1.6c: begal\n"
            "thd typical: hd3_dbc=-43.9, thd_dbc=-43.913, vc_mid_v=1.3833\n"
            "thd fast_hot: thd_dbc=-40.541, vc_mid_v=1.3886\n"
            "row thd, met on the schematic: -40.5414 dBc (at most -35) at fast_hot\n")
    rows = thd_sweeps.parse(text)
    assert [row["corner"] for row in rows] == ["typical", "fast_hot"]
    assert rows[0]["thd_dbc"] == pytest.approx(-43.913)
    assert rows[1]["vc_mid_v"] == pytest.approx(1.3886)


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        thd_sweeps.parse("thd typical: thd_dbc=-43.9x, vc_mid_v=1.38\n")


def test_table_sorted_by_vc():
    row = {f"hd3_dbc_{node}": -50.0 for node in thd_sweeps.NODES}
    rows = [dict(row, corner="typical", vc_mid_v=1.5, gmid_db=10, vout_mvppd=400, thd_dbc=-40),
            dict(row, corner="typical", vc_mid_v=1.3, gmid_db=-5, vout_mvppd=400, thd_dbc=-45)]
    text = thd_sweeps.table("map", ["signoff", "sim"], rows)
    assert text.index("| 1.300 |") < text.index("| 1.500 |")
