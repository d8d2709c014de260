import json
import shutil
import xml.etree.ElementTree as ElementTree

import pytest

from snipcell import tech as technology
from snipcell.tech import TechError

KIT = "ihp-sg13g2"
LAYERS = "libs.tech/klayout/tech/sg13g2.lyp"
RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def kit_layers(tech):
    sources = {}
    for entry in ElementTree.parse(tech.root / LAYERS).getroot().iter("properties"):
        if entry.findtext("name"):
            sources[entry.findtext("name")] = entry.findtext("source")
    return sources


def kit_rules(tech):
    return json.loads((tech.root / RULES).read_text())["drc_rules"]


# LAYERS AND RULES

@pytest.mark.parametrize("name", ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing",
                                  "Metal1.pin", "Metal2.text", "pSD.drawing", "NWell.drawing"])
def test_layer(tech, name):
    number, datatype = kit_layers(tech)[name].split("/")
    layer, purpose = name.split(".")
    assert tech.layer(name) == (int(number), int(datatype))
    assert tech.layer(layer, purpose) == (int(number), int(datatype))


def test_layer_purpose_defaults_to_drawing(tech):
    assert tech.layer("Activ") == tech.layer("Activ.drawing")


@pytest.mark.parametrize("name", ["Act_a", "Gat_a", "Gat_e", "Cnt_a", "Cnt_f", "M1_d", "pSD_c1", "NW_e"])
def test_rule(tech, name):
    value = kit_rules(tech)[name]
    assert tech.rule(name) == value
    assert tech.rule(name.replace("_", ".", 1)) == value


def test_grid_is_the_kit_grid(tech):
    assert tech.grid == kit_rules(tech)["grid"]


# ERRORS

def test_unknown_kit():
    with pytest.raises(TechError, match=rf"kit 'nokit'.*{KIT}"):
        technology.load("nokit")


def test_unknown_layer(tech):
    with pytest.raises(TechError, match=r"no layer Activ\.nopurpose"):
        tech.layer("Activ.nopurpose")
    with pytest.raises(TechError, match=r"no layer Nolayer\.drawing"):
        tech.layer("Nolayer")


def test_unknown_rule(tech):
    with pytest.raises(TechError, match=r"no rule Act\.z"):
        tech.rule("Act.z")


def test_rule_that_is_no_number(tech):
    names = [name for name, value in kit_rules(tech).items() if not isinstance(value, (int, float))]
    assert names
    for name in names:
        with pytest.raises(TechError, match=f"{name} .* no number"):
            tech.rule(name)


# BROKEN KIT FILES

def fake_kit(tech, root, broken=None, text=None):
    """A kit under root with copies of both tech files; the broken one holds text, or is left out for None."""
    for relative in (LAYERS, RULES):
        target = root / KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if relative != broken:
            shutil.copy(tech.root / relative, target)
        elif text is not None:
            target.write_text(text)
    return root


def test_fake_kit_loads(tech, tmp_path):
    copy = technology.load(pdk_root=fake_kit(tech, tmp_path))
    assert copy.rule("Cnt_a") == tech.rule("Cnt_a")


@pytest.mark.parametrize("broken, text, message", [
    (RULES, '{"drc_rules": {', "cannot read the kit's rule table"),
    (RULES, '{"rules": {}}', "cannot read the kit's rule table"),
    (RULES, '{"drc_rules": [0.15]}', "holds no table of rules"),
    (RULES, None, "rule table .* is missing"),
    (LAYERS, None, "layer properties .* are missing"),
    (LAYERS, "<layer-properties><properties>", "cannot read the kit's layer properties"),
])
def test_broken_kit(tech, tmp_path, broken, text, message):
    with pytest.raises(TechError, match=message):
        technology.load(pdk_root=fake_kit(tech, tmp_path, broken, text))


# GRID

@pytest.mark.parametrize("steps", [26.5, 0.2, -1.5])
def test_dbu_refuses_off_grid(tech, steps):
    with pytest.raises(TechError, match="off the"):
        tech.dbu(steps * tech.grid)


@pytest.mark.parametrize("steps", [0, 26, 201, -9])
def test_dbu_on_grid(tech, steps):
    assert tech.dbu(steps * tech.grid) == round(steps * tech.grid * 1000)


@pytest.mark.parametrize("steps, up, down", [
    (26, 26, 26),
    (26.2, 27, 26),
    (26.8, 27, 26),
    (-26.2, -26, -27),
    (0, 0, 0),
])
def test_up_down(tech, steps, up, down):
    value = steps * tech.grid
    assert tech.up(value) == round(up * tech.grid, 6)
    assert tech.down(value) == round(down * tech.grid, 6)


def test_up_down_ignore_float_noise(tech):
    # 0.1 + 0.2 lands just above 0.3 in binary
    assert tech.up(0.1 + 0.2) == 0.3
    assert tech.down(0.3 - 1e-12) == 0.3
