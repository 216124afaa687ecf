# Devices sit in rows with their channels along x. In each row the source and gate nets get Metal2 lines under
# the channels and the drain nets lines over them. Every line runs to its net's Metal3 trunk, and the
# capacitors sit left of the devices.

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import draw  # noqa: E402

GDS = os.path.join(ROOT, "build", "layout", "rank_wta.gds")
PNG = os.path.join(ROOT, "doc", "layout_rank_wta.png")
PORTS = ["Y1", "Y2", "X", "XFB", "TD", "TG", "VDD", "VSS", "NB", "PB", "VGP", "NC", "NBX"]
WIDE = {"VSS", "VDD"}
MILLER = 11.5                         # side of each Miller capacitor
TAIL_CAP = 23.0

drawing = draw.Drawing("rank_wta")
ly, top, LAYER = drawing.layout, drawing.top, drawing.layers
pcell, place, rect, via, um = drawing.pcell, drawing.place, drawing.rect, drawing.via, draw.um


LINE = 0.3
LINE_PITCH = 0.55
lines = []                            # (net, x, y) of every via onto a Metal2 line


def hook(net, x, y_from, y_line):
    rect("Metal1", x - 0.08, y_from, x + 0.08, y_line)
    via("Metal1", "Metal2", x, y_line)
    lines.append((net, x, y_line))


def row(devices, floor, x=0.0, gap=1.2, pitch=LINE_PITCH):
    """Place devices (kind, w, l, fingers, source, gate, drain) left to right, with the row's lowest line
    0.5 over floor, and return the row's top, each device's left edge and width, and the channel bottom."""
    below = list(dict.fromkeys([d[4] for d in devices] + [d[5] for d in devices]))
    above = list(dict.fromkeys(d[6] for d in devices))
    height = max(w / fingers for _, w, _, fingers, *_ in devices)
    y = floor + 0.5 + 1.1 + pitch * (len(below) - 1)
    y_below = {net: y - 1.1 - pitch * i for i, net in enumerate(below)}
    y_above = {net: y + height + 0.8 + pitch * i for i, net in enumerate(above)}
    edges = []
    for kind, w, l, fingers, *nets in devices:
        width = drawing.device(kind, w, l, fingers, x, y, nets, y_below, y_above, hook)
        edges.append((x, width))
        x += width + gap
    return max(y_above.values()) + 0.5, edges, y


X_DEVICES = 168.0                     # right edge of the device area
X_TIE = -1.0
ties = []                             # bottoms of the substrate-tie rows


def tie_row(kind, y, net):
    place(pcell(kind, w=um(X_DEVICES - X_TIE), l="1u"), X_TIE, y)
    if kind == "ptap1":
        ties.append(y)
    via("Metal1", "Metal2", X_DEVICES - 0.6, y + 0.5)
    lines.append((net, X_DEVICES - 0.6, y + 0.5))
    return y + 1.5


WIDE_PITCH = 1.0                      # lines of matched nets that run the length of a row

# resistors as straight segments in series: width, segment length, segments, first end, second end
WELL_RESISTORS = [(0.5, 12, 2, "Y1", "well1"), (0.5, 12, 2, "Y2", "well2"), (2, 4, 2, "XFB", "well3")]
NULL_RESISTORS = [(0.5, 13.125, 8, "null2", "X"), (0.5, 13.125, 8, "null1", "X")]


def resistors(groups, floor):
    """Place each group of resistors from its x, and return the row's top and the height of each end's line."""
    ends = list(dict.fromkeys(net for _, group in groups for *_, first, second in group for net in (first, second)))
    y = floor + 0.5 + 1.1 + WIDE_PITCH * (len(ends) - 1)
    y_line = {net: y - 1.1 - WIDE_PITCH * i for i, net in enumerate(ends)}
    tallest = 0.0
    for x, group in groups:
        for w, length, segments, first, second in group:
            for k in range(segments):
                place(pcell("rhigh", w=um(w), l=um(length)), x, y)
                if k == 0:
                    hook(first, x + w / 2, y - 0.2, y_line[first])
                if k == segments - 1:
                    hook(second, x + w / 2, y - 0.2, y_line[second])
                else:
                    y_join = y + length + 0.2 if k % 2 == 0 else y - 0.2
                    rect("Metal1", x + w / 2, y_join - 0.2, x + w + 1.2 + w / 2, y_join + 0.2)
                x += w + 1.2
            x += 0.8
            tallest = max(tallest, length)
    return y + tallest + 1.2, y_line


def sink(n):
    return ("nmos", 1.25, 25, 1, "VSS", "NB", f"fold{n}")


def cascode(n):
    return ("nmos", 2, 1, 1, f"fold{n}", "NC", f"gate{n}")


def load(n):
    return ("pmos", 4, 20, 1, "VDD", "PB", f"gate{n}")


def stage(n):
    return ("pmos", 3, 0.75, 1, "VDD", f"gate{n}", "X")


# Bottom up: the output and clamp sinks, the fold sinks in common centroid, the resistors, the cascodes, the
# anchor and clamps, the pMOS rows on VDD, and the bulk-driven row on top. The gate nodes then run from the cascodes
# to the loads over the shortest stretch.
OUTPUT_SINK = ("nmos", 8, 40, 4, "VSS", "NB", "X")
OUTPUT_EXTRA = ("nmos", 8, 40, 4, "VSS", "NBX", "X")
OUTPUT_ROWS = [
    [("nmos", 2, 40, 1, "VSS", "NB", "clampbias"), ("nmos", 4, 40, 2, "VSS", "NBX", "clampbias")],
    [OUTPUT_EXTRA],
    [OUTPUT_EXTRA],
    [OUTPUT_SINK],
]
SINK_ROWS = [
    [sink(2), sink(1), sink(3)],
    [sink(3), sink(1), sink(2)],
]
CASCODE_ROW = [cascode(1), cascode(2), cascode(3), cascode(3), cascode(2), cascode(1),
               ("nmos", 0.3, 2, 1, "VSS", "sense", "sense"), ("nmos", 0.3, 2, 1, "VSS", "sense", "TD"),
               ("nmos", 0.45, 5, 1, "VSS", "NBX", "sense")]

# nMOS area, a substrate-tie row between rows
y = tie_row("ptap1", 0.0, "VSS")
for devices in OUTPUT_ROWS:
    y = tie_row("ptap1", row(devices, y)[0], "VSS")
for devices in SINK_ROWS:
    y = tie_row("ptap1", row(devices, y, pitch=WIDE_PITCH)[0], "VSS")

# The null resistors sit at the left end, next to their capacitors, so that the null nodes stay short.
resistor_top, resistor_line = resistors([(0.5, NULL_RESISTORS), (30.0, WELL_RESISTORS)], y)
y = tie_row("ptap1", resistor_top, "VSS")
y = tie_row("ptap1", row(CASCODE_ROW, y, pitch=WIDE_PITCH)[0], "VSS")

# tie columns at both sides, 0.4 um from the rows (pSD.b), joined to every row in Metal1
for x in (X_TIE - 1.4, X_DEVICES + 0.4):
    place(pcell("ptap1", w="1u", l=um(ties[-1] + 1.0)), x, 0.0)
for y_tie in ties:
    rect("Metal1", X_TIE - 1.4 + 0.5, y_tie + 0.1, X_TIE + 0.5, y_tie + 0.9)
    rect("Metal1", X_DEVICES - 0.5, y_tie + 0.1, X_DEVICES + 0.9, y_tie + 0.9)


def own_wells(devices, wells, floor):
    """A row of pMOS devices, each in an n-well of its own with its tap over it wired to its well net."""
    high, edges, y_channel = row(devices, floor, gap=3.4, pitch=WIDE_PITCH)
    y_tap = high + 0.3
    y_line = {net: y_tap + 1.8 + WIDE_PITCH * i for i, net in enumerate(dict.fromkeys(wells))}
    for (x, width), well in zip(edges, wells):
        # taps inset, so that the buried layers under them keep 3.2 um apart (NBL.c)
        place(pcell("ntap1", w=um(width - 0.6), l="1u"), x + 0.3, y_tap)
        hook(well, x + width / 2, y_tap + 0.5, y_line[well])
        rect("NWell", x - 0.6, y_channel - 0.6, x + width + 0.6, y_tap + 1.6)
    return max(y_line.values()) + 0.5


# clamps, clamp replica and anchor, each well at its own node
ISOLATED = [
    (("pmos", 0.3, 2, 1, "gate1", "clampbias", "VSS"), "gate1"),
    (("pmos", 0.3, 2, 1, "gate2", "clampbias", "VSS"), "gate2"),
    (("pmos", 0.3, 2, 1, "gate3", "clampbias", "VSS"), "gate3"),
    (("pmos", 16, 2, 8, "replica", "clampbias", "clampbias"), "replica"),
    (("pmos", 32, 0.5, 8, "T", "VGP", "VSS"), "XFB"),
]
y = own_wells([d for d, _ in ISOLATED], [w for _, w in ISOLATED], y + 2.5)

# pMOS area on VDD, one n-well with tap rows. The loads and stages stay whole (see the netlist), so the
# loads are stacked with M3's load between the two input loads, and the stages sit side by side between
# dummies whose terminals all sit on VDD.
DUMMY = ("pmos", 3, 0.75, 1, "VDD", "VDD", "VDD")
STAGE_ROW = [DUMMY, stage(1), stage(2), DUMMY,
             ("pmos", 3, 0.5, 3, "VDD", "TG", "T"), ("pmos", 0.5, 0.5, 1, "VDD", "TD", "TD"),
             ("pmos", 0.6, 0.75, 1, "VDD", "gate3", "sense"), ("pmos", 1.2, 0.75, 1, "VDD", "gate3", "tailnull"),
             ("pmos", 3, 0.75, 1, "VDD", "replica", "replica")]
LOAD_ROWS = [[load(1)], [load(3)], [load(2)]]
y += 2.5
well_bottom = y
y = tie_row("ntap1", y, "VDD")

# The stage row comes first, next to the cascodes, since the sense and TD nodes of the tail loop run
# between the two.
y = tie_row("ntap1", row(STAGE_ROW, y, pitch=WIDE_PITCH)[0], "VDD")
stage_top = y
for devices in LOAD_ROWS:
    y = tie_row("ntap1", row(devices, y, pitch=WIDE_PITCH)[0], "VDD")
rect("NWell", X_TIE - 0.6, well_bottom - 0.6, X_DEVICES + 0.6, y - 0.5 + 0.6)

# bulk-driven row Y1 Y2 X X Y2 Y1 between dummies, whose terminals all sit on VDD
WELLS = ["VDD", "well1", "well2", "well3", "well3", "well2", "well1", "VDD"]
DRAIN = {"well1": "fold1", "well2": "fold2", "well3": "fold3"}
BULK_DRIVEN = [("pmos", 20, 2.5, 4, "VDD", "VDD", "VDD") if well == "VDD" else
               ("pmos", 20, 2.5, 4, "T", "VGP", DRAIN[well]) for well in WELLS]
y = own_wells(BULK_DRIVEN, WELLS, y + 2.5)


def free_y(wanted, step=0.1):
    y_free = wanted
    while any(abs(y_free - y_line) < 0.8 for _, _, y_line in lines):
        y_free += step
    return y_free


def capacitor(size, x, y, bottom_net, x_tab, y_tab):
    """A MIM with its bottom plate joined by a Metal5 tab at x_tab to a line of bottom_net near y_tab."""
    place(pcell("cmim", w=um(size), l=um(size)), x, y)
    y_bottom = free_y(y_tab, -0.1)
    rect("Metal5", x_tab - 0.9, y_bottom - 1.0, x_tab + 0.9, y_bottom + 1.0)
    via("Metal2", "Metal5", x_tab, y_bottom, 2, 2)
    lines.append((bottom_net, x_tab, y_bottom))


# Miller capacitors left of the null resistors, each top plate reached by a TopMetal1 tab straight down to
# its null line, each bottom plate by a tab at its upper right near the cascodes
for index, (null, gate) in enumerate([("null1", "gate1"), ("null2", "gate2")]):
    x = X_TIE - 1.4 - 8.0 - MILLER - index * (MILLER + 8.0)
    y_line = resistor_line[null]
    y_cap = y_line + 3.5
    capacitor(MILLER, x, y_cap, gate, x + MILLER + 1.5, y_cap + MILLER - 1.5)
    rect("TopMetal1", x + 2.0, y_line - 1.0, x + 5.0, y_cap + 1.0)
    via("Metal2", "TopMetal1", x + 3.5, y_line, 2, 2)
    lines.append((null, x + 3.5, y_line))

# tail-loop capacitor left of the pMOS rows, its top at the stage row, top plate to gate3 under it
x_cap = X_TIE - 1.4 - 8.0 - TAIL_CAP
y_cap = stage_top - TAIL_CAP
capacitor(TAIL_CAP, x_cap, y_cap, "tailnull", x_cap + TAIL_CAP + 1.5, y_cap + TAIL_CAP - 1.5)
y_top = free_y(y_cap - 3.5, -0.1)
rect("TopMetal1", x_cap + 2.0, y_top - 1.0, x_cap + 5.0, y_cap + 1.0)
via("Metal2", "TopMetal1", x_cap + 3.5, y_top, 2, 2)
lines.append(("gate3", x_cap + 3.5, y_top))

# Each net's Metal3 trunk runs at the median x of its vias, only as far as its lines reach, and trunks keep
# 1.6 um apart. A trunk of the high-impedance nodes keeps 3.2 um from every other trunk that is not held
# by a supply or the bias block, since 1.6 um coupled the winner's gate into the tail-loop nodes by a few
# fF and cost several degrees. Each line runs from its vias to its trunk.
spots = {}
for net, x, y_line in lines:
    spots.setdefault(net, []).append((x, y_line))


def median_x(net):
    return min(sorted(x for x, _ in spots[net])[len(spots[net]) // 2], X_DEVICES - 4.0)


SENSITIVE = {"gate1", "gate2", "gate3", "null1", "null2", "fold1", "fold2", "fold3", "sense", "TD"}
QUIET = {"VDD", "VSS", "NB", "NBX", "PB", "NC", "VGP"}


def spacing(first, second):
    apart = (first in SENSITIVE or second in SENSITIVE) and not (first in QUIET or second in QUIET)
    return 3.2 if apart else 1.6


TRUNK_X = {}
for net in sorted(spots, key=median_x):
    x = median_x(net)
    while True:
        blocking = [other for other, x_other in TRUNK_X.items() if abs(x - x_other) < spacing(net, other) - 1e-6]
        if not blocking:
            break
        x = max(TRUNK_X[other] + spacing(net, other) for other in blocking)
    TRUNK_X[net] = x
assert max(TRUNK_X.values()) < X_DEVICES + 4.0, "trunks run off the device area"
drawing.trunks(spots, TRUNK_X, WIDE, LINE)
drawing.label_trunks(PORTS, TRUNK_X, spots)

drawing.write(GDS, PNG)
