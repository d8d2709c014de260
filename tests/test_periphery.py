import numpy as np
import pytest

from snipcell.schematic import read_devices
from snipcell.study import periphery
from snipcell.study.runner import StudyError

LIMIT = periphery.LIMIT


def printed(**values):
    return "".join(f"figure {name} {value}\n" for name, value in values.items())


def write_found(written=0, wl=4.1e-10, we=4.1e-10, flip=6.7e-10, low=0.0, pre_fall=2.21e-9, restored=2.42e-9):
    start, end = (1.2, 0.0) if written == 0 else (0.0, 1.2)
    return {"wl_rise": wl, "we_rise": we, "driven": 5e-10, "flip": flip, "q_start": start, "qb_start": 1.2 - start,
            "q_end": 1.2 - start, "qb_end": start, "pre_fall": pre_fall, "low": low, "restored": restored}


# FIGURES FROM THE LOG

def test_figures_are_read_by_name():
    output = "ngspice noise = 3\n" + printed(flip="6.74081E-10", wl_rise="4.1e-10")
    assert periphery.figures(output, ("wl_rise", "flip")) == {"wl_rise": 4.1e-10, "flip": 6.74081e-10}


@pytest.mark.parametrize("output, message", [
    (printed(flip="6.7e-10"), "printed no wl_rise"),
    ("", "printed no wl_rise, flip"),
    (printed(wl_rise="4.1e-10", flip="abc"), "no number"),
    (printed(wl_rise="4.1e-10", flip="nan"), "flip = nan"),
    (printed(wl_rise="4.1e-10", flip="6.7e-10") + printed(flip="6.8e-10"), "flip twice"),
])
def test_a_missing_or_garbled_figure_fails(output, message):
    with pytest.raises(StudyError, match=message):
        periphery.figures(output, ("wl_rise", "flip"))


def test_a_failed_meas_is_named_from_the_log():
    log = ("ok                  =  1.743567e-10\n"
           "Error: measure  restored  when(WHEN) : out of interval\n"
           " meas tran restored when v(BL[0])=1.08 rise=1 failed!\n")
    assert periphery.failed_measures(log) == ["restored when(WHEN) : out of interval"]
    assert periphery.failed_measures("no errors\n") == []


# TIMES

@pytest.mark.parametrize("wl, we", [(4.1e-10, 4.3e-10), (4.3e-10, 4.1e-10)])
def test_the_write_time_runs_from_the_later_of_wl_and_we(wl, we):
    assert periphery.write_time(write_found(wl=wl, we=we, flip=6.3e-10), 0) == pytest.approx(2e-10)


def test_a_write_just_past_the_limit_misses_and_one_at_it_meets():
    assert not periphery.meets(periphery.write_time(write_found(flip=4.1e-10 + LIMIT + 1e-12), 0))
    assert periphery.meets(periphery.write_time(write_found(flip=4.1e-10 + LIMIT - 1e-12), 0))
    assert periphery.meets(LIMIT) and not periphery.meets(LIMIT + 1e-13)


def test_the_opposite_value_is_checked_the_other_way():
    assert periphery.write_time(write_found(written=1), 1) == pytest.approx(2.6e-10)
    with pytest.raises(StudyError, match="does not start at q = 0"):
        periphery.write_time(write_found(written=0), 1)


def test_a_cell_that_flips_back_has_no_write_time():
    found = write_found() | {"q_end": 1.2, "qb_end": 0.0}
    with pytest.raises(StudyError, match="does not end at q = 0"):
        periphery.write_time(found, 0)


def test_a_flip_before_the_wordline_is_up_fails():
    with pytest.raises(StudyError, match="before WL and WE are up"):
        periphery.write_time(write_found(flip=3e-10), 0)


def test_the_precharge_time_and_its_starting_level():
    assert periphery.precharge_time(write_found()) == pytest.approx(2.1e-10)
    assert not periphery.meets(periphery.precharge_time(write_found(restored=2.21e-9 + LIMIT + 1e-12)))
    with pytest.raises(StudyError, match="not below 0.12 V"):
        periphery.precharge_time(write_found(low=0.2))


@pytest.mark.parametrize("values", [{"tt": 2e-10, "ss": 3e-10}, {"ss": 3e-10, "tt": 2e-10}])
def test_the_worst_is_the_largest_in_either_order(values):
    assert periphery.worst(values) == ("ss", 3e-10)


def test_a_corner_without_a_figure_has_no_worst():
    with pytest.raises(StudyError, match="no figure at ss"):
        periphery.worst({"tt": 2e-10, "ss": None})
    with pytest.raises(StudyError, match="no values"):
        periphery.worst({})


def test_the_summary_lists_a_time_just_past_the_limit():
    results = {"tt_write0": (write_found(flip=4.1e-10 + LIMIT + 1e-12), None),
               "tt_write1": (write_found(written=1), None),
               "tt_load": ({"charge_full": -2.0e-14, "charge_ninety": -1.8e-14}, None),
               "tt_cells": (None, "meas failed: precharge_na")}
    rows, misses = periphery.summarize(results, 0, ["tt"])
    assert rows["tt"]["write1_ps"] == pytest.approx(260)
    assert rows["tt"]["c_ninety_ff"] == pytest.approx(1.8e-14 / 1.08 * 1e15)
    assert any(miss.startswith("tt write0: 1251.0 ps is over 1250 ps") for miss in misses)
    assert "tt cells: meas failed: precharge_na" in misses
    assert not any("write1" in miss for miss in misses)


# INPUTS

def core_text(ports=None, capacitors=""):
    ports = ports or ([f"WL[{word}]" for word in range(16)]
                      + [name for bit in range(16) for name in (f"BL[{bit}]", f"BLB[{bit}]")] + ["VDD", "VSS"])
    return f"* core\n.subckt array16x16 {' '.join(ports)}\n{capacitors}.ends array16x16\n"


def test_the_core_ports_must_be_the_arrays():
    assert len(periphery.core_ports(core_text())) == 50
    ports = periphery.core_ports(core_text())
    swapped = [ports[17], ports[16]] + ports[2:16] + ports[:2] + ports[18:]
    with pytest.raises(StudyError, match="not WL"):
        periphery.core_ports(core_text(swapped))
    with pytest.raises(StudyError, match="no .subckt array16x16"):
        periphery.core_ports("* nothing\n")


def capacitors(loads):
    lines = []
    for bit in range(16):
        lines.append(f"Cw{bit} BL[{bit}] VSS {loads.get(bit, 1e-14)}")
        lines.append(f"Cv{bit} BLB[{bit}] VDD 5e-15")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("loads, column", [({3: 2e-14, 9: 1.5e-14}, 3), ({3: 1.5e-14, 9: 2e-14}, 9),
                                           ({4: 2e-14, 7: 2e-14}, 4)])
def test_the_column_with_the_most_capacitance_is_picked(loads, column):
    assert periphery.pick_column(periphery.net_capacitance(capacitors(loads))) == column


def test_a_garbled_capacitor_or_a_missing_bitline_fails():
    with pytest.raises(StudyError, match="line 4 of the core netlist is no capacitor"):
        periphery.net_capacitance("* core\n\nCw0 BL[0] VSS 1e-15\nCw1 BL[1] VSS\n")
    found = periphery.net_capacitance(capacitors({}).replace("BLB[5]", "VSS"))
    with pytest.raises(StudyError, match="BL\\[5\\] or BLB\\[5\\]"):
        periphery.pick_column(found)


def test_the_schematic_sizes_are_inside_the_layout_limits():
    devices = {cell: read_devices(periphery.SCHEMATICS / f"{cell}.sch") for cell in periphery.CELLS}
    assert set(devices["precharge"]) == {"MP1", "MP2", "MEQ"}
    assert set(devices["writedriver"]) == {"MN1", "MN2", "MN3", "MN4", "MPI", "MNI"}
    assert periphery.size_misses(devices) == []


def test_sizes_outside_the_limits_are_listed():
    devices = {cell: read_devices(periphery.SCHEMATICS / f"{cell}.sch") for cell in periphery.CELLS}
    wide = devices["writedriver"]["MN1"].__class__("MN1", "sg13_lv_nmos", 0.6, 0.13, 1)
    long = devices["precharge"]["MP2"].__class__("MP2", "sg13_lv_pmos", 0.5, 0.35, 1)
    misses = periphery.size_misses({"precharge": devices["precharge"] | {"MP2": long},
                                    "writedriver": devices["writedriver"] | {"MN1": wide}})
    assert "writedriver MN1: w = 0.6 um is over 0.5" in misses
    assert "precharge MP2: l = 0.35 um is outside 0.13 to 0.3" in misses
    assert any(miss.startswith("writedriver: MN1 0.6/0.13 and MN3") for miss in misses)
    assert any(miss.startswith("precharge: MP1") for miss in misses)


def netlist(cell, change=None):
    lines = [f".subckt {cell} ports"]
    for device in read_devices(periphery.SCHEMATICS / f"{cell}.sch").values():
        w = change[1] if change and change[0] == device.name else device.w
        lines.append(f"X{device.name} a b c d {device.model} w={w:g}u l={device.l:g}u ng=1 m=1")
    return "\n".join(lines + [".ends", ""])


def test_a_netlist_with_other_sizes_than_its_schematic_fails(tmp_path):
    for cell in periphery.CELLS:
        (tmp_path / f"{cell}.spice").write_text(netlist(cell))
    periphery.cells(tmp_path)
    (tmp_path / "writedriver.spice").write_text(netlist("writedriver", ("MN2", 0.4)))
    with pytest.raises(StudyError, match="does not hold the sizes of writedriver.sch"):
        periphery.cells(tmp_path)
    (tmp_path / "precharge.spice").unlink()
    with pytest.raises(StudyError, match="precharge.spice is missing"):
        periphery.cells(tmp_path)


# HAND ESTIMATE

def drive_table(tmp_path, rows=periphery.DRIVE_POINTS, top=1.2):
    voltage = np.linspace(0, top, rows)
    np.savetxt(tmp_path / "drive", np.column_stack([voltage, -np.full(rows, 2e-4), -np.full(rows, 2e-4)]))
    return tmp_path / "drive"


def test_a_constant_current_gives_the_plain_estimate(tmp_path):
    voltage, split, pair = periphery.drive_curve(drive_table(tmp_path))
    assert split[0] == pytest.approx(2e-4) and pair[0] == pytest.approx(1e-4)
    integral, plain = periphery.hand_estimate(16e-15, voltage, pair)
    assert integral == pytest.approx(plain) and plain == pytest.approx(16e-15 * 1.08 / 1e-4)


@pytest.mark.parametrize("garble, message", [
    (lambda path: path.unlink(), "missing or garbled"),
    (lambda path: path.write_text("0 1 x\n"), "missing or garbled"),
    (lambda path: drive_table(path.parent, rows=60), "not 121 by 3"),
    (lambda path: drive_table(path.parent, top=1.1), "not 0 to 1.2 V"),
])
def test_a_missing_or_garbled_drive_table_fails(tmp_path, garble, message):
    path = drive_table(tmp_path)
    garble(path)
    with pytest.raises(StudyError, match=message):
        periphery.drive_curve(path)


# THE CELLS ALONE, one short ngspice run

def test_the_cells_deck_gives_small_off_currents_and_a_falling_drive(tmp_path):
    job, found, reason, _ = periphery.run_job(periphery.Job("cells", "tt"), 0, periphery.CORE, periphery.NETLISTS,
                                              tmp_path)
    assert reason is None
    assert all(0 < found[name] < 1 for name in periphery.OFF_FIGURES)
    voltage, split, pair = periphery.drive_curve(tmp_path / "tt_cells" / "drive")
    assert np.all(np.diff(pair) < 0) and pair[-1] == pytest.approx(0, abs=1e-9)
    # MEQ at BLB = VDD is sized as MP1, so it doubles the current at BL = 0
    assert split[0] == pytest.approx(2 * pair[0], rel=0.05)
