import argparse
import dataclasses
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from snipcell.blocks import bitcell6t
from snipcell.schematic import SchematicError
from snipcell.study import fit, peer_report, pictures, report, spread, spread_report, sweep, values
from snipcell.study.fit import FitError
from snipcell.study.runner import StudyError

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "doc" / "datasheet.md"
CORNERS = peer_report.CORNERS
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"

# Sign-off runs: id, folder under build/signoff, configuration, command, what it is
RUNS = (
    ("S1", "bitcell", "bitcell", "signoff run signoff/bitcell.toml", "the bitcell and tap cell on Magic's extraction"),
    ("S2", "array", "array", "signoff run signoff/array.toml", "the 16x16 array"),
)

PORTS = {
    "BL": "bitline", "BLB": "complement bitline", "WL": "wordline", "VDD": "supply", "VSS": "ground",
    "D": "write data of a column", "WE": "write enable, high to write", "PRE_N": "precharge, low to precharge the bitlines",
}

# Block: cell, LEF, netlist, run of its checks, bits
BLOCKS = (
    ("Bitcell", "bitcell6t", "lef/bitcell6t.lef", "build/netlists/bitcell6t.spice", "S1", 1),
    ("Tap cell", "tapstrap", "lef/tapstrap.lef", "build/netlists/tapstrap.spice", "S1", 0),
    ("Array", "array16x16", "lef/array16x16.lef", "xschem/array16x16.spice", "S2", 256),
)
FILES = pictures.PICTURES
PICTURES = {
    "bitcell6t": [(FILES["bitcell"], "layout of bitcell6t")],
    "array16x16": [(FILES["array"], "layout of array16x16")],
    "bitcell": [(FILES["hold"], "hold butterfly at the worst corner"), (FILES["read"], "read butterfly at the worst corner"),
                (FILES["drv"], "data-retention voltage of each sample")],
    "study": [(FILES["supply"], "worst-case margins against supply")],
}


class DatasheetError(ValueError):
    pass


# SIGN-OFF RUNS

def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        found = json.loads(path.read_text())
    except OSError:
        raise DatasheetError(f"{path}: no report; the sign-off run did not finish") from None
    except ValueError as error:
        raise DatasheetError(f"{path}: not a report ({error})") from None
    if not isinstance(found, dict) or not isinstance(found.get("checks"), dict) or "verdict" not in found:
        raise DatasheetError(f"{path}: not a report of signoff run")
    if "spec" not in found["checks"]:
        raise DatasheetError(f"{path}: the report has no spec section")
    return found


def number(text, where):
    value = values.number(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    return value


def read_values(folder, limits):
    """{row: [(where, value)]} of a run's spec/values.csv, every row of the limits present."""
    path, lines = values.records(folder, limits, DatasheetError)
    found = {}
    for line, record in lines:
        if record[4] != "layout":
            raise DatasheetError(f"{path}:{line}: the figure comes from the {record[4]}, not the extracted layout")
        found.setdefault(record[0], []).append((record[1], number(record[2], f"{path}:{line}")))
    missing = [name for name in limits if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no value of {', '.join(missing)}")
    return found


def read_spec_table(folder, limits):
    """{row: {column: text}} of a run's spec/table.md, its rows told by the limits' words."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path}: no table")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not {TABLE_HEADER}")
    columns = [cell.strip() for cell in TABLE_HEADER.strip("|").split("|")]
    by_words = {spec["about"]: name for name, spec in limits.items()}
    found = {}
    for line_number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(columns) or cells[0] not in by_words:
            raise DatasheetError(f"{path}:{line_number}: cannot read {line!r}")
        found[by_words[cells[0]]] = dict(zip(columns, cells))
    missing = [name for name in limits if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no row of {', '.join(missing)}")
    return found


def margin(value, spec):
    """Distance to the limit, positive inside it."""
    distances = ([value - spec["min"]] if "min" in spec else []) + ([spec["max"] - value] if "max" in spec else [])
    if not distances:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return min(distances)


def worst(entries, spec):
    """(where, value) of the least margin; the first such entry in the given order on a tie."""
    return min(entries, key=lambda entry: margin(entry[1], spec))


def same(shown, value):
    """True when a figure printed to five significant digits is the value."""
    return math.isclose(float(shown), float(f"{value:.5g}"), rel_tol=1e-9, abs_tol=1e-12)


def spec_rows(folder, limits):
    """{row: (where, worst, margin, status)}: the worst of values.csv, which must be the report's and the table's."""
    got = read_report(folder)
    found = read_values(folder, limits)
    table = read_spec_table(folder, limits)
    rows = {}
    for name, spec in limits.items():
        where, value = worst(found[name], spec)
        reported = got.get("figures", {}).get(f"spec.{name}")
        if reported is None:
            raise DatasheetError(f"{folder}/report.json: no figure of spec.{name}")
        shown = table[name]
        if not math.isclose(reported, value, rel_tol=1e-9, abs_tol=1e-12):
            raise DatasheetError(f"{folder}: the worst {name} of values.csv, {value:g}, is not the report's {reported:g}")
        if not same(number(shown["Worst"], f"{folder}/spec/table.md {name}"), value) or shown["Where"] != where:
            raise DatasheetError(f"{folder}: the worst {name} of values.csv, {value:g} at {where}, is not the table's "
                                 f"{shown['Worst']} at {shown['Where']}")
        rows[name] = (where, value, margin(value, spec), shown["Status"])
    return got, found, rows


def run_info(folder):
    return values.run_info(folder, "report.json", ROOT, DatasheetError)


# VIEWS

@dataclasses.dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    layers: set = dataclasses.field(default_factory=set)
    shapes: int = 0


def read_lef(path, cell):
    """(width, height, {pin: Pin}) of one macro of a LEF file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise DatasheetError(f"{path}: no abstract") from None
    macro = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}$", text, re.S | re.M)
    if not macro:
        raise DatasheetError(f"{path}: no macro {cell}")
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", macro[1], re.M)
    if not size:
        raise DatasheetError(f"{path}: macro {cell} has no size")
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", macro[1], re.S | re.M):
        pin = Pin(name)
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["DIRECTION"]:
                pin.direction = words[1]
            elif words[:1] == ["USE"]:
                pin.use = words[1]
            elif words[:1] == ["LAYER"]:
                layer = words[1]
                pin.layers.add(layer)
            elif words[:1] == ["RECT"]:
                pin.shapes += 1
        if not pin.direction or not pin.use or not pin.shapes:
            raise DatasheetError(f"{path}: pin {name} of {cell} lacks a direction, a use or a shape")
        pins[name] = pin
    if not pins:
        raise DatasheetError(f"{path}: macro {cell} has no pin")
    return number(size[1], f"{path} SIZE"), number(size[2], f"{path} SIZE"), pins


def read_ports(path, cell):
    """The ports of a subcircuit, in order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise DatasheetError(f"{path}: no netlist") from None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise DatasheetError(f"{path}: no subcircuit {cell}")


def port_rows(pins, ports, cell):
    """Rows of the ports table, with the bits of a bus on one row."""
    if sorted(pins) != sorted(ports):
        raise DatasheetError(f"{cell}: the abstract's pins {sorted(pins)} are not the netlist's ports {sorted(ports)}")
    rows = []
    for port in ports:
        bus = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        base = bus[1] if bus else port
        if base not in PORTS:
            raise DatasheetError(f"{cell}: port {port} has no description")
        pin = pins[port]
        key = (base, pin.direction, pin.use, tuple(sorted(pin.layers)))
        if bus and rows and rows[-1]["key"] == key and rows[-1]["last"] == int(bus[2]) - 1:
            rows[-1]["last"] += 1
            rows[-1]["shapes"] += pin.shapes
            continue
        rows.append({"key": key, "name": port, "first": int(bus[2]) if bus else None, "last": int(bus[2]) if bus else None,
                     "shapes": pin.shapes})
    lines = ["| Port | Direction | Use | Pin layers | Pin shapes | Function |", "|---|---|---|---|---|---|"]
    for row in rows:
        base, direction, use, layers = row["key"]
        name = row["name"] if row["first"] is None else f"{base}[{row['first']}:{row['last']}]"
        lines.append(f"| {name} | {direction.lower()} | {use.lower()} | {', '.join(layers)} | {row['shapes']} | "
                     f"{PORTS[base]} |")
    return lines


# COMMITTED DOCUMENTS

def markdown_table(path, heading, header):
    """The rows of the table under a heading of a generated document, each a list of cells."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise DatasheetError(f"{path}: no document") from None
    if heading not in lines:
        raise DatasheetError(f"{path}: no section {heading!r}")
    start = lines.index(heading)
    table = next((index for index in range(start, len(lines)) if lines[index].startswith("|")), None)
    if table is None or lines[table] != header:
        raise DatasheetError(f"{path}: the table under {heading!r} does not start with {header}")
    width = header.count("|") - 1
    rows = []
    for index in range(table + 2, len(lines)):
        if not lines[index].startswith("|"):
            break
        cells = [cell.strip() for cell in lines[index].strip().strip("|").split("|")]
        if len(cells) != width:
            raise DatasheetError(f"{path}:{index + 1}: a row of {len(cells)} cells, not {width}")
        rows.append(cells)
    if not rows:
        raise DatasheetError(f"{path}: the table under {heading!r} has no row")
    return rows


PEER_FIGURES = "| Figure | Limit | Kit's cell | Where | Ours | Where |"
PEER_AREA = "| | Kit's cell | Ours |"
RUNS_HEADER = "| Run | Command | Commit | Date | Seeds |"
PEER_RUNS_HEADER = "| Column | Command | Commit | Date | Seeds |"
CROSSINGS_HEADER = "| Block | Row | Limit | Crossing | Corner | Figure | Margin | At 27 C and 1.2 V | Status |"


def read_peer(path):
    figures = markdown_table(path, "## Figures", PEER_FIGURES)
    for cells in figures:
        number(cells[2], f"{path} {cells[0]}")
        number(cells[4], f"{path} {cells[0]}")
    area = {cells[0]: cells for cells in markdown_table(path, "## Area", PEER_AREA)}
    if "area per bit (um2)" not in area:
        raise DatasheetError(f"{path}: no area per bit")
    runs = markdown_table(path, "## Runs", PEER_RUNS_HEADER)
    return figures, area["area per bit (um2)"], runs


def read_crossings(path):
    rows = markdown_table(path, "## Figures", CROSSINGS_HEADER)
    for cells in rows:
        number(cells[5], f"{path} {cells[1]} {cells[3]} {cells[4]}")
        if cells[8] not in ("met", "missed"):
            raise DatasheetError(f"{path}: status {cells[8]!r} of {cells[1]} at {cells[3]} {cells[4]}")
    runs = markdown_table(path, "## Runs", RUNS_HEADER)
    return rows, runs


# STUDY

def study_v0(paths):
    """[(figure, corner, v0 Fit or reason, run title)] of the committed sweep tables."""
    found = []
    for path in paths:
        try:
            table = sweep.read_table(path)
        except StudyError as error:
            raise DatasheetError(str(error)) from None
        for figure, entry in report.fits(table).items():
            found.append((figure, table.corner, entry["v0"], table.title))
    return found


def study_run(title):
    """(name, what, commit, date, seeds) from the first line of a committed study table."""
    found = re.fullmatch(r"run (\S+): (.*?), commit (\S+), (\d{4}-\d\d-\d\d); .*", title)
    seeds = re.search(r"samples drawn with seeds (\d+ to \d+)|numpy seeds (.*?), full sweeps", title)
    if not found or not seeds:
        raise DatasheetError(f"a study table's first line does not name its run, commit, date and seeds: {title}")
    return f"run {found[1]}", found[2], found[3], found[4], seeds[1] or seeds[2]


def spread_lines(path):
    """({figure: Fit of v0 = c1 chi + c2 or reason}, run title) of the committed spread table."""
    try:
        table = spread.read_table(path)
    except StudyError as error:
        raise DatasheetError(str(error)) from None
    return spread_report.lines(table, spread_report.minimum_supplies(table)), table.title


# DOCUMENT

def _value(value, unit):
    return f"{value:.1f}" if unit == "mV" else f"{value:.5g}"


def limit_words(spec):
    words = [f"at least {spec['min']:g}" if "min" in spec else "", f"at most {spec['max']:g}" if "max" in spec else ""]
    text = " and ".join(word for word in words if word)
    return f"{text} {spec.get('unit', '')}".strip() + (" (stretch)" if spec.get("stretch") else "")


def spec_table(limits, rows):
    header = "| Row | Limit | Worst | Where | Margin | Status |"
    lines = [header, "|---" * (header.count("|") - 1) + "|"]
    for name, spec in limits.items():
        where, value, left, status = rows[name]
        unit = spec.get("unit", "")
        cells = [name, limit_words(spec), f"{_value(value, unit)} {unit}".strip(), where,
                 f"{_value(left, unit)} {unit}".strip(), status]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def corner_table(limits, values):
    names = [name for name, spec in limits.items()
             if all(any(where.split()[0] == corner for where, _ in values[name]) for corner in CORNERS)]
    lines = ["| Row | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for name in names:
        spec = limits[name]
        cells = [name + (" (worst sample)" if "samples" in spec else "")]
        for corner in CORNERS:
            entries = [entry for entry in values[name] if entry[0].split()[0] == corner]
            cells.append(_value(worst(entries, spec)[1], spec.get("unit", "")))
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def checks_table(got, cell):
    lines = ["| Check | Status | Item |", "|---|---|---|"]
    for check in ("drc", "lvs", "pex", "lef"):
        section = got["checks"].get(check)
        if section is None:
            raise DatasheetError(f"the report has no {check} section")
        items = [item for item in section["items"] if item["name"] == cell or item["name"].startswith(cell + "/")]
        if not items:
            raise DatasheetError(f"the {check} section has no item of {cell}")
        for item in items:
            words = item["text"] if "pending" not in item else f"{item['text']}; pending: {item['pending']}"
            lines.append(f"| {check} | {item['status']} | {item['name']}: {words} |")
    return lines


def crossing_lines(rows, block):
    lines = [CROSSINGS_HEADER.replace("| Block ", "", 1), "|---" * 8 + "|"]
    lines += ["| " + " | ".join(cells[1:]) + " |" for cells in rows if cells[0] == block]
    return lines


def _fit_text(found):
    if not isinstance(found, fit.Fit):
        return "none", found
    v0 = found["v0"]
    return f"{v0.value * 1e3:.1f}", f"{v0.lower * 1e3:.1f} to {v0.upper * 1e3:.1f}"


def study_lines(v0s, lines_found):
    out = ["| Figure | Corner | v0 (mV) | 95% bounds (mV) | Run |", "|---|---|---|---|---|"]
    for figure, corner, found, title in v0s:
        value, bounds = _fit_text(found)
        out.append(f"| {report.NAMES[figure]} | {corner} | {value} | {bounds} | {title.split(':')[0]} |")
    found_lines, title = lines_found
    out += ["", f"The threshold spread ({title.split(':')[0]}) gives v0 = c1 chi + c2 over its levels of chi = 3 sigma:",
            "", "| Figure | c1 | its 95% bounds | c2 (mV) | its 95% bounds (mV) |", "|---|---|---|---|---|"]
    for figure in sweep.FIGURES:
        line = found_lines[figure]
        if isinstance(line, fit.Fit):
            c1, c2 = line["c1"], line["c2"]
            out.append(f"| {report.NAMES[figure]} | {c1.value:.3g} | {c1.lower:.3g} to {c1.upper:.3g} | "
                       f"{c2.value * 1e3:.1f} | {c2.lower * 1e3:.1f} to {c2.upper * 1e3:.1f} |")
        else:
            out.append(f"| {report.NAMES[figure]} | none | {line} | | |")
    return out


def picture_lines(key):
    lines = []
    for name, words in PICTURES[key]:
        lines += [f"![{words}]({name})", ""]
    return lines[:-1]


def document(sources):
    """The datasheet's text from the sources read by gather()."""
    limits, runs, cells = sources["limits"], sources["runs"], sources["cells"]
    bitcell, array = runs["S1"], runs["S2"]
    text = [
        "# snip-cell datasheet",
        "",
        "Written by `make datasheet` with its generator, snipcell/study/datasheet.py, from the sign-off runs, the "
        "committed study tables, doc/peer.md and doc/crossings.md. Every table names its run from the table Runs. "
        "Figures are taken on the extracted layout at 27 C and 1.2 V over the process corners tt, ss, ff, sf and fs, "
        "unless a table says otherwise. Only a sign-off run whose last line is SIGNOFF PASS is signed off.",
        "",
        "## Runs",
        "",
        "| Run | What | Command | Commit | Date | Seeds | Verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for run_id, _, _, command, words in RUNS:
        run = runs[run_id]
        text.append(f"| {run_id} | {words} | `{command}` | {run['info']['commit']} | {run['info']['date']} | "
                    f"{run['info']['seeds']} | {run['report']['verdict']} |")
    for name, command, commit, date, seeds in sources["peer_runs"]:
        text.append(f"| P-{name} | doc/peer.md, {'the kit' if name == 'peer' else 'our'}'s cell | {command} | {commit} | "
                    f"{date} | {seeds} |  |")
    for name, command, commit, date, seeds in sources["crossing_runs"]:
        text.append(f"| C-{name} | doc/crossings.md | {command} | {commit} | {date} | {seeds} |  |")
    for title in sources["study_titles"]:
        name, what, commit, date, seeds = study_run(title)
        text.append(f"| {name} | {what} | | {commit} | {date} | {seeds} | |")
    pending = [f"{run_id} {check} {item['name']}" for run_id, run in runs.items()
               for check, section in run["report"]["checks"].items() for item in section["items"] if "pending" in item]
    text += ["", "Open items of the sign-off runs, each on signoff/pending with its reason: "
             + (", ".join(pending) if pending else "none") + ".", ""]

    for title, cell, _, _, run_id, bits in BLOCKS:
        width, height, _ = cells[cell]["size"]
        area = width * height
        text += [f"## {title} ({cell})", ""]
        if cell in PICTURES:
            text += [*picture_lines(cell), ""]
        if cell == "bitcell6t":
            text += ["The cell is a 6T latch with nmos access devices, drawn with the bitlines and rails along x and "
                     "the wordline along y. Its devices, from its schematic:", "",
                     "| Device | Model | W/L (um) |", "|---|---|---|",
                     *[f"| {role.replace('_', '-')} (x2) | {bitcell6t.MODELS[role]} | {size.w:g}/{size.l:g} |"
                       for role, size in sources["devices"].items()], ""]
        elif cell == "array16x16":
            text += ["256 bitcells between edge dummies and three rows of tap cells, with a precharge and a write "
                     "driver on every column, inside a substrate guard ring.", ""]
        else:
            text += ["The tap cell ties the wells and carries the Metal3 straps of the rails between bitcells of a row. "
                     "It holds no device and has no row of its own in the specification.", ""]
        box = runs[run_id]["report"]["figures"].get(f"{cell}.area_um2")
        if box is None:
            raise DatasheetError(f"the report of run {run_id} has no figure {cell}.area_um2")
        text += ["### Ports", "", *cells[cell]["ports"], "",
                 "### Size", "",
                 "The outline is the abstract's size, the pitch at which the cell abuts. The last column is signoff's "
                 f"figure {cell}.area_um2 of run {run_id}.", "",
                 f"| | Outline | {cell}.area_um2 ({run_id}) |", "|---|---|---|",
                 f"| area (um2) | {area:.4f} ({width:g} x {height:g} um) | {box:.4f} |"]
        if bits:
            text.append(f"| area per bit (um2) | {area / bits:.4f} | {box / bits:.4f} |")
        else:
            text.append("| bits | none | none |")
        text += ["", f"### Checks ({run_id})", "", *checks_table(runs[run_id]["report"], cell), ""]
        if cell == "bitcell6t":
            text += ["### Specification (S1)", "", *spec_table(limits["bitcell"], bitcell["rows"]), "",
                     "### At each corner (S1)", "", *corner_table(limits["bitcell"], bitcell["values"]), "",
                     *picture_lines("bitcell"), "",
                     "### Crossings (C runs)", "", *crossing_lines(sources["crossings"], "bitcell"), ""]
        elif cell == "array16x16":
            text += ["### Specification (S2)", "", *spec_table(limits["array"], array["rows"]), "",
                     "### At each corner (S2)", "", *corner_table(limits["array"], array["values"]), "",
                     "### Crossings (C runs)", "", *crossing_lines(sources["crossings"], "array"), ""]

    text += ["## The kit's bitcell beside ours (P runs)", "",
             PEER_FIGURES, "|---" * 6 + "|", *["| " + " | ".join(cells) + " |" for cells in sources["peer"]],
             f"| area per bit (um2) | | {sources['peer_area'][1]} | | {sources['peer_area'][2]} | |", "",
             "## Minimum supply", "",
             "The minimum supply v0 of each worst-case curve of the margin study, with the 95% bounds of its low-end line.",
             "", *study_lines(sources["v0"], sources["spread"]), "", *picture_lines("study"), ""]
    return "\n".join(text)


def gather(signoff, doc=ROOT / "doc", root=ROOT):
    """Every source of the datasheet, read and checked."""
    try:
        limits = {name: {spec["name"]: spec for spec in tomllib.loads((Path(root) / f"signoff/{name}.limits.toml")
                                                                       .read_text())["spec"]}
                  for name in ("bitcell", "array")}
    except (OSError, KeyError, ValueError) as error:
        raise DatasheetError(f"cannot read the limits: {error}") from None
    runs = {}
    for run_id, folder, config, _, _ in RUNS:
        got, values, rows = spec_rows(Path(signoff) / folder, limits[config])
        runs[run_id] = {"report": got, "values": values, "rows": rows, "info": run_info(Path(signoff) / folder)}
    cells = {}
    for _, cell, lef, netlist, _, _ in BLOCKS:
        width, height, pins = read_lef(Path(root) / lef, cell)
        cells[cell] = {"size": (width, height, pins), "ports": port_rows(pins, read_ports(Path(root) / netlist, cell), cell)}
    peer_figures, peer_area, peer_runs = read_peer(Path(doc) / "peer.md")
    crossing_rows, crossing_runs = read_crossings(Path(doc) / "crossings.md")
    tables = [Path(doc) / f"study_{corner}.csv" for corner in ("tt", "fs")]
    v0s = study_v0(tables)
    spread_found = spread_lines(Path(doc) / "spread.csv")
    try:
        devices = bitcell6t.sizes()
    except (SchematicError, OSError) as error:
        raise DatasheetError(f"cannot read the bitcell's sizes: {error}") from None
    return {"devices": devices, "limits": limits, "runs": runs, "cells": cells, "peer": peer_figures, "peer_area": peer_area,
            "peer_runs": peer_runs, "crossings": crossing_rows, "crossing_runs": crossing_runs, "v0": v0s,
            "study_titles": list(dict.fromkeys(title for *_, title in v0s)) + [spread_found[1]],
            "spread": spread_found}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.datasheet")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args(argv)
    try:
        text = document(gather(args.signoff, args.doc))
    except (DatasheetError, peer_report.ReportError, FitError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"datasheet: written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
