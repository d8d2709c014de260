import functools
import itertools

import klayout.db as db
import pytest

from snipcell import tech as technology
from snipcell.geometry import Canvas
from snipcell.primitives.mos import mos
from snipcell.primitives.pair import mirrored_pair
from snipcell.primitives.taps import tap_row

NM = 1000  # database units per um

KINDS = ("nmos", "pmos")
WIDTHS = (0.15, 0.3, 0.5, 1.0)
FINGERS = (1, 2, 3)
CONTACTS = ("middle", "low", "high")
CASES = list(itertools.product(KINDS, WIDTHS, FINGERS, CONTACTS))


def nm(value):
    return round(value * NM)


def region(*boxes):
    return db.Region([db.Box(*(nm(value) for value in box)) for box in boxes])


@functools.lru_cache(maxsize=None)
def device(kind, w, fingers, contacts, l=None):
    # Drawn once and shared by the parametrized tests.
    return mos(kind, w, l or technology.load().rule("Gat_a"), fingers, contacts)


# MEASURES

def width_errors(shapes, rule):
    return shapes.width_check(nm(rule)).count()


def space_errors(shapes, rule):
    return shapes.space_check(nm(rule)).count()


def separation_errors(first, second, rule):
    """Overlapping shapes are not reported."""
    return first.separation_check(second, nm(rule)).count()


def enclosure_errors(outer, inner, rule):
    return outer.enclosing_check(inner, nm(rule)).count() + (inner - outer).count()


def end_cap_errors(poly, activ, rule):
    """Poly missing within rule above or below a gate; the poly runs along y."""
    # sized(0, d) alone would be read as sized(d=0, mode=d), so the mode is given.
    return ((poly & activ).sized(0, nm(rule), 2) - poly).count()


def small_areas(shapes, rule):
    return sum(1 for polygon in shapes.merged().each() if polygon.area() < round(rule * NM * NM))


def columns(shapes):
    """x centres of the shapes, once per column."""
    return sorted({polygon.bbox().center().x for polygon in shapes.merged().each()})


def gates(canvas):
    return (canvas.region("GatPoly") & canvas.region("Activ")).merged()


# PLANTED CASES FOR THE MEASURES

@pytest.mark.parametrize("past", [False, True])
def test_width_errors_planted(tech, past):
    rule = tech.rule("Act_a")
    width = rule - tech.grid if past else rule
    assert (width_errors(region((0, 0, width, 1)), rule) > 0) == past


@pytest.mark.parametrize("past", [False, True])
def test_space_errors_planted(tech, past):
    rule = tech.rule("Cnt_b")
    space = rule - tech.grid if past else rule
    assert (space_errors(region((0, 0, 1, 1), (1 + space, 0, 2 + space, 1)), rule) > 0) == past


@pytest.mark.parametrize("past", [False, True])
def test_separation_errors_planted(tech, past):
    rule = tech.rule("Cnt_f")
    space = rule - tech.grid if past else rule
    assert (separation_errors(region((0, 0, 1, 1)), region((1 + space, 0, 2 + space, 1)), rule) > 0) == past


@pytest.mark.parametrize("past", [False, True])
def test_enclosure_errors_planted(tech, past):
    rule = tech.rule("Cnt_c")
    margin = rule - tech.grid if past else rule
    assert (enclosure_errors(region((0, 0, 1, 1)), region((margin, rule, 0.5, 0.5)), rule) > 0) == past


def test_enclosure_errors_inner_outside(tech):
    assert enclosure_errors(region((0, 0, 1, 1)), region((0.5, 0.5, 1 + tech.grid, 0.8)), tech.rule("Cnt_c")) > 0


@pytest.mark.parametrize("past", [False, True])
def test_end_cap_errors_planted(tech, past):
    rule = tech.rule("Gat_c")
    cap = rule - tech.grid if past else rule
    activ = region((0, 0, 1, 0.5))
    assert (end_cap_errors(region((0.4, -rule, 0.6, 0.5 + cap)), activ, rule) > 0) == past


@pytest.mark.parametrize("past", [False, True])
def test_small_areas_planted(tech, past):
    rule = tech.rule("M1_d")
    height = rule / tech.grid - (tech.grid if past else 0)
    assert small_areas(region((0, 0, tech.grid, height)), rule) == past


@pytest.mark.parametrize("past", [False, True])
def test_columns_planted(tech, past):
    shift = tech.grid if past else 0
    size = tech.rule("Cnt_a")
    shapes = region((0, 0, size, size), (shift, 1, shift + size, 1 + size))
    assert len(columns(shapes)) == (2 if past else 1)


@pytest.mark.parametrize("past", [False, True])
def test_gates_planted(tech, past):
    canvas = Canvas("planted", tech)
    overlap = tech.grid if past else 0
    canvas.box("Activ", 0, 0, 1, 1)
    canvas.box("GatPoly", -1, 0.4, overlap, 0.6)
    assert gates(canvas).count() == past


# MOS: DIFFUSION, GATES AND CONTACTS

@pytest.mark.parametrize("kind, w, fingers, contacts", CASES)
def test_activ_width(tech, kind, w, fingers, contacts):
    canvas = device(kind, w, fingers, contacts)
    assert width_errors(canvas.region("Activ"), tech.rule("Act_a")) == 0


@pytest.mark.parametrize("kind, w, fingers, contacts", CASES)
def test_gates(tech, kind, w, fingers, contacts):
    canvas = device(kind, w, fingers, contacts)
    channels = [polygon.bbox() for polygon in gates(canvas).each()]
    assert len(channels) == fingers
    assert {(channel.width(), channel.height()) for channel in channels} == {(nm(tech.rule("Gat_a")), nm(w))}


@pytest.mark.parametrize("kind, fingers", list(itertools.product(KINDS, FINGERS)))
@pytest.mark.parametrize("l", [0.2, 0.5])
def test_gate_length(kind, fingers, l):
    canvas = device(kind, 0.5, fingers, "middle", l)
    assert {polygon.bbox().width() for polygon in gates(canvas).each()} == {nm(l)}


@pytest.mark.parametrize("kind, w, fingers, contacts", CASES)
def test_shared_diffusion(kind, w, fingers, contacts):
    canvas = device(kind, w, fingers, contacts)
    contact_columns = columns(canvas.region("Cont"))
    gate_centres = sorted(polygon.bbox().center().x for polygon in gates(canvas).each())
    assert len(contact_columns) == fingers + 1
    for index, centre in enumerate(gate_centres):
        assert contact_columns[index] < centre < contact_columns[index + 1]


@pytest.mark.parametrize("kind, w, fingers, contacts", CASES)
def test_contacts(tech, kind, w, fingers, contacts):
    canvas = device(kind, w, fingers, contacts)
    cont, activ, poly = canvas.region("Cont"), canvas.region("Activ"), canvas.region("GatPoly")
    size = nm(tech.rule("Cnt_a"))
    assert all(polygon.is_box() and (polygon.bbox().width(), polygon.bbox().height()) == (size, size)
               for polygon in cont.merged().each())
    assert space_errors(cont, tech.rule("Cnt_b")) == 0
    assert enclosure_errors(activ, cont, tech.rule("Cnt_c")) == 0
    assert (cont & poly).is_empty()
    assert separation_errors(cont, poly, tech.rule("Cnt_f")) == 0


@pytest.mark.parametrize("kind, w, fingers, contacts", CASES)
def test_poly(tech, kind, w, fingers, contacts):
    canvas = device(kind, w, fingers, contacts)
    poly, activ = canvas.region("GatPoly"), canvas.region("Activ")
    assert end_cap_errors(poly, activ, tech.rule("Gat_c")) == 0
    assert small_areas(poly, tech.rule("Gat_e")) == 0
    assert separation_errors(poly, activ, tech.rule("Gat_d")) == 0


@pytest.mark.parametrize("kind, w, fingers, contacts", CASES)
def test_metal1(tech, kind, w, fingers, contacts):
    canvas = device(kind, w, fingers, contacts)
    metal = canvas.region("Metal1")
    assert (canvas.region("Cont") - metal).is_empty()
    assert width_errors(metal, tech.rule("M1_a")) == 0
    assert small_areas(metal, tech.rule("M1_d")) == 0


@pytest.mark.parametrize("w, fingers, contacts", list(itertools.product(WIDTHS, FINGERS, CONTACTS)))
def test_pmos_implant_and_well(tech, w, fingers, contacts):
    canvas = device("pmos", w, fingers, contacts)
    activ, implant = canvas.region("Activ"), canvas.region("pSD")
    assert enclosure_errors(implant, activ, tech.rule("pSD_c")) == 0
    assert enclosure_errors(implant, gates(canvas), tech.rule("pSD_i")) == 0
    assert enclosure_errors(canvas.region("NWell"), activ, tech.rule("NW_c")) == 0


def test_nmos_has_no_implant_or_well():
    canvas = device("nmos", 0.5, 1, "middle")
    assert canvas.region("pSD").is_empty() and canvas.region("NWell").is_empty()


def test_areas_left_small_on_request(tech):
    # At the least w and l, the gate and each contact's Metal1 are under the area rules until grown.
    canvas = mos("nmos", tech.rule("Act_a"), tech.rule("Gat_a"), metal_area=False, poly_area=False)
    assert small_areas(canvas.region("GatPoly"), tech.rule("Gat_e")) == 1
    assert small_areas(canvas.region("Metal1"), tech.rule("M1_d")) == 2


# MOS: JUST PAST A RULE

def test_w_under_activ_width(tech):
    with pytest.raises(ValueError, match="Act.a"):
        mos("nmos", tech.rule("Act_a") - tech.grid, tech.rule("Gat_a"))


def test_l_under_gate_length(tech):
    with pytest.raises(ValueError, match="Gat.a"):
        mos("nmos", 0.5, tech.rule("Gat_a") - tech.grid)


def least_gap(tech, w):
    """Contact to gate space, and for a narrow device the pad's step that keeps Gat_d to the gate."""
    if w >= tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"):
        return tech.rule("Cnt_f")
    return tech.up(max(tech.rule("Cnt_f"), tech.rule("Gat_d") + tech.rule("Cnt_c")))


@pytest.mark.parametrize("kind, w", list(itertools.product(KINDS, WIDTHS)))
def test_gap(tech, kind, w):
    gap = least_gap(tech, w)
    canvas = mos(kind, w, tech.rule("Gat_a"), gap=gap)
    assert separation_errors(canvas.region("Cont"), canvas.region("GatPoly"), tech.rule("Cnt_f")) == 0
    assert separation_errors(canvas.region("GatPoly"), canvas.region("Activ"), tech.rule("Gat_d")) == 0
    with pytest.raises(ValueError, match="from the gate"):
        mos(kind, w, tech.rule("Gat_a"), gap=round(gap - tech.grid, 6))


# TAP ROWS

def least_tap(tech):
    return tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("length, height", [("least", None), (0.5, None), (1.0, None), (2.0, 0.5), (1.0, 1.0)])
def test_tap_row(tech, kind, length, height):
    length = least_tap(tech) if length == "least" else length
    row = tap_row(kind, length, height)
    activ, cont, metal = row.region("Activ"), row.region("Cont"), row.region("Metal1")
    size = nm(tech.rule("Cnt_a"))
    assert not cont.is_empty()
    assert {(polygon.bbox().width(), polygon.bbox().height()) for polygon in cont.merged().each()} == {(size, size)}
    assert space_errors(cont, tech.rule("Cnt_b")) == 0
    assert enclosure_errors(activ, cont, tech.rule("Cnt_c")) == 0
    assert (cont - metal).is_empty()
    assert small_areas(metal, tech.rule("M1_d")) == 0
    if kind == "ptap":
        assert enclosure_errors(row.region("pSD"), activ, tech.rule("pSD_c1")) == 0
    else:
        assert enclosure_errors(row.region("NWell"), activ, tech.rule("NW_e")) == 0


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_tap_row_too_short(tech, kind):
    short = round(least_tap(tech) - tech.grid, 6)
    with pytest.raises(ValueError, match="holds no contact"):
        tap_row(kind, short)
    with pytest.raises(ValueError, match="holds no contact"):
        tap_row(kind, 1.0, short)


# MIRRORED PAIR

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("share, kept", [("source", "SD1"), ("drain", "SD0")])
def test_mirrored_pair(kind, share, kept):
    single = device(kind, 0.5, 1, "middle")
    pair = mirrored_pair(single, share)
    shared = [polygon for polygon in pair.region("Cont").merged().each() if polygon.bbox().center().x == 0]
    left, right = sorted(polygon.bbox().center().x for polygon in gates(pair).each())

    assert shared
    assert left == -right and right > 0
    assert set(pair.pins) == {"S", "A.G0", f"A.{kept}", "B.G0", f"B.{kept}"}
    assert [nm(pin.box.center().x) for pin in pair.pins["S"]] == [0]
    gate_pins = [nm(pair.pins[name][0].box.center().x) for name in ("A.G0", "B.G0")]
    assert gate_pins[0] == -gate_pins[1] < 0


def test_mirrored_pair_refuses():
    with pytest.raises(ValueError, match="source or drain"):
        mirrored_pair(device("nmos", 0.5, 1, "middle"), "gate")
    with pytest.raises(ValueError, match="mos"):
        mirrored_pair(tap_row("ptap", 1.0))


def test_mirrored_pair_refuses_a_pair():
    pair = mirrored_pair(device("nmos", 0.5, 1, "middle"))
    with pytest.raises(ValueError, match="mos"):
        mirrored_pair(pair)
