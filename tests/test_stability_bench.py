# ============================================================================
# test_stability_bench.py : the stability bench's parts, on made-up runs
# ============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import stability  # noqa: E402
from model_bench import BenchError  # noqa: E402
from test_agc_margin import A_TRUE, detector_run, ns, write_pairs  # noqa: E402

LOOPS_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
speak               =  2.877156e+00 at=  2.818383e+07
peak_db_offset_acq_max = 2.87716
ugf                 =  5.595254e+06
pm_offset_acq_max = 79.5515
ugf_offset_acq_max_mhz = 5.59525
pm_min_circuit_deg = 79.5515
"""
PINS_CM = 1.15494
ERR0 = 0.0231
UNITY_HZ = {32: 5e6, 100: 1e7, 320: 2e7, 1000: 4e7}


class FakeRun:
    """Run's start/finish: each deck's files written at start from signals of known answer."""

    def __init__(self, folder, broken=None):
        folder.mkdir(exist_ok=True)
        self.dir, self.running, self.params, self.most = folder, [], {}, 0
        self.broken = broken or {}

    def start(self, deck, text=None, folder=None, minutes=20, **params):
        where = self.dir / folder
        where.mkdir()
        assert text == (ROOT / "benches" / deck).read_text()
        self.params[folder] = params
        log = {"stability_loops.sp": LOOPS_LOG, "stability_pins.sp": f"pins_cm = {PINS_CM}\n",
               "stability_integrator.sp": f"err0 = {ERR0}\n"}.get(deck, "")
        if deck == "stability_loops.sp":
            (where / "pm_circuit.txt").write_text("79.5515\n")
        if deck == "stability_chain.sp":
            vc = np.round(np.arange(1.12, 1.801, 0.02), 6)
            g = 10 ** ((-21 + 85 * (vc - 1.12)) / 20)
            write_pairs(where / "agc_gain.txt", vc, g * math.cos(0.3), g * math.sin(0.3))
        if deck == "stability_detector.sp":
            write_pairs(where / "agc_detector.txt", *detector_run(2 * ns, 2 * ns))
        if deck == "stability_integrator.sp":
            frequency = np.logspace(4, 10, 121)
            h = UNITY_HZ[int(folder[2:])] / (1j * frequency) / (1 + 1j * frequency / 40e6)
            write_pairs(where / "agc_h.txt", frequency, h.real, h.imag)
        broken = self.broken.get(folder)
        if broken:
            broken(where)
        started = SimpleNamespace(deck=deck, folder=where, log=log, deadline=math.inf,
                                  process=SimpleNamespace(poll=lambda: 0))
        self.running.append(started)
        self.most = max(self.most, len(self.running))
        return started

    def finish(self, started):
        self.running.remove(started)
        if started.log == "exit 1":
            raise BenchError(f"{started.deck}: ngspice exit 1")
        return started.log


def printed(lines):
    return {line.split("=")[0].strip(): float(line.split("=")[1].split()[0]) for line in lines}


def test_parts_feed_each_other_and_print_every_figure(tmp_path):
    run = FakeRun(tmp_path)
    (tmp_path / "agc_h_77.txt").write_text("left from a run before\n")
    lines = stability.bench(run)
    found = printed(lines)
    # the loops' figures and ngspice's meas lines as their deck printed them, in order
    assert lines[:6] == LOOPS_LOG.splitlines()[1:]
    assert found["pm_offset_acq_max"] == 79.5515 and found["ugf_offset_acq_max_mhz"] == 5.59525
    # the detector at the pins' CM; each H at its input's settled VC (85 dB/V through -21 dB at 1.12 V)
    assert run.params["detector"] == {"pins_cm": PINS_CM}
    for vin in UNITY_HZ:
        level = 20 * math.log10(A_TRUE / (4 / math.pi * vin * 1e-3))
        assert run.params[f"h_{vin}"]["agc_vc"] == pytest.approx(1.12 + (level + 21) / 85, abs=1e-4)
        assert found[f"agc_vc_{vin}_v"] == pytest.approx(run.params[f"h_{vin}"]["agc_vc"], abs=1e-5)
    assert found["det_balance_mvpp"] == pytest.approx(1e3 * A_TRUE, rel=0.005)
    # the fastest integrator has the least margin, below the circuit loops'
    assert found["pm_min_deg"] == pytest.approx(found["pm_agc_1000_deg"], abs=1e-4)
    assert found["pm_agc_1000_deg"] < found["pm_agc_320_deg"] < found["pm_agc_100_deg"] < found["pm_agc_32_deg"]
    assert found["pm_min_deg"] < 79.5515
    assert [line.split()[0] for line in (tmp_path / "agc_h_vc.txt").read_text().splitlines()] \
        == ["32", "100", "320", "1000"]
    assert f"{ERR0:.9g}" in (tmp_path / "agc_h_vc.txt").read_text()
    assert not (tmp_path / "agc_h_77.txt").exists()
    assert run.most <= stability.MOST_RUNS and not run.running


def test_integrator_swapped_sign_reads_its_margin_180_deg_off(tmp_path):
    def negative(where):
        frequency, (re, im) = stability.agc_margin.sweepfile.read(where / "agc_h.txt", 2)
        write_pairs(where / "agc_h.txt", frequency, -re, -im)
    right = printed(stability.bench(FakeRun(tmp_path / "right")))
    wrong = printed(stability.bench(FakeRun(tmp_path / "wrong", {"h_32": negative})))
    assert wrong["pm_agc_32_deg"] == pytest.approx(right["pm_agc_32_deg"] - 180, abs=0.5)


def drop(name):
    return lambda where: (where / name).unlink()


@pytest.mark.parametrize("folder, broken, words", [
    ("loops", lambda where: (where / "pm_circuit.txt").write_text(""), "pm_circuit.txt missing or empty"),
    ("chain", drop("agc_gain.txt"), "agc_gain.txt missing"),
    ("detector", lambda where: (where / "agc_detector.txt").write_text("0 1 0\n"), "agc_margin.py settle"),
    ("h_320", drop("agc_h.txt"), "agc_h.txt missing"),
])
def test_missing_or_garbled_part_fails(tmp_path, folder, broken, words):
    run = FakeRun(tmp_path, {folder: broken})
    with pytest.raises(BenchError, match=words):
        stability.bench(run)


def test_loop_without_crossing_or_failed_run_fails(tmp_path, monkeypatch):
    # the loops' deck quits non-zero on a loop without a crossing: Run.finish raises
    monkeypatch.setattr(sys.modules[__name__], "LOOPS_LOG", "exit 1")
    with pytest.raises(BenchError, match="exit 1"):
        stability.bench(FakeRun(tmp_path))


@pytest.mark.parametrize("text, words", [
    ("pm_a = 61.2\npm_a = 62\n", "twice"),
    ("pm_a = 6l.2\n", "not a number"),
    ("pm_a = nan\n", "is nan"),
    ("ugf                 =  inf\n", "is inf"),
])
def test_garbled_figures_fail(text, words):
    with pytest.raises(BenchError, match=words):
        stability.printed_lines(text, "deck")


def test_figure_read_and_missing():
    assert stability.figure("x\nerr0 = -1.5e-3\n", "err0", "deck") == -1.5e-3
    with pytest.raises(BenchError, match="err0 not printed"):
        stability.figure("err1 = 2\n", "err0", "deck")


def test_outside_signoff_fails_with_no_figure():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "stability.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True)
    assert done.returncode == 1 and "SIGNOFF_DIR not set" in done.stderr and not done.stdout


@pytest.mark.parametrize("deck", ["stability_loops.sp", "stability_chain.sp", "stability_pins.sp",
                                  "stability_detector.sp", "stability_integrator.sp"])
def test_decks_reach_the_kit_through_the_run_header_only(deck):
    text = (ROOT / "benches" / deck).read_text()
    includes = [line.split()[1] for line in text.splitlines() if line.lower().startswith((".include", ".lib"))]
    assert includes[:3] == ["header.spice", "cells.spice", "params.inc"]
    assert not any(name.startswith(("/", "$")) or ".lib" in name for name in includes)
