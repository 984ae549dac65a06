#!/usr/bin/env python3
# ============================================================================
# area_estimate.py : block areas from device sizes, scaled by stage 1
# ============================================================================
"""Estimates each cell's area from its devices, for the datasheet.

    python3 doc/area_estimate.py [--drawn 2589] [--top ip/begal.spice]

Device area: MOS W x L (every finger), rppd w x l, cap_cmim w x l, read from
each `x... MODEL w=.. l=..` line of ip/CELL.spice.  MOS and resistors are
drawn at the ratio that stage 1 (gain_stage, drawn) shows between its
layout's area (--drawn, um2, from `signoff run signoff/gain_stage.toml`) and
its own device area; capacitors at CAP_FACTOR times their plate.  The count
of each cell comes from the instances in the top.  Prints one line a cell and
the total, in um2.  A device line without w or l, or an unknown unit, fails.
"""
import argparse
import re
import sys
from pathlib import Path

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd",)
CAPACITORS = ("cap_cmim",)
CAP_FACTOR = 1.2          # plate plus the MIM rule's spacing around it
DRAWN = "gain_stage"
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}
PARAMETER = re.compile(r"\b([wl])\s*=\s*(\S+?)([unm]?)(?=\s|$)")


def microns(text, unit, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: unreadable size {text}{unit}") from None
    # bare numbers are metres in the kit's models
    return value * SCALE[unit] if unit else value * 1e6


def devices(text, where="cell"):
    """(mos_and_resistor_um2, capacitor_um2) of one subcircuit's device lines."""
    active, plates = 0.0, 0.0
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word in MOS + RESISTORS + CAPACITORS), None)
        if model is None:
            continue
        sizes = {match[1]: microns(match[2], match[3], f"{where}:{number}") for match in PARAMETER.finditer(line)}
        if set(sizes) != {"w", "l"}:
            raise ValueError(f"{where}:{number}: {model} without w and l")
        area = sizes["w"] * sizes["l"]
        if model in CAPACITORS:
            plates += area
        else:
            active += area
    return active, plates


def counts(top):
    """{cell: instances} of the top subcircuit's x-lines."""
    found = {}
    for line in top.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and not any("=" in word for word in words):
            found[words[-1]] = found.get(words[-1], 0) + 1
    return found


def estimate(cells, top, drawn):
    """{cell: (instances, estimated um2 for all of them)} and the MOS/resistor ratio."""
    sizes = {name: devices(text, name) for name, text in cells.items()}
    if DRAWN not in sizes or sizes[DRAWN][0] <= 0:
        raise ValueError(f"{DRAWN} has no devices to scale by")
    ratio = (drawn - CAP_FACTOR * sizes[DRAWN][1]) / sizes[DRAWN][0]
    found = {}
    for name, number in counts(top).items():
        if name not in sizes:
            raise ValueError(f"top instantiates {name}, which has no ip/{name}.spice")
        active, plates = sizes[name]
        area = drawn if name == DRAWN else ratio * active + CAP_FACTOR * plates
        found[name] = (number, number * area)
    return found, ratio


def main(argv=None):
    parser = argparse.ArgumentParser(description="block areas scaled by stage 1's drawn area")
    parser.add_argument("--drawn", type=float, default=2589, help="stage 1's drawn area, um2")
    parser.add_argument("--top", default="ip/begal.spice")
    args = parser.parse_args(argv)
    try:
        top = Path(args.top).read_text()
        cells = {name: (Path(args.top).parent / f"{name}.spice").read_text()
                 for name in counts(top) if (Path(args.top).parent / f"{name}.spice").exists()}
        found, ratio = estimate(cells, top, args.drawn)
    except (OSError, ValueError) as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        return 1
    print(f"ratio = {ratio:.2f}  (drawn over device area, stage 1)")
    for name, (number, area) in sorted(found.items(), key=lambda item: -item[1][1]):
        print(f"{name:18s} x{number}  {area:8.0f} um2{'  drawn' if name == DRAWN else ''}")
    print(f"total = {sum(area for _, area in found.values()):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
