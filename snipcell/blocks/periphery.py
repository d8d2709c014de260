from pathlib import Path

from .. import schematic as schematic_reader
from ..geometry import Canvas
from ..primitives.mos import mos
from ..primitives.pair import mirrored_pair
from ..primitives.taps import tap_row
from . import tapstrap
from .bitcell6t import Size

FOLDER = Path(__file__).resolve().parents[2] / "xschem"
SCHEMATICS = {"precharge": FOLDER / "precharge.sch", "writedriver": FOLDER / "writedriver.sch"}
DEVICES = {"precharge": {"MP1": "sg13_lv_pmos", "MP2": "sg13_lv_pmos", "MEQ": "sg13_lv_pmos"},
           "writedriver": {"MN1": "sg13_lv_nmos", "MN2": "sg13_lv_nmos", "MN3": "sg13_lv_nmos", "MN4": "sg13_lv_nmos",
                           "MPI": "sg13_lv_pmos", "MNI": "sg13_lv_nmos"}}
ALIKE = {"precharge": [("MP1", "MP2")], "writedriver": [("MN1", "MN3"), ("MN2", "MN4")]}
PORTS = {"precharge": ["BL", "BLB", "PRE_N", "VDD"], "writedriver": ["BL", "BLB", "D", "WE", "VDD", "VSS"]}
MARGIN = 0.36  # from the side that abuts the tap row to the first diffusion, as the tap cell keeps its ties


def sizes(cell, path=None):
    """Device sizes of a periphery cell from its schematic; the devices that the layout draws alike must agree."""
    path = path or SCHEMATICS[cell]
    devices = schematic_reader.read_devices(path)
    found = {}
    for name, model in DEVICES[cell].items():
        if name not in devices:
            raise schematic_reader.SchematicError(f"{path}: no instance {name}")
        device = devices[name]
        if device.model != model:
            raise schematic_reader.SchematicError(f"{path}: {name} is {device.model}, not {model}")
        if device.ng != 1:
            raise schematic_reader.SchematicError(f"{path}: {name} has ng={device.ng}; the periphery draws single fingers")
        found[name] = Size(device.w, device.l)
    for first, second in ALIKE[cell]:
        if found[first] != found[second]:
            raise schematic_reader.SchematicError(f"{path}: {first} and {second} differ; the layout draws them alike")
    return found


# SHARED PIECES

def _column(canvas, plan, net, x, pin, via_y=None, grow="both"):
    """Metal1 over a diffusion's contacts, run on to a Via1 at via_y when one is given; it grows up, down or
    both ways to its least area."""
    kit, rule = plan.kit, plan.kit.rule
    half = kit.up(plan.via1 / 2 + rule("V1_c"))
    bottom, top = pin.box.bottom, pin.box.top
    if via_y is not None:
        reach = plan.via1 / 2 + rule("V1_c1")
        bottom, top = min(bottom, round(via_y - reach, 6)), max(top, round(via_y + reach, 6))
        canvas.box("Via1", x - plan.via1 / 2, via_y - plan.via1 / 2, x + plan.via1 / 2, via_y + plan.via1 / 2)
    short = rule("M1_d") / (2 * half) - (top - bottom)
    if short > 0:
        down = {"down": kit.up(short), "up": 0.0, "both": kit.up(short / 2)}[grow]
        up = {"down": 0.0, "up": kit.up(short), "both": kit.up(short / 2)}[grow]
        bottom, top = round(bottom - down, 6), round(top + up, 6)
    canvas.wire(net, "Metal1", round(x - half, 6), bottom, round(x + half, 6), top)


def _middle(track):
    return round((track[0] + track[1]) / 2, 6)


def _rail(canvas, plan, net, track, right, pin=False):
    """A Metal2 track from the side that abuts the tap row to a via at x = right."""
    end = round(right + plan.via1 / 2 + plan.kit.rule("V1_c1"), 6)
    box = (0.0, round(track[0], 6), end, round(track[1], 6))
    if pin:
        canvas.pin(net, "Metal2", box)
    else:
        canvas.wire(net, "Metal2", *box)


def _poly_contact(canvas, plan, net, x, y, via=False):
    """A poly pad with a contact at (x, y) and its Metal1; with via, a Via1 on the same Metal1."""
    kit, rule = plan.kit, plan.kit.rule
    contact = rule("Cnt_a")
    pad = round(contact / 2 + rule("Cnt_d"), 6)
    canvas.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
    canvas.box("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
    if not via:
        reach = contact / 2 + rule("M1_c1")
        canvas.wire(net, "Metal1", round(x - reach, 6), round(y - contact / 2, 6), round(x + reach, 6), round(y + contact / 2, 6))
        return
    half = plan.via1 / 2
    reach_x = half + rule("V1_c1")
    reach_y = max(half + rule("V1_c"), contact / 2)
    if 4 * reach_x * reach_y < rule("M1_d"):
        reach_y = kit.up(rule("M1_d") / (4 * reach_x))
    canvas.wire(net, "Metal1", round(x - reach_x, 6), round(y - reach_y, 6), round(x + reach_x, 6), round(y + reach_y, 6))
    canvas.box("Via1", x - half, y - half, x + half, y + half)


def _up_to_metal3(canvas, plan, net, x, y, height, reach_y):
    """Via2 and a Metal2 landing over the Via1 at (x, y), reach_y up and down, and the Metal3 line along y that carries the net."""
    kit, rule = plan.kit, plan.kit.rule
    half = plan.via2 / 2
    canvas.box("Via2", x - half, y - half, x + half, y + half)
    reach = max(plan.via1 / 2 + rule("V1_c1"), half + rule("Vn_c1"), kit.up(rule("Mn_d") / (4 * reach_y)))
    canvas.wire(net, "Metal2", round(x - reach, 6), round(y - reach_y, 6), round(x + reach, 6), round(y + reach_y, 6))
    width = rule("Mn_a")
    canvas.pin(net, "Metal3", (round(x - width / 2, 6), 0.0, round(x + width / 2, 6), height))


def _place(canvas, device, x, y):
    """Place a mos() device with its first contact column at x and its channel from y."""
    return canvas.place(device, round(x - device.device.contacts[0], 6), y)


# PRECHARGE

def precharge(plan, size=None, kit=None, name="precharge"):
    """One column's precharge: MP1 and MP2 from VDD to BL and BLB, a mirrored pair on a shared source, and the
    equaliser MEQ from BLB to BL on the pair's BLB diffusion, all gated by PRE_N, with an n-well tie.

    Drawn with the side that abuts the tap row at x = 0; Metal2 rails BL, BLB and VDD continue the column's.
    """
    kit = kit or plan.kit
    size = size or sizes("precharge")
    rule = kit.rule
    height = plan.height
    canvas = Canvas(name, kit)
    rails = dict((net, track) for net, track in plan.rails() if net != "VSS")
    contact = rule("Cnt_a")
    pull, equaliser = size["MP1"], size["MEQ"]
    middle = round((rails["VDD"][0] + rails["VDD"][1]) / 2, 6)

    # N-WELL TIE
    tie_size = round(2 * rule("Cnt_c") + contact, 6)
    tie_length = max(tie_size, kit.up(rule("Act_d") / tie_size))
    tie = canvas.place(tap_row("ntap", tie_length, tie_size, kit=kit, name=f"{name}_ntap"), MARGIN, kit.down(middle - tie_size / 2))["tie"][0]
    tapstrap.strap_to_rail(canvas, plan, "VDD", tie.box, rails["VDD"])

    # DEVICES: BL, MP1, VDD, MP2, BLB, MEQ, BL
    device = mos("pmos", pull.w, pull.l, metal_area=False, kit=kit)
    pair = mirrored_pair(device, share="source", name=f"{name}_pair")
    edge = round(contact / 2 + rule("Cnt_c"), 6)
    first = kit.up(MARGIN + tie_length + rule("pSD_d") + rule("pSD_c") + edge)
    step = round(device.device.contacts[1] - device.device.contacts[0], 6)
    bottom = kit.down(middle - max(pull.w, equaliser.w) / 2)
    pins = canvas.place(pair, round(first + step, 6), bottom)
    eq_device = mos("pmos", equaliser.w, equaliser.l, metal_area=False, kit=kit)
    shared = round(first + 2 * step, 6)
    eq_pins = _place(canvas, eq_device, shared, bottom)
    last = round(shared + eq_device.device.contacts[1] - eq_device.device.contacts[0], 6)
    columns = {"BL": [(first, pins["A.SD1"][0]), (last, eq_pins["SD1"][0])], "VDD": [(round(first + step, 6), pins["S"][0])],
               "BLB": [(shared, pins["B.SD1"][0])]}

    # METAL1 TO THE RAILS
    for net, places in columns.items():
        for x, pin in places:
            _column(canvas, plan, net, x, pin, _middle(rails[net]))
    _rail(canvas, plan, "BL", rails["BL"], last, pin=True)
    _rail(canvas, plan, "BLB", rails["BLB"], shared, pin=True)
    _rail(canvas, plan, "VDD", rails["VDD"], round(first + step, 6), pin=True)

    # GATES TO PRE_N
    # The gates run down to a poly bar in the track that the column's VSS rail takes elsewhere; its contact
    # climbs to the PRE_N line on Metal3 there, clear of the BL rail.
    gates = [pins["A.G0"][0].box, pins["B.G0"][0].box, eq_pins["G0"][0].box]
    pad = round(contact / 2 + rule("Cnt_d"), 6)
    low = round(rule("Mn_b") / 2, 6)  # a mirrored neighbour's landing lies below the cell's side
    landing_top = round(rails["BL"][0] - rule("Mn_b"), 6)
    bar = kit.down((low + landing_top) / 2)
    for gate in gates:
        canvas.box("GatPoly", gate.left, round(bar - pad, 6), gate.right, gate.bottom)
    canvas.box("GatPoly", gates[0].left, round(bar - pad, 6), gates[-1].right, round(bar + pad, 6))
    x = kit.down((gates[1].left + gates[1].right) / 2)
    _poly_contact(canvas, plan, "PRE_N", x, bar, via=True)
    _up_to_metal3(canvas, plan, "PRE_N", x, bar, height, kit.down(min(bar - low, landing_top - bar)))

    # WELL AND BOUNDARY
    width = _even(kit, last + edge + rule("NW_c"))
    canvas.box("NWell", 0, plan.well[0], width, plan.well[1])
    canvas.box("prBoundary", 0, 0, width, height)
    canvas.plan = plan
    canvas.lines = {"PRE_N": x}
    return canvas


def _even(kit, value):
    return round(kit.up(value / 2) * 2, 6)


# WRITE DRIVER

def writedriver(plan, size=None, kit=None, name="writedriver"):
    """One column's write driver: MN1 and MN2 in series pull BL to VSS when WE and not D, MN3 and MN4 pull BLB
    when WE and D, and the inverter MPI, MNI makes not D. Drawn with the side that abuts the tap row at x = 0.

    The BL stack lies along the column's bottom side and the BLB stack, mirrored, along its top side, so WE is
    one poly line through both. The inverter sits nearer the tap row, its nmos on the BL stack's VSS diffusion
    and its pmos in the n-well stripe above. D comes in on Metal2 at the far side, WE on a Metal3 line.
    """
    kit = kit or plan.kit
    size = size or sizes("writedriver")
    rule = kit.rule
    height = plan.height
    canvas = Canvas(name, kit)
    rails = dict(plan.rails()[:4])
    rails["VSS_top"] = plan.rails()[4][1]
    contact, edge = rule("Cnt_a"), round(rule("Cnt_a") / 2 + rule("Cnt_c"), 6)
    access, data = size["MN1"], size["MN2"]
    inverter_n, inverter_p = size["MNI"], size["MPI"]
    half_via = plan.via1 / 2

    # Contacts low in the lower strip, so that devices of unequal width share their contact columns.
    devices = {key: mos("nmos", value.w, value.l, contacts="low", metal_area=False, kit=kit) for key, value in (("MNI", inverter_n), ("MN2", data), ("MN1", access))}
    devices["MPI"] = mos("pmos", inverter_p.w, inverter_p.l, metal_area=False, kit=kit)

    # ALONG Y
    # A mirrored neighbour's gate ends lie below the side; a short, narrow gate's end reaches further (Gat.e).
    low = kit.up(rule("Gat_b") / 2 + max(-devices[key].device.poly[0] for key in ("MNI", "MN2", "MN1")))
    strip_top = round(low + max(access.w, data.w, inverter_n.w), 6)
    pad = round(contact / 2 + rule("Cnt_d"), 6)
    db_y = kit.up(strip_top + rule("Cnt_e") + contact / 2)  # the DB gate's contact, over the BL stack
    well_bottom = round(strip_top + rule("NW_d"), 6)
    pmos_bottom = round(well_bottom + rule("NW_c"), 6)
    pmos_top = round(pmos_bottom + inverter_p.w, 6)

    # ALONG X: DB, MNI, VSS, MN2, n1, MN1, BL below; VSS, MN4, n2, MN3, BLB above
    tie_size = round(2 * rule("Cnt_c") + contact, 6)
    tie_length = max(tie_size, kit.up(rule("Act_d") / tie_size))
    x_db = kit.up(MARGIN + tie_length + rule("pSD_d") + rule("pSD_c") + edge)
    columns = [x_db]
    for key in ("MNI", "MN2", "MN1"):
        shape = devices[key].device
        columns.append(round(columns[-1] + shape.contacts[1] - shape.contacts[0], 6))
    x_db, x_vss, x_n, x_bl = columns

    # LOWER STRIP
    lower = {key: _place(canvas, devices[key], x, low) for key, x in (("MNI", x_db), ("MN2", x_vss), ("MN1", x_n))}
    upper = {}
    for key, x in (("MN4", x_vss), ("MN3", x_n)):
        device = mos("nmos", size[key].w, size[key].l, contacts="high", metal_area=False, kit=kit)
        upper[key] = canvas.place(device, round(x - device.device.contacts[0], 6), round(height - low - device.device.w, 6))
    inverter = _place(canvas, devices["MPI"], x_db, pmos_bottom)

    gate = {key: pins["G0"][0].box for key, pins in lower.items()}
    top_gate = {key: pins["G0"][0].box for key, pins in upper.items()}
    x_d = kit.down((gate["MNI"].left + gate["MNI"].right) / 2)
    x_data = kit.down((gate["MN2"].left + gate["MN2"].right) / 2)
    x_we = kit.down((gate["MN1"].left + gate["MN1"].right) / 2)

    # DIFFUSION METAL
    _column(canvas, plan, "VSS", x_vss, lower["MN2"]["SD0"][0], _middle(rails["VSS"]), grow="down")
    _column(canvas, plan, "BL", x_bl, lower["MN1"]["SD1"][0], _middle(rails["BL"]))
    _column(canvas, plan, "n1", x_n, lower["MN1"]["SD0"][0], grow="down")
    _column(canvas, plan, "VSS", x_vss, upper["MN4"]["SD0"][0], _middle(rails["VSS_top"]), grow="up")
    _column(canvas, plan, "BLB", x_bl, upper["MN3"]["SD1"][0], _middle(rails["BLB"]))
    _column(canvas, plan, "n2", x_n, upper["MN3"]["SD0"][0], grow="up")
    vdd_y = round(inverter["SD1"][0].box.center().y, 6)
    vdd_track = (rails["VDD"][0], kit.up(vdd_y + half_via + rule("V1_c1")))
    _column(canvas, plan, "VDD", x_vss, inverter["SD1"][0], vdd_y, grow="down")
    db_top = inverter["SD0"][0].box.top
    canvas.wire("DB", "Metal1", round(x_db - contact / 2, 6), lower["MNI"]["SD0"][0].box.bottom, round(x_db + contact / 2, 6), db_top)

    # INVERTER OUTPUT TO THE DB GATE
    canvas.box("GatPoly", gate["MN2"].left, gate["MN2"].top, gate["MN2"].right, round(db_y + pad, 6))
    _poly_contact(canvas, plan, "DB", x_data, db_y)
    canvas.wire("DB", "Metal1", round(x_db - contact / 2, 6), round(db_y - contact / 2, 6), x_data, round(db_y + contact / 2, 6))

    # D TO THE INVERTER AND THE BLB STACK
    vdd_metal_top = round(vdd_y + half_via + rule("V1_c1"), 6)
    d_y = kit.up(max(pmos_top + rule("Cnt_e") + contact / 2, vdd_metal_top + rule("M1_b") + contact / 2))
    canvas.box("GatPoly", gate["MNI"].left, gate["MNI"].bottom, gate["MNI"].right, round(d_y + pad, 6))
    _poly_contact(canvas, plan, "D", x_d, d_y)
    data_y = kit.down(height - strip_top - rule("Cnt_e") - contact / 2)  # the D gate's contact, under the BLB stack
    canvas.box("GatPoly", top_gate["MN4"].left, round(data_y - pad, 6), top_gate["MN4"].right, top_gate["MN4"].bottom)
    _poly_contact(canvas, plan, "D", x_data, data_y)
    half = kit.up(half_via + rule("V1_c"))
    canvas.wire("D", "Metal1", round(x_d - contact / 2, 6), round(d_y - contact / 2, 6), round(x_data + half, 6), round(d_y + contact / 2, 6))
    canvas.wire("D", "Metal1", round(x_data - half, 6), round(d_y - contact / 2, 6), round(x_data + half, 6), round(data_y + contact / 2, 6))
    d_via = kit.up(max(vdd_track[1] + rule("Mn_b") + plan.m2_width / 2, d_y - contact / 2 + rule("V1_c1") + half_via))
    d_track = (round(d_via - plan.m2_width / 2, 6), round(d_via + plan.m2_width / 2, 6))
    canvas.box("Via1", x_data - half_via, d_via - half_via, x_data + half_via, d_via + half_via)

    # WE
    canvas.box("GatPoly", gate["MN1"].left, gate["MN1"].top, gate["MN1"].right, top_gate["MN3"].bottom)
    we_y = kit.down((rails["VDD"][0] + vdd_track[1]) / 2)
    _poly_contact(canvas, plan, "WE", x_we, we_y, via=True)
    _up_to_metal3(canvas, plan, "WE", x_we, we_y, height, kit.down(min(we_y - rails["BL"][1], d_track[0] - we_y) - rule("Mn_b")))

    # TIES
    # The n-well tie sits under the VDD rail beside the inverter, the substrate tie under the top VSS rail.
    tie = canvas.place(tap_row("ntap", tie_length, tie_size, kit=kit, name=f"{name}_ntap"), MARGIN, kit.down(pmos_bottom))["tie"][0]
    tapstrap.strap_to_rail(canvas, plan, "VDD", tie.box, rails["VDD"])
    substrate_length = kit.down(x_vss - edge - rule("pSD_d") - rule("pSD_c1") - MARGIN)
    vss_top = rails["VSS_top"]
    substrate = tap_row("ptap", substrate_length, tie_size, kit=kit, name=f"{name}_ptap")
    tie = canvas.place(substrate, MARGIN, kit.down((vss_top[0] + vss_top[1]) / 2 - tie_size / 2))["tie"][0]
    tapstrap.strap_to_rail(canvas, plan, "VSS", tie.box, vss_top)

    # METAL2
    _rail(canvas, plan, "BL", rails["BL"], x_bl, pin=True)
    _rail(canvas, plan, "BLB", rails["BLB"], x_bl, pin=True)
    _rail(canvas, plan, "VSS", rails["VSS"], x_vss, pin=True)
    _rail(canvas, plan, "VSS", vss_top, x_vss, pin=True)
    canvas.pin("VDD", "Metal2", (0.0, rails["VDD"][0], kit.up(MARGIN + tie_length), rails["VDD"][1]))
    _rail(canvas, plan, "VDD", vdd_track, x_vss)
    width = _even(kit, x_bl + edge + rule("Act_b"))
    canvas.pin("D", "Metal2", (round(x_data - half_via - rule("V1_c1"), 6), d_track[0], width, d_track[1]))

    # WELL AND BOUNDARY
    canvas.box("NWell", 0, well_bottom, round(x_vss + edge + rule("NW_c"), 6), round(height - strip_top - rule("NW_d"), 6))
    canvas.box("prBoundary", 0, 0, width, height)
    canvas.plan = plan
    canvas.lines = {"WE": x_we}
    canvas.d_track = d_track
    return canvas
