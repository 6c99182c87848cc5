import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Block, Row, box, cuts, li_to_met1, mim, res_high_po, snap, tap, via1, via2, via3  # noqa: E402

# device sizes: total width, length, fingers
DRIVER = (160, 1.6, 16)
SINK = (168, 1, 28)
SINK_ROWS = 2
SWITCH = (10, 0.35, 2)
HOLD = (1, 0.15)
ZERO_FAST = (2.85, 22)
ZERO_SLOW = (0.69, 88)

# mim units: name, top plate net, column, row
MIM_WIDTH = 30
MIM_LENGTH = 24.7
CAPS = [
    ("xcc1a", "zero1", 0, 3),
    ("xcc1b", "zero1", 1, 3),
    ("xcc1c", "zero1", 0, 2),
    ("xcc1d", "zero1", 1, 2),
    ("xcc2a", "zero2", 0, 1),
    ("xcc2b", "zero2", 1, 1),
    ("xcc2c", "zero2", 0, 0),
    ("xcc2d", "zero2", 1, 0),
]

# floorplan
HEIGHT = 112.0
RAIL = 1.4
PLATE_MARGIN = 0.14
PLATE_GAP = 1.2
STRAP = 4.0
CAP_X = 1.0
CAP_Y = 3.14
CAP_PITCH_X = MIM_WIDTH + 2 * PLATE_MARGIN + PLATE_GAP
CAP_PITCH_Y = MIM_LENGTH + 2 * PLATE_MARGIN + PLATE_GAP
ARRAY_RIGHT = CAP_X + CAP_PITCH_X + MIM_WIDTH + PLATE_MARGIN
OUT_X = ARRAY_RIGHT + 0.5
LANE_X = ARRAY_RIGHT + 1.78
ZERO_FAST_X, ZERO_FAST_Y = LANE_X + 1.2, 82.5
ZERO_SLOW_X, ZERO_SLOW_Y = LANE_X + 5.5, 2.4
SWITCH_X, SWITCH_Y = 73.2, 102.85
HOLD_X, HOLD_Y = 73.6, 2.6
BOOST_X = 75.6
DRIVER_X, DRIVER_Y = 76.3, 99.0
SINK_X, SINK_Y = 76.9, 2.6
OUT_Y = 93.0


def hbar(cell, layer, x0, x1, y, width):
    box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vbar(cell, layer, x, y0, y1, width):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def stack(cell, x, y):
    """met4 down to met1 at one point"""
    via3(cell, x, y)
    via2(cell, x, y)
    via1(cell, x, y)
    box(cell, "met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def single_gate(cell, x, y, width, length):
    """nfet of one finger across an upright diffusion, drain contact below the gate and
    source above, gate contact to the right; returns the drain and source met1 boxes and
    the gate pad centre"""
    band = 0.3
    x1 = x + width
    gate = y + band
    top = gate + length + band
    box(cell, "diff", x, y, x1, top)
    box(cell, "nsdm", x - 0.125, y - 0.125, x1 + 0.125, top + 0.125)

    contacts = []
    for y0 in (y, gate + length):
        yc = y0 + band / 2
        cuts(cell, "licon", x, yc - 0.085, x1, yc + 0.085, 0.17, 0.17, 0.1)
        li = (x + 0.165, yc - 0.085, x1 - 0.165, yc + 0.085)
        li_to_met1(cell, *li)
        contacts.append((li[0] - 0.03, li[1] - 0.06, li[2] + 0.03, li[3] + 0.06))

    hx, hy = x1 + 0.3, gate + length / 2
    box(cell, "poly", x - 0.13, gate, hx, gate + length)
    box(cell, "poly", hx - 0.165, hy - 0.135, hx + 0.165, hy + 0.135)
    box(cell, "licon", hx - 0.085, hy - 0.085, hx + 0.085, hy + 0.085)
    box(cell, "npc", hx - 0.185, hy - 0.185, hx + 0.185, hy + 0.185)
    box(cell, "li", hx - 0.085, hy - 0.18, hx + 0.085, hy + 0.18)
    box(cell, "mcon", hx - 0.085, hy - 0.085, hx + 0.085, hy + 0.085)
    box(cell, "met1", hx - 0.115, hy - 0.19, hx + 0.115, hy + 0.19)
    return contacts[0], contacts[1], (snap(hx), snap(hy))


def draw(lib):
    cell = lib.new_cell("tap_output_stage")
    block = Block(cell)

    # mim array, bottom plates on out so that their substrate parasitic loads the output
    # and not the zero nodes
    units = {}
    for _, _, column, row in CAPS:
        x = CAP_X + column * CAP_PITCH_X
        y = CAP_Y + row * CAP_PITCH_Y
        units[(column, row)] = (x, y)
        mim(cell, x, y, MIM_WIDTH, MIM_LENGTH)

    # bottom plates and the out bar on met3
    # straps join only units that are drawn and neither bar rests on one unit, so a unit
    # dropped from CAPS leaves the others connected
    for (column, row), (x, y) in units.items():
        if (column + 1, row) in units:
            yc = y + MIM_LENGTH / 2
            hbar(cell, "met3", x + MIM_WIDTH, x + CAP_PITCH_X, yc, STRAP)
        if (column, row + 1) in units:
            xc = x + MIM_WIDTH / 2
            vbar(cell, "met3", xc, y + MIM_LENGTH, y + CAP_PITCH_Y, STRAP)
    rows = [row for _, _, _, row in CAPS]
    bar_bottom = CAP_Y + min(rows) * CAP_PITCH_Y - PLATE_MARGIN
    bar_top = CAP_Y + max(rows) * CAP_PITCH_Y + MIM_LENGTH + PLATE_MARGIN
    box(cell, "met3", ARRAY_RIGHT - 0.02, bar_bottom, ARRAY_RIGHT + 1.0, bar_top)

    # top plates on a met4 bar across the gap between the group's two rows
    plate_y = {}
    for net in ("zero1", "zero2"):
        low = min(row for _, n, _, row in CAPS if n == net)
        y0 = CAP_Y + low * CAP_PITCH_Y + MIM_LENGTH
        y1 = CAP_Y + (low + 1) * CAP_PITCH_Y
        box(cell, "met4", CAP_X + 1.0, y0 - 1.0, LANE_X + 0.2, y1 + 1.0)
        plate_y[net] = snap((y0 + y1) / 2)
        stack(cell, LANE_X, plate_y[net])

    # nulling resistors, kept straight
    fast = res_high_po(cell, ZERO_FAST_X, ZERO_FAST_Y, *ZERO_FAST)
    slow = res_high_po(cell, ZERO_SLOW_X, ZERO_SLOW_Y, *ZERO_SLOW)
    for head in fast + slow:
        li_to_met1(cell, *head)

    def centre(head):
        return snap((head[0] + head[2]) / 2), snap((head[1] + head[3]) / 2)

    # output devices
    w, l, n = DRIVER
    driver = Row(cell, DRIVER_X, DRIVER_Y, "p", w / n, l, [("drive", "out")] * (n // 2), "vdd", lvt=True)
    # xsink fingers keep the width and length of xd_sink in tap_bias for the mirror ratio
    w, l, n = SINK
    sinks = [Row(cell, SINK_X, SINK_Y + k * (w / n + 1.4), "n", w / n, l,
                 [("vbn", "out")] * (n // 2 // SINK_ROWS), "vss") for k in range(SINK_ROWS)]
    sink = sinks[0]

    # each switch sits at the head of xrz2 it serves
    w, l, n = SWITCH
    switch = Row(cell, SWITCH_X, SWITCH_Y, "p", w / n, l, [("boost", "zero2_sw")] * (n // 2), "drive",
                 lvt=True)
    drain, source, gate = single_gate(cell, HOLD_X, HOLD_Y, *HOLD)

    block.fingers = {
        "xdrv": [(x, y) for _, x, y in driver.fingers],
        "xsink": [(x, y) for row in sinks for _, x, y in row.fingers],
        "xcc2_sw": [(x, y) for _, x, y in switch.fingers],
        "xcc2_hold": [(snap(HOLD_X + HOLD[0] / 2), snap(HOLD_Y + 0.3 + HOLD[1] / 2))],
    }
    for name, rows in (("xdrv", [driver]), ("xsink", sinks), ("xcc2_sw", [switch])):
        for row in rows:
            block.unit(name, row.width, row.length, len(row.fingers))
    block.unit("xcc2_hold", *HOLD, 1)

    right = max(sink.x1, driver.x1)
    width = snap(right + 1.6)
    vbn_x = snap(right + 0.9)

    # supplies
    block.pin("vss", "met1", 0, 0, width, RAIL)
    block.pin("vdd", "met1", 0, HEIGHT - RAIL, width, HEIGHT)
    tap(cell, "p", 0.4, 0.45, width - 0.4, 0.95)
    well_left = switch.x - 0.68
    well_right = driver.x1 + 0.68
    # one n-well for xcc2_sw and xdrv, tied under the vdd rail
    tap(cell, "n", well_left + 0.48, HEIGHT - 1.1, well_right - 0.48, HEIGHT - 0.55)
    box(cell, "nwell", well_left, DRIVER_Y - 0.68, well_right, HEIGHT - 0.32)
    for k in range(0, driver.columns, 2):
        vbar(cell, "met1", driver.column_x(k), driver.top, HEIGHT - RAIL, 0.26)
    for k in range(0, sink.columns, 2):
        vbar(cell, "met1", sink.column_x(k), RAIL, SINK_Y, 0.26)

    # upper sink rows reach vss through their source rails
    tie_x = SINK_X - 0.75
    for row in sinks[1:]:
        hbar(cell, "met2", tie_x, row.x, row.rail_y("vss"), 0.3)
        via1(cell, tie_x, row.rail_y("vss"))
    # a tie above the top sink row keeps its far corner within the latch-up distance
    tie_y = snap(sinks[-1].gate_pins[0][1] + 0.8)
    tap(cell, "p", tie_x - 0.25, tie_y, sink.x1, tie_y + 0.5)
    vbar(cell, "met1", tie_x, RAIL, tie_y + 0.25, 0.28)

    # out: drains to the bottom plates, pin below the bar
    for k in range(1, driver.columns, 2):
        xc = driver.column_x(k)
        vbar(cell, "met1", xc, OUT_Y - 0.16, DRIVER_Y, 0.26)
        via1(cell, xc, OUT_Y)
    hbar(cell, "met2", OUT_X, driver.column_x(driver.columns - 2), OUT_Y, 0.3)
    via2(cell, OUT_X, OUT_Y)
    for row in sinks:
        hbar(cell, "met2", OUT_X, row.x, row.rail_y("out"), 0.3)
        via2(cell, OUT_X, row.rail_y("out"))
    sink_out = sink.rail_y("out")
    source_x = snap((source[0] + source[2]) / 2)
    vbar(cell, "met1", source_x, source[1], sink_out + 0.16, 0.28)
    via1(cell, source_x, sink_out)
    vbar(cell, "met2", OUT_X, 0.1, sink_out, 0.3)
    block.pin("out", "met2", OUT_X - 0.25, 0.1, OUT_X + 0.25, 0.6)

    # drive: xdrv gates, xcc2_sw source, head of xrz1
    drive_y = driver.gate_pins[0][1]
    for xm, ym in driver.gate_pins:
        via1(cell, xm, ym)
    for k in range(0, switch.columns, 2):
        xc = switch.column_x(k)
        vbar(cell, "met1", xc, switch.top, drive_y + 0.16, 0.26)
        via1(cell, xc, drive_y)
    head_x, head_y = centre(fast[1])
    via1(cell, head_x, head_y)
    vbar(cell, "met2", head_x, head_y, HEIGHT - 0.1, 0.3)
    hbar(cell, "met2", head_x - 0.15, driver.gate_pins[-1][0], drive_y, 0.32)
    block.pin("drive", "met2", head_x - 0.25, HEIGHT - 0.6, head_x + 0.25, HEIGHT - 0.1)

    # zero1: bar stack up the lane to the foot of xrz1
    head_x, head_y = centre(fast[0])
    vbar(cell, "met1", LANE_X, plate_y["zero1"], head_y + 0.15, 0.3)
    hbar(cell, "met1", LANE_X - 0.15, head_x, head_y, 0.3)

    # zero2: bar stack down the lane to the foot of xrz2 and the hold drain
    zero2_y = snap((drain[1] + drain[3]) / 2)
    vbar(cell, "met1", LANE_X, drain[1], plate_y["zero2"], 0.3)
    hbar(cell, "met1", LANE_X - 0.15, drain[2], zero2_y, drain[3] - drain[1])

    # zero2_sw: switch drain to the head of xrz2
    head_x, head_y = centre(slow[1])
    rail_y = switch.rail_y("zero2_sw")
    vbar(cell, "met1", head_x, head_y, rail_y, 0.3)
    via1(cell, head_x, rail_y)
    hbar(cell, "met2", head_x, switch.x, rail_y, 0.3)

    # boost has its own lane from switch to switch, away from drive and the zero nodes
    turn_y = snap(drive_y + 0.625)
    via1(cell, BOOST_X, turn_y)
    vbar(cell, "met2", BOOST_X, turn_y, HEIGHT - 0.1, 0.3)
    vbar(cell, "met1", BOOST_X, gate[1] - 0.145, turn_y, 0.28)
    hbar(cell, "met1", gate[0], BOOST_X, gate[1], 0.29)
    xm, ym = switch.gate_pins[0]
    via1(cell, xm, ym)
    via1(cell, BOOST_X, ym)
    hbar(cell, "met2", xm, BOOST_X, ym, 0.3)
    block.pin("boost", "met2", BOOST_X - 0.25, HEIGHT - 0.6, BOOST_X + 0.25, HEIGHT - 0.1)

    # vbn: gate pads of xsink joined on met1, up the right edge
    for row in sinks:
        xm, ym = row.gate_pins[0]
        box(cell, "met1", xm - 0.115, ym - 0.19, vbn_x + 0.16, ym + 0.19)
        via1(cell, vbn_x, ym)
    vbar(cell, "met2", vbn_x, sink.gate_pins[0][1], HEIGHT - 0.1, 0.3)
    block.pin("vbn", "met2", vbn_x - 0.25, HEIGHT - 0.6, vbn_x + 0.25, HEIGHT - 0.1)

    return block


if __name__ == "__main__":
    draw(gdstk.Library()).write_alone(sys.argv[1])
