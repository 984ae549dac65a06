# ============================================================================
# test_seq_flow.py : tests of the flow's slack and violation reader
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

import seq_flow

CASES = Path(__file__).parent / "cases"

LOG = """Startpoint: RST_N (input port clocked by CLK)
setup_slack_slow_ns = {setup_slow}
hold_slack_slow_ns = {hold_slow}
   0.000    0.000   clock CLK (rise edge)
setup_slack_fast_ns = {setup_fast}
hold_slack_fast_ns = {hold_fast}
            3.141   slack (MET)
"""


def log(folder, name="sta.log", **values):
    path = folder / name
    path.write_text(LOG.format(**values))
    return str(path)


def test_worst_corner_both_orders(tmp_path):
    slow_worse = log(tmp_path, "a.log", setup_slow=2.8361, hold_slow=-0.2, setup_fast=3.5503, hold_fast=0.1153)
    fast_worse = log(tmp_path, "b.log", setup_slow=3.5503, hold_slow=0.1153, setup_fast=-2.8361, hold_fast=-0.2)
    least = seq_flow.worst(seq_flow.slacks(slow_worse))
    assert least["setup"] == (pytest.approx(2.8361), "slow")
    assert least["hold"] == (pytest.approx(-0.2), "slow")
    least = seq_flow.worst(seq_flow.slacks(fast_worse))
    assert least["setup"] == (pytest.approx(-2.8361), "fast")
    assert least["hold"] == (pytest.approx(-0.2), "fast")


def test_violations_known_count(tmp_path):
    assert seq_flow.violations(str(CASES / "route_drc_three.rpt")) == 3
    empty = tmp_path / "clean.rpt"
    empty.write_text("")
    assert seq_flow.violations(str(empty)) == 0


def test_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        seq_flow.violations(str(tmp_path / "absent.rpt"))
    with pytest.raises(ValueError, match="cannot read"):
        seq_flow.slacks(str(tmp_path / "absent.log"))
    cut = tmp_path / "cut.rpt"
    cut.write_text((CASES / "route_drc_three.rpt").read_text().rsplit("    bbox", 1)[0])
    with pytest.raises(ValueError, match="no bbox"):
        seq_flow.violations(str(cut))
    other = tmp_path / "other.rpt"
    other.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(ValueError, match="not a DRC report line"):
        seq_flow.violations(str(other))
    with pytest.raises(ValueError, match="not a number"):
        seq_flow.slacks(log(tmp_path, "nan.log", setup_slow="2.8x", hold_slow=0.1, setup_fast=3, hold_fast=0.1))
    with pytest.raises(ValueError, match="no path constrained"):
        seq_flow.slacks(log(tmp_path, "inf.log", setup_slow=1e30, hold_slow=0.1, setup_fast=3, hold_fast=0.1))
    short = tmp_path / "short.log"
    short.write_text("setup_slack_slow_ns = 1.0\nhold_slack_slow_ns = 0.2\nsetup_slack_fast_ns = 1.5\n")
    with pytest.raises(ValueError, match="hold at fast"):
        seq_flow.slacks(str(short))


def test_command_prints_figures_and_fails_without_report(tmp_path):
    script = Path(__file__).parents[1] / "measure" / "seq_flow.py"
    good = log(tmp_path, setup_slow=2.5, hold_slow=0.3, setup_fast=3.5, hold_fast=0.1)
    done = subprocess.run([sys.executable, str(script), good, str(CASES / "route_drc_three.rpt")],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:3] == ["setup_slack_ns = 2.5", "hold_slack_ns = 0.1", "route_violations = 3"]
    done = subprocess.run([sys.executable, str(script), good, str(tmp_path / "absent.rpt")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "route_violations" not in done.stdout
