#!/usr/bin/env python3
# ============================================================================
# make_plots.py : datasheet plots from a sign-off run's bench outputs
# ============================================================================
"""Writes doc/plots/*.png from the files the benches leave in a sign-off run
(default build/signoff/begal/spec).  Run from the project root after
`signoff run signoff/begal.toml`: python3 doc/plots/make_plots.py"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, "measure")
import sweepfile  # noqa: E402

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/begal/spec")
OUT = Path("doc/plots")
CORNERS = ("typical", "slow_cold", "fast_hot")


def gain():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        vc, (db,) = sweepfile.read(RUN / "gain" / corner / "gain.txt", 1, order="either")
        axis.plot(vc, db, label=corner)
    axis.set_xlabel("VC [V]")
    axis.set_ylabel("gain at 20 MHz [dB]")
    axis.grid(True, alpha=0.3)
    axis.legend()
    axis.set_title("Gain against control voltage (schematic, stage 1 extracted)")
    figure.tight_layout()
    figure.savefig(OUT / "gain.png", dpi=90)


def bandwidth():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        frequency, (db,) = sweepfile.read(RUN / "bandwidth" / corner / "bandwidth.txt", 1)
        axis.semilogx(frequency, db, label=corner)
    axis.set_xlabel("frequency [Hz]")
    axis.set_ylabel("gain [dB]")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title("Response at VC_MAX, in hold (schematic, stage 1 extracted)")
    figure.tight_layout()
    figure.savefig(OUT / "bandwidth.png", dpi=90)


def wakeup():
    time, (load, pins, enable) = sweepfile.read(RUN / "wakeup" / "typical" / "wake_max.txt", 3)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    axes[0].plot(time * 1e9, load * 1e3, linewidth=0.4)
    axes[0].set_ylabel("load [mV]")
    axes[0].set_title("Wake-up at VC_MAX, typical (schematic, stage 1 extracted)")
    axes[1].plot(time * 1e9, pins * 1e3, linewidth=0.4, label="pins, differential")
    axes[1].plot(time * 1e9, enable * 100, label="EN x 100")
    axes[1].set_ylim(-400, 400)
    axes[1].set_ylabel("[mV]")
    axes[1].set_xlabel("time [ns]")
    axes[1].legend(loc="lower right")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.set_xlim(0, 1000)
    figure.tight_layout()
    figure.savefig(OUT / "wakeup.png", dpi=90)


def eye():
    time, (source, load) = sweepfile.read(RUN / "burst" / "typical" / "burst.txt", 2)
    period = 1 / 1.244e9
    grid = np.arange(600e-9, time[-1] - period, period / 64)
    folded = (grid / period) % 2
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(folded, np.interp(grid, time, load) * 1e3, ",", alpha=0.5)
    axis.set_xlabel("time [UI]")
    axis.set_ylabel("load [mV]")
    axis.set_title("Burst eye, PRBS7 40 mVppd in, VC_MAX, typical (schematic, stage 1 extracted)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "eye.png", dpi=90)


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    for plot in (gain, bandwidth, wakeup, eye):
        plot()
