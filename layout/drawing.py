import os
import sys

import pya

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
STDCELLS = PDK + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "pSD": (14, 0), "nSD": (7, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


class Drawing:
    """One top cell in a fresh sg13g2 layout, with the kit's PCells and standard cells placed into it."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.library = None
        self.copied = {}

    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        # KLayout ends a script on SystemExit with a message silently and with status 0, so both are given here
        if cell is None:
            print(f"no PCell {name} in SG13_dev", file=sys.stderr)
            raise SystemExit(1)
        return cell

    def stdcell(self, name):
        if name not in self.copied:
            if self.library is None:
                self.library = pya.Layout()
                self.library.read(STDCELLS)
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.library.cell(name))
            self.copied[name] = cell
        return self.copied[name]

    def pins(self, cell, number=8):
        """Pin boxes (datatype 2) of a cell on one metal, in its own coordinates."""
        found = []
        shapes = cell.begin_shapes_rec(self.layout.layer(number, 2))
        while not shapes.at_end():
            found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
            shapes.next()
        return found

    def label(self, name, text, box):
        number, _ = LAYERS[name]
        self.top.shapes(self.layout.layer(number, 2)).insert(box)
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, box.center().x, box.center().y))

    def write(self, out):
        """Moves the drawing's lower left corner to the origin and writes it."""
        box = self.top.dbbox()
        self.top.transform(pya.DTrans(-box.left, -box.bottom))
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        self.layout.write(out)
        print(f"{self.name} {box.width():.2f} x {box.height():.2f} um")


class Frame:
    """Draws through one transformation, so a mirrored half is drawn as the plain one."""

    def __init__(self, drawing, trans=None):
        self.drawing = drawing
        self.trans = trans or pya.DTrans()

    def rect(self, name, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.drawing.top.shapes(self.drawing.layer[name]).insert(box.transformed(self.trans))

    def place(self, cell, x, y, turn=None):
        trans = self.trans * pya.DTrans(pya.DVector(x, y)) * (turn or pya.DTrans())
        self.drawing.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def via(self, bottom, top_layer, x, y, columns=1, rows=1):
        stack = self.drawing.layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows,
            "vt1_columns": min(columns, 2), "vt1_rows": min(rows, 2)})
        self.place(stack, x, y)

        # one-via stacks leave pads under the minimum area on the layers between
        if columns == 1 and rows == 1 and bottom in METALS and top_layer in METALS:
            for name in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
                self.rect(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via1(self, x, y):
        self.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
