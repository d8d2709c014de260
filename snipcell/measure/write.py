import dataclasses
import re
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
# The supply walk: its top, step and floor, V.
WALK_TOP = 1.2
WALK_STEP = 0.02
WALK_FLOOR = 0.04
WALK_FILE = re.compile(r"sweep_walk_(\d+)$")


@dataclasses.dataclass(frozen=True)
class Result:
    margin: float  # V
    flip_wl: float  # V
    supply: float  # V


def _sweep(wl, q, qb, vdd, top):
    """The columns as arrays and the supply, once the sweep is one of the wordline from 0 to
    top times the supply at a steady supply."""
    wl, q, qb, vdd = (np.asarray(column, dtype=float) for column in (wl, q, qb, vdd))
    if not (wl.shape == q.shape == qb.shape == vdd.shape) or wl.ndim != 1 or wl.size < 3:
        raise MeasureError("the sweep needs at least three points of wl, q, qb and vdd")
    supply = float(vdd[0])
    if supply <= 0 or np.any(np.abs(vdd - supply) > SLACK):
        raise MeasureError("the supply is not one positive value over the sweep")
    if abs(wl[0]) > SLACK or abs(wl[-1] - top * supply) > SLACK:
        raise MeasureError(f"the wordline runs from {wl[0]:g} to {wl[-1]:g} V, "
                           f"not from 0 to {top:g} VDD = {top * supply:g} V")
    if np.any(np.diff(wl) <= 0):
        raise MeasureError("the wordline does not rise at every step")
    return wl, q, qb, supply


def margin(wl, q, qb, vdd):
    """Write margin of one sweep; MeasureError when the sweep cannot give one."""
    wl, q, qb, supply = _sweep(wl, q, qb, vdd, TOP)
    if not q[0] > qb[0]:
        raise MeasureError(f"the cell does not start holding q = VDD (q {q[0]:g} V, qb {qb[0]:g} V)")
    below = np.flatnonzero(q < qb)
    if below.size == 0:
        raise MeasureError(f"the cell does not flip with the wordline up to {wl[-1]:g} V")
    flip = float(wl[below[0]])
    return Result(supply - flip, flip, supply)


def study_margin(wl, q, qb, vdd, top=1.0):
    """Write margin of one sweep of the wordline from 0 to top times VDD, for the margin
    study, which counts a sample that fails as 0: a cell that does not start holding
    q = VDD has lost its state, and one that does not flip with the wordline at or below
    VDD cannot be written."""
    wl, q, qb, supply = _sweep(wl, q, qb, vdd, top)
    if not q[0] > qb[0]:
        return Result(0.0, float("nan"), supply)
    below = np.flatnonzero(q < qb)
    if below.size == 0:
        return Result(0.0, float("nan"), supply)
    flip = float(wl[below[0]])
    return Result(max(0.0, supply - flip), flip, supply)


def read(folder):
    table = post.table(Path(folder) / SWEEP, HEADER)
    return margin(*table.T)


@dataclasses.dataclass(frozen=True)
class Walk:
    lowest: float | None  # V, the lowest supply of the run of written steps from the top; None when the top is not written
    ends: str  # why the walk ended: "not written" or "not held"
    steps: tuple  # (supply, held, wordline voltage at the flip or None), down the supply


def walk_step(wl, q, qb, vdd):
    """(supply, held, flip wordline voltage) of one walk sweep. held is False when the cell
    does not start at q above qb; the flip is None when q stays above qb below VDD."""
    wl, q, qb, supply = _sweep(wl, q, qb, vdd, 1.0)
    if not q[0] > qb[0]:
        return supply, False, None
    below = np.flatnonzero((q < qb) & (wl < supply - SLACK))
    return supply, True, (float(wl[below[0]]) if below.size else None)


def walk(folder):
    """The lowest supply at which the walk still writes the cell, the walk read from FOLDER."""
    found, count = post.numbered(folder, WALK_FILE, "sweep_walk_K")
    steps = []
    for k in range(count):
        path = found[(k,)]
        try:
            supply, held, flip = walk_step(*post.table(path, HEADER).T)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        wanted = WALK_TOP - k * WALK_STEP
        if abs(supply - wanted) > SLACK:
            raise MeasureError(f"{path}: step {k} is at {supply:g} V, not at {wanted:g} V")
        steps.append((supply, held, flip))

    written = [held and flip is not None for _, held, flip in steps]
    if not all(written[:-1]):
        raise MeasureError(f"{folder}: the walk went on below a supply at which the cell was not written")
    if written[-1]:
        if steps[-1][0] > WALK_FLOOR + WALK_STEP / 2:
            raise MeasureError(f"{folder}: the walk stopped at {steps[-1][0]:g} V, where the cell was still written")
        raise MeasureError(f"{folder}: the cell is still written at the walk's floor, {WALK_FLOOR:g} V")
    lowest = steps[-2][0] if len(steps) > 1 else None
    return Walk(lowest, "not written" if steps[-1][1] else "not held", tuple(steps))


def single(folder, supply):
    """(held, written) of a walk of one step at SUPPLY, read from FOLDER."""
    found, count = post.numbered(folder, WALK_FILE, "sweep_walk_K")
    if count != 1:
        raise MeasureError(f"{folder}: {count} walk steps, not 1")
    path = found[(0,)]
    try:
        at, held, flip = walk_step(*post.table(path, HEADER).T)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    if abs(at - supply) > SLACK:
        raise MeasureError(f"{path}: the step is at {at:g} V, not at {supply:g} V")
    return held, held and flip is not None


def figures(result):
    return [("margin_mv", f"{result.margin * 1e3:.3f}"), ("flip_wl_mv", f"{result.flip_wl * 1e3:.3f}")]


def main(argv=None):
    return post.main("write", read, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
