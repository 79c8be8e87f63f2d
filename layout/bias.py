"""Draw bias, the 100 uA reference into cascoded NMOS mirrors, a PMOS reference, the sourced and sunk legs and their
power-down switches.

Usage: $PYTHON_EXE layout/bias.py OUT.gds
"""

import sys

from kit import UNIT_GAP, Channel, Column, Drawing, Mos, Resistor, Row, main, nmos, pmos, well

# finger widths of the pmos reference xmp0 and the sourced legs xmp1 to xmp3, each as two units of two fingers
LEG_FINGER_WIDTH = {"p0": 4.0, "p1": 4.0, "p2": 4.0, "p3": 4.0}
LEG_OUTPUT = {"p0": "gp", "p1": "ib_core", "p2": "ib_pa", "p3": "ib_buf"}

# nmos units of two fingers in common centroid about the reference n0, which feeds the pmos reference through n1
# and the sunk leg through n2 (one finger)
NMOS_ORDER = ["n0", "n0", "n1", "n0", "n2", "n0", "n0"]
CASCODE_DRAIN = {"n0": "gn", "n1": "cp", "n2": "ib_dcoc"}


class Switch(Mos):
    """A short-channel MOS contacted beyond the left end of its active, so that its strips may also pin on the bar's
    side."""

    def contacts(self):
        return [self.x - 0.4]

    def draw(self, drawing):
        super().draw(drawing)
        centre = self.bar_y()
        drawing.box("GatPoly", self.x - 0.55, centre - 0.15, self.x + 0.34, centre + 0.15)


def nmos_unit(net, gate, source, drain, bar):
    if net == "n2":
        return nmos(1, 4.0, 1.0, [source, drain], gate, bar)
    return nmos(2, 4.0, 1.0, [source, drain, source], gate, bar)


def build():
    drawing = Drawing("bias")
    left = 2.2

    # nmos mirror and its cascodes, one column a unit, dummies at the ends tied to the row's gate net
    bottom_row = Row([nmos(1, 4.0, 1.0, ["vss", "vss"], "vss", bar="below")]
                     + [nmos_unit(net, "gn", "vss", net, "below") for net in NMOS_ORDER]
                     + [nmos(1, 4.0, 1.0, ["vss", "vss"], "vss", bar="below")], x=left)
    cascode_row = Row([nmos(1, 4.0, 1.0, ["iref", "iref"], "iref")]
                      + [nmos_unit(net, "iref", net, CASCODE_DRAIN[net], "above") for net in NMOS_ORDER]
                      + [nmos(1, 4.0, 1.0, ["iref", "iref"], "iref")], x=left)

    # pmos reference and legs common centroid, cascodes above their own units
    order = ["p0", "p1", "p2", "p3", "p3", "p2", "p1", "p0"]
    half = len(order) // 2

    # Every middle node's track passes the centre line, so the switches holding them sit there between the two
    # halves of the source row, each drain a short pin down to its track.
    stack_switches = [Switch("pmos", 2, 0.5, 0.13, ["p0", "vdd", "p1"], "pdb", "below"),
                      Switch("pmos", 2, 0.5, 0.13, ["p2", "vdd", "p3"], "pdb", "below")]
    switch_gaps = [0.8, 0.8, UNIT_GAP]
    centre_gap = sum(switch_gaps) + sum(switch.width for switch in stack_switches)

    cascode_dummy = lambda: pmos(1, 4.0, 0.5, ["cp", "cp"], "cp", bar="below")
    cascodes = [pmos(2, 4.0, 0.5, [net, LEG_OUTPUT[net], net], "cp", bar="below") for net in order]
    pmos_cascodes = Row([cascode_dummy()] + cascodes + [cascode_dummy()], x=left,
                        gaps=[UNIT_GAP] * half + [centre_gap] + [UNIT_GAP] * half)
    source_dummy = lambda: pmos(1, 4.0, 0.5, ["vdd", "vdd"], "vdd")
    sources = [pmos(2, LEG_FINGER_WIDTH[net], 0.5, ["vdd", net, "vdd"], "gp", bar="below") for net in order]
    pmos_sources = Row([source_dummy()] + sources[:half] + stack_switches + sources[half:] + [source_dummy()], x=left,
                       gaps=[UNIT_GAP] * half + switch_gaps + [UNIT_GAP] * half)

    channels = {
        "gate": Channel("gate", {"vss": 0, "gn": 1}),
        "mirror": Channel("mirror", {"n0": 0, "n1": 1, "n2": 1, "pd": 0}),
        "cascode": Channel("cascode", {"iref": 0, "gn": 1, "cp": 2, "ib_dcoc": 3, "pd": 1, "vss": 2}),
        "output": Channel("output", {"gp": 0, "ib_core": 1, "ib_pa": 2, "ib_buf": 3, "cp": 4, "pdb": 0, "vss": 4}),
        "leg": Channel("leg", {"p0": 0, "p1": 1, "p2": 2, "p3": 3, "gp": 4, "pdb": 5, "pd": 1, "cp": 2,
                               "ib_dcoc": 3}),
        "supply": Channel("supply", {"vdd": 0}),
    }
    bottom_row.connect(channels["gate"], channels["mirror"], down={"vss"})
    cascode_row.connect(channels["mirror"], channels["cascode"], down={"n0", "n1", "n2"})
    pmos_cascodes.connect(channels["output"], channels["leg"], down={"cp"} | set(LEG_OUTPUT.values()))
    pmos_sources.connect(channels["leg"], channels["supply"], down=set(order))

    # power-down switches right of the mirrors, each on its own net's track where that track leaves the block
    reference_switch = Row([nmos(1, 2.0, 0.13, ["iref", "vss"], "pd", bar="below")], x=32.0)
    output_switches = Row([nmos(2, 0.5, 0.13, ["pdb", "vss", "ib_buf"], "pd", bar="below"),
                           nmos(2, 0.5, 0.13, ["ib_pa", "vss", "ib_core"], "pd", bar="below")], x=35.3)
    gate_switches = Row([Switch("pmos", 1, 1.0, 0.13, ["pdb", "vdd"], "pd", "below"),
                         Switch("pmos", 1, 0.5, 0.13, ["ib_dcoc", "vdd"], "pdb", "below"),
                         Switch("pmos", 2, 0.5, 0.13, ["gp", "vdd", "cp"], "pdb", "below")],
                        x=pmos_sources.right + 2.16, gaps=[1.2, 1.2])
    reference_switch.connect(channels["mirror"], channels["cascode"], down=set())
    output_switches.connect(channels["cascode"], channels["output"], down=set())
    gate_switches.connect(channels["leg"], channels["supply"], down={"pdb", "ib_dcoc", "gp", "cp"})

    # stack from the bottom, the pmos reference resistor lying between the cascode channel and the output one
    resistor_height = 1.4
    y = 0.0
    for item in [channels["gate"], bottom_row, channels["mirror"], cascode_row, channels["cascode"], None,
                 channels["output"], pmos_cascodes, channels["leg"], pmos_sources, channels["supply"]]:
        if item is None:
            resistor_bottom = y + 0.4
            output_switches.bottom = y
            y += resistor_height + 0.8
            continue
        item.bottom = y
        y += item.height
    reference_switch.bottom = cascode_row.bottom
    gate_switches.bottom = pmos_sources.bottom
    for row in (bottom_row, cascode_row, pmos_cascodes, pmos_sources, reference_switch, output_switches,
                gate_switches):
        row.draw(drawing)

    # nmos reference resistor beside the mirror, gn at its foot and iref at its head
    reference = Resistor(drawing, "rppd", 1.0, 7.4, 0.0, bottom_row.bottom + 0.9)
    foot, head = reference.heads
    channels["gate"].pin("gn", foot.center().x, foot.bottom, 0.3)
    channels["cascode"].pin("iref", head.center().x, head.top, 0.3)

    # pmos reference resistor along the band, cp on the left and gp on the right
    lift = Resistor(drawing, "rppd", 1.0, 30.0, left, resistor_bottom, rotation=90)
    cp_head, gp_head = sorted(lift.heads, key=lambda head: head.center().x)
    channels["output"].pin("cp", cp_head.center().x, cp_head.top, 0.3)
    channels["output"].pin("gp", gp_head.center().x, gp_head.top, 0.3)

    # one well over both pmos rows, tapped at both ends of the upper one
    well(drawing, pmos_sources, [left - 1.6, pmos_sources.right + 0.3], "vdd", channels["supply"])
    lower = pmos_cascodes.bottom + pmos_cascodes.margin_below
    upper = pmos_sources.bottom + pmos_sources.margin_below + 4.0
    drawing.box("NWell", left - 1.6 - 0.31, lower - 0.31, pmos_sources.right + 1.54, upper + 0.31)
    drawing.box("pSD", left - 0.18, lower - 0.3, pmos_cascodes.right - UNIT_GAP + 0.18, lower + 4.3)
    switch_active = gate_switches.bottom + gate_switches.margin_below
    drawing.box("NWell", pmos_sources.right + 1.4, switch_active - 0.31, gate_switches.right + 0.31, upper + 0.31)

    right = max(row.right for row in (bottom_row, cascode_row)) + 0.5
    columns = [
        Column("gn", right, [channels["gate"], channels["cascode"]]),
        Column("cp", right + 0.8, [channels["cascode"], channels["output"], channels["leg"]]),
        Column("gp", gp_head.center().x + 1.0, [channels["output"], channels["leg"]]),
        Column("ib_dcoc", right, [channels["cascode"], channels["leg"]]),
        Column("pd", right + 2.0, [channels["mirror"], channels["cascode"], channels["leg"]]),
        Column("pdb", output_switches.strip(0, 1), [channels["output"], channels["leg"]]),
    ]
    for channel in channels.values():
        channel.draw(drawing)
    for column in columns:
        column.draw(drawing)

    # substrate ring, the vss tracks tied to it, then the ports out to the right edge
    ring = drawing.tie_ring()
    y = channels["gate"].track_y("vss")
    low, high = channels["gate"].spans["vss"]
    drawing.box("Metal2", ring.left + 0.2, y - 0.15, low, y + 0.15)
    drawing.box("Metal2", high, y - 0.15, ring.right - 0.2, y + 0.15)
    for x in (ring.left + 0.5, ring.right - 0.5):
        drawing.via("Metal1", "Metal2", x, y)
    for channel in (channels["cascode"], channels["output"]):
        y = channel.track_y("vss")
        drawing.box("Metal2", channel.spans["vss"][1], y - 0.15, ring.right - 0.2, y + 0.15)
        drawing.via("Metal1", "Metal2", ring.right - 0.5, y)
    for net, channel in (("iref", "cascode"), ("pd", "cascode"), ("ib_dcoc", "cascode"), ("ib_core", "output"),
                         ("ib_pa", "output"), ("ib_buf", "output"), ("vdd", "supply")):
        channel = channels[channel]
        y = channel.track_y(net)
        drawing.box("Metal2", channel.spans[net][1], y - 0.15, ring.right, y + 0.15)
        drawing.label("Metal2", net, ring.right - 0.15, y)
    drawing.label("Metal1", "vss", ring.left + 0.5, ring.bottom + 0.5)

    return drawing


if __name__ == "__main__":
    sys.exit(main(build, sys.argv))
