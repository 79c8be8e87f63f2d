"""The kit's primitives shared by the block scripts: PCells, via stacks, boxes, labels and the substrate ring."""

import os
import sys
import tempfile

# the PCell library writes and deletes helper files while loading, so parallel builds each need their own folder
tempfile.tempdir = tempfile.mkdtemp()
KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}


def snap(value):
    return round(value / GRID) * GRID


def size(value):
    return f"{snap(value):.3f}u"


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def cell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.cell(name, params)
        transform = pya.DCplxTrans(1, rotation, False, pya.DVector(snap(x), snap(y)))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return cell.dbbox().transformed(transform)

    def bbox(self, name, params):
        return self.cell(name, params).dbbox()

    def via(self, bottom, top, x, y, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        return self.pcell("via_stack", params, x, y)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.top.shapes(index).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))

    def tie_ring(self, margin=2.0, width=1.0):
        """A ptap1 ring around everything drawn so far, with Metal1 over it; returns its outer box."""
        outline = self.top.dbbox()
        x0, y0 = snap(outline.left - margin), snap(outline.bottom - margin)
        x1, y1 = snap(outline.right + margin), snap(outline.top + margin)
        side = size(y1 - y0 - 3 * width)
        self.pcell("ptap1", {"w": size(x1 - x0), "l": size(width)}, x0, y0)
        self.pcell("ptap1", {"w": size(x1 - x0), "l": size(width)}, x0, y1 - width)
        self.pcell("ptap1", {"w": size(width), "l": side}, x0, y0 + 1.5 * width)
        self.pcell("ptap1", {"w": size(width), "l": side}, x1 - width, y0 + 1.5 * width)
        for box in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                    (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
            self.box("Metal1", *box)
        return pya.DBox(x0, y0, x1, y1)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


def main(build, argv):
    """Command line of a block script: build() returns its Drawing, written to the one path given."""
    if len(argv) != 2:
        print(f"usage: {os.path.basename(argv[0])} OUT.gds", file=sys.stderr)
        return 2
    build().write(argv[1])
    return 0
