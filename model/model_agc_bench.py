# ============================================================================
# model_agc_bench.py : the model's AGC bursts against the transistors'
# ============================================================================
"""Command bench `agc` of signoff/begal.toml, one corner (or sample) a run.

Runs the bursts of benches/agc.sp twice. First the transistors in ngspice
(agc_chain.sp, made from benches/agc.sp with the run's header, cells and top;
chain a and chain b, each with its own burst envelope, side by side in
chain_a/ and chain_b/, their traces copied to agc_a.txt and agc_b.txt),
whose figures from measure/agc.py are printed under that measure's own names
(agc_settle_ns, agc_level_db, agc_target_db, agc_release_db and each
burst's): the AGC rows read them. Then the model: its parameters fitted from
the block runs of model/model_bench.py (the detector and AGC loop among
them), written to begal_rnm.params in $SIGNOFF_DIR, and its bursts with the
sequencer RTL in Icarus (begal_rnm_agc_tb.sv), read by the same measure.
Prints agc_settle_model_ns, agc_settle_chain_ns and agc_error_pct, the
model's settling time against the transistors' in percent. One transistor
run serves both comparisons, so CI simulates the bursts once a corner. When
the transistor run cannot be measured, the bench exits non-zero before the
model; when the model fails, the transistors' figures stay printed.
"""
import re
import shutil
import sys
from pathlib import Path

import model_bench
from model_bench import ROOT, HERE, BenchError, Run

import agc       # noqa: E402  measure/, put on the path by model_bench
import modelfit  # noqa: E402

AGC_DECK = ROOT / "benches" / "agc.sp"
CHAIN_DECK = "agc_chain.sp"
CHAIN_MINUTES = 45
VOS_IN = 0.02               # V, the agc bench's input offset
STOP_NS = 2220

# lines of benches/agc.sp that the run's own files replace
REPLACED = {
    "lib": re.compile(r"^\.lib\s+\$PDK_ROOT/", re.I),
    "kit": re.compile(r"^\.include\s+\$PDK_ROOT/", re.I),
    "supplies": re.compile(r"^\.param\s+vdd\s*=.*\bvddl\s*=", re.I),
    "params": re.compile(r"^\.include\s+begal_params\.sp\s*$", re.I),
    "top": re.compile(r"^\.include\s+\.\./ip/begal\.spice\s*$", re.I),
    "sequencer": re.compile(r"^\.include\s+seq_cosim\.inc\s*$", re.I),
}
RUN_INCLUDES = ("header.spice", "cells.spice", "begal_top.spice", "params.inc", "stdcell.inc",
                "seq_cosim_run.inc")


def chain_deck(text):
    """benches/agc.sp with the run folder's header, cells, top and sequencer.

    The run's includes stand where the deck includes begal_params.sp, so
    that the deck's own parameters after it still win. Every model, kit,
    parameter and cell line of the deck must be one that is replaced, and
    each must be there.
    """
    lines = text.splitlines()
    if not lines or lines[0].startswith("."):
        raise BenchError(f"{AGC_DECK}: no title line")
    found, kept = set(), [lines[0]]
    for line in lines[1:]:
        kinds = [kind for kind, pattern in REPLACED.items() if pattern.match(line.strip())]
        if kinds:
            found.add(kinds[0])
            if kinds[0] == "params":
                kept += [f".include {name}" for name in RUN_INCLUDES]
            continue
        if re.match(r"^\s*\.(lib|include|inc)\b", line, re.I):
            raise BenchError(f"{AGC_DECK}: unexpected line: {line.strip()}")
        kept.append(line)
    missing = set(REPLACED) - found
    if missing:
        raise BenchError(f"{AGC_DECK}: no {', '.join(sorted(missing))} line to replace")
    return "\n".join(kept) + "\n"


def settle_figures(paths, who):
    """measure/agc.py's figures of the two chains' files."""
    try:
        return agc.measure([str(path) for path in paths])
    except ValueError as error:
        raise BenchError(f"{who}: {error}") from None


def model_bursts(run, params_path):
    acq_cycles = agc_acq_cycles()
    out = run.dir / "rnm"
    out.mkdir(exist_ok=True)
    paths = [out / "model_agc_a.txt", out / "model_agc_b.txt"]
    model_bench.icarus(run, "begal_rnm_agc_tb", [ROOT / "rtl" / "begal_seq.sv", HERE / "begal_rnm.sv"],
                       [f"+begal_params={params_path}", f"+out_a={paths[0]}", f"+out_b={paths[1]}",
                        f"+vc={run.vc_min}", f"+begal_vos_in={VOS_IN}", f"+acq_cycles={acq_cycles}",
                        f"+stop_ns={STOP_NS}"])
    return settle_figures(paths, "model")


def agc_acq_cycles():
    found = re.search(r"^\.param\s+acq_cycles\s*=\s*(\d+)", AGC_DECK.read_text(), re.M)
    if not found:
        raise BenchError(f"{AGC_DECK}: no acq_cycles")
    return int(found.group(1))


CHAINS = {"a": (0.032, 0.32), "b": (0.1, 1.0)}    # env_lo, env_hi (V, peak-to-peak differential)
ENVELOPE = re.compile(r"^\.param\s+env_lo\s*=\s*\S+\s+env_hi\s*=\s*\S+\s*$", re.M)


def chain_text(text, env_lo, env_hi):
    """The chain deck for one burst envelope: its env_lo/env_hi line set."""
    if len(ENVELOPE.findall(text)) != 1:
        raise BenchError(f"{AGC_DECK}: no single '.param env_lo = ... env_hi = ...' line")
    return ENVELOPE.sub(f".param env_lo = {env_lo:g} env_hi = {env_hi:g}", text)


def start_chains(run):
    """Both chains on the transistors, side by side, each in a folder of its own."""
    text = chain_deck(AGC_DECK.read_text())
    return [run.start(CHAIN_DECK, text=chain_text(text, *CHAINS[name]), folder=f"chain_{name}",
                      minutes=CHAIN_MINUTES) for name in CHAINS]


def chain_bursts(run, started):
    """measure/agc.py's figures of the two chains that start_chains began."""
    paths = []
    for name, one in zip(CHAINS, started):
        run.finish(one)
        path = run.dir / f"agc_{name}.txt"
        shutil.copyfile(one.folder / "agc.txt", path)
        paths.append(path)
    return settle_figures(paths, "transistors")


def named(figures, who):
    """The compared figures of one side, named for it."""
    return {f"agc_settle_{who}_ns": figures["agc_settle_ns"],
            f"agc_target_{who}_db": figures["agc_target_db"],
            f"agc_level_{who}_db": figures["agc_level_db"]}


def record(path, figures):
    path.write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


def main():
    figures, run = {}, None
    try:
        run = Run()
        started = start_chains(run)
        # the block runs go while the chains run; a failed fit is told
        # after the transistors' figures
        try:
            params, fitted = model_bench.fit_blocks(run)
            fit_error = None
        except (BenchError, ValueError) as error:
            fit_error = error
        chain = chain_bursts(run, started)
        record(run.dir / "chain_agc_figures.txt", chain)
        figures |= chain
        if fit_error is not None:
            raise fit_error
        figures |= fitted
        params_path = run.dir / "begal_rnm.params"
        model_bench.write_params(params_path, params, run.corner)
        model = model_bursts(run, params_path)
        record(run.dir / "model_agc_figures.txt", model)
        figures |= named(model, "model") | named(chain, "chain")
        figures["agc_error_pct"] = modelfit.percent_error(model["agc_settle_ns"], chain["agc_settle_ns"])
    except (BenchError, ValueError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"model_agc_bench: failed: {error}", file=sys.stderr)
        return 1
    finally:
        if run is not None:
            run.stop_all()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
