from pathlib import Path

import klayout.db as db
import pytest

from snipcell.pex import compare, extract, stack as layer_stack
from snipcell.pex.extract import ExtractionError
from snipcell.pex.stack import StackError

ROOT = Path(__file__).resolve().parents[1]
EPSILON_0 = 8.8541878128  # aF/um

# THE KIT'S STACK, as its ITF file gives it (libs.tech/parasitics/itf/sg13g2_typ.itf)
FOX, NITRIDE, DUMMY_OX, OX1 = (0.4, 3.95), (0.04, 6.5), (0.64, 4.1), (0.92, 4.1)
METAL1_THICKNESS, METAL1_SHEET = 0.42, 0.110
METAL2_THICKNESS, METAL2_SHEET = 0.49, 0.088
VIA1_OHMS = 9.0


def series(*slabs):
    """Height over the silicon and permittivity (aF/um) of a stack of slabs."""
    height = sum(thickness for thickness, _ in slabs)
    return height, EPSILON_0 * height / sum(thickness / permittivity for thickness, permittivity in slabs)


METAL1_OVER_SILICON = series(FOX, NITRIDE, DUMMY_OX)
METAL2_OVER_SILICON = series(FOX, NITRIDE, DUMMY_OX, OX1)


def line_over_plane(width, length, thickness, stack):
    """Sakurai and Tamaru's line over a plane, aF: parallel plate 1.15 w/h and fringe 2.80 (t/h)^0.222."""
    height, permittivity = stack
    return permittivity * (1.15 * width / height + 2.80 * (thickness / height) ** 0.222) * length


def coupled_lines(width, space, length, thickness, stack):
    """Sakurai and Tamaru's coupling between two lines over a plane, aF, with its 0.03 w/h term."""
    height, permittivity = stack
    ratio = thickness / height
    return permittivity * (0.03 * width / height + 0.83 * ratio - 0.07 * ratio ** 0.222) * (space / height) ** -1.34 * length


def agrees(value, hand, tolerance):
    return abs(value - hand) <= tolerance * abs(hand)


# THE LAYER STACK

def test_stack_heights_and_values():
    found = layer_stack.read()
    assert found.conductor("Metal1").bottom == pytest.approx(METAL1_OVER_SILICON[0])
    assert found.conductor("Metal1").thickness == METAL1_THICKNESS
    assert found.conductor("Metal2").bottom == pytest.approx(METAL2_OVER_SILICON[0])
    assert found.conductor("Metal2").sheet == METAL2_SHEET
    assert found.vias["Via1"].ohms == VIA1_OHMS
    assert found.vias["ContIntActiv"].lower == "Activ"


def test_stack_plate_against_magic():
    """The plate to the silicon against the area capacitance in the kit's Magic extraction rules (18.180 aF/um2 on Metal2)."""
    found = layer_stack.read()
    height, permittivity = METAL2_OVER_SILICON
    assert found.plate(0.0, found.conductor("Metal2").bottom) == pytest.approx(permittivity / height, rel=1e-9)
    assert found.plate(0.0, found.conductor("Metal2").bottom) == pytest.approx(18.180, rel=0.01)


STACK = """TECHNOLOGY = test
DIELECTRIC ox2 {THICKNESS=1.03 ER=4.1}
CONDUCTOR Metal2 {THICKNESS=0.49 RPSQ=0.088}
DIELECTRIC ox1 {THICKNESS=0.92 ER=4.1}
CONDUCTOR Metal1 {THICKNESS=0.42 RPSQ=0.110}
DIELECTRIC fox {THICKNESS=0.4 ER=3.95}
CONDUCTOR Activ {THICKNESS=0.398 RPSQ=1 LAYER_TYPE=DIFFUSION}
DIELECTRIC Trench {THICKNESS=0.4 ER=8.85}
VIA Via1 {FROM=Metal1 TO=Metal2 AREA=0.0361 RPV=9}
"""


def test_stack_of_a_small_file(tmp_path):
    path = tmp_path / "small.itf"
    path.write_text(STACK)
    found = layer_stack.read(path)
    assert found.conductor("Activ").bottom == 0.0
    assert found.conductor("Metal1").bottom == pytest.approx(0.4)
    assert found.conductor("Metal2").bottom == pytest.approx(1.32)


@pytest.mark.parametrize("change, message", [
    (("RPSQ=0.110", "RPSQ=low"), "no number"),
    (("RPSQ=0.110", ""), "has no RPSQ"),
    (("FROM=Metal1", "FROM=Metal9"), "no conductor"),
    (("LAYER_TYPE=DIFFUSION", ""), "silicon surface"),
    (("DIELECTRIC ox1 {THICKNESS=0.92 ER=4.1}", "DIELECTRIC ox1 THICKNESS=0.92"), "cannot read"),
])
def test_stack_garbled(tmp_path, change, message):
    path = tmp_path / "garbled.itf"
    path.write_text(STACK.replace(*change))
    with pytest.raises(StackError, match=message):
        layer_stack.read(path)


def test_stack_missing(tmp_path):
    with pytest.raises(StackError, match="missing"):
        layer_stack.read(tmp_path / "none.itf")


# THE WIRE PROOF

def wire_layout(tech, pieces, labels):
    """A cell of boxes (layer, left, bottom, right, top in um) and labels (layer, text, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("wire")
    for layer, *box in pieces:
        cell.shapes(layout.layer(*tech.layer(layer))).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*tech.layer(f"{layer}.text"))).insert(db.DText(text, db.DTrans(x, y)))
    return layout


def resistance(found, net):
    """The resistance between the net's first labelled point and its second, for a net that is one line of resistors."""
    (first, second, ohms), = [resistor for resistor in found.resistors if resistor[0].startswith(net)]
    return ohms


def metal1_wire(tech, layer="Metal1", neighbour=None):
    pieces = [(layer, 0.0, -0.1, 100.0, 0.1)]
    labels = [(layer, "A", 0.1, 0.0), (layer, "A", 99.9, 0.0)]
    if neighbour is not None:
        pieces.append((layer, 0.0, 0.1 + neighbour, 100.0, 0.3 + neighbour))
        labels.append((layer, "B", 50.0, 0.2 + neighbour))
    return extract.extract(wire_layout(tech, pieces, labels), "wire")


def metal2_wire_with_vias(tech, metal2="Metal2"):
    pieces = [(metal2, 0.0, -0.1, 100.0, 0.1)]
    labels = []
    for centre in (0.2, 99.8):
        pieces += [("Via1", centre - 0.095, -0.095, centre + 0.095, 0.095), ("Metal1", centre - 0.145, -0.145, centre + 0.145, 0.145)]
        labels.append(("Metal1", "A", centre, 0.0))
    return extract.extract(wire_layout(tech, pieces, labels), "wire")


def test_metal1_wire_resistance(tech):
    hand = METAL1_SHEET * 99.8 / 0.2
    assert agrees(resistance(metal1_wire(tech), "A"), hand, 0.01)


def test_metal2_wire_resistance_with_vias(tech):
    hand = METAL2_SHEET * (99.8 - 0.2) / 0.2 + 2 * VIA1_OHMS
    assert agrees(resistance(metal2_wire_with_vias(tech), "A"), hand, 0.01)


def test_metal1_wire_capacitance(tech):
    found = metal1_wire(tech)
    hand = line_over_plane(0.2, 100.0, METAL1_THICKNESS, METAL1_OVER_SILICON)
    assert agrees(found.capacitors[("0", "A")], hand, 0.10)


def test_metal2_wire_capacitance(tech):
    found = extract.extract(wire_layout(tech, [("Metal2", 0.0, -0.1, 100.0, 0.1)], [("Metal2", "A", 50.0, 0.0)]), "wire")
    hand = line_over_plane(0.2, 100.0, METAL2_THICKNESS, METAL2_OVER_SILICON)
    assert agrees(found.capacitors[("0", "A")], hand, 0.10)


def test_metal1_wire_capacitance_against_magic(tech):
    """A second reference: the kit's Magic rules give Metal1 35.015 aF/um2 of area and 39.585 aF/um of edge to the substrate."""
    found = metal1_wire(tech)
    magic = 35.015 * 0.2 * 100.0 + 39.585 * 2 * (100.0 + 0.2)
    assert agrees(found.capacitors[("0", "A")], magic, 0.10)


def test_metal1_wire_near_a_neighbour(tech):
    found = metal1_wire(tech, neighbour=0.3)
    hand = coupled_lines(0.2, 0.3, 100.0, METAL1_THICKNESS, METAL1_OVER_SILICON)
    assert agrees(found.capacitors[("A", "B")], hand, 0.10)
    alone = metal1_wire(tech).capacitors[("0", "A")]
    assert found.capacitors[("0", "A")] < alone


def test_metal2_wire_near_a_neighbour(tech):
    pieces = [("Metal2", 0.0, -0.1, 100.0, 0.1), ("Metal2", 0.0, 0.4, 100.0, 0.6)]
    found = extract.extract(wire_layout(tech, pieces, [("Metal2", "A", 50.0, 0.0), ("Metal2", "B", 50.0, 0.5)]), "wire")
    hand = coupled_lines(0.2, 0.3, 100.0, METAL2_THICKNESS, METAL2_OVER_SILICON)
    assert agrees(found.capacitors[("A", "B")], hand, 0.10)


@pytest.mark.xfail(reason="listed miss: Sakurai and Tamaru's coupling at 0.3 um on Metal1 is 0.45 of the sidewall "
                          "capacitance in the kit's Magic rules (28.735 aF/um over the spacing less 0.057 um)", strict=True)
def test_metal1_coupling_against_magic(tech):
    found = metal1_wire(tech, neighbour=0.3)
    magic = 28.735 / (0.3 - 0.057) * 100.0
    assert agrees(found.capacitors[("A", "B")], magic, 0.30)


@pytest.mark.xfail(reason="listed miss: a neighbour on the same layer cuts a line's fringe strip, and the coupling "
                          "returns less than the fringe cut off, so a Metal3 line loses capacitance when a grounded "
                          "neighbour comes within its height over the silicon", strict=True)
def test_metal3_line_gains_capacitance_beside_a_grounded_neighbour(tech):
    """Adding a grounded conductor never lowers a line's total capacitance to the others."""
    line = [("Metal3", 0.0, -0.1, 100.0, 0.1)]
    labels = [("Metal3", "A", 50.0, 0.0)]
    alone = extract.extract(wire_layout(tech, line, labels), "wire").capacitors
    beside = [("Metal3", 0.0, 0.92, 100.0, 1.21)]  # a tap cell's strap, 0.82 um away
    found = extract.extract(wire_layout(tech, line + beside, labels + [("Metal3", "B", 50.0, 1.0)]), "wire").capacitors
    total = sum(value for pair, value in found.items() if "A" in pair)
    assert total >= sum(value for pair, value in alone.items() if "A" in pair)


@pytest.mark.parametrize("tolerance", [0.01, 0.10])
def test_agreement_just_past_each_tolerance(tolerance):
    hand = 61.824
    assert agrees(hand * (1 + tolerance * 0.99), hand, tolerance)
    assert agrees(hand * (1 - tolerance * 0.99), hand, tolerance)
    assert not agrees(hand * (1 + tolerance * 1.01), hand, tolerance)
    assert not agrees(hand * (1 - tolerance * 1.01), hand, tolerance)


def test_wire_on_the_wrong_layer_disagrees(tech):
    """The Metal1 wire drawn on Metal2 misses both hand figures of Metal1."""
    found = metal1_wire(tech, layer="Metal2")
    assert not agrees(resistance(found, "A"), METAL1_SHEET * 99.8 / 0.2, 0.01)
    assert not agrees(found.capacitors[("0", "A")], line_over_plane(0.2, 100.0, METAL1_THICKNESS, METAL1_OVER_SILICON), 0.10)


def test_wire_on_the_wrong_via_layer_fails(tech):
    """With its Metal2 drawn on Metal3 the vias join nothing, and the two labels A name two nets."""
    with pytest.raises(ExtractionError, match="two nets"):
        metal2_wire_with_vias(tech, metal2="Metal3")


def test_label_on_no_conductor_fails(tech):
    layout = wire_layout(tech, [("Metal2", 0.0, -0.1, 100.0, 0.1)], [("Metal1", "A", 50.0, 0.0)])
    with pytest.raises(ExtractionError, match="lies on no Metal1"):
        extract.extract(layout, "wire")


def test_shorted_labels_fail(tech):
    layout = wire_layout(tech, [("Metal1", 0.0, -0.1, 100.0, 0.1)], [("Metal1", "A", 1.0, 0.0), ("Metal1", "B", 99.0, 0.0)])
    with pytest.raises(ExtractionError, match="shorted"):
        extract.extract(layout, "wire")


def test_missing_cell_fails(tech):
    with pytest.raises(ExtractionError, match="no cell"):
        extract.extract(db.Layout(), "wire")


# THE BITCELL IN ITS ROW

GDS = ROOT / "build" / "gds"
MAGIC = ROOT / "build" / "extracted" / "bitcell6t.spice"
OWN = ROOT / "build" / "pex" / "bitcell6t.spice"


@pytest.fixture(scope="module")
def bitcell():
    layout, top, window, reach = extract.row(GDS / "taprow.gds", "bitcell6t")
    return extract.extract(layout, top, window, reach)


def test_bitcell_devices_and_bodies(bitcell):
    assert len(bitcell.devices) == 6
    bodies = {(device.model, device.nodes["B"]) for device in bitcell.devices}
    assert bodies == {("sg13_lv_nmos", "VSS"), ("sg13_lv_pmos", "VDD")}


def test_bitcell_keeps_its_storage_nets(bitcell):
    nodes = {node for resistor in bitcell.resistors for node in resistor[:2]}
    assert {"q", "qb"} <= set(bitcell.nets) and {"q", "qb"} <= nodes


def test_bitcell_has_one_vss(bitcell):
    """Every VSS node, the rails and the pull-down sources, is joined to the one port VSS."""
    nodes = {node for resistor in bitcell.resistors for node in resistor[:2] if node.split("__")[0] == "VSS"}
    pieces = extract._joined([resistor for resistor in bitcell.resistors if resistor[0].startswith("VSS")], nodes)
    assert len(set(pieces.values())) == 1
    assert sum(1 for net in bitcell.nets if net == "VSS") == 1


def test_bitcell_alone_has_two_vss_nets(tech):
    """Finding T1: without the row the bitcell's two VSS rails meet only through the substrate."""
    layout = db.Layout()
    layout.read(str(GDS / "bitcell6t.gds"))
    with pytest.raises(ExtractionError, match="VSS is on two nets"):
        extract.extract(layout, "bitcell6t")


def magic_devices():
    devices = []
    for line in MAGIC.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            values = dict(word.split("=") for word in words[6:])
            devices.append((words[5], round(float(values["w"].rstrip("u")), 3),
                            tuple(sorted(round(float(values[key].rstrip("pf")) * (1e-3 if values[key].endswith("f") else 1), 3)
                                         for key in ("as", "ad")))))
    return sorted(devices)


def test_bitcell_diffusion_areas_as_in_the_row(bitcell):
    own = sorted((device.model, round(device.sizes["W"], 3), tuple(sorted(round(device.sizes[key], 3) for key in ("AS", "AD"))))
                 for device in bitcell.devices)
    assert own == magic_devices()
    assert ("sg13_lv_pmos", 0.3, (0.111, 0.111)) in own


def test_bitcell_capacitance_near_magic():
    rows = {net: ratio for net, _, _, ratio in compare.ratios(compare.net_capacitance(OWN, "bitcell6t"),
                                                               compare.net_capacitance(MAGIC, "bitcell6t"))}
    assert 0.5 <= rows["total"] <= 2.0
    assert 0.5 <= rows["VSS"] <= 2.0


def test_bitcell_netlist_has_the_schematic_ports():
    assert OWN.read_text().splitlines()[1] == ".subckt bitcell6t BL BLB WL VDD VSS"


# THE COMPARISON WITH MAGIC

def netlist(tmp_path, body):
    path = tmp_path / "cell.spice"
    path.write_text(f"* test\n.subckt cell A B\n{body}\n.ends cell\n")
    return path


def test_net_capacitance_counts_pieces(tmp_path):
    found = compare.net_capacitance(netlist(tmp_path, "C1 A B 1e-15\nC2 A__2 0 2f\nC3 A A__1 5f\nR1 A A__1 1"), "cell")
    assert found == pytest.approx({"A": 3.0, "B": 1.0, "0": 2.0})


@pytest.mark.parametrize("body, message", [("C1 A B", "cannot read the capacitor"), ("C1 A B one", "cannot read the value"),
                                           ("R1 A B 1", "no capacitor")])
def test_net_capacitance_garbled(tmp_path, body, message):
    with pytest.raises(ExtractionError, match=message):
        compare.net_capacitance(netlist(tmp_path, body), "cell")


def test_net_capacitance_missing(tmp_path):
    with pytest.raises(ExtractionError, match="missing"):
        compare.net_capacitance(tmp_path / "none.spice", "cell")
    with pytest.raises(ExtractionError, match="no .subckt"):
        compare.net_capacitance(netlist(tmp_path, "C1 A B 1f"), "other")


@pytest.mark.parametrize("own, magic", [({"A": 1.0, "B": 3.0}, {"A": 2.0, "B": 2.0}), ({"A": 3.0, "B": 1.0}, {"A": 2.0, "B": 2.0})])
def test_ratios_in_both_orders(own, magic):
    rows = {net: ratio for net, _, _, ratio in compare.ratios(own, magic)}
    assert rows["A"] == pytest.approx(own["A"] / 2.0)
    assert rows["B"] == pytest.approx(own["B"] / 2.0)
    assert rows["total"] == pytest.approx(1.0)


def test_ratios_need_every_net_in_the_reference():
    with pytest.raises(ExtractionError, match="no capacitance on B"):
        compare.ratios({"A": 1.0, "B": 1.0}, {"A": 1.0})


# THE NETLIST

def test_ports_must_be_extracted(bitcell):
    with pytest.raises(ExtractionError, match="SE"):
        extract.spice(bitcell, "bitcell6t", ["BL", "SE"], "test")


def test_read_ports(tmp_path):
    path = netlist(tmp_path, "C1 A B 1f")
    assert extract.read_ports(path, "cell") == ["A", "B"]
    with pytest.raises(ExtractionError, match="no .subckt"):
        extract.read_ports(path, "other")
    with pytest.raises(ExtractionError, match="missing"):
        extract.read_ports(tmp_path / "none.spice", "cell")


def test_row_needs_its_layout(tmp_path):
    with pytest.raises(ExtractionError, match="missing"):
        extract.row(tmp_path / "taprow.gds", "bitcell6t")
    with pytest.raises(ExtractionError, match="0 instances"):
        extract.row(GDS / "taprow.gds", "bitcell8t")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes((GDS / "taprow.gds").read_bytes()[:200])
    with pytest.raises(ExtractionError, match="cannot read"):
        extract.row(garbled, "bitcell6t")
