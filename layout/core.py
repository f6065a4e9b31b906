import argparse
import math
import pathlib

import gdstk

# sizes that must match cells/core.spice (um)
UNIT_WIDTH = 12.5
S2_WIDTH = 12.52
BIT2_WIDTH = 12.51
TERM_WIDTH = 10.62
TRIM0_WIDTH = 2.01
TRIM1_WIDTH = 1.89
TRIM2_WIDTH = 2.25
SWITCHES = {
    "small": ((0.3, 0.45), (0.6, 0.4)),
    "medium": ((0.5, 0.45), (1.0, 0.4)),
    "large": ((1.0, 0.45), (2.0, 0.4)),
    "trim": ((0.3, 0.45), (0.3, 0.4)),
}
MINIMUM_NMOS = (0.3, 0.45)

# pitches (um)
PLATE_GAP = 5.0
PITCH = UNIT_WIDTH + 1.2 + PLATE_GAP
TRACK = 0.65
HALF_OFFSET = 3.5 * PITCH
CONTROL_PITCH = 0.6
DATA_PITCH = 2.0
SLOT_PITCH = 3.2

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0), "tgo": (44, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "tm1": (126, 25)}
STACK = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1"]
PAD = {"m1": 0.3, "m2": 0.4, "m3": 0.4, "m4": 0.4, "m5": 0.62, "tm1": 1.64}
CUT = {"v1": 0.19, "v2": 0.19, "v3": 0.19, "v4": 0.19, "tv1": 0.42}
WIRE = {"m1": 0.3, "m2": 0.3, "m3": 0.3, "m4": 0.3, "m5": 0.6, "tm1": 2.0}

# control lines: those of the transmission gates come in pairs; the ladder reset and each trim line have a track of their own
CONTROLS = [
    "unity", "cf_to_out", "cf_to_vcm", "cs1_to_a", "cs1_to_vcm", "cs7_to_a", "cs7_to_vcm",
    "cs1_to_in", "cs1_left_vcm", "cs1_to_ref", "cs_to_residue", "cs7_left_vcm",
    "bit_high2", "bit_high1", "bit_high0", "bit_low2", "bit_low1", "bit_low0",
]
SINGLE_CONTROLS = ["ladder_reset", "trim2", "trim1", "trim0", "trim2_b", "trim1_b", "trim0_b"]
CONTROL_TRACKS = [name for net in CONTROLS for name in (net, net + "_b")] + SINGLE_CONTROLS

# vcm keeps the outputs off the control lines; references sit between the busy nets
DATA = ["vcm", "outp", "vrefp", "outn", "vrefn", "vinp", "vinn"]

# half nets that leave a half on the shared buses
HALF_PORTS = {
    "p": {"a": "ap", "out": "outp", "opposite": "outn", "vin": "vinp",
          "high": "vrefp", "low": "vrefn", "step": "vrefn", "vcm": "vcm"},
    "n": {"a": "an", "out": "outn", "opposite": "outp", "vin": "vinn",
          "high": "vrefn", "low": "vrefp", "step": "vrefp", "vcm": "vcm"},
}

# top plates, and the trim plates that join n0 when off, never run beside a driven plate
SENSITIVE = {"a", "cs1_right", "cs7_right", "n0", "n1", "trim_plate0", "trim_plate1", "trim_plate2"}

# array bus of a half: node A's group, n0's group and the driven plates, vss between the groups; the trim
# tracks run in the order of bits 2, 1 and 0, so that only trim 0's exit crosses another bit's track
ARRAY_BUS = ["vss", "a", "vss", "cs7_right", "cs1_right", "vss", "n0", "vss", "trim_plate2", "vss", "trim_plate1", "vss",
             "trim_plate0", "vss", "cs7_left", "cs1_left", "cf_far", "vss", "plate2", "plate1", "plate0", "vcm", "ladder_reset",
             "vss"]

# The plates that move while node A holds a charge run on Metal2 under a Metal3 vss plate, so that the node A,
# n0 and top plate columns crossing the bus on Metal4 see the plate, not the tracks.
MOVING_BUS = ["cs7_left", "cs1_left", "cf_far"]

# Cs's top plates float from the end of a residue sample to the transfer, so the ladder's columns that cross the
# bus to n0, the trim plates and plates 0 and 1 must see vss, not their tracks: they run under a plate too.
QUIET_BUS = ["cs7_right", "cs1_right"]
COVERED = MOVING_BUS + QUIET_BUS
BUS_PITCH = 1.0

# units of a half, column and row from the array centre; column +1 faces the other half
ARRAY = {
    (-2, 2): "cs7", (-1, 2): "cs7", (0, 2): "bit2", (1, 2): "cs7", (2, 2): "cs7",
    (-2, 1): "cs7", (-1, 1): "cf", (0, 1): "s1", (1, 1): "cs1", (2, 1): "cs7",
    (-2, 0): "cs7", (-1, 0): "s2", (0, 0): "bit1", (1, 0): "s2", (2, 0): "cs7",
    (-2, -1): "cs7", (-1, -1): "cs1", (0, -1): "s1", (1, -1): "cf", (2, -1): "cs7",
    (-2, -2): "cs7", (-1, -2): "cs7", (0, -2): "bit0", (1, -2): "cs7", (2, -2): "cs7",
}

# switch row of a half, outer end first: size, control, array-side net, other net
ROW = [
    ("large", "cs_to_residue", "cs7_left", "opposite"),
    ("large", "cs7_left_vcm", "cs7_left", "vcm"),
    ("medium", "cf_to_out", "cf_far", "out"),
    ("medium", "cf_to_vcm", "cf_far", "vcm"),
    ("medium", "cs1_to_in", "cs1_left", "vin"),
    ("medium", "cs1_left_vcm", "cs1_left", "vcm"),
    ("medium", "cs1_to_ref", "cs1_left", "step"),
    ("medium", "cs_to_residue", "cs1_left", "opposite"),
    ("medium", "bit_high1", "plate1", "high"),
    ("medium", "bit_low1", "plate1", "low"),
    ("medium", "bit_high0", "plate0", "high"),
    ("medium", "bit_low0", "plate0", "low"),
    ("pass", None, None, None),
    ("nmos", "ladder_reset", "n0", "vcm"),
    ("trim", "trim0", "trim_plate0", "vcm"),
    ("trim", "trim0_b", "trim_plate0", "n0"),
    ("trim", "trim1", "trim_plate1", "vcm"),
    ("trim", "trim1_b", "trim_plate1", "n0"),
    # trim 2's off switch first, so that its n0 column stands between trim 1's and trim 2's plate columns
    ("trim", "trim2_b", "trim_plate2", "n0"),
    ("trim", "trim2", "trim_plate2", "vcm"),
    ("shield", None, None, None),
    ("large", "unity", "a", "out"),
    ("small", "cs1_to_a", "cs1_right", "a"),
    ("small", "cs7_to_a", "cs7_right", "a"),
    ("small", "cs1_to_vcm", "cs1_right", "vcm"),
    ("small", "cs7_to_vcm", "cs7_right", "vcm"),
    ("shield", None, None, None),
    ("medium", "bit_high2", "plate2", "high"),
    ("medium", "bit_low2", "plate2", "low"),
]

# heights from the array centre (um)
TRIM_ROW1 = -3 * PITCH - 8.8
TRIM_ROW2 = TRIM_ROW1 - 5.0
TRIM_EXIT = TRIM_ROW2 - 2.8
BUS_TOP = TRIM_EXIT - 1.8
BUS_BOTTOM = BUS_TOP - (len(ARRAY_BUS) - 1) * BUS_PITCH
NTAP = BUS_BOTTOM - 1.5
PMOS_ROW = NTAP - 3.6
NMOS_ROW = PMOS_ROW - 2.0
PTAP = NMOS_ROW - 2.8
STACK_UP = PMOS_ROW + 3.0
STACK_DOWN = NMOS_ROW - 1.8
CONTROL_TOP = PTAP - 1.5
DATA_TOP = CONTROL_TOP - len(CONTROL_TRACKS) * CONTROL_PITCH - 2.0


def channel(k, t=0):
    """Centre of the channel between columns (or rows) k and k + 1, moved by t tracks."""
    return (k + 0.5) * PITCH + t * TRACK


def cell_name(kind, w, l):
    return f"{kind}_w{w:g}_l{l:g}".replace(".", "p")


def control_track(net):
    return CONTROL_TOP - CONTROL_TRACKS.index(net) * CONTROL_PITCH


def data_track(net):
    return DATA_TOP - DATA.index(net) * DATA_PITCH


def bus_track(net):
    return BUS_TOP - ARRAY_BUS.index(net) * BUS_PITCH


def mos_geometry(cell):
    """Source, drain and gate centres and the width of a kit MOS cell, from its drawn layers."""
    metal = sorted(p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYERS["m1"])
    poly = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYERS["poly"]][0]
    active = max((p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYERS["activ"]),
                 key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    return {
        "source": (metal[0][0][0] + metal[0][1][0]) / 2,
        "drain": (metal[-1][0][0] + metal[-1][1][0]) / 2,
        "gate": (poly[0][0] + poly[1][0]) / 2,
        "poly": (poly[0][0], poly[1][0]),
        "w": active[1][1] - active[0][1],
    }


class Half:
    """Draws one half in its own frame: array centre at 0, +x towards the other half."""

    def __init__(self, top, devices, side, ports):
        self.top, self.devices, self.side, self.ports = top, devices, side, ports
        self.verticals = []
        self.bus = {}
        self.data = {}

    def gx(self, x):
        return self.side * (HALF_OFFSET - x)

    def rect(self, layer, x0, y0, x1, y1):
        a, b = sorted((self.gx(x0), self.gx(x1)))
        y0, y1 = sorted((y0, y1))
        self.top.add(gdstk.rectangle((a, y0), (b, y1), layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))

    def box(self, layer, x, y, w, h=None):
        h = w if h is None else h
        self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def place(self, name, x, y):
        cell = self.devices[name]
        if self.side < 0:
            self.top.add(gdstk.Reference(cell, (self.gx(x), y)))
        else:
            self.top.add(gdstk.Reference(cell, (self.gx(x), y), rotation=math.pi, x_reflection=True))

    def stack(self, x, y, low, high):
        layers = STACK[STACK.index(low):STACK.index(high) + 1]
        for layer in layers:
            if layer in CUT:
                self.box(layer, x, y, CUT[layer])
            else:
                size = PAD[layer] if layer != "m5" or "tv1" in layers else 0.4
                self.box(layer, x, y, size)

    def wire(self, layer, points, width=None):
        width = WIRE[layer] if width is None else width
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.rect(layer, min(x0, x1) - width / 2, min(y0, y1) - width / 2,
                      max(x0, x1) + width / 2, max(y0, y1) + width / 2)

    def route(self, points):
        """Horizontal runs on Metal3, vertical runs on Metal4, Via3 at every corner."""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.wire("m3" if y0 == y1 else "m4", [(x0, y0), (x1, y1)])
        for x, y in points:
            self.stack(x, y, "m3", "m4")

    def exit(self, net, points):
        """A route that ends in a vertical run down to the net's track of the array bus."""
        x, _ = points[-1]
        self.route(points + [(x, bus_track(net))])
        if net in COVERED:
            self.stack(x, bus_track(net), "m2", "m3")
        self.join(net, x)

    def join(self, net, x):
        self.bus.setdefault(net, []).append(x)
        self.verticals.append((x, net in SENSITIVE))

    # plates
    def unit(self, i, j, width=UNIT_WIDTH):
        return i * PITCH, j * PITCH, width

    def plate_half(self, unit, layer):
        _, _, width = unit
        name = cell_name("cmim", width, width)
        shapes = [p.bounding_box() for p in self.devices[name].polygons if (p.layer, p.datatype) == LAYERS[layer]]
        return max(box[1][0] for box in shapes) - width / 2

    def plate_edge(self, unit, layer, x, y):
        """The point of a unit's plate edge facing (x, y), and whether that edge is vertical."""
        cx, cy, _ = unit
        half = self.plate_half(unit, layer)
        if abs(x - cx) > abs(y - cy):
            return (cx + math.copysign(half, x - cx), y), "h"
        return (x, cy + math.copysign(half, y - cy)), "v"

    def tab(self, unit, plate, x, y, low="m3"):
        """Connects a plate to a via stack at (x, y) in the channel beside it."""
        layer = "m5" if plate == "bottom" else "tm1"
        (ex, ey), direction = self.plate_edge(unit, layer, x, y)
        size, reach = (0.6, 0.2) if layer == "m5" else (PAD["tm1"], PAD["tm1"] / 2)
        if direction == "h":
            self.rect(layer, ex, y - size / 2, x + math.copysign(reach, x - ex), y + size / 2)
        else:
            self.rect(layer, x - size / 2, ey, x + size / 2, y + math.copysign(reach, y - ey))
        self.stack(x, y, low, layer)

    def bridge(self, layer, a, b, offset=0.0, width=3.0):
        """Joins the plates of two neighbouring units across the channel."""
        (ax, ay, _), (bx, by, _) = a, b
        if ay == by:
            (x0, _), _ = self.plate_edge(a, layer, bx, ay)
            (x1, _), _ = self.plate_edge(b, layer, ax, by)
            self.rect(layer, x0, ay + offset - width / 2, x1, ay + offset + width / 2)
        else:
            (_, y0), _ = self.plate_edge(a, layer, ax, by)
            (_, y1), _ = self.plate_edge(b, layer, bx, ay)
            self.rect(layer, ax + offset - width / 2, y0, ax + offset + width / 2, y1)

    def draw(self):
        self.draw_array()
        self.draw_dummies()
        self.draw_node_a()
        self.draw_channel_shields()
        self.draw_plate_shields()
        self.draw_ladder()
        self.draw_sampling()
        self.draw_trim()
        self.draw_row()
        self.draw_bus()

    def draw_array(self):
        for (i, j), kind in ARRAY.items():
            width = {"s2": S2_WIDTH, "bit2": BIT2_WIDTH}.get(kind, UNIT_WIDTH)
            self.place(cell_name("cmim", width, width), i * PITCH - width / 2, j * PITCH - width / 2)
        self.place(cell_name("cmim", TERM_WIDTH, TERM_WIDTH), -TERM_WIDTH / 2, -3 * PITCH - TERM_WIDTH / 2)

    def draw_dummies(self):
        ring = [(i, j) for i in range(-3, 4) for j in range(-3, 4) if max(abs(i), abs(j)) == 3]
        sites = [site for site in ring if site != (0, -3)]
        for i, j in sites:
            self.place(cell_name("cmim", UNIT_WIDTH, UNIT_WIDTH), i * PITCH - UNIT_WIDTH / 2, j * PITCH - UNIT_WIDTH / 2)

            # top plate shorted to its own bottom plate on a side that carries no wire
            unit = self.unit(i, j)
            if abs(j) == 3:
                x, y = i * PITCH, j * PITCH + math.copysign(PITCH / 2, j)
            else:
                x, y = i * PITCH - 3.0, j * PITCH + PITCH / 2
            self.tab(unit, "top", x, y, low="m5")
            self.tab(unit, "bottom", x, y, low="m5")

        # the ring's bottom plates tie to vss
        for i, j in sites:
            for di, dj in ((1, 0), (0, 1)):
                if (i + di, j + dj) in sites:
                    self.bridge("m5", self.unit(i, j), self.unit(i + di, j + dj), offset=3.0)
        x, y = -3 * PITCH - 3.0, -3 * PITCH - PITCH / 2
        self.tab(self.unit(-3, -3), "bottom", x, y)
        self.route([(x, y), (x, BUS_TOP)])
        self.stack(x, BUS_TOP, "m3", "m4")

    def draw_node_a(self):
        """Node A: each Cf joins its S2 unit across the row channel, bit 2 joins them on Metal3, and one
        drop runs down the channel right of the centre column, between vss lines where Cs plates face it."""
        drop = channel(0)

        # Cf to the S2 unit beside it, on the unit's inner side
        for i, j in ((-1, 1), (1, -1)):
            x, y = i * (PITCH - 3.0), channel(0) if j > 0 else channel(-1)
            self.tab(self.unit(i, j), "top", x, y, low="m5")
            self.tab(self.unit(i, 0, S2_WIDTH), "bottom", x, y, low="m5")

        # the left S2 up its inner channel and bit 2 over the centre column to the drop
        y = channel(1)
        self.tab(self.unit(-1, 0, S2_WIDTH), "bottom", channel(-1), 3.5)
        self.tab(self.unit(0, 2, BIT2_WIDTH), "top", -3.5, y)
        self.tab(self.unit(1, 0, S2_WIDTH), "bottom", drop, -3.5, low="m4")
        self.exit("a", [(channel(-1), 3.5), (channel(-1), y), (drop, y)])

        # vss beside the drop, from the centre column down to the bus
        x = drop + 1.5
        self.wire("m4", [(x, y - 1.5), (x, BUS_TOP)], 0.4)
        self.stack(x, BUS_TOP, "m3", "m4")

    def draw_channel_shields(self):
        """Metal5 vss strips in the channels where an S1 or S2 unit faces a Cs1, Cs7 or Cf unit."""
        # The strips keep 0.7 um from the plates (M5.f) and leave row 0 open under n1's bridges.
        rim = UNIT_WIDTH / 2 + 0.6
        edge = 3 * PITCH - rim

        # beside the centre column: up to the top dummies, down to the bottom dummy and the n1 reset's tie
        for k in (-1, 0):
            x0, x1 = channel(k) - 1.8, channel(k) + 1.8
            self.rect("m5", x0, 5.0, x1, edge + 0.8)
            self.rect("m5", min(x0, 0.0), edge - 0.8, max(x1, 0.0), edge + 0.8)
        x0, x1 = channel(0) - 1.8, channel(0) + 1.8
        self.rect("m5", x0, -5.0, x1, -edge - 0.8)
        self.rect("m5", x0, -edge - 0.8, PITCH, -edge + 0.8)
        self.stack(channel(0) + 1.5, -2 * PITCH, "m4", "m5")
        x0, x1 = channel(-1) - 1.8, channel(-1) + 1.8
        self.rect("m5", x0, -PITCH - rim - 0.5, x1, -5.0)
        self.stack(channel(-1) + 0.32, -PITCH, "m1", "m5")

        # the S2 bottom plates face a Cs7 unit on the outer side and a Cs1 unit across the row channel
        for side in (-1, 1):
            x = side * (2 * PITCH - rim - 1.1)
            y = side * (PITCH - rim - 1.1)
            self.rect("m5", x - 0.4, -y, x + 0.4, y)
            self.rect("m5", side * (PITCH / 2 - 1.8), y - 0.4, x, y + 0.4)

        # the right one reaches the ring's bridge below the array
        x = 2 * PITCH - rim - 1.1
        self.rect("m5", x - 0.4, -3 * PITCH + 3.0, x + 0.4, -PITCH + rim + 1.1)

    def draw_plate_shields(self):
        """TopMetal1 vss strips where a Cs top plate faces a top plate of n1 or n0 across a channel."""
        # The strips keep the minimum TopMetal1 space from the Cs plate, so that n1 and n0 see them as far
        # off as the channel allows; each stands on a Metal5 vss strip through TopVia1.
        near = UNIT_WIDTH / 2 + 0.05 + 1.64
        inner, outer = PITCH - near - 1.64, PITCH - near
        wall = 2 * PITCH - near
        for side in (-1, 1):
            def strip(x0, y0, x1, y1, vias):
                self.rect("tm1", side * x0, side * y0, side * x1, side * y1)
                for x, y in vias:
                    self.stack(side * x, side * y, "m5", "tm1")

            # Cs1 against S1 and S2
            middle = (inner + outer) / 2
            strip(inner, inner, outer, PITCH + near - 0.64, [(middle, middle), (middle, PITCH)])
            strip(inner, inner, PITCH + near - 0.64, outer, [])

            # Cs7 against the S2 unit on the outer side
            strip(wall - 1.64, -near + 0.34, wall, near - 0.34, [(wall - 0.82, 0.0)])
            self.rect("m5", side * (wall - 1.13), -0.31, side * (2 * PITCH - UNIT_WIDTH / 2 - 1.3), 0.31)

        # Cs7 against bit0 on both sides
        for side in (-1, 1):
            x0, x1 = side * inner, side * outer
            self.rect("tm1", x0, -2 * PITCH - near + 0.34, x1, -2 * PITCH + near - 0.34)
        self.stack((inner + outer) / 2, -2 * PITCH - 3.0, "m5", "tm1")
        self.stack(-(inner + outer) / 2, -2 * PITCH + 6.4, "m5", "tm1")
        self.rect("m5", channel(-1) - 1.8, -2 * PITCH + 3.6, channel(-1) + 1.8, -PITCH - UNIT_WIDTH / 2 - 1.1)

    def draw_ladder(self):
        bit1, bit0, term = self.unit(0, 0), self.unit(0, -2), (0.0, -3 * PITCH, TERM_WIDTH)

        # n1: the centre cross, bridged on the top plate metal
        for neighbour in ((-1, 0), (1, 0)):
            self.bridge("tm1", bit1, self.unit(*neighbour, S2_WIDTH))
        for neighbour in ((0, -1), (0, 1)):
            self.bridge("tm1", bit1, self.unit(*neighbour))

        # n1 reset under its bridge to the outer S2
        x0 = channel(-1)
        self.stack(x0, 0.0, "m1", "tm1")
        self.reset_switch(x0, 0.0)

        # plate1 from the centre and plate0 from bit0 down the channel beside them
        self.tab(bit1, "bottom", channel(-1, 2), -4.0)
        self.exit("plate1", [(channel(-1, 2), -4.0)])
        self.tab(bit0, "bottom", channel(-1, -1), -2 * PITCH + 2.0)
        self.exit("plate0", [(channel(-1, -1), -2 * PITCH + 2.0)])

        # bit2's bottom plate over its top edge to the inner side, then down under the dummies' vss plates,
        # away from the Cs left-plate and Cf far-plate columns of the channel beside them
        y = channel(2)
        self.tab(self.unit(0, 2, BIT2_WIDTH), "bottom", 3.5, y)
        self.exit("plate2", [(3.5, y), (3 * PITCH - 4.1, y)])

        # a Metal5 vss cover over that route where it passes Cs7's top plates above row 2, and over the
        # channel beside column 2 down to the tab of Cs7's corner unit
        row = 2 * PITCH + BIT2_WIDTH / 2 + 1.32
        column = 2 * PITCH + UNIT_WIDTH / 2 + 1.3
        ring = 3 * PITCH - UNIT_WIDTH / 2 - 1.3
        self.rect("m5", 4.5, row, ring, ring)
        self.rect("m5", column, -2 * PITCH - 1.0, ring, ring)

        # n0: bit0 and the termination share a top plate bridge; the upper S1 reaches the lower one on
        # Metal2 under bit 1's plate, which keeps n0 out of the channels beside Cs1 and Cf
        self.bridge("tm1", bit0, term)
        x = 3.0
        self.tab(self.unit(0, 1), "bottom", x, channel(0), low="m2")
        self.tab(self.unit(0, -1), "bottom", x, channel(-1), low="m2")
        self.wire("m2", [(x, channel(0)), (x, channel(-1))])
        self.tab(self.unit(0, -1), "bottom", x, channel(-2), low="m5")
        self.tab(bit0, "top", x, channel(-2), low="m5")

        # termination bottom plate to vcm, beside the reset wires
        self.tab(term, "bottom", x0 - 1.63, -3 * PITCH, low="m2")

    def reset_switch(self, x, y):
        """The n1 reset: drain under the n1 via stack at (x, y), with its own substrate tie."""
        name = cell_name("nmos", *MINIMUM_NMOS)
        geometry = mos_geometry(self.devices[name])
        xo, yo = x - geometry["drain"], y - geometry["w"] / 2
        self.place(name, xo, yo)
        gate, y_gate = self.gate_contact(name, xo, yo, below=True, reach=0.8)
        self.stack(gate, y_gate, "m1", "m2")
        self.rect("tgo", xo - 0.27, yo - 1.3, xo + 1.4, yo + geometry["w"] + 0.52)
        source = xo + geometry["source"]
        self.box("m1", source, y, 0.3)
        self.stack(source, y, "m1", "m2")

        # vcm, gate and substrate tie down the channel to the bus
        x_vcm = x - 1.63
        self.wire("m2", [(source, y), (x_vcm, y)])
        self.descend(x_vcm, y, "vcm")
        self.descend(gate, y_gate, "ladder_reset")
        x_tie, y_tie = x + 0.32, yo - 2.0
        self.substrate_tie(x_tie - 0.5, x_tie + 0.5, y_tie)
        self.wire("m1", [(x_tie, y_tie), (x_tie, BUS_TOP)])
        self.stack(x_tie, BUS_TOP, "m1", "m3")
        self.verticals.append((x_tie, False))

    def descend(self, x, y, net):
        """A Metal2 run down to the net's track that steps under the covered groups on Metal1."""
        above = bus_track(QUIET_BUS[0]) + BUS_PITCH + 0.6
        below = bus_track(MOVING_BUS[-1]) - BUS_PITCH - 0.6
        self.wire("m2", [(x, y), (x, above)])
        self.stack(x, above, "m1", "m2")
        self.wire("m1", [(x, above), (x, below)])
        self.stack(x, below, "m1", "m2")
        self.wire("m2", [(x, below), (x, bus_track(net))])
        self.stack(x, bus_track(net), "m2", "m3")
        self.join(net, x)

    def gate_contact(self, name, xo, yo, below, reach=0.34):
        """Poly contact beyond the active, reach from its edge to the contact centre."""
        geometry = mos_geometry(self.devices[name])
        x0, x1 = xo + geometry["poly"][0], xo + geometry["poly"][1]
        gate = xo + geometry["gate"]
        y = yo - reach if below else yo + geometry["w"] + reach
        self.rect("poly", x0, y - 0.15, x1, y + 0.15)
        self.rect("poly", x0, min(y, yo), x1, max(y, yo + geometry["w"]))
        self.box("cont", gate, y, 0.16)
        self.box("m1", gate, y, 0.3)
        return gate, y

    def substrate_tie(self, x0, x1, y):
        self.rect("activ", x0, y - 0.15, x1, y + 0.15)
        self.rect("psd", x0 - 0.1, y - 0.25, x1 + 0.1, y + 0.25)
        self.rect("m1", x0, y - 0.15, x1, y + 0.15)
        count = int((x1 - x0 - 0.16) / 0.5) + 1
        for k in range(count):
            self.box("cont", x0 + 0.15 + k * 0.5, y, 0.16)

    def draw_sampling(self):
        left_group = [(-2, -2), (-2, -1), (-2, 0), (-2, 1), (-2, 2), (-1, -2)]
        right_group = [(2, -2), (2, -1), (2, 0), (2, 1), (2, 2)]

        # Cs7's outer ring, bridged on both plate metals away from each other
        for group in (left_group, right_group):
            for a in group:
                for b in group:
                    if (b[0] - a[0], b[1] - a[1]) in ((1, 0), (0, 1)):
                        self.bridge("tm1", self.unit(*a), self.unit(*b), offset=-3.5)
                        self.bridge("m5", self.unit(*a), self.unit(*b), offset=1.0)

        # the top row's inner Cs7 units bridge to their group like the rest of it
        for unit, other in (((-2, 2), (-1, 2)), ((1, 2), (2, 2))):
            self.bridge("tm1", self.unit(*unit), self.unit(*other), offset=-3.5)
            self.bridge("m5", self.unit(*unit), self.unit(*other), offset=1.0)

        # the bottom row: (1,-2) joins (2,-2) below the array; the top plates leave beside node A
        y_top, y_bottom = channel(-3, 2.5), channel(-3, -2.5)
        self.tab(self.unit(1, -2), "top", PITCH + 3.0, y_top)
        self.tab(self.unit(2, -2), "top", 2 * PITCH - 3.5, y_top)
        self.exit("cs7_right", [(PITCH + 3.0, y_top), (2 * PITCH - 3.5, y_top), (channel(1, 3), y_top)])
        self.tab(self.unit(1, -2), "bottom", PITCH + 1.0, y_bottom)
        self.tab(self.unit(2, -2), "bottom", 2 * PITCH - 1.5, y_bottom)
        self.route([(PITCH + 1.0, y_bottom), (2 * PITCH - 1.5, y_bottom)])
        self.tab(self.unit(2, -2), "bottom", channel(2, -2), -2 * PITCH - 2.0)
        self.exit("cs7_left", [(channel(2, -2), -2 * PITCH - 2.0)])
        self.tab(self.unit(-2, -2), "top", channel(-2, -2), -2 * PITCH + 4.0)
        self.exit("cs7_right", [(channel(-2, -2), -2 * PITCH + 4.0)])
        self.tab(self.unit(-2, -2), "bottom", channel(-3, 2), -2 * PITCH - 2.0)
        self.exit("cs7_left", [(channel(-3, 2), -2 * PITCH - 2.0)])

        # Cs1: top plates down the sensitive channels, bottom plates down the driven ones
        y = channel(1, -2.5)
        self.tab(self.unit(1, 1), "top", PITCH + 2.0, y)
        self.exit("cs1_right", [(PITCH + 2.0, y), (channel(1, -3), y)])
        y = channel(1, -1.5)
        self.tab(self.unit(1, 1), "bottom", PITCH + 6.5, y)
        self.exit("cs1_left", [(PITCH + 6.5, y), (channel(2, 1), y)])
        self.tab(self.unit(-1, -1), "top", channel(-2, 2), -PITCH)
        self.exit("cs1_right", [(channel(-2, 2), -PITCH)])
        y = channel(-2, -1)
        self.tab(self.unit(-1, -1), "bottom", -PITCH - 3.5, y)
        self.exit("cs1_left", [(-PITCH - 3.5, y), (channel(-3, -2), y)])

        # Cf's far plates, each out along a row channel
        y = channel(0, 0)
        self.tab(self.unit(-1, 1), "bottom", -PITCH - 3.0, y)
        self.exit("cf_far", [(-PITCH - 3.0, y), (channel(-3, 0), y)])
        y = channel(-2, 0)
        self.tab(self.unit(1, -1), "bottom", PITCH + 3.0, y)
        self.exit("cf_far", [(PITCH + 3.0, y), (channel(2, 2), y)])

    def draw_trim(self):
        """Trim capacitors under the termination: the trim1 pair and trim0, then the trim2 pair."""
        # Plates of different bits keep at least 1.7 um apart under the n0 top plate metal, so that no bit's
        # plate couples to another's: such a coupling adds to a code once one bit is on and the other
        # off, and makes the steps uneven.
        rows = [(TRIM_ROW1, [(-4.4, TRIM1_WIDTH), (-1.6, TRIM1_WIDTH), (3.4, TRIM0_WIDTH)]),
                (TRIM_ROW2, [(-1.5, TRIM2_WIDTH), (1.5, TRIM2_WIDTH)])]
        for y, units in rows:
            for x, width in units:
                self.place(cell_name("cmim", width, width), x - width / 2, y - width / 2)
            # the joining strip stands past the capacitors' edges, so that it leaves no notch beside them (MIM.e)
            half = max(width for _, width in units) / 2 + 0.2
            self.rect("tm1", units[0][0] - 0.82, y - half, units[-1][0] + 0.82, y + half)
        self.rect("m5", -4.4, TRIM_ROW1 - 0.3, -1.6, TRIM_ROW1 + 0.3)
        self.rect("m5", -1.5, TRIM_ROW2 - 0.3, 1.5, TRIM_ROW2 + 0.3)

        # n0 joins the termination and both rows, then drops to the bus
        x_n0 = 0.9
        term = (0.0, -3 * PITCH, TERM_WIDTH)
        top = -3 * PITCH - self.plate_half(term, "tm1")
        self.rect("tm1", x_n0 - 0.82, top + 0.1, x_n0 + 0.82, TRIM_EXIT - 0.5)
        self.stack(x_n0, TRIM_EXIT, "m3", "tm1")
        self.exit("n0", [(x_n0, TRIM_EXIT)])

        # n0 on Metal5 between the rows and between trim1 and trim0 keeps each bit's plates from the others
        y = (TRIM_ROW1 + TRIM_ROW2) / 2
        self.rect("m5", -6.0, y - 0.3, 5.0, y + 0.3)
        self.rect("m5", x_n0 - 0.3, y, x_n0 + 0.3, TRIM_ROW1 + 1.3)
        self.stack(x_n0, y, "m5", "tm1")

        # bottom plates to their switches
        for net, x_tab, x, y in (("trim_plate1", -4.4 - TRIM1_WIDTH / 2 - 0.6, -6.93, TRIM_ROW1),
                                 ("trim_plate0", 3.4 + TRIM0_WIDTH / 2 + 0.6, 6.93, TRIM_ROW1)):
            self.rect("m5", min(x_tab, x), y - 0.3, max(x_tab, x), y + 0.3)
            self.stack(x, y, "m3", "m5")
            self.exit(net, [(x, y)])

        # vss between trim_plate1 and plate1's column, and between trim_plate0 and node A's drop
        # each ties to the vss track below the plate's own, its via set off from plate1's column
        for x, tie, net in ((-7.5, -7.2, "trim_plate1"), (8.1, 8.1, "trim_plate0")):
            below = bus_track(net) - BUS_PITCH
            self.wire("m4", [(x, TRIM_ROW1 + 1.0), (x, below), (tie, below)])
            self.stack(tie, below, "m3", "m4")
            self.verticals.append((x, True))

        x = -1.5
        self.rect("m5", x - 0.3, TRIM_ROW2 - TRIM2_WIDTH / 2 - 0.6, x + 0.3, TRIM_EXIT)
        self.stack(x, TRIM_EXIT, "m3", "m5")
        self.exit("trim_plate2", [(x, TRIM_EXIT)])

    def draw_row(self):
        x = -3.5 * PITCH + 2.5
        for size, control, near, far in ROW:
            if size == "pass":
                columns = [(x, "vcm"), (x + 1.6, "ladder_reset")]
            elif size == "shield":
                columns = [(x, "vss")]
            else:
                columns = [(x - 0.55, far), (x + near_column(control), near)]
            while self.collides(columns):
                x += 0.2
                columns = [(c + 0.2, net) for c, net in columns]
            if size == "pass":
                self.pass_through(x)
            elif size == "shield":
                self.shield_column(x)
            elif size == "nmos":
                self.switch(x, control, None, near, far, MINIMUM_NMOS, None)
            else:
                nmos, pmos = SWITCHES[size]
                self.switch(x, control, complement(control), near, far, nmos, pmos)
            for c, net in columns:
                if up(net):
                    self.verticals.append((c, net in SENSITIVE))
            x += SLOT_PITCH

    def collides(self, columns):
        """Vertical runs keep 0.8 um apart, and a sensitive run 2.5 um from a driven one."""
        for c, net in columns:
            if not up(net):
                continue
            for other, sensitive in self.verticals:
                gap = 0.8 if sensitive == (net in SENSITIVE) else 2.5
                if abs(c - other) < gap:
                    return True
        return False

    def shield_column(self, x):
        """A Metal4 vss column between the ladder's switch columns and those of Cs's top plates, up to the
        vss track under the quiet group and tied to every vss track it crosses."""
        top = bus_track(QUIET_BUS[-1]) - BUS_PITCH
        self.wire("m4", [(x, STACK_UP - 0.2), (x, top)])
        for k, net in enumerate(ARRAY_BUS):
            y = BUS_TOP - k * BUS_PITCH
            if net == "vss" and y <= top:
                self.stack(x, y, "m3", "m4")

    def pass_through(self, x):
        """vcm and ladder_reset of the array cross the switch row here."""
        self.wire("m4", [(x, bus_track("vcm")), (x, STACK_DOWN)])
        self.stack(x, bus_track("vcm"), "m3", "m4")
        self.bus["vcm"].append(x)
        self.data_drop(x, STACK_DOWN, "vcm")
        self.wire("m4", [(x + 1.6, bus_track("ladder_reset")), (x + 1.6, control_track("ladder_reset"))])
        self.stack(x + 1.6, bus_track("ladder_reset"), "m3", "m4")
        self.stack(x + 1.6, control_track("ladder_reset"), "m2", "m4")
        self.bus["ladder_reset"].append(x + 1.6)

    def switch(self, x, on, on_b, near, far, nmos, pmos):
        """A transmission gate (or a lone nmos) with its pmos above; terminals leave at the sides."""
        devices = [("nmos", nmos, NMOS_ROW - nmos[0], True, on)]
        if pmos is not None:
            devices.append(("pmos", pmos, PMOS_ROW, False, on_b))
        for kind, size, y, below, control in devices:
            name = cell_name(kind, *size)
            geometry = mos_geometry(self.devices[name])
            self.place(name, x, y)
            w = geometry["w"]
            jog = (y + w - 0.3, y + w) if kind == "nmos" else (y, y + 0.3)
            self.rect("m1", x - 0.7, jog[0], x + geometry["source"] + 0.08, jog[1])
            self.rect("m1", x + geometry["drain"] - 0.08, jog[0], x + near_column(on) + 0.15, jog[1])

            # gate down to its control track; the pmos gate steps aside to pass the nmos
            gate, y_gate = self.gate_contact(name, x, y, below)
            x_gate, width = (gate, 0.3) if kind == "nmos" else (x + 1.13, 0.2)
            self.stack(gate, y_gate, "m1", "m2")
            self.wire("m2", [(gate, y_gate), (x_gate, y_gate)], PAD["m2"])
            self.stack(x_gate, y_gate, "m2", "m3")
            self.wire("m3", [(x_gate, y_gate), (x_gate, control_track(control))], width)
            self.stack(x_gate, control_track(control), "m2", "m3")

        # source and drain columns, up to the array bus or down to the data bus
        for xt, net in ((x - 0.55, far), (x + near_column(on), near)):
            y_stack = STACK_UP if up(net) else STACK_DOWN
            self.wire("m1", [(xt, NMOS_ROW - 0.15), (xt, y_stack)])
            if pmos is not None:
                self.wire("m1", [(xt, NMOS_ROW - 0.15), (xt, PMOS_ROW + 0.15)])
            self.stack(xt, y_stack, "m1", "m4")
            if up(net):
                self.wire("m4", [(xt, y_stack), (xt, bus_track(net))])
                self.stack(xt, bus_track(net), "m2" if net in COVERED else "m3", "m4")
                self.bus.setdefault(net, []).append(xt)
            else:
                self.data_drop(xt, y_stack, net)

    def data_drop(self, x, y, net):
        name = self.ports.get(net, net)
        self.wire("m4", [(x, y), (x, data_track(name))])
        self.stack(x, data_track(name), "m2", "m4")
        self.data.setdefault(name, []).append(self.gx(x))

    def draw_bus(self):
        for net, xs in self.bus.items():
            layer = "m2" if net in COVERED else "m3"
            self.wire(layer, [(min(xs), bus_track(net)), (max(xs), bus_track(net))])

        # a vss plate over each covered group, open only round each via of the group
        ends = (-3.5 * PITCH + 0.5, 3.5 * PITCH - 0.5)
        for group in (QUIET_BUS, MOVING_BUS):
            top = bus_track(group[0]) + BUS_PITCH + WIRE["m3"] / 2
            bottom = bus_track(group[-1]) - BUS_PITCH - WIRE["m3"] / 2
            plate = [gdstk.rectangle((self.gx(ends[0]), bottom), (self.gx(ends[1]), top))]
            # vias closer than 2 um share one opening, which leaves no narrow plate between them (M3.a)
            vias = sorted((x, bus_track(net)) for net in group for x in self.bus.get(net, []))
            clusters = []
            for x, y in vias:
                if clusters and x - clusters[-1][-1][0] < 2.0:
                    clusters[-1].append((x, y))
                else:
                    clusters.append([(x, y)])
            holes = []
            for cluster in clusters:
                xs, ys = [x for x, _ in cluster], [y for _, y in cluster]
                a, b = sorted((self.gx(min(xs) - 0.45), self.gx(max(xs) + 0.45)))
                holes.append(gdstk.rectangle((a, min(ys) - 0.45), (b, max(ys) + 0.45)))
            for shape in gdstk.boolean(plate, holes, "not", layer=LAYERS["m3"][0], datatype=LAYERS["m3"][1]):
                self.top.add(shape)

        # vss shields between the groups, tied to the substrate tie at both ends of the half
        ends = (-3.5 * PITCH + 0.5, 3.5 * PITCH - 0.5)
        shields = [BUS_TOP - k * BUS_PITCH for k, net in enumerate(ARRAY_BUS) if net == "vss"]
        for y in shields:
            self.wire("m3", [(ends[0], y), (ends[1], y)])
        for x in ends:
            self.wire("m4", [(x, BUS_TOP), (x, PTAP)])
            for y in shields:
                self.stack(x, y, "m3", "m4")
            self.stack(x, PTAP, "m1", "m4")


def complement(control):
    """The other line of a control pair; a trim's off switch takes trim_b on its nmos and trim on its pmos."""
    return control[:-2] if control.endswith("_b") else control + "_b"


def near_column(control):
    """Offset of a switch's array-side column; node A's column of the unity switch keeps clear of unity_b's gate line."""
    return 2.2 if control == "unity" else 1.7


def up(net):
    """Array-side nets rise to the array bus; the others drop to the data bus."""
    return net == "a" or net not in HALF_PORTS["p"]


def shared(top, halves, left, right):
    """Control and data buses, well, ties and port labels across both halves."""
    def rect(layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))

    def label(text, layer, x, y):
        top.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    for name in CONTROL_TRACKS:
        y = control_track(name)
        rect("m2", left, y - 0.15, right, y + 0.15)
        label(name, "m2", left + 0.5, y)

    # data tracks reach only as far as their switches
    for net in DATA:
        xs = [x for half in halves for x in half.data.get(net, [])]
        y = data_track(net)
        rect("m2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
        label(net, "m2", min(xs), y)

    # ladder_reset_b has no device in the core; it keeps a labelled stub
    y = DATA_TOP + 1.0
    rect("m2", left, y - 0.15, left + 2.0, y + 0.15)
    label("ladder_reset_b", "m2", left + 0.5, y)

    # vdd: the well tie over both pmos rows; vss: the substrate tie under both nmos rows
    rect("nwell", left, PMOS_ROW - 0.62, right, NTAP + 0.9)
    for y, kind, net in ((NTAP, "n", "vdd"), (PTAP, "p", "vss")):
        # the well tie keeps 0.62 um of well round it (NW.e1)
        x0, x1 = (left + 0.7, right - 0.7) if kind == "n" else (left, right)
        rect("activ", x0, y - 0.15, x1, y + 0.15)
        rect("m1", x0, y - 0.15, x1, y + 0.15)
        if kind == "p":
            rect("psd", x0 - 0.1, y - 0.25, x1 + 0.1, y + 0.25)
        x = x0 + 0.15
        while x < x1 - 0.15:
            rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            x += 0.5
        label(net, "m1", x0 + 0.5, y)
    rect("tgo", left - 0.6, PTAP - 0.6, right + 0.6, NTAP + 0.6)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pcells", default="build/gds/pcells")
    parser.add_argument("--out", default="build/gds/core.gds")
    args = parser.parse_args()

    library = gdstk.Library("core", unit=1e-6, precision=1e-9)
    devices = {}
    for path in sorted(pathlib.Path(args.pcells).glob("*.gds")):
        for cell in gdstk.read_gds(str(path)).cells:
            if cell.name not in devices:
                devices[cell.name] = cell
                library.add(cell)
    needed = [cell_name("cmim", w, w) for w in (UNIT_WIDTH, S2_WIDTH, BIT2_WIDTH, TERM_WIDTH, TRIM0_WIDTH, TRIM1_WIDTH, TRIM2_WIDTH)]
    missing = [name for name in needed if name not in devices]
    if missing:
        raise SystemExit(f"no device cell {', '.join(missing)} in {args.pcells}; run layout/pcells.py")
    top = gdstk.Cell("core")
    library.add(top)

    halves = []
    for side, ports in ((-1, HALF_PORTS["p"]), (1, HALF_PORTS["n"])):
        half = Half(top, devices, side, ports)
        half.draw()
        halves.append(half)
        top.add(gdstk.Label(ports["a"], (half.gx(0.0), 2 * PITCH), layer=TEXT["tm1"][0], texttype=TEXT["tm1"][1]))

    edge = HALF_OFFSET + 3.5 * PITCH
    shared(top, halves, -edge, edge)
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
