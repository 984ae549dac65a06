#!/usr/bin/env python3
# ============================================================================
# demo.py : runs burst_demo.sp with progress, eye and a picture
# ============================================================================
"""Runs benches/burst_demo.sp in ngspice (typical corner, every block
schematic) in build/demo/, prints the simulated time as it goes, then the
sequencer's READY time and the eye, and draws the waveform into
build/demo/burst_demo.png.  From the project root, after `make cosim`:

    python3 benches/demo.py
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import eye  # noqa: E402
import sweepfile  # noqa: E402

DECK = ROOT / "benches" / "burst_demo.sp"
OUT = ROOT / "build" / "demo"
VVP = ROOT / "build" / "cosim" / "begal_seq.vvp"
STOP = 627e-9
EYE_START = 450e-9
RATE = 1.244e9
STEP = 10                      # percent between progress lines
PROGRESS = re.compile(r"Reference value\s*:\s*(\S+)")


def prepare():
    """build/demo/run.sp: the deck with its includes absolute, the sequencer's path filled in."""
    if not VVP.exists():
        raise SystemExit(f"[demo] {VVP.relative_to(ROOT)} missing: run make cosim")
    OUT.mkdir(parents=True, exist_ok=True)
    cosim = (ROOT / "benches" / "seq_cosim.inc").read_text().replace("$ROOT", str(ROOT))
    (OUT / "seq_cosim.inc").write_text(cosim)
    lines = []
    for line in DECK.read_text().split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] != "seq_cosim.inc":
            path = Path(words[1])
            line = f".include {path if path.is_absolute() else (ROOT / 'benches' / path).resolve()}"
        lines.append(line)
    (OUT / "run.sp").write_text("\n".join(lines))


def simulate():
    """ngspice -b run.sp, printing every STEP percent of simulated time."""
    environment = dict(os.environ, PDK="ihp-sg13g2",
                       SPICE_USERINIT_DIR=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice")
    start, shown, tail = time.monotonic(), 0, ""
    # ngspice writes its progress to stdout, without newlines: unbuffered, read as it comes
    with open(OUT / "run.log", "w") as log:
        process = subprocess.Popen(["stdbuf", "-o0", "ngspice", "-b", "run.sp"], cwd=OUT, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        while chunk := process.stdout.read1(4096):
            text = chunk.decode(errors="replace")
            log.write(text)
            tail = (tail + text)[-200:]
            for match in PROGRESS.finditer(text):
                try:
                    done = int(100 * float(match[1]) / STOP)
                except ValueError:
                    continue
                if done >= shown + STEP:
                    shown = done - done % STEP
                    print(f"[demo] {shown:3d} %  {float(match[1]) * 1e9:5.0f} of {STOP * 1e9:.0f} ns "
                          f"simulated, {time.monotonic() - start:4.0f} s", flush=True)
        status = process.wait()
    if status != 0 or not (OUT / "burst_demo.txt").exists():
        raise SystemExit(f"[demo] ngspice failed (exit {status}); see {OUT / 'run.log'}")
    print(f"[demo] 100 %  transient done in {time.monotonic() - start:.0f} s", flush=True)


def rising(time_axis, trace, level):
    """First time trace crosses level upwards, or None."""
    above = trace >= level
    index = [i for i in range(1, trace.size) if above[i] and not above[i - 1]]
    return None if not index else float(time_axis[index[0]])


def report():
    when, (enable, power, acquire, ready) = sweepfile.read(str(OUT / "sequencer.txt"), 4)
    half = enable.max() / 2
    marks = {name: rising(when, trace, half)
             for name, trace in (("EN", enable), ("PD_N", power), ("ACQ", acquire), ("READY", ready))}
    if None in marks.values():
        missing = [name for name, value in marks.items() if value is None]
        raise SystemExit(f"[demo] no rising edge of {', '.join(missing)}")
    print("[demo] sequencer: " + ", ".join(f"{name} rises {value * 1e9:.1f} ns" for name, value in marks.items()))
    figures = eye.measure(str(OUT / "burst_demo.txt"), RATE, EYE_START, None)
    print(f"[demo] eye after {EYE_START * 1e9:.0f} ns: {figures['eye_mv']:.0f} mV over {figures['bits']} bits "
          f"(row burst: at least 150 mV), latency {figures['latency_ns']:.2f} ns")
    return marks, figures


def draw(marks, figures):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise SystemExit("[demo] matplotlib missing: run make install")
        return
    when, (source, load) = sweepfile.read(str(OUT / "burst_demo.txt"), 2)
    figure, axes = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True)
    axes[0].plot(when * 1e9, source * 1e3, linewidth=0.4)
    axes[0].set_ylabel("source EMF [mV]")
    axes[1].plot(when * 1e9, load * 1e3, linewidth=0.4)
    axes[1].set_ylabel("load, diff. [mV]")
    axes[1].set_xlabel("time [ns]")
    for name, value in marks.items():
        for axis in axes:
            axis.axvline(value * 1e9, color="grey", linewidth=0.6, linestyle="--")
        axes[0].annotate(name, (value * 1e9, axes[0].get_ylim()[1]), fontsize=7, ha="left", va="top")
    axes[0].set_title(f"make demo: wake-up and PRBS7 burst, VC_MAX, typical (schematic); "
                      f"eye {figures['eye_mv']:.0f} mV", fontsize=9)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    path = OUT / "burst_demo.png"
    figure.savefig(path, dpi=90)
    print(f"[demo] waveform: {path.relative_to(ROOT)}")


def main():
    print(f"[demo] whole IP and sequencer at the typical corner, every block schematic: EN at 20 ns, "
          f"1010 preamble, PRBS7 from 418 ns, {STOP * 1e9:.0f} ns in all (about two minutes)", flush=True)
    prepare()
    simulate()
    draw(*report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
