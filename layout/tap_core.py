import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tap_bias  # noqa: E402
import tap_input_stage  # noqa: E402
import tap_output_stage  # noqa: E402
from devices import Block, Row, box, snap, tap, via1, via2  # noqa: E402

# gaps between the bands, holding the met2 tracks between blocks
CHANNEL = 9.0
TRACK_PITCH = 0.8
WIRE = 0.3

# power-down clamp of vinn, right of the input stage: the pmos switch and the two nmos diodes, each
# one unit of two fingers 1 um wide, at a height above the stage's vss rail
CLAMP_X = 108.0
CLAMP_RISE = 2.5
CLAMP_GAP = 1.8
DIODE_GAP = 0.7

# supply spines on met3, left of the bands
VDD_SPINE = (-3.5, -1.5)
VSS_SPINE = (-7.0, -5.0)
EDGE_LEFT = -8.0


def centre(pin, origin):
    _, x0, y0, x1, y1 = pin
    return snap(origin[0] + (x0 + x1) / 2), snap(origin[1] + (y0 + y1) / 2)


def vertical(cell, x, ya, yb):
    box(cell, "met3", x - WIRE / 2, ya, x + WIRE / 2, yb)


def horizontal(cell, y, xa, xb):
    box(cell, "met2", xa, y - WIRE / 2, xb, y + WIRE / 2)


def route(cell, ends, y):
    """join met2 pins through met3 drops to one met2 track at y"""
    xs = [x for x, _ in ends]
    horizontal(cell, y, min(xs) - 0.2, max(xs) + 0.2)
    for x, ya in ends:
        via2(cell, x, ya)
        vertical(cell, x, min(ya, y), max(ya, y))
        via2(cell, x, y)


def rail_to_spine(cell, rail, origin, spine):
    _, x0, y0, x1, y1 = rail
    y0, y1 = origin[1] + y0, origin[1] + y1
    box(cell, "met1", spine[0], y0, origin[0] + x0 + 1.0, y1)
    xm = snap((spine[0] + spine[1]) / 2)
    ym = snap((y0 + y1) / 2)
    rows = 2 if y1 - y0 >= 0.9 else 1
    via1(cell, xm, ym, nx=4, ny=rows)
    via2(cell, xm, ym, nx=3, ny=rows)


def draw_clamp(core, rail_y, vinn_y, run_y):
    """xpd_sw, xpd_d1 and xpd_d2 of cir/tap_core.spice, right of the input stage, above its vss rail
    (rail_y to rail_y + 1.5), with vinn brought down from its track at vinn_y and run from its
    track at run_y"""
    y = snap(rail_y + CLAMP_RISE)
    switch = Row(core, CLAMP_X, y, "p", 1.0, 0.15, [("run", "pd_mid")], "vinn", rails=["vinn", "pd_mid"])
    d1 = Row(core, switch.x1 + CLAMP_GAP, y, "n", 1.0, 1.0, [("pd_mid", "pd_mid")], "pd_low",
             rails=["pd_low", "pd_mid"])
    d2 = Row(core, d1.x1 + DIODE_GAP, y, "n", 1.0, 1.0, [("pd_low", "pd_low")], "vss",
             rails=["pd_low", "vss"])

    # rails from one row to the next
    box(core, "met2", switch.x1, switch.rail_y("pd_mid") - 0.15, d1.x, switch.rail_y("pd_mid") + 0.15)
    box(core, "met2", d1.x1, d1.rail_y("pd_low") - 0.15, d2.x, d1.rail_y("pd_low") + 0.15)

    # each diode's drain column joined to its gate
    for row in (d1, d2):
        x, ym = row.gate_pins[0]
        box(core, "met1", x - 0.115, row.top - 0.1, x + 0.115, ym)

    # vss: the stage's rail carried right, a substrate tap under it, the sources down to it
    box(core, "met1", 102.5, rail_y, d2.x1 + 0.5, rail_y + 1.5)
    tap(core, "p", d1.x, rail_y + 0.3, d2.x1, rail_y + 0.8)
    for k in (0, 2):
        xc = d2.column_x(k)
        box(core, "met1", xc - 0.13, rail_y + 1.3, xc + 0.13, y + 0.1)

    # the switch's well is vinn: a tap left of it, and vinn down on met3 from its track
    xt = snap(switch.x - 0.85)
    tap(core, "n", xt - 0.25, y, xt + 0.25, y + 1.0)
    box(core, "nwell", xt - 0.45, y - 0.68, switch.x, y + 1.73)
    yv = switch.rail_y("vinn")
    box(core, "met2", xt - 0.15, yv - 0.15, switch.x, yv + 0.15)
    via1(core, xt, yv)
    via2(core, xt, yv)
    vertical(core, xt, yv, vinn_y)
    via2(core, xt, vinn_y)

    # run down on met3 from its track to the switch's gate
    x, ym = switch.gate_pins[0]
    stub = snap(ym + 0.8)
    box(core, "met1", x - 0.115, ym, x + 0.115, stub + 0.1)
    via1(core, x, stub)
    via2(core, x, stub)
    vertical(core, x, stub, run_y)
    via2(core, x, run_y)


def draw(lib):
    bias = tap_bias.draw(lib)
    stage = tap_input_stage.draw(lib)
    output = tap_output_stage.draw(lib)
    core = lib.new_cell("tap_core")
    result = Block(core)

    # three bands, output at the bottom
    def size(block):
        (x0, y0), (x1, y1) = block.cell.bounding_box()
        return x1 - x0, y1 - y0

    output_origin = (0.0, 0.0)
    stage_origin = (0.0, snap(size(output)[1] + CHANNEL))
    bias_origin = (0.0, snap(stage_origin[1] + size(stage)[1] + CHANNEL))
    for block, origin in ((output, output_origin), (stage, stage_origin), (bias, bias_origin)):
        core.add(gdstk.Reference(block.cell, origin))

    def at(block, origin, net):
        return centre(block.pins[net], origin)

    # bias lines between the bias band and the input stage
    lower = stage_origin[1] + size(stage)[1]
    tracks = ["vbp", "vbp_tail", "vbp_cas", "vref", "vbn_cas", "run"]
    for k, net in enumerate(tracks):
        y = snap(lower + 1.5 + k * TRACK_PITCH)
        route(core, [at(bias, bias_origin, net), at(stage, stage_origin, net)], y)

    # chopper phases from the input stage's met3 pins, and the oscillator bias, out to the right
    # edge above the bias lines
    edge = snap(size(bias)[0] + 1.5)
    result.tracks = {}
    for k, net in enumerate(["ch", "chb", "osc_bias"], start=6):
        y = snap(lower + 1.5 + k * TRACK_PITCH)
        if net == "osc_bias":
            x, ya = at(bias, bias_origin, net)
            via2(core, x, ya)
        else:
            x, ya = at(stage, stage_origin, net)
        vertical(core, x, min(ya, y), max(ya, y))
        via2(core, x, y)
        horizontal(core, y, x - 0.2, edge)
        result.pin(net, "met2", edge - 0.5, y - WIRE / 2, edge, y + WIRE / 2)
        result.tracks[net] = y

    # drive, and vbn and boost down the right of the input stage
    lower = output_origin[1] + size(output)[1]
    y = snap(lower + 1.5)
    route(core, [at(stage, stage_origin, "drive"), at(output, output_origin, "drive")], y)
    for k, net in enumerate(["vbn", "boost"]):
        y = snap(lower + 1.5 + (k + 1) * TRACK_PITCH)
        route(core, [at(bias, bias_origin, net), at(output, output_origin, net)], y)

    # supplies
    for block, origin in ((output, output_origin), (stage, stage_origin), (bias, bias_origin)):
        rail_to_spine(core, block.pins["vdd"], origin, VDD_SPINE)
        rail_to_spine(core, block.pins["vss"], origin, VSS_SPINE)
    top = bias_origin[1] + size(bias)[1]
    box(core, "met3", VDD_SPINE[0], 0, VDD_SPINE[1], top)
    box(core, "met3", VSS_SPINE[0], 0, VSS_SPINE[1], top)

    # run and boost tracks, which the macro carries on to its top edge with the chopper's
    result.tracks.update({
        "run": snap(stage_origin[1] + size(stage)[1] + 1.5 + tracks.index("run") * TRACK_PITCH),
        "boost": snap(lower + 1.5 + 2 * TRACK_PITCH)})

    draw_clamp(core, stage_origin[1], at(stage, stage_origin, "vinn")[1], result.tracks["run"])

    # core ports
    result.pin("vdd", "met3", VDD_SPINE[0], top - 2.0, VDD_SPINE[1], top)
    result.pin("vss", "met3", VSS_SPINE[0], 0, VSS_SPINE[1], 2.0)
    x, y = at(stage, stage_origin, "vinp")
    horizontal(core, y, EDGE_LEFT, x)
    result.pin("vinp", "met2", EDGE_LEFT, y - WIRE / 2, EDGE_LEFT + 0.5, y + WIRE / 2)
    x, y = at(stage, stage_origin, "vinn")
    right = size(bias)[0] + 2.0
    horizontal(core, y, x, right)
    result.pin("vinn", "met2", right - 0.5, y - WIRE / 2, right, y + WIRE / 2)
    x, y = at(output, output_origin, "out")
    box(core, "met2", x - WIRE / 2, -2.0, x + WIRE / 2, y)
    result.pin("out", "met2", x - WIRE / 2, -2.0, x + WIRE / 2, -1.5)
    for net in ("run", "boost"):
        x, y = at(bias, bias_origin, net)
        result.pin(net, "met2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    return result


if __name__ == "__main__":
    draw(gdstk.Library()).write_alone(sys.argv[1])
