import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Block, Row, box, cuts, li_to_met1, mim, snap, tap, via1, via2, via3  # noqa: E402

CHANNELS = 4
WIDTH = 23.6
BAR = 2.0
BASE = 2.6
PITCH = 14.4

# heights inside a channel, from its own origin
PTAP = (0.3, 0.8)
NTAP = (12.8, 13.3)
WELL = (4.9, 13.6)
NMOS_Y = 1.4
PMOS_Y = 5.6
PAD_Y = 3.6
NGATE_LOW = 3.6
PGATE_LOW = 4.2
PGATE_HIGH = 11.6
LATE_HIGH = 12.2
OFF_Y = 4.8
IN_Y = 1.65
HEIGHT = snap(BASE + (CHANNELS - 1) * PITCH + WELL[1] + 0.4 + BAR)

# columns from the left edge: on tracks, supply spines, the mim, the drivers, the switches, vin
TRACK = {0: 2.7, 1: 2.1, 2: 1.5, 3: 0.9}
IN_VIAS = (0.3, 3.3)
ENTRY_X = 3.0
VDD_SPINE = (3.7, 4.7)
VSS_SPINE = (5.1, 6.1)
CAP_W, CAP_L = 3.2, 6.4
CAP_X, CAP_Y = 6.8, 4.0
# the first drain carries the met3 landing of the mim's top plate, which Magic wants 1.34 um
# from capm, so the chain starts where that landing lies 1.5 um past the capm edge
STAGE_X = 9.375
STAGE_GAP = 0.6
WELL_X = 10.5
LINK_X = 16.6
BUS_X = 22.5
BUS = 0.6
ROW_GAP = 0.6

# driver chain by output, each stage as (nmos w, l), (pmos w, l)
STAGES = {
    "off": ((0.42, 2.0), (1.0, 0.15)),
    "ngate": ((0.5, 0.15), (1.0, 0.15)),
    "pgate": ((1.5, 0.15), (3.0, 0.15)),
    "late": ((1.5, 0.15), (3.0, 0.15)),
}

# switches and dummies, one two-finger unit each: finger width and length
SWITCH_N = (1.0, 0.35)
DUMMY_N = (0.75, 0.35)
SWITCH_P = (5.0, 0.6)
DUMMY_P = (3.75, 0.6)


def unit_span(length):
    return snap(0.3 + 2 * (0.3 + length))


def stage(cell, x, nmos, pmos):
    """inverter with both sources on the left and one drain column on the right, the nmos
    over the substrate tie and the pmos under the well tie, and the gate pad between them at
    PAD_Y on the nmos source column; returns the pad x, the drain x and the right end"""
    (wn, ln), (wp, lp) = nmos, pmos
    right = snap(x + 0.57 + max(ln, lp))
    gate = snap(right - 0.285)
    drain = snap(right - 0.145)
    pad = snap(x + 0.145)

    for kind, y0, w, l in (("n", NMOS_Y, wn, ln), ("p", PMOS_Y, wp, lp)):
        x0, y1 = snap(right - 0.57 - l), snap(y0 + w)
        box(cell, "diff", x0, y0, right, y1)
        if kind == "n":
            box(cell, "poly", gate - l, y0 - 0.13, gate, PAD_Y + 0.165)
        else:
            box(cell, "poly", gate - l, PAD_Y - 0.165, gate, y1 + 0.13)
        source = snap(x0 + 0.145)
        for xc in (source, drain):
            cuts(cell, "licon", xc - 0.085, y0, xc + 0.085, y1, 0.17, 0.17, 0.1)
        box(cell, "li", source - 0.085, y0 + 0.02, source + 0.085, y1 - 0.02)
        if kind == "n":
            box(cell, "li", source - 0.085, PTAP[1] - 0.1, source + 0.085, y0 + 0.1)
        else:
            box(cell, "li", source - 0.085, y1 - 0.1, source + 0.085, NTAP[0] + 0.1)
    box(cell, "li", drain - 0.085, NMOS_Y + 0.02, drain + 0.085, PMOS_Y + wp - 0.02)

    # gate contact
    box(cell, "poly", pad - 0.135, PAD_Y - 0.165, gate, PAD_Y + 0.165)
    box(cell, "licon", pad - 0.085, PAD_Y - 0.085, pad + 0.085, PAD_Y + 0.085)
    box(cell, "npc", pad - 0.185, PAD_Y - 0.185, pad + 0.185, PAD_Y + 0.185)
    box(cell, "li", pad - 0.085, PAD_Y - 0.165, pad + 0.085, PAD_Y + 0.165)
    return pad, drain, right


def pickup(cell, x, y):
    """li column to a met2 line at one point"""
    li_to_met1(cell, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    via1(cell, x, y)


def rise(cell, x, y0, y1):
    """li column carried up on met1 from y0 to a met2 line at y1"""
    li_to_met1(cell, x - 0.085, y0 - 0.15, x + 0.085, y0 + 0.15)
    box(cell, "met1", x - 0.13, y0 - 0.21, x + 0.13, y1)
    via1(cell, x, y1)


def gate_line(cell, x_from, y, rows):
    """met2 line at y from a driver's drain to the gate pads of rows, each pad on a met1 stub"""
    pads = [pad for row in rows for pad in row.gate_pins]
    for x, ym in pads:
        box(cell, "met1", x - 0.115, ym - 0.19, x + 0.115, y + 0.16)
        via1(cell, x, y)
    xs = [x_from] + [x for x, _ in pads]
    box(cell, "met2", min(xs) - 0.16, y - 0.15, max(xs) + 0.16, y + 0.15)


def channel(lib):
    cell = lib.new_cell("tap_mux_channel")

    # supply ties: substrate along the bottom, well along the top, each to its spine
    tap(cell, "p", VSS_SPINE[0] - 0.1, PTAP[0], BUS_X - 0.2, PTAP[1])
    tap(cell, "n", WELL_X + 0.3, NTAP[0], BUS_X + 0.2, NTAP[1])
    box(cell, "met1", VDD_SPINE[0] - 0.1, NTAP[0] + 0.01, WELL_X + 0.5, NTAP[1] - 0.01)
    box(cell, "nwell", WELL_X, WELL[0], BUS_X + 0.5, WELL[1])
    for spine, y in ((VSS_SPINE, sum(PTAP) / 2), (VDD_SPINE, sum(NTAP) / 2)):
        x = snap(sum(spine) / 2)
        via1(cell, x, y, nx=2)
        via2(cell, x, y, nx=2)

    # driver chain, each stage's drain joined to the next stage's pad on li
    x = STAGE_X
    ends = {}
    drain = None
    for name, (nmos, pmos) in STAGES.items():
        pad, next_drain, right = stage(cell, x, nmos, pmos)
        if drain is not None:
            box(cell, "li", drain - 0.085, PAD_Y - 0.085, pad + 0.085, PAD_Y + 0.085)
        drain = next_drain
        ends[name] = (pad, drain)
        x = snap(right + STAGE_GAP)

    # one implant over each type, since the stages' own boxes would lie closer than 0.38 um
    top_n = NMOS_Y + max(nmos[0] for nmos, _ in STAGES.values())
    top_p = PMOS_Y + max(pmos[0] for _, pmos in STAGES.values())
    (_, length_n), (_, length_p) = STAGES["off"]
    pmos_left = snap(STAGE_X + length_n - length_p)
    box(cell, "nsdm", STAGE_X - 0.125, NMOS_Y - 0.125, right + 0.125, top_n + 0.125)
    box(cell, "psdm", pmos_left - 0.125, PMOS_Y - 0.125, right + 0.125, top_p + 0.125)

    # off: on enters at the first pad, the mim hangs on the first drain
    pad, drain = ends["off"]
    box(cell, "met2", ENTRY_X, PAD_Y - 0.15, pad + 0.16, PAD_Y + 0.15)
    pickup(cell, pad, PAD_Y)
    bottom, plate = mim(cell, CAP_X, CAP_Y, CAP_W, CAP_L)
    box(cell, "met3", VSS_SPINE[0], bottom[1], bottom[0] + 0.1, bottom[3])
    pickup(cell, drain, OFF_Y)
    via2(cell, drain, OFF_Y)
    via3(cell, drain, OFF_Y)
    box(cell, "met3", drain - 0.3, OFF_Y - 0.3, drain + 0.3, OFF_Y + 0.3)
    box(cell, "met4", plate[2] - 0.3, OFF_Y - 0.3, drain + 0.3, OFF_Y + 0.3)

    # switches next to vin, each with its dummy between it and the bus
    span_n, span_p = unit_span(SWITCH_N[1]), unit_span(SWITCH_P[1])
    dummy_n_x = snap(BUS_X - 0.5 - span_n)
    switch_n_x = snap(dummy_n_x - ROW_GAP - span_n)
    dummy_p_x = snap(BUS_X - 0.5 - span_p)
    switch_p_x = snap(dummy_p_x - ROW_GAP - span_p)
    switch_n = Row(cell, switch_n_x, NMOS_Y, "n", *SWITCH_N, [("ngate", "vin")], "in", lvt=True)
    # each dummy's rail on the height of its switch's vin rail
    dummy_n = Row(cell, dummy_n_x, switch_n.rail_y("vin") - DUMMY_N[0] / 2, "n", *DUMMY_N,
                  [("pgate", "vin")], "vin", lvt=True)
    switch_p = Row(cell, switch_p_x, PMOS_Y, "p", *SWITCH_P, [("pgate", "vin")], "in", lvt=True)
    dummy_p = Row(cell, dummy_p_x, switch_p.rail_y("vin") - DUMMY_P[0] / 2, "p", *DUMMY_P,
                  [("late", "vin")], "vin", lvt=True)

    # implants and lvtn of each pair as one piece, for the same spacing reason
    for switch, dummy, implant in ((switch_n, dummy_n, "nsdm"), (switch_p, dummy_p, "psdm")):
        low = min(switch.y, dummy.y)
        box(cell, implant, switch.x - 0.125, low - 0.125, dummy.x1 + 0.125, switch.top + 0.125)
        box(cell, "lvtn", switch.x - 0.18, low - 0.18, dummy.x1 + 0.18,
            max(switch.top, dummy.top) + 0.6)

    # vin rails straight through the dummies to the bus
    for switch, dummy in ((switch_n, dummy_n), (switch_p, dummy_p)):
        y = switch.rail_y("vin")
        box(cell, "met2", switch.x1, y - 0.15, BUS_X + BUS, y + 0.15)

    # in: pin at the left edge, under the on tracks on met1, then along the nmos rail
    left, right_via = IN_VIAS
    box(cell, "met2", 0, IN_Y - 0.15, left + 0.16, IN_Y + 0.15)
    via1(cell, left, IN_Y)
    box(cell, "met1", left - 0.16, IN_Y - 0.15, right_via + 0.16, IN_Y + 0.15)
    via1(cell, right_via, IN_Y)
    box(cell, "met2", right_via - 0.16, IN_Y - 0.15, switch_n.x, IN_Y + 0.15)
    upper = switch_p.rail_y("in")
    via1(cell, LINK_X, IN_Y)
    via1(cell, LINK_X, upper)
    box(cell, "met1", LINK_X - 0.15, IN_Y - 0.15, LINK_X + 0.15, upper + 0.15)
    box(cell, "met2", LINK_X - 0.16, upper - 0.15, switch_p.x, upper + 0.15)

    # gate lines, each from its driver to the pads it serves
    pickup(cell, ends["ngate"][1], NGATE_LOW)
    gate_line(cell, ends["ngate"][1], NGATE_LOW, [switch_n])
    pickup(cell, ends["pgate"][1], PGATE_LOW)
    gate_line(cell, ends["pgate"][1], PGATE_LOW, [dummy_n])
    high = snap(PMOS_Y + STAGES["pgate"][1][0] - 0.25)
    rise(cell, ends["pgate"][1], high, PGATE_HIGH)
    gate_line(cell, ends["pgate"][1], PGATE_HIGH, [switch_p])
    high = snap(PMOS_Y + STAGES["late"][1][0] - 0.25)
    rise(cell, ends["late"][1], high, LATE_HIGH)
    gate_line(cell, ends["late"][1], LATE_HIGH, [dummy_p])
    return cell


def channel_y(index):
    """channel 0 at the top, so each on track ends at its own channel"""
    return snap(BASE + (CHANNELS - 1 - index) * PITCH)


def draw(lib):
    unit = channel(lib)
    cell = lib.new_cell("tap_mux")
    block = Block(cell)

    for index in range(CHANNELS):
        y = channel_y(index)
        cell.add(gdstk.Reference(unit, (0, y)))

        # on track from the top edge down to the channel's entry
        x = TRACK[index]
        box(cell, "met2", x - 0.15, y + PAD_Y - 0.15, x + 0.15, HEIGHT)
        box(cell, "met2", x - 0.15, y + PAD_Y - 0.15, ENTRY_X + 0.05, y + PAD_Y + 0.15)
        block.pin(f"on{index}", "met2", x - 0.15, HEIGHT - 0.5, x + 0.15, HEIGHT)
        block.pin(f"in{index}", "met2", 0, y + IN_Y - 0.15, 0.46, y + IN_Y + 0.15)

    # vin bus, its pin midway on the right edge
    low = channel_y(CHANNELS - 1) + IN_Y
    high = channel_y(0) + PMOS_Y + SWITCH_P[0]
    box(cell, "met2", BUS_X, low, BUS_X + BUS, high)
    middle = snap(channel_y(1) - (PITCH - WELL[1]) / 2)
    block.pin("vin", "met2", BUS_X, middle - 0.3, WIDTH, middle + 0.3)

    # supplies: met3 bars along the top and bottom edges, spines down the left
    block.pin("vss", "met3", 0, 0, WIDTH, BAR)
    block.pin("vdd", "met3", 0, HEIGHT - BAR, WIDTH, HEIGHT)
    top_plate = channel_y(0) + CAP_Y + CAP_L + 0.14
    box(cell, "met3", VSS_SPINE[0], 0, VSS_SPINE[1], top_plate)
    box(cell, "met3", VDD_SPINE[0], channel_y(CHANNELS - 1) + NTAP[0] - 0.3, VDD_SPINE[1], HEIGHT)
    return block


if __name__ == "__main__":
    block = draw(gdstk.Library())
    block.write_alone(sys.argv[1])
