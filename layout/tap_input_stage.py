import os
import sys
from functools import partial

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Block, Row, box, ring, snap, tap, via1  # noqa: E402

WIDTH = 103.0
CENTRE = WIDTH / 2
SUPPLY = 1.5
WIRE = 0.3
TRACK = 0.7
RING_GAP = 1.0
BUS_PITCH = 0.6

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
}

# two-finger units of each device outside the pairs (xsteer shares the pmos pair's row and fingers)
UNITS = {"xsteer": 24, "xtail": 8, "xfs": 10, "xpc": 8, "xnc": 5, "xmir": 8, "xnt": 2}

# xoff_drive, one finger
OFF = (0.42, 0.15)

# pair units as (gate, drain), common centroid between dummies on the common source
PAIR_P = [
    ("tailp", "tailp"),
    ("vinp", "fbot_b"), ("vinn", "fbot_a"), ("vinn", "fbot_a"), ("vinp", "fbot_b"),
    ("vinp", "fbot_b"), ("vinn", "fbot_a"), ("vinn", "fbot_a"), ("vinp", "fbot_b"),
    ("vinp", "fbot_b"), ("vinn", "fbot_a"), ("vinn", "fbot_a"), ("vinp", "fbot_b"),
    ("vinp", "fbot_b"), ("vinn", "fbot_a"), ("vinn", "fbot_a"), ("vinp", "fbot_b"),
    ("vinp", "fbot_b"), ("vinn", "fbot_a"), ("vinn", "fbot_a"), ("vinp", "fbot_b"),
    ("vinp", "fbot_b"), ("vinn", "fbot_a"), ("vinn", "fbot_a"), ("vinp", "fbot_b"),
    ("tailp", "tailp"),
]
PAIR_N = [
    ("tailn", "tailn"),
    ("vinp", "ftop_b"), ("vinn", "ftop_a"), ("vinn", "ftop_a"), ("vinp", "ftop_b"),
    ("vinp", "ftop_b"), ("vinn", "ftop_a"), ("vinn", "ftop_a"), ("vinp", "ftop_b"),
    ("tailn", "tailn"),
]
PAIR_DEVICES = {
    "p": {"vinp": "xpp_p", "vinn": "xpp_n"},
    "n": {"vinp": "xnp_p", "vinn": "xnp_n"},
}

# channel tracks, counted inwards from each side's edge. A track named twice carries one net
# below the pair rings and the other above them.
LEFT = {"vref": 0, "x1": 1, "tailp": 2, "tailn": 3, "vinp": 4, "fbot_a": 5, "vbp_tail": 5,
        "ftop_a": 6, "vss": 7, "vbp_cas": 7}
RIGHT = {"vbn_cas": 0, "drive": 1, "tailp": 2, "steer": 3, "vinn": 4, "fbot_b": 5,
         "ftop_b": 6, "vss": 7, "run": 7}


def track_x(side, net):
    offset = 0.6 + TRACK * (LEFT[net] if side == "left" else RIGHT[net])
    return snap(offset if side == "left" else WIDTH - offset)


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


def tie_dummies(cell, row):
    """dummy gates strapped to their own drain column, which is on the row's source"""
    for u, (x, ym) in enumerate(row.gate_pins):
        if row.units[u] == (row.source, row.source):
            box(cell, "met1", x - 0.115, row.top - 0.1, x + 0.115, ym)


def record(block, row, names):
    """fingers of each named device in a row, keyed by unit (gate, drain); other units are dummies"""
    counts = {}
    for unit in row.units:
        if unit in names:
            counts[names[unit]] = counts.get(names[unit], 0) + 2
    for name, fingers in counts.items():
        block.unit(name, row.width, row.length, fingers)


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

    # nmos cascodes, side by side about the centre line
    width, length = FINGER["xnc"]
    span = row_width([None] * UNITS["xnc"], length)
    cascode_y = mirror_box[3] + 0.5 + 1.0
    ncas_a = Row(cell, CENTRE - 0.5 - span, cascode_y, "n", width, length,
                 [("vbn_cas", "x1")] * UNITS["xnc"], "fbot_a")
    ncas_b = Row(cell, CENTRE + 0.5, cascode_y, "n", width, length,
                 [("vbn_cas", "drive")] * UNITS["xnc"], "fbot_b")
    vbn_bus = snap(ncas_a.top + 1.1)
    gate_bus(cell, ncas_a, "vbn_cas", vbn_bus, reach=right("vbn_cas"))
    gate_bus(cell, ncas_b, "vbn_cas", vbn_bus)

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
    vinp_p, vinn_p, vref_bus = (snap(pmos.top + 1.1 + k * BUS_PITCH) for k in range(3))
    pmos_box = (pmos.x - RING_GAP, pmos_ring_y, pmos.x1 + RING_GAP, vref_bus + BUS_PITCH)
    ring(cell, "n", *pmos_box)
    well_top = pmos_box[3] + 0.5 + 0.3
    box(cell, "nwell", pmos_box[0] - 0.8, well_y, pmos_box[2] + 0.8, well_top)
    tie_dummies(cell, pmos)

    # both halves get stubs up to the upper bus, so their gate wiring differs only in the via
    gate_bus(cell, pmos, "vinp", vinp_p, reach=left("vinp"), span=(pmos.x, pmos.x1),
             stub_top=vinn_p + 0.16)
    gate_bus(cell, pmos, "vinn", vinn_p, reach=right("vinn"), span=(pmos.x, pmos.x1),
             stub_top=vinn_p + 0.16)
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
    vinp_n, vinn_n = (snap(nmos.top + 1.1 + k * BUS_PITCH) for k in range(2))
    nmos_box = (nmos.x - RING_GAP, nmos_ring_y, nmos.x1 + RING_GAP, vinn_n + BUS_PITCH)
    ring(cell, "p", *nmos_box)
    tie_dummies(cell, nmos)
    gate_bus(cell, nmos, "vinp", vinp_n, reach=left("vinp"), span=(nmos.x, nmos.x1),
             stub_top=vinn_n + 0.16)
    gate_bus(cell, nmos, "vinn", vinn_n, reach=right("vinn"), span=(nmos.x, nmos.x1),
             stub_top=vinn_n + 0.16)

    # ring tied down the channels to the vss rail
    tie_y = nmos_box[1] + 0.5
    for x, ring_x in ((left("vss"), nmos_box[0] - 0.25), (right("vss"), nmos_box[2] + 0.25)):
        hwire(cell, tie_y, x, ring_x)
        via1(cell, ring_x, tie_y)
        vwire(cell, x, 0, tie_y)
        via1(cell, x, tie_y)

    # cascodes and tail source, well on vdd
    top_y = nmos_box[3] + 0.5
    x1_wire, ftop_wire = snap(top_y + 0.9), snap(top_y + 1.5)
    vdd_well = snap(top_y + 2.1)
    width, length = FINGER["xpc"]
    cascode_span = row_width([None] * UNITS["xpc"], length)
    width_t, length_t = FINGER["xtail"]
    tail_span = row_width([None] * (UNITS["xtail"] // 2), length_t)
    gap = 3.0
    row_y = vdd_well + 1.0
    pcas_a = Row(cell, CENTRE - 0.5 - cascode_span, row_y, "p", width, length,
                 [("vbp_cas", "x1")] * UNITS["xpc"], "ftop_a", lvt=True)
    pcas_b = Row(cell, CENTRE + 0.5, row_y, "p", width, length,
                 [("vbp_cas", "drive")] * UNITS["xpc"], "ftop_b", lvt=True)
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

    # output off switch beside the right tail half
    off_x, off_y = snap(tail_b.x1 + 2.0), snap(row_y + 1.4)
    off_gate, (off_source, off_drain) = draw_off(cell, off_x, off_y)
    box(cell, "met1", off_source - 0.115, off_y + 0.065, off_source + 0.115, strap_y + 0.25)
    box(cell, "met1", off_drain - 0.115, off_y + 0.065, off_drain + 0.115, off_y + 0.8)
    via1(cell, off_drain, off_y + 0.8)
    hwire(cell, off_y + 0.8, off_drain, right("drive"))
    box(cell, "met1", off_gate - 0.16, off_y - 0.8, off_gate + 0.16, off_y - 0.27)
    via1(cell, off_gate, off_y - 0.8)
    hwire(cell, off_y - 0.8, off_gate, right("run"))

    # supplies
    block.pin("vss", "met1", 0, 0, WIDTH, SUPPLY)
    block.pin("vdd", "met1", 0, height - SUPPLY, WIDTH, height)

    # left channel
    x1_down = snap(pcas_a.x - 1.6)
    ftop_down = snap(pcas_a.x - 0.9)
    track(cell, ftop_down, rail_out(cell, pcas_a, "ftop_a", ftop_down), ftop_wire)
    track(cell, x1_down, rail_out(cell, pcas_a, "x1", x1_down), x1_wire)
    hwire(cell, ftop_wire, ftop_down, left("ftop_a"))
    hwire(cell, x1_wire, x1_down, left("x1"))
    drop(cell, left("x1"), "x1", [ncas_a], x1_bus, x1_wire)
    drop(cell, left("fbot_a"), "fbot_a", [mirror, ncas_a, pmos])
    drop(cell, left("tailn"), "tailn", [tail_mirror, nmos])
    drop(cell, left("tailp"), "tailp", [pmos, tail_a])
    track(cell, left("vinp"), vinp_p, vinp_n)
    drop(cell, left("ftop_a"), "ftop_a", [nmos, *folds], ftop_wire)

    # right channel
    drive_down = snap(pcas_b.x1 + 1.6)
    ftop_down = snap(pcas_b.x1 + 0.9)
    track(cell, ftop_down, rail_out(cell, pcas_b, "ftop_b", ftop_down), ftop_wire)
    track(cell, drive_down, rail_out(cell, pcas_b, "drive", drive_down), x1_wire)
    hwire(cell, ftop_wire, ftop_down, right("ftop_b"))
    hwire(cell, x1_wire, drive_down, right("drive"))
    track(cell, right("drive"), 2.2, rail_out(cell, ncas_b, "drive", right("drive")), x1_wire,
          off_y + 0.8)
    drop(cell, right("fbot_b"), "fbot_b", [mirror, ncas_b, pmos])
    drop(cell, right("steer"), "steer", [tail_mirror, pmos], steer_bus)
    drop(cell, right("tailp"), "tailp", [pmos, tail_b])
    track(cell, right("vinn"), vinn_p, vinn_n)
    drop(cell, right("ftop_b"), "ftop_b", [nmos, *folds], ftop_wire)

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

    # drive leaves at the bottom edge, the inputs at the sides
    vwire(cell, right("drive"), 0.2, 2.2, "met2")
    block.pin("drive", "met2", right("drive") - 0.25, 0.2, right("drive") + 0.25, 0.7)
    input_y = snap((pmos_box[3] + nmos_box[1]) / 2)
    hwire(cell, input_y, 0.1, left("vinp"))
    via1(cell, left("vinp"), input_y)
    hwire(cell, input_y, right("vinn"), WIDTH - 0.1)
    via1(cell, right("vinn"), input_y)
    block.pin("vinp", "met2", 0.1, input_y - 0.25, 0.6, input_y + 0.25)
    block.pin("vinn", "met2", WIDTH - 0.6, input_y - 0.25, WIDTH - 0.1, input_y + 0.25)

    # finger centres of the pairs
    for row, kind in ((pmos, "p"), (nmos, "n")):
        for (gate, _), x, y in row.fingers:
            device = PAIR_DEVICES[kind].get(gate)
            if device:
                block.fingers.setdefault(device, []).append((x, y))

    # unit of every device
    record(block, pmos, {("vinp", "fbot_b"): "xpp_p", ("vinn", "fbot_a"): "xpp_n",
                         ("vref", "steer"): "xsteer"})
    record(block, nmos, {("vinp", "ftop_b"): "xnp_p", ("vinn", "ftop_a"): "xnp_n"})
    record(block, mirror, {("x1", "fbot_a"): "xmir_a", ("x1", "fbot_b"): "xmir_b"})
    record(block, tail_mirror, {("steer", "steer"): "xnt_d", ("steer", "tailn"): "xnt_m"})
    record(block, ncas_a, {("vbn_cas", "x1"): "xnc_a"})
    record(block, ncas_b, {("vbn_cas", "drive"): "xnc_b"})
    record(block, pcas_a, {("vbp_cas", "x1"): "xpc_a"})
    record(block, pcas_b, {("vbp_cas", "drive"): "xpc_b"})
    for row in (tail_a, tail_b):
        record(block, row, {("vbp_tail", "tailp"): "xtail"})
    for row in folds:
        record(block, row, {("vbp", "ftop_a"): "xfs_a", ("vbp", "ftop_b"): "xfs_b"})
    block.unit("xoff_drive", *OFF, 1)
    return block


if __name__ == "__main__":
    block = draw(gdstk.Library())
    block.write_alone(sys.argv[1])
