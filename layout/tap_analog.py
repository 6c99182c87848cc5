import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tap_core  # noqa: E402
import tap_mux  # noqa: E402
import tap_pad  # noqa: E402
from devices import Block, box, snap, via2, via3  # noqa: E402

# direction and use of each port, for the abstract
PINS = {
    **{f"in{k}": ("INPUT", "ANALOG") for k in range(4)},
    **{f"on{k}": ("INPUT", "SIGNAL") for k in range(4)},
    "run": ("INPUT", "SIGNAL"),
    "boost": ("INPUT", "SIGNAL"),
    "ch": ("INPUT", "SIGNAL"),
    "chb": ("INPUT", "SIGNAL"),
    "osc_bias": ("OUTPUT", "ANALOG"),
    "pad": ("OUTPUT", "ANALOG"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}

# cells under met5 obstruction in the abstract: vin and the pair gates sit in them
SHIELDED = ("tap_mux", "tap_input_stage")

WIRE = 0.3
MUX_GAP = 2.0

# supplies: a vss strap under the core on met3, a vdd bar over it on met4 and a vdd strap
# down the right edge to the pad
VSS_STRAP = (-4.0, -2.4)
VDD_BAR = 3.0
VDD_STRAP = 2.0
TOP_GAP = 1.0

# out runs under the core to the pad, and vinn drops to it clear of the bias tracks
OUT_Y = -1.75
FEEDBACK_X = 110.0

# run, boost, the chopper phases and the oscillator bias leave the core sideways and rise past
# the bias band, one met3 riser each from the core's edge outwards
RISERS = ["run", "boost", "ch", "chb", "osc_bias"]
RISER_PITCH = 1.0
EDGE_GAP = 4.0


def pin_box(block, net, origin=(0, 0)):
    layer, x0, y0, x1, y1 = block.pins[net]
    return layer, snap(x0 + origin[0]), snap(y0 + origin[1]), snap(x1 + origin[0]), snap(y1 + origin[1])


def centre(box_):
    _, x0, y0, x1, y1 = box_
    return snap((x0 + x1) / 2), snap((y0 + y1) / 2)


def hwire(cell, layer, y, xa, xb, width=WIRE):
    box(cell, layer, min(xa, xb), y - width / 2, max(xa, xb), y + width / 2)


def vwire(cell, layer, x, ya, yb, width=WIRE):
    box(cell, layer, x - width / 2, min(ya, yb), x + width / 2, max(ya, yb))


def draw(lib):
    core = tap_core.draw(lib)
    mux = tap_mux.draw(lib)
    pad = tap_pad.draw(lib)
    cell = lib.new_cell("tap_analog")
    macro = Block(cell)

    (core_x0, _), (core_x1, core_y1) = core.cell.bounding_box()
    _, (mux_w, _) = mux.cell.bounding_box()
    _, (pad_w, _) = pad.cell.bounding_box()

    # mux left of the core with vin straight across, pad in the empty corner right of the output stage
    vinp = pin_box(core, "vinp")
    mux_origin = (snap(core_x0 - MUX_GAP - mux_w), snap(centre(vinp)[1] - centre(pin_box(mux, "vin"))[1]))
    right = snap(core_x1 + EDGE_GAP + VDD_STRAP)
    pad_origin = (snap(core_x1 + EDGE_GAP - pad_w), 0.0)
    for block, origin in ((core, (0, 0)), (mux, mux_origin), (pad, pad_origin)):
        cell.add(gdstk.Reference(block.cell, origin))
    vin = pin_box(mux, "vin", mux_origin)

    # vin on met2 alone, two microns long
    hwire(cell, "met2", centre(vinp)[1], vin[3], vinp[1] + 0.1)

    # out under the core to the pad, vinn down to it
    out = pin_box(core, "out")
    pad_out = pin_box(pad, "out", pad_origin)
    out_x = centre(out)[0]
    hwire(cell, "met2", OUT_Y, out_x - WIRE / 2, FEEDBACK_X + WIRE / 2)
    vwire(cell, "met2", FEEDBACK_X, OUT_Y, centre(pad_out)[1])
    hwire(cell, "met2", centre(pad_out)[1], FEEDBACK_X - WIRE / 2, pad_out[1] + 0.2)
    vinn = pin_box(core, "vinn")
    via2(cell, FEEDBACK_X, centre(vinn)[1])
    vwire(cell, "met3", FEEDBACK_X, centre(vinn)[1], OUT_Y)
    via2(cell, FEEDBACK_X, OUT_Y)

    # top of the macro
    top = snap(core_y1 + TOP_GAP + VDD_BAR)

    # control lines out of the core's side, then up on met3
    for k, net in enumerate(RISERS):
        x = snap(core_x1 - 0.7 + k * RISER_PITCH)
        x0 = pin_box(core, net)[1]
        track = core.tracks[net]
        hwire(cell, "met2", track, x0, x + 0.2)
        via2(cell, x, track)
        vwire(cell, "met3", x, track, top)
        macro.pin(net, "met3", x - WIRE / 2, top - 0.5, x + WIRE / 2, top)

    # channel selects straight up from the mux
    for k in range(4):
        _, x0, y0, x1, y1 = pin_box(mux, f"on{k}", mux_origin)
        vwire(cell, "met2", snap((x0 + x1) / 2), y0, top, width=x1 - x0)
        macro.pin(f"on{k}", "met2", x0, top - 0.5, x1, top)

    # inputs at the mux's edge, which is the macro's
    for k in range(4):
        _, x0, y0, x1, y1 = pin_box(mux, f"in{k}", mux_origin)
        macro.pin(f"in{k}", "met2", x0, y0, x1, y1)

    # vss: the core's spine down to a strap that reaches the mux's bar and the pad's
    _, sx0, sy0, sx1, sy1 = pin_box(core, "vss")
    box(cell, "met3", sx0, VSS_STRAP[0], sx1, sy0 + 0.5)
    _, mx0, my0, mx1, my1 = pin_box(mux, "vss", mux_origin)
    box(cell, "met3", mx1 - 1.0, my0, sx1, my1)
    _, px0, py0, px1, py1 = pin_box(pad, "vss", pad_origin)
    box(cell, "met3", px0, VSS_STRAP[0], px1, py1)
    macro.pin("vss", "met3", sx0, VSS_STRAP[0], px1, VSS_STRAP[1])

    # vdd: the core's spine up to a met4 bar, a met3 strap down the right edge to the pad,
    # and a met4 bridge over the core's vss spine to the mux's bar
    _, dx0, dy0, dx1, dy1 = pin_box(core, "vdd")
    bar = (dx0, snap(top - VDD_BAR), right, top)
    box(cell, "met3", dx0, dy1 - 1.0, dx1, bar[3])
    box(cell, "met4", *bar)
    via3(cell, snap((dx0 + dx1) / 2), snap((bar[1] + bar[3]) / 2), nx=4, ny=6)
    strap_x = snap(right - VDD_STRAP / 2)
    _, qx0, qy0, qx1, qy1 = pin_box(pad, "vdd", pad_origin)
    box(cell, "met3", right - VDD_STRAP, qy0, right, bar[3])
    box(cell, "met3", qx0, qy0, right, qy1)
    via3(cell, strap_x, snap((bar[1] + bar[3]) / 2), nx=4, ny=6)
    macro.pin("vdd", "met4", dx0, bar[1], right, bar[3])

    _, ux0, uy0, ux1, uy1 = pin_box(mux, "vdd", mux_origin)
    bridge_y = snap((uy0 + uy1) / 2)
    box(cell, "met4", ux1 - 2.0, uy0, dx1, uy1)
    via3(cell, snap(ux1 - 1.0), bridge_y, nx=4, ny=4)
    box(cell, "met3", dx0, uy0, dx1, uy1)
    via3(cell, snap((dx0 + dx1) / 2), bridge_y, nx=4, ny=4)

    # pad carried on met4 to the right edge
    _, ax0, ay0, ax1, ay1 = pin_box(pad, "pad", pad_origin)
    box(cell, "met4", ax0, ay0, right, ay1)
    macro.pin("pad", "met4", right - 1.0, ay0, right, ay1)

    return macro


def shifted(macro):
    """the macro moved so that its lower left corner is the origin"""
    (x0, y0), _ = macro.cell.bounding_box()
    for polygon in macro.cell.polygons:
        polygon.translate(-x0, -y0)
    for reference in macro.cell.references:
        reference.origin = (reference.origin[0] - x0, reference.origin[1] - y0)
    for net, (layer, a, b, c, d) in macro.pins.items():
        macro.pins[net] = (layer, snap(a - x0), snap(b - y0), snap(c - x0), snap(d - y0))
    return macro


if __name__ == "__main__":
    shifted(draw(gdstk.Library())).write_alone(sys.argv[1])
