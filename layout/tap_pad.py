import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Block, Row, box, cuts, li_to_met1, res_high_po, ring, snap  # noqa: E402

# device sizes: total width, length, fingers
CLAMP = (40, 0.5, 8)
SERIES = (5.73, 34)

# guard ring width, and its inner edge from the row and its gate pads
RING = 0.8
RING_GAP = 0.6
GATE_PAD = 0.57

# floorplan
WIDTH = 20.0
HEIGHT = 45.0
BAR = 2.5
SERIES_X, SERIES_Y = 1.5, 3.0
CLAMP_X = 9.5
OUT_STRAP = 1.0


def stack(cell, x0, y0, x1, y1, top):
    """via arrays from met1 up to the named metal over one box, every metal drawn to the box"""
    levels = [("via", "met2", 0.15, 0.17), ("via2", "met3", 0.2, 0.2), ("via3", "met4", 0.2, 0.2)]
    box(cell, "met1", x0, y0, x1, y1)
    for cut, metal, size, space in levels:
        cuts(cell, cut, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, size, space, 0)
        box(cell, metal, x0, y0, x1, y1)
        if metal == top:
            break


def clamp(lib, kind, rail):
    """a clamp in its guard ring, gate pads and the ring's rail side at the top; returns the
    cell, its row, the pad plate and the ring's rail side"""
    cell = lib.new_cell(f"tap_pad_clamp{kind}")
    w, l, n = CLAMP
    row = Row(cell, 0, 0, kind, w / n, l, [(rail, rail)] * (n // 2), "pad", rails=["pad", rail])

    # guard ring, with the n-well round the pmos ring
    x0, y0 = -RING_GAP, -RING_GAP
    x1, y1 = snap(row.x1 + RING_GAP), snap(row.top + GATE_PAD + RING_GAP)
    ring(cell, "n" if kind == "p" else "p", x0, y0, x1, y1, RING)
    if kind == "p":
        box(cell, "nwell", x0 - RING - 0.2, y0 - RING - 0.2, x1 + RING + 0.2, y1 + RING + 0.2)

    # rail columns run through their gate pads into the ring
    for k in range(1, row.columns, 2):
        xc = row.column_x(k)
        box(cell, "met1", xc - 0.13, row.top - 0.2, xc + 0.13, y1 + RING / 2)

    # ring's rail side onto met2, for the bar above it
    side = (x0 - RING, y1, x1 + RING, y1 + RING)
    cuts(cell, "via", x0, y1 + 0.1, x1, y1 + RING - 0.1, 0.15, 0.17, 0)
    box(cell, "met2", side[0] + 0.05, y1 + 0.01, side[2] - 0.05, y1 + RING - 0.01)
    cuts(cell, "via2", x0, y1 + 0.1, x1, y1 + RING - 0.1, 0.2, 0.2, 0)

    # pad plate over the lower half of the fingers, up to met3
    rail_y = row.rail_y("pad")
    plate = (row.x - 0.1, row.y - 0.2, row.x1 + 0.1, rail_y + 0.15)
    box(cell, "met2", *plate)
    for k in range(0, row.columns, 2):
        xc = row.column_x(k)
        cuts(cell, "via", xc - 0.075, row.y + 0.1, xc + 0.075, rail_y - 0.245, 0.15, 0.17, 0)
    cuts(cell, "via2", plate[0] + 0.1, plate[1] + 0.1, plate[2] - 0.1, plate[3] - 0.1, 0.2, 0.2, 0)
    box(cell, "met3", *plate)
    cuts(cell, "via3", plate[0] + 0.1, plate[1] + 0.1, plate[2] - 0.1, plate[3] - 0.1, 0.2, 0.2, 0)

    return cell, row, plate, side


def place(top, part, origin, mirror):
    """reference a clamp and map its boxes and fingers into the top cell"""
    cell, row, plate, side = part
    ox, oy = origin
    top.add(gdstk.Reference(cell, (ox, oy), x_reflection=mirror))
    sign = -1 if mirror else 1

    def moved(b):
        ya, yb = sorted((snap(oy + sign * b[1]), snap(oy + sign * b[3])))
        return snap(ox + b[0]), ya, snap(ox + b[2]), yb

    fingers = [(snap(ox + x), snap(oy + sign * y)) for _, x, y in row.fingers]
    return moved(plate), moved(side), fingers


def draw(lib):
    cell = lib.new_cell("tap_pad")
    block = Block(cell)

    # clamps, each ring's rail side under its bar; the nmos clamp is mirrored onto vss
    clampp = clamp(lib, "p", "vdd")
    clampn = clamp(lib, "n", "vss")
    _, _, _, side = clampp
    ox = snap(CLAMP_X - side[0])
    centre = (side[1] + side[3]) / 2
    plate_p, _, fingers_p = place(cell, clampp, (ox, snap(HEIGHT - BAR / 2 - centre)), False)
    plate_n, _, fingers_n = place(cell, clampn, (ox, snap(BAR / 2 + centre)), True)
    block.fingers = {"xclampp": fingers_p, "xclampn": fingers_n}

    # series resistor, out at the foot and pad at the head
    foot, head = res_high_po(cell, SERIES_X, SERIES_Y, *SERIES)
    li_to_met1(cell, *foot)
    li_to_met1(cell, *head)
    foot = (foot[0] - 0.03, foot[1] - 0.06, foot[2] + 0.03, foot[3] + 0.06)
    head = (head[0] - 0.03, head[1] - 0.06, head[2] + 0.03, head[3] + 0.06)

    # out: foot onto met2 and along to the left edge
    stack(cell, *foot, "met2")
    out_y = snap((foot[1] + foot[3]) / 2)
    box(cell, "met2", 0, out_y - OUT_STRAP / 2, foot[0] + 0.5, out_y + OUT_STRAP / 2)
    block.pin("out", "met2", 0, out_y - OUT_STRAP / 2, 0.5, out_y + OUT_STRAP / 2)

    # pad: met4 over both clamps' plates along the right edge, and an arm to the resistor's head
    stack(cell, *head, "met4")
    pad_x = snap(plate_p[0] - 0.3)
    pad_y0 = snap(min(plate_p[1], plate_n[1]) - 0.2)
    pad_y1 = snap(max(plate_p[3], plate_n[3]) + 0.2)
    box(cell, "met4", head[0], head[1], WIDTH, head[3])
    block.pin("pad", "met4", pad_x, pad_y0, WIDTH, pad_y1)

    # supply bars over the rings' rail sides
    block.pin("vdd", "met3", 0, HEIGHT - BAR, WIDTH, HEIGHT)
    block.pin("vss", "met3", 0, 0, WIDTH, BAR)

    return block


if __name__ == "__main__":
    draw(gdstk.Library()).write_alone(sys.argv[1])
