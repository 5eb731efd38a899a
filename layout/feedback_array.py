import math
import sys

import gdstk

from primitives import Drawing, snap

# unit counts, each group split evenly about the centre
ARRAY_UNITS = 32
POLE_ZERO_UNITS = 40
FEEDBACK_UNITS = 2

# native 5 V unit
WIDTH = 2.5
LENGTH = 12.5
END = 0.5  # source and drain length, as in the schematic's ad and as
PITCH = 3.6

# horizontal tracks, bottom and top edge of each
OUT = (-1.6, -0.7)
VGR = (-2.6, -2.1)
VG = (-4.2, -3.7)
SUM = (14.0, 14.5)
VD = (15.6, 16.1)
SHIELDS = [(-3.3, -3.0), (14.9, 15.2)]  # vss between vgr and vg, and between sum and vd
PEDESTAL = 17.2  # bottom of the pedestal sink's diffusion
RING_BOTTOM = -5.0
RING_TOP = 19.2
RING_WIDTH = 0.8

# pedestal sink, thin-oxide nfet_01v8
SINK_WIDTH = 0.5
SINK_LENGTH = 20.0
SINK_END = 0.29

# gate, drain and source of each kind of unit
NETS = {
    "array": ("vgr", "vd", "out"),
    "pole_zero": ("vg", "sum", "out"),
    "feedback": ("vg", "in", "out"),
    "dummy": ("vss", "vss", "vss"),
}
TRACKS = {"out": OUT, "vgr": VGR, "vg": VG, "sum": SUM, "vd": VD}

drawing = Drawing("feedback_array")
box, cuts, label = drawing.box, drawing.cuts, drawing.label


# kinds from left to right
def placement():
    if ARRAY_UNITS % 2 or POLE_ZERO_UNITS % 2:
        sys.exit("array and pole-zero counts must be even to place them symmetrically")
    array, pole_zero = ARRAY_UNITS // 2, POLE_ZERO_UNITS // 2
    inner = []
    for k in range(array + pole_zero):
        if round((k + 1) * pole_zero / (array + pole_zero)) > inner.count("pole_zero"):
            inner.append("pole_zero")
        else:
            inner.append("array")
    return ["dummy"] + inner[::-1] + ["feedback"] * FEEDBACK_UNITS + inner + ["dummy"]


# via1, met2 and via2 from a met1 pad up to the anode strip at x = 0
def anode_stack(y):
    box("via", -0.075, y - 0.075, 0.075, y + 0.075)
    box("met2", -0.3, y - 0.3, 0.3, y + 0.3)
    box("via2", -0.1, y - 0.1, 0.1, y + 0.1)


def unit(x, kind):
    gate, drain, source = NETS[kind]

    # device
    box("diff", x, -END, x + WIDTH, LENGTH + END)
    box("poly", x - 0.13, 0, x + WIDTH + 0.13, LENGTH)
    box("poly", x + WIDTH, 0, x + WIDTH + 0.55, 0.5)
    cuts("licon", x + 0.06, -0.37, x + WIDTH - 0.06, -0.2)
    cuts("licon", x + 0.06, LENGTH + 0.2, x + WIDTH - 0.06, LENGTH + 0.37)
    box("licon", x + 2.8, 0.15, x + 2.97, 0.32)
    box("npc", x + 2.7, 0.05, x + 3.07, 0.42)

    # source
    bottom = OUT[0] if source == "out" else RING_BOTTOM
    box("li", x + 0.065, bottom, x + WIDTH - 0.065, -0.12)
    if source == "out":
        cuts("mcon", x + 0.2, OUT[0] + 0.2, x + WIDTH - 0.2, OUT[1] - 0.2)

    # gate
    bottom = TRACKS[gate][0] if gate in TRACKS else RING_BOTTOM
    box("li", x + 2.72, bottom, x + 3.05, 0.4)
    if gate in TRACKS:
        cuts("mcon", x + 2.8, bottom + 0.165, x + 2.97, bottom + 0.335)

    # drain
    box("li", x + 0.065, LENGTH + 0.12, x + WIDTH - 0.065, LENGTH + 0.45)
    if drain in TRACKS:
        top = TRACKS[drain][1]
        box("li", x + 1.0, LENGTH + 0.12, x + 1.5, top)
        cuts("mcon", x + 1.1, top - 0.335, x + 1.4, top - 0.165)
    elif drain == "vss":
        box("li", x + 1.0, LENGTH + 0.12, x + 1.5, RING_TOP)
    else:
        cuts("mcon", x + 0.1, LENGTH + 0.2, x + WIDTH - 0.1, LENGTH + 0.37)


kinds = placement()
count = len(kinds)
places = [snap((i - (count - 1) / 2) * PITCH - WIDTH / 2) for i in range(count)]

# matched row
for x, kind in zip(places, kinds):
    unit(x, kind)
left, right = places[0], places[-1] + WIDTH
reach = places[-1] + 3.05  # gate contact of the last unit
box("nsdm", left - 0.125, -END - 0.125, right + 0.125, LENGTH + END + 0.125)
box("lvtn", left - 0.185, -END - 0.185, right + 0.185, LENGTH + END + 0.185)
box("hvntm", left - 0.185, -END - 0.185, right + 0.185, LENGTH + END + 0.185)
box("hvi", -reach - 0.6, -END - 0.6, reach + 0.6, LENGTH + END + 0.6)

# tracks over the active units
first, last = places[1] - 0.2, places[-2] + 3.25
for net, (y0, y1) in TRACKS.items():
    box("met1", first, y0, last, y1)
    label("met1", net, first + 0.3, (y0 + y1) / 2)

# feedback drains, gathered at the centre
feedback = [x for x, kind in zip(places, kinds) if kind == "feedback"]
box("met1", feedback[0] + 0.05, LENGTH + 0.05, feedback[-1] + WIDTH - 0.05, LENGTH + 0.55)
stacks = [LENGTH + 0.3, PEDESTAL + SINK_WIDTH / 2]
anode_stack(stacks[0])

# pedestal sink, drain contact at the centre
low, high = PEDESTAL, PEDESTAL + SINK_WIDTH
start = SINK_END / 2
stop = start + SINK_LENGTH
box("diff", -start, low, stop + SINK_END, high)
box("nsdm", -start - 0.125, low - 0.125, stop + SINK_END + 0.125, high + 0.125)
box("poly", start, low - 0.13, stop, high + 0.13)
for x in (0, stop + start):
    box("licon", x - 0.085, low + 0.165, x + 0.085, low + 0.335)
box("li", stop - 0.02, low + 0.085, stop + SINK_END + 0.165, RING_TOP)
box("li", -0.3, low + 0.085, start - 0.03, low + 0.415)
box("mcon", -0.085, low + 0.165, 0.085, low + 0.335)
box("met1", -0.3, low, 0.3, high)
anode_stack(stacks[1])

# pedestal gate contact
pad = stop - 0.845
box("poly", pad - 0.3, high, pad + 0.3, high + 0.55)
box("licon", pad - 0.085, high + 0.3, pad + 0.085, high + 0.47)
box("npc", pad - 0.185, high + 0.2, pad + 0.185, high + 0.57)
box("li", pad - 0.165, high + 0.22, pad + 0.165, high + 0.8)
box("mcon", pad - 0.085, high + 0.55, pad + 0.085, high + 0.72)
box("met1", pad - 0.4, high + 0.4, pad + 0.4, high + 1.0)
label("met1", "vped", pad, high + 0.7)

# guard ring
inner = (-reach - 1.6, RING_BOTTOM, reach + 1.6, RING_TOP)
drawing.guard_ring(*inner, RING_WIDTH)
for y0, y1 in SHIELDS:
    box("met1", inner[0], y0, inner[2], y1)
label("met1", "vss", inner[0] - RING_WIDTH / 2, 0)
edge = RING_TOP + RING_WIDTH

# anode on met3, between vss on met2 below, met3 beside and met4 above
box("met3", -0.3, LENGTH, 0.3, edge)
label("met3", "in", 0, edge - 0.3)
shield = gdstk.rectangle((-1.5, LENGTH - 0.3), (1.5, edge))
holes = [gdstk.rectangle((-0.6, y - 0.6), (0.6, y + 0.6)) for y in stacks]
drawing.polygons("met2", gdstk.boolean(shield, holes, "not"))
cuts("via", -1.4, RING_TOP + 0.1, 1.4, edge - 0.1)
for side in (-1, 1):
    x0, x1 = sorted((side * 0.9, side * 1.5))
    box("met3", x0, LENGTH - 0.3, x1, edge)
    for y in range(math.ceil(LENGTH), math.floor(edge - 1.0)):
        cuts("via2", x0 + 0.2, y, x1 - 0.2, y + 0.2)
        cuts("via3", x0 + 0.2, y + 0.45, x1 - 0.2, y + 0.65)
box("met4", -1.5, LENGTH - 0.3, 1.5, edge)

drawing.write(sys.argv[1])
