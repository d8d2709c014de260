import math

from .. import tech as technology
from ..geometry import Canvas, Pin

KINDS = ("ptap", "ntap")


def tap_row(kind, length, height=None, implant=True, kit=None, name=None):
    """A row of substrate (ptap) or n-well (ntap) ties along x, with contacts and a Metal1 strap.

    The Activ runs from (0, 0) to (length, height); the pin 'tie' is the strap. With implant off, a ptap
    has no pSD of its own and the caller draws it.
    """
    kit = kit or technology.load()
    if kind not in KINDS:
        raise ValueError(f"unknown tap kind {kind}: {', '.join(KINDS)}")
    rule = {name: kit.rule(name) for name in ("Cnt_a", "Cnt_b", "Cnt_c", "M1_c1", "M1_d", "pSD_a", "pSD_c1", "pSD_k", "NW_e")}
    contact, space, enclosure = rule["Cnt_a"], rule["Cnt_b"], rule["Cnt_c"]
    least = 2 * enclosure + contact
    height = least if height is None else height
    if length < least - 1e-9 or height < least - 1e-9:
        raise ValueError(f"a {kind} row of {length} by {height} um holds no contact: both sides need {least} um (Cnt.a, Cnt.c)")
    kit.dbu(length), kit.dbu(height)

    canvas = Canvas(name or f"{kind}_{length:g}x{height:g}", kit)
    canvas.box("Activ", 0, 0, length, height)

    # CONTACTS AND STRAP
    columns = math.floor((length - 2 * enclosure + space) / (contact + space) + 1e-9)
    rows = math.floor((height - 2 * enclosure + space) / (contact + space) + 1e-9)
    span_x, span_y = columns * contact + (columns - 1) * space, rows * contact + (rows - 1) * space
    left, bottom = kit.down((length - span_x) / 2), kit.down((height - span_y) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = round(left + column * (contact + space), 6), round(bottom + row * (contact + space), 6)
            canvas.box("Cont", x, y, round(x + contact, 6), round(y + contact, 6))
    endcap = rule["M1_c1"]
    strap = [round(left - endcap, 6), round(bottom, 6), round(left + span_x + endcap, 6), round(bottom + span_y, 6)]
    if (strap[2] - strap[0]) * (strap[3] - strap[1]) < rule["M1_d"]:
        grow = kit.up((rule["M1_d"] / (strap[2] - strap[0]) - (strap[3] - strap[1])) / 2)
        strap[1], strap[3] = round(strap[1] - grow, 6), round(strap[3] + grow, 6)
    box = canvas.box("Metal1", *strap)
    canvas.pins["tie"] = [Pin("Metal1", box)]

    # IMPLANT OR WELL
    if kind == "ptap" and implant:
        margin = rule["pSD_c1"]
        implant = [-margin, -margin, length + margin, height + margin]
        short = max(0.0, rule["pSD_a"] - (height + 2 * margin), rule["pSD_k"] / (length + 2 * margin) - (height + 2 * margin))
        if short > 0:
            grow = kit.up(short / 2)
            implant[1], implant[3] = round(implant[1] - grow, 6), round(implant[3] + grow, 6)
        canvas.box("pSD", *implant)
    elif kind == "ntap":
        well = rule["NW_e"]
        canvas.box("NWell", -well, -well, length + well, height + well)
    return canvas
