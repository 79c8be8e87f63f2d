"""Floorplan of the five drawn blocks to scale, and the wire load of each net between them.

Usage: $PYTHON_EXE layout/floorplan.py GDS_FOLDER OUT.png
"""

import os
import re
import sys

from kit import Drawing, pya

GAP = 6.0
WIRE = ("Metal3", 0.3)
RULES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")
MAGIC_LAYER = {"Metal2": "allm2", "Metal3": "allm3", "Metal4": "allm4"}

# nets between blocks; each pair of a differential signal is routed side by side at equal length
NETS = [
    ("iin", [("tia_core", "in"), ("dcoc", "in")]),
    ("inr", [("tia_core", "inr"), ("dcoc", "inr")]),
    ("outa", [("tia_core", "outa"), ("postamp", "inp")]),
    ("outr", [("tia_core", "outr"), ("postamp", "inn")]),
    ("amp_p", [("postamp", "outp"), ("obuf", "inp")]),
    ("amp_n", [("postamp", "outn"), ("obuf", "inn")]),
    ("outp", [("obuf", "outp"), ("dcoc", "senp")]),
    ("outn", [("obuf", "outn"), ("dcoc", "senn")]),
    ("ib_core", [("bias", "ib_core"), ("tia_core", "ib")]),
    ("ib_pa", [("bias", "ib_pa"), ("postamp", "ib")]),
    ("ib_buf", [("bias", "ib_buf"), ("obuf", "ib")]),
    ("ib_dcoc", [("bias", "ib_dcoc"), ("dcoc", "ib")]),
]
PAIRS = [("iin", "inr"), ("outa", "outr"), ("amp_p", "amp_n"), ("outp", "outn")]


def wire_capacitance_per_um(layer, width):
    """Area and fringe capacitance to substrate from the kit's Magic extraction rules, nominal variant, in fF/um."""
    with open(RULES) as stream:
        text = stream.read()
    nominal = re.split(r"^variants ", text, flags=re.M)
    nominal = next(part for part in nominal if part.startswith("()\n"))
    name = MAGIC_LAYER[layer]
    area = re.search(rf"^\s*defaultareacap\s+{name}\s+\S+\s+([0-9.]+)\s*$", nominal, re.M)
    fringe = re.search(rf"^\s*defaultperimeter\s+{name}\s+\S+\s+([0-9.]+)\s*$", nominal, re.M)
    if not area or not fringe:
        raise RuntimeError(f"{RULES}: no substrate capacitance for {name}")
    return (width * float(area.group(1)) + 2 * float(fringe.group(1))) / 1000


class Block:
    def __init__(self, folder, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.read(os.path.join(folder, f"{name}.gds"))
        self.cell = self.layout.top_cell()
        self.outline = self.cell.dbbox()
        self.ports = {}
        for index in self.layout.layer_indexes():
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    self.ports[shape.text.string] = pya.DPoint(shape.text.x, shape.text.y) * self.layout.dbu
        self.place(pya.DCplxTrans())

    def place(self, transform):
        self.transform = transform
        self.box = self.outline.transformed(transform)

    def port(self, name):
        if name not in self.ports:
            raise RuntimeError(f"{self.name}: no port {name}")
        return self.transform * self.ports[name]

    def move(self, dx, dy):
        self.place(pya.DCplxTrans(dx, dy) * self.transform)


def beside(block, anchor, side, port, anchor_port, rotation=0, mirror=False):
    """Place block GAP from anchor's side, turned by rotation, with port level with anchor_port."""
    block.place(pya.DCplxTrans(1, rotation, mirror, 0, 0))
    target = anchor.port(anchor_port)
    here = block.port(port)
    if side in ("right", "left"):
        dx = anchor.box.right + GAP - block.box.left if side == "right" else anchor.box.left - GAP - block.box.right
        block.move(dx, target.y - here.y)
    else:
        dy = anchor.box.bottom - GAP - block.box.top if side == "below" else anchor.box.top + GAP - block.box.bottom
        block.move(target.x - here.x, dy)


def floorplan(folder):
    blocks = {name: Block(folder, name) for name in ("tia_core", "postamp", "obuf", "dcoc", "bias")}
    core = blocks["tia_core"]
    beside(blocks["postamp"], core, "right", "inp", "outa")
    beside(blocks["obuf"], blocks["postamp"], "right", "inp", "outp")
    # the loop sits under the chain, mirrored so that its sink drains face the core and its sense inputs the buffer
    beside(blocks["dcoc"], core, "below", "in", "in", mirror=True)
    chain_bottom = min(blocks[name].box.bottom for name in ("tia_core", "postamp", "obuf"))
    blocks["dcoc"].move(blocks["obuf"].box.right - blocks["dcoc"].box.right, chain_bottom - GAP - blocks["dcoc"].box.top)
    beside(blocks["bias"], core, "left", "ib_core", "ib")
    return blocks


def route(blocks):
    """Each net's length as the half perimeter of its pins' box, the Manhattan length for two pins."""
    lengths = {}
    for net, pins in NETS:
        points = [blocks[block].port(port) for block, port in pins]
        xs, ys = [point.x for point in points], [point.y for point in points]
        lengths[net] = (max(xs) - min(xs)) + (max(ys) - min(ys))
    for first, second in PAIRS:
        lengths[first] = lengths[second] = max(lengths[first], lengths[second])
    return lengths


def draw(blocks, lengths, path):
    drawing = Drawing("hairo_floorplan")
    for block in blocks.values():
        cell = drawing.layout.create_cell(block.name)
        cell.copy_tree(block.cell)
        drawing.top.insert(pya.DCellInstArray(cell.cell_index(), block.transform))
    for net, pins in NETS:
        points = [blocks[block].port(port) for block, port in pins]
        for start, end in zip(points, points[1:]):
            drawing.box("Metal4", start.x - 0.5, start.y - 0.5, end.x + 0.5, start.y + 0.5)
            drawing.box("Metal4", end.x - 0.5, start.y - 0.5, end.x + 0.5, end.y + 0.5)
    gds = os.path.splitext(path)[0] + ".gds"
    drawing.write(gds)
    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                       "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 700)
    os.remove(gds)


def main(argv):
    if len(argv) != 3:
        print("usage: floorplan.py GDS_FOLDER OUT.png", file=sys.stderr)
        return 2
    blocks = floorplan(argv[1])
    lengths = route(blocks)
    per_um = wire_capacitance_per_um(*WIRE)
    print(f"{'block':10s} {'x':>8s} {'y':>8s} {'width':>8s} {'height':>8s}")
    for block in blocks.values():
        print(f"{block.name:10s} {block.box.left:8.1f} {block.box.bottom:8.1f} {block.box.width():8.1f} "
              f"{block.box.height():8.1f}")
    print(f"\n{WIRE[0]} {WIRE[1]} um wide: {per_um * 1000:.1f} aF/um to substrate")
    print(f"{'net':10s} {'length_um':>10s} {'c_ff':>6s}")
    for net, _ in NETS:
        print(f"{net:10s} {lengths[net]:10.1f} {lengths[net] * per_um:6.2f}")
    draw(blocks, lengths, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
