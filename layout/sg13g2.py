"""Drawing helpers for SG13G2 cells: kit PCells in rows, straight metal, labels."""

import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Metal3": (30, 0), "Via2": (29, 0), "NWell": (31, 0),
    "Metal4": (50, 0), "Via3": (49, 0), "Metal5": (67, 0), "Via4": (66, 0),
    "TopMetal1": (126, 0), "TopVia1": (125, 0), "MIM": (36, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
METAL_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


class Terminal:
    """A device terminal as a box on its layer, in the cell's microns."""

    def __init__(self, layer, box):
        self.layer = layer
        self.box = box

    @property
    def center(self):
        return self.box.center()


class Device:
    """A placed PCell with its terminals read from its geometry."""

    def __init__(self, kind, instance, layout, origin):
        self.kind = kind
        self.instance = instance
        self.origin = origin
        cell = layout.cell(instance.cell_index)
        self.bbox = cell.dbbox().moved(origin)
        self.strips = sorted(self._boxes(layout, cell, "Metal1"), key=lambda box: box.left)
        self.gates = sorted(self._boxes(layout, cell, "GatPoly"), key=lambda box: box.left)

    def _boxes(self, layout, cell, name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return []
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return [polygon.bbox().to_dtype(layout.dbu).moved(self.origin) for polygon in region.each()]

    def diffusion(self, k):
        """Metal1 strip k, left to right (source, drain, source, ... of a MOS)."""
        return Terminal("Metal1", self.strips[k])


class Cell:
    """A top cell under construction."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    # devices
    def pcell(self, kind, x, y, **parameters):
        """Place one kit PCell with its origin at (x, y)."""
        cell = self.layout.create_cell(kind, "SG13_dev", parameters)
        if cell is None:
            raise ValueError(f"the kit has no PCell {kind}")
        origin = db.DVector(x, y)
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(origin)))
        return Device(kind, instance, self.layout, origin)

    # shapes
    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def wire(self, name, points, width=None):
        """A straight or bent wire through the points, with square ends."""
        width = width or METAL_WIDTH[name]
        path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        self.top.shapes(self.layer(name)).insert(path)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """A via stack between two layers of the STACK, centred at (x, y).

        Metals inside the stack get square pads, because a bare via landing
        is under their minimum area.
        """
        cell = self.layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        inner = STACK[STACK.index(bottom) + 1:STACK.index(top)]
        for name in inner:
            if name.startswith("Metal"):
                self.box(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        return cell.dbbox().moved(db.DVector(x, y))

    def pad(self, name, x, y, half=0.2):
        """A square landing on one metal, for a via end that stands alone."""
        self.box(name, x - half, y - half, x + half, y + half)

    def mim(self, x, y, width, length):
        """A MIM capacitor with its plates brought out on Metal2.

        The top plate (TopMetal1) runs out to the right past the bottom plate
        (Metal5) before it drops, so that its stack cannot touch Metal5. The
        bottom plate gets a Metal5 tab to the left with its own stack. Returns
        the Metal2 points of the top and bottom plates.
        """
        device = self.pcell("cmim", x, y, w=f"{width}u", l=f"{length}u")
        middle = y + length / 2
        top_x = x + width + 0.6 + 1.64 + 0.82
        self.box("TopMetal1", x + width - 1.64, middle - 0.82, top_x + 0.82, middle + 0.82)
        self.via(top_x, middle, "Metal2", "TopMetal1")
        self.pad("Metal2", top_x, middle)
        bottom_x = x - 0.6 - 0.6
        self.box("Metal5", bottom_x - 0.3, middle - 0.3, x, middle + 0.3)
        self.via(bottom_x, middle, "Metal2", "Metal5")
        self.pad("Metal2", bottom_x, middle)
        return device, (top_x, middle), (bottom_x, middle)

    def label(self, name, text, x, y):
        """A port label in the top cell on the metal's text and pin layers."""
        self.top.shapes(self.layout.layer(*TEXT[name])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
        print(f"layout: wrote {path}", flush=True)
