import dataclasses
import sys
from pathlib import Path

import numpy as np

from snipcell.measure import post, snm
from snipcell.measure.post import MeasureError

STEPS = "drv_steps"
STEPS_HEADER = ("k", "supply_v", "snm_mv", "stable")
CURVE_HEADER = ("v(xdut.q)", "v(xdut.qb)", "v(vdd)")
TARGET = 0.020  # V, the hold SNM that defines the DRV
TOP = 1.2  # V, the bracket's ends
BOTTOM = 0.05
RESOLUTION = 0.001  # V, the bisection's width at the end
# The deck prints the supply and the SNM with six significant digits.
PRINTED = 1e-5  # V, how far the deck's SNM may sit from the routine's
SUPPLY_SLACK = 1e-6  # V


@dataclasses.dataclass(frozen=True)
class Step:
    k: int
    supply: float  # V, from the curves
    snm: float  # V, measured again here
    stable_points: int


@dataclasses.dataclass(frozen=True)
class Result:
    drv: float  # V, the lowest supply of the run with a hold SNM of at least TARGET
    below: float  # V, the highest supply of the run with a hold SNM under TARGET
    snm_at_drv: float  # V
    steps: tuple


def read_steps(folder):
    """The deck's lines of drv_steps: (k, supply, snm in V, stable crossings)."""
    path = Path(folder) / STEPS
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the steps ({error.strerror})") from None
    if not lines or tuple(lines[0]) != STEPS_HEADER:
        raise MeasureError(f"{path}: the first line does not name {' '.join(STEPS_HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(STEPS_HEADER):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, not {len(STEPS_HEADER)}")
        try:
            k, supply, snm_mv, stable = float(fields[0]), float(fields[1]), float(fields[2]), float(fields[3])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if not all(np.isfinite([k, supply, snm_mv, stable])) or k != int(k) or stable != int(stable):
            raise MeasureError(f"{path}:{number}: the step or the count of crossings is not a whole number")
        rows.append((int(k), supply, snm_mv * 1e-3, int(stable)))
    if [row[0] for row in rows] != list(range(len(rows))):
        raise MeasureError(f"{path}: the steps are not numbered 0, 1, 2 ...")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} steps; the bracket's two ends come first")
    return rows


def butterfly(folder, k):
    """The hold butterfly of step k and its supply. Both curves share the grid of q - qb."""
    curves = {}
    supply = None
    for node in ("q", "qb"):
        path = Path(folder) / f"drv_{node}_{k}"
        q, qb, vdd = post.table(path, CURVE_HEADER).T
        if supply is None:
            supply = float(vdd[0])
        if supply <= 0 or np.any(np.abs(vdd - supply) > SUPPLY_SLACK):
            raise MeasureError(f"{path}: the supply is not one positive value over the sweep")
        difference = q - qb
        if difference.min() > -supply or difference.max() < supply:
            raise MeasureError(f"{path}: q - qb runs from {difference.min():g} to {difference.max():g} V, "
                               f"not across -{supply:g} to {supply:g} V")
        try:
            if node == "q":
                curves[node] = snm.Curve.of(q, qb)
            else:
                curves[node] = snm.Curve.of(qb[::-1], q[::-1])
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return snm.Butterfly(curves["q"], curves["qb"]), supply


def measure(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    steps = []
    for k, printed_supply, printed_snm, printed_stable in read_steps(folder):
        cell, supply = butterfly(folder, k)
        result = snm.measure(cell)
        where = f"step {k} at {supply:g} V"
        if abs(supply - printed_supply) > SUPPLY_SLACK + 1e-5 * supply:
            raise MeasureError(f"{where}: the deck's line gives the supply as {printed_supply:g} V")
        if result.stable_points > 2:
            raise MeasureError(f"{where}: {result.stable_points} stable crossings; a lone butterfly "
                               "does not tell which two are the data states")
        if result.stable_points != printed_stable or abs(result.snm - printed_snm) > PRINTED:
            raise MeasureError(f"{where}: the deck found {printed_snm * 1e3:g} mV with {printed_stable} "
                               f"stable crossings, the SNM routine {result.snm * 1e3:g} mV with "
                               f"{result.stable_points}")
        steps.append(Step(k, supply, result.snm, result.stable_points))

    top, bottom = steps[0], steps[1]
    if abs(top.supply - TOP) > SUPPLY_SLACK or abs(bottom.supply - BOTTOM) > SUPPLY_SLACK:
        raise MeasureError(f"the first two steps are at {top.supply:g} and {bottom.supply:g} V, "
                           f"not at the bracket's ends {TOP:g} and {BOTTOM:g} V")
    if top.snm < TARGET:
        raise MeasureError(f"the hold SNM at the bracket's top, {TOP:g} V, is {top.snm * 1e3:g} mV, "
                           f"under {TARGET * 1e3:g} mV: the bracket does not hold the DRV")
    if bottom.snm >= TARGET:
        raise MeasureError(f"the hold SNM at the bracket's bottom, {BOTTOM:g} V, is {bottom.snm * 1e3:g} mV, "
                           f"not under {TARGET * 1e3:g} mV: the bracket does not hold the DRV")
    holding = [step for step in steps if step.snm >= TARGET]
    lost = [step for step in steps if step.snm < TARGET]
    lowest = min(holding, key=lambda step: step.supply)
    highest = max(lost, key=lambda step: step.supply)
    if highest.supply >= lowest.supply:
        raise MeasureError(f"the hold SNM does not fall with the supply: {highest.snm * 1e3:g} mV at "
                           f"{highest.supply:g} V, {lowest.snm * 1e3:g} mV at {lowest.supply:g} V")
    width = lowest.supply - highest.supply
    if width > RESOLUTION + SUPPLY_SLACK:
        raise MeasureError(f"the bisection stopped {width * 1e3:g} mV wide, not within "
                           f"{RESOLUTION * 1e3:g} mV")
    return Result(lowest.supply, highest.supply, lowest.snm, tuple(steps))


def figures(result):
    return [("drv_mv", f"{result.drv * 1e3:.3f}"), ("snm_at_drv_mv", f"{result.snm_at_drv * 1e3:.3f}"),
            ("steps", len(result.steps))]


def main(argv=None):
    return post.main("drv", measure, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
