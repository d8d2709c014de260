"""The project's netlisted benches, run by the tests through snipcell.spice on the
schematic netlist, with a header like the one signoff writes: the kit's MOS models
at a corner (with mismatch and a fixed seed when a seed is given) and the supply."""
from pathlib import Path

from snipcell import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "build" / "benches"


def deck(name):
    path = BENCHES / f"{name}.sp"
    assert path.is_file(), f"{path} is missing; make views netlists the benches"
    return path.read_text()


def header(title, corner, supply, seed=None):
    text = f"* {title} at {corner}, {supply} V\n{spice.models(corner, mismatch=seed is not None)}"
    if seed is not None:
        text += f".option seed={seed}\n"
    return text + f".param vdd={supply}\n"


def run(name, folder, corner, supply=1.2, seed=None, body=None):
    """Run bench NAME (or BODY in its place) in FOLDER; the bench's title line is replaced."""
    body = (deck(name) if body is None else body).split("\n", 1)[1]
    return spice.run(header(name, corner, supply, seed) + body, folder)
