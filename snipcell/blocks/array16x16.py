import functools
import re

import klayout.db as db

from .. import tech as technology
from ..geometry import Pin
from ..schematic import MOS_MODELS
from ..primitives.taps import guard_ring
from ..primitives.tiler import Placement, boundary, transform, tile
from . import bitcell6t, periphery, tapstrap

ROWS, COLUMNS = 16, 16
TAP_ROWS_AT = (0, ROWS // 2, ROWS)  # both ends and the middle of every column
NAME = "array16x16"
PORTS = [*(f"WL[{row}]" for row in range(ROWS)), *(f"D[{column}]" for column in range(COLUMNS)), "WE", "PRE_N", "VDD", "VSS"]


def tiling(size=None, kit=None):
    kit = kit or technology.load()
    size = size or bitcell6t.sizes()
    cell, tap = bitcell6t.draw(size, kit), tapstrap.draw(size, kit)
    return tile(cell, ROWS, COLUMNS, functools.partial(bitcell6t.dummy, size=size, kit=kit), tap, TAP_ROWS_AT, name=NAME)


def clearance(canvas, box):
    """Distance from the outline (left, bottom, right, top) to the ring's Activ, from how far each layer passes it."""
    kit = canvas.tech
    rule = kit.rule
    left, bottom, right, top = box

    def reach(layer):
        found = canvas.region(layer).bbox().to_dtype(canvas.layout.dbu)
        return max(0.0, left - found.left, bottom - found.bottom, found.right - right, found.top - top)

    return kit.up(max(reach("Metal1") + rule("M1_b"), reach("GatPoly") + rule("Gat_d"), reach("Activ") + rule("Act_b"),
                      reach("NWell") + rule("NW_f"), reach("pSD") + rule("pSD_b") + rule("pSD_c1")))


def periphery_cells(size=None, kit=None):
    kit = kit or technology.load()
    plan = bitcell6t.Plan(size or bitcell6t.sizes(), kit)
    return periphery.precharge(plan, kit=kit), periphery.writedriver(plan, kit=kit)


def periphery_instance(cell, column):
    """The instance name of a column's precharge or write driver, and the array's net on each of its ports."""
    nets = {"BL": f"BL[{column}]", "BLB": f"BLB[{column}]", "D": f"D[{column}]", "PRE_N": "PRE_N", "WE": "WE", "VDD": "VDD", "VSS": "VSS"}
    prefix = {"precharge": "xp", "writedriver": "xw"}[cell]
    return f"{prefix}{column}", {port: nets[port] for port in periphery.PORTS[cell]}


def place_periphery(tiled, precharge, writedriver):
    """A precharge at word 0's end of every bitline column and a write driver at word 15's, both turned to face the core."""
    layout, canvas = tiled.canvas.layout, tiled.canvas
    height = tiled.cells["bitcell6t"].plan.height
    placed = []
    for source, x, mirror_x in ((precharge, -boundary(precharge)[0], True), (writedriver, tiled.width, False)):
        made = layout.create_cell(source.cell.name)
        made.copy_tree(source.cell)
        tiled.cells[source.cell.name] = source
        for column in range(COLUMNS):
            level = column + 1
            name, nets = periphery_instance(source.cell.name, column)
            placement = Placement(name, source.cell.name, round(x, 6), round(level * height, 6), mirror_x, level % 2 == 1, nets)
            canvas.cell.insert(db.DCellInstArray(made.cell_index(), transform(placement, boundary(source))))
            placed.append(placement)
    return placed


def draw(size=None, kit=None):
    """The whole array: the tiling with its precharge and write-driver rows inside a substrate guard ring, the supply grid
    tied to the ring, and its ports."""
    kit = kit or technology.load()
    tiled = tiling(size, kit)
    canvas, width, height = tiled.canvas, tiled.width, tiled.height
    plan = tiled.cells["bitcell6t"].plan
    precharge, writedriver = periphery_cells(size, kit)
    placed = place_periphery(tiled, precharge, writedriver)
    outline = (-boundary(precharge)[0], 0.0, round(width + boundary(writedriver)[0], 6), height)

    # GUARD RING
    gap = clearance(canvas, outline)
    ring = guard_ring((round(outline[0] - gap, 6), -gap, round(outline[2] + gap, 6), round(height + gap, 6)), "ptap", kit=kit, name=f"{NAME}_ring")
    canvas.place(ring)
    outer = ring.region("Activ").bbox().to_dtype(canvas.layout.dbu)
    ring_width = round(-gap - outer.bottom, 6)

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
    # Wordlines, PRE_N and WE run on Metal3 to the top of the ring, D on Metal2 to its right side.
    ports = {}
    first_tap = taps[0]
    for net, pieces in tiled.pins.items():
        if net.startswith("WL"):
            line = next(piece.box for piece in pieces if piece.layer == "Metal3")
            ports[net] = [_port(canvas, net, "Metal3", (line.left, height, line.right, round(outer.top, 6)))]
        else:
            # Bitlines are labelled on their rail in the first tap row, for the benches, and are no ports.
            rail = next(piece.box for piece in pieces if piece.layer == "Metal2" and piece.box.left == 0)
            canvas.label("Metal2", net, kit.down(first_tap + plan.width / 2), kit.down((rail.bottom + rail.top) / 2))
    top_level = round((COLUMNS + 1) * plan.height, 6)
    for net, source, x in (("PRE_N", precharge, -precharge.lines["PRE_N"]), ("WE", writedriver, round(width + writedriver.lines["WE"], 6))):
        half = kit.rule("Mn_a") / 2
        ports[net] = [_port(canvas, net, "Metal3", (round(x - half, 6), top_level, round(x + half, 6), round(outer.top, 6)))]
    for placement in placed:
        if placement.cell == "writedriver":
            box = transform(placement, boundary(writedriver)) * db.DBox(0, writedriver.d_track[0], 1, writedriver.d_track[1])
            net = placement.nets["D"]
            ports[net] = [_port(canvas, net, "Metal2", (round(outline[2], 6), round(box.bottom, 6), round(outer.right, 6), round(box.top, 6)))]
    middle = taps[len(taps) // 2]
    for net in ("VDD", "VSS"):
        left, right = straps[net]
        canvas.label("Metal3", net, kit.down(middle + (left + right) / 2), kit.down(height / 2))
        for strap in supply[net]:
            canvas.box("Metal3.pin", strap.box.left, strap.box.bottom, strap.box.right, strap.box.top)
        ports[net] = supply[net]
    ports = {net: ports[net] for net in PORTS}

    # The block's lower left goes to the origin.
    canvas.cell.shapes(canvas.index("prBoundary")).clear()
    shift = db.DTrans(-outer.left, -outer.bottom)
    canvas.cell.transform(shift)
    canvas.box("prBoundary", 0, 0, round(outer.width(), 6), round(outer.height(), 6))
    canvas.ports = {net: [Pin(piece.layer, shift * piece.box) for piece in pieces] for net, pieces in ports.items()}
    canvas.tiling = tiled
    canvas.periphery = placed
    canvas.ring_gap = gap
    canvas.size = (round(outer.width(), 6), round(outer.height(), 6))
    canvas.core_origin = (round(-outer.left, 6), round(-outer.bottom, 6))
    return canvas


def _port(canvas, net, layer, box):
    canvas.pin(net, layer, box)
    return Pin(layer, db.DBox(*box))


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


def netlist(tiled, bitcell_text, periphery_texts):
    """The SPICE netlist of the array, from a tiling and xschem's netlists of bitcell6t, precharge and writedriver."""
    body = _subcircuit(bitcell_text, "bitcell6t")
    template = [DEVICE.match(line) for line in body[1:-1] if not line.startswith("*")]
    if not template or not all(match and match[6].split()[0] in MOS_MODELS for match in template):
        raise ValueError("the netlist of bitcell6t holds a line that is no MOS instance of drain, gate, source and bulk")
    lines = [f"* {NAME}: {ROWS} words of {COLUMNS} bits with edge dummies, tap rows, precharge and write drivers.",
             "* Generated by xschem/array16x16.py from the tiling in snipcell/blocks/array16x16.py; do not edit.", ""]
    lines += [*(line for line in body if not line.startswith("**")), ""]
    used = dict.fromkeys(placement.cell for placement in tiled.placements)
    for name in used:
        if name not in ("bitcell6t", "tapstrap"):
            lines += [*_dummy(name, tiled.cells[name], template), ""]
    for name in ("precharge", "writedriver"):
        block = _subcircuit(periphery_texts[name], name)
        if block[0].split()[2:] != periphery.PORTS[name]:
            raise ValueError(f"the subcircuit {name} has the ports {' '.join(block[0].split()[2:])}, not {' '.join(periphery.PORTS[name])}")
        lines += [*(line for line in block if not line.startswith("**")), ""]
    lines.append(f".subckt {NAME} {' '.join(PORTS)}")
    for placement in tiled.placements:
        if placement.cell == "tapstrap":
            continue
        order = _ports(tiled.cells[placement.cell])
        lines.append(f"{placement.name} {' '.join(placement.nets[port] for port in order)} {placement.cell}")
    for cell in ("precharge", "writedriver"):
        for column in range(COLUMNS):
            name, nets = periphery_instance(cell, column)
            lines.append(f"{name} {' '.join(nets.values())} {cell}")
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
