# ============================================================================
# ratings.py : worst |VGS| and |VDS| from ngspice show tables
# ============================================================================
"""Reads files written by `show n : vgs vds > FILE` and prints the largest
|VGS| and |VDS| over every MOS device in all of them, with where they occur.
A table lists devices in blocks under a header naming their model family;
only PSP (MOS) blocks count, since resistors print ????????? there.

    python3 measure/ratings.py FILE [FILE ...]
"""
import sys

import sweepfile


def parse(path):
    """{device: {"vgs": value, "vds": value}} of one show table."""
    try:
        with open(path) as file:
            lines = file.read().split("\n")
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error.strerror}") from None
    devices, found, names, mos = {}, False, [], False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if "loaded with" in line or line.rstrip().endswith(":"):
            mos = words[0].upper().startswith("PSP")
            continue
        if not mos:
            continue
        if words[0] == "device":
            names = words[1:]
            for name in names:
                devices.setdefault(name, {})
            found = True
        elif words[0] in ("vgs", "vds"):
            if len(words) - 1 != len(names):
                raise ValueError(f"{path}:{number}: {len(words) - 1} values for {len(names)} devices")
            for name, word in zip(names, words[1:]):
                try:
                    devices[name][words[0]] = float(word)
                except ValueError:
                    raise ValueError(f"{path}:{number}: not a number for {name}: {word!r}") from None
    if not found:
        raise ValueError(f"{path}: no MOS device table")
    for name, values in devices.items():
        if set(values) != {"vgs", "vds"}:
            raise ValueError(f"{path}: {name} lacks {' and '.join(sorted({'vgs', 'vds'} - set(values)))}")
    return devices


def worst(paths):
    """The largest |vgs| and |vds| over all files, and the file and device of each."""
    if not paths:
        raise ValueError("no show table given")
    best = {"vgs": (-1.0, "", ""), "vds": (-1.0, "", "")}
    for path in paths:
        for name, values in parse(path).items():
            for key in best:
                if abs(values[key]) > best[key][0]:
                    best[key] = (abs(values[key]), path, name)
    return best


def main():
    paths = sys.argv[1:]

    def measure():
        best = worst(paths)
        for key, (value, path, name) in best.items():
            print(f"{key}_worst: {name} in {path}", file=sys.stderr)
        return {"vgs_max_v": best["vgs"][0], "vds_max_v": best["vds"][0]}

    return sweepfile.run(measure)


if __name__ == "__main__":
    sys.exit(main())
