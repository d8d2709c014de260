import dataclasses

import klayout.db as db

from . import tech as technology


@dataclasses.dataclass
class Pin:
    layer: str  # kit layer name, e.g. Metal2
    box: db.DBox


class Canvas:
    """A klayout.db cell drawn in um on kit layer names, with its pins."""

    def __init__(self, name, kit=None, layout=None):
        self.tech = kit or technology.load()
        self.layout = layout or db.Layout()
        self.layout.dbu = technology.sg13g2.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.pins = {}
        self.nets = {}

    def index(self, name):
        number, datatype = self.tech.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box ({left}, {bottom}; {right}, {top})")
        dbu = self.tech.dbu
        shape = db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))
        self.cell.shapes(self.index(layer)).insert(shape)
        return db.DBox(left, bottom, right, top)

    def wire(self, net, layer, left, bottom, right, top):
        """Metal of a known net, kept for the abstract."""
        box = self.box(layer, left, bottom, right, top)
        self.nets.setdefault(net, []).append(Pin(layer, box))
        return box

    def label(self, layer, text, x, y):
        dbu = self.tech.dbu
        self.cell.shapes(self.index(f"{layer}.text")).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))

    def pin(self, name, layer, box, label=True):
        """A port: the metal, its pin shape and a text label at its centre."""
        self.box(layer, *box)
        self.box(f"{layer}.pin", *box)
        if label:
            self.label(layer, name, self.tech.down((box[0] + box[2]) / 2), self.tech.down((box[1] + box[3]) / 2))
        self.pins.setdefault(name, []).append(Pin(layer, db.DBox(*box)))
        self.nets.setdefault(name, []).append(Pin(layer, db.DBox(*box)))

    def region(self, layer):
        """A copy of the layer's shapes; it stays valid after the canvas is gone."""
        region = db.Region()
        region.insert(self.cell.begin_shapes_rec(self.index(layer)))
        return region

    def place(self, other, dx=0.0, dy=0.0, mirror_x=False, mirror_y=False, rename=None):
        """Copy another canvas's shapes in, flat, mirrored first (x to -x, y to -y), then moved by (dx, dy) um.

        rename maps the other canvas's net names to the ones they take here.
        """
        rename = rename or {}
        rotation = 180 if mirror_x else 0
        move = db.ICplxTrans(1.0, rotation, mirror_x != mirror_y, self.tech.dbu(dx), self.tech.dbu(dy))
        for index in other.layout.layer_indexes():
            shapes = other.cell.shapes(index)
            if not shapes.is_empty():
                self.cell.shapes(self.layout.layer(other.layout.get_info(index))).insert(shapes, move)
        dbu = self.layout.dbu

        def moved(pin):
            return Pin(pin.layer, (move * pin.box.to_itype(dbu)).to_dtype(dbu))

        for net, pieces in getattr(other, "nets", {}).items():
            self.nets.setdefault(rename.get(net, net), []).extend(moved(piece) for piece in pieces)
        return {name: [moved(pin) for pin in pins] for name, pins in other.pins.items()}

