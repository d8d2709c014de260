import argparse
import bisect
import dataclasses
import heapq
import math
import re
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

from . import tech as technology
from .schematic import MOS_MODELS

# LIMITS
LU_B_UM = 20.0  # any part of an N+ area outside an n-well to a substrate tie
METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
WIDE_METAL = (  # layers, a line wider than, over a common run above, needs a space of (um)
    (("Metal1",), 0.3, 1.0, 0.22),
    (METALS, 0.39, 1.0, 0.24),
    (("Metal1", *METALS), 10.0, 10.0, 0.6),
    (("TopMetal2",), 5.0, 50.0, 5.0),
)

# Distances are searched to half a database unit.
TOLERANCE_UM = 0.0005

# As ngspice reads them, a comment runs from a $ after a space, a ; or a // to the end of the line; b$n is a name.
COMMENT = re.compile(r"(\s\$|;|//).*$")
EQUALS = re.compile(r"\s*=\s*")

# Exit codes of the command line
MET, MISSED, FAILED = 0, 1, 2


class RuleError(ValueError):
    """A measurement that cannot be made."""


@dataclasses.dataclass
class Distance:
    um: float
    x: float  # the farthest point, um
    y: float


@dataclasses.dataclass
class Spacing:
    layer: str
    wider: float
    space: float  # the least space the rule allows
    found: float  # the space drawn
    run: float
    box: tuple  # (left, bottom, right, top) of the joined gaps, um


# LAYOUT

class Drawing:
    """The flattened shapes of one cell of a GDS file, by kit layer name."""

    def __init__(self, layout, cell, kit=None):
        self.kit = kit or technology.load()
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self._regions = {}

    def region(self, name):
        if name not in self._regions:
            number, datatype = self.kit.layer(name)
            index = self.layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self._regions[name] = region.merged()
        return self._regions[name]

    def um(self, value):
        return round(value * self.dbu, 6)


def read(path, cell=None, kit=None):
    """The GDS file's cell (its only top cell when none is named) as a Drawing."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read the layout ({str(error).splitlines()[0]})") from None
    if cell is None:
        tops = [top.name for top in layout.top_cells()]
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells ({', '.join(tops)}); name the cell to measure")
        cell = tops[0]
    found = layout.cell(cell)
    if found is None:
        raise RuleError(f"{path}: no cell {cell}")
    return Drawing(layout, found, kit)


def _boxes(drawing, region, what):
    """The region as an array of (left, bottom, right, top) boxes in um; a shape that is not Manhattan is refused."""
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                raise RuleError(f"{what}: a shape at {piece.bbox().to_dtype(drawing.dbu)} is not Manhattan, and is not measured")
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return np.array(boxes, dtype=float).reshape(-1, 4) * drawing.dbu


# DISTANCE

def _candidates(boxes, ties):
    """The ties that can be the nearest to some point of the boxes."""
    left, bottom = boxes[:, 0].min(), boxes[:, 1].min()
    right, top = boxes[:, 2].max(), boxes[:, 3].max()
    # A tie's distance is greatest at a corner of the boxes' bounding box, so no point is farther than this from its nearest tie.
    x = np.array([[left], [left], [right], [right]])
    y = np.array([[bottom], [top], [bottom], [top]])
    dx = np.maximum(np.maximum(ties[:, 0] - x, x - ties[:, 2]), 0)
    dy = np.maximum(np.maximum(ties[:, 1] - y, y - ties[:, 3]), 0)
    bound = np.sqrt(dx * dx + dy * dy).max(axis=0).min()
    gap_x = np.maximum(np.maximum(ties[:, 0] - right, left - ties[:, 2]), 0)
    gap_y = np.maximum(np.maximum(ties[:, 1] - top, bottom - ties[:, 3]), 0)
    return ties[np.sqrt(gap_x * gap_x + gap_y * gap_y) <= bound + TOLERANCE_UM]


def farthest(boxes, ties, tolerance=TOLERANCE_UM):
    """The point of the boxes farthest from its nearest tie, and that distance, both in um.

    A box's distance to one tie is greatest at one of its corners, so no point of the box lies farther from its
    nearest tie than the least, over the ties, of that corner distance. Boxes are halved until none can beat
    the farthest corner found by more than the tolerance.
    """
    boxes = np.asarray(boxes, dtype=float).reshape(-1, 4)
    if not len(boxes):
        raise RuleError("no area to measure")
    if not len(ties):
        first = boxes[0]
        return Distance(math.inf, (first[0] + first[2]) / 2, (first[1] + first[3]) / 2)
    ties = _candidates(boxes, np.asarray(ties, dtype=float))
    best = Distance(-1.0, 0.0, 0.0)
    queue = []

    def push(batch):
        corners = np.stack([batch[:, [0, 1]], batch[:, [0, 3]], batch[:, [2, 1]], batch[:, [2, 3]]], axis=1)
        x, y = corners[..., :1], corners[..., 1:]
        dx = np.maximum(np.maximum(ties[:, 0] - x, x - ties[:, 2]), 0)
        dy = np.maximum(np.maximum(ties[:, 1] - y, y - ties[:, 3]), 0)
        each = np.sqrt(dx * dx + dy * dy)  # box, corner, tie
        nearest = each.min(axis=2)
        box, corner = np.unravel_index(int(np.argmax(nearest)), nearest.shape)
        if nearest[box, corner] > best.um:
            best.um, best.x, best.y = float(nearest[box, corner]), *map(float, corners[box, corner])
        for piece, bound in zip(batch, each.max(axis=1).min(axis=1)):
            heapq.heappush(queue, (-bound, tuple(piece)))

    push(boxes)
    while queue:
        bound, (left, bottom, right, top) = heapq.heappop(queue)
        if -bound <= best.um + tolerance:
            break
        if right - left >= top - bottom:
            middle = (left + right) / 2
            push(np.array([(left, bottom, middle, top), (middle, bottom, right, top)]))
        else:
            middle = (bottom + top) / 2
            push(np.array([(left, bottom, right, middle), (left, middle, right, top)]))
    return best


# LU.B

def latchup(drawing):
    """The farthest distance of each N+ area outside an n-well from a substrate tie, farthest first."""
    activ, well, implant = drawing.region("Activ"), drawing.region("NWell"), drawing.region("pSD")
    n_plus = (activ - well - implant).merged()
    ties = _boxes(drawing, _substrate_ties(drawing), "substrate ties")
    found = [farthest(_boxes(drawing, db.Region(area), "N+ area"), ties) for area in n_plus.each()]
    return sorted(found, key=lambda distance: -distance.um)


def _substrate_ties(drawing):
    """P+ diffusion outside every n-well with a contact wholly on it."""
    activ, well, implant = drawing.region("Activ"), drawing.region("NWell"), drawing.region("pSD")
    return ((activ & implant) - well - drawing.region("GatPoly")).merged().covering(drawing.region("Cont"))


def _well_ties(drawing):
    """N+ diffusion inside an n-well with a contact wholly on it."""
    activ, well, implant = drawing.region("Activ"), drawing.region("NWell"), drawing.region("pSD")
    return ((activ & well) - implant - drawing.region("GatPoly")).merged().covering(drawing.region("Cont"))


# WIDE-METAL SPACING

def wide_metal(drawing):
    """Every place where a wide line runs beside metal, closer than the rule allows, for longer than the rule's run.

    The gaps between the facing parts of the edges are joined where they touch, one direction of edge at a time,
    so that a jog in either edge splits no run and one place counts once a rule.
    """
    dbu = drawing.dbu
    found = []
    for layers, wider, run, space in WIDE_METAL:
        for layer in layers:
            metal = drawing.region(layer)
            if metal.is_empty():
                continue
            # An edge is a wide line's side unless the metal behind it is at most the threshold across.
            narrow = metal.width_check(round(wider / dbu) + 1, False, db.Metrics.Projection).edges()
            sides = metal.edges() - narrow
            pieces = {}
            for pair in metal.space_check(round(space / dbu), False, db.Metrics.Projection).each():
                # Edges that meet in a sharp notch of one polygon are no space.
                if pair.distance() == 0:
                    continue
                for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
                    for segment in (db.Edges([edge]) & sides).each():
                        pieces.setdefault(_direction(segment), []).append((_gap(segment, other), segment, pair.distance()))
            for direction, group in pieces.items():
                places = db.Region([gap for gap, _, _ in group]).merged()
                for place, inside in _places(places, group):
                    length = _run([segment for _, segment, _ in inside])
                    if length * dbu > run + 1e-9:
                        box = place.bbox()
                        found.append(Spacing(layer, wider, space, drawing.um(min(distance for _, _, distance in inside)), drawing.um(length),
                                             tuple(drawing.um(value) for value in (box.left, box.bottom, box.right, box.top))))
    return found


def _places(region, pieces):
    """Each merged place with the pieces whose gap overlaps it most; a piece that meets no place is an error."""
    places = [db.Polygon(place) for place in region.each()]
    # A gap grown by one unit still meets its place where rounding has left it without area.
    marks = [db.Region(gap).sized(1) for gap, _, _ in pieces]
    order = sorted(range(len(pieces)), key=lambda index: pieces[index][0].bbox().left)
    lefts = [pieces[index][0].bbox().left for index in order]
    best = [(0, None)] * len(pieces)
    for number, place in enumerate(places):
        box, outline = place.bbox(), db.Region(place)
        for index in order[bisect.bisect_left(lefts, box.left):bisect.bisect_right(lefts, box.right)]:
            overlap = (marks[index] & outline).area()
            if overlap > best[index][0]:
                best[index] = (overlap, number)
    lost = sum(number is None for _, number in best)
    if lost:
        raise RuleError(f"{lost} gaps beside wide metal meet no place")
    for number, place in enumerate(places):
        inside = [piece for piece, (_, owner) in zip(pieces, best) if owner == number]
        if inside:
            yield place, inside


def _direction(segment):
    """The segment's direction as a reduced pair of whole numbers, the same for either sense."""
    dx, dy = segment.dx(), segment.dy()
    divisor = math.gcd(dx, dy) or 1
    dx, dy = dx // divisor, dy // divisor
    return (-dx, -dy) if dx < 0 or (dx == 0 and dy < 0) else (dx, dy)


def _gap(segment, other):
    """The quadrilateral between a segment and its projection onto the line of the other edge."""
    dx, dy = other.dx(), other.dy()
    length = dx * dx + dy * dy

    def projected(point):
        share = ((point.x - other.p1.x) * dx + (point.y - other.p1.y) * dy) / length
        return db.Point(round(other.p1.x + share * dx), round(other.p1.y + share * dy))

    return db.Polygon([segment.p1, segment.p2, projected(segment.p2), projected(segment.p1)])


def _run(segments):
    """Length of the union of the segments along the direction of the longest, in database units."""
    longest = max(segments, key=lambda segment: segment.length())
    dx, dy, norm = longest.dx(), longest.dy(), longest.length()
    spans = sorted(sorted((point.x * dx + point.y * dy) / norm for point in (segment.p1, segment.p2)) for segment in segments)
    total, start, end = 0.0, *spans[0]
    for low, high in spans[1:]:
        if low > end:
            total, start = total + end - start, low
        end = max(end, high)
    return total + end - start


# TAP DISTANCE

def tap_distance(drawing):
    """Each transistor's greatest distance to a tie of its own well, as (kind, Distance), farthest first.

    A transistor is a piece of GatPoly over Activ: an nmos outside the n-wells, whose ties are the substrate
    ties, or a pmos inside one, whose ties are the n-well ties of that well.
    """
    # Gates that touch at a corner stay two transistors.
    gates = (drawing.region("Activ") & drawing.region("GatPoly")).merged(True, 0)
    gates.merged_semantics = False
    wells = drawing.region("NWell")
    straddling = gates.overlapping(wells) - gates.inside(wells)
    if not straddling.is_empty():
        box = straddling.bbox().to_dtype(drawing.dbu)
        raise RuleError(f"a gate at {box} lies partly in an n-well")
    found = []
    substrate = _boxes(drawing, _substrate_ties(drawing), "substrate ties")
    for gate in gates.outside(wells).each():
        found.append(("nmos", farthest(_boxes(drawing, db.Region(gate), "gate"), substrate)))
    well_ties = _well_ties(drawing)
    for well in wells.each():
        inside = gates.inside(db.Region(well))
        if inside.is_empty():
            continue
        ties = _boxes(drawing, well_ties.inside(db.Region(well)), "n-well ties")
        for gate in inside.each():
            found.append(("pmos", farthest(_boxes(drawing, db.Region(gate), "gate"), ties)))
    return sorted(found, key=lambda entry: -entry[1].um)


# NETLIST

def count_transistors(path, cell):
    """The MOS devices of a SPICE subcircuit, through the subcircuits it places; m and ng multiply."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: cannot read the netlist ({error})") from None
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = EQUALS.sub("=", COMMENT.sub("", line)).strip()
        if not line or line[0] in "*$":
            continue
        if line.startswith("+"):
            if not lines:
                raise RuleError(f"{path}:{number}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    subcircuits, body = {}, None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".end":
            break
        if keyword == ".subckt":
            if body is not None or len(words) < 2:
                raise RuleError(f"{path}:{number}: a .subckt line inside another or without a name")
            if words[1].lower() in subcircuits:
                raise RuleError(f"{path}:{number}: the subcircuit {words[1]} is defined twice")
            body = subcircuits[words[1].lower()] = []
        elif keyword in (".include", ".inc", ".lib"):
            raise RuleError(f"{path}:{number}: {keyword} is not followed, so the count would miss what it brings")
        elif keyword == ".ends":
            if body is None:
                raise RuleError(f"{path}:{number}: .ends with no .subckt")
            body = None
        elif body is not None and keyword[0] in "xm":
            body.append((number, words))
    if body is not None:
        raise RuleError(f"{path}: a subcircuit has no .ends")
    if cell.lower() not in subcircuits:
        raise RuleError(f"{path}: no subcircuit {cell}")

    def count(name, within):
        total = 0
        for number, words in subcircuits[name]:
            names = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(names) < 2:
                raise RuleError(f"{path}:{number}: an instance with no nodes or no model: {' '.join(words)}")
            times = 1
            for key in ("m", "ng"):
                try:
                    value = float(values.get(key, "1"))
                except ValueError:
                    value = math.nan
                if not value >= 1 or not value.is_integer():
                    raise RuleError(f"{path}:{number}: {key} is no whole number: {' '.join(words)}")
                times *= int(value)
            model = names[-1].lower()
            if model in MOS_MODELS or words[0][0] in "mM":
                total += times
            elif model in subcircuits:
                if model in within:
                    raise RuleError(f"{path}:{number}: the subcircuit {model} places itself")
                total += times * count(model, within | {model})
            else:
                raise RuleError(f"{path}:{number}: {words[0]} places {names[-1]}, which is no MOS model and no subcircuit of the netlist")
        return total

    found = count(cell.lower(), {cell.lower()})
    if not found:
        raise RuleError(f"{path}: the subcircuit {cell} holds no transistor")
    return found


# COMMAND LINE

def _check(drawing, only, netlist):
    """Print every measurement asked for; returns MET or MISSED."""
    status = MET
    name = drawing.cell.name
    print(f"rules: {name}")
    if "lu_b" in only:
        areas = latchup(drawing)
        over = [area for area in areas if area.um > LU_B_UM]
        if not areas:
            print(f"lu_b: {name} has no N+ area outside an n-well")
        for area in over:
            reach = "has no substrate tie" if math.isinf(area.um) else f"is {area.um:.3f} um from a substrate tie, over {LU_B_UM:g} um"
            print(f"lu_b: the N+ area at ({area.x:.3f}, {area.y:.3f}) {reach}")
        greatest = "none" if not areas else "inf" if math.isinf(areas[0].um) else f"{areas[0].um:.3f}"
        print(f"lu_b.max_distance_um = {greatest}")
        print(f"lu_b.areas_over_limit = {len(over)}")
        status = MISSED if over else status
    if "wide_metal" in only:
        found = wide_metal(drawing)
        for item in found:
            left, bottom, right, top = item.box
            print(f"wide_metal: {item.layer} {item.found:.3f} um beside a line wider than {item.wider:g} um over a run of "
                  f"{item.run:.3f} um, at ({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f}); the rule needs {item.space:g} um")
        print(f"wide_metal.violations = {len(found)}")
        status = MISSED if found else status
    if "taps" in only:
        measured = _taps(drawing, netlist)
        print(f"taps.max_distance_um = {measured[0][1].um:.3f}")
        print(f"taps.transistors = {len(measured)}")
    return status


def _taps(drawing, netlist):
    """Every transistor's tie distance; a transistor with no tie, or a count unlike the netlist's, fails."""
    measured = tap_distance(drawing)
    if not measured:
        raise RuleError(f"{drawing.cell.name} holds no transistor")
    untied = [(kind, distance) for kind, distance in measured if math.isinf(distance.um)]
    if untied:
        kind, where = untied[0]
        raise RuleError(f"{len(untied)} transistors have no tie of their own well, the first an {kind} at ({where.x:.3f}, {where.y:.3f})")
    kind, where = measured[0]
    print(f"taps: the farthest transistor is an {kind} at ({where.x:.3f}, {where.y:.3f})")
    if netlist is not None:
        wanted = count_transistors(netlist, drawing.cell.name)
        if wanted != len(measured):
            raise RuleError(f"a tie distance was measured for {len(measured)} transistors of the layout, "
                            f"and the netlist {netlist} holds {wanted}")
    return measured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snipcell.rules",
                                     description="the project's own measurement of LU.b, wide-metal spacing and tap distance")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="print the measurements of a cell")
    check.add_argument("gds", type=Path)
    check.add_argument("--cell")
    check.add_argument("--only", default="lu_b,wide_metal,taps", help="comma-separated: lu_b, wide_metal, taps")
    check.add_argument("--netlist", type=Path, help="the cell's netlist, whose MOS count the tap distance must match")
    bench = commands.add_parser("taps", help="the taps bench: the tie distance as signoff reads it")
    bench.add_argument("gds", type=Path)
    bench.add_argument("--cell", required=True)
    bench.add_argument("--netlist", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        drawing = read(args.gds, args.cell)
        if args.command == "taps":
            measured = _taps(drawing, args.netlist)
            print(f"max_distance_um = {measured[0][1].um:.3f}")
            print(f"transistors = {len(measured)}")
            return MET
        only = [name.strip() for name in args.only.split(",") if name.strip()]
        unknown = set(only) - {"lu_b", "wide_metal", "taps"}
        if unknown or not only:
            raise RuleError(f"unknown measurement {', '.join(sorted(unknown)) or '(none named)'}")
        return _check(drawing, only, args.netlist)
    except (RuleError, technology.TechError) as error:
        print(f"rules: FAIL {error}", file=sys.stderr)
        return FAILED
    except Exception as error:
        # A crash must not read as a missed rule (exit 1).
        print(f"rules: FAIL {type(error).__name__}: {error}", file=sys.stderr)
        return FAILED


if __name__ == "__main__":
    sys.exit(main())
