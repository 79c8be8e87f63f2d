"""Draw tia_core, the input stage with its dummy and their bias, from the kit's SG13_dev PCells.

Usage: $PYTHON_EXE layout/tia_core.py OUT.gds
"""

import sys

from kit import LAYERS, Drawing, main, pya, size, snap

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
TRACK_END = 0.25
TRACK_SPACE = 0.4
UNIT_GAP = 0.6
RESISTOR_GAP = 0.8
COLUMN_WIDTH = 0.3


# routing channels between rows
#
# Strips of the row below rise in Metal1 to Metal2 tracks in the lower part of the channel, pins of the row above
# drop to tracks in the upper part, and a net with pins on both sides takes a track in the middle. Metal3 columns
# join a net's tracks across channels.

class Channel:
    def __init__(self, name):
        self.name = name
        self.below = {}
        self.above = {}
        self.spans = {}
        self.tracks = {}
        self.bottom = None

    def pin_from_below(self, net, x, owner, offset, width):
        """A Metal1 pin rising from owner.bottom + offset to the net's track."""
        self.below.setdefault(net, []).append((x, owner, offset, width))
        self.reach(net, x)

    def pin_from_above(self, net, x, owner, offset, width):
        self.above.setdefault(net, []).append((x, owner, offset, width))
        self.reach(net, x)

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def nets(self):
        return set(self.below) | set(self.above) | set(self.spans)

    def allocate(self, quiet=()):
        """Place the tracks: the quiet nets nearest their pins, then the rest, shared nets in the middle."""
        lower = [net for net in self.spans if net in self.below and net not in self.above]
        shared = [net for net in self.spans if net in self.below and net in self.above]
        upper = [net for net in self.spans if net not in self.below]
        bands = [[net for net in lower if net in quiet], [net for net in lower if net not in quiet],
                 [net for net in shared if net not in quiet], [net for net in shared if net in quiet],
                 [net for net in upper if net not in quiet], [net for net in upper if net in quiet]]
        total = 0
        previous = None
        for index, group in enumerate(bands):
            if not group:
                continue
            # a blank level between the main stage's tracks and any other keeps their coupling low
            if previous is not None and (index in (0, 3, 5)) != (previous in (0, 3, 5)):
                total += 1
            previous = index
            levels = []
            placed = {}
            for net in sorted(group, key=lambda name: self.spans[name][0]):
                low, high = self.spans[net]
                for level, occupants in enumerate(levels):
                    if all(low - TRACK_END > other_high + TRACK_END + TRACK_SPACE
                           or high + TRACK_END < other_low - TRACK_END - TRACK_SPACE
                           for other_low, other_high in occupants):
                        occupants.append((low, high))
                        placed[net] = level
                        break
                else:
                    levels.append([(low, high)])
                    placed[net] = len(levels) - 1
            # upper bands fill from the top, so their first tracks lie nearest the row above
            for net, level in placed.items():
                self.tracks[net] = total + (len(levels) - 1 - level if index >= 4 else level)
            total += len(levels)
        levels = [None] * total
        self.levels = max(len(levels), 1)
        self.height = 0.45 + TRACK_PITCH * (self.levels - 1) + 0.45

    def track_y(self, net):
        return self.bottom + 0.45 + TRACK_PITCH * self.tracks[net]

    def draw(self, drawing):
        for net, (low, high) in self.spans.items():
            y = self.track_y(net)
            drawing.box("Metal2", low - TRACK_END, y - TRACK_WIDTH / 2, high + TRACK_END, y + TRACK_WIDTH / 2)
        metal = []
        vias = {}
        for pins, rising in ((self.below, True), (self.above, False)):
            for net, entries in pins.items():
                y = self.track_y(net)
                for x, owner, offset, width in entries:
                    start = owner.bottom + offset
                    end = y + 0.105 if rising else y - 0.105
                    drawing.box("Metal1", x - width / 2, start, x + width / 2, end)
                    metal.append((net, x - width / 2, min(start, end), x + width / 2, max(start, end)))
                    placed = vias.setdefault(net, [])
                    near = [other for other in placed if abs(x - other) <= 0.45]
                    if near:
                        # a via already sits here: bridge to it in Metal1 rather than stack a second one
                        drawing.box("Metal1", min(x - width / 2, near[0] - 0.145), y - 0.105,
                                    max(x + width / 2, near[0] + 0.145), y + 0.105)
                        metal.append((net, min(x - width / 2, near[0] - 0.145), y - 0.105,
                                      max(x + width / 2, near[0] + 0.145), y + 0.105))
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


class Column:
    """A Metal3 column joining a net's tracks in the channels it crosses, optionally carried on to low or high."""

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
        low = min(ys) if self.low is None else min(self.low, min(ys))
        high = max(ys) if self.high is None else max(self.high, max(ys))
        drawing.box("Metal3", self.x - COLUMN_WIDTH / 2, low - 0.15, self.x + COLUMN_WIDTH / 2, high + 0.15)
        for y in ys:
            drawing.via("Metal2", "Metal3", self.x, y)


# transistor rows

class Unit:
    """One transistor PCell of a row: the net of every source/drain strip and of its gates."""

    def __init__(self, kind, fingers, finger_width, length, drain, gate, source, flip=False):
        self.kind = kind
        self.fingers = fingers
        self.finger_width = finger_width
        self.length = length
        self.gate = gate
        first, second = (drain, source) if flip else (source, drain)
        self.strips = [first if k % 2 == 0 else second for k in range(fingers + 1)]
        self.pitch = length + 0.38
        self.width = 0.3 + fingers * self.pitch


class Row:
    """Units side by side on one active height, centred on x = 0, each with its own poly bar."""

    def __init__(self, units, gates_below=True):
        self.units = units
        self.gates_below = gates_below
        self.finger_width = max(unit.finger_width for unit in units)
        self.width = sum(unit.width for unit in units) + UNIT_GAP * (len(units) - 1)
        self.margin_below = 0.48 if gates_below else 0.18
        self.margin_above = 0.18 if gates_below else 0.48
        self.height = self.margin_below + self.finger_width + self.margin_above
        self.places = []
        x = -self.width / 2
        for unit in units:
            self.places.append((unit, x))
            x += unit.width + UNIT_GAP

    def connect(self, below, above):
        active = self.margin_below
        top = active + self.finger_width
        for unit, x in self.places:
            for k, net in enumerate(unit.strips):
                centre = x + 0.15 + unit.pitch * k
                if self.gates_below:
                    above.pin_from_below(net, centre, self, top, 0.16)
                else:
                    below.pin_from_above(net, centre, self, active, 0.16)
            for centre in self.contacts(unit, x):
                if self.gates_below:
                    below.pin_from_above(unit.gate, centre, self, active - 0.41, 0.26)
                else:
                    above.pin_from_below(unit.gate, centre, self, top + 0.41, 0.26)

    @staticmethod
    def contacts(unit, x):
        fingers = [0] if unit.fingers <= 2 else range(1, unit.fingers, 4)
        return [x + 0.34 + unit.pitch * k + unit.length / 2 for k in fingers]

    def draw(self, drawing):
        active = self.bottom + self.margin_below
        top = active + self.finger_width
        for unit, x in self.places:
            params = {"w": size(unit.fingers * unit.finger_width), "l": size(unit.length), "ng": unit.fingers}
            drawing.pcell(unit.kind, params, x, active)
            low, high = (active - 0.48, active - 0.18) if self.gates_below else (top + 0.18, top + 0.48)
            drawing.box("GatPoly", x + 0.34, low, x + 0.34 + unit.pitch * (unit.fingers - 1) + unit.length, high)
            for centre in self.contacts(unit, x):
                drawing.via("GatPoly", "Metal1", centre, (low + high) / 2)

    @property
    def span(self):
        return (-self.width / 2, self.width / 2)


# resistor rows

class Resistor:
    def __init__(self, kind, width, length, nets, bends=0, rotation=0):
        self.kind = kind
        self.params = {"w": size(width), "l": size(length), "b": bends}
        self.nets = nets
        self.rotation = rotation


class ResistorRow:
    """Resistors side by side, centred on x = 0 and aligned at the top or the bottom of their bodies.

    A head above the middle of its body is pinned up into the channel above, one below it down into the channel
    below. nets lists the heads' nets in the order of their height, then of x.
    """

    def __init__(self, drawing, resistors, align="top", gap=RESISTOR_GAP, centred=0, shift=0.0):
        self.resistors = resistors
        self.align = align
        self.shapes = []
        for resistor in resistors:
            cell = drawing.layout.create_cell(resistor.kind, "SG13_dev", resistor.params)
            turn = pya.DCplxTrans(1, resistor.rotation, False, pya.DVector())
            outline = cell.dbbox().transformed(turn)
            heads = []
            iterator = cell.begin_shapes_rec(drawing.layout.layer(*LAYERS["Metal1"]))
            while not iterator.at_end():
                heads.append(iterator.shape().dbbox().transformed(iterator.dtrans()).transformed(turn))
                iterator.next()
            heads.sort(key=lambda head: (round(head.center().y, 2), head.center().x))
            if len(heads) != len(resistor.nets):
                raise RuntimeError(f"{resistor.kind} {resistor.params}: {len(heads)} heads, {len(resistor.nets)} nets")
            self.shapes.append((outline, heads))
        gaps = list(gap) if isinstance(gap, (list, tuple)) else [gap] * (len(resistors) - 1)
        self.height = max(outline.height() for outline, _ in self.shapes)
        self.width = sum(outline.width() for outline, _ in self.shapes) + sum(gaps)
        self.places = []
        outside = sum(outline.width() + space for (outline, _), space in zip(self.shapes[:centred], gaps))
        x = -(self.width - outside) / 2 - outside + shift
        self.span = (x, x + self.width)
        for resistor, (outline, heads), space in zip(resistors, self.shapes, gaps + [0.0]):
            dx = x - outline.left
            dy = self.height - outline.top if align == "top" else -outline.bottom
            self.places.append((resistor, outline, heads, dx, dy))
            x += outline.width() + space

    def connect(self, below, above):
        for resistor, outline, heads, dx, dy in self.places:
            for head, net in zip(heads, resistor.nets):
                centre = dx + head.center().x
                width = min(0.3, head.width())
                if head.center().y > outline.center().y:
                    above.pin_from_below(net, centre, self, dy + head.bottom, width)
                else:
                    below.pin_from_above(net, centre, self, dy + head.top, width)

    def draw(self, drawing):
        for resistor, outline, heads, dx, dy in self.places:
            drawing.pcell(resistor.kind, resistor.params, dx, self.bottom + dy, resistor.rotation)


# floor plan

def nmos(fingers, finger_width, drain, gate, source, flip=False):
    return Unit("nmos", fingers, finger_width, 0.13, drain, gate, source, flip)


def stage_pair(fingers, finger_width, main, dummy):
    """Main and dummy halves ABBA, the main stage inside, each half mirrored about the centre."""
    half = fingers // 2
    return [nmos(half, finger_width, *dummy), nmos(half, finger_width, *main),
            nmos(half, finger_width, *main, flip=True), nmos(half, finger_width, *dummy, flip=True)]


def build():
    drawing = Drawing("tia_core")
    channels = [Channel(f"ch{index}") for index in range(8)]
    ch0, ch1, ch2, ch3, ch4, ch5, ch6, ch7 = channels

    # rows, top to bottom
    pmos_row = Row([Unit("pmos", 5, 1.0, 0.5, "vb3", "pg", "vdd"), Unit("pmos", 8, 1.0, 0.5, "pg", "pg", "vdd")])
    loads = [(1.0, 4.375, "y"), (2.0, 6.82, "out"), (0.5, 9.4, "x")]
    dummy_loads = [Resistor("rppd", width, length, (net + "r", "vdd")) for width, length, net in loads]
    main_loads = [Resistor("rppd", width, length, ("outa" if net == "out" else net, "vdd"))
                  for width, length, net in loads]
    half_loads = dummy_loads + main_loads
    load_row = ResistorRow(drawing, half_loads + list(reversed(half_loads)))
    m2_row = Row(stage_pair(4, 2.0, ("x", "vb2", "in"), ("xr", "vb2", "inr")))
    m1_row = Row(stage_pair(10, 2.0, ("outa", "y", "in"), ("outr", "yr", "inr")))
    m3_row = Row([nmos(1, 1.0, "vb3", "vb3", "vss")]
                 + stage_pair(10, 1.0, ("y", "g3", "vss"), ("yr", "g3r", "vss"))
                 + [nmos(1, 1.0, "vb2", "vb3", "vss", flip=True)])
    m4_row = Row([nmos(1, 2.5, "ib", "ib", "sb")]
                 + stage_pair(24, 2.5, ("in", "ib", "s4"), ("inr", "ib", "s4r"))
                 + [nmos(1, 2.5, "pg", "ib", "st", flip=True)], gates_below=False)
    degeneration = [Resistor("rppd", 2.0, 3.905, ("vss", "s4r")), Resistor("rppd", 2.0, 3.905, ("vss", "s4"))]
    tail_row = ResistorRow(drawing, [Resistor("rppd", 1.0, 5.27, ("sb", "vss"), bends=3, rotation=180)]
                           + degeneration + list(reversed(degeneration))
                           + [Resistor("rppd", 1.0, 5.27, ("st", "vss"), bends=3, rotation=180)],
                           gap=[1.0, 4.62, 4.62, 4.62, 1.0])
    rows = [pmos_row, load_row, m2_row, m1_row, m3_row, m4_row, tail_row]
    for index, row in enumerate(rows):
        row.connect(channels[index + 1], channels[index])
    half = max(max(abs(row.span[0]), abs(row.span[1])) for row in rows)

    # vb2 replica resistor beside the pmos row, its heads down in ch1
    replica = ResistorRow(drawing, [Resistor("rppd", 1.0, 4.805, ("vdd", "vb2"), bends=3)], align="bottom",
                          shift=pmos_row.span[0] - 1.7 - 2.47)
    replica.connect(ch1, None)

    # substrate ties beside the array, reached by the vss tracks
    tie = half + 0.7
    for channel in (ch4, ch6, ch7):
        channel.reach("vss", -tie - 0.5)
        channel.reach("vss", tie + 0.5)

    # columns: the main stage's in the middle, bias on the left, the dummy's on the right
    left = [-(tie + 1.9 + 0.8 * k) for k in range(4)]
    right = [tie + 1.9 + 0.8 * k for k in range(4)]
    columns = [
        Column("in", 2.4, [ch2, ch3, ch6]),
        Column("outa", -2.4, [ch2, ch3]),
        Column("y", 0.0, [ch2, ch4]),
        Column("vdd", left[0], [ch0, ch1]),
        Column("vb2", left[1], [ch1, ch3, ch4], low=-1.5),
        Column("pg", left[2], [ch0, ch1, ch6]),
        Column("ib", left[3], [ch5, ch6]),
        Column("inr", right[0], [ch2, ch3, ch6], low=-1.5),
        Column("outr", right[1], [ch2, ch3]),
        Column("yr", right[2], [ch2, ch4]),
        Column("vb3", right[3], [ch0, ch4, ch5]),
    ]

    # coupling capacitors beside the level shifters, bias resistors outside the columns
    clearance = max(m1_row.width, m2_row.width) / 2 + 1.5
    coupling = {"main": (-clearance - 10.0, "x", "g3", -1), "dummy": (clearance, "xr", "g3r", 1)}
    for name, (mim_left, bottom_net, top_net, side) in coupling.items():
        inner = mim_left + 10.0 if side < 0 else mim_left
        ch2.reach(bottom_net, inner - side * 0.95)
        ch5.reach(top_net, mim_left + 5.0)
    bias_rows = []
    outside = tie + 1.9 + 0.8 * 3 + 1.5 + 3.41
    for shift, nets in ((-outside, ("vb3", "g3")), (outside, ("g3r", "vb3"))):
        row = ResistorRow(drawing, [Resistor("rhigh", 0.5, 33.2, nets, bends=9)], align="bottom", shift=shift)
        row.connect(ch5, None)
        bias_rows.append(row)

    quiet = {"x", "y", "outa", "in", "g3", "s4"}
    for channel in channels:
        channel.allocate(quiet)

    # stack from the bottom
    stack = [ch0, pmos_row, ch1, load_row, ch2, m2_row, ch3, m1_row, ch4, m3_row, ch5, m4_row, ch6, tail_row, ch7]
    y = 0.0
    for item in reversed(stack):
        item.bottom = y
        y += item.height
    top = y
    for row in bias_rows:
        row.bottom = ch5.bottom + ch5.height + 0.8
    replica.bottom = ch1.bottom + ch1.height + 0.3

    # draw the array
    for row in rows + bias_rows + [replica]:
        row.draw(drawing)
    for channel in channels:
        channel.draw(drawing)
    for column in columns:
        column.draw(drawing)

    # well and tap of the pmos row
    active = pmos_row.bottom + pmos_row.margin_below
    tap_x = pmos_row.span[1] + 0.9
    drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, active)
    drawing.box("NWell", pmos_row.span[0] - 0.31, active - 0.31, tap_x + 1.24, active + 1.31)
    drawing.box("pSD", pmos_row.span[0] - 0.18, active - 0.3, pmos_row.span[1] + 0.18, active + 1.3)
    vdd_y = ch0.track_y("vdd")
    drawing.box("Metal1", tap_x + 0.08, active + 0.5, tap_x + 0.92, vdd_y + 0.105)
    drawing.via("Metal1", "Metal2", tap_x + 0.5, vdd_y)
    drawing.box("Metal2", ch0.spans["vdd"][1], vdd_y - 0.15, tap_x + 0.75, vdd_y + 0.15)

    # substrate strips beside the array
    for x in (-tie - 1.0, tie):
        drawing.pcell("ptap1", {"w": "1u", "l": size(top)}, x, 0.0)
        for channel in (ch4, ch6, ch7):
            drawing.via("Metal1", "Metal2", x + 0.5, channel.track_y("vss"))

    # coupling capacitors: bottom plate to x, top plate down to g3
    for name, (mim_left, bottom_net, top_net, side) in coupling.items():
        inner = mim_left + 10.0 if side < 0 else mim_left
        mim_top = ch2.bottom + ch2.height - 0.8
        drawing.pcell("cmim", {"w": "10u", "l": "10u"}, mim_left, mim_top - 10.0)
        y_bottom = ch2.track_y(bottom_net)
        tab = inner - side * 0.95
        drawing.box("Metal5", inner, y_bottom - 0.6, inner - side * 1.5, y_bottom + 0.6)
        drawing.via("Metal2", "Metal3", tab, y_bottom)
        drawing.via("Metal3", "Metal5", tab, y_bottom, 2, 2)

        centre = mim_left + 5.0
        y_top = ch5.track_y(top_net)
        landing = ch5.bottom + ch5.height + 1.0
        drawing.via("Metal2", "Metal3", centre, y_top)
        drawing.box("Metal3", centre - 0.15, y_top - 0.15, centre + 0.15, landing)
        drawing.via("Metal3", "TopMetal1", centre, landing, 2, 2)
        drawing.box("TopMetal1", centre - 0.82, landing, centre + 0.82, mim_top - 9.0)

    # photodiode copy at inr and the vb2 reservoir, below their columns, bottom plates to vss
    mim_top = -3.5
    inr_x, vb2_x = right[0], left[1]
    vss_y = ch7.track_y("vss")
    for x, width, tab in ((inr_x, 8.165, -2.5), (vb2_x, 18.26, 6.0)):
        drawing.pcell("cmim", {"w": size(width), "l": size(width)}, x - width / 2, mim_top - width)
        drawing.box("Metal5", x + tab - 0.5, mim_top, x + tab + 0.5, vss_y + 0.35)
        drawing.via("Metal2", "Metal5", x + tab, vss_y, 2, 2)
        drawing.via("Metal3", "TopMetal1", x, -1.5, 2, 2)
        drawing.box("TopMetal1", x - 0.82, mim_top - 1.0, x + 0.82, -1.5)

    # ports
    for net, layer, x, y in (("in", "Metal3", 2.4, ch3.track_y("in")),
                             ("outa", "Metal3", -2.4, ch3.track_y("outa")),
                             ("inr", "Metal3", inr_x, ch3.track_y("inr")),
                             ("outr", "Metal3", right[1], ch3.track_y("outr")),
                             ("vdd", "Metal3", left[0], ch1.track_y("vdd")),
                             ("ib", "Metal3", left[3], ch6.track_y("ib")),
                             ("vss", "Metal2", 0.0, vss_y)):
        drawing.label(layer, net, x, y)

    # substrate ring, joined to the vss track at both sides
    ring = drawing.tie_ring()
    drawing.box("Metal2", ring.left + 0.2, vss_y - 0.15, ring.right - 0.2, vss_y + 0.15)
    for x in (ring.left + 0.5, ring.right - 0.5):
        drawing.via("Metal1", "Metal2", x, vss_y)

    return drawing


if __name__ == "__main__":
    sys.exit(main(build, sys.argv))
