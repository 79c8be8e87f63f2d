"""Draw obuf, the NMOS source followers with their sinks, bias diode and power-down pull-ups, from the kit's SG13_dev
PCells.

Usage: $PYTHON_EXE layout/obuf.py OUT.gds
"""

import sys

from kit import Drawing, main, pmos, size

TRACK = 0.3
PITCH = 0.6
EDGE = 0.93
PAD = 0.4
GAP = 0.6
FOLLOWER_FINGER = 6.0
PULL_UP_SPACE = 0.75
VDD_RISER = 5.6


# wiring

def vertical(drawing, layer, x, y1, y2, width=0.16):
    drawing.box(layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(drawing, layer, y, x1, x2, width=TRACK):
    drawing.box(layer, x1 - 0.2, y - width / 2, x2 + 0.2, y + width / 2)


def drop(drawing, x, y_from, y_to):
    """A Metal1 pin from a strip or gate contact to a Metal2 track, with its via."""
    vertical(drawing, "Metal1", x, min(y_from, y_to - 0.105), max(y_from, y_to + 0.105))
    drawing.via("Metal1", "Metal2", x, y_to)


def landing(drawing, x, y):
    """Metal1 up to Metal3, with a Metal2 pad large enough for its minimum area."""
    drawing.via("Metal1", "Metal3", x, y)
    drawing.box("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


# transistor rows

def transistor(drawing, fingers, finger_width, length, left, bottom):
    """One nmos PCell with its active from (left, bottom); returns the strip and gate centres."""
    pitch = length + 0.38
    drawing.pcell("nmos", {"w": size(fingers * finger_width), "l": size(length), "ng": fingers}, left, bottom)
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


def build():
    drawing = Drawing("obuf")
    length = 0.4

    # lower sink row: xm3 (p) and xm4 (n) interdigitated, drains up, gates in one bar below
    z_vss = 0.45
    z_ib = z_vss + PITCH
    k2_bottom = z_ib + EDGE
    k2_top = k2_bottom + 1.0
    lower = ["vss", "vss"] + ["outp", "vss", "outn", "vss"] * 4 + ["vss"]
    strips, gates = transistor(drawing, 18, 1.0, length, -width_of(18, length) / 2, k2_bottom)
    bar(drawing, gates, 1, 16, length, k2_bottom - 0.33)
    for k in (0, 17):
        dummy_gate(drawing, strips, gates, k, k2_bottom - 0.33)
    for k in (2, 6, 12, 16):
        drawing.via("GatPoly", "Metal1", strips[k], k2_bottom - 0.33)
        drop(drawing, strips[k], k2_bottom - 0.33, z_ib)

    # channel between the sink rows: outp above outn, each row's drains reaching one track near and one far
    x_outn = k2_top + 0.6
    x_outp = x_outn + 2 * PITCH
    outputs = {"outp": x_outp, "outn": x_outn}
    for x, net in zip(strips, lower):
        if net == "vss":
            drop(drawing, x, k2_bottom, z_vss)
        else:
            drop(drawing, x, k2_top, outputs[net])
    spans = {net: [x for x, other in zip(strips, lower) if other == net] for net in outputs}

    # upper sink row: two diffusions with single-finger drains at their inner ends, xmb between them
    k1_bottom = x_outp + 0.6
    k1_top = k1_bottom + 1.0
    y_ib = k1_top + EDGE
    y_vss = y_ib + PITCH
    half = width_of(8, length)
    island = width_of(1, length)
    parts = [(-island / 2 - GAP - half, ["vss", "vss", "outn", "vss", "outp", "vss", "outn", "vss", "outp"], (0,)),
             (island / 2 + GAP, ["outn", "vss", "outp", "vss", "outn", "vss", "outp", "vss", "vss"], (7,))]
    for left, nets, dummies in parts:
        strips, gates = transistor(drawing, 8, 1.0, length, left, k1_bottom)
        active = [k for k in range(8) if k not in dummies]
        bar(drawing, gates, active[0], active[-1], length, k1_top + 0.33)
        for k in dummies:
            dummy_gate(drawing, strips, gates, k, k1_top + 0.33)
        for x, net in zip(strips, nets):
            if net == "vss":
                vertical(drawing, "Metal1", x, k1_top, y_vss)
            else:
                drop(drawing, x, k1_bottom, outputs[net])
                spans[net].append(x)
        for k in (2, 4, 6):
            # a drain strip is free above the active, so the bar is contacted there
            drawing.via("GatPoly", "Metal1", strips[k], k1_top + 0.33)
            drop(drawing, strips[k], k1_top + 0.33, y_ib)

    # xmb, diode-connected, its gate contact joined to its drain strip
    strips, gates = transistor(drawing, 1, 1.0, length, -island / 2, k1_bottom)
    drawing.via("GatPoly", "Metal1", gates[0], k1_top + 0.33)
    drawing.box("Metal1", gates[0] - 0.13, k1_top + 0.25, strips[1] + 0.08, k1_top + 0.41)
    vertical(drawing, "Metal1", strips[0], k1_top, y_vss)
    drop(drawing, strips[1], k1_top, y_ib)

    # followers xm1 (a) and xm2 (b), interdigitated aabbaabb between end dummies on vdd, sources on the inner strips
    follower_landing = y_vss + 0.6
    follower_bottom = follower_landing + 0.45
    follower_top = follower_bottom + FOLLOWER_FINGER
    i_inp = follower_top + EDGE
    i_inn = i_inp + PITCH
    top_vdd = i_inn + 2 * PITCH
    follower_nets = ["vdd", "vdd", "outp", "vdd", "outn", "vdd", "outp", "vdd", "outn", "vdd", "vdd"]
    strips, gates = transistor(drawing, 10, FOLLOWER_FINGER, 0.2, -width_of(10, 0.2) / 2, follower_bottom)
    for k in (0, 9):
        dummy_gate(drawing, strips, gates, k, follower_top + 0.33)
    for k, net in ((2, "inp"), (4, "inn"), (6, "inp"), (8, "inn")):
        bar(drawing, gates, k - 1, k, 0.2, follower_top + 0.33)
        drawing.via("GatPoly", "Metal1", strips[k], follower_top + 0.33)
        drop(drawing, strips[k], follower_top + 0.33, i_inp if net == "inp" else i_inn)
        if net == "inp":
            # inp's pins run on to inn's level, so that the two inputs carry equal lengths of Metal1
            vertical(drawing, "Metal1", strips[k], follower_top + 0.33, i_inn + 0.105)
    for x, net in zip(strips, follower_nets):
        if net == "vdd":
            vertical(drawing, "Metal1", x, follower_top, top_vdd)
        else:
            vertical(drawing, "Metal1", x, follower_landing - 0.105, follower_bottom)
            landing(drawing, x, follower_landing)
            vertical(drawing, "Metal3", x, outputs[net] - 0.15, follower_landing + 0.15, TRACK)
            drawing.via("Metal2", "Metal3", x, outputs[net])
            spans[net].append(x)

    # tracks
    horizontal(drawing, "Metal2", z_ib, -8.3, 8.3)
    for net, y in outputs.items():
        horizontal(drawing, "Metal2", y, min(spans[net]), max(spans[net]))
    horizontal(drawing, "Metal2", y_ib, -8.3, 8.3)
    horizontal(drawing, "Metal2", i_inp, strips[2], strips[6])
    horizontal(drawing, "Metal2", i_inn, strips[4], strips[8])
    horizontal(drawing, "Metal1", top_vdd, -VDD_RISER, VDD_RISER)

    # pull-ups, mirror images beside the followers, each drain on a short Metal1 stub into the outer source landing
    pull_up_bottom = y_vss + 0.39
    inverter_bottom = top_vdd + 0.61
    y_pdb = inverter_bottom + 0.7
    pull_up_gates = []
    for side, net, landing_x in ((-1, "outp", strips[2]), (1, "outn", strips[8])):
        inner = side * (width_of(10, 0.2) / 2 + PULL_UP_SPACE)
        left = inner if side > 0 else inner - 0.81
        drain, source = (left + 0.66, left + 0.15) if side < 0 else (left + 0.15, left + 0.66)
        pull_up = pmos(1, 0.5, 0.13, ["vdd", net] if side < 0 else [net, "vdd"], "pdb")
        pull_up.x, pull_up.y = left, pull_up_bottom
        pull_up.draw(drawing)
        horizontal(drawing, "Metal1", follower_landing, min(drain, landing_x) + 0.12, max(drain, landing_x) - 0.12,
                   0.16)

        tap = side * VDD_RISER - 0.5
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tap, pull_up_bottom)
        drawing.box("Metal1", min(tap + 0.5, source), pull_up_bottom + 0.17, max(tap + 0.5, source),
                    pull_up_bottom + 0.33)
        drawing.box("NWell", min(tap, left) - 0.31, pull_up_bottom - 0.31, max(tap + 1.0, left + 0.81) + 0.31,
                    pull_up_bottom + 1.31)
        vertical(drawing, "Metal1", side * VDD_RISER, pull_up_bottom + 0.5, top_vdd, TRACK)

        gate = left + 0.405
        gate_via = pull_up.bar_y() + 0.22
        drawing.box("Metal1", gate - 0.145, pull_up.bar_y() - 0.08, gate + 0.145, gate_via + 0.105)
        drawing.via("Metal1", "Metal2", gate, gate_via)
        vertical(drawing, "Metal2", gate, gate_via - 0.1, y_pdb + 0.15, TRACK)
        pull_up_gates.append(gate)

    # inverter over the vdd track, its pmos well tapped on the left, its nmos source up to the ring
    inverter_pmos, inverter_nmos, inverter_input = -1.5, 0.2, -0.25
    drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, inverter_pmos - 1.5, inverter_bottom)
    drawing.pcell("pmos", {"w": "1.000u", "l": "0.130u", "ng": 1}, inverter_pmos, inverter_bottom)
    drawing.pcell("nmos", {"w": "0.500u", "l": "0.130u", "ng": 1}, inverter_nmos, inverter_bottom + 0.5)
    drawing.box("NWell", inverter_pmos - 1.81, inverter_bottom - 0.31, inverter_pmos + 1.12, inverter_bottom + 1.31)
    vertical(drawing, "Metal1", inverter_pmos - 1.0, top_vdd, inverter_bottom + 0.03, TRACK)
    vertical(drawing, "Metal1", inverter_pmos + 0.15, top_vdd, inverter_bottom)
    bar_y = inverter_bottom + 1.33
    drawing.box("GatPoly", inverter_pmos + 0.34, bar_y - 0.15, inverter_nmos + 0.47, bar_y + 0.15)
    drawing.via("GatPoly", "Metal1", inverter_input, bar_y)
    drawing.box("Metal1", inverter_input - 0.15, bar_y - 0.08, inverter_input + 0.15, bar_y + 0.24)
    horizontal(drawing, "Metal1", y_pdb, inverter_pmos + 0.78, inverter_nmos + 0.03, 0.16)
    drawing.via("Metal1", "Metal2", inverter_input, y_pdb)
    horizontal(drawing, "Metal2", y_pdb, min(pull_up_gates), max(pull_up_gates))

    # ib columns on both sides
    for x in (-8.3, 8.3):
        vertical(drawing, "Metal3", x, z_ib - 0.15, y_ib + 0.15, TRACK)
        for y in (z_ib, y_ib):
            drawing.via("Metal2", "Metal3", x, y)

    # ports
    for net, layer, x, y in (("inp", "Metal2", strips[2], i_inp), ("inn", "Metal2", strips[8], i_inn),
                             ("outp", "Metal2", strips[6], x_outp), ("outn", "Metal2", strips[4], x_outn),
                             ("ib", "Metal3", -8.3, (z_ib + y_ib) / 2), ("vdd", "Metal1", 0.0, top_vdd),
                             ("vss", "Metal2", 0.0, z_vss), ("pd", "Metal1", inverter_input, bar_y + 0.08)):
        drawing.label(layer, net, x, y)

    # substrate ring, joined to both vss tracks at both sides
    ring = drawing.tie_ring()
    horizontal(drawing, "Metal2", z_vss, ring.left + 0.5, ring.right - 0.5)
    for x in (ring.left + 0.5, ring.right - 0.5):
        drawing.via("Metal1", "Metal2", x, z_vss)
    drawing.box("Metal1", ring.left + 0.5, y_vss - 0.15, ring.right - 0.5, y_vss + 0.15)
    vertical(drawing, "Metal1", inverter_nmos + 0.66, inverter_bottom + 1.0, ring.top - 0.5)

    return drawing


if __name__ == "__main__":
    sys.exit(main(build, sys.argv))
