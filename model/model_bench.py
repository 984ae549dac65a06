# ============================================================================
# model_bench.py : model parameters from block runs, model against the chain
# ============================================================================
"""Command bench `model` of signoff/begal.toml, one corner a run.

Simulates the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(stage1_block.sp, stage2_block.sp, loop_block.sp, release_block.sp,
bias_block.sp, detector_block.sp, agc_loop_block.sp), fits the
model's parameters (measure/modelfit.py) and writes them to begal_rnm.params
in $SIGNOFF_DIR. It then runs the model in Icarus and the transistors in
ngspice three times over: gain over the control window at 20 MHz
(begal_rnm_gain_tb.sv, chain_gain.sp), response at VC_MAX
(begal_rnm_ac_tb.sv, chain_ac.sp) and wake-up with the sequencer at VC_MAX
(begal_rnm_wake_tb.sv, wake_chain.sp). The three transistor runs need no
fitted parameter, so they run beside the block runs, one ngspice thread
each, in folders of their own (chain_gain_<i>/, the window in parts,
chain_ac/, wake_chain/); the block runs go side by side where no block
waits for another's figure. It
prints model_error_db, the largest
|model - chain| gain difference in dB, bw_error_pct and wake_error_pct, the
model's -3 dB bandwidth and t_wake against the transistors' in percent. At
typical it also prints builtin_param_pct, the largest relative difference
between the set built into begal_rnm.sv and this fit, and builtin_error_db,
the gain difference from the chain of the model run with that set. Any
failed simulation or fit exits non-zero.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import bandwidth  # noqa: E402
import modelfit   # noqa: E402
import sweepfile  # noqa: E402
import wake       # noqa: E402
import builtin_params  # noqa: E402  (beside this file)

HERE = ROOT / "model"
BLOCK_STEP = 0.005          # V, stage sweeps
CHAIN_STEP = 0.004          # V, every other point of benches/gain.sp
CHAIN_PARTS = 3             # chain_gain.sp runs side by side, each a part of the window
SPICE_MINUTES = 20
BIT_RATE = 1.244e9          # preamble of the wakeup bench
VOS_IN = 0.01               # V, its input offset
BAND_TOP = 1.5              # sections fitted up to this times the blocks' own -3 dB
MODEL_TOP_HZ = 3e9          # model's response computed up to here
WAKE_STOP_NS = 1300
BUILTIN_CORNER = "typical"  # the corner whose fit model/begal_rnm.sv carries built in
BLOCKS = ("s1", "ls", "s2", "pa", "buf")
DETECTOR_STEPS = (0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2)   # Vppd
DETECTOR_HOLD = 80e-9       # s, each amplitude
ERR_LIMIT = 0.15            # V, error OTA's sweep each side


class BenchError(Exception):
    pass


def window(names=("vc_min", "vc_max")):
    text = (ROOT / "benches" / "begal_params.sp").read_text()
    values = {}
    for name in names:
        found = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not found:
            raise BenchError(f"benches/begal_params.sp: no {name}")
        values[name] = float(found.group(1))
    return tuple(values[name] for name in names)


def top_subckt():
    """The subcircuit begal of ip/begal.spice, without the cells it includes."""
    text = (ROOT / "ip" / "begal.spice").read_text()
    found = re.search(r"^\.subckt\s+begal\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise BenchError("ip/begal.spice: no .subckt begal")
    return found.group(0) + "\n"


class Started:
    """A deck running beside others (Run.start)."""

    def __init__(self, deck, folder, log, process, minutes):
        self.deck, self.folder, self.log, self.process, self.minutes = deck, folder, log, process, minutes
        self.deadline = time.monotonic() + minutes * 60


def checked(deck, log, code, text):
    """The log's text of a finished run; an exit code or an error line raises BenchError."""
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|failed|singular|timestep too small", line, re.I)
           and "warning" not in line.lower()]
    if code != 0 or bad:
        raise BenchError(f"{deck}: ngspice exit {code}; {bad[:3]} (see {log})")
    return text


class Run:
    def __init__(self):
        try:
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} not set: run through signoff") from None
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.vc_min, self.vc_max = window()
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT not set: the kit is reached through it")
        pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        self.dir.mkdir(parents=True, exist_ok=True)
        for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
            if not source.is_file():
                raise BenchError(f"{source}: missing")
            if source.resolve() != (self.dir / name).resolve():
                shutil.copyfile(source, self.dir / name)
        osdi = pdk / "libs.tech" / "ngspice" / "osdi"
        (self.dir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            + "".join(f"osdi {osdi / name}\n" for name in
                      ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))
            + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        (self.dir / "stdcell.inc").write_text(
            f".include {pdk / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}\n")
        (self.dir / "begal_top.spice").write_text(top_subckt())
        cosim = ROOT / "benches" / "seq_cosim.inc"
        if not (ROOT / "build" / "cosim" / "begal_seq.vvp").is_file():
            raise BenchError("build/cosim/begal_seq.vvp missing: run make cosim")
        (self.dir / "seq_cosim_run.inc").write_text(cosim.read_text().replace("$ROOT", str(ROOT)))
        self.running = []
        self.params = {"vc_step": BLOCK_STEP, "ls_cm": 1.4, "pin_cm": 1.0, "f_pre": BIT_RATE / 2,
                       "tbit": 1 / BIT_RATE, "vos_in": VOS_IN}

    @staticmethod
    def params_file_value(name):
        return window((name,))[0]

    def params_text(self, params):
        return (f".include {ROOT / 'benches' / 'begal_params.sp'}\n"
                + "".join(f".param {name} = {value:.9g}\n" for name, value in params.items()))

    def environment(self):
        return dict(os.environ, SPICE_USERINIT_DIR=str(self.dir), PDK="ihp-sg13g2")

    SHARED = ("header.spice", "cells.spice", "begal_top.spice", "stdcell.inc", "seq_cosim_run.inc")

    def start(self, deck, text=None, folder=None, minutes=SPICE_MINUTES, **params):
        """Start DECK beside other runs, in a folder of its own under the run folder.

        The deck is model/DECK, or `text` when given. The folder (the deck's
        stem unless named) links the run's shared includes and has its own
        params.inc: the run's parameters as they stand, with `params` over
        them. One ngspice thread, as every run; finish() waits for it.
        """
        where = self.dir / (folder or Path(deck).stem)
        where.mkdir(exist_ok=True)
        for name in self.SHARED:
            if not (self.dir / name).is_file():
                raise BenchError(f"{self.dir / name}: missing")
            link = where / name
            if not link.is_symlink():
                link.symlink_to(self.dir / name)
        (where / deck).write_text(text if text is not None else (HERE / deck).read_text())
        (where / "params.inc").write_text(self.params_text(dict(self.params, **params)))
        log = where / (Path(deck).stem + ".log")
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=where, env=self.environment(),
                                       stdout=stream, stderr=subprocess.STDOUT)
        started = Started(deck, where, log, process, minutes)
        self.running.append(started)
        return started

    def finish(self, started):
        """Wait for a run that start() began; its log's text. A failed run raises BenchError."""
        try:
            code = started.process.wait(max(1.0, started.deadline - time.monotonic()))
        except subprocess.TimeoutExpired:
            started.process.kill()
            started.process.wait()
            raise BenchError(f"{started.deck}: no end after {started.minutes} minutes") from None
        finally:
            if started in self.running:
                self.running.remove(started)
        return checked(started.deck, started.log, code, started.log.read_text(errors="replace"))

    def take(self, started, *names):
        """finish() a run, then copy its output files `names` up into the run folder."""
        log = self.finish(started)
        for name in names:
            source = started.folder / name
            if not source.is_file():
                raise BenchError(f"{started.deck}: wrote no {name} (see {started.log})")
            shutil.copyfile(source, self.dir / name)
        return log

    def stop_all(self):
        """Kill the runs still going (a bench that fails leaves none behind)."""
        for started in self.running:
            if started.process.poll() is None:
                started.process.kill()
                started.process.wait()
        self.running.clear()

    def printed_complex(self, text, name, deck):
        return complex(self.printed(text, f"{name}_re", deck), self.printed(text, f"{name}_im", deck))

    def printed(self, text, name, deck):
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not found:
            raise BenchError(f"{deck}: {name} not printed")
        return float(found[-1])

    @staticmethod
    def rows(path, width):
        """A file of `width` numbers a line, as echoed by the sweeps."""
        try:
            lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        except OSError as error:
            raise BenchError(f"{path}: cannot read: {error.strerror}") from None
        if not lines:
            raise BenchError(f"{path}: empty")
        for number, fields in enumerate(lines, 1):
            if len(fields) != width:
                raise BenchError(f"{path}:{number}: {len(fields)} numbers, expected {width}")
        try:
            table = np.array(lines, dtype=float)
        except ValueError:
            raise BenchError(f"{path}: not a number in the sweep") from None
        if not np.isfinite(table).all():
            raise BenchError(f"{path}: NaN or inf in the sweep")
        return table

    def ac(self, name, columns):
        path = self.dir / name
        scale, vectors = sweepfile.read(path, columns)
        return scale, vectors


def fit_blocks(run):
    """Block runs and fits: the model's parameter set (dict)."""
    f = modelfit.REFERENCE_HZ
    params, figures = {}, {}

    # each block in a folder of its own, side by side where nothing is
    # handed on: the bias needs no other block's figure; stage 2 waits for
    # stage 1's level-shifter CM, the offset loop, the release and the
    # detector for stage 2's pin CM, the AGC loop for the detector's error CM
    bias_run = run.start("bias_block.sp")
    log = run.take(run.start("stage1_block.sp"), "stage1.txt", "stage1_ac.txt", "gm1.txt")
    ls_cm = run.printed(log, "ls_cm", "stage1_block.sp")
    c_stages = run.printed(log, "c_vc", "stage1_block.sp")
    a1 = run.printed_complex(log, "a1", "stage1_block.sp")
    g1 = run.printed_complex(log, "g1", "stage1_block.sp")
    rows1 = run.rows(run.dir / "stage1.txt", 3)
    freq, (r_s1, r_ls) = run.ac("stage1_ac.txt", 2)
    control, (gates,) = run.ac("gm1.txt", 1)
    params["gm1_range"], params["gm1_gain"] = modelfit.fit_steering(control, gates)

    run.params["ls_cm"] = ls_cm
    log = run.take(run.start("stage2_block.sp"), "stage2.txt", "stage2_ac.txt", "gm2.txt")
    pin_cm = run.printed(log, "pin_cm", "stage2_block.sp")
    a2 = run.printed_complex(log, "a2", "stage2_block.sp")
    g2 = run.printed_complex(log, "g2", "stage2_block.sp")
    rows2 = run.rows(run.dir / "stage2.txt", 4)
    freq2, (r_s2, r_pa, r_buf, r_load) = run.ac("stage2_ac.txt", 4)
    if freq2.size != freq.size or not np.allclose(freq2, freq, rtol=1e-9):
        raise BenchError("stage1_ac.txt and stage2_ac.txt: different frequency points")
    control, (outputs,) = run.ac("gm2.txt", 1)
    params["gm2_range"], params["gm2_gain"] = modelfit.fit_steering(control, outputs)

    # one second-order section a block, over the band that the blocks' own
    # product sets
    responses = {"s1": r_s1, "ls": r_ls, "s2": r_s2, "pa": r_pa, "buf": r_buf}
    reach = freq <= 5e9
    own = bandwidth.bandwidth(freq[reach], sum(responses.values())[reach] + r_load[reach])["bw_mhz"] * 1e6
    losses = {}
    for block, response in responses.items():
        try:
            section, error = modelfit.fit_section(freq, response, BAND_TOP * own)
        except ValueError as fault:
            raise BenchError(f"{block} section: {fault}") from None
        params.update({f"{block}_{name}": value for name, value in section.items()})
        losses[block] = 10 ** (modelfit.section_db(section, np.array([f]))[0] / 20)
        figures[f"{block}_section_db"] = error
    figures["blocks_bw_mhz"] = own / 1e6

    params["ls_gain"] = float(np.mean(10 ** (rows1[:, 2] / 20))) / losses["ls"]
    params["load_hp"] = modelfit.highpass_hz(-float(np.interp(np.log(f), np.log(freq), r_load)), f)
    params["pa_gain"] = float(np.mean(10 ** (rows2[:, 2] / 20))) / losses["pa"]
    hp_loss = 1.0 / np.sqrt(1.0 + (params["load_hp"] / f) ** 2)
    params["buf_gain"] = float(np.mean(10 ** (rows2[:, 3] / 20))) / hp_loss / losses["buf"]
    stage1 = (rows1[:, 0], rows1[:, 1] - 20 * np.log10(losses["s1"]))
    stage2 = (rows2[:, 0], rows2[:, 1] - 20 * np.log10(losses["s2"]))

    run.params["pin_cm"] = pin_cm
    loop_run = run.start("loop_block.sp")
    release_run = run.start("release_block.sp")
    detector_run = start_detector(run)
    log = run.take(loop_run, "loop_acq.txt", "loop_hold.txt")
    freq, (r_ctl,) = run.ac("loop_acq.txt", 1)
    params["tau_acq"] = modelfit.time_constant(freq, r_ctl)
    freq, (r_ctl,) = run.ac("loop_hold.txt", 1)
    params["tau_hold"] = modelfit.time_constant(freq, r_ctl)
    params["ctl_max"] = min(abs(run.printed(log, "ctl_low", "loop_block.sp")),
                            abs(run.printed(log, "ctl_high", "loop_block.sp")))
    params["acq_gain"] = modelfit.acquisition_gain(
        a1, g1, a2, g2, run.printed_complex(log, "f_acq", "loop_block.sp"),
        run.printed_complex(log, "f_hold", "loop_block.sp"))
    figures["acq_gain_db"] = 20 * np.log10(params["acq_gain"])

    run.take(release_run, "release.txt")
    time, (kick, level) = run.ac("release.txt", 2)
    try:
        fall = time[np.flatnonzero(level < level[0] / 2)[0]]
        release, worst = modelfit.fit_release(time, kick, fall)
    except (IndexError, ValueError) as fault:
        raise BenchError(f"release fit: {fault}") from None
    params.update({f"rel_{name}": value for name, value in release.items()})
    figures["rel_fit_mv"] = worst * 1e3

    run.take(bias_run, "bias_wake.txt")
    time, (pins, enable) = run.ac("bias_wake.txt", 2)
    params["bias_delay"], params["tau_bias"] = modelfit.bias_settling(time, pins, enable, 2 / BIT_RATE)
    figures["bias_delay_ns"], figures["tau_bias_ns"] = params["bias_delay"] * 1e9, params["tau_bias"] * 1e9

    params.update(fit_agc_blocks(run, detector_run, c_stages, figures))

    for prefix, (vc, gain_db) in (("s1", stage1), ("s2", stage2)):
        try:
            stage, error = modelfit.fit_stage(vc, gain_db, run.vc_max)
        except ValueError as fault:
            raise BenchError(f"{prefix} fit: {fault}") from None
        params.update({f"{prefix}_{name}": stage[name] for name in modelfit.STAGE_NAMES})
        figures[f"{prefix}_fit_db"] = error
    params["vc_min"], params["vc_max"] = run.vc_min, run.vc_max
    figures["ls_cm_v"], figures["pin_cm_v"] = ls_cm, pin_cm
    return params, figures


def write_detector_steps(path, steps=DETECTOR_STEPS, hold=DETECTOR_HOLD, edge=50e-12):
    """detector_steps.inc: the amplitude's PWL source and the stop time (us) on node stop."""
    points = [(0.0, steps[0])]
    for index, amplitude in enumerate(steps[1:], 1):
        points += [(index * hold, points[-1][1]), (index * hold + edge, amplitude)]
    stop = len(steps) * hold
    points.append((stop, steps[-1]))
    path.write_text("* amplitude steps of detector_block.sp: written by model/model_bench.py\n"
                    "vamp   amp   0     pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")\n"
                    f"vstop  stop  0     {stop * 1e6:.6g}\n")


def start_detector(run):
    """The detector's block run, at the pin CM in run.params, in its own folder."""
    folder = run.dir / "detector_block"
    folder.mkdir(exist_ok=True)
    write_detector_steps(folder / "detector_steps.inc")
    return run.start("detector_block.sp")


def fit_agc_blocks(run, detector_run, c_stages, figures):
    """Detector and AGC loop fits, the detector's run begun by start_detector:
    their parameters (dict); figures gets theirs."""
    params = {}
    f = BIT_RATE / 2
    log = run.take(detector_run, "detector_hp.txt", "detector.txt")
    err_cm = run.printed(log, "err_cm", "detector_block.sp")
    freq, (r_hp,) = run.ac("detector_hp.txt", 1)
    time, (amplitude, error) = run.ac("detector.txt", 2)
    try:
        params["det_gain"], params["det_hp"] = modelfit.highpass_corner(freq, r_hp, f)
        levels, errors, starts = modelfit.detector_levels(time, amplitude, error)
        detector, worst = modelfit.fit_detector(levels, errors, params["det_gain"], f)
        params["det_lp"] = 1 / (2 * math.pi * modelfit.lag_time_constant(time, error, starts, 1 / BIT_RATE))
    except ValueError as fault:
        raise BenchError(f"detector fit: {fault}") from None
    params["det_n"], params["det_slew"], params["det_ref"] = detector["n"], detector["slew"], detector["ref"]
    figures["det_fit_mv"], figures["err_cm_v"] = worst * 1e3, err_cm

    run.params.update(err_cm=err_cm, err_limit=ERR_LIMIT)
    log = run.take(run.start("agc_loop_block.sp"), "agc_gm.txt", "agc_range.txt", "agc_range_down.txt",
                   "agc_acq.txt", "agc_start.txt")
    try:
        error, (current,) = run.ac("agc_gm.txt", 1)
        params["agc_gm"], params["agc_ilim"], params["agc_eos"] = modelfit.fit_integrator(error, current)
        vci, (sink,) = run.ac("agc_range_down.txt", 1)
        params["agc_kpass"], params["agc_vpass"] = modelfit.fit_pass_limit(vci, sink, params["agc_ilim"])
        vci, (acquiring,) = run.ac("agc_acq.txt", 1)
        start_vci, (starting,) = run.ac("agc_start.txt", 1)
        if start_vci.size != vci.size or not np.allclose(start_vci, vci):
            raise ValueError("agc_acq.txt and agc_start.txt: different vci points")
        params["st_v"], params["st_r"], params["st_isink"] = modelfit.fit_start(vci, starting - acquiring)
    except ValueError as fault:
        raise BenchError(f"AGC loop fit: {fault}") from None
    params["agc_c"] = run.printed(log, "c_vci", "agc_loop_block.sp") + c_stages
    figures["agc_c_pf"] = params["agc_c"] * 1e12
    return params


def write_params(path, params, corner):
    lines = [f"# begal_rnm parameter set, corner {corner}: written by model/model_bench.py",
             "# from block simulations at this corner; read with +begal_params=" + path.name]
    lines += [f"{name:<10} {value:.9g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def icarus(run, bench, sources, plusargs):
    """Compile model/BENCH.sv with `sources` and run it with the plusargs."""
    build = run.dir / "rnm"
    build.mkdir(exist_ok=True)
    binary = build / f"{bench}.vvp"
    for command in (["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(binary),
                     *map(str, sources), str(HERE / f"{bench}.sv")],
                    ["vvp", "-n", str(binary), *plusargs]):
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=1800)
        if result.returncode != 0 or re.search(r"FATAL|ERROR|error:", result.stdout):
            raise BenchError(f"{command[0]} failed: {result.stdout.strip()[-500:]}")
    (build / f"{bench}.log").write_text(result.stdout)
    return build


def chain_parts(vc_min, vc_max, step=CHAIN_STEP, parts=CHAIN_PARTS):
    """The window's grid vc_min + k step (its last point vc_max) in `parts` runs of
    consecutive points: a list of (first VC, last VC, points)."""
    # the nearer whole number of steps, a half step going down (the last
    # interval between one and one and a half steps)
    steps = math.ceil((vc_max - vc_min) / step - 0.5 - 1e-9)
    if steps < parts:
        raise BenchError(f"{steps + 1} chain points for {parts} parts")
    bounds = [round(i * (steps + 1) / parts) for i in range(parts + 1)]
    grid = [vc_min + k * step if k < steps else vc_max for k in range(steps + 1)]
    return [(grid[a], grid[b - 1], b - a) for a, b in zip(bounds, bounds[1:])]


def start_chain_gain(run):
    """chain_gain.sp in CHAIN_PARTS runs side by side, in folders chain_gain_<i>."""
    return [(run.start("chain_gain.sp", folder=f"chain_gain_{i}", vc_step=CHAIN_STEP,
                       chain_lo=lo, chain_hi=hi, chain_n=points), points)
            for i, (lo, hi, points) in enumerate(chain_parts(run.vc_min, run.vc_max), 1)]


def finish_chain_gain(run, started):
    """The parts' chain.txt rows (VC, gain dB) in order, written whole to chain_gain.txt."""
    tables = []
    for one, points in started:
        run.finish(one)
        table = run.rows(one.folder / "chain.txt", 2)
        if table.shape[0] != points:
            raise BenchError(f"{one.folder / 'chain.txt'}: {table.shape[0]} points, expected {points}")
        tables.append(table)
    chain = np.concatenate(tables)
    sweepfile.check_rising(chain[:, 0], "chain VC")
    np.savetxt(run.dir / "chain_gain.txt", chain, fmt="%.9g")
    return chain


def run_model(run, params_path, vc, out="model.txt"):
    """The model's gain (dB) at each VC, with the parameter file params_path
    or, where it is None, with the set built into begal_rnm.sv."""
    build = run.dir / "rnm"
    build.mkdir(exist_ok=True)
    (build / "vc.txt").write_text("".join(f"{v:.6f}\n" for v in vc))
    icarus(run, "begal_rnm_gain_tb", [HERE / "begal_rnm.sv"],
           ([f"+begal_params={params_path}"] if params_path is not None else [])
           + [f"+vc_file={build / 'vc.txt'}", f"+out_file={build / out}"])
    rows = Run.rows(build / out, 2)
    if rows.shape[0] != len(vc):
        raise BenchError(f"model gave {rows.shape[0]} of {len(vc)} points")
    return rows[:, 0], rows[:, 1]


def model_response(run, params_path, freq):
    """The model's gain (dB) at VC_MAX at each frequency."""
    build = run.dir / "rnm"
    build.mkdir(exist_ok=True)
    (build / "freq.txt").write_text("".join(f"{value:.9e}\n" for value in freq))
    icarus(run, "begal_rnm_ac_tb", [HERE / "begal_rnm.sv"],
           [f"+begal_params={params_path}", f"+freq_file={build / 'freq.txt'}",
            f"+out_file={build / 'model_ac.txt'}", f"+vc={run.vc_max}"])
    rows = Run.rows(build / "model_ac.txt", 2)
    if rows.shape[0] != len(freq):
        raise BenchError(f"model gave {rows.shape[0]} of {len(freq)} frequencies")
    return rows[:, 0], rows[:, 1]


def wake_figures(path):
    """measure/wake.py's figures of a wrdata file of v_load, v_pins, v_en, v_cm and v_acq.

    A transient can write one time twice around a breakpoint (the deck's
    numdgt); the first of two equal times is dropped, nothing else.
    """
    table = Run.rows(path, 10)
    if not all(np.array_equal(table[:, 0], table[:, column]) for column in (2, 4, 6, 8)):
        raise BenchError(f"{path}: the five time columns differ")
    keep = np.concatenate([table[1:, 0] != table[:-1, 0], [True]])
    try:
        return wake.wake(*(table[keep, column] for column in (0, 1, 3, 5, 7, 9)), rate=BIT_RATE)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None


def model_wake(run, params_path):
    """The model's wake-up with the sequencer at VC_MAX: measure/wake.py's figures."""
    acq_cycles = int(run.params_file_value("acq_cycles"))
    build = icarus(run, "begal_rnm_wake_tb", [ROOT / "rtl" / "begal_seq.sv", HERE / "begal_rnm.sv"],
                   [f"+begal_params={params_path}", f"+out_file={run.dir / 'rnm' / 'model_wake.txt'}",
                    f"+vc={run.vc_max}", f"+begal_vos_in={VOS_IN}", f"+acq_cycles={acq_cycles}",
                    f"+stop_ns={WAKE_STOP_NS}"])
    return wake_figures(build / "model_wake.txt")


def builtin_figures(run, params, chain):
    """The built-in set's largest difference from this run's fit (percent) and
    the model's gain error against the chain when it runs with that set."""
    try:
        shipped = builtin_params.builtin((HERE / "begal_rnm.sv").read_text())
        name, percent = builtin_params.worst_difference(shipped, params)
    except ValueError as error:
        raise BenchError(f"built-in set: {error}") from None
    print(f"builtin_param_worst: {name} ({shipped[name]:.7g} built in, {params[name]:.7g} fitted)")
    vc, gain_db = run_model(run, None, chain[:, 0], out="model_builtin.txt")
    return {"builtin_param_pct": percent,
            "builtin_error_db": modelfit.model_error(vc, gain_db, chain[:, 0], chain[:, 1])}


def main():
    run = None
    try:
        run = Run()
        # the transistor chain's three runs need no fitted parameter: they go
        # beside the block runs, each in a folder of its own
        gain_runs = start_chain_gain(run)
        ac_run = run.start("chain_ac.sp")
        wake_run = run.start("wake_chain.sp")
        params, figures = fit_blocks(run)
        params_path = run.dir / "begal_rnm.params"
        write_params(params_path, params, run.corner)

        chain = finish_chain_gain(run, gain_runs)
        model_vc, model_db = run_model(run, params_path, chain[:, 0])
        figures["model_error_db"] = modelfit.model_error(model_vc, model_db, chain[:, 0], chain[:, 1])
        figures["chain_points"] = chain.shape[0]
        with open(run.dir / "model_vs_chain.txt", "w") as file:
            for v, m, c in zip(chain[:, 0], model_db, chain[:, 1]):
                file.write(f"{v:.6f} {m:.6f} {c:.6f}\n")

        # the set built into the model, against this fit and the chain
        if run.corner == BUILTIN_CORNER:
            figures.update(builtin_figures(run, params, chain))

        # bandwidth at VC_MAX, both on the chain's frequency points
        run.finish(ac_run)
        freq, (gain_db,) = run.ac("chain_ac/chain_ac.txt", 1)
        chain_bw = bandwidth.bandwidth(freq, gain_db)["bw_mhz"]
        points = freq[(freq > modelfit.REFERENCE_HZ) & (freq <= MODEL_TOP_HZ)]
        model_freq, model_gain = model_response(run, params_path,
                                                np.concatenate([[modelfit.REFERENCE_HZ], points]))
        model_bw = bandwidth.bandwidth(model_freq, model_gain)["bw_mhz"]
        figures["bw_chain_mhz"], figures["bw_model_mhz"] = chain_bw, model_bw
        figures["bw_error_pct"] = modelfit.percent_error(model_bw, chain_bw)

        # wake-up at VC_MAX with the sequencer
        run.finish(wake_run)
        chain_wake = wake_figures(wake_run.folder / "wake_chain.txt")["t_wake_ns"]
        model_wake_ns = model_wake(run, params_path)["t_wake_ns"]
        figures["t_wake_chain_ns"], figures["t_wake_model_ns"] = chain_wake, model_wake_ns
        figures["wake_error_pct"] = modelfit.percent_error(model_wake_ns, chain_wake)
    except (BenchError, ValueError) as error:
        print(f"model_bench: failed: {error}", file=sys.stderr)
        return 1
    finally:
        if run is not None:
            run.stop_all()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
