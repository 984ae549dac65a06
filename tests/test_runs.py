# ============================================================================
# test_runs.py : tests of the outside-CI runner's reading and marking
# ============================================================================
import json
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))
import runs  # noqa: E402

CORNER = {"name": "slow_hot", "process": "ss", "vdd": 3.0, "temp": 85, "res": "wcs",
          "params": {"vddl": 1.08}}
FAST_HOT = {"name": "ff_wcs", "process": "ff", "vdd": 3.6, "temp": 85, "res": "wcs",
            "params": {"vddl": 1.32}}
BANDWIDTH = runs.Run("bandwidth", "slow_hot")

RUN_LOG = """Circuit: BEGAL bandwidth at VC_MAX in hold
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
ia                  =  -6.718770e-03 from=  2.000000e-07 to=  3.000000e-07
gain_points = 201
"""
POST_LOG = "bw_mhz = {bw}\ngain_ref_db = 24.708\n"


def make_run(base, run, bw="612.5", summary=None, post=POST_LOG):
    """A run folder and log as signoff sim leaves them."""
    folder = base / run.name
    point = folder / "spec" / run.bench / run.corner
    point.mkdir(parents=True)
    (point / "run.log").write_text(RUN_LOG)
    if post is not None:
        (point / "post.log").write_text(post.format(bw=bw))
    line = summary if summary is not None else f"{run.bench} {run.corner}: bw_mhz={bw}, gain_ref_db=24.708"
    (base / f"{run.name}.log").write_text(line + "\nNot a sign-off. Schematic of bias; runs in x\n")
    return folder, base / f"{run.name}.log"


# ----------------------------------------------------------------------------
# limits
# ----------------------------------------------------------------------------
def test_minimum_both_sides():
    limit = runs.Limit("bandwidth", low=600, unit="MHz")
    assert limit.met(612.5)
    assert not limit.met(599.9)
    assert not limit.met(306.25)                         # a factor of 2 low


def test_maximum_both_sides():
    limit = runs.Limit("gain_error", high=1.0, unit="dB")
    assert limit.met(0.99)
    assert not limit.met(1.01)
    assert not limit.met(2.0)


def test_sign_of_a_negative_maximum():
    limit = runs.Limit("thd", high=-35, unit="dBc")
    assert limit.met(-40.2)
    assert not limit.met(-22.6)
    assert not limit.met(40.2)                           # a swapped sign is a miss


def test_limit_held_at_its_corner_only():
    limit = runs.LIMITS["pdown.i_pd_ua"][0]
    assert limit.applies(FAST_HOT)
    assert not limit.applies(CORNER)
    assert runs.cell(runs.Outcome(BANDWIDTH, {"i_pd_ua": 3.0}), "i_pd_ua", limit, CORNER) == "3 (no limit here)"
    assert runs.cell(runs.Outcome(BANDWIDTH, {"i_pd_ua": 3.0}), "i_pd_ua", limit, FAST_HOT) == "**3 missed**"


def test_run_at_overrides_the_corner():
    corner = runs.conditions(CORNER | {"temp": -20}, (("temp", 85), ("vdd", 3.0)))
    assert corner["temp"] == 85 and corner["vdd"] == 3.0 and corner["vddl"] == 1.08


def test_typed_limits_equal_the_rows():
    rows = []
    for name in ("begal.limits.toml", "begal.toml"):
        with open(ROOT / "signoff" / name, "rb") as stream:
            rows += tomllib.load(stream)["spec"]
    for figure, limits in runs.LIMITS.items():
        for limit in limits:
            if not limit.row:
                continue
            row = next(row for row in rows if row["name"] == limit.row)
            assert row["figure"] == figure
            assert row.get("min") == limit.low and row.get("max") == limit.high
            assert row.get("unit", "") == limit.unit and row.get("stretch", False) == limit.stretch


# ----------------------------------------------------------------------------
# reading a run
# ----------------------------------------------------------------------------
def test_figures_read_exactly(tmp_path):
    folder, log = make_run(tmp_path, BANDWIDTH, bw="612.5")
    result = runs.outcome(BANDWIDTH, folder, log)
    assert not result.reason
    assert result.figures == {"bw_mhz": 612.5, "gain_ref_db": 24.708}


def test_figures_of_a_command_bench(tmp_path):
    stability = runs.Run("stability", "slow_hot")
    folder, log = make_run(tmp_path, stability, post=None)
    point = folder / "spec" / "stability" / "slow_hot"
    (point / "run.log").unlink()
    (point / "command.log").write_text("ugf                 =  5.595254e+06\npm_min_deg = 68.4955\n")
    values = runs.printed(folder, "stability")
    assert runs.figure(values, "pm_min_deg") == 68.4955
    assert values["pm_min_deg"][0][2] == "command.log"


def test_meas_line_with_its_window():
    values = {"ia": [("-6.718770e-03", " from=  2.000000e-07 to=  3.000000e-07", "run.log")]}
    assert runs.figure(values, "ia") == pytest.approx(-6.71877e-3)


def test_garbled_figure_fails(tmp_path):
    folder, log = make_run(tmp_path, BANDWIDTH, bw="abc")
    result = runs.outcome(BANDWIDTH, folder, log)
    assert isinstance(result.figures["bw_mhz"], runs.NotRun)
    assert "garbled" in str(result.figures["bw_mhz"])
    assert runs.cell(result, "bw_mhz", runs.LIMITS["bandwidth.bw_mhz"][0], CORNER) == "not run"


@pytest.mark.parametrize("text", ["nan", "inf", "612.5 613.1"])
def test_not_one_finite_number_fails(text):
    with pytest.raises(runs.NotRun):
        runs.figure({"bw_mhz": [tuple(text.partition(" ")[::2]) + ("post.log",)]}, "bw_mhz")


def test_two_values_fail():
    values = {"bw_mhz": [("612.5", "", "run.log"), ("599.9", "", "post.log")]}
    with pytest.raises(runs.NotRun, match="2 times"):
        runs.figure(values, "bw_mhz")


def test_missing_figure_fails(tmp_path):
    folder, log = make_run(tmp_path, BANDWIDTH, post="gain_ref_db = 24.708\n")
    result = runs.outcome(BANDWIDTH, folder, log)
    assert "not printed" in str(result.figures["bw_mhz"])


def test_failed_run_is_not_run(tmp_path):
    fault = "bandwidth slow_hot: ngspice stopped: timestep too small; see build/x/run.log"
    folder, log = make_run(tmp_path, BANDWIDTH, summary=fault)
    result = runs.outcome(BANDWIDTH, folder, log)
    assert "timestep too small" in result.reason
    assert runs.cell(result, "bw_mhz", None, CORNER) == "not run"


def test_missing_log_is_not_run(tmp_path):
    result = runs.outcome(BANDWIDTH, tmp_path / "none", tmp_path / "none.log")
    assert "not made" in result.reason


def test_refused_run_names_what_signoff_said(tmp_path):
    log = tmp_path / "x.log"
    log.write_text("signoff: the deck of bench bandwidth never uses {vos_in}\n")
    result = runs.outcome(BANDWIDTH, tmp_path / "x", log)
    assert "never uses {vos_in}" in result.reason


def test_summary_of_another_corner_is_not_this_run(tmp_path):
    folder, log = make_run(tmp_path, BANDWIDTH, summary="bandwidth fast_hot: bw_mhz=612.5, gain_ref_db=24.7")
    assert "no summary" in runs.outcome(BANDWIDTH, folder, log).reason


# ----------------------------------------------------------------------------
# the record
# ----------------------------------------------------------------------------
def test_record_marks_a_miss_and_a_run_not_made(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    corners = runs.load_corners()
    low, high = runs.Run("bandwidth", "slow_hot"), runs.Run("bandwidth", "ss_bcs")
    absent = runs.Run("bandwidth", "ff_wcs")
    plan = runs.Plan("test", "make test", str(tmp_path / "out.md"), "Test", "Text.",
                     [runs.Section("bandwidth", "", [low, high, absent])])
    results = {}
    for run, bw in ((low, "599.9"), (high, "640.2")):
        folder, log = make_run(tmp_path, run, bw=bw)
        results[run.name] = runs.outcome(run, folder, log, {"status": 0, "seconds": 4.0})
    results[absent.name] = runs.outcome(absent, tmp_path / "a", tmp_path / "a.log")
    text, missing = runs.render(plan, results, corners, "Note.")
    assert text.split("\n")[0].startswith("<!-- Generated by crossings/runs.py")
    row = next(line for line in text.split("\n") if line.startswith("| bw_mhz"))
    assert row.split(" | ")[2:] == ["**599.9 missed**", "640.2", "not run |"]
    assert "- bandwidth.slow_hot: bw_mhz = 599.9 against >= 600 MHz" in text
    assert len(missing) == 1 and "bandwidth.ff_wcs" in missing[0]


def test_every_bench_of_a_plan_has_figures(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners = runs.load_corners()
    for make in runs.PLANS.values():
        for run in make(corners).runs:
            assert runs.FIGURES[run.bench]
            assert run.corner in corners


def test_more_than_four_jobs_refused(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit):
        runs.main(["blocks", "--jobs", "5"])


def test_run_names_keep_their_values(tmp_path):
    run = runs.Run("shifter_cross", "slow_hot", (("vdd", 3.0), ("vddl", 1.08)))
    assert run.name == "shifter_cross.slow_hot.vdd_3.0.vddl_1.08"
    assert runs.beside(tmp_path / run.name, ".log").name == run.name + ".log"
    assert run.command(tmp_path)[-6:-2] == ["--at", "vdd=3.0", "--at", "vddl=1.08"]
    json.dumps(run.command(tmp_path))
