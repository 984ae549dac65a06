#!/usr/bin/env python3
# ============================================================================
# make_plots.py : datasheet plots from a sign-off run's bench outputs
# ============================================================================
"""Writes doc/plots/{gain,bandwidth,thd,wakeup,eye}.png from the files the
benches leave in a run folder.  From the project root (`make plots`):

    python3 doc/plots/make_plots.py --run build/signoff/begal [--thd build/thd_vc]
                                    [--model FILE] [--out doc/plots]

--run: a whole `signoff run signoff/begal.toml` folder (spec/BENCH/CORNER/).
--thd: a `signoff sim signoff/begal.toml thd --at thd_vc=...` folder; its
runs' printed vc_mid_v and thd_dbc give the THD curve.  Without it the THD
plot shows the run's mid-range points alone.
--thd-map: the table of `make thd-map` (doc/thd_map.md), drawn instead when
no --thd runs are there; its run names its circuit.
--model: the model's gain sweep, drawn over the transistors' curves; one
point a line, `CORNER VC_V GAIN_DB` (gain at 20 MHz in hold, as the gain
bench measures it), '#' starts a comment.
Every title names the run folder and says schematic or extracted.
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "measure"))
import sweepfile  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
CHAIN = "stage 1 extracted, other blocks schematic"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
DPI = 80
RUN_NAME = ""


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------
def printed(path):
    """{name: value} of the `name = number` lines of a log; a name printed twice must agree."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: missing")
    values = {}
    for line in path.read_text(errors="replace").split("\n"):
        if match := FIGURE_LINE.match(line):
            try:
                value = float(match[2])
            except ValueError:
                continue
            if match[1] in values and values[match[1]] != value:
                raise ValueError(f"{path}: {match[1]} printed twice with two values")
            values[match[1]] = value
    return values


def figure_of(values, name, path):
    if name not in values or not np.isfinite(values[name]):
        raise ValueError(f"{path}: no {name}")
    return values[name]


def model_sweep(path):
    """{corner: (vc, gain_db)} from the model's sweep file, vc rising."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: missing")
    points = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if len(words) != 3 or words[0] not in CORNERS:
            raise ValueError(f"{path}:{number}: expected CORNER VC_V GAIN_DB, read {line.strip()!r}")
        try:
            vc, gain = float(words[1]), float(words[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not (np.isfinite(vc) and np.isfinite(gain)):
            raise ValueError(f"{path}:{number}: not finite")
        points.setdefault(words[0], []).append((vc, gain))
    if not points:
        raise ValueError(f"{path}: no points")
    sweeps = {}
    for corner, pairs in points.items():
        pairs.sort()
        vc = np.array([pair[0] for pair in pairs])
        if np.any(np.diff(vc) <= 0):
            raise ValueError(f"{path}: {corner} repeats a VC")
        sweeps[corner] = (vc, np.array([pair[1] for pair in pairs]))
    return sweeps


def thd_map(path):
    """[(vc, thd_dbc, corner)] from the table of `make thd-map` (doc/thd_map.md), VC rising."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().split("\n") if line.strip().startswith("|")]
    if not lines or [cell.strip() for cell in lines[0].strip("|").split("|")][:5] != \
            ["corner", "VC (V)", "gain at 100 MHz (dB)", "out (mVppd)", "THD (dBc)"]:
        raise ValueError(f"{path}: not the THD map's table")
    points = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) < 5 or cells[0] not in CORNERS:
            raise ValueError(f"{path}: unreadable row {line}")
        try:
            points.append((float(cells[1]), float(cells[4]), cells[0]))
        except ValueError:
            raise ValueError(f"{path}: unreadable row {line}") from None
    if not points:
        raise ValueError(f"{path}: no rows")
    return sorted(points)


def thd_sweep(folder):
    """[(vc, thd_dbc, corner)] from the runs of a thd folder, VC rising."""
    root = Path(folder) / "spec" / "thd"
    runs = sorted(path for path in root.iterdir() if path.is_dir()) if root.is_dir() else []
    if not runs:
        raise ValueError(f"{root}: no thd runs")
    points = []
    for run in runs:
        log = run / "run.log"
        values = printed(log)
        corner = next((name for name in CORNERS if run.name.startswith(name)), None)
        if corner is None:
            raise ValueError(f"{run}: no corner in the folder's name")
        points.append((figure_of(values, "vc_mid_v", log), figure_of(values, "thd_dbc", log), corner))
    return sorted(points)


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------
def finish(figure, axis, path):
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def gain(run, out, model=None):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        point = run / "spec" / "gain" / corner
        vc, (db,) = sweepfile.read(str(point / "gain.txt"), 1, order="either")
        fit = printed(point / "post.log")
        axis.plot(vc, db, color=COLOURS[corner],
                  label=f"{corner}: {fit['range_db']:.1f} dB within +-{fit['gain_error_db']:.2f} dB")
        edges = [figure_of(fit, name, point / "post.log") for name in ("vc_low_v", "vc_high_v")]
        axis.plot(edges, np.interp(edges, vc, db), "|", color=COLOURS[corner], markersize=12)
        if model and corner in model:
            axis.plot(*model[corner], "--", color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
    axis.set_xlabel("VC [V]")
    axis.set_ylabel("gain at 20 MHz [dB]")
    axis.legend(fontsize=7)
    axis.set_title(f"Gain against VC, bars: fitted window \n({CHAIN}; run {RUN_NAME})", fontsize=8)
    finish(figure, axis, out / "gain.png")


def bandwidth(run, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        point = run / "spec" / "bandwidth" / corner
        frequency, (db,) = sweepfile.read(str(point / "bandwidth.txt"), 1)
        bw = figure_of(printed(point / "post.log"), "bw_mhz", point / "post.log")
        axis.semilogx(frequency, db, color=COLOURS[corner], label=f"{corner}: -3 dB at {bw:.0f} MHz")
    axis.set_xlabel("frequency [Hz]")
    axis.set_ylabel("gain [dB]")
    axis.legend(fontsize=7)
    axis.set_title(f"Response at VC_MAX in hold \n({CHAIN}; run {RUN_NAME})", fontsize=8)
    finish(figure, axis, out / "bandwidth.png")


def thd(run, out, sweep_folder=None, map_file=None):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    if sweep_folder or map_file:
        points = thd_sweep(sweep_folder) if sweep_folder else thd_map(map_file)
        source = (f"run {Path(sweep_folder).name}" if sweep_folder else
                  "make thd-map, earlier circuit: before the tail line and offset_gm2")
        for corner in CORNERS:
            mine = [point for point in points if point[2] == corner]
            if mine:
                axis.plot([p[0] for p in mine], [p[1] for p in mine], "o-", color=COLOURS[corner],
                          label=f"{corner}, fixed VC ({source})")
    for corner in CORNERS:
        log = run / "spec" / "thd" / corner / "run.log"
        values = printed(log)
        axis.plot(figure_of(values, "vc_mid_v", log), figure_of(values, "thd_dbc", log), "*",
                  color=COLOURS[corner], markersize=11, label=f"{corner}, mid-range (run {RUN_NAME})")
    axis.axhline(-35, color="black", linewidth=0.8, linestyle=":")
    axis.set_xlabel("VC [V]")
    axis.set_ylabel("THD at 100 MHz, 400 mVppd out [dBc]")
    axis.legend(fontsize=6, loc="lower left")
    axis.set_title(f"THD against VC, dotted: limit at mid-range gain\n({CHAIN})", fontsize=8)
    finish(figure, axis, out / "thd.png")


def wakeup(run, out):
    time, (load, pins, enable, _, _) = sweepfile.read(str(run / "spec" / "wakeup" / "typical" / "wake_max.txt"), 5)
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    axes[0].plot(time * 1e9, load * 1e3, linewidth=0.4)
    axes[0].set_ylabel("load [mV]")
    axes[0].set_title(f"Wake-up at VC_MAX, typical, ACQ_CYCLES 30 \n({CHAIN}; run {RUN_NAME})", fontsize=8)
    axes[1].plot(time * 1e9, pins * 1e3, linewidth=0.4, label="pins, differential")
    grid = np.linspace(time[0], time[-1], int((time[-1] - time[0]) / 5e-12) + 1)
    width = int(round(2 * 2 / 1.244e9 / 5e-12))
    mean = np.convolve(np.interp(grid, time, pins), np.ones(width) / width, mode="same")
    axes[1].plot(grid * 1e9, mean * 1e3, color="tab:red", linewidth=1, label="offset (mean over 2 periods)")
    axes[1].plot(time * 1e9, enable * 100, label="EN x 100")
    axes[1].set_ylim(-300, 300)
    axes[1].set_ylabel("[mV]")
    axes[1].set_xlabel("time [ns]")
    axes[1].legend(loc="lower right", fontsize=7)
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.set_xlim(0, 1000)
    figure.tight_layout()
    figure.savefig(out / "wakeup.png", dpi=DPI)
    plt.close(figure)
    print(f"wrote {out / 'wakeup.png'}")


def eye(run, out):
    point = run / "spec" / "burst" / "typical"
    time, (source, load) = sweepfile.read(str(point / "burst.txt"), 2)
    opening = figure_of(printed(point / "post.log"), "eye_mv", point / "post.log")
    period = 1 / 1.244e9
    grid = np.arange(600e-9, time[-1] - period, period / 64)
    folded = (grid / period) % 2
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    axis.plot(folded, np.interp(grid, time, load) * 1e3, ",", alpha=0.5)
    axis.set_xlabel("time [UI]")
    axis.set_ylabel("load, differential [mV]")
    axis.set_title(f"Burst eye after 600 ns, PRBS7 40 mVppd in, VC_MAX, typical: {opening:.0f} mV "
                   f"\n({CHAIN}; run {RUN_NAME})", fontsize=8)
    finish(figure, axis, out / "eye.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("--run", required=True, help="run folder holding spec/BENCH/CORNER")
    parser.add_argument("--thd", help="thd run folder with fixed VC (thd_vc)")
    parser.add_argument("--thd-map", help="the THD map's table (doc/thd_map.md), when no --thd runs")
    parser.add_argument("--model", help="model's gain sweep: CORNER VC_V GAIN_DB a line")
    parser.add_argument("--name", help="the run's name in the titles (default: the folder's)")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    global RUN_NAME
    RUN_NAME = args.name or run.name
    if not (run / "spec").is_dir():
        parser.error(f"{run}: no spec/ folder")
    out.mkdir(parents=True, exist_ok=True)
    try:
        model = model_sweep(args.model) if args.model else None
        thd_folder = args.thd if args.thd and (Path(args.thd) / "spec" / "thd").is_dir() else None
        if args.thd and not thd_folder:
            print(f"no thd runs in {args.thd}: THD curve from {args.thd_map or 'no map either'}")
        gain(run, out, model)
        bandwidth(run, out)
        thd(run, out, thd_folder, None if thd_folder else args.thd_map)
        wakeup(run, out)
        eye(run, out)
    except ValueError as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
