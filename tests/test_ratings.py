# ============================================================================
# test_ratings.py : tests of the worst-voltage reader
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

import ratings

TABLE = """ PSP103VA: A simulator independent device loaded with OSDI
     device   n.xa.nsg13_hv_nmos   n.xb.nsg13_hv_pmos
      model   xa:sg13g2_hv_nmos_ps xb:sg13g2_hv_pmos_ps
        vgs              {a_vgs}                     {b_vgs}
        vds              {a_vds}                     {b_vds}

 r3_cmc: A simulator independent device loaded with OSDI
     device   n.xr.nr1
      model   xr:res_rppd
        vgs   ?????????
        vds   ?????????
"""


def write(folder, name, **values):
    path = folder / name
    path.write_text(TABLE.format(**values))
    return str(path)


def test_known_worst_and_sign(tmp_path):
    path = write(tmp_path, "on.txt", a_vgs=1.2, b_vgs=-3.4, a_vds=2.9, b_vds=-0.5)
    best = ratings.worst([path])
    assert best["vgs"][0] == pytest.approx(3.4)
    assert best["vgs"][2] == "n.xb.nsg13_hv_pmos"
    assert best["vds"][0] == pytest.approx(2.9)
    assert best["vds"][2] == "n.xa.nsg13_hv_nmos"


def test_worst_over_files_both_orders(tmp_path):
    low = write(tmp_path, "low.txt", a_vgs=1.0, b_vgs=-1.1, a_vds=1.5, b_vds=-0.2)
    high = write(tmp_path, "high.txt", a_vgs=3.6, b_vgs=-0.1, a_vds=0.1, b_vds=-1.7)
    for order in ([low, high], [high, low]):
        best = ratings.worst(order)
        assert best["vgs"][0] == pytest.approx(3.6) and best["vgs"][1] == high
        assert best["vds"][0] == pytest.approx(1.7) and best["vds"][1] == high


def test_garbled_and_missing(tmp_path):
    garbled = write(tmp_path, "bad.txt", a_vgs="?????????", b_vgs=1, a_vds=1, b_vds=1)
    with pytest.raises(ValueError, match="not a number"):
        ratings.worst([garbled])
    short = tmp_path / "short.txt"
    short.write_text(" PSP103VA: loaded with OSDI\n     device   n.xa\n        vgs  1.0  2.0\n")
    with pytest.raises(ValueError, match="2 values for 1 devices"):
        ratings.worst([str(short)])
    lacking = tmp_path / "lacking.txt"
    lacking.write_text(" PSP103VA: loaded with OSDI\n     device   n.xa\n        vgs  1.0\n")
    with pytest.raises(ValueError, match="lacks vds"):
        ratings.worst([str(lacking)])
    empty = tmp_path / "empty.txt"
    empty.write_text(" r3_cmc: loaded with OSDI\n     device   n.xr\n        vgs  ?????????\n        vds  ?????????\n")
    with pytest.raises(ValueError, match="no MOS device table"):
        ratings.worst([str(empty)])
    with pytest.raises(ValueError, match="cannot read"):
        ratings.worst([str(tmp_path / "absent.txt")])
    with pytest.raises(ValueError, match="no show table"):
        ratings.worst([])


def test_program_prints_figures(tmp_path):
    path = write(tmp_path, "on.txt", a_vgs=1.2, b_vgs=-3.4, a_vds=2.9, b_vds=-0.5)
    done = subprocess.run([sys.executable, str(Path(ratings.__file__)), path], capture_output=True, text=True)
    assert done.returncode == 0
    assert "vgs_max_v = 3.4" in done.stdout and "vds_max_v = 2.9" in done.stdout
    failed = subprocess.run([sys.executable, str(Path(ratings.__file__)), str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert failed.returncode == 1 and "cannot read" in failed.stderr
