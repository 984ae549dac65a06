# ============================================================================
# seq_flow.py : worst slack and routing violations of the routed sequencer
# ============================================================================
"""Reads the timing log of flow/sta.tcl, whose lines `setup_slack_CORNER_ns =`
and `hold_slack_CORNER_ns =` give each corner's worst slack, and the detailed
router's DRC report, one `violation type:` entry a violation. Prints the
worst setup and hold slack over the slow and fast corners and the number of
routing violations.

    python3 measure/seq_flow.py STA_LOG DRC_REPORT
"""
import re
import sys

import sweepfile

CORNERS = ("slow", "fast")
KINDS = ("setup", "hold")

# OpenSTA's slack with no constrained path is about 1e30
UNCONSTRAINED_NS = 1e6

SLACK = re.compile(r"^(setup|hold)_slack_(\w+)_ns = (\S+)\s*$")


def read(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error.strerror}") from None


def slacks(path):
    """{(kind, corner): slack in ns} of every kind at every corner."""
    found = {}
    for number, line in enumerate(read(path).split("\n"), 1):
        match = SLACK.match(line)
        if not match:
            continue
        kind, corner, word = match.groups()
        if corner not in CORNERS:
            raise ValueError(f"{path}:{number}: unknown corner {corner}")
        if (kind, corner) in found:
            raise ValueError(f"{path}:{number}: {kind} slack at {corner} given twice")
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {word!r}") from None
        if not abs(value) < UNCONSTRAINED_NS:
            raise ValueError(f"{path}:{number}: {kind} slack at {corner} is {word}, no path constrained")
        found[(kind, corner)] = value
    missing = [f"{kind} at {corner}" for kind in KINDS for corner in CORNERS if (kind, corner) not in found]
    if missing:
        raise ValueError(f"{path}: no slack for {', '.join(missing)}")
    return found


def worst(found):
    """{kind: (least slack, its corner)}."""
    result = {}
    for kind in KINDS:
        corner = min(CORNERS, key=lambda name: found[(kind, name)])
        result[kind] = (found[(kind, corner)], corner)
    return result


def violations(path):
    """Number of entries in a detailed-routing DRC report; each must give its box."""
    count, boxed = 0, True
    for number, line in enumerate(read(path).split("\n"), 1):
        if not line.strip():
            continue
        if line.startswith("  violation type:"):
            if not boxed:
                raise ValueError(f"{path}:{number}: the entry before has no bbox")
            count += 1
            boxed = False
        elif line.startswith("    ") and count:
            boxed = boxed or line.strip().startswith("bbox")
        else:
            raise ValueError(f"{path}:{number}: not a DRC report line: {line.strip()[:60]!r}")
    if not boxed:
        raise ValueError(f"{path}: the last entry has no bbox")
    return count


def main():
    if len(sys.argv) != 3:
        print(__doc__.strip().split("\n")[-1].strip(), file=sys.stderr)
        return 2
    sta_log, drc_report = sys.argv[1:]

    def measure():
        least = worst(slacks(sta_log))
        for kind, (value, corner) in least.items():
            print(f"{kind}_worst: {corner}", file=sys.stderr)
        return {
            "setup_slack_ns": least["setup"][0],
            "hold_slack_ns": least["hold"][0],
            "route_violations": violations(drc_report),
        }

    return sweepfile.run(measure)


if __name__ == "__main__":
    sys.exit(main())
