"""Tables that ngspice's wrdata writes under wr_singlescale and wr_vecnames: a header line
naming the scale and each vector, then one row of numbers a point."""
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A bench's output that cannot give its figure."""


def read(path, names, least=3):
    """The columns named in names (the scale left out), one row a point, as an array."""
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
        rows.append(values[1:])
    if len(rows) < least:
        raise MeasureError(f"{path}: {len(rows)} points are too few")
    return np.array(rows)
