import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

from snipcell.study import fit, report, runner, spread, sweep
from snipcell.study.fit import FitError
from snipcell.study.runner import StudyError

DOC = report.DOC
MARKER = report.SPREAD_MARKER
NAMES = report.NAMES

# The margin study's Tables 4.1 to 4.3: v0(chi) = c1 chi + c2, chi and v0 in V
STUDY_LINES = {
    "hold": (("c1", 0.6706, 0.5849, 0.7563), ("c2", 0.1114, 0.1036, 0.1192)),
    "read": (("c1", 1.194, 0.9462, 1.443), ("c2", 0.1845, 0.1618, 0.2071)),
    "write": (("c1", 1.911, 1.767, 2.055), ("c2", 0.05059, 0.03748, 0.06371)),
}
STUDY_LINE_NAMES = {"hold": "Table 4.1", "read": "Table 4.2", "write": "Table 4.3"}
# Its Tables 4.4 and 4.5: the surface of its equation 9
STUDY_SURFACES = {
    "hold": (("alpha", 4.022, -339.20, 347.3), ("beta", 1.268, 0.6038, 1.931), ("c", -4.100, -347.20, 339.0),
             ("delta", 1.289, 0.1068, 2.471), ("epsilon", 0.02928, -2.4910, 2.550)),
    "read": (("alpha", 0.08462, 0.005679, 0.1636), ("beta", 1.034, 0.7458, 1.322), ("c", -1.030, -5.6370, 3.577),
             ("delta", 2.915, -0.02683, 5.858), ("epsilon", 2.790, -2.8480, 8.429)),
}
STUDY_SURFACE_NAMES = {"hold": "Table 4.4", "read": "Table 4.5"}
ERROR_LIMIT = 10.0  # mV: the study's contour keeps its error under this while chi stays under 0.1 V (section 4.2)


# FITS

def grid_levels(table):
    """The spread levels of the run that lie on the study's grid, by rising chi."""
    found = [law for law in table.laws() if law.startswith("chi") and int(law[3:]) in spread.LEVELS]
    return sorted(found, key=lambda law: int(law[3:]))


def minimum_supplies(table):
    """{(law, figure): Fit, or the reason there is none} from each window's worst curve."""
    found = {}
    for law in table.laws():
        for figure in sweep.FIGURES:
            if (law, figure, "window") not in table.curves:
                supplies, worst = table.curve(law, figure, "probe")
                found[law, figure] = (f"the worst sample reads 0 at {supplies[0]:g} V" if worst[0] <= fit.ZERO
                                      else "no window was swept")
                continue
            try:
                found[law, figure] = fit.minimum_supply(*table.curve(law, figure, "window"))
            except FitError as error:
                found[law, figure] = str(error)
    return found


def lines(table, v0s):
    """{figure: Fit of v0(chi), or the reason there is none} over the grid levels."""
    found = {}
    for figure in sweep.FIGURES:
        points = [(table.chis[law] / 1e3, v0s[law, figure]["v0"].value) for law in grid_levels(table)
                  if isinstance(v0s[law, figure], fit.Fit)]
        try:
            found[figure] = fit.v0_line(*zip(*points)) if points else "no level gives a v0"
        except FitError as error:
            found[figure] = f"{len(points)} levels give a v0: {error}"
    return found


def surface_points(table, figure):
    """(supply V, chi V, worst mV) of every grid level: the full sweep where there is one,
    and the window's supplies that it lacks."""
    vcc, chi, values = [], [], []
    for law in grid_levels(table):
        merged = {}
        for part in ("window", "full"):
            if (law, figure, part) in table.curves:
                merged.update(zip(*table.curve(law, figure, part)))
        for supply, value in sorted(merged.items()):
            vcc.append(supply)
            chi.append(table.chis[law] / 1e3)
            values.append(value)
    return np.array(vcc), np.array(chi), np.array(values)


SURFACES = ("hold", "read", "write", "hold weighted", "read weighted")
TITLES = {"hold": "hold SNM, equation 9", "read": "read SNM, equation 9", "write": "write margin, plane",
          "hold weighted": "hold SNM, equation 10", "read weighted": "read SNM, equation 10"}


def surfaces(table, found_lines):
    """{name of SURFACES: {"fit": Fit or reason, "error": mV at each point or None, "points": ...}}:
    equation 9 and equation 10 with a linear weight for the hold and read SNM, the plane of
    equation 11 for the write margin."""
    found = {}
    for name in SURFACES:
        figure, weighted = name.split()[0], name.endswith("weighted")
        vcc, chi, values = surface_points(table, figure)
        entry = {"points": (vcc, chi, values), "error": None}
        try:
            if figure == "write":
                entry["fit"] = fit.plane(vcc, chi, values)
                entry["error"] = fit.surface_values(entry["fit"], vcc, chi) - values
                entry["zero"] = fit.plane_zero(entry["fit"])
            elif isinstance(found_lines[figure], fit.Fit):
                line = found_lines[figure]
                entry["fit"] = fit.surface(vcc, chi, values, line, weighted=weighted)
                entry["error"] = fit.surface_values(entry["fit"], vcc, chi, line) - values
            else:
                entry["fit"] = f"no v0(chi) line to hold: {found_lines[figure]}"
            if entry["error"] is not None and not np.all(np.isfinite(entry["error"])):
                raise FitError("the fitted surface is not finite at every point of the grid levels")
        except FitError as error:
            entry["fit"], entry["error"] = str(error), None
            entry.pop("zero", None)
        found[name] = entry
    return found


def over_limit(entry, limit=ERROR_LIMIT):
    """Where the model misses by more than LIMIT: {chi mV: [supply V, ...]}."""
    if entry["error"] is None:
        return {}
    vcc, chi, _ = entry["points"]
    found = {}
    for supply, level, error in zip(vcc, chi, entry["error"]):
        if abs(error) > limit:
            found.setdefault(round(level * 1e3, 3), []).append(float(supply))
    return found


# KIT-MATCHED COMPARISON

def kit_comparison(table, v0s, study_table, kit_tables):
    """v0 of the kit law, of the level nearest its chi and of the kit's own mismatch sweep,
    with the kit's device spread and the comparison at one supply (kit_tables, or None
    when the run holds no kit law)."""
    kit = table.chis.get("kit")
    if kit is None:
        return {"chi": None}
    if kit_tables is None:
        raise StudyError(f"run {table.name} holds a kit law but no devices.csv and compare.csv")
    base = report.fits(study_table)
    twin = spread.matched(kit)
    rows = [(figure, v0s.get(("kit", figure)), v0s.get((twin, figure)), base[figure]["v0"])
            for figure in sweep.FIGURES]
    devices, compared = kit_tables
    return {"chi": kit, "matched": twin, "rows": rows, "base": study_table, "devices": devices,
            "compared": compared}


def _kit_lines(kit, found_lines):
    if kit["chi"] is None:
        return ["Not run: the run holds no kit law."]
    name = kit["base"].name
    out = [f"The kit law draws each device's threshold shift with the sigma of the kit's mismatch at its size "
           f"(3.9 mV um / sqrt(WL) for nmos, 2.2 for pmos); 3 sigma as an rms over the six devices is "
           f"{kit['chi']:.1f} mV, and {kit['matched']} draws every device with that rms sigma. The kit's own "
           f"mismatch sweep is run {name} (`doc/study_tt.csv`, the section above).", "",
           "Each device size alone under the kit's mismatch (`mos_tt_mismatch`, Vds = 50 mV): the sigma of the "
           "gate voltage at a constant current of 100 nA x W/L and of 1 nA x W/L, and the spread of the current "
           "at Vgs = 1.2 V.", "",
           "| device | size um | samples | kit formula sigma mV | near threshold mV | below threshold mV | "
           "current sigma at 1.2 V |", "|---|---|---|---|---|---|---|"]
    for device, entry in kit["devices"].items():
        out.append(f"| {device} | {entry['kind']} {entry['w_um']:g}/{entry['l_um']:g} | {entry['samples']} | "
                   f"{entry['pelgrom_mv']:.2f} | {entry['sigma_vt_near_mv']:.2f} | {entry['sigma_vt_below_mv']:.2f} | "
                   f"{entry['sigma_current'] * 100:.2f}% |")
    out += ["", "v0 of the worst of the run's samples, mV (95% interval):", "",
            f"| figure | kit law | {kit['matched']} | v0(chi) line at {kit['chi']:.1f} mV | kit mismatch sweep (tt) |",
            "|---|---|---|---|---|"]
    for figure, law, matched, base in kit["rows"]:
        line = found_lines[figure]
        at = _mv(line["c1"].value * kit["chi"] / 1e3 + line["c2"].value) if isinstance(line, fit.Fit) else "none"
        out.append(f"| {NAMES[figure]} | {_v0(law)} | {_v0(matched)} | {at} | {_v0(base)} |")
    first = next(iter(kit["compared"].values()))
    out += ["", f"The {NAMES[first['figure']]} at {first['supply_v']:g} V over {first['samples']} samples of each law "
            "(the kit's mismatch with seeds 1 to N, the laws with their own draws):", "",
            "| law | mean mV | sigma mV | 1% quantile mV | worst mV | worst sample |", "|---|---|---|---|---|---|"]
    for name, row in kit["compared"].items():
        out.append(f"| {name} | {row['mean_mv']:.2f} | {row['sigma_mv']:.2f} | {row['q01_mv']:.2f} | "
                   f"{row['worst_mv']:.2f} | {row['worst_sample']} |")
    return out


# SECOND SIMULATION
# The worst sample at a window's lowest supply, walked down from the window's top as the
# window walks it, and bisected on the supply until its zero lies within RESOLUTION; the
# fitted v0 of that level must lie within AGREE of it.
CHECKS = (("chi150", "read"), ("chi20", "hold"))
RESOLUTION = 0.001  # V
AGREE = report.AGREE  # V, as for the supply sweep


def zero_check(table, v0s, samples, texts, work, law_name, figure):
    """A dict for the document: the sample, its bracketed zero and the level's fitted v0."""
    v0 = v0s[law_name, figure]
    if not isinstance(v0, fit.Fit):
        return {"law": law_name, "figure": figure, "reason": f"the level has no v0: {v0}"}
    supplies, worst = table.curve(law_name, figure, "window")
    _, who = table.curve(law_name, figure, "window", "worst_sample")
    index = int(who[-1])
    law = spread.named_law(law_name, texts["cell"])
    row = (index, tuple(round(float(value), 4) for value in law.draws(samples)[index]))
    above = tuple(float(supply) for supply in supplies)
    runs = [0]

    def value_at(supply):
        supply = round(supply, 6)
        walk = tuple(s for s in above if s > supply + 1e-9) + (supply,)
        key, figures, reason = spread.run_job(spread.Job(figure, law_name, (row,), walk, "window"), texts, work)
        if reason is not None:
            raise StudyError(reason)
        runs[0] += 1
        return figures["values"][str(index)][-1]

    zero = sweep.bisect(value_at, round(above[-1] - sweep.STEP, 6), above[-1], RESOLUTION)
    return {"law": law_name, "figure": figure, "sample": index, "zero": zero, "runs": runs[0], "v0": v0["v0"]}


def _check_lines(checks):
    out = ["", "### The fitted v0 against a second simulation", ""]
    for check in checks:
        name = f"{NAMES[check['figure']]} at {check['law']}"
        if "reason" in check:
            out.append(f"- {name}: not run, {check['reason']}.")
            continue
        zero, v0 = check["zero"], check["v0"]
        difference = zero.high - v0.value
        out.append(f"- {name}: the worst sample at the window's lowest supply, sample {check['sample']}, walked down "
                   f"from the window's top and bisected in {check['runs']} runs to within {RESOLUTION * 1e3:g} mV, "
                   f"reads above 0 down to {_mv(zero.high)} mV and 0 at {_mv(zero.low)} mV. The fitted v0 is "
                   f"{_mv(v0.value)} mV, {difference * 1e3:+.1f} mV away, "
                   f"{'within' if abs(difference) <= AGREE else 'outside'} the {AGREE * 1e3:g} mV asked for.")
    return out


# PLOTS

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def _draw_v0(axes, table, v0s, found_lines, figure, colour, chis):
    """Each grid level's v0 of the figure with its interval, and the v0(chi) line through them."""
    points = [(table.chis[law], v0s[law, figure]["v0"]) for law in grid_levels(table)
              if isinstance(v0s[law, figure], fit.Fit)]
    if points:
        x = np.array([chi for chi, _ in points])
        y = np.array([v0.value for _, v0 in points]) * 1e3
        low = y - np.array([v0.lower for _, v0 in points]) * 1e3
        high = np.array([v0.upper for _, v0 in points]) * 1e3 - y
        axes.errorbar(x, y, yerr=[low, high], color=colour, marker="o", markersize=3, linestyle="none",
                      label=f"{NAMES[figure]}, worst of {table.samples}")
    if isinstance(found_lines[figure], fit.Fit):
        c1, c2 = found_lines[figure]["c1"].value, found_lines[figure]["c2"].value
        axes.plot(chis * 1e3, (c1 * chis + c2) * 1e3, color=colour, linewidth=1, label=f"{NAMES[figure]}, v0(chi) line")


def _dress(axes, xlabel, ylabel, title, size):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(title, fontsize=size)


def plot_v0(table, v0s, found_lines, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    chis = np.linspace(0.0, 0.16, 50)
    for name, colour in zip(sweep.FIGURES, ("tab:blue", "tab:orange", "tab:green")):
        _draw_v0(axes, table, v0s, found_lines, name, colour, chis)
        study = dict((row[0], row[1]) for row in STUDY_LINES[name])
        axes.plot(chis * 1e3, (study["c1"] * chis + study["c2"]) * 1e3, color=colour, linestyle=":", linewidth=1,
                  label=f"margin study, {STUDY_LINE_NAMES[name]}")
    _dress(axes, "chi = 3 sigma of the threshold (mV)", "v0 (mV)",
           "Minimum supply against threshold spread, gate-series sources", 10)
    _save(pyplot, figure, path)


def plot_curves(table, path):
    pyplot = _pyplot()
    figure, panels = pyplot.subplots(1, 3, figsize=(11, 3.6))
    full = [law for law in grid_levels(table) if (law, "hold", "full") in table.curves]
    for axes, name in zip(panels, sweep.FIGURES):
        for law, colour in zip(full, ("tab:blue", "tab:orange", "tab:red", "tab:green")):
            supplies, worst = table.curve(law, name, "full")
            _, mean = table.curve(law, name, "full", "mean_mv")
            axes.plot(supplies, mean, color=colour, linewidth=1, label=f"chi {table.chis[law]:g} mV mean")
            axes.plot(supplies, worst, color=colour, linestyle="none", marker="o", markersize=2,
                      label=f"chi {table.chis[law]:g} mV worst")
        axes.set_xlabel("supply (V)")
        axes.set_ylabel(f"{NAMES[name]} (mV)")
        axes.set_ylim(bottom=0)
        axes.grid(alpha=0.3)
        axes.set_title(report._capital(NAMES[name]), fontsize=10)
    panels[0].legend(fontsize=6)
    _save(pyplot, figure, path)


def plot_errors(found, path, v0s, table, found_lines):
    """Error maps of the five surfaces, and the write margin's v0 of each level beside the
    plane's zero line (equation 12) and the v0(chi) line."""
    pyplot = _pyplot()
    figure, panels = pyplot.subplots(2, 3, figsize=(12, 7))
    for axes, name in zip(panels.ravel(), ("hold", "read", "write", "hold weighted", "read weighted")):
        entry = found[name]
        vcc, chi, _ = entry["points"]
        if entry["error"] is None:
            axes.text(0.5, 0.5, "no fit", ha="center", transform=axes.transAxes)
        else:
            error = np.abs(entry["error"])
            steps = np.arange(0, max(25.0, error.max()) + 2.5, 2.5)
            if np.unique(chi).size >= 2:
                shading = axes.tricontourf(vcc, chi * 1e3, error, levels=steps, cmap="viridis")
                if error.max() > ERROR_LIMIT:
                    axes.tricontour(vcc, chi * 1e3, error, levels=[ERROR_LIMIT], colors="white", linewidths=1)
                axes.plot(vcc, chi * 1e3, "k.", markersize=1.5)
            else:
                shading = axes.scatter(vcc, chi * 1e3, c=error, cmap="viridis", vmin=0, vmax=steps[-1], s=12)
            figure.colorbar(shading, ax=axes, label="|model - worst| (mV)")
        axes.set_title(report._capital(TITLES[name]), fontsize=9)
        axes.set_xlabel("supply (V)")
        axes.set_ylabel("chi (mV)")
    axes = panels[1, 2]
    chis = np.linspace(0.0, 0.16, 50)
    _draw_v0(axes, table, v0s, found_lines, "write", "tab:green", chis)
    if "zero" in found["write"]:
        c1, c2 = found["write"]["zero"]
        axes.plot(chis * 1e3, (c1 * chis + c2) * 1e3, color="black", linestyle="--", linewidth=1,
                  label="zero of the plane (equation 12)")
    _dress(axes, "chi (mV)", "write margin v0 (mV)", "Write margin: v0 against chi", 9)
    _save(pyplot, figure, path)


# DOCUMENT

def _mv(value):
    return f"{value * 1e3:.1f}"


def _v0(found):
    if isinstance(found, fit.Fit):
        return f"{_mv(found['v0'].value)} ({_mv(found['v0'].lower)} to {_mv(found['v0'].upper)})"
    return "none"


def section(table, v0s, found_lines, found_surfaces, kit, checks=()):
    out = [MARKER, "", "## Threshold spread: results", "",
           f"- `doc/spread.csv`: {table.title}.", ""]

    out += ["### v0 at each level", "",
            "v0 of the worst sample's window, mV, with the 95% interval of its low-end line. "
            "A level without one gives the reason below the table.", "",
            "| chi mV | hold SNM | read SNM | write margin |", "|---|---|---|---|"]
    reasons = []
    for law in grid_levels(table) + [law for law in table.laws() if law not in grid_levels(table)]:
        label = f"{table.chis[law]:.1f} (kit law)" if law == "kit" else f"{table.chis[law]:g}"
        out.append(f"| {label} | " + " | ".join(_v0(v0s[law, figure]) for figure in sweep.FIGURES) + " |")
        reasons += [f"{law} {NAMES[figure]}: {v0s[law, figure]}" for figure in sweep.FIGURES
                    if not isinstance(v0s[law, figure], fit.Fit)]
    if reasons:
        out += [""] + [f"- {reason}" for reason in reasons]

    out += ["", "### v0 against chi", "", "![v0 against chi](spread_v0.png)", "",
            "| figure | c1 | 95% bounds | c2 V | 95% bounds | line rms mV | levels | margin study | its c1 | its c2 V |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for figure in sweep.FIGURES:
        study = {row[0]: row[1:] for row in STUDY_LINES[figure]}
        theirs = (f"{STUDY_LINE_NAMES[figure]} | {study['c1'][0]:.4g} ({study['c1'][1]:.4g} to {study['c1'][2]:.4g}) | "
                  f"{study['c2'][0]:.4g} ({study['c2'][1]:.4g} to {study['c2'][2]:.4g})")
        line = found_lines[figure]
        if isinstance(line, fit.Fit):
            c1, c2 = line["c1"], line["c2"]
            out.append(f"| {NAMES[figure]} | {c1.value:.4g} | {c1.lower:.4g} to {c1.upper:.4g} | {c2.value:.4g} | "
                       f"{c2.lower:.4g} to {c2.upper:.4g} | {line.rms_mv:.2f} | {len(line.supplies)} | {theirs} |")
        else:
            out.append(f"| {NAMES[figure]} | none | {line} | | | | | {theirs} |")

    out += ["", "### Curves at three levels", "", "![curves at three levels](spread_curves.png)", "",
            "### Surface and plane fits", "", "![error of the fits](spread_error.png)", ""]
    for figure in ("hold", "read"):
        entry, weighted = found_surfaces[figure], found_surfaces[f"{figure} weighted"]
        study = {row[0]: row[1:] for row in STUDY_SURFACES[figure]}
        out += [f"{report._capital(NAMES[figure])}, with c1 and c2 of its v0(chi) line held: equation 9, its weight "
                "alpha / v0(chi), beside the margin study; and equation 10 with the weight p0 + p1 chi.", "",
                f"| coefficient | equation 9 | 95% bounds | margin study, {STUDY_SURFACE_NAMES[figure]} | its 95% bounds "
                "| equation 10 | 95% bounds |", "|---|---|---|---|---|---|---|"]
        for name in ("alpha", "p0", "p1") + fit.SURFACE[1:]:
            cells = []
            for found_fit, names in ((entry["fit"], fit.SURFACE), (None, ()), (weighted["fit"], fit.WEIGHTED)):
                if names == ():
                    cells.append(f"{study[name][0]:.4g} | {study[name][1]:.4g} to {study[name][2]:.4g}"
                                 if name in study else " | ")
                elif isinstance(found_fit, fit.Fit) and name in names:
                    cells.append(f"{found_fit[name].value:.4g} | {found_fit[name].lower:.4g} to "
                                 f"{found_fit[name].upper:.4g}")
                else:
                    cells.append(" | ")
            out.append(f"| {name} | " + " | ".join(cells) + " |")
        out += ["", "Equation 9: " + " ".join(_error_lines(figure, entry)),
                "", "Equation 10: " + " ".join(_error_lines(figure, weighted)), ""]
    entry = found_surfaces["write"]
    out += ["Write margin, the plane a vcc + b chi + c of equation 11 through every point above 0:", ""]
    if isinstance(entry["fit"], fit.Fit):
        out += ["| coefficient | value | 95% bounds |", "|---|---|---|"]
        for name in "abc":
            coefficient = entry["fit"][name]
            out.append(f"| {name} | {coefficient.value:.4g} | {coefficient.lower:.4g} to {coefficient.upper:.4g} |")
        out.append("")
        if "zero" in entry:
            c1, c2 = entry["zero"]
            out.append(f"Its zero (equation 12) is v0 = {c1:.4g} chi {'+' if c2 >= 0 else '-'} {abs(c2):.4g} V.")
    else:
        out.append(f"No plane: {entry['fit']}.")
    out += [""] + _error_lines("write", entry)

    out += _check_lines(checks)
    out += ["", "### The kit's own mismatch against gate-series sources", ""] + _kit_lines(kit, found_lines)
    return "\n".join(out) + "\n"


def _error_lines(figure, entry):
    if entry["error"] is None:
        return [f"No error map: {entry['fit']}."]
    error = np.abs(entry["error"])
    where = over_limit(entry)
    vcc, _, _ = entry["points"]
    counted = ("those at 0 included" if figure == "write"
               else "those below v0(chi) included, where the model is 0")
    lines = [f"Error over its {vcc.size} points (every point of the grid levels, {counted}): "
             f"rms {np.sqrt(np.mean(error ** 2)):.2f} mV, largest {error.max():.2f} mV."]
    if where:
        spans = "; ".join(f"chi {chi:g} mV at {_span(supplies)}" for chi, supplies in sorted(where.items()))
        lines.append(f"It passes {ERROR_LIMIT:g} mV at {spans}.")
    else:
        lines.append(f"It stays within {ERROR_LIMIT:g} mV at every point.")
    return lines


def _span(supplies):
    if len(supplies) == 1:
        return f"{supplies[0]:g} V (1 point)"
    return f"{min(supplies):g} to {max(supplies):g} V ({len(supplies)} points)"


def write_document(text, path):
    runner.write_section(path, text, MARKER)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.spread_report",
                                     description="Fits and plots of a spread run, written into doc/study.md.")
    parser.add_argument("run", type=Path, help="the run folder under build/study")
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--work", type=Path, default=sweep.OUT / "spread-check")
    arguments = parser.parse_args(argv)
    try:
        table = spread.read_table(arguments.run / "spread.csv")
        study_table = sweep.read_table(arguments.doc / "study_tt.csv")
        v0s = minimum_supplies(table)
        found_lines = lines(table, v0s)
        found_surfaces = surfaces(table, found_lines)
        kit_tables = spread.read_kit(arguments.run) if "kit" in table.chis else None
        kit = kit_comparison(table, v0s, study_table, kit_tables)
        texts = sweep.texts()
        checks = [zero_check(table, v0s, table.samples, texts, arguments.work, law, figure)
                  for law, figure in CHECKS if law in table.chis]
    except (StudyError, FitError) as error:
        print(f"spread report: {error}", file=sys.stderr)
        return 1
    shutil.copyfile(arguments.run / "spread.csv", arguments.doc / "spread.csv")
    plot_v0(table, v0s, found_lines, arguments.doc / "spread_v0.png")
    plot_curves(table, arguments.doc / "spread_curves.png")
    plot_errors(found_surfaces, arguments.doc / "spread_error.png", v0s, table, found_lines)
    write_document(section(table, v0s, found_lines, found_surfaces, kit, checks), arguments.doc / "study.md")
    print(f"wrote {arguments.doc / 'study.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
