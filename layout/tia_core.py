"""Draw tia_core, the input stage with its dummy and their bias, from the kit's SG13_dev PCells.

Usage: $PYTHON_EXE layout/tia_core.py OUT.gds
"""

import copy
import sys

from kit import LAYERS, Drawing, main, metal2_pad, pya, size, snap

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

STAGE = {"in": "inr", "outa": "outr", "x": "xr", "y": "yr", "ytop": "ytopr", "g3": "g3r", "s4": "s4r"}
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
    """A Metal3 column joining a net's tracks in the channels it crosses, and the strips of rows joined to it."""

    def __init__(self, net, x, channels, rows=()):
        self.net = net
        self.x = x
        self.channels = channels
        self.rows = rows
        for channel in channels:
            channel.reach(net, x)

    def draw(self, drawing):
        ys = [channel.track_y(self.net, self.x) for channel in self.channels]
        strips = [y for row in self.rows for x, y in row.strips_on((self.net,)) if abs(x - self.x) < 1e-6]
        low, high = min(ys + strips), max(ys + strips)
        drawing.box("Metal3", self.x - COLUMN_WIDTH / 2, low - 0.15, self.x + COLUMN_WIDTH / 2, high + 0.15)
        for y in ys:
            drawing.via("Metal2", "Metal3", self.x, y)
        for y in strips:
            drawing.via("Metal1", "Metal3", self.x, y)
            metal2_pad(drawing, self.x, y)


def column_pair(net, x, channels, rows=()):
    """A column left of the centre line and its mirror image on the twin net."""
    return [Column(net, -abs(x), channels, rows), Column(twin(net), abs(x), channels, rows)]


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
        self.joined = ()
        self.pitch = length + 0.38
        self.width = 0.3 + fingers * self.pitch

    def renamed(self):
        """The same unit on the twin nets."""
        unit = copy.copy(self)
        unit.gate = twin(self.gate)
        unit.strips = [twin(net) for net in self.strips]
        unit.contacts = list(self.contacts)
        unit.joined = tuple(twin(net) for net in self.joined)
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
    twin nets; otherwise the units are placed left to right, centred on x = 0. gap is one space for all, or a list
    of the spaces between neighbours in that order.
    """

    def __init__(self, units, gates_below=True, mirror=True, gap=UNIT_GAP, left=None):
        self.gates_below = gates_below
        self.finger_width = max(unit.finger_width for unit in units)
        self.margin_below = 0.48 if gates_below else 0.18
        self.margin_above = 0.18 if gates_below else 0.48
        self.height = self.margin_below + self.finger_width + self.margin_above
        self.places = []
        gaps = list(gap) if isinstance(gap, (list, tuple)) else [gap] * (len(units) - 1)
        if mirror:
            x = -CENTRE_GAP / 2
            for unit, space in zip(units, gaps + [0.0]):
                x -= unit.width
                self.places.append((unit, x))
                self.places.append((unit.mirror_image(), -x - unit.width))
                x -= space
            self.width = -2 * x
        else:
            self.width = sum(unit.width for unit in units) + sum(gaps)
            x = -self.width / 2 if left is None else left
            self.left = x
            for unit, space in zip(units, gaps + [0.0]):
                self.places.append((unit, x))
                x += unit.width + space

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
                if net in unit.joined:
                    continue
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

    def strips_on(self, nets):
        """Centres of the strips on nets that join a column directly rather than a channel."""
        return [(x + 0.15 + unit.pitch * k, self.bottom + self.active(unit) + unit.finger_width / 2)
                for unit, x in self.places for k, net in enumerate(unit.strips) if net in nets and net in unit.joined]

    @property
    def span(self):
        if hasattr(self, "left"):
            return (self.left, self.left + self.width)
        return (-self.width / 2, self.width / 2)


def nmos(fingers, finger_width, drain, gate, source, flip=False, length=0.13):
    return Unit("nmos", fingers, finger_width, length, drain, gate, source, flip)


def pmos(fingers, finger_width, drain, gate, source, flip=False, length=0.13):
    return Unit("pmos", fingers, finger_width, length, drain, gate, source, flip)


def well(drawing, row, taps):
    """One NWell over a PMOS row and its 1 um ntaps at taps, and pSD over each run of devices between taps.

    A tap beyond the row's ends gets a well of its own height only: the buried layer that the deck grows inside a
    tall well would otherwise meet the tap's own nBuLay in a sliver (NBL.a).
    """
    actives = [(row.bottom + row.active(unit), unit, x) for unit, x in row.places]
    low = min(active for active, _, _ in actives)
    high = max(active + unit.finger_width for active, unit, _ in actives)
    tap_y = high - 1.0 if row.gates_below else low
    places = sorted(row.places, key=lambda place: place[1])
    left, right = places[0][1], places[-1][1] + places[-1][0].width
    drawing.box("NWell", left - 0.31, low - 0.31, right + 0.31, high + 0.31)
    for x in taps:
        drawing.box("NWell", min(x, left) - 0.31, tap_y - 0.31, max(x + 1.0, right) + 0.31, tap_y + 1.31)
    runs = [[places[0]]]
    for previous, place in zip(places, places[1:]):
        if any(previous[1] + previous[0].width < x < place[1] for x in taps):
            runs.append([place])
        else:
            runs[-1].append(place)
    for run in runs:
        drawing.box("pSD", run[0][1] - 0.18, low - 0.3, run[-1][1] + run[-1][0].width + 0.18, high + 0.3)
    for x in taps:
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, x, tap_y)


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
            Resistor("rppd", 1.0, 4.2, ("y", "ytop"))]


def heads(row, net):
    """Centres of the heads of row on net, within the row."""
    return [box.transformed(trans).center() for _, nets, boxes, _, trans in row.places
            for box, name in zip(boxes, nets) if name == net]


def head(row, net):
    """Centre of the first head of row on net, within the row."""
    found = heads(row, net)
    if not found:
        raise KeyError(net)
    return found[0]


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
    # the clamp gate's inverter and its pull-up beside the mirror, on the same well, and the two stages' input
    # detectors at the row's ends, equally far from the centre
    detector = pmos(8, 1.0, "in", "pg", "cg", length=0.5)
    pmos_row = Row([detector, pmos(5, 1.0, "vb3", "pg", "vdd", length=0.5), pmos(8, 1.0, "pg", "pg", "vdd", length=0.5),
                    pmos(1, 1.0, "pdb", "pd", "vdd"), pmos(1, 1.0, "cg", "pdb", "vdd"), detector.renamed()],
                   mirror=False, gap=[1.2, 2.4, 1.2, 0.6, 1.2])
    mirror_channel = Channel("mirror", symmetric=False)
    # the bias pull-downs, the clamp gate's inverter and its pull-down at the right end, under their pmos
    # the row keeps its left edge where the pull-down was 1 um long, so the pull-down alone grows to the right
    bias_row = Row([nmos(1, 2.5, "ib", "ib", "sb"), nmos(1, 1.0, "vb3", "vb3", "vss"),
                    nmos(1, 1.0, "vb2", "vb3", "vss", flip=True), nmos(1, 2.5, "pg", "ib", "st", flip=True),
                    nmos(1, 0.5, "vb2", "pd", "vss"), nmos(1, 0.5, "vb3", "pd", "vss"),
                    nmos(1, 0.5, "pdb", "pd", "vss"), nmos(1, 0.5, "cg", "ib", "vss", length=8.0)],
                   mirror=False, gap=1.2, left=-7.875)
    bias_channel = Channel("bias", symmetric=False)
    bias_resistors = ResistorRow(drawing, [Resistor("rppd", 1.0, 5.27, ("sb", "vss"), bends=3, rotation=180),
                                           Resistor("rppd", 1.0, 4.615, ("rtop", "vb2"), bends=3, rotation=180),
                                           Resistor("rppd", 1.0, 5.27, ("st", "vss"), bends=3, rotation=180)],
                                 align="top", mirror=False)

    # the stages, one row a device
    names = ("c0", "c1", "c2", "c3", "c4", "c5", "c6")
    channels = {name: Channel(name, across=("vb2",)) for name in names}
    c0, c1, c2, c3, c4, c5, c6 = channels.values()
    groups = [resistor.renamed() for resistor in load_group()] + load_group()
    loads = ResistorRow(drawing, groups, align="bottom")

    # headers over the loads, the stages' halves interleaved, the replica's two halves at the ends. The dummy's
    # outer half lines its inner drain up with the dummy's load head below, which would otherwise rise too close
    # to a source via of the half.
    header_channel = Channel("header", symmetric=False)
    header = pmos(8, 5.0, "ytop", "pd", "vdd")
    rising = max(head.x for head in heads(loads, "ytopr") if head.x < 0)
    outer_half = rising - 0.15 - header.pitch * (header.fingers - 1)
    replica = pmos(1, 4.0, "rtop", "pd", "vdd")
    replica.joined = ("rtop",)
    header_row = Row([header, header.renamed(), replica], gates_below=False,
                     gap=[snap(-CENTRE_GAP / 2 - header.width - outer_half - header.width), UNIT_GAP])

    # m1's gate pull-down at the m2 row's end, its drain straight on to the y column
    pull_down = nmos(1, 0.5, "y", "pd", "vss")
    pull_down.joined = ("y",)
    level_shifters = interleaved(nmos(2, 2.0, "x", "vb2", "in"), end_dummy(2.0))
    inner_edge = 11 * SLOT + 0.15 + pull_down.pitch - pull_down.width
    occupied = CENTRE_GAP / 2 + sum(unit.width for unit in level_shifters) + UNIT_GAP * (len(level_shifters) - 1)
    m2_row = Row(level_shifters + [pull_down],
                 gap=[UNIT_GAP] * (len(level_shifters) - 1) + [snap(inner_edge - occupied)])
    m1_row = Row(interleaved(nmos(5, 2.0, "outa", "y", "in"), end_dummy(2.0)))
    m3_row = Row(interleaved(nmos(5, 1.0, "y", "g3", "vss", flip=True), end_dummy(1.0)))
    # the light clamp beyond the sink's end dummy, its drains on the input's track in c5
    m4_row = Row(interleaved(nmos(12, 2.5, "in", "ib", "s4"), end_dummy(2.5)) + [nmos(4, 3.0, "in", "cg", "vss")],
                 gates_below=False)
    tails = ResistorRow(drawing, [Resistor("rppd", 2.0, 3.905, ("vss", "s4r")),
                                  Resistor("rppd", 2.0, 3.905, ("vss", "s4"))], gap=1.2)

    stack = [top, pmos_row, mirror_channel, bias_row, bias_channel, bias_resistors, header_channel, header_row, c0,
             loads, c1, m2_row, c2, m1_row, c3, m3_row, c4, m4_row, c5, tails, c6]
    for index in range(1, len(stack) - 1, 2):
        stack[index].connect(stack[index + 1], stack[index - 1])

    # taps of the two pmos rows: the mirror's between its two devices, the headers' at the row's ends, 1.1 um out
    # so that their nBuLay keeps 1.5 um from the buried layer grown under the headers (NBL.b)
    mirror_tap = pmos_row.places[1][1] + pmos_row.places[1][0].width + 0.7
    header_left = min(x for _, x in header_row.places)
    header_taps = [header_left - 2.1, -header_left + 1.1]
    # each pin on its tap's inner side, clear of the outer load's head rising beside it
    for x, inner in zip(header_taps, (0.75, 0.25)):
        c0.pin_from_above("vdd", x + inner, header_row, header_row.margin_below + 0.5, 0.3)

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
        Crossing("ytop", 1 * SLOT, 2 * SLOT, [c0], [c0]),
    ]

    # the stage nets' columns between channels, the main stage's left of the centre and the dummy's mirrored
    columns = (column_pair("outa", 9 * SLOT, [c1, c2]) + column_pair("y", 11 * SLOT, [c1, c3], [m2_row])
               + column_pair("in", 13 * SLOT, [c1, c2, c5, top]))

    # shared nets: vb2 on the centre line, vss beside the rows, the rest outside the booster resistors
    columns.append(Column("vb2", 0.0, [c2, c1, bias_channel, mirror_channel]))
    columns += [Column("vss", -8.7, [c1, c2, c3, c4, c5]), Column("vss", 8.7, [c1, c2, c3, c4, c5])]
    edge = booster.span[1] + 0.6
    outer = {net: edge + 0.8 * k for k, net in enumerate(("vb3", "ib", "vdd", "cg", "vss"))}
    for net, stops in (("vb3", [top, mirror_channel, bias_channel, c4]),
                       ("ib", [mirror_channel, bias_channel, c4]),
                       ("vdd", [top, c0]),
                       ("cg", [top, c4]),
                       ("vss", [mirror_channel, bias_channel, c5, c6])):
        columns += [Column(net, -outer[net], stops), Column(net, outer[net], stops)]
    columns.append(Column("pg", pmos_row.span[0] - 0.6, [top, mirror_channel]))

    # power-down nets of the bias rows, short columns at their right end
    inverter_p, inverter_n = pmos_row.places[3][1], bias_row.places[6][1]
    ends = [x + unit.width for unit, x in (pmos_row.places[-2], bias_row.places[-1])]
    columns += [Column("pdb", inverter_p - 0.6, [top, mirror_channel]),
                Column("pd", inverter_n - 0.6, [mirror_channel, bias_channel]),
                Column("cg", max(ends) + 0.6, [top, mirror_channel])]

    # pd from the headers' gates down to the m2 row's gates in c2 and up to the bias rows, rtop from the replica
    # header up to its resistor
    columns += [Column("pd", -9.3, [c2, header_channel]), Column("pd", 9.3, [c2, header_channel, bias_channel])]
    replica_x = header_row.places[-2][1]
    columns += column_pair("rtop", replica_x + 0.15 + replica.pitch, [bias_channel], [header_row])
    # st's column stands 0.3 um left of its head, clear of the dummy's input column rising to the detector
    for net, shift in (("sb", 0.0), ("st", -0.3)):
        columns.append(Column(net, head(bias_resistors, net).x + shift, [mirror_channel, bias_channel]))

    # the coupling capacitors' plates: x reaches the bottom plate from c1, g3 the top plate from c4
    for sign in (-1, 1):
        c1.reach("x" if sign < 0 else "xr", sign * (mim_inner + 0.3))
        c4.reach("g3" if sign < 0 else "g3r", sign * (mim_inner + 0.78))

    for channel in (top, mirror_channel, bias_channel, header_channel):
        channel.allocate(())
    for channel in channels.values():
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
    for item in [top, mirror_channel, bias_channel, header_channel] + list(channels.values()) + columns + crossings:
        item.draw(drawing)

    # wells and taps of the pmos rows
    well(drawing, pmos_row, [mirror_tap])
    well(drawing, header_row, header_taps)
    active = pmos_row.bottom + pmos_row.margin_below
    vdd_y = top.track_y("vdd")
    drawing.box("Metal1", mirror_tap + 0.08, active + 0.5, mirror_tap + 0.92, vdd_y + 0.105)
    drawing.via("Metal1", "Metal2", mirror_tap + 0.5, vdd_y)

    # substrate strips under the outer vss columns
    vss_x = outer["vss"]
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

    # reservoir of vb2 over the bias rows, its top plate down to the vb2 column in the header channel, clear of
    # the bridges in c0
    reservoir = 18.26
    reservoir_bottom = header_channel.bottom + header_channel.height + 1.2
    drawing.pcell("cmim", {"w": size(reservoir), "l": size(reservoir)}, -reservoir / 2, reservoir_bottom)
    landing = header_channel.bottom + header_channel.height / 2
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
                             ("vdd", "Metal3", -outer["vdd"], c0.track_y("vdd", -outer["vdd"])),
                             ("ib", "Metal3", -outer["ib"], c4.track_y("ib", -outer["ib"])),
                             ("pd", "Metal3", -9.3, header_channel.track_y("pd", -9.3)),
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
