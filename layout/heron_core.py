import json
import math
import os
import sys

import klayout.db as db

# Transistors: kind, drain, gate, source, finger width um, length um, fingers
FETS = {
    "m1": ("n", "mid", "g1", "s1", 5.0, 0.15, 192),
    "m2": ("n", "d1", "vdd", "mid", 5.0, 0.15, 48),
    "m3": ("n", "n3", "g3", "s2", 5.0, 0.15, 36),
    "m4": ("n", "d2", "vdd", "n3", 5.0, 0.15, 9),
    "i1": ("n", "copy1", "vb1", "source1", 5.0, 0.15, 12),
    "i3": ("n", "copy3", "vb2", "s2", 5.0, 0.15, 12),
    "cas1": ("n", "x1", "vdd", "copy1", 5.0, 0.15, 4),
    "cas3": ("n", "x3", "vdd", "copy3", 5.0, 0.15, 6),
    "nf": ("n", "vdd", "ib", "vgp", 5.0, 0.15, 4),
    "nfh": ("n", "vdd", "ihalf", "vgh", 4.0, 0.15, 2),
    "n3": ("n", "vbsf", "vbsf", "vss", 2.0, 0.5, 1),
    "ref1": ("n", "vdd", "vr", "t1", 2.0, 1.0, 1),
    "sense1": ("n", "a1", "x1", "t1", 2.0, 1.0, 1),
    "ref3": ("n", "vdd", "vr", "t3", 2.0, 1.0, 1),
    "sense3": ("n", "a3", "x3", "t3", 2.0, 1.0, 1),
    "diode1": ("n", "vb1", "vb1", "vss", 1.0, 1.0, 1),
    "diode3": ("n", "vb2", "vb2", "vss", 5.0, 0.15, 1),
    "pa": ("p", "ib", "vgp", "vdd", 4.0, 0.5, 8),
    "p1": ("p", "p1", "vgp", "vdd", 4.0, 0.5, 45),
    "p3": ("p", "p3", "vgp", "vdd", 4.0, 0.5, 45),
    "p1c": ("p", "x1", "vcp", "p1", 4.0, 0.5, 45),
    "p3c": ("p", "x3", "vcp", "p3", 4.0, 0.5, 45),
    "f1": ("p", "a1", "a1", "vdd", 4.0, 0.5, 2),
    "o1": ("p", "vb1", "a1", "vdd", 4.0, 0.5, 2),
    "f3": ("p", "a3", "a3", "vdd", 4.0, 0.5, 2),
    "o3": ("p", "vb2", "a3", "vdd", 4.0, 0.5, 8),
    "pha": ("p", "ihalf", "vgh", "vdd", 2.8, 0.5, 2),
    "pf": ("p", "pf", "vgh", "vdd", 2.8, 0.5, 80),
    "pfc": ("p", "vbsf", "vch", "pf", 2.8, 0.5, 80),
    "p6": ("p", "isf", "vgh", "vdd", 2.8, 0.5, 24),
}

# Interdigitated rows of identical fingers on one gate and source, with their devices
ROWS = {
    "vgp_row": ["p1", "pa", "p3"],
    "vgh_row": ["p6", "pf", "pha"],
    "fold1": ["f1", "o1"],
    "fold3": ["f3", "o3"],
}

# Stage devices and their bias copies in islands of one finger count with the same ends, so
# that the layout's stress moves a copy exactly as its stage device
ARRAYS = {"m1": "i1", "m3": "i3"}
ISLAND = 12

# Inner nets of the blocks, as the extraction names them after the schematic
SCHEMATIC_NETS = {"mid": "xstage1_mid", "g3": "xstage2_g3", "n3": "xstage2_n3",
                  "copy1": "xmirror_m1", "source1": "xmirror_s1", "copy3": "xmirror_m3"}
SCHEMATIC_NETS.update({net: "xmirror_" + net for net in (
    "vgp", "vcp", "vr", "p1", "x1", "t1", "a1", "p3", "x3", "t3", "a3", "vgh", "vch", "pf")})

# Unit strips of res_high_po side by side, with a dummy at each end: far end, near end,
# width um, length um, strips
LOAD_RESISTORS = {
    "r1": ("d1", "pk1", 5.73, 1.62, 2),
    "r2": ("pk", "vdd", 5.73, 1.62, 3),
    "rs1": ("vss", "source1", 5.73, 1.62, 16),
}

# Bias resistors, drawn lengthwise in blocks: left end, right end, width um, length um
RESISTOR_BLOCKS = {
    "rb1": [("rb1", "vb1", "g1", 0.35, 10.0)],
    "r3": [("r3", "vb2", "g3", 0.35, 20.0)],
    "bias_long": [
        ("rht", "vgh", "vch", 0.35, 86.0),
        ("vb", "vr", "vss", 0.35, 66.5),
        ("tail1", "t1", "vss", 0.35, 30.0),
    ],
    "bias_middle": [
        ("rhb", "vch", "vss", 0.35, 29.0),
        ("vt", "vdd", "vr", 0.35, 21.0),
        ("tail3", "t3", "vss", 0.35, 15.0),
    ],
    "bias_short": [
        ("rb", "vcp", "vss", 0.35, 9.5),
        ("rt", "vgp", "vcp", 0.35, 6.0),
    ],
}

# MIM capacitors: top plate, bottom plate, side of a unit um, and units across and deep
CAPACITORS = {
    "cc": ("ib", "vss", 50.0, (1, 1)),
    "cch": ("ihalf", "vss", 22.0, (1, 1)),
    "k1": ("x1", "vss", 45.0, (2, 2)),
    "k3": ("x3", "vss", 100.0, (4, 1)),
    "c3": ("g3", "d1", 32.0, (1, 1)),
}
MIM_GAP = 2.0        # between the units of a bank, over their common bottom plate

# Floor plan, left to right. Row A lies under the channel, row B over it and mirrored;
# "over NAME" moves on to the start of a row A item, and a number is a spacer in um. Each row B
# item then moves right until none of its risers crosses one of row A.
ROW_A = ["rb1", "m1", "cas1", "m2", "r1", "rs1", "r3", "m3", "cas3", "m4", "r2",
         "diode1", "sense1", "ref1", "ref3", "sense3", "diode3", "nf", "nfh", "n3",
         "bias_short", "bias_middle", "bias_long"]
ROW_B = ["cc", "cch", "k1", "k3", "c3", "vgp_row", "p1c", "p3c", "fold1", "fold3", "vgh_row",
         "pfc"]

# Risers from source, drain and gate, and their width; other devices take the default
STUBS = {
    "m1": (1, 1, 2, 1.0),
    "m2": (3, 3, 4, 1.0),
    "m3": (1, 1, 1, 0.6),
    "m4": (1, 2, 1, 0.6),
    "i1": (4, 1, 1, 1.0),
}
DEFAULT_STUBS = (1, 1, 1, 0.4)

# Channel tracks from row A upwards: net, width um, and the row it serves where a net has two.
# Nets of row A alone lie low and nets of row B alone high, so that risers of the two rows
# mostly pass each other. g1 lies lowest, where only M1's risers and those of its copy cross it;
# it and vdd's row A track, which feeds the cascodes' gates, have third metal under them.
TRACKS = [
    ("g1", 3.0), ("vss", 4.0, "a"), ("vdd", 4.0, "a"), ("mid", 2.5),
    ("n3", 0.6), ("d2", 0.8), ("pk", 0.8), ("pk1", 2.5), ("source1", 6.0), ("copy1", 0.6),
    ("copy3", 0.6), ("vr", 0.6), ("t1", 0.6), ("t3", 0.6), ("d1", 4.0), ("vb1", 0.6), ("vb2", 2.0),
    ("g3", 2.0), ("a1", 0.6), ("a3", 0.6), ("vbsf", 0.6), ("vch", 0.6), ("vcp", 0.6),
    ("vgh", 0.6), ("vgp", 0.6), ("ihalf", 0.6), ("ib", 0.6), ("x1", 0.6), ("x3", 0.6),
    ("isf", 0.6), ("p1", 0.6), ("p3", 0.6), ("pf", 0.6), ("vss", 2.0, "b"), ("vdd", 4.0, "b"),
]
JOINT_SIDES = {"vss": "left", "vdd": "right"}   # where the two tracks of a net are joined
DOUBLE_TRACKS = ("g1", "vdd")    # with third metal under their row A track where it is free
PORT_SIDES = {
    "g1": "bottom", "s1": "bottom", "s2": "bottom", "vss": "left", "vdd": "left",
    "d2": "bottom", "pk": "bottom", "pk1": "bottom", "ib": "right", "ihalf": "right", "vbsf": "right",
    "isf": "right", "vb2": "right",
}
# Ports on the load path, which leave the core straight down from their devices' risers
# on fourth metal: a track along the channel to the edge would add tens of ohm to the loads.
DROPS = ("d2", "pk", "pk1")

# Sources drawn as a strap under their array on third and fourth metal, reached by each island's
# band through the gate strip; the array's port nets come down to the bottom edge at its middle,
# the source from the strap and the gate from its track over the islands on fourth metal.
STRAPS = ("s1", "s2")
FULL_COLUMNS = STRAPS + ("source1",)   # first metal along the whole finger: M1's source and its copy's
STRAP_GAP = 1.30     # diffusion edge to the strap, clear of the far gate strip's riser pads
STRAP_HEIGHT = 3.0
TRUNK = 8.0          # width of a port's way down to the bottom edge

GAP = 2.5            # between blocks in a row, room for a supply riser
ISLAND_GAP = 1.0     # between the groups of an array
RISER = 1.0          # width of a supply riser
CHANNEL_MARGIN = 1.0

# Layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "met4_label": (71, 5),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}

# Cuts: size and space
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2),
    "via3": (0.2, 0.2),
}

# Magic's RC extraction of sky130A (libs.tech/magic/sky130A.tech, extract style ngspice, typical):
# ohm a square and ohm a cut, which the path estimates take so as to compare with it
SHEET = {"poly": 48.2, "ndiff": 120.0, "met3": 0.047, "met4": 0.047}
CUT_OHM = {"licon_poly": 152.0, "licon_ndiff": 185.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}

SD = 0.36            # source or drain column between fingers
# Every finger is contacted at both ends: a gate bar beyond each diffusion edge, with rows of one
# poly contact a finger under a first-metal strip. Offsets from the diffusion edge, outwards.
GATE_GAP = 0.10      # to the bar (poly.4)
PC_GAP = 0.26        # to the first row of poly contacts (licon.14, and pdiff's 0.235)
GATE_ROWS = 2
GATE_EDGE = 0.87     # to the outer side of the bar's nitride cut
STRIP = (0.20, 0.83) # the first-metal strip, with one row of mcons between the contact rows
TAP_OFFSET = 1.20    # diffusion edge to body tap strip
TAP_HEIGHT = 0.45

HEAD = 2.08          # poly beyond the resistor body: 2 um contact slot and 80 nm end
SLOT = (0.19, 0.52)  # resistor contact slot width and space


def nm(value):
    return int(round(value * 200.0)) * 5


def count(cut, span):
    """How many cuts fit in a row span um long."""
    size, space = CUTS[cut]
    return int((span + space + 1e-6) // (size + space))


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.stubs = []
        self.fingers = []
        self.devices = []    # each drawn transistor, for the path estimates
        self.feeds = {}      # each port fed at the middle of an array: its place and way down

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def cuts(self, cut, x1, y1, x2, y2):
        size, space = CUTS[cut]
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        nx, ny = count(cut, x2 - x1), count(cut, y2 - y1)
        assert nx > 0 and ny > 0, (cut, x1, y1, x2, y2)
        # the array origin goes on the grid first, so that every cut keeps its exact size
        x0 = nm((x1 + x2 - nx * size - (nx - 1) * space) / 2)
        y0 = nm((y1 + y2 - ny * size - (ny - 1) * space) / 2)
        step = nm(size + space)
        side = nm(size)
        shapes = self.cell.shapes(self.index[cut])
        for i in range(nx):
            for j in range(ny):
                x = x0 + i * step
                y = y0 + j * step
                shapes.insert(db.Box(x, y, x + side, y + side))
        return nx * ny

    def stitch(self, cut, x1, y1, x2, y2, run=2.0):
        """Cuts in runs along x, apart enough that Magic's extraction keeps each run a contact of
        its own, so that it sees a strap's two metals joined all along and not at one point."""
        n = 0
        while x2 - x1 >= CUTS[cut][0]:
            n += self.cuts(cut, x1, y1, min(x2, x1 + run), y2)
            x1 += run + 0.6
        return n


class Sketch(Cell):
    """A cell that only collects risers, for trying an item at several places."""

    def __init__(self):
        self.stubs = []
        self.fingers = []
        self.devices = []
        self.feeds = {}

    def box(self, layer, x1, y1, x2, y2):
        pass

    def label(self, layer, text, x, y):
        pass

    def cuts(self, cut, x1, y1, x2, y2):
        return 0


class Frame:
    """Local drawing frame: the channel lies towards +y, and row B is mirrored."""

    def __init__(self, cell, x0, y0, flip):
        self.cell = cell
        self.x0 = x0
        self.y0 = y0
        self.sign = -1 if flip else 1

    def y(self, y):
        return self.y0 + self.sign * y

    def box(self, layer, x1, y1, x2, y2):
        self.cell.box(layer, self.x0 + x1, self.y(y1), self.x0 + x2, self.y(y2))

    def cuts(self, cut, x1, y1, x2, y2):
        return self.cell.cuts(cut, self.x0 + x1, self.y(y1), self.x0 + x2, self.y(y2))

    def stub(self, net, x, width, y_start, layer, reach=0.0):
        """A third-metal riser towards the channel from a pad that starts at local y_start."""
        self.cell.stubs.append({
            "net": net, "x1": self.x0 + x - width / 2, "x2": self.x0 + x + width / 2,
            "y": self.y(y_start), "layer": layer, "sign": self.sign, "reach": reach,
        })


# Transistor, fingers side by side with dummy poly at each end
def mos_height(w):
    return w + GATE_EDGE + TAP_OFFSET + TAP_HEIGHT + 0.1


def mos(frame, kind, w, l, columns, gate, stubs, stub_width):
    """Fingers on one gate between source and drain columns, whose nets are listed left to right.

    Each net of the columns gets a second-metal band across the row; stubs lists (net, risers,
    on the gate) in the order in which the risers are taken in turn. A gate riser starts at the
    far gate strip and takes the near one on its way, which joins the two ends of every finger.
    """
    stubs = [(net, 0 if net in STRAPS else n, on_gate) for net, n, on_gate in stubs]
    pitch = l + SD
    nf = len(columns) - 1
    total = nf + 2
    width = total * pitch + SD
    risers = sum(n for _, n, _ in stubs)
    span = nf * pitch + 0.26
    pad = max(0.0, (risers * (stub_width + 0.45) - span) / 2)
    frame.x0 += pad
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    col = [j * pitch + SD / 2 for j in range(total + 1)]
    finger = [SD + k * pitch for k in range(total)]

    # diffusion and implant
    diff_x1 = col[1] - SD / 2
    diff_x2 = col[total - 1] + SD / 2
    frame.box("diff", diff_x1, 0, diff_x2, w)
    frame.box(implant, diff_x1 - 0.125, -0.125, diff_x2 + 0.125, w + 0.125)

    # bands and gate strips, wide enough for the risers
    bus_x1 = col[1] - 0.13 - pad
    bus_x2 = col[total - 1] + 0.13 + pad

    # fingers through a gate bar at each end; the nitride cut spans the dummies' contacts too
    dummies = [diff_x1 - 0.1 - l, diff_x2 + 0.1]
    centers = [finger[k] + l / 2 for k in range(1, total - 1)]
    for k in range(1, total - 1):
        frame.box("poly", finger[k], -GATE_EDGE + 0.02, finger[k] + l, w + GATE_EDGE - 0.02)
    mcon_y = PC_GAP + (GATE_ROWS - 1) * 0.17
    for edge, sign in ((w, 1), (0, -1)):
        def bar(layer, x1, x2, a, b):
            frame.box(layer, x1, edge + sign * a, x2, edge + sign * b)
        bar("poly", finger[1] - 0.1, finger[total - 2] + l + 0.1, GATE_GAP, GATE_EDGE - 0.02)
        for x in centers:
            for row in range(GATE_ROWS):
                bar("licon", x - 0.085, x + 0.085, PC_GAP + 0.34 * row, PC_GAP + 0.34 * row + 0.17)
            bar("mcon", x - 0.085, x + 0.085, mcon_y, mcon_y + 0.17)
        bar("li", centers[0] - 0.165, centers[-1] + 0.165, PC_GAP - 0.08, GATE_EDGE - 0.02)
        bar("npc", dummies[0] + l / 2 - 0.185, dummies[1] + l / 2 + 0.185, PC_GAP - 0.1, GATE_EDGE)
        bar("met1", bus_x1, bus_x2, *STRIP)

    # each finger's distances to the ends of its diffusion, for the kit's stress terms
    for k in range(1, total - 1):
        frame.cell.fingers.append((kind, gate, columns[k - 1], columns[k], w, l,
                                   finger[k] - diff_x1, diff_x2 - finger[k] - l))

    # dummy poly at each end, off the diffusion and tied to the body tap
    # Dummy transistors would load the stage nodes they share diffusion with, so the ends get
    # poly on field, which gives the end fingers the same neighbourhood without a device.
    for x_dummy in dummies:
        frame.box("poly", x_dummy, -0.30, x_dummy + l, w + 0.13)
        x = x_dummy + l / 2
        pad_x1 = min(x - 0.165, x_dummy)
        pad_x2 = max(x + 0.165, x_dummy + l)
        frame.box("poly", pad_x1, -0.63, pad_x2, -0.30)
        frame.box("licon", x - 0.085, -0.55, x + 0.085, -0.38)
        frame.box("li", pad_x1, -0.63, pad_x2, -0.30)
        frame.box("li", x - 0.085, -TAP_OFFSET, x + 0.085, -0.30)

    # one band for each net, first come lowest
    nets = list(dict.fromkeys(columns))
    band_height = (w - 0.28 * (len(nets) - 1)) / len(nets)
    assert band_height >= 0.36, ("fingers too short for their bands", w, nets)
    band = {net: (i * (band_height + 0.28), i * (band_height + 0.28) + band_height)
            for i, net in enumerate(nets)}

    # source and drain columns, vias under their own band
    # A strapped source, and the M1 copy's source with it, takes first metal along the whole finger
    # for its low resistance; every other column keeps it under its own band, away from the gate
    # strips and its neighbours.
    for j in range(1, total):
        x = col[j]
        net = columns[j - 1]
        y1, y2 = band[net]
        reach = (0, w) if net in FULL_COLUMNS else (y1, y2)
        frame.cuts("licon", x - 0.085, 0.09, x + 0.085, w - 0.09)
        frame.box("li", x - 0.085, 0, x + 0.085, w)
        frame.cuts("mcon", x - 0.085, reach[0] + 0.06, x + 0.085, reach[1] - 0.06)
        frame.box("met1", x - 0.13, reach[0], x + 0.13, reach[1])
        frame.cuts("via1", x - 0.075, y1 + 0.085, x + 0.075, y2 - 0.085)
    for y1, y2 in band.values():
        frame.box("met2", bus_x1, y1, bus_x2, y2)

    # body tap strip
    ty2 = -TAP_OFFSET
    ty1 = ty2 - TAP_HEIGHT
    frame.box("tap", 0, ty1, width, ty2)
    frame.box(tap_implant, -0.125, ty1 - 0.125, width + 0.125, ty2 + 0.125)
    frame.cuts("licon", 0.06, ty1 + 0.06, width - 0.06, ty2 - 0.06)
    frame.box("li", 0, ty1, width, ty2)
    frame.cuts("mcon", 0.06, ty1 + 0.06, width - 0.06, ty2 - 0.06)
    frame.box("met1", 0, ty1 - 0.05, width, ty2 + 0.05)

    # risers, spread evenly and taken in turn
    order = []
    left = [n for _, n, _ in stubs]
    while any(left):
        for i, (net, _, on_gate) in enumerate(stubs):
            if left[i]:
                order.append((net, on_gate))
                left[i] -= 1
    step = (bus_x2 - bus_x1) / len(order)
    assert step >= stub_width + 0.4, ("too many risers", bus_x2 - bus_x1, len(order))
    gate_risers = []
    for i, (net, on_gate) in enumerate(order):
        x = bus_x1 + step * (i + 0.5)
        if on_gate:
            x1, x2 = x - stub_width / 2, x + stub_width / 2
            frame.stub(net, x, stub_width, -STRIP[1], "met1", STRIP[1] - STRIP[0])
            frame.box("met2", x1, w + STRIP[0], x2, w + STRIP[1])
            frame.cuts("via1", x1 + 0.09, w + STRIP[0] + 0.09, x2 - 0.09, w + STRIP[1] - 0.09)
            frame.cuts("via2", x1 + 0.09, w + STRIP[0] + 0.07, x2 - 0.09, w + STRIP[1] - 0.07)
            gate_risers.append((x1, x2))
        else:
            y1, y2 = band[net]
            frame.stub(net, x, stub_width, y1, "met2", y2 - y1)

    # a strapped source's band reaches its strap past the far gate strip, between the gate risers
    strap_vias = 0
    if columns[0] in STRAPS:
        for x1, x2 in gaps(bus_x1, bus_x2, gate_risers, 0.3, 0.5):
            frame.box("met2", x1, -STRAP_GAP - STRAP_HEIGHT, x2, 0)
            strap_vias += frame.cuts("via2", x1 + 0.09, -STRAP_GAP - STRAP_HEIGHT + 0.09,
                                     x2 - 0.09, -STRAP_GAP - 0.09)
    frame.cell.devices.append({
        "kind": kind, "gate": gate, "source": columns[0], "columns": columns, "w": w, "l": l,
        "x": frame.x0 + (bus_x1 + bus_x2) / 2, "y": frame.y(w + GATE_EDGE),
        "risers": gate_risers, "band": band_height, "strap_vias": strap_vias,
    })
    return {"width": width + 2 * pad, "bottom": ty1 - 0.05}


# Poly resistor, one unit strip with slotted contact heads
def resistor_strip(frame, w, length, horizontal):
    """One strip with its body from 0 to length along the strip, and a contact head at each end."""
    slots = max(1, int((w - 0.16 + SLOT[1] + 1e-6) // (SLOT[0] + SLOT[1])))
    spread = slots * SLOT[0] + (slots - 1) * SLOT[1]
    heads = [(-HEAD, 0), (length, length + HEAD)]

    def rect(layer, a1, b1, a2, b2):
        # a runs across the strip, b along it
        if horizontal:
            frame.box(layer, b1, a1, b2, a2)
        else:
            frame.box(layer, a1, b1, a2, b2)

    rect("poly", 0, -HEAD, w, length + HEAD)
    rect("polyres", 0, 0, w, length)
    for b1, b2 in heads:
        cut1 = b1 if b1 >= 0 else b1 + 0.08
        cut2 = cut1 + 2.0
        a = (w - spread) / 2
        for _ in range(slots):
            rect("licon", a, cut1, a + SLOT[0], cut2)
            a += SLOT[0] + SLOT[1]
        rect("li", 0, b1, w, b2)
        rect("met1", 0, b1, w, b2)
        rect("met2", 0, b1, w, b2)
        if horizontal:
            frame.cuts("mcon", b1 + 0.06, 0.09, b2 - 0.06, w - 0.09)
            frame.cuts("via1", b1 + 0.09, 0.1, b2 - 0.09, w - 0.1)
        else:
            frame.cuts("mcon", 0.09, b1 + 0.06, w - 0.09, b2 - 0.06)
            frame.cuts("via1", 0.1, b1 + 0.09, w - 0.1, b2 - 0.09)


def resistor_marks(frame, x1, y1, x2, y2):
    grow = max(0.3, (1.4 - (y2 - y1)) / 2)
    for layer in ("rpm", "psdm"):
        frame.box(layer, x1 - 0.3, y1 - grow, x2 + 0.3, y2 + grow)
    frame.box("npc", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


# MIM capacitor, bottom plate on third metal, top plate on fourth
def bank_side(unit, units):
    return units * unit + (units - 1) * MIM_GAP


def mim(frame, unit, units, top, bottom):
    """A bank of MIMs on one bottom plate, units across by units deep, their top plates joined."""
    across, deep = units
    width = bank_side(unit, across)
    depth = bank_side(unit, deep)
    frame.box("met3", -0.5, -0.5, width + 0.5, depth + 0.5)
    frame.box("met4", 0.1, 0.1, width - 0.1, depth - 0.1)
    for i in range(across):
        for j in range(deep):
            x = i * (unit + MIM_GAP)
            y = j * (unit + MIM_GAP)
            frame.box("capm", x, y, x + unit, y + unit)
            frame.cuts("via3", x + 0.35, y + 0.35, x + unit - 0.35, y + unit - 0.35)

    # top plate down to a third-metal island clear of the bottom plate
    tab = 2.0
    island = depth + 2.0
    frame.box("met4", 0.1, depth - 0.1, 0.1 + tab, island + 1.0)
    frame.box("met3", 0.1, island, 0.1 + tab, island + 1.0)
    frame.cuts("via3", 0.1 + 0.09, island + 0.09, 0.1 + tab - 0.09, island + 1.0 - 0.09)
    frame.stub(top, 0.1 + tab / 2, tab, island, "met3")

    # bottom plate riser
    frame.stub(bottom, width - 1.5, 2.0, depth + 0.5, "met3")


def array_islands(name):
    """The islands of a stage device and its copy, as (device, fingers), the copy's at the middle."""
    copy = ARRAYS[name]
    islands = []
    for device in (name, copy):
        count, rest = divmod(FETS[device][6], ISLAND)
        if rest:
            raise SystemExit(f"{device}: {FETS[device][6]} fingers do not fill islands of {ISLAND}")
        islands.append(count)
    stage, copies = islands
    places = {int((k + 0.5) * stage / copies) for k in range(copies)}
    order = []
    for i in range(stage):
        order += [(copy, ISLAND)] * (i in places) + [(name, ISLAND)]
    return order


def item_depth(name):
    if name in ARRAYS:
        w = max(FETS[name][4], FETS[ARRAYS[name]][4])
        return max(mos_height(w), w + GATE_EDGE + STRAP_GAP + STRAP_HEIGHT)
    if name in FETS:
        return mos_height(FETS[name][4])
    if name in ROWS:
        return mos_height(FETS[ROWS[name][0]][4])
    if name in LOAD_RESISTORS:
        return HEAD * 2 + LOAD_RESISTORS[name][3] + 1.0
    if name in RESISTOR_BLOCKS:
        return len(RESISTOR_BLOCKS[name]) * 2.5 + 1.0
    return 0.0


def place_fet(top, name, fingers, x, row_edge, flip, rail):
    kind, drain, gate, source, w, l, nf = FETS[name]
    n_source, n_drain, n_gate, stub_width = STUBS.get(name, DEFAULT_STUBS)
    columns = [source if j % 2 == 0 else drain for j in range(fingers + 1)]
    stubs = [(source, n_source, False), (drain, n_drain, False), (gate, n_gate, True)]
    return place_mos(top, kind, w, l, columns, gate, stubs, stub_width, x, row_edge, flip, rail)


def row_columns(devices):
    """Columns of an interdigitated row: pairs of fingers around a drain, spread evenly."""
    source = FETS[devices[0]][3]
    pairs = []
    odd = []
    for index, name in enumerate(devices):
        drain, fingers = FETS[name][1], FETS[name][6]
        count = fingers // 2
        pairs += [((i + 0.5) / count, index, drain) for i in range(count)]
        if fingers % 2:
            odd.append(drain)
    assert len(odd) <= 2, ("only the two ends can take an odd finger", devices)
    columns = odd[:1] + [source]
    for _, _, drain in sorted(pairs):
        columns += [drain, source]
    return columns + odd[1:]


def place_row_of_units(top, name, x, row_edge, flip, rail):
    devices = ROWS[name]
    kind, _, gate, source, w, l, _ = FETS[devices[0]]
    unit = (kind, gate, source, w, l)
    for device in devices:
        other_kind, _, other_gate, other_source, other_w, other_l, _ = FETS[device]
        assert (other_kind, other_gate, other_source, other_w, other_l) == unit, \
            (name, device, "is not the same unit")
    stubs = [(source, 1, False)] + [(FETS[d][1], 1, False) for d in devices] + [(gate, 1, True)]
    return place_mos(top, kind, w, l, row_columns(devices), gate, stubs, DEFAULT_STUBS[3],
                     x, row_edge, flip, rail)


def place_mos(top, kind, w, l, columns, gate, stubs, stub_width, x, row_edge, flip, rail):
    height = w + GATE_EDGE
    frame = Frame(top, x, row_edge + height if flip else row_edge - height, flip)
    info = mos(frame, kind, w, l, columns, gate, stubs, stub_width)
    top.box("met1", x, frame.y(info["bottom"]), x + info["width"], rail)
    return x + info["width"]


def place_load(top, name, x):
    far, near, w, length, strips = LOAD_RESISTORS[name]
    y_top = -(HEAD + 0.5)
    x_start = x
    ends = [("vss", "vss")] + [(far, near)] * strips + [("vss", "vss")]
    for strip_far, strip_near in ends:
        frame = Frame(top, x, y_top - length, False)
        resistor_strip(frame, w, length, False)
        frame.stub(strip_near, w * 0.25, min(2.0, w / 2 - 0.3), length, "met2", HEAD)
        frame.stub(strip_far, w * 0.75, min(2.0, w / 2 - 0.3), -HEAD, "met2", HEAD)
        x += w + 1.0
    resistor_marks(Frame(top, 0, 0, False), x_start, y_top - length - HEAD, x - 1.0, y_top + HEAD)
    return x - 1.0


def place_resistor_block(top, strips, x_start):
    # stagger the strips so that no two heads share a riser column
    pitch = 2.5
    x = x_start
    heads = []
    offset = 0.0
    for i, (name, left, right, w, length) in enumerate(strips):
        while any(abs(offset + c - h) < 1.5 for h in heads for c in (0.0, HEAD + length)):
            offset += 0.5
        heads += [offset, offset + HEAD + length]
        frame = Frame(top, x_start + HEAD + offset, -(i + 1) * pitch, False)
        resistor_strip(frame, w, length, True)
        frame.stub(left, -HEAD / 2, 0.4, 0, "met2", w)
        frame.stub(right, length + HEAD / 2, 0.4, 0, "met2", w)
        x = max(x, x_start + HEAD * 2 + offset + length)
        offset += 1.5
    resistor_marks(Frame(top, 0, 0, False), x_start, -len(strips) * pitch, x, -pitch + 0.35)
    return x


def place_item(top, name, x, row_edge, flip, rail):
    if name in ARRAYS:
        start = x
        for i, (device, fingers) in enumerate(array_islands(name)):
            if i:
                x += ISLAND_GAP
            x = place_fet(top, device, fingers, x, row_edge, flip, rail)
        strap(top, name, start, x, row_edge, rail)
    elif name in FETS:
        x = place_fet(top, name, FETS[name][6], x, row_edge, flip, rail)
    elif name in ROWS:
        x = place_row_of_units(top, name, x, row_edge, flip, rail)
    elif name in LOAD_RESISTORS:
        x = place_load(top, name, x)
    elif name in RESISTOR_BLOCKS:
        x = place_resistor_block(top, RESISTOR_BLOCKS[name], x)
    elif name in CAPACITORS:
        plate_top, plate_bottom, unit, units = CAPACITORS[name]
        frame = Frame(top, x, row_edge + bank_side(unit, units[1]) + 4.0, True)
        mim(frame, unit, units, plate_top, plate_bottom)
        x += bank_side(unit, units[0])
    else:
        raise SystemExit("unknown item in the floor plan: " + name)
    return x


def strap(top, name, x1, x2, row_edge, rail):
    """The array's source strap, and its port nets' ways down to the bottom edge at its middle."""
    _, _, gate, source, w, _, _ = FETS[name]
    if source not in STRAPS:
        return
    y1 = row_edge - w - GATE_EDGE - STRAP_GAP - STRAP_HEIGHT
    y2 = y1 + STRAP_HEIGHT
    edge = rail - 2.0
    middle = (x1 + x2) / 2
    top.box("met3", x1, y1, x2, y2)
    pieces = [(x1, x2)]
    if PORT_SIDES.get(gate) == "bottom":
        # the gate comes down from its track on fourth metal, over the islands and through a
        # gap in the strap's fourth metal
        g1, g2 = middle - 1.0 - TRUNK, middle - 1.0
        top.stubs.append({"net": gate, "x1": g1, "x2": g2, "y": edge, "layer": "met4", "sign": 1,
                          "reach": 0.0})
        top.label("met4_label", gate, (g1 + g2) / 2, edge + 0.5)
        top.feeds[gate] = {"x": (g1 + g2) / 2, "y": edge}
        pieces = gaps(x1, x2, [(g1, g2)], 0.5, 1.0)
    for a, b in pieces:
        top.box("met4", a, y1, b, y2)
        top.stitch("via3", a + 0.09, y1 + 0.09, b - 0.09, y2 - 0.09)
    s1, s2 = middle + 1.0, middle + 1.0 + TRUNK
    for layer in ("met3", "met4"):
        top.box(layer, s1, edge, s2, y1)
    top.cuts("via3", s1 + 0.09, edge + 0.09, s2 - 0.09, y1 - 0.09)
    top.label("met4_label", source, (s1 + s2) / 2, edge + 0.5)
    sheet = 1 / (1 / SHEET["met3"] + 1 / SHEET["met4"])
    top.feeds[source] = {"x": (s1 + s2) / 2, "ohm": sheet * (y1 - edge) / TRUNK,
                         "ohm_per_um": sheet / STRAP_HEIGHT}


def free_position(top, name, x, row_edge, flip, rail, track_y):
    """The first x from the given one, in steps of 0.5 um, where the item's risers cross none."""
    placed = [riser_box(stub, track_y) for stub in top.stubs]
    for _ in range(2000):
        trial = Sketch()
        place_item(trial, name, x, row_edge, flip, rail)
        boxes = [riser_box(stub, track_y) for stub in trial.stubs]
        if not any(clash(a, b) for a in boxes for b in placed):
            return x
        x += 0.5
    raise SystemExit(name + ": no place free of riser clashes")


def place_row(top, plan, row_edge, flip, rail, x, anchors=None, track_y=None):
    """Places one row; returns the riser columns and the x extent of each item."""
    risers = []
    extents = {}
    for name in plan:
        if isinstance(name, (int, float)):
            x += name
            continue
        if name.startswith("over "):
            x = max(x, anchors[name[5:]][0])
            continue
        if track_y:
            x = free_position(top, name, x, row_edge, flip, rail, track_y)
        start = x
        x = place_item(top, name, x, row_edge, flip, rail)
        extents[name] = (start, x)
        x += GAP
        risers.append(x - GAP / 2)
    return risers[:-1], extents, x - GAP


def supply_rail(top, net, x1, x2, rail, sign, risers):
    """First-metal rail on the far side of a row, with its risers to the channel."""
    top.box("met1", x1, rail, x2, rail - sign * 2.0)
    for xr in risers:
        y_far = rail - sign * 2.0
        top.box("met1", xr - RISER / 2, y_far, xr + RISER / 2, rail + sign * 0.5)
        top.box("met2", xr - RISER / 2, y_far, xr + RISER / 2, rail + sign * 0.5)
        top.cuts("via1", xr - RISER / 2 + 0.09, y_far + sign * 0.1, xr + RISER / 2 - 0.09,
                 rail + sign * 0.4)
        top.stubs.append({"net": net, "x1": xr - RISER / 2, "x2": xr + RISER / 2,
                          "y": y_far, "layer": "met2", "sign": sign, "reach": 2.5})


def build(path):
    top = Cell("heron_core")

    # row A under the channel, body rail at its foot
    rail_a = -max(item_depth(name) for name in ROW_A) - 1.0
    risers_a, extents_a, row_a_end = place_row(top, ROW_A, 0.0, False, rail_a, GAP)
    supply_rail(top, "vss", 0.0, row_a_end + GAP, rail_a, 1, risers_a)

    # channel
    y = CHANNEL_MARGIN
    track_y = {}
    for net, width, *rows in TRACKS:
        for row in rows or ["a", "b"]:
            if net:
                track_y[net, row] = (y, y + width)
        y += width + (0.6 if width < 3 else 0.8)
    channel_top = y - 0.6 + CHANNEL_MARGIN

    # row B over the channel: the pfets share one well and the vdd rail
    pfets = [name for name in ROW_B if name in FETS or name in ROWS]
    rail_b = channel_top + max(item_depth(name) for name in pfets) + 1.0
    risers_b, extents_b, row_b_end = place_row(top, ROW_B, channel_top, True, rail_b, GAP,
                                               anchors=extents_a, track_y=track_y)
    well_x1 = extents_b[pfets[0]][0]
    well_x2 = extents_b[pfets[-1]][1]
    assert all(well_x1 <= extents_b[name][0] < well_x2 for name in pfets), "pfets must be together"
    top.box("nwell", well_x1 - 0.2, channel_top + 0.1, well_x2 + 0.2, rail_b - 0.1)
    supply_rail(top, "vdd", well_x1 - GAP, well_x2 + GAP, rail_b, -1,
                [xr for xr in risers_b if well_x1 < xr < well_x2])

    route(top, track_y, max(row_a_end, row_b_end) + GAP)
    for net in DROPS:
        drop(top, net, rail_a - 2.0)
    top.layout.write(path)
    write_stress(top.fingers, os.path.splitext(path)[0] + ".stress.json")
    write_paths(top, track_y, os.path.splitext(path)[0] + ".paths.json")
    return top


# Path estimates: ohm from a port's label to all its devices' terminals shorted together, as drawn.
# Counted: the port's way down, its strap or track as a line fed at the port with the islands as
# taps (vdd from its label at the left edge); in an island the cuts and third metal of its risers,
# the cuts to both gate strips (in parallel) or into the strap, and at each finger end the mcon,
# the poly contacts and the poly from the first contact row to the diffusion, or at each source
# column its via1, mcons, licons and the diffusion to the gate (Magic's SD / 2). The poly inside a
# finger contacted at both ends counts Rsh W / 12 L (distributed); Magic's extraction lumps it at
# the channel's middle, Rsh W / 4 L, which the "as_magic_lumps" figures take instead. Not counted:
# first and second metal along the strips and bands, li between stacked contacts.
def parallel(*ohms):
    return 1 / sum(1 / ohm for ohm in ohms)


def cut_ohm(cut, a, b):
    return CUT_OHM[cut] / (count(cut, a) * count(cut, b))


def ladder(feed, taps, ohm_per_um):
    """Ohm into a line at x = feed, with taps (x, ohm) along it."""
    conductance = 0.0
    for side in (sorted(t for t in taps if t[0] < feed),
                 sorted((t for t in taps if t[0] >= feed), reverse=True)):
        for i, (x, tap) in enumerate(side):
            ohm = tap if i == 0 else parallel(ohm + abs(x - last) * ohm_per_um, tap)
            last = x
        if side:
            conductance += 1 / (ohm + abs(feed - last) * ohm_per_um)
    return 1 / conductance


def gate_ohm(device, track, lumped):
    w, l, strip = device["w"], device["l"], STRIP[1] - STRIP[0]
    riser = [(cut_ohm("via3", x2 - x1 - 0.18, track[1] - track[0] - 0.18)
              + SHEET["met3"] * (abs(sum(track) / 2 - device["y"]) + w / 2) / (x2 - x1)
              + (cut_ohm("via1", x2 - x1 - 0.18, strip - 0.18)
                 + cut_ohm("via2", x2 - x1 - 0.18, strip - 0.14)) / 2)
             for x1, x2 in device["risers"]]
    end = (CUT_OHM["mcon"] + CUT_OHM["licon_poly"] / GATE_ROWS
           + SHEET["poly"] * (GATE_GAP / l + (PC_GAP - GATE_GAP) / (l + SD)))
    inside = SHEET["poly"] * w / l / (4 if lumped else 12)
    return parallel(*riser) + (end / 2 + inside) / (len(device["columns"]) - 1)


def source_ohm(device):
    w = device["w"]
    column = (cut_ohm("via1", 0.15, device["band"] - 0.17) + CUT_OHM["mcon"] / count("mcon", w - 0.12)
              + CUT_OHM["licon_ndiff"] / count("licon", w - 0.18) + SHEET["ndiff"] * SD / 4 / w)
    return CUT_OHM["via2"] / device["strap_vias"] + column / device["columns"].count(device["source"])


def write_paths(top, track_y, path):
    devices, feeds = top.devices, top.feeds
    g1, vdd = track_y["g1", "a"], track_y["vdd", "a"]
    trunk = SHEET["met4"] * (g1[0] - feeds["g1"]["y"]) / TRUNK
    paths = {"source": "layout/heron_core.py"}
    for name, lumped in (("", False), ("as_magic_lumps", True)):
        inputs = [(d["x"], gate_ohm(d, g1, lumped)) for d in devices if d["gate"] == "g1"]
        cascodes = [(d["x"], gate_ohm(d, vdd, lumped)) for d in devices
                    if d["gate"] == "vdd" and d["kind"] == "n"]
        figures = {"g1_ohm": trunk + ladder(feeds["g1"]["x"], inputs, feeds["g1"]["sheet"]),
                   "cascode_gate_ohm": ladder(0.5, cascodes, feeds["vdd"]["sheet"])}
        for net in STRAPS:
            feed = feeds[net]
            taps = [(d["x"], source_ohm(d)) for d in devices if d["source"] == net]
            figures[net + "_ohm"] = feed["ohm"] + ladder(feed["x"], taps, feed["ohm_per_um"])
        figures = {key: round(value, 3) for key, value in sorted(figures.items())}
        (paths.setdefault(name, {}) if name else paths).update(figures)
    with open(path, "w") as out:
        json.dump(paths, out, indent=1)
    with open(os.path.splitext(path)[0] + ".spice", "w") as out:
        out.write("* Drawn g1 and s1 paths of heron_core, estimated by layout/heron_core.py\n"
                  f".param path_g1_ohm={paths['g1_ohm']} path_s1_ohm={paths['s1_ohm']}\n")
    print("paths, ohm (as Magic lumps the fingers' poly):", ", ".join(
        f"{key[:-4]} {value} ({paths['as_magic_lumps'][key]})"
        for key, value in paths.items() if key.endswith("_ohm")))


def write_stress(fingers, path):
    """Each transistor's fingers with their sa and sb, under the extraction's net names."""
    devices = {}
    for kind, gate, left, right, w, l, sa, sb in fingers:
        nets = [SCHEMATIC_NETS.get(net, net) for net in (gate, left, right)]
        key = (kind, nets[0], *sorted(nets[1:]), w, l)
        devices.setdefault(key, []).append([round(sa, 4), round(sb, 4)])
    table = [{"kind": kind, "gate": gate, "sides": [first, second], "w": w, "l": l, "fingers": pairs}
             for (kind, gate, first, second, w, l), pairs in devices.items()]
    with open(path, "w") as out:
        json.dump({"source": "layout/heron_core.py", "devices": table}, out, indent=1)


def route(top, track_y, width):
    # risers
    spans = {}
    for stub in top.stubs:
        key = (stub["net"], "a" if stub["sign"] > 0 else "b")
        y1, y2 = track_y[key]
        stub["box"] = riser_box(stub, track_y)["box"]
        x1, ya, x2, yb = stub["box"]
        top.box("met4" if stub["layer"] == "met4" else "met3", x1, ya, x2, yb)
        start = stub["y"]
        sign = stub["sign"]
        reach = stub["reach"]
        if stub["layer"] == "met1":
            # gate strip: a second-metal pad under the riser
            top.box("met2", x1, start, x2, start + sign * reach)
            top.cuts("via1", x1 + 0.09, start + sign * 0.09,
                     x2 - 0.09, start + sign * (reach - 0.09))
        if stub["layer"] in ("met1", "met2"):
            top.cuts("via2", x1 + 0.09, start + sign * 0.07,
                     x2 - 0.09, start + sign * (reach - 0.07))
        if stub["layer"] != "met4":
            top.cuts("via3", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)
        lo, hi = spans.get(track_y[key], (x1, x2))
        spans[track_y[key]] = (min(lo, x1), max(hi, x2))

    # a net with a track for each row joins them at the left edge
    for net, _, *rows in TRACKS:
        if not net or rows != ["a"]:
            continue
        a1, a2 = track_y[net, "a"]
        b1, b2 = track_y[net, "b"]
        j1, j2 = (0.3, 1.8) if JOINT_SIDES[net] == "left" else (width - 1.8, width - 0.3)
        top.box("met3", j1, a1, j2, b2)
        top.cuts("via3", j1 + 0.09, a1 + 0.09, j2 - 0.09, a2 - 0.09)
        top.cuts("via3", j1 + 0.09, b1 + 0.09, j2 - 0.09, b2 - 0.09)
        for track in ((a1, a2), (b1, b2)):
            lo, hi = spans.get(track, (j1, j2))
            spans[track] = (min(lo, j1), max(hi, j2))
        top.stubs.append({"net": net, "box": (j1, a1, j2, b2)})

    # tracks, extended to the edge for ports
    nets = {}
    for (net, row), track in track_y.items():
        nets[track] = net
    for track, (lo, hi) in spans.items():
        net = nets[track]
        side = PORT_SIDES.get(net)
        if side == "left":
            lo = 0
        elif side == "right":
            hi = width
        y1, y2 = track
        top.box("met4", lo, y1, hi, y2)
        if side in ("left", "right"):
            top.label("met4_label", net, 0.5 if side == "left" else width - 0.5, (y1 + y2) / 2)
        if net in DOUBLE_TRACKS and track == track_y[net, "a"]:
            # third metal under the track between the risers of other nets that cross it, with
            # cuts between its own risers, which have theirs
            crossing = [s for s in top.stubs
                        if s.get("layer") != "met4" and s["box"][1] < y2 and s["box"][3] > y1]
            others = [(s["box"][0], s["box"][2]) for s in crossing if s["net"] != net]
            own = [(s["box"][0], s["box"][2]) for s in crossing if s["net"] == net]
            alone = hi - lo
            for a, b in gaps(lo, hi, others, 0.5, 1.0):
                top.box("met3", a, y1, b, y2)
                cuts = sum(top.stitch("via3", c + 0.09, y1 + 0.09, d - 0.09, y2 - 0.09)
                           for c, d in gaps(a, b, own, 0.2, 0.4))
                # two equal sheets joined along the piece, the current entering one at its ends:
                # the piece counts as L (1/2 + tanh(kL/2) / kL) of the fourth metal alone
                k = math.sqrt(2 * SHEET["met4"] / (y2 - y1) * cuts / CUT_OHM["via3"] / (b - a)) or 1e-9
                alone -= (b - a) * (0.5 - math.tanh(k * (b - a) / 2) / (k * (b - a)))
            top.feeds.setdefault(net, {})["sheet"] = SHEET["met4"] / (y2 - y1) * alone / (hi - lo)
    check_stubs(top.stubs)


def drop(top, net, edge):
    """A net's port at the bottom edge: its row A risers joined on fourth metal just above their
    pads, and a trunk from there straight down to the edge."""
    risers = [stub for stub in top.stubs if stub["net"] == net and stub.get("sign", 0) > 0
              and stub.get("layer") in ("met1", "met2")]
    assert risers, net + ": no risers in row A to drop from"
    x1 = min(stub["x1"] for stub in risers)
    x2 = max(stub["x2"] for stub in risers)
    y1 = max(stub["y"] + stub["reach"] for stub in risers) + 0.3
    y2 = y1 + 1.5
    for stub in risers:
        top.box("met3", stub["x1"], stub["y"], stub["x2"], y2)
        top.cuts("via3", stub["x1"] + 0.09, y1 + 0.09, stub["x2"] - 0.09, y2 - 0.09)
    middle = (x1 + x2) / 2
    t1, t2 = middle - min(TRUNK, x2 - x1) / 2, middle + min(TRUNK, x2 - x1) / 2
    top.box("met4", x1, y1, x2, y2)
    top.box("met4", t1, edge, t2, y2)
    top.label("met4_label", net, middle, edge + 0.5)


def gaps(lo, hi, blocks, margin, least):
    """The stretches from lo to hi clear of blocks (x1, x2) by margin, each least um long or more."""
    free, x = [], lo
    for x1, x2 in sorted(blocks) + [(hi + margin, hi + margin)]:
        if min(x1 - margin, hi) - x >= least:
            free.append((x, min(x1 - margin, hi)))
        x = max(x, x2 + margin)
    return free


def riser_box(stub, track_y):
    if "box" in stub:
        return stub
    y1, y2 = track_y[stub["net"], "a" if stub["sign"] > 0 else "b"]
    if stub["sign"] > 0:
        box = (stub["x1"], stub["y"], stub["x2"], y2)
    else:
        box = (stub["x1"], y1, stub["x2"], stub["y"])
    return {"net": stub["net"], "box": box, "layer": stub["layer"]}


def clash(a, b):
    ax1, ay1, ax2, ay2 = a["box"]
    bx1, by1, bx2, by2 = b["box"]
    # risers of one net may share a column only exactly, or their cuts would crowd; a way down on
    # fourth metal passes over the third-metal risers
    if a["net"] == b["net"] and (ax1, ax2) == (bx1, bx2):
        return False
    if (a.get("layer") == "met4") != (b.get("layer") == "met4"):
        return False
    return ax1 < bx2 + 0.4 and bx1 < ax2 + 0.4 and ay1 < by2 + 0.4 and by1 < ay2 + 0.4


def check_stubs(stubs):
    clashes = []
    for i, a in enumerate(stubs):
        for b in stubs[i + 1:]:
            if clash(a, b):
                ax1, ay1, ax2, ay2 = a["box"]
                bx1, by1, bx2, by2 = b["box"]
                clashes.append("risers of %s and %s collide: x %.2f to %.2f, y %.2f to %.2f"
                               % (a["net"], b["net"], max(ax1, bx1), min(ax2, bx2),
                                  max(ay1, by1), min(ay2, by2)))
    if clashes:
        raise SystemExit("\n".join(clashes))


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/heron_core.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    build(out)
