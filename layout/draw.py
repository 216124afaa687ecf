import os

import klayout.db as db

import png

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0)}


class Drawing:
    """One top cell drawn with the kit's PCells, each PCell variant made once."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {layer: self.layout.layer(*numbers) for layer, numbers in LAYERS.items()}
        self.cache = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, bottom, top_layer, x, y, columns=1, rows=1):
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows), x, y)

    def device(self, kind, w, l, fingers, x, y, nets, y_below, y_above, hook):
        """One MOS with its channel bottom at (x, y). Even strips hook down to the source net's line, odd strips
        up to the drain net's, and a poly bar under the channel joins the fingers to the gate net's line.
        Returns the device's width."""
        source, gate, drain = nets
        self.place(self.pcell(kind, w=um(w), l=um(l), ng=str(fingers)), x, y)
        pitch = l + 0.38
        for k in range(fingers + 1):
            strip = x + 0.15 + k * pitch
            if k % 2 == 0:
                hook(source, strip, y, y_below[source])
            else:
                hook(drain, strip, y + w / fingers, y_above[drain])
        self.rect("GatPoly", x + 0.34, y - 0.18, x + 0.15 + fingers * pitch - 0.19, y - 0.6)
        self.via("GatPoly", "Metal1", x + 0.34 + l / 2, y - 0.45)
        hook(gate, x + 0.34 + l / 2, y - 0.45, y_below[gate])
        return fingers * pitch + 0.3

    def trunks(self, spots, trunk_x, wide, line):
        """A Metal3 trunk a net over the heights of its lines, and each Metal2 line from its vias to the trunk."""
        for net, places in spots.items():
            x_trunk = trunk_x[net]
            half = 0.6 if net in wide else 0.25
            heights = sorted({y_line for _, y_line in places})
            self.rect("Metal3", x_trunk - half, heights[0] - 0.5, x_trunk + half, heights[-1] + 0.5)
            for y_line in heights:
                xs = [x for x, y_spot in places if y_spot == y_line] + [x_trunk]
                self.rect("Metal2", min(xs) - 0.3, y_line - line / 2, max(xs) + 0.3, y_line + line / 2)
                self.via("Metal2", "Metal3", x_trunk, y_line, columns=2 if net in wide else 1)

    def label_trunks(self, ports, trunk_x, spots):
        """Each port labelled on Metal3 at the top end of its trunk."""
        for net in ports:
            x, y_end = trunk_x[net], max(y_line for _, y_line in spots[net]) + 0.5
            self.rect("Metal3.pin", x - 0.25, y_end - 1.0, x + 0.25, y_end)
            for layer in ("Metal3.pin", "Metal3.text"):
                self.top.shapes(self.layers[layer]).insert(db.DText(net, db.DTrans(x, y_end - 0.5)))

    def write(self, gds, picture):
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        self.layout.write(gds)
        png.write(gds, picture)
        box = self.top.dbbox()
        print(f"{self.top.name}: {box.width():.1f} x {box.height():.1f} um, {gds}, {picture}")


def um(value):
    return f"{value:g}u"
