import os
import sys
from functools import partial
from types import SimpleNamespace

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Block, Row, box, cuts, ring, snap, tap, via1, via2  # noqa: E402

WIDTH = 103.0
CENTRE = WIDTH / 2
SUPPLY = 1.5
WIRE = 0.3
TRACK = 0.7
RING_GAP = 1.0
BUS_PITCH = 0.6
PITCH = 0.5

# finger width and length of each device's units
FINGER = {
    "xpp": (12.5, 0.5),
    "xnp": (6.0, 2.0),
    "xtail": (10.0, 1.0),
    "xfs": (6.0, 3.0),
    "xpc": (10.0, 1.0),
    "xnc": (4.0, 3.0),
    "xmir": (10.0, 2.0),
    "xnt": (4.0, 1.0),
    "xci_n": (2.5, 0.15),
    "xci_p": (2.5, 0.35),
    "xct": (1.0, 0.15),
    "xcb": (0.45, 0.15),
    "xcb_long": (0.45, 0.9),  # xcb_xa and its held-off twin, see cir/tap_input_stage.spice
}

# two-finger units of each device outside the pairs (xsteer shares the pmos pair's row and fingers)
UNITS = {"xsteer": 24, "xtail": 8, "xfs": 10, "xpc": 8, "xnc": 5, "xmir": 8, "xnt": 2, "xct": 5, "xcb": 5}

# xoff_drive, one finger
OFF = (0.42, 0.15)

# chopper drivers as nmos and pmos width, one finger each at the least length
DRIVERS = {"xck_s": (1.0, 2.5), "xck_sb": (0.42, 1.0)}

# pair units as (gate, drain), common centroid between dummies on the common source
PAIR_P = [
    ("tailp", "tailp"),
    ("gate_p", "fbot_b"), ("gate_n", "fbot_a"), ("gate_n", "fbot_a"), ("gate_p", "fbot_b"),
    ("gate_p", "fbot_b"), ("gate_n", "fbot_a"), ("gate_n", "fbot_a"), ("gate_p", "fbot_b"),
    ("gate_p", "fbot_b"), ("gate_n", "fbot_a"), ("gate_n", "fbot_a"), ("gate_p", "fbot_b"),
    ("gate_p", "fbot_b"), ("gate_n", "fbot_a"), ("gate_n", "fbot_a"), ("gate_p", "fbot_b"),
    ("gate_p", "fbot_b"), ("gate_n", "fbot_a"), ("gate_n", "fbot_a"), ("gate_p", "fbot_b"),
    ("gate_p", "fbot_b"), ("gate_n", "fbot_a"), ("gate_n", "fbot_a"), ("gate_p", "fbot_b"),
    ("tailp", "tailp"),
]
PAIR_N = [
    ("tailn", "tailn"),
    ("gate_p", "ftop_b"), ("gate_n", "ftop_a"), ("gate_n", "ftop_a"), ("gate_p", "ftop_b"),
    ("gate_p", "ftop_b"), ("gate_n", "ftop_a"), ("gate_n", "ftop_a"), ("gate_p", "ftop_b"),
    ("tailn", "tailn"),
]
PAIR_DEVICES = {
    "p": {"gate_p": "xpp_p", "gate_n": "xpp_n"},
    "n": {"gate_p": "xnp_p", "gate_n": "xnp_n"},
}

# chopper halves as (gate, drain) units, the b half the mirror image of the a half. The input
# halves have one unit a switch device, the folding halves alternate their two switches.
INPUT_N = {"a": [("straight", "gate_p"), ("crossed", "gate_n")],
           "b": [("crossed", "gate_p"), ("straight", "gate_n")]}
INPUT_P = {"a": [("crossed", "gate_p"), ("straight", "gate_n")],
           "b": [("straight", "gate_p"), ("crossed", "gate_n")]}
TOP = {"a": [("crossed", "pcas_a"), ("straight", "pcas_b")] * UNITS["xct"],
       "b": [("straight", "pcas_a"), ("crossed", "pcas_b")] * UNITS["xct"]}
# fbot_a's row holds its crossed units off (gate on drain) and crosses through four long units
# beside it, whose twins beside fbot_b's row are held off in turn
BOTTOM = {"a": [("straight_bottom", "ncas_a"), ("ncas_b", "ncas_b")] * UNITS["xcb"],
          "b": [("crossed_bottom", "ncas_a"), ("straight_bottom", "ncas_b")] * UNITS["xcb"]}
BOTTOM_LONG = {"a": [("crossed_bottom", "ncas_b")] * 4, "b": [("ncas_a", "ncas_a")] * 4}

# switch device of each unit, by half
SWITCHES = {
    "input_n": {"a": {("straight", "gate_p"): "xci_sp_n", ("crossed", "gate_n"): "xci_xp_n"},
                "b": {("crossed", "gate_p"): "xci_xn_n", ("straight", "gate_n"): "xci_sn_n"}},
    "input_p": {"a": {("crossed", "gate_p"): "xci_sp_p", ("straight", "gate_n"): "xci_xp_p"},
                "b": {("straight", "gate_p"): "xci_xn_p", ("crossed", "gate_n"): "xci_sn_p"}},
    "top": {"a": {("crossed", "pcas_a"): "xct_sa", ("straight", "pcas_b"): "xct_xa"},
            "b": {("straight", "pcas_a"): "xct_xb", ("crossed", "pcas_b"): "xct_sb"}},
    "bottom": {"a": {("straight_bottom", "ncas_a"): "xcb_sa", ("ncas_b", "ncas_b"): "xcb_xa_off"},
               "b": {("crossed_bottom", "ncas_a"): "xcb_xb", ("straight_bottom", "ncas_b"): "xcb_sb"}},
    "bottom_long": {"a": {("crossed_bottom", "ncas_b"): "xcb_xa"},
                    "b": {("ncas_a", "ncas_a"): "xcb_xb_off"}},
}

# channel tracks, counted inwards from each side's edge. A track named twice carries one net
# below the pair rings and the other above them.
LEFT = {"vref": 0, "x1": 1, "tailp": 2, "tailn": 3, "gate_p": 4, "fbot_a": 5, "vbp_tail": 5,
        "ftop_a": 6, "vss": 7, "vbp_cas": 7, "gate_n": 8}
RIGHT = {"vbn_cas": 0, "drive": 1, "tailp": 2, "steer": 3, "gate_n": 4, "fbot_b": 5,
         "ftop_b": 6, "vss": 7, "run": 7, "gate_p": 8}


def track_x(side, net):
    offset = 0.6 + TRACK * (LEFT[net] if side == "left" else RIGHT[net])
    return snap(offset if side == "left" else WIDTH - offset)


def mirrored(x):
    return snap(2 * CENTRE - x)


def centroid(a, b, count, dummy):
    units = []
    for _ in range(count // 2):
        units += [a, b, b, a]
    return [dummy] + units + [dummy]


def row_width(units, length):
    return 2 * len(units) * snap(0.3 + length) + 0.3


def hwire(cell, y, xa, xb, layer="met2"):
    box(cell, layer, xa, y - WIRE / 2, xb, y + WIRE / 2)


def vwire(cell, x, ya, yb, layer="met1"):
    box(cell, layer, x - WIRE / 2, ya, x + WIRE / 2, yb)


def track(cell, x, *ys):
    vwire(cell, x, min(ys), max(ys))
    for y in ys:
        via1(cell, x, y)


def rail_out(cell, row, net, x):
    """a row's met2 rail carried out to x, with a via1 there"""
    y = row.rail_y(net)
    hwire(cell, y, row.x - 0.1 if x < row.x else row.x1 + 0.1, x)
    via1(cell, x, y)
    return y


def join_chopper(cell, cascodes, halves, outer, ys, ends):
    """a folding chopper's tracks: each cascode's source rail down to its track past the row's outer
    end, the tracks across both halves, and the inner node's track in from each side's channel"""
    (cascode_a, cascode_b), (net_a, net_b), (y_a, y_b, y_inner) = cascodes, outer, ys
    x_a, x_b = snap(cascode_a.x - 0.9), snap(cascode_b.x1 + 0.9)
    track(cell, x_a, rail_out(cell, cascode_a, net_a, x_a), y_a)
    track(cell, x_b, rail_out(cell, cascode_b, net_b, x_b), y_b)
    hwire(cell, y_a, x_a - 0.16, halves["b"].x1 + 0.1)
    hwire(cell, y_b, halves["a"].x - 0.1, x_b + 0.16)
    hwire(cell, y_inner, ends[0] - 0.16, halves["a"].x1 + 0.1)
    hwire(cell, y_inner, halves["b"].x - 0.1, ends[1] + 0.16)


def drop(cell, x, net, rows, *ys):
    """a channel track at x joining the net's rails of the given rows and any wires at ys"""
    track(cell, x, *[rail_out(cell, row, net, x) for row in rows], *ys)


def pads(row, nets):
    return [(x, y) for u, (x, y) in enumerate(row.gate_pins) if row.gate_net(u) in nets]


def gate_bus(cell, row, net, y, reach=None, span=None, stub_top=None):
    """met1 stubs from the net's gate pads up to a met2 bus at y"""
    points = pads(row, {net})
    for x, ym in points:
        box(cell, "met1", x - 0.115, ym - 0.19, x + 0.115, max(y, stub_top or y))
        via1(cell, x, y)
    xs = [x for x, _ in points] + list(span or ()) + ([reach] if reach is not None else [])
    hwire(cell, y, min(xs), max(xs))
    if reach is not None:
        via1(cell, reach, y)


def phase_bus(cell, rows, net, y, span=()):
    """met1 stubs from the net's gate pads of several rows, up or down, to one met2 line at y"""
    xs = list(span)
    for row in rows:
        for x, ym in pads(row, {net}):
            box(cell, "met1", x - 0.115, min(ym - 0.19, y), x + 0.115, max(ym + 0.19, y))
            via1(cell, x, y)
            xs.append(x)
    hwire(cell, y, min(xs) - 0.16, max(xs) + 0.16)


def tie_dummies(cell, row, held_off=False):
    """dummy gates strapped to their own drain column, which is on the row's source; with held_off
    also the units whose gate is their drain on another net"""
    for u, (x, ym) in enumerate(row.gate_pins):
        gate, drain = row.units[u]
        if (gate, drain) == (row.source, row.source) or (held_off and gate == drain):
            box(cell, "met1", x - 0.115, row.top - 0.1, x + 0.115, ym)


def record(block, row, names, centres=False):
    """fingers of each named device in a row, keyed by unit (gate, drain); other units are dummies.
    With centres the finger centres go to the centroid checks too."""
    counts = {}
    for unit in row.units:
        if unit in names:
            counts[names[unit]] = counts.get(names[unit], 0) + 2
    for name, fingers in counts.items():
        block.unit(name, row.width, row.length, fingers)
    for unit, x, y in row.fingers:
        if centres and unit in names:
            block.fingers.setdefault(names[unit], []).append((x, y))


def source_columns(cell, row, ya, yb):
    for k in range(0, row.columns, 2):
        x = row.column_x(k)
        box(cell, "met1", x - 0.13, ya, x + 0.13, yb)


def draw_off(cell, x, y):
    """single-finger pfet with its gate contact below; returns the gate's x and both columns' x"""
    width, length = OFF
    gate = x + 0.285
    right = gate + length + 0.285
    box(cell, "diff", x, y, right, y + width)
    box(cell, "psdm", x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    box(cell, "poly", gate, y - 0.13, gate + length, y + width + 0.13)

    xg = snap(gate + length / 2)
    box(cell, "poly", xg - 0.135, y - 0.58, xg + 0.135, y - 0.13)
    box(cell, "licon", xg - 0.085, y - 0.50, xg + 0.085, y - 0.33)
    box(cell, "npc", xg - 0.185, y - 0.60, xg + 0.185, y - 0.13)
    box(cell, "li", xg - 0.1, y - 0.58, xg + 0.1, y - 0.25)
    box(cell, "mcon", xg - 0.085, y - 0.50, xg + 0.085, y - 0.33)
    box(cell, "met1", xg - 0.145, y - 0.56, xg + 0.145, y - 0.27)

    columns = []
    for xc in (x + 0.145, right - 0.145):
        yc = y + width / 2
        box(cell, "licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        box(cell, "li", xc - 0.1, y + 0.045, xc + 0.1, y + width - 0.045)
        box(cell, "mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        columns.append(snap(xc))
    return xg, columns


def contacted_column(cell, x, y0, y1):
    cuts(cell, "licon", x - 0.085, y0, x + 0.085, y1, 0.17, 0.17, 0.1)
    box(cell, "li", x - 0.085, y0 + 0.02, x + 0.085, y1 - 0.02)
    cuts(cell, "mcon", x - 0.085, y0 + 0.02, x + 0.085, y1 - 0.02, 0.17, 0.19, 0.04)


def draw_inverter(cell, x, y_n, y_top, widths, side):
    """nmos at y_n and pmos ending at y_top on one poly gate at the least length, the gate
    contacted above the pmos on the drain side. side +1 puts the drain right of the source,
    -1 left. Returns the source column, the drain column and the gate contact's centre."""
    wn, wp = widths
    source = snap(x)
    gate = snap(source + side * 0.15)
    drain = snap(source + side * 0.45)
    left, right = sorted((source, drain))
    gate_left = min(gate, gate + side * 0.15)
    y_p = snap(y_top - wp)
    for kind, y0, width in (("n", y_n, wn), ("p", y_p, wp)):
        box(cell, "diff", left - 0.15, y0, right + 0.15, y0 + width)
        box(cell, "nsdm" if kind == "n" else "psdm", left - 0.275, y0 - 0.125, right + 0.275, y0 + width + 0.125)
        for column in (source, drain):
            contacted_column(cell, column, y0, y0 + width)

    contact = (snap(source + side * 0.5), snap(y_top + 0.5))
    box(cell, "poly", gate_left, y_n - 0.13, gate_left + 0.15, contact[1] + 0.225)
    xa, xb = sorted((gate_left, contact[0] + side * 0.165))
    box(cell, "poly", xa, contact[1] - 0.225, xb, contact[1] + 0.225)
    box(cell, "licon", contact[0] - 0.085, contact[1] - 0.085, contact[0] + 0.085, contact[1] + 0.085)
    box(cell, "npc", contact[0] - 0.185, contact[1] - 0.185, contact[0] + 0.185, contact[1] + 0.185)
    box(cell, "li", contact[0] - 0.085, contact[1] - 0.165, contact[0] + 0.085, contact[1] + 0.165)
    box(cell, "mcon", contact[0] - 0.085, contact[1] - 0.085, contact[0] + 0.085, contact[1] + 0.085)
    via1(cell, *contact)

    # output on the drain column from the nmos up to the pmos
    box(cell, "met1", drain - 0.13, y_n, drain + 0.13, y_top)
    return source, drain, contact


def draw(lib):
    cell = lib.new_cell("tap_input_stage")
    block = Block(cell)
    left, right = partial(track_x, "left"), partial(track_x, "right")

    # summing mirror and tail mirror share one substrate ring
    mirror_units = centroid(("x1", "fbot_a"), ("x1", "fbot_b"), UNITS["xmir"], ("vss", "vss"))
    width, length = FINGER["xmir"]
    span = row_width(mirror_units, length)
    mirror = Row(cell, CENTRE - span / 2, SUPPLY + RING_GAP, "n", width, length, mirror_units, "vss",
                 rails=["vss", "fbot_a", "fbot_b"])
    x1_bus = snap(mirror.top + 1.1)

    tail_units = centroid(("steer", "steer"), ("steer", "tailn"), UNITS["xnt"], ("vss", "vss"))
    width, length = FINGER["xnt"]
    span = row_width(tail_units, length)
    tail_mirror = Row(cell, CENTRE - span / 2, x1_bus + 0.9, "n", width, length, tail_units, "vss",
                      rails=["vss", "steer", "tailn"])
    steer_bus = snap(tail_mirror.top + 1.1)

    mirror_box = (mirror.x - RING_GAP, SUPPLY, mirror.x1 + RING_GAP, steer_bus + BUS_PITCH)
    ring(cell, "p", *mirror_box)
    ring_left, ring_right = mirror_box[0] - 0.25, mirror_box[2] + 0.25
    source_columns(cell, mirror, SUPPLY - 0.3, mirror.y)
    tie_dummies(cell, mirror)
    tie_dummies(cell, tail_mirror)
    for row in (mirror, tail_mirror):
        y = row.rail_y("vss")
        hwire(cell, y, ring_left, ring_right)
        via1(cell, ring_left, y)
        via1(cell, ring_right, y)
    gate_bus(cell, mirror, "x1", x1_bus, reach=left("x1"), span=(mirror.x, mirror.x1))
    gate_bus(cell, tail_mirror, "steer", steer_bus, reach=right("steer"))

    # bottom folding chopper over the mirror ring, its halves either side of the axis with
    # their source and drain tracks below and their phase lines above
    band = snap(mirror_box[3] + 0.5)
    fbot_y, ncas_a_y, ncas_b_y = (snap(band + 0.6 + k * PITCH) for k in range(3))
    width, length = FINGER["xcb"]
    span = row_width(BOTTOM["a"], length)
    bottom = {
        "a": Row(cell, CENTRE - 1.0 - span, band + 2.1, "n", width, length, BOTTOM["a"], "fbot_a",
                 tracks={"fbot_a": fbot_y, "ncas_a": ncas_a_y, "ncas_b": ncas_b_y}),
        "b": Row(cell, CENTRE + 1.0, band + 2.1, "n", width, length, BOTTOM["b"], "fbot_b",
                 tracks={"fbot_b": fbot_y, "ncas_a": ncas_a_y, "ncas_b": ncas_b_y}),
    }
    width, length = FINGER["xcb_long"]
    span_long = row_width(BOTTOM_LONG["a"], length)
    bottom_long = {
        "a": Row(cell, bottom["a"].x - 1.0 - span_long, band + 2.1, "n", width, length, BOTTOM_LONG["a"],
                 "fbot_a", tracks={"fbot_a": fbot_y, "ncas_a": ncas_a_y, "ncas_b": ncas_b_y}),
        "b": Row(cell, bottom["b"].x1 + 1.0, band + 2.1, "n", width, length, BOTTOM_LONG["b"],
                 "fbot_b", tracks={"fbot_b": fbot_y, "ncas_a": ncas_a_y, "ncas_b": ncas_b_y}),
    }
    for row in (bottom["a"], bottom_long["b"]):
        tie_dummies(cell, row, held_off=True)
    straight_bottom_y, crossed_bottom_y = snap(band + 3.5), snap(band + 4.0)
    for net, y in (("straight_bottom", straight_bottom_y), ("crossed_bottom", crossed_bottom_y)):
        phase_bus(cell, [*bottom.values(), *bottom_long.values()], net, y)
        via2(cell, CENTRE + (-0.35 if net == "straight_bottom" else 0.35), y)

    # nmos cascodes, side by side about the centre line
    width, length = FINGER["xnc"]
    span = row_width([None] * UNITS["xnc"], length)
    cascode_y = snap(band + 4.8)
    ncas_a = Row(cell, CENTRE - 0.5 - span, cascode_y, "n", width, length,
                 [("vbn_cas", "x1")] * UNITS["xnc"], "ncas_a")
    ncas_b = Row(cell, CENTRE + 0.5, cascode_y, "n", width, length,
                 [("vbn_cas", "drive")] * UNITS["xnc"], "ncas_b")
    vbn_bus = snap(ncas_a.top + 1.1)
    gate_bus(cell, ncas_a, "vbn_cas", vbn_bus, reach=right("vbn_cas"))
    gate_bus(cell, ncas_b, "vbn_cas", vbn_bus)

    # cascode sources down to the chopper's tracks at the outer ends of their rows
    spans = {"a": SimpleNamespace(x=bottom_long["a"].x, x1=bottom["a"].x1),
             "b": SimpleNamespace(x=bottom["b"].x, x1=bottom_long["b"].x1)}
    join_chopper(cell, (ncas_a, ncas_b), spans, ("ncas_a", "ncas_b"), (ncas_a_y, ncas_b_y, fbot_y),
                 (left("fbot_a"), right("fbot_b")))

    # pmos pair and current switch in their own well on tailp, below the nmos pair so that fbot
    # drops straight to the mirror and ftop rises straight to the folding sources
    width, length = FINGER["xpp"]
    steer = [("vref", "steer")] * (UNITS["xsteer"] // 2)
    pmos_units = steer + PAIR_P + steer
    span = row_width(pmos_units, length)
    well_y = vbn_bus + 0.8
    pmos_ring_y = well_y + 0.3 + 0.5
    pmos = Row(cell, CENTRE - span / 2, pmos_ring_y + RING_GAP, "p", width, length, pmos_units, "tailp",
               rails=["tailp", "fbot_a", "fbot_b", "steer"], lvt=True)
    gate_p_bus, gate_n_bus, vref_bus = (snap(pmos.top + 1.1 + k * BUS_PITCH) for k in range(3))
    pmos_box = (pmos.x - RING_GAP, pmos_ring_y, pmos.x1 + RING_GAP, vref_bus + BUS_PITCH)
    ring(cell, "n", *pmos_box)
    well_top = pmos_box[3] + 0.5 + 0.3
    box(cell, "nwell", pmos_box[0] - 0.8, well_y, pmos_box[2] + 0.8, well_top)
    tie_dummies(cell, pmos)

    # both halves get stubs up to the upper bus, so their gate wiring differs only in the via;
    # each bus reaches both channels, which carry it on to the input chopper
    gate_bus(cell, pmos, "gate_p", gate_p_bus, reach=left("gate_p"), span=(pmos.x, right("gate_p")),
             stub_top=gate_n_bus + 0.16)
    via1(cell, right("gate_p"), gate_p_bus)
    gate_bus(cell, pmos, "gate_n", gate_n_bus, reach=right("gate_n"), span=(left("gate_n"), pmos.x1),
             stub_top=gate_n_bus + 0.16)
    via1(cell, left("gate_n"), gate_n_bus)
    gate_bus(cell, pmos, "vref", vref_bus, reach=left("vref"), span=(pmos.x, pmos.x1))
    tailp_y = pmos.rail_y("tailp")
    for x in (pmos_box[0] - 0.25, pmos_box[2] + 0.25):
        via1(cell, x, tailp_y)

    # nmos pair in its substrate ring
    width, length = FINGER["xnp"]
    span = row_width(PAIR_N, length)
    nmos_ring_y = well_top + 1.0 + 0.5
    nmos = Row(cell, CENTRE - span / 2, nmos_ring_y + RING_GAP, "n", width, length, PAIR_N, "tailn",
               rails=["tailn", "ftop_a", "ftop_b"], lvt=True)
    gate_p_n, gate_n_n = (snap(nmos.top + 1.1 + k * BUS_PITCH) for k in range(2))
    nmos_box = (nmos.x - RING_GAP, nmos_ring_y, nmos.x1 + RING_GAP, gate_n_n + BUS_PITCH)
    ring(cell, "p", *nmos_box)
    tie_dummies(cell, nmos)
    gate_bus(cell, nmos, "gate_p", gate_p_n, reach=left("gate_p"), span=(nmos.x, nmos.x1),
             stub_top=gate_n_n + 0.16)
    gate_bus(cell, nmos, "gate_n", gate_n_n, reach=right("gate_n"), span=(nmos.x, nmos.x1),
             stub_top=gate_n_n + 0.16)

    # ring tied down the channels to the vss rail
    tie_y = nmos_box[1] + 0.5
    for x, ring_x in ((left("vss"), nmos_box[0] - 0.25), (right("vss"), nmos_box[2] + 0.25)):
        hwire(cell, tie_y, x, ring_x)
        via1(cell, ring_x, tie_y)
        vwire(cell, x, 0, tie_y)
        via1(cell, x, tie_y)

    # input and top choppers with their drivers over the nmos ring: nmos at the bottom, then the
    # phase lines, then in the vdd well the pmos with their gates below, the top chopper's source
    # and drain tracks and the drivers' supply
    top_y = nmos_box[3] + 0.5
    low_y = snap(top_y + 0.8)
    straight_y, crossed_y = snap(top_y + 4.3), snap(top_y + 4.8)
    jog_y = snap(top_y + 5.3)
    vdd_well = snap(top_y + 5.7)
    high_y = snap(top_y + 6.8)
    pmos_top = snap(high_y + FINGER["xci_p"][0])
    strip_y = snap(pmos_top + 0.4)
    ftop_y, pcas_a_y, pcas_b_y = (snap(top_y + 10.7 + k * PITCH) for k in range(3))
    supply_y = snap(top_y + 12.3)

    inputs = {}
    width, length = FINGER["xci_n"]
    span_n = row_width(INPUT_N["a"], length)
    width_p, length_p = FINGER["xci_p"]
    span_p = row_width(INPUT_P["a"], length_p)
    x_a = 8.0
    for half, source, rails in (("a", "vinp", ["vinp", "gate_p", "gate_n"]),
                                ("b", "vinn", ["vinn", "gate_n", "gate_p"])):
        xn = x_a if half == "a" else mirrored(x_a) - span_n
        xp = x_a if half == "a" else mirrored(x_a) - span_p
        inputs[half] = (
            Row(cell, xn, low_y, "n", width, length, INPUT_N[half], source, rails=rails, lvt=True),
            Row(cell, xp, high_y, "p", width_p, length_p, INPUT_P[half], source, rails=rails, lvt=True,
                flip=True),
        )

    width, length = FINGER["xct"]
    span = row_width(TOP["a"], length)
    tops = {
        "a": Row(cell, CENTRE - 4.2 - span, high_y, "p", width, length, TOP["a"], "ftop_a", flip=True,
                 tracks={"ftop_a": ftop_y, "pcas_a": pcas_a_y, "pcas_b": pcas_b_y}),
        "b": Row(cell, CENTRE + 4.2, high_y, "p", width, length, TOP["b"], "ftop_b", flip=True,
                 tracks={"ftop_b": ftop_y, "pcas_a": pcas_a_y, "pcas_b": pcas_b_y}),
    }

    # one phase line pair for the input and top choppers, fed by the inner drivers
    chopper_rows = [row for pair in inputs.values() for row in pair] + list(tops.values())
    phase_bus(cell, chopper_rows, "straight", straight_y)
    phase_bus(cell, chopper_rows, "crossed", crossed_y)

    # drivers about the axis: the straight phases left, the crossed phases right
    drivers = {}
    for name, offset, side in (("xck_s", 1.35, 1), ("xck_sb", 2.85, 1)):
        for phase, sign in (("s", -1), ("x", 1)):
            device = name.replace("_s", "_" + phase)
            drivers[device] = draw_inverter(cell, CENTRE + sign * offset, low_y, pmos_top, DRIVERS[name],
                                            side * -sign)
    for device, (source, drain, contact) in drivers.items():
        wn, wp = DRIVERS[device.replace("_x", "_s")]
        box(cell, "met1", source - 0.13, top_y - 0.25, source + 0.13, low_y + wn)
        box(cell, "met1", source - 0.13, pmos_top - wp, source + 0.13, supply_y)
        via1(cell, source, supply_y)
    for device, net, y in (("xck_s", "straight", straight_y), ("xck_x", "crossed", crossed_y)):
        via1(cell, drivers[device][1], y)
    for device, sign, y in (("xck_sb", -1, jog_y), ("xck_xb", 1, jog_y)):
        drain = drivers[device][1]
        via1(cell, drain, y)
        hwire(cell, y, drain, CENTRE + sign * 0.35)
        via2(cell, CENTRE + sign * 0.35, y)
        box(cell, "met3", CENTRE + sign * 0.35 - 0.15, straight_bottom_y if sign < 0 else crossed_bottom_y,
            CENTRE + sign * 0.35 + 0.15, y)

    # ch and chb join the gates of their two inverters
    clock_y = drivers["xck_s"][2][1]
    for net, pair, sign in (("ch", ("xck_s", "xck_sb"), -1), ("chb", ("xck_x", "xck_xb"), 1)):
        xs = [drivers[device][2][0] for device in pair] + [CENTRE + sign * 0.35]
        hwire(cell, clock_y, min(xs) - 0.16, max(xs) + 0.16)
        via2(cell, CENTRE + sign * 0.35, clock_y)

    # well tie beside the chopper pmos on li1 alone, so that the columns cross it on met1
    strip_x = (snap(x_a + span_p + 0.6), snap(CENTRE - 3.6))
    for xa, xb in (strip_x, (mirrored(strip_x[1]), mirrored(strip_x[0]))):
        tap(cell, "n", xa, strip_y, xb, strip_y + 0.4, metal=False)
        x = xb - 0.3 if xa < CENTRE else xa + 0.3
        box(cell, "mcon", x - 0.085, strip_y + 0.115, x + 0.085, strip_y + 0.285)
        box(cell, "met1", x - 0.13, strip_y + 0.05, x + 0.13, supply_y)
        via1(cell, x, supply_y)
    hwire(cell, supply_y, CENTRE - 3.6 - 0.16, CENTRE + 3.6 + 0.16)

    # substrate tie beside each input nmos row on li1
    for half, (row_n, _) in inputs.items():
        x = snap(row_n.x1 + 0.6) if half == "a" else snap(row_n.x - 1.1)
        tap(cell, "p", x, low_y, x + 0.5, low_y + FINGER["xci_n"][0], metal=False)

    # cascodes and tail source, well on vdd
    width, length = FINGER["xpc"]
    cascode_span = row_width([None] * UNITS["xpc"], length)
    width_t, length_t = FINGER["xtail"]
    tail_span = row_width([None] * (UNITS["xtail"] // 2), length_t)
    gap = 3.0
    row_y = snap(top_y + 13.3)
    pcas_a = Row(cell, CENTRE - 1.0 - cascode_span, row_y, "p", width, length,
                 [("vbp_cas", "x1")] * UNITS["xpc"], "pcas_a", lvt=True)
    pcas_b = Row(cell, CENTRE + 1.0, row_y, "p", width, length,
                 [("vbp_cas", "drive")] * UNITS["xpc"], "pcas_b", lvt=True)
    # xtail split in halves either side, each feeding tailp down its own channel
    tail_a = Row(cell, pcas_a.x - gap - tail_span, row_y, "p", width_t, length_t,
                 [("vbp_tail", "tailp")] * (UNITS["xtail"] // 2), "vdd")
    tail_b = Row(cell, pcas_b.x1 + gap, row_y, "p", width_t, length_t,
                 [("vbp_tail", "tailp")] * (UNITS["xtail"] // 2), "vdd")
    vbp_cas_bus = snap(pcas_a.top + 1.1)
    vbp_tail_bus = snap(vbp_cas_bus + BUS_PITCH)
    strap_y = snap(vbp_tail_bus + BUS_PITCH)

    # folding sources right under the vdd rail, their common centroid over two rows
    width, length = FINGER["xfs"]
    fold_units = centroid(("vbp", "ftop_a"), ("vbp", "ftop_b"), UNITS["xfs"], ("vdd", "vdd"))
    half = len(fold_units) // 2
    halves = [fold_units[:half] + [fold_units[0]], [fold_units[-1]] + fold_units[half:]]
    span = row_width(halves[0], length)
    fold = Row(cell, CENTRE - span / 2, strap_y + 0.5 + 1.0, "p", width, length, halves[0], "vdd",
               rails=["vdd", "ftop_a", "ftop_b"])
    fold_bus = snap(fold.top + 1.1)
    fold_upper = Row(cell, fold.x, snap(fold_bus + 0.8), "p", width, length, halves[1], "vdd",
                     rails=["vdd", "ftop_a", "ftop_b"])
    folds = (fold, fold_upper)
    vbp_bus = snap(fold_upper.top + 1.1)
    height = snap(vbp_bus + 0.7 + SUPPLY)

    box(cell, "nwell", 0, vdd_well, WIDTH, height)
    tap(cell, "n", fold.x - 0.5, strap_y, fold.x1 + 0.5, strap_y + 0.5)
    tap(cell, "n", 0.5, height - 1.25, WIDTH - 0.5, height - 0.75)
    source_columns(cell, fold, strap_y + 0.25, fold_upper.y + 0.1)
    source_columns(cell, fold_upper, fold_upper.top - 0.1, height - 1.0)
    for row in (tail_a, tail_b):
        source_columns(cell, row, row.top, strap_y + 0.25)
    link = snap(fold.x - 1.0)
    for row, bus in ((fold, fold_bus), (fold_upper, vbp_bus)):
        tie_dummies(cell, row)
        gate_bus(cell, row, "vbp", bus, span=(link, row.x1))
    track(cell, link, fold_bus, vbp_bus)
    gate_bus(cell, pcas_a, "vbp_cas", vbp_cas_bus, reach=left("vbp_cas"),
             span=(pcas_b.gate_pins[-1][0],))
    gate_bus(cell, pcas_b, "vbp_cas", vbp_cas_bus)
    gate_bus(cell, tail_a, "vbp_tail", vbp_tail_bus, reach=left("vbp_tail"),
             span=(tail_b.gate_pins[-1][0],))
    gate_bus(cell, tail_b, "vbp_tail", vbp_tail_bus)

    # drivers' supply from the strap down the axis, between the cascodes
    vwire(cell, CENTRE, supply_y - 0.16, strap_y + 0.25)
    via1(cell, CENTRE, supply_y)

    # output off switch beside the right tail half
    off_x, off_y = snap(tail_b.x1 + 2.0), snap(row_y + 1.4)
    off_gate, (off_source, off_drain) = draw_off(cell, off_x, off_y)
    box(cell, "met1", off_source - 0.115, off_y + 0.065, off_source + 0.115, strap_y + 0.25)
    box(cell, "met1", off_drain - 0.115, off_y + 0.065, off_drain + 0.115, off_y + 0.8)
    via1(cell, off_drain, off_y + 0.8)
    box(cell, "met1", off_gate - 0.16, off_y - 0.8, off_gate + 0.16, off_y - 0.27)
    via1(cell, off_gate, off_y - 0.8)
    hwire(cell, off_y - 0.8, off_gate, right("run"))

    # supplies
    block.pin("vss", "met1", 0, 0, WIDTH, SUPPLY)
    block.pin("vdd", "met1", 0, height - SUPPLY, WIDTH, height)

    # x1 and drive leave their cascodes' outer ends across the tail halves, level with the off
    # switch's drain, so that they stay clear of the chopper band
    out_y = snap(off_y + 0.8)
    x1_down, drive_down = snap(pcas_a.x - 1.6), snap(pcas_b.x1 + 1.6)
    track(cell, x1_down, rail_out(cell, pcas_a, "x1", x1_down), out_y)
    track(cell, drive_down, rail_out(cell, pcas_b, "drive", drive_down), out_y)
    hwire(cell, out_y, left("x1"), x1_down)
    hwire(cell, out_y, drive_down, right("drive"))

    # top chopper: cascode sources down from their rows, folding nodes in from the channels
    join_chopper(cell, (pcas_a, pcas_b), tops, ("pcas_a", "pcas_b"), (pcas_a_y, pcas_b_y, ftop_y),
                 (left("ftop_a"), right("ftop_b")))

    # input chopper: its rails join the channels, the inputs arrive at the edges
    vin_x = {"a": snap(x_a - 0.6), "b": mirrored(x_a - 0.6)}
    for half, source, edge in (("a", "vinp", 0.1), ("b", "vinn", WIDTH - 0.1)):
        side = left if half == "a" else right
        row_n, row_p = inputs[half]
        ys = [rail_out(cell, row, source, vin_x[half]) for row in (row_n, row_p)]
        track(cell, vin_x[half], *ys)
        hwire(cell, ys[0], edge, vin_x[half])
        x0 = edge if half == "a" else edge - 0.5
        block.pin(source, "met2", x0, ys[0] - 0.25, x0 + 0.5, ys[0] + 0.25)
        for net in ("gate_p", "gate_n"):
            for row in (row_n, row_p):
                rail_out(cell, row, net, side(net))

    # left channel
    drop(cell, left("x1"), "x1", [ncas_a], x1_bus, out_y)
    drop(cell, left("fbot_a"), "fbot_a", [mirror, pmos], fbot_y)
    drop(cell, left("tailn"), "tailn", [tail_mirror, nmos])
    drop(cell, left("tailp"), "tailp", [pmos, tail_a])
    track(cell, left("gate_p"), gate_p_bus, gate_p_n, *(row.rail_y("gate_p") for row in inputs["a"]))
    track(cell, left("gate_n"), gate_n_bus, *(row.rail_y("gate_n") for row in inputs["a"]))
    drop(cell, left("ftop_a"), "ftop_a", [nmos, *folds], ftop_y)

    # right channel
    track(cell, right("drive"), 2.2, rail_out(cell, ncas_b, "drive", right("drive")), out_y)
    drop(cell, right("fbot_b"), "fbot_b", [mirror, pmos], fbot_y)
    drop(cell, right("steer"), "steer", [tail_mirror, pmos], steer_bus)
    drop(cell, right("tailp"), "tailp", [pmos, tail_b])
    track(cell, right("gate_n"), gate_n_bus, gate_n_n, *(row.rail_y("gate_n") for row in inputs["b"]))
    track(cell, right("gate_p"), gate_p_bus, *(row.rail_y("gate_p") for row in inputs["b"]))
    drop(cell, right("ftop_b"), "ftop_b", [nmos, *folds], ftop_y)

    # top edge pins come down on met2 across the vdd rail
    pin_y = height - SUPPLY - 0.4
    drops = {"vref": (left("vref"), vref_bus), "vbp_tail": (left("vbp_tail"), vbp_tail_bus),
             "vbp_cas": (left("vbp_cas"), vbp_cas_bus), "vbn_cas": (right("vbn_cas"), vbn_bus),
             "run": (right("run"), off_y - 0.8)}
    for net, (x, y) in drops.items():
        vwire(cell, x, pin_y, height - 0.1, "met2")
        track(cell, x, pin_y, y)
        block.pin(net, "met2", x - 0.25, height - 0.6, x + 0.25, height - 0.1)
    vwire(cell, CENTRE, vbp_bus, height - 0.1, "met2")
    block.pin("vbp", "met2", CENTRE - 0.25, height - 0.6, CENTRE + 0.25, height - 0.1)

    # ch and chb come down the axis on met3 over both halves alike, stepping aside under the
    # top edge so that their pins clear vbp's
    for net, sign in (("ch", -1), ("chb", 1)):
        x_axis, x_pin = CENTRE + sign * 0.35, CENTRE + sign * 1.2
        jog = snap(height - 1.0)
        box(cell, "met3", x_axis - 0.15, clock_y, x_axis + 0.15, jog + 0.15)
        xa, xb = sorted((x_axis, x_pin))
        box(cell, "met3", xa - 0.15, jog - 0.15, xb + 0.15, jog + 0.15)
        box(cell, "met3", x_pin - 0.15, jog - 0.15, x_pin + 0.15, height - 0.1)
        block.pin(net, "met3", x_pin - 0.15, height - 0.6, x_pin + 0.15, height - 0.1)

    # drive leaves at the bottom edge
    vwire(cell, right("drive"), 0.2, 2.2, "met2")
    block.pin("drive", "met2", right("drive") - 0.25, 0.2, right("drive") + 0.25, 0.7)

    # finger centres of the pairs
    for row, kind in ((pmos, "p"), (nmos, "n")):
        for (gate, _), x, y in row.fingers:
            device = PAIR_DEVICES[kind].get(gate)
            if device:
                block.fingers.setdefault(device, []).append((x, y))

    # unit of every device
    record(block, pmos, {("gate_p", "fbot_b"): "xpp_p", ("gate_n", "fbot_a"): "xpp_n",
                         ("vref", "steer"): "xsteer"})
    record(block, nmos, {("gate_p", "ftop_b"): "xnp_p", ("gate_n", "ftop_a"): "xnp_n"})
    for row, names in ((mirror, {("x1", "fbot_a"): "xmir_a", ("x1", "fbot_b"): "xmir_b"}),
                       (tail_mirror, {("steer", "steer"): "xnt_d", ("steer", "tailn"): "xnt_m"}),
                       (ncas_a, {("vbn_cas", "x1"): "xnc_a"}), (ncas_b, {("vbn_cas", "drive"): "xnc_b"}),
                       (pcas_a, {("vbp_cas", "x1"): "xpc_a"}), (pcas_b, {("vbp_cas", "drive"): "xpc_b"}),
                       (tail_a, {("vbp_tail", "tailp"): "xtail"}), (tail_b, {("vbp_tail", "tailp"): "xtail"}),
                       (fold, {("vbp", "ftop_a"): "xfs_a", ("vbp", "ftop_b"): "xfs_b"}),
                       (fold_upper, {("vbp", "ftop_a"): "xfs_a", ("vbp", "ftop_b"): "xfs_b"})):
        record(block, row, names)
    for half in ("a", "b"):
        record(block, inputs[half][0], SWITCHES["input_n"][half], centres=True)
        record(block, inputs[half][1], SWITCHES["input_p"][half], centres=True)
        record(block, tops[half], SWITCHES["top"][half], centres=True)
        record(block, bottom[half], SWITCHES["bottom"][half], centres=True)
        record(block, bottom_long[half], SWITCHES["bottom_long"][half], centres=True)
    for device in drivers:
        wn, wp = DRIVERS[device.replace("_x", "_s")]
        block.unit(device + "_n", wn, 0.15, 1)
        block.unit(device + "_p", wp, 0.15, 1)
    block.unit("xoff_drive", *OFF, 1)
    return block


if __name__ == "__main__":
    block = draw(gdstk.Library())
    block.write_alone(sys.argv[1])
