#!/usr/bin/env python3
# ============================================================================
# stability.py : the stability bench, its parts side by side
# ============================================================================
"""Command bench `stability` of signoff/begal.toml, one corner a run.

Checks that benches/begal_loops.inc is what ip/begal.spice gives
(make_loops.py --check), then runs the bench's decks through the run's
header and cells (model/model_bench.py's Run), one ngspice thread each, in
folders of their own under $SIGNOFF_DIR, at most four at a time:

  loops/       stability_loops.sp, two copies of the top: the offset, OTA
               and CM servo loops' and agc_loop's two followers' margins,
               crossings and peaking, printed by the deck, and
               pm_circuit.txt
  chain/       stability_chain.sp, one copy: the gain at 622 MHz against VC
               in ACQ (agc_gain.txt)
  pins/        stability_pins.sp, one copy: the pins' CM mid-window
  detector/    stability_detector.sp, the detector alone at that CM
               (agc_detector.txt), once pins/ has ended
  h_<in>/      stability_integrator.sp, one copy an input: H at the input's
               settled VC (agc_h.txt, err0), once chain/ and detector/ have
               ended and measure/agc_margin.py has settled each input

Each part's file is cleared before the runs and copied into $SIGNOFF_DIR
under the name measure/agc_margin.py reads (agc_h_<in>.txt; agc_h_vc.txt is
written here). Prints the loops' figures as their deck printed them (its
echo and ngspice's meas lines), then agc_margin.py compose's: the
detector's, each input's and pm_min_deg. A failed run, a missing file or
figure, a loop without a crossing exits non-zero with no figure. The CPU
seconds of each run go to stability_cpu.txt in $SIGNOFF_DIR.
"""
import math
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from model_bench import BenchError, Run  # noqa: E402  (puts measure/ on the path)

import agc_margin  # noqa: E402

BENCHES = ROOT / "benches"
MOST_RUNS = 4               # ngspice processes side by side
MINUTES = 20                # each run's limit
CLEARED = ("pm_circuit.txt", "agc_gain.txt", "agc_detector.txt", "agc_settled.raw", "agc_h_vc.txt",
           "stability_cpu.txt")
FIGURE = re.compile(r"^(\w+) = (\S+)$")                    # the decks' echo
MEAS = re.compile(r"^(\w+)\s+=\s+(\S+)(\s+at=\s*\S+)?$")      # ngspice's own meas lines


def number(text, name, deck):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{deck}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{deck}: {name} is {text}")
    return value


def figures(text, deck):
    """{name: value text} of every `name = number` line that a deck echoed, in order.

    A name echoed twice or a value that is not a finite number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        number(value, name, deck)
        if name in found:
            raise BenchError(f"{deck}: {name} printed twice")
        found[name] = value
    return found


def printed_lines(text, deck):
    """The lines of a log that print a figure: the deck's echo (figures()) and
    ngspice's meas lines (`ugf   =  5.6e+06`, one name for every loop), as printed."""
    figures(text, deck)
    lines = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip()) or MEAS.match(line.strip())
        if match:
            number(match.group(2), match.group(1), deck)
            lines.append(line.strip())
    return lines


def figure(text, name, deck):
    """One figure of a log, as a float."""
    found = figures(text, deck)
    if name not in found:
        raise BenchError(f"{deck}: {name} not printed")
    return float(found[name])


def copied(started, name, target=None):
    """Copy a run's output file into the run folder; its path there."""
    source = started.folder / name
    if not source.is_file() or source.stat().st_size == 0:
        raise BenchError(f"{started.deck}: {source} missing or empty")
    path = started.folder.parent / (target or name)
    shutil.copyfile(source, path)
    return path


def children_cpu():
    """User and system CPU seconds of this process's ended and reaped children."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Parts:
    """The bench's runs on a Run: started from benches/, ended with their CPU time."""

    def __init__(self, run):
        self.run, self.cpu = run, {}

    def start(self, deck, folder, **params):
        return self.run.start(deck, text=(BENCHES / deck).read_text(), folder=folder,
                              minutes=MINUTES, **params)

    def finish(self, started):
        """Run.finish, with the run's CPU seconds: the children's usage that its reaping adds."""
        before = children_cpu()
        try:
            return self.run.finish(started)
        finally:
            self.cpu[started.folder.name] = children_cpu() - before

    def finish_first(self, started):
        """Wait for whichever of `started` ends first: (it, its log's text)."""
        while True:
            for one in started:
                before = children_cpu()
                if one.process.poll() is not None:
                    # reaped by poll(): its usage is counted here, not in finish()
                    seconds = children_cpu() - before
                    text = self.finish(one)
                    self.cpu[one.folder.name] = seconds
                    return one, text
                if time.monotonic() > one.deadline:
                    return one, self.finish(one)
            time.sleep(0.2)

    def slots(self):
        return MOST_RUNS - len(self.run.running)


def check_loops():
    result = subprocess.run([sys.executable, str(BENCHES / "make_loops.py"), "--check"], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"make_loops.py --check: {result.stdout.strip()}")


def bench(run):
    """Every run of the bench; the figures' lines, in the order printed."""
    parts = Parts(run)
    for name in CLEARED:
        (run.dir / name).unlink(missing_ok=True)
    for old in run.dir.glob("agc_h_*.txt"):
        old.unlink()
    check_loops()

    loops = parts.start("stability_loops.sp", "loops")
    chain = parts.start("stability_chain.sp", "chain")
    pins = parts.start("stability_pins.sp", "pins")
    pins_cm = figure(parts.finish(pins), "pins_cm", "stability_pins.sp")
    detector = parts.start("stability_detector.sp", "detector", pins_cm=pins_cm)

    parts.finish(chain)
    copied(chain, "agc_gain.txt")
    parts.finish(detector)
    copied(detector, "agc_detector.txt")
    try:
        points, _ = agc_margin.settle_points(str(run.dir))
    except ValueError as error:
        raise BenchError(f"agc_margin.py settle: {error}") from None
    agc_margin.write_raw(str(run.dir / "agc_settled.raw"), points)

    # the integrator's runs as slots free, the loops' run among them
    waiting = sorted(points.items())
    going, record, loops_log = [], [], None
    while waiting or going or loops_log is None:
        while waiting and parts.slots() > 0:
            vin, (vc, _) = waiting.pop(0)
            going.append((parts.start("stability_integrator.sp", f"h_{vin}", agc_vc=vc), vin, vc))
        ended, log = parts.finish_first([one for one, _, _ in going] + ([loops] if loops_log is None else []))
        if ended is loops:
            loops_log = log
            continue
        _, vin, vc = going.pop([one for one, _, _ in going].index(ended))
        copied(ended, "agc_h.txt", f"agc_h_{vin}.txt")
        record.append((vin, f"{vin} {vc:.9g} {figure(log, 'err0', 'stability_integrator.sp'):.9g}\n"))
    (run.dir / "agc_h_vc.txt").write_text("".join(line for _, line in sorted(record)))

    if "pm_min_circuit_deg" not in figures(loops_log, "stability_loops.sp"):
        raise BenchError("stability_loops.sp: pm_min_circuit_deg not printed")
    lines = printed_lines(loops_log, "stability_loops.sp")
    copied(loops, "pm_circuit.txt")
    try:
        composed = agc_margin.compose(str(run.dir))
    except ValueError as error:
        raise BenchError(f"agc_margin.py compose: {error}") from None
    for name, value in composed.items():
        if name in figures(loops_log, "stability_loops.sp"):
            raise BenchError(f"{name} printed by both the loops' deck and agc_margin.py")
        number(f"{value}", name, "agc_margin.py")
        lines.append(f"{name} = {value:.6g}")
    (run.dir / "stability_cpu.txt").write_text(
        "".join(f"{name} {seconds:.1f}\n" for name, seconds in parts.cpu.items())
        + f"total {sum(parts.cpu.values()):.1f}\n")
    return lines


def main():
    run = None
    try:
        run = Run()
        lines = bench(run)
    except (BenchError, ValueError, OSError) as error:
        print(f"stability: failed: {error}", file=sys.stderr)
        return 1
    finally:
        if run is not None:
            run.stop_all()
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
