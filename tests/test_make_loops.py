# ============================================================================
# test_make_loops.py : the followers' breaks in the stability bench's top
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import make_loops  # noqa: E402

CELL = ROOT / "ip" / "agc_loop.spice"


def lines_of(text, first, last):
    """The logical code lines from `.subckt first` to `.ends last`, blanks and comments left out."""
    body = [code.split() for _, code, _ in make_loops.logical(text) if code.split()]
    start = next(i for i, words in enumerate(body) if words[:2] == [".subckt", first])
    end = next(i for i, words in enumerate(body) if i > start and words[0] == ".ends")
    assert body[end][1:] in ([], [last])
    return body[start:end + 1]


def test_copy_breaks_each_follower_gate_and_keeps_every_other_device():
    cell = lines_of(CELL.read_text(), "agc_loop", "agc_loop")
    copy = lines_of("\n".join(make_loops.follower_copy(str(CELL))), "agc_loop_loops", "agc_loop_loops")
    assert copy[0][2:] == cell[0][2:] + ["g", "loop_g_in", "vst", "loop_vst_in"]
    changed = {}
    for mine, theirs in zip(cell[1:-1], copy[1:-1]):
        if mine != theirs:
            assert mine[0] == theirs[0]
            changed[mine[0]] = (mine[2], theirs[2])
    assert len(cell) == len(copy)
    assert changed == {"xg1": ("g", "loop_g_in"), "xv1": ("vst", "loop_vst_in")}


def test_top_uses_the_copy_with_the_followers_brought_out():
    text = make_loops.loops(str(ROOT / "ip" / "begal.spice"))
    top = lines_of(text, "begal_loops", "begal_loops")
    agc = [words for words in top if words[-1] == "agc_loop_loops"]
    assert len(agc) == 1
    assert agc[0][-5:-1] == ["loop_guard", "loop_guard_in", "loop_start", "loop_start_in"]
    assert top[0][-4:] == ["loop_guard", "loop_guard_in", "loop_start", "loop_start_in"]
    assert not [words for words in top if words[-1] == "agc_loop"]


@pytest.mark.parametrize("old, new, words", [
    ("xg1   gd    g     gt", "xg1   gd    vci   gt", "xg1's gate is on vci"),
    ("xv1   vd    vst   vs1", "xv9   vd    vst   vs1", "no xv1"),
    ("xg1   gd    g     gt    vss   sg13_hv_nmos", "xg1   gd    g     gt    vss   sg13_hv_pmos", "xg1 is sg13_hv_pmos"),
])
def test_moved_or_missing_follower_fails(tmp_path, old, new, words):
    text = CELL.read_text()
    assert old in text
    path = tmp_path / "agc_loop.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(make_loops.Fault, match=words):
        make_loops.follower_copy(str(path))
