import klayout.db as db

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
USES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"WL": "INPUT"}


def site(name, width, height):
    return (f"SITE {name}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE {width:.3f} BY {height:.3f} ;\nEND {name}\n")


def macro(canvas, site_name, width, height, ports):
    """The abstract of a row cell: every port's metal as its PIN, all other metal as OBS."""
    missing = [port for port in ports if port not in canvas.nets]
    if missing:
        raise ValueError(f"{canvas.cell.name} has no drawn metal for the ports {', '.join(missing)}")
    name = canvas.cell.name
    lines = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {site_name} ;"]
    taken = {metal: db.Region() for metal in METALS}
    for port in ports:
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS.get(port, 'INOUT')} ;", f"    USE {USES.get(port, 'SIGNAL')} ;", "    PORT"]
        for metal in METALS:
            pieces = [piece.box for piece in canvas.nets[port] if piece.layer == metal]
            if not pieces:
                continue
            region = db.Region([box.to_itype(canvas.layout.dbu) for box in pieces])
            taken[metal] += region
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        RECT {_rect(box, canvas.layout.dbu)} ;" for box in _boxes(region)]
        lines += ["    END", f"  END {port}"]
    obstruction = []
    for metal in METALS:
        rest = canvas.region(metal) - taken[metal]
        if not rest.is_empty():
            obstruction.append(f"    LAYER {metal} ;")
            obstruction += [f"      RECT {_rect(box, canvas.layout.dbu)} ;" for box in _boxes(rest)]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def document(*parts):
    return "# Written by snip-cell views (snipcell/lef.py) from the layout generators; not edited by hand.\nVERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n" + "\n".join(parts) + "\nEND LIBRARY\n"


def _boxes(region):
    merged = region.merged()
    pieces = merged.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise ValueError(f"metal shape {polygon} is no rectangle; the abstract writes rectangles only")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def _rect(box, dbu):
    return f"{box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f}"
