import dataclasses
import math

import klayout.db as db

from snipcell import tech as technology

TAP_CELL = "tapstrap"


@dataclasses.dataclass
class Reach:
    um: float
    along_x: float  # from the nearer tap row's ties
    along_y: float  # past the tie's extent
    points: list  # the farthest point of every gate that reaches as far, um
    gates: int  # gates of the kind between the end tap rows


def _boxes(layout, cell, layers, kit):
    """The boxes where all the layers overlap in the cell, by whether they lie inside its NWell."""
    def region(name):
        index = layout.find_layer(*kit.layer(name))
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    shapes = region(layers[0])
    for layer in layers[1:]:
        shapes &= region(layer)
    well = region("NWell")
    found = {}
    for inside, part in ((True, shapes.inside(well)), (False, shapes.outside(well))):
        for polygon in part.merged().each():
            assert polygon.is_box(), f"{cell.name}: a {'/'.join(layers)} shape at {polygon} is not a box"
            found.setdefault(inside, []).append(polygon.bbox())
    return found


def placed(layout, top, kit=None):
    """Gates and ties as the instances of the top cell place them, each a list of DBoxes by kind: the tap
    cell's Activ is a substrate tie outside its NWell and an n-well tie inside it; a gate is an nmos outside
    its cell's NWell and a pmos inside it."""
    kit = kit or technology.load()
    cells = {}
    gates, ties = {"nmos": [], "pmos": []}, {"nmos": [], "pmos": []}
    for instance in top.each_inst():
        assert not instance.is_regular_array(), f"{instance.cell.name} is placed as an array"
        name = instance.cell.name
        if name not in cells:
            layers = ("Activ",) if name == TAP_CELL else ("Activ", "GatPoly")
            cells[name] = _boxes(layout, instance.cell, layers, kit)
        into = ties if name == TAP_CELL else gates
        for inside, boxes in cells[name].items():
            kind = "pmos" if inside else "nmos"
            into[kind] += [(instance.cplx_trans * box).to_dtype(layout.dbu) for box in boxes]
    return gates, ties


def farthest(layout, top, kind, kit=None):
    """The farthest gate of a kind from a tie of its well, worked out from the placed boxes.

    The ties stand in tap rows across the columns, every row with the same ties along y, so the ties are every
    pair of a row's x span and a y span. A point's nearest tie is then as far along x as the nearer of the two rows
    either side and as far along y as the nearest y span, and the distance is hypot(x, y). Along x a gate reaches
    farthest at its point nearest the middle between the rows, along y at an end or at the middle of a gap
    between ties. Gates outside the end tap rows (the precharge and write drivers) are left out, and so is the
    guard ring, which only brings the gates near it closer.
    """
    gates, ties = placed(layout, top, kit)
    tap_rows = {}
    for box in ties[kind]:
        tap_rows.setdefault((round(box.left, 6), round(box.right, 6)), set()).add((round(box.bottom, 6), round(box.top, 6)))
    alike = set(map(frozenset, tap_rows.values()))
    assert len(alike) == 1, f"the tap rows' {kind} ties differ along y"
    spans_y = sorted(next(iter(alike)))
    spans_x = sorted(tap_rows)
    first, last = spans_x[0][0], spans_x[-1][1]

    found = []
    for gate in gates[kind]:
        if gate.right <= first or gate.left >= last:
            continue
        before = max(right for _, right in spans_x if right <= gate.left)
        after = min(left for left, _ in spans_x if left >= gate.right)
        x = min(max((before + after) / 2, gate.left), gate.right)
        along_x = min(x - before, after - x)
        gaps = [(low[1] + high[0]) / 2 for low, high in zip(spans_y, spans_y[1:])]
        heights = [gate.bottom, gate.top] + [y for y in gaps if gate.bottom < y < gate.top]
        reach_y = {y: min(max(0.0, bottom - y, y - top) for bottom, top in spans_y) for y in heights}
        y = max(reach_y, key=reach_y.get)
        found.append((math.hypot(along_x, reach_y[y]), along_x, reach_y[y], (x, y)))
    assert found, f"no {kind} gate between the tap rows"
    worst = max(found)
    points = [point for distance, _, _, point in found if distance > worst[0] - 1e-9]
    return Reach(worst[0], worst[1], worst[2], points, len(found))
