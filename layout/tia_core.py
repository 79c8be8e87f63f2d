"""Draw tia_core, the input stage with its dummy and their bias, from the kit's SG13_dev PCells.

Usage: $PYTHON_EXE layout/tia_core.py OUT.gds
"""

import copy
import sys

from kit import LAYERS, Drawing, main, pya, size, snap

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
TRACK_END = 0.25
TRACK_SPACE = 0.4
UNIT_GAP = 0.6
CENTRE_GAP = 0.6
RESISTOR_GAP = 0.8
COLUMN_WIDTH = 0.3
BRIDGE_WIDTH = 0.26
BRIDGE_PITCH = 0.6
SLOT = 0.6

STAGE = {"in": "inr", "outa": "outr", "x": "xr", "y": "yr", "g3": "g3r", "s4": "s4r"}
TWIN = {**STAGE, **{dummy: main for main, dummy in STAGE.items()}}
OPPOSITE = {"L": "R", "R": "L", "C": "C"}

# The dummy is drawn as the mirror image of the main stage about x = 0, with every stage net exchanged for its
# twin, so both stages' nets carry the same wiring. Each device is split into two halves interleaved main, dummy,
# main, dummy across its row, so each stage has a half on either side of the centre line, and each stage net
# crosses that line once in each channel it uses.


def twin(net):
    return TWIN.get(net, net)


def mirrored(trans):
    """trans followed by a reflection about x = 0."""
    return pya.DCplxTrans(1, 180, True, pya.DVector()) * trans


def place(drawing, name, params, trans):
    cell = drawing.cell(name, params)
    drawing.top.insert(pya.DCellInstArray(cell.cell_index(), trans))


# routing channels between rows
#
# Each net has a piece of Metal2 track on either side of the centre line. A piece and its mirror image, the twin
# net's piece on the other side, share one level, so the channel is symmetric about x = 0. Shared nets named in
# across take one track spanning both sides.

class Channel:
    def __init__(self, name, across=(), symmetric=True):
        self.name = name
        self.across = set(across)
        self.symmetric = symmetric
        self.pins = {}
        self.spans = {}
        self.tracks = {}
        self.bottom = None

    def key(self, net, x):
        if net in self.across or not self.symmetric:
            return (net, "C")
        return (net, "L" if x < 0 else "R")

    def pin_from_below(self, net, x, owner, offset, width):
        """A Metal1 pin rising from owner.bottom + offset to the net's track."""
        self.pins.setdefault(self.key(net, x), []).append((x, owner, offset, width, True))
        self.reach(net, x)

    def pin_from_above(self, net, x, owner, offset, width):
        self.pins.setdefault(self.key(net, x), []).append((x, owner, offset, width, False))
        self.reach(net, x)

    def reach(self, net, x):
        key = self.key(net, x)
        low, high = self.spans.get(key, (x, x))
        self.spans[key] = (min(low, x), max(high, x))

    def mirror(self, key):
        return (twin(key[0]), OPPOSITE[key[1]])

    def check_mirror(self):
        for key, (low, high) in self.spans.items():
            other = self.spans.get(self.mirror(key))
            if other is None or abs(other[0] + high) > 1e-6 or abs(other[1] + low) > 1e-6:
                raise RuntimeError(f"{self.name}: {key} spans {low:.3f} to {high:.3f}, its mirror {other}")
            if key[1] != "C" and max(abs(low), abs(high)) and min(abs(low), abs(high)) < 0.45 - 1e-6:
                raise RuntimeError(f"{self.name}: {key} reaches the centre line")

    def allocate(self, quiet=()):
        """Place the tracks: the quiet nets nearest their pins, then the rest, shared nets in the middle."""
        if self.symmetric:
            self.check_mirror()
            keys = [key for key in self.spans if key[1] != "R"]
        else:
            keys = list(self.spans)

        def band(key):
            rising = {pin[4] for pin in self.pins.get(key, [])}
            return {frozenset([True]): 0, frozenset([False]): 2}.get(frozenset(rising), 1)

        def interval(key):
            low, high = self.spans[key]
            return (low, 1e9) if key[1] == "C" and self.symmetric else (low, high)

        lower = [key for key in keys if band(key) == 0]
        shared = [key for key in keys if band(key) == 1]
        upper = [key for key in keys if band(key) == 2]
        if self.symmetric:
            total = self.pack_apart(lower, shared, upper, interval, quiet)
        else:
            total = self.pack(lower, shared, upper, interval, quiet)
        self.levels = max(total, 1)
        self.height = 0.45 + TRACK_PITCH * (self.levels - 1) + 0.45

    def pack(self, lower, shared, upper, interval, quiet):
        """Levels for the keys, packed side by side wherever their tracks do not overlap."""
        bands = [[key for key in lower if key[0] in quiet], [key for key in lower if key[0] not in quiet],
                 [key for key in shared if key[0] not in quiet], [key for key in shared if key[0] in quiet],
                 [key for key in upper if key[0] not in quiet], [key for key in upper if key[0] in quiet]]
        total = 0
        previous = None
        for index, group in enumerate(bands):
            if not group:
                continue
            # a blank level between the stages' tracks and any other keeps their coupling low
            if previous is not None and (index in (0, 3, 5)) != (previous in (0, 3, 5)):
                total += 1
            previous = index
            levels = []
            placed = {}
            for key in sorted(group, key=lambda key: (interval(key)[0], key)):
                low, high = interval(key)
                for level, occupants in enumerate(levels):
                    if all(apart(low, high, other_low, other_high) for other_low, other_high in occupants):
                        occupants.append((low, high))
                        placed[key] = level
                        break
                else:
                    levels.append([(low, high)])
                    placed[key] = len(levels) - 1
            # upper bands fill from the top, so their first tracks lie nearest the row above
            for key, level in placed.items():
                self.tracks[key] = total + (len(levels) - 1 - level if index >= 4 else level)
            total += len(levels)
        return total

    def pack_apart(self, lower, shared, upper, interval, quiet):
        """Levels for the keys and their mirror images, no two overlapping tracks on neighbouring levels.

        Neighbouring tracks 0.3 um apart couple about twice as much as either has to the substrate, so a track
        shares its neighbouring levels only with tracks beside it, not over it.
        """
        def fill(groups):
            levels = []
            placed = {}
            for group in groups:
                for key in sorted(group, key=lambda key: (interval(key)[0], key)):
                    low, high = interval(key)
                    for level in range(len(levels) + 2):
                        while len(levels) <= level:
                            levels.append([])
                        clear = all(apart(low, high, *other) for other in levels[level])
                        beside = all(not overlap(low, high, *other)
                                     for near in (level - 1, level + 1) if 0 <= near < len(levels)
                                     for other in levels[near])
                        if clear and beside:
                            levels[level].append((low, high))
                            placed[key] = level
                            break
            while levels and not levels[-1]:
                levels.pop()
            return levels, placed

        bottom, low_keys = fill([[key for key in lower if key[0] in quiet], [key for key in lower if key[0] not in quiet]])
        middle, middle_keys = fill([[key for key in shared if key[0] not in quiet],
                                    [key for key in shared if key[0] in quiet]])
        top, high_keys = fill([[key for key in upper if key[0] in quiet], [key for key in upper if key[0] not in quiet]])
        total = 0
        for levels, placed, reverse in ((bottom, low_keys, False), (middle, middle_keys, False),
                                        (top, high_keys, True)):
            if not levels:
                continue
            if total:
                total += 1
            for key, level in placed.items():
                self.tracks[key] = total + (len(levels) - 1 - level if reverse else level)
                self.tracks[self.mirror(key)] = self.tracks[key]
            total += len(levels)
        return total

    def track_y(self, net, x=0.0):
        return self.bottom + 0.45 + TRACK_PITCH * self.tracks[self.key(net, x)]

    def draw(self, drawing):
        for key, (low, high) in self.spans.items():
            y = self.bottom + 0.45 + TRACK_PITCH * self.tracks[key]
            drawing.box("Metal2", low - TRACK_END, y - TRACK_WIDTH / 2, high + TRACK_END, y + TRACK_WIDTH / 2)
        metal = []
        for key, entries in self.pins.items():
            y = self.bottom + 0.45 + TRACK_PITCH * self.tracks[key]
            vias = []
            # pins nearest the centre first, so a piece and its mirror image bridge alike
            for x, owner, offset, width, rising in sorted(entries, key=lambda entry: (abs(entry[0]), entry[0])):
                start = owner.bottom + offset
                end = y + 0.105 if rising else y - 0.105
                drawing.box("Metal1", x - width / 2, start, x + width / 2, end)
                metal.append((key[0], x - width / 2, min(start, end), x + width / 2, max(start, end)))
                near = [other for other in vias if abs(x - other) <= 0.45]
                if near:
                    # a via already sits here: bridge to it in Metal1 rather than stack a second one
                    drawing.box("Metal1", min(x - width / 2, near[0] - 0.145), y - 0.105,
                                max(x + width / 2, near[0] + 0.145), y + 0.105)
                    metal.append((key[0], min(x - width / 2, near[0] - 0.145), y - 0.105,
                                  max(x + width / 2, near[0] + 0.145), y + 0.105))
                else:
                    vias.append(x)
                    drawing.via("Metal1", "Metal2", x, y)
                    metal.append((key[0], x - 0.145, y - 0.105, x + 0.145, y + 0.105))
        check_clearance(metal, 0.18, self.name)


def apart(low, high, other_low, other_high):
    """Two tracks on one level keep the Metal2 spacing."""
    return (low - TRACK_END > other_high + TRACK_END + TRACK_SPACE
            or high + TRACK_END < other_low - TRACK_END - TRACK_SPACE)


def overlap(low, high, other_low, other_high):
    return low - TRACK_END < other_high + TRACK_END and other_low - TRACK_END < high + TRACK_END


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
    """A Metal3 column joining a net's tracks in the channels it crosses."""

    def __init__(self, net, x, channels):
        self.net = net
        self.x = x
        self.channels = channels
        for channel in channels:
            channel.reach(net, x)

    def draw(self, drawing):
        ys = [channel.track_y(self.net, self.x) for channel in self.channels]
        low, high = min(ys), max(ys)
        drawing.box("Metal3", self.x - COLUMN_WIDTH / 2, low - 0.15, self.x + COLUMN_WIDTH / 2, high + 0.15)
        for y in ys:
            drawing.via("Metal2", "Metal3", self.x, y)


def column_pair(net, x, channels):
    """A column left of the centre line and its mirror image on the twin net."""
    return [Column(net, -abs(x), channels), Column(twin(net), abs(x), channels)]


class Crossing:
    """A stage net's left and right pieces joined across the centre line, and its twin's the mirror way.

    The net's pieces left of the centre are joined by a Metal3 column at -left, those right of it by one at +right,
    and a bridge on layer joins the two columns; the twin uses +left, -right and its own height. With both bridges
    between the net's two levels, both carry the same lengths of each layer.
    """

    def __init__(self, net, left, right, left_stops, right_stops, layer="Metal4"):
        self.net = net
        self.layer = layer
        self.left = left
        self.right = right
        self.left_stops = left_stops
        self.right_stops = right_stops
        self.heights = None
        for channel in left_stops:
            channel.reach(net, -left)
            channel.reach(twin(net), left)
        for channel in right_stops:
            channel.reach(net, right)
            channel.reach(twin(net), -right)

    def span(self):
        """Heights between which the bridges lie on the shortest columns."""
        left = [channel.track_y(self.net, -self.left) for channel in self.left_stops]
        right = [channel.track_y(self.net, self.right) for channel in self.right_stops]
        return min(left), max(right)

    def draw(self, drawing):
        for net, sign, height in ((self.net, 1, self.heights[0]), (twin(self.net), -1, self.heights[1])):
            for x, stops in ((-sign * self.left, self.left_stops), (sign * self.right, self.right_stops)):
                ys = [channel.track_y(net, x) for channel in stops]
                low, high = min(ys + [height]), max(ys + [height])
                # a short column keeps the Metal3 minimum area
                if high - low < 0.2:
                    low, high = (low + high) / 2 - 0.1, (low + high) / 2 + 0.1
                drawing.box("Metal3", x - COLUMN_WIDTH / 2, low - 0.15, x + COLUMN_WIDTH / 2, high + 0.15)
                for y in ys:
                    drawing.via("Metal2", "Metal3", x, y)
                drawing.via("Metal3", self.layer, x, height)
                if self.layer == "Metal5":
                    drawing.box("Metal4", x - 0.2, height - 0.2, x + 0.2, height + 0.2)
            ends = sorted((-sign * self.left, sign * self.right))
            drawing.box(self.layer, ends[0] - 0.145, height - BRIDGE_WIDTH / 2, ends[1] + 0.145,
                        height + BRIDGE_WIDTH / 2)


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
        self.contacts = [0] if fingers <= 2 else list(range(1, fingers, 4))
        self.reflected = False
        self.pitch = length + 0.38
        self.width = 0.3 + fingers * self.pitch

    def renamed(self):
        """The same unit on the twin nets."""
        unit = copy.copy(self)
        unit.gate = twin(self.gate)
        unit.strips = [twin(net) for net in self.strips]
        unit.contacts = list(self.contacts)
        return unit

    def mirror_image(self):
        """The unit reflected about x = 0, on the twin nets."""
        unit = self.renamed()
        unit.strips.reverse()
        unit.contacts = [self.fingers - 1 - k for k in self.contacts]
        unit.reflected = not self.reflected
        return unit


class Row:
    """Units on one row, each with its own poly bar, all strips level on the side facing the strip channel.

    With mirror, units lists the left half from the centre outwards and the right half is its mirror image on the
    twin nets; otherwise the units are placed left to right, centred on x = 0.
    """

    def __init__(self, units, gates_below=True, mirror=True, gap=UNIT_GAP):
        self.gates_below = gates_below
        self.finger_width = max(unit.finger_width for unit in units)
        self.margin_below = 0.48 if gates_below else 0.18
        self.margin_above = 0.18 if gates_below else 0.48
        self.height = self.margin_below + self.finger_width + self.margin_above
        self.places = []
        if mirror:
            x = -CENTRE_GAP / 2
            for unit in units:
                x -= unit.width
                self.places.append((unit, x))
                self.places.append((unit.mirror_image(), -x - unit.width))
                x -= gap
            self.width = 2 * (-x - gap)
        else:
            self.width = sum(unit.width for unit in units) + gap * (len(units) - 1)
            x = -self.width / 2
            for unit in units:
                self.places.append((unit, x))
                x += unit.width + gap

    def active(self, unit):
        """The unit's active bottom above the row's bottom."""
        if self.gates_below:
            return self.margin_below + self.finger_width - unit.finger_width
        return self.margin_below

    def contacts(self, unit, x):
        return [x + 0.34 + unit.pitch * k + unit.length / 2 for k in unit.contacts]

    def connect(self, below, above):
        for unit, x in self.places:
            active = self.active(unit)
            top = active + unit.finger_width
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

    def draw(self, drawing):
        for unit, x in self.places:
            active = self.bottom + self.active(unit)
            top = active + unit.finger_width
            params = {"w": size(unit.fingers * unit.finger_width), "l": size(unit.length), "ng": unit.fingers}
            trans = pya.DCplxTrans(1, 0, False, pya.DVector(snap(x), snap(active)))
            if unit.reflected:
                trans = pya.DCplxTrans(1, 180, True, pya.DVector(snap(x + unit.width), snap(active)))
            place(drawing, unit.kind, params, trans)
            low, high = (active - 0.48, active - 0.18) if self.gates_below else (top + 0.18, top + 0.48)
            drawing.box("GatPoly", x + 0.34, low, x + unit.width - 0.34, high)
            for centre in self.contacts(unit, x):
                drawing.via("GatPoly", "Metal1", centre, (low + high) / 2)

    @property
    def span(self):
        return (-self.width / 2, self.width / 2)


def nmos(fingers, finger_width, drain, gate, source, flip=False):
    return Unit("nmos", fingers, finger_width, 0.13, drain, gate, source, flip)


# resistor rows

class Resistor:
    def __init__(self, kind, width, length, nets, bends=0, rotation=0):
        self.kind = kind
        self.params = {"w": size(width), "l": size(length), "b": bends}
        self.nets = nets
        self.rotation = rotation

    def renamed(self):
        resistor = copy.copy(self)
        resistor.nets = tuple(twin(net) for net in self.nets)
        return resistor


class ResistorRow:
    """Resistors side by side, aligned at the top or the bottom of their bodies.

    With mirror, resistors lists the left half from the centre outwards and the right half is its mirror image on
    the twin nets; otherwise they are placed left to right, centred on x = 0. nets lists each resistor's heads in
    the order of their height, then of x. A head above the middle of its body is pinned up into the channel
    above, one below it down into the channel below.
    """

    def __init__(self, drawing, resistors, align="top", gap=RESISTOR_GAP, mirror=True, centre_gap=CENTRE_GAP):
        shapes = []
        for resistor in resistors:
            cell = drawing.cell(resistor.kind, resistor.params)
            turn = pya.DCplxTrans(1, resistor.rotation, False, pya.DVector())
            heads = []
            iterator = cell.begin_shapes_rec(drawing.layout.layer(*LAYERS["Metal1"]))
            while not iterator.at_end():
                heads.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
                iterator.next()
            heads.sort(key=lambda head: (round(head.transformed(turn).center().y, 2), head.transformed(turn).center().x))
            if len(heads) != len(resistor.nets):
                raise RuntimeError(f"{resistor.kind} {resistor.params}: {len(heads)} heads, {len(resistor.nets)} nets")
            shapes.append((resistor, cell.dbbox(), cell.dbbox().transformed(turn), heads))
        gaps = list(gap) if isinstance(gap, (list, tuple)) else [gap] * len(resistors)
        self.height = max(outline.height() for _, _, outline, _ in shapes)
        placed = []
        if mirror:
            x = -centre_gap / 2
            for (resistor, body, outline, heads), space in zip(shapes, gaps):
                x -= outline.width()
                placed.append((resistor, body, outline, heads, x - outline.left))
                x -= space
            outer = x + gaps[len(shapes) - 1]
            self.span = (outer, -outer)
        else:
            width = sum(outline.width() for _, _, outline, _ in shapes) + sum(gaps[:len(shapes) - 1])
            x = -width / 2
            self.span = (x, x + width)
            for (resistor, body, outline, heads), space in zip(shapes, gaps):
                placed.append((resistor, body, outline, heads, x - outline.left))
                x += outline.width() + space
        self.width = self.span[1] - self.span[0]
        # each entry: resistor, nets by head, heads and body in the cell's own frame, transform within the row
        self.places = []
        for resistor, body, outline, heads, dx in placed:
            dy = self.height - outline.top if align == "top" else -outline.bottom
            trans = pya.DCplxTrans(1, resistor.rotation, False, pya.DVector(dx, dy))
            self.places.append((resistor, list(resistor.nets), heads, body, trans))
            if mirror:
                self.places.append((resistor, [twin(net) for net in resistor.nets], heads, body, mirrored(trans)))

    def connect(self, below, above, skip=()):
        for resistor, nets, heads, body, trans in self.places:
            middle = body.transformed(trans).center().y
            for head, net in zip(heads, nets):
                if net in skip:
                    continue
                box = head.transformed(trans)
                width = min(0.3, box.width())
                if box.center().y > middle:
                    above.pin_from_below(net, box.center().x, self, box.bottom, width)
                else:
                    below.pin_from_above(net, box.center().x, self, box.top, width)

    def draw(self, drawing):
        for resistor, _, _, _, trans in self.places:
            place(drawing, resistor.kind, resistor.params, pya.DCplxTrans(1, 0, False, pya.DVector(0, self.bottom))
                  * trans)


# floor plan

def inner_contact(unit):
    unit.contacts = [unit.fingers - 1]
    return unit


def interleaved(unit, dummy=None):
    """Half a row from the centre outwards: the dummy stage's half of a device, then the main stage's.

    Mirrored, the row reads main, dummy, main, dummy from the left, so each stage has one half on either side.
    """
    half = [inner_contact(unit).renamed(), unit]
    return half + ([dummy] if dummy else [])


def end_dummy(finger_width):
    return nmos(1, finger_width, "vss", "vss", "vss")


def load_group():
    return [Resistor("rppd", 0.5, 9.4, ("x", "vdd")), Resistor("rppd", 2.0, 6.82, ("outa", "vdd")),
            Resistor("rppd", 1.0, 4.375, ("y", "vdd"))]


def head(row, net):
    """Centre of the head of row on net, within the row."""
    for resistor, nets, heads, body, trans in row.places:
        for box, name in zip(heads, nets):
            if name == net:
                return box.transformed(trans).center()
    raise KeyError(net)


def pads(drawing, x, y, layers=("Metal3", "Metal4")):
    """Pads that keep the minimum area of the middle layers of a single via stack."""
    for layer in layers:
        drawing.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def assign_bridges(channel, crossings):
    """Heights for the bridges of the crossings within channel, each between its net's two levels if it can.

    Bridges on one layer keep two pitches apart, those on Metal4 and Metal5 one.
    """
    taken = []
    grid = [channel.bottom + 0.45 + TRACK_PITCH * (k + 0.5) for k in range(channel.levels - 1)]
    for crossing in sorted(crossings, key=lambda crossing: abs(crossing.span()[0] - crossing.span()[1])):
        low, high = sorted(crossing.span())
        middle = (low + high) / 2
        heights = []
        for _ in range(2):
            free = [y for y in grid if all(abs(y - other) >= (2 if layer == crossing.layer else 1) * BRIDGE_PITCH - 1e-6
                                           for other, layer in taken)]
            inside = [y for y in free if low - 1e-6 <= y <= high + 1e-6] or free
            if not inside:
                raise RuntimeError(f"{channel.name}: no room for the bridge of {crossing.net}")
            best = min(inside, key=lambda y: (abs(y - middle), y))
            taken.append((best, crossing.layer))
            heights.append(best)
        crossing.heights = tuple(heights)


def build():
    drawing = Drawing("tia_core")
    quiet = set(TWIN)

    # bias rows above the stages
    top = Channel("top", symmetric=False)
    pmos_row = Row([Unit("pmos", 5, 1.0, 0.5, "vb3", "pg", "vdd"), Unit("pmos", 8, 1.0, 0.5, "pg", "pg", "vdd")],
                   mirror=False, gap=2.4)
    mirror_channel = Channel("mirror", symmetric=False)
    bias_row = Row([nmos(1, 2.5, "ib", "ib", "sb"), nmos(1, 1.0, "vb3", "vb3", "vss"),
                    nmos(1, 1.0, "vb2", "vb3", "vss", flip=True), nmos(1, 2.5, "pg", "ib", "st", flip=True)],
                   mirror=False, gap=1.2)
    bias_channel = Channel("bias", symmetric=False)
    bias_resistors = ResistorRow(drawing, [Resistor("rppd", 1.0, 5.27, ("sb", "vss"), bends=3, rotation=180),
                                           Resistor("rppd", 1.0, 4.805, ("vdd", "vb2"), bends=3, rotation=180),
                                           Resistor("rppd", 1.0, 5.27, ("st", "vss"), bends=3, rotation=180)],
                                 align="top", mirror=False)

    # the stages, one row a device
    names = ("c0", "c1", "c2", "c3", "c4", "c5", "c6")
    channels = {name: Channel(name, across=("vb2",)) for name in names}
    c0, c1, c2, c3, c4, c5, c6 = channels.values()
    groups = [resistor.renamed() for resistor in load_group()] + load_group()
    loads = ResistorRow(drawing, groups, align="bottom")
    m2_row = Row(interleaved(nmos(2, 2.0, "x", "vb2", "in"), end_dummy(2.0)))
    m1_row = Row(interleaved(nmos(5, 2.0, "outa", "y", "in"), end_dummy(2.0)))
    m3_row = Row(interleaved(nmos(5, 1.0, "y", "g3", "vss", flip=True), end_dummy(1.0)))
    m4_row = Row(interleaved(nmos(12, 2.5, "in", "ib", "s4"), end_dummy(2.5)), gates_below=False)
    tails = ResistorRow(drawing, [Resistor("rppd", 2.0, 3.905, ("vss", "s4r")),
                                  Resistor("rppd", 2.0, 3.905, ("vss", "s4"))], gap=1.2)

    stack = [top, pmos_row, mirror_channel, bias_row, bias_channel, bias_resistors, c0,
             loads, c1, m2_row, c2, m1_row, c3, m3_row, c4, m4_row, c5, tails, c6]
    for index in range(1, len(stack) - 1, 2):
        stack[index].connect(stack[index + 1], stack[index - 1])

    # coupling capacitors left and right of the M2, M1 and M3 rows, booster bias resistors outside them
    mim_inner = 9.6
    booster = ResistorRow(drawing, [Resistor("rhigh", 0.5, 33.2, ("g3", "vb3"), bends=9)], align="bottom",
                          centre_gap=2 * (mim_inner + 10.0 + 1.3))
    # the heads on g3 rise straight to the coupling capacitors' top plates, the others go down to c4
    booster.connect(c4, None, skip=("g3", "g3r"))

    # crossings of the centre line within each channel, each column on its own 0.6 um slot
    sink_input = Crossing("in", 1 * SLOT, 2 * SLOT, [c5], [c5])
    crossings = [
        Crossing("x", 1 * SLOT, 2 * SLOT, [c1], [c1]),
        Crossing("in", 3 * SLOT, 4 * SLOT, [c1], [c1], "Metal5"),
        Crossing("outa", 5 * SLOT, 6 * SLOT, [c1], [c1]),
        Crossing("y", 7 * SLOT, 8 * SLOT, [c1], [c1], "Metal5"),
        Crossing("in", 1 * SLOT, 2 * SLOT, [c2], [c2]),
        Crossing("outa", 3 * SLOT, 4 * SLOT, [c2], [c2], "Metal5"),
        Crossing("y", 1 * SLOT, 2 * SLOT, [c3], [c3]),
        Crossing("g3", 1 * SLOT, 2 * SLOT, [c4], [c4]),
        sink_input,
        Crossing("s4", 6 * SLOT, 7 * SLOT, [c5], [c5], "Metal5"),
    ]

    # the stage nets' columns between channels, the main stage's left of the centre and the dummy's mirrored
    columns = (column_pair("outa", 9 * SLOT, [c1, c2]) + column_pair("y", 11 * SLOT, [c1, c3])
               + column_pair("in", 13 * SLOT, [c1, c2, c5]))

    # shared nets: vb2 on the centre line, vss beside the rows, the rest outside the booster resistors
    columns.append(Column("vb2", 0.0, [c2, c1, c0, bias_channel, mirror_channel]))
    columns += [Column("vss", -8.7, [c1, c2, c3, c4, c5]), Column("vss", 8.7, [c1, c2, c3, c4, c5])]
    edge = booster.span[1] + 0.6
    for net, x, stops in (("vb3", edge, [top, mirror_channel, bias_channel, c4]),
                          ("ib", edge + 0.8, [mirror_channel, bias_channel, c4]),
                          ("vdd", edge + 1.6, [top, bias_channel, c0]),
                          ("vss", edge + 2.4, [mirror_channel, bias_channel, c5, c6])):
        columns += [Column(net, -x, stops), Column(net, x, stops)]
    columns.append(Column("pg", pmos_row.span[0] - 0.6, [top, mirror_channel]))
    for net in ("sb", "st"):
        columns.append(Column(net, head(bias_resistors, net).x, [mirror_channel, bias_channel]))

    # the coupling capacitors' plates: x reaches the bottom plate from c1, g3 the top plate from c4
    for sign in (-1, 1):
        c1.reach("x" if sign < 0 else "xr", sign * (mim_inner + 0.3))
        c4.reach("g3" if sign < 0 else "g3r", sign * (mim_inner + 0.78))

    for channel in [top, mirror_channel, bias_channel] + list(channels.values()):
        channel.allocate(quiet)

    # stack from the bottom
    y = 0.0
    for item in reversed(stack):
        item.bottom = y
        y += item.height
    mim_bottom = c4.bottom + c4.height + 0.9
    booster.bottom = c4.bottom + c4.height + 0.6
    for channel in channels.values():
        assign_bridges(channel, [crossing for crossing in crossings if crossing.left_stops == [channel]])

    for item in stack[1::2] + [booster]:
        item.draw(drawing)
    for item in [top, mirror_channel, bias_channel] + list(channels.values()) + columns + crossings:
        item.draw(drawing)

    # well and tap of the pmos row, the tap in the gap between its two devices
    active = pmos_row.bottom + pmos_row.margin_below
    tap_x = pmos_row.places[0][1] + pmos_row.places[0][0].width + 0.7
    drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, active)
    drawing.box("NWell", pmos_row.span[0] - 0.31, active - 0.31, pmos_row.span[1] + 0.31, active + 1.31)
    for unit, x in pmos_row.places:
        drawing.box("pSD", x - 0.18, active - 0.3, x + unit.width + 0.18, active + 1.3)
    vdd_y = top.track_y("vdd")
    drawing.box("Metal1", tap_x + 0.08, active + 0.5, tap_x + 0.92, vdd_y + 0.105)
    drawing.via("Metal1", "Metal2", tap_x + 0.5, vdd_y)

    # substrate strips under the outer vss columns
    vss_x = edge + 2.4
    for x in (-vss_x, vss_x):
        drawing.pcell("ptap1", {"w": "1u", "l": size(top.bottom + top.height)}, x - 0.5, 0.0)
        for channel in (mirror_channel, bias_channel, c5, c6):
            drawing.via("Metal1", "Metal2", x, channel.track_y("vss", x))

    # substrate strips under the inner vss columns, beside the M2, M1 and M3 rows
    for x in (-8.7, 8.7):
        drawing.pcell("ptap1", {"w": "0.6u", "l": size(c1.bottom + c1.height - c4.bottom - 1.0)}, x - 0.3,
                      c4.bottom + 0.1)
        for channel in (c1, c2, c3, c4):
            drawing.via("Metal1", "Metal2", x, channel.track_y("vss", x))

    # coupling capacitors, top plate on to the booster bias resistor's head
    for sign in (-1, 1):
        x_net, g3_net = ("x", "g3") if sign < 0 else ("xr", "g3r")
        drawing.pcell("cmim", {"w": "10u", "l": "10u"}, -mim_inner - 10.0 if sign < 0 else mim_inner, mim_bottom)
        tab = sign * (mim_inner + 0.3)
        y_x = c1.track_y(x_net, tab)
        drawing.via("Metal2", "Metal5", tab, y_x)
        pads(drawing, tab, y_x)
        drawing.box("Metal5", tab - 0.15, mim_bottom + 9.0, tab + 0.15, y_x)
        # the post's pad lines up with the top plate's inner edge, so their union keeps the TopMetal1 width
        post = sign * (mim_inner + 0.78)
        y_g3 = c4.track_y(g3_net, post)
        drawing.via("Metal2", "Metal3", post, y_g3)
        drawing.via("Metal3", "TopMetal1", post, y_g3, 2, 2)
        drawing.box("TopMetal1", post - 0.82, y_g3, post + 0.82, mim_bottom + 1.0)
        centre = head(booster, g3_net)
        head_y = booster.bottom + centre.y
        drawing.via("Metal1", "TopMetal1", centre.x, head_y, 2, 2)
        drawing.box("TopMetal1", centre.x + sign * 0.82, head_y - 0.82, sign * (mim_inner + 8.0), head_y + 0.82)

    # reservoir of vb2 over the bias rows, its top plate down to the vb2 column in c0
    reservoir = 18.26
    reservoir_bottom = c0.bottom + c0.height + 1.2
    drawing.pcell("cmim", {"w": size(reservoir), "l": size(reservoir)}, -reservoir / 2, reservoir_bottom)
    landing = c0.bottom + c0.height / 2
    drawing.via("Metal3", "TopMetal1", 0.0, landing, 2, 2)
    drawing.box("TopMetal1", -0.82, landing, 0.82, reservoir_bottom + 1.0)
    plate = (reservoir_bottom - 0.6, reservoir_bottom + reservoir + 0.6)
    vss_y = [channel.track_y("vss") for channel in (bias_channel, mirror_channel)
             if plate[0] + 0.5 < channel.track_y("vss") < plate[1] - 0.5][0]
    for sign in (-1, 1):
        drawing.via("Metal2", "Metal5", sign * 11.0, vss_y)
        pads(drawing, sign * 11.0, vss_y)
        drawing.box("Metal5", sign * 11.15, vss_y - 0.15, sign * (reservoir / 2 - 0.5), vss_y + 0.15)

    # photodiode copy under the degeneration resistors, bottom plate to vss in c6; its top plate rises to the
    # dummy's crossing column in c5, carried on below the channel, clear of the bridges
    copy_side = 8.165
    copy_top = tails.bottom + tails.height - 2.5
    drawing.pcell("cmim", {"w": size(copy_side), "l": size(copy_side)}, -copy_side / 2, copy_top - copy_side)
    inr_x = -sink_input.right
    landing = c5.bottom - 0.8
    drawing.box("Metal3", inr_x - 0.15, landing, inr_x + 0.15, c5.track_y("inr", inr_x))
    drawing.via("Metal3", "TopMetal1", inr_x, landing, 2, 2)
    drawing.box("TopMetal1", inr_x - 0.82, copy_top - 1.0, inr_x + 0.82, landing)
    for sign in (-1, 1):
        drawing.via("Metal2", "Metal5", sign * 3.0, c6.track_y("vss", sign * 3.0))
        pads(drawing, sign * 3.0, c6.track_y("vss", sign * 3.0))

    # ports
    for net, layer, x, y in (("in", "Metal3", -7.8, c2.track_y("in", -7.8)),
                             ("inr", "Metal3", 7.8, c2.track_y("inr", 7.8)),
                             ("outa", "Metal3", -5.4, c2.track_y("outa", -5.4)),
                             ("outr", "Metal3", 5.4, c2.track_y("outr", 5.4)),
                             ("vdd", "Metal3", -(edge + 1.6), c0.track_y("vdd", -(edge + 1.6))),
                             ("ib", "Metal3", -(edge + 0.8), c4.track_y("ib", -(edge + 0.8))),
                             ("vss", "Metal3", -vss_x, c6.track_y("vss", -vss_x))):
        drawing.label(layer, net, x, y)

    # substrate ring, joined to the vss track of c6
    ring = drawing.tie_ring()
    vss_y = c6.track_y("vss", -vss_x)
    for x in (ring.left + 0.5, ring.right - 0.5):
        drawing.via("Metal1", "Metal2", x, vss_y)
    drawing.box("Metal2", ring.left + 0.2, vss_y - 0.15, ring.right - 0.2, vss_y + 0.15)
    return drawing


if __name__ == "__main__":
    sys.exit(main(build, sys.argv))
