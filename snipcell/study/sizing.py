import argparse
import csv
import dataclasses
import io
import itertools
import math
import sys
import time
import tomllib
from pathlib import Path

from snipcell import spice
from snipcell.blocks import bitcell6t, tapstrap
from snipcell.blocks.bitcell6t import Size
from snipcell.measure import write
from snipcell.schematic import SchematicError
from snipcell.study import runner
from snipcell.tech import TechError

ROOT = runner.ROOT
CORNERS = spice.CORNERS
BENCHES = ("hold", "read", "write", "leak", "drv")

# GRIDS, (pull-up, pull-down, access) sizes as w and l in um
GRIDS = {
    # the pull-down at the least length
    "widths": ([(w, l) for w in (0.15, 0.2, 0.3) for l in (0.13, 0.2)],
               [(w, 0.13) for w in (0.3, 0.4, 0.5, 0.6, 0.7, 0.8)],
               [(w, l) for w in (0.3, 0.4) for l in (0.13, 0.2, 0.26)]),
    # longer pull-downs, which the cut to the access width leaves weaker than the access device;
    # widths 0.4 and 0.5 were added after the first call (doc/sizing.md, section Grids)
    "lengths": ([(0.3, 0.13), (0.3, 0.2)],
                [(w, l) for l in (0.2, 0.26, 0.3, 0.4) for w in (0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)],
                [(0.3, 0.13), (0.3, 0.2)]),
    # weaker and stronger pull-ups over the pull-downs of 0.2 um length, where both faults
    # pull the pull-up in opposite directions (doc/sizing.md, section Faults)
    "pullups": ([(w, l) for w in (0.15, 0.2, 0.3) for l in (0.13, 0.2, 0.26, 0.3, 0.35, 0.4)],
                [(w, 0.2) for w in (0.4, 0.5, 0.6, 0.8)],
                [(0.3, 0.2), (0.3, 0.13)]),
}

LOW_SUPPLY = 0.6  # V, the read SNM's second supply
SCREEN_SEEDS = tuple(range(1, 11))  # DRV at tt on every candidate
FINAL_SEEDS = tuple(range(1, 41))  # DRV at every corner and read SNM at tt, on the finalists
ARRAY_CELLS = 256
TIE_MV = round(write.WALK_STEP * 1000, 6)  # working supplies closer than the write walk's step are a tie

# Each figure of the front, and whether more of it is better.
FIGURES = {
    "hold_mv": True,
    "read_mv": True,
    "read06_mv": True,
    "write_mv": True,
    "write_vmin_mv": False,
    "drv_tt_mv": False,
    "leak_na": False,
    "area_um2": False,
}

# Each planted fault: the faulty figure, the row it is judged on, and the row's name.
FAULT_LIMITS = {"pull_down_cut_to_access_width": ("fault_read_mv", "read_mv", "read SNM"),
                "access_length_tripled": ("fault_write_mv", "write_mv", "write margin")}


class SizingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Limits:
    hold_mv: float
    read_mv: float
    write_mv: float
    drv_mv: float
    area_um2: float
    read06_mv: float
    read_spread: float
    leak_na: float  # one cell's share of the array's retention current


def limits(root=ROOT):
    """The specification's limits, from the locked limits files."""
    rows = {}
    for name in ("bitcell", "array"):
        path = Path(root) / "signoff" / f"{name}.limits.toml"
        try:
            document = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SizingError(f"{path}: cannot read the limits ({error})") from None
        rows.update({spec["name"]: spec for spec in document.get("spec", [])})

    def bound(name, key):
        try:
            return float(rows[name][key])
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"the limits files give no {key} for {name}") from None

    return Limits(hold_mv=bound("hold_snm", "min"), read_mv=bound("read_snm", "min"),
                  write_mv=bound("write_margin", "min"), drv_mv=bound("retention_voltage", "max"),
                  area_um2=bound("cell_area", "max"), read06_mv=bound("read_snm_0v6", "min"),
                  read_spread=bound("read_snm_sigma_over_mean", "max"),
                  leak_na=bound("retention_current", "max") / ARRAY_CELLS)


# CANDIDATES

def grid(names=tuple(GRIDS)):
    """[(grid name, cell), ...] of the grids named, each cell once, in the grids' order."""
    found = {}
    for name in names:
        if name not in GRIDS:
            raise SizingError(f"no grid '{name}' (grids: {', '.join(GRIDS)})")
        for up, down, access in itertools.product(*GRIDS[name]):
            found.setdefault(runner.cell({"pull_up": up, "pull_down": down, "access": access}), name)
    return [(name, cell) for cell, name in found.items()]


def sizes_of(cell):
    return {role: Size(w, l) for role, w, l in cell}


def drawn(cell, kit=None):
    """(outline area, bounding box area, None) in um2 of a cell the generator draws, or
    (None, None, the reason it refuses). The outline is the pitch an array pays; the bounding
    box takes in the shapes that pass the outline, and the sign-off judges cell_area on it."""
    try:
        sizes = sizes_of(cell)
        layout = bitcell6t.draw(sizes, kit)
        tapstrap.draw(sizes, kit)
    except (ValueError, AssertionError, SchematicError, TechError) as error:
        return None, None, f"{type(error).__name__}: {error}"
    plan, box = layout.plan, layout.cell.dbbox()
    return round(plan.width * plan.height, 6), round(box.width() * box.height(), 6), None


def faulted(cell, fault):
    """The cell with a planted fault: the pull-down cut to the access width, or the access length tripled."""
    sizes = {role: (w, l) for role, w, l in cell}
    if fault == "pull_down_cut_to_access_width":
        sizes["pull_down"] = (sizes["access"][0], sizes["pull_down"][1])
    elif fault == "access_length_tripled":
        sizes["access"] = (sizes["access"][0], round(3 * sizes["access"][1], 6))
    else:
        raise SizingError(f"no fault '{fault}'")
    return runner.cell(sizes)


def screen_jobs(cell):
    jobs = []
    for corner in CORNERS:
        jobs += [runner.Job("hold", cell, corner), runner.Job("read", cell, corner, LOW_SUPPLY),
                 runner.Job("write", cell, corner), runner.Job("write_walk", cell, corner),
                 runner.Job("leak", cell, corner),
                 runner.Job("read", faulted(cell, "pull_down_cut_to_access_width"), corner),
                 runner.Job("write", faulted(cell, "access_length_tripled"), corner)]
    jobs += [runner.Job("drv", cell, "tt", seed=seed) for seed in SCREEN_SEEDS]
    return jobs


def final_jobs(cell):
    jobs = [runner.Job("drv", cell, corner, seed=seed) for corner in CORNERS for seed in FINAL_SEEDS]
    return jobs + [runner.Job("read", cell, "tt", seed=seed) for seed in FINAL_SEEDS]


# FIGURES OF ONE CANDIDATE

@dataclasses.dataclass
class Candidate:
    cell: tuple
    area_um2: float | None = None  # outline
    refused: str | None = None
    bbox_um2: float | None = None  # bounding box, the sign-off's measure of cell_area
    grid: str = ""
    failed: list = dataclasses.field(default_factory=list)
    corners: dict = dataclasses.field(default_factory=dict)  # (figure, corner) -> value
    figures: dict = dataclasses.field(default_factory=dict)  # worst figures, and the merit's
    worst_corner: dict = dataclasses.field(default_factory=dict)
    walk_ends: dict = dataclasses.field(default_factory=dict)  # corner -> why the write walk ended
    drv_full_mv: float | None = None
    drv_full_corner: str | None = None
    read_spread: float | None = None  # read SNM sigma over mean at tt over the final seeds
    final_v_low_mv: float | None = None  # the working supply with the full DRV
    misses: list = dataclasses.field(default_factory=list)  # the limits it misses, as reasons
    caught: list = dataclasses.field(default_factory=list)  # the planted faults it catches
    front: bool = False
    finalist: bool = False
    pick: bool = False

    @property
    def measured(self):
        return self.refused is None and not self.failed

    def size(self, role):
        return next((w, l) for name, w, l in self.cell if name == role)


def _figure(results, job, name, candidate):
    if job.key not in results:
        candidate.failed.append(f"{job.key}: no result")
        return None
    figures, reason = results[job.key]
    if reason is not None:
        candidate.failed.append(f"{job.key}: {reason}")
        return None
    return figures if name is None else figures[name]


def worst(values, greater_is_better):
    """(value, corner) of the worst corner; values is {corner: value}. A missing value is the worst of all."""
    if not values:
        raise SizingError("no figure to take the worst of")
    missing = [corner for corner, value in values.items() if value is None]
    if missing:
        return None, missing[0]
    corner = (min if greater_is_better else max)(values, key=values.get)
    return values[corner], corner


def collect(candidate, results):
    """The candidate's figures at each corner and at its worst corner, from the runs."""
    cell = candidate.cell
    table = {}
    for corner in CORNERS:
        table["hold_mv", corner] = _figure(results, runner.Job("hold", cell, corner), "snm_mv", candidate)
        read_job = runner.Job("read", cell, corner, LOW_SUPPLY)
        walk = _figure(results, read_job, "walk", candidate)
        if walk is not None:
            if abs(walk[0][0] - 1.2) > 1e-6 or abs(walk[-1][0] - LOW_SUPPLY) > 1e-6:
                candidate.failed.append(f"{read_job.key}: the read walk runs from {walk[0][0]} to {walk[-1][0]} V")
            table["read_mv", corner], table["read06_mv", corner] = walk[0][1], walk[-1][1]
        else:
            table["read_mv", corner] = table["read06_mv", corner] = None
        table["write_mv", corner] = _figure(results, runner.Job("write", cell, corner), "margin_mv", candidate)
        walk_job = runner.Job("write_walk", cell, corner)
        found = _figure(results, walk_job, None, candidate)
        if found is None:
            table["write_vmin_mv", corner] = None
        else:
            table["write_vmin_mv", corner] = math.inf if found["lowest_mv"] is None else found["lowest_mv"]
            candidate.walk_ends[corner] = found["ends"]
        table["leak_na", corner] = _figure(results, runner.Job("leak", cell, corner), "current_na", candidate)
        table["fault_read_mv", corner] = _figure(
            results, runner.Job("read", faulted(cell, "pull_down_cut_to_access_width"), corner), "snm_mv", candidate)
        table["fault_write_mv", corner] = _figure(
            results, runner.Job("write", faulted(cell, "access_length_tripled"), corner), "margin_mv", candidate)
    drv = [_figure(results, runner.Job("drv", cell, "tt", seed=seed), "drv_mv", candidate) for seed in SCREEN_SEEDS]
    candidate.corners = table
    if not candidate.measured:
        return candidate

    directions = dict(FIGURES, fault_read_mv=True, fault_write_mv=True)
    for name in ("hold_mv", "read_mv", "read06_mv", "write_mv", "write_vmin_mv", "leak_na", "fault_read_mv", "fault_write_mv"):
        value, corner = worst({corner: table[name, corner] for corner in CORNERS}, directions[name])
        candidate.figures[name], candidate.worst_corner[name] = value, corner
    candidate.figures["drv_tt_mv"] = max(drv)
    candidate.figures["area_um2"] = candidate.area_um2
    candidate.figures["v_low_mv"] = max(candidate.figures["write_vmin_mv"], candidate.figures["drv_tt_mv"])
    return candidate


def collect_final(candidate, results):
    values = {}
    jobs = final_jobs(candidate.cell)
    for corner in CORNERS:
        found = [_figure(results, job, "drv_mv", candidate) for job in jobs if job.kind == "drv" and job.corner == corner]
        values[corner] = None if None in found else max(found)
    reads = [_figure(results, job, "snm_mv", candidate) for job in jobs if job.kind == "read"]
    if None not in reads:
        candidate.read_spread = spread(reads)
    value, corner = worst(values, False)
    if value is None:
        return candidate
    candidate.drv_full_mv, candidate.drv_full_corner = value, corner
    candidate.final_v_low_mv = max(candidate.figures["write_vmin_mv"], value)
    return candidate


def spread(values):
    """Sigma over mean, sigma with n - 1 in its denominator."""
    if len(values) < 2:
        raise SizingError("sigma over mean needs two values at least")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise SizingError(f"sigma over mean of values whose mean is {mean:g}")
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return math.sqrt(variance) / mean


# FRONT AND PICK

def beats(a, b):
    """True when candidate a is at least as good as b on every figure of the front and better on one."""
    better = False
    for name, more_is_better in FIGURES.items():
        x, y = a.figures[name], b.figures[name]
        if x == y:
            continue
        if (x > y) != more_is_better:
            return False
        better = True
    return better


def front(candidates):
    """Measured candidates that no other measured candidate beats, in the order given."""
    measured = [candidate for candidate in candidates if candidate.measured]
    return [a for a in measured if not any(beats(b, a) for b in measured if b is not a)]


def shortfalls(candidate, bounds):
    """The limits a measured candidate misses, as readable reasons; empty when it meets them all."""
    figures = candidate.figures
    found = []
    for name, least in (("hold_mv", bounds.hold_mv), ("read_mv", bounds.read_mv), ("write_mv", bounds.write_mv),
                        ("read06_mv", bounds.read06_mv)):
        if figures[name] < least:
            found.append(f"{name} {figures[name]:.1f} < {least:g} ({candidate.worst_corner[name]})")
    for name, most in (("leak_na", bounds.leak_na), ("area_um2", bounds.area_um2), ("drv_tt_mv", bounds.drv_mv)):
        if figures[name] > most:
            where = f" ({candidate.worst_corner[name]})" if name in candidate.worst_corner else ""
            found.append(f"{name} {figures[name]:.4g} > {most:g}{where}")
    if candidate.drv_full_mv is not None and candidate.drv_full_mv > bounds.drv_mv:
        found.append(f"drv_full_mv {candidate.drv_full_mv:.1f} > {bounds.drv_mv:g} ({candidate.drv_full_corner})")
    if candidate.read_spread is not None and candidate.read_spread > bounds.read_spread:
        found.append(f"read sigma/mean {candidate.read_spread:.4f} > {bounds.read_spread:g} (tt)")
    if math.isinf(figures["write_vmin_mv"]):
        found.append("not written at 1.2 V")
    return found


def screened(candidate):
    """The order at the screen: the working supply with the DRV at tt, then area, then leakage."""
    figures = candidate.figures
    return figures["v_low_mv"], figures["area_um2"], figures["leak_na"]


def caught(candidate, bounds):
    """The planted faults under which the candidate's faulty figure misses its row."""
    return [fault for fault, (name, sound, _) in FAULT_LIMITS.items()
            if candidate.figures[name] < getattr(bounds, sound)]


def banded(candidates, supply):
    """The candidates whose working supply is closer than TIE_MV to the lowest."""
    if not candidates:
        return []
    lowest = min(supply(c) for c in candidates)
    return [c for c in candidates if supply(c) - lowest < TIE_MV]


def finalists(candidates, bounds):
    """Every candidate that meets every limit and whose working supply at the screen ties with
    the lowest, in the screen's order."""
    for candidate in candidates:
        if candidate.measured:
            candidate.misses = shortfalls(candidate, bounds)
            candidate.caught = caught(candidate, bounds)
    eligible = [c for c in candidates if c.measured and not c.misses]
    chosen = sorted(banded(eligible, lambda c: c.figures["v_low_mv"]), key=screened)
    for candidate in candidates:
        candidate.front = False
    for candidate in front(candidates):
        candidate.front = True
    for candidate in chosen:
        candidate.finalist = True
    return chosen


def standing(candidate, bounds):
    """The order within the band: more planted faults caught, then the smaller bounding box, then
    the lower leakage."""
    return -len(caught(candidate, bounds)), candidate.bbox_um2, candidate.figures["leak_na"]


def pick(chosen, bounds):
    """Among the finalists that meet every limit with their full DRV, those whose working supply
    ties with the lowest; of them the first by standing. None when no finalist meets every limit."""
    good = []
    for candidate in chosen:
        if not candidate.measured or candidate.final_v_low_mv is None:
            continue
        candidate.misses = shortfalls(candidate, bounds)
        if not candidate.misses:
            good.append(candidate)
    if not good:
        return None
    best = min(banded(good, lambda c: c.final_v_low_mv), key=lambda c: standing(c, bounds))
    best.pick = True
    return best


# THE FAULT CATCHERS
# For each fault, the first candidate by the screen's order that meets every limit and
# catches the fault, outside the finalists, whose full DRV the pick has taken already. Its
# lowest write supply is bisected below the walk's step and its DRV is taken over the
# finalists' samples. They decide no pick.

RESOLUTION = 0.001  # V, the bisection's width at the end


def catchers(candidates, bounds):
    """{fault: candidate} of the faults that some candidate outside the finalists catches
    while meeting every limit."""
    found = {}
    for fault in FAULT_LIMITS:
        hit = [c for c in candidates if c.measured and not c.finalist
               and not shortfalls(c, bounds) and fault in caught(c, bounds)]
        if hit:
            found[fault] = min(hit, key=screened)
    return found


def bisect_written(brackets, written, resolution=RESOLUTION):
    """Each bracket {name: (low, high)} in V narrowed to within RESOLUTION, where the cell is
    written at high and not at low. written(points) gives {(name, supply): True or False}
    for a set of points."""
    def asked(points):
        found = written(points)
        for point in points:
            if not isinstance(found.get(point), bool):
                raise SizingError(f"{point[0]}: no answer, written or not, at {point[1]:g} V")
        return found

    brackets = dict(brackets)
    for name, (low, high) in brackets.items():
        if not high > low > 0:
            raise SizingError(f"{name}: no bracket from {low:g} to {high:g} V")
    ends = asked({(name, supply) for name, pair in brackets.items() for supply in pair})
    for name, (low, high) in brackets.items():
        if not ends[name, high]:
            raise SizingError(f"{name}: the bracket's top, {high:g} V, is not written")
        if ends[name, low]:
            raise SizingError(f"{name}: the bracket's foot, {low:g} V, is written")
    while True:
        middles = {name: round((low + high) / 2, 6) for name, (low, high) in brackets.items()
                   if high - low > resolution + 1e-9}
        if not middles:
            return brackets
        found = asked(set(middles.items()))
        for name, middle in middles.items():
            low, high = brackets[name]
            brackets[name] = (low, middle) if found[name, middle] else (middle, high)


def written_by_runs(cell, out, texts, workers, progress=None, asked=None):
    """written() for bisect_written on one cell, the names being corners; the keys of its
    runs are added to the set ASKED."""
    def written(points):
        jobs = [runner.Job("write_at", cell, corner, supply) for corner, supply in points]
        if asked is not None:
            asked.update(job.key for job in jobs)
        results = runner.run(jobs, out, texts, workers, progress)
        found = {}
        for job in jobs:
            figures, reason = results[job.key]
            if reason is not None:
                raise SizingError(f"{job.key}: {reason}")
            found[job.corner, job.supply] = figures["written"]
        return found
    return written


def write_vmin(candidate, written):
    """{corner: (not written, written)} in V: the write walk's last two steps at each corner,
    bisected."""
    brackets = {}
    for corner in CORNERS:
        lowest = candidate.corners["write_vmin_mv", corner]
        if lowest is None or math.isinf(lowest):
            raise SizingError(f"{label(candidate.cell)} has no write walk to bisect at {corner}")
        brackets[corner] = (round(lowest / 1000 - write.WALK_STEP, 6), round(lowest / 1000, 6))
    return bisect_written(brackets, written)


CATCHERS = "<!-- The table of the fault catchers below is written by snipcell.study.sizing (make sizing). -->"
CATCHERS_END = "<!-- End of the table of the fault catchers. -->"


def catcher_lines(rows, bisected, title):
    """The generated table of doc/sizing.md, section Faults: rows is [(what, candidate)] and
    bisected {what: write_vmin(candidate)}."""
    lines = [CATCHERS, "", f"Run: {title}.", "",
             "| cell | pull-up / pull-down / access | faulty read SNM mV | faulty write margin mV | write Vmin, walk, mV | "
             "write Vmin, bisected, mV | DRV, 40 samples, mV | working supply mV | leak nA |",
             "|---|---|---|---|---|---|---|---|---|"]
    for what, candidate in rows:
        figures, corner = candidate.figures, candidate.worst_corner
        zeros = bisected[what]
        worst_corner = max(zeros, key=lambda c: zeros[c][1])
        vmin = zeros[worst_corner][1] * 1000
        lines.append(
            f"| {what} | {label(candidate.cell)} | {figures['fault_read_mv']:.1f} {corner['fault_read_mv']} | "
            f"{figures['fault_write_mv']:.1f} {corner['fault_write_mv']} | "
            f"{figures['write_vmin_mv']:.0f} {corner['write_vmin_mv']} | {vmin:.1f} {worst_corner} | "
            f"{candidate.drv_full_mv:.1f} {candidate.drv_full_corner} | {max(vmin, candidate.drv_full_mv):.1f} | "
            f"{figures['leak_na']:.3f} {corner['leak_na']} |")
    return "\n".join(lines) + "\n"


def catcher_runs(candidates, best, bounds, out, texts, workers, progress=None):
    """[(what, candidate)] of the pick and each fault's catcher, their full DRV taken,
    {what: write_vmin(candidate)} and the keys of every run asked for."""
    rows = ([("pick", best)] if best is not None else []) + list(catchers(candidates, bounds).items())
    todo = [candidate for _, candidate in rows if candidate.drv_full_mv is None]
    jobs = {job.key: job for candidate in todo for job in final_jobs(candidate.cell)}
    results = runner.run(list(jobs.values()), out, texts, workers, progress)
    asked = set(jobs)
    for candidate in todo:
        collect_final(candidate, results)
        if candidate.drv_full_mv is None:
            raise SizingError(f"{label(candidate.cell)}: the full DRV failed ({candidate.failed[0]})")
        candidate.misses = shortfalls(candidate, bounds)
    bisected = {what: write_vmin(candidate, written_by_runs(candidate.cell, out, texts, workers, progress, asked))
                for what, candidate in rows}
    return rows, bisected, asked


# OUTPUT

def label(cell):
    return " / ".join(f"{w:g}/{l:g}" for _, w, l in cell)


def columns():
    names = ["grid", "pull_up_w", "pull_up_l", "pull_down_w", "pull_down_l", "access_w", "access_l", "area_um2", "bbox_um2",
             "refused", "failed"]
    for name in ("hold_mv", "read_mv", "read06_mv", "write_mv", "write_vmin_mv", "leak_na", "fault_read_mv", "fault_write_mv"):
        names += [f"{name}_{corner}" for corner in CORNERS] + [name, f"{name}_corner"]
        if name == "write_vmin_mv":
            names.append("write_walk_ends")
    return names + ["drv_tt_mv", "drv_full_mv", "drv_full_corner", "read_sigma_over_mean", "v_low_mv", "final_v_low_mv",
                    "misses", "faults_caught", "front", "finalist", "pick"]


def _number(value, digits):
    if value is None:
        return ""
    if math.isinf(value):
        return "none"
    return f"{value:.{digits}f}"


def row(candidate):
    values = {"grid": candidate.grid}
    for role, w, l in candidate.cell:
        values[f"{role}_w"], values[f"{role}_l"] = f"{w:g}", f"{l:g}"
    values["area_um2"] = _number(candidate.area_um2, 4)
    values["bbox_um2"] = _number(candidate.bbox_um2, 4)
    values["refused"] = candidate.refused or ""
    values["failed"] = " | ".join(candidate.failed)
    for (name, corner), value in candidate.corners.items():
        values[f"{name}_{corner}"] = _number(value, 4 if name == "leak_na" else 1)
    for name, value in candidate.figures.items():
        if name == "area_um2":
            continue
        values[name] = _number(value, 4 if name == "leak_na" else 1)
    for name, corner in candidate.worst_corner.items():
        values[f"{name}_corner"] = corner
    values["write_walk_ends"] = ", ".join(f"{corner} {why}" for corner, why in candidate.walk_ends.items())
    values["drv_full_mv"] = _number(candidate.drv_full_mv, 1)
    values["drv_full_corner"] = candidate.drv_full_corner or ""
    values["read_sigma_over_mean"] = _number(candidate.read_spread, 4)
    values["final_v_low_mv"] = _number(candidate.final_v_low_mv, 1)
    values["misses"] = " | ".join(candidate.misses) if candidate.measured else ""
    values["faults_caught"] = " | ".join(candidate.caught)
    for flag in ("front", "finalist", "pick"):
        values[flag] = "yes" if getattr(candidate, flag) else ""
    return values


def write_csv(candidates, path, title):
    buffer = io.StringIO()
    buffer.write(f"# {title}\n")
    writer = csv.DictWriter(buffer, columns(), lineterminator="\n")
    writer.writeheader()
    for candidate in candidates:
        writer.writerow(row(candidate))
    Path(path).write_text(buffer.getvalue())


SHOWN = 20  # candidates that meet every limit listed in the document
MARKER = "<!-- Everything below is written by snipcell.study.sizing (make sizing). -->"


def _sizes(candidate):
    return ["{:g}/{:g}".format(*candidate.size(role)) for role in ("pull_up", "pull_down", "access")]


def _supply(candidate):
    """The working supply, with the full DRV where it was run."""
    return candidate.figures["v_low_mv"] if candidate.final_v_low_mv is None else candidate.final_v_low_mv


def _caught_text(candidate):
    return ", ".join(candidate.caught) or "none"


def against(candidate, best, bounds):
    """What a candidate gives up against the pick: the rows it misses, else its working supply,
    leakage and bounding box beside the pick's."""
    if candidate.misses:
        return "misses " + "; ".join(candidate.misses)
    at = "with the full DRV" if candidate.final_v_low_mv is not None else "at the screen"
    pick_supply = best.final_v_low_mv if candidate.final_v_low_mv is not None else best.figures["v_low_mv"]
    return (f"meets every limit; working supply {_supply(candidate):.1f} mV {at} against the pick's {pick_supply:.1f}, "
            f"leakage {candidate.figures['leak_na']:.3f} against {best.figures['leak_na']:.3f} nA, bounding box "
            f"{candidate.bbox_um2:.3f} against {best.bbox_um2:.3f} um2")


def results_section(candidates, chosen, best, title, bounds):
    """The generated part of doc/sizing.md: the run, the candidates that meet every limit, the
    finalists, the pick and the faults on every grid."""
    measured = [c for c in candidates if c.measured]
    refused = [c for c in candidates if c.refused]
    failed = [c for c in candidates if c.failed]
    grids = list(dict.fromkeys(c.grid for c in candidates))
    eligible = sorted((c for c in measured if not c.misses), key=screened)
    counts = "; ".join(f"{name} {sum(c.grid == name for c in candidates)}" for name in grids)
    lines = [MARKER, "", "## Results", "", f"Run: {title}.", "",
             f"Grids: {counts}. Of {len(candidates)} candidates, {len(measured)} were measured, {len(refused)} were "
             f"refused by the layout generator and {len(failed)} have a failed run. "
             f"{sum(c.front for c in candidates)} are on the front, and {len(eligible)} measured candidates meet every "
             "limit. The table `doc/sizing.csv` holds every figure of every candidate at every corner.", ""]
    for candidate in refused:
        lines.append(f"- refused {label(candidate.cell)}: {candidate.refused}")
    for candidate in failed:
        lines.append(f"- failed {label(candidate.cell)}: {candidate.failed[0]}")
    if refused or failed:
        lines.append("")

    lines += ["![The front](sizing.png)", "",
              "### Candidates that meet every limit", "",
              f"The first {min(SHOWN, len(eligible))} by the working supply at the screen (with the DRV at tt), then "
              "area and leakage. Worst corner of each figure, sizes w/l in um, area by the outline.", "",
              "| grid | pull-up | pull-down | access | area um2 | hold mV | read mV | read 0.6 V mV | write mV | "
              "write Vmin mV | DRV tt mV | leak nA | working supply mV | faults caught |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for candidate in eligible[:SHOWN]:
        figures, corner = candidate.figures, candidate.worst_corner
        lines.append("| " + " | ".join([candidate.grid] + _sizes(candidate) + [
            f"{figures['area_um2']:.3f}", f"{figures['hold_mv']:.1f} {corner['hold_mv']}",
            f"{figures['read_mv']:.1f} {corner['read_mv']}", f"{figures['read06_mv']:.1f} {corner['read06_mv']}",
            f"{figures['write_mv']:.1f} {corner['write_mv']}",
            f"{_number(figures['write_vmin_mv'], 0)} {corner['write_vmin_mv']}", f"{figures['drv_tt_mv']:.1f}",
            f"{figures['leak_na']:.3f} {corner['leak_na']}", f"{figures['v_low_mv']:.1f}",
            str(len(candidate.caught))]) + " |")

    lowest = min((c.figures["v_low_mv"] for c in chosen), default=None)
    lines += ["", "### Finalists", ""]
    if lowest is not None:
        lines += [f"Every candidate that meets every limit and works at the screen below {lowest + TIE_MV:.1f} mV "
                  f"(the lowest, {lowest:.1f} mV, plus the tie band): {len(chosen)}. DRV over {len(FINAL_SEEDS)} "
                  f"samples at each of the five corners, read SNM sigma over mean over {len(FINAL_SEEDS)} samples at tt, "
                  "and the working supply taken again with that DRV.", ""]
    lines += ["| grid | pull-up / pull-down / access | DRV mV | read sigma/mean | working supply mV | faults caught | "
              "bounding box um2 | area um2 | leak nA | misses |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for candidate in sorted(chosen, key=lambda c: (_supply(c), c.figures["area_um2"])):
        figures = candidate.figures
        lines.append(f"| {candidate.grid} | {label(candidate.cell)} | {_number(candidate.drv_full_mv, 1)} "
                     f"{candidate.drv_full_corner or ''} | {_number(candidate.read_spread, 4)} | "
                     f"{_number(candidate.final_v_low_mv, 1)} | {len(candidate.caught)} | {candidate.bbox_um2:.3f} | "
                     f"{figures['area_um2']:.3f} | {figures['leak_na']:.3f} | {'; '.join(candidate.misses) or 'none'} |")
    if best is None:
        lines += ["", "Pick: none, no finalist meets every limit.", ""]
    else:
        good = [c for c in chosen if not c.misses and c.final_v_low_mv is not None]
        band = sorted(banded(good, lambda c: c.final_v_low_mv), key=lambda c: standing(c, bounds))
        floor = min(c.final_v_low_mv for c in good)
        lines += ["", f"Within the tie band of the lowest working supply with the full DRV ({floor:.1f} to below "
                  f"{floor + TIE_MV:.1f} mV), in the order of the pick (faults caught, bounding box, leakage):", ""]
        lines += [f"{k}. {label(c.cell)}: {c.final_v_low_mv:.1f} mV, faults caught: {_caught_text(c)}, bounding box "
                  f"{c.bbox_um2:.3f} um2, leakage {c.figures['leak_na']:.3f} nA" for k, c in enumerate(band, start=1)]
        lines += ["", f"Pick: {label(best.cell)}.", ""]

    lines += ["### Faults on the candidates", "",
              "Each fault is applied to every measured candidate (schematic, 1.2 V, five corners). Under each grid "
              "are listed its first three catchers that meet every limit, in the screen's order (working supply at "
              "the screen, area, leakage).", ""]
    for fault, (name, sound, what) in FAULT_LIMITS.items():
        least = getattr(bounds, sound)
        lines.append(f"- {fault} (faulty {what}, the row's limit {least:g} mV):")
        if best is not None:
            lines.append(f"  - on the pick: {best.figures[name]:.1f} mV ({best.worst_corner[name]}).")
        for grid_name in grids:
            here = [c for c in measured if c.grid == grid_name]
            if not here:
                continue
            hit = [c for c in here if fault in c.caught]
            lowest_fault = min(here, key=lambda c: c.figures[name])
            lines.append(f"  - grid {grid_name}: caught on {len(hit)} of {len(here)} candidates, "
                         f"{sum(not c.misses for c in hit)} of them meeting every limit. The lowest faulty {what} is "
                         f"{lowest_fault.figures[name]:.1f} mV ({lowest_fault.worst_corner[name]}) on "
                         f"{label(lowest_fault.cell)}, which "
                         + (f"{against(lowest_fault, best, bounds)}." if best is not None else
                            f"{'misses ' + '; '.join(lowest_fault.misses) if lowest_fault.misses else 'meets every limit'}."))
            for candidate in sorted((c for c in hit if not c.misses), key=screened)[:3]:
                lines.append(f"    - caught at {candidate.figures[name]:.1f} mV ({candidate.worst_corner[name]}) on "
                             f"{label(candidate.cell)}, which "
                             + (f"{against(candidate, best, bounds)}." if best is not None else "meets every limit."))
    return "\n".join(lines) + "\n"


def write_results(path, text):
    """Replace what follows the marker in doc/sizing.md; the text above it is kept."""
    runner.write_section(path, text, MARKER)


def plot(candidates, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    measured = [c for c in candidates if c.measured and not math.isinf(c.figures["v_low_mv"])]
    figure, axes = pyplot.subplots(1, 2, figsize=(11, 4.5))
    groups = [("measured", lambda c: True, "lightgrey", "o"),
              ("front", lambda c: c.front, "tab:blue", "o"),
              ("front, every limit met", lambda c: c.front and not c.misses, "tab:green", "o"),
              ("finalist", lambda c: c.finalist, "tab:orange", "s"),
              ("pick", lambda c: c.pick, "tab:red", "*")]
    for name, test, colour, marker in groups:
        chosen = [c for c in measured if test(c)]
        if not chosen:
            continue
        size = 140 if marker == "*" else 24
        axes[0].scatter([c.figures["area_um2"] for c in chosen], [c.figures["v_low_mv"] for c in chosen],
                        s=size, c=colour, marker=marker, label=name)
        axes[1].scatter([c.figures["write_mv"] for c in chosen], [c.figures["read_mv"] for c in chosen],
                        s=size, c=colour, marker=marker, label=name)
    axes[0].set_xlabel("cell area (um2)")
    axes[0].set_ylabel("lowest working supply, worst corner (mV)")
    axes[1].set_xlabel("write margin at 1.2 V, worst corner (mV)")
    axes[1].set_ylabel("read SNM at 1.2 V, worst corner (mV)")
    axes[1].legend(fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


# THE RUN

def study(out, doc, workers=None, benches=runner.BENCHES, log=print, grids=tuple(GRIDS)):
    started = time.time()
    bounds = limits()
    texts = {name: runner.bench_text(name, benches) for name in BENCHES}
    candidates = []
    for name, cell in grid(grids):
        area, box, reason = drawn(cell)
        candidates.append(Candidate(cell, area, reason, box, name))
    for candidate in candidates:
        if candidate.refused:
            log(f"refused {label(candidate.cell)}: {candidate.refused}")

    ran = []

    def progress(count, total, key, reason):
        ran.append(key)
        if reason or count % 250 == 0 or count == total:
            log(f"{count}/{total} {time.time() - started:.0f} s" + (f" failed {key}: {reason}" if reason else ""))

    jobs = {job.key: job for c in candidates if not c.refused for job in screen_jobs(c.cell)}
    workers = workers or runner.cores()
    log(f"screen: {len(candidates)} candidates, {len(jobs)} runs on {workers} workers")
    results = runner.run(list(jobs.values()), out, texts, workers, progress)
    for candidate in candidates:
        if not candidate.refused:
            collect(candidate, results)

    chosen = finalists(candidates, bounds)
    jobs = {job.key: job for c in chosen for job in final_jobs(c.cell)}
    log(f"finalists: {len(chosen)}, {len(jobs)} runs")
    results = runner.run(list(jobs.values()), out, texts, workers, progress)
    for candidate in chosen:
        collect_final(candidate, results)
    best = pick(chosen, bounds)
    rows, bisected, asked = catcher_runs(candidates, best, bounds, out, texts, workers, progress)
    log(f"fault catchers: {', '.join(f'{what} {label(c.cell)}' for what, c in rows)}")

    elapsed = time.time() - started
    total = len({job.key for c in candidates if not c.refused for job in screen_jobs(c.cell)} | set(jobs) | asked)
    title = (f"generated by snipcell.study.sizing (make sizing GRID='{' '.join(grids)}') on {time.strftime('%Y-%m-%d')} at commit {runner.commit()}; "
             f"{len(ran)} of its {total} bench runs were made in this call, on {workers} workers in "
             f"{elapsed / 60:.1f} min, and the rest were read from the record of earlier calls")
    doc = Path(doc)
    runner.write_section(doc / "sizing.md", catcher_lines(rows, bisected, title), CATCHERS, CATCHERS_END)
    write_csv(candidates, doc / "sizing.csv", title)
    write_results(doc / "sizing.md", results_section(candidates, chosen, best, title, bounds))
    plot(candidates, doc / "sizing.png", f"snipcell.study.sizing, {time.strftime('%Y-%m-%d')}, commit {runner.commit()}")
    failed = [c for c in candidates if c.failed]
    log(f"{len(candidates)} candidates, {sum(1 for c in candidates if c.refused)} refused, {len(failed)} with a failed run, "
        f"{sum(c.front for c in candidates)} on the front; pick {label(best.cell) if best else 'none'}; {elapsed:.0f} s")
    return candidates, best, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.sizing")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing", help="run folders and the record of runs")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="where the table, the front and the plot go")
    parser.add_argument("--workers", type=int, default=None, help="worker processes (default: the cores this process may use)")
    parser.add_argument("--grid", nargs="+", default=list(GRIDS), help=f"the grids to run (default: {' '.join(GRIDS)})")
    args = parser.parse_args(argv)
    try:
        _, best, failed = study(args.out, args.doc, args.workers, grids=tuple(args.grid))
    except (SizingError, runner.StudyError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    if failed or best is None:
        print(f"sizing: {len(failed)} candidates have a failed run; no pick" if best is None else
              f"sizing: {len(failed)} candidates have a failed run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
