#!/usr/bin/env python3
# ============================================================================
# runs.py : benches outside CI, run and tabulated
# ============================================================================
"""Runs one plan of benches through `signoff sim`, at most four at a time,
and writes its record in doc/.  Run from the project root:

    python3 crossings/runs.py crossings | review | blocks [--jobs 1..4] [--tabulate]

Each run is one bench at one corner, with crossings/crossings.toml, and has
its own folder build/outside/PLAN/RUN (signoff's --out) and the output of
signoff sim in build/outside/PLAN/RUN.log.  --tabulate rewrites the record
from the runs already there.

Figures are the lines `name = number` that the deck (run.log) and its post
script (post.log), or a command bench (command.log), printed.  A run whose
summary line from signoff sim is not a list of figures did not run; neither
did one whose log is missing, or whose figure is missing, garbled or printed
twice with two values.  Each is written into the table as not run, and the
exit status is then 1.  A figure outside its limit is marked missed, which
does not change the exit status.
"""
import argparse
import dataclasses
import datetime
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/crossings.toml"
LOCKED = "signoff/begal.limits.toml"
OUT = Path("build/outside")
MOST_JOBS = 4


# ----------------------------------------------------------------------------
# limits, typed in from signoff/begal.limits.toml and the own rows of
# signoff/begal.toml
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Limit:
    row: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    where: tuple = ()            # (key, value) pairs of the corner it holds at
    own: str = ""                # the project's own row or check, not the specification's

    def applies(self, corner):
        return all(corner.get(key) == value for key, value in self.where)

    def met(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def text(self):
        bound = f">= {self.low:g}" if self.low is not None else f"<= {self.high:g}"
        words = [f"{bound} {self.unit}".strip()]
        if self.stretch:
            words.append("stretch")
        if self.where:
            words.append("at " + ", ".join(f"{value:g} C" if key == "temp" else str(value) for key, value in self.where))
        if self.own:
            words.append(self.own)
        return words[0] + (f" ({'; '.join(words[1:])})" if len(words) > 1 else "")


LIMITS = {
    "gain.gain_error_db": [Limit("gain_error", high=1.0, unit="dB")],
    "gain.range_db": [Limit("gain_range", low=36, unit="dB"),
                      Limit("gain_range_stretch", low=46, unit="dB", stretch=True)],
    "gain.max_gain_db": [Limit("max_gain", low=16, unit="dB")],
    "bandwidth.bw_mhz": [Limit("bandwidth", low=600, unit="MHz")],
    "wakeup.t_wake_ns": [Limit("wakeup", high=600, unit="ns")],
    "thd.thd_dbc": [Limit("thd", high=-35, unit="dBc")],
    "pdown.i_pd_ua": [Limit("pd_current", high=2, unit="uA", where=(("process", "ff"), ("temp", 85)))],
    "stability.pm_min_deg": [Limit("stability", low=60, unit="deg")],
    "shifter_cross.t_rise_ns": [Limit("shifter_crossing", high=8, unit="ns", own="own row")],
    "shifter_cross.level_errors": [Limit("", high=0, own="the bench's own check")],
    "seq_smoke.level_errors": [Limit("", high=0, own="the bench's own check")],
}

# variants take the limits of the bench they vary
BASE = {"wakeup_pins0": "wakeup", "wakeup_second_en": "wakeup"}


def limits_of(bench, figure):
    return LIMITS.get(f"{BASE.get(bench, bench)}.{figure}", [])


# ----------------------------------------------------------------------------
# plans
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    at: tuple = ()               # (name, value) pairs for --at

    @property
    def name(self):
        return ".".join([self.bench, self.corner] + [f"{key}_{value}" for key, value in self.at])

    def command(self, folder):
        # --samples 0: the nominal run only, also for benches that a mismatch row uses
        words = ["signoff", "sim", "-j", "1", CONFIG, self.bench, "--corner", self.corner, "--samples", "0"]
        for key, value in self.at:
            words += ["--at", f"{key}={value}"]
        return words + ["--out", str(folder)]


FIGURES = {
    "gain": ["gain_error_db", "range_db", "max_gain_db", "slope_db_per_v", "vc_low_v", "vc_high_v"],
    "bandwidth": ["bw_mhz", "gain_ref_db"],
    "bandwidth_acq": ["bw_mhz", "gain_ref_db", "peak_db", "f_peak_mhz"],
    "ratings": ["gate_cm_err_mv", "ls_cm_err_mv", "s1_cm_v", "pins_cm_v", "sink_p_ua", "sink_n_ua",
                "vgs_max_v", "vds_max_v"],
    "stability": ["pm_min_deg"] + [f"{figure}_{loop}_{mode}_{vc}" for loop in ("offset", "ota")
                                    for mode in ("acq", "hold") for vc in ("max", "min")
                                    for figure in ("pm", "peak_db")]
                 + [f"{figure}_servo_{vc}" for vc in ("max", "min") for figure in ("pm", "peak_db")],
    "pdown": ["i_pd_ua", "i_on_ma"],
    "shifter_cross": ["t_rise_ns", "t_fall_ns", "tb_rise_ns", "tb_fall_ns", "i_static_na", "vgs_max_v",
                      "vgs_static_v", "level_errors"],
    "thd": ["thd_dbc", "hd3_dbc", "vout_mvppd", "gmid_db", "vc_mid_v", "hd3_dbc_s1", "hd3_dbc_s2",
            "hd3_dbc_pa"],
    "wakeup": ["t_wake_ns", "t_wake_ns_1", "t_wake_ns_2", "offset_final_mv", "amp_final_mv",
               "ctl_low_max", "ctl_high_max"],
    "seq_smoke": ["sync_clocks", "settle_clocks", "acq_clocks", "reacq_clocks", "off_clocks",
                  "t_en_ready_ns", "t_req_ready_ns", "t_off_pd_ns", "missing_edges", "level_errors"],
    "ota_loop": ["pm_deg", "pm_acq_deg", "pm_hold_deg", "pm_rst_deg", "ugf_acq_mhz", "ugf_hold_mhz",
                 "ugf_rst_mhz"],
}
FIGURES["wakeup_second_en"] = FIGURES["wakeup"]
FIGURES["wakeup_pins0"] = FIGURES["wakeup"] + ["pins_cm_start_v", "pins_cm_en_v"]

NOTES = {
    "gain_error_db": "gain error from the best-fit line",
    "range_db": "dB-linear range",
    "max_gain_db": "top of the window",
    "bw_mhz": "-3 dB bandwidth at VC_MAX",
    "gain_ref_db": "gain at the 20 MHz reference",
    "peak_db": "highest gain of the sweep",
    "f_peak_mhz": "where it is",
    "pins_cm_start_v": "pins' CM at t = 0",
    "pins_cm_en_v": "pins' CM at EN",
    "gate_cm_err_mv": "stage-1 gate CM - 1.4 V",
    "ls_cm_err_mv": "level-shifter CM - gate CM",
    "sink_p_ua": "servo sink, p side",
    "sink_n_ua": "servo sink, n side",
    "ratings.vgs_max_v": "worst settled VGS",
    "ratings.vds_max_v": "worst settled VDS",
    "shifter_cross.vgs_max_v": "worst VGS in the transient",
    "shifter_cross.vgs_static_v": "worst settled VGS",
    "pm_min_deg": "least phase margin",
    "peak_db_offset_acq_max": "peaking inside the loop, -20 log|1 + T| at most",
    "i_pd_ua": "power-down current, IREF excluded",
    "i_on_ma": "VDDA current, enabled",
    "t_rise_ns": "shifter rise delay",
    "level_errors": "wrong levels and missed edges",
    "thd_dbc": "THD at 400 mVppd, mid-range gain",
    "hd3_dbc_s1": "HD3 at stage 1's outputs",
    "hd3_dbc_s2": "HD3 at stage 2's outputs",
    "hd3_dbc_pa": "HD3 at the post-amplifier's outputs",
    "t_wake_ns": "EN to settled, worse copy",
    "t_wake_ns_1": "EN to settled, VC_MAX",
    "t_wake_ns_2": "EN to settled, VC_MIN",
    "offset_final_mv": "final offset, worse copy",
    "ctl_low_max": "integrator excursion, lowest (VC_MAX)",
    "ctl_high_max": "integrator excursion, highest (VC_MAX)",
    "pm_deg": "least margin of the three modes",
}

CROSSING_CASES = ["slow_hot", "fast_hot_low", "ss_bcs", "ff_wcs", "fast_cold_high", "sf_cold_high", "fs_cold_high"]
CROSSING_BENCHES = ["gain", "thd", "bandwidth", "ratings", "stability", "pdown", "shifter_cross"]
LOCKED_CORNERS = ["typical", "slow_cold", "fast_hot"]


@dataclasses.dataclass
class Section:
    title: str
    text: str
    runs: list


@dataclasses.dataclass
class Plan:
    name: str
    target: str
    output: str
    title: str
    text: str
    sections: list
    afterword: str = ""

    @property
    def runs(self):
        return [run for section in self.sections for run in section.runs]


def crossings_plan(corners):
    sections = []
    for bench in CROSSING_BENCHES:
        runs = []
        for case in CROSSING_CASES:
            # the shifter's hardest input: VDDL at its low end, VDDA the case's own
            at = (("vdd", corners[case]["vdd"]), ("vddl", 1.08)) if bench == "shifter_cross" else ()
            runs.append(Run(bench, case, at))
        sections.append(Section(bench, "", runs))
    return Plan(
        "crossings", "make crossings", "doc/crossings.md", "BEGAL at the corner crossings",
        "Each block's shortest bench was run once at the crossings of process, passives, supply and "
        "temperature that the specification's ranges allow beyond the three locked corners (slow and "
        "cold is the locked corner slow_cold, which CI runs). The "
        "cases are the corners of `crossings/crossings.toml`, whose comments give the reason for each "
        "choice of supply and temperature. shifter_cross runs at VDDL 1.08 V in every case, its "
        "hardest input, with the case's VDDA. The wakeup, burst, offset, reacquire, noise and power "
        "benches were not run at the crossings (wakeup takes about 9 minutes a run); the "
        "review runs cover wake-up at the locked corners.",
        sections)


def review_plan(corners):
    def at_locked(bench, at=()):
        return [Run(bench, corner, at) for corner in LOCKED_CORNERS]

    return Plan(
        "review", "make review-runs", "doc/review_runs_record.md", "BEGAL review runs outside CI",
        "The runs that the design review asked for and CI does not make, each a variant of a CI bench "
        "with one change, at the three locked corners. The limits are the specification's; the "
        "bandwidth in acquisition is shown beside the same bench in hold, and has no limit of its own.",
        [Section("R7: bandwidth with ACQ high",
                 "benches/bandwidth_acq.sp is benches/bandwidth.sp with the offset loop in acquisition, "
                 "beside the same bench in hold. The question is whether the high-pass of the loop's "
                 "acquisition crossing moves the 20 MHz reference gain and the -3 dB bandwidth; peak_db "
                 "is the highest gain of the sweep in acquisition, to set against the hold reference.",
                 [run for corner in LOCKED_CORNERS for run in
                  (Run("bandwidth", corner), Run("bandwidth_acq", corner))]),
         Section("R8: wake-up with a 20 mV input offset",
                 "benches/wakeup.sp with its parameter vos_in at 20 mV (10 mV in CI).",
                 at_locked("wakeup", (("vos_in", 0.02),))),
         Section("R9: wake-up with the pins at 0 V at start",
                 "benches/wakeup_pins0.sp is benches/wakeup.sp with the pins and loads held at 0 V in "
                 "the operating point and let go at t = 0. It prints the pins' common mode at t = 0 and "
                 "at EN (20.3 ns), which shows how long the start at 0 V lasts.",
                 at_locked("wakeup_pins0")),
         Section("R9: wake-up from a second EN after 200 ns asleep",
                 "benches/wakeup_second_en.sp is benches/wakeup.sp with EN low from 600 ns to 800 ns; "
                 "the wake-up time is taken from the second EN.",
                 at_locked("wakeup_second_en")),
         Section("R3: gain at 3.0 V and 85 C",
                 "benches/gain.sp at each locked corner's process and passives, with VDDA 3.0 V and "
                 "85 C (VDDL stays the corner's). At slow_cold's process this is the crossing slow_hot "
                 "of doc/crossings.md, but for VDDL.",
                 at_locked("gain", (("temp", 85), ("vdd", 3.0))))])


def blocks_plan(corners):
    return Plan(
        "blocks", "make block-benches", "doc/block_benches.md", "BEGAL block benches outside CI",
        "Block benches that no row of signoff/begal.toml uses, run through crossings/crossings.toml "
        "at the three locked corners.",
        [Section("seq_smoke: the sequencer through d_cosim",
                 "benches/seq_smoke.sp runs the sequencer's RTL in Icarus through d_cosim with kit "
                 "buffers on its outputs, and times its edges against EN, REACQ and CLK (8 ns).",
                 [Run("seq_smoke", corner) for corner in LOCKED_CORNERS]),
         Section("ota_loop: the offset OTA inside its integrator",
                 "benches/ota_loop.sp breaks the OTA's loop at its output inside the integrator and gm "
                 "cell, with bench bias and a 100 ohm pin source, in acquisition, hold and reset.",
                 [Run("ota_loop", corner) for corner in LOCKED_CORNERS])])


PLANS = {"crossings": crossings_plan, "review": review_plan, "blocks": blocks_plan}


# ----------------------------------------------------------------------------
# reading a run
# ----------------------------------------------------------------------------
class NotRun(Exception):
    """A run, or one of its figures, that gave no value."""


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
MEAS_TAIL = re.compile(r"(\s+\w+=\s*\S+)*\s*")
FIGURE_LIST = re.compile(r"\w+=\S+(, \w+=\S+)*( and \d+ more)?")


def summary(text, run):
    """Check signoff sim's summary line of the run: a list of figures, or NotRun with its words."""
    label = re.compile(rf"^{re.escape(run.bench)} {re.escape(run.corner)}(?: [^:]*)?: (.*)$")
    found = [match[1] for line in text.split("\n") if (match := label.match(line))]
    if not found:
        last = [line.strip() for line in text.split("\n") if line.strip()]
        raise NotRun(f"signoff sim printed no summary for {run.bench} at {run.corner}"
                     + (f"; its last line: {last[-1]}" if last else "; its output is empty"))
    if len(found) > 1:
        raise NotRun(f"signoff sim printed {len(found)} summaries for {run.bench} at {run.corner}")
    if not FIGURE_LIST.fullmatch(found[0].strip()):
        raise NotRun(f"signoff sim: {found[0].strip()}")


def printed(folder, bench):
    """{name: [value text, ...]} from the run's run.log and post.log (a deck's) or command.log (a
    command's), with the file each came from."""
    root = Path(folder) / "spec" / bench
    points = sorted(path for path in root.iterdir() if path.is_dir()) if root.is_dir() else []
    if len(points) != 1:
        raise NotRun(f"{root}: {len(points)} run folders, expected 1")
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = points[0] / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").split("\n"):
            if match := FIGURE_LINE.match(line):
                values.setdefault(match[1], []).append((match[2], match[3], path.name))
    return values


def figure(values, name):
    """One finite number printed under name, or NotRun."""
    lines = values.get(name)
    if not lines:
        raise NotRun(f"{name} was not printed")
    numbers = []
    for text, tail, log in lines:
        try:
            number = float(text)
        except ValueError:
            raise NotRun(f"{name} in {log} is garbled: {text!r}") from None
        if not math.isfinite(number) or not MEAS_TAIL.fullmatch(tail):
            raise NotRun(f"{name} in {log} is garbled: {(text + tail).strip()!r}")
        numbers.append(number)
    if len(set(numbers)) > 1:
        raise NotRun(f"{name} was printed {len(numbers)} times with different values")
    return numbers[0]


@dataclasses.dataclass
class Outcome:
    run: Run
    figures: dict                # name: number, or NotRun for one that gave none
    reason: str = ""             # why the whole run gave nothing
    seconds: float = None
    status: int = None


def outcome(run, folder, log, meta=None):
    meta = meta or {}
    result = Outcome(run, {}, seconds=meta.get("seconds"), status=meta.get("status"))
    try:
        try:
            text = Path(log).read_text(errors="replace")
        except OSError:
            raise NotRun(f"no log {log}: the run was not made") from None
        summary(text, run)
        values = printed(folder, run.bench)
    except NotRun as error:
        result.reason = str(error)
        return result
    for name in FIGURES[run.bench]:
        try:
            result.figures[name] = figure(values, name)
        except NotRun as error:
            result.figures[name] = error
    return result


# ----------------------------------------------------------------------------
# the record
# ----------------------------------------------------------------------------
def cell(result, name, limit, corner):
    if result.reason:
        return "not run"
    value = result.figures[name]
    if isinstance(value, NotRun):
        return "not run"
    text = f"{value:.5g}"
    if limit is None:
        return text
    if not limit.applies(corner):
        return f"{text} (no limit here)"
    if limit.met(value):
        return text
    return f"{text} (stretch missed)" if limit.stretch else f"**{text} missed**"


def conditions(corner, at=()):
    """The corner's settings with the run's --at values in place."""
    merged = dict(corner) | {"vddl": corner.get("params", {}).get("vddl")} | dict(at)
    return merged


def rows_of(bench):
    for name in FIGURES[bench]:
        for limit in limits_of(bench, name) or [None]:
            yield name, limit


def render(plan, results, corners, note):
    """The markdown record of a plan, and the list of what did not run."""
    lines = [f"<!-- Generated by crossings/runs.py {plan.name} ({plan.target}); do not edit. -->",
             f"# {plan.title}", "", plan.text, "", note, "",
             "## 1. Corners", "", "The corners of the runs, before any value that a run sets with --at:", "",
             "| corner | process | passives | VDDA | VDDL | temperature |", "|---|---|---|---|---|---|"]
    for name in dict.fromkeys(run.corner for run in plan.runs):
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner.get('res', 'typ')} | {corner['vdd']:g} V | "
                     f"{corner['params']['vddl']:g} V | {corner['temp']:g} C |")
    lines.append("")
    missing, misses = [], []
    for number, section in enumerate(plan.sections, 2):
        lines += [f"## {number}. {section.title}", ""]
        if section.text:
            lines += [section.text, ""]
        runs = section.runs
        benches = list(dict.fromkeys(run.bench for run in runs))
        for bench in benches:
            mine = [run for run in runs if run.bench == bench]
            heads = [run.corner + "".join(f", {key} {value:g}" for key, value in run.at
                                          if not (bench == "shifter_cross" and key == "vdd")) for run in mine]
            if len(benches) > 1:
                lines += [f"Bench {bench}:", ""]
            else:
                lines += [f"The figures of bench {bench}, one column a run:", ""]
            lines += ["| figure | limit | " + " | ".join(heads) + " |", "|---" * (2 + len(mine)) + "|"]
            for name, limit in rows_of(bench):
                note = NOTES.get(f"{bench}.{name}", NOTES.get(name))
                label = name + (f" ({note})" if note else "")
                texts = []
                for run in mine:
                    result = results[run.name]
                    corner = conditions(corners[run.corner], run.at)
                    texts.append(cell(result, name, limit, corner))
                    value = result.figures.get(name)
                    if limit and not result.reason and not isinstance(value, NotRun) and limit.applies(corner) \
                            and not limit.met(value):
                        misses.append(f"{run.name}: {name} = {value:.5g} against {limit.text()}")
                lines.append(f"| {label} | {limit.text() if limit else ''} | " + " | ".join(texts) + " |")
            lines.append("")
            for run in mine:
                result = results[run.name]
                if result.reason:
                    missing.append(f"{run.name}: {result.reason}")
                missing += [f"{run.name}: {value}" for value in result.figures.values() if isinstance(value, NotRun)]
    section = len(plan.sections) + 2
    lines += [f"## {section}. Misses and runs that gave no figures", ""]
    if misses:
        lines += ["Figures outside their limits:", ""] + [f"- {miss}" for miss in dict.fromkeys(misses)] + [""]
    else:
        lines += ["No figure is outside its limit.", ""]
    if missing:
        lines += ["Runs or figures that gave no value:", ""] + [f"- {item}" for item in missing] + [""]
    else:
        lines += ["Every run gave every figure.", ""]
    lines += [f"## {section + 1}. Runs", "",
              f"Each run is `signoff sim -j 1 {CONFIG} BENCH --corner CORNER [--at NAME=VALUE]`, with its "
              f"folder and log under `{OUT}/{plan.name}/`. The table gives its exit status (1 where a row "
              "of the specification is missed) and its time:", "",
              "| run | bench | corner | --at | status | seconds |", "|---|---|---|---|---|---|"]
    for run in plan.runs:
        result = results[run.name]
        at = ", ".join(f"{key}={value:g}" for key, value in run.at)
        seconds = f"{result.seconds:.0f}" if result.seconds is not None else ""
        status = "" if result.status is None else str(result.status)
        lines.append(f"| `{run.name}` | {run.bench} | {run.corner} | {at} | {status} | {seconds} |")
    lines.append("")
    if plan.afterword:
        lines += [plan.afterword, ""]
    return "\n".join(lines), missing


def load_corners(root="."):
    corners = {}
    for path in (LOCKED, CONFIG):
        with open(Path(root) / path, "rb") as stream:
            for corner in tomllib.load(stream).get("corner", []):
                corners[corner["name"]] = corner
    return corners


# ----------------------------------------------------------------------------
# running
# ----------------------------------------------------------------------------
def beside(folder, suffix):
    return folder.parent / (folder.name + suffix)


def execute(run, folder):
    folder.mkdir(parents=True, exist_ok=True)
    log, meta = beside(folder, ".log"), beside(folder, ".json")
    meta.unlink(missing_ok=True)
    start = time.monotonic()
    print(f"runs.py: {run.name} ...", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        status = subprocess.run(run.command(folder), stdout=stream, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    meta.write_text(json.dumps({"status": status, "seconds": seconds}))
    print(f"runs.py: {run.name} done, status {status}, {seconds:.0f} s", file=sys.stderr, flush=True)


def revision():
    def git(*words):
        return subprocess.run(["git", *words], capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--", "ip", "benches", "measure", "signoff", "crossings", "rtl")
    return head + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="benches outside CI, run and tabulated")
    parser.add_argument("plan", choices=sorted(PLANS))
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help="simulations at once, 1 to 4")
    parser.add_argument("--tabulate", action="store_true", help="only rewrite the record from the runs there")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs must be 1 to {MOST_JOBS}")
    corners = load_corners()
    plan = PLANS[args.plan](corners)
    base = OUT / plan.name
    folders = {run.name: base / run.name for run in plan.runs}
    record = base / "made.json"
    if not args.tabulate:
        record.unlink(missing_ok=True)
        made = {"date": datetime.date.today().isoformat(), "revision": revision(), "jobs": args.jobs}
        start = time.monotonic()
        # longest benches first, so that the runs at once finish together
        order = sorted(plan.runs, key=lambda run: -("wakeup" in run.bench or run.bench in ("gain", "thd")))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda run: execute(run, folders[run.name]), order))
        made["seconds"] = time.monotonic() - start
        record.write_text(json.dumps(made))
    made = json.loads(record.read_text()) if record.exists() else None
    results = {}
    for run in plan.runs:
        folder = folders[run.name]
        meta_path = beside(folder, ".json")
        meta = json.loads(meta_path.read_text()) if meta_path.exists() else None
        results[run.name] = outcome(run, folder, beside(folder, ".log"), meta)
    total = sum(result.seconds or 0 for result in results.values())
    if made:
        note = (f"Runs with stage 1 extracted from its layout (capacitance only) and the other blocks as "
                f"schematics with estimated wire loads, through `signoff sim` on `{CONFIG}` "
                f"(not a sign-off run), made by `{plan.target}` on {made['date']} at commit "
                f"{made['revision']}, {made['jobs']} at a time: {len(plan.runs)} runs, {total / 60:.1f} "
                f"minutes of simulation, {made['seconds'] / 60:.1f} minutes from start to end.")
    else:
        note = f"The runs have not been made: `{plan.target}` makes them."
    text, missing = render(plan, results, corners, note)
    Path(plan.output).write_text(text)
    print(f"runs.py: wrote {plan.output}" + (f"; {len(missing)} runs or figures gave no value" if missing else ""),
          file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
