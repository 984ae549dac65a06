# ============================================================================
# test_model_rnm.py : the real-number model in Icarus against its equations
# ============================================================================
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import modelfit

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "begal_rnm.sv"
BENCH = ROOT / "model" / "begal_rnm_gain_tb.sv"
POINTS = [1.17, 1.30, 1.45, 1.62]


def defaults():
    """The typical set as the model's source declares it."""
    found = re.findall(r"^\s+real (\w+)\s*=\s*([-+0-9.eE]+);", MODEL.read_text(), re.M)
    return {name: float(value) for name, value in found}


def expected_db(p, vc):
    f = modelfit.REFERENCE_HZ
    stages = [modelfit.stage_gain({key: p[f"{prefix}_{key}"] for key in modelfit.STAGE_NAMES},
                                  vc, p["vc_max"]) for prefix in ("s1", "s2")]
    gain_db = 20 * np.log10(stages[0] * stages[1] * p["ls_gain"] * p["pa_gain"] * p["buf_gain"])
    for block in ("s1", "ls", "s2", "pa", "buf"):
        section = {key: p[f"{block}_{key}"] for key in ("f0", "q", "fz")}
        gain_db = gain_db + modelfit.section_db(section, f)
    return gain_db - 10 * np.log10(1 + (p["load_hp"] / f) ** 2)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("rnm") / "gain_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "begal_rnm_gain_tb", "-o", str(path),
                    str(MODEL), str(BENCH)], check=True)
    return path


def sweep(binary, tmp_path, *plusargs):
    (tmp_path / "vc.txt").write_text("".join(f"{v}\n" for v in POINTS))
    result = subprocess.run(["vvp", "-n", str(binary), f"+vc_file={tmp_path / 'vc.txt'}",
                             f"+out_file={tmp_path / 'model.txt'}", "+settle=20", *plusargs],
                            capture_output=True, text=True)
    return result, tmp_path / "model.txt"


def test_default_set_follows_its_equations(binary, tmp_path):
    result, out = sweep(binary, tmp_path)
    assert result.returncode == 0, result.stdout
    rows = np.loadtxt(out)
    assert rows[:, 0] == pytest.approx(POINTS)
    assert rows[:, 1] == pytest.approx(expected_db(defaults(), np.array(POINTS)), abs=0.02)
    assert rows[-1, 1] - rows[0, 1] > 30


def test_parameter_file_is_read(binary, tmp_path):
    params = defaults()
    for name in ("vos_in", "vos_ota"):
        params.pop(name)
    params["s1_k"] *= 2
    params["s2_a"] += 0.05
    path = tmp_path / "begal_rnm.params"
    path.write_text("# a comment\n" + "".join(f"{name} {value!r}\n" for name, value in params.items()))
    result, out = sweep(binary, tmp_path, f"+begal_params={path}")
    assert result.returncode == 0, result.stdout
    assert np.loadtxt(out)[:, 1] == pytest.approx(expected_db(params, np.array(POINTS)), abs=0.02)


@pytest.mark.parametrize("fault", ["missing_file", "unknown_name", "name_left_out"])
def test_bad_parameter_file_stops_the_model(binary, tmp_path, fault):
    params = defaults()
    for name in ("vos_in", "vos_ota"):
        params.pop(name)
    path = tmp_path / "begal_rnm.params"
    if fault == "unknown_name":
        params["s1_kk"] = 1.0
    if fault == "name_left_out":
        params.pop("tau_hold")
    if fault != "missing_file":
        path.write_text("".join(f"{name} {value!r}\n" for name, value in params.items()))
    result, out = sweep(binary, tmp_path, f"+begal_params={path}")
    assert "FATAL" in result.stdout
    assert not out.exists() or not out.read_text().strip()


LOOP_BENCH = """
`timescale 1ps / 1fs
module loop_tb;
    real vin = 0.0, vc = 1.62, vout;
    logic pd_n = 1'b1, int_rst = 1'b1, acq = 1'b0;
    begal_rnm dut (.vin(vin), .vc(vc), .pd_n(pd_n), .int_rst(int_rst), .acq(acq),
                   .agc_mode(1'b0), .agc_start(1'b0), .vout(vout));
    initial begin
        #300_000;
        $display("reset %g", dut.v_pin);
        int_rst = 1'b0; acq = 1'b1;
        #1_000_000;
        $display("acquired %g", dut.v_pin);
        acq = 1'b0;
        #200_000;
        $display("held %g", dut.v_pin);
        pd_n = 1'b0; int_rst = 1'b1;
        #500_000;
        $display("down %g %g", dut.v_pin, vout);
        $finish;
    end
endmodule
"""


def test_offset_loop_and_power_down(tmp_path):
    bench = tmp_path / "loop_tb.sv"
    bench.write_text(LOOP_BENCH)
    binary = tmp_path / "loop_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "loop_tb", "-o", str(binary), str(MODEL), str(bench)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary), "+begal_vos_in=0.01", "+begal_vos_ota=0.002"],
                            capture_output=True, text=True, check=True)
    pins = {line.split()[0]: [float(x) for x in line.split()[1:]] for line in result.stdout.splitlines()
            if line.split() and line.split()[0] in ("reset", "acquired", "held", "down")}
    # 10 mV at the gates times the gain at VC_MAX while reset, then the OTA's offset
    assert pins["reset"][0] > 0.2
    assert pins["acquired"][0] == pytest.approx(0.002, abs=2e-4)
    assert pins["held"][0] == pytest.approx(0.002, abs=2e-4)
    assert abs(pins["down"][0]) < 1e-3 and abs(pins["down"][1]) < 1e-3


def response_db(p, freq):
    """The model's gain against frequency at VC_MAX, from its equations."""
    vc = np.array([p["vc_max"]])
    stages = [modelfit.stage_gain({key: p[f"{prefix}_{key}"] for key in modelfit.STAGE_NAMES},
                                  vc, p["vc_max"])[0] for prefix in ("s1", "s2")]
    gain_db = 20 * math.log10(stages[0] * stages[1] * p["ls_gain"] * p["pa_gain"] * p["buf_gain"])
    for block in ("s1", "ls", "s2", "pa", "buf"):
        gain_db = gain_db + modelfit.section_db({key: p[f"{block}_{key}"] for key in ("f0", "q", "fz")},
                                                freq)
    return gain_db - 10 * np.log10(1 + (p["load_hp"] / freq) ** 2)


def test_response_follows_the_sections(tmp_path):
    # 0.5 and 1 GHz sit on the pair's fall; a one-pole model would miss them
    freq = np.array([20e6, 500e6, 1e9, 2e9])
    (tmp_path / "freq.txt").write_text("".join(f"{value}\n" for value in freq))
    binary = tmp_path / "ac_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "begal_rnm_ac_tb", "-o", str(binary), str(MODEL),
                    str(ROOT / "model" / "begal_rnm_ac_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+freq_file={tmp_path / 'freq.txt'}",
                             f"+out_file={tmp_path / 'ac.txt'}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    rows = np.loadtxt(tmp_path / "ac.txt")
    assert rows[:, 0] == pytest.approx(freq)
    # the 10 ps steps add under 0.1 dB at 2 GHz
    expected = response_db(defaults(), freq)
    assert rows[:3, 1] == pytest.approx(expected[:3], abs=0.05)
    assert rows[3, 1] == pytest.approx(expected[3], abs=0.1)
    assert rows[2, 1] < rows[0, 1] - 1.0
