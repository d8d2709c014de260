import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import lef
from .blocks import array16x16, bitcell6t, tapstrap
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


def tap_row_layout(cells, path):
    """tapstrap, bitcell6t and a mirrored tapstrap in a row, labelled at the top, for the kit's LVS deck."""
    layout = db.Layout()
    layout.dbu = cells["bitcell6t"].layout.dbu
    made = {name: layout.create_cell(name) for name in ("tapstrap", "bitcell6t")}
    for name, cell in made.items():
        cell.copy_tree(cells[name].cell)
    top = layout.create_cell("taprow")
    x = 0
    for name, mirrored in (("tapstrap", False), ("bitcell6t", False), ("tapstrap", True)):
        width = round(cells[name].plan.width / layout.dbu)
        turn = db.Trans(db.Trans.M90) if mirrored else db.Trans()
        box = turn * db.Box(0, 0, width, round(cells[name].plan.height / layout.dbu))
        top.insert(db.CellInstArray(made[name].cell_index(), db.Trans(db.Vector(x - box.left, -box.bottom)) * turn))
        x += width
    for name, pieces in cells["bitcell6t"].pins.items():
        for piece in pieces:
            number, datatype = cells["bitcell6t"].tech.layer(f"{piece.layer}.text")
            centre = db.DTrans(piece.box.center().x + cells["tapstrap"].plan.width, piece.box.center().y)
            top.shapes(layout.layer(number, datatype)).insert(db.DText(name, centre))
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
    tap_row_layout(cells, out / "gds" / "taprow.gds")

    array = array16x16.draw(size)
    write_gds(array, out / "gds" / f"{array16x16.NAME}.gds")
    (out / "lef" / f"{array16x16.NAME}.lef").write_text(lef.document(lef.block(array, *array.size, array.ports)))
    print(f"{array16x16.NAME}: {array.size[0]:g} x {array.size[1]:g} um, {out}/gds/{array16x16.NAME}.gds, {out}/lef/{array16x16.NAME}.lef")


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
