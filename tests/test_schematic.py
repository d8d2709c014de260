from pathlib import Path

import pytest

from snipcell.schematic import Device, SchematicError, read_devices

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "schematic"


def test_bitcell_sizes():
    devices = read_devices(ROOT / "xschem" / "bitcell6t.sch")
    sizes = {name: (device.model, device.w, device.l, device.ng) for name, device in devices.items()}
    assert sizes == {
        "MPU1": ("sg13_lv_pmos", 0.3, 0.2, 1),
        "MPD1": ("sg13_lv_nmos", 0.4, 0.2, 1),
        "MPG1": ("sg13_lv_nmos", 0.3, 0.2, 1),
        "MPU2": ("sg13_lv_pmos", 0.3, 0.2, 1),
        "MPD2": ("sg13_lv_nmos", 0.4, 0.2, 1),
        "MPG2": ("sg13_lv_nmos", 0.3, 0.2, 1),
    }


def test_bare_number_in_metres():
    devices = read_devices(CASES / "metres.sch")
    assert devices == {"MN1": Device("MN1", "sg13_lv_nmos", 0.5, 0.13, 1)}


@pytest.mark.parametrize("case, message", [
    ("absent.sch", r"absent\.sch: cannot read the schematic"),
    ("unbalanced.sch", r"unbalanced\.sch:7: unbalanced braces"),
    ("short_line.sch", r"short_line\.sch:7: instance line has 5 fields"),
    ("no_width.sch", r"no_width\.sch:7: instance MN1 has no w"),
    ("bad_suffix.sch", r"bad_suffix\.sch:7: instance MP1: w=0\.15x has an unknown suffix 'x'"),
])
def test_errors(case, message):
    with pytest.raises(SchematicError, match=message):
        read_devices(CASES / case)
