import functools
import re

import klayout.db as db

from .. import tech as technology
from ..geometry import Pin
from ..schematic import MOS_MODELS
from ..primitives.taps import guard_ring
from ..primitives.tiler import tile
from . import bitcell6t, tapstrap

ROWS, COLUMNS = 16, 16
TAP_ROWS_AT = (0, ROWS // 2, ROWS)  # both ends and the middle of every column
NAME = "array16x16"


def tiling(size=None, kit=None):
    kit = kit or technology.load()
    size = size or bitcell6t.sizes()
    cell, tap = bitcell6t.draw(size, kit), tapstrap.draw(size, kit)
    return tile(cell, ROWS, COLUMNS, functools.partial(bitcell6t.dummy, size=size, kit=kit), tap, TAP_ROWS_AT, name=NAME)


def clearance(canvas, width, height):
    """Distance from the core's outline to the ring's Activ, from how far each layer passes the outline."""
    kit = canvas.tech
    rule = kit.rule

    def reach(layer):
        box = canvas.region(layer).bbox().to_dtype(canvas.layout.dbu)
        return max(0.0, -box.left, -box.bottom, box.right - width, box.top - height)

    return kit.up(max(reach("Metal1") + rule("M1_b"), reach("GatPoly") + rule("Gat_d"), reach("Activ") + rule("Act_b"),
                      reach("NWell") + rule("NW_f"), reach("pSD") + rule("pSD_b") + rule("pSD_c1")))


def draw(size=None, kit=None):
    """The core: the tiling inside a substrate guard ring, with its supply grid tied to the ring and its ports."""
    kit = kit or technology.load()
    tiled = tiling(size, kit)
    canvas, width, height = tiled.canvas, tiled.width, tiled.height
    plan = tiled.cells["bitcell6t"].plan

    # GUARD RING
    gap = clearance(canvas, width, height)
    ring = guard_ring((-gap, -gap, round(width + gap, 6), round(height + gap, 6)), "ptap", kit=kit, name=f"{NAME}_ring")
    canvas.place(ring)
    outer = ring.region("Activ").bbox().to_dtype(canvas.layout.dbu)
    ring_width = round(-gap - outer.left, 6)

    # SUPPLY STRAPS TO THE RING
    # Every tap row's VSS strap runs on to the ring at both ends and drops onto its Metal1 there.
    straps = tapstrap.straps(plan)
    taps = sorted({placement.x for placement in tiled.placements if placement.cell == "tapstrap"})
    supply = {"VDD": [], "VSS": []}
    for x in taps:
        for net, (left, right) in straps.items():
            supply[net].append(Pin("Metal3", db.DBox(x + left, 0, x + right, height)))
        left, right = round(x + straps["VSS"][0], 6), round(x + straps["VSS"][1], 6)
        for bottom, top in ((outer.bottom, 0.0), (height, outer.top)):
            canvas.wire("VSS", "Metal3", left, round(bottom, 6), right, round(top, 6))
            ring_middle = round(bottom + ring_width / 2 if bottom < 0 else top - ring_width / 2, 6)
            _drop(canvas, plan, (left + right) / 2, ring_middle)

    # PORTS
    # Wordlines run on to the top of the ring, bitlines to its left side.
    ports = {}
    for net, pieces in tiled.pins.items():
        if net.startswith("WL"):
            line = next(piece.box for piece in pieces if piece.layer == "Metal3")
            box = (line.left, height, line.right, round(outer.top, 6))
            canvas.pin(net, "Metal3", box)
            ports[net] = [Pin("Metal3", db.DBox(*box))]
        else:
            rail = next(piece.box for piece in pieces if piece.layer == "Metal2" and piece.box.left == 0)
            box = (round(outer.left, 6), rail.bottom, 0.0, rail.top)
            canvas.pin(net, "Metal2", box)
            ports[net] = [Pin("Metal2", db.DBox(*box))]
    middle = taps[len(taps) // 2]
    for net in ("VDD", "VSS"):
        left, right = straps[net]
        canvas.label("Metal3", net, kit.down(middle + (left + right) / 2), kit.down(height / 2))
        for strap in supply[net]:
            canvas.box("Metal3.pin", strap.box.left, strap.box.bottom, strap.box.right, strap.box.top)
        ports[net] = supply[net]

    # The block's lower left goes to the origin; the core then starts at (core_origin).
    canvas.cell.shapes(canvas.index("prBoundary")).clear()
    shift = db.DTrans(-outer.left, -outer.bottom)
    canvas.cell.transform(shift)
    canvas.box("prBoundary", 0, 0, round(outer.width(), 6), round(outer.height(), 6))
    canvas.ports = {net: [Pin(piece.layer, shift * piece.box) for piece in pieces] for net, pieces in ports.items()}
    canvas.tiling = tiled
    canvas.ring_gap = gap
    canvas.size = (round(outer.width(), 6), round(outer.height(), 6))
    canvas.core_origin = (round(-outer.left, 6), round(-outer.bottom, 6))
    return canvas


def _drop(canvas, plan, x, y):
    """Via2, a Metal2 landing and Via1 from a Metal3 strap down to the ring's Metal1 at (x, y)."""
    kit, rule = plan.kit, plan.kit.rule
    x, y = kit.down(x), kit.down(y)
    half1, half2 = plan.via1 / 2, plan.via2 / 2
    canvas.box("Via1", x - half1, y - half1, x + half1, y + half1)
    canvas.box("Via2", x - half2, y - half2, x + half2, y + half2)
    reach_x = max(half1 + rule("V1_c1"), half2 + rule("Vn_c1"))
    reach_y = max(half1 + rule("V1_c"), half2 + rule("Vn_c"))
    if 4 * reach_x * reach_y < rule("Mn_d"):
        reach_x = kit.up(rule("Mn_d") / (4 * reach_y))
    canvas.wire("VSS", "Metal2", x - reach_x, y - reach_y, x + reach_x, y + reach_y)


# SCHEMATIC
# The array's netlist is typed out from the tiling: bitcell6t as xschem writes it, and one subcircuit
# for each kind of dummy, which is the bitcell's devices with the nodes that its metal ties.
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")


def netlist(tiled, bitcell_text):
    """The SPICE netlist of the core, from a tiling and xschem's netlist of bitcell6t."""
    body = _subcircuit(bitcell_text, "bitcell6t")
    template = [DEVICE.match(line) for line in body[1:-1] if not line.startswith("*")]
    if not template or not all(match and match[6].split()[0] in MOS_MODELS for match in template):
        raise ValueError("the netlist of bitcell6t holds a line that is no MOS instance of drain, gate, source and bulk")
    ports = [f"WL[{row}]" for row in range(ROWS)] + [f"{rail}[{column}]" for column in range(COLUMNS) for rail in ("BL", "BLB")]
    lines = [f"* {NAME}: {ROWS} words of {COLUMNS} bits with edge dummies and tap rows.",
             "* Generated by xschem/array16x16.py from the tiling in snipcell/blocks/array16x16.py; do not edit.", ""]
    lines += [*(line for line in body if not line.startswith("**")), ""]
    used = dict.fromkeys(placement.cell for placement in tiled.placements)
    for name in used:
        if name not in ("bitcell6t", "tapstrap"):
            lines += [*_dummy(name, tiled.cells[name], template), ""]
    lines.append(f".subckt {NAME} {' '.join(ports)} VDD VSS")
    for placement in tiled.placements:
        if placement.cell == "tapstrap":
            continue
        order = _ports(tiled.cells[placement.cell])
        lines.append(f"{placement.name} {' '.join(placement.nets[port] for port in order)} {placement.cell}")
    lines += [".ends", ""]
    return "\n".join(lines)


def _subcircuit(text, name):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"the netlist holds {len(starts)} subcircuits {name}, not one")
    end = next((index for index in range(starts[0], len(lines)) if lines[index].strip() == ".ends"), None)
    if end is None:
        raise ValueError(f"the subcircuit {name} has no .ends")
    return lines[starts[0]:end + 1]


def _ports(canvas):
    return [port for port in ("BL", "BLB", "WL", "VDD", "VSS") if port in canvas.pins]


def _dummy(name, canvas, template):
    """A dummy's devices: the bitcell's, with q at VSS, qb at VDD, each access gate and the bitlines as drawn."""
    nodes = {"q": "VSS", "qb": "VDD"}
    if canvas.bitlines == "tied":
        nodes |= {"BL": "VSS", "BLB": "VDD"}
    gates = dict(zip((f"X{device}" for device in bitcell6t.PAIRS["access"]), canvas.gates))
    missing = set(gates) - {match[1] for match in template}
    if missing:
        raise ValueError(f"the netlist of bitcell6t has no access device {', '.join(sorted(missing))}")
    lines = [f".subckt {name} {' '.join(_ports(canvas))}"]
    for match in template:
        device, drain, gate, source, bulk, rest = match.groups()
        if device in gates:
            gate = gates[device]
        lines.append(" ".join([device, *(nodes.get(node, node) for node in (drain, gate, source, bulk)), rest]))
    return lines + [".ends"]
