import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

from snipcell.study import fit, runner, sweep
from snipcell.study.fit import FitError
from snipcell.study.runner import StudyError

ROOT = sweep.ROOT
DOC = ROOT / "doc"
MARKER = "<!-- Everything below is written by snipcell.study.report (make study). -->"
# The spread's results follow the study's, under a marker of their own, and stay as they are
# when the study's results are written again.
SPREAD_MARKER = "<!-- Everything below is written by snipcell.study.spread_report (make spread). -->"
NAMES = {"hold": "hold SNM", "read": "read SNM", "write": "write margin"}

# The margin study's Tables 3.1, 3.2 and 3.3: name, value and 95% bounds, SNM and supply in V
STUDY_TABLES = {
    "hold": (("alpha", 0.2642, -0.1611, 0.6895), ("beta", 5.2290, -1.6220, 12.080), ("c", 1.2770, 0.6056, 1.9490),
             ("delta", 1.2520, 1.1090, 1.3950), ("epsilon", 1.8120, 0.9494, 2.6750), ("v0", 0.1452, 0.1431, 0.1472)),
    "read": (("alpha", 0.1699, 0.1249, 0.2150), ("beta", 1.6970, -2.7100, 6.1040), ("c", 1.2850, -0.08718, 2.6580),
             ("delta", 1.1000, 0.9803, 1.2190), ("epsilon", 3.4880, -2.3000, 9.2750), ("v0", 0.2479, 0.2359, 0.2599)),
    "write": (("rho", 0.4287, 0.4191, 0.4382), ("v0", 0.1483, 0.1405, 0.156)),
}
STUDY_TABLE_NAMES = {"hold": "Table 3.1", "read": "Table 3.2", "write": "Table 3.3"}

# The second simulation: the worst read sample's own zero, found by bisection on the supply
CHECKED = "read"
RESOLUTION = 0.001  # V
AGREE = 0.002  # V, between that zero and the fitted v0


# FITS

def fits(table):
    """{figure: {"v0": Fit or reason, "model": Fit or reason}} of a run's worst-case curves."""
    found = {}
    for figure in sweep.FIGURES:
        supplies, worst = table.curve(figure)
        entry = {}
        try:
            entry["v0"] = fit.minimum_supply(supplies, worst)
        except FitError as error:
            entry["v0"] = str(error)
        try:
            if figure == "write":
                entry["model"] = fit.write_model(supplies, worst)
            elif isinstance(entry["v0"], fit.Fit):
                entry["model"] = fit.two_phase(supplies, worst, entry["v0"]["v0"].value)
            else:
                entry["model"] = "no v0 to hold"
        except FitError as error:
            entry["model"] = str(error)
        found[figure] = entry
    return found


# SECOND SIMULATION

def zero_check(table, found, texts, work, progress=None):
    """The worst sample at the low end of the checked curve, its own zero by bisection,
    and the fitted v0: a dict for the document."""
    v0 = found[CHECKED]["v0"]
    if not isinstance(v0, fit.Fit):
        return {"reason": f"the {NAMES[CHECKED]} curve has no v0: {v0}"}
    supplies = np.array(table.supplies)
    first = v0.supplies[0]
    index = int(np.argmin(np.abs(supplies - first)))
    seed = int(table.rows[CHECKED]["worst_seed"][index])
    zero = sweep.zero_supply(CHECKED, table.corner, seed, texts, work, resolution=RESOLUTION, progress=progress)
    return {"seed": seed, "at": float(first), "zero": zero, "v0": v0["v0"]}


# PLOTS

def plot(tables, found, path, figure_name):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for table, colour in zip(tables, ("tab:blue", "tab:red")):
        supplies, worst = table.curve(figure_name)
        mean, sigma = table.rows[figure_name]["mean_mv"], table.rows[figure_name]["sigma_mv"]
        axes.fill_between(supplies, mean - sigma, mean + sigma, color=colour, alpha=0.2, linewidth=0)
        axes.plot(supplies, mean, color=colour, label=f"{table.corner} mean (band: 1 sigma)")
        axes.plot(supplies, worst, color=colour, linestyle="none", marker="o", markersize=2.5,
                  label=f"{table.corner} worst of {table.samples}")
        model = found[table.corner][figure_name]["model"]
        v0 = found[table.corner][figure_name]["v0"]
        if figure_name == "write" and isinstance(model, fit.Fit):
            grid = np.linspace(max(model["v0"].value, 0.0), supplies.max(), 200)
            curve = model["rho"].value * (grid - model["v0"].value)
        elif isinstance(model, fit.Fit) and isinstance(v0, fit.Fit):
            grid = np.linspace(min(v0["v0"].value, supplies.min()), supplies.max(), 200)
            curve = fit.two_phase_model(grid, v0["v0"].value, *(model[name].value for name in fit.TWO_PHASE))
        else:
            continue
        axes.plot(grid, curve * 1e3, color=colour, linestyle="--", linewidth=1,
                  label=f"{table.corner} model of the worst")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel(f"{NAMES[figure_name]} (mV)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"{_capital(NAMES[figure_name])} of the extracted bitcell", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


# DOCUMENT

def _capital(text):
    return text[:1].upper() + text[1:]


def _mv(value):
    return f"{value * 1e3:.1f}"


def _coefficient(coefficient):
    return f"{coefficient.value:.4g} | {coefficient.lower:.4g} to {coefficient.upper:.4g}"


def section(tables, found, check):
    lines = [MARKER, "", "## Results", ""]
    for table in tables:
        lines.append(f"- `doc/study_{table.corner}.csv`: {table.title}.")
    lines += [""]
    for table in tables:
        fitted = {figure: entry["v0"] for figure, entry in found[table.corner].items() if isinstance(entry["v0"], fit.Fit)}
        if fitted:
            figure = max(fitted, key=lambda name: fitted[name]["v0"].value)
            lines.append(f"At {table.corner} the {NAMES[figure]} sets the minimum supply of the worst of "
                         f"{table.samples} samples, {_mv(fitted[figure]['v0'].value)} mV.")
        else:
            lines.append(f"At {table.corner} no figure gives a minimum supply.")
    lines += ["", "### Minimum supply", "",
              "v0 of each worst-case curve, with the 95% interval of the low-end line.", "",
              "| figure | corner | v0 mV | 95% interval mV | low end V | line rms mV | note |", "|---|---|---|---|---|---|---|"]
    for figure in sweep.FIGURES:
        for table in tables:
            v0 = found[table.corner][figure]["v0"]
            if isinstance(v0, fit.Fit):
                note = "below the grid, carried past 0.18 V" if v0.below_grid else ""
                low = ", ".join(f"{supply:g}" for supply in v0.supplies)
                lines.append(f"| {NAMES[figure]} | {table.corner} | {_mv(v0['v0'].value)} | "
                             f"{_mv(v0['v0'].lower)} to {_mv(v0['v0'].upper)} | {low} | {v0.rms_mv:.2f} | {note} |")
            else:
                lines.append(f"| {NAMES[figure]} | {table.corner} | none | | | | {v0} |")

    for figure in sweep.FIGURES:
        study = {row[0]: row[1:] for row in STUDY_TABLES[figure]}
        model = "two-phase model" if figure != "write" else "write-margin model"
        names = fit.TWO_PHASE + ("v0",) if figure != "write" else ("rho", "v0")
        lines += ["", f"### {_capital(NAMES[figure])}, {model}", "",
                  f"![{NAMES[figure]}](study_{figure}.png)", "",
                  "| coefficient | " + " | ".join(f"{table.corner} | {table.corner} 95% bounds" for table in tables)
                  + f" | margin study, {STUDY_TABLE_NAMES[figure]} | its 95% bounds |",
                  "|---|" + "---|---|" * (len(tables) + 1)]
        for name in names:
            cells = []
            for table in tables:
                entry = found[table.corner][figure]
                source = entry["v0"] if name == "v0" and figure != "write" else entry["model"]
                if isinstance(source, fit.Fit):
                    cells.append(_coefficient(source[name]))
                else:
                    cells.append("none | ")
            value, lower, upper = study[name]
            lines.append(f"| {name} | " + " | ".join(cells) + f" | {value:.4g} | {lower:.4g} to {upper:.4g} |")
        reasons = [f"{table.corner}: {found[table.corner][figure]['model']}" for table in tables
                   if not isinstance(found[table.corner][figure]["model"], fit.Fit)]
        rms = [f"{table.corner} {found[table.corner][figure]['model'].rms_mv:.2f} mV" for table in tables
               if isinstance(found[table.corner][figure]["model"], fit.Fit)]
        if rms:
            lines += ["", f"Residual rms of the model over its points: {', '.join(rms)}."]
        if reasons:
            lines += ["", "No model: " + "; ".join(reasons) + "."]

    lines += ["", "### The fitted v0 against a second simulation", ""]
    if "reason" in check:
        lines.append(f"Not run: {check['reason']}.")
    else:
        zero, v0 = check["zero"], check["v0"]
        difference = zero.high - v0.value
        lines.append(
            f"The worst {NAMES[CHECKED]} sample at {check['at']:g} V, the low end's first point ({tables[0].corner}), is "
            f"drawn with seed {check['seed']}. Walked down the supply as the sweep walks it, and bisected in "
            f"{zero.steps} runs to within {RESOLUTION * 1e3:g} mV, it keeps a {NAMES[CHECKED]} above 0 down to "
            f"{_mv(zero.high)} mV and reads 0 at {_mv(zero.low)} mV. The fitted v0 is {_mv(v0.value)} mV, "
            f"{difference * 1e3:+.1f} mV away, which is {'within' if abs(difference) <= AGREE else 'outside'} "
            f"the {AGREE * 1e3:g} mV asked for.")
    return "\n".join(lines) + "\n"


def write_document(text, path):
    runner.write_section(path, text, MARKER, SPREAD_MARKER)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.report",
                                     description="Fits and plots of sweep runs, written into doc/study.md.")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders under build/study, typical corner first")
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--work", type=Path, default=sweep.OUT / "check")
    arguments = parser.parse_args(argv)

    try:
        tables = [sweep.read_table(run / "sweep.csv") for run in arguments.runs]
        found = {table.corner: fits(table) for table in tables}

        def progress(supply, value):
            print(f"bisection: {supply:.4f} V reads {value:.3f} mV", flush=True)

        check = zero_check(tables[0], found[tables[0].corner], sweep.texts(), arguments.work, progress)
    except (StudyError, FitError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1

    for table, run in zip(tables, arguments.runs):
        shutil.copyfile(run / "sweep.csv", arguments.doc / f"study_{table.corner}.csv")
    for figure in sweep.FIGURES:
        plot(tables, found, arguments.doc / f"study_{figure}.png", figure)
    write_document(section(tables, found, check), arguments.doc / "study.md")
    print(f"wrote {arguments.doc / 'study.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
