import argparse
import dataclasses
import datetime
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from snipcell import spice
from snipcell.measure import post, snm, write
from snipcell.measure.post import MeasureError
from snipcell.study import fit, runner
from snipcell.study.runner import StudyError

ROOT = runner.ROOT
EXTRACTED = ROOT / "build" / "extracted" / "bitcell6t.spice"
OUT = ROOT / "build" / "study"

# SUPPLY GRID
TOP = 1.2  # V
STEP = 0.02
FLOOR = 0.18
FIGURES = ("hold", "read", "write")
SAMPLES = 100
SEED = 1  # sample i of a run is drawn with seed SEED + i
BATCH = 10  # samples a process
POINTS = 500  # steps of a forced sweep, 0.05 mV of hold SNM from the bench's 1000
WRITE_TOP = 1.0  # the wordline's top, as a share of VDD; a margin below 0 counts 0
SAVED = {"hold": "v(xdut.q) v(xdut.qb) v(vdd)", "read": "v(xdut.q) v(xdut.qb) v(vdd)",
         "write": "v(wl) v(xdut.q) v(xdut.qb) v(vdd)"}
SUMMARY = ("supply_v", "figure", "mean_mv", "sigma_mv", "worst_mv", "worst_seed", "at_zero", "samples")


def grid(top=TOP, step=STEP, floor=FLOOR):
    """The supplies of a sweep, from the top down."""
    count = round((top - floor) / step) + 1
    return tuple(round(top - k * step, 6) for k in range(count))


@dataclasses.dataclass(frozen=True)
class Job:
    figure: str
    corner: str
    seeds: tuple
    supplies: tuple

    @property
    def key(self):
        return f"{self.corner}/{self.figure}_{self.seeds[0]}-{self.seeds[-1]}"


def jobs(figures, corners, samples=SAMPLES, seed=SEED, supplies=None, batch=BATCH):
    supplies = tuple(supplies or grid())
    seeds = [seed + index for index in range(samples)]
    return [Job(figure, corner, tuple(seeds[start:start + batch]), supplies)
            for corner in corners for figure in figures for start in range(0, samples, batch)]


# DECKS

def extracted(path=EXTRACTED):
    """The .subckt bitcell6t of the extracted netlist, with its storage nets."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise StudyError(f"{path} is missing; make extracted runs signoff extract on the bitcell") from None
    found = re.search(r"^\.subckt bitcell6t .*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise StudyError(f"{path} holds no .subckt bitcell6t ... .ends")
    cell = found.group(0)
    devices = re.findall(r"^x\S*\s.*\bsg13_lv_(?:n|p)mos\b", cell, re.M | re.I)
    nets = set(cell.split())
    if len(devices) != 6 or not {"q", "qb"} <= nets:
        raise StudyError(f"{path}: the bitcell holds {len(devices)} MOS devices, or lacks the nets q and qb")
    return cell


def circuit(bench, cell, corner, figure, mismatch=True, params=""):
    """The bench's circuit without its control, the extracted cell in place of the
    schematic's, the kit's models at the corner (with mismatch unless told otherwise),
    the .param lines of PARAMS, and only the forced and probed nets saved."""
    body = bench.split("\n", 1)[1]
    body, controls = re.subn(r"^\.control\b.*?^\.endc\b[^\n]*\n?", "", body, flags=re.M | re.S)
    body = re.sub(r"^\.csparam\b[^\n]*\n", "", body, flags=re.M)
    body, cells = re.subn(r"^\.subckt bitcell6t .*?^\.ends\b[^\n]*$", lambda _: cell, body, flags=re.M | re.S)
    if controls != 1 or cells != 1:
        raise StudyError(f"the {figure} bench holds {controls} control blocks and {cells} bitcells, not 1 and 1")
    return (f"* {figure} bench, extracted bitcell, {corner}\n{spice.models(corner, mismatch=mismatch)}"
            f".param vdd={TOP:g}\n{params}.save {SAVED[figure]}\n{body}")


# Each sample is a file of its own with its .option seed, sourced in turn. ngspice draws
# the sample as it reads the file and applies the seed again at every reset, so
# alterparam and reset keep the sample along the supply; a setseed before source would
# not (a reset then draws anew). The run's own sample i is drawn with seed SEED + i, so a
# sample gives the same figures in a batch as alone.
def sample_file(seed):
    return f"* sample {seed}\n.option seed={seed}\n.include circuit.cir\n.end\n"


# One sample's walk down the supplies, once the sample is in; the spread sets its sample
# with alterparam and uses this alone.
STEPS = """\
let k = 0
while k < {count}
  let supply = supplies[k]
  alterparam vdd = $&supply
  reset
  let increment = supply / {points}
{sweeps}
  destroy all
  setplot const
  let k = k + 1
end
"""
WALK = "source sample_{seed}.cir\n" + STEPS + "remcirc\n"
SNM_SWEEPS = """\
  alter rq = 1m
  alter rqb = 1e15
  dc vforce 0 $&supply $&increment
  wrdata s{seed}/sweep_q_$&k v(xdut.q) v(xdut.qb) v(vdd)
  alter rq = 1e15
  alter rqb = 1m
  dc vforce 0 $&supply $&increment
  wrdata s{seed}/sweep_qb_$&k v(xdut.q) v(xdut.qb) v(vdd)"""
WRITE_SWEEP = """\
  let high = {top} * supply
  dc vwl 0 $&high $&increment
  wrdata s{seed}/sweep_write_$&k v(wl) v(xdut.q) v(xdut.qb) v(vdd)"""


def control(job):
    """The batch deck: every sample of the job in turn, each walked down the supplies."""
    sweeps = WRITE_SWEEP.replace("{top}", f"{WRITE_TOP:g}") if job.figure == "write" else SNM_SWEEPS
    lines = [f"* {job.figure} sweep at {job.corner}, seeds {job.seeds[0]} to {job.seeds[-1]}", ".control",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"let supplies = vector({max(2, len(job.supplies))})"]
    # A vector of one value is a scalar, which cannot be indexed, so the list has two places at least
    lines += [f"let supplies[{k}] = {supply:g}" for k, supply in enumerate(job.supplies)]
    for seed in job.seeds:
        walk = WALK.replace("{sweeps}", sweeps)
        lines.append(walk.format(seed=seed, count=len(job.supplies), points=POINTS))
    return "\n".join(lines + [".endc", ".end", ""])


def files(job, texts):
    """{name: text} of every file of a job's run folder but run.sp."""
    found = {"circuit.cir": circuit(texts[job.figure], texts["cell"], job.corner, job.figure)}
    found.update({f"sample_{seed}.cir": sample_file(seed) for seed in job.seeds})
    return found


def build(job, texts):
    """The whole of a job's input, for the record's digest."""
    return control(job) + "".join(f"\n** {name}\n{text}" for name, text in sorted(files(job, texts).items()))


def texts(benches=runner.BENCHES, cell=EXTRACTED):
    found = {figure: runner.bench_text(figure, benches) for figure in FIGURES}
    found["cell"] = extracted(cell)
    return found


# MEASURES

def snm_walk(folder, supplies):
    """SNM (mV) at each supply of a hold or read walk, data states followed from the top."""
    results = snm.follow(snm.read_walk(folder))
    found = [result.supply for result in results]
    if len(found) != len(supplies) or not np.allclose(found, supplies, rtol=0, atol=1e-6):
        raise MeasureError(f"{folder}: the walk took {len(found)} butterflies, not one at each of {len(supplies)} supplies")
    return [result.snm * 1e3 for result in results]


def write_walk(folder, supplies):
    """Write margin (mV) at each supply, 0 where the cell loses its state or is not written."""
    found, count = post.numbered(folder, re.compile(r"sweep_write_(\d+)$"), "sweep_write_K")
    if count != len(supplies):
        raise MeasureError(f"{folder}: {count} write sweeps, not {len(supplies)}")
    values = []
    for k, supply in enumerate(supplies):
        path = found[(k,)]
        try:
            result = write.study_margin(*post.table(path, write.HEADER).T, top=WRITE_TOP)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        if abs(result.supply - supply) > write.SLACK:
            raise MeasureError(f"{path}: the sweep is at {result.supply:g} V, not {supply:g} V")
        values.append(result.margin * 1e3)
    return values


def measure(job, folder):
    walk = write_walk if job.figure == "write" else snm_walk
    return {str(seed): walk(Path(folder) / f"s{seed}", job.supplies) for seed in job.seeds}


def run_job(job, texts, work):
    """One batch in its own folder: (key, figures, None) or (key, None, reason). The folder
    is removed once its figures are in, and kept when the job failed."""
    folder = Path(work) / job.key
    if folder.exists():
        shutil.rmtree(folder)
    try:
        for seed in job.seeds:
            (folder / f"s{seed}").mkdir(parents=True)
        done = spice.execute(control(job), folder, files(job, texts), peak=True)
        figures = {"values": measure(job, folder), "peak_kib": done.peak_kib}
    except (spice.SpiceError, MeasureError, StudyError) as error:
        return job.key, None, str(error)
    shutil.rmtree(folder)
    return job.key, figures, None


def sweep(jobs, out, texts, workers=None, progress=None):
    """Run the jobs; {key: figures}, or StudyError naming the failed jobs."""
    results = runner.run(jobs, out, texts, workers, progress, build=build, execute=run_job)
    failed = {key: reason for key, (figures, reason) in results.items() if reason is not None}
    if failed:
        first = next(iter(failed.items()))
        raise StudyError(f"{len(failed)} of {len(results)} batches failed, first {first[0]}: {first[1]}")
    return {key: figures for key, (figures, _) in results.items()}


# SECOND SIMULATION

@dataclasses.dataclass(frozen=True)
class Zero:
    low: float  # V, the highest supply found at 0
    high: float  # V, the lowest supply found above 0
    steps: int  # runs made


def bisect(value_at, low, high, resolution):
    """Bisection between high, where value_at(supply) is above 0, and low, where it is 0,
    until the two lie within resolution."""
    if not high > low > 0 or not resolution > 0:
        raise StudyError(f"no bracket from {low:g} to {high:g} V at a resolution of {resolution:g} V")
    if not value_at(high) > 0:
        raise StudyError(f"the bracket's top, {high:g} V, reads 0")
    if value_at(low) > 0:
        raise StudyError(f"the bracket's foot, {low:g} V, reads above 0")
    count = max(0, math.ceil(math.log2((high - low) / resolution)))
    for _ in range(count):
        middle = round((low + high) / 2, 6)
        if value_at(middle) > 0:
            high = middle
        else:
            low = middle
    return Zero(low, high, count + 2)


def zero_supply(figure, corner, seed, texts, work, resolution=0.001, progress=None):
    """Where one sample's figure reaches 0, each supply taken as the sweep takes it, walked
    down from the top. The walk goes on below the sweep's floor in the same steps to find
    the bracket, and then bisects within it."""
    extended = grid(floor=STEP)
    runs = [0]

    def values(supplies):
        key, figures, reason = run_job(Job(figure, corner, (seed,), supplies), texts, work)
        if reason is not None:
            raise StudyError(reason)
        runs[0] += 1
        return figures["values"][str(seed)]

    def value_at(supply):
        supply = round(supply, 6)
        value = values(tuple(s for s in extended if s > supply + 1e-9) + (supply,))[-1]
        if progress:
            progress(supply, value)
        return value

    walk = values(extended)
    zeros = [k for k, value in enumerate(walk) if value <= 0]
    if not zeros:
        raise StudyError(f"sample {seed} keeps its {figure} figure above 0 down to {extended[-1]:g} V")
    if zeros[0] == 0:
        raise StudyError(f"sample {seed} reads 0 at the top")
    found = bisect(value_at, extended[zeros[0]], extended[zeros[0] - 1], resolution)
    return dataclasses.replace(found, steps=runs[0])


# STATISTICS

def samples(jobs, results, figure, corner):
    """{seed: [mV at each supply]} of one figure at one corner."""
    found = {}
    for job in jobs:
        if job.figure == figure and job.corner == corner:
            found.update({int(seed): values for seed, values in results[job.key]["values"].items()})
    return found


def statistics(values, supplies):
    """Rows of the run table for one figure: mean, sigma, worst with its seed, and the
    count at 0, at each supply. values is {seed: [mV at each supply]}."""
    if len(values) < 2:
        raise StudyError("a sigma needs at least two samples")
    seeds = sorted(values)
    if any(len(values[seed]) != len(supplies) for seed in seeds):
        raise StudyError("a sample lacks a value at some supply")
    table = np.array([values[seed] for seed in seeds], dtype=float)
    rows = []
    for k, supply in enumerate(supplies):
        column = table[:, k]
        worst = int(np.argmin(column))
        rows.append({"supply_v": supply, "mean_mv": float(column.mean()), "sigma_mv": float(column.std(ddof=1)),
                     "worst_mv": float(column[worst]), "worst_seed": seeds[worst],
                     "at_zero": int(np.count_nonzero(column <= fit.ZERO)), "samples": len(seeds)})
    return rows


def run_name(corner, samples, seed):
    return f"{corner}-n{samples}-seed{seed}"


def write_rows(path, title, columns, rows):
    """A run table: the title line, the header of COLUMNS, and each row of strings."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"# {title}", ",".join(columns)] + [",".join(row) for row in rows]) + "\n")


def write_table(path, rows_by_figure, title):
    write_rows(path, title, SUMMARY, ([f"{row['supply_v']:.3f}", figure, f"{row['mean_mv']:.4f}", f"{row['sigma_mv']:.4f}",
                                       f"{row['worst_mv']:.4f}", str(row["worst_seed"]), str(row["at_zero"]),
                                       str(row["samples"])]
                                      for figure, rows in rows_by_figure.items() for row in rows))


TITLE = re.compile(r"^# run (\S+): .*? at (\w+), .*?, seed (\d+) .*?, N = (\d+),")


@dataclasses.dataclass(frozen=True)
class Table:
    title: str
    name: str
    corner: str
    seed: int
    samples: int
    supplies: tuple  # V, from the top down
    rows: dict  # {figure: {column: np.ndarray over supplies}}

    def curve(self, figure, column="worst_mv"):
        if figure not in self.rows:
            raise StudyError(f"run {self.name} holds no {figure} rows")
        return np.array(self.supplies), self.rows[figure][column]


def table_lines(path, title, columns, names):
    """The lines of a run table and the match of its first line with TITLE; StudyError when
    it is missing, has no row, or its first line or header is not as written (NAMES says
    what the first line must name)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: cannot read the run table ({error.strerror})") from None
    if len(lines) < 3:
        raise StudyError(f"{path}: the run table has {len(lines)} lines, too few for a title, a header and a row")
    found = title.match(lines[0])
    if not found:
        raise StudyError(f"{path}:1: the first line does not name {names}")
    if tuple(lines[1].split(",")) != columns:
        raise StudyError(f"{path}:2: the header is not {','.join(columns)}")
    return lines, found


def read_table(path):
    """A run table written by write_table; StudyError when it is missing or garbled."""
    path = Path(path)
    lines, title = table_lines(path, TITLE, SUMMARY, "the run, corner, seed and N")

    found = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(SUMMARY) or fields[1] not in FIGURES:
            raise StudyError(f"{path}:{number}: not a row of {len(SUMMARY)} fields with a figure of {', '.join(FIGURES)}")
        try:
            values = [float(field) for field in fields[2:5]]
            counts = [int(field) for field in fields[5:]]
            supply = float(fields[0])
        except ValueError:
            raise StudyError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in [supply, *values]):
            raise StudyError(f"{path}:{number}: a value is not a number")
        found.setdefault(fields[1], []).append((supply, *values, *counts))

    name, corner, seed, samples = title.groups()
    supplies = None
    rows = {}
    for figure, entries in found.items():
        entries = np.array(entries, dtype=float)
        if supplies is None:
            supplies = tuple(entries[:, 0])
        if tuple(entries[:, 0]) != supplies or np.any(np.diff(entries[:, 0]) >= 0):
            raise StudyError(f"{path}: the {figure} rows do not walk down the supplies of the first figure")
        if np.any(entries[:, 6] != int(samples)):
            raise StudyError(f"{path}: a {figure} row counts other than N = {samples} samples")
        rows[figure] = dict(zip(SUMMARY[2:], entries[:, 1:].T))
    missing = [figure for figure in FIGURES if figure not in rows]
    if missing:
        raise StudyError(f"{path}: the run table holds no {', '.join(missing)} rows")
    return Table(lines[0][2:], name, corner, int(seed), int(samples), supplies, rows)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.sweep",
                                     description="Hold SNM, read SNM and write margin of the extracted bitcell "
                                                 "over the supply, with mismatch samples.")
    parser.add_argument("--corners", nargs="+", default=["tt"], choices=spice.CORNERS)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--workers", type=int, default=None, help="default: one a core")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("a sigma needs at least two samples")

    supplies = grid()
    todo = jobs(FIGURES, arguments.corners, arguments.samples, arguments.seed, supplies)
    start = datetime.datetime.now()
    source = runner.commit()

    made = []

    def progress(count, total, key, reason):
        made.append(key)
        print(f"[{count}/{total}] {key}" + (f" failed: {reason}" if reason else ""), flush=True)

    try:
        results = sweep(todo, arguments.out, texts(), arguments.workers, progress)
    except StudyError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    minutes = (datetime.datetime.now() - start).total_seconds() / 60
    workers = arguments.workers or runner.cores()
    peak = max(figures["peak_kib"] for figures in results.values()) / 1024
    recorded = " and read the others from the record" if len(made) < len(todo) else ""

    for corner in arguments.corners:
        name = run_name(corner, arguments.samples, arguments.seed)
        last = arguments.seed + arguments.samples - 1
        title = (f"run {name}: snipcell.study.sweep on the extracted bitcell at {corner}, 27 C, seed {arguments.seed} "
                 f"(samples drawn with seeds {arguments.seed} to {last}), N = {arguments.samples}, "
                 f"{len(supplies)} supplies from {supplies[-1]:g} to {supplies[0]:g} V, commit {source}, "
                 f"{start:%Y-%m-%d}; this call ran {len(made)} of its {len(todo)} batches ({BATCH} samples each, all corners) in "
                 f"{minutes:.1f} min on {workers} workers{recorded}, ngspice peak {peak:.0f} MiB a process")
        rows = {figure: statistics(samples(todo, results, figure, corner), supplies) for figure in FIGURES}
        path = arguments.out / name / "sweep.csv"
        write_table(path, rows, title)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
