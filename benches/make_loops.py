#!/usr/bin/env python3
# ============================================================================
# make_loops.py : writes begal_loops.inc, the top with its loops broken
# ============================================================================
"""Copies the subcircuit begal of ip/begal.spice as begal_loops, with the
offset loop broken at the OTA's output and the CM servo's loop broken at its
level-shifter inputs, the break nodes brought out as ports for a loop-gain
probe.  Run from the project root: python3 benches/make_loops.py"""

import re
import sys

SOURCE = "ip/begal.spice"
TARGET = "benches/begal_loops.inc"


def main():
    text = open(SOURCE).read()
    body = re.search(r"(?ms)^\.subckt begal (.*?)$(.*?)^\.ends begal", text)
    if not body:
        sys.exit(f"{SOURCE}: no subcircuit begal")
    ports, lines = body[1].split(), body[2].split("\n")
    out, hits = [], {"ota": 0, "servo": 0}
    for line in lines:
        words = line.split()
        if words and words[-1] == "offset_ota":
            words[3] = "ctl_drv"
            hits["ota"] += 1
        elif words and words[-1] == "cm_servo":
            words[3], words[4] = "lsx_p", "lsx_n"
            hits["servo"] += 1
        out.append(" ".join(words) if words and words != line.split() else line)
    if hits != {"ota": 1, "servo": 1}:
        sys.exit(f"{SOURCE}: expected one offset_ota and one cm_servo instance, found {hits}")
    lines = ["* begal_loops.inc : written by benches/make_loops.py from ip/begal.spice, do not edit",
             f".subckt begal_loops {' '.join(ports)} ctl ctl_drv lsp lsn lsx_p lsx_n"]
    lines += out + [".ends begal_loops", ""]
    open(TARGET, "w").write("\n".join(lines))


if __name__ == "__main__":
    main()
