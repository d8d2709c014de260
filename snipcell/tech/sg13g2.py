import functools
import json
import math
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = "ihp-sg13g2"
GRID_UM = 0.005
DBU_UM = 0.001

LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class TechError(ValueError):
    pass


def kit_root(kit=KIT, pdk_root=None):
    """The kit's folder under PDK_ROOT (default /opt/pdk); TechError when it is not installed."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    if not (root / kit).is_dir():
        raise TechError(f"the kit {kit} is not installed under {root}")
    return root / kit


class Tech:
    """Layers and rule values of one kit, as its own files give them."""

    def __init__(self, kit=KIT, pdk_root=None):
        self.kit = kit
        if kit != KIT:
            raise TechError(f"no layer or rule source for the kit '{kit}': snipcell.tech knows only {KIT}")
        self.root = kit_root(kit, pdk_root)
        self.layers = _read_layers(self.root / LAYER_PROPERTIES)
        self.rules = _read_rules(self.root / RULE_TABLE)
        kit_grid = self.rules.get("grid")
        if kit_grid is None or kit_grid > GRID_UM + 1e-9 or round(GRID_UM / kit_grid, 6) % 1:
            raise TechError(f"the kit's grid {kit_grid} um does not divide the {GRID_UM} um drawing grid")
        self.grid = GRID_UM

    def layer(self, name, purpose="drawing"):
        """(layer, datatype) of a kit layer such as Activ or Metal1.pin."""
        if "." in name:
            name, purpose = name.split(".", 1)
        try:
            return self.layers[name, purpose]
        except KeyError:
            raise TechError(f"the kit {self.kit} has no layer {name}.{purpose}") from None

    def rule(self, name):
        """A rule value in um by its kit name, Act_a or Act.a alike."""
        key = name.replace(".", "_")
        try:
            value = self.rules[key]
        except KeyError:
            raise TechError(f"the kit {self.kit} has no rule {name} in its rule table") from None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise TechError(f"the rule {name} of {self.kit} is no number: {value!r}")
        return float(value)

    def up(self, value):
        """value in um, rounded up onto the drawing grid."""
        return round(math.ceil(round(value / self.grid, 6)) * self.grid, 6)

    def down(self, value):
        return round(math.floor(round(value / self.grid, 6)) * self.grid, 6)

    def dbu(self, value):
        """value in um as a whole number of database units; off-grid values are refused."""
        steps = value / self.grid
        if abs(steps - round(steps)) > 1e-6:
            raise TechError(f"{value} um is off the {self.grid} um grid")
        return round(round(steps) * self.grid / DBU_UM)


def _read_layers(path):
    if not path.is_file():
        raise TechError(f"the kit's layer properties {path} are missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise TechError(f"cannot read the kit's layer properties {path}: {error}") from None
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "." not in name:
            continue
        number, _, datatype = source.partition("@")[0].partition("/")
        try:
            layers[tuple(name.split(".", 1))] = (int(number), int(datatype or 0))
        except ValueError:
            raise TechError(f"the layer {name} in {path} has an unreadable source '{source}'") from None
    if not layers:
        raise TechError(f"the kit's layer properties {path} name no layer")
    return layers


def _read_rules(path):
    if not path.is_file():
        raise TechError(f"the kit's rule table {path} is missing")
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise TechError(f"cannot read the kit's rule table {path}: {error}") from None
    if not isinstance(rules, dict):
        raise TechError(f"the kit's rule table {path} holds no table of rules")
    return rules


def load(kit=KIT, pdk_root=None):
    return _load(kit, str(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk"))


@functools.lru_cache(maxsize=None)
def _load(kit, pdk_root):
    return Tech(kit, pdk_root)
