import math

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "polyres": (66, 13), "rpm": (86, 20),
    "capm": (89, 44), "subcut": (81, 53),
}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005

# contacted source or drain column between two gates
COLUMN = 0.30
# met2 rail over a row, and the gap between rails
RAIL = 0.30
RAIL_GAP = 0.20


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def label(cell, net, layer, x0, y0, x1, y1):
    """pin shape and text on drawn metal of the same net"""
    box(cell, layer, x0, y0, x1, y1)
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=PIN[layer][0], datatype=PIN[layer][1]))
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def count(length, size, space, margin):
    """how many cuts of size and space fit in length with margin at both ends"""
    return max(1, int(math.floor((length - 2 * margin - size) / (size + space) + 1e-9)) + 1)


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin):
    """a centred array of square cuts inside a box"""
    nx = count(x1 - x0, size, space, margin)
    ny = count(y1 - y0, size, space, margin)
    width = nx * size + (nx - 1) * space
    height = ny * size + (ny - 1) * space
    left = snap((x0 + x1 - width) / 2)
    bottom = snap((y0 + y1 - height) / 2)
    for i in range(nx):
        for j in range(ny):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


# vias, each with its landing pads: cut size and space, lower metal and enclosure, upper metal and enclosure
VIAS = {
    "via": (0.15, 0.17, "met1", 0.085, "met2", 0.085),
    "via2": (0.2, 0.2, "met2", 0.085, "met3", 0.1),
    "via3": (0.2, 0.2, "met3", 0.1, "met4", 0.1),
}


def via(cell, cut, x, y, nx=1, ny=1):
    """an nx by ny array of cuts centred on x, y, with both metals over it"""
    size, space, lower, lower_margin, upper, upper_margin = VIAS[cut]
    width = nx * size + (nx - 1) * space
    height = ny * size + (ny - 1) * space
    for metal, margin in ((lower, lower_margin), (upper, upper_margin)):
        box(cell, metal, x - width / 2 - margin, y - height / 2 - margin, x + width / 2 + margin, y + height / 2 + margin)
    cuts(cell, cut, x - width / 2, y - height / 2, x + width / 2, y + height / 2, size, space, 0)


def via1(cell, x, y, nx=1, ny=1):
    via(cell, "via", x, y, nx, ny)


def via2(cell, x, y, nx=1, ny=1):
    via(cell, "via2", x, y, nx, ny)


def via3(cell, x, y, nx=1, ny=1):
    via(cell, "via3", x, y, nx, ny)


def li_to_met1(cell, x0, y0, x1, y1):
    """mcon array joining an li1 box to a met1 box over it"""
    box(cell, "li", x0, y0, x1, y1)
    box(cell, "met1", x0 - 0.03, y0 - 0.06, x1 + 0.03, y1 + 0.06)
    cuts(cell, "mcon", x0, y0, x1, y1, 0.17, 0.19, 0)


# taps

def tap(cell, kind, x0, y0, x1, y1, metal=True):
    """contacted tap strip with li1 and met1 along it; kind 'p' ties the substrate, 'n' a well.
    Without metal the strip stops at li1, so met1 may cross it."""
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", x0, y0, x1, y1, 0.17, 0.17, 0.12)
    box(cell, "li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    if not metal:
        return
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        cuts(cell, "mcon", x0 + 0.1, y0 + 0.04, x1 - 0.1, y1 - 0.04, 0.17, 0.19, 0.0)
        box(cell, "met1", x0 + 0.04, y0 + 0.01, x1 - 0.04, y1 - 0.01)
    else:
        cuts(cell, "mcon", x0 + 0.04, y0 + 0.1, x1 - 0.04, y1 - 0.1, 0.17, 0.19, 0.0)
        box(cell, "met1", x0 + 0.01, y0 + 0.04, x1 - 0.01, y1 - 0.04)


def ring(cell, kind, x0, y0, x1, y1, width=0.5):
    """tap ring whose inner edge is the given box"""
    tap(cell, kind, x0 - width, y0 - width, x1 + width, y0)
    tap(cell, kind, x0 - width, y1, x1 + width, y1 + width)
    tap(cell, kind, x0 - width, y0, x0, y1)
    tap(cell, kind, x1, y0, x1 + width, y1)

    # li1 and met1 of the sides run into the corners, so the ring is one piece
    for xa, xb in ((x0 - width, x0), (x1, x1 + width)):
        box(cell, "li", xa + 0.04, y0 - width + 0.04, xb - 0.04, y1 + width - 0.04)
        box(cell, "met1", xa + 0.01, y0 - width + 0.04, xb - 0.01, y1 + width - 0.04)


# transistors

class Block:
    """a drawn block: its cell, its ports' pin boxes, the finger centres of its devices, and the
    finger width, length and count of each piece of a device"""

    def __init__(self, cell):
        self.cell = cell
        self.pins = {}
        self.fingers = {}
        self.units = {}

    def unit(self, name, width, length, fingers):
        """records fingers of one width and length drawn for a device; a device drawn in several
        pieces is recorded once for each"""
        self.units.setdefault(name, []).append((round(width, 4), round(length, 4), fingers))

    def pin(self, net, layer, x0, y0, x1, y1):
        box(self.cell, layer, x0, y0, x1, y1)
        self.pins[net] = (layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))

    def write_alone(self, path):
        """the block as its own top cell, every port labelled, for its own drc and lvs"""
        lib = gdstk.Library()
        top = self.cell.copy(self.cell.name)
        for net, (layer, x0, y0, x1, y1) in self.pins.items():
            label(top, net, layer, x0, y0, x1, y1)
        lib.add(top, *top.dependencies(True))
        lib.write_gds(path)


class Row:
    """a row of two-finger units that share their outer source columns

    Each unit is source, gate, drain, gate, source, so a row of n units has 2n gates and
    2n + 1 contacted columns. Even columns are the common source, odd columns the unit's
    drain. The drain and source columns are joined by met2 rails drawn over the diffusion,
    one rail per net, in the order given by rails (bottom first). Each unit's gate strap
    lies above the diffusion and is brought out on met1 at the strap's middle.

    A row of fingers too narrow for its rails takes them outside instead: tracks gives each
    net's rail height, and the columns run on met1 out to them. flip puts the gate straps
    below the diffusion.
    """

    def __init__(self, cell, x, y, kind, width, length, units, source, rails=None, lvt=False,
                 gate_y=None, flip=False, tracks=None):
        self.cell, self.x, self.y = cell, snap(x), snap(y)
        self.kind, self.width, self.length = kind, width, length
        self.units, self.source, self.lvt = list(units), source, lvt
        self.flip = flip
        self.tracks = {net: snap(y) for net, y in tracks.items()} if tracks else None
        self.pitch = snap(COLUMN + length)
        self.columns = 2 * len(self.units) + 1
        nets = [source] + [d for _, d in self.units]
        self.rails = list(rails) if rails else list(dict.fromkeys(nets))
        if self.tracks:
            self.rails = list(self.tracks)
        self.draw()

    # column k centre
    def column_x(self, k):
        return self.x + 0.15 + k * self.pitch

    def column_net(self, k):
        return self.source if k % 2 == 0 else self.units[k // 2][1]

    @property
    def x1(self):
        return self.column_x(self.columns - 1) + 0.15

    @property
    def top(self):
        return self.y + self.width

    def rail_y(self, net):
        """centre of a net's met2 rail over the diffusion"""
        if self.tracks:
            return self.tracks[net]
        n = len(self.rails)
        span = n * RAIL + (n - 1) * RAIL_GAP
        bottom = self.y + (self.width - span) / 2
        return snap(bottom + self.rails.index(net) * (RAIL + RAIL_GAP) + RAIL / 2)

    def draw(self):
        cell, x0, y0, w, l = self.cell, self.x, self.y, self.width, self.length
        x1, y1 = self.x1, y0 + w
        n_rails = len(self.rails)
        if not self.tracks and n_rails * RAIL + (n_rails - 1) * RAIL_GAP > w - 0.1:
            raise ValueError(f"finger width {w} holds no {n_rails} rails")

        box(cell, "diff", x0, y0, x1, y1)
        implant = "nsdm" if self.kind == "n" else "psdm"
        box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if self.lvt:
            if self.flip:
                box(cell, "lvtn", x0 - 0.18, y0 - 0.6, x1 + 0.18, y1 + 0.18)
            else:
                box(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.6)

        # contacted columns with met1 and a via to the net's rail
        for k in range(self.columns):
            xc = self.column_x(k)
            yc = self.rail_y(self.column_net(k))
            cuts(cell, "licon", xc - 0.085, y0, xc + 0.085, y1, 0.17, 0.17, 0.1)
            box(cell, "li", xc - 0.085, y0 + 0.02, xc + 0.085, y1 - 0.02)
            cuts(cell, "mcon", xc - 0.085, y0 + 0.02, xc + 0.085, y1 - 0.02, 0.17, 0.19, 0.04)
            box(cell, "met1", xc - 0.13, min(y0, yc - 0.16), xc + 0.13, max(y1, yc + 0.16))
            box(cell, "via", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)

        # met2 rails
        for net in self.rails:
            yc = self.rail_y(net)
            box(cell, "met2", x0 - 0.1, yc - RAIL / 2, x1 + 0.1, yc + RAIL / 2)

        # gates and a strap per unit
        strap_y0 = y0 - 0.55 if self.flip else y1 + 0.2
        strap_y1 = strap_y0 + 0.35
        self.gate_pins = []
        self.fingers = []
        for u in range(len(self.units)):
            gx = [self.column_x(2 * u) + 0.15, self.column_x(2 * u + 1) + 0.15]
            for g in gx:
                box(cell, "poly", g, min(y0 - 0.13, strap_y0), g + l, max(y1 + 0.13, strap_y1))
                self.fingers.append((self.units[u], snap(g + l / 2), snap(y0 + w / 2)))
            box(cell, "poly", gx[0], strap_y0, gx[1] + l, strap_y1)
            xm = snap((gx[0] + gx[1] + l) / 2)
            box(cell, "licon", xm - 0.085, strap_y0 + 0.09, xm + 0.085, strap_y0 + 0.26)
            box(cell, "npc", xm - 0.185, strap_y0 - 0.01, xm + 0.185, strap_y0 + 0.36)
            box(cell, "li", xm - 0.085, strap_y0 + 0.01, xm + 0.085, strap_y0 + 0.34)
            ym = strap_y0 + 0.175
            box(cell, "mcon", xm - 0.085, ym - 0.085, xm + 0.085, ym + 0.085)
            box(cell, "met1", xm - 0.115, ym - 0.19, xm + 0.115, ym + 0.19)
            self.gate_pins.append((snap(xm), snap(ym)))

        if self.kind == "p":
            box(cell, "nwell", x0 - 0.18 - 0.5, min(y0 - 0.18, strap_y0) - 0.5, x1 + 0.18 + 0.5,
                max(y1 + 0.18, strap_y1) + 0.5)

    def gate_net(self, u):
        return self.units[u][0]


# passives

def res_high_po(cell, x, y, width, length):
    """straight res_high_po along y, body of length between the heads; returns the two
    head contact boxes on li1 (bottom, top)"""
    head = 2.16
    slots = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}[round(width, 2)]
    x0, x1 = snap(x), snap(x + width)
    body0, body1 = snap(y + head), snap(y + head + length)
    top = snap(body1 + head)

    box(cell, "poly", x0, y, x1, top)
    box(cell, "polyres", x0, body0, x1, body1)
    box(cell, "rpm", x0 - 0.2, y - 0.2, x1 + 0.2, top + 0.2)
    box(cell, "psdm", x0 - 0.11, y - 0.11, x1 + 0.11, top + 0.11)
    box(cell, "npc", x0 - 0.095, y - 0.095, x1 + 0.095, top + 0.095)
    if x1 - x0 + 0.4 < 1.27:
        extra = (1.27 - (x1 - x0 + 0.4)) / 2
        box(cell, "rpm", x0 - 0.2 - extra, y - 0.2, x1 + 0.2 + extra, top + 0.2)

    heads = []
    for end0, end1 in ((snap(body0 - 2.0), body0), (body1, snap(body1 + 2.0))):
        pitch = 0.71 if slots > 1 else 0
        span = 0.19 + (slots - 1) * pitch
        left = snap((x0 + x1 - span) / 2)
        for s in range(slots):
            sx = left + s * pitch
            box(cell, "licon", sx, end0, sx + 0.19, end1)
        box(cell, "li", left - 0.0, end0 - 0.08, left + span, end1 + 0.08)
        heads.append((left, end0 - 0.08, left + span, end1 + 0.08))
    return heads


def mim(cell, x, y, width, length):
    """cap_mim_m3_1: met3 bottom plate, capm, via3 to the met4 top plate;
    returns the bottom plate's box and the top plate's box"""
    x0, y0 = snap(x), snap(y)
    x1, y1 = snap(x + width), snap(y + length)
    box(cell, "capm", x0, y0, x1, y1)
    bottom = (x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + 0.14)
    box(cell, "met3", *bottom)
    cuts(cell, "via3", x0, y0, x1, y1, 0.2, 0.2, 0.14)
    top = (x0 + 0.075, y0 + 0.075, x1 - 0.075, y1 - 0.075)
    box(cell, "met4", *top)
    return bottom, top
