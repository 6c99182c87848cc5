import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gdstk

from devices import Block, Row, box, cuts, li_to_met1, mim, res_high_po, snap, tap, via1, via2, via3

WIDTH = 130.0
SUPPLY = 1.0

# copies of xbm_n1, w=10 l=4 as one two-finger unit each, and D for a dummy unit
UNIT_W, UNIT_L = 5.0, 4.0
UNITS = {
    "A": ("xbm_n1", "vbm_n", "vbm_n"),
    "R": ("xref_u1", "vbm_n", "ref_on"),
    "E": ("xref_u2-u8", "vbm_n", "ref_extra"),
    "V": ("xvr_u1", "vbm_n", "vr_on"),
    "X": ("xvr_u2-u8", "vbm_n", "vr_extra"),
    "N": ("xbm_n2a-d", "vbm_n", "vbm_p"),
    "O": ("xosc_u1-u4", "vbm_n", "osc_bias"),
}
# seventeen units and their dummies are 164 um in one row, so they are folded into two rows
# about a common centre: xbm_n1 in the middle of the lower row, the single references over it,
# and each seven-unit group split four and three between the rows. The oscillator leg does not
# fit beside them and takes a third row over the same centre.
LOWER = "DEXEXAXEXED"
UPPER = "DXEERVXXED"
OSC = "DOOOOD"
BM_N2 = "DNNNND"

# xbm_p1 (A) and xbm_p2 (B), w=20 l=4 as two units each
MIRROR_W, MIRROR_L = 5.0, 4.0
MIRROR_UNITS = {
    "A": ("xbm_p1", "vbm_p", "vbm_p"),
    "B": ("xbm_p2", "vbm_p", "vbm_n"),
}
MIRROR = "DABBAD"

# xd_fold, xcp_sink and xcp_ncas, w=12 l=3 as one unit each, the unit of xfs
FOLD_W, FOLD_L = 6.0, 3.0
FOLD = [("vbp", "vbp"), ("vbp", "vbn"), ("vbp", "vbn_cas")]
FOLD_NAMES = ["xd_fold", "xcp_sink", "xcp_ncas"]

# xd_tail, w=20 l=1 as one unit of xtail
TAIL_W, TAIL_L, TAIL_UNITS = 10.0, 1.0, 1

# small devices as strips: instances, finger width, length, column nets, gate, low vt
SINK_ROW = [
    ("xd_ncas_switch", 0.45, 0.15, ["vss", "ncas_switch"], "run", False),
    ("xd_ncas_low", 0.7, 2.1, ["ncas_switch", "ncas_low"], "vbn_cas", False),
    ("xd_ncas", 4.0, 3.0, ["vbn_cas", "ncas_low"], "vbn_cas", False),
    ("xoff_sink xoff_ncas", 0.42, 0.15, ["vbn", "vss", "vbn_cas"], "run_b", False),
    ("xcn_tail xd_sink", 6.0, 1.0, ["vbp_tail", "vss", "vbn"], "vbn", False),
    ("xcn_pcas", 6.0, 1.0, ["vss", "vbp_cas"], "vbn", False),
]
SWITCH_ROW = [
    ("xsu_det", 1.0, 1.0, ["sg", "vss"], "vbm_n", False),
    ("xsu_kick", 1.0, 0.5, ["vbm_p", "kick"], "sg", False),
    ("xsu_en", 1.0, 0.15, ["kick", "vss"], "run", False),
    ("xoff_bmn", 0.42, 0.15, ["vbm_n", "vss"], "run_b", False),
    ("xinv_n", 0.42, 0.15, ["run_b", "vss"], "run", False),
    ("xinvb_n", 0.42, 0.15, ["boost_b", "vss"], "boost", False),
    ("xref_s1", 1.0, 0.15, ["ref_on", "vbp"], "run", False),
    ("xref_s2", 3.5, 0.15, ["ref_extra", "vbp", "ref_extra"], "boost", False),
    ("xvr_s1", 1.0, 0.15, ["vr_on", "vref"], "run", False),
    ("xvr_s2", 3.5, 0.15, ["vr_extra", "vref", "vr_extra"], "boost", False),
]
PMOS_ROW = [
    ("xd_vref", 5.0, 0.5, ["vdd", "vref_top"] * 8, "vref_top", True),
    ("xvr_short", 3.0, 0.35, ["vref_tap", "vref", "vref_tap"], "boost_b", True),
    ("xd_pcas", 10.0, 1.0, ["vbp_cas", "pcas_high"], "vbp_cas", True),
    ("xd_pcas_high", 6.0, 4.0, ["pcas_high", "pcas_switch"], "vbp_cas", True),
    ("xd_pcas_switch", 1.0, 0.15, ["pcas_switch", "vdd"], "run_b", False),
    ("xinvb_p", 0.42, 0.15, ["boost_b", "vdd", "boost_b"], "boost", False),
    ("xoff_vref xsu_pre", 0.42, 0.15, ["vref", "vdd", "sg"], "run", False),
    ("xoff_tail xoff_pcas", 0.42, 0.15, ["vbp_tail", "vdd", "vbp_cas"], "run", False),
    ("xoff_bmp xinv_p xoff_fold", 0.42, 0.15, ["vbm_p", "vdd", "run_b", "vdd", "vbp"], "run", False),
]

# devices by gate, left to right, in a strip where one device has more than one gate
SHARED = {"xoff_bmp xinv_p xoff_fold": ["xoff_bmp", "xinv_p", "xinv_p", "xoff_fold"]}

BM_R = (0.35, 50.0)
VR_R = (0.35, 39.4)
CAP_W, CAP_L = 10.0, 10.0

# port verticals on the right edge, left to right, each ending on a pin at the bottom edge
TRUNKS = ["vbp", "vbp_tail", "vbp_cas", "vref", "vbn_cas", "run", "vbn", "boost"]


class Wiring:
    """metal drawn with the net it belongs to; shapes keeps every piece for a short check"""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []

    def rect(self, net, layer, x0, y0, x1, y1):
        box(self.cell, layer, x0, y0, x1, y1)
        self.note(net, layer, x0, y0, x1, y1)

    def note(self, net, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.append((net, layer, x0, y0, x1, y1))

    def hline(self, net, layer, x0, x1, y, width=0.3):
        self.rect(net, layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, net, layer, x, y0, y1, width=0.3):
        self.rect(net, layer, x - width / 2, y0, x + width / 2, y1)

    def via1(self, net, x, y):
        via1(self.cell, x, y)
        for layer in ("met1", "met2"):
            self.note(net, layer, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def li_met1(self, net, x0, y0, x1, y1):
        li_to_met1(self.cell, x0, y0, x1, y1)
        self.note(net, "li", x0, y0, x1, y1)
        self.note(net, "met1", x0 - 0.03, y0 - 0.06, x1 + 0.03, y1 + 0.06)

    def tap(self, net, kind, x0, y0, x1, y1):
        tap(self.cell, kind, x0, y0, x1, y1)
        self.note(net, "li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
        if x1 - x0 >= y1 - y0:
            self.note(net, "met1", x0 + 0.04, y0 + 0.01, x1 - 0.04, y1 - 0.01)
        else:
            self.note(net, "met1", x0 + 0.01, y0 + 0.04, x1 - 0.01, y1 - 0.04)

    def row(self, row):
        for k in range(row.columns):
            xc, net = row.column_x(k), row.column_net(k)
            self.note(net, "met1", xc - 0.13, row.y, xc + 0.13, row.top)
            self.note(net, "li", xc - 0.085, row.y + 0.02, xc + 0.085, row.top - 0.02)
        for net in row.rails:
            yc = row.rail_y(net)
            self.note(net, "met2", row.x - 0.1, yc - 0.15, row.x1 + 0.1, yc + 0.15)
        for u, (xm, ym) in enumerate(row.gate_pins):
            self.note(row.gate_net(u), "met1", xm - 0.115, ym - 0.19, xm + 0.115, ym + 0.19)
            self.note(row.gate_net(u), "li", xm - 0.085, ym - 0.165, xm + 0.085, ym + 0.165)


def units(pattern, dummy, table):
    return [table[u][1:] if u in table else (dummy, dummy) for u in pattern]


def unit_names(label):
    """device names behind a table label: xref_u2-u8 and xbm_n2a-d stand for seven and four"""
    if "-" not in label:
        return [label]
    first, last = label.split("-")
    return [first[:-1] + chr(k) for k in range(ord(first[-1]), ord(last[-1]) + 1)]


def record_units(block, patterns, table, width, length):
    """a two-finger unit for each letter; the units of a label that names several devices are
    handed out to them in order, one each"""
    names = {letter: unit_names(label) for letter, (label, _, _) in table.items()}
    drawn = {letter: 0 for letter in names}
    for pattern in patterns:
        for letter in pattern:
            if letter in names:
                queue = names[letter]
                name = queue[drawn[letter]] if len(queue) > 1 else queue[0]
                block.unit(name, width, length, 2)
                drawn[letter] += 1
    for letter, queue in names.items():
        if len(queue) > 1 and drawn[letter] != len(queue):
            label = table[letter][0]
            raise ValueError(f"{drawn[letter]} units drawn for the {len(queue)} devices of {label}")


def record_strips(block, specs):
    for name, width, length, nets, _, _ in specs:
        devices = name.split()
        gates = len(nets) - 1
        if len(devices) == 1:
            devices = devices * gates
        elif len(devices) != gates:
            devices = SHARED[name]
        for device in dict.fromkeys(devices):
            block.unit(device, width, length, devices.count(device))


def record_fingers(block, row, pattern, table):
    for k, (_, x, y) in enumerate(row.fingers):
        letter = pattern[k // 2]
        if letter in table:
            block.fingers.setdefault(table[letter][0], []).append((x, y))


def gate_bus(wiring, row, source, x_from, x_to=0.0):
    """ties each dummy's gate to its own drain and the other gates to a met1 bus above the pads;
    returns the bus centre"""
    ym = row.gate_pins[0][1]
    bus = snap(ym + 0.5)
    last = max(x_from, x_to)
    for u, (gate, drain) in enumerate(row.units):
        xm = row.gate_pins[u][0]
        if gate == source:
            wiring.rect(source, "met1", xm - 0.115, row.top - 0.2, xm + 0.115, ym)
        else:
            wiring.rect(gate, "met1", xm - 0.115, ym, xm + 0.115, bus + 0.15)
            last = max(last, xm + 0.115)
    net = next(gate for gate, _ in row.units if gate != source)
    wiring.hline(net, "met1", x_from, last, bus)
    return bus


def strip(cell, x, y, kind, width, length, nets, lvt=False):
    """one diffusion with a contacted column per net and a gate strap above it, contacted once"""
    pitch = snap(0.3 + length)
    x1 = snap(x + 0.3 + (len(nets) - 1) * pitch)
    y1 = snap(y + width)
    box(cell, "diff", x, y, x1, y1)
    box(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x1 + 0.125, y1 + 0.125)
    if lvt:
        box(cell, "lvtn", x - 0.18, y - 0.18, x1 + 0.18, y1 + 0.6)

    columns = []
    for k in range(len(nets)):
        xc = snap(x + 0.15 + k * pitch)
        cuts(cell, "licon", xc - 0.085, y, xc + 0.085, y1, 0.17, 0.17, 0.1)
        box(cell, "li", xc - 0.085, y + 0.02, xc + 0.085, y1 - 0.02)
        cuts(cell, "mcon", xc - 0.085, y + 0.02, xc + 0.085, y1 - 0.02, 0.17, 0.19, 0.04)
        box(cell, "met1", xc - 0.13, y, xc + 0.13, y1)
        columns.append(xc)

    strap0, strap1 = y1 + 0.2, y1 + 0.55
    gates = [snap(xc + 0.15) for xc in columns[:-1]]
    for g in gates:
        box(cell, "poly", g, y - 0.13, g + length, strap1)
    box(cell, "poly", gates[0], strap0, gates[-1] + length, strap1)
    xm = snap((gates[0] + gates[-1] + length) / 2)
    box(cell, "poly", xm - 0.135, strap0, xm + 0.135, strap1)
    box(cell, "licon", xm - 0.085, strap0 + 0.09, xm + 0.085, strap0 + 0.26)
    box(cell, "npc", xm - 0.185, strap0 - 0.01, xm + 0.185, strap0 + 0.36)
    box(cell, "li", xm - 0.085, strap0 + 0.01, xm + 0.085, strap0 + 0.34)
    ym = snap(strap0 + 0.175)
    box(cell, "mcon", xm - 0.085, ym - 0.085, xm + 0.085, ym + 0.085)
    box(cell, "met1", xm - 0.115, ym - 0.19, xm + 0.115, ym + 0.19)
    return columns, (xm, ym), x1, y1


def small_row(wiring, x, bottom, specs, exits, gap=0.8, kind="n", through=None):
    """strips side by side on one baseline; each column drops to its net's met2 track below and
    each gate rises to its net's met2 track above. A track also reaches the x positions that exits
    give for its net, and through adds nets that only pass along the lower channel. Returns the
    lower and upper track heights by net, the strips by name and the baseline."""
    columns, starts = [], []
    xs = x
    for name, width, length, nets, gate, lvt in specs:
        pitch = snap(0.3 + length)
        columns += [(net, snap(xs + 0.15 + k * pitch)) for k, net in enumerate(nets)]
        starts.append(xs)
        xs = snap(xs + 0.3 + (len(nets) - 1) * pitch + gap)
    passing = [(net, xe) for net, points in (through or {}).items() for xe in points]

    # left-edge track assignment, track 0 nearest the strips
    def assign(points):
        spans = {}
        for net, xc in points + [(net, xe) for net, _ in points for xe in exits.get(net, [])]:
            lo, hi = spans.get(net, (xc, xc))
            spans[net] = (min(lo, xc), max(hi, xc))
        ends, track = [], {}
        for net in sorted(spans, key=lambda n: spans[n][0]):
            lo, hi = spans[net]
            free = [k for k, end in enumerate(ends) if end + 0.5 < lo - 0.16]
            track[net] = free[0] if free else len(ends)
            if not free:
                ends.append(0)
            ends[track[net]] = hi + 0.16
        return spans, track, len(ends)

    low_spans, low_track, low_count = assign(columns + passing)
    y = snap(bottom + 0.5 * low_count + 0.2)
    lower = {net: snap(y - 0.5 - 0.5 * k) for net, k in low_track.items()}

    placed = {}
    top = y
    for (name, width, length, nets, gate, lvt), xa in zip(specs, starts):
        cols, pad, x1, y1 = strip(wiring.cell, xa, y, kind, width, length, nets, lvt)
        placed[name] = (cols, pad, xa, x1, y1)
        top = max(top, y1)
        for net, xc in zip(nets, cols):
            wiring.note(net, "met1", xc - 0.13, y, xc + 0.13, y1)
            wiring.note(net, "li", xc - 0.085, y + 0.02, xc + 0.085, y1 - 0.02)
            wiring.vline(net, "met1", xc, lower[net] - 0.16, y + 0.1, width=0.26)
            wiring.via1(net, xc, lower[net])
        wiring.note(gate, "met1", pad[0] - 0.115, pad[1] - 0.19, pad[0] + 0.115, pad[1] + 0.19)

    up_spans, up_track, _ = assign([(gate, placed[name][1][0]) for name, _, _, _, gate, _ in specs])
    upper = {net: snap(top + 0.915 + 0.5 * k) for net, k in up_track.items()}
    for name, width, length, nets, gate, lvt in specs:
        xm, ym = placed[name][1]
        wiring.vline(gate, "met1", xm, ym, upper[gate] + 0.16, width=0.26)
        wiring.via1(gate, xm, upper[gate])

    for spans, tracks, extra in ((low_spans, lower, passing), (up_spans, upper, [])):
        for net, (lo, hi) in spans.items():
            wiring.hline(net, "met2", lo - 0.16, hi + 0.16, tracks[net])
        for net, xe in set(extra + [(net, xe) for net in spans for xe in exits.get(net, [])]):
            wiring.via1(net, xe, tracks[net])
    return lower, upper, placed, y


def resistor(cell, x, y, width, length):
    """res_high_po lying along x from x with its body centred on y; returns the li heads (left, right)"""
    scratch = gdstk.Cell("scratch")
    heads = res_high_po(scratch, 0, 0, width, length)
    for polygon in scratch.polygons:
        polygon.rotate(-math.pi / 2)
        polygon.translate(x, y + width / 2)
        points = [(snap(px), snap(py)) for px, py in polygon.points]
        cell.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))
    return [(snap(x + y0), snap(y + width / 2 - x1), snap(x + y1), snap(y + width / 2 - x0))
            for x0, y0, x1, y1 in heads]


def resistor_span(length):
    return snap(length + 2 * 2.16)


def vr_resistors(wiring, x, y):
    """the vref chain as four lines of two straight segments, joined and folded on li1 at the
    heads; returns where vref, vref_tap and vref_top are taken off, and the top of the band"""
    span = resistor_span(VR_R[1])
    lines = []
    for k in range(4):
        yc = snap(y + 2.2 * k)
        lines.append((resistor(wiring.cell, x, yc, *VR_R), resistor(wiring.cell, x + span + 1.3, yc, *VR_R)))
    (r7, r8), (r6, r5), (r3, r4), (r2, r1) = lines

    for left, right, net in ((r2, r1, "vref_tap"), (r3, r4, "vr_r_3"), (r6, r5, "vr_r_5"), (r7, r8, "vr_r_7")):
        wiring.rect(net, "li", left[1][0], left[1][1], right[0][2], left[1][3])
    for upper, lower, net, side in ((r2, r3, "vr_r_2", 0), (r4, r5, "vr_r_4", 1), (r6, r7, "vr_r_6", 0)):
        x0, y0, x1, y1 = upper[side]
        xa = x0 if side == 0 else snap(x1 - 0.3)
        wiring.rect(net, "li", xa, lower[side][1], xa + 0.3, y1)

    points = {}
    for net, head in (("vref", r8[1]), ("vref_top", r1[1])):
        wiring.li_met1(net, *head)
        points[net] = (snap((head[0] + head[2]) / 2), snap((head[1] + head[3]) / 2))
    x_tap = snap((r2[1][2] + r1[0][0]) / 2)
    wiring.li_met1("vref_tap", x_tap - 0.5, r1[0][1], x_tap + 0.5, r1[0][3])
    points["vref_tap"] = (x_tap, snap((r1[0][1] + r1[0][3]) / 2))
    points["top"] = snap(y + 2.2 * 3 + 0.635)
    return points


def capacitor(wiring, x, y, x_sg, x_vdd):
    """xsu_c with both plates taken out on met2 at its right edge; returns the two met2 heights"""
    cell = wiring.cell
    bottom, top = mim(cell, x, y, CAP_W, CAP_L)

    y_sg = snap(bottom[1] + 0.4)
    box(cell, "met3", bottom[2] - 0.1, y_sg - 0.3, bottom[2] + 1.2, y_sg + 0.3)
    via2(cell, bottom[2] + 0.8, y_sg)
    wiring.hline("sg", "met2", bottom[2] + 0.6, x_sg + 0.16, y_sg, width=0.37)
    wiring.via1("sg", x_sg, y_sg)

    # top plate out on met4 to a via stack 1.2 um clear of the bottom plate
    y_vdd = snap(top[3] - 0.7)
    x_stack = snap(bottom[2] + 2.2)
    box(cell, "met4", top[2] - 0.2, y_vdd - 0.5, x_stack + 0.3, y_vdd + 0.5)
    via3(cell, x_stack, y_vdd)
    box(cell, "met3", x_stack - 0.3, y_vdd - 0.3, x_stack + 0.3, y_vdd + 0.3)
    via2(cell, x_stack, y_vdd)
    wiring.hline("vdd", "met2", x_stack - 0.2, x_vdd + 0.16, y_vdd, width=0.37)
    wiring.via1("vdd", x_vdd, y_vdd)
    return y_sg, y_vdd


def draw(lib):
    cell = lib.new_cell("tap_bias")
    block = Block(cell)
    wiring = Wiring(cell)
    block.wiring = wiring

    # bottom rail over the substrate tie
    wiring.rect("vss", "met1", 0, 0, WIDTH, SUPPLY)
    wiring.tap("vss", "p", 0.3, 0.25, WIDTH - 0.3, 0.75)
    block.pin("vss", "met1", 0, 0, WIDTH, SUPPLY)

    # vbm_p and vbm_n go up the left edge from the nmos rows to the pmos mirror
    left_vdd, left_p, left_n = 2.4, 0.8, 1.6

    # beta multiplier resistor
    r1 = resistor(cell, 3.0, 2.1, *BM_R)
    r2 = resistor(cell, 3.0 + resistor_span(BM_R[1]) + 1.3, 2.1, *BM_R)
    wiring.rect("bm_r_1", "li", r1[1][0], r1[1][1], r2[0][2], r1[1][3])
    wiring.li_met1("bm_src", *r1[0])
    wiring.li_met1("vss", *r2[1])
    wiring.vline("vss", "met1", snap((r2[1][0] + r2[1][2]) / 2), SUPPLY - 0.1, r2[1][3])

    # matched nmos, centred on one axis: the xbm_n2 row, then the lower and upper copy rows
    x_lower = 3.0
    centre = x_lower + (0.3 + 2 * len(LOWER) * (0.3 + UNIT_L)) / 2

    n2_width = 0.3 + 2 * len(BM_N2) * (0.3 + UNIT_L)
    n2 = Row(cell, snap(centre - n2_width / 2), 3.6, "n", UNIT_W, UNIT_L, units(BM_N2, "bm_src", UNITS),
             "bm_src", rails=["bm_src", "vbm_p"])
    n2_bus = gate_bus(wiring, n2, "bm_src", left_n - 0.15)

    tap_lower = snap(n2_bus + 0.5)
    lower = Row(cell, x_lower, snap(tap_lower + 0.9), "n", UNIT_W, UNIT_L, units(LOWER, "vss", UNITS), "vss",
                rails=["vss", "vbm_n", "ref_extra", "vr_extra"])
    lower_bus = gate_bus(wiring, lower, "vss", left_n - 0.15)

    tap_upper = snap(lower_bus + 0.5)
    upper_width = 0.3 + 2 * len(UPPER) * (0.3 + UNIT_L)
    upper = Row(cell, snap(centre - upper_width / 2), snap(tap_upper + 0.9), "n", UNIT_W, UNIT_L,
                units(UPPER, "vss", UNITS), "vss", rails=["vss", "ref_on", "vr_on", "ref_extra", "vr_extra"])
    upper_bus = gate_bus(wiring, upper, "vss", left_n - 0.15)

    tap_osc = snap(upper_bus + 0.5)
    osc_width = 0.3 + 2 * len(OSC) * (0.3 + UNIT_L)
    osc = Row(cell, snap(centre - osc_width / 2), snap(tap_osc + 0.9), "n", UNIT_W, UNIT_L, units(OSC, "vss", UNITS),
              "vss", rails=["vss", "osc_bias"])
    osc_bus = gate_bus(wiring, osc, "vss", left_n - 0.15)

    for row, pattern in ((n2, BM_N2), (lower, LOWER), (upper, UPPER), (osc, OSC)):
        wiring.row(row)
        record_fingers(block, row, pattern, UNITS)
    record_units(block, [BM_N2, LOWER, UPPER, OSC], UNITS, UNIT_W, UNIT_L)

    # substrate ties under the copy rows, on their source columns
    for row, y in ((lower, tap_lower), (upper, tap_upper), (osc, tap_osc)):
        wiring.tap("vss", "p", row.x, y, row.x1, y + 0.5)
        for k in range(0, row.columns, 2):
            xc = row.column_x(k)
            wiring.rect("vss", "met1", xc - 0.13, y + 0.3, xc + 0.13, row.y + 0.1)

    # bm_src down to the resistor, vbm_p and vbm_n out to the left
    x_src = snap((r1[0][0] + r1[0][2]) / 2)
    y_src = n2.rail_y("bm_src")
    wiring.vline("bm_src", "met1", x_src, r1[0][1], y_src)
    wiring.via1("bm_src", x_src, y_src)
    wiring.hline("bm_src", "met2", x_src - 0.16, n2.x, y_src)
    for net, x, row in (("vbm_p", left_p, n2), ("vbm_n", left_n, lower)):
        y = row.rail_y(net)
        wiring.via1(net, x, y)
        wiring.hline(net, "met2", x - 0.16, row.x, y)

    # drains out to verticals right of the longer lower row
    x_vbmp = snap(lower.x1 + 0.4)
    escape = {}
    x = snap(lower.x1 + 1.0)
    for net in ("ref_on", "vr_on", "ref_extra", "vr_extra", "vbm_n"):
        escape[net] = x
        for row in (lower, upper):
            if net in row.rails:
                y = row.rail_y(net)
                wiring.hline(net, "met2", row.x1, x + 0.16, y)
                wiring.via1(net, x, y)
        x = snap(x + 0.8)
    y = n2.rail_y("vbm_p")
    # the oscillator leg drops to the bottom edge on met3, over everything below its row
    x_osc = snap(osc.x1 + 0.6)
    y_osc = osc.rail_y("osc_bias")
    wiring.hline("osc_bias", "met2", osc.x1, x_osc + 0.2, y_osc)
    via2(cell, x_osc, y_osc)
    box(cell, "met3", x_osc - 0.15, 0.45, x_osc + 0.15, y_osc)
    via2(cell, x_osc, 0.45)
    block.pin("osc_bias", "met2", x_osc - 0.25, 0.2, x_osc + 0.25, 0.7)
    wiring.hline("vbm_p", "met2", n2.x1, x_vbmp + 0.16, y)
    wiring.via1("vbm_p", x_vbmp, y)

    # source rails to the vss vertical, a substrate tie drawn further up
    x_vss = snap(x + 0.1)
    for row in (lower, upper):
        y = row.rail_y("vss")
        wiring.hline("vss", "met2", row.x1, x_vss + 0.16, y)
        wiring.via1("vss", x_vss, y)

    # the oscillator row's sources drop to the upper row's, short of the switch row's tracks
    x_drop = snap(upper.x1 + 1.2)
    y0, y1 = upper.rail_y("vss"), osc.rail_y("vss")
    wiring.hline("vss", "met2", osc.x1, x_drop + 0.16, y1)
    for y in (y0, y1):
        wiring.via1("vss", x_drop, y)
    wiring.vline("vss", "met1", x_drop, y0 - 0.16, y1 + 0.16)
    wiring.vline("vss", "met1", x_vss, SUPPLY - 0.1, 3.4)

    # right edge: run_b, sg, boost_b and vdd verticals, then the port trunks
    x_run_b, x_sg, x_boost_b, x_vdd = 121.1, 121.8, 122.5, 123.2
    trunk = {net: snap(124.0 + 0.75 * k) for k, net in enumerate(TRUNKS)}
    exits = {net: [x] for net, x in trunk.items()}
    exits.update({"vss": [x_vss], "run_b": [x_run_b], "sg": [x_sg], "boost_b": [x_boost_b],
                  "vbm_p": [x_vbmp], "vdd": [x_vdd]})
    exits.update({net: [x] for net, x in escape.items()})

    # small nmos beside the matched rows, the start-up capacitor between the two rows
    x_small = snap(x_vss + 0.6)
    sink_low, sink_up, _, _ = small_row(wiring, x_small, 3.4, SINK_ROW, exits, gap=0.7)
    vr = vr_resistors(wiring, 3.0, snap(osc_bus + 0.85))
    # the switch row's lower tracks pass above the start-up capacitor's met2 taps
    cap_y = snap(max(sink_up.values()) + 0.65)
    switch_bottom = snap(max(upper.rail_y("vr_extra") + 0.5, cap_y + CAP_L))
    x_tie = snap(x_run_b - 1.4)
    switch_low, switch_up, _, _ = small_row(wiring, x_small, switch_bottom, SWITCH_ROW,
                                            dict(exits, vref=[trunk["vref"], vr["vref"][0]]),
                                            through={"vss": [x_tie]})
    wiring.tap("vss", "p", x_vss - 0.25, 3.3, x_vss + 0.25, max(switch_up.values()) + 0.16)
    for net, x in list(escape.items()) + [("vbm_p", x_vbmp)]:
        y0 = n2.rail_y(net) if net == "vbm_p" else min(r.rail_y(net) for r in (lower, upper) if net in r.rails)
        y1 = max(tracks[net] for tracks in (switch_low, switch_up) if net in tracks)
        wiring.vline(net, "met1", x, y0 - 0.16, y1 + 0.16)
    wiring.vline("vref", "met1", vr["vref"][0], vr["vref"][1], switch_low["vref"])

    cap_sg, cap_vdd = capacitor(wiring, snap(x_small + 1.9), cap_y, x_sg, x_vdd)

    # the far end of the switch row is more than 15 um from the tie at x_vss
    wiring.tap("vss", "p", x_tie - 0.25, cap_y, x_tie + 0.25, switch_bottom)
    wiring.vline("vss", "met1", x_tie, switch_bottom - 0.2, switch_low["vss"] + 0.16)

    # pmos: mirror, folding-source copies and tail diode in one row, small and low-vt pmos after them
    x_fold = snap(x_lower + 0.3 + 2 * len(MIRROR) * (0.3 + MIRROR_L) + 1.2)
    x_diode = snap(x_fold - 0.6)
    fold_end = snap(x_fold + 0.3 + 2 * len(FOLD) * (0.3 + FOLD_L))
    fold_out = {net: snap(fold_end + 0.7 * (k + 1)) for k, net in enumerate(("vbn_cas", "vbn", "vbp"))}
    x_tail = snap(fold_out["vbp"] + 0.7)
    tail_out = snap(x_tail + 0.3 + 2 * TAIL_UNITS * (0.3 + TAIL_L) + 0.7)
    x_group = snap(tail_out + 0.8)

    through = {net: [x] for net, x in fold_out.items()}
    through.update({"vbp_tail": [tail_out], "vref_tap": [vr["vref_tap"][0]]})
    vref_end = snap(x_group + 0.3 + (len(PMOS_ROW[0][3]) - 1) * (0.3 + PMOS_ROW[0][2]))
    bottom = snap(max(vr["top"] + 0.35, max(switch_up.values()) + 0.45))
    top_low, top_up, group, y_group = small_row(wiring, x_group, bottom, PMOS_ROW,
                                                dict(exits, vref_top=[vref_end + 0.4], vbm_p=[x_diode]),
                                                kind="p", through=through)
    wiring.vline("vref_top", "met1", vref_end + 0.4, top_low["vref_top"] - 0.16, top_up["vref_top"] + 0.16)

    # the vref_top column of xd_vref over the chain's top head runs on down to it
    x_head, y_head = vr["vref_top"]
    x_top = min(group["xd_vref"][0][1::2], key=lambda xc: abs(xc - x_head))
    wiring.vline("vref_top", "met1", x_top, y_head, top_low["vref_top"], width=0.26)
    wiring.vline("vref_tap", "met1", vr["vref_tap"][0], vr["vref_tap"][1], top_low["vref_tap"])

    # the rows sit 0.8 um above the group's strips, so their well tie clears the channel vias
    y_p = snap(y_group + 0.8)
    mirror = Row(cell, x_lower, y_p, "p", MIRROR_W, MIRROR_L, units(MIRROR, "vdd", MIRROR_UNITS), "vdd",
                 rails=["vdd", "vbm_p", "vbm_n"])
    fold = Row(cell, x_fold, y_p, "p", FOLD_W, FOLD_L, FOLD, "vdd", rails=["vdd", "vbp", "vbn", "vbn_cas"])
    tail = Row(cell, x_tail, y_p, "p", TAIL_W, TAIL_L, [("vbp_tail", "vbp_tail")] * TAIL_UNITS, "vdd",
               rails=["vdd", "vbp_tail"])
    for row in (mirror, fold, tail):
        wiring.row(row)
    record_fingers(block, mirror, MIRROR, MIRROR_UNITS)
    record_units(block, [MIRROR], MIRROR_UNITS, MIRROR_W, MIRROR_L)
    for name in FOLD_NAMES:
        block.unit(name, FOLD_W, FOLD_L, 2)
    block.unit("xd_tail", TAIL_W, TAIL_L, 2 * TAIL_UNITS)
    record_strips(block, SINK_ROW + SWITCH_ROW + PMOS_ROW)

    # xbm_p1's drain meets the gate bus in the gap after the mirror
    mirror_bus = gate_bus(wiring, mirror, "vdd", mirror.gate_pins[1][0] - 0.115, x_diode + 0.15)
    y = mirror.rail_y("vbm_p")
    wiring.hline("vbm_p", "met2", mirror.x1, x_diode + 0.16, y)
    wiring.via1("vbm_p", x_diode, y)
    wiring.vline("vbm_p", "met1", x_diode, top_low["vbm_p"] - 0.16, mirror_bus + 0.15)
    for net, x in (("vbm_p", left_p), ("vbm_n", left_n)):
        y = mirror.rail_y(net)
        wiring.via1(net, x, y)
        wiring.hline(net, "met2", x - 0.16, mirror.x, y)
    wiring.vline("vbm_p", "met1", left_p, n2.rail_y("vbm_p") - 0.16, mirror.rail_y("vbm_p") + 0.16)
    wiring.vline("vbm_n", "met1", left_n, n2_bus - 0.15, mirror.rail_y("vbm_n") + 0.16)

    # fold and tail drains down to the channel, the diodes also up to their gate buses
    fold_bus = gate_bus(wiring, fold, "vdd", fold.gate_pins[0][0] - 0.115, fold_out["vbp"] + 0.15)
    tail_bus = gate_bus(wiring, tail, "vdd", tail.gate_pins[0][0] - 0.115, tail_out + 0.15)
    for row, net, x, bus in ((fold, "vbn_cas", fold_out["vbn_cas"], None), (fold, "vbn", fold_out["vbn"], None),
                             (fold, "vbp", fold_out["vbp"], fold_bus), (tail, "vbp_tail", tail_out, tail_bus)):
        y = row.rail_y(net)
        wiring.hline(net, "met2", row.x1, x + 0.16, y)
        wiring.via1(net, x, y)
        wiring.vline(net, "met1", x, top_low[net] - 0.16, bus + 0.15 if bus else y + 0.16)

    # well ties under the rows, bridged on met2 over the verticals between them
    y_tap = snap(y_p - 0.9)
    y = snap(y_tap + 0.25)
    for row in (mirror, fold, tail):
        wiring.tap("vdd", "n", row.x, y_tap, row.x1, y_tap + 0.5)
        for k in range(0, row.columns, 2):
            xc = row.column_x(k)
            wiring.rect("vdd", "met1", xc - 0.13, y_tap + 0.3, xc + 0.13, row.y + 0.1)
    for left, right in ((mirror, fold), (fold, tail)):
        wiring.via1("vdd", left.x1 - 0.3, y)
        wiring.via1("vdd", right.x + 0.3, y)
        wiring.hline("vdd", "met2", left.x1 - 0.46, right.x + 0.46, y)

    # top rail over a well tie, and one well over every pmos
    supply_top = snap(max([mirror_bus, fold_bus, tail_bus] + list(top_up.values())) + 0.5)
    box(cell, "nwell", left_vdd - 0.5, y_tap - 0.5, group[PMOS_ROW[-1][0]][3] + 1.0, supply_top + SUPPLY)
    box(cell, "nwell", 0, supply_top - 0.3, WIDTH, supply_top + SUPPLY)
    wiring.rect("vdd", "met1", 0, supply_top, WIDTH, supply_top + SUPPLY)
    wiring.tap("vdd", "n", 0.3, supply_top + 0.25, WIDTH - 0.3, supply_top + 0.75)
    block.pin("vdd", "met1", 0, supply_top, WIDTH, supply_top + SUPPLY)
    wiring.vline("vdd", "met1", left_vdd, y_tap + 0.1, supply_top + 0.1)
    wiring.hline("vdd", "met1", left_vdd - 0.15, mirror.x + 0.2, y_tap + 0.25, width=0.48)

    # right verticals, and the trunks down to their pins
    tracks = [sink_low, sink_up, switch_low, switch_up, top_low, top_up]
    for net, x, extra in (("run_b", x_run_b, []), ("sg", x_sg, [cap_sg]), ("boost_b", x_boost_b, [])):
        ys = [t[net] for t in tracks if net in t] + extra
        wiring.vline(net, "met1", x, min(ys) - 0.16, max(ys) + 0.16)
    wiring.vline("vdd", "met1", x_vdd, cap_vdd - 0.16, supply_top + 0.1)
    for net, x in trunk.items():
        wiring.vline(net, "met1", x, 1.24, max(t[net] for t in tracks if net in t) + 0.16)
        wiring.via1(net, x, 1.4)
        wiring.vline(net, "met2", x, 0.2, 1.56)
        block.pin(net, "met2", x - 0.25, 0.2, x + 0.25, 0.7)

    return block


if __name__ == "__main__":
    lib = gdstk.Library()
    draw(lib).write_alone(sys.argv[1])
