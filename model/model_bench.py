# ============================================================================
# model_bench.py : model parameters from block runs, model against the chain
# ============================================================================
"""Command bench `model` of signoff/begal.toml, one corner a run.

Simulates the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(stage1_block.sp, stage2_block.sp, loop_block.sp), fits the model's
parameters (measure/modelfit.py) and writes them to begal_rnm.params in
$SIGNOFF_DIR, runs the model in Icarus over the control window
(begal_rnm_gain_tb.sv) and the transistor chain (chain_gain.sp), and prints
model_error_db, the largest |model - chain| gain difference in dB. Any failed
simulation or fit exits non-zero.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import modelfit   # noqa: E402
import sweepfile  # noqa: E402

HERE = ROOT / "model"
BLOCK_STEP = 0.005          # V, stage sweeps
CHAIN_STEP = 0.004          # V, every other point of benches/gain.sp
SPICE_MINUTES = 20


class BenchError(Exception):
    pass


def window():
    text = (ROOT / "benches" / "begal_params.sp").read_text()
    values = {}
    for name in ("vc_min", "vc_max"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not found:
            raise BenchError(f"benches/begal_params.sp: no {name}")
        values[name] = float(found.group(1))
    return values["vc_min"], values["vc_max"]


def top_subckt():
    """The subcircuit begal of ip/begal.spice, without the cells it includes."""
    text = (ROOT / "ip" / "begal.spice").read_text()
    found = re.search(r"^\.subckt\s+begal\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise BenchError("ip/begal.spice: no .subckt begal")
    return found.group(0) + "\n"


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
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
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
        self.params = {"vc_step": BLOCK_STEP, "ls_cm": 1.4, "pin_cm": 1.0}

    def spice(self, deck, **params):
        """Run model/DECK in the run folder with params.inc; its log's text."""
        self.params.update(params)
        (self.dir / "params.inc").write_text(
            f".include {ROOT / 'benches' / 'begal_params.sp'}\n"
            + "".join(f".param {name} = {value:.9g}\n" for name, value in self.params.items()))
        shutil.copyfile(HERE / deck, self.dir / deck)
        log = self.dir / (Path(deck).stem + ".log")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.dir), PDK="ihp-sg13g2")
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.dir, env=environment,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                    timeout=SPICE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck}: no end after {SPICE_MINUTES} minutes") from None
        log.write_text(result.stdout)
        bad = [line for line in result.stdout.splitlines()
               if re.search(r"\berror\b|failed|singular|timestep too small", line, re.I)
               and "warning" not in line.lower()]
        if result.returncode != 0 or bad:
            raise BenchError(f"{deck}: ngspice exit {result.returncode}; {bad[:3]} (see {log})")
        return result.stdout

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

    log = run.spice("stage1_block.sp")
    ls_cm = run.printed(log, "ls_cm", "stage1_block.sp")
    rows = run.rows(run.dir / "stage1.txt", 3)
    freq, (r_s1, r_ls) = run.ac("stage1_ac.txt", 2)
    params["s1_pole"] = modelfit.pole_hz(freq, r_s1)
    params["ls_pole"] = modelfit.pole_hz(freq, r_ls)
    stage1 = (rows[:, 0], rows[:, 1] - 20 * np.log10(modelfit.pole_loss(params["s1_pole"], f)))
    params["ls_gain"] = float(np.mean(10 ** (rows[:, 2] / 20))) / modelfit.pole_loss(params["ls_pole"], f)
    control, (gates,) = run.ac("gm1.txt", 1)
    params["gm1_range"], params["gm1_gain"] = modelfit.fit_steering(control, gates)

    log = run.spice("stage2_block.sp", ls_cm=ls_cm)
    pin_cm = run.printed(log, "pin_cm", "stage2_block.sp")
    rows = run.rows(run.dir / "stage2.txt", 4)
    freq, (r_s2, r_pa, r_buf, r_load) = run.ac("stage2_ac.txt", 4)
    params["s2_pole"] = modelfit.pole_hz(freq, r_s2)
    params["pa_pole"] = modelfit.pole_hz(freq, r_pa)
    params["buf_pole"] = modelfit.pole_hz(freq, r_buf)
    params["load_hp"] = modelfit.highpass_hz(-float(np.interp(np.log(f), np.log(freq), r_load)), f)
    stage2 = (rows[:, 0], rows[:, 1] - 20 * np.log10(modelfit.pole_loss(params["s2_pole"], f)))
    params["pa_gain"] = float(np.mean(10 ** (rows[:, 2] / 20))) / modelfit.pole_loss(params["pa_pole"], f)
    hp_loss = 1.0 / np.sqrt(1.0 + (params["load_hp"] / f) ** 2)
    params["buf_gain"] = (float(np.mean(10 ** (rows[:, 3] / 20))) / hp_loss
                          / modelfit.pole_loss(params["buf_pole"], f))
    control, (outputs,) = run.ac("gm2.txt", 1)
    params["gm2_range"], params["gm2_gain"] = modelfit.fit_steering(control, outputs)

    log = run.spice("loop_block.sp", pin_cm=pin_cm)
    freq, (r_ctl,) = run.ac("loop_acq.txt", 1)
    params["tau_acq"] = modelfit.time_constant(freq, r_ctl)
    freq, (r_ctl,) = run.ac("loop_hold.txt", 1)
    params["tau_hold"] = modelfit.time_constant(freq, r_ctl)
    params["ctl_max"] = min(abs(run.printed(log, "ctl_low", "loop_block.sp")),
                            abs(run.printed(log, "ctl_high", "loop_block.sp")))

    for prefix, (vc, gain_db) in (("s1", stage1), ("s2", stage2)):
        try:
            stage, error = modelfit.fit_stage(vc, gain_db, run.vc_max)
        except ValueError as fault:
            raise BenchError(f"{prefix} fit: {fault}") from None
        params.update({f"{prefix}_{name}": stage[name] for name in modelfit.STAGE_NAMES})
        figures[f"{prefix}_fit_db"] = error
    params["tau_bias"] = 20e-9
    params["vc_min"], params["vc_max"] = run.vc_min, run.vc_max
    figures["ls_cm_v"], figures["pin_cm_v"] = ls_cm, pin_cm
    return params, figures


def write_params(path, params, corner):
    lines = [f"# begal_rnm parameter set, corner {corner}: written by model/model_bench.py",
             "# from block simulations at this corner; read with +begal_params=" + path.name]
    lines += [f"{name:<10} {value:.9g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def run_model(run, params_path, vc):
    build = run.dir / "rnm"
    build.mkdir(exist_ok=True)
    (build / "vc.txt").write_text("".join(f"{v:.6f}\n" for v in vc))
    binary = build / "gain_tb.vvp"
    for command in (["iverilog", "-g2012", "-Wall", "-s", "begal_rnm_gain_tb", "-o", str(binary),
                     str(HERE / "begal_rnm.sv"), str(HERE / "begal_rnm_gain_tb.sv")],
                    ["vvp", "-n", str(binary), f"+begal_params={params_path}",
                     f"+vc_file={build / 'vc.txt'}", f"+out_file={build / 'model.txt'}"]):
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=1800)
        if result.returncode != 0 or re.search(r"FATAL|ERROR|error:", result.stdout):
            raise BenchError(f"{command[0]} failed: {result.stdout.strip()[-500:]}")
    rows = Run.rows(build / "model.txt", 2)
    if rows.shape[0] != len(vc):
        raise BenchError(f"model gave {rows.shape[0]} of {len(vc)} points")
    return rows[:, 0], rows[:, 1]


def main():
    try:
        run = Run()
        params, figures = fit_blocks(run)
        params_path = run.dir / "begal_rnm.params"
        write_params(params_path, params, run.corner)

        run.spice("chain_gain.sp", vc_step=CHAIN_STEP)
        chain = run.rows(run.dir / "chain.txt", 2)
        model_vc, model_db = run_model(run, params_path, chain[:, 0])
        figures["model_error_db"] = modelfit.model_error(model_vc, model_db, chain[:, 0], chain[:, 1])
        figures["chain_points"] = chain.shape[0]
        with open(run.dir / "model_vs_chain.txt", "w") as file:
            for v, m, c in zip(chain[:, 0], model_db, chain[:, 1]):
                file.write(f"{v:.6f} {m:.6f} {c:.6f}\n")
    except (BenchError, ValueError) as error:
        print(f"model_bench: failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
