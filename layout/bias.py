# Each device is one row with its channel along x. Its S/D strips reach down and up to Metal2 lines, its gate
# fingers join in a poly bar under the channel, and every line runs right to its net's Metal3 trunk.

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import draw  # noqa: E402

GDS = os.path.join(ROOT, "build", "layout", "bias.gds")
PNG = os.path.join(ROOT, "doc", "layout_bias.png")
PORTS = ["IBIAS", "VDD", "VSS", "NB", "PB", "VGP", "NC"]

drawing = draw.Drawing("bias")
ly, top, LAYER = drawing.layout, drawing.top, drawing.layers
pcell, place, rect, via, um = drawing.pcell, drawing.place, drawing.rect, drawing.via, draw.um


# devices, bottom row first: name, kind, total w, l, fingers, (even strips, odd strips, gate)
NB_GROUP = [
    # NB mirror, interdigitated: reference, copy, copy, reference
    ("xref_nb_a", "nmos", 2, 40, 1, ("VSS", "NB", "NB")),
    ("xsink_pb", "nmos", 2, 40, 1, ("VSS", "sink_pb", "NB")),
    ("xsink_nc", "nmos", 2, 40, 1, ("VSS", "NC", "NB")),
    ("xref_nb_b", "nmos", 2, 40, 1, ("VSS", "NB", "NB")),
]
SMALL_GROUP = [
    ("xref_cas", "nmos", 8, 1, 2, ("NB", "IBIAS", "IBIAS")),
    ("xcas_pb", "nmos", 1, 1, 1, ("sink_pb", "PB", "IBIAS")),
    ("xtop_vgp", "nmos", 16, 1, 4, ("VGP", "self", "self")),
    ("xbottom_vgp", "nmos", 4, 7.5, 4, ("VSS", "VGP", "self")),
    ("xoffset", "nmos", 2, 1, 1, ("VGP", "offset", "NC")),
    ("xreplica_nc", "nmos", 4, 1, 1, ("offset", "rdrain", "NC")),
    ("xfollow_nc", "nmos", 1, 1, 1, ("NC", "VDD", "rdrain")),
]
PB_GROUP = [
    # PB mirror, common-centroid: the four VGP sources around the diode and the NC source
    ("xsource_vgp_a", "pmos", 4, 20, 1, ("VDD", "self", "PB")),
    ("xsource_vgp_b", "pmos", 4, 20, 1, ("VDD", "self", "PB")),
    ("xdiode_pb", "pmos", 4, 20, 1, ("VDD", "PB", "PB")),
    ("xsource_nc", "pmos", 4, 20, 1, ("VDD", "rdrain", "PB")),
    ("xsource_vgp_c", "pmos", 4, 20, 1, ("VDD", "self", "PB")),
    ("xsource_vgp_d", "pmos", 4, 20, 1, ("VDD", "self", "PB")),
]
TRUNKS = ["IBIAS", "NB", "sink_pb", "NC", "offset", "VGP", "self", "PB", "VDD", "rdrain", "VSS"]
WIDE = {"VSS", "VDD"}

BELOW, ABOVE, GAP = 1.5, 0.9, 0.5     # strip reach under and over a row's channel, space between rows
LINE = 0.3                            # Metal2 line width
X_DEVICES = 42.0                      # right edge of the device area
X_CHANNEL = 44.6                      # first trunk
PITCH = 1.6                           # trunk pitch
TRUNK_X = {net: X_CHANNEL + PITCH * index for index, net in enumerate(TRUNKS)}
lines = []                            # (net, x from, y), Metal2 lines to their trunks


def device(entry, y):
    """Draw one device with its channel bottom at y, and return the row's top."""
    name, kind, width, length, fingers, (even_net, odd_net, gate_net) = entry
    finger_w = width / fingers
    place(pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers)), 0, y)
    pitch = length + 0.38
    strips = [0.15 + k * pitch for k in range(fingers + 1)]
    y_even, y_odd = y - BELOW + 0.2, y + finger_w + ABOVE - 0.2
    for k, x in enumerate(strips):
        if k % 2 == 0:
            rect("Metal1", x - 0.08, y, x + 0.08, y - BELOW)
            via("Metal1", "Metal2", x, y_even)
        else:
            rect("Metal1", x - 0.08, y + finger_w, x + 0.08, y + finger_w + ABOVE)
            via("Metal1", "Metal2", x, y_odd)
    # poly bar joining the fingers under the channel, with one contact in the first finger
    y_gate = y - 0.45
    rect("GatPoly", 0.34, y - 0.18, strips[-1] - 0.19, y - 0.6)
    via("GatPoly", "Metal2", 0.34 + length / 2, y_gate)
    rect("Metal1", 0.34 + length / 2 - 0.145, y_gate - 0.2, 0.34 + length / 2 + 0.145, y_gate + 0.2)  # M1.d
    lines.extend([(even_net, strips[0], y_even), (odd_net, strips[1], y_odd), (gate_net, 0.34 + length / 2, y_gate)])
    return y + finger_w + ABOVE


X_TIE = -0.8                          # left end of a tie row, 0.4 from the tie column (pSD.b)


def tie_row(kind, y, x1=X_TIE, x2=X_DEVICES, net="VSS"):
    """A tap row of the given kind from x1 to x2 at y, wired to its net's trunk."""
    place(pcell(kind, w=f"{x2 - x1:g}u", l="1u"), x1, y)
    if kind == "ptap1":
        # Metal1 bridges to the tie columns
        rect("Metal1", -2.2 + 0.23, y + 0.1, x1 + 0.5, y + 0.9)
        rect("Metal1", x2 - 0.5, y + 0.1, X_DEVICES + 0.4 + 0.77, y + 0.9)
    via("Metal1", "Metal2", x2 - 0.6, y + 0.5)
    lines.append((net, x2 - 0.6, y + 0.5))
    return y + 1.0


# nMOS area: tie rows under, between and over the groups, and tie columns at both sides
y = 0.0
ties = [y]
y = tie_row("ptap1", y) + GAP + BELOW
for entry in NB_GROUP:
    y = device(entry, y) + GAP + BELOW
y -= BELOW
ties.append(y)
y = tie_row("ptap1", y) + GAP + BELOW
for index, entry in enumerate(SMALL_GROUP):
    if index == 4:
        y -= BELOW
        ties.append(y)
        y = tie_row("ptap1", y) + GAP + BELOW
    y = device(entry, y) + GAP + BELOW
y -= BELOW
ties.append(y)
y = tie_row("ptap1", y)
for x in (-2.2, X_DEVICES + 0.4):
    place(pcell("ptap1", w="1u", l=f"{y:g}u"), x, 0)

# pMOS area: one n-well with tap rows under, in the middle of and over the rows
y += 2.5
well_bottom = y
y = tie_row("ntap1", y, net="VDD") + GAP + BELOW
for index, entry in enumerate(PB_GROUP):
    if index == 3:
        y -= BELOW
        y = tie_row("ntap1", y, net="VDD") + GAP + BELOW
    y = device(entry, y) + GAP + BELOW
y -= BELOW
y = tie_row("ntap1", y, net="VDD")
rect("NWell", -1.6, well_bottom - 0.6, X_DEVICES + 0.6, y + 0.6)
height = y + 0.6

# trunks, and each Metal2 line from its device to its trunk
for net, x in TRUNK_X.items():
    half = 0.6 if net in WIDE else 0.25
    rect("Metal3", x - half, -1.0, x + half, height + 1.0)
for net, x, y_line in lines:
    rect("Metal2", x, y_line - LINE / 2, TRUNK_X[net], y_line + LINE / 2)
    via("Metal2", "Metal3", TRUNK_X[net], y_line, columns=2 if net in WIDE else 1)

# Capacitors right of the trunks. Their Metal2 lines take heights that no device line uses.
def free_y(wanted):
    y_free = wanted
    while any(abs(y_free - y_line) < 0.8 for _, _, y_line in lines):
        y_free += 0.1
    return y_free


def capacitor(size, y_cap, top_net):
    """A MIM at x_cap with its bottom plate to VSS by a Metal5 tab on its left, and its top plate to top_net by
    a TopMetal1 tab over it. Returns the height of the top plate's line."""
    y_bottom = free_y(y_cap + 2.0)
    place(pcell("cmim", w=um(size), l=um(size)), x_cap, y_cap)
    rect("Metal5", x_cap - 2.4, y_bottom - 1.0, x_cap - 0.6, y_bottom + 1.0)
    via("Metal2", "Metal5", x_cap - 1.5, y_bottom, 2, 2)
    rect("Metal2", TRUNK_X["VSS"], y_bottom - LINE / 2, x_cap - 1.5, y_bottom + LINE / 2)
    via("Metal2", "Metal3", TRUNK_X["VSS"], y_bottom, 2)
    y_top = free_y(y_cap + size + 3.5)
    rect("TopMetal1", x_cap + 2.0, y_cap + size, x_cap + 5.0, y_top + 1.0)
    via("Metal2", "TopMetal1", x_cap + 3.5, y_top, 2, 2)
    rect("Metal2", TRUNK_X[top_net], y_top - LINE / 2, x_cap + 3.5, y_top + LINE / 2)
    via("Metal2", "Metal3", TRUNK_X[top_net], y_top)
    return y_top


# NC loop compensation
x_cap = TRUNK_X["VSS"] + 3.0
y_top = capacitor(10.0, free_y(6.0) - 2.0, "rdrain")

# VGP decoupling over the NC capacitor
capacitor(36.5, y_top + 4.0, "VGP")

# port labels on the Metal3 trunks, at their top ends
for net in PORTS:
    x = TRUNK_X[net]
    rect("Metal3.pin", x - 0.25, height, x + 0.25, height + 1.0)
    for layer in ("Metal3.pin", "Metal3.text"):
        top.shapes(LAYER[layer]).insert(db.DText(net, db.DTrans(x, height + 0.5)))

drawing.write(GDS, PNG)
