"""What the post scripts share: the tables that ngspice's wrdata writes under
wr_singlescale and wr_vecnames (a header line naming the scale and each vector, then one
row of numbers a point), and the frame of a post script's command line."""
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A bench's output that cannot give its figure."""


def table(path, names, least=3, scale=False):
    """The columns named in names (the scale left out), one row a point, as an array; with
    scale, the scale's column first."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the table ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the table is empty")
    header = tuple(lines[0].split())
    if header[1:] != tuple(names):
        raise MeasureError(f"{path}: the header names {' '.join(header)}, not a scale and {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if len(values) != len(header):
            raise MeasureError(f"{path}:{number}: {len(values)} values where the header names {len(header)}")
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: a value is not a number")
        rows.append(values if scale else values[1:])
    if len(rows) < least:
        raise MeasureError(f"{path}: {len(rows)} points are too few")
    return np.array(rows)


def numbered(folder, pattern, what):
    """The files of FOLDER whose names match PATTERN, keyed by the match's groups, the last
    group a step number (as int). The steps must run 0, 1, 2 ... without a gap. Returns the
    files and the count of steps."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    found = {}
    for path in folder.iterdir():
        match = pattern.match(path.name)
        if match:
            *names, step = match.groups()
            found[(*names, int(step))] = path
    steps = sorted({key[-1] for key in found})
    if not steps:
        raise MeasureError(f"{folder}: the bench wrote no {what} file")
    if steps != list(range(len(steps))):
        raise MeasureError(f"{folder}: the sweeps are numbered {steps}, not 0 to {len(steps) - 1}")
    return found, len(steps)


def main(name, measure, figures, argv=None, notes=None):
    """Measure the run folder (argv's first entry, or $SIGNOFF_DIR) and print its figures as
    'name = value', after the lines that notes gives. Exit status 1 on a failed measure, 2
    without a folder; a failed measure prints no figure."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = measure(folder)
        lines = (notes(result) if notes else []) + [f"{key} = {value}" for key, value in figures(result)]
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
