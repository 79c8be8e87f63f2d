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


# rows of PCells and the Metal2 channels between them, shared by the block scripts drawn after tia_core

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
TRACK_END = 0.25
TRACK_SPACE = 0.4
CHANNEL_EDGE = 0.45
PIN_WIDTH = 0.16
UNIT_GAP = 0.6
COLUMN_WIDTH = 0.3


class Channel:
    """Metal2 tracks between two rows, each net on the level that the block gives it (0 at the bottom)."""

    def __init__(self, name, levels):
        self.name = name
        self.levels = levels
        self.pins = []
        self.spans = {}
        self.height = 2 * CHANNEL_EDGE + TRACK_PITCH * (max(levels.values()) if levels else 0)

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def pin(self, net, x, y, width=PIN_WIDTH):
        """A Metal1 pin from (x, y) to the net's track."""
        if net not in self.levels:
            raise RuntimeError(f"{self.name}: no track for {net}")
        self.pins.append((net, x, y, width))
        self.reach(net, x)

    def track_y(self, net):
        return self.bottom + CHANNEL_EDGE + TRACK_PITCH * self.levels[net]

    def draw(self, drawing):
        for net, (low, high) in self.spans.items():
            for other, (other_low, other_high) in self.spans.items():
                if other != net and self.levels[other] == self.levels[net] and \
                        low - TRACK_END < other_high + TRACK_END + TRACK_SPACE and \
                        other_low - TRACK_END < high + TRACK_END + TRACK_SPACE:
                    raise RuntimeError(f"{self.name}: {net} and {other} overlap on one level")
            y = self.track_y(net)
            drawing.box("Metal2", low - TRACK_END, y - TRACK_WIDTH / 2, high + TRACK_END, y + TRACK_WIDTH / 2)
        metal = []
        vias = {}
        for net, x, start, width in self.pins:
            y = self.track_y(net)
            end = y + 0.105 if start < y else y - 0.105
            drawing.box("Metal1", x - width / 2, start, x + width / 2, end)
            metal.append((net, x - width / 2, min(start, end), x + width / 2, max(start, end)))
            placed = vias.setdefault(net, [])
            near = [other for other in placed if abs(x - other) <= 0.45]
            if near:
                # a via already sits here: bridge to it in Metal1 rather than crowd a second one beside it
                left, right = min(x - width / 2, near[0] - 0.145), max(x + width / 2, near[0] + 0.145)
                drawing.box("Metal1", left, y - 0.105, right, y + 0.105)
                metal.append((net, left, y - 0.105, right, y + 0.105))
            else:
                placed.append(x)
                drawing.via("Metal1", "Metal2", x, y)
                metal.append((net, x - 0.145, y - 0.105, x + 0.145, y + 0.105))
        check_clearance(metal, 0.18, self.name)


def check_clearance(shapes, space, where):
    """Fail on two Metal1 shapes of different nets closer than the spacing rule."""
    shapes = sorted(shapes, key=lambda shape: shape[1])
    for index, (net, x1, y1, x2, y2) in enumerate(shapes):
        for other, u1, v1, u2, v2 in shapes[index + 1:]:
            if u1 >= x2 + space:
                break
            if other != net and v1 < y2 + space and y1 < v2 + space:
                raise RuntimeError(f"{where}: {net} and {other} closer than {space} um near ({x1:.2f}, {y1:.2f})")


class Mos:
    """One MOS PCell: the net of every source/drain strip, one gate net, its poly bar above or below."""

    def __init__(self, kind, fingers, finger_width, length, strips, gate, bar="above"):
        if len(strips) != fingers + 1:
            raise RuntimeError(f"{fingers} fingers need {fingers + 1} strips, not {len(strips)}")
        self.kind = kind
        self.fingers = fingers
        self.finger_width = finger_width
        self.length = length
        self.strips = strips
        self.gate = gate
        self.bar = bar
        self.pitch = length + 0.38
        self.width = 0.3 + fingers * self.pitch

    def strip_x(self, k):
        return self.x + 0.15 + self.pitch * k

    def contacts(self):
        fingers = [0] if self.fingers <= 2 else range(1, self.fingers, 4)
        return [self.x + 0.34 + self.pitch * k + self.length / 2 for k in fingers]

    def bar_y(self):
        if self.bar == "above":
            return self.y + self.finger_width + 0.33
        return self.y - 0.33

    def draw(self, drawing):
        params = {"w": size(self.fingers * self.finger_width), "l": size(self.length), "ng": self.fingers}
        drawing.pcell(self.kind, params, self.x, self.y)
        centre = self.bar_y()
        right = self.x + 0.34 + self.pitch * (self.fingers - 1) + self.length
        drawing.box("GatPoly", self.x + 0.34, centre - 0.15, right, centre + 0.15)
        for x in self.contacts():
            drawing.via("GatPoly", "Metal1", x, centre)


class Row:
    """MOS units side by side from x, their actives aligned at the bottom."""

    def __init__(self, units, x=0.0, gaps=None):
        self.units = units
        gaps = gaps or [UNIT_GAP] * (len(units) - 1)
        self.finger_width = max(unit.finger_width for unit in units)
        self.margin_below = 0.48 if any(unit.bar == "below" for unit in units) else 0.18
        self.margin_above = 0.48 if any(unit.bar == "above" for unit in units) else 0.18
        self.height = self.margin_below + self.finger_width + self.margin_above
        self.places = []
        for unit, gap in zip(units, gaps + [0.0]):
            self.places.append((unit, x))
            x += unit.width + gap
        self.right = x

    def connect(self, below, above, down):
        """Strips of the nets in down pin into the channel below, the others into the one above.

        Gates pin into the channel on their bar's side.
        """
        for unit, _ in self.places:
            unit.pins = (below, above, down)

    def draw(self, drawing):
        active = self.bottom + self.margin_below
        for unit, x in self.places:
            unit.x, unit.y = x, active
            unit.draw(drawing)
            below, above, down = unit.pins
            for k, net in enumerate(unit.strips):
                if net in down:
                    below.pin(net, unit.strip_x(k), active)
                else:
                    above.pin(net, unit.strip_x(k), active + unit.finger_width)
            for x_gate in unit.contacts():
                (above if unit.bar == "above" else below).pin(unit.gate, x_gate, unit.bar_y())

    def strip(self, index, k):
        unit, x = self.places[index]
        return x + 0.15 + unit.pitch * k


class Resistor:
    """A resistor PCell with its outline's lower left at (x, y); heads lists its Metal1 heads, bottom to top."""

    def __init__(self, drawing, kind, width, length, x, y, rotation=0):
        params = {"w": size(width), "l": size(length), "b": 0}
        cell = drawing.cell(kind, params)
        turn = pya.DCplxTrans(1, rotation, False, pya.DVector())
        outline = cell.dbbox().transformed(turn)
        shift = pya.DVector(snap(x - outline.left), snap(y - outline.bottom))
        drawing.pcell(kind, params, shift.x, shift.y, rotation)
        self.box = outline.moved(shift)
        self.heads = []
        shapes = cell.begin_shapes_rec(drawing.layout.layer(*LAYERS["Metal1"]))
        while not shapes.at_end():
            self.heads.append(shapes.shape().dbbox().transformed(shapes.dtrans()).transformed(turn).moved(shift))
            shapes.next()
        self.heads.sort(key=lambda head: (round(head.center().y, 2), head.center().x))


class Column:
    """A Metal3 column joining a net's tracks in the channels it crosses, carried on to low or high."""

    def __init__(self, net, x, channels, low=None, high=None):
        self.net = net
        self.x = x
        self.channels = channels
        self.low = low
        self.high = high
        for channel in channels:
            channel.reach(net, x)

    def draw(self, drawing):
        ys = [channel.track_y(self.net) for channel in self.channels]
        low = min(ys + ([self.low] if self.low is not None else []))
        high = max(ys + ([self.high] if self.high is not None else []))
        drawing.box("Metal3", self.x - COLUMN_WIDTH / 2, low - 0.15, self.x + COLUMN_WIDTH / 2, high + 0.15)
        for y in ys:
            drawing.via("Metal2", "Metal3", self.x, y)


def nmos(fingers, finger_width, length, strips, gate, bar="above"):
    return Mos("nmos", fingers, finger_width, length, strips, gate, bar)


def pmos(fingers, finger_width, length, strips, gate, bar="above"):
    return Mos("pmos", fingers, finger_width, length, strips, gate, bar)


def well(drawing, row, taps, net, channel):
    """One NWell over a PMOS row and its ntaps, each tap pinned to its net's track; pSD between the taps."""
    active = row.bottom + row.margin_below
    top = active + row.finger_width
    left, right = row.places[0][1], row.right - UNIT_GAP
    drawing.box("NWell", min([left] + taps) - 0.31, active - 0.31, max([right] + taps) + 1.24, top + 0.31)
    edges = [left - 0.18] + [edge for x in sorted(taps) if left < x < right for edge in (x - 0.72, x + 1.72)]
    edges.append(right + 0.18)
    for low, high in zip(edges[::2], edges[1::2]):
        drawing.box("pSD", low, active - 0.3, high, top + 0.3)
    for x in taps:
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, x, active)
        channel.pin(net, x + 0.5, active + 0.5, 0.3)


def metal2_pad(drawing, x, y):
    """Metal2 around a Metal1-to-Metal3 stack, whose own Metal2 is under the minimum area."""
    drawing.box("Metal2", x - 0.15, y - 0.3, x + 0.15, y + 0.3)
