import functools
import math
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

import ties_by_hand
from snipcell import rules
from snipcell.blocks import array16x16, bitcell6t, tapstrap
from snipcell.primitives.taps import guard_ring
from snipcell.primitives.tiler import TileError, tile

ROOT = Path(__file__).resolve().parents[1]
NM = 1000


def nm(value):
    return round(value * NM)


@functools.lru_cache(maxsize=None)
def parts(pull_down=None):
    size = bitcell6t.sizes()
    if pull_down:
        size = {**size, "pull_down": bitcell6t.Size(pull_down, size["pull_down"].l)}
    return size, bitcell6t.draw(size), tapstrap.draw(size)


def tiled(rows, cols, taps):
    size, cell, tap = parts()
    return tile(cell, rows, cols, functools.partial(bitcell6t.dummy, size=size), tap, taps)


# TILER

@pytest.mark.parametrize("rows, cols, taps", [(2, 2, (0, 2)), (3, 4, (0, 1, 3))])
def test_pitch_and_flips(rows, cols, taps):
    tiling = tiled(rows, cols, taps)
    _, cell, tap = parts()
    width, height = cell.plan.width, cell.plan.height
    cells = [placement for placement in tiling.placements if placement.cell != "tapstrap"]
    columns = sorted({placement.x for placement in cells})
    assert len(columns) == rows + 2
    assert len({placement.y for placement in tiling.placements}) == cols + 2
    assert tiling.height == pytest.approx((cols + 2) * height)
    assert tiling.width == pytest.approx((rows + 2) * width + len(taps) * tap.plan.width)
    for placement in tiling.placements:
        assert placement.y == pytest.approx(round(placement.y / height) * height)
        assert placement.mirror_y == (round(placement.y / height) % 2 == 1)
    for index, x in enumerate(columns):
        assert {placement.mirror_x for placement in cells if placement.x == x} == {index % 2 == 1}


@pytest.mark.parametrize("rows, cols, taps", [(2, 2, (0, 2)), (3, 4, (0, 1, 3))])
def test_taps_at_the_places_given(rows, cols, taps):
    tiling = tiled(rows, cols, taps)
    order = []
    for x in sorted({placement.x for placement in tiling.placements}):
        here = {placement.cell for placement in tiling.placements if placement.x == x}
        order.append("tap" if here == {"tapstrap"} else "data" if "bitcell6t" in here else "dummy")
    wanted = ["tap"] * (0 in taps) + ["dummy"]
    for row in range(rows):
        wanted += ["tap"] * (row in taps and row > 0) + ["data"]
    wanted += ["dummy"] + ["tap"] * (rows in taps)
    assert order == wanted


@pytest.mark.parametrize("rows, cols, taps", [(2, 2, (0, 2)), (3, 4, (0, 1, 3))])
def test_pins_and_latches(rows, cols, taps):
    tiling = tiled(rows, cols, taps)
    assert sorted(tiling.pins) == sorted([f"WL[{row}]" for row in range(rows)] + [f"{rail}[{col}]" for col in range(cols) for rail in ("BL", "BLB")])
    assert len(tiling.latches) == rows * cols
    assert len({net for latch in tiling.latches for net in latch}) == 2 * rows * cols
    assert Counter(placement.cell for placement in tiling.placements) == Counter({
        "bitcell6t": rows * cols, "tapstrap": len(taps) * (cols + 2), "bitcell6t_dummy_row": 2 * cols,
        "bitcell6t_dummy_corner": 4, **_column_dummies(rows, cols)})
    for row in range(rows):
        lines = {(round(piece.box.left, 6), round(piece.box.right, 6)) for piece in tiling.pins[f"WL[{row}]"] if piece.layer == "Metal3"}
        assert len(lines) == 1  # one straight Metal3 line along the row


def _column_dummies(rows, cols):
    """Each dummy column faces the data with PG2 when the row above the data is mirrored the way the count gives."""
    top_mirrored = (cols + 1) % 2 == 1
    if top_mirrored:
        return {"bitcell6t_dummy_column_wl2": 2 * rows}
    return {"bitcell6t_dummy_column_wl2": rows, "bitcell6t_dummy_column_wl1": rows}


@pytest.mark.parametrize("rows, cols, taps", [(2, 2, (0, 2)), (3, 4, (0, 1, 3))])
def test_shared_edges(rows, cols, taps):
    """Neighbours abutted along x share their edge contacts, and along y their wordline pads."""
    tiling = tiled(rows, cols, taps)
    _, cell, _ = parts()
    own = db.Region(cell.cell.begin_shapes_rec(cell.index("Cont")))
    placed = {}
    for placement in tiling.placements:
        if placement.cell == "tapstrap":
            continue
        source = tiling.cells[placement.cell]
        contacts = db.Region(source.cell.begin_shapes_rec(source.index("Cont")))
        transform = _transform(tiling, placement)
        placed[placement.name] = (placement, contacts.transformed(transform))
    shared_x = shared_y = 0
    for first, contacts in placed.values():
        for second, others in placed.values():
            if second.x == pytest.approx(first.x + cell.plan.width) and second.y == first.y:
                edge = db.Region(db.Box(nm(second.x) - 1, nm(first.y), nm(second.x) + 1, nm(first.y + cell.plan.height)))
                assert (contacts.interacting(edge) ^ others.interacting(edge)).is_empty()
                assert contacts.interacting(edge).count() == 3
                shared_x += 1
            if second.y == pytest.approx(first.y + cell.plan.height) and second.x == first.x:
                edge = db.Region(db.Box(nm(first.x), nm(second.y) - 1, nm(first.x + cell.plan.width), nm(second.y) + 1))
                assert (contacts.interacting(edge) ^ others.interacting(edge)).is_empty()
                assert contacts.interacting(edge).count() == 1
                shared_y += 1
    assert shared_x == (cols + 2) * (rows + 1 - (len(taps) - (0 in taps) - (rows in taps)))
    assert shared_y == (rows + 2) * (cols + 1)
    assert own.count() == 16


def _transform(tiling, placement):
    corner = _corner(tiling, placement)
    wanted = db.ICplxTrans(1, 180 if placement.mirror_x else 0, placement.mirror_x != placement.mirror_y, nm(corner.x), nm(corner.y))
    found = [instance.cplx_trans for instance in tiling.canvas.cell.each_inst()
             if instance.cell.name == placement.cell and str(instance.cplx_trans) == str(wanted)]
    assert len(found) == 1, f"{len(found)} instances of {placement.cell} at {placement.x}, {placement.y}"
    return found[0]


def _corner(tiling, placement):
    width, height = (tiling.cells[placement.cell].plan.width, tiling.cells[placement.cell].plan.height)
    return db.DVector(placement.x + width * placement.mirror_x, placement.y + height * placement.mirror_y)


@pytest.mark.parametrize("cols", [2, 3])
def test_dummy_columns_face_the_data_with_the_wordline_gate(cols):
    """The pad of the gate on WL lies on the edge shared with the data; the other pad is on the outer edge."""
    tiling = tiled(2, cols, (0, 2))
    _, cell, _ = parts()
    plan = cell.plan
    pads = {1: db.DPoint(plan.line, 0), 2: db.DPoint(plan.width - plan.line, plan.height)}
    checked = 0
    for placement in tiling.placements:
        if "dummy_column" not in placement.cell:
            continue
        gates = tiling.cells[placement.cell].gates
        transform = db.DCplxTrans(1, 180 if placement.mirror_x else 0, placement.mirror_x != placement.mirror_y, _corner(tiling, placement))
        for index, gate in ((1, gates[0]), (2, gates[1])):
            y = (transform * pads[index]).y
            on_data_edge = min(abs(y - plan.height), abs(y - (cols + 1) * plan.height)) < 1e-6
            assert on_data_edge == (gate == "WL"), (placement.name, index, gate, y)
            checked += 1
    assert checked == 2 * 2 * 2


def test_tiler_refuses_a_tap_of_another_height():
    size, cell, _ = parts()
    _, _, other = parts(pull_down=0.8)
    assert other.plan.height != cell.plan.height
    with pytest.raises(TileError, match="must be .* to abut bitcell6t on its pitch"):
        tile(cell, 2, 2, functools.partial(bitcell6t.dummy, size=size), other, (0, 2))


def test_tiler_refuses_a_dummy_of_another_size():
    size, cell, tap = parts()
    wide = {**size, "pull_down": bitcell6t.Size(0.8, size["pull_down"].l)}
    with pytest.raises(TileError, match="dummy_row is .* must be"):
        tile(cell, 2, 2, functools.partial(bitcell6t.dummy, size=wide), tap, (0, 2))


def test_tiler_refuses_rails_unlike_about_the_middle():
    size, cell, tap = parts()
    lopsided = bitcell6t.draw(size)
    for pieces in lopsided.pins.values():
        for piece in pieces:
            if piece.layer == "Metal2" and piece.box.bottom < 1:
                piece.box = db.DBox(piece.box.left, piece.box.bottom + 0.01, piece.box.right, piece.box.top + 0.01)
    with pytest.raises(TileError, match="not alike about its middle"):
        tile(lopsided, 2, 2, functools.partial(bitcell6t.dummy, size=size), tap, (0, 2))


@pytest.mark.parametrize("step", [-1, 1])
def test_tiler_refuses_a_tap_one_grid_step_off_the_pitch(tech, step):
    size, cell, _ = parts()
    tap = tapstrap.draw(size)
    tap.cell.shapes(tap.index("prBoundary")).clear()
    tap.box("prBoundary", 0, 0, tap.plan.width, round(tap.plan.height + step * tech.grid, 6))
    with pytest.raises(TileError, match=r"tapstrap is 1.33 x 3.3(85|95) um, and must be 1.33 x 3.39 um"):
        tile(cell, 2, 2, functools.partial(bitcell6t.dummy, size=size), tap, (0, 2))


def test_tiler_refuses_a_cell_without_its_boundary():
    size, _, tap = parts()
    cell = bitcell6t.draw(size)
    cell.cell.shapes(cell.index("prBoundary")).clear()
    with pytest.raises(TileError, match="no single prBoundary box"):
        tile(cell, 2, 2, functools.partial(bitcell6t.dummy, size=size), tap, (0, 2))


@pytest.mark.parametrize("rows, cols, taps, message", [(0, 2, (), "holds no cell"), (2, 0, (), "holds no cell"),
                                                       (2, 2, (3,), "outside the 2 rows"), (2, 2, (-1,), "outside")])
def test_tiler_refuses_a_bad_plan(rows, cols, taps, message):
    size, cell, tap = parts()
    with pytest.raises(TileError, match=message):
        tile(cell, rows, cols, functools.partial(bitcell6t.dummy, size=size), tap, taps)


@pytest.mark.parametrize("rows, cols, taps", [(2, 2, (0, 2)), (3, 4, (0, 1, 3))])
def test_tap_rows(tech, rows, cols, taps):
    """Each tap row is a line of tap cells across every column, dummies included, whose straps run unbroken."""
    tiling = tiled(rows, cols, taps)
    _, _, tap = parts()
    flat_layout = db.Layout()
    flat_layout.dbu = tiling.canvas.layout.dbu
    top = flat_layout.create_cell("flat")
    top.copy_tree(tiling.canvas.cell)
    top.flatten(True)
    def region(layer):
        return db.Region(top.shapes(flat_layout.layer(*tech.layer(layer))))
    xs = sorted({placement.x for placement in tiling.placements if placement.cell == "tapstrap"})
    assert len(xs) == len(taps)
    for x in xs:
        column = db.Region(db.Box(nm(x), 0, nm(x + tap.plan.width), nm(tiling.height)))
        cells = [placement for placement in tiling.placements if placement.cell == "tapstrap" and placement.x == x]
        assert len(cells) == cols + 2
        straps = (region("Metal3") & column).merged()
        assert straps.count() == 2
        assert {polygon.bbox().height() for polygon in straps.each()} == {nm(tiling.height)}
        assert (region("Via2") & column).count() == 4 * (cols + 2)
        activ = (region("Activ") & column).merged()
        assert activ.space_check(nm(tech.rule("Act_b"))).is_empty()
        own = tap.region("Activ").bbox()
        ties = activ & db.Region(db.Box(nm(x) + own.left, 0, nm(x) + own.right, nm(tiling.height)))
        assert ties.count() == 3 * (cols + 2)  # a substrate tie under each VSS rail and an n-well tie


@pytest.mark.parametrize("rows, along_x", [(12, 9.45), (13, 10.09)])
def test_columns_tied_at_their_ends_alone(rows, along_x):
    """Tap rows at both ends only: the nmos gates nearest the middle of a column lie 9.45 um along x from the end rows'
    ties with 12 words and 10.09 um with 13, and 0.04 um above the tie's top (0.67 um against 0.63 um in the cell)."""
    tiling = tiled(rows, 2, (0, rows))
    layout, top = tiling.canvas.layout, tiling.canvas.cell
    measured = rules.tap_distance(rules.Drawing(layout, top))
    hand = ties_by_hand.farthest(layout, top, "nmos")
    assert (hand.along_x, hand.along_y) == pytest.approx((along_x, 0.04), abs=1e-6)
    assert len(measured) == 6 * (rows + 2) * 4
    kind, found = measured[0]
    assert kind == "nmos"
    assert found.um == pytest.approx(hand.um, abs=0.002)
    assert _nearest(found, hand.points) < 0.002


def test_core_tap_distance():
    """The middle tap row halves the columns. The nmos gates nearest the middle of a half lie 6.10 um along x from a
    tap row's substrate ties and 0.04 um above the tie's top; the pmos gates 6.10 um from the n-well ties, within
    their extent along y."""
    canvas = core()
    measured = rules.tap_distance(rules.Drawing(canvas.layout, canvas.cell))
    assert len(measured) == 6 * 18 * 18 + 16 * (3 + 6)
    assert {kind for kind, _ in measured} == {"nmos", "pmos"}
    nmos, pmos = (ties_by_hand.farthest(canvas.layout, canvas.cell, kind) for kind in ("nmos", "pmos"))
    assert (nmos.gates, pmos.gates) == (4 * 18 * 18, 2 * 18 * 18)
    assert (nmos.along_x, nmos.along_y) == pytest.approx((6.1, 0.04), abs=1e-6)
    assert (pmos.along_x, pmos.along_y) == pytest.approx((6.1, 0.0), abs=1e-6)
    kind, found = measured[0]
    assert kind == "nmos"
    assert found.um == pytest.approx(nmos.um, abs=0.002)
    assert _nearest(found, nmos.points) < 0.002
    assert max(distance.um for kind, distance in measured if kind == "pmos") == pytest.approx(pmos.um, abs=0.002)


def _nearest(found, points):
    """How far the measured farthest point lies from the nearest of the points worked out by hand, um."""
    return min(math.dist((found.x, found.y), point) for point in points)


# DUMMIES

def test_dummy_holds_no_state():
    size, cell, _ = parts()
    plan = cell.plan
    dummy = bitcell6t.dummy("d", ("VSS", "VSS"), "shared", size=size)
    metal1 = dummy.region("Metal1").merged()
    q = db.Point(nm(plan.q), nm(plan.contact_y))
    vss = db.Point(nm(plan.width), nm(plan.contact_y))
    qb = db.Point(nm(plan.width - plan.q), nm(plan.height - plan.pmos_contact_y))
    vdd = db.Point(0, nm(plan.height - plan.pmos_contact_y))
    assert _same_piece(metal1, q, vss)
    assert _same_piece(metal1, qb, vdd)
    assert not _same_piece(metal1, q, qb)
    assert dummy.region("Via2").is_empty() and dummy.region("Metal3").is_empty()
    texts = [text.string for text in db.Texts(dummy.cell.begin_shapes_rec(dummy.index("Metal1.text"))).each()]
    assert "q" not in texts and "qb" not in texts


def _same_piece(region, first, second):
    return any(polygon.inside(first) and polygon.inside(second) for polygon in region.each())


def test_dummy_gates_and_bitlines():
    size, cell, _ = parts()
    plan = cell.plan
    column = bitcell6t.dummy("d", ("VSS", "WL"), "tied", size=size)
    metal2 = column.region("Metal2").merged()
    rails = dict(plan.rails()[:3])
    middle = nm(plan.width / 2)
    # BL joins the VSS rail and BLB the VDD rail
    assert _same_piece(metal2, db.Point(middle, nm(sum(rails["VSS"]) / 2)), db.Point(middle, nm(sum(rails["BL"]) / 2)))
    blb = plan.rails()[3][1]
    assert _same_piece(metal2, db.Point(middle, nm(sum(rails["VDD"]) / 2)), db.Point(middle, nm(sum(blb) / 2)))
    # PG1's stub joins the lower VSS rail; PG2's keeps its Via2 to the wordline
    stub = db.Point(nm(plan.line), 0)
    assert _same_piece(metal2, stub, db.Point(nm(plan.line), nm(sum(rails["VSS"]) / 2)))
    assert column.region("Via2").count() == 1
    assert column.region("Via2").bbox().center().y == nm(plan.height)
    assert sorted(column.pins) == ["VDD", "VSS", "WL"]


@pytest.mark.parametrize("gates, bitlines, message", [(("VSS", "VDD"), "shared", "access gate"), (("WL", "WL"), "open", "bitlines")])
def test_dummy_refuses(gates, bitlines, message):
    with pytest.raises(ValueError, match=message):
        bitcell6t.dummy("d", gates, bitlines, size=parts()[0])


def test_bitcell_unchanged_by_the_dummy_options():
    _, cell, _ = parts()
    assert cell.region("Via2").count() == 2
    texts = sorted(text.string for text in db.Texts(cell.cell.begin_shapes_rec(cell.index("Metal1.text"))).each())
    assert texts == ["q", "qb"]


# TAP CELL STRAPS

def test_tap_straps(tech):
    _, cell, tap = parts()
    plan = tap.plan
    metal3, via2, metal2 = tap.region("Metal3"), tap.region("Via2"), tap.region("Metal2")
    assert metal3.width_check(nm(tech.rule("Mn_a"))).is_empty()
    assert metal3.space_check(nm(tech.rule("Mn_b"))).is_empty()
    assert (via2 - metal2).is_empty() and (via2 - metal3).is_empty()
    assert metal3.enclosing_check(via2, nm(tech.rule("Vn_c"))).is_empty()
    assert metal2.enclosing_check(via2, nm(tech.rule("Vn_c"))).is_empty()
    assert via2.space_check(nm(tech.rule("Vn_b"))).is_empty()
    straps = tapstrap.straps(plan)
    for net, (left, right) in straps.items():
        strap = db.Box(nm(left), 0, nm(right), nm(plan.height))
        rails = [track for name, track in plan.rails() if name == net]
        vias = via2 & db.Region(strap)
        assert not vias.is_empty()
        for polygon in vias.each():
            y = polygon.bbox().center().y / NM
            assert any(low < y < high for low, high in rails), (net, y)
        assert metal3.interacting(db.Region(strap)).bbox() == strap
    # a neighbouring bitcell's wordline stays clear of the straps
    line = cell.pins["WL"][0].box
    assert min(line.left + plan.width - straps["VDD"][1], straps["VSS"][0] + plan.width - line.right) >= tech.rule("Mn_b")


# GUARD RING

@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("box", [(0, 0, 5, 3), (-1.2, -0.6, 1.335, 2.0), (0, 0, 30.01, 61.1)])
def test_guard_ring(tech, kind, box):
    ring = guard_ring(box, kind)
    activ, contacts, metal1 = ring.region("Activ").merged(), ring.region("Cont"), ring.region("Metal1").merged()
    hole = db.Box(*(nm(value) for value in box))
    assert activ.count() == 1
    assert (db.Region(activ.bbox()) - activ).merged().count() == 1
    assert (db.Region(activ.bbox()) - activ).bbox() == hole
    width = nm(tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"))
    assert activ.bbox() == hole.enlarged(width, width)
    assert contacts.space_check(nm(tech.rule("Cnt_b"))).is_empty()
    assert activ.enclosing_check(contacts, nm(tech.rule("Cnt_c"))).is_empty() and (contacts - activ).is_empty()
    assert (contacts - metal1).is_empty()
    assert metal1.width_check(nm(tech.rule("V1_a") + 2 * tech.rule("V1_c"))).is_empty()
    for side in (hole.left, hole.right):
        strip = db.Region(db.Box(side - width if side == hole.left else side, hole.bottom, side if side == hole.left else side + width, hole.top))
        assert (contacts & strip).count() >= int((hole.height() / NM - 0.5) / 0.34)
    if kind == "ptap":
        implant = ring.region("pSD").merged()
        assert implant.enclosing_check(activ, nm(tech.rule("pSD_c1"))).is_empty() and (activ - implant).is_empty()
        assert ring.region("NWell").is_empty()
    else:
        well = ring.region("NWell").merged()
        assert well.enclosing_check(activ, nm(tech.rule("NW_e"))).is_empty() and (activ - well).is_empty()
        assert ring.region("pSD").is_empty()
    assert len(ring.pins["ring"]) == 4


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_guard_ring_refuses(tech, kind):
    least = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    with pytest.raises(ValueError, match="holds no contact"):
        guard_ring((0, 0, 5, 3), kind, width=round(least - tech.grid, 6))
    hole = max(tech.rule("Act_b"), tech.rule("pSD_b") + 2 * tech.rule("pSD_c1")) if kind == "ptap" else tech.rule("NW_b") + 2 * tech.rule("NW_e")
    guard_ring((0, 0, hole, hole), kind)
    with pytest.raises(ValueError, match="leaves a hole under"):
        guard_ring((0, 0, round(hole - tech.grid, 6), 3), kind)
    with pytest.raises(ValueError, match="unknown tap kind"):
        guard_ring((0, 0, 5, 3), "nwell")


# THE WHOLE ARRAY

@functools.lru_cache(maxsize=None)
def core():
    return array16x16.draw()


def test_core_plan():
    canvas = core()
    tiling = canvas.tiling
    assert len(tiling.latches) == 256
    assert Counter(placement.cell for placement in tiling.placements)["bitcell6t"] == 256
    xs = sorted({placement.x for placement in tiling.placements if placement.cell == "tapstrap"})
    assert len(xs) == 3 and xs[0] == 0 and xs[-1] == pytest.approx(tiling.width - canvas.tiling.cells["tapstrap"].plan.width)
    assert list(canvas.ports) == [*(f"WL[{row}]" for row in range(16)), *(f"D[{column}]" for column in range(16)), "WE", "PRE_N", "VDD", "VSS"]


def test_periphery_rows_face_the_core():
    """A precharge at word 0's end of each column and a write driver at word 15's, on the column's level and flip."""
    canvas = core()
    tiling = canvas.tiling
    precharge, driver = (tiling.cells[name] for name in ("precharge", "writedriver"))
    height = tiling.cells["bitcell6t"].plan.height
    by_cell = {name: [placement for placement in canvas.periphery if placement.cell == name] for name in ("precharge", "writedriver")}
    for name, placements in by_cell.items():
        assert [placement.name for placement in placements] == [f"{'xp' if name == 'precharge' else 'xw'}{column}" for column in range(16)]
        for column, placement in enumerate(placements):
            assert placement.y == pytest.approx((column + 1) * height)
            assert placement.mirror_y == (column % 2 == 0)
            assert placement.nets["BL"] == f"BL[{column}]" and placement.nets["BLB"] == f"BLB[{column}]"
    assert {placement.x for placement in by_cell["precharge"]} == {-_width(precharge)}
    assert {placement.mirror_x for placement in by_cell["precharge"]} == {True}
    assert {placement.x for placement in by_cell["writedriver"]} == {tiling.width}
    assert {placement.mirror_x for placement in by_cell["writedriver"]} == {False}
    assert [placement.nets["D"] for placement in by_cell["writedriver"]] == [f"D[{column}]" for column in range(16)]
    assert driver.d_track[1] < height


def _width(canvas):
    box = canvas.region("prBoundary").bbox().to_dtype(canvas.layout.dbu)
    return round(box.right, 6)


def test_core_has_one_label_of_each_supply():
    canvas = core()
    texts = Counter()
    for layer in ("Metal1", "Metal2", "Metal3"):
        texts.update(text.string for text in db.Texts(canvas.cell.shapes(canvas.index(f"{layer}.text"))).each())
    assert texts["VDD"] == 1 and texts["VSS"] == 1
    assert {name for name, count in texts.items() if count != 1} == set()
    assert len(texts) == 16 + 16 + 2 + 2 + 32
    assert {f"BL[{column}]" for column in range(16)} | {f"BLB[{column}]" for column in range(16)} <= set(texts)


def test_bitline_labels_lie_on_their_rails():
    """Each bitline's label sits on the Metal2 of that bitline in the first tap row, so the extraction names it."""
    canvas = core()
    tiling = canvas.tiling
    shift = db.DTrans(*canvas.core_origin)
    metal = canvas.region("Metal2")
    for text in db.Texts(canvas.cell.shapes(canvas.index("Metal2.text"))).each():
        if not text.string.startswith("BL"):
            continue
        rail = [piece.box for piece in tiling.pins[text.string] if piece.layer == "Metal2" and piece.box.left == 0][0]
        point = text.position().to_dtype(canvas.layout.dbu)
        assert (shift * rail).contains(point)
        assert metal.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1))).count() == 1


@pytest.mark.parametrize("metal, implant, wanted", [(0.3, 0.0, "metal"), (0.0, 0.3, "implant")])
def test_clearance_takes_the_layer_that_needs_most(tech, metal, implant, wanted):
    """A core whose Metal1 or whose pSD passes its outline further sets the ring's distance, in either order."""
    from snipcell.geometry import Canvas
    canvas = Canvas("core", tech)
    canvas.box("Metal1", -metal, 1.0, 2.0, 2.0)
    canvas.box("pSD", 1.0, -implant, 2.0, 1.0)
    gap = array16x16.clearance(canvas, (0.0, 0.0, 4.0, 4.0))
    need = {"metal": metal + tech.rule("M1_b"), "implant": implant + tech.rule("pSD_b") + tech.rule("pSD_c1")}
    assert gap == pytest.approx(tech.up(need[wanted]))
    assert gap > need["metal" if wanted == "implant" else "implant"]


def test_core_ring_clears_the_core(tech):
    canvas = core()
    fresh = array16x16.tiling()
    precharge, driver = array16x16.periphery_cells()
    array16x16.place_periphery(fresh, precharge, driver)
    outline = (-_width(precharge), 0.0, fresh.width + _width(driver), fresh.height)
    gap = array16x16.clearance(fresh.canvas, outline)
    assert gap == canvas.ring_gap
    assert gap >= tech.rule("pSD_b") + tech.rule("pSD_c1")
    ring = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    x, y = canvas.core_origin
    assert x == pytest.approx(gap + ring + _width(precharge))
    assert y == pytest.approx(gap + ring)
    assert canvas.size == pytest.approx((outline[2] - outline[0] + 2 * (gap + ring), canvas.tiling.height + 2 * y))


# NETLIST

def built_netlist(name):
    path = ROOT / "build" / "netlists" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make views")
    return path.read_text()


def bitcell_netlist():
    return built_netlist("bitcell6t")


def periphery_netlists():
    return {name: built_netlist(name) for name in ("precharge", "writedriver")}


def whole_netlist(bitcell=None, periphery=None):
    return array16x16.netlist(array16x16.tiling(), bitcell if bitcell is not None else bitcell_netlist(), periphery or periphery_netlists())


def test_netlist_counts():
    text = whole_netlist()
    top = text[text.index(".subckt array16x16"):]
    instances = [line for line in top.splitlines()[1:] if line.startswith("x")]
    assert len(instances) == 18 * 18 + 2 * 16
    assert sum(line.endswith(" bitcell6t") for line in instances) == 256
    assert sum(line.endswith(" precharge") for line in instances) == 16
    assert sum(line.endswith(" writedriver") for line in instances) == 16
    assert "xw15 BL[15] BLB[15] D[15] WE VDD VSS writedriver" in instances
    assert "xp0 BL[0] BLB[0] PRE_N VDD precharge" in instances
    ports = top.splitlines()[0].split()[2:]
    assert ports == array16x16.PORTS and len(ports) == 16 + 16 + 4
    devices = sum(1 for line in text.splitlines() if line.startswith("XM"))
    assert devices == 4 * 6 + 3 + 6  # bitcell6t, the dummies of a row, a column and a corner, precharge and writedriver
    assert "sch_path" not in text


def test_netlist_matches_the_committed_copy():
    assert whole_netlist() == (ROOT / "xschem" / "array16x16.spice").read_text()


def test_netlist_dummy_nodes():
    text = whole_netlist()
    column = text[text.index(".subckt bitcell6t_dummy_column_wl2"):]
    column = column[:column.index(".ends")]
    assert "XMPG2 VDD WL VDD VSS" in column and "XMPG1 VSS VSS VSS VSS" in column
    assert " q " not in column and " qb " not in column


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(".subckt bitcell6t", ".subckt other"), "0 subcircuits bitcell6t"),
    (lambda text: text.replace(".ends", ""), "no .ends"),
    (lambda text: text.replace("XMPU1 q qb VDD VDD", "XMPU1 q qb"), "no MOS instance"),
    (lambda text: "", "0 subcircuits"),
    (lambda text: text.replace("XMPG2", "XMPGX"), "no access device XMPG2")])
def test_netlist_refuses_a_garbled_bitcell(garble, message):
    with pytest.raises(ValueError, match=message):
        whole_netlist(bitcell=garble(bitcell_netlist()))


@pytest.mark.parametrize("name, garble, message", [
    ("precharge", lambda text: text.replace(".subckt precharge BL BLB PRE_N VDD", ".subckt precharge BLB BL PRE_N VDD"), "ports BLB BL PRE_N VDD"),
    ("writedriver", lambda text: text.replace(" WE VDD VSS", " VDD VSS"), "ports BL BLB D VDD VSS"),
    ("writedriver", lambda text: text.replace(".ends", ""), "no .ends"),
    ("precharge", lambda text: "", "0 subcircuits precharge")])
def test_netlist_refuses_a_garbled_periphery(name, garble, message):
    texts = periphery_netlists()
    texts[name] = garble(texts[name])
    with pytest.raises(ValueError, match=message):
        whole_netlist(periphery=texts)


# THE EXTRACTED CORE

def test_extraction_names_every_latch():
    path = ROOT / "build" / "extracted" / "array16x16.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run signoff extract signoff/array.toml array16x16")
    names = set(re.findall(r"\S+", path.read_text()))
    latches = array16x16.tiling().latches
    wanted = {net.replace("/", "_") for latch in latches for net in latch}
    assert len(wanted) == 512
    assert wanted <= names
    # ngspice reads node names in any case, and the extraction writes the bitlines in lower case.
    assert {f"{rail}[{column}]" for rail in ("bl", "blb") for column in range(16)} <= {name.lower() for name in names}


# ABSTRACT

def test_block_abstract(tech):
    from snipcell import lef
    from snipcell.geometry import Canvas, Pin
    canvas = Canvas("block", tech)
    canvas.box("Metal2", 0, 0, 2, 1)
    canvas.box("Metal3", 0.5, 0, 0.7, 3)
    ports = {"WL[3]": [Pin("Metal3", db.DBox(0.5, 2.5, 0.7, 3))], "VDD": [Pin("Metal2", db.DBox(0, 0, 2, 0.2))]}
    text = lef.block(canvas, 3, 3, ports)
    assert "  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n  FOREIGN block 0 0 ;\n  SIZE 3.000 BY 3.000 ;" in text
    assert "  PIN WL[3]\n    DIRECTION INPUT ;\n    USE SIGNAL ;" in text
    assert "  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;" in text
    obstruction = text[text.index("  OBS"):]
    assert "    LAYER Metal2 ;\n      RECT 0.000 0.200 2.000 1.000 ;" in obstruction
    assert "    LAYER Metal3 ;\n      RECT 0.500 0.000 0.700 2.500 ;" in obstruction
    assert "Metal1" not in text
