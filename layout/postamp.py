"""Draw postamp, the differential post-amplifier with its loads and tail mirror, from the kit's SG13_dev PCells.

Usage: $PYTHON_EXE layout/postamp.py OUT.gds
"""

import sys

from kit import Drawing, main, size

TRACK = 0.3
PITCH = 0.6
EDGE = 0.93
PAD = 0.4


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


def build():
    drawing = Drawing("postamp")

    # tail mirror rows, bottom up: xmt in 35 fingers over three rows, xmb and xmr at the centre of the top row
    f_vss = 0.45
    f_tail = f_vss + PITCH
    t3_bottom = f_tail + EDGE
    t3_top = t3_bottom + 4.0
    e_ib = t3_top + EDGE
    e_vss = e_ib + PITCH
    e_tail = e_vss + PITCH
    t2_bottom = e_tail + EDGE
    t2_top = t2_bottom + 4.0
    d_ib = t2_top + EDGE
    d_pg = d_ib + PITCH
    d_vss = d_pg + PITCH
    d_tail = d_vss + PITCH
    t1_bottom = d_tail + EDGE
    t1_top = t1_bottom + 4.0
    c_ib = t1_top + EDGE
    c_shield = c_ib + PITCH
    c_inn = c_shield + PITCH
    c_inp = c_inn + PITCH
    c_tail = c_inp + PITCH

    t3 = ["vss"] * 2 + ["tail", "vss"] * 6 + ["tail", "tail"]
    t2 = ["vss"] * 2 + ["tail", "vss"] * 7 + ["vss"]
    t1_left = ["vss", "vss", "tail", "vss", "tail", "vss", "ib"]
    t1_right = ["pg", "vss", "tail", "vss", "tail", "vss", "vss"]
    left3, left2 = -width_of(15, 0.5) / 2, -width_of(16, 0.5) / 2
    left1, right1 = -0.3 - width_of(6, 0.5), 0.3
    mirror_row(drawing, [(left3, t3, (0, 14))], t3_bottom, {"vss": f_vss, "tail": f_tail, "ib_above": e_ib},
               {left3: (2, 6, 9, 13)})
    mirror_row(drawing, [(left2, t2, (0, 15))], t2_bottom, {"vss": e_vss, "tail": e_tail, "ib_above": d_ib},
               {left2: (2, 6, 9, 13)})
    mirror_row(drawing, [(left1, t1_left, (0,)), (right1, t1_right, (5,))], t1_bottom,
               {"vss": d_vss, "tail": d_tail, "pg": d_pg, "ib": d_ib, "ib_above": c_ib},
               {left1: (2, 5), right1: (0, 3)})

    # input pair xm1 (a) and xm2 (b), interdigitated aabbaabb between end dummies on the tail
    # A second tail track below inn gives both input tracks the same neighbours.
    pair_bottom = c_tail + EDGE
    pair_top = pair_bottom + 2.75
    pair_nets = ["tail", "tail", "outn", "tail", "outp", "tail", "outn", "tail", "outp", "tail", "tail"]
    strips, gates = transistor(drawing, "nmos", 10, 2.75, 0.13, -width_of(10, 0.13) / 2, pair_bottom)
    for k in (0, 9):
        dummy_gate(drawing, strips, gates, k, pair_bottom - 0.33)
    gate_nets = {2: "inp", 4: "inn", 6: "inp", 8: "inn"}
    for k, net in gate_nets.items():
        bar(drawing, gates, k - 1, k, 0.13, pair_bottom - 0.33)
        drawing.via("GatPoly", "Metal1", strips[k], pair_bottom - 0.33)
        drop(drawing, strips[k], pair_bottom - 0.33, c_inp if net == "inp" else c_inn)
        if net == "inp":
            # inp's pins run on to inn's level, so that the two inputs carry equal lengths of Metal1
            vertical(drawing, "Metal1", strips[k], c_inn - 0.105, pair_bottom - 0.33)
    for x, net in zip(strips, pair_nets):
        if net == "tail":
            drop(drawing, x, pair_bottom, c_tail)

    # gap between the pair and the pmos row: each output strip runs straight up to the pmos drain above it
    b_outp = pair_top + 0.45
    b_outn = b_outp + 2 * PITCH
    pmos_bottom = b_outn + 0.45
    pmos_top = pmos_bottom + 1.25
    outputs = {"outn": b_outn, "outp": b_outp}
    for x, net in zip(strips, pair_nets):
        if net in outputs:
            vertical(drawing, "Metal1", x, pair_top, pmos_bottom)
            drawing.via("Metal1", "Metal2", x, outputs[net])

    # pmos row: xmpd (d) at the ends, xmp1 (a) and xmp2 (b) interdigitated ddaabbaabbdd between dummies on vdd
    a_pg = pmos_top + EDGE
    a_vdd = a_pg + PITCH
    pmos_nets = ["vdd", "vdd", "pg", "vdd", "outn", "vdd", "outp", "vdd", "outn", "vdd", "outp", "vdd", "pg",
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

    # well and taps on both sides of the pmos row
    tap = -pmos_left + 0.9
    for x in (-tap - 1.0, tap):
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, x, pmos_bottom)
        drawing.box("Metal1", x + 0.08, pmos_bottom + 0.5, x + 0.92, a_vdd + 0.15)
    drawing.box("NWell", -tap - 1.31, pmos_bottom - 0.31, tap + 1.31, pmos_top + 0.31)

    # loads: xr1 (a) and xr2 (b) each as two parallel halves, interleaved abab between dummies on vss
    resistor_bottom = a_vdd + 1.4
    head_low = resistor_bottom - 0.28
    head_high = resistor_bottom + 6.28
    loads = [(-5.0, "vss"), (-3.0, "outn"), (-1.0, "outp"), (1.0, "outn"), (3.0, "outp"), (5.0, "vss")]
    for x, net in loads:
        drawing.pcell("rppd", {"w": "1u", "l": "6u", "b": 0}, x - 0.5, resistor_bottom)
        if net in outputs:
            drawing.via("Metal1", "Metal3", x, head_low)
            drawing.box("Metal2", x - PAD / 2, head_low - PAD / 2, x + PAD / 2, head_low + PAD / 2)
            vertical(drawing, "Metal3", x, outputs[net] - 0.15, head_low + 0.15, TRACK)
            drawing.via("Metal2", "Metal3", x, outputs[net])
            drawing.via("Metal1", "Metal2", x, head_high)

    # tracks
    horizontal(drawing, "Metal2", f_vss, -6.6, 5.72)
    horizontal(drawing, "Metal2", f_tail, -4.84, 6.6)
    horizontal(drawing, "Metal2", e_ib, -4.5, 5.28)
    horizontal(drawing, "Metal2", e_vss, -7.04, 7.04)
    horizontal(drawing, "Metal2", e_tail, -5.28, 5.28)
    horizontal(drawing, "Metal2", d_ib, -4.84, 4.84)
    horizontal(drawing, "Metal2", d_pg, -6.3, 6.3)
    horizontal(drawing, "Metal2", d_vss, -5.73, 5.73)
    horizontal(drawing, "Metal2", d_tail, -3.97, 3.97)
    horizontal(drawing, "Metal2", c_ib, -4.5, 4.5)
    horizontal(drawing, "Metal2", c_shield, -3.0, 3.0)
    horizontal(drawing, "Metal2", c_inn, strips[4], strips[8])
    horizontal(drawing, "Metal2", c_inp, strips[2], strips[6])
    horizontal(drawing, "Metal2", c_tail, -3.0, 3.0)
    horizontal(drawing, "Metal2", b_outp, -1.0, 3.0)
    horizontal(drawing, "Metal2", b_outn, -3.0, 1.0)
    horizontal(drawing, "Metal2", a_pg, -6.3, 6.3)
    horizontal(drawing, "Metal1", a_vdd, -6.9, 6.9)
    horizontal(drawing, "Metal2", head_high, -6.9, 6.9)

    # columns, each drawn on both sides
    for side in (-1, 1):
        column(drawing, side * 3.0, [c_tail, c_shield, d_tail, e_tail, f_tail])
        column(drawing, side * 4.5, [c_ib, d_ib, e_ib])
        column(drawing, side * 6.3, [d_pg, a_pg])
        column(drawing, side * 6.9, [head_high], pads=[a_vdd])

    # ports
    for net, layer, x, y in (("inp", "Metal2", strips[2], c_inp), ("inn", "Metal2", strips[8], c_inn),
                             ("outp", "Metal2", strips[8], b_outp), ("outn", "Metal2", strips[2], b_outn),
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
