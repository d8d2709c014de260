import dataclasses

import klayout.db as db

from ..geometry import Canvas, Pin

RIM = ("VSS", "VSS")  # access gates of a dummy that faces no data cell


class TileError(ValueError):
    pass


@dataclasses.dataclass
class Placement:
    name: str  # instance name, the same in the schematic
    cell: str
    x: float  # lower left corner of the placed boundary, um
    y: float
    mirror_x: bool
    mirror_y: bool
    nets: dict  # the cell's port: the array's net


@dataclasses.dataclass
class Tiling:
    canvas: Canvas  # the array cell, holding an instance of every placement
    cells: dict  # cell name: the canvas drawn for it
    placements: list
    pins: dict  # WL[r], BL[c], BLB[c]: the pieces of metal on that net
    latches: list  # (q, qb) of every data cell, as instance paths
    width: float
    height: float


def tile(cell, rows, cols, dummy, tap, tap_rows_at=(), name="array"):
    """Abut rows x cols instances of a bitcell with a ring of edge dummies, and tap rows where asked.

    The names are the memory's: a row is a word, placed along x, with its wordline along y; a column is a pair
    of bitlines along x. Every second row is mirrored in x and every second column in y, so that neighbours
    share their edge contacts and rails. dummy(name, gates, bitlines) draws a dummy as bitcell6t.dummy does.
    tap_rows_at lists places between rows: 0 puts a tap row outside the first dummy row, rows outside the last.
    """
    if rows < 1 or cols < 1:
        raise TileError(f"an array of {rows} x {cols} cells holds no cell")
    wrong = [place for place in tap_rows_at if not 0 <= place <= rows]
    if wrong:
        raise TileError(f"tap rows at {wrong} lie outside the {rows} rows")
    kit = cell.tech
    width, height = boundary(cell)
    kinds = {"row": dummy(f"{cell.cell.name}_dummy_row", RIM, "shared"),
             "corner": dummy(f"{cell.cell.name}_dummy_corner", RIM, "tied"),
             "column_wl1": dummy(f"{cell.cell.name}_dummy_column_wl1", ("WL", "VSS"), "tied"),
             "column_wl2": dummy(f"{cell.cell.name}_dummy_column_wl2", ("VSS", "WL"), "tied")}
    rails = _rails(cell, width)
    _check_pitch(cell, kinds, tap, width, height, rails)

    # ALONG X: tap rows, dummy rows and data rows
    slots = [("tap", None)] * (0 in tap_rows_at) + [("dummy", 0)]
    for row in range(rows):
        slots += [("tap", None)] * (row in tap_rows_at and row > 0) + [("row", row)]
    slots += [("dummy", 1)] + [("tap", None)] * (rows in tap_rows_at)

    layout = db.Layout()
    layout.dbu = cell.layout.dbu
    array = Canvas(name, kit, layout)
    made = {}
    placements, latches = [], []
    pins = {}
    tap_width = boundary(tap)[0]
    x, core_index, taps = 0.0, 0, 0
    for kind, index in slots:
        if kind == "tap":
            for level in range(cols + 2):
                nets = {"BL": _column_net("BL", level, cols), "BLB": _column_net("BLB", level, cols), "VDD": "VDD", "VSS": "VSS"}
                y = round(level * height, 6)
                placements.append(Placement(f"xt{taps}l{level}", tap.cell.name, x, y, False, level % 2 == 1, nets))
            taps += 1
            x = round(x + tap_width, 6)
            continue
        mirror_x = core_index % 2 == 1
        core_index += 1
        for level in range(cols + 2):
            y, mirror_y = round(level * height, 6), level % 2 == 1
            column = level - 1
            edge = level in (0, cols + 1)
            if kind == "row" and not edge:
                here = f"xr{index}c{column}"
                nets = {"BL": f"BL[{column}]", "BLB": f"BLB[{column}]", "WL": f"WL[{index}]", "VDD": "VDD", "VSS": "VSS"}
                placements.append(Placement(here, cell.cell.name, x, y, mirror_x, mirror_y, nets))
                latches.append((f"{here}/q", f"{here}/qb"))
            elif kind == "row":
                variant = kinds[f"column_wl{_facing_gate(level, mirror_y)}"]
                nets = {"WL": f"WL[{index}]", "VDD": "VDD", "VSS": "VSS"}
                placements.append(Placement(f"xr{index}d{level}", variant.cell.name, x, y, mirror_x, mirror_y, nets))
            elif not edge:
                nets = {"BL": f"BL[{column}]", "BLB": f"BLB[{column}]", "VDD": "VDD", "VSS": "VSS"}
                placements.append(Placement(f"xe{index}c{column}", kinds["row"].cell.name, x, y, mirror_x, mirror_y, nets))
            else:
                placements.append(Placement(f"xe{index}d{level}", kinds["corner"].cell.name, x, y, mirror_x, mirror_y,
                                            {"VDD": "VDD", "VSS": "VSS"}))
        x = round(x + width, 6)

    # INSTANCES
    canvases = {cell.cell.name: cell, tap.cell.name: tap, **{variant.cell.name: variant for variant in kinds.values()}}
    for placement in placements:
        source = canvases[placement.cell]
        if placement.cell not in made:
            made[placement.cell] = layout.create_cell(placement.cell)
            made[placement.cell].copy_tree(source.cell)
        size = boundary(source)
        moved = transform(placement, size)
        array.cell.insert(db.DCellInstArray(made[placement.cell].cell_index(), moved))
        for port, pieces in source.pins.items():
            net = placement.nets.get(port)
            if net and net not in ("VDD", "VSS"):
                pins.setdefault(net, []).extend(Pin(piece.layer, moved * piece.box) for piece in pieces)
    total = (round(x, 6), round((cols + 2) * height, 6))
    array.box("prBoundary", 0, 0, *total)
    return Tiling(array, canvases, placements, pins, latches, *total)


def _column_net(rail, level, cols):
    """The net of a bitline rail at a level of the tiling; a dummy column's rails are tied."""
    if level in (0, cols + 1):
        return {"BL": "VSS", "BLB": "VDD"}[rail]
    return f"{rail}[{level - 1}]"


def _facing_gate(level, mirror_y):
    """1 or 2: the access device of a dummy column's cell whose pad lies on the edge shared with the data."""
    top_edge_faces = level == 0  # the lower dummy column faces up
    return 2 if top_edge_faces != mirror_y else 1


def transform(placement, size):
    width, height = size
    x = placement.x + (width if placement.mirror_x else 0)
    y = placement.y + (height if placement.mirror_y else 0)
    if placement.mirror_x and placement.mirror_y:
        return db.DCplxTrans(1, 180, False, x, y)
    if placement.mirror_x:
        return db.DCplxTrans(1, 180, True, x, y)
    if placement.mirror_y:
        return db.DCplxTrans(1, 0, True, x, y)
    return db.DCplxTrans(1, 0, False, x, y)


def boundary(canvas):
    """(width, height) of the cell's prBoundary, which must be one box from the origin."""
    boxes = [polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in canvas.region("prBoundary").merged().each()]
    if len(boxes) != 1 or boxes[0].left != 0 or boxes[0].bottom != 0:
        raise TileError(f"{canvas.cell.name} has no single prBoundary box from the origin: {[str(box) for box in boxes]}")
    return round(boxes[0].right, 6), round(boxes[0].top, 6)


def _rails(canvas, width):
    """Sorted (bottom, top) of the Metal2 pins that cross the cell from side to side."""
    return sorted({(round(pin.box.bottom, 6), round(pin.box.top, 6))
                   for pieces in canvas.pins.values() for pin in pieces
                   if pin.layer == "Metal2" and pin.box.left <= 0 and pin.box.right >= width})


def _check_pitch(cell, kinds, tap, width, height, rails):
    if not rails:
        raise TileError(f"{cell.cell.name} has no Metal2 rail from side to side for its neighbours to continue")
    mirrored = sorted((round(height - top, 6), round(height - bottom, 6)) for bottom, top in rails)
    if mirrored != rails:
        raise TileError(f"the rails of {cell.cell.name} at {rails} are not alike about its middle, so a mirrored row would not meet them")
    for other in [*kinds.values(), tap]:
        size = boundary(other)
        wanted = (size[0], height) if other is tap else (width, height)
        if size != wanted:
            raise TileError(f"{other.cell.name} is {size[0]:g} x {size[1]:g} um, and must be {wanted[0]:g} x {wanted[1]:g} um "
                            f"to abut {cell.cell.name} on its pitch")
        if _rails(other, size[0]) != rails:
            raise TileError(f"the rails of {other.cell.name} at {_rails(other, size[0])} do not continue those of {cell.cell.name} at {rails}")
