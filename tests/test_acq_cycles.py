# ============================================================================
# test_acq_cycles.py : tests of the ACQ_CYCLES search and its verdict
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))
import acq_cycles  # noqa: E402

RATE = 1.244e9
BIT = 1 / RATE


def search_path(shortest, guess, top=30):
    """Counts the search probes when every count >= shortest meets."""
    results, order = {top: True}, []
    while (probe := acq_cycles.next_probe(results, guess, order)) is not None:
        assert probe not in results
        results[probe] = probe >= shortest
        order.append(probe)
    return acq_cycles.bounds(results)[1], order


# search
@pytest.mark.parametrize("shortest", [1, 2, 7, 13, 16, 17, 19, 29, 30])
@pytest.mark.parametrize("guess", [1, 13, 16, 29])
def test_search_finds_the_shortest(shortest, guess):
    found, order = search_path(shortest, guess)
    assert found == shortest


def test_good_guess_takes_two_runs():
    assert search_path(16, 16)[1] == [16, 15]
    assert search_path(17, 16)[1] == [16, 17]


def test_bounds_either_order():
    assert acq_cycles.bounds({12: False, 14: True, 30: True}) == (12, 14)
    assert acq_cycles.bounds({30: True, 14: True, 12: False}) == (12, 14)
    assert acq_cycles.bounds({30: True}) == (0, 30)


def test_non_monotonic_fails():
    with pytest.raises(ValueError, match="non-monotonic"):
        acq_cycles.bounds({14: True, 16: False, 30: True})


def test_no_meet_fails():
    with pytest.raises(ValueError, match="no count meets"):
        acq_cycles.next_probe({30: False}, 16, [])


# verdict
def result(t_wake, offsets):
    return acq_cycles.Result(20, t_wake, offsets, "x")


def test_offset_decides_as_well_as_time():
    assert result(300, (14.9, 0.3)).meets
    assert not result(300, (15.1, 0.3)).meets
    assert not result(300, (-15.1, 0.3)).meets
    assert not result(300, (0.3, -15.1)).meets
    assert not result(600.1, (1.0, 1.0)).meets
    assert result(600, (1.0, 1.0)).meets


def test_worst_offset_either_order():
    assert result(300, (-9.0, 3.0)).offset_worst_mv == -9.0
    assert result(300, (3.0, -9.0)).offset_worst_mv == -9.0


# run folders
def wake_file(path, offset, release=300e-9, en=20e-9, end=1.3e-6):
    """1010 preamble of 300 mVpp from EN, pins offset stepping to `offset` at release (ACQ's fall)."""
    time = np.arange(0, end, 20e-12)
    phase = (time / (2 * BIT)) % 1
    wave = 0.15 * np.clip(10 * (1 - 4 * np.abs(phase - 0.5)), -1, 1) * (time > en)
    pins = wave + np.where(time > release, offset, 0.1)
    enable = np.where(time > en, 1.2, 0.0)
    common = np.zeros(time.size)
    acq = np.where((time > en + 128e-9) & (time <= release), 1.2, 0.0)
    rows = np.column_stack([time, wave, time, pins, time, enable, time, common, time, acq])
    np.savetxt(path, rows, fmt="%.6e")


def test_figures_of_reads_both_copies(tmp_path):
    wake_file(tmp_path / "wake_max.txt", 0.012)
    wake_file(tmp_path / "wake_min.txt", -0.004)
    got = acq_cycles.figures_of(tmp_path, 16)
    assert got.offset_mv == pytest.approx((12.0, -4.0), abs=0.05)
    assert 270 < got.t_wake_ns < 300
    assert got.meets


def test_figures_of_missing_copy_fails(tmp_path):
    wake_file(tmp_path / "wake_max.txt", 0.012)
    with pytest.raises(acq_cycles.NotRun, match="wake_min.txt: missing"):
        acq_cycles.figures_of(tmp_path, 16)


def test_figures_of_garbled_copy_fails(tmp_path):
    wake_file(tmp_path / "wake_max.txt", 0.012)
    (tmp_path / "wake_min.txt").write_text("0 1 0\n1e-9 x 1e-9\n")
    with pytest.raises(acq_cycles.NotRun):
        acq_cycles.figures_of(tmp_path, 16)


def test_unfinished_log(tmp_path):
    log = tmp_path / "run.log"
    assert not acq_cycles.finished(log, "typical")
    log.write_text("wakeup typical: ngspice failed\n")
    assert not acq_cycles.finished(log, "typical")
    log.write_text("wakeup typical acq_cycles=16: t_wake_ns=290.1, offset_final_mv=1.2\n")
    assert acq_cycles.finished(log, "typical")
    assert not acq_cycles.finished(log, "fast_hot")


def test_point_of_finds_the_one_folder(tmp_path):
    (tmp_path / "spec" / "wakeup" / "typical_acq_cycles_16.0").mkdir(parents=True)
    assert acq_cycles.point_of(tmp_path, "typical").name == "typical_acq_cycles_16.0"
    with pytest.raises(acq_cycles.NotRun, match="0 run folders of fast_hot"):
        acq_cycles.point_of(tmp_path, "fast_hot")
    (tmp_path / "spec" / "wakeup" / "typical").mkdir()
    with pytest.raises(acq_cycles.NotRun, match="2 run folders"):
        acq_cycles.point_of(tmp_path, "typical")
