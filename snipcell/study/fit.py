import dataclasses
import warnings

import numpy as np
from scipy import optimize, stats


class FitError(ValueError):
    pass


# LOW-END RULE
# The low end of a worst-case curve is the first LOW_END supplies above the highest supply
# at which the curve is at 0, or above none when no point is at 0 (the line is then
# carried below the grid). A value at or below ZERO is at 0. Fewer than LEAST points
# above 0 give no line. A curve that levels off at its low end (the write margin does, once
# the cell is too weak to fight the bitline) gives a line whose zero lies at or below 0 V,
# or whose 95% interval reaches 0 V, and so no minimum supply.
LOW_END = 4
LEAST = 3
ZERO = 0.0  # mV
CONFIDENCE = 0.95

# Starting points of the two-phase fit (alpha, beta, c, delta, epsilon); the best of
# those that converge is kept, because one start alone lands in a side minimum on some curves.
STARTS = ((0.2, 1.0, 1.0, 1.0, 2.0), (0.5, 2.0, 1.0, 1.0, 1.0), (0.1, 1.0, 2.0, 1.0, 4.0),
          (1.0, 1.0, 1.0, 1.0, 1.0), (0.3, 0.5, 0.5, 1.0, 0.5))
TWO_PHASE = ("alpha", "beta", "c", "delta", "epsilon")


@dataclasses.dataclass(frozen=True)
class Coefficient:
    name: str
    value: float
    lower: float
    upper: float


@dataclasses.dataclass(frozen=True)
class Fit:
    coefficients: tuple  # Coefficient, in the model's order
    supplies: tuple  # V, the points fitted
    rms_mv: float  # residual
    below_grid: bool = False  # v0 lies below the curve's lowest supply

    def __getitem__(self, name):
        for coefficient in self.coefficients:
            if coefficient.name == name:
                return coefficient
        raise KeyError(name)


def _curve(supplies, values):
    supplies = np.asarray(supplies, dtype=float)
    values = np.asarray(values, dtype=float)
    if supplies.ndim != 1 or supplies.shape != values.shape or supplies.size == 0:
        raise FitError("a curve needs two equal, non-empty lists of supplies and values")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(values))):
        raise FitError("a curve holds a value that is not a number")
    order = np.argsort(supplies)
    supplies, values = supplies[order], values[order]
    if np.any(np.diff(supplies) <= 0):
        raise FitError("two points of the curve share one supply")
    return supplies, values


def low_end(supplies, values):
    """The supplies and values (mV) of the curve's low end, lowest supply first."""
    supplies, values = _curve(supplies, values)
    zero = np.flatnonzero(values <= ZERO)
    start = zero[-1] + 1 if zero.size else 0
    above = np.arange(start, supplies.size)
    if above.size < LEAST:
        raise FitError(f"{above.size} points lie above 0 past the last one at 0; a line needs {LEAST}")
    chosen = above[:LOW_END]
    return supplies[chosen], values[chosen]


def _bounds(values, covariance, count):
    freedom = count - len(values)
    if freedom < 1:
        raise FitError(f"{count} points leave no degree of freedom for {len(values)} coefficients")
    spread = stats.t.ppf(0.5 + CONFIDENCE / 2, freedom) * np.sqrt(np.abs(np.diag(covariance)))
    return values - spread, values + spread


def _line(supplies, values_v):
    slope, intercept = np.polyfit(supplies, values_v, 1)
    if not slope > 0:
        raise FitError(f"the line through {supplies.size} points does not rise with the supply "
                       f"(slope {slope:.4g}), so it crosses no zero below them")
    start = (slope, -intercept / slope)
    return _best(lambda v, rho, v0: rho * (v - v0), supplies, values_v, [start], ("rho", "v0"), supplies, None,
                 "the line")


def minimum_supply(supplies, values):
    """v0 of a worst-case curve (supplies in V, values in mV): the zero of a line fitted to
    its low end, with the 95% interval of the fit."""
    low, high = low_end(supplies, values)
    fitted = _line(low, high / 1e3)
    reached = f"the line through the low end from {low[0]:g} V reaches 0 at {fitted['v0'].value * 1e3:.1f} mV"
    if not fitted["v0"].value > 0:
        raise FitError(f"{reached}, so the curve levels off and gives no minimum supply")
    if not fitted["v0"].lower > 0:
        raise FitError(f"{reached}, but its 95% interval reaches {fitted['v0'].lower * 1e3:.1f} mV, so it does not "
                       "tell its zero from 0 V: the curve levels off and gives no minimum supply")
    return dataclasses.replace(fitted, below_grid=bool(fitted["v0"].value < min(supplies)))


def two_phase_model(v, v0, alpha, beta, c, delta, epsilon):
    x = np.clip(np.asarray(v, dtype=float) - v0, 0.0, None)
    return alpha * x ** beta + c * x ** delta * np.exp(-epsilon * np.asarray(v, dtype=float))


def two_phase(supplies, values, v0):
    """The two-phase SNM model alpha (V-v0)^beta + c (V-v0)^delta exp(-epsilon V), in V,
    fitted to the points above v0 with v0 held."""
    supplies, values = _curve(supplies, values)
    above = supplies > v0
    x, y = supplies[above], values[above] / 1e3
    if x.size < len(TWO_PHASE) + 1:
        raise FitError(f"{x.size} points above v0 = {v0:.4f} V are too few for the two-phase model")

    def model(v, *coefficients):
        return two_phase_model(v, v0, *coefficients)

    return _best(model, x, y, STARTS, TWO_PHASE, x, 20000, "the two-phase model", _rising(TWO_PHASE))


def _rising(names):
    """Whether a fit's exponents beta and delta are above 0: only then does the model vanish
    at v0, which a margin does; at or below 0 it is infinite or a step there."""
    return lambda found: all(found[names.index(name)] > 0 for name in ("beta", "delta"))


def _best(model, data, y, starts, names, points, evaluations, what, valid=None):
    """The fit of MODEL to y (in V) from each start, the best of those that converge (and
    that VALID accepts, when given) kept, with the 95% bounds of its coefficients; POINTS are
    the supplies it names as fitted, and EVALUATIONS caps the model's calls (None: scipy's
    own cap)."""
    limit = {} if evaluations is None else {"maxfev": evaluations}
    best = None
    for start in starts:
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                found, covariance = optimize.curve_fit(model, data, y, p0=start, **limit)
        except (RuntimeError, ValueError):
            continue
        if valid is not None and not valid(found):
            continue
        residual = y - model(data, *found)
        if not np.all(np.isfinite(residual)):
            continue
        error = float(np.sum(residual ** 2))
        if best is None or error < best[0]:
            best = (error, found, covariance)
    if best is None:
        raise FitError(f"{what} converged from none of its starting points"
                       + ("" if valid is None else " to exponents above 0"))
    error, found, covariance = best
    lower, upper = _bounds(found, covariance, y.size)
    coefficients = tuple(Coefficient(name, float(value), float(low), float(high))
                         for name, value, low, high in zip(names, found, lower, upper))
    return Fit(coefficients, tuple(float(v) for v in points), float(np.sqrt(error / y.size) * 1e3))


def write_model(supplies, values):
    """The linear write-margin model rho (V - v0), fitted to every point above 0."""
    supplies, values = _curve(supplies, values)
    above = values > ZERO
    if np.count_nonzero(above) < LEAST:
        raise FitError(f"{np.count_nonzero(above)} points lie above 0; a line needs {LEAST}")
    return _line(supplies[above], values[above] / 1e3)


# THRESHOLD SPREAD
# v0 against chi = 3 sigma of the threshold (margin study, section 4, equation 5), the
# surface T(vcc, chi) of its equation 9 with the v0(chi) line held, and the plane of its
# equation 11. Supply, chi, v0 and the figures are in volts, as in the study's tables.
SURFACE = ("alpha", "beta", "c", "delta", "epsilon")
# Equation 10 with a weight linear in chi, w = p0 + p1 chi, in place of alpha / v0(chi)
WEIGHTED = ("p0", "p1", "beta", "c", "delta", "epsilon")
# Starting points of the surfaces: five fixed ones (for equation 10, alpha times 5 as p0 and
# p1 = 0), and 40 drawn once with numpy seed 0 within the ranges below; the best of those
# that converge is kept.
SURFACE_STARTS = ((0.05, 1.0, 1.0, 1.0, 2.0), (0.1, 1.5, 0.5, 1.0, 1.0), (0.02, 1.0, 2.0, 2.0, 4.0),
                  (0.2, 1.0, 1.0, 1.0, 1.0), (0.05, 0.8, -0.5, 2.0, 0.5))
STARTS_DRAWN = 40
START_RANGES = {"alpha": (0.01, 0.3), "p0": (0.1, 1.0), "p1": (-2.0, 2.0), "beta": (0.3, 3.0), "c": (-2.0, 5.0),
                "delta": (0.3, 4.0), "epsilon": (0.0, 8.0)}


def _linear(x, y, names):
    x, y = _curve(x, y)
    if x.size < LEAST:
        raise FitError(f"{x.size} points are too few for a line; it needs {LEAST}")
    return _best(lambda v, a, b: a * v + b, x, y, [tuple(np.polyfit(x, y, 1))], names, x, None, "the line")


def v0_line(chis, v0s):
    """v0(chi) = c1 chi + c2 through the levels' v0, chi and v0 in V."""
    return _linear(chis, v0s, ("c1", "c2"))


def surface_model(vcc, chi, c1, c2, alpha, beta, c, delta, epsilon):
    """Equation 9: alpha / v0(chi) [(vcc - v0)^beta + c exp(-epsilon vcc) (vcc - v0)^delta]."""
    vcc = np.asarray(vcc, dtype=float)
    v0 = c1 * np.asarray(chi, dtype=float) + c2
    x = np.clip(vcc - v0, 0.0, None)
    return alpha / v0 * (x ** beta + c * np.exp(-epsilon * vcc) * x ** delta)


def weighted_model(vcc, chi, c1, c2, p0, p1, beta, c, delta, epsilon):
    """Equation 10 with w(chi) = p0 + p1 chi."""
    vcc, chi = np.asarray(vcc, dtype=float), np.asarray(chi, dtype=float)
    x = np.clip(vcc - (c1 * chi + c2), 0.0, None)
    return (p0 + p1 * chi) * (x ** beta + c * np.exp(-epsilon * vcc) * x ** delta)


def _points(vcc, chi, values):
    vcc, chi, values = (np.asarray(item, dtype=float).ravel() for item in (vcc, chi, values))
    if not (vcc.size == chi.size == values.size) or vcc.size == 0:
        raise FitError("a surface needs three equal, non-empty lists of supplies, chis and values")
    if not (np.all(np.isfinite(vcc)) and np.all(np.isfinite(chi)) and np.all(np.isfinite(values))):
        raise FitError("a surface point holds a value that is not a number")
    return vcc, chi, values


def _starts(names):
    drawn = np.random.default_rng(0).uniform([START_RANGES[name][0] for name in names],
                                             [START_RANGES[name][1] for name in names], (STARTS_DRAWN, len(names)))
    fixed = [start if names == SURFACE else (start[0] * 5, 0.0) + start[1:] for start in SURFACE_STARTS]
    return [tuple(start) for start in fixed] + [tuple(start) for start in drawn]


def surface(vcc, chi, values, line, weighted=False):
    """T(vcc, chi) of equation 9 (or of equation 10 with a linear weight) with c1 and c2 of
    LINE held, fitted to the points above v0(chi); values in mV."""
    vcc, chi, values = _points(vcc, chi, values)
    c1, c2 = line["c1"].value, line["c2"].value
    names, shape = (WEIGHTED, weighted_model) if weighted else (SURFACE, surface_model)
    above = vcc > c1 * chi + c2
    x, z, y = vcc[above], chi[above], values[above] / 1e3
    if x.size < len(names) + 1:
        raise FitError(f"{x.size} points above v0(chi) are too few for the surface")

    def model(data, *coefficients):
        return shape(data[0], data[1], c1, c2, *coefficients)

    return _best(model, (x, z), y, _starts(names), names, x, 40000, "the surface", _rising(names))


def plane(vcc, chi, values):
    """T(vcc, chi) = a vcc + b chi + c (equation 11) through every point above 0; values in mV."""
    vcc, chi, values = _points(vcc, chi, values)
    above = values > ZERO
    if np.count_nonzero(above) < 4:
        raise FitError(f"{np.count_nonzero(above)} points lie above 0; a plane needs 4")
    x, z, y = vcc[above], chi[above], values[above] / 1e3
    start = tuple(np.linalg.lstsq(np.column_stack([x, z, np.ones_like(x)]), y, rcond=None)[0])
    return _best(plane_model, (x, z), y, [start], ("a", "b", "c"), x, None, "the plane")


def plane_model(data, a, b, c):
    """Equation 11 at (vcc, chi) = data."""
    return a * np.asarray(data[0], dtype=float) + b * np.asarray(data[1], dtype=float) + c


def surface_values(found, vcc, chi, line=None):
    """A fitted surface (equation 9 or 10, with LINE's c1 and c2) or plane at the points, mV."""
    names = tuple(coefficient.name for coefficient in found.coefficients)
    values = [coefficient.value for coefficient in found.coefficients]
    if names == ("a", "b", "c"):
        return plane_model((vcc, chi), *values) * 1e3
    shapes = {SURFACE: surface_model, WEIGHTED: weighted_model}
    if names not in shapes or line is None:
        raise FitError(f"no surface has the coefficients {', '.join(names)} without a v0(chi) line")
    return shapes[names](vcc, chi, line["c1"].value, line["c2"].value, *values) * 1e3


def plane_zero(found):
    """The line where the plane reaches 0 (equation 12): (c1, c2) of v0 = c1 chi + c2."""
    a, b, c = (found[name].value for name in ("a", "b", "c"))
    if not a > 0:
        raise FitError(f"the plane does not rise with the supply (a = {a:.4g}), so it reaches 0 at no supply")
    return -b / a, -c / a
