import dataclasses
from pathlib import Path

from .. import schematic as schematic_reader
from .. import tech as technology
from ..geometry import Canvas
from ..primitives.mos import contact_gap, mos

SCHEMATIC = Path(__file__).resolve().parents[2] / "xschem" / "bitcell6t.sch"
PAIRS = {"pull_up": ("MPU1", "MPU2"), "pull_down": ("MPD1", "MPD2"), "access": ("MPG1", "MPG2")}
MODELS = {"pull_up": "sg13_lv_pmos", "pull_down": "sg13_lv_nmos", "access": "sg13_lv_nmos"}


@dataclasses.dataclass(frozen=True)
class Size:
    w: float
    l: float


def sizes(path=SCHEMATIC):
    """Device sizes of the cell, from its schematic. Both halves of the cell must agree."""
    devices = schematic_reader.read_devices(path)
    found = {}
    for role, names in PAIRS.items():
        missing = [name for name in names if name not in devices]
        if missing:
            raise schematic_reader.SchematicError(f"{path}: no instance {', '.join(missing)} for the {role.replace('_', ' ')} devices")
        left, right = (devices[name] for name in names)
        for device in (left, right):
            if device.model != MODELS[role]:
                raise schematic_reader.SchematicError(f"{path}: {device.name} is {device.model}, the {role.replace('_', ' ')} must be {MODELS[role]}")
            if device.ng != 1:
                raise schematic_reader.SchematicError(f"{path}: {device.name} has ng={device.ng}; the bitcell draws single fingers")
        if (left.w, left.l) != (right.w, right.l):
            raise schematic_reader.SchematicError(f"{path}: {left.name} ({left.w}/{left.l}) and {right.name} ({right.w}/{right.l}) differ; "
                                                  "the cell's halves are drawn alike")
        found[role] = Size(left.w, left.l)
    return found


class Plan:
    """Coordinates of the cell in um, from the device sizes and the kit's rules."""

    def __init__(self, size, kit):
        up = kit.up
        rule = kit.rule
        self.kit = kit
        self.size = size
        pu, pd, pg = size["pull_up"], size["pull_down"], size["access"]

        contact, poly_enclosure, metal_endcap = rule("Cnt_a"), rule("Cnt_d"), rule("M1_c1")
        via1, via2 = rule("V1_a"), rule("Vn_a")
        self.poly_pad = up(contact / 2 + poly_enclosure)  # half width of a poly contact's landing
        self.m2_width = max(rule("Mn_a"), up(via1 + 2 * rule("Mn_c")))
        self.m2_space = rule("Mn_b")

        # ALONG X
        self.line = max(up(contact / 2 + contact_gap(kit, device.w) + device.l / 2) for device in (pu, pd, pg))
        away_from_activ = max(rule("Cnt_e"), poly_enclosure + rule("Gat_d"))
        q_on_strip = self.line + pg.l / 2 + contact_gap(kit, pg.w) + contact / 2
        q_beside_poly_contact = self.line + contact / 2 + away_from_activ + rule("Cnt_c") + contact / 2
        self.q = up(max(q_on_strip, q_beside_poly_contact))
        # The cell is drawn twice, turned about its centre, so its sides are whole pairs of grid steps.
        self.width = _even(kit, self.q + contact / 2 + max(contact_gap(kit, device.w) + device.l / 2 for device in (pd, pu)) + self.line)

        # ALONG Y
        # The strip clears the wordline's poly contact on the cell's bottom side, and the poly ends of the mirrored cell below.
        # The strip's contact metal clears the wordline's landing on the same side.
        below = max(rule("Gat_b") / 2 + rule("Gat_c"), self.poly_pad + rule("Gat_d"), contact / 2 + rule("Cnt_e"))
        landing = via1 / 2 + rule("V1_c1") + rule("M1_b") + metal_endcap + contact + rule("Cnt_c")
        self.strip_top = up(max(below + max(pd.w, pg.w), landing))
        self.pmos_bottom = up(self.strip_top + rule("NW_d") + rule("NW_c"))
        pad_height = 2 * rule("Cnt_c") + contact
        self.pmos_pad_top = self.pmos_bottom + max(pu.w, pad_height)
        self.contact_y = round(self.strip_top - rule("Cnt_c") - contact / 2, 6)  # contacts of the strip, high in it
        self.pmos_contact_y = round(self.pmos_bottom + rule("Cnt_c") + contact / 2, 6)  # PU1's contacts sit low
        # Node q's Metal1 rises from the strip to PU1, and qb's falls from the other strip, in the same track.
        q_metal_top = self.pmos_contact_y + contact / 2 + metal_endcap
        self.height = _even(kit, max(2 * q_metal_top + rule("M1_b"),
                                     2 * self.pmos_pad_top + rule("Act_b"),
                                     self.pmos_pad_top + self.pmos_contact_y + contact / 2 + away_from_activ))

        # METAL2 TRACKS
        half_m2 = self.m2_width / 2
        self.vss_rail = (up(half_m2 + self.m2_space), up(half_m2 + self.m2_space) + self.m2_width)
        self.bl_rail = (self.vss_rail[1] + self.m2_space, self.vss_rail[1] + self.m2_space + self.m2_width)
        via_half = via1 / 2 + rule("Mn_c")
        self.vdd_rail = (kit.down(self.pmos_contact_y - via_half), up(self.height - self.pmos_contact_y + via_half))
        self.via1, self.via2 = via1, via2
        self.wordline_x = round(self.width / 2 - rule("Mn_a") / 2, 6)

        # WELL AND IMPLANT STRIPES
        self.well = (round(self.pmos_bottom - rule("NW_c"), 6), round(self.height - self.pmos_bottom + rule("NW_c"), 6))
        implant_bottom = up(self.strip_top + rule("pSD_j"))
        self.implant = (implant_bottom, round(self.height - implant_bottom, 6))
        self.edge_diffusion = round(contact / 2 + rule("Cnt_c"), 6)  # how far a shared edge contact's diffusion passes the side

        wide = rule("Mn_e") if self.vdd_rail[1] - self.vdd_rail[0] > rule("Mn_e_w") else self.m2_space
        if self.vdd_rail[0] - self.bl_rail[1] < wide - 1e-9:
            raise ValueError(f"the VDD rail at {self.vdd_rail} comes within {wide} um of the bitline at {self.bl_rail} (Mn.b, Mn.e)")

    def rails(self):
        """(net, (bottom, top)) of every Metal2 track along the row, bottom to top."""
        def flipped(track):
            return round(self.height - track[1], 6), round(self.height - track[0], 6)

        return [("VSS", self.vss_rail), ("BL", self.bl_rail), ("VDD", self.vdd_rail),
                ("BLB", flipped(self.bl_rail)), ("VSS", flipped(self.vss_rail))]


def _even(kit, value):
    return round(kit.up(value / 2) * 2, 6)


def draw(size=None, kit=None):
    return _draw("bitcell6t", size, kit)


def dummy(name, gates=("VSS", "VSS"), bitlines="shared", size=None, kit=None):
    """The bitcell's devices holding no state, with q strapped to VSS and qb to VDD in Metal1.

    gates gives the net of each access gate, PG1's (pad at the bottom left) and PG2's (pad at the top right):
    VSS joins the pad's Metal2 stub to the VSS rail beside it, WL keeps it on the wordline. With bitlines
    "tied", BL is joined to VSS and BLB to VDD on Metal2.
    """
    for gate in gates:
        if gate not in GATES:
            raise ValueError(f"an access gate of a dummy is on {' or '.join(GATES)}, not {gate!r}")
    if bitlines not in BITLINES:
        raise ValueError(f"a dummy's bitlines are {' or '.join(BITLINES)}, not {bitlines!r}")
    return _draw(name, size, kit, tuple(gates), bitlines, strapped=True)


GATES = ("WL", "VSS")
BITLINES = ("shared", "tied")


def _draw(name, size, kit, gates=("WL", "WL"), bitlines="shared", strapped=False):
    kit = kit or technology.load()
    size = size or sizes()
    plan = Plan(size, kit)
    cell = Canvas(name, kit)
    halves = {}
    for gate in dict.fromkeys(gates):
        halves[gate] = Canvas(f"{name}_half_{gate}", kit, cell.layout)
        _draw_half(halves[gate], plan, wordline=gate == "WL")
    tied = {"BL": "VSS", "BLB": "VDD"} if bitlines == "tied" else {}
    held = {"q": "VSS", "qb": "VDD"} if strapped else {}
    for gate, (x, y, turned) in zip(gates, ((0.0, 0.0, False), (plan.width, plan.height, True))):
        nets = {"BL": "BLB", "q": "qb"} if turned else {"BL": "BL", "q": "q"}
        rename = {old: tied.get(new, held.get(new, new)) for old, new in nets.items()} | {"WL": gate}
        cell.place(halves[gate], x, y, mirror_x=turned, mirror_y=turned, rename=rename)
    _draw_stripes(cell, plan, wordline="WL" in gates, tied=tied)

    if strapped:
        _strap_storage(cell, plan)
        if tied:
            _tie_bitlines(cell, plan)
    else:
        # STORAGE NODES, labelled but no pins
        middle = kit.down((plan.contact_y + plan.pmos_contact_y) / 2)
        cell.label("Metal1", "q", plan.q, middle)
        cell.label("Metal1", "qb", round(plan.width - plan.q, 6), round(plan.height - middle, 6))
    cell.plan = plan
    cell.gates = tuple(gates)
    cell.bitlines = bitlines
    return cell


def _draw_half(canvas, plan, wordline=True):
    kit, rule, size = plan.kit, plan.kit.rule, plan.size
    pu, pd, pg = size["pull_up"], size["pull_down"], size["access"]
    width, line, q = plan.width, plan.line, plan.q
    contact = rule("Cnt_a")
    edge = contact / 2 + rule("Cnt_c")

    # STRIP: BL, PG1, q, PD1, VSS
    access = mos("nmos", pg.w, pg.l, contacts="high", gap=(line - pg.l / 2 - contact / 2, q - contact / 2 - line - pg.l / 2),
                 metal_area=False, poly_area=False, kit=kit)
    canvas.place(access, -edge, plan.strip_top - pg.w)
    pull_down = mos("nmos", pd.w, pd.l, contacts="high", gap=_gaps(plan, pd), metal_area=False, poly_area=False, kit=kit)
    canvas.place(pull_down, q - edge, plan.strip_top - pd.w)
    _check_lines(access, -edge, [line, q], "access")
    _check_lines(pull_down, q - edge, [width - line, width], "pull-down")

    # PULL-UP PU1: q, gate on the qb line, VDD
    pull_up = mos("pmos", pu.w, pu.l, contacts="low", gap=_gaps(plan, pu), implants=False, metal_area=False, poly_area=False, kit=kit)
    canvas.place(pull_up, q - edge, plan.pmos_bottom)
    _check_lines(pull_up, q - edge, [width - line, width], "pull-up")

    # POLY: the wordline's stub and the qb line
    pad, endcap = plan.poly_pad, rule("Gat_c")
    canvas.box("GatPoly", line - pad, -pad, line + pad, pad)
    canvas.box("GatPoly", line - pg.l / 2, 0, line + pg.l / 2, plan.strip_top + endcap)
    canvas.box("Cont", line - contact / 2, -contact / 2, line + contact / 2, contact / 2)
    qb_line = width - line
    qb_contact_y = plan.height - plan.pmos_contact_y
    bottom = round(plan.strip_top - pd.w - endcap, 6)
    middle = round((plan.strip_top + plan.pmos_bottom) / 2, 6)
    canvas.box("GatPoly", qb_line - pd.l / 2, bottom, qb_line + pd.l / 2, middle + pd.l / 2)
    canvas.box("GatPoly", qb_line - pu.l / 2, middle - pu.l / 2, qb_line + pu.l / 2, qb_contact_y)
    canvas.box("GatPoly", qb_line - pad, qb_contact_y - pad, qb_line + pad, qb_contact_y + pad)
    canvas.box("Cont", qb_line - contact / 2, qb_contact_y - contact / 2, qb_line + contact / 2, qb_contact_y + contact / 2)

    # METAL1 OF NODE Q
    endcap_m1 = rule("M1_c1")
    y, y_pmos = plan.contact_y, plan.pmos_contact_y
    half_contact = contact / 2
    canvas.wire("q", "Metal1", q - half_contact, y - half_contact - endcap_m1, q + half_contact, y_pmos + half_contact + endcap_m1)
    canvas.wire("q", "Metal1", line - half_contact - endcap_m1, y_pmos - half_contact, q + half_contact, y_pmos + half_contact)

    # BITLINE, GROUND AND SUPPLY CONTACTS TO METAL2
    via1, via_enclosure, via_endcap = plan.via1, rule("V1_c"), rule("V1_c1")
    _via_stack(canvas, plan, "BL", 0.0, y, plan.bl_rail)
    _via_stack(canvas, plan, "VSS", width, y, plan.vss_rail)
    _supply_landing(canvas, plan, "VDD", width, y_pmos)

    # WORDLINE: poly contact, Via1, Metal2 stub, Via2 to the Metal3 line
    area_m1, area_m2 = rule("M1_d"), rule("Mn_d")
    half_via = via1 / 2
    m1_height = via1 + 2 * via_endcap
    m1_width = max(via1 + 2 * via_enclosure, kit.up(area_m1 / m1_height))
    canvas.wire("WL", "Metal1", kit.down(line - m1_width / 2), -m1_height / 2, kit.up(line + m1_width / 2), m1_height / 2)
    canvas.box("Via1", line - half_via, -half_via, line + half_via, half_via)
    stub_height = plan.m2_width
    centre = plan.wordline_x + rule("Mn_a") / 2
    left = line - half_via - rule("V1_c1")
    right = max(centre + plan.via2 / 2 + rule("Vn_c1"), kit.up(left + area_m2 / stub_height))
    canvas.wire("WL", "Metal2", left, -stub_height / 2, right, stub_height / 2)
    if wordline:
        canvas.box("Via2", centre - plan.via2 / 2, -plan.via2 / 2, centre + plan.via2 / 2, plan.via2 / 2)
    else:
        # A bridge as narrow as a rail, so that stub, bridge and rail make no wide metal.
        canvas.wire("WL", "Metal2", left, stub_height / 2, round(left + plan.m2_width, 6), plan.vss_rail[0])


def _gaps(plan, device):
    """Gaps of a device between the q contact and the far edge's contact, gate on the qb line."""
    contact = plan.kit.rule("Cnt_a")
    gate = plan.width - plan.line
    return (round(gate - device.l / 2 - plan.q - contact / 2, 6), round(plan.width - contact / 2 - gate - device.l / 2, 6))


def _check_lines(device, offset, wanted, what):
    """The device's gates and far contacts must fall on the cell's lines, or the plan is wrong."""
    gates = [round(offset + (left + right) / 2, 6) for left, right in device.device.gates]
    contacts = [round(offset + centre, 6) for centre in device.device.contacts]
    if abs(gates[0] - wanted[0]) > 1e-6 or abs(contacts[-1] - wanted[1]) > 1e-6:
        raise AssertionError(f"the {what} device lies off its lines: gate {gates[0]} for {wanted[0]}, contact {contacts[-1]} for {wanted[1]}")


def _via_stack(canvas, plan, net, x, y, rail):
    """Metal1 from a diffusion contact at (x, y) to a Via1 on the Metal2 rail."""
    rule, kit = plan.kit.rule, plan.kit
    via1, enclosure, endcap = plan.via1, rule("V1_c"), rule("V1_c1")
    contact, contact_endcap = rule("Cnt_a"), rule("M1_c1")
    via_y = round((rail[0] + rail[1]) / 2, 6)
    half = kit.up(via1 / 2 + enclosure)
    bottom = min(y - contact / 2 - contact_endcap, via_y - via1 / 2 - endcap)
    top = max(y + contact / 2 + contact_endcap, via_y + via1 / 2 + endcap)
    if 2 * half * (top - bottom) < rule("M1_d"):
        half = kit.up(rule("M1_d") / (top - bottom) / 2)
    canvas.wire(net, "Metal1", x - half, bottom, x + half, top)
    canvas.box("Via1", x - via1 / 2, via_y - via1 / 2, x + via1 / 2, via_y + via1 / 2)


def _supply_landing(canvas, plan, net, x, y):
    """Metal1 and a Via1 straight over a diffusion contact on the cell's side, for a rail that covers the contact.

    The landing grows down, away from node qb's Metal1, and stays narrow so that little of it passes the side.
    """
    rule, kit = plan.kit.rule, plan.kit
    via1 = plan.via1
    half = kit.up(via1 / 2 + rule("V1_c"))
    top = round(y + via1 / 2 + rule("V1_c1"), 6)
    height = max(via1 + 2 * rule("V1_c1"), kit.up(rule("M1_d") / (2 * half)))
    canvas.wire(net, "Metal1", x - half, round(top - height, 6), x + half, top)
    canvas.box("Via1", x - via1 / 2, y - via1 / 2, x + via1 / 2, y + via1 / 2)


def _strap_storage(cell, plan):
    """q to the VSS contact along the strip, qb to the VDD contact along the pull-up, both in Metal1."""
    half = plan.kit.rule("Cnt_a") / 2
    cell.wire("VSS", "Metal1", round(plan.q - half, 6), round(plan.contact_y - half, 6), round(plan.width + half, 6), round(plan.contact_y + half, 6))
    y = round(plan.height - plan.pmos_contact_y, 6)
    cell.wire("VDD", "Metal1", -half, round(y - half, 6), round(plan.width - plan.q + half, 6), round(y + half, 6))


def _tie_bitlines(cell, plan):
    """Metal2 jumpers from BL to the VSS rail below it and from BLB to the VDD rail, in the middle of the cell."""
    rails = dict(plan.rails()[:3])
    left = round(plan.width / 2 - plan.m2_width / 2, 6)
    right = round(left + plan.m2_width, 6)
    cell.wire("VSS", "Metal2", left, rails["VSS"][1], right, rails["BL"][0])
    blb = plan.rails()[3][1]
    cell.wire("VDD", "Metal2", left, rails["VDD"][1], right, blb[0])


def _draw_stripes(cell, plan, wordline=True, tied=None):
    rule = plan.kit.rule
    width, height = plan.width, plan.height

    # WELL AND IMPLANT
    # Both stop at the cell's sides. The neighbour, a bitcell or the tap cell, covers the shared edge contacts.
    cell.box("NWell", 0, plan.well[0], width, plan.well[1])
    cell.box("pSD", 0, plan.implant[0], width, plan.implant[1])

    # METAL2 RAILS AND BITLINES
    tied = tied or {}
    for net, (bottom, top) in plan.rails():
        cell.pin(tied.get(net, net), "Metal2", (0.0, round(bottom, 6), width, round(top, 6)))

    # WORDLINE
    if wordline:
        endcap = rule("Vn_c1")
        reach = plan.via2 / 2 + endcap
        cell.pin("WL", "Metal3", (plan.wordline_x, -reach, plan.wordline_x + rule("Mn_a"), round(height + reach, 6)))
    cell.box("prBoundary", 0, 0, width, height)
