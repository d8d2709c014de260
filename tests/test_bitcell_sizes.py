from pathlib import Path

import pytest

from snipcell.blocks import bitcell6t
from snipcell.blocks.bitcell6t import Size
from snipcell.schematic import SchematicError, read_devices

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem" / "bitcell6t.sch"
CASES = ROOT / "tests" / "cases" / "bitcell"
NM = 1000  # database units per um


def test_sizes():
    assert bitcell6t.sizes(SCHEMATIC) == {
        "pull_up": Size(0.3, 0.2),
        "pull_down": Size(0.4, 0.2),
        "access": Size(0.3, 0.2),
    }


@pytest.mark.parametrize("case, message", [
    ("mismatched_pull_down.sch", r"MPD1 \(0\.5/0\.13\) and MPD2 \(0\.6/0\.13\) differ"),
    ("missing_access.sch", r"no instance MPG2 for the access devices"),
    ("nmos_pull_up.sch", r"MPU1 is sg13_lv_nmos, the pull up must be sg13_lv_pmos"),
])
def test_sizes_refused(case, message):
    with pytest.raises(SchematicError, match=message):
        bitcell6t.sizes(CASES / case)


# DRAWN CELL

@pytest.fixture(scope="module")
def cell():
    return bitcell6t.draw(bitcell6t.sizes(SCHEMATIC))


def channels(shapes):
    """(w, l) in nm of each gate, from its extent along y and along x."""
    return sorted((polygon.bbox().height(), polygon.bbox().width()) for polygon in shapes.merged().each())


def test_six_gates(cell):
    gates = cell.region("GatPoly") & cell.region("Activ")
    devices = read_devices(SCHEMATIC).values()
    assert channels(gates) == sorted((round(device.w * NM), round(device.l * NM)) for device in devices)


def test_pull_up_gates_in_implant(cell):
    gates = (cell.region("GatPoly") & cell.region("Activ")).merged()
    inside, outside = gates.inside(cell.region("pSD")), gates.outside(cell.region("pSD"))
    pull_ups = [device for device in read_devices(SCHEMATIC).values() if device.model == "sg13_lv_pmos"]
    assert channels(inside) == sorted((round(device.w * NM), round(device.l * NM)) for device in pull_ups)
    assert {width for width, _ in channels(inside)} == {300}
    assert outside.count() == 4
