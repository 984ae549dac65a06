# ============================================================================
# sweepfile.py : reader of ngspice wrdata files, figure printer
# ============================================================================
"""One reader for every measure.

ngspice's wrdata writes one row a point, no header, and repeats the scale
before each vector: vectors a and b against scale x read `x a x b`.  Lines
starting with '#' are comments (wrdata writes none; test cases carry a banner).
The scale must rise strictly (order "rising") or run strictly one way
("either", returned rising).  Every fault is a ValueError whose message names
the file and line.
"""
import math
import sys

import numpy as np


def read(path, count, order="rising"):
    """Scale and a list of `count` vectors, as float arrays, scale rising."""
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error.strerror}") from None
    if not text.strip():
        raise ValueError(f"{path}: empty file")
    numbers, rows = [], []
    for number, line in enumerate(text.rstrip().split("\n"), 1):
        if line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            what = "blank line" if not fields else f"{len(fields)} numbers"
            hint = " (a complex vector? write vdb() or a real part)" if len(fields) == 3 * count else ""
            raise ValueError(f"{path}:{number}: {what}, expected {2 * count}: the scale before "
                             f"each of {count} vector(s){hint}")
        numbers.append(number)
        rows.append(fields)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in zip(numbers, rows):
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise ValueError(f"{path}:{number}: not a number: {field!r}") from None
        raise
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        index = int(np.flatnonzero(~finite)[0])
        raise ValueError(f"{path}:{numbers[index]}: NaN or inf: {' '.join(rows[index])}")
    scale = table[:, 0]
    for column in range(2, 2 * count, 2):
        differs = table[:, column] != scale
        if differs.any():
            index = int(np.flatnonzero(differs)[0])
            raise ValueError(f"{path}:{numbers[index]}: scale column {column + 1} differs from column 1 "
                             f"({table[index, column]:g} against {scale[index]:g})")
    step = np.diff(scale)
    if order == "either" and step.size and step[0] < 0:
        step = -step
    bad = np.flatnonzero(step <= 0)
    if bad.size:
        index = int(bad[0]) + 1
        kind = "repeats the point before" if step[index - 1] == 0 else "breaks the sweep order"
        raise ValueError(f"{path}:{numbers[index]}: scale {scale[index]:.9g} {kind} ({scale[index - 1]:.9g})")
    if scale.size > 1 and scale[-1] < scale[0]:
        table = table[::-1]
    return table[:, 0], [table[:, column] for column in range(1, 2 * count, 2)]


def measured(path, count, function, order="rising"):
    """function(scale, *vectors) on the file's sweep; its faults name the file."""
    scale, vectors = read(path, count, order)
    try:
        return function(scale, *vectors)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def check_rising(scale, name):
    """Fail on a repeated or backward point of a scale given as an array."""
    step = np.diff(scale)
    bad = np.flatnonzero(step <= 0)
    if bad.size:
        index = int(bad[0]) + 1
        kind = "repeated" if step[index - 1] == 0 else "out of order"
        raise ValueError(f"{name} point {index + 1} {kind} ({scale[index - 1]:.9g} then {scale[index]:.9g})")


def run(measure):
    """Call measure() for a dict of figures; print them as `name = value`. Exit status."""
    program = sys.argv[0].rsplit("/", 1)[-1]
    try:
        figures = measure()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"figure {name} is {value}")
    except ValueError as error:
        print(f"{program}: failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
