import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

import ties_by_hand
from snipcell import rules

ROOT = Path(__file__).resolve().parents[1]
ARRAY_GDS = ROOT / "build" / "gds" / "array16x16.gds"
ARRAY_NETLIST = ROOT / "build" / "extracted" / "array16x16.spice"


def drawing(tech, *shapes):
    """A cell of shapes (layer, left, bottom, right, top), in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*tech.layer(layer))).insert(db.Box(*box))
    return rules.Drawing(layout, cell, tech)


def substrate_tie(left, bottom, size=500):
    right, top = left + size, bottom + size
    middle_x, middle_y = (left + right) // 2, (bottom + top) // 2
    return [("Activ", left, bottom, right, top), ("pSD", left - 100, bottom - 100, right + 100, top + 100),
            ("Cont", middle_x - 80, middle_y - 80, middle_x + 80, middle_y + 80)]


def well_tie(left, bottom, size=500):
    middle_x, middle_y = left + size // 2, bottom + size // 2
    return [("Activ", left, bottom, left + size, bottom + size), ("Cont", middle_x - 80, middle_y - 80, middle_x + 80, middle_y + 80)]


def nmos(left, bottom):
    """A 0.3/0.2 um nmos: diffusion 0.3 um tall, gate 0.2 um long from left + 300 to left + 500."""
    return [("Activ", left, bottom, left + 800, bottom + 300), ("GatPoly", left + 300, bottom - 200, left + 500, bottom + 500)]


def run(*args):
    return subprocess.run([sys.executable, "-m", "snipcell.rules", *map(str, args)], capture_output=True, text=True, cwd=ROOT)


# THE FARTHEST POINT

def test_farthest_by_hand():
    """A 1 um square 13 um left of and 9 um below a tie is farthest at its lower left corner."""
    found = rules.farthest([(0, 0, 1, 1)], np.array([(14, 10, 14.5, 10.5)]))
    assert found.um == pytest.approx(math.hypot(14, 10), abs=rules.TOLERANCE_UM)
    assert (found.x, found.y) == (0, 0)


def test_farthest_between_two_ties():
    """Ties on both sides: the farthest point lies on the line halfway between them, not at a corner."""
    found = rules.farthest([(0, 0, 10, 1)], np.array([(-1, 0, 0, 1), (10, 0, 11, 1)]))
    assert found.um == pytest.approx(5, abs=rules.TOLERANCE_UM)
    assert found.x == pytest.approx(5, abs=2 * rules.TOLERANCE_UM)


def test_farthest_against_a_dense_grid():
    """The search against every point of a 5 nm grid on an L-shaped area among five ties."""
    boxes = np.array([(0, 0, 4, 1), (0, 1, 1, 5)])
    ties = np.array([(6, 0, 7, 8), (-3, 7, 2, 8), (2.5, 2.5, 3, 3), (-2, -2, -1.5, -1.5), (5, -4, 9, -3)])
    found = rules.farthest(boxes, ties)
    points = np.concatenate([np.stack(np.meshgrid(np.arange(left, right + 1e-9, 0.005), np.arange(bottom, top + 1e-9, 0.005)), -1).reshape(-1, 2)
                             for left, bottom, right, top in boxes])
    dx = np.maximum(np.maximum(ties[:, 0] - points[:, :1], points[:, :1] - ties[:, 2]), 0)
    dy = np.maximum(np.maximum(ties[:, 1] - points[:, 1:], points[:, 1:] - ties[:, 3]), 0)
    grid = np.sqrt(dx * dx + dy * dy).min(axis=1).max()
    assert grid - 1e-9 <= found.um <= grid + 0.005 / math.sqrt(2) + rules.TOLERANCE_UM


def test_farthest_with_no_tie_is_infinite():
    assert math.isinf(rules.farthest([(0, 0, 1, 1)], np.zeros((0, 4))).um)


# LU.B

@pytest.mark.parametrize("gap, over", [(19900, 0), (20100, 1), (20000, 0)])
def test_lu_b_just_inside_and_outside(tech, gap, over):
    """An N+ area whose far side lies gap nm from a substrate tie."""
    case = drawing(tech, ("Activ", 0, 0, 500, 500), *substrate_tie(gap, 0))
    areas = rules.latchup(case)
    assert len(areas) == 1
    assert areas[0].um == pytest.approx(gap / 1000, abs=rules.TOLERANCE_UM)
    assert sum(area.um > rules.LU_B_UM for area in areas) == over


@pytest.mark.parametrize("near_left", [True, False])
def test_lu_b_picks_the_farther_area_in_both_orders(tech, near_left):
    """Two N+ areas either side of one tie, 5 and 8 um from it, placed both ways round."""
    near, far = (-5000, 8000) if near_left else (5000, -8000)
    case = drawing(tech, ("Activ", near, 0, near + 500, 500), ("Activ", far, 0, far + 500, 500), *substrate_tie(0, 0))
    areas = rules.latchup(case)
    assert [round(area.um, 3) for area in areas] == [8.0, 5.0]
    assert areas[0].x == pytest.approx(8.5 if near_left else -8)


def test_lu_b_counts_only_contacted_p_plus_outside_a_well(tech):
    """A tie with no contact, a tie in an n-well and an n-well tie are no substrate ties."""
    area = ("Activ", 0, 0, 500, 500)
    no_contact = [shape for shape in substrate_tie(3000, 0) if shape[0] != "Cont"]
    in_well = [*substrate_tie(6000, 0), ("NWell", 5500, -500, 7000, 1000)]
    case = drawing(tech, area, *no_contact, *in_well, *well_tie(9000, 0), ("NWell", 8700, -300, 9800, 800),
                   *substrate_tie(30000, 0))
    areas = rules.latchup(case)
    assert len(areas) == 1 and areas[0].um == pytest.approx(30)


def test_lu_b_with_no_tie_is_missed(tech):
    areas = rules.latchup(drawing(tech, ("Activ", 0, 0, 500, 500)))
    assert math.isinf(areas[0].um)


def test_lu_b_misses_on_the_bare_bitcell():
    """The bitcell has no tie of its own (finding R1): every N+ area is reported, and the run ends missed."""
    done = run("check", ROOT / "build" / "gds" / "bitcell6t.gds", "--only", "lu_b,wide_metal")
    assert done.returncode == rules.MISSED, done.stderr
    assert "lu_b.max_distance_um = inf" in done.stdout
    assert "lu_b.areas_over_limit = 4" in done.stdout
    assert done.stdout.count("has no substrate tie") == 4
    assert "wide_metal.violations = 0" in done.stdout


def test_lu_b_met_in_the_row():
    done = run("check", ROOT / "build" / "gds" / "taprow.gds")
    assert done.returncode == rules.MET, done.stdout + done.stderr
    assert "lu_b.areas_over_limit = 0" in done.stdout and "taps.transistors = 6" in done.stdout


# WIDE-METAL SPACING

def beside(tech, layer, width, run_length, space, neighbour=200):
    """A line width nm wide and a neighbour neighbour nm wide, run_length nm side by side, space nm apart."""
    return drawing(tech, (layer, 0, 0, run_length, width), (layer, 0, width + space, run_length, width + space + neighbour))


@pytest.mark.parametrize("layer, width, least", [("Metal1", 300, 220), *[(f"Metal{n}", 390, 240) for n in range(2, 6)]])
@pytest.mark.parametrize("step", [-1, 1])
def test_wide_metal_space(tech, layer, width, least, step):
    found = rules.wide_metal(beside(tech, layer, width + 5, 3000, least + step))
    assert len(found) == (1 if step < 0 else 0)
    if found:
        assert (found[0].layer, found[0].found, found[0].run) == (layer, (least - 1) / 1000, 3.0)
        assert found[0].box == (0, (width + 5) / 1000, 3.0, (width + 5 + least - 1) / 1000)


@pytest.mark.parametrize("layer, width", [("Metal1", 300), ("Metal3", 390)])
@pytest.mark.parametrize("extra, caught", [(0, 0), (5, 1)])
def test_wide_metal_width_threshold(tech, layer, width, extra, caught):
    """A line exactly as wide as the threshold is not wide; one grid step more is."""
    assert len(rules.wide_metal(beside(tech, layer, width + extra, 3000, 200))) == caught


@pytest.mark.parametrize("run_length, caught", [(1000, 0), (1005, 1)])
def test_wide_metal_run_threshold(tech, run_length, caught):
    assert len(rules.wide_metal(beside(tech, "Metal1", 400, run_length, 200))) == caught


@pytest.mark.parametrize("layer", ["Metal1", "Metal4"])
@pytest.mark.parametrize("width, run_length, space, caught", [
    (10005, 10005, 590, 1), (10005, 10005, 610, 0), (10000, 10005, 590, 0), (10005, 10000, 590, 0)])
def test_wide_metal_above_10_um(tech, layer, width, run_length, space, caught):
    assert len(rules.wide_metal(beside(tech, layer, width, run_length, space, neighbour=2000))) == caught


@pytest.mark.parametrize("width, run_length, space, caught", [
    (5005, 50005, 4990, 1), (5005, 50005, 5010, 0), (5000, 50005, 4990, 0), (5005, 50000, 4990, 0)])
def test_wide_metal_top_metal2(tech, width, run_length, space, caught):
    found = rules.wide_metal(beside(tech, "TopMetal2", width, run_length, space, neighbour=2000))
    assert len(found) == caught
    assert all(item.layer == "TopMetal2" and item.space == 5.0 for item in found)


def test_wide_metal_counts_each_place(tech):
    """A wide Metal1 line with a narrow neighbour too close on each side is two violations."""
    case = drawing(tech, ("Metal1", 0, 0, 3000, 400), ("Metal1", 0, 600, 3000, 800), ("Metal1", 0, -410, 3000, -210))
    assert sorted(item.found for item in rules.wide_metal(case)) == [0.2, 0.21]


@pytest.mark.parametrize("jogs", [
    [("Metal1", 990, 390, 1010, 400), ("Metal1", 1990, 390, 2010, 400)],  # dents in the wide line's edge
    [("Metal1", 990, 600, 1010, 610), ("Metal1", 1990, 600, 2010, 610)],  # dents in the neighbour's edge
    [("Metal1", 990, 400, 1010, 410), ("Metal1", 1990, 400, 2010, 410)],  # bumps towards the neighbour
    [("Metal1", 1490, 400, 1510, 410)]])  # one bump in the middle
def test_wide_metal_jogs_split_no_run(tech, jogs):
    """A wide line 0.2 um from its neighbour over 3 um, with small jogs in the facing edges, is one place."""
    dents = [jog for jog in jogs if jog[2] in (390, 600)]
    shapes = [("Metal1", 0, 0, 3000, 400), ("Metal1", 0, 600, 3000, 800)]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    metal = db.Region([db.Box(*shape[1:]) for shape in shapes + [jog for jog in jogs if jog not in dents]])
    metal -= db.Region([db.Box(*dent[1:]) for dent in dents])
    cell.shapes(layout.layer(*tech.layer("Metal1"))).insert(metal)
    found = rules.wide_metal(rules.Drawing(layout, cell, tech))
    assert len(found) == 1
    assert found[0].run == pytest.approx(3.0)
    assert found[0].found == pytest.approx(0.19 if jogs[0][4] == 410 else 0.2)


def test_wide_metal_dent_that_meets_the_space_ends_the_run(tech):
    """A 20 nm dent in the wide line's edge leaves 0.22 um there, so two runs of 0.9 um remain, as the kit's deck reads it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    metal = db.Region([db.Box(0, 0, 2000, 400), db.Box(0, 600, 2000, 800)]) - db.Region(db.Box(900, 380, 1100, 400))
    cell.shapes(layout.layer(*tech.layer("Metal1"))).insert(metal)
    assert rules.wide_metal(rules.Drawing(layout, cell, tech)) == []


def test_wide_metal_diagonal_line_ending_on_a_wide_line(tech):
    """A 45 degree line whose end crosses a wide line's edge leaves a sharp notch, which is no space and no crash."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    shapes = cell.shapes(layout.layer(*tech.layer("Metal1")))
    shapes.insert(db.Box(0, 0, 3000, 400))
    shapes.insert(db.Polygon([db.Point(-500, -1485), db.Point(-350, -1635), db.Point(1150, -135), db.Point(1000, 15)]))
    assert rules.wide_metal(rules.Drawing(layout, cell, tech)) == []


def test_wide_metal_place_ends_with_the_wide_part(tech):
    """A line 0.4 um wide for 1.2 um that narrows to 0.25 um, with a neighbour along all of it."""
    case = drawing(tech, ("Metal1", 0, 0, 1200, 400), ("Metal1", 1200, 150, 4200, 400), ("Metal1", 0, 600, 4200, 800))
    (found,) = rules.wide_metal(case)
    assert found.run == pytest.approx(1.2)
    assert found.box == (0, 0.4, 1.2, 0.6)


# TAP DISTANCE

def test_tap_distance_by_hand(tech):
    """An nmos whose gate spans x 0.3 to 0.5 um, y 0 to 0.3 um, beside a tie from x 4 um, y 2 um: farthest at the gate's lower left."""
    case = drawing(tech, *nmos(0, 0), *substrate_tie(4000, 2000))
    (kind, found), = rules.tap_distance(case)
    assert kind == "nmos"
    assert found.um == pytest.approx(math.hypot(4 - 0.3, 2 - 0), abs=rules.TOLERANCE_UM)
    assert (found.x, found.y) == pytest.approx((0.3, 0))


@pytest.mark.parametrize("far_first, wanted", [(True, (12.0, 5.660)), (False, (12.924, 3.0))])
def test_tap_distance_picks_the_farther_transistor_in_both_orders(tech, far_first, wanted):
    """Two nmos, the farther one first or second from the bottom, beside one tie at x -3 um."""
    near, far = ((0, 5000), (9000, 0)) if far_first else ((0, 0), (9000, 5000))
    case = drawing(tech, *nmos(*near), *nmos(*far), *substrate_tie(-3000, 0))
    measured = rules.tap_distance(case)
    assert [round(found.um, 3) for _, found in measured] == list(wanted)
    assert measured[0][1].x == pytest.approx(9.5)


def test_tap_distance_takes_ties_of_the_own_well(tech):
    """A pmos in one n-well is measured to that well's tie, not to a nearer tie in another well."""
    pmos = [("NWell", -1000, -1000, 12000, 1300), ("Activ", 0, 0, 800, 300), ("pSD", -100, -100, 900, 400),
            ("GatPoly", 300, -200, 500, 500)]
    case = drawing(tech, *pmos, *well_tie(10000, 0), ("NWell", -1000, 2000, 3000, 4000), *well_tie(0, 2500),
                   *substrate_tie(20000, 20000))
    (kind, found), = rules.tap_distance(case)
    assert kind == "pmos"
    assert found.um == pytest.approx(10 - 0.3, abs=rules.TOLERANCE_UM)


def test_tap_distance_fails_for_an_untied_well(tech):
    pmos = [("NWell", -1000, -1000, 2000, 1300), ("Activ", 0, 0, 800, 300), ("pSD", -100, -100, 900, 400),
            ("GatPoly", 300, -200, 500, 500)]
    measured = rules.tap_distance(drawing(tech, *pmos, *substrate_tie(3000, 0)))
    assert math.isinf(measured[0][1].um)
    with pytest.raises(rules.RuleError, match="no tie of their own well"):
        rules._taps(drawing(tech, *pmos, *substrate_tie(3000, 0)), None)


def test_tie_needs_a_contact_on_it(tech):
    """A contact that only touches the tie's diffusion from outside does not make it a tie."""
    case = drawing(tech, ("Activ", 0, 0, 500, 500), ("Activ", 5000, 0, 5500, 500), ("pSD", 4900, -100, 5600, 600),
                   ("Cont", 5500, 170, 5660, 330))
    assert math.isinf(rules.latchup(case)[0].um)


def test_gates_touching_at_a_corner_are_two_transistors(tech):
    case = drawing(tech, ("Activ", 0, 0, 800, 300), ("Activ", 800, 300, 1600, 600), ("GatPoly", 300, -200, 800, 300),
                   ("GatPoly", 800, 300, 1300, 800), *substrate_tie(-3000, 0))
    assert len(rules.tap_distance(case)) == 2


def test_tap_distance_refuses_a_gate_across_a_well_edge(tech):
    case = drawing(tech, *nmos(0, 0), ("NWell", 400, -1000, 2000, 1000), *substrate_tie(-3000, 0))
    with pytest.raises(rules.RuleError, match="partly in an n-well"):
        rules.tap_distance(case)


def test_array_tap_distance_against_a_dense_grid():
    """The farthest transistor of the built array, against 5 nm grids over every gate to the same ties."""
    drawing_ = rules.read(ARRAY_GDS)
    measured = rules.tap_distance(drawing_)
    ties = rules._boxes(drawing_, rules._substrate_ties(drawing_), "ties")
    gates = (drawing_.region("Activ") & drawing_.region("GatPoly")).outside(drawing_.region("NWell"))
    grid = 0.0
    for gate in gates.each():
        box = gate.bbox().to_dtype(drawing_.dbu)
        xs, ys = np.meshgrid(np.arange(box.left, box.right + 1e-9, 0.005), np.arange(box.bottom, box.top + 1e-9, 0.005))
        points = np.column_stack((xs.ravel(), ys.ravel()))
        dx = np.maximum(np.maximum(ties[:, 0] - points[:, :1], points[:, :1] - ties[:, 2]), 0)
        dy = np.maximum(np.maximum(ties[:, 1] - points[:, 1:], points[:, 1:] - ties[:, 3]), 0)
        grid = max(grid, float(np.sqrt(dx * dx + dy * dy).min(axis=1).max()))
    nmos_worst = max(found.um for kind, found in measured if kind == "nmos")
    assert grid - 1e-9 <= nmos_worst <= grid + 0.005
    assert measured[0][0] == "nmos"


# NETLIST COUNT

NETLIST = """* a case
.subckt pair a b VDD VSS
XM1 a b VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=2
M2 b a VDD VDD sg13_lv_pmos w=0.3u
+ l=0.2u
R1 a b 10
.ends
.subckt top a b VDD VSS
X1 a b VDD VSS pair m=2
X2 a b
+ VDD VSS pair
X3 a b VSS sg13_lv_nmos w=1u l=0.13u
C1 a VSS 1f
.ends
"""


def test_count_through_subcircuits(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(NETLIST)
    assert rules.count_transistors(path, "pair") == 3
    assert rules.count_transistors(path, "top") == 2 * 3 + 3 + 1


@pytest.mark.parametrize("line, wanted", [
    ("M$1 3 2 1 3 sg13_lv_nmos L=0.2U W=0.3U", 2),  # names as KLayout's netlist writer gives them
    ("X1 a b$n VSS VSS sg13_lv_nmos w=0.3u l=0.2u", 2),
    ("X1 a b VSS VSS sg13_lv_nmos\n+ w=0.3u l=0.2u $ access device", 2),
    ("XM2 a b VDD VDD sg13_lv_pmos w=0.3u l=0.2u m = 2", 3),
    ("XM2 a b VDD VDD sg13_lv_pmos w=0.3u M=2.0", 3),
    ("XM1 a b VSS VSS sg13_lv_nmos w=0.3u l=0.2u\n   + m=4", 5),  # an indented continuation
    ("XM1 a b VSS VSS sg13_lv_nmos\n$ note\n+ w=0.3u l=0.2u m=2", 3),  # a comment line inside a continuation
    ("XM1 a b VSS VSS sg13_lv_nmos w=0.3u l=0.2u $w=0.6u m=2", 2),
    ("XM1 a b VSS VSS sg13_lv_nmos w=0.3u l=0.2u ;w=0.6u m=2", 2),
    ("XM1 a b VSS VSS sg13_lv_nmos w=0.3u l=0.2u //w=0.6u m=2", 2),
    (".ends\n.end\n.subckt top a\nX9 a a a a sg13_lv_nmos\n", 1)])  # ngspice stops at .end
def test_count_reads_ordinary_spice(tmp_path, line, wanted):
    path = tmp_path / "case.spice"
    path.write_text(f".subckt top a b VDD VSS\nX0 a b VSS VSS sg13_lv_nmos w=0.3u l=0.2u\n{line}\n.ends\n")
    assert rules.count_transistors(path, "top") == wanted


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(".subckt top", ".subckt other"), "no subcircuit top"),
    (lambda text: text.replace(".ends\n.subckt top", ".subckt top"), "inside another"),
    (lambda text: text.rsplit(".ends", 1)[0], "has no .ends"),
    (lambda text: text.replace("X3 a b VSS sg13_lv_nmos w=1u l=0.13u", "X3"), "no nodes or no model"),
    (lambda text: text.replace("m=2", "m=two"), "no whole number"),
    (lambda text: "+ a b\n" + text, "nothing to continue"),
    (lambda text: ".subckt top a b\nR1 a b 1\n.ends\n", "holds no transistor"),
    (lambda text: text.replace("X1 a b VDD VSS pair m=2", "X1 a b VDD VSS top"), "places itself"),
    (lambda text: text.replace("X1 a b VDD VSS pair m=2", "X1 a b VDD VSS nand2"), "no subcircuit of the netlist"),
    (lambda text: ".include cells.spice\n" + text, "not followed"),
    (lambda text: text.replace("m=2", "m=1.5"), "no whole number"),
    (lambda text: text + text[:text.index(".subckt top")], "defined twice")])
def test_count_refuses_a_garbled_netlist(tmp_path, garble, message):
    path = tmp_path / "case.spice"
    path.write_text(garble(NETLIST))
    with pytest.raises(rules.RuleError, match=message):
        rules.count_transistors(path, "top")


def test_count_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(rules.RuleError, match="cannot read"):
        rules.count_transistors(tmp_path / "none.spice", "top")


# THE TAPS BENCH

def test_taps_bench_on_the_array():
    """The bench's figure against the farthest gate worked out by hand from the built layout's placements: an nmos
    6.10 um along x from the middle or last tap row's ties and 0.04 um above the tie's top."""
    done = run("taps", ARRAY_GDS, "--cell", "array16x16", "--netlist", ARRAY_NETLIST)
    assert done.returncode == rules.MET, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert figures["transistors"] == str(6 * 18 * 18 + 16 * (3 + 6))  # cells and dummies, precharge and write drivers
    layout = db.Layout()
    layout.read(str(ARRAY_GDS))
    hand = ties_by_hand.farthest(layout, layout.top_cell(), "nmos")
    assert (hand.along_x, hand.along_y) == pytest.approx((6.1, 0.04), abs=1e-6)
    assert float(figures["max_distance_um"]) == pytest.approx(hand.um, abs=0.002)
    where = re.search(r"farthest transistor is an (\w+) at \(([-\d.]+), ([-\d.]+)\)", done.stdout)
    assert where and where[1] == "nmos", done.stdout
    assert min(math.dist((float(where[2]), float(where[3])), point) for point in hand.points) < 0.002


def test_taps_bench_fails_with_one_device_more_in_the_netlist(tmp_path):
    text = ARRAY_NETLIST.read_text()
    extra = "X9999 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=0.2u\n"
    netlist = tmp_path / "array16x16.spice"
    netlist.write_text(text.replace("\n.ends", "\n" + extra + ".ends", 1))
    done = run("taps", ARRAY_GDS, "--cell", "array16x16", "--netlist", netlist)
    assert done.returncode == rules.FAILED
    assert "measured for 2088 transistors" in done.stderr and "holds 2089" in done.stderr
    assert "max_distance_um" not in done.stdout


# BAD INPUT

@pytest.mark.parametrize("case, message", [("missing", "no such GDS file"), ("garbled", "cannot read the layout"),
                                           ("cell", "no cell nothere"), ("only", "unknown measurement")])
def test_bad_input_fails(tmp_path, case, message):
    gds = ROOT / "build" / "gds" / "taprow.gds"
    args = ["check", gds]
    if case == "missing":
        args = ["check", tmp_path / "none.gds"]
    elif case == "garbled":
        garbled = tmp_path / "garbled.gds"
        garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
        args = ["check", garbled]
    elif case == "cell":
        args += ["--cell", "nothere"]
    else:
        args += ["--only", "lu_b,antenna"]
    done = run(*args)
    assert done.returncode == rules.FAILED
    assert message in done.stderr
    assert " = " not in done.stdout
