import dataclasses
import math
import re
import sys

import numpy as np

from snipcell.measure import post
from snipcell.measure.post import MeasureError

ROOT2 = math.sqrt(2.0)
HEADER = ("v(xdut.q)", "v(xdut.qb)", "v(vdd)")
SWEEP_FILE = re.compile(r"sweep_(q|qb)_(\d+)$")

# A curve is carried on flat past both ends of its sweep, as far as this share of the
# sweep. A node held a few nV beyond the rail by leakage puts a data state just outside
# the swept square, where the other curve has no point.
OVERHANG = 0.1
# Two crossings closer than this on the rotated axis are one tangent point.
TOUCH = 1e-9
# Matching cost of a crossing that appears or vanishes between two supplies, on the
# rotated axis divided by the supply. A data state that moves by less than twice this
# between steps is taken to be the same state.
BIRTH_COST = 0.25


@dataclasses.dataclass(frozen=True)
class Curve:
    """One inverter's transfer curve: its input node forced, its output recorded."""
    forced: np.ndarray
    response: np.ndarray

    @classmethod
    def of(cls, forced, response):
        forced = np.asarray(forced, dtype=float)
        response = np.asarray(response, dtype=float)
        if forced.ndim != 1 or forced.shape != response.shape:
            raise MeasureError("a curve needs two equal lists of values")
        if forced.size < 3:
            raise MeasureError(f"a curve of {forced.size} points is too short")
        if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(response))):
            raise MeasureError("a curve holds a value that is not a number")
        if np.any(np.diff(forced) <= 0):
            raise MeasureError("the forced node of a curve does not rise at every step")
        return cls(forced, response)

    @property
    def supply(self):
        return float(self.forced[-1])


@dataclasses.dataclass(frozen=True)
class Crossing:
    q: float
    qb: float
    gain: float  # loop gain, the product of the two inverters' slopes
    stable: bool

    @property
    def u(self):
        return (self.q - self.qb) / ROOT2


@dataclasses.dataclass(frozen=True)
class Result:
    snm: float  # V
    stable_points: int
    crossings: tuple
    data: tuple  # indices of the two data states in crossings, or () when there are none
    lobes: tuple  # SNM of the lobe at q low and at q high, V
    supply: float


@dataclasses.dataclass(frozen=True)
class Butterfly:
    """qb against q with q forced (first), and q against qb with qb forced (second)."""
    first: Curve
    second: Curve

    @property
    def supply(self):
        return max(self.first.supply, self.second.supply)

    def swapped(self):
        """The same cell seen with q and qb exchanged; its SNM is the same."""
        return Butterfly(self.second, self.first)


# ROTATED CURVES

def _extended(curve):
    reach = OVERHANG * (curve.forced[-1] - curve.forced[0])
    forced = np.concatenate([[curve.forced[0] - reach], curve.forced, [curve.forced[-1] + reach]])
    response = np.concatenate([[curve.response[0]], curve.response, [curve.response[-1]]])
    return forced, response


def _rotated(curve, forced_is_q):
    forced, response = curve
    q, qb = (forced, response) if forced_is_q else (response, forced)
    u = (q - qb) / ROOT2
    v = (q + qb) / ROOT2
    if not forced_is_q:
        u, v = u[::-1], v[::-1]
    if np.any(np.diff(u) <= 0):
        raise MeasureError("a curve is not a falling transfer curve (its slope reaches +1)")
    return u, v


def _slope(x, y, at):
    index = int(np.clip(np.searchsorted(x, at, side="right") - 1, 0, x.size - 2))
    return (y[index + 1] - y[index]) / (x[index + 1] - x[index])


@dataclasses.dataclass(frozen=True)
class _Frame:
    """A butterfly on the rotated axes: the merged u grid over the span both curves
    cover, v(first) - v(second) on it, and the crossings."""
    grid: np.ndarray
    gap: np.ndarray
    points: tuple


def _frame(butterfly):
    first, second = _extended(butterfly.first), _extended(butterfly.second)
    u1, v1 = _rotated(first, True)
    u2, v2 = _rotated(second, False)
    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if high <= low:
        raise MeasureError("the two curves do not overlap")
    grid = np.union1d(u1, u2)
    grid = np.union1d(grid[(grid >= low) & (grid <= high)], [low, high])
    gap = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)

    places = []
    for index in range(grid.size - 1):
        a, b = gap[index], gap[index + 1]
        if a == 0.0:
            places.append(grid[index])
        elif a * b < 0:
            places.append(grid[index] + (grid[index + 1] - grid[index]) * a / (a - b))
    if gap[-1] == 0.0:
        places.append(grid[-1])

    points = []
    for u in places:
        if points and u - points[-1].u < TOUCH:
            continue
        v = float(np.interp(u, u1, v1))
        q, qb = (u + v) / ROOT2, (v - u) / ROOT2
        gain = _slope(*first, q) * _slope(*second, qb)
        points.append(Crossing(float(q), float(qb), float(gain), bool(gain < 1.0)))
    return _Frame(grid, gap, tuple(points))


def crossings(butterfly):
    """Every crossing of the two curves, in order of rising q - qb, with its loop gain."""
    return _frame(butterfly).points


def _lobe(frame, start, end):
    inside = (frame.grid >= start) & (frame.grid <= end)
    if not np.any(inside):
        return 0.0
    return float(np.max(np.abs(frame.gap[inside])) / ROOT2)


def measure(butterfly, data=None, frame=None):
    """SNM of one butterfly; data gives the indices of the data states when they are known."""
    if frame is None:
        frame = _frame(butterfly)
    points = frame.points
    stable = [index for index, point in enumerate(points) if point.stable]
    if data is None:
        data = (stable[0], stable[-1]) if len(stable) >= 2 else ()
    if not data:
        return Result(0.0, len(stable), points, (), (0.0, 0.0), butterfly.supply)

    low, high = data
    if not (0 <= low < high < len(points)) or not (points[low].stable and points[high].stable):
        raise MeasureError(f"data states {data} are not two stable crossings of {len(points)}")
    lobes = (_lobe(frame, points[low].u, points[low + 1].u),
             _lobe(frame, points[high - 1].u, points[high].u))
    return Result(min(lobes), len(stable), points, (low, high), lobes, butterfly.supply)


# DATA STATES FOLLOWED DOWN THE SUPPLY

def _align(before, after, before_supply, after_supply):
    """Order-keeping match of crossings between two supplies; maps index before to index after."""
    rows, cols = len(before), len(after)
    cost = np.full((rows + 1, cols + 1), np.inf)
    cost[0, :] = BIRTH_COST * np.arange(cols + 1)
    cost[:, 0] = BIRTH_COST * np.arange(rows + 1)
    for i in range(1, rows + 1):
        for j in range(1, cols + 1):
            options = [cost[i - 1, j] + BIRTH_COST, cost[i, j - 1] + BIRTH_COST]
            if before[i - 1].stable == after[j - 1].stable:
                distance = abs(before[i - 1].u / before_supply - after[j - 1].u / after_supply)
                options.append(cost[i - 1, j - 1] + distance)
            cost[i, j] = min(options)

    matched = {}
    i, j = rows, cols
    while i > 0 and j > 0:
        if before[i - 1].stable == after[j - 1].stable:
            distance = abs(before[i - 1].u / before_supply - after[j - 1].u / after_supply)
            if math.isclose(cost[i, j], cost[i - 1, j - 1] + distance, rel_tol=0, abs_tol=1e-12):
                matched[i - 1] = j - 1
                i, j = i - 1, j - 1
                continue
        if math.isclose(cost[i, j], cost[i - 1, j] + BIRTH_COST, rel_tol=0, abs_tol=1e-12):
            i -= 1
        else:
            j -= 1
    return matched


def follow(butterflies):
    """SNM at each supply of a walk down from the top, with both data states followed.

    The data states are set at the first butterfly. Once either of them has no
    continuation at a lower supply, the cell has lost that state, and the SNM is 0
    from there down even when two other stable crossings remain.
    """
    if not butterflies:
        raise MeasureError("no butterfly to measure")
    supplies = [butterfly.supply for butterfly in butterflies]
    if any(lower >= upper for upper, lower in zip(supplies, supplies[1:])):
        raise MeasureError("the butterflies do not walk down the supply")

    results = [measure(butterflies[0])]
    data = results[0].data
    for previous, butterfly in zip(results, butterflies[1:]):
        frame = _frame(butterfly)
        if data:
            matched = _align(previous.crossings, frame.points, previous.supply, butterfly.supply)
            data = tuple(matched.get(index) for index in data)
            if None in data:
                data = ()
        if data:
            results.append(measure(butterfly, data, frame))
        else:
            stable = sum(point.stable for point in frame.points)
            results.append(Result(0.0, stable, frame.points, (), (0.0, 0.0), butterfly.supply))
    return results


# BENCH OUTPUT

def read_sweep(path):
    """(q, qb, vdd) columns of one wrdata file written with wr_singlescale and wr_vecnames."""
    table = post.table(path, HEADER)
    return table[:, 0], table[:, 1], table[:, 2]


def read_walk(folder):
    """The butterflies a bench wrote, sweep_q_K and sweep_qb_K for K = 0, 1, ... down the supply."""
    found, count = post.numbered(folder, SWEEP_FILE, "sweep_q_K or sweep_qb_K")
    steps = range(count)

    butterflies = []
    for step in steps:
        curves = []
        for node in ("q", "qb"):
            path = found.get((node, step))
            if path is None:
                raise MeasureError(f"{folder}: sweep_{node}_{step} is missing")
            q, qb, vdd = read_sweep(path)
            forced, response = (q, qb) if node == "q" else (qb, q)
            if not np.allclose(vdd, vdd[0], rtol=0, atol=1e-6):
                raise MeasureError(f"{path}: the supply moves during the sweep")
            if abs(forced[-1] - vdd[0]) > 1e-3 or abs(forced[0]) > 1e-3:
                raise MeasureError(f"{path}: {node} is swept from {forced[0]:g} to {forced[-1]:g} V, not 0 to {vdd[0]:g} V")
            try:
                curves.append(Curve.of(forced, response))
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
        butterflies.append(Butterfly(*curves))
    return butterflies


def figures(results):
    result = results[-1]
    return [("snm_mv", f"{result.snm * 1e3:.3f}"), ("stable_points", result.stable_points)]


def main(argv=None):
    return post.main("snm", lambda folder: follow(read_walk(folder)), figures, argv)


if __name__ == "__main__":
    sys.exit(main())
