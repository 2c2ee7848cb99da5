import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Floorplan: M1 sits on the vss strap with the cascode, RL and the cascode cap stacked above it, so
# the 5 mA runs straight down from pk to vss. g enters on the left edge and pk leaves there. The
# mirror cap sits under the coupling cap in the middle column, and the sink sits on the vss strap
# under the follower on the right, next to the coupling cap, with out on the right edge. The logic
# of the duty-cycled mode has a row of its own over the vdd strap, with its ports on the top edge.
# No other net runs under the bottom plate of xcc, because every fF on sfg costs about 0.015 dB
# of gain. The lines from the logic row pass it on either side at half a micron or more.
#
# Resistances in the comments are hand estimates from Magic's typical values: Metal1 0.11 ohm/sq,
# Metal2 to Metal5 0.088 ohm/sq, TopMetal1 0.018 ohm/sq, 17 ohm a diffusion contact, 15 ohm a poly
# contact, 9 ohm a Via1 to Via4 and 2.2 ohm a TopVia1.

# DEVICE SIZES
INPUT_FINGERS = 100           # xm1
INPUT_ROWS = 5
FINGER = 1.6                  # xm1, xmb, the replica xm1r and xm2r and its dummies
LENGTH = 0.13
CASCODE_FINGERS = 64          # xm2
CASCODE_FINGER = 5.0
FOLLOWER_FINGERS = 32         # xmsf
FOLLOWER_FINGER = 5.0
SINK_FINGERS = 60             # xms
SINK_ROWS = 3
SINK_FINGER = 3.0             # xms, xmsd and their dummies
SINK_LENGTH = 0.5
MIRROR = ((0, (4,)), (2, (10,)), (4, (16,)))  # xmb: rows and first fingers of its pairs
REPLICA = (1, 6)              # fingers of xm1r and xm2r
DIODE_FINGERS = 1             # xmsd
INVERTER_P = 1.0
INVERTER_N = 0.5
PARK = 2.0                    # xmoff_b, xmoff_s
REPLICA_ROW = 2               # xm1r ends this row of M1, level with the middle pair of xmb
RL = (20.0, 5.0)              # rppd w, l
RCAS = (1.0, 2.6)             # rppd
RG = (0.5, 7.0)               # rhigh
RSF = (0.5, 15.0)             # rhigh
RR = (0.5, 10.0)              # rhigh
XCR = (3.0, 2.0)              # nmos w, l: gate capacitance on casg_r
CB = CASC = 20.0              # cmim sides
CM = 4.0
CC = 25.0
CS = 10.0
HEADER_FINGER = 6.25          # xmhf, as many fingers as the follower
SWITCH_FINGER = 5.0           # xmsw_n, xmsw_p
HOLD_SWITCH = 1.0             # xmsg_n, xmsg_p, xmrs
HOLD_FINGERS = 4              # xmsg_n, xmsg_p
CLAMP = 3.0                   # xmcl
LOGIC_P = 4.0                 # tallest fingers of the logic row
LOGIC_N = 2.0
LOGIC_STRAP = 2.0             # vss strap of the logic row
RDL = (0.5, 3.0)              # rhigh
CDL = 8.0

# WIRING
GAP = 0.55                    # active edge to bus, with the gate bar in between
INPUT_GAP = 0.8               # room for wide gate bars on M1
INPUT_REACH = (1.11, 0.29)    # M1's strips: three Via1 on the source side, one on the drain side
BUS = 1.2                     # buses between array rows, Metal2 to Metal4
D1_BUS = 1.6                  # between M1's top row and the cascode
CASCODE_GAP = 1.05            # room for a wide cascode gate bar
STRAP = 4.0                   # vdd and vss
COLLECTOR = 2.0               # vertical source, drain and supply collectors, Metal2 to Metal4
SOURCE_COLLECTOR = 4.0        # M1's source collector, Metal2 to Metal5
D1_COLLECTOR = 3.0            # M1's drain collector
GATE_SPINE = 0.6
INPUT_GATE_SPINE = 2.0
CASCODE_GATE_SPINE = 1.2
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "mim": (36, 0), "nwell": (31, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {  # cut between a metal and the next: size, space, space in large arrays, enclosure
    "m1": ("via1", 0.19, 0.22, 0.29, 0.05),
    "m2": ("via2", 0.19, 0.22, 0.29, 0.05),
    "m3": ("via3", 0.19, 0.22, 0.29, 0.05),
    "m4": ("via4", 0.19, 0.22, 0.29, 0.05),
    "m5": ("topvia1", 0.42, 0.42, 0.42, 0.42),
}

# DRAWING
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(layer[name]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def grid_of(span, size, space):
    return max(1, math.floor((span + space) / (size + space) + 1e-6))


# Via fields with room for two cuts each way are collected and cut on one lattice at the end, so
# fields that overlap, such as a bus running into its collector, share their cuts.
fields = {name: db.Region() for name, *_ in CUTS.values()}


def via(lower, x1, y1, x2, y2):
    """Fill a box with the cuts from one metal to the next, centred, at the kit's array spacing."""
    name, size, space, wide, margin = CUTS[lower]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    if min(x2 - x1, y2 - y1) - 2 * margin - size >= size + wide:
        fields[name].insert(db.Box(*(round(snap(value) * 1000) for value in (x1, y1, x2, y2))))
        return
    columns = grid_of(x2 - x1 - 2 * margin, size, space)
    rows = grid_of(y2 - y1 - 2 * margin, size, space)
    left = snap(x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap(y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space)
            rect(name, x, y, x + size, y + size)


def cut_fields():
    """Cut every collected via field on a lattice at the large-array pitch."""
    for name, size, space, wide, margin in CUTS.values():
        inner = fields[name].merged().sized(-round(margin * 1000))
        pitch, side = round((size + wide) * 1000), round(size * 1000)
        candidates = db.Region()
        for polygon in inner.each():
            box = polygon.bbox()
            for x in range(math.ceil(box.left / pitch) * pitch, box.right - side + 1, pitch):
                for y in range(math.ceil(box.bottom / pitch) * pitch, box.top - side + 1, pitch):
                    candidates.insert(db.Box(x, y, x + side, y + side))
        top.shapes(layer[name]).insert(candidates.inside(inner))


def stack(lower, upper, x1, y1, x2, y2):
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        rect(metal, x1, y1, x2, y2)
    for metal in METALS[first:last]:
        via(metal, x1, y1, x2, y2)


def label(name, metal, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, snap(x), snap(y)))


class Placed:
    """A PCell instance and its shapes in the top cell's coordinates."""

    def __init__(self, kind, params, x=0.0, y=0.0, rotation=0, mirror=False):
        cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.cell = cell
        self.trans = db.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))

    def boxes(self, name):
        found = []
        shapes = self.cell.begin_shapes_rec(layer[name])
        while not shapes.at_end():
            box = shapes.shape().dbbox().transformed(shapes.dtrans())
            found.append(box.transformed(self.trans))
            shapes.next()
        return found

    def box(self, name):
        box = db.DBox()
        for one in self.boxes(name):
            box += one
        return box


def microns(value):
    return f"{snap(value):.3f}u"


def mos(width, length, fingers):
    return {"w": microns(width * fingers), "l": microns(length), "ng": fingers}


# TRANSISTOR ROWS
class Row:
    """One nmos PCell with Metal2 strips and contacted gate bars.

    Even strips run to the near bus, odd ones to the far bus, unless strips says otherwise. A
    flipped row has its near side on top. A strip takes Via1 over the half of the finger toward its
    own bus, so the source and drain strips on Metal2 never run side by side.

    Each index in diodes starts a pair of fingers that is a diode of its own inside the row: the
    pair's shared drain strip turns up on Metal1 into a gate bar of its own on the far side, its
    gates get no contact on the near side, and the poly bars leave it out.

    A tail is a last finger with a gate of its own: its far gate bar is cut from the row's, it
    gets no contact on the near side, and its drain strip is left to the caller.
    """

    def __init__(self, x, y, finger, length, fingers, flip=False, strips=None, bars=("near", "far"),
                 bar_left=None, bar_right=None, ties=(), gaps=(GAP, GAP), diodes=(), reach=None, tail=False,
                 kind="nmos"):
        self.x, self.y, self.finger, self.length, self.fingers, self.flip = x, y, finger, length, fingers, flip
        self.gaps = dict(zip(("near", "far"), gaps))
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.30
        self.diodes = diodes
        Placed(kind, mos(finger, length, fingers), x, y + finger if flip else y, mirror=flip)

        # strips
        strips = list(strips or ["near" if k % 2 == 0 else "far" for k in range(fingers + 1)])
        for j in diodes:
            strips[j + 1] = "diode"
        if tail:
            strips[fingers] = None
        near_reach, far_reach = reach or ((finger - 0.2) / 2,) * 2
        for k, side in enumerate(strips):
            if side is None:
                continue
            left, right = self.strip(k)
            if side == "diode":
                rect("m1", left, self.at(finger - far_reach), right, self.at(finger + self.gaps["far"] - 0.07))
                continue
            low, high = (0, near_reach) if side == "near" else (finger - far_reach, finger)
            rect("m1", left, self.at(low), right, self.at(high))
            via("m1", left - 0.04, self.at(low), right + 0.04, self.at(high))
            if side == "near":
                rect("m2", left, self.at(-self.gaps["near"]), right, self.at(high))
            else:
                rect("m2", left, self.at(low), right, self.at(finger + self.gaps["far"]))

        # gate bars
        self.centres = [x + 0.34 + j * self.pitch + length / 2 for j in range(fingers)]
        paired = {i for j in diodes for i in (j, j + 1)}
        own = {fingers - 1} if tail else set()
        runs, run = [], []
        for j in range(fingers):
            if j in paired | own:
                runs, run = runs + [run] if run else runs, []
            else:
                run.append(j)
        runs += [run] if run else []
        left = self.centres[0] - 0.15 if bar_left is None else bar_left
        right = self.centres[-1] + 0.15 if bar_right is None else bar_right
        if tail:
            right = self.centres[-2] + 0.15
        for side in bars:
            spans = [(self.centres[r[0]] - 0.15, self.centres[r[-1]] + 0.15) for r in runs]
            if side == "far":
                spans += [(self.centres[j] - 0.15, self.centres[j + 1] + 0.15) for j in diodes]
                spans += [(self.centres[j] - 0.15, self.centres[j] + 0.15) for j in own]
            low, high = self.beyond(side, 0.1, 0.5)
            for span in spans:
                rect("poly", span[0], low, span[1], high)
            low, high = self.beyond(side, 0.27, 0.43)
            for j, centre in enumerate(self.centres):
                if side == "far" or j not in paired | own:
                    rect("cont", centre - 0.08, low, centre + 0.08, high)
            low, high = self.bar(side)
            if side == "near" or not (diodes or tail):
                rect("m1", left, low, right, high)
                continue
            for j in own:
                rect("m1", self.centres[j] - 0.15, low, self.centres[j] + 0.15, high)
            for r in runs:
                rect("m1", left if r[0] == 0 else self.centres[r[0]] - 0.15, low,
                     right if r[-1] == fingers - 1 else self.centres[r[-1]] + 0.15, high)
            for j in diodes:
                rect("m1", self.centres[j] - 0.15, low, self.centres[j + 1] + 0.15, high)
        for side, k in ties:
            centre = sum(self.beyond(side, 0.22, 0.48)) / 2
            left, right = self.strip(k)
            rect("via1", left + 0.01, centre - 0.095, right - 0.01, centre + 0.095)

    def at(self, local):
        return self.y + self.finger - local if self.flip else self.y + local

    def strip(self, k):
        return self.x + k * self.pitch + 0.045, self.x + k * self.pitch + 0.255

    def bus(self, side, width=BUS):
        inner = -self.gaps["near"] if side == "near" else self.finger + self.gaps["far"]
        outer = inner - width if side == "near" else inner + width
        return tuple(sorted((snap(self.at(inner)), snap(self.at(outer)))))

    def beyond(self, side, inner, outer):
        """The span from inner to outer past the active edge on one side."""
        if side == "near":
            return tuple(sorted((snap(self.at(-inner)), snap(self.at(-outer)))))
        return tuple(sorted((snap(self.at(self.finger + inner)), snap(self.at(self.finger + outer)))))

    def bar(self, side):
        return self.beyond(side, 0.22, self.gaps[side] - 0.07)


def array(x, y, finger, length, per_row, rows, bars=("near",), bar_left=None, gap=GAP, diodes=(), reach=None,
          tail=None, kind="nmos"):
    """Rows that share their buses, every other one flipped, with the source bus at the bottom.

    diodes maps a row to the diode pairs drawn in it, each as extra fingers, and tail names the row
    that ends in a tail finger.
    """
    pitch = finger + 2 * gap + BUS
    return [Row(x, y + r * pitch, finger, length, per_row + 2 * len(dict(diodes).get(r, ())) + (r == tail),
                r % 2 == 1, bars=bars, bar_left=bar_left, gaps=(gap, gap), diodes=dict(diodes).get(r, ()),
                reach=reach, tail=r == tail, kind=kind)
            for r in range(rows)]


def buses(rows, side):
    return sorted({row.bus(side) for row in rows})


def bus(x1, x2, span, upper="m4"):
    """A bus on Metal2 up to Metal4."""
    stack("m2", upper, x1, span[0], x2, span[1])


def tap(x1, y1, x2, y2):
    """A ptap1 whose Activ fills the box; returns its Metal1."""
    placed = Placed("ptap1", {"w": microns(x2 - x1), "l": microns(y2 - y1)}, x1, y1)
    return placed.box("m1")


def resistor(kind, size, x, y, rotation=0):
    """A straight rppd or rhigh, with its body starting at (x, y)."""
    return Placed(kind, {"w": microns(size[0]), "l": microns(size[1]), "b": "0"}, x, y, rotation)


def heads(placed):
    return sorted(placed.boxes("m1"), key=lambda box: box.bottom)


def mim(side, x, y):
    """A cmim with its MIM corner at (x, y)."""
    return Placed("cmim", {"w": microns(side), "l": microns(side)}, x, y)


def plate_pad(x1, y1, x2, y2, lower="m3"):
    """TopMetal1 down to a lower metal, clear of every MIM."""
    stack(lower, "m5", x1, y1, x2, y2)
    rect("tm1", x1, y1, x2, y2)
    via("m5", x1, y1, x2, y2)


def matched_row(x, y, finger, length, fingers, diode=True):
    """A device between two dummies, near side down.

    The device's sources and every strip and gate of the dummies go down to the near bus. The
    device's drains go up to the far bus, and a diode's tie to its gate bar there. Returns the
    three rows.
    """
    pitch = length + 0.38
    dummy = (["near", "near"], ("near",), [("near", 0), ("near", 1)])
    diode = (["near" if k % 2 == 0 else "far" for k in range(fingers + 1)], ("far",),
             [("far", k) for k in range(1, fingers + 1, 2)] if diode else [])
    placed = []
    for count, (strips, bars, ties) in ((1, dummy), (fingers, diode), (1, dummy)):
        placed.append(Row(x, y, finger, length, count, False, strips, bars, x, x + count * pitch + 0.3, ties))
        x += placed[-1].width + 0.3
    return placed


# LOGIC CELLS
# Every pin of the logic row is a Metal2 riser across the row, and every net a Metal3 track over it.
pins = {}


def pin(net, x):
    rect("m2", x - 0.15, vdd_top + 0.3, x + 0.15, logic_top - 0.3)
    pins.setdefault(net, []).append(x)


def join(net, x, low, high):
    """A gate's Metal1 from low to high, onto the pin at x."""
    rect("m1", x - 0.15, low, x + 0.15, high)
    middle = (low + high) / 2
    via("m1", x - 0.15, middle - 0.15, x + 0.15, middle + 0.15)
    pin(net, x)


def logic(x, inputs, output, p=None, n=None):
    """An inverter, a NAND whose first input's NMOS is next to the output, or a single device.

    p and n are a finger's width and the number of fingers. The first input's pin is at x - 0.35, and
    the cell ends at the returned x.
    """
    pitch = LENGTH + 0.38
    n_y = logic_top - GAP - n[0] if n else None
    if len(inputs) == 2:
        columns = []
        for left, p_strips, n_strips, bar in ((x, ["far", "near"], ["far", None], {"bar_left": x - 0.5}),
                                              (x + 1.5, ["near", "far"], [None, "near"], {"bar_right": x + 2.81})):
            columns.append((Row(left, logic_y, p[0], LENGTH, 1, strips=p_strips, bars=("far",), reach=(p[0],) * 2,
                                kind="pmos", **bar),
                            Row(left, n_y, n[0], LENGTH, 1, True, n_strips, ("far",), reach=(n[0],) * 2, **bar)))
        (p_a, n_a), (p_b, n_b) = columns
        rect("m1", n_a.strip(1)[0], n_y, n_b.strip(0)[1], n_y + n[0])
        for net, (p_row, n_row), at in zip(inputs, columns, (x - 0.35, x + 2.66)):
            join(net, at, p_row.bar("far")[0], n_row.bar("far")[1])
        first, out, right, end = p_a.strip(0)[0], x + 1.15, p_b.strip(1)[1], x + 2.81
    else:
        fingers = (p or n)[1]
        p_row = Row(x, logic_y, p[0], LENGTH, fingers, bars=("far",), bar_left=x - 0.5, reach=(p[0],) * 2,
                    kind="pmos") if p else None
        n_row = Row(x, n_y, n[0], LENGTH, fingers, True, bars=("far",), bar_left=x - 0.5,
                    reach=(n[0],) * 2) if n else None
        low = p_row.bar("far")[0] if p else n_row.bar("far")[0] - 0.6
        high = n_row.bar("far")[1] if n else p_row.bar("far")[1] + 0.6
        join(inputs[0], x - 0.35, low, high)
        first, right = x + pitch + 0.045, x + fingers * pitch + 0.855
        out = end = right - 0.15
    bottom = logic_y + p[0] + GAP - 0.1 if p else n_y - GAP - 1.0
    top = n_y - GAP + 0.1 if n else logic_y + p[0] + GAP + 1.0
    rect("m2", first, bottom, right, top)
    pin(output, out)
    return end + 0.15


output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds"
row_y = STRAP + GAP           # bottom rows sit on the vss strap, whose top is their source bus

# INPUT DEVICE
# M1 source, 4.9 mA: 58 strips of 4 contacts and 3 Via1 (about 8 ohm each, 0.14 ohm), the buses
# into the left collector and into a Metal4 and Metal5 strap down the middle of the array, 0.1 ohm,
# and the collectors into the vss strap, 0.05 ohm.
source_collector = (0.3, 0.3 + SOURCE_COLLECTOR)
input_gate_spine = (source_collector[1] + 0.3, source_collector[1] + 0.3 + INPUT_GATE_SPINE)
x1 = input_gate_spine[1] + 0.4
inputs = array(x1, STRAP + INPUT_GAP, FINGER, LENGTH, INPUT_FINGERS // INPUT_ROWS, INPUT_ROWS, ("near", "far"),
               input_gate_spine[0], INPUT_GAP, MIRROR, INPUT_REACH, REPLICA_ROW)
input_width = max(row.width for row in inputs)
input_right = x1 + input_width - 0.045
input_sources = buses(inputs, "near")[1:]
input_drains = buses(inputs, "far")[:-1]
d1 = (inputs[-1].bus("far")[0], inputs[-1].bus("far")[0] + D1_BUS)

for span in input_sources:
    bus(source_collector[0], input_right, span)
middle_strap = (x1 + input_width / 2 - 1.5, x1 + input_width / 2 + 1.5)
stack("m3", "m5", middle_strap[0], 0, middle_strap[1], STRAP)
stack("m4", "m5", middle_strap[0], STRAP, middle_strap[1], input_sources[-1][1])
stack("m3", "m5", source_collector[0], 1.2, middle_strap[1], STRAP)

# g enters on Metal1 to Metal3 through a window in the source collector, level with the middle rows
g_entry = (sum(input_drains[1]) / 2 - 1.3, sum(input_drains[1]) / 2 + 1.3)
stack("m2", "m5", source_collector[0], 0, source_collector[1], g_entry[0] - 0.4)
stack("m2", "m5", source_collector[0], g_entry[1] + 0.4, source_collector[1], input_sources[-1][1])
stack("m4", "m5", source_collector[0], g_entry[0] - 0.4, source_collector[1], g_entry[1] + 0.4)
for low, high in ((STRAP - 0.2, g_entry[0] - 0.4), (g_entry[1] + 0.4, input_sources[-1][1])):
    column_tap = tap(source_collector[0], low, source_collector[1], high)
    via("m1", column_tap.left, column_tap.bottom, column_tap.right, column_tap.top)

# M1 drain to the cascode, 4.9 mA: 50 strips of 4 contacts and one Via1 (about 14 ohm each,
# 0.28 ohm), the buses and the right collector into d1, 0.1 ohm.
drain_collector = (input_right + 0.445, input_right + 0.445 + D1_COLLECTOR)
for span in input_drains:
    bus(x1 + 0.045, drain_collector[1], span, "m3")
bus(*drain_collector, (input_drains[0][0], d1[1]))

# GATE
# g, label to the bars: 0.1 ohm of entry, up to 0.2 ohm of spine (Metal1 with Metal2 between the
# source buses), and per row two 0.5 um bars, 0.4 ohm, and 40 poly contacts, 0.4 ohm.
bar_spans = sorted(edge for row in inputs for side in ("near", "far") for edge in row.bar(side))
g_strap = (input_sources[-1][1] + 0.3, d1[1])
rect("m1", input_gate_spine[0], bar_spans[0], input_gate_spine[1], g_strap[1])
segments = [(STRAP + 0.3, input_sources[0][0] - 0.3)]
segments += [(below[1] + 0.3, above[0] - 0.3) for below, above in zip(input_sources, input_sources[1:])]
for low, high in segments:
    rect("m2", input_gate_spine[0], low, input_gate_spine[1], high)
    via("m1", input_gate_spine[0], low, input_gate_spine[1], high)
stack("m1", "m3", 0, g_entry[0], input_gate_spine[0] + 0.6, g_entry[1])
rect("m1", 0, g_entry[0], input_gate_spine[1], g_entry[1])

# xcm on the top of the spine. Its pad has 50 cuts a level and 12 TopVia1, 0.7 ohm, because
# resistance in series with xcm costs noise figure as a loss at g.
cm = mim(CM, 0.9, g_strap[1] + 1.0)
cm_pad = (source_collector[0] + 2.2, g_strap[0], input_gate_spine[1], g_strap[1])
stack("m1", "m2", input_gate_spine[0], g_strap[0], input_gate_spine[1], g_strap[1])
plate_pad(*cm_pad, lower="m2")
rect("tm1", cm_pad[0], cm_pad[1], cm.box("tm1").right, cm.box("tm1").bottom + 1.0)
rect("m5", source_collector[0], input_sources[-1][1] - 1.0, source_collector[0] + 1.6, cm.box("m5").bottom + 0.1)

# MIRROR
# xmb's pairs sit in rows 0, 2 and 4 around the array's centre. Their gate and drain, iref_core,
# leave each row on Metal1 under its drain bus and gather in a Metal1 riser right of the array.
iref_core_bus = (drain_collector[1] + 2.2, drain_collector[1] + 3.0)
lines = []
for r, pairs in MIRROR:
    row = inputs[r]
    line = (row.at(FINGER + INPUT_GAP + 0.17), row.at(FINGER + INPUT_GAP + 0.67))
    for j in pairs:
        middle_strip = row.strip(j + 1)
        rect("m1", middle_strip[0] - 0.05, row.bar("far")[1], middle_strip[1] + 0.05, line[1])
        rect("m1", middle_strip[0] - 0.05, line[0], iref_core_bus[1], line[1])
    lines.append(line)
rect("m1", iref_core_bus[0], lines[0][0], iref_core_bus[1], lines[-1][1])
stack("m1", "m2", iref_core_bus[0], lines[0][0], iref_core_bus[1], d1[0] - 0.3)

rg = resistor("rhigh", RG, drain_collector[1] + 0.7, inputs[0].bar("near")[0] + 0.41)
rg_low, rg_high = heads(rg)
rect("m1", inputs[0].centres[-1], inputs[0].bar("near")[0], rg_low.right, inputs[0].bar("near")[1])
gr_pad = (rg_high.left - 0.1, rg_high.bottom - 0.1, rg_high.left + 0.5, rg_high.top + 0.1)
stack("m1", "m5", *gr_pad)

# CASCODE
# d1 strips into M2, 4.9 mA: 33 strips of 14 contacts and 6 Via1 (4 ohm each), 0.12 ohm, fed by
# the d1 bus on Metal2 and Metal3 under the whole cascode, about 0.15 ohm.
x2 = max(cm.box("m5").right + 0.5, input_gate_spine[1] + 0.4)
cascode_y = d1[1] + CASCODE_GAP
casg_riser = x2 + CASCODE_FINGERS * (LENGTH + 0.38) + 0.7
casg_riser = (casg_riser, casg_riser + CASCODE_GATE_SPINE)
cascode = Row(x2, cascode_y, CASCODE_FINGER, LENGTH, CASCODE_FINGERS, bars=("near",),
              bar_right=casg_riser[1], gaps=(CASCODE_GAP, GAP))
cascode_right = x2 + cascode.width - 0.045
bus(x1 + 0.045, cascode_right, d1, "m3")
d2 = cascode.bus("far")

# LOAD
# d2 strips into RL, 4.9 mA: 32 strips of 4 ohm, 0.13 ohm, the drain bus on Metal2 and Metal3
# into 47 Via1 under RL's head, 0.2 ohm, and the head's contact bar, 0.15 ohm.
load = resistor("rppd", RL, x2 + (cascode.width - RL[0]) / 2, d2[0] + 0.9)
load_bottom, load_top = heads(load)
stack("m2", "m3", x2 + 0.045, d2[0], cascode_right, d2[1])
via("m1", load_bottom.left + 0.3, load_bottom.bottom, load_bottom.right - 0.3, load_bottom.top)

# pk, RL's head to the left edge: the head's contact bar, 0.15 ohm, a bar on Metal2 to Metal4,
# 0.12 ohm, and the exit, 0.2 ohm.
pk = (load_top.bottom - 0.16, load_top.top + 1.1)
stack("m1", "m2", load_top.left, load_top.bottom, load_top.right, load_top.top)
stack("m2", "m4", 0, pk[0], load_top.right, pk[1])

# d2 up to the top plate of xcc: a pad of Metal2 to TopMetal1 along the last 8 um of the drain bus,
# 0.6 ohm with its 9 TopVia1.
d2_pad = (cascode_right - 8.0, d2[0] - 0.45, cascode_right, d2[1])
plate_pad(*d2_pad, lower="m2")
cc = mim(CC, casg_riser[1] + 4.0, STRAP + 1.2 + CB + 1.8)  # room on its left for the hold lines
rect("tm1", d2_pad[2] - 1.0, d2_pad[1], cc.box("tm1").left + 1.0, d2_pad[3])

# CASCODE GATE
# casg, M2's gate to xcasc above RL: a bar of 0.76 um fed from the right end, 2 ohm with its 64
# poly contacts, the riser on Metal1 to Metal4, 0.3 ohm, and the pad, 0.5 ohm. xrcas hangs from
# the vdd strap onto the pad, and the replica, beside the array on the vss strap, reaches the foot of the
# riser on Metal5.
casc = mim(CASC, casg_riser[0] - 1.2 - CASC, pk[1] + 1.2)
casc_pad = (casg_riser[0], casc.box("tm1").bottom + 0.4, casg_riser[1] + 0.5, casc.box("tm1").bottom + 5.4)
rect("m1", casg_riser[0], cascode.bar("near")[0], casg_riser[1], cascode.bar("near")[1])
casg_foot = cascode.bar("near")[0] - 2.0
stack("m1", "m4", casg_riser[0], casg_foot, casg_riser[1], casc_pad[1])
stack("m1", "m5", *casc_pad)
via("m5", *casc_pad)
rect("tm1", *casc_pad)
rect("tm1", casc.box("tm1").right - 1.0, casc_pad[1], casc_pad[2], casc_pad[3])
rcas = resistor("rppd", RCAS, casg_riser[0] + 0.2, casc_pad[3] - 0.2)
rcas_low, rcas_high = heads(rcas)

# bottom plate of xcasc down to that of xcm, across pk
rect("m5", cm.box("m5").left, cm.box("m5").top - 1.0, cm.box("m5").right, casc.box("m5").bottom + 1.0)
rect("m5", cm.box("m5").left, casc.box("m5").bottom, casc.box("m5").left + 1.0, casc.box("m5").bottom + 1.0)

# substrate tie at the cascode's right end, tied to the bottom plate of xcb
cb = mim(CB, casg_riser[1] + 3.4, STRAP + 1.2)
cascode_tap = tap(casg_riser[1] + 0.4, cascode_y + 0.3, casg_riser[1] + 1.2, d2[0] - 0.6)
stack("m1", "m5", cascode_tap.left, cascode_tap.bottom, cascode_tap.right, cascode_tap.top)
rect("m5", cascode_tap.left, cb.box("m5").top - 0.6, cascode_tap.right, cascode_tap.top)
rect("m5", cascode_tap.left, cb.box("m5").top - 0.6, cb.box("m5").left + 0.5, cb.box("m5").top)
# and one at its left end, tied to the bottom plate of xcm: with a tie at each end no part of the
# 33 um row is more than about 18 um from one (LU.b, 20 um from each part of the N+ active)
cascode_left_tap = tap(x2 - 1.3, cascode_y + 0.3, x2 - 0.5, d2[0] - 0.6)
stack("m1", "m5", cascode_left_tap.left, cascode_left_tap.bottom, cascode_left_tap.right, cascode_left_tap.top)
rect("m5", cm.box("m5").right - 0.5, cascode_left_tap.bottom, cascode_left_tap.right, cascode_left_tap.bottom + 0.6)

# IREF_CORE
# xmoff_b and the replica sit on the vss strap right of the mirror riser. iref_core runs on Metal3 over
# them to the top plate of xcb, and leaves the cell on Metal5 at the bottom edge.
iref_core_route = (lines[0][1] + 3.7, lines[0][1] + 4.9)
stack("m2", "m3", iref_core_bus[0], iref_core_route[0], iref_core_bus[1], iref_core_route[1])
cb_pad = (casg_riser[1] + 0.45, iref_core_route[0] - 0.3, cb.box("m5").left - 0.6, iref_core_route[1] + 0.3)
rect("m3", iref_core_bus[0], iref_core_route[0], cb_pad[0], iref_core_route[1])
plate_pad(*cb_pad)
rect("tm1", cb_pad[0], cb_pad[1], cb.box("tm1").left + 1.0, cb_pad[3])
iref_core_port = (iref_core_bus[1] + 0.6, iref_core_bus[1] + 1.2)
stack("m3", "m5", iref_core_port[0], iref_core_route[0], iref_core_port[1], iref_core_route[1])

park_b = Row(iref_core_port[1] + 1.3, row_y, PARK, LENGTH, 1, strips=["near", "far"], bars=("far",),
             bar_left=iref_core_port[1] + 0.4)
left, right = park_b.strip(1)
stack("m2", "m3", left, park_b.bus("far")[0], right + 0.3, iref_core_route[1])
enable = (0.3, 0.9)
bar = park_b.bar("far")
stack("m1", "m4", iref_core_port[1] + 0.4, bar[0] - 0.17, iref_core_port[1] + 1.0, bar[1] + 0.17)
rect("m4", iref_core_port[1] + 0.4, enable[0], iref_core_port[1] + 1.0, bar[1] + 0.17)

# REPLICA
# xm1r is the last finger of M1's middle row. Its gate and drain leave the row on Metal1 at the far
# bar and at mid-finger, under the drain collector, and rise in the gap before the iref_core riser.
# xm2r sits between dummies on the vss strap, its drains turned up on Metal1 into its gate bar.
# xm1r's gate runs on Metal4 to xmoff_r and xrr, and xrr reaches casg on Metal5, with no current.
# r1, 0.28 mA at tt: Metal1 under the collector, 0.4 ohm, the stack in the gap, 2.7 ohm, Metal4
# over and down, 1.4 ohm, and the stack along xm2r's source bus, 3 ohm, about 2 mV.
# casg from xm2r: the bar, 0.3 ohm, and the Metal5 run up to the riser's foot, 2.6 ohm.
replica_row = inputs[REPLICA_ROW]
pitch = LENGTH + 0.38
replica_x = park_b.x + park_b.width + 1.6
cascode_x = replica_x + pitch + 0.9
dummy_x = cascode_x + REPLICA[1] * pitch + 0.6
casg_exit = (dummy_x + pitch + 0.7, dummy_x + pitch + 1.3)
for x in (replica_x, dummy_x):
    Row(x, row_y, FINGER, LENGTH, 1, False, ["near", "near"], ("near",), x, x + pitch + 0.3, [("near", 0), ("near", 1)])
replica_cascode = Row(cascode_x, row_y, FINGER, LENGTH, REPLICA[1], False,
                      ["far" if k % 2 == 0 else "diode" for k in range(REPLICA[1] + 1)], ("far",), cascode_x, casg_exit[1])
replica_bar = replica_cascode.bar("far")
stack("m1", "m5", casg_exit[0], replica_bar[0] - 0.17, casg_exit[1], replica_bar[1] + 0.17)
rect("m5", casg_exit[0], replica_bar[0] - 0.17, casg_exit[1], casg_foot + 0.6)
rect("m5", casg_exit[0], casg_foot, casg_riser[1], casg_foot + 0.6)

gap = (drain_collector[1] + 0.4, iref_core_bus[0] - 0.4)
tail_bar = replica_row.bar("far")
rect("m1", replica_row.centres[-1] - 0.15, tail_bar[0], gap[1], tail_bar[1])
stack("m1", "m4", gap[1] - 0.6, tail_bar[0], gap[1], tail_bar[1])

# xrr lies above the replica, and xmoff_r sits on the vss strap with its gate on the enable line.
park_r = Row(casg_exit[1] + 1.3, row_y, PARK, LENGTH, 1, strips=["near", "far"], bars=("far",),
             bar_left=casg_exit[1] + 0.4)
bar = park_r.bar("far")
stack("m1", "m4", casg_exit[1] + 0.4, bar[0] - 0.17, casg_exit[1] + 1.0, bar[1] + 0.17)
rect("m4", casg_exit[1] + 0.4, enable[0], casg_exit[1] + 1.0, bar[1] + 0.17)
left, right = park_r.strip(1)
park_drain = (left - 0.1, left + 0.5)
stack("m2", "m4", park_drain[0], park_r.bus("far")[0], park_drain[1], park_r.bus("far")[1])
rect("m2", left, park_r.bus("far")[0], right, park_r.bus("far")[1])
rect("m4", gap[1] - 0.6, tail_bar[0], park_drain[1], tail_bar[1])
rect("m4", park_drain[0], park_r.bus("far")[0], park_drain[1], tail_bar[1])

# xcr sits on the vss strap right of xmoff_r, with both strips on the strap, and its gate bar
# joins the casg_r riser on Metal4.
cap_r = Row(park_r.x + park_r.width + 1.6, row_y, XCR[0], XCR[1], 1, strips=["near", "near"], bars=("far",),
            bar_left=park_r.x + park_r.width + 0.7)
bar = cap_r.bar("far")
stack("m1", "m4", cap_r.x - 0.9, bar[0] - 0.17, cap_r.x - 0.3, bar[1] + 0.17)
rect("m4", park_drain[0], bar[0] - 0.17, cap_r.x - 0.3, bar[1] + 0.17)
rr = resistor("rhigh", RR, iref_core_bus[1] + 0.45 + RR[1] + 0.41, tail_bar[1] + 3.9, rotation=90)
rr_low, rr_high = sorted(heads(rr), key=lambda box: box.left)
rr_pad = (rr_low.bottom - 0.1, rr_low.top + 0.1)
rect("m1", rr_low.left, rr_pad[0], rr_low.left + 1.0, rr_pad[1])
rect("m1", rr_high.left, rr_pad[0], casg_exit[1], rr_pad[1])
stack("m1", "m5", casg_exit[0], rr_pad[0], casg_exit[1], rr_pad[1])

left, right = replica_row.strip(replica_row.fingers)
r1_line = tuple(sorted((replica_row.at(0.2), replica_row.at(1.4))))
r1_riser = (cascode_x + 0.9, cascode_x + 2.1)
r1 = replica_cascode.bus("far")
rect("m1", left, replica_row.at(0), right, replica_row.at(FINGER))
rect("m1", left, r1_line[0], gap[1], r1_line[1])
stack("m1", "m4", gap[0], rg_high.top + 0.5, gap[1], r1_line[1])
rect("m4", gap[0], r1_line[0], r1_riser[1], r1_line[1])
rect("m4", r1_riser[0], r1[0], r1_riser[1], r1_line[1])
rect("m2", replica_cascode.strip(0)[0], r1[0], replica_cascode.strip(REPLICA[1])[1], r1[1])
stack("m2", "m4", replica_cascode.strip(0)[0], r1[0], replica_cascode.strip(REPLICA[1])[1], r1[1])
via("m4", casg_riser[0], casg_foot, casg_riser[1], casg_foot + 0.6)

# HOLD SWITCHES
# xmsg_n and xmsg_p cut xrg from iref_core, and xmrs cuts xrr from casg_r, in the gap over xrr. gr
# comes up from xrg's head on Metal5. hold, hold_b and the n-well's vdd come down from the logic row
# on Metal4 right of the cascode gate pad. The line that turns in lowest is placed furthest right,
# so none of them crosses another.
# xmsg_n and xmsg_p are drawn as four fingers of 1 um each, because the d1 bus above leaves no room
# for a taller finger.
hold_y = rr_pad[1] + 2.0
hold_top = hold_y + HOLD_SWITCH
cut_n = Row(rr_low.left + 1.3, hold_y, HOLD_SWITCH, LENGTH, HOLD_FINGERS, strips=[None] * (HOLD_FINGERS + 1),
            bars=("near",), bar_left=rr_low.left + 1.27)
cut_p_x = cut_n.x + cut_n.width + 0.64
replica_cut = Row(cut_p_x + cut_n.width + 0.74, hold_y, HOLD_SWITCH, LENGTH, 1, strips=[None, None], bars=("near",),
                  kind="pmos")
cut_p = Row(cut_p_x, hold_y, HOLD_SWITCH, LENGTH, HOLD_FINGERS, strips=[None] * (HOLD_FINGERS + 1), bars=("near",),
            bar_right=replica_cut.centres[0] + 0.15, kind="pmos")
for row in (cut_n, cut_p, replica_cut):
    for k in range(row.fingers + 1):
        left, right = row.strip(k)
        rect("m1", left, hold_y, right, hold_top)
        via("m1", left - 0.04, hold_y, right + 0.04, hold_top)
drops = [casc_pad[2] + 0.95 + 0.55 * k for k in range(3)]  # vdd, hold, hold_b

# iref_core from the mirror riser, the even strips joined on Metal2
rect("m1", iref_core_bus[1] - 0.1, hold_y + 0.2, cut_n.strip(0)[1], hold_top - 0.2)
for row in (cut_n, cut_p):
    for k in range(0, HOLD_FINGERS + 1, 2):
        left, right = row.strip(k)
        rect("m2", left, hold_y, right, hold_top + 0.5)
rect("m2", cut_n.strip(0)[0], hold_top + 0.2, cut_p.strip(HOLD_FINGERS)[1], hold_top + 0.5)

# gr on Metal3 across the odd strips, rising between the devices
gr_line = (hold_y + HOLD_SWITCH / 2 - 0.145, hold_y + HOLD_SWITCH / 2 + 0.145)
for row in (cut_n, cut_p):
    for k in range(1, HOLD_FINGERS, 2):
        left, right = row.strip(k)
        rect("m2", left, hold_y + 0.1, right, hold_top - 0.1)
        via("m2", left - 0.04, gr_line[0], right + 0.04, gr_line[1])
rect("m3", cut_n.strip(1)[0] - 0.04, gr_line[0], cut_p.strip(HOLD_FINGERS - 1)[1] + 0.04, gr_line[1])
gr_stack = (cut_p.x - 0.62, hold_y + 0.1, cut_p.x - 0.02, hold_top - 0.1)
stack("m3", "m5", *gr_stack)
rect("m5", gr_pad[0], gr_pad[1], gr_pad[2], gr_stack[3])
rect("m5", gr_pad[0], gr_stack[1], gr_stack[2], gr_stack[3])

# rr under the switches on Metal2, and casg_r on Metal4 down to xm1r's gate line
left, right = replica_cut.strip(1)
rect("m2", left, rr_pad[0] + 0.1, right, hold_top)
rect("m2", rr_low.left + 0.4, rr_pad[0] + 0.1, right, rr_pad[1] - 0.1)
via("m1", rr_low.left + 0.4, rr_pad[0], rr_low.left + 1.0, rr_pad[1])
left, right = replica_cut.strip(0)
rect("m2", left, hold_y, right, hold_top + 0.84)
stack("m2", "m4", left - 0.15, hold_top + 0.24, right + 0.15, hold_top + 0.84)
rect("m4", rr_low.left + 0.4, tail_bar[0], rr_low.left + 1.0, hold_top + 0.84)
rect("m4", rr_low.left + 0.4, hold_top + 0.24, right + 0.15, hold_top + 0.84)

# gates and the n-well tie
hold_b_pad = (cut_n.x - 0.03, hold_y - 1.1, cut_n.x + 0.57, hold_y - 0.22)
hold_pad = (cut_p.x + 0.67, hold_y - 1.1, cut_p.x + 1.27, hold_y - 0.22)
for pad in (hold_b_pad, hold_pad):
    rect("m1", *pad)
    stack("m1", "m4", pad[0], pad[1], pad[2], pad[3] - 0.28)
rect("m4", hold_b_pad[0], hold_y - 1.71, hold_b_pad[2], hold_b_pad[3] - 0.28)
rect("m4", hold_b_pad[0], hold_y - 1.71, drops[2] + 0.15, hold_y - 1.41)
rect("m4", hold_pad[0], hold_pad[1], drops[1] + 0.15, hold_pad[1] + 0.4)
hold_tap = Placed("ntap1", {"w": "1.000u", "l": "1.000u"}, replica_cut.x + 1.4, hold_y).box("m1")
stack("m1", "m4", hold_tap.left, hold_tap.bottom, hold_tap.right, hold_tap.top)
rect("m4", hold_tap.left, hold_y + 0.2, drops[0] + 0.15, hold_top - 0.2)
rect("nwell", cut_p.x - 0.31, hold_y - 0.31, hold_tap.right + 0.32, hold_top + 0.31)

# FOLLOWER AND SINK
# Sink source, 3 mA: 33 strips of 8 contacts and 3 Via1, then the left collector: 0.3 ohm.
# Follower drain, 3 mA, vdd to fd through xmhf: the collector up the right edge, 0.15 ohm, xmhf's
# strips with Via1 along the whole finger, 0.2 ohm, and the follower's 16 strips, 0.25 ohm: 0.6 ohm.
# out: the follower's source strips, 0.25 ohm, share their bus with the sink's top drains.
sink_diode = matched_row(cb.box("m5").right + 0.6, row_y, SINK_FINGER, SINK_LENGTH, DIODE_FINGERS, diode=False)
iref_sf = sink_diode[1].bus("far")
sink_collector = sink_diode[-1].x + sink_diode[-1].width + 0.4
sink_collector = (sink_collector, sink_collector + COLLECTOR)
sink_gate_spine = (sink_collector[1] + 0.3, sink_collector[1] + 0.3 + GATE_SPINE)
x3 = sink_gate_spine[1] + 0.4
sinks = array(x3, row_y, SINK_FINGER, SINK_LENGTH, SINK_FINGERS // SINK_ROWS, SINK_ROWS, bar_left=sink_gate_spine[0])
sink_right = x3 + sinks[0].width - 0.045
sink_sources = buses(sinks, "near")[1:]
sink_drains = buses(sinks, "far")
iref_sf_riser = (sink_right + 0.445, sink_right + 1.045)
out_collector = (iref_sf_riser[1] + 0.4, iref_sf_riser[1] + 0.4 + COLLECTOR)
for span in sink_sources:
    bus(sink_collector[0], sink_right, span)
bus(*sink_collector, (enable[1] + 0.3, sink_sources[-1][1]))
for span in sink_drains:
    bus(x3 + 0.045, out_collector[1], span, "m3")
bus(*out_collector, (sink_drains[0][0], sink_drains[-1][1]), "m3")
sink_tap = tap(sink_collector[0], iref_sf[1] + 0.4, sink_collector[1], sink_sources[-1][1])
via("m1", sink_tap.left, sink_tap.bottom, sink_tap.right, sink_tap.top)
sink_bars = sorted(edge for row in sinks for edge in row.bar("near"))
rect("m1", sink_gate_spine[0], sink_bars[0], sink_gate_spine[1], sink_bars[-1])

# SINK DIODE SWITCH
# xmsw_p and xmsw_n stand over the diode, xmsw_n's middle strip in line with the diode's drain, so
# sd rises straight from it on Metal2. Their outer strips drop onto the iref_sf line on Metal1.
drain = sink_diode[1].strip(1)
switch_y = iref_sf[1] + 1.3
switch_n = Row(drain[0] - 0.045 - (LENGTH + 0.38), switch_y, SWITCH_FINGER, LENGTH, 2, strips=[None] * 3,
               bars=("far",))
switch_p = Row(switch_n.x - 1.99, switch_y, SWITCH_FINGER, LENGTH, 2, strips=[None] * 3, bars=("far",),
               kind="pmos")
rect("m1", switch_p.x, iref_sf[0] + 0.2, sink_gate_spine[1], iref_sf[1] - 0.2)
diode_bar = sink_diode[1].bar("far")
rect("m1", sink_diode[1].x + 0.1, diode_bar[0], sink_diode[1].x + 0.6, iref_sf[0] + 0.4)
for row in (switch_p, switch_n):
    for k in (0, 2):
        left, right = row.strip(k)
        rect("m1", left, iref_sf[1] - 0.3, right, switch_y + 0.1)
    left, right = row.strip(1)
    rect("m1", left, switch_y, right, switch_y + SWITCH_FINGER)
    via("m1", left - 0.04, switch_y, right + 0.04, switch_y + SWITCH_FINGER)
    rect("m2", left, iref_sf[1] + 0.2, right, switch_y + SWITCH_FINGER)
rect("m2", drain[0], iref_sf[0], drain[1], switch_y)
rect("m2", switch_p.strip(1)[0], iref_sf[1] + 0.2, drain[1], iref_sf[1] + 0.5)

# gates, and the n-well tie of xmsw_p
switch_bar = switch_p.bar("far")
act_b_pad = (switch_p.x + 0.75, switch_bar[1], switch_p.x + 1.35, switch_bar[1] + 0.6)
act_pad = (switch_n.x + 0.3, switch_bar[1], switch_n.x + 0.9, switch_bar[1] + 0.6)
for pad in (act_b_pad, act_pad):
    rect("m1", pad[0], switch_bar[0], pad[2], pad[3])
    stack("m1", "m4", *pad)
switch_tap = Placed("ntap1", {"w": "1.000u", "l": "1.000u"}, switch_p.x, switch_bar[1] + 1.0).box("m1")
stack("m1", "m4", switch_tap.left, switch_tap.bottom, switch_tap.left + 0.5, switch_tap.top)
rect("nwell", switch_p.x - 0.31, switch_y - 0.31, switch_p.x + switch_p.width + 0.31, switch_tap.top + 0.27)

# iref_sf rises past the right end of the sink to xcs above the follower
top_bar = sinks[-1].bar("near")
rect("m1", sinks[-1].centres[-1], top_bar[0], iref_sf_riser[1], top_bar[1])
stack("m1", "m4", iref_sf_riser[0], top_bar[0], iref_sf_riser[1], top_bar[0] + 0.6)

follower_y = sink_drains[-1][1] + INPUT_GAP
follower = Row(x3, follower_y, FOLLOWER_FINGER, LENGTH, FOLLOWER_FINGERS, bars=("near",),
               bar_left=sink_gate_spine[0], gaps=(INPUT_GAP, GAP))
supply = follower.bus("far")

# FOLLOWER HEADER
# xmhf shares the follower's drain bus, fd, and has a vdd bus of its own on top. Its gate bar meets
# act_b, which comes down from the logic row, left of the row.
header = Row(x3, supply[1] + GAP, HEADER_FINGER, LENGTH, FOLLOWER_FINGERS, bars=("near",),
             bar_left=sink_gate_spine[0], reach=(HEADER_FINGER - 0.2,) * 2, kind="pmos")
header_supply = header.bus("far")
header_bar = header.bar("near")
stack("m1", "m4", sink_gate_spine[0], header_bar[0] - 0.17, sink_gate_spine[1], header_bar[1] + 0.17)
# n-well tie along the vdd bus, so the buried layer the deck derives from this wide well stays whole
header_tap = Placed("ntap1", {"w": microns(header.width - 0.6), "l": "1.000u"}, x3 + 0.3,
                    header_supply[0] + 0.1).box("m1")
via("m1", header_tap.left, header_tap.bottom, header_tap.right, header_tap.top)
rect("nwell", x3 - 0.31, header.y - 0.31, x3 + header.width + 0.31, header_supply[0] + 1.34)

# follower gate, straight from the bottom plate of xcc: a pad of Metal1 to Metal5 under the plate's
# corner, 28 cuts a level, 1.3 ohm, Metal1 in line with the bar, 0.4 ohm, and the 16 um bar
# of 0.5 um with 32 poly contacts, 1.7 ohm. The pad stops short of the gate spine, so that act,
# act_b and the switches' n-well supply pass between it and the follower.
follower_bar = follower.bar("near")
sfg_pad = (cc.box("m5").right - 1.4, follower_bar[0], cc.box("m5").right, cc.box("m5").bottom + 0.5)
stack("m1", "m5", *sfg_pad)
rect("m1", sfg_pad[0], follower_bar[0], sink_gate_spine[1], follower_bar[1])
rsf = resistor("rhigh", RSF, cc.box("m5").right + 0.6, sfg_pad[3] + 0.2)
rsf_low, rsf_high = heads(rsf)
rect("m1", sfg_pad[0], rsf_low.bottom, rsf_low.right, sfg_pad[3])

# act, act_b and the n-well's vdd come down between xcc and the follower and turn in under the
# gate's pad, act_b on Metal3 under act. None of them runs under the plate of xcc.
act_b_drop = sum(sink_gate_spine) / 2
act_drop = act_b_drop - 0.73
well_drop = act_drop - 0.55
well_turn = (switch_tap.top + 0.95, switch_tap.top + 1.25)
act_turn = (switch_tap.top + 0.05, switch_tap.top + 0.35)
act_b_turn = (act_pad[3] + 0.52, act_pad[3] + 0.82)
well_x = switch_tap.left + 0.25
rect("m4", well_x - 0.15, switch_tap.top - 0.5, well_x + 0.15, well_turn[1])
rect("m4", well_x - 0.15, well_turn[0], well_drop + 0.15, well_turn[1])
well_tie = (header_supply[0], header_supply[0] + 0.6)
rect("m4", well_drop - 0.15, well_turn[0], well_drop + 0.15, well_tie[1])
via("m3", well_drop - 0.15, well_tie[0], well_drop + 0.15, well_tie[1])
rect("m3", well_drop - 0.15, well_tie[0], x3 + 0.6, well_tie[1])
act_x = (act_pad[0] + act_pad[2]) / 2
rect("m4", act_x - 0.15, act_pad[1], act_x + 0.15, act_turn[1])
rect("m4", act_x - 0.15, act_turn[0], act_drop + 0.15, act_turn[1])
rect("m3", act_b_pad[2] - 0.4, act_b_pad[1], act_b_pad[2], act_b_turn[1])
rect("m3", act_b_pad[2] - 0.4, act_b_turn[0], act_b_drop + 0.15, act_b_turn[1])
via("m3", act_b_drop - 0.15, act_b_turn[0], act_b_drop + 0.15, act_b_turn[1])

# IREF_SF
cs = mim(CS, x3 + 1.2, header_supply[1] + 1.6)
cs_plate = cs.box("m5")
cs_pad = (cs_plate.right + 0.6, cs.box("tm1").bottom + 0.5, cs_plate.right + 2.3, cs.box("tm1").bottom + 2.2)
plate_pad(*cs_pad)
rect("tm1", cs.box("tm1").right - 1.0, cs_pad[1], cs_pad[2], cs_pad[3])
rect("m4", iref_sf_riser[0], top_bar[0], iref_sf_riser[1], cs_pad[3])
via("m3", iref_sf_riser[0], cs_pad[3] - 0.6, iref_sf_riser[1], cs_pad[3])
rect("m3", cs_pad[0], cs_pad[3] - 0.6, iref_sf_riser[1], cs_pad[3])
iref_sf_port = (sink_diode[-1].x + 0.5, sink_diode[-1].x + 1.1)
stack("m1", "m5", iref_sf_port[0], iref_sf[0] + 0.2, iref_sf_port[1], iref_sf[1] - 0.2)
rect("m5", iref_sf_port[0], 0, iref_sf_port[1], iref_sf[1] - 0.2)

# ENABLE
# The inverter and the sink park sit over xcs, whose bottom plate is their vss. enb runs to the
# core park on Metal5 down the right edge and on Metal4 along the vss strap.
inverter_x = cs_plate.left + 2.0
inverter_y = cs_plate.top + 1.0
p_y = inverter_y + INVERTER_N + 0.95
Placed("nmos", mos(INVERTER_N, LENGTH, 1), inverter_x, inverter_y)
Placed("pmos", mos(INVERTER_P, LENGTH, 1), inverter_x, p_y)
for device_y, device_w in ((inverter_y, INVERTER_N), (p_y, INVERTER_P)):
    for k in (0, 1):
        rect("m1", inverter_x + 0.51 * k + 0.045, device_y, inverter_x + 0.51 * k + 0.255, device_y + device_w)
    via("m1", inverter_x + 0.005, device_y, inverter_x + 0.295, device_y + device_w)
rect("m2", inverter_x + 0.045, inverter_y, inverter_x + 0.255, p_y + INVERTER_P)
rect("m2", inverter_x - 0.9, p_y + INVERTER_P - 0.6, inverter_x + 0.255, p_y + INVERTER_P)
stack("m2", "m4", inverter_x - 0.9, p_y + INVERTER_P - 0.6, inverter_x - 0.2, p_y + INVERTER_P)

# inverter source and its substrate tie
rect("m1", inverter_x + 0.555, inverter_y - 1.1, inverter_x + 0.765, inverter_y + INVERTER_N)
inverter_tap = tap(inverter_x + 1.2, inverter_y - 1.1, inverter_x + 2.2, inverter_y - 0.3)
rect("m1", inverter_x + 0.555, inverter_y - 1.1, inverter_tap.right, inverter_y - 0.4)
stack("m1", "m5", inverter_x + 0.555, inverter_y - 1.1, inverter_x + 1.155, inverter_y - 0.4)
rect("m5", inverter_x + 0.555, cs_plate.top - 0.5, inverter_x + 1.155, inverter_y - 0.4)

# joined gates
rect("poly", inverter_x + 0.34, inverter_y + INVERTER_N, inverter_x + 0.47, p_y)
en_y = inverter_y + INVERTER_N + 0.32
rect("poly", inverter_x + 0.255, en_y - 0.07, inverter_x + 0.555, en_y + 0.23)
rect("cont", inverter_x + 0.325, en_y, inverter_x + 0.485, en_y + 0.16)
rect("m1", inverter_x + 0.275, en_y - 0.05, inverter_x + 2.5, en_y + 0.21)
core_en = (en_y - 0.1, en_y + 0.26)

# n-well tie
Placed("ntap1", {"w": "1.000u", "l": "1.000u"}, inverter_x + 1.7, p_y + 0.3)
rect("nwell", inverter_x - 0.31, p_y - 0.31, inverter_x + 2.94, p_y + 1.54)
rect("m1", inverter_x + 0.555, p_y + 0.6, inverter_x + 1.8, p_y + 1.0)

# sink park: drain on the iref_sf riser, source into the bottom plate of xcs
park_s = Row(inverter_x + 4.2, inverter_y, PARK, LENGTH, 1, strips=[None, "near"], bars=("far",),
             bar_left=inverter_x + 3.3)
left, right = park_s.strip(1)
stack("m2", "m3", left, inverter_y - 1.1, right + 0.3, inverter_y - 0.5)
rect("m2", left, inverter_y - 1.1, right, inverter_y)
rect("m3", left, inverter_y - 1.1, iref_sf_riser[1], inverter_y - 0.5)
rect("m4", iref_sf_riser[0], cs_pad[3], iref_sf_riser[1], inverter_y - 0.5)
via("m3", iref_sf_riser[0], inverter_y - 1.1, iref_sf_riser[1], inverter_y - 0.5)
left, right = park_s.strip(0)
rect("m1", left, inverter_y - 1.1, right, inverter_y + PARK)
stack("m1", "m5", left - 0.4, inverter_y - 1.1, right, inverter_y - 0.3)
rect("m5", left - 0.4, cs_plate.top - 0.5, right, inverter_y - 0.3)
bar = park_s.bar("far")
stack("m1", "m5", inverter_x + 3.3, bar[0] - 0.17, inverter_x + 3.9, bar[1] + 0.17)
rect("m4", inverter_x - 0.9, p_y + INVERTER_P - 0.6, inverter_x + 3.9, p_y + INVERTER_P)
rect("m4", inverter_x + 3.3, p_y + INVERTER_P - 0.6, inverter_x + 3.9, bar[1] + 0.17)

# SUPPLY STRAPS
supply_collector = (out_collector[0], out_collector[1] + COLLECTOR)
width = supply_collector[1] + 2.6
vdd_top = max(casc.box("m5").top, rcas_high.top) + 0.6 + STRAP
logic_y = vdd_top + GAP
logic_top = logic_y + LOGIC_P + LOGIC_N + 3 * GAP + 1.0
height = logic_top + LOGIC_STRAP
for low, high in ((0, STRAP), (vdd_top - STRAP, vdd_top), (logic_top, height)):
    rect("m1", 0, low + (0 if low else 0.45), width, high - (0.45 if not low else 0))
    stack("m2", "m3", 0, low, width, high)
    via("m1", 0, low + (0 if low else 0.45), width, high - (0.45 if not low else 0))
tap(0.3, 0.6, width - 0.3, STRAP - 0.6)
tap(0.3, logic_top + 0.5, width - 0.3, height - 0.5)
rect("m1", rcas_low.left, casc_pad[3] - 0.6, rcas_low.right, rcas_low.top)

# enb from the sink park down the right edge and along the vss strap
enb_edge = (width - 0.9, width - 0.3)
rect("m5", inverter_x + 3.3, bar[0] - 0.17, enb_edge[1], bar[1] + 0.17)
rect("m5", enb_edge[0], enable[0], enb_edge[1], bar[1] + 0.17)
rect("m4", enb_edge[0], enable[0], enb_edge[1], enable[1] + 0.4)
via("m4", enb_edge[0], enable[0], enb_edge[1], enable[1] + 0.4)
rect("m4", iref_core_port[1] + 0.4, enable[0], enb_edge[1], enable[1])

# xmhf's supply up the right edge, under the iref_sf riser on Metal2 and Metal3
bus(x3 + 0.045, x3 + follower.width - 0.045, supply, "m3")
bus(x3 + 0.045, x3 + header.width - 0.045, header_supply)
bus(x3 + 0.045, supply_collector[1], header_supply, "m3")
bus(*supply_collector, (header_supply[0], vdd_top))
right_tap = tap(supply_collector[1] + 0.4, STRAP - 0.2, supply_collector[1] + 1.2, supply[0])
rect("m1", right_tap.left, STRAP - 0.6, right_tap.right, right_tap.bottom + 0.2)
stack("m1", "m4", right_tap.left, right_tap.top - 1.0, right_tap.right, right_tap.top)
rect("m4", right_tap.left, right_tap.top - 1.0, right_tap.right, cs_plate.bottom + 0.7)
via("m4", right_tap.left, cs_plate.bottom + 0.1, right_tap.right, cs_plate.bottom + 0.7)
rect("m5", cs_plate.right - 1.0, cs_plate.bottom + 0.1, right_tap.right, cs_plate.bottom + 0.7)
rect("m1", rsf_high.left, rsf_high.bottom, rsf_high.right, vdd_top - STRAP)
rect("m1", inverter_x + 1.78, p_y + 0.32, inverter_x + 2.62, vdd_top - STRAP)

# cap bottom plates
plate = cb.box("m5")
middle = (plate.left + plate.right) / 2
stack("m3", "m5", middle - 3.0, 1.3, middle + 3.0, STRAP - 0.6)
rect("m5", middle - 3.0, 1.3, middle + 3.0, plate.bottom)

# LOGIC ROW
# The slot gate and the hold chain stand between the vdd strap, under their PMOS, and a vss strap of
# their own on the top edge, which reaches vss through the bottom plates of xcdl and xcasc. xmpd
# and xmhr stand in the row too, with Metal4 lines down to casg and xrcas.

# delay: xcdl on the tie from xcasc's bottom plate to the logic vss strap, and xrdl beside it
cdl = mim(CDL, casc.box("m5").left + 0.6, logic_y + 0.05)
tie = (casc.box("m5").left, cdl.box("m5").right)
rect("m5", tie[0], casc.box("m5").top - 1.0, tie[1], height)
stack("m3", "m5", tie[0], logic_top, tie[1], height)
dl_pad = (tie[1] + 0.4, vdd_top + 0.5, tie[1] + 2.1, logic_top - 0.5)
plate_pad(*dl_pad, lower="m4")
rect("tm1", cdl.box("tm1").right - 1.0, dl_pad[1], dl_pad[2], dl_pad[3])
rdl = resistor("rhigh", RDL, dl_pad[2] + 1.2, vdd_top + 2.6)
rdl_low, rdl_high = heads(rdl)
rect("m1", rdl_low.left - 0.7, rdl_low.bottom, rdl_low.right, rdl_low.top)
join("act_n", rdl_low.left - 0.55, rdl_low.bottom, rdl_low.top)
rect("m1", rdl_high.left, rdl_high.bottom, rdl_high.right + 0.9, rdl_high.top)
join("dl", rdl_high.right + 0.75, rdl_high.bottom, rdl_high.top)
logic_left = rdl_high.right + 1.98

# SLOT GATE
x = logic_left + 1.0
x = logic(x, ["slot"], "slot_b", p=(1.0, 1), n=(0.5, 1)) + 0.9
x = logic(x, ["duty", "slot_b"], "run", p=(1.0, 1), n=(1.0, 1)) + 0.9
x = logic(x, ["core_en", "run"], "act_n", p=(2.0, 1), n=(2.0, 1)) + 0.9
x = logic(x, ["act_n"], "act", p=(4.0, 2), n=(2.0, 2)) + 0.9              # xac, its NMOS as two fingers
x = logic(x, ["act"], "act_b", p=(4.0, 12), n=(2.0, 12)) + 0.9            # xab, its NMOS as twelve fingers

# ROW SWITCHES
x = logic(x, ["act_n"], "casg", n=(2.0, 1)) + 0.9                       # xmpd
x = logic(x, ["act_b"], "rtop", p=(4.0, 10)) + 0.9                       # xmhr

# HOLD
x = logic(x, ["dl"], "actd", p=(1.0, 1), n=(0.5, 1)) + 0.9
x = logic(x, ["act", "actd"], "late_b", p=(1.0, 1), n=(1.0, 1)) + 0.9
x = logic(x, ["core_en", "late_b"], "hold_b", p=(2.0, 1), n=(2.0, 1)) + 0.9
logic_right = logic(x, ["hold_b"], "hold", p=(2.0, 1), n=(1.0, 1))

# n-well and its tie under the vdd strap
rect("nwell", logic_left, vdd_top - 1.84, logic_right + 0.6, logic_y + LOGIC_P + 0.31)
Placed("ntap1", {"w": microns(logic_right - logic_left), "l": "1.000u"}, logic_left + 0.3, vdd_top - 1.6)

# CLAMP
# xmcl stands on the top edge of xcc, its drain on one via stack down to the plate and its source
# on Metal2 up to the vdd strap. Its n-well reaches up into the logic row's, and hold_b comes down
# to its gate on Metal4.
clamp_x = cc.box("m5").left + 6.0
clamp = Row(clamp_x, cc.box("m5").top + 2.0, CLAMP, LENGTH, 1, True, ["near", "far"], ("near",),
            bar_left=clamp_x - 0.85, reach=(CLAMP,) * 2, kind="pmos")
left, right = clamp.strip(0)
rect("m2", left, clamp.y + CLAMP, right, vdd_top - STRAP + 0.5)
left, right = clamp.strip(1)
stack("m2", "m5", left - 0.2, cc.box("m5").top + 0.3, right + 0.2, clamp.y - GAP)
rect("m5", left - 0.2, cc.box("m5").top - 0.6, right + 0.2, clamp.y - GAP)
clamp_bar = clamp.bar("near")
stack("m1", "m4", clamp_x - 0.85, clamp_bar[0] - 0.17, clamp_x - 0.25, clamp_bar[1] + 0.17)
clamp_drop = (clamp_x - 0.55, clamp_bar[0] - 0.17)
rect("nwell", clamp_x - 0.31, clamp.y - 0.31, clamp_x + clamp.width + 0.31, vdd_top - 1.0)

# LOGIC ROUTING
# Tracks are handed out left to right. Lines leave the row on Metal4 downward and on Metal5 to the
# ports on the top edge.
core_en_x = inverter_x + 2.2
downs = {
    "rtop": [(rcas_high.left + rcas_high.right) / 2, rcas_high.bottom],
    "casg": [casc_pad[2] - 0.15, casc_pad[3] - 0.6],
    "hold": [drops[1], hold_pad[1]],
    "hold_b": [drops[2], hold_y - 1.71],
    "act": [act_drop, act_turn[0]],
}
header_drop = (act_b_drop, act_b_turn[0])
ports = {"slot": pins["slot"][0], "duty": pins["duty"][0], "act_b": pins["act_b"][0], "hold": pins["hold"][0],
         "core_en": core_en_x}
reach = {net: list(xs) for net, xs in pins.items()}
for net, (at, _) in downs.items():
    reach[net].append(at)
reach["act_b"].append(header_drop[0])
reach["hold_b"].append(clamp_drop[0])
reach["dl"].append(sum(dl_pad[::2]) / 2)
for net, at in ports.items():
    reach[net].append(at)
tracks, track = [], {}
for net in sorted(reach, key=lambda name: min(reach[name])):
    left = min(reach[net]) - 0.3
    free = [k for k, end in enumerate(tracks) if end + 0.3 < left]
    k = free[0] if free else len(tracks)
    tracks[k:k + 1] = [max(reach[net]) + 0.3]
    track[net] = vdd_top + 0.6 + 0.6 * k
assert vdd_top + 0.6 * len(tracks) <= logic_top - 0.6, "too many tracks"
for net, xs in reach.items():
    y = track[net]
    rect("m3", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
    for at in pins[net]:
        via("m2", at - 0.15, y - 0.15, at + 0.15, y + 0.15)
for net, (at, low) in list(downs.items()) + [("act_b", header_drop), ("hold_b", clamp_drop)]:
    rect("m4", at - 0.15, low, at + 0.15, track[net] + 0.15)
    via("m3", at - 0.15, track[net] - 0.15, at + 0.15, track[net] + 0.15)
via("m3", sum(dl_pad[::2]) / 2 - 0.15, track["dl"] - 0.15, sum(dl_pad[::2]) / 2 + 0.15, track["dl"] + 0.15)
for net, at in ports.items():
    stack("m3", "m5", at - 0.3, track[net] - 0.15, at + 0.3, track[net] + 0.15)
    rect("m5", at - 0.3, track[net] - 0.15, at + 0.3, height)

# rtop onto xrcas's head, and vdd down to the hold switches' n-well
stack("m1", "m4", rcas_high.left, rcas_high.bottom, rcas_high.right, rcas_high.top)
rect("m4", drops[0] - 0.15, hold_y + 0.2, drops[0] + 0.15, vdd_top - 0.4)
via("m3", drops[0] - 0.15, vdd_top - 2.0, drops[0] + 0.15, vdd_top - 0.4)

# PORTS
rect("m2", out_collector[1], sink_drains[-1][0], width, sink_drains[-1][1])
rect("m5", iref_core_port[0], 0, iref_core_port[1], iref_core_route[1])
stack("m1", "m5", inverter_x + 1.9, core_en[0] - 0.2, inverter_x + 2.5, core_en[1] + 0.2)
rect("m5", inverter_x + 1.9, core_en[0] - 0.2, inverter_x + 2.5, height)

label("g", "m1", 0.4, sum(g_entry) / 2)
label("pk", "m3", 0.4, (load_top.top + pk[1]) / 2)
label("out", "m2", width - 0.5, sum(sink_drains[-1]) / 2)
label("iref_core", "m5", sum(iref_core_port) / 2, 0.5)
label("iref_sf", "m5", sum(iref_sf_port) / 2, 0.5)
label("core_en", "m5", inverter_x + 2.2, height - 0.5)
label("vdd", "m3", width - 1.5, vdd_top - STRAP / 2)
# vss is labelled where M1's middle strap lands, at the centre of the largest return
label("vss", "m3", sum(middle_strap) / 2, STRAP / 2)
for net in ("slot", "duty", "act_b", "hold"):
    label(net, "m5", ports[net], height - 0.5)

# OUTPUT
cut_fields()
top.flatten(True)
os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
