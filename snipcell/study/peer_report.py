import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from snipcell.blocks import bitcell6t
from snipcell.study import peer, values

ROOT = peer.ROOT
DOC = ROOT / "doc" / "peer.md"
LIMITS = ROOT / "signoff" / "bitcell.limits.toml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLES = 40

# Row of the specification, how its worst is taken, and the words of the table
ROWS = {
    "hold_snm": (min, "hold SNM (mV)"),
    "read_snm": (min, "read SNM (mV)"),
    "write_margin": (min, "write margin (mV)"),
    "read_snm_sigma_over_mean": (max, "read SNM sigma over mean, 40 samples at tt"),
    "retention_voltage": (max, "DRV, worst of 40 samples a corner (mV)"),
    "read_snm_0v6": (min, "read SNM at 0.6 V (mV)"),
}
LEAK = (max, "leakage at 1.2 V, q held high (nA)")
LEAK_LINE = re.compile(r"^current_na = (\S+)$", re.M)


class ReportError(ValueError):
    pass


# RUNS

def read_values(folder):
    """{row: [(corner, sample or None, value)]} from a signoff sim's spec/values.csv, every row of ROWS present."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{path}: no values; the run did not finish")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != HEADER:
            raise ReportError(f"{path}: the header is not {','.join(HEADER)}")
        for line, record in enumerate(reader, 2):
            if len(record) != len(HEADER) or record[0] not in ROWS:
                raise ReportError(f"{path}:{line}: cannot read {record}")
            name, where, value, _, netlist = record
            if netlist != "layout":
                raise ReportError(f"{path}:{line}: the figure comes from the {netlist}, not the extracted layout")
            found = re.match(r"^(tt|ss|ff|sf|fs)(?:(?: sample (\d+))|(?:,? \S.*))?$", where)
            try:
                figure = float(value)
            except ValueError:
                figure = math.nan
            if not found or not math.isfinite(figure):
                raise ReportError(f"{path}:{line}: cannot read {record}")
            rows.setdefault(name, []).append((found[1], int(found[2]) if found[2] else None, figure))
    for name, entries in ((name, rows.get(name, [])) for name in ROWS):
        corners = sorted({corner for corner, _, _ in entries})
        if name == "read_snm_sigma_over_mean":
            expected = 1
        elif name == "retention_voltage":
            expected = SAMPLES * len(CORNERS)
        else:
            expected = len(CORNERS)
        if len(entries) != expected or (expected > 1 and corners != sorted(CORNERS)):
            raise ReportError(f"{path}: {len(entries)} values of {name} at {', '.join(corners) or 'no corner'}, "
                              f"not {expected}")
    return rows


def read_leak(folder):
    """[(corner, None, nA)] from the leak bench's log at each corner."""
    found = []
    for corner in CORNERS:
        log = Path(folder) / "spec" / "leak" / corner / "run.log"
        if not log.is_file():
            raise ReportError(f"{log}: the leak bench did not run at {corner}")
        lines = LEAK_LINE.findall(log.read_text())
        if len(lines) != 1:
            raise ReportError(f"{log}: {len(lines)} lines of current_na, not one")
        current = values.number(lines[0])
        if not math.isfinite(current):
            raise ReportError(f"{log}: current_na = {lines[0]} is no number")
        found.append((corner, None, current))
    return found


def worst(entries, pick):
    """(value, corner, sample) of the least or greatest entry; the first such in the given order on a tie."""
    value = pick(entry[2] for entry in entries)
    corner, sample, _ = next(entry for entry in entries if entry[2] == value)
    return value, corner, sample


def seeds(folder):
    return values.seeds(folder, ReportError)


def run_info(folder):
    return values.run_info(folder, Path("spec") / "values.csv", ROOT, ReportError)


def side(folder):
    rows = read_values(folder)
    rows["leak"] = read_leak(folder)
    return rows


# TABLES

def limit(row, limits):
    spec = next((spec for spec in limits["spec"] if spec["name"] == row), None)
    if spec is None:
        return "none"
    words = [f"at least {spec['min']:g}" if "min" in spec else "", f"at most {spec['max']:g}" if "max" in spec else ""]
    return " and ".join(word for word in words if word) + (" (stretch)" if spec.get("stretch") else "")


def where(corner, sample):
    return corner if sample is None else f"{corner}, sample {sample}"


def figure_table(peer_rows, our_rows, limits):
    lines = ["| Figure | Limit | Kit's cell | Where | Ours | Where |", "|---|---|---|---|---|---|"]
    for row, (pick, words) in list(ROWS.items()) + [("leak", LEAK)]:
        cells = [words, limit(row, limits)]
        for rows in (peer_rows, our_rows):
            value, corner, sample = worst(rows[row], pick)
            cells += [f"{value:.4g}" if row in ("read_snm_sigma_over_mean", "leak") else f"{value:.1f}", where(corner, sample)]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def corner_table(peer_rows, our_rows):
    names = [("hold_snm", "hold SNM"), ("read_snm", "read SNM"), ("write_margin", "write margin"),
             ("read_snm_0v6", "read SNM at 0.6 V"), ("retention_voltage", "DRV"), ("leak", "leakage (nA)")]
    lines = ["| Corner | " + " | ".join(words for _, words in names) + " |", "|---" * (len(names) + 1) + "|"]
    for corner in CORNERS:
        cells = [corner]
        for row, _ in names:
            pick = LEAK[0] if row == "leak" else ROWS[row][0]
            pair = []
            for rows in (peer_rows, our_rows):
                value = worst([entry for entry in rows[row] if entry[0] == corner], pick)[0]
                pair.append(f"{value:.3g}" if row == "leak" else f"{value:.1f}")
            cells.append(" / ".join(pair))
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def size_table(areas):
    ours = bitcell6t.sizes()
    kit = peer.roles(areas["devices"])
    lines = ["| Device | Kit's cell W/L (um) | Ours W/L (um) |", "|---|---|---|"]
    for role in bitcell6t.PAIRS:
        lines.append(f"| {role.replace('_', '-')} | {kit[role].w:g}/{kit[role].l:g} | {ours[role].w:g}/{ours[role].l:g} |")
    return lines


def area_table(areas):
    kit, ours = areas["peer_pitch"], areas["our_pitch"]
    drawn = areas["drawn_um"]
    per_bit = (areas["macro_um2"] / areas["bits"], areas["array_um2"] / areas["array_bits"])
    return ["| | Kit's cell | Ours |", "|---|---|---|",
            f"| cell pitch (um) | {kit['x_um']:g} x {kit['y_um']:g} | {ours['x_um']:g} x {ours['y_um']:g} |",
            f"| cell pitch area (um2) | {kit['x_um'] * kit['y_um']:.4f} | {ours['x_um'] * ours['y_um']:.4f} |",
            f"| the kit's sizes drawn by our generator (um2) | | {drawn[0] * drawn[1]:.4f} ({drawn[0]:g} x {drawn[1]:g}) |",
            f"| block | {areas['macro']}, {areas['bits']} bits, {areas['macro_um2']:.1f} um2 | "
            f"array16x16, {areas['array_bits']} bits, {areas['array_um2']:.1f} um2 |",
            f"| area per bit (um2) | {per_bit[0]:.3f} | {per_bit[1]:.3f} |"]


def document(areas, peer_folder, our_folder, limits):
    peer_rows, our_rows = side(peer_folder), side(our_folder)
    figures = figure_table(peer_rows, our_rows, limits)
    runs = {"peer": run_info(peer_folder), "ours": run_info(our_folder)}
    commands = {"peer": "signoff sim signoff/peer.toml hold read write drv leak",
                "ours": "signoff sim signoff/peer.toml -D variant=-ours -D benches=build/benches hold read write drv leak"}
    text = [
        "# The kit's bitcell beside ours",
        "",
        f"Written by `make peer` with its generator, snipcell/study/peer_report.py, from the runs in the last table.",
        "",
        f"The peer is the kit's own 6T cell, {peer.CELL} of sg13g2_sram. `python -m snipcell.study.peer` reads it at run "
        f"time from the CDL and GDS of {areas['macro']}, the kit's smallest 1P macro, and nothing of it is committed. "
        f"Its netlist is the kit's subcircuit {areas['kit_cell']} with the lvsres cards joined and the nets renamed to ours "
        "(BLT to BL, BLC to BLB, both wordlines to WL, NW to VDD, PW to VSS, NT and NC to q and qb). Its layout places the "
        "kit's cell beside the kit's tap cell as the kit's 16x2 block does, with our labels on the ports and on q and qb.",
        "",
        "Both cells run through the same benches in one configuration, signoff/peer.toml, on Magic's extraction of each. "
        "The peer's decks are ours with the cell's name changed. The figures of the peer are measured here and gate nothing.",
        "",
        "## Devices",
        "",
        *size_table(areas),
        "",
        "## Figures",
        "",
        "Each figure is the worst over the five process corners at 1.2 V and 27 C, unless the row says otherwise. "
        "The limits are those of the 6T cell's specification.",
        "",
        *figures,
        "",
        "## At each corner",
        "",
        "Each entry is the kit's cell, then ours. The DRV is the worst of 40 samples at the corner.",
        "",
        *corner_table(peer_rows, our_rows),
        "",
        "## Area",
        "",
        "The pitches are measured from the placements of each cell, the kit's in its 16x2 block and ours in array16x16. "
        "The kit's cell lies under the SRAM marker (layer 25/0), and the kit's KLayout DRC deck applies a number of its "
        "Activ, pSD, GatPoly, Cont, NWell and metal rules only outside that marker. Our cells follow the ordinary logic "
        "rules, which is why the third row gives our generator's drawing of the kit's sizes under them. "
        "The kit's macro also holds its row and column decoders, wordline drivers, column circuits, registers and control "
        "(by the subcircuits of its CDL), whereas array16x16 holds only precharge and write drivers beside its core.",
        "",
        *area_table(areas),
        "",
        "## Runs",
        "",
        "| Column | Command | Commit | Date | Seeds |",
        "|---|---|---|---|---|",
        *[f"| {name} | `{commands[name]}` | {runs[name]['commit']} | {runs[name]['date']} | {runs[name]['seeds']} |"
          for name in ("peer", "ours")],
        "",
        "A sample's seed is its number, and the runs without mismatch take seed 1.",
        "",
    ]
    return "\n".join(text), figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.peer_report")
    parser.add_argument("peer", help="the signoff sim folder of the kit's cell")
    parser.add_argument("ours", help="the signoff sim folder of our cell")
    parser.add_argument("--areas", default=str(peer.OUT / "areas.json"))
    parser.add_argument("--out", default=str(DOC))
    args = parser.parse_args(argv)
    try:
        areas = json.loads(Path(args.areas).read_text())
        limits = tomllib.loads(LIMITS.read_text())
        text, table = document(areas, args.peer, args.ours, limits)
    except (ReportError, peer.PeerError, OSError, ValueError, KeyError) as error:
        print(f"peer report: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print("\n".join(table))
    print(f"peer report: written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
