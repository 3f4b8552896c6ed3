# SG13G2 drawing helpers
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
# Port labels go on the metal's text purpose; labels on TEXT fail the kit's LVS.
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
          "TopMetal1": (126, 25)}


class Drawing:
    """One top cell built from the kit's PCells, with wires and port labels, in um."""

    def __init__(self, name):
        if not os.path.isdir(KIT):
            raise SystemExit(f"layout: no KLayout technology under {KIT}; set PDK_ROOT")
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise SystemExit("layout: the kit's SG13_dev PCell library did not load")
        self.cells = {}

    def layer(self, name, labels=False):
        number, datatype = (LABELS if labels else LAYERS)[name]
        return self.layout.layer(number, datatype)

    def pcell(self, kind, **params):
        """The kit's PCell `kind` with string parameters, made once for each parameter set."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"layout: the kit has no PCell {kind}")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        """Place `cell` with its origin at (x, y) um; returns the placed bounding box in um."""
        transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        return instance.dbbox()

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, points, width):
        """A path of `width` um through `points`, with square ends of half its width."""
        path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        self.top.shapes(self.layer(layer)).insert(path)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """The kit's via stack from `bottom` to `top`, centred at (x, y); returns its bounding box."""
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                          vt1_columns=columns, vt1_rows=rows, vt2_columns=columns, vt2_rows=rows)
        box = cell.dbbox()
        return self.place(cell, x - box.center().x, y - box.center().y)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(layer, labels=True)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        folder = os.path.dirname(path)
        if folder:
            os.makedirs(folder, exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"layout: wrote {path}, {self.top.name} {box.width():.2f} x {box.height():.2f} um")

    def boxes(self, cell, layer):
        """The boxes of `cell` on `layer` in um, sorted from left to right, repeats dropped."""
        found = {(b.left, b.bottom, b.right, b.top) for b in
                 (s.dbbox() for s in cell.shapes(self.layer(layer)).each() if not s.is_text())}
        return [db.DBox(*values) for values in sorted(found)]


class Mirror:
    """Draws into a Drawing through x -> sx x, y -> sy y, so one routine draws each quarter of a block."""

    def __init__(self, drawing, sx=1, sy=1):
        self.drawing = drawing
        self.sx = sx
        self.sy = sy

    def point(self, x, y):
        return self.sx * x, self.sy * y

    def place(self, cell, x, y):
        rotation = 180 if self.sx < 0 else 0
        mirror = self.sx * self.sy < 0
        return self.drawing.place(cell, *self.point(x, y), rotation=rotation, mirror=mirror)

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, *self.point(x1, y1), *self.point(x2, y2))

    def wire(self, layer, points, width):
        self.drawing.wire(layer, [self.point(x, y) for x, y in points], width)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        return self.drawing.via(bottom, top, *self.point(x, y), columns, rows)
