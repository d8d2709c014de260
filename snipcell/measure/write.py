"""Write margin from the write bench's wordline sweep.

The cell starts at q = VDD with BL at 0 and BLB at VDD, and the wordline is swept up
from 0 to 1.5 VDD. The flip is the first point of the sweep at which q is below qb,
and the write margin is VDD minus the wordline voltage there. The first point past the
flip is taken, not a point between the two, so the margin errs low by at most one step
of the sweep. A sweep with no flip is a failed measure, never a number.

    python -m snipcell.measure.write [FOLDER]

reads FOLDER/sweep_write (or $SIGNOFF_DIR/sweep_write) and prints margin_mv and
flip_wl_mv; it exits 1 on a failed measure.
"""
import dataclasses
import sys
from pathlib import Path

import numpy as np

from snipcell.measure import post
from snipcell.measure.post import MeasureError

HEADER = ("v(wl)", "v(xdut.q)", "v(xdut.qb)", "v(vdd)")
SWEEP = "sweep_write"
# The wordline's top, as a share of the supply.
TOP = 1.5
# How far the sweep's ends and the supply may sit from where they belong, V.
SLACK = 1e-6


@dataclasses.dataclass(frozen=True)
class Result:
    margin: float  # V
    flip_wl: float  # V
    supply: float  # V


def margin(wl, q, qb, vdd):
    """Write margin of one sweep; MeasureError when the sweep cannot give one."""
    wl, q, qb, vdd = (np.asarray(column, dtype=float) for column in (wl, q, qb, vdd))
    if not (wl.shape == q.shape == qb.shape == vdd.shape) or wl.ndim != 1 or wl.size < 3:
        raise MeasureError("the sweep needs at least three points of wl, q, qb and vdd")
    supply = float(vdd[0])
    if supply <= 0 or np.any(np.abs(vdd - supply) > SLACK):
        raise MeasureError("the supply is not one positive value over the sweep")
    if abs(wl[0]) > SLACK or abs(wl[-1] - TOP * supply) > SLACK:
        raise MeasureError(f"the wordline runs from {wl[0]:g} to {wl[-1]:g} V, "
                           f"not from 0 to {TOP:g} VDD = {TOP * supply:g} V")
    if np.any(np.diff(wl) <= 0):
        raise MeasureError("the wordline does not rise at every step")
    if not q[0] > qb[0]:
        raise MeasureError(f"the cell does not start holding q = VDD (q {q[0]:g} V, qb {qb[0]:g} V)")
    below = np.flatnonzero(q < qb)
    if below.size == 0:
        raise MeasureError(f"the cell does not flip with the wordline up to {wl[-1]:g} V")
    flip = float(wl[below[0]])
    return Result(supply - flip, flip, supply)


def read(folder):
    table = post.table(Path(folder) / SWEEP, HEADER)
    return margin(*table.T)


def figures(result):
    return [("margin_mv", f"{result.margin * 1e3:.3f}"), ("flip_wl_mv", f"{result.flip_wl * 1e3:.3f}")]


def main(argv=None):
    return post.main("write", read, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
