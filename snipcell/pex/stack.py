import dataclasses
import re
from pathlib import Path

from ..tech.sg13g2 import KIT, TechError, kit_root

ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
EPSILON_0 = 8.8541878128  # aF/um
STATEMENT = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}")


class StackError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Conductor:
    name: str
    bottom: float  # um above the silicon surface
    thickness: float
    sheet: float  # ohm per square
    kind: str  # METAL, GATE or DIFFUSION

    @property
    def top(self):
        return round(self.bottom + self.thickness, 6)


@dataclasses.dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    area: float  # um2 of one cut
    ohms: float  # of one cut


class Stack:
    """The layer stack of a kit's ITF file: dielectric slabs, conductors and vias, heights from the silicon surface."""

    def __init__(self, slabs, conductors, vias, source):
        self.slabs = slabs  # (bottom, top, permittivity), bottom up
        self.conductors = conductors
        self.vias = vias
        self.source = source

    def conductor(self, name):
        try:
            return self.conductors[name]
        except KeyError:
            raise StackError(f"{self.source} has no conductor {name}") from None

    def plate(self, low, high):
        """Capacitance per area (aF/um2) between two planes at heights LOW and HIGH, through the slabs between."""
        if high <= low:
            raise StackError(f"no dielectric between {low} and {high} um")
        resistivity = 0.0
        for bottom, top, permittivity in self.slabs:
            overlap = min(top, high) - max(bottom, low)
            if overlap > 0:
                resistivity += overlap / permittivity
        covered = sum(max(0.0, min(top, high) - max(bottom, low)) for bottom, top, _ in self.slabs)
        if covered < high - low - 1e-9:
            raise StackError(f"{self.source} has no dielectric over part of {low} to {high} um")
        return EPSILON_0 / resistivity

    def permittivity(self, low, high):
        """The series permittivity of the slabs between two heights."""
        return self.plate(low, high) * (high - low) / EPSILON_0


def read(path=None):
    path = Path(path) if path else _kit_file()
    if not path.is_file():
        raise StackError(f"the layer stack {path} is missing")
    text = path.read_text()
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        plain = line.split("$", 1)[0].strip()
        if not plain or re.fullmatch(r"TECHNOLOGY\s*=\s*\w+", plain):
            continue
        statement = STATEMENT.fullmatch(plain)
        if not statement:
            raise StackError(f"{path}:{number}: cannot read '{plain}'")
        kind, name, body = statement.groups()
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", body))
        if re.sub(r"\w+\s*=\s*\S+", "", body).strip():
            raise StackError(f"{path}:{number}: cannot read the values of {name}")
        found.append((number, kind, name, values))
    return _build(found, path)


def _kit_file():
    try:
        return kit_root(KIT) / ITF
    except TechError as error:
        raise StackError(str(error)) from None


def _number(path, number, name, values, key):
    try:
        return float(values[key])
    except KeyError:
        raise StackError(f"{path}:{number}: {name} has no {key}") from None
    except ValueError:
        raise StackError(f"{path}:{number}: {name} has {key}={values[key]}, which is no number") from None


def _build(found, path):
    # HEIGHTS
    # The file lists the stack from the top down. A conductor sits at the bottom of the dielectric listed just before it,
    # and heights count from the bottom of the dielectric that holds the diffusion, the silicon surface.
    layers, host = [], None
    for number, kind, name, values in found:
        if kind == "DIELECTRIC":
            host = len(layers)
            layers.append([name, _number(path, number, name, values, "THICKNESS"), _number(path, number, name, values, "ER")])
        elif kind == "CONDUCTOR":
            if host is None:
                raise StackError(f"{path}:{number}: the conductor {name} lies in no dielectric")
            layers[host].append((number, name, values))
    surface = None
    for index, layer in enumerate(layers):
        if any(values.get("LAYER_TYPE") == "DIFFUSION" for _, _, values in layer[3:]):
            surface = index
    if surface is None:
        raise StackError(f"{path}: no conductor has LAYER_TYPE=DIFFUSION, so the silicon surface is unknown")
    slabs, conductors = [], {}
    height = -sum(layer[1] for layer in layers[surface + 1:])
    for name, thickness, permittivity, *held in reversed(layers):
        if thickness <= 0 or permittivity <= 0:
            raise StackError(f"{path}: the dielectric {name} has thickness {thickness} and ER {permittivity}")
        for number, conductor, values in held:
            thick = _number(path, number, conductor, values, "THICKNESS")
            sheet = _number(path, number, conductor, values, "RPSQ")
            if thick <= 0 or sheet < 0:
                raise StackError(f"{path}:{number}: the conductor {conductor} has thickness {thick} and RPSQ {sheet}")
            conductors[conductor] = Conductor(conductor, round(height, 6), thick, sheet, values.get("LAYER_TYPE", "METAL"))
        slabs.append((round(height, 6), round(height + thickness, 6), permittivity))
        height += thickness
    slabs = [slab for slab in slabs if slab[1] > 0]
    slabs[0] = (0.0, *slabs[0][1:])

    # VIAS
    vias = {}
    for number, kind, name, values in found:
        if kind != "VIA":
            continue
        lower, upper = values.get("FROM"), values.get("TO")
        for end in (lower, upper):
            if end not in conductors:
                raise StackError(f"{path}:{number}: the via {name} joins {end}, which is no conductor")
        area, ohms = _number(path, number, name, values, "AREA"), _number(path, number, name, values, "RPV")
        if area <= 0 or ohms < 0:
            raise StackError(f"{path}:{number}: the via {name} has AREA {area} and RPV {ohms}")
        vias[name] = Via(name, lower, upper, area, ohms)
    if not conductors or not vias:
        raise StackError(f"{path}: no conductor or no via")
    return Stack(slabs, conductors, vias, path)
