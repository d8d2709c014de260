import argparse
import dataclasses
import datetime
import math
import re
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from snipcell import spice
from snipcell.measure import snm
from snipcell.measure.post import MeasureError
from snipcell.study import fit, runner, sweep
from snipcell.study.runner import StudyError

OUT = sweep.OUT
CORNER = "tt"  # nominal models at this corner, no mismatch of the kit's

# SPREAD LEVELS
LEVELS = tuple(range(20, 151, 10))  # chi = 3 sigma of every threshold, mV
FULL = (20, 50, 150)  # levels also swept over the whole 0.18 to 1.2 V grid, for the plots
SAMPLES = 100
DEVICES = ("MPU1", "MPD1", "MPG1", "MPU2", "MPD2", "MPG2")  # the schematic's names, in a row's order

# KIT-MATCHED LAW
# Threshold sigma of the kit's mismatch models as A / sqrt(W L) ("snip-cell: architecture",
# section 12; the kit's delvto_mm of sg13_lv_nmos and sg13_lv_pmos), each device at its own sigma.
PELGROM = {"nmos": 3.9, "pmos": 2.2}  # mV um
KIT_SEED = 7


@dataclasses.dataclass(frozen=True)
class Law:
    """Independent normal threshold shifts, one a device, with one numpy seed."""
    name: str
    sigmas: tuple  # mV, in the order of DEVICES
    seed: int

    def draws(self, samples):
        """(samples, 6) threshold shifts in mV: row i is sample i, the same for a seed."""
        if samples < 1:
            raise StudyError("a law draws at least one sample")
        generator = np.random.default_rng(self.seed)
        return generator.standard_normal((samples, len(DEVICES))) * np.array(self.sigmas, dtype=float)


def level(chi):
    """The law of a spread level: sigma = chi / 3 at every device, drawn with seed chi (mV)."""
    if not (isinstance(chi, int) and chi >= 0):
        raise StudyError(f"a spread level is a whole number of mV at or above 0, not {chi!r}")
    return Law(f"chi{chi}", (chi / 3,) * len(DEVICES), chi)


def matched(chi):
    """The name of the uniform level at a law's chi (mV), rounded to a whole mV."""
    return f"chi{round(chi)}"


def kit_law(sizes):
    """The law with each device's sigma from the kit's mismatch, for sizes {name: (kind, w, l)} in um."""
    sigmas = []
    for name in DEVICES:
        kind, w, l = sizes[name]
        sigmas.append(round(PELGROM[kind] / math.sqrt(w * l), 4))
    return Law("kit", tuple(sigmas), KIT_SEED)


# THE KIT'S OWN THRESHOLD SPREAD
# Each device size of the cell alone under the kit's mismatch models at Vds = 50 mV: the
# gate voltage at a constant current of 100 nA x W/L (near threshold) and of 1 nA x W/L
# (below it, where the cell's v0 lies), on log current, and the current at Vgs = 1.2 V,
# over fixed-seed samples, one file a sample under .option seed as in the sweep.
DEVICE_DECK = """\
* {name}: sg13_lv_{kind} w={w:g}u l={l:g}u alone, the kit's mismatch at {corner}
{models}X1 d g s s sg13_lv_{kind} w={w:g}u l={l:g}u
vd d 0 {vd}
vg g 0 0
vs s 0 {vs}
"""
CONSTANTS = {"near": 100e-9, "below": 1e-9}  # A, times W/L
LINEAR = 0.05  # V, drain to source
GATE = 1.2  # V, the gate's sweep from its source


def device_deck(name, kind, w, l, seeds):
    """(control, files) of one device size over the seeds: the gate swept 0 to 1.2 V from its source."""
    if kind == "nmos":
        circuit = DEVICE_DECK.format(name=name, kind=kind, w=w, l=l, corner=CORNER, vd=LINEAR, vs=0,
                                     models=spice.models(CORNER, mismatch=True))
        sweep_line = f"dc vg 0 {GATE:g} 0.002"
    else:
        circuit = DEVICE_DECK.format(name=name, kind=kind, w=w, l=l, corner=CORNER, vd=GATE - LINEAR, vs=GATE,
                                     models=spice.models(CORNER, mismatch=True))
        sweep_line = f"dc vg {GATE:g} 0 -0.002"
    files = {"circuit.cir": circuit + ".end\n"}
    lines = [f"* {name} over seeds {seeds[0]} to {seeds[-1]}", ".control", "set wr_singlescale", "option numdgt=9"]
    for seed in seeds:
        files[f"sample_{seed}.cir"] = sweep.sample_file(seed)
        lines += [f"source sample_{seed}.cir", sweep_line, f"wrdata device_{seed} i(vd)", "destroy all", "remcirc"]
    return "\n".join(lines + [".endc", ".end", ""]), files


def threshold(gate, current, w, l, kind, constant):
    """Gate-to-source voltage (V, a magnitude) at a constant current times W/L, on log current."""
    gate, current = np.asarray(gate, dtype=float), np.abs(np.asarray(current, dtype=float))
    overdrive = gate if kind == "nmos" else GATE - gate
    order = np.argsort(overdrive)
    overdrive, current = overdrive[order], current[order]
    target = constant * w / l
    if not (current[0] < target < current[-1]) or np.any(np.diff(current) <= 0):
        raise MeasureError(f"the current does not rise through {target:.3g} A over the sweep")
    return float(np.interp(np.log(target), np.log(current), overdrive))


def kit_devices(cell_sizes, samples, seed, work):
    """{"MPD", "MPG" or "MPU": {"kind", "w", "l", "samples", "sigma_vt_near_mv", "sigma_vt_below_mv",
    "pelgrom_mv", "sigma_current"}} of the cell's three device sizes under the kit's mismatch."""
    found = {}
    for name in ("MPD1", "MPG1", "MPU1"):
        kind, w, l = cell_sizes[name]
        seeds = tuple(range(seed, seed + samples))
        folder = Path(work) / f"device_{name}"
        if folder.exists():
            shutil.rmtree(folder)
        control, files = device_deck(name, kind, w, l, seeds)
        try:
            spice.execute(control, folder, files)
        except spice.SpiceError as error:
            raise StudyError(str(error)) from None
        thresholds, currents = {key: [] for key in CONSTANTS}, []
        for each in seeds:
            try:
                table = np.loadtxt(folder / f"device_{each}")
            except (OSError, ValueError):
                raise StudyError(f"{folder}/device_{each} is missing or garbled") from None
            if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] != 601:
                raise StudyError(f"{folder}/device_{each} is not a 601-point sweep of one current")
            try:
                for key, constant in CONSTANTS.items():
                    thresholds[key].append(threshold(table[:, 0], table[:, 1], w, l, kind, constant))
            except MeasureError as error:
                raise StudyError(f"{folder}/device_{each}: {error}") from None
            currents.append(abs(table[-1, 1]))
        shutil.rmtree(folder)
        found[name[:3]] = {"kind": kind, "w": w, "l": l, "samples": samples,
                           **{f"sigma_vt_{key}_mv": float(np.std(values, ddof=1) * 1e3)
                              for key, values in thresholds.items()},
                           "pelgrom_mv": PELGROM[kind] / math.sqrt(w * l),
                           "sigma_current": float(np.std(currents, ddof=1) / np.mean(currents))}
    return found


# The kit's mismatch against the kit law at one supply, over many samples: the worst of 100
# samples is one draw, so the two laws are compared on their spread at a supply just above
# the kit sweep's read v0 (0.275 V at tt), where every sample is above 0.
COMPARE = ("read", 0.3, 1000)  # figure, supply V, samples


def compare(texts, laws, out, workers=None, progress=None, figure=COMPARE[0], supply=COMPARE[1],
            samples=COMPARE[2], batch=50):
    """{name: (mean, sigma, 1% quantile, worst, worst sample) mV} of the figure at one supply
    under the kit's mismatch (seeds 1 to SAMPLES, the sweep's draws) and under each law."""
    mismatch = [sweep.Job(figure, CORNER, tuple(range(start, min(start + batch, samples + 1))), (supply,))
                for start in range(1, samples + 1, batch)]
    found = {"kit mismatch": finished(runner.run(mismatch, out, texts, workers, progress, build=sweep.build,
                                                 execute=sweep.run_job))}
    for law in laws:
        jobs = batches(figure, law.name, law.draws(samples), (supply,), "window", batch=batch)
        found[law.name] = finished(runner.run(jobs, out, texts, workers, progress, build=build, execute=run_job))
    return {name: summary(results) for name, results in found.items()}


def summary(results):
    """(mean, sigma, 1% quantile, worst, worst sample) of the first value of every sample of
    the batches' results."""
    values = [(figures["values"][index][0], int(index)) for figures in results.values() for index in figures["values"]]
    if len(values) < 2:
        raise StudyError("a sigma needs at least two samples")
    column = np.array([value for value, _ in values])
    worst = min(values)
    return float(column.mean()), float(column.std(ddof=1)), float(np.quantile(column, 0.01)), worst[0], worst[1]


# NETLIST EDIT
# Every transistor's gate is moved to a node of its own, driven from the gate's net
# through a voltage source. A threshold shift dvt (magnitude) is a source of -dvt at an
# nmos and +dvt at a pmos, so that dvt > 0 makes either device weaker.
DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(n|p)mos(\s.*)?$", re.I)
PASSIVE = re.compile(r"^[cr]\S*\s+\S+\s+\S+\s+\S+", re.I)


def param(name):
    return f"dvt_{name.lower()}"


def devices(cell):
    """{schematic name: (line number, kind, w, l)} of the cell's six transistors, named by the
    storage node each drives; StudyError for a garbled line or a cell that is not a 6T latch."""
    lines = cell.strip().splitlines()
    if not lines or not re.match(r"^\.subckt\s+\S+", lines[0], re.I) or not re.match(r"^\.ends\b", lines[-1], re.I):
        raise StudyError("the cell is not one .subckt ... .ends block")
    found = {}
    for number, line in enumerate(lines[1:-1], start=2):
        text = line.strip()
        if not text or text.startswith("*") or PASSIVE.match(text):
            continue
        device = DEVICE.match(text)
        if not device:
            raise StudyError(f"line {number} of the cell is no transistor, capacitor or resistor: {text[:60]}")
        _, drain, gate, source, _, polarity, rest = device.groups()
        kind = f"{polarity.lower()}mos"
        ends = {drain.lower(), source.lower()}
        storage = ends & {"q", "qb"}
        if len(storage) != 1:
            raise StudyError(f"line {number}: the transistor touches {len(storage)} storage nodes, not 1")
        role = "MPG" if gate.lower() == "wl" else ("MPD" if kind == "nmos" else "MPU")
        name = role + ("1" if storage == {"q"} else "2")
        sizes = dict(re.findall(r"\b([wl])=([\d.]+)u\b", rest or "", re.I))
        if name in found or len(sizes) != 2:
            raise StudyError(f"line {number}: a second {name}, or no w= and l= in um")
        found[name] = (number - 1, kind, float(sizes["w"]), float(sizes["l"]))
    if not found:
        raise StudyError("the cell holds no transistor")
    if sorted(found) != sorted(DEVICES):
        raise StudyError(f"the cell's transistors are {', '.join(sorted(found))}, not {', '.join(DEVICES)}")
    return found


def gated(cell):
    """The cell with one voltage source in series with every transistor's gate."""
    lines = cell.strip().splitlines()
    nets = {word.lower() for word in cell.split()}
    for name, (number, kind, _, _) in devices(cell).items():
        node = f"vtg_{name.lower()}"
        if node in nets:
            raise StudyError(f"the cell already has a net {node}")
        words = lines[number].split()
        gate = words[2]
        words[2] = node
        sign = "-" if kind == "nmos" else ""
        lines[number] = " ".join(words) + f"\nVvt_{name.lower()} {node} {gate} {{{sign}{param(name)}}}"
    return "\n".join(lines)


def sizes(cell):
    return {name: (kind, w, l) for name, (_, kind, w, l) in devices(cell).items()}


# DECKS

# A probe takes each supply on its own in coarse sweeps; a window and a full sweep walk
# down the supplies in the sweep's steps, data states followed.
PARTS = {"probe": 50, "window": sweep.POINTS, "full": sweep.POINTS}  # steps a sweep


@dataclasses.dataclass(frozen=True)
class Job:
    figure: str
    law: str
    samples: tuple  # ((index, (dvt of each of DEVICES, mV)), ...)
    supplies: tuple  # V, from the top down
    part: str  # of PARTS

    @property
    def key(self):
        first, last = self.samples[0][0], self.samples[-1][0]
        return f"{self.law}/{self.figure}_{self.part}_{self.supplies[0]:g}-{self.supplies[-1]:g}_{first}-{last}"

    @property
    def walk(self):
        return self.part != "probe"

    @property
    def points(self):
        return PARTS[self.part]


def batches(figure, law, draws, supplies, part, batch=sweep.BATCH):
    if part not in PARTS:
        raise StudyError(f"no part '{part}'; the parts are {', '.join(PARTS)}")
    rows = tuple((index, tuple(round(float(value), 4) for value in row)) for index, row in enumerate(draws))
    return [Job(figure, law, rows[start:start + batch], tuple(supplies), part)
            for start in range(0, len(rows), batch)]


PARAMS = "".join(f".param {param(name)}=0\n" for name in DEVICES)


def circuit(texts, figure):
    return sweep.circuit(texts[figure], gated(texts["cell"]), CORNER, figure, mismatch=False, params=PARAMS)


def control(job):
    """Every sample of the job in turn, its six sources set, walked down the supplies."""
    if job.figure == "write":
        sweeps = sweep.WRITE_SWEEP.replace("{top}", f"{sweep.WRITE_TOP:g}")
    else:
        sweeps = sweep.SNM_SWEEPS
    walk = sweep.STEPS.replace("{sweeps}", sweeps)
    lines = [f"* {job.figure} at {job.law}, samples {job.samples[0][0]} to {job.samples[-1][0]}", ".control",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"let supplies = vector({max(2, len(job.supplies))})"]
    lines += [f"let supplies[{k}] = {supply:g}" for k, supply in enumerate(job.supplies)]
    for index, values in job.samples:
        lines.append(f"* sample {index}")
        lines += [f"alterparam {param(name)} = {value * 1e-3:.7g}" for name, value in zip(DEVICES, values)]
        lines.append(walk.format(seed=index, count=len(job.supplies), points=job.points))
    return "\n".join(lines + [".endc", ".end", ""])


def deck(job, texts):
    return circuit(texts, job.figure) + control(job)


# MEASURES

def each_alone(folder, supplies):
    """SNM (mV) at each supply taken on its own: the outermost two stable crossings are the
    data states, and a butterfly with fewer than two reads 0."""
    butterflies = snm.read_walk(folder)
    found = [butterfly.supply for butterfly in butterflies]
    if len(found) != len(supplies) or not np.allclose(found, supplies, rtol=0, atol=1e-6):
        raise MeasureError(f"{folder}: {len(found)} butterflies, not one at each of {len(supplies)} supplies")
    return [snm.measure(butterfly).snm * 1e3 for butterfly in butterflies]


def measure(job, folder):
    if job.figure == "write":
        walk = sweep.write_walk
    else:
        walk = sweep.snm_walk if job.walk else each_alone
    return {str(index): walk(Path(folder) / f"s{index}", job.supplies) for index, _ in job.samples}


def run_job(job, texts, work):
    """One batch in its own folder: (key, figures, None) or (key, None, reason)."""
    folder = Path(work) / job.key
    if folder.exists():
        shutil.rmtree(folder)
    try:
        for index, _ in job.samples:
            (folder / f"s{index}").mkdir(parents=True)
        done = spice.execute(deck(job, texts), folder, peak=True)
        figures = {"values": measure(job, folder), "peak_kib": done.peak_kib}
    except (spice.SpiceError, MeasureError, StudyError) as error:
        return job.key, None, str(error)
    shutil.rmtree(folder)
    return job.key, figures, None


def build(job, texts):
    return deck(job, texts)


# FIT WINDOW
# A level's fit reads the supplies just above the zero of its worst sample. That zero is
# found first, by bisection on the 20 mV grid carried down to 0.02 V: every sample is taken
# at each probed supply on its own, in coarse sweeps, and the worst decides. The WINDOW grid
# supplies above the highest one at which the worst reads 0 are then walked down in the
# sweep's full steps, data states followed from the window's top, and the fitter's low-end
# rule picks its points there. A sample that loses a state in the window reads 0 and is
# counted, not dropped. A worst sample above 0 at 0.02 V has no zero in the grid: its window
# is the grid's foot, and the fitter's rule for a curve above 0 everywhere applies. A worst
# sample at 0 at 1.2 V has no window, and its level gets no v0 of that figure.
EXTENDED = sweep.grid(floor=sweep.STEP)
WINDOW = 5  # supplies swept above the zero: the fit's four and one to spare
PROBE_BATCH = 25  # samples a probe's process


@dataclasses.dataclass
class Search:
    law: Law
    figure: str
    above: int = 0  # index into EXTENDED: the worst sample is above 0 there
    zero: int = len(EXTENDED) - 1  # index into EXTENDED: the worst sample reads 0 there
    outcome: str = "open"  # open, zero, none in range, zero at the top
    probes: list = dataclasses.field(default_factory=list)  # (supply, worst mV, sample)

    def next(self):
        """The grid indices to probe next, () once the search has ended."""
        if self.outcome != "open":
            return ()
        if not self.probes:
            return (0, len(EXTENDED) - 1)
        return ((self.above + self.zero) // 2,)

    def record(self, index, worst, sample):
        self.probes.append((EXTENDED[index], float(worst), sample))
        if index == 0 and not worst > fit.ZERO:
            self.outcome = "zero at the top"
        elif self.outcome != "open":
            return
        elif index == len(EXTENDED) - 1 and worst > fit.ZERO:
            self.outcome = "none in range"
        elif worst > fit.ZERO:
            self.above = max(self.above, index)
        else:
            self.zero = min(self.zero, index)
        if self.outcome == "open" and len(self.probes) >= 2 and self.zero - self.above <= 1:
            self.outcome = "zero"

    def window(self):
        """The supplies the fit reads, from the top down; () when there are none."""
        if self.outcome == "zero":
            return EXTENDED[max(0, self.zero - WINDOW):self.zero]
        if self.outcome == "none in range":
            return EXTENDED[-WINDOW:]
        if self.outcome == "zero at the top":
            return ()
        raise StudyError(f"the search of {self.figure} at {self.law.name} has not ended")


def worst(jobs, results, supply):
    """(worst mV, its sample) of every sample of the jobs at one supply."""
    found = []
    for job in jobs:
        figures = results[job.key]
        k = job.supplies.index(supply)
        found += [(values[k], int(index)) for index, values in figures["values"].items()]
    if not found:
        raise StudyError(f"no sample was taken at {supply:g} V")
    return min(found)


def finished(results):
    failed = {key: reason for key, (figures, reason) in results.items() if reason is not None}
    if failed:
        first = next(iter(failed.items()))
        raise StudyError(f"{len(failed)} of {len(results)} batches failed, first {first[0]}: {first[1]}")
    return {key: figures for key, (figures, _) in results.items()}


def search(searches, samples, out, texts, workers=None, progress=None):
    """Bisect every search in rounds, all searches' probes of a round in one pool;
    (jobs, results) of every probe."""
    draws = {search.law.name: search.law.draws(samples) for search in searches}
    jobs, found = [], {}
    while True:
        todo = []
        for item in searches:
            indices = item.next()
            if indices:
                supplies = tuple(EXTENDED[index] for index in indices)
                todo.append((item, indices, batches(item.figure, item.law.name, draws[item.law.name], supplies, "probe",
                                                    batch=PROBE_BATCH)))
        if not todo:
            return jobs, found
        part = [job for _, _, batch in todo for job in batch]
        results = finished(runner.run(part, out, texts, workers, progress, build=build, execute=run_job))
        jobs += part
        found.update(results)
        for item, indices, batch in todo:
            for index in indices:
                item.record(index, *worst(batch, results, EXTENDED[index]))


def run(laws, figures, samples, full, out, texts, workers=None, progress=None):
    """Search, windows and full sweeps of every law; (searches, jobs, results, minutes of each stage)."""
    clock = [time.perf_counter()]
    minutes = {}

    def lap(stage):
        now = time.perf_counter()
        minutes[stage] = (now - clock[0]) / 60
        clock[0] = now

    searches = [Search(law, figure) for law in laws for figure in figures]
    probes, found = search(searches, samples, out, texts, workers, progress)
    lap("search")
    windows = []
    for item in searches:
        supplies = item.window()
        if supplies:
            windows += batches(item.figure, item.law.name, item.law.draws(samples), supplies, "window")
    found.update(finished(runner.run(windows, out, texts, workers, progress, build=build, execute=run_job)))
    lap("windows")
    sweeps = [job for law in laws if law.name in full for figure in figures
              for job in batches(figure, law.name, law.draws(samples), sweep.grid(), "full")]
    found.update(finished(runner.run(sweeps, out, texts, workers, progress, build=build, execute=run_job)))
    lap("full sweeps")
    return searches, probes + windows + sweeps, found, minutes


# RUN TABLES

COLUMNS = ("law", "chi_mv", "figure", "part", "supply_v", "mean_mv", "sigma_mv", "worst_mv", "worst_sample",
           "at_zero", "samples")


def chi_of(law):
    """3 sigma of the law in mV, sigma taken as the rms over the six devices."""
    return 3 * math.sqrt(sum(sigma ** 2 for sigma in law.sigmas) / len(law.sigmas))


def rows(laws, jobs, results):
    """Rows of the run table: every law, figure and part, each supply from the top down."""
    chis = {law.name: chi_of(law) for law in laws}
    grouped = {}
    for job in jobs:
        for index, values in results[job.key]["values"].items():
            for supply, value in zip(job.supplies, values):
                grouped.setdefault((job.law, job.figure, job.part), {}).setdefault(supply, {})[int(index)] = value
    found = []
    for (law, figure, part), by_supply in grouped.items():
        supplies = sorted(by_supply, reverse=True)
        samples = sorted(by_supply[supplies[0]])
        if any(sorted(by_supply[supply]) != samples for supply in supplies):
            raise StudyError(f"{law} {figure} {part}: not every sample was taken at every supply")
        values = {index: [by_supply[supply][index] for supply in supplies] for index in samples}
        for row in sweep.statistics(values, supplies):
            found.append({"law": law, "chi_mv": chis[law], "figure": figure, "part": part, **row,
                          "worst_sample": row["worst_seed"]})
    order = {law.name: k for k, law in enumerate(laws)}
    found.sort(key=lambda row: (order[row["law"]], FIGURES.index(row["figure"]), list(PARTS).index(row["part"]),
                                -row["supply_v"]))
    return found


FIGURES = sweep.FIGURES


def write_table(path, found, title):
    sweep.write_rows(path, title, COLUMNS, ([row["law"], f"{row['chi_mv']:.3f}", row["figure"], row["part"],
                                             f"{row['supply_v']:.3f}", f"{row['mean_mv']:.4f}", f"{row['sigma_mv']:.4f}",
                                             f"{row['worst_mv']:.4f}", str(row["worst_sample"]), str(row["at_zero"]),
                                             str(row["samples"])] for row in found))


TITLE = re.compile(r"^# run (\S+): .*, N = (\d+),")


@dataclasses.dataclass(frozen=True)
class Table:
    title: str
    name: str
    samples: int
    curves: dict  # {(law, figure, part): {column: np.ndarray over supplies from the top down}}
    chis: dict  # {law: chi mV}

    def curve(self, law, figure, part, column="worst_mv"):
        key = (law, figure, part)
        if key not in self.curves:
            raise StudyError(f"run {self.name} holds no {figure} {part} rows of {law}")
        return self.curves[key]["supply_v"], self.curves[key][column]

    def laws(self):
        return list(dict.fromkeys(law for law, _, _ in self.curves))


def read_table(path):
    """A spread run table; StudyError when it is missing or garbled."""
    path = Path(path)
    lines, title = sweep.table_lines(path, TITLE, COLUMNS, "the run and N")
    name, samples = title.group(1), int(title.group(2))
    found, chis = {}, {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(COLUMNS) or fields[2] not in FIGURES or fields[3] not in PARTS or not fields[0]:
            raise StudyError(f"{path}:{number}: not a row of {len(COLUMNS)} fields with a law, a figure and a part")
        try:
            numbers = [float(field) for field in (fields[1], *fields[4:8])]
            counts = [int(field) for field in fields[8:]]
        except ValueError:
            raise StudyError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in numbers):
            raise StudyError(f"{path}:{number}: a value is not a number")
        if counts[2] != samples:
            raise StudyError(f"{path}:{number}: the row counts {counts[2]} samples, not N = {samples}")
        if chis.setdefault(fields[0], numbers[0]) != numbers[0]:
            raise StudyError(f"{path}:{number}: {fields[0]} has a second chi")
        found.setdefault((fields[0], fields[2], fields[3]), []).append(numbers[1:] + counts[:2])
    curves = {}
    for key, entries in found.items():
        entries = np.array(entries, dtype=float)
        if np.any(np.diff(entries[:, 0]) >= 0):
            raise StudyError(f"{path}: the {key[1]} {key[2]} rows of {key[0]} do not walk down the supply")
        curves[key] = dict(zip(("supply_v", "mean_mv", "sigma_mv", "worst_mv", "worst_sample", "at_zero"), entries.T))
    return Table(lines[0][2:], name, samples, curves, chis)


def write_samples(path, laws, samples, title):
    """Each sample's six threshold shifts, a row each, so that any sample can be run alone."""
    columns = ["law", "seed", "sample"] + [f"dvt_{name}_mv" for name in DEVICES]
    sweep.write_rows(path, title, columns, ([law.name, str(law.seed), str(index)] + [f"{value:.4f}" for value in row]
                                            for law in laws for index, row in enumerate(law.draws(samples))))


DEVICES_COLUMNS = ("device", "kind", "w_um", "l_um", "samples", "pelgrom_mv", "sigma_vt_near_mv",
                   "sigma_vt_below_mv", "sigma_current")
COMPARE_COLUMNS = ("law", "figure", "supply_v", "samples", "mean_mv", "sigma_mv", "q01_mv", "worst_mv", "worst_sample")
DEVICE_SAMPLES = 200


def write_kit(folder, devices, compared, title, samples=COMPARE[2]):
    """devices.csv, the kit's threshold sigma of each device size, and compare.csv, the
    figure at one supply under the kit's mismatch and under the laws."""
    sweep.write_rows(Path(folder) / "devices.csv", title, DEVICES_COLUMNS,
                     ([name, entry["kind"], f"{entry['w']:g}", f"{entry['l']:g}", str(entry["samples"]),
                       f"{entry['pelgrom_mv']:.4f}", f"{entry['sigma_vt_near_mv']:.4f}",
                       f"{entry['sigma_vt_below_mv']:.4f}", f"{entry['sigma_current']:.6f}"]
                      for name, entry in devices.items()))
    figure, supply, _ = COMPARE
    sweep.write_rows(Path(folder) / "compare.csv", title, COMPARE_COLUMNS,
                     ([name, figure, f"{supply:g}", str(samples), f"{mean:.4f}", f"{sigma:.4f}", f"{quantile:.4f}",
                       f"{worst:.4f}", str(index)] for name, (mean, sigma, quantile, worst, index) in compared.items()))


RUN = re.compile(r"^# run \S+: ")


def _rows(path, columns, kinds):
    path = Path(path)
    lines, _ = sweep.table_lines(path, RUN, columns, "the run")
    found = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        try:
            if len(fields) != len(columns):
                raise ValueError
            values = [kind(field) for kind, field in zip(kinds, fields)]
        except ValueError:
            raise StudyError(f"{path}:{number}: not a row of {len(columns)} fields of the header's kinds") from None
        if not all(math.isfinite(value) for value in values if isinstance(value, float)):
            raise StudyError(f"{path}:{number}: a value is not a number")
        found[values[0]] = dict(zip(columns[1:], values[1:]))
    return found


def read_kit(folder):
    """(devices, compared) as write_kit wrote them; StudyError when either is missing or garbled."""
    devices = _rows(Path(folder) / "devices.csv", DEVICES_COLUMNS, (str, str, float, float, int, float, float, float, float))
    compared = _rows(Path(folder) / "compare.csv", COMPARE_COLUMNS, (str, str, float, int, float, float, float, float, int))
    if "kit mismatch" not in compared:
        raise StudyError(f"{folder}/compare.csv holds no row of the kit mismatch")
    return devices, compared


# COMMAND LINE

def run_name(samples):
    return f"spread-{CORNER}-n{samples}"


def named_law(name, cell):
    """The law of a name as the run tables write it, chiN or kit; StudyError for any other."""
    if name == "kit":
        return kit_law(sizes(cell))
    found = re.fullmatch(r"chi(\d+)", name)
    if not found:
        raise StudyError(f"no law '{name}'; a law is chiN (N in mV) or kit")
    return level(int(found.group(1)))


def run_alone(arguments, texts):
    """One sample of a law run on its own at the supplies given, its figures printed."""
    law = named_law(arguments.alone[0], texts["cell"])
    try:
        index = int(arguments.alone[1])
    except ValueError:
        raise StudyError(f"the sample is a whole number, not '{arguments.alone[1]}'") from None
    if index < 0:
        raise StudyError(f"the sample is a whole number at or above 0, not {index}")
    values = tuple(round(float(value), 4) for value in law.draws(index + 1)[index])
    print(f"{law.name} sample {index}: " + ", ".join(f"{name} {value:+.4f} mV" for name, value in zip(DEVICES, values)))
    for figure in FIGURES:
        job = Job(figure, law.name, ((index, values),), tuple(arguments.supplies), "window")
        key, figures, reason = run_job(job, texts, arguments.out / "alone")
        if reason:
            print(f"{figure}: {reason}", file=sys.stderr)
            return 1
        found = figures["values"][str(index)]
        print(f"{figure}: " + ", ".join(f"{supply:g} V {value:.3f} mV" for supply, value in zip(arguments.supplies, found)))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.spread",
                                     description="Hold SNM, read SNM and write margin of the extracted bitcell with "
                                                 "threshold spread by gate-series sources.")
    parser.add_argument("--levels", nargs="+", type=int, default=list(LEVELS), help="chi = 3 sigma, mV")
    parser.add_argument("--full", nargs="*", type=int, default=list(FULL), help="levels swept over the whole grid")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--no-kit", action="store_true", help="leave out the kit-matched law and its level")
    parser.add_argument("--device-samples", type=int, default=DEVICE_SAMPLES, help="kit mismatch samples a device")
    parser.add_argument("--compare-samples", type=int, default=COMPARE[2], help="samples a law at one supply")
    parser.add_argument("--workers", type=int, default=None, help="default: one a core")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--alone", nargs=2, metavar=("LAW", "SAMPLE"), help="run one sample alone, e.g. chi150 46")
    parser.add_argument("--supplies", nargs="+", type=float, default=[1.2, 0.6, 0.3])
    arguments = parser.parse_args(argv)
    try:
        texts = sweep.texts()
        if arguments.alone:
            return run_alone(arguments, texts)
        if arguments.samples < 2:
            parser.error("a sigma needs at least two samples")
        laws = [level(chi) for chi in arguments.levels]
        if not arguments.no_kit:
            kit = kit_law(sizes(texts["cell"]))
            twin = named_law(matched(chi_of(kit)), texts["cell"])
            laws += [kit] + ([twin] if twin not in laws else [])
        start = datetime.datetime.now()
        source = runner.commit()
        made = []

        def progress(count, total, key, reason):
            made.append(key)
            if reason or count == total or count % 50 == 0:
                print(f"[{count}/{total}] {key}" + (f" failed: {reason}" if reason else ""), flush=True)

        full = {f"chi{chi}" for chi in arguments.full}
        folder = arguments.out / run_name(arguments.samples)
        searches, jobs, results, minutes = run(laws, FIGURES, arguments.samples, full, folder, texts,
                                               arguments.workers, progress)
        found = rows(laws, jobs, results)
        if not arguments.no_kit:
            clock = time.perf_counter()
            devices = kit_devices(sizes(texts["cell"]), arguments.device_samples, 1, folder / "work")
            compared = compare(texts, [kit, twin], folder, arguments.workers, progress,
                               samples=arguments.compare_samples)
            minutes["kit comparison"] = (time.perf_counter() - clock) / 60
    except StudyError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    workers = arguments.workers or runner.cores()
    peak = max(results[job.key]["peak_kib"] for job in jobs) / 1024
    parent = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    child = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    name = run_name(arguments.samples)
    seeds = ", ".join(f"{law.name} {law.seed}" for law in laws)
    stages = ", ".join(f"{stage} {value:.1f} min" for stage, value in minutes.items())
    title = (f"run {name}: snipcell.study.spread on the extracted bitcell, nominal {CORNER} models, 27 C, "
             f"N = {arguments.samples}, numpy seeds {seeds}, full sweeps at {', '.join(sorted(full)) or 'none'}, "
             f"commit {source}, {start:%Y-%m-%d}; this call ran {len(made)} batches on {workers} workers "
             f"({runner.cores()} cores): {stages}; ngspice peak {peak:.0f} MiB a process")
    print(f"benchmark: {stages}; {len(made)} batches run on {workers} workers ({runner.cores()} cores); "
          f"peak memory: ngspice {peak:.0f} MiB a process (GNU time), this Python process {parent:.0f} MiB, "
          f"its largest child {child:.0f} MiB (getrusage)")
    write_table(folder / "spread.csv", found, title)
    write_samples(folder / "samples.csv", laws, arguments.samples, title)
    if not arguments.no_kit:
        write_kit(folder, devices, compared, title, arguments.compare_samples)
    print(f"wrote spread.csv, samples.csv, devices.csv and compare.csv in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
