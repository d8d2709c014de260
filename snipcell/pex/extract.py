import argparse
import collections
import dataclasses
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.pex as rex

from .. import tech as technology
from ..tech import TechError
from . import stack as layer_stack
from .capacitance import Geometry, capacitances

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TERMINALS = ("D", "G", "S", "B")  # the kit's order of a MOS subcircuit
SHORT = 1e-3  # ohm, for a resistance the network gives as 0


class ExtractionError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    model: str
    nodes: dict  # terminal: node
    sizes: dict  # W L AS AD PS PD in um and um2


@dataclasses.dataclass
class Extraction:
    nets: list  # net names, labelled ones by their label, unlabelled ones n0, n1 ...
    devices: list
    resistors: list  # (node, node, ohms)
    capacitors: dict  # {(net, net): aF}
    networks: dict  # {net: {port key: node}} for each labelled point and device terminal


# LAYERS
def _via_layer(via, kit):
    """The kit layer of an ITF via: the via's own name, else the longest kit layer name that begins it (ContIntActiv is Cont)."""
    names = sorted({name for name, purpose in kit.layers if purpose == "drawing" and via.name.startswith(name)}, key=len)
    if not names:
        raise ExtractionError(f"the via {via.name} is no layer of {kit.kit}")
    return kit.layer(names[-1])


class _Drawing:
    """The kit's layers of a flat cell in a LayoutToNetlist, with the devices and nets extracted."""

    def __init__(self, layout, cell, kit, stack):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.dbu = layout.dbu

        def layer(name):
            return self.l2n.make_layer(layout.layer(*kit.layer(name)), name)

        activ, poly, implant, well, thick = (layer(name) for name in ("Activ", "GatPoly", "pSD", "NWell", "ThickGateOx"))
        gate = activ & poly
        if not (gate & thick).is_empty():
            raise ExtractionError("a gate lies under ThickGateOx; only sg13_lv_nmos and sg13_lv_pmos are extracted")
        diffusion = activ - poly

        # DEVICES AND DIFFUSIONS
        derived = {"ngate": gate - well, "pgate": gate & well, "nsd": diffusion - implant - well, "psd": diffusion & implant & well,
                   "ptap": diffusion & implant - well, "ntap": diffusion & well - implant}
        for name, region in derived.items():
            self.l2n.register(region, name)
        bulk = self.l2n.make_layer("bulk")
        self.l2n.extract_devices(db.DeviceExtractorMOS4Transistor(MODELS["nmos"]),
                                 {"SD": derived["nsd"], "G": derived["ngate"], "P": poly, "W": bulk})
        self.l2n.extract_devices(db.DeviceExtractorMOS4Transistor(MODELS["pmos"]),
                                 {"SD": derived["psd"], "G": derived["pgate"], "P": poly, "W": well})

        # CONNECTIONS
        self.diffusions = [derived[name] for name in ("nsd", "psd", "ptap", "ntap")]
        self.conductors = {"Activ": self.diffusions, "GatPoly": [poly]}
        for name in stack.conductors:
            if name not in self.conductors:
                try:
                    self.conductors[name] = [layer(name)]
                except TechError:
                    raise ExtractionError(f"the conductor {name} of {stack.source} is no layer of {kit.kit}") from None
        self.vias = {}
        for via in stack.vias.values():
            cut = self.l2n.make_layer(layout.layer(*_via_layer(via, kit)), via.name)
            self.vias[via.name] = cut
        for region in [poly, well, bulk, *self.diffusions, *self.vias.values(), *(r for name, (r,) in self._metals())]:
            self.l2n.connect(region)
        for via in stack.vias.values():
            for end in (via.lower, via.upper):
                for region in self.conductors[end]:
                    self.l2n.connect(region, self.vias[via.name])
        self.l2n.connect(derived["ntap"], well)
        self.l2n.connect_global(bulk, "substrate")
        self.l2n.connect_global(derived["ptap"], "substrate")
        self.texts = {}
        for name, (region,) in self._metals():
            try:
                text = self.l2n.make_text_layer(layout.layer(*kit.layer(f"{name}.text")), f"{name}.text")
            except TechError:
                continue
            self.l2n.connect(region, text)
            self.texts[name] = text
        self.well, self.gates = well, gate
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)
        if self.circuit is None:
            raise ExtractionError(f"nothing was extracted from {cell.name}")

    def _metals(self):
        return [(name, regions) for name, regions in self.conductors.items() if name not in ("Activ", "GatPoly")]

    def labels(self):
        """{net's cluster: [(text, layer, point)]} of every label on a conductor, each place once."""
        found = collections.defaultdict(list)
        for name, text_layer in self.texts.items():
            for text in text_layer.each():
                point = text.bbox().center()
                net = self.l2n.probe_net(self.conductors[name][0], point)
                if net is None:
                    raise ExtractionError(f"the label {text.string} at {point.to_dtype(self.dbu)} lies on no {name}")
                if (text.string, name, point) not in found[net.cluster_id]:
                    found[net.cluster_id].append((text.string, name, point))
        return found

    def shapes(self, net, name):
        region = db.Region()
        for layer in self.conductors.get(name) or [self.vias[name]]:
            region += self.l2n.shapes_of_net(net, layer, True)
        return region.merged()


# EXTRACTION
def extract(layout, cell_name, window=None, reach=None, kit=None, stack=None):
    """Devices, wire resistance and capacitance of a cell, with every net named by its labels.

    Only the devices whose gates lie in WINDOW (a DBox in um) are kept, with the capacitance of the wiring inside it.
    The resistance is taken on the wiring inside REACH (default WINDOW), which may take in contacts that straddle its sides.
    """
    kit = kit or technology.load()
    stack = stack or layer_stack.read()
    cell = layout.cell(cell_name)
    if cell is None:
        raise ExtractionError(f"the layout has no cell {cell_name}")
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell_name)
    top.copy_tree(cell)
    top.flatten(-1, True)
    drawing = _Drawing(flat, top, kit, stack)
    clip = db.Region(window.to_itype(flat.dbu)) if window is not None else None
    reach = db.Region((reach or window).to_itype(flat.dbu)) if (reach or window) is not None else None

    # NET NAMES
    labels = drawing.labels()
    names, taken = {}, set()
    for net in drawing.circuit.each_net():
        texts = sorted({text for text, _, _ in labels.get(net.cluster_id, [])})
        if len(texts) > 1:
            raise ExtractionError(f"the labels {', '.join(texts)} are shorted")
        if texts:
            if texts[0] in taken:
                raise ExtractionError(f"the label {texts[0]} is on two nets that no drawn conductor joins")
            names[net.cluster_id] = texts[0]
            taken.add(texts[0])
    for net in drawing.circuit.each_net():
        if net.cluster_id not in names:
            number = len(names)
            while f"n{number}" in taken:
                number += 1
            names[net.cluster_id] = f"n{number}"
            taken.add(f"n{number}")

    # DEVICES
    devices, ports = [], collections.defaultdict(list)
    for device in drawing.circuit.each_device():
        kind = device.device_class()
        gate = _terminal_shapes(drawing, device, kind.terminal_id("G"))
        if clip is not None and (gate & clip).area() * 2 < gate.area():
            continue
        nodes = {}
        for terminal in ("S", "G", "D", "B"):
            net = device.net_for_terminal(kind.terminal_id(terminal))
            if net is None:
                raise ExtractionError(f"the {terminal} of {kind.name} {device.expanded_name()} is on no net")
            nodes[terminal] = names[net.cluster_id]
            if terminal in ("S", "D"):
                strip = (_terminal_shapes(drawing, device, kind.terminal_id(terminal)) & gate.sized(10)) - gate
                ports[net.cluster_id].append(((len(devices), terminal), "Activ", strip))
            elif terminal == "G":
                ports[net.cluster_id].append(((len(devices), terminal), "GatPoly", gate))
        sizes = {key: device.parameter(key) for key in ("W", "L", "AS", "AD", "PS", "PD")}
        devices.append(Device(f"M{len(devices) + 1}", kind.name, nodes, sizes))

    # RESISTANCE
    resistors, networks = [], {}
    for net in drawing.circuit.each_net():
        name = names[net.cluster_id]
        geometry = {layer: _clip(drawing.shapes(net, layer), reach) for layer in [*stack.conductors, *stack.vias]}
        points = [(text, layer, point) for text, layer, point in labels.get(net.cluster_id, []) if clip is None or clip.bbox().contains(point)]
        found, nodes = _network(stack, geometry, name, points, ports[net.cluster_id], flat.dbu)
        resistors += found
        networks[name] = nodes
    for device_index, device in enumerate(devices):
        for terminal in ("S", "G", "D"):
            device.nodes[terminal] = networks[device.nodes[terminal]].get((device_index, terminal), device.nodes[terminal])

    # CAPACITANCE
    conductors = {}
    for layer in stack.conductors:
        conductors[layer] = {}
        for net in drawing.circuit.each_net():
            shapes = drawing.shapes(net, layer)
            if not shapes.is_empty():
                conductors[layer][names[net.cluster_id]] = shapes
    wells = {}
    for net in drawing.circuit.each_net():
        well = drawing.l2n.shapes_of_net(net, drawing.well, True)
        if not well.is_empty():
            wells[names[net.cluster_id]] = well.merged()
    substrate = next((device.nodes["B"] for device in devices if device.model == MODELS["nmos"]), "0")
    geometry = Geometry(stack, flat.dbu, conductors, clip, wells, substrate, {"GatPoly": drawing.gates})
    capacitors = capacitances(geometry)
    return Extraction(sorted(set(names.values())), devices, resistors, capacitors, networks)


def _terminal_shapes(drawing, device, terminal):
    net = device.net_for_terminal(terminal)
    region = db.Region()
    for reference in net.each_terminal():
        if reference.device().id() == device.id() and reference.terminal_id() == terminal:
            for shapes in drawing.l2n.shapes_of_terminal(reference).values():
                region += shapes
    return region.merged()


def _clip(region, clip):
    return region & clip if clip is not None else region


def _network(stack, geometry, name, points, ports, dbu):
    """The resistors of one net between its labelled points and its device terminals.

    The lowest labelled point is node NAME and every other node NAME__n. Returns the resistors and {port key: node}.
    """
    numbers = {layer: index for index, layer in enumerate([*stack.conductors, *stack.vias])}
    technique = rex.RExtractorTech()
    for layer, conductor in stack.conductors.items():
        entry = rex.RExtractorTechConductor()
        entry.layer, entry.resistance, entry.algorithm = numbers[layer], conductor.sheet, rex.Algorithm.SquareCounting
        technique.add_conductor(entry)
    for layer, via in stack.vias.items():
        entry = rex.RExtractorTechVia()
        entry.cut_layer, entry.bottom_conductor, entry.top_conductor = numbers[layer], numbers[via.lower], numbers[via.upper]
        entry.resistance = via.ohms * via.area
        technique.add_via(entry)
    # A cut belongs to the via whose lower conductor it stands on (Cont on poly or on diffusion).
    shapes = {numbers[layer]: region for layer, region in geometry.items() if layer in stack.conductors and not region.is_empty()}
    for layer, via in stack.vias.items():
        cuts = geometry[layer] & geometry[via.lower]
        if not cuts.is_empty():
            shapes[numbers[layer]] = cuts
    vertex, polygon, keys = collections.defaultdict(list), collections.defaultdict(list), {}
    for index, (text, layer, point) in enumerate(sorted(points, key=lambda point: (point[2].y, point[2].x))):
        keys["vertex", numbers[layer], len(vertex[numbers[layer]])] = ("label", index)
        vertex[numbers[layer]].append(point)
    for key, layer, region in ports:
        for piece in region.each():
            keys["polygon", numbers[layer], len(polygon[numbers[layer]])] = key
            polygon[numbers[layer]].append(db.Polygon(piece))
    if not shapes or not keys:
        return [], {}
    network = rex.RNetExtractor(dbu).extract(technique, shapes, dict(vertex), dict(polygon))

    # NODES
    node_names, nodes, count = {}, {}, 0
    for node in network.each_node():
        kind = node.type()
        if kind == rex.RNodeType.VertexPort:
            key = keys["vertex", node.layer(), node.port_index()]
        elif kind == rex.RNodeType.PolygonPort:
            key = keys["polygon", node.layer(), node.port_index()]
        else:
            key = None
        if key == ("label", 0):
            node_names[node.object_id()] = name
            continue
        count += 1
        node_names[node.object_id()] = f"{name}__{count}"
        if key is not None:
            nodes[key] = node_names[node.object_id()]
    found = [(node_names[element.a().object_id()], node_names[element.b().object_id()], max(element.resistance(), SHORT))
             for element in network.each_element()]
    found = [(first, second, ohms) for first, second, ohms in found if first != second]

    # A piece that reaches the rest of the net only through a well, the substrate or another cell is tied to node NAME,
    # at its lowest labelled point if it has one.
    joined = _joined(found, set(node_names.values()))
    labelled = [node for key, node in sorted(nodes.items(), key=lambda item: str(item[0])) if key[0] == "label"]
    for piece in {joined[node] for node in node_names.values()} - {joined.get(name)}:
        members = sorted(node for node in node_names.values() if joined[node] == piece)
        found.append((name, next((node for node in labelled if joined[node] == piece), members[0]), SHORT))
    return found, nodes


def _joined(resistors, nodes):
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, _ in resistors:
        parent[root(first)] = root(second)
    return {node: root(node) for node in nodes}


# ROW CONTEXT
def row(path, cell, top="taprow"):
    """The layout of a row (default the taprow of make views: tapstrap, the cell, a mirrored tapstrap), its top cell,
    and in um the boundary of the cell's one instance and the box of all that the instance draws."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"the layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(f"cannot read the layout {path}: {error}") from None
    if not layout.has_cell(top):
        raise ExtractionError(f"{path} has no cell {top}")
    placed = [instance for instance in layout.cell(top).each_inst() if instance.cell.name == cell]
    if len(placed) != 1:
        raise ExtractionError(f"{path} places {len(placed)} instances of {cell} in {top}, not one")
    index = layout.find_layer(*technology.load().layer("prBoundary"))
    boundary = db.Region(placed[0].cell.begin_shapes_rec(index)) if index is not None else db.Region()
    if boundary.is_empty():
        raise ExtractionError(f"the cell {cell} has no prBoundary")
    window = (placed[0].trans * boundary.bbox()).to_dtype(layout.dbu)
    return layout, top, window, placed[0].bbox().to_dtype(layout.dbu)


# SPICE
def read_ports(path, name):
    """The port order of a subcircuit in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"the netlist {path} is missing")
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", path.read_text(), re.I | re.M)
    if not found:
        raise ExtractionError(f"{path} has no .subckt {name}")
    return [word for word in found.group(1).split() if "=" not in word]


def spice(extraction, name, ports, title):
    missing = [port for port in ports if port not in extraction.nets]
    if missing:
        raise ExtractionError(f"the ports {', '.join(missing)} of {name} are on no extracted net")
    lines = [f"* {title}", f".subckt {name} {' '.join(ports)}"]
    for device in extraction.devices:
        nodes = " ".join(device.nodes[terminal] for terminal in TERMINALS)
        sizes = device.sizes
        lines.append(f"X{device.name} {nodes} {device.model} w={sizes['W']:.6g}u l={sizes['L']:.6g}u as={sizes['AS']:.6g}p "
                     f"ad={sizes['AD']:.6g}p ps={sizes['PS']:.6g}u pd={sizes['PD']:.6g}u")
    for number, (first, second, ohms) in enumerate(extraction.resistors, 1):
        lines.append(f"R{number} {first} {second} {ohms:.6g}")
    for number, ((first, second), value) in enumerate(sorted(extraction.capacitors.items()), 1):
        lines.append(f"C{number} {first} {second} {value * 1e-18:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.pex.extract")
    parser.add_argument("cell")
    parser.add_argument("--row", default="build/gds/taprow.gds", type=Path, help="the row that holds one instance of CELL")
    parser.add_argument("--schematic", type=Path, help="the netlist that gives the port order (default build/netlists/CELL.spice)")
    parser.add_argument("--out", type=Path, help="default build/pex/CELL.spice")
    args = parser.parse_args(argv)
    schematic = args.schematic or Path("build/netlists") / f"{args.cell}.spice"
    out = args.out or Path("build/pex") / f"{args.cell}.spice"
    try:
        ports = read_ports(schematic, args.cell)
        layout, top, window, reach = row(args.row, args.cell)
        found = extract(layout, top, window, reach)
        text = spice(found, args.cell, ports, f"{args.cell}, extracted by snipcell.pex in the row {top} of {args.row}")
    except (ExtractionError, layer_stack.StackError, TechError) as error:
        print(f"snipcell.pex: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    total = sum(found.capacitors.values())
    print(f"{out}: {len(found.devices)} devices, {len(found.resistors)} resistors, {len(found.capacitors)} capacitors, {total / 1000:.4g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
