import argparse
import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from snipcell import spice
from snipcell.measure import snm
from snipcell.measure.post import MeasureError
from snipcell.study import fit, report, sweep
from snipcell.study.fit import FitError
from snipcell.study.runner import StudyError

ROOT = sweep.ROOT
LIMITS = ROOT / "signoff" / "bitcell.limits.toml"
LYP = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
HEADER = ["row", "where", "value", "unit", "netlist"]
PICTURES = {"hold": "datasheet_hold.png", "read": "datasheet_read.png", "drv": "datasheet_drv.png",
            "supply": "datasheet_supply.png", "bitcell": "datasheet_bitcell_layout.png",
            "array": "datasheet_array_layout.png"}
LAYOUTS = {"bitcell": ("bitcell6t", 600), "array": ("array16x16", 700)}  # top cell, longer side in px
# The shorter side is widened by this share beyond the cell's aspect, to keep pin labels
# that stick out of the cell's box in the picture.
LABEL_ROOM = 0.25
AGREE = 0.01  # mV, measured SNM against its row in values.csv
DPI = 100
COLOURS = {"tt": "tab:blue", "fs": "tab:red"}

# Rows the pictures read, and the form of their where field
WHERE = {"hold_snm": re.compile(r"(\w+)()$"), "read_snm": re.compile(r"(\w+)()$"),
         "retention_voltage": re.compile(r"(\w+) sample (\d+)$")}


class PictureError(ValueError):
    pass


# SIGN-OFF VALUES

def read_values(path):
    """{row: {(corner, sample or None): value}} of the rows in WHERE. Every line must hold five fields and a number."""
    path = Path(path)
    try:
        records = list(csv.reader(path.read_text().splitlines()))
    except OSError as error:
        raise PictureError(f"{path}: cannot read the values ({error.strerror})") from None
    if not records or records[0] != HEADER:
        raise PictureError(f"{path}:1: the header is not {','.join(HEADER)}")

    rows = {}
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(HEADER):
            raise PictureError(f"{path}:{number}: {len(record)} fields, not {len(HEADER)}")
        name, where, text = record[:3]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PictureError(f"{path}:{number}: the value '{text}' is not a number")
        if name not in WHERE:
            continue
        found = WHERE[name].match(where)
        if not found or found[1] not in spice.CORNERS:
            raise PictureError(f"{path}:{number}: '{where}' names no corner of {', '.join(spice.CORNERS)}")
        key = (found[1], int(found[2]) if found[2] else None)
        if key in rows.setdefault(name, {}):
            raise PictureError(f"{path}:{number}: a second {name} at {where}")
        rows[name][key] = value
    return rows


def worst_corner(values, row):
    """The corner with the least value of ROW; of equal values the first in the file."""
    if not values.get(row):
        raise PictureError(f"the values hold no {row} row")
    (corner, _), value = min(values[row].items(), key=lambda item: item[1])
    return corner, value


def retention(values, corners, count):
    """{corner: (samples, values in mV)}, exactly COUNT samples at each corner."""
    found = {}
    for (corner, sample), value in values.get("retention_voltage", {}).items():
        found.setdefault(corner, []).append((sample, value))
    for corner in corners:
        if len(found.get(corner, [])) != count:
            raise PictureError(f"{len(found.get(corner, []))} retention_voltage samples at {corner}, not {count}")
    return {corner: tuple(np.array(column) for column in zip(*sorted(found[corner]))) for corner in corners}


def worst_sample(values):
    """Index of the greatest value; of equal values the first."""
    return int(np.argmax(values))


def retention_limit(path):
    """Max, corners and samples of the retention_voltage row of a limits file."""
    try:
        specs = tomllib.loads(Path(path).read_text()).get("spec", [])
        row = next(spec for spec in specs if spec.get("name") == "retention_voltage")
        return float(row["max"]), tuple(row["corners"]), int(row["samples"])
    except OSError as error:
        raise PictureError(f"{path}: cannot read the limits ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, StopIteration, KeyError, TypeError, ValueError):
        raise PictureError(f"{path}: no retention_voltage row with max, corners and samples") from None


# BUTTERFLIES

def butterfly(folder, expected_mv):
    """The last butterfly of a bench's run folder and the post script's result on it, which
    must give the SNM of the folder's row in values.csv."""
    try:
        butterflies = snm.read_walk(folder)
        result = snm.follow(butterflies)[-1]
    except MeasureError as error:
        raise PictureError(str(error)) from None
    if abs(result.snm * 1e3 - expected_mv) > AGREE:
        raise PictureError(f"{folder}: the sweeps give {result.snm * 1e3:.3f} mV, values.csv {expected_mv:g} mV, "
                           "so the folder is not the run the row came from")
    return butterflies[-1], result


def squares(cell, result):
    """The largest square of each lobe as (q, qb, side) of its low corner, the worse lobe first."""
    if not result.data:
        return ()

    # The squares stand on the post script's own rotated frame, so their sides are its lobes.
    frame = snm._frame(cell)
    u_first, v_first = snm._rotated(snm._extended(cell.first), True)
    points = result.crossings
    low, high = result.data
    found = []
    for start, end in ((points[low].u, points[low + 1].u), (points[high - 1].u, points[high].u)):
        inside = np.flatnonzero((frame.grid >= start) & (frame.grid <= end))
        index = inside[np.argmax(np.abs(frame.gap[inside]))]
        u, gap = frame.grid[index], frame.gap[index]
        on_first = float(np.interp(u, u_first, v_first))
        lower = min(on_first, on_first - gap)
        found.append(((u + lower) / snm.ROOT2, (lower - u) / snm.ROOT2, abs(gap) / snm.ROOT2))
    return tuple(sorted(found, key=lambda square: square[2]))


# PLOTS

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    _pyplot().close(figure)


def plot_butterfly(name, corner, cell, result, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(4.4, 5.0))
    axes.plot(cell.first.forced, cell.first.response, color="tab:blue", label="qb with q forced")
    axes.plot(cell.second.response, cell.second.forced, color="tab:red", label="q with qb forced")
    for (q, qb, side), shade, label in zip(squares(cell, result), (0.35, 0.12), ("worse lobe", "other lobe")):
        axes.add_patch(pyplot.Rectangle((q, qb), side, side, facecolor="tab:green", alpha=shade,
                                         edgecolor="tab:green", label=f"{label}, {side * 1e3:.1f} mV"))
    axes.set_xlim(0, cell.supply)
    axes.set_ylim(0, cell.supply)
    axes.set_aspect("equal")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.13), ncol=2)
    axes.set_title(f"{name} butterfly at {corner}, SNM {result.snm * 1e3:.1f} mV", fontsize=10)
    figure.tight_layout()
    _save(figure, path)


def plot_retention(samples, limit, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    for place, (corner, (numbers, values)) in enumerate(samples.items()):
        spread = place + np.linspace(-0.25, 0.25, len(values))
        axes.plot(spread, values, linestyle="none", marker="o", markersize=3, color="tab:blue", alpha=0.6)
        worst = worst_sample(values)
        axes.plot(spread[worst], values[worst], linestyle="none", marker="o", markersize=6, color="tab:red")
        axes.annotate(f"sample {numbers[worst]}\n{values[worst]:.0f} mV", (spread[worst], values[worst]),
                      xytext=(0, 8), textcoords="offset points", ha="center", fontsize=7)
    axes.axhline(limit, color="black", linestyle="--", linewidth=1)
    axes.text(len(samples) - 0.5, limit, f"limit {limit:g} mV", ha="right", va="bottom", fontsize=8)
    axes.set_xticks(range(len(samples)), list(samples))
    axes.set_xlim(-0.5, len(samples) - 0.5)
    axes.set_ylim(0, limit * 1.1)
    axes.set_xlabel("corner")
    axes.set_ylabel("data-retention voltage (mV)")
    axes.grid(axis="y", alpha=0.3)
    axes.set_title("Data-retention voltage of every sample, worst in red", fontsize=10)
    figure.tight_layout()
    _save(figure, path)


def _model(figure_name, entry, top):
    """Supplies and values (mV) of the fitted model, or None without one."""
    model, v0 = entry["model"], entry["v0"]
    if figure_name == "write" and isinstance(model, fit.Fit):
        grid = np.linspace(max(model["v0"].value, 0.0), top, 200)
        return grid, model["rho"].value * (grid - model["v0"].value) * 1e3
    if isinstance(model, fit.Fit) and isinstance(v0, fit.Fit):
        grid = np.linspace(v0["v0"].value, top, 200)
        values = fit.two_phase_model(grid, v0["v0"].value, *(model[name].value for name in fit.TWO_PHASE))
        return grid, values * 1e3
    return None


def plot_supply(tables, found, path):
    pyplot = _pyplot()
    figure, panels = pyplot.subplots(1, len(sweep.FIGURES), figsize=(11, 3.8))
    for axes, figure_name in zip(panels, sweep.FIGURES):
        notes = []
        for table in tables:
            colour = COLOURS.get(table.corner, "tab:gray")
            entry = found[table.corner][figure_name]
            supplies, worst = table.curve(figure_name)
            axes.plot(supplies, worst, linestyle="none", marker="o", markersize=2.5, color=colour,
                      label=f"{table.corner} worst of {table.samples}")
            curve = _model(figure_name, entry, supplies.max())
            if curve is not None:
                axes.plot(*curve, color=colour, linewidth=1, label=f"{table.corner} model")
            line = entry["v0"]
            if isinstance(line, fit.Fit):
                zero, rho = line["v0"].value, line["rho"].value
                grid = np.array([zero, max(line.supplies)])
                axes.plot(grid, rho * (grid - zero) * 1e3, color=colour, linestyle=":", linewidth=1.2,
                          label=f"{table.corner} low-end line")
                axes.plot(zero, 0, marker="v", markersize=7, color=colour, clip_on=False)
                notes.append(f"{table.corner} v0 {zero * 1e3:.0f} mV")
            else:
                notes.append(f"{table.corner} no v0")
        axes.text(0.98, 0.03, "\n".join(notes), transform=axes.transAxes, ha="right", va="bottom", fontsize=7)
        axes.set_xlim(0, None)
        axes.set_ylim(bottom=0)
        axes.set_xlabel("supply (V)")
        axes.set_ylabel(f"{report.NAMES[figure_name]} (mV)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="upper left")
        axes.set_title(f"Worst-case {report.NAMES[figure_name]}", fontsize=10)
    figure.tight_layout()
    _save(figure, path)


# LAYOUTS

def layout_view(gds, top, lyp, longer):
    """A KLayout view of the cell TOP of GDS, coloured by the layer properties LYP, every level shown,
    and its picture's width and height in pixels, the longer side LONGER."""
    import klayout.lay as lay

    for path, what in ((gds, "layout"), (lyp, "layer properties file")):
        if not Path(path).is_file():
            raise PictureError(f"{path}: no {what}")
    view = lay.LayoutView()
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds}: KLayout cannot read it ({error})") from None
    layout = view.cellview(index).layout()
    if not layout.has_cell(top):
        raise PictureError(f"{gds}: no cell {top}")
    cell = layout.cell(top)
    view.cellview(index).cell = cell
    try:
        view.load_layer_props(str(lyp), True)
    except RuntimeError as error:
        raise PictureError(f"{lyp}: KLayout cannot read it ({error})") from None
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{gds}: the cell {top} draws nothing")
    shorter = round(longer * (1 + LABEL_ROOM) * min(box.width(), box.height()) / max(box.width(), box.height()))
    return view, (longer, shorter) if box.width() >= box.height() else (shorter, longer)


def save_layout(view, size, path):
    view.save_image(str(path), *size)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.pictures",
                                     description="The datasheet's pictures of the bitcell and the array.")
    parser.add_argument("--bitcell", type=Path, required=True, help="the bitcell's sign-off run folder")
    parser.add_argument("--study", type=Path, nargs="+", required=True, help="study tables, tt first")
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--lyp", type=Path, default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LYP)
    arguments = parser.parse_args(argv)

    # Every input is read before the first picture is written, to avoid a half-renewed set.
    try:
        values = read_values(arguments.bitcell / "spec" / "values.csv")
        cells = {}
        for name in ("hold", "read"):
            corner, value = worst_corner(values, f"{name}_snm")
            cells[name] = (corner, *butterfly(arguments.bitcell / "spec" / name / corner, value))
        limit, corners, count = retention_limit(arguments.limits)
        samples = retention(values, corners, count)
        tables = [sweep.read_table(path) for path in arguments.study]
        if len({table.corner for table in tables}) < len(tables):
            raise PictureError("two study tables are of one corner")
        found = {table.corner: report.fits(table) for table in tables}
        views = {name: layout_view(arguments.gds / f"{top}.gds", top, arguments.lyp, longer)
                 for name, (top, longer) in LAYOUTS.items()}
    except (PictureError, StudyError, FitError) as error:
        print(f"pictures: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    paths = {name: arguments.out / file for name, file in PICTURES.items()}
    for name, (corner, cell, result) in cells.items():
        plot_butterfly(name.capitalize(), corner, cell, result, paths[name])
    plot_retention(samples, limit, paths["drv"])
    plot_supply(tables, found, paths["supply"])
    for name, (view, size) in views.items():
        save_layout(view, size, paths[name])
    for path in paths.values():
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
