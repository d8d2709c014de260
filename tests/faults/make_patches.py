"""Writes the planted faults of the bitcell as patches on xschem/bitcell6t.sch, from the
sizes that the schematic holds now. Run from the project root after a change of size:

    .venv/bin/python tests/faults/make_patches.py
"""
import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from snipcell.blocks import bitcell6t  # noqa: E402

SCHEMATIC = "xschem/bitcell6t.sch"


def resized(text, names, key, value):
    """The schematic with KEY set to VALUE um on the instances NAMES; each must change once."""
    for name in names:
        block = re.compile(rf"(\{{name={name}\n(?:[^}}]*\n)*?){key}=[^\n]*\n")
        text, count = block.subn(rf"\g<1>{key}={value:g}u\n", text, count=1)
        if count != 1:
            raise SystemExit(f"{SCHEMATIC}: no {key}= line in the instance {name}")
    return text


def patch(name, about, before, after):
    lines = difflib.unified_diff(before.splitlines(keepends=True), after.splitlines(keepends=True),
                                 f"a/{SCHEMATIC}", f"b/{SCHEMATIC}", n=2)
    header = (f"Deliberate test bug: {about}.\n"
              f"Planted by the [[fault]] entry {name} of signoff/bitcell.toml.\n"
              "Written by tests/faults/make_patches.py from the sizes of the schematic.\n")
    return header + "".join(lines)


def patches(root=ROOT):
    text = (root / SCHEMATIC).read_text()
    sizes = bitcell6t.sizes(root / SCHEMATIC)
    access, pull_down = sizes["access"], sizes["pull_down"]
    cut = resized(text, ("MPD1", "MPD2"), "w", access.w)
    tripled = resized(text, ("MPG1", "MPG2"), "l", round(3 * access.l, 6))
    return {
        "pull_down_cut_to_access_width": patch(
            "pull_down_cut_to_access_width",
            f"the pull-down devices MPD1 and MPD2 are cut from {pull_down.w:g} um to the access width, {access.w:g} um",
            text, cut),
        "access_length_tripled": patch(
            "access_length_tripled",
            f"the access devices MPG1 and MPG2 are {3 * access.l:g} um long, three times {access.l:g} um",
            text, tripled),
    }


def main():
    for name, text in patches().items():
        (ROOT / "tests" / "faults" / f"{name}.patch").write_text(text)
        print(f"tests/faults/{name}.patch")


if __name__ == "__main__":
    main()
