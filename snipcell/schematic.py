import dataclasses
import re
from pathlib import Path

MOS_MODELS = frozenset({"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"})
OBJECT_TYPES = frozenset("vGKVSEFLBPATNC")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")
KEY = re.compile(r"([^\s=]+)=")
ESCAPE = re.compile(r"\\(.)", re.S)


class SchematicError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float  # um
    l: float  # um
    ng: int


def read_devices(path):
    """Sizes of the MOS instances of an xschem schematic, by instance name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"{path}: cannot read the schematic ({error.strerror})") from None

    devices = {}
    for line, fields in _objects(path, text):
        if fields[0] not in OBJECT_TYPES:
            raise SchematicError(f"{path}:{line}: unknown object '{fields[0][:20]}'")
        if fields[0] != "C":
            continue
        device = _device(f"{path}:{line}", fields)
        if device is None:
            continue
        if device.name in devices:
            raise SchematicError(f"{path}:{line}: instance name {device.name} is used twice")
        devices[device.name] = device
    return devices


def _objects(path, text):
    """Yield (line number, fields) per object, braced fields without braces or escapes."""
    fields = []
    start = line = 1
    position = 0
    while position < len(text):
        char = text[position]
        if char == "\n":
            if fields:
                yield start, fields
                fields = []
            line += 1
            position += 1
        elif char in " \t\r":
            position += 1
        elif char == "{":
            end = _closing_brace(text, position)
            if end is None:
                raise SchematicError(f"{path}:{line}: unbalanced braces, '{{' is never closed")
            if not fields:
                start = line
            fields.append(ESCAPE.sub(r"\1", text[position + 1:end]))
            line += text.count("\n", position, end)
            position = end + 1
        elif char == "}":
            raise SchematicError(f"{path}:{line}: unbalanced braces, '}}' without '{{'")
        else:
            end = position
            while end < len(text) and text[end] not in " \t\r\n{}":
                end += 1
            if not fields:
                start = line
            fields.append(text[position:end])
            position = end
    if fields:
        yield start, fields


def _closing_brace(text, position):
    depth = 0
    while position < len(text):
        char = text[position]
        if char == "\\":
            position += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return position
        position += 1
    return None


def _device(where, fields):
    if len(fields) != 7:
        raise SchematicError(f"{where}: instance line has {len(fields)} fields, "
                             "7 are expected (C {symbol} x y rot flip {attributes})")
    symbol, *placement, text = fields[1:]
    for value in placement:
        number = NUMBER.fullmatch(value)
        if not number or number.group(2):
            raise SchematicError(f"{where}: placement value '{value}' is no number")
    attributes = _attributes(where, text)

    # MOS instances only
    cell = Path(symbol).stem
    model = attributes.get("model", cell)
    if cell not in MOS_MODELS and model not in MOS_MODELS:
        return None

    name = attributes.get("name")
    if not name:
        raise SchematicError(f"{where}: {cell} instance has no name")
    where = f"{where}: instance {name}"
    for key in ("w", "l"):
        if key not in attributes:
            raise SchematicError(f"{where} has no {key}")
    ng = attributes.get("ng", "1")
    if not re.fullmatch(r"[0-9]+", ng) or int(ng) < 1:
        raise SchematicError(f"{where}: ng={ng} is not a positive integer")
    return Device(name, model, _micrometres(where, "w", attributes["w"]),
                  _micrometres(where, "l", attributes["l"]), int(ng))


def _attributes(where, text):
    attributes = {}
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return attributes
        key = KEY.match(text, position)
        if not key:
            raise SchematicError(f"{where}: cannot read the attributes at '{text[position:position + 20]}'")
        value, position = _value(where, text, key.end())
        # xschem takes the first of repeated keys
        attributes.setdefault(key.group(1), value)


def _value(where, text, position):
    """A value ends at white space outside quotes; quotes may open and close within it, as in xschem."""
    value = []
    quoted = False
    while position < len(text):
        char = text[position]
        if char == "\\" and position + 1 < len(text):
            value.append(text[position + 1])
            position += 2
            continue
        if char == '"':
            quoted = not quoted
        elif char.isspace() and not quoted:
            break
        else:
            value.append(char)
        position += 1
    if quoted:
        raise SchematicError(f"{where}: unterminated quote in the attributes")
    return "".join(value), position


def _micrometres(where, key, text):
    number = NUMBER.fullmatch(text.strip())
    if not number:
        raise SchematicError(f"{where}: {key}={text} is no number")
    mantissa, suffix = number.groups()
    if suffix and suffix.lower() not in SCALE:
        raise SchematicError(f"{where}: {key}={text} has an unknown suffix '{suffix}' (f p n u m are known)")
    metres = float(mantissa) * SCALE.get(suffix.lower(), 1.0)
    if metres <= 0:
        raise SchematicError(f"{where}: {key}={text} is not positive")
    return round(metres * 1e6, 6)
