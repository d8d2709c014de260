import argparse
import json
import re
import sys
from pathlib import Path

import klayout.db as db

from snipcell import tech as technology
from snipcell.blocks import bitcell6t

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "peer"
BENCHES = ROOT / "build" / "benches"
ARRAY = ROOT / "build" / "gds" / "array16x16.gds"
DECKS = ("hold", "read", "write", "drv", "leak")
OURS = "bitcell6t"

LIBRARY = "libs.ref/sg13g2_sram"
CELL = "RM_IHPSG13_1P_BITKIT_CELL"  # the GDS name; each macro's CDL gives the cell its own prefix
TAP = "RM_IHPSG13_1P_BITKIT_TAP"
BLOCK = "RM_IHPSG13_1P_BITKIT_16x2_SRAM"
MACRO = re.compile(r"^RM_IHPSG13_1P_(\d+)x(\d+)_c\d+\w*$")

# Kit net to ours, once the lvsres cards are joined
NETS = {"BLT_TOP": "BL", "BLT_BOT": "BL", "BLC_TOP": "BLB", "BLC_BOT": "BLB", "LWL": "WL", "RWL": "WL",
        "NW": "VDD", "VDD": "VDD", "PW": "VSS", "VSS": "VSS", "NT": "q", "NC": "qb"}
PORTS = ("BL", "BLB", "WL", "VDD", "VSS")
LABELS = {"BLT_TOP": "BL", "BLC_TOP": "BLB", "LWL": "WL", "VDD": "VDD", "VSS": "VSS"}  # kit text, our port
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class PeerError(ValueError):
    pass


# KIT FILES

def kit_files(kit="ihp-sg13g2", pdk_root=None):
    """CDL and GDS of the kit's smallest 1P macro, by words times bits."""
    try:
        root = technology.sg13g2.kit_root(kit, pdk_root) / LIBRARY
    except technology.TechError as error:
        raise PeerError(str(error)) from None
    macros = sorted((int(found[1]) * int(found[2]), path.stem) for path in root.glob("cdl/*.cdl")
                    if (found := MACRO.match(path.stem)))
    if not macros:
        raise PeerError(f"the kit {kit} has no 1P macro CDL in {root / 'cdl'}")
    bits, name = macros[0]
    gds = root / "gds" / f"{name}.gds"
    if not gds.is_file():
        raise PeerError(f"{gds}: the GDS of the macro {name} is missing")
    return {"macro": name, "bits": bits, "cdl": root / "cdl" / f"{name}.cdl", "gds": gds}


# NETLIST

def number(text, where):
    found = NUMBER.match(text)
    if not found:
        raise PeerError(f"{where}: '{text}' is no number")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def cards(path):
    """(line, words) of each card, continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise PeerError(f"{path}: no such CDL file")
    found = []
    for line, text in enumerate(path.read_text().splitlines(), 1):
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise PeerError(f"{path}:{line}: a continuation with no card before it")
            found[-1][1].extend(text[1:].split())
        else:
            found.append((line, text.split()))
    return found


def read_cell(path):
    """The 1P bitkit cell of a macro's CDL: name, ports, devices (sizes in um) and lvsres joins."""
    name, ports, body = None, None, None
    for line, words in cards(path):
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1].endswith("_1P_BITKIT_CELL"):
            if name:
                raise PeerError(f"{path}:{line}: a second 1P bitkit cell, {words[1]}")
            name, ports, body = words[1], words[2:], []
        elif isinstance(body, list) and words[0].upper() in (".ENDS", ".SUBCKT"):
            if words[0].upper() == ".SUBCKT":
                raise PeerError(f"{path}:{line}: the subcircuit {name} has no .ENDS before {words[1] if len(words) > 1 else 'this'}")
            body = tuple(body)
        elif isinstance(body, list):
            body.append((line, words))
    if name is None:
        raise PeerError(f"{path}: the CDL holds no subcircuit of the 1P bitkit cell (*_1P_BITKIT_CELL)")
    if isinstance(body, list):
        raise PeerError(f"{path}: the subcircuit {name} has no .ENDS")

    devices, joins = [], []
    for line, words in body:
        where = f"{path}:{line}"
        nets = [word for word in words[1:] if "=" not in word]
        params = {key.lower(): value for key, _, value in (word.partition("=") for word in words[1:] if "=" in word)}
        if any(not key or not value for key, value in params.items()):
            raise PeerError(f"{where}: an empty parameter in '{' '.join(words)}'")
        if words[0][0].upper() == "M" and len(nets) == 5 and nets[4] in MODELS:
            size = {key: round(number(params.get(key, ""), where) * 1e6, 6) for key in ("w", "l")}
            devices.append(dict(name=words[0], nets=nets[:4], model=nets[4], m=int(number(params.get("m", "1"), where)), **size))
        elif words[0][0].upper() == "R" and len(nets) == 3 and nets[2] == "lvsres":
            joins.append(nets[:2])
        else:
            raise PeerError(f"{where}: cannot read '{' '.join(words)}'; the cell may hold only "
                            f"{' and '.join(MODELS)} devices and lvsres cards")
    return {"name": name, "ports": ports, "devices": devices, "joins": joins}


def mapping(cell):
    """Kit net to ours, the lvsres cards joined; every kit net must come to exactly one of ours."""
    group = {}

    def find(net):
        while group.setdefault(net, net) != net:
            net = group[net]
        return net

    for left, right in cell["joins"]:
        group[find(left)] = find(right)
    nets = {net for device in cell["devices"] for net in device["nets"]} | set(cell["ports"])
    strange = sorted(nets - set(NETS))
    if strange:
        raise PeerError(f"{cell['name']}: the kit net {', '.join(strange)} has no place among ours")
    ours = {}
    for net in nets:
        ours.setdefault(find(net), set()).add(NETS[net])
    for names in ours.values():
        if len(names) > 1:
            raise PeerError(f"{cell['name']}: lvsres joins nets that we keep apart, {' and '.join(sorted(names))}")
    found = {net: NETS[net] for net in nets}
    missing = set(NETS.values()) - set(found.values())
    if missing:
        raise PeerError(f"{cell['name']}: no kit net comes to {', '.join(sorted(missing))}")
    return found


def netlist(cell):
    """Our subcircuit of the kit's cell, under its GDS name and in our port order, and its devices."""
    names = mapping(cell)
    devices = [dict(device, nets=[names[net] for net in device["nets"]]) for device in cell["devices"]]
    for device in devices:
        drain, gate, source, _ = device["nets"]
        if gate == "WL" and {drain, source} & {"BL", "BLB"} and {drain, source} not in ({"BL", "q"}, {"BLB", "qb"}):
            raise PeerError(f"{cell['name']}: {device['name']} joins {drain} and {source}, "
                            "but BL must come to q (the kit's NT) and BLB to qb")
    lines = [f"* {CELL}: the kit's bitcell, written from {cell['name']} of the kit's CDL by snipcell.study.peer",
             f".subckt {CELL} {' '.join(PORTS)}"]
    lines += [f"X{device['name']} {' '.join(device['nets'])} {device['model']} w={device['w']:g}u l={device['l']:g}u "
              f"ng=1 m={device['m']}" for device in devices]
    return "\n".join(lines + [".ends", ""]), devices


def roles(devices):
    """The cell's sizes by our role names: the pmos pull up, the nmos under WL is the access device."""
    found = {}
    for device in devices:
        role = ("pull_up" if device["model"].endswith("pmos") else
                "access" if device["nets"][1] == "WL" else "pull_down")
        found.setdefault(role, set()).add((device["w"], device["l"]))
    if sorted(found) != sorted(bitcell6t.PAIRS) or any(len(sizes) != 1 for sizes in found.values()):
        raise PeerError(f"the kit's devices give the roles {found}, not one size each of {', '.join(bitcell6t.PAIRS)}")
    return {role: bitcell6t.Size(*sizes.pop()) for role, sizes in found.items()}


# LAYOUT

def read_layout(gds, cells=(CELL, TAP, BLOCK)):
    gds = Path(gds)
    if not gds.is_file():
        raise PeerError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PeerError(f"{gds}: cannot read it as GDS ({error})") from None
    for name in cells:
        if not layout.has_cell(name):
            raise PeerError(f"{gds}: no cell {name}")
    return layout


def placements(layout, parent, child):
    """Every placement of child under parent, flattened, in um."""
    found = []
    iterator = layout.cell(parent).begin_instances_rec()
    iterator.targets = [layout.cell(child).cell_index()]
    while not iterator.at_end():
        found.append(iterator.dtrans() * iterator.inst_dtrans())
        iterator.next()
    return found


def pitch(layout, parent, child):
    """The least step between the centres of child's placements under parent, along x and y, in um."""
    box = layout.cell(child).dbbox()
    centres = [place * box.center() for place in placements(layout, parent, child)]
    steps = {"cells": len(centres)}
    for axis in ("x", "y"):
        values = sorted({round(getattr(centre, axis), 4) for centre in centres})
        if len(values) < 2:
            raise PeerError(f"{parent} places {child} on one line along {'y' if axis == 'x' else 'x'}, so it gives no pitch")
        steps[f"{axis}_um"] = round(min(high - low for low, high in zip(values, values[1:])), 4)
    return steps


def tap_beside(layout):
    """The tap's placement against the cell next to it, which must be the same at every tap of the kit's block."""
    cells = placements(layout, BLOCK, CELL)
    relations = set()
    for tap in placements(layout, BLOCK, TAP):
        relation = min(cells, key=lambda cell: (cell.disp - tap.disp).length()).inverted() * tap
        relations.add((relation.rot(), relation.is_mirror(), round(relation.disp.x, 4), round(relation.disp.y, 4)))
    if len(relations) != 1:
        raise PeerError(f"{BLOCK} places its taps {len(relations)} ways against its cells")
    rotation, mirror, x, y = relations.pop()
    return db.DCplxTrans(1, rotation * 90, mirror, x, y)


def connectivity(layout, top, kit):
    """A netlist of the drawn MOS devices and their nets, from Activ up to Metal3."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.cell(top), []))
    layer = {name: l2n.make_layer(layout.layer(*kit.layer(name)), name)
             for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "NWell")}
    gate, diffusion = layer["Activ"] & layer["GatPoly"], layer["Activ"] - layer["GatPoly"]
    for kind, inside in (("N", False), ("P", True)):
        layer[f"{kind}gate"] = (gate & layer["NWell"]) if inside else (gate - layer["NWell"])
        layer[f"{kind}diffusion"] = (diffusion & layer["NWell"]) if inside else (diffusion - layer["NWell"])
        l2n.register(layer[f"{kind}gate"], f"{kind}gate")
        l2n.register(layer[f"{kind}diffusion"], f"{kind}diffusion")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(f"{kind}MOS"),
                            {"SD": layer[f"{kind}diffusion"], "G": layer[f"{kind}gate"], "P": layer["GatPoly"]})
    stack = ["GatPoly", "Ndiffusion", "Pdiffusion"]
    for conductor in stack:
        l2n.connect(layer[conductor])
        l2n.connect(layer[conductor], layer["Cont"])
    for lower, via, upper in (("Cont", "Metal1", None), ("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")):
        l2n.connect(layer[lower])
        l2n.connect(layer[lower], layer[via])
        if upper:
            l2n.connect(layer[via], layer[upper])
            l2n.connect(layer[upper])
    l2n.extract_netlist()
    return l2n, layer


def inside(region):
    """A point in the middle of the largest box of a region, on the 5 nm grid."""
    boxes = [piece.bbox() for polygon in region.merged().each() for piece in polygon.decompose_trapezoids()]
    if not boxes:
        raise PeerError("a storage net has no Metal1")
    centre = max(boxes, key=lambda box: (box.area(), box.left, box.bottom)).center()
    return db.Point(centre.x // 5 * 5, centre.y // 5 * 5)


def storage_points(layout, top, kit, ports):
    """Metal1 points of q and qb: the nodes that BL and BLB reach through the nmos devices under WL.
    ports gives (layer name, point) of BL, BLB and WL."""
    l2n, layer = connectivity(layout, top, kit)
    nets = {}
    for port in ("BL", "BLB", "WL"):
        name, point = ports[port]
        net = l2n.probe_net(layer[name], point)
        if net is None:
            raise PeerError(f"no {name} under the label {port}")
        nets[port] = net.cluster_id
    found = {"q": [], "qb": []}
    for device in l2n.netlist().top_circuit().each_device():
        terminal = {name: device.net_for_terminal(name) for name in ("S", "G", "D")}
        if device.device_class().name != "NMOS" or any(net is None for net in terminal.values()):
            continue
        if terminal["G"].cluster_id != nets["WL"]:
            continue
        for side, other in (("S", "D"), ("D", "S")):
            for port, node in (("BL", "q"), ("BLB", "qb")):
                if terminal[side].cluster_id == nets[port]:
                    found[node].append(terminal[other])
    for node, port in (("q", "BL"), ("qb", "BLB")):
        if len(found[node]) != 1:
            raise PeerError(f"{len(found[node])} nmos devices under WL touch {port}, not one")
    return {node: inside(l2n.shapes_of_net(found[node][0], layer["Metal1"], True)) for node in ("q", "qb")}


def wrapper(kit_layout, kit):
    """The kit's cell with its tap as the kit's block places them, flat, with our labels in place of the kit's."""
    layout = db.Layout()
    layout.dbu = kit_layout.dbu
    top = layout.create_cell(CELL)
    for name, place in ((CELL, db.DCplxTrans()), (TAP, tap_beside(kit_layout))):
        copy = layout.create_cell(f"{name}_kit")
        copy.copy_tree(kit_layout.cell(name))
        top.insert(db.DCellInstArray(copy.cell_index(), place))
    top.flatten(-1, True)
    for index in layout.layer_indexes():
        for shape in [shape for shape in top.shapes(index).each() if shape.is_text()]:
            top.shapes(index).erase(shape)

    # PORTS, where the kit labels them
    metals = {kit.layer(f"{metal}.text"): metal for metal in ("Metal2", "Metal3")}
    ports = {}
    for index in kit_layout.layer_indexes():
        info = kit_layout.get_info(index)
        for shape in kit_layout.cell(CELL).shapes(index).each():
            if shape.is_text() and shape.text_string in LABELS:
                metal = metals.get((info.layer, info.datatype))
                if metal is None:
                    raise PeerError(f"the kit labels {shape.text_string} on {info.layer}/{info.datatype}, off Metal2 and Metal3")
                ports.setdefault(LABELS[shape.text_string], []).append((metal, shape.text.trans.disp))
    missing = set(PORTS) - set(ports)
    if missing:
        raise PeerError(f"{CELL} carries no label for {', '.join(sorted(missing))}")
    for port, places in ports.items():
        for metal, point in places:
            top.shapes(layout.layer(*kit.layer(f"{metal}.text"))).insert(db.Text(port, db.Trans(point)))

    # STORAGE NODES
    points = storage_points(layout, top.cell_index(), kit, {port: ports[port][0] for port in ("BL", "BLB", "WL")})
    for node, point in points.items():
        top.shapes(layout.layer(*kit.layer("Metal1.text"))).insert(db.Text(node, db.Trans(point)))
    return layout


# BENCHES

def peer_deck(text):
    """Our bench with the kit's cell in place of ours, nothing else changed."""
    if not re.search(rf"^xdut .* {OURS}$", text, re.M):
        raise PeerError(f"the bench instantiates no {OURS} as xdut")
    return re.sub(rf"\b{OURS}\b", CELL, text)


# MAIN

def build(kit="ihp-sg13g2", pdk_root=None, out=OUT, benches=BENCHES, array=ARRAY):
    files = kit_files(kit, pdk_root)
    cell = read_cell(files["cdl"])
    text, devices = netlist(cell)
    kit_layout = read_layout(files["gds"], (CELL, TAP, BLOCK, files["macro"]))
    ours = read_layout(array, ("array16x16", OURS))
    kit_tech = technology.load(kit, pdk_root)
    decks = {}
    for name in DECKS:
        source = Path(benches) / f"{name}.sp"
        if not source.is_file():
            raise PeerError(f"{source}: our bench is not built (make views)")
        decks[name] = peer_deck(source.read_text())

    out = Path(out)
    (out / "benches").mkdir(parents=True, exist_ok=True)
    (out / f"{CELL}.spice").write_text(text)
    wrapper(kit_layout, kit_tech).write(str(out / f"{CELL}.gds"))
    for name, deck in decks.items():
        (out / "benches" / f"{name}.sp").write_text(deck)
    drawn = bitcell6t.Plan(roles(devices), kit_tech)
    areas = {"macro": files["macro"], "bits": files["bits"], "cdl": str(files["cdl"]), "gds": str(files["gds"]),
             "kit_cell": cell["name"], "devices": devices,
             "peer_pitch": pitch(kit_layout, BLOCK, CELL), "our_pitch": pitch(ours, "array16x16", OURS),
             "macro_um2": round(kit_layout.cell(files["macro"]).dbbox().area(), 4),
             "array_um2": round(ours.cell("array16x16").dbbox().area(), 4), "array_bits": len(placements(ours, "array16x16", OURS)),
             "drawn_um": [drawn.width, drawn.height]}
    (out / "areas.json").write_text(json.dumps(areas, indent=1) + "\n")
    return areas


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.study.peer")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        areas = build(args.kit, out=args.out)
    except (PeerError, technology.TechError) as error:
        print(f"peer: {error}", file=sys.stderr)
        return 1
    print(f"peer: {CELL} of {areas['macro']} written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
