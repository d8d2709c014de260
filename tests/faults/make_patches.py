"""Writes the planted faults of the bitcell as patches on xschem/bitcell6t.sch, from the
sizes that the schematic holds now and the faults as the sizing study defines them. Run
from the project root after a change of size:

    .venv/bin/python tests/faults/make_patches.py
"""
import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from snipcell.blocks import bitcell6t  # noqa: E402
from snipcell.study import runner, sizing  # noqa: E402

SCHEMATIC = "xschem/bitcell6t.sch"
FAULTS = ("pull_down_cut_to_access_width", "access_length_tripled")


def resized(text, names, key, value):
    """The schematic with KEY set to VALUE um on the instances NAMES; each must change once."""
    for name in names:
        block = re.compile(rf"(\{{name={name}\n(?:[^}}]*\n)*?){key}=[^\n]*\n")
        text, count = block.subn(rf"\g<1>{key}={value:g}u\n", text, count=1)
        if count != 1:
            raise SystemExit(f"{SCHEMATIC}: no {key}= line in the instance {name}")
    return text


def patch(name, before, after, changes):
    lines = difflib.unified_diff(before.splitlines(keepends=True), after.splitlines(keepends=True),
                                 f"a/{SCHEMATIC}", f"b/{SCHEMATIC}", n=2)
    header = (f"Deliberate test bug: {'; '.join(changes)}.\n"
              f"Planted by the [[fault]] entry {name} of signoff/bitcell.toml.\n"
              "Written by tests/faults/make_patches.py from the sizes of the schematic.\n")
    return header + "".join(lines)


def patches(root=ROOT):
    text = (root / SCHEMATIC).read_text()
    sizes = bitcell6t.sizes(root / SCHEMATIC)
    cell = runner.cell({role: (size.w, size.l) for role, size in sizes.items()})
    found = {}
    for fault in FAULTS:
        after, changes = text, []
        for role, w, l in sizing.faulted(cell, fault):
            names, sound = bitcell6t.PAIRS[role], sizes[role]
            if (w, l) == (sound.w, sound.l):
                continue
            after = resized(resized(after, names, "w", w), names, "l", l)
            changes.append(f"the {role.replace('_', '-')} devices {' and '.join(names)} go from "
                           f"{sound.w:g}/{sound.l:g} um to {w:g}/{l:g} um")
        if not changes:
            raise SystemExit(f"{fault} changes no size of {SCHEMATIC}")
        found[fault] = patch(fault, text, after, changes)
    return found


def main():
    for name, text in patches().items():
        (ROOT / "tests" / "faults" / f"{name}.patch").write_text(text)
        print(f"tests/faults/{name}.patch")


if __name__ == "__main__":
    main()
