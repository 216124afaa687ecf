# Devices sit in rows with their channels along x. In each row, every net of the source strips and gates
# has its own Metal2 line under the channels and every net of the drain strips its own line over them.
# Each net has one Metal3 trunk, placed over the devices at the median of its vias, and its lines run to
# it. Keep the high-impedance nets short: their wiring capacitance costs the follower loop its margin.

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import draw  # noqa: E402

GDS = os.path.join(ROOT, "build", "layout", "rank_lta.gds")
PNG = os.path.join(ROOT, "doc", "layout_rank_lta.png")
PORTS = ["Y1", "Y2", "X", "XFB", "TD", "TG", "VDD", "VSS", "NB", "PB", "VGP"]
WIDE = {"VSS", "VDD"}

drawing = draw.Drawing("rank_lta")
ly, top, LAYER = drawing.layout, drawing.top, drawing.layers
pcell, place, rect, via, um = drawing.pcell, drawing.place, drawing.rect, drawing.via, draw.um


PITCH_LINE = 0.55                     # Metal2 lines of one row
LINE = 0.3
# high-impedance nets, 0.6 um more from their neighbours
SENSITIVE = {"drain1", "drain2", "drain3", "X", "T", "well1", "well2", "well3", "lead", "fold", "foldinner",
             "inner1", "inner2", "TD", "TG", "null1", "null2"}
lines = []                            # (net, x, y) of every via onto a Metal2 line


def hook(net, x, y_from, y_line):
    """A Metal1 riser from a strip or gate contact to its net's line, with the via onto the line."""
    rect("Metal1", x - 0.08, y_from, x + 0.08, y_line)
    if net != "tap":
        via("Metal1", "Metal2", x, y_line)
        lines.append((net, x, y_line))


def stack(nets, start, step):
    """Line heights from start, step = +1 upwards or -1 downwards."""
    heights, at = {}, start
    for index, net in enumerate(nets):
        if index:
            at += step * (PITCH_LINE + (0.6 if {net, nets[index - 1]} & SENSITIVE else 0.0))
        heights[net] = at
    return heights


def row(devices, floor, x=0.0, gap=1.2, y_tap=None):
    """Devices (kind, w, l, fingers, source, gate, drain) left to right, their lowest line 0.5 over floor.

    Terminals on the net "tap" drop in Metal1 straight to the tap row at y_tap. Returns the row's top, the
    channels' bottom and each device's left edge and width.
    """
    below = [net for net in dict.fromkeys([d[4] for d in devices] + [d[5] for d in devices]) if net != "tap"]
    above = [net for net in dict.fromkeys(d[6] for d in devices) if net != "tap"]
    height = max(w / fingers for _, w, _, fingers, *_ in devices)
    y = floor + 0.5 + 1.1 - min(stack(below, 0.0, -1).values())
    y_below = stack(below, y - 1.1, -1)
    y_above = stack(above, y + height + 0.8, 1)
    y_below["tap"] = y_above["tap"] = y_tap
    edges = []
    for kind, w, l, fingers, *nets in devices:
        width = drawing.device(kind, w, l, fingers, x, y, nets, y_below, y_above, hook)
        edges.append((x, width))
        x += width + gap
    return max(y_above[net] for net in above) + 0.5, y, edges


X_DEVICES = 128.0                     # right edge of the device area
X_TIE = -1.0
ties = []                             # bottoms of the substrate-tie rows


def tie_row(kind, y, net):
    place(pcell(kind, w=um(X_DEVICES - X_TIE), l="1u"), X_TIE, y)
    if kind == "ptap1":
        ties.append(y)
    via("Metal1", "Metal2", X_DEVICES - 0.6, y + 0.5)
    lines.append((net, X_DEVICES - 0.6, y + 0.5))
    return y + 1.5


# resistors: width, segment length, segments, ends
RESISTORS = [
    (1, 14, 4, "Y1", "well1"), (1, 14, 4, "Y2", "well2"), (2, 4, 2, "XFB", "well3"),
    (2, 12.5, 2, "source1", "VSS"), (2, 12.5, 2, "source2", "VSS"), (2, 12.5, 2, "source3", "VSS"),
    (2, 12.5, 2, "source0", "VSS"), (0.5, 21.25, 4, "null1", "drain1"), (0.5, 21.25, 4, "null2", "drain2"),
]


def resistors(y):
    ends = list(dict.fromkeys(net for *_, first, second in RESISTORS for net in (first, second)))
    y_line = stack(ends, y + max(r[1] for r in RESISTORS) + 1.1, 1)
    x = 0.5
    for w, length, segments, first, second in RESISTORS:
        for k in range(segments):
            place(pcell("rhigh", w=um(w), l=um(length)), x, y)
            if k == 0:
                hook(first, x + w / 2, y + length + 0.2, y_line[first])
            if k == segments - 1:
                hook(second, x + w / 2, y + length + 0.2, y_line[second])
            else:
                y_join = y - 0.2 if k % 2 == 0 else y + length + 0.2
                rect("Metal1", x + w / 2, y_join - 0.2, x + w + 1.2 + w / 2, y_join + 0.2)
            x += w + 1.2
        x += 0.8
    return max(y_line.values()) + 0.5


# resistor row
y = resistors(1.0)

# bulk-driven row Y1 Y2 X X Y2 Y1, a well each
# Dummies tie to their own taps, on VGP. On VDD, Magic gives one dummy the whole tap diffusion of VDD as
# its source junction (400 um2), and ngspice's operating point then fails at slow_cold.
WELLS = ["VGP", "well1", "well2", "well3", "well3", "well2", "well1", "VGP"]
INPUT = [("pmos", 20, 2.5, 4, "tap", "tap", "tap") if well == "VGP" else
         ("pmos", 20, 2.5, 4, "T", "VGP", {"well1": "drain1", "well2": "drain2", "well3": "drain3"}[well])
         for well in WELLS]
y_well_line = stack(list(dict.fromkeys(WELLS)), y + 0.5, 1)
y_tap = max(y_well_line.values()) + 1.0
high, y_channel, edges = row(INPUT, y_tap + 1.0, gap=3.4, y_tap=y_tap + 0.5)
for (x, width), well in zip(edges, WELLS):
    # Inset the taps, so that the buried layers under them keep 3.2 um apart (NBL.c).
    place(pcell("ntap1", w=um(width - 0.6), l="1u"), x + 0.3, y_tap)
    hook(well, x + width / 2, y_tap + 0.5, y_well_line[well])
    if well == "VGP":
        rect("Metal1", x, y_tap + 0.03, x + width, y_tap + 0.97)
    rect("NWell", x - 0.6, y_tap - 0.3, x + width + 0.6, y_channel + 1.0)

# nMOS rows between substrate ties
N_ROWS = [
    # loads, common centroid
    [("nmos", 14, 14, 1, "source1", "mirror", "drain1"), ("nmos", 14, 14, 1, "source2", "mirror", "drain2"),
     ("nmos", 14, 14, 1, "source3", "mirror", "drain3"), ("nmos", 14, 14, 1, "source0", "mirror", "mirror")],
    [("nmos", 14, 14, 1, "source0", "mirror", "mirror"), ("nmos", 14, 14, 1, "source3", "mirror", "drain3"),
     ("nmos", 14, 14, 1, "source2", "mirror", "drain2"), ("nmos", 14, 14, 1, "source1", "mirror", "drain1")],
    # second stages around the fold
    [("nmos", 1.4, 2, 1, "VSS", "drain1", "inner1"), ("nmos", 1.4, 2, 1, "VSS", "drain2", "inner2"),
     ("nmos", 1.5, 2, 1, "VSS", "drain3", "foldinner"), ("nmos", 1.4, 2, 1, "VSS", "drain2", "inner2"),
     ("nmos", 1.4, 2, 1, "VSS", "drain1", "inner1"), ("nmos", 8, 0.5, 2, "inner1", "drain1", "X"),
     ("nmos", 4.4, 0.5, 1, "foldinner", "drain3", "fold"), ("nmos", 8, 0.5, 2, "inner2", "drain2", "X")],
    [("nmos", 4, 4, 1, "drain1", "clampbias", "T"), ("nmos", 4, 4, 1, "drain2", "clampbias", "T"),
     ("nmos", 4, 4, 1, "replica", "clampbias", "clampbias"), ("nmos", 4, 4, 1, "drain3", "clampbias", "T"),
     ("nmos", 24, 2, 24, "VSS", "replica", "replica"), ("nmos", 1, 4, 1, "VSS", "NB", "lead")],
]
# reference fingers, stacked under the tail row
REFERENCE = [("nmos", 2, 40, 1, "VSS", "NB", "TD")]

y_ties = high + 2.0
y = tie_row("ptap1", y_ties, "VSS")
for devices in N_ROWS:
    y = tie_row("ptap1", row(devices, y)[0], "VSS")
for _ in range(3):
    y = row(REFERENCE, y)[0]
y = tie_row("ptap1", y, "VSS")

# tie columns 0.4 um from the rows (pSD.b)
for x in (X_TIE - 1.4, X_DEVICES + 0.4):
    place(pcell("ptap1", w="1u", l=um(ties[-1] + 1.0 - y_ties)), x, y_ties)
for y_tie in ties:
    rect("Metal1", X_TIE - 1.4 + 0.5, y_tie + 0.1, X_TIE + 0.5, y_tie + 0.9)
    rect("Metal1", X_DEVICES - 0.5, y_tie + 0.1, X_DEVICES + 0.9, y_tie + 0.9)

# VDD well, tail row over the reference
y += 2.5
well_bottom = y
y = tie_row("ntap1", y, "VDD")
P_ROWS = [
    ([("pmos", 3, 0.5, 3, "VDD", "TG", "T"), ("pmos", 1, 0.5, 1, "VDD", "TD", "TD"),
      ("pmos", 1, 0.5, 1, "VDD", "fold", "TD"), ("pmos", 1, 0.5, 1, "VDD", "fold", "fold")], 36.0),
    ([("pmos", 4, 20, 1, "VDD", "PB", "mirror"), ("pmos", 16, 20, 4, "VDD", "PB", "X"),
      ("pmos", 2, 20, 1, "VDD", "PB", "clampbias")], 0.0),
]
for devices, x in P_ROWS:
    y = tie_row("ntap1", row(devices, y, x)[0], "VDD")
rect("NWell", X_TIE - 0.6, well_bottom - 0.6, X_DEVICES + 0.6, y - 0.5 + 0.6)


def free_y(wanted):
    y_free = wanted
    while any(abs(y_free - y_line) < 0.8 for _, _, y_line in lines):
        y_free += 0.1
    return y_free


# capacitors, top plate first
# Keep them side by side. Each bottom plate reaches its line through a Metal5 strap along its side, and two
# stacked capacitors' straps could meet.
x_cap, y_cap = X_DEVICES + 8.0, 60.0
for size, top_net, bottom_net in [(12.6, "X", "null1"), (12.6, "X", "null2"), (21.7, "drain3", "lead")]:
    place(pcell("cmim", w=um(size), l=um(size)), x_cap, y_cap)
    y_bottom = free_y(y_cap + 2.0)
    rect("Metal5", x_cap - 2.4, min(y_bottom - 1.0, y_cap), x_cap - 0.3, max(y_bottom + 1.0, y_cap + 2.0))
    via("Metal2", "Metal5", x_cap - 1.5, y_bottom, 2, 2)
    lines.append((bottom_net, x_cap - 1.5, y_bottom))
    y_top = free_y(y_cap + size + 3.5)
    rect("TopMetal1", x_cap + 2.0, y_cap + size - 1.0, x_cap + 5.0, y_top + 1.0)
    via("Metal2", "TopMetal1", x_cap + 3.5, y_top, 2, 2)
    lines.append((top_net, x_cap + 3.5, y_top))
    x_cap += size + 8.0

# trunks and lines
spots = {}
for net, x, y_line in lines:
    spots.setdefault(net, []).append((x, y_line))


def median_x(net):
    return min(sorted(x for x, _ in spots[net])[len(spots[net]) // 2], X_DEVICES - 4.0)


TRUNK_X = {}
for net in sorted(spots, key=median_x):
    TRUNK_X[net] = max([median_x(net)] + [x + 1.6 for x in TRUNK_X.values() if x > median_x(net) - 1.6])
assert max(TRUNK_X.values()) < X_DEVICES + 4.0, "trunks run into the capacitors"
drawing.trunks(spots, TRUNK_X, WIDE, LINE)
drawing.label_trunks(PORTS, TRUNK_X, spots)

drawing.write(GDS, PNG)
