import argparse
import concurrent.futures
import dataclasses
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from snipcell.study import peer_report, values

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
BLOCKS = {"bitcell": "signoff/bitcell.limits.toml", "array": "signoff/array.limits.toml"}
NOMINAL = {"temp": 27.0, "vdd": 1.2}


class CrossingError(ValueError):
    pass


# CROSSINGS

@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    block: str
    benches: tuple
    rows: tuple
    corners: tuple
    at: tuple  # (name, value) pairs given to signoff sim --at
    cores: int
    samples: int = 0

    @property
    def config(self):
        return f"signoff/{self.block}.toml"

    def command(self, out=OUT):
        words = ["signoff", "sim", self.config, *self.benches, "--corner", ",".join(self.corners)]
        for name, value in self.at:
            words += ["--at", f"{name}={value:g}"]
        return words + ["--samples", str(self.samples), "-j", str(self.cores), "--out", str(Path(out) / self.name)]

    def shown(self):
        return " ".join(self.command(Path("build/crossings")))

    def condition(self):
        return ", ".join(f"{value:g} C" if name == "temp" else f"{value:g} V" for name, value in self.at)


COLD = (("temp", -40.0),)
HOT = (("temp", 125.0), ("vdd", 1.08))
SNM_ROWS = ("hold_snm", "read_snm", "write_margin")

# The read at 0.6 V runs apart at the hot crossing, since that crossing's supply replaces the row's own.
CROSSINGS = (
    Crossing("bitcell-cold", "bitcell", ("hold", "read", "write"), SNM_ROWS + ("read_snm_0v6",), ("ss", "sf", "fs"), COLD, 2),
    Crossing("bitcell-hot", "bitcell", ("hold", "read", "write"), SNM_ROWS, ("ff", "sf", "fs"), HOT, 2),
    Crossing("bitcell-hot-0v6", "bitcell", ("read",), ("read_snm_0v6",), ("ff", "sf", "fs"),
             (("temp", 125.0), ("vdd", 0.6)), 1),
    Crossing("bitcell-hot-mismatch", "bitcell", ("read",), ("read_snm_sigma_over_mean",), ("ff", "fs"), HOT, 4, 40),
    Crossing("array-hot", "array", ("retention",), ("retention_current",), ("ff",), HOT, 1),
    Crossing("array-hot-1v2", "array", ("retention",), ("retention_current",), ("ff",), (("temp", 125.0),), 1),
    Crossing("array-cold", "array", ("march",), ("march_corner_words",), ("ss",), COLD, 1),
)


# LIMITS

def load_limits(root=ROOT):
    return {block: {spec["name"]: spec for spec in tomllib.loads((Path(root) / path).read_text())["spec"]}
            for block, path in BLOCKS.items()}


def judge(value, spec):
    """(margin, met): the margin is positive inside the limit, in the row's unit."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    if not margins:
        raise CrossingError(f"row {spec['name']} has no limit")
    margin = min(margins)
    return margin, margin >= 0


def limit_words(spec):
    words = [f"at least {spec['min']:g}" if "min" in spec else "", f"at most {spec['max']:g}" if "max" in spec else ""]
    return " and ".join(word for word in words if word)


# VALUES

def conditions(where):
    """(corner, {name: value}) from a values.csv place such as 'ff temp=125.0 vdd=1.08'."""
    words = re.sub(r", sigma/mean of \d+ samples$", "", where).split()
    if not words or words[0] not in peer_report.CORNERS:
        raise CrossingError(f"cannot read the place {where!r}")
    found = {}
    for word in words[1:]:
        setting = re.fullmatch(r"(\w+)=(\S+)", word)
        try:
            found[setting[1]] = float(setting[2])
        except (TypeError, ValueError):
            raise CrossingError(f"cannot read the place {where!r}") from None
    return words[0], found


def expected(crossing, spec):
    settings = dict(NOMINAL)
    settings.update(spec.get("at", {}))
    settings.update(dict(crossing.at))
    return settings


def read_values(folder, crossing, limits):
    """{row: {corner: value}} of the crossing's rows, each at each of its corners and at its settings."""
    path, lines = values.records(folder, limits[crossing.block], CrossingError)
    found = {}
    for line, record in lines:
        name, where, value, _, netlist = record
        corner, settings = conditions(where)
        if name in crossing.rows:
            if netlist != "layout":
                raise CrossingError(f"{path}:{line}: the figure comes from the {netlist}, not the extracted layout")
            wanted = expected(crossing, limits[crossing.block][name])
            if dict(NOMINAL, **settings) != wanted:
                raise CrossingError(f"{path}:{line}: {name} at {where}, not at {wanted}")
            figure = values.number(value)
            if not math.isfinite(figure) or corner in found.get(name, {}):
                raise CrossingError(f"{path}:{line}: cannot read {record}")
            found.setdefault(name, {})[corner] = figure
    for name in crossing.rows:
        corners = sorted(found.get(name, {}))
        if corners != sorted(crossing.corners):
            raise CrossingError(f"{path}: {name} at {', '.join(corners) or 'no corner'}, not at "
                                f"{', '.join(sorted(crossing.corners))}")
    return found


def samples(folder, crossing, bench="read", figure="snm_mv"):
    """{corner: [value of each sample]} from the post logs of a crossing with mismatch."""
    found = {}
    for corner in crossing.corners:
        runs = sorted(Path(folder).glob(f"spec/{bench}/{corner}_*_sample_*"))
        numbers = sorted(int(run.name.rsplit("_", 1)[1]) for run in runs)
        if numbers != list(range(1, crossing.samples + 1)):
            raise CrossingError(f"{folder}: {len(runs)} samples of {bench} at {corner}, not {crossing.samples}")
        figures = []
        for run in runs:
            log = run / "post.log"
            lines = re.findall(rf"^{figure} = (\S+)$", log.read_text(), re.M) if log.is_file() else []
            value = values.number(lines[0]) if len(lines) == 1 else math.nan
            if not math.isfinite(value):
                raise CrossingError(f"{log}: no single {figure} line with a number")
            figures.append(value)
        found[corner] = figures
    return found


def check_ratio(found, ratios):
    """The sigma over mean of the samples' own figures must be signoff's, so the logs are those of the run."""
    for corner, values in found.items():
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        if not math.isclose(sigma / mean, ratios[corner], rel_tol=1e-6):
            raise CrossingError(f"at {corner} the samples give sigma over mean {sigma / mean:.6g}, "
                                f"where signoff gives {ratios[corner]:.6g}")


def reference(folder, block, limits):
    """{row: {corner: value}} of a sign-off run at 27 C and 1.2 V, the rows that a crossing runs."""
    wanted = {name for crossing in CROSSINGS if crossing.block == block for name in crossing.rows}
    path, lines = values.records(folder, limits[block], CrossingError)
    found = {}
    for line, record in lines:
        if record[0] in wanted:
            corner, _ = conditions(record[1])
            figure = values.number(record[2])
            if not math.isfinite(figure):
                raise CrossingError(f"{path}:{line}: cannot read {record}")
            found.setdefault(record[0], {})[corner] = figure
    return found


def worst(by_corner, spec):
    """(corner, value) of the least margin; the first such corner in the given order on a tie."""
    corner = min(by_corner, key=lambda name: judge(by_corner[name], spec)[0])
    return corner, by_corner[corner]


# DOCUMENT

def _number(value, unit):
    if unit == "nA":
        return f"{value:.1f}"
    return f"{value:g}" if unit == "" else f"{value:.1f}"


def figure_table(results, references, limits):
    lines = ["| Block | Row | Limit | Crossing | Corner | Figure | Margin | At 27 C and 1.2 V | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        for name in crossing.rows:
            spec = limits[crossing.block][name]
            unit = spec.get("unit", "")
            for corner in crossing.corners:
                value = results[crossing.name][name][corner]
                margin, met = judge(value, spec)
                before = references[crossing.block].get(name, {}).get(corner)
                cells = [crossing.block, name, f"{limit_words(spec)} {unit}".strip(), crossing.condition(), corner,
                         _number(value, unit), _number(margin, unit),
                         "" if before is None else _number(before, unit), "met" if met else "missed"]
                lines.append("| " + " | ".join(cells) + " |")
    return lines


def worst_lines(results, limits):
    lines = []
    for crossing in CROSSINGS:
        for name in crossing.rows:
            spec = limits[crossing.block][name]
            corner, value = worst(results[crossing.name][name], spec)
            margin, met = judge(value, spec)
            lines.append(f"{crossing.name} {name}: {value:g} {spec.get('unit', '')} at {corner} "
                         f"({'met' if met else 'missed'}, margin {margin:g})")
    return lines


def mismatch_lines(results, limits):
    least = limits["bitcell"]["read_snm"]["min"]
    crossing = next(crossing for crossing in CROSSINGS if crossing.samples)
    spread = results[crossing.name]["samples"]
    parts = [f"At {corner} it runs from {min(spread[corner]):.1f} to {max(spread[corner]):.1f} mV, with "
             f"{sum(value < least for value in spread[corner])} of the samples below {least:g} mV, and its sigma over "
             f"mean is {results[crossing.name]['read_snm_sigma_over_mean'][corner]:.4f}." for corner in crossing.corners]
    return [f"- The read SNM was also taken with mismatch at {crossing.condition()}, {crossing.samples} samples a corner "
            f"with the seeds 1 to {crossing.samples}. " + " ".join(parts)
            + f" The sigma-over-mean row ({limits['bitcell']['read_snm_sigma_over_mean']['max']:g} at most) is met. "
            "The read SNM row holds the nominal cell, so these samples miss no row, but they show the hot read at low "
            "supply as the weakest case of these crossings."]


def document(results, references, runs, limits):
    hot = results["array-hot"]["retention_current"]["ff"]
    hot_1v2 = results["array-hot-1v2"]["retention_current"]["ff"]
    cold = references["array"]["retention_current"]["ff"]
    read_hot = worst(results["bitcell-hot"]["read_snm"], limits["bitcell"]["read_snm"])
    read_spec = limits["bitcell"]["read_snm"]
    missed = [(crossing, name) for crossing in CROSSINGS for name in crossing.rows
              if not judge(worst(results[crossing.name][name], limits[crossing.block][name])[1],
                           limits[crossing.block][name])[1]]
    listed = {("array-hot", "retention_current"), ("array-hot-1v2", "retention_current")}
    unlisted = [f"{crossing.name} {name}" for crossing, name in missed if (crossing.name, name) not in listed]
    if unlisted:
        raise CrossingError(f"a row is missed that this document does not explain: {', '.join(unlisted)}")
    text = [
        "# The crossings of process, temperature and supply",
        "",
        "Written by `make crossings` with its generator, snipcell/study/crossings.py, from the runs in the last table. "
        "These runs are made once, outside CI.",
        "",
        "The specification holds every row at 27 C and 1.2 V over the five process corners. Here each block's shortest "
        "bench that a corner bears on runs where process, temperature and supply push the same way: ss at -40 C, "
        "ff at 125 C with the supply 10% low (1.08 V), and sf and fs at both. For the bitcell these are the hold, read "
        "and write benches. For the array they are retention at ff, 125 C and 1.08 V, and one march at ss and -40 C, "
        "since the write is the array's cold risk. The tie distance is a measure of the drawn layout and bears on no "
        "corner. Every figure is taken on signoff's extraction of the layout, with the sign-off's own decks and limits.",
        "",
        "The crossing of passives against transistors does not apply. These blocks hold no resistor or MIM device, and "
        "the kit has one wiring corner.",
        "",
        "## Figures",
        "",
        "The margin is the distance to the limit, positive inside it. The last figure but one is the same row at the same "
        "process corner in the sign-off runs at 27 C and 1.2 V.",
        "",
        *figure_table(results, references, limits),
        "",
        "## Findings",
        "",
        "- Every row of the bitcell is met at every crossing. The closest is the read SNM at 125 C and 1.08 V, "
        f"{read_hot[1]:.1f} mV at {read_hot[0]} against the {read_spec['min']:g} mV limit. Mismatch was run at that "
        "crossing alone.",
        *mismatch_lines(results, limits),
        f"- The array's retention current at ff, 125 C and 1.08 V is {hot:.0f} nA, {hot / cold:.1f} times its "
        f"{cold:.1f} nA at 27 C and 1.2 V, against the {limits['array']['retention_current']['max']:g} nA limit. "
        f"At 125 C and 1.2 V it is {hot_1v2:.0f} nA. The plan expected about 20 times (snip-cell: architecture, "
        "section 10). The current is the cells' leakage, which grows steeply with temperature, and no mend of the "
        "layout removes it (Design review of the first plan, finding U5). It is a listed miss. The row is specified at "
        "27 C, so it is not kept as a row with its `at`, which could never pass.",
        "- The march at ss and -40 C reads and writes every bit of the corner words without a fault.",
        "",
        "## Runs",
        "",
        "| Run | Command | Commit | Date | Seeds |",
        "|---|---|---|---|---|",
        *[f"| {name} | `{command}` | {info['commit']} | {info['date']} | {info['seeds']} |"
          for name, (command, info) in runs.items()],
        "",
        "A sample's seed is its number, and the runs without mismatch take seed 1.",
        "",
    ]
    return "\n".join(text)


# RUNS

def run_all(out, log=print):
    """Every crossing through signoff sim at once; a run that stops with an error fails."""
    def one(crossing):
        start = time.monotonic()
        with open(Path(out) / f"{crossing.name}.log", "w") as handle:
            status = subprocess.run(crossing.command(out), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
        return crossing, status, time.monotonic() - start

    Path(out).mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(len(CROSSINGS)) as pool:
        for crossing, status, seconds in pool.map(one, CROSSINGS):
            log(f"time: {crossing.name} {seconds:.0f} s, exit {status}")
            # signoff sim exits 1 on a missed row, which the document reports; 2 is an error
            if status not in (0, 1):
                raise CrossingError(f"{crossing.name}: signoff sim exit {status}, see {Path(out) / crossing.name}.log")


def run_info(folder):
    return values.run_info(folder, Path("spec") / "values.csv", ROOT, CrossingError)


def read_runs(out, signoff_runs, limits):
    results = {crossing.name: read_values(Path(out) / crossing.name, crossing, limits) for crossing in CROSSINGS}
    for crossing in CROSSINGS:
        if crossing.samples:
            found = samples(Path(out) / crossing.name, crossing)
            check_ratio(found, results[crossing.name]["read_snm_sigma_over_mean"])
            results[crossing.name]["samples"] = found
    references = {block: reference(Path(signoff_runs) / block, block, limits) for block in BLOCKS}
    return results, references


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.crossings")
    parser.add_argument("--run", action="store_true", help="run every crossing first")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff",
                        help="the folder of the sign-off runs at 27 C and 1.2 V")
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)
    try:
        limits = load_limits()
        if args.run:
            run_all(args.out)
        results, references = read_runs(args.out, args.signoff, limits)
        runs = {crossing.name: (crossing.shown(), run_info(args.out / crossing.name)) for crossing in CROSSINGS}
        text = document(results, references, runs, limits)
    except (CrossingError, peer_report.ReportError, OSError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    args.doc.write_text(text)
    print("\n".join(worst_lines(results, limits)))
    print(f"crossings: written to {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
