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
    xs = _pitches(kit, enclosure, length - enclosure, contact, space)
    ys = _pitches(kit, enclosure, height - enclosure, contact, space)
    for x in xs:
        for y in ys:
            canvas.box("Cont", x, y, round(x + contact, 6), round(y + contact, 6))
    endcap = rule["M1_c1"]
    strap = [round(xs[0] - endcap, 6), ys[0], round(xs[-1] + contact + endcap, 6), round(ys[-1] + contact, 6)]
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


def guard_ring(box, kind="ptap", width=None, kit=None, name=None):
    """A closed ring of ties around box (left, bottom, right, top in um), its Activ from the box's edge outwards.

    Contacts run along all four sides and a Metal1 strap as wide as the Activ covers them. A ptap ring has its pSD,
    an ntap ring its NWell. The pin 'ring' is the strap, one box a side.
    """
    kit = kit or technology.load()
    if kind not in KINDS:
        raise ValueError(f"unknown tap kind {kind}: {', '.join(KINDS)}")
    rule = kit.rule
    contact, space, enclosure = rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_c")
    width = width or round(2 * enclosure + contact, 6)
    if width < 2 * enclosure + contact - 1e-9:
        raise ValueError(f"a ring {width} um wide holds no contact: it needs {2 * enclosure + contact:g} um (Cnt.a, Cnt.c)")
    left, bottom, right, top = box
    hole = max(rule("Act_b"), rule("pSD_b") + 2 * rule("pSD_c1")) if kind == "ptap" else rule("NW_b") + 2 * rule("NW_e")
    if right - left < hole - 1e-9 or top - bottom < hole - 1e-9:
        raise ValueError(f"a {kind} ring around {right - left:g} x {top - bottom:g} um leaves a hole under {hole:g} um")
    for value in (*box, width):
        kit.dbu(value)
    outer = (round(left - width, 6), round(bottom - width, 6), round(right + width, 6), round(top + width, 6))
    canvas = Canvas(name or f"guard_{kind}", kit)

    # ACTIV AND STRAP, one box a side
    sides = [(outer[0], outer[1], outer[2], bottom), (outer[0], top, outer[2], outer[3]),
             (outer[0], bottom, left, top), (right, bottom, outer[2], top)]
    canvas.pins["ring"] = []
    for side in sides:
        canvas.box("Activ", *side)
        canvas.pins["ring"].append(Pin("Metal1", canvas.wire("VSS" if kind == "ptap" else "VDD", "Metal1", *side)))

    # CONTACTS
    # The sides along y start one contact space past the corner contacts of the sides along x.
    offset = round((width - contact) / 2, 6)
    for y in (outer[1] + offset, top + offset):
        for x in _pitches(kit, outer[0] + enclosure, outer[2] - enclosure, contact, space):
            canvas.box("Cont", x, round(y, 6), round(x + contact, 6), round(y + contact, 6))
    for x in (outer[0] + offset, right + offset):
        for y in _pitches(kit, bottom - offset + space, top + offset - space, contact, space):
            canvas.box("Cont", round(x, 6), y, round(x + contact, 6), round(y + contact, 6))

    # IMPLANT OR WELL
    grow = rule("pSD_c1") if kind == "ptap" else rule("NW_e")
    layer = "pSD" if kind == "ptap" else "NWell"
    for side_left, side_bottom, side_right, side_top in sides:
        canvas.box(layer, side_left - grow, side_bottom - grow, side_right + grow, side_top + grow)
    return canvas


def _pitches(kit, start, end, contact, space):
    """Lower edges of as many contacts as fit between start and end, centred."""
    count = math.floor((end - start + space) / (contact + space) + 1e-9)
    span = count * contact + (count - 1) * space
    first = kit.down(start + (end - start - span) / 2)
    return [round(first + index * (contact + space), 6) for index in range(count)]
