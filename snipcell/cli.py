import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import lef
from .blocks import bitcell6t, tapstrap
from .schematic import SchematicError
from .tech import TechError

SITE = "snipcell_sram"
PORTS = {"bitcell6t": ["BL", "BLB", "WL", "VDD", "VSS"], "tapstrap": ["BL", "BLB", "VDD", "VSS"]}


def write_gds(canvas, path):
    layout = db.Layout()
    layout.dbu = canvas.layout.dbu
    layout.create_cell(canvas.cell.name).copy_tree(canvas.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def views(out, schematic):
    size = bitcell6t.sizes(schematic)
    cells = {"bitcell6t": bitcell6t.draw(size), "tapstrap": tapstrap.draw(size)}
    plan = cells["bitcell6t"].plan
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / f"{SITE}.lef").write_text(lef.document(lef.site(SITE, plan.width, plan.height)))
    for name, canvas in cells.items():
        write_gds(canvas, out / "gds" / f"{name}.gds")
        text = lef.macro(canvas, SITE, canvas.plan.width, canvas.plan.height, PORTS[name])
        (out / "lef" / f"{name}.lef").write_text(lef.document(text))
        print(f"{name}: {canvas.plan.width:g} x {canvas.plan.height:g} um, {out}/gds/{name}.gds, {out}/lef/{name}.lef")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="snip-cell")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("views", help="write the layouts and abstracts of the bitcell and the tap cell")
    command.add_argument("--out", default="build", type=Path)
    command.add_argument("--schematic", default=bitcell6t.SCHEMATIC, type=Path, help="the bitcell schematic that sets the device sizes")
    args = parser.parse_args(argv)
    try:
        views(args.out, args.schematic)
    except (SchematicError, TechError, ValueError) as error:
        print(f"snip-cell: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
