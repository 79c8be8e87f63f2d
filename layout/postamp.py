"""Draw postamp, the differential post-amplifier with its loads and tail mirror, from the kit's SG13_dev PCells.

Usage: $PYTHON_EXE layout/postamp.py OUT.gds
"""

import sys

from kit import Drawing, main, size

TRACK = 0.3
PITCH = 0.6
EDGE = 0.93
PAD = 0.4
MIM = 6.45
MIM_LANDING = MIM + 1.75
RS_LENGTH = 1.28
LOAD_LENGTH = 5.1


# wiring

def vertical(drawing, layer, x, y1, y2, width=0.16):
    drawing.box(layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(drawing, layer, y, x1, x2, width=TRACK):
    drawing.box(layer, x1 - 0.2, y - width / 2, x2 + 0.2, y + width / 2)


def drop(drawing, x, y_from, y_to):
    """A Metal1 pin from a strip or gate contact to a Metal2 track, with its via."""
    vertical(drawing, "Metal1", x, min(y_from, y_to - 0.105), max(y_from, y_to + 0.105))
    drawing.via("Metal1", "Metal2", x, y_to)


def column(drawing, x, ys, pads=()):
    """A Metal3 column joining Metal2 tracks at ys and Metal1 tracks at pads."""
    levels = list(ys) + list(pads)
    vertical(drawing, "Metal3", x, min(levels) - 0.15, max(levels) + 0.15, TRACK)
    for y in levels:
        drawing.via("Metal2", "Metal3", x, y)
    for y in pads:
        drawing.via("Metal1", "Metal2", x, y)
        drawing.box("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


# transistor rows

def transistor(drawing, kind, fingers, finger_width, length, left, bottom):
    """One PCell with its active from (left, bottom); returns the strip and gate centres."""
    pitch = length + 0.38
    drawing.pcell(kind, {"w": size(fingers * finger_width), "l": size(length), "ng": fingers}, left, bottom)
    strips = [left + 0.15 + pitch * k for k in range(fingers + 1)]
    gates = [left + 0.34 + pitch * k + length / 2 for k in range(fingers)]
    return strips, gates


def width_of(fingers, length):
    return 0.3 + fingers * (length + 0.38)


def bar(drawing, gates, first, last, length, y):
    """A GatPoly bar joining gates[first..last] at y, 0.3 um tall, outside the active."""
    drawing.box("GatPoly", gates[first] - length / 2, y - 0.15, gates[last] + length / 2, y + 0.15)


def dummy_gate(drawing, strips, gates, index, y):
    """Contact a dummy finger and join it to the two strips beside it in Metal1."""
    drawing.via("GatPoly", "Metal1", gates[index], y)
    drawing.box("Metal1", strips[index] - 0.08, y - 0.08, strips[index + 1] + 0.08, y + 0.08)


def mirror_row(drawing, parts, bottom, tracks, contacts, finger_width=4.0, length=0.5):
    """A row of tail mirror fingers, gates in one bar on top and every strip down to its track.

    parts lists each diffusion as (left, nets of its strips, dummy fingers); tracks maps a net to its track below.
    """
    top = bottom + finger_width
    for left, nets, dummies in parts:
        strips, gates = transistor(drawing, "nmos", len(nets) - 1, finger_width, length, left, bottom)
        active = [k for k in range(len(gates)) if k not in dummies]
        bar(drawing, gates, active[0], active[-1], length, top + 0.33)
        for k in dummies:
            dummy_gate(drawing, strips, gates, k, bottom - 0.33)
        for x, net in zip(strips, nets):
            drop(drawing, x, bottom, tracks[net])
        for k in contacts.get(left, ()):
            drawing.via("GatPoly", "Metal1", gates[k], top + 0.33)
            drop(drawing, gates[k], top + 0.33, tracks["ib_above"])


def capacitor(drawing, left, column_top, column_bottom, run):
    """A degeneration MIM at left: top plate up to one tail column, bottom plate over Metal4 to the other.

    run is (x, y) of the bottom plate's Metal4 run, whose far end lands on column_bottom.
    """
    drawing.pcell("cmim", {"w": size(MIM), "l": size(MIM)}, left, 0.0)
    drawing.box("TopMetal1", column_top - 0.82, MIM - 1.0, column_top + 0.82, MIM_LANDING)
    drawing.via("Metal3", "TopMetal1", column_top, MIM_LANDING, 2, 2)
    x, y = run
    drawing.box("Metal5", x - 0.5, MIM, x + 0.5, y + 0.35)
    drawing.via("Metal4", "Metal5", x, y)
    horizontal(drawing, "Metal4", y, min(x, column_bottom), max(x, column_bottom))
    drawing.via("Metal3", "Metal4", column_bottom, y)


def build():
    drawing = Drawing("postamp")

    # degeneration at the bottom: two MIMs with their plates swapped, so each tail carries one bottom plate, and the
    # resistor between the tail columns above them
    capacitor(drawing, -MIM - 1.335, -3.0, 3.0, (-7.5, 11.2))
    capacitor(drawing, 1.335, 3.0, -3.0, (7.5, 12.0))
    resistor_low = 13.2
    drawing.pcell("rppd", {"w": "2u", "l": size(RS_LENGTH), "b": 0}, -1.0, resistor_low)
    for y, x in ((resistor_low - 0.215, 3.0), (resistor_low + RS_LENGTH + 0.215, -3.0)):
        drawing.via("Metal1", "Metal2", 0.0, y)
        horizontal(drawing, "Metal2", y, min(0.0, x), max(0.0, x))
        drawing.via("Metal2", "Metal3", x, y)
    degeneration_top = resistor_low + RS_LENGTH + 1.3

    # tail mirror rows, bottom up: xmtp (p) and xmtn (n) in 20 fingers each, 8 in each of the two lower rows and 4 in
    # the top row, with xmb and xmr at its centre
    f_vss = degeneration_top + 0.45
    f_tailp = f_vss + PITCH
    f_tailn = f_tailp + PITCH
    t3_bottom = f_tailn + EDGE
    t3_top = t3_bottom + 4.0
    e_ib = t3_top + EDGE
    e_vss = e_ib + PITCH
    e_tailp = e_vss + PITCH
    e_tailn = e_tailp + PITCH
    t2_bottom = e_tailn + EDGE
    t2_top = t2_bottom + 4.0
    d_ib = t2_top + EDGE
    d_pg = d_ib + PITCH
    d_vss = d_pg + PITCH
    d_tailp = d_vss + PITCH
    d_tailn = d_tailp + PITCH
    t1_bottom = d_tailn + EDGE
    t1_top = t1_bottom + 4.0
    c_ib = t1_top + EDGE
    c_shield = c_ib + PITCH
    c_inn = c_shield + PITCH
    c_inp = c_inn + PITCH
    c_tailn = c_inp + PITCH
    c_tailp = c_tailn + PITCH

    # each row holds both tails in the order p n n p p n n p, or its mirror, so their centroids meet
    def interleaved(order):
        nets = ["vss", "vss"]
        for net in order:
            nets += [net, "vss"]
        return nets + ["vss"]

    t3 = interleaved(["tailp", "tailn", "tailn", "tailp"] * 2)
    t2 = interleaved(["tailn", "tailp", "tailp", "tailn"] * 2)
    t1_left = ["vss", "vss", "tailp", "vss", "tailn", "vss", "ib"]
    t1_right = ["pg", "vss", "tailn", "vss", "tailp", "vss", "vss"]
    left3 = -width_of(18, 0.5) / 2
    left1, right1 = -0.3 - width_of(6, 0.5), 0.3
    mirror_row(drawing, [(left3, t3, (0, 17))], t3_bottom,
               {"vss": f_vss, "tailp": f_tailp, "tailn": f_tailn, "ib_above": e_ib}, {left3: (2, 6, 11, 15)})
    mirror_row(drawing, [(left3, t2, (0, 17))], t2_bottom,
               {"vss": e_vss, "tailp": e_tailp, "tailn": e_tailn, "ib_above": d_ib}, {left3: (2, 6, 11, 15)})
    mirror_row(drawing, [(left1, t1_left, (0,)), (right1, t1_right, (5,))], t1_bottom,
               {"vss": d_vss, "tailp": d_tailp, "tailn": d_tailn, "pg": d_pg, "ib": d_ib, "ib_above": c_ib},
               {left1: (2, 5), right1: (0, 3)})

    # input pair xm1 (a) on tailp and xm2 (b) on tailn, as a a | b b b b | a a in three diffusions with end dummies
    # Each half has its own source, so the halves sit in separate diffusions.
    # A second tailp track below inn gives both input tracks tail neighbours.
    pair_bottom = c_tailp + EDGE
    pair_top = pair_bottom + 2.75
    middle = width_of(4, 0.13)
    outer = width_of(3, 0.13)
    groups = [(-middle / 2 - 0.6 - outer, ["tailp", "tailp", "outn", "tailp"], (0,), {2: "inp"}),
              (-middle / 2, ["tailn", "outp", "tailn", "outp", "tailn"], (), {1: "inn", 3: "inn"}),
              (middle / 2 + 0.6, ["tailp", "outn", "tailp", "tailp"], (2,), {1: "inp"})]
    pair_strips = []
    for left, nets, dummies, contacts in groups:
        strips, gates = transistor(drawing, "nmos", len(nets) - 1, 2.75, 0.13, left, pair_bottom)
        for k in dummies:
            dummy_gate(drawing, strips, gates, k, pair_bottom - 0.33)
        for k, net in contacts.items():
            bar(drawing, gates, k - 1, k, 0.13, pair_bottom - 0.33)
            drawing.via("GatPoly", "Metal1", strips[k], pair_bottom - 0.33)
            drop(drawing, strips[k], pair_bottom - 0.33, c_inp if net == "inp" else c_inn)
            if net == "inp":
                # inp's pins run on to inn's level, so that the two inputs carry equal lengths of Metal1
                vertical(drawing, "Metal1", strips[k], c_inn - 0.105, pair_bottom - 0.33)
        for x, net in zip(strips, nets):
            if net.startswith("tail"):
                drop(drawing, x, pair_bottom, c_tailp if net == "tailp" else c_tailn)
        pair_strips += list(zip(strips, nets))

    # gap between the pair and the pmos row: outp's strips run straight up to the pmos drains above them, outn's
    # meet theirs on the upper track
    b_outp = pair_top + 0.45
    b_outn = b_outp + 2 * PITCH
    pmos_bottom = b_outn + 0.45
    pmos_top = pmos_bottom + 1.25
    outputs = {"outn": b_outn, "outp": b_outp}
    for x, net in pair_strips:
        if net == "outp":
            vertical(drawing, "Metal1", x, pair_top, pmos_bottom)
            drawing.via("Metal1", "Metal2", x, b_outp)
        elif net == "outn":
            vertical(drawing, "Metal1", x, pair_top, b_outn + 0.105)
            drawing.via("Metal1", "Metal2", x, b_outn)

    # pmos row: xmpd (d) at the ends, xmp1 (a) and xmp2 (b) as ddaabbbbaadd between dummies on vdd
    a_pg = pmos_top + EDGE
    a_vdd = a_pg + PITCH
    pmos_nets = ["vdd", "vdd", "pg", "vdd", "outn", "vdd", "outp", "vdd", "outp", "vdd", "outn", "vdd", "pg",
                 "vdd", "vdd"]
    pmos_left = -width_of(14, 0.13) / 2
    p_strips, p_gates = transistor(drawing, "pmos", 14, 1.25, 0.13, pmos_left, pmos_bottom)
    bar(drawing, p_gates, 1, 12, 0.13, pmos_top + 0.33)
    for k in (0, 13):
        dummy_gate(drawing, p_strips, p_gates, k, pmos_top + 0.33)
    for x, net in zip(p_strips, pmos_nets):
        if net == "vdd":
            vertical(drawing, "Metal1", x, pmos_top, a_vdd)
        elif net == "pg":
            # the xmpd diode: its drain strip contacts the gate bar on its way to the pg track
            drawing.via("GatPoly", "Metal1", x, pmos_top + 0.33)
            drop(drawing, x, pmos_top, a_pg)
        elif net == "outn":
            vertical(drawing, "Metal1", x, b_outn - 0.105, pmos_bottom)
            drawing.via("Metal1", "Metal2", x, b_outn)

    # well and taps on both sides of the pmos row
    tap = -pmos_left + 0.9
    for x in (-tap - 1.0, tap):
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, x, pmos_bottom)
        drawing.box("Metal1", x + 0.08, pmos_bottom + 0.5, x + 0.92, a_vdd + 0.15)
    drawing.box("NWell", -tap - 1.31, pmos_bottom - 0.31, tap + 1.31, pmos_top + 0.31)

    # loads: xr1 (a) and xr2 (b) each as two parallel halves, interleaved abab between dummies on vss
    resistor_bottom = a_vdd + 1.4
    head_low = resistor_bottom - 0.28
    head_high = resistor_bottom + LOAD_LENGTH + 0.28
    loads = [(-5.0, "vss"), (-3.0, "outn"), (-1.0, "outp"), (1.0, "outn"), (3.0, "outp"), (5.0, "vss")]
    for x, net in loads:
        drawing.pcell("rppd", {"w": "1u", "l": size(LOAD_LENGTH), "b": 0}, x - 0.5, resistor_bottom)
        if net in outputs:
            drawing.via("Metal1", "Metal3", x, head_low)
            drawing.box("Metal2", x - PAD / 2, head_low - PAD / 2, x + PAD / 2, head_low + PAD / 2)
            vertical(drawing, "Metal3", x, outputs[net] - 0.15, head_low + 0.15, TRACK)
            drawing.via("Metal2", "Metal3", x, outputs[net])
            drawing.via("Metal1", "Metal2", x, head_high)

    # tracks
    wide = -left3 + 0.2
    for y in (f_vss, e_vss, d_vss):
        horizontal(drawing, "Metal2", y, -wide, wide)
    for y in (f_tailp, f_tailn, e_tailp, e_tailn):
        horizontal(drawing, "Metal2", y, -wide + 0.3, wide - 0.3)
    horizontal(drawing, "Metal2", e_ib, -5.9, 5.9)
    horizontal(drawing, "Metal2", d_ib, -5.9, 5.9)
    horizontal(drawing, "Metal2", d_pg, -6.3, 6.3)
    horizontal(drawing, "Metal2", d_tailp, -4.2, 4.2)
    horizontal(drawing, "Metal2", d_tailn, -4.2, 4.2)
    horizontal(drawing, "Metal2", c_ib, -4.5, 4.5)
    horizontal(drawing, "Metal2", c_shield, -3.0, 3.0)
    input_strips = [x for x, net in pair_strips if net in ("outn", "outp")]
    horizontal(drawing, "Metal2", c_inn, input_strips[1], input_strips[2])
    horizontal(drawing, "Metal2", c_inp, input_strips[0], input_strips[3])
    horizontal(drawing, "Metal2", c_tailn, -3.0, 3.0)
    horizontal(drawing, "Metal2", c_tailp, -3.6, 3.6)
    horizontal(drawing, "Metal2", b_outp, -1.0, 3.0)
    horizontal(drawing, "Metal2", b_outn, -3.0, input_strips[3])
    horizontal(drawing, "Metal2", a_pg, -6.3, 6.3)
    horizontal(drawing, "Metal1", a_vdd, -6.9, 6.9)
    horizontal(drawing, "Metal2", head_high, -6.9, 6.9)

    # columns: the two tails on either side, down to the degeneration; the bias lines drawn on both sides
    column(drawing, -3.0, [c_tailp, c_shield, d_tailp, e_tailp, f_tailp, resistor_low + RS_LENGTH + 0.215])
    column(drawing, 3.0, [c_tailn, d_tailn, e_tailn, f_tailn, resistor_low - 0.215])
    for x in (-3.0, 3.0):
        vertical(drawing, "Metal3", x, MIM_LANDING, resistor_low + RS_LENGTH + 0.4, TRACK)
    for side in (-1, 1):
        column(drawing, side * 4.5, [c_ib, d_ib, e_ib])
        column(drawing, side * 6.3, [d_pg, a_pg])
        column(drawing, side * 6.9, [head_high], pads=[a_vdd])

    # ports
    for net, layer, x, y in (("inp", "Metal2", input_strips[0], c_inp), ("inn", "Metal2", input_strips[2], c_inn),
                             ("outp", "Metal2", input_strips[2], b_outp), ("outn", "Metal2", input_strips[0], b_outn),
                             ("ib", "Metal3", -4.5, d_ib), ("vdd", "Metal2", 0.0, head_high),
                             ("vss", "Metal2", 0.0, d_vss)):
        drawing.label(layer, net, x, y)

    # substrate ring, joined to the vss tracks and the dummy loads at both sides
    ring = drawing.tie_ring()
    for y in (f_vss, e_vss, d_vss):
        horizontal(drawing, "Metal2", y, ring.left + 0.5, ring.right - 0.5)
        for x in (ring.left + 0.5, ring.right - 0.5):
            drawing.via("Metal1", "Metal2", x, y)
    for y in (head_low, head_high):
        drawing.box("Metal1", ring.left + 0.5, y - 0.15, -4.6, y + 0.15)
        drawing.box("Metal1", 4.6, y - 0.15, ring.right - 0.5, y + 0.15)

    return drawing


if __name__ == "__main__":
    sys.exit(main(build, sys.argv))
