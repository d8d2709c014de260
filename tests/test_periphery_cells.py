import functools
import re

import klayout.db as db
import pytest

from snipcell.blocks import bitcell6t, periphery
from snipcell.blocks.bitcell6t import Size
from snipcell.schematic import SchematicError

CELLS = ("precharge", "writedriver")
PMOS = {"precharge": ("MP1", "MP2", "MEQ"), "writedriver": ("MPI",)}


@functools.lru_cache(maxsize=None)
def plan():
    return bitcell6t.Plan(bitcell6t.sizes(), bitcell6t.technology.load())


def draw(cell, size=None):
    return getattr(periphery, cell)(plan(), size)


@functools.lru_cache(maxsize=None)
def drawn(cell):
    return draw(cell)


def um(region, canvas):
    return [polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in region.each()]


def gates(canvas):
    """(w, l, in the n-well) of every gate: poly over diffusion, w along y and l along x."""
    channel = (canvas.region("GatPoly") & canvas.region("Activ")).merged()
    well = canvas.region("NWell")
    return sorted((round(box.height(), 6), round(box.width(), 6), not well.interacting(db.Region(box.to_itype(canvas.layout.dbu))).is_empty())
                  for box in um(channel, canvas))


def wanted(cell, size):
    return sorted((size[name].w, size[name].l, name in PMOS[cell]) for name in size)


# PITCH AND SIDES

@pytest.mark.parametrize("cell", CELLS)
def test_on_the_column_pitch(cell):
    canvas = drawn(cell)
    [box] = um(canvas.region("prBoundary").merged(), canvas)
    assert (box.left, box.bottom, box.top) == (0, 0, plan().height)
    assert canvas.cell.bbox().to_dtype(canvas.layout.dbu).top <= plan().height


@pytest.mark.parametrize("cell, nets", [("precharge", ("BL", "VDD", "BLB")), ("writedriver", ("VSS", "BL", "VDD", "BLB", "VSS"))])
def test_rails_continue_the_column(cell, nets):
    """The Metal2 that meets the side facing the tap row is the column's rails, on the same tracks."""
    canvas = drawn(cell)
    touching = sorted((round(pin.box.bottom, 6), round(pin.box.top, 6), name) for name, pins in canvas.pins.items()
                      for pin in pins if pin.layer == "Metal2" and pin.box.left == 0)
    column = sorted((round(low, 6), round(high, 6), name) for name, (low, high) in plan().rails() if name in nets)
    assert touching == column


@pytest.mark.parametrize("cell, line", [("precharge", "PRE_N"), ("writedriver", "WE")])
def test_control_line_runs_the_whole_pitch(cell, line):
    canvas = drawn(cell)
    [pin] = canvas.pins[line]
    assert pin.layer == "Metal3" and (pin.box.bottom, pin.box.top) == (0, plan().height)
    assert pin.box.center().x == pytest.approx(canvas.lines[line], abs=0.003)


def test_data_enters_at_the_far_side():
    canvas = drawn("writedriver")
    [pin] = canvas.pins["D"]
    right = um(canvas.region("prBoundary").merged(), canvas)[0].right
    assert pin.layer == "Metal2" and pin.box.right == right
    assert (pin.box.bottom, pin.box.top) == canvas.d_track
    [metal] = um(canvas.region("Metal2").merged().interacting(db.Region(pin.box.to_itype(canvas.layout.dbu))), canvas)
    assert metal.left > 0  # joined to no rail from the tap row


# DEVICES

@pytest.mark.parametrize("cell", CELLS)
def test_gates_at_the_schematic_sizes(cell):
    assert gates(drawn(cell)) == wanted(cell, periphery.sizes(cell))


@pytest.mark.parametrize("cell, change", [
    ("precharge", {"MP1": Size(0.6, 0.13), "MP2": Size(0.6, 0.13), "MEQ": Size(0.3, 0.2)}),
    ("writedriver", {"MN1": Size(0.4, 0.2), "MN3": Size(0.4, 0.2), "MNI": Size(0.5, 0.15), "MPI": Size(0.5, 0.2)})])
def test_sizes_follow_the_schematic(cell, change):
    size = {**periphery.sizes(cell), **change}
    assert gates(draw(cell, size)) == wanted(cell, size)


@pytest.mark.parametrize("cell", CELLS)
def test_ties(cell):
    """An n-well tie in each cell, and in the write driver a substrate tie for its nmos."""
    canvas = drawn(cell)
    diffusion = canvas.region("Activ").merged()
    ties = diffusion - diffusion.interacting(canvas.region("GatPoly"))
    implanted = ties.interacting(canvas.region("pSD"))
    assert (ties - implanted).inside(canvas.region("NWell")).count() == 1
    assert implanted.count() == (cell == "writedriver")


@pytest.mark.parametrize("cell", CELLS)
def test_mirrored_neighbours_keep_their_space(cell, tech):
    """The column above is this one mirrored about the shared side: nothing of one comes within a rule of the other."""
    canvas = drawn(cell)
    height = round(plan().height / canvas.layout.dbu)
    mirror = db.Trans(db.Trans.M0, db.Vector(0, 2 * height))
    rules = {"Activ": "Act_b", "GatPoly": "Gat_b", "Cont": "Cnt_b", "Metal1": "M1_b", "Metal2": "Mn_b"}
    for layer, rule in rules.items():
        here = canvas.region(layer).merged()
        above = here.transformed(mirror)
        assert (here & above).is_empty(), layer
        assert here.separation_check(above, round(tech.rule(rule) / canvas.layout.dbu)).is_empty(), layer


# SIZES FROM THE SCHEMATIC

@pytest.mark.parametrize("cell, edit, message", [
    ("precharge", lambda text: _field(text, "MP2", "w=", "w=0.47u"), "MP1 and MP2 differ"),
    ("precharge", lambda text: text.replace("name=MEQ", "name=MEX"), "no instance MEQ"),
    ("writedriver", lambda text: _field(text, "MN4", "l=", "l=0.17u"), "MN2 and MN4 differ"),
    ("writedriver", lambda text: _field(text, "MPI", "model=", "model=sg13_lv_nmos"), "MPI is sg13_lv_nmos"),
    ("writedriver", lambda text: _field(text, "MN1", "ng=", "ng=2"), "ng=2")])
def test_sizes_refuse(cell, edit, message, tmp_path):
    path = tmp_path / f"{cell}.sch"
    original = periphery.SCHEMATICS[cell].read_text()
    changed = edit(original)
    assert changed != original
    path.write_text(changed)
    with pytest.raises(SchematicError, match=message):
        periphery.sizes(cell, path)


def test_sizes_refuse_a_missing_schematic(tmp_path):
    with pytest.raises(SchematicError, match="cannot read"):
        periphery.sizes("precharge", tmp_path / "precharge.sch")


def _field(text, name, old, new):
    """The schematic with one attribute of one instance changed, whatever its present value."""
    key = old.split("=")[0]
    start = text.index(f"name={name}\n")
    end = text.index("}", start)
    block = re.sub(rf"(?m)^{key}=\S+$", new, text[start:end])
    return text[:start] + block + text[end:]
