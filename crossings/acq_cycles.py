#!/usr/bin/env python3
# ============================================================================
# acq_cycles.py : shortest ACQ_CYCLES that meets the wake-up, each corner
# ============================================================================
"""Searches, at each locked corner, the shortest acquisition count
(benches/begal_params.sp's acq_cycles) with which the wakeup bench meets the
specification, and writes the record doc/acq_cycles.md.  From the root:

    python3 crossings/acq_cycles.py [--known RUN] [--jobs 1|2] [--out FILE] [--tabulate]

A count meets when t_wake_ns <= 600 AND the final offset at the pins of both
of the bench's copies (VC_MAX and VC_MIN) is within 15 mV.  Both conditions
are needed: the bench times settling to the run's own final values, so a
short acquisition can settle early onto a large offset.

Each run is `signoff sim signoff/begal.toml wakeup --corner C --at
acq_cycles=N -j 1 --out build/acq/C_N` (stage 1 extracted, the rest
schematic), with signoff sim's output in build/acq/C_N.log.  A run folder
already holding a finished run is read and not run again.  --known RUN names
a whole sign-off run folder (build/signoff/begal) made with the default count
30; its wakeup runs stand for N = 30 and are judged like the others.

The figures are measure/wake.py's, taken from each copy's file separately.

Search, one corner at a time, corners side by side (--jobs runs at once):
lo is the largest count seen to miss (0 before any), hi the smallest seen to
meet (30 first, which must meet).  Finished runs already in build/acq count
from the start.  The first probe is the corner's guess (GUESS), the second
its neighbour (one below after a meet, one above after a miss), then the
midpoint of lo and hi; the search ends when hi = lo + 1.  The guesses come
from the first runs.  In hold the offset keeps falling: a small offset (about
15 mV at release) within a few hundred ns, a large one (50 mV and more) over
microseconds at every corner.  A count meets only when the acquisition trace
of a 30-count run is below about 20 mV at its release.  A count that meets below one that misses is
reported as non-monotonic and fails the search.
"""
import argparse
import dataclasses
import datetime
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import wake  # noqa: E402
import sweepfile  # noqa: E402

CONFIG = "signoff/begal.toml"
OUT = Path("build/acq")
CORNERS = ("typical", "slow_cold", "fast_hot")
START = ("fast_hot", "typical", "slow_cold")
GUESS = {"typical": 15, "slow_cold": 11, "fast_hot": 14}
DEFAULT = 30            # begal_params.sp's acq_cycles, met in the whole sign-off run
T_WAKE_MAX_NS = 600     # specification, row wakeup
OFFSET_MAX_MV = 15      # specification, row offset
CLOCK_NS = 8            # 125 MHz
MOST_JOBS = 2
COPIES = ("wake_max.txt", "wake_min.txt")


class NotRun(Exception):
    """A run that gave no figures."""


@dataclasses.dataclass
class Result:
    cycles: int
    t_wake_ns: float          # the worse copy's
    offset_mv: tuple          # (VC_MAX copy, VC_MIN copy)
    folder: str

    @property
    def offset_worst_mv(self):
        return max(self.offset_mv, key=abs)

    @property
    def meets(self):
        return self.t_wake_ns <= T_WAKE_MAX_NS and all(abs(value) <= OFFSET_MAX_MV for value in self.offset_mv)


# ----------------------------------------------------------------------------
# search
# ----------------------------------------------------------------------------
def bounds(results):
    """(lo, hi) from {cycles: meets}: largest miss (0 if none), smallest meet (None if none)."""
    misses = [n for n, met in results.items() if not met]
    meets = [n for n, met in results.items() if met]
    lo, hi = max(misses, default=0), min(meets, default=None)
    if hi is not None and hi < lo:
        raise ValueError(f"non-monotonic: {hi} cycles meet but {lo} miss")
    return lo, hi


def next_probe(results, guess, order):
    """The next count to run, or None when the shortest is found.

    results: {cycles: meets}; order: the counts probed by the search so far
    (the known default excluded), oldest first.
    """
    lo, hi = bounds(results)
    if hi is None:
        raise ValueError(f"no count meets (largest run {lo}): nothing to shorten")
    if hi - lo <= 1:
        return None
    inside = lambda n: lo < n < hi  # noqa: E731
    if not order and inside(guess):
        return guess
    if len(order) == 1:
        first = order[0]
        step = first - 1 if results[first] else first + 1
        if inside(step):
            return step
    return (lo + hi) // 2


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def figures_of(point, cycles):
    """Result of one run folder spec/wakeup/CORNER (its two copies' files)."""
    t_wake, offsets = [], []
    for name in COPIES:
        path = Path(point) / name
        if not path.exists():
            raise NotRun(f"{path}: missing")
        try:
            figures = sweepfile.measured(str(path), 5, wake.wake)
        except ValueError as error:
            raise NotRun(str(error)) from None
        t_wake.append(figures["t_wake_ns"])
        offsets.append(figures["offset_final_mv"])
    return Result(cycles, max(t_wake), tuple(offsets), str(point))


def point_of(folder, corner):
    """The one run folder of the corner under FOLDER/spec/wakeup (named CORNER or CORNER_acq_cycles_N)."""
    root = Path(folder) / "spec" / "wakeup"
    found = [path for path in root.iterdir() if path.is_dir() and
             (path.name == corner or path.name.startswith(f"{corner}_"))] if root.is_dir() else []
    if len(found) != 1:
        raise NotRun(f"{root}: {len(found)} run folders of {corner}, expected 1")
    return found[0]


def finished(log, corner):
    """True when signoff sim's output ends its wakeup run with a list of figures."""
    if not log.exists():
        return False
    text = log.read_text(errors="replace")
    return bool(re.search(rf"^wakeup {re.escape(corner)}(?: [^:]*)?: \w+=\S+", text, re.M))


def run(corner, cycles, lock):
    folder = OUT / f"{corner}_{cycles}"
    log = OUT / f"{corner}_{cycles}.log"
    if not finished(log, corner):
        words = ["signoff", "sim", CONFIG, "wakeup", "--corner", corner, "--at", f"acq_cycles={cycles}",
                 "-j", "1", "--out", str(folder)]
        with lock:
            print(f"[acq] {corner} acq_cycles={cycles}: running ({' '.join(words)})", flush=True)
        with open(log, "w") as out:
            subprocess.run(words, stdout=out, stderr=subprocess.STDOUT, check=False)
        if not finished(log, corner):
            tail = [line for line in log.read_text(errors="replace").split("\n") if line.strip()]
            raise NotRun(f"{corner} acq_cycles={cycles}: signoff sim gave no figures"
                         + (f"; last line: {tail[-1]}" if tail else ""))
    result = figures_of(point_of(folder, corner), cycles)
    with lock:
        print(f"[acq] {corner} acq_cycles={cycles}: t_wake {result.t_wake_ns:.1f} ns, offset "
              f"{result.offset_mv[0]:.2f} / {result.offset_mv[1]:.2f} mV -> "
              f"{'meets' if result.meets else 'misses'}", flush=True)
    return result


def search(corner, known, slots, lock, tabulate, results):
    """Fills results {cycles: Result} of one corner and returns it; a failure leaves what was found."""
    if known is not None:
        results[DEFAULT] = figures_of(point_of(known, corner), DEFAULT)
    else:
        with slots:
            results[DEFAULT] = run(corner, DEFAULT, lock)
    if not results[DEFAULT].meets:
        raise ValueError(f"{corner}: the default {DEFAULT} cycles do not meet")
    for log in sorted(OUT.glob(f"{corner}_*.log")):
        cycles = log.stem[len(corner) + 1:]
        if cycles.isdigit() and int(cycles) not in results and finished(log, corner):
            results[int(cycles)] = figures_of(point_of(OUT / log.stem, corner), int(cycles))
    order = []
    while True:
        cycles = next_probe({n: r.meets for n, r in results.items()}, GUESS[corner], order)
        if cycles is None:
            return results
        if tabulate and not finished(OUT / f"{corner}_{cycles}.log", corner):
            raise NotRun(f"{corner} acq_cycles={cycles}: not run yet (--tabulate)")
        with slots:
            results[cycles] = run(corner, cycles, lock)
        order.append(cycles)


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------
def record(found, errors, known):
    lines = [
        "# Shortest acquisition count at each corner",
        "",
        "Generated by `make acq-cycles` (crossings/acq_cycles.py); do not edit.",
        f"Written {datetime.date.today().isoformat()}.",
        "",
        "Each run is the wakeup bench (benches/wakeup.sp: whole IP and sequencer, 1010 preamble "
        "of 14 mVppd with a 10 mV input offset, copies at VC_MAX and VC_MIN) through "
        "`signoff sim signoff/begal.toml wakeup --at acq_cycles=N`: stage 1 extracted from its "
        "layout, every other block schematic. A count meets when the enable-to-settled time "
        f"is at most {T_WAKE_MAX_NS} ns (row wakeup) and the final offset at the pins of both "
        f"copies is within {OFFSET_MAX_MV} mV (row offset); the offset is the mean over the "
        "run's last 200 ns (2.2 us run), as measure/wake.py takes it.",
        "",
    ]
    if known:
        lines += [f"The {DEFAULT}-count runs are the whole sign-off run's ({known}).", ""]
    lines += ["The shortest count that meets, at each corner:", "",
              "| Corner | Shortest ACQ_CYCLES | Acquisition | t_wake | Offset VC_MAX / VC_MIN | Next count down |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner in errors:
            results = found[corner]
            meets = [n for n, r in results.items() if r.meets]
            misses = [n for n, r in results.items() if not r.meets]
            bound = (f"at most {min(meets)}" if meets else "none met") + (
                f", more than {max(misses)}" if misses else "")
            lines.append(f"| {corner} | not found ({bound}): {errors[corner]} | | | | |")
            continue
        results = found[corner]
        lo, hi = bounds({n: r.meets for n, r in results.items()})
        best = results[hi]
        below = (f"{lo}: t_wake {results[lo].t_wake_ns:.0f} ns, offset {results[lo].offset_worst_mv:.1f} mV"
                 if lo in results else "none below")
        lines.append(f"| {corner} | {hi} | {hi * CLOCK_NS} ns | {best.t_wake_ns:.0f} ns | "
                     f"{best.offset_mv[0]:.2f} / {best.offset_mv[1]:.2f} mV | {below} |")
    lines += ["", "Every run:", "",
              "| Corner | ACQ_CYCLES | t_wake (worse copy) | Offset VC_MAX | Offset VC_MIN | Verdict | Run folder |",
              "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for cycles, result in sorted(found.get(corner, {}).items()):
            lines.append(f"| {corner} | {cycles} | {result.t_wake_ns:.1f} ns | {result.offset_mv[0]:.2f} mV | "
                         f"{result.offset_mv[1]:.2f} mV | {'meets' if result.meets else 'misses'} | "
                         f"{result.folder} |")
    lines += ["", "The search assumes that a longer acquisition never misses where a shorter one "
              "meets; a run that contradicts it fails the search. Run folders and logs are under "
              "build/acq/ (not committed).", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="shortest ACQ_CYCLES meeting the wake-up at each corner")
    parser.add_argument("--known", help="whole sign-off run folder whose wakeup runs stand for 30 cycles")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    parser.add_argument("--out", default="doc/acq_cycles.md")
    parser.add_argument("--tabulate", action="store_true", help="only read runs already made")
    parser.add_argument("--corners", default=",".join(CORNERS), help="search only these (the record lists all)")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs must be 1..{MOST_JOBS}")
    if args.known and not (Path(args.known) / "spec" / "wakeup").is_dir():
        parser.error(f"--known {args.known}: no spec/wakeup in it")
    OUT.mkdir(parents=True, exist_ok=True)
    slots, lock = threading.Semaphore(args.jobs), threading.Lock()
    unknown = set(args.corners.split(",")) - set(CORNERS)
    if unknown:
        parser.error(f"--corners: unknown {', '.join(sorted(unknown))}")
    found, errors = {corner: {} for corner in CORNERS}, {}
    for corner in set(CORNERS) - set(args.corners.split(",")):
        errors[corner] = "not searched in this run (--corners)"
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        # the slowest-settling corner first
        futures = {corner: pool.submit(search, corner, args.known, slots, lock, args.tabulate, found[corner])
                   for corner in START if corner in args.corners.split(",")}
        for corner, future in futures.items():
            try:
                future.result()
            except (NotRun, ValueError) as error:
                errors[corner] = str(error)
    Path(args.out).write_text(record(found, errors, args.known))
    print(f"[acq] record written to {args.out}")
    for corner, error in errors.items():
        print(f"[acq] {corner}: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
