import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Floorplan: the signal runs left to right, from g on the left edge through M1 and M2 to Cc and
# the follower stack, with out on the right edge. RL sits on M2's drain bus under the vdd strap,
# where pk leaves the cell. The bias resistors, their caps and the enable switches fill the band
# above the vss strap, out of the RF path.

# DEVICE SIZES
INPUT_FINGERS = 100           # xm1
INPUT_ROWS = 4
FINGER = 1.6                  # xm1, xmb and their dummies
LENGTH = 0.13
CASCODE_FINGERS = 32          # xm2
CASCODE_FINGER = 5.0
FOLLOWER_FINGERS = 32         # xmsf
FOLLOWER_FINGER = 5.0
SINK_FINGERS = 60             # xms
SINK_ROWS = 3
SINK_FINGER = 3.0             # xms, xmsd and their dummies
SINK_LENGTH = 0.5
MIRROR_FINGERS = 1            # xmb
DIODE_FINGERS = 1             # xmsd
INVERTER_P = 1.0
INVERTER_N = 0.5
PARK = 2.0                    # xmoff_b, xmoff_s
RL = (20.0, 5.7)              # rppd w, l
RC = (0.5, 11.0)              # rppd
RG = (0.5, 7.0)               # rhigh
RSF = (0.5, 15.0)             # rhigh
CB = CASC = 20.0              # cmim sides
CM = 8.0
CC = 25.0
CS = 10.0

# WIRING
BUS = 1.0                     # source and drain buses of the arrays
STRAP = 4.0                   # vdd and vss
SPINE = 1.0                   # vertical source and drain collectors
GATE_SPINE = 0.6
INPUT_GATE_SPINE = 1.2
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


def via(lower, x1, y1, x2, y2):
    """Fill a box with the cuts from one metal to the next, centred, at the kit's array spacing."""
    name, size, space, wide, margin = CUTS[lower]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns = grid_of(x2 - x1 - 2 * margin, size, space)
    rows = grid_of(y2 - y1 - 2 * margin, size, space)
    if columns > 3 and rows > 3:
        space = wide
        columns = grid_of(x2 - x1 - 2 * margin, size, space)
        rows = grid_of(y2 - y1 - 2 * margin, size, space)
    left = snap(x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap(y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space)
            rect(name, x, y, x + size, y + size)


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
    flipped row has its near side on top. Each strip takes Via1 only over the end toward its own
    bus, so the source and drain strips on Metal2 never run side by side and couple.
    """

    def __init__(self, x, y, finger, length, fingers, flip=False, strips=None, bars=("near", "far"),
                 bar_left=None, bar_right=None, ties=()):
        self.x, self.y, self.finger, self.length, self.fingers, self.flip = x, y, finger, length, fingers, flip
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.30
        Placed("nmos", mos(finger, length, fingers), x, y + finger if flip else y, mirror=flip)

        # strips
        strips = strips or ["near" if k % 2 == 0 else "far" for k in range(fingers + 1)]
        reach = min(1.0, (finger - 0.2) / 2)
        for k, side in enumerate(strips):
            left, right = self.strip(k)
            if side == "near":
                rect("m1", left, self.at(0), right, self.at(reach))
                via("m1", left - 0.04, self.at(0), right + 0.04, self.at(reach))
                rect("m2", left, self.at(-0.55), right, self.at(reach))
            elif side == "far":
                rect("m1", left, self.at(finger - reach), right, self.at(finger))
                via("m1", left - 0.04, self.at(finger - reach), right + 0.04, self.at(finger))
                rect("m2", left, self.at(finger - reach), right, self.at(finger + 0.55))

        # gate bars
        self.centres = [x + 0.34 + j * self.pitch + length / 2 for j in range(fingers)]
        poly_left = min(x + 0.34, self.centres[0] - 0.15)
        poly_right = max(x + 0.34 + (fingers - 1) * self.pitch + length, self.centres[-1] + 0.15)
        left = self.centres[0] - 0.15 if bar_left is None else bar_left
        right = self.centres[-1] + 0.15 if bar_right is None else bar_right
        for side in bars:
            low, high = self.beyond(side, 0.1, 0.5)
            rect("poly", poly_left, low, poly_right, high)
            low, high = self.beyond(side, 0.27, 0.43)
            for centre in self.centres:
                rect("cont", centre - 0.08, low, centre + 0.08, high)
            low, high = self.bar(side)
            rect("m1", left, low, right, high)
        for side, k in ties:
            centre = sum(self.bar(side)) / 2
            left, right = self.strip(k)
            rect("via1", left + 0.01, centre - 0.095, right - 0.01, centre + 0.095)

    def at(self, local):
        return self.y + self.finger - local if self.flip else self.y + local

    def strip(self, k):
        return self.x + k * self.pitch + 0.045, self.x + k * self.pitch + 0.255

    def bus(self, side):
        inner = -0.55 if side == "near" else self.finger + 0.55
        outer = inner - BUS if side == "near" else inner + BUS
        return tuple(sorted((snap(self.at(inner)), snap(self.at(outer)))))

    def beyond(self, side, inner, outer):
        """The span from inner to outer past the active edge on one side."""
        if side == "near":
            return tuple(sorted((snap(self.at(-inner)), snap(self.at(-outer)))))
        return tuple(sorted((snap(self.at(self.finger + inner)), snap(self.at(self.finger + outer)))))

    def bar(self, side):
        return self.beyond(side, 0.22, 0.48)


def array(x, y, finger, length, per_row, rows, spine, bars=("near", "far")):
    """Rows that share their buses, with their gate bars joined by a Metal1 spine on the left."""
    pitch = finger + 1.1 + BUS
    built = []
    for r in range(rows):
        built.append(Row(x, y + r * pitch, finger, length, per_row, r % 2 == 1, bars=bars, bar_left=x - 0.4 - spine))
    ends = [edge for row in built for side in bars for edge in row.bar(side)]
    rect("m1", x - 0.4 - spine, min(ends), x - 0.4, max(ends))
    return built


def buses(rows, side):
    return sorted({row.bus(side) for row in rows})


def tap(x1, y1, x2, y2):
    """A ptap1 whose Activ fills the box; returns its Metal1."""
    placed = Placed("ptap1", {"w": microns(x2 - x1), "l": microns(y2 - y1)}, x1, y1)
    return placed.box("m1")


def resistor(kind, size, x, y, rotation=0):
    """A straight rppd or rhigh, with its body starting at (x, y)."""
    return Placed(kind, {"w": microns(size[0]), "l": microns(size[1]), "b": "0"}, x, y, rotation)


def mim(side, x, y):
    """A cmim with its MIM corner at (x, y)."""
    return Placed("cmim", {"w": microns(side), "l": microns(side)}, x, y)


def plate_pad(x1, y1, x2, y2, lower="m3"):
    """TopMetal1 down to a lower metal, clear of every MIM."""
    stack(lower, "m5", x1, y1, x2, y2)
    rect("tm1", x1, y1, x2, y2)
    via("m5", x1, y1, x2, y2)


def head(box, outward):
    """Metal1 to Metal3 on a resistor head, grown away from the body to meet the Metal2 area rule."""
    low, high = (box.bottom, box.top + 0.35) if outward > 0 else (box.bottom - 0.35, box.top)
    stack("m1", "m3", box.left, low, box.right, high)


def matched_row(centre, y, finger, length, fingers):
    """A diode-connected device between two dummies, flipped so that its near side is on top.

    The diode's sources and every strip and gate of the dummies go up to the near bus. The
    diode's drains go down to the far bus and tie to its gate bar there.
    """
    pitch = length + 0.38
    x = centre - (fingers * pitch + 0.3) / 2 - (pitch + 0.6)
    dummy = (["near", "near"], ("near",), [("near", 0), ("near", 1)])
    diode = (["near" if k % 2 == 0 else "far" for k in range(fingers + 1)], ("far",),
             [("far", k) for k in range(1, fingers + 1, 2)])
    placed = []
    for count, (strips, bars, ties) in ((1, dummy), (fingers, diode), (1, dummy)):
        placed.append(Row(x, y, finger, length, count, True, strips, bars, x, x + count * pitch + 0.3, ties))
        x += placed[-1].width + 0.3
    return placed


output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds"

# BIAS BAND
bias_bottom = STRAP + 0.6
xcb = mim(CB, 1.2, bias_bottom + 0.6)
rc_x = xcb.box("m5").right + 0.55
xcasc = mim(CASC, rc_x + 1.65, bias_bottom + 0.6)
nb_bus = (xcb.box("m5").top + 0.7, xcb.box("m5").top + 0.7 + BUS)

# INPUT DEVICE AND MIRROR
x1 = 1.2 + CM + 3.8           # clear of xcm and the source spine
mirror_y = nb_bus[1] + 0.55
per_row = INPUT_FINGERS // INPUT_ROWS
input_width = per_row * (LENGTH + 0.38) + 0.30
mirror = matched_row(x1 + input_width / 2, mirror_y, FINGER, LENGTH, MIRROR_FINGERS)
mb = mirror[1]
inputs = array(x1, mirror_y + FINGER + 1.1 + BUS, FINGER, LENGTH, per_row, INPUT_ROWS, INPUT_GATE_SPINE)
input_sources, input_drains = buses(inputs, "near"), buses(inputs, "far")

source_spine = (x1 - 0.7 - INPUT_GATE_SPINE - SPINE, x1 - 0.7 - INPUT_GATE_SPINE)
for y_low, y_high in input_sources:
    rect("m2", source_spine[0], y_low, x1 + input_width - 0.045, y_high)
drain_spine = (x1 + input_width + 0.4, x1 + input_width + 0.4 + SPINE)
for y_low, y_high in input_drains:
    rect("m2", x1 + 0.045, y_low, drain_spine[1], y_high)
rect("m2", drain_spine[0], input_drains[0][0], drain_spine[1], input_drains[-1][1])
rect("m2", mb.strip(0)[0] - 1.0, nb_bus[0], mb.strip(mb.fingers)[1] + 1.0, nb_bus[1])

# substrate ties
spine_top = input_sources[-1][1] + 1.8
rect("m2", source_spine[0], 0, source_spine[1], spine_top)
left_tap = tap(source_spine[0], nb_bus[0] - 1.6, source_spine[1], spine_top)
via("m1", left_tap.left, left_tap.bottom, left_tap.right, left_tap.top)
bottom_tap = tap(source_spine[1] + 0.4, nb_bus[0] - 1.6, mirror[-1].x + mirror[-1].width, nb_bus[0] - 0.8)
rect("m1", left_tap.right - 0.1, bottom_tap.bottom, bottom_tap.left + 0.1, bottom_tap.top)
top_tap = tap(x1, spine_top - 1.2, x1 + 11.0, spine_top - 0.4)
rect("m1", left_tap.left, top_tap.bottom, top_tap.left + 0.1, top_tap.top)

# GATE STRAP
gate_spine = (x1 - 0.4 - INPUT_GATE_SPINE, x1 - 0.4)
for below, above in zip(input_sources, input_sources[1:]):
    stack("m1", "m3", gate_spine[0], below[1] + 0.3, gate_spine[1], above[0] - 0.3)
gate_strap = (input_drains[0][0] - 0.2, input_drains[-1][1] + 0.4)
rect("m3", 0, gate_strap[0], gate_spine[1], gate_strap[1])

# xcm
xcm = mim(CM, 1.2, gate_strap[1] + 1.3)
plate_pad(2.0, gate_strap[1] - 1.7, 3.7, gate_strap[1])
rect("tm1", 2.0, gate_strap[1] - 1.7, 3.7, gate_strap[1] + 2.5)
stack("m2", "m5", source_spine[0], spine_top - 1.4, source_spine[1], spine_top)
rect("m5", xcm.box("m5").right, spine_top - 1.4, source_spine[1], spine_top)

# xrg
xrg = resistor("rhigh", RG, 2.0, nb_bus[0] + 0.61)
rg_low, rg_high = sorted(xrg.boxes("m1"), key=lambda box: box.bottom)
head(rg_high, 1)
head(rg_low, -1)

# NB
xrc = resistor("rppd", RC, rc_x, nb_bus[0] - RC[1] - 0.03)
rc_low, rc_high = sorted(xrc.boxes("m1"), key=lambda box: box.bottom)
head(rc_high, 1)
rect("m3", rg_low.left, nb_bus[0], rc_high.right, nb_bus[1])
via("m2", mb.strip(0)[0] - 1.0, nb_bus[0], mb.strip(mb.fingers)[1] + 1.0, nb_bus[1])
plate_pad(3.5, nb_bus[0] - 0.1, 5.2, nb_bus[0] + 1.6)
rect("tm1", 3.5, xcb.box("tm1").top - 1.0, 5.2, nb_bus[0] + 1.6)

# CASCODE AND LOAD
x2 = drain_spine[1] + 0.3 + GATE_SPINE + 0.4
cascode_y = input_sources[-1][1] - BUS - 0.55 - CASCODE_FINGER
cascode = array(x2, cascode_y, CASCODE_FINGER, LENGTH, CASCODE_FINGERS, 1, GATE_SPINE, ("near",))[0]
cascode_source, cascode_drain = cascode.bus("near"), cascode.bus("far")
rect("m2", drain_spine[0], cascode_source[0], x2 + cascode.width - 0.045, cascode_source[1])
rect("m2", x2 + 0.045, cascode_drain[0], x2 + cascode.width + 2.1, cascode_drain[1])

load = resistor("rppd", RL, x2 + cascode.width - RL[0], cascode_drain[0] + 0.73)
load_bottom, load_top = sorted(load.boxes("m1"), key=lambda box: box.bottom)
via("m1", x2 + 0.3, load_bottom.bottom, x2 + cascode.width - 0.3, load_bottom.top)
pk = (load_top.bottom - 0.16, load_top.top + 0.34)
stack("m1", "m3", load_top.left, load_top.bottom, load_top.right, load_top.top)
rect("m2", load_top.left, pk[0], load_top.right, pk[1])
rect("m3", load_top.left, pk[0], load_top.right, pk[1])
supply_bottom = pk[1] + 0.5

# The cascode sits beside the drain spine, so its ties take vss from the middle input source bus on Metal3.
cascode_tap = tap(x2, cascode_source[0] - 1.6, x2 + 9.2, cascode_source[0] - 0.8)
stack("m1", "m3", cascode_tap.left, cascode_tap.bottom, cascode_tap.right, cascode_tap.top)
middle_source = input_sources[1]
stack("m2", "m3", x1 + input_width - 3.5, middle_source[0], x1 + input_width - 0.6, middle_source[1])
rect("m3", x1 + input_width - 3.5, cascode_tap.bottom, cascode_tap.right, middle_source[1])

# IREF_CORE
iref_core = (rc_low.bottom - 0.3, rc_low.top + 0.3)
head(rc_low, -1)
cascode_spine = (x2 - 0.4 - GATE_SPINE, x2 - 0.4)
rect("m1", cascode_spine[0], iref_core[0], cascode_spine[1], cascode.bar("near")[1])
stack("m1", "m3", cascode_spine[0], iref_core[0], cascode_spine[1], iref_core[1])
casc_pad = (xcasc.box("m5").right + 0.6, xcasc.box("m5").right + 2.3)
plate_pad(casc_pad[0], iref_core[0], casc_pad[1], iref_core[0] + 1.7)
rect("tm1", xcasc.box("tm1").right - 1.0, iref_core[0], casc_pad[1], iref_core[0] + 1.7)
rect("m3", rc_low.left, iref_core[0], casc_pad[1], iref_core[1])

# COUPLING CAP
d2_pad = (x2 + cascode.width + 0.4, x2 + cascode.width + 2.1)
plate_pad(d2_pad[0], cascode_drain[0], d2_pad[1], cascode_drain[0] + 1.7, lower="m2")
cc = mim(CC, d2_pad[1] + 1.2, supply_bottom - 1.5 - CC)
rect("tm1", d2_pad[0], cascode_drain[0], cc.box("tm1").left + 1.0, cascode_drain[0] + 1.7)

# FOLLOWER AND SINK
x3 = cc.box("m5").right + 1.7
follower_y = supply_bottom - 1.0 - BUS - 0.55 - FOLLOWER_FINGER
sink_y = follower_y - 0.55 - BUS - 0.55 - SINK_FINGER - (SINK_ROWS - 1) * (SINK_FINGER + 1.1 + BUS)
sinks = array(x3, sink_y, SINK_FINGER, SINK_LENGTH, SINK_FINGERS // SINK_ROWS, SINK_ROWS, GATE_SPINE, ("near",))
sink_width = sinks[0].width
sink_sources, sink_drains = buses(sinks, "near"), buses(sinks, "far")
follower = Row(x3, follower_y, FOLLOWER_FINGER, LENGTH, FOLLOWER_FINGERS, bars=("near",),
               bar_left=x3 - 0.4 - GATE_SPINE)
follower_far = follower.bus("far")

sink_spine = (x3 - 0.7 - GATE_SPINE - SPINE, x3 - 0.7 - GATE_SPINE)
right_tap_x = (x3 + sink_width + 0.3, x3 + sink_width + 1.1)
out_spine = (right_tap_x[1] + 0.5, right_tap_x[1] + 0.5 + SPINE)
for y_low, y_high in sink_sources:
    rect("m2", sink_spine[0], y_low, right_tap_x[1], y_high)
for y_low, y_high in sink_drains:
    rect("m2", x3 + 0.045, y_low, out_spine[1], y_high)
rect("m2", out_spine[0], sink_drains[0][0], out_spine[1], sink_drains[-1][1])
rect("m2", sink_spine[0], 0, sink_spine[1], sink_sources[-1][1])

# sink diode
sink_diode_y = sink_sources[0][0] - 0.55 - SINK_FINGER
msd = matched_row(x3 + sink_width / 2, sink_diode_y, SINK_FINGER, SINK_LENGTH, DIODE_FINGERS)[1]
iref_sf = (sink_diode_y - 0.55 - BUS, sink_diode_y - 0.55)
gate_x = (x3 - 0.4 - GATE_SPINE, x3 - 0.4)
rect("m2", gate_x[0], iref_sf[0], msd.strip(msd.fingers)[1] + 0.5, iref_sf[1])
rect("m1", gate_x[0], iref_sf[0], gate_x[1], sinks[0].bar("near")[1])
via("m1", gate_x[0], iref_sf[0], gate_x[1], iref_sf[1])

right_tap = tap(right_tap_x[0], iref_sf[0], right_tap_x[1], follower_far[1])
for y_low, y_high in sink_sources:
    via("m1", right_tap.left, y_low, right_tap.right, y_high)

# follower gate
rect("m1", gate_x[0], follower.bar("near")[0], gate_x[1], follower_far[1] + 0.6)
sfg_pad = (gate_x[0] - 1.0, follower_far[0] + 0.2, gate_x[1], follower_far[1] + 0.6)
stack("m1", "m5", *sfg_pad)
rect("m5", cc.box("m5").right - 1.0, sfg_pad[1], sfg_pad[2], sfg_pad[3])
xrsf = resistor("rhigh", RSF, sfg_pad[0] - 0.21, follower_far[0] + 0.6, 90)
rsf_left, rsf_right = sorted(xrsf.boxes("m1"), key=lambda box: box.left)
rect("m1", rsf_right.left, rsf_right.bottom, sfg_pad[0] + 0.3, rsf_right.top)

# IREF_SF
xcs = mim(CS, x3 + 1.0, bias_bottom + 0.6)
sf_pad = (x3 + 1.5, x3 + 3.2)
plate_pad(sf_pad[0], xcs.box("m5").top + 0.6, sf_pad[1], xcs.box("m5").top + 2.3, lower="m2")
rect("tm1", sf_pad[0], xcs.box("tm1").top - 1.0, sf_pad[1], xcs.box("m5").top + 2.3)
rect("m2", sf_pad[0], xcs.box("m5").top + 0.6, sf_pad[1], iref_sf[1])

# ENABLE
enable = (bias_bottom + 4.4, bias_bottom + 5.0)
park_y = bias_bottom + 1.4
parks = []
for park_x, drain_top in ((casc_pad[1] + 1.5, iref_core[1]), (xcs.box("m5").right + 1.5, xcs.box("m5").top + 3.2)):
    park = Row(park_x, park_y, PARK, LENGTH, 1, strips=[None, "far"], bars=("far",), bar_left=park_x - 0.9)
    rect("m1", park.strip(0)[0], STRAP - 0.2, park.strip(0)[1], park_y)
    left, right = park.strip(1)
    rect("m2", left, park_y, right, drain_top)
    bar = park.bar("far")
    stack("m1", "m4", park_x - 0.9, bar[0] - 0.17, park_x - 0.3, bar[1] + 0.17)
    rect("m4", park_x - 0.9, bar[0] - 0.17, park_x - 0.3, enable[1])
    parks.append(park)
via("m2", parks[0].strip(1)[0] - 0.04, iref_core[0], parks[0].strip(1)[1] + 0.04, iref_core[1])
rect("m3", casc_pad[1], iref_core[0], parks[0].strip(1)[1] + 0.04, iref_core[1])
rect("m2", sf_pad[0], xcs.box("m5").top + 2.5, parks[1].strip(1)[1], xcs.box("m5").top + 3.2)

# inverter
inverter_x = parks[1].x + 3.0
p_y = park_y + INVERTER_N + 0.95
Placed("nmos", mos(INVERTER_N, LENGTH, 1), inverter_x, park_y)
Placed("pmos", mos(INVERTER_P, LENGTH, 1), inverter_x, p_y)
for device_y, device_w in ((park_y, INVERTER_N), (p_y, INVERTER_P)):
    for k in (0, 1):
        rect("m1", inverter_x + 0.51 * k + 0.045, device_y, inverter_x + 0.51 * k + 0.255, device_y + device_w)
    via("m1", inverter_x + 0.005, device_y, inverter_x + 0.295, device_y + device_w)
rect("m2", inverter_x + 0.045, park_y, inverter_x + 0.255, p_y + INVERTER_P)
rect("m2", inverter_x - 0.9, p_y + INVERTER_P - 0.6, inverter_x + 0.255, p_y + INVERTER_P)
stack("m2", "m4", inverter_x - 0.9, p_y + INVERTER_P - 0.6, inverter_x - 0.2, p_y + INVERTER_P)
rect("m4", parks[0].x - 0.9, enable[0], inverter_x - 0.2, enable[1])
rect("m4", inverter_x - 0.9, enable[0], inverter_x - 0.2, p_y + INVERTER_P)
rect("m1", inverter_x + 0.555, STRAP - 0.2, inverter_x + 0.765, park_y)

# joined gates
rect("poly", inverter_x + 0.34, park_y + INVERTER_N, inverter_x + 0.47, p_y)
en_y = park_y + INVERTER_N + 0.32
rect("poly", inverter_x + 0.255, en_y - 0.07, inverter_x + 0.555, en_y + 0.23)
rect("cont", inverter_x + 0.325, en_y, inverter_x + 0.485, en_y + 0.16)
rect("m1", inverter_x + 0.275, en_y - 0.05, inverter_x + 2.5, en_y + 0.21)
core_en = (en_y - 0.1, en_y + 0.26)

# n-well tie
Placed("ntap1", {"w": "1.000u", "l": "1.000u"}, inverter_x + 1.7, p_y + 0.3)
rect("nwell", inverter_x - 0.31, p_y - 0.31, inverter_x + 2.94, p_y + 1.54)
rect("m1", inverter_x + 0.555, p_y + 0.6, inverter_x + 1.8, p_y + 1.0)
stack("m1", "m4", inverter_x + 1.78, p_y + 0.32, inverter_x + 2.62, p_y + 1.28)

# SUPPLY STRAPS
width = out_spine[1] + 2.6
height = supply_bottom + STRAP
for low, high in ((0, STRAP), (height - STRAP, height)):
    stack("m1", "m3", 0, low, width, high)
tap(0.3, 0.6, width - 0.3, STRAP - 0.6)

# vdd spur down the right edge to the inverter
stack("m3", "m4", width - 1.5, height - STRAP, width - 0.3, height)
rect("m4", width - 1.5, p_y + 0.32, width - 0.3, height)
rect("m4", inverter_x + 1.78, p_y + 0.32, width - 0.3, p_y + 1.28)

# follower drain and xrsf
rect("m2", x3 + 0.045, follower_far[0], x3 + follower.width - 0.045, height - STRAP)
rect("m1", rsf_left.left, rsf_left.bottom, rsf_left.right, height - STRAP)

# cap bottom plates
for cap in (xcb, xcasc, xcs):
    plate = cap.box("m5")
    middle = (plate.left + plate.right) / 2
    stack("m3", "m5", middle - 3.0, 0.6, middle + 3.0, STRAP - 0.6)
    rect("m5", middle - 3.0, 0.6, middle + 3.0, plate.bottom)

# PORTS
rect("m4", load_top.left + 8.0, pk[0], load_top.left + 11.0, height)
via("m3", load_top.left + 8.0, pk[0], load_top.left + 11.0, pk[1])
rect("m2", out_spine[1], sink_drains[-1][0], width, sink_drains[-1][1])
stack("m1", "m3", inverter_x + 1.9, core_en[0] - 0.2, inverter_x + 2.5, core_en[1] + 0.2)
rect("m3", inverter_x + 1.9, core_en[0] - 0.2, width, core_en[1] + 0.2)
rect("m4", rc_low.left, 0, rc_low.right + 0.6, iref_core[1])
via("m3", rc_low.left, iref_core[0], rc_low.right + 0.6, iref_core[1])
rect("m3", sf_pad[0], xcs.box("m5").top + 0.6, sf_pad[1], iref_sf[1])

label("g", "m3", 0.5, sum(gate_strap) / 2)
label("pk", "m4", load_top.left + 9.5, height - 0.5)
label("out", "m2", width - 0.5, sum(sink_drains[-1]) / 2)
label("iref_core", "m4", (rc_low.left + rc_low.right) / 2, 0.5)
label("iref_sf", "m3", sum(sf_pad) / 2, xcs.box("m5").top + 1.0)
label("core_en", "m3", width - 0.5, sum(core_en) / 2)
label("vdd", "m3", 1.0, height - STRAP / 2)
label("vss", "m3", 1.0, STRAP / 2)

# OUTPUT
top.flatten(True)
os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
