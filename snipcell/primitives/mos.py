import dataclasses
import math

from .. import tech as technology
from ..geometry import Canvas, Pin

KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "sg13_lv_nmos": "sg13_lv_nmos", "sg13_lv_pmos": "sg13_lv_pmos"}


@dataclasses.dataclass
class Layout:
    """Where a device's parts lie, in its own um."""

    model: str
    w: float
    l: float
    gates: list  # (left, right) of each finger
    contacts: list  # x centre of each diffusion's contact column
    strip: tuple  # (bottom, top) of the channel
    activ: tuple  # (left, bottom, right, top) of the whole diffusion
    pad: tuple | None  # (bottom, top) of the contact pads of a narrow device
    poly: tuple  # (bottom, top) of the gates


def rules(kit):
    return {name: kit.rule(name) for name in
            ("Act_a", "Gat_a", "Gat_c", "Gat_d", "Gat_e", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_f",
             "M1_a", "M1_c1", "M1_d", "pSD_c", "pSD_i", "NW_c")}


def contact_gap(kit, w):
    """Space from a gate to its diffusion's contact, wider where the diffusion must widen for the contact."""
    rule = rules(kit)
    if w >= 2 * rule["Cnt_c"] + rule["Cnt_a"]:
        return rule["Cnt_f"]
    return kit.up(max(rule["Cnt_f"], rule["Gat_d"] + rule["Cnt_c"]))


def mos(kind, w, l, fingers=1, contacts="middle", gap=None, implants=True, metal_area=True, poly_area=True, kit=None, name=None):
    """Fingers of one MOS with shared diffusion: source and drain alternate, each with contacts and Metal1.

    Pins G0.. are the gates on GatPoly and SD0.. the diffusions' Metal1, from left to right. gap is the
    space from each contact column to the next gate edge: one value, or two for every finger (left, right).
    """
    kit = kit or technology.load()
    if kind not in KINDS:
        raise ValueError(f"unknown device kind {kind}: {', '.join(KINDS)}")
    model = KINDS[kind]
    rule = rules(kit)
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number from 1, not {fingers!r}")
    if w < rule["Act_a"] - 1e-9:
        raise ValueError(f"w = {w} um is under the kit's least Activ width Act.a = {rule['Act_a']} um")
    if l < rule["Gat_a"] - 1e-9:
        raise ValueError(f"l = {l} um is under the kit's least gate length Gat.a = {rule['Gat_a']} um")
    if contacts not in ("middle", "low", "high"):
        raise ValueError(f"contacts is middle, low or high, not {contacts!r}")
    kit.dbu(w), kit.dbu(l)

    canvas = Canvas(name or f"{model}_w{w:g}_l{l:g}_nf{fingers}", kit)
    contact, enclosure, space = rule["Cnt_a"], rule["Cnt_c"], rule["Cnt_b"]
    pad_height = 2 * enclosure + contact
    narrow = w < pad_height
    least = contact_gap(kit, w)
    if gap is None or isinstance(gap, (int, float)):
        gaps = [least if gap is None else gap] * (2 * fingers)
    else:
        gaps = list(gap)
        if len(gaps) != 2 * fingers:
            raise ValueError(f"gap takes one value or {2 * fingers} for {fingers} fingers, not {len(gaps)}")
    for value in gaps:
        kit.dbu(value)
        if value < least - 1e-9:
            raise ValueError(f"a contact {value} um from the gate is under the kit's {least} um for w = {w} um (Cnt.f, Gat.d)")

    # DIFFUSION AND GATES
    centres, gates, x = [], [], enclosure + contact / 2
    for finger in range(fingers + 1):
        centres.append(round(x, 6))
        if finger < fingers:
            left = round(x + contact / 2 + gaps[2 * finger], 6)
            gates.append((left, round(left + l, 6)))
            x = left + l + gaps[2 * finger + 1] + contact / 2
    length = round(centres[-1] + contact / 2 + enclosure, 6)
    canvas.box("Activ", 0, 0, length, w)

    pad = None
    if narrow:
        bottom = {"low": 0.0, "high": w - pad_height, "middle": kit.down((w - pad_height) / 2)}[contacts]
        pad = (round(bottom, 6), round(bottom + pad_height, 6))
        for centre in centres:
            canvas.box("Activ", round(centre - contact / 2 - enclosure, 6), pad[0], round(centre + contact / 2 + enclosure, 6), pad[1])

    # Gat.e sets a least area on short, narrow gates, so their end caps grow.
    endcap = max(rule["Gat_c"], kit.up((rule["Gat_e"] / l - w) / 2)) if poly_area else rule["Gat_c"]
    low_end, high_end = min(0.0, pad[0] if pad else 0.0), max(w, pad[1] if pad else w)
    poly = (round(-endcap, 6), round(w + endcap, 6))
    for index, (left, right) in enumerate(gates):
        box = canvas.box("GatPoly", left, poly[0], right, poly[1])
        canvas.pins.setdefault(f"G{index}", []).append(Pin("GatPoly", box))

    # CONTACTS AND METAL1
    span = (pad if narrow else (0.0, w))
    count = max(1, math.floor((span[1] - span[0] - 2 * enclosure + space) / (contact + space) + 1e-9))
    column = count * contact + (count - 1) * space
    start = {"low": span[0] + enclosure, "high": span[1] - enclosure - column,
             "middle": kit.down(span[0] + (span[1] - span[0] - column) / 2)}[contacts]
    endcap_metal = rule["M1_c1"]
    for index, centre in enumerate(centres):
        left = round(centre - contact / 2, 6)
        for row in range(count):
            bottom = round(start + row * (contact + space), 6)
            canvas.box("Cont", left, bottom, left + contact, round(bottom + contact, 6))
        bottom, top = round(start - endcap_metal, 6), round(start + column + endcap_metal, 6)
        if metal_area and contact * (top - bottom) < rule["M1_d"]:
            grow = kit.up((rule["M1_d"] / contact - (top - bottom)) / 2)
            bottom, top = round(bottom - grow, 6), round(top + grow, 6)
        box = canvas.box("Metal1", left, bottom, left + contact, top)
        canvas.pins.setdefault(f"SD{index}", []).append(Pin("Metal1", box))

    # IMPLANT AND WELL
    activ = (0.0, low_end, length, high_end)
    if model.endswith("pmos") and implants:
        margin = rule["pSD_c"]
        implant = (-margin, min(low_end - margin, -rule["pSD_i"]), length + margin, max(high_end + margin, w + rule["pSD_i"]))
        canvas.box("pSD", *(kit.down(value) if n < 2 else kit.up(value) for n, value in enumerate(implant)))
        well = rule["NW_c"]
        canvas.box("NWell", -well, low_end - well, length + well, high_end + well)

    canvas.device = Layout(model, w, l, gates, centres, (0.0, w), activ, pad, poly)
    return canvas

