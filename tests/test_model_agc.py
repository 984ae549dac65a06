# ============================================================================
# test_model_agc.py : the AGC's block fits and the model's AGC in Icarus
# ============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import modelfit

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "begal_rnm.sv"
sys.path.insert(0, str(ROOT / "tests"))
from test_model_rnm import defaults  # noqa: E402

F_PRE = 622e6
GAIN = 0.9
KNOWN = {"n": 0.05, "slew": 1.5e8, "ref": -0.03}
AMPLITUDES = np.array([0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2])


def known_curve(amplitude=AMPLITUDES, known=KNOWN):
    return modelfit.detector_rect(amplitude, known["n"], known["slew"], GAIN, F_PRE) - known["ref"]


# detector law
def test_fast_min_selector_is_a_mean_detector():
    # an instant, sharp min-selector at large sines reads the mean of |v| / 2:
    # slope -gain/(2 pi) against the peak-to-peak amplitude (its softness n
    # adds pi n^2 / (3 gain A^2), 0.03% here)
    rect = modelfit.detector_rect(np.array([1.0, 1.2]), 0.005, 1e12, GAIN, F_PRE)
    assert (rect[1] - rect[0]) / 0.2 == pytest.approx(-GAIN / (2 * math.pi), rel=0.01)


def test_slow_tail_reads_toward_the_peak():
    # a tail that cannot lift rect within a cycle holds it near the lower
    # peak, -gain A/4, steeper than the mean's -gain A/(2 pi)
    rect = modelfit.detector_rect(np.array([1.0, 1.2]), 0.05, 1e7, GAIN, F_PRE)
    slope = (rect[1] - rect[0]) / 0.2
    assert -GAIN / 4 <= slope < -GAIN / (2 * math.pi) * 1.3


def test_detector_recovered():
    params, worst = modelfit.fit_detector(AMPLITUDES, known_curve(), GAIN, F_PRE)
    assert worst < 2e-4
    assert params["n"] == pytest.approx(KNOWN["n"], rel=0.03)
    assert params["slew"] == pytest.approx(KNOWN["slew"], rel=0.05)
    assert params["ref"] == pytest.approx(KNOWN["ref"], abs=1e-3)


@pytest.mark.parametrize("garble", ["nan", "backward", "short", "flat", "rising", "negative", "sizes"])
def test_garbled_detector_curve_fails(garble):
    amplitude, error = AMPLITUDES.copy(), known_curve()
    if garble == "nan":
        error[4] = np.nan
    elif garble == "backward":
        amplitude[3], amplitude[4] = amplitude[4], amplitude[3]
    elif garble == "short":
        amplitude, error = amplitude[:5], error[:5]
    elif garble == "flat":
        error = np.full(error.size, 0.02)
    elif garble == "rising":
        error = -error
    elif garble == "negative":
        amplitude = amplitude - 0.1
    elif garble == "sizes":
        error = error[:-1]
    with pytest.raises(ValueError):
        modelfit.fit_detector(amplitude, error, GAIN, F_PRE)


def stepped_run(tau, steps=(0.0, 0.2, 0.4, 0.3, 0.8), hold=80e-9, ripple=2e-3):
    """A stepped amplitude and an error that follows each step's level with lag tau, plus ripple."""
    time = np.arange(0, len(steps) * hold, 20e-12)
    plateau = np.minimum((time // hold).astype(int), len(steps) - 1)
    amplitude = np.array(steps)[plateau]
    level = 0.03 - 0.12 * amplitude
    error = np.empty_like(time)
    error[0] = level[0]
    decay = math.exp(-20e-12 / tau)
    for i in range(1, time.size):
        error[i] = level[i] + (error[i - 1] - level[i]) * decay
    return time, amplitude, error + ripple * np.cos(2 * math.pi * 1.244e9 * time)


@pytest.mark.parametrize("tau", [2e-9, 4e-9, 8e-9])
def test_detector_levels_and_lag(tau):
    time, amplitude, error = stepped_run(tau)
    # five plateaus are too few for the curve's fit, but they time the lag
    with pytest.raises(ValueError, match="plateaus"):
        modelfit.detector_levels(time, amplitude, error)
    starts = np.arange(5) * 80e-9
    assert modelfit.lag_time_constant(time, error, starts, 1 / 1.244e9) == pytest.approx(tau, rel=0.03)


def test_detector_levels_of_a_full_run():
    time, amplitude, error = stepped_run(4e-9, steps=tuple(AMPLITUDES))
    levels, errors, starts = modelfit.detector_levels(time, amplitude, error)
    assert levels == pytest.approx(AMPLITUDES)
    assert errors == pytest.approx(0.03 - 0.12 * AMPLITUDES, abs=2e-4)
    assert starts == pytest.approx(np.arange(AMPLITUDES.size) * 80e-9, abs=1e-10)


def test_lag_without_a_step_fails():
    time, amplitude, error = stepped_run(4e-9, steps=(0.2, 0.2, 0.2))
    with pytest.raises(ValueError, match="no amplitude step"):
        modelfit.lag_time_constant(time, error, np.arange(3) * 80e-9, 1 / 1.244e9)


def test_highpass_corner_and_gain():
    freq = np.logspace(5, 10, 251)
    response = GAIN * (freq / 5e6) / np.sqrt(1 + (freq / 5e6) ** 2)
    gain, corner = modelfit.highpass_corner(freq, 20 * np.log10(response), F_PRE)
    assert gain == pytest.approx(GAIN, rel=1e-3)
    assert corner == pytest.approx(5e6, rel=0.02)
    with pytest.raises(ValueError):
        modelfit.highpass_corner(freq[freq > 1e7], 20 * np.log10(response[freq > 1e7]), F_PRE)


# integrator, pass device, start value
ERROR = np.arange(-0.15, 0.1505, 0.001)


@pytest.mark.parametrize("eos", [-0.5e-3, 0.8e-3])
def test_integrator_recovered(eos):
    current = 30e-6 * np.tanh(0.25e-3 * (ERROR - eos) / 30e-6)
    gm, ilim, offset = modelfit.fit_integrator(ERROR, current)
    assert gm == pytest.approx(0.25e-3, rel=0.02)
    assert ilim == pytest.approx(30e-6, rel=0.05)
    assert offset == pytest.approx(eos, abs=2e-5)


@pytest.mark.parametrize("garble", ["falling", "nan", "backward", "short"])
def test_garbled_integrator_sweep_fails(garble):
    error, current = ERROR.copy(), 30e-6 * np.tanh(0.25e-3 * ERROR / 30e-6)
    if garble == "falling":
        current = -current
    elif garble == "nan":
        current[10] = np.nan
    elif garble == "backward":
        error = error[::-1]
    elif garble == "short":
        error, current = error[:5], current[:5]
    with pytest.raises(ValueError):
        modelfit.fit_integrator(error, current)


VCI = np.arange(0.9, 1.92, 0.005)


def test_pass_limit_recovered():
    sink = -np.minimum(50e-6 * (VCI - 0.6) ** 2, 27e-6)
    k, v = modelfit.fit_pass_limit(VCI, sink, 27e-6)
    assert k == pytest.approx(50e-6, rel=0.02)
    assert v == pytest.approx(0.6, abs=0.005)
    with pytest.raises(ValueError):
        modelfit.fit_pass_limit(VCI, np.full(VCI.size, -27e-6), 27e-6)


def test_start_value_recovered():
    current = np.maximum((1.42 - VCI) / 1900.0, -41e-6)
    value, resistance, sink = modelfit.fit_start(VCI, current)
    assert value == pytest.approx(1.42, abs=1e-3)
    assert resistance == pytest.approx(1900.0, rel=0.02)
    assert sink == pytest.approx(41e-6, rel=0.01)
    with pytest.raises(ValueError):
        modelfit.fit_start(VCI, np.abs(current))


# the model's AGC in Icarus
AGC_BENCH = """
`timescale 1ps / 1fs
module agc_tb;
    real vin = 0.0, vc, amplitude, swap_ps, vout;
    logic pd_n = 1'b1, int_rst = 1'b0, acq = 1'b1, agc_mode = 1'b0, agc_start = 1'b0;
    begal_rnm dut (.vin(vin), .vc(vc), .pd_n(pd_n), .int_rst(int_rst), .acq(acq),
                   .agc_mode(agc_mode), .agc_start(agc_start), .vout(vout));
    initial begin
        if (!$value$plusargs("vc=%f", vc)) vc = 1.4;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("swap_ps=%f", swap_ps)) swap_ps = 200_000.0;
        #(swap_ps) agc_mode = 1'b1;
    end
    always begin
        #10;
        vin = amplitude / 2.0 * $sin(2.0 * 3.14159265358979 * 622e6 * $realtime * 1e-12);
    end
    always begin
        #5000;
        $display("%.4e %.9e %.9e", $realtime * 1e-12, dut.vci, dut.det_err);
        if ($realtime >= 1_800_000) $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def agc_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("agc")
    (folder / "agc_tb.sv").write_text(AGC_BENCH)
    binary = folder / "agc_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "agc_tb", "-o", str(binary), str(MODEL),
                    str(folder / "agc_tb.sv")], check=True)
    return binary


def run_agc(binary, tmp_path, params, *plusargs):
    path = tmp_path / "begal_rnm.params"
    path.write_text("".join(f"{name} {value!r}\n" for name, value in params.items()))
    result = subprocess.run(["vvp", "-n", str(binary), f"+begal_params={path}", *plusargs],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    rows = np.array([line.split() for line in result.stdout.splitlines()
                     if len(line.split()) == 3 and line[0].isdigit()], dtype=float)
    return rows[:, 0], rows[:, 1], rows[:, 2]


def model_params(**changes):
    params = defaults()
    for name in ("vos_in", "vos_ota"):
        params.pop(name)
    return params | changes


def test_integrator_of_known_gm_over_c(agc_binary, tmp_path):
    # no signal: the error rests at -det_ref, and vci ramps at i / C
    params = model_params()
    time, vci, error = run_agc(agc_binary, tmp_path, params, "+vc=1.3")
    ramp = (time > 0.6e-6) & (time < 1.2e-6)
    slope = np.polyfit(time[ramp], vci[ramp], 1)[0]
    current = params["agc_ilim"] * math.tanh(params["agc_gm"] * (-params["det_ref"] - params["agc_eos"])
                                             / params["agc_ilim"])
    assert error[ramp] == pytest.approx(-params["det_ref"], abs=1e-6)
    assert slope == pytest.approx(current / params["agc_c"], rel=0.01)
    assert vci[time < 0.19e-6] == pytest.approx(1.3)


def test_pass_device_limits_the_sink(agc_binary, tmp_path):
    # a very large sine from VC_MIN: while the OTA asks for more sink than
    # the pass device's k (vci - v)^2, that sets the ramp
    params = model_params()
    time, vci, error = run_agc(agc_binary, tmp_path, params, "+vc=1.17", "+amplitude=200",
                               "+swap_ps=400000")
    rate = np.gradient(vci, time)
    demand = params["agc_ilim"] * np.tanh(params["agc_gm"] * (error - params["agc_eos"]) / params["agc_ilim"])
    limit = params["agc_kpass"] * (vci - params["agc_vpass"]) ** 2
    limited = (time > 0.41e-6) & (-demand > 1.05 * limit)
    limited[1:-1] &= limited[:-2] & limited[2:]
    assert np.count_nonzero(limited) >= 5
    assert rate[limited] == pytest.approx(-limit[limited] / params["agc_c"], rel=0.02)
    assert vci[-1] < 1.17 - 0.1


def test_closed_loop_settles_in_its_expected_time(agc_binary, tmp_path):
    # a slow loop (agc_gm / 20 on 1.86 pF, so that it settles within the
    # run whatever the built-in set's capacitor), started about 30 mV under
    # its settled VC: vci ends its approach as exp(-t/tau), tau = C / (gm
    # |d err / d vci|), with d err / d vci from the detector law at the
    # settled amplitude and the stage laws there
    params = model_params(agc_gm=defaults()["agc_gm"] / 20, agc_c=1.86e-12)
    time, vci, _ = run_agc(agc_binary, tmp_path, params, "+vc=1.40", "+amplitude=0.12")
    final = vci[-1]
    assert abs(vci[-1] - vci[-20]) < 1e-4

    # settled pins' amplitude: the detector's error at the OTA's offset
    def error_at(amplitude):
        return modelfit.detector_rect(np.atleast_1d(amplitude), params["det_n"], params["det_slew"],
                                      params["det_gain"], F_PRE)[0] - params["det_ref"]
    low, high = 0.05, 1.5
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if error_at(middle) > params["agc_eos"] else (low, middle)
    settled = (low + high) / 2
    slope_error = (error_at(settled * 1.001) - error_at(settled * 0.999)) / (0.002 * settled)
    stages = [{key: params[f"{prefix}_{key}"] for key in modelfit.STAGE_NAMES} for prefix in ("s1", "s2")]

    def log_gain(v):
        return sum(math.log(modelfit.stage_gain(stage, np.array([v]), params["vc_max"])[0]) for stage in stages)
    slope_log = (log_gain(final + 1e-4) - log_gain(final - 1e-4)) / 2e-4
    tau = params["agc_c"] / (params["agc_gm"] * abs(slope_error * settled * slope_log))

    # the approach's time constant once the step is small (30% to 2% of it)
    start = 0.2e-6
    assert vci[np.searchsorted(time, start) - 1] == pytest.approx(1.40)
    assert abs(final - 1.40) > 0.02
    share = np.abs(vci - final) / abs(1.40 - final)
    tail = (time > start) & (share < 0.3) & (share > 0.02)
    assert np.count_nonzero(tail) >= 10
    slope = np.polyfit(time[tail], np.log(share[tail]), 1)[0]
    assert -1 / slope == pytest.approx(tau, rel=0.05)


# the transistor deck of the model_agc bench
sys.path.insert(0, str(ROOT / "model"))
import model_agc_bench  # noqa: E402


def test_chain_deck_takes_the_runs_files():
    deck = model_agc_bench.chain_deck(model_agc_bench.AGC_DECK.read_text())
    lines = deck.splitlines()
    assert lines[0] == model_agc_bench.AGC_DECK.read_text().splitlines()[0]
    assert "$PDK_ROOT" not in deck and ".lib" not in deck and "../ip/" not in deck
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == list(model_agc_bench.RUN_INCLUDES)
    # the deck's own acq_cycles follows params.inc, so it wins
    assert deck.index(".include params.inc") < deck.index(".param acq_cycles")
    assert not any(line.startswith(".param vdd") for line in lines)


@pytest.mark.parametrize("garble", ["unknown_include", "no_sequencer", "no_title"])
def test_chain_deck_refuses_a_changed_deck(garble):
    text = model_agc_bench.AGC_DECK.read_text()
    if garble == "unknown_include":
        text = text.replace(".include seq_cosim.inc", ".include seq_cosim.inc\n.include extra.inc")
    elif garble == "no_sequencer":
        text = text.replace(".include seq_cosim.inc\n", "")
    elif garble == "no_title":
        text = text.split("\n", 1)[1].replace("* BEGAL", ".title", 1)
        text = ".include begal_params.sp\n" + text
    with pytest.raises(model_agc_bench.BenchError):
        model_agc_bench.chain_deck(text)


def test_chain_text_sets_each_chains_envelope():
    text = model_agc_bench.chain_deck(model_agc_bench.AGC_DECK.read_text())
    lo, hi = model_agc_bench.CHAINS["b"]
    deck = model_agc_bench.chain_text(text, lo, hi)
    assert ".param env_lo = 0.1 env_hi = 1" in deck
    assert deck.count(".param env_lo") == 1
    # chain a's line is the deck's own, 32 and 320 mVppd
    assert model_agc_bench.CHAINS["a"] == (0.032, 0.32)
    assert ".param env_lo = 32m env_hi = 320m" in text


@pytest.mark.parametrize("garble", ["missing", "twice"])
def test_chain_text_refuses_a_deck_without_one_envelope_line(garble):
    text = model_agc_bench.AGC_DECK.read_text()
    line = ".param env_lo = 32m env_hi = 320m\n"
    text = text.replace(line, "") if garble == "missing" else text.replace(line, line + line)
    with pytest.raises(model_agc_bench.BenchError, match="env_lo"):
        model_agc_bench.chain_text(text, 0.1, 1.0)
