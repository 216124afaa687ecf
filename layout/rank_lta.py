# rank_lta: draw the loser-take-all rank cell with the kit's PCells, as build/layout/rank_lta.gds and
# doc/layout_rank_lta.png.
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/rank_lta.py
#
# Devices sit in rows with their channels along x. In each row, every net of the source strips and gates
# has its own Metal2 line under the channels and every net of the drain strips its own line over them.
# Each line runs right to its net's Metal3 trunk in a channel right of the devices, and the capacitors
# sit right of that channel. Substrate-tie rows separate the nMOS rows, and tap rows the pMOS rows.

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import png  # noqa: E402

GDS = os.path.join(ROOT, "build", "layout", "rank_lta.gds")
PNG = os.path.join(ROOT, "doc", "layout_rank_lta.png")
PORTS = ["Y1", "Y2", "X", "XFB", "TD", "TG", "VDD", "VSS", "NB", "PB", "VGP"]
TRUNKS = PORTS + ["T", "drain1", "drain2", "drain3", "well1", "well2", "well3", "mirror", "source0", "source1",
                  "source2", "source3", "inner1", "inner2", "foldinner", "fold", "null1", "null2", "lead",
                  "clampbias", "replica"]
WIDE = {"VSS", "VDD"}

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("rank_lta")
LAYER = {name: ly.layer(number, kind) for name, (number, kind) in {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "NWell": (31, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}.items()}
cache = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = ly.create_cell(name, "SG13_dev", params)
    return cache[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(bottom, top_layer, x, y, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows), x, y)


def um(value):
    return f"{value:g}u"


PITCH_LINE = 0.55                     # Metal2 lines of one row
LINE = 0.3
lines = []                            # (net, leftmost x, y) of every Metal2 line


def hook(net, x, y_from, y_line):
    """A Metal1 riser from a strip or gate contact to its net's line, with the via onto the line."""
    rect("Metal1", x - 0.08, y_from, x + 0.08, y_line)
    via("Metal1", "Metal2", x, y_line)
    lines.append((net, x, y_line))


def row(devices, y, x=0.0, gap=1.2):
    """Devices (kind, w, l, fingers, source, gate, drain) left to right with their channels from y up.

    Returns the row's bottom and top, lines included, and each device's left edge and width.
    """
    below = list(dict.fromkeys([d[4] for d in devices] + [d[5] for d in devices]))
    above = list(dict.fromkeys(d[6] for d in devices))
    height = max(w / fingers for _, w, _, fingers, *_ in devices)
    y_below = {net: y - 1.1 - PITCH_LINE * i for i, net in enumerate(below)}
    y_above = {net: y + height + 0.8 + PITCH_LINE * i for i, net in enumerate(above)}
    edges = []
    for kind, w, l, fingers, source, gate, drain in devices:
        place(pcell(kind, w=um(w), l=um(l), ng=str(fingers)), x, y)
        pitch = l + 0.38
        for k in range(fingers + 1):
            strip = x + 0.15 + k * pitch
            if k % 2 == 0:
                hook(source, strip, y, y_below[source])
            else:
                hook(drain, strip, y + w / fingers, y_above[drain])
        rect("GatPoly", x + 0.34, y - 0.18, x + 0.15 + fingers * pitch - 0.19, y - 0.6)
        via("GatPoly", "Metal1", x + 0.34 + l / 2, y - 0.45)
        hook(gate, x + 0.34 + l / 2, y - 0.45, y_below[gate])
        width = fingers * pitch + 0.3
        edges.append((x, width))
        x += width + gap
    bottom = min(y_below.values()) - 0.5
    return bottom, max(y_above.values()) + 0.5, edges


X_DEVICES = 128.0                     # right edge of the device area
X_TIE = -1.0


ties = []                             # bottoms of the substrate-tie rows


def tie_row(kind, y, net):
    place(pcell(kind, w=um(X_DEVICES - X_TIE), l="1u"), X_TIE, y)
    if kind == "ptap1":
        ties.append(y)
    via("Metal1", "Metal2", X_DEVICES - 0.6, y + 0.5)
    lines.append((net, X_DEVICES - 0.6, y + 0.5))
    return y + 1.0


# resistors: name, width, segment length, segments, first end, second end; both ends at the bottom
RESISTORS = [
    ("xwell1", 1, 14, 4, "Y1", "well1"), ("xwell2", 1, 14, 4, "Y2", "well2"), ("xwell3", 2, 4, 2, "XFB", "well3"),
    ("xdegeneration1", 2, 12.5, 2, "source1", "VSS"), ("xdegeneration2", 2, 12.5, 2, "source2", "VSS"),
    ("xdegeneration3", 2, 12.5, 2, "source3", "VSS"), ("xdegeneration0", 2, 12.5, 2, "source0", "VSS"),
    ("xnull1", 0.5, 17.5, 4, "null1", "drain1"), ("xnull2", 0.5, 17.5, 4, "null2", "drain2"),
    ("xlead_res", 0.5, 6, 2, "lead", "VSS"),
]


def resistors(y):
    ends = list(dict.fromkeys(net for *_, first, second in RESISTORS for net in (first, second)))
    y_line = {net: y - 1.1 - PITCH_LINE * i for i, net in enumerate(ends)}
    x = 0.5
    for _, w, length, segments, first, second in RESISTORS:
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
    return min(y_line.values()) - 0.5, y + max(r[2] for r in RESISTORS) + 0.5


# nMOS area, bottom up, with substrate ties between the rows
y = 0.0
y = tie_row("ptap1", y, "VSS") + 0.5
low, high = resistors(y + 1.1 + PITCH_LINE * 15 + 0.5)
y = tie_row("ptap1", high + 0.5, "VSS") + 0.5

N_ROWS = [
    [("nmos", 6, 40, 3, "VSS", "NB", "TD")],
    [("nmos", 4, 4, 1, "drain1", "clampbias", "T"), ("nmos", 4, 4, 1, "drain2", "clampbias", "T"),
     ("nmos", 4, 4, 1, "replica", "clampbias", "clampbias"), ("nmos", 4, 4, 1, "drain3", "clampbias", "T"),
     ("nmos", 24, 2, 24, "VSS", "replica", "replica")],
    # second stages interdigitated around the fold device, then their shields
    [("nmos", 1.4, 2, 1, "VSS", "drain1", "inner1"), ("nmos", 1.4, 2, 1, "VSS", "drain2", "inner2"),
     ("nmos", 1.5, 2, 1, "VSS", "drain3", "foldinner"), ("nmos", 1.4, 2, 1, "VSS", "drain2", "inner2"),
     ("nmos", 1.4, 2, 1, "VSS", "drain1", "inner1"), ("nmos", 8, 0.5, 2, "inner1", "drain1", "X"),
     ("nmos", 4.4, 0.5, 1, "foldinner", "drain3", "fold"), ("nmos", 8, 0.5, 2, "inner2", "drain2", "X")],
    # loads and the mirror diode in common centroid over two rows
    [("nmos", 14, 14, 1, "source1", "mirror", "drain1"), ("nmos", 14, 14, 1, "source2", "mirror", "drain2"),
     ("nmos", 14, 14, 1, "source3", "mirror", "drain3"), ("nmos", 14, 14, 1, "source0", "mirror", "mirror")],
    [("nmos", 14, 14, 1, "source0", "mirror", "mirror"), ("nmos", 14, 14, 1, "source3", "mirror", "drain3"),
     ("nmos", 14, 14, 1, "source2", "mirror", "drain2"), ("nmos", 14, 14, 1, "source1", "mirror", "drain1")],
]
for devices in N_ROWS:
    below = len(set(d[4] for d in devices) | set(d[5] for d in devices))
    low, high, _ = row(devices, y + 1.1 + PITCH_LINE * (below - 1) + 0.5)
    y = tie_row("ptap1", high + 0.5, "VSS") + 0.5

# tie columns at both sides, 0.4 um from the rows (pSD.b), joined to every row in Metal1
for x in (X_TIE - 1.4, X_DEVICES + 0.4):
    place(pcell("ptap1", w="1u", l=um(ties[-1] + 1.0)), x, 0.0)
for y_tie in ties:
    rect("Metal1", X_TIE - 1.4 + 0.5, y_tie + 0.1, X_TIE + 0.5, y_tie + 0.9)
    rect("Metal1", X_DEVICES - 0.5, y_tie + 0.1, X_DEVICES + 0.9, y_tie + 0.9)

# pMOS area on VDD, one n-well with tap rows
y += 2.5
well_bottom = y
y = tie_row("ntap1", y, "VDD") + 0.5
P_ROWS = [
    [("pmos", 4, 20, 1, "VDD", "PB", "mirror"), ("pmos", 16, 20, 4, "VDD", "PB", "X"),
     ("pmos", 2, 20, 1, "VDD", "PB", "clampbias")],
    [("pmos", 3, 0.5, 3, "VDD", "TG", "T"), ("pmos", 1, 0.5, 1, "VDD", "TD", "TD"),
     ("pmos", 1, 0.5, 1, "VDD", "fold", "fold"), ("pmos", 1, 0.5, 1, "VDD", "fold", "TD")],
]
for devices in P_ROWS:
    below = len(set(d[4] for d in devices) | set(d[5] for d in devices))
    low, high, _ = row(devices, y + 1.1 + PITCH_LINE * (below - 1) + 0.5)
    y = tie_row("ntap1", high + 0.5, "VDD")
rect("NWell", X_TIE - 0.6, well_bottom - 0.6, X_DEVICES + 0.6, y + 0.6)

# bulk-driven row Y1 Y2 X X Y2 Y1 between dummies, each device in a well of its own with its tap above
WELLS = ["VDD", "well1", "well2", "well3", "well3", "well2", "well1", "VDD"]
INPUT = [("pmos", 20, 2.5, 4, "VDD" if well == "VDD" else "T", "VDD" if well == "VDD" else "VGP",
          {"VDD": "VDD", "well1": "drain1", "well2": "drain2", "well3": "drain3"}[well]) for well in WELLS]
y_channel = y + 3.0 + 1.1 + PITCH_LINE * 2 + 0.5
low, high, edges = row(INPUT, y_channel, gap=3.4)
y_tap = high + 0.3
y_well_line = {net: y_tap + 1.8 + PITCH_LINE * i for i, net in enumerate(dict.fromkeys(WELLS))}
for (x, width), well in zip(edges, WELLS):
    # taps inset, so that the buried layers under them keep 3.2 um apart (NBL.c)
    place(pcell("ntap1", w=um(width - 0.6), l="1u"), x + 0.3, y_tap)
    hook(well, x + width / 2, y_tap + 0.5, y_well_line[well])
    rect("NWell", x - 0.6, y_channel - 0.6, x + width + 0.6, y_tap + 1.6)
height = max(y_well_line.values()) + 1.0

# trunks, and each Metal2 line from its device to its trunk
X_CHANNEL = X_DEVICES + 3.0
TRUNK_X = {net: X_CHANNEL + 1.6 * index for index, net in enumerate(TRUNKS)}
for net, x in TRUNK_X.items():
    half = 0.6 if net in WIDE else 0.25
    rect("Metal3", x - half, -1.0, x + half, height + 1.0)
for net, x, y_line in lines:
    rect("Metal2", x, y_line - LINE / 2, TRUNK_X[net], y_line + LINE / 2)
    via("Metal2", "Metal3", TRUNK_X[net], y_line, columns=2 if net in WIDE else 1)


def free_y(wanted):
    y_free = wanted
    while any(abs(y_free - y_line) < 0.8 for _, _, y_line in lines):
        y_free += 0.1
    return y_free


# capacitors right of the channel: top plate first
x_cap = max(TRUNK_X.values()) + 4.0
y_cap = 20.0
for size, top_net, bottom_net in [(12.6, "X", "null1"), (12.6, "X", "null2"), (16.8, "drain3", "lead")]:
    place(pcell("cmim", w=um(size), l=um(size)), x_cap, y_cap)
    y_bottom = free_y(y_cap + 2.0)
    rect("Metal5", x_cap - 2.4, y_bottom - 1.0, x_cap - 0.6, y_bottom + 1.0)
    via("Metal2", "Metal5", x_cap - 1.5, y_bottom, 2, 2)
    rect("Metal2", TRUNK_X[bottom_net], y_bottom - LINE / 2, x_cap - 1.5, y_bottom + LINE / 2)
    via("Metal2", "Metal3", TRUNK_X[bottom_net], y_bottom)
    y_top = free_y(y_cap + size + 3.5)
    rect("TopMetal1", x_cap + 2.0, y_cap + size - 1.0, x_cap + 5.0, y_top + 1.0)
    via("Metal2", "TopMetal1", x_cap + 3.5, y_top, 2, 2)
    rect("Metal2", TRUNK_X[top_net], y_top - LINE / 2, x_cap + 3.5, y_top + LINE / 2)
    via("Metal2", "Metal3", TRUNK_X[top_net], y_top)
    y_cap = y_top + 4.0

# port labels on the Metal3 trunks, at their top ends
for net in PORTS:
    x = TRUNK_X[net]
    rect("Metal3.pin", x - 0.25, height, x + 0.25, height + 1.0)
    for layer in ("Metal3.pin", "Metal3.text"):
        top.shapes(LAYER[layer]).insert(db.DText(net, db.DTrans(x, height + 0.5)))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)
png.write(GDS, PNG)
print(f"rank_lta: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {GDS}, {PNG}")
