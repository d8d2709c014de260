import argparse
import sys
import time
from pathlib import Path

import numpy as np

from snipcell import spice
from snipcell.study import runner
from snipcell.study.runner import StudyError

# ONE NMOS ALONE, w and l in um, voltages in V
WIDTH = 1.0
LENGTHS = (0.13, 0.2, 0.26, 0.3, 0.4)
CORNERS = ("tt", "ff")
DRAIN = 1.2
GATES = (0.0, 0.2, 0.6, 1.2)  # 0 V gives the off current; 0.2 V lies near the study's working supplies
STEP = 0.2  # the gate's sweep, so that every value of GATES is a point of it

DECK = """\
* sg13_lv_nmos w={w:g}u alone at {corner}, one device a length: drain at {drain:g} V, source and bulk at 0
{models}{devices}vg g 0 0
.control
set wr_singlescale
option numdgt=9
dc vg 0 {top:g} {step:g}
wrdata devices {vectors}
.endc
.end
"""


def deck(corner, lengths=LENGTHS, w=WIDTH):
    devices = "".join(f"X{k} d{k} g 0 0 sg13_lv_nmos w={w:g}u l={l:g}u\nvd{k} d{k} 0 {DRAIN:g}\n"
                      for k, l in enumerate(lengths))
    vectors = " ".join(f"i(vd{k})" for k in range(len(lengths)))
    return DECK.format(w=w, corner=corner, drain=DRAIN, models=spice.models(corner), devices=devices,
                       top=max(GATES), step=STEP, vectors=vectors)


def read(path, lengths):
    """{l: {gate V: drain current A, a magnitude}} from the run's table: the gate, then one
    current a length, at the points of the sweep."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError):
        raise StudyError(f"{path} is missing or garbled") from None
    points = round(max(GATES) / STEP) + 1
    if table.shape != (points, len(lengths) + 1):
        raise StudyError(f"{path} holds {table.shape[0]} by {table.shape[1]} values, not the {points} gate points "
                         f"by {len(lengths) + 1} columns of the sweep")
    if not np.allclose(table[:, 0], np.arange(points) * STEP, atol=1e-9):
        raise StudyError(f"{path}: the gate runs {table[0, 0]:g} to {table[-1, 0]:g} V, not 0 to {max(GATES):g} V")
    found = {}
    for column, l in enumerate(lengths, start=1):
        current = np.abs(table[:, column])
        if np.any(np.diff(current) <= 0):
            raise StudyError(f"{path}: the current of l = {l:g} um does not rise with the gate")
        found[l] = {gate: float(current[round(gate / STEP)]) for gate in GATES}
    return found


def currents(corner, work, lengths=LENGTHS):
    """{l: {gate V: drain current A}} of one sg13_lv_nmos of each length at a process corner."""
    folder = Path(work) / f"devices_{corner}"
    try:
        spice.execute(deck(corner, lengths), folder)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    return read(folder / "devices", lengths)


# THE TABLE IN doc/sizing.md

BEGIN = "<!-- The device table below is written by snipcell.study.devices (make devices). -->"
END = "<!-- End of the device table. -->"


def table(found, title):
    """The markdown table of every corner and length: currents at each gate voltage, and each
    current per square against the least length's."""
    least = min(LENGTHS)
    lines = [BEGIN, "", f"Run: {title}. One sg13_lv_nmos, w = {WIDTH:g} um, drain at {DRAIN:g} V, source and bulk "
             "at 0 V, schematic models at 27 C. 'per square' is the current times l/w over the same figure at "
             f"l = {least:g} um: above 1, the longer device drives more than its length alone allows.", "",
             "| corner | l um | off, gate 0 V, pA | gate 0.2 V nA | gate 0.6 V uA | gate 1.2 V uA | per square at 0 V "
             "| at 0.2 V | at 0.6 V | at 1.2 V |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, rows in found.items():
        for l, values in rows.items():
            square = [values[gate] * l / (rows[least][gate] * least) for gate in GATES]
            lines.append(f"| {corner} | {l:g} | {values[0.0] * 1e12:.2f} | {values[0.2] * 1e9:.3f} | "
                         f"{values[0.6] * 1e6:.3f} | {values[1.2] * 1e6:.2f} | "
                         + " | ".join(f"{ratio:.2f}" for ratio in square) + " |")
    return "\n".join(lines + ["", END])


def write_table(path, text):
    """Replace the text between the markers of doc/sizing.md; both must be there, once each."""
    path = Path(path)
    try:
        document = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read the document ({error.strerror})") from None
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise StudyError(f"{path} does not hold the device table's two markers once each, in order")
    head, rest = document.split(BEGIN)
    path.write_text(head + text + rest.split(END, 1)[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.devices")
    parser.add_argument("--work", type=Path, default=runner.ROOT / "build" / "devices")
    parser.add_argument("--doc", type=Path, default=runner.ROOT / "doc" / "sizing.md")
    args = parser.parse_args(argv)
    try:
        found = {corner: currents(corner, args.work) for corner in CORNERS}
        title = (f"generated by snipcell.study.devices (make devices) on {time.strftime('%Y-%m-%d')} at commit "
                 f"{runner.commit()}")
        write_table(args.doc, table(found, title))
    except StudyError as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
