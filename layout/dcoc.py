"""Draw dcoc, the cancellation loop: sense filters, two-stage Miller OTA and the sinks at IN and INR.

Usage: $PYTHON_EXE layout/dcoc.py OUT.gds
"""

import sys

from kit import UNIT_GAP, Channel, Column, Drawing, Mos, Resistor, Row, main, metal2_pad, nmos, pmos, well

MILLER = 38.4


class Switch(Mos):
    """A minimum-length device with no gate contact of its own: the block joins its gate in poly."""

    def __init__(self, kind, fingers, finger_width, strips, gate, bar="above"):
        super().__init__(kind, fingers, finger_width, 0.13, strips, gate, bar)

    def contacts(self):
        return []


def build():
    drawing = Drawing("dcoc")
    right_x = 0.6 + MILLER + 2.0

    # sink row: sink and replica interleaved ABAB, so that each is the other's mirror image about the centre
    sink = lambda: nmos(2, 2.5, 0.5, ["sink_source", "in", "sink_source"], "sg")
    replica = lambda: nmos(2, 2.5, 0.5, ["replica_source", "inr", "replica_source"], "gate")
    sink_dummy = lambda: nmos(1, 2.5, 0.5, ["vss", "vss"], "vss")
    sink_row = Row([sink_dummy(), sink(), replica(), sink(), replica(), sink_dummy(),
                    nmos(1, 1.2, 0.5, ["diode_source", "gate"], "gate")],
                   gaps=[UNIT_GAP] * 5 + [1.5])

    # ota output stage, then its mirror load ABBA between dummies
    long_dummy = lambda: nmos(1, 1.0, 6.0, ["vss", "vss"], "vss", bar="below")
    mirror_row = Row([nmos(4, 2.0, 6.0, ["vss", "ctl", "vss", "ctl", "vss"], "first"), long_dummy(),
                      nmos(4, 1.0, 6.0, ["first", "vss", "mirror", "vss", "first"], "mirror"), long_dummy()],
                     gaps=[1.0, UNIT_GAP, UNIT_GAP])

    # input pair in its own well, ABBA between dummies, under the hold capacitors
    # its offset from the hold caps keeps its tail pins clear of the bias mirror's gate drains
    pair_dummy = lambda: pmos(1, 2.0, 2.0, ["tail", "tail"], "tail")
    pair_row = Row([pair_dummy(), pmos(1, 2.0, 2.0, ["first", "tail"], "senp_lp"),
                    pmos(2, 2.0, 2.0, ["tail", "mirror", "tail"], "senn_lp"),
                    pmos(1, 2.0, 2.0, ["tail", "first"], "senp_lp"), pair_dummy()], x=right_x - 1.6)

    # bias mirror: diode, tail, output source and replica leg interleaved on one gate
    # the row is split at a well tap in the middle, which keeps every p+ region within 20 um of a tap (LU.a)
    drains = ["gate", "ib", "ctl", "ib", "gate", "ib", "tail", "ib", "ctl", "ib", "gate", "gate"]
    strips = [net for drain in drains for net in ("vdd", drain)]
    mirror_dummy = lambda: pmos(1, 1.0, 2.0, ["vdd", "vdd"], "vdd")
    source_row = Row([mirror_dummy(), pmos(12, 1.0, 2.0, strips[:13], "ib", bar="below"),
                      pmos(11, 1.0, 2.0, strips[12:], "ib", bar="below"), mirror_dummy()],
                     x=0.0, gaps=[UNIT_GAP, 3.0, UNIT_GAP])

    channels = {
        "in": Channel("in", {"inr": 0, "in": 1}),
        "sink": Channel("sink", {"sg": 0, "gate": 1, "sink_source": 2, "diode_source": 2, "replica_source": 3,
                                 "vss": 4}),
        "degeneration": Channel("degeneration", {"vss": 0}),
        "mirror": Channel("mirror", {"ctl": 0, "mirror": 1, "vss": 1, "first": 2}),
        "pair": Channel("pair", {"senp_lp": 0, "senn_lp": 1, "gate": 2, "tail": 3, "ctl": 4, "pd": 4, "ib": 5}),
        "supply": Channel("supply", {"vdd": 0}),
    }
    sink_row.connect(channels["in"], channels["sink"], down={"in", "inr"})
    mirror_row.connect(channels["degeneration"], channels["mirror"], down={"vss"})
    pair_row.connect(channels["mirror"], channels["pair"], down={"first", "mirror"})
    source_row.connect(channels["pair"], channels["supply"], down=set(drains))

    # stack from the bottom, with the degeneration row between the sink and its channel above
    degeneration_height = 4.22
    y = 0.0
    for item in [channels["in"], sink_row, channels["sink"], None, channels["degeneration"], mirror_row,
                 channels["mirror"], pair_row, channels["pair"], source_row, channels["supply"]]:
        if item is None:
            degeneration_bottom = y
            y += degeneration_height
            continue
        item.bottom = y
        y += item.height
    band_top = y
    for row in (sink_row, mirror_row, pair_row, source_row):
        row.draw(drawing)

    # degenerations in halves ABBA above the sinks, the replica diode's resistor beside them
    halves = ["sink_source", "replica_source", "replica_source", "sink_source"]
    x = sink_row.strip(1, 0) - 0.3
    for net in halves:
        half = Resistor(drawing, "rppd", 1.0, 3.0, x, degeneration_bottom)
        bottom, top = half.heads
        channels["sink"].pin(net, bottom.center().x, bottom.top, 0.3)
        channels["degeneration"].pin("vss", top.center().x, top.bottom, 0.3)
        x = half.box.right + 1.3
    diode_resistor = Resistor(drawing, "rppd", 2.0, 32.0, x + 1.5, degeneration_bottom + 0.9, rotation=90)
    left, right = sorted(diode_resistor.heads, key=lambda head: head.center().x)
    channels["sink"].pin("diode_source", left.center().x, left.bottom, 0.3)
    channels["degeneration"].pin("vss", right.center().x, right.top, 0.3)

    # wells and taps of the pmos rows
    well(drawing, pair_row, [pair_row.right + 0.3], "tail", channels["pair"])
    middle_tap = source_row.places[2][1] - 2.0
    source_tap = source_row.right + 0.3
    well(drawing, source_row, [-1.9, middle_tap, source_tap], "vdd", channels["supply"])

    # power-down switches right of the pair: the pulls and the inverter on one pd bar, then the tail header
    # the pulls' first strip stands over the load mirror's outer first strip, so both pins share one via
    pulls = nmos(2, 0.5, 0.13, ["first", "vss", "ctl"], "pd")
    holds = Switch("nmos", 2, 0.5, ["gate", "vss", "pdb"], "pd")
    inverter = Switch("pmos", 1, 1.0, ["pdb", "vdd"], "pd")
    header = Switch("pmos", 1, 0.5, ["vdd", "tail"], "pdb", bar="below")
    top = pair_row.bottom + pair_row.margin_below + 1.0
    pulls.x, pulls.y = mirror_row.strip(2, 4) - 0.15, top - 0.5
    holds.x, holds.y = pulls.x + pulls.width + UNIT_GAP, top - 0.5
    inverter.x, inverter.y = holds.x + holds.width + 0.7, top - 1.0
    header.x, header.y = inverter.x + inverter.width + UNIT_GAP, top - 1.0
    for unit in (pulls, holds, inverter, header):
        unit.draw(drawing)
    bar = pulls.bar_y()
    drawing.box("GatPoly", pulls.x + 0.34, bar - 0.15, inverter.x + 0.47, bar + 0.15)
    for k, net in enumerate(pulls.strips):
        channels["mirror"].pin(net, pulls.strip_x(k), pulls.y)
    channels["pair"].pin("pd", pulls.contacts()[0], bar)
    channels["pair"].pin("gate", holds.strip_x(0), top)
    channels["mirror"].pin("vss", holds.strip_x(1), holds.y)
    channels["pair"].pin("tail", header.strip_x(1), header.y + header.finger_width)

    # pdb: the drains joined across the well edge, the header's gate run in poly under the inverter
    contact_x, contact_y = inverter.x - 0.35, inverter.y - 0.57
    drawing.box("Metal1", holds.strip_x(2), top - 0.37, inverter.strip_x(0), top - 0.17)
    drawing.box("Metal1", contact_x - 0.1, contact_y, contact_x + 0.1, top - 0.17)
    drawing.via("GatPoly", "Metal1", contact_x, contact_y)
    drawing.box("GatPoly", contact_x - 0.15, contact_y - 0.15, header.x + 0.47, contact_y + 0.15)

    # their well and tap, tied to the bias mirror's right tap
    tap_x = header.x + header.width + 0.3
    drawing.box("NWell", inverter.x - 0.31, inverter.y - 0.31, tap_x + 1.24, top + 0.31)
    drawing.box("pSD", inverter.x - 0.18, inverter.y - 0.3, header.x + header.width + 0.18, top + 0.3)
    drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, inverter.y)
    drop = (inverter.x + inverter.width + header.x) / 2
    strap = contact_y - 0.6
    riser = tap_x + 0.2
    source_active = source_row.bottom + source_row.margin_below
    drawing.box("Metal1", inverter.strip_x(1), inverter.y + 0.08, header.strip_x(0), inverter.y + 0.28)
    drawing.box("Metal1", drop - 0.1, strap - 0.1, drop + 0.1, inverter.y + 0.28)
    drawing.box("Metal1", drop - 0.1, strap - 0.1, riser + 0.2, strap + 0.1)
    drawing.box("Metal1", riser - 0.2, strap - 0.1, riser + 0.2, source_active + 0.7)
    drawing.box("Metal1", source_tap + 0.5, source_active + 0.3, riser + 0.2, source_active + 0.7)

    # top band: the nulling resistor along the band's edge, the Miller cap above it, on the right the quiet cap
    # over the sense filters over the hold caps
    null = Resistor(drawing, "rppd", 0.5, 58.0, 2.0, band_top + 0.8, rotation=90)
    zero_head, first_head = sorted(null.heads, key=lambda head: head.center().x)
    miller_y = null.box.top + 1.8
    drawing.pcell("cmim", {"w": f"{MILLER}u", "l": f"{MILLER}u"}, 0.6, miller_y)
    hold_y = band_top + 6.0
    hold_x = {"senp_lp": right_x, "senn_lp": right_x + 9.3 + 1.4}
    for x in hold_x.values():
        drawing.pcell("cmim", {"w": "9.3u", "l": "9.3u"}, x, hold_y)
    drawing.box("Metal5", right_x + 9.3, hold_y - 0.6, right_x + 10.7, hold_y + 9.9)

    # sense filters: halves of each interleaved ABBA, mid nodes on the left, inputs and outputs on the right
    stripes = {}
    stripe_y = hold_y + 9.3 + 0.6 + 1.0
    for name in ("senp_lp", "senn_lp", "senn", "senp"):
        stripe = Resistor(drawing, "rhigh", 0.5, 18.0, right_x + 0.4, stripe_y, rotation=90)
        stripes[name] = sorted(stripe.heads, key=lambda head: head.center().x)
        stripe_y = stripe.box.top + 0.7
    quiet_y = stripe_y + 1.2
    drawing.pcell("cmim", {"w": "26u", "l": "26u"}, right_x, quiet_y)
    middle = {net: [stripes[net][0].center(), stripes[net[:4] + "_lp"][0].center()] for net in ("senp", "senn")}
    low, high = sorted(middle["senn"], key=lambda point: point.y)
    drawing.box("Metal1", low.x - 0.13, low.y, low.x + 0.13, high.y)
    low, high = sorted(middle["senp"], key=lambda point: point.y)
    for point in (low, high):
        drawing.via("Metal1", "Metal2", point.x, point.y)
    drawing.box("Metal2", low.x - 0.15, low.y, low.x + 0.15, high.y)

    below_filters = hold_y + 9.3 + 1.2
    output = stripes["senp_lp"][1].center()
    drawing.via("Metal1", "Metal3", output.x, output.y)
    metal2_pad(drawing, output.x, output.y)
    drawing.box("Metal3", hold_x["senp_lp"] + 4.3, output.y - 0.15, output.x, output.y + 0.15)
    output = stripes["senn_lp"][1].center()
    jog = output.x + 1.1
    drawing.via("Metal1", "Metal2", output.x, output.y)
    drawing.box("Metal2", output.x, output.y - 0.15, jog + 0.15, output.y + 0.15)
    drawing.box("Metal2", jog - 0.15, below_filters - 0.15, jog + 0.15, output.y + 0.15)
    drawing.box("Metal2", hold_x["senn_lp"] + 5.5, below_filters - 0.15, jog + 0.15, below_filters + 0.15)
    drawing.via("Metal2", "Metal3", hold_x["senn_lp"] + 5.65, below_filters)
    for net in ("senp", "senn"):
        head = stripes[net][1].center()
        drawing.via("Metal1", "Metal2", head.x, head.y)

    columns = [
        Column("gate", 17.0, [channels["sink"], channels["pair"]]),
        Column("ctl", 20.0, [channels["mirror"], channels["pair"]], high=miller_y - 0.9),
        Column("first", first_head.center().x, [channels["mirror"]], high=first_head.center().y),
        Column("senp_lp", hold_x["senp_lp"] + 4.45, [channels["pair"]], high=stripes["senp_lp"][1].center().y),
        Column("senn_lp", hold_x["senn_lp"] + 5.65, [channels["pair"]], high=below_filters),
        Column("sg", right_x + 23.5, [channels["sink"]], high=quiet_y - 1.6),
    ]
    for channel in channels.values():
        channel.draw(drawing)
    for column in columns:
        column.draw(drawing)

    # cap plates: each top plate by a TopMetal1 bridge down to its net's via stack, bottom plates on Metal5
    head = first_head.center()
    drawing.via("Metal1", "Metal3", head.x, head.y)
    metal2_pad(drawing, head.x, head.y)
    head = zero_head.center()
    drawing.via("Metal1", "TopMetal1", head.x, head.y, 2, 2)
    drawing.box("TopMetal1", head.x - 0.82, head.y, head.x + 0.82, miller_y + 1.5)
    drawing.via("Metal3", "Metal5", 20.0, miller_y - 0.9, 2, 2)
    drawing.box("Metal5", 20.0 - 0.35, miller_y - 0.9, 20.0 + 0.35, miller_y)
    for net, x in (("senp_lp", hold_x["senp_lp"] + 4.45), ("senn_lp", hold_x["senn_lp"] + 5.65)):
        drawing.via("Metal3", "TopMetal1", x, hold_y - 1.5, 2, 2)
        drawing.box("TopMetal1", x - 0.82, hold_y - 1.5, x + 0.82, hold_y + 1.5)
    sg_x = right_x + 23.5
    drawing.via("Metal3", "TopMetal1", sg_x, quiet_y - 1.6, 2, 2)
    drawing.box("TopMetal1", sg_x - 0.82, quiet_y - 1.6, sg_x + 0.82, quiet_y + 1.5)

    # substrate ring, its vss tracks and bottom plates tied to it, then the ports out to the outline
    ring = drawing.tie_ring()
    y = channels["mirror"].track_y("vss")
    drawing.box("Metal2", channels["mirror"].spans["vss"][1], y - 0.15, ring.right - 0.2, y + 0.15)
    drawing.via("Metal1", "Metal2", ring.right - 0.5, y)
    for channel in (channels["sink"], channels["degeneration"]):
        y = channel.track_y("vss")
        low, high = channel.spans["vss"]
        drawing.box("Metal2", ring.left + 0.2, y - 0.15, low, y + 0.15)
        drawing.box("Metal2", high, y - 0.15, ring.right - 0.2, y + 0.15)
        for x in (ring.left + 0.5, ring.right - 0.5):
            drawing.via("Metal1", "Metal2", x, y)
    quiet_right = right_x + 26.0 + 0.6
    drawing.box("Metal5", quiet_right - 2.0, quiet_y + 26.0, quiet_right - 0.6, ring.top - 0.2)
    drawing.via("Metal1", "Metal5", quiet_right - 1.3, ring.top - 0.5, 2, 2)
    drawing.box("Metal5", right_x + 19.9, hold_y + 4.0, ring.right - 0.2, hold_y + 5.4)
    drawing.via("Metal1", "Metal5", ring.right - 0.5, hold_y + 4.7, 2, 2)

    # in and inr drop to the bottom edge from their outermost drains, clear of each other's track
    ports = {}
    for net, channel in (("in", channels["in"]), ("inr", channels["in"])):
        x = sink_row.strip(1, 1) if net == "in" else sink_row.strip(4, 1)
        y = channel.track_y(net)
        drawing.box("Metal2", x - 0.15, ring.bottom, x + 0.15, y)
        ports[net] = ("Metal2", x, ring.bottom + 0.15)
    for net, channel in (("sg", channels["sink"]), ("ctl", channels["mirror"]), ("pd", channels["pair"]),
                         ("ib", channels["pair"]), ("vdd", channels["supply"])):
        y = channel.track_y(net)
        drawing.box("Metal2", channel.spans[net][1], y - 0.15, ring.right, y + 0.15)
        ports[net] = ("Metal2", ring.right - 0.15, y)
    for net in ("senp", "senn"):
        head = stripes[net][1].center()
        drawing.box("Metal2", head.x, head.y - 0.15, ring.right, head.y + 0.15)
        ports[net] = ("Metal2", ring.right - 0.15, head.y)
    ports["vss"] = ("Metal1", ring.left + 0.5, ring.bottom + 0.5)
    for net, (layer, x, y) in ports.items():
        drawing.label(layer, net, x, y)

    return drawing


if __name__ == "__main__":
    sys.exit(main(build, sys.argv))
