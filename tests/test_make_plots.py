# ============================================================================
# test_make_plots.py : tests of the plot script's readers
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import make_plots  # noqa: E402


def test_model_sweep_sorted_by_corner(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("# corner vc gain\ntypical 1.30 -2.0\ntypical 1.20 -12.0\nfast_hot 1.2 -15.5 # low end\n")
    sweeps = make_plots.model_sweep(path)
    assert list(sweeps["typical"][0]) == [1.2, 1.3]
    assert list(sweeps["typical"][1]) == [-12.0, -2.0]
    assert list(sweeps["fast_hot"][1]) == [-15.5]


@pytest.mark.parametrize("text, words", [
    ("typical 1.2\n", "expected"),
    ("nokit_corner 1.2 3.0\n", "expected"),
    ("typical 1.2 x\n", "not a number"),
    ("typical 1.2 nan\n", "not finite"),
    ("typical 1.2 3\ntypical 1.2 4\n", "repeats"),
    ("# nothing\n", "no points"),
])
def test_model_sweep_garbled_fails(tmp_path, text, words):
    path = tmp_path / "model.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=words):
        make_plots.model_sweep(path)


def test_model_sweep_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        make_plots.model_sweep(tmp_path / "none.txt")


def thd_run(root, name, vc, thd):
    folder = root / "spec" / "thd" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"Circuit: x\nvc_mid_v = {vc}\nthd_dbc = {thd}\n")


def test_thd_sweep_reads_and_sorts(tmp_path):
    thd_run(tmp_path, "typical_thd_vc_1.45", 1.45, -59.6)
    thd_run(tmp_path, "typical_thd_vc_1.25", 1.25, -24.5)
    thd_run(tmp_path, "fast_hot_thd_vc_1.35", 1.35, -40.0)
    assert make_plots.thd_sweep(tmp_path) == [(1.25, -24.5, "typical"), (1.35, -40.0, "fast_hot"),
                                              (1.45, -59.6, "typical")]


def test_thd_sweep_missing_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "thd" / "typical_thd_vc_1.3"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("vc_mid_v = 1.3\nthd_dbc = nan\n")
    with pytest.raises(ValueError, match="no thd_dbc"):
        make_plots.thd_sweep(tmp_path)


def test_thd_sweep_empty_fails(tmp_path):
    with pytest.raises(ValueError, match="no thd runs"):
        make_plots.thd_sweep(tmp_path)


def test_printed_twice_with_two_values_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("bw_mhz = 800\nbw_mhz = 700\n")
    with pytest.raises(ValueError, match="twice"):
        make_plots.printed(log)


def test_thd_map_reads_the_table(tmp_path):
    path = tmp_path / "thd_map.md"
    path.write_text("# map\n\n| corner | VC (V) | gain at 100 MHz (dB) | out (mVppd) | THD (dBc) | HD3 s1 |\n"
                    "|---|---|---|---|---|---|\n| typical | 1.400 | 7.8 | 400 | -47.1 | -59.4 |\n"
                    "| typical | 1.200 | -12.6 | 373 | -20.5 | -22.5 |\n")
    assert make_plots.thd_map(path) == [(1.2, -20.5, "typical"), (1.4, -47.1, "typical")]


def test_thd_map_garbled_fails(tmp_path):
    path = tmp_path / "thd_map.md"
    path.write_text("| corner | VC (V) | gain at 100 MHz (dB) | out (mVppd) | THD (dBc) |\n|---|---|---|---|---|\n"
                    "| typical | 1.4 | 7.8 | 400 | n/a |\n")
    with pytest.raises(ValueError, match="unreadable"):
        make_plots.thd_map(path)
    path.write_text("| a | b |\n|---|---|\n")
    with pytest.raises(ValueError, match="not the THD map"):
        make_plots.thd_map(path)
