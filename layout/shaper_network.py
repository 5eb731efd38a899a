import sys

from primitives import Drawing

# high-po segment, 0.35 um wide
WIDTH = 0.35
HEAD = 2.16  # poly past the resistor marker: the 2.0 um contact slot and 0.08 um on each side
PITCH = 0.83  # 0.48 um between bars
RT_SEGMENT = 61.68
RO_LENGTH = 37.06

# MIM units, each on its own bottom plate
C_UNIT = 5.7
CO_UNIT = 11.03
ENCLOSURE = 0.14  # met3 past capm, and capm past via3
GAP = 1.3  # between bottom plates, 1.2 by rule
STRAP = 0.8  # met4 over each cap, a strip down its middle

# nodes of the two RT halves; segments alternate in direction, so each pair joins at one end
RA = ["amp", "ra1", "ra2", "ra3", "mid"]
RB = ["mid", "rb1", "rb2", "rb3", "sum"]


def segment(nodes, k):
    return (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])


# bottom net, top net and length of each bar from left to right: Ro between a dummy of its own and the
# RT row's end dummy, then RA and RB interleaved, then the other end dummy
row = [("vss", "vss", RO_LENGTH), ("amp", "shp", RO_LENGTH), ("vss", "vss", RT_SEGMENT)]
for k in range(4):
    row += [segment(RA, k) + (RT_SEGMENT,), segment(RB, k) + (RT_SEGMENT,)]
row += [("vss", "vss", RT_SEGMENT)]
RO, RB4 = 1, len(row) - 2

# met2 tracks under and over the row, one height each
BOTTOM = {net: -HEAD - 0.64 - 0.6 * i for i, net in enumerate(["ra2", "rb2", "mid", "sum", "amp"])}
TOP = {net: RT_SEGMENT + HEAD + 0.64 + 0.6 * (i // 2) for i, net in enumerate(["ra1", "ra3", "rb1", "rb3"])}
SHP = RT_SEGMENT + HEAD + 2.44

# capacitor column right of the row, with the risers of sum and mid left of C2 and C3
CAPS_LEFT = 11.0
CAPS_BOTTOM = -3.5
SUM_RISER = 14.2
MID_RISER = 13.5

drawing = Drawing("shaper_network")
box, cuts, label, via1, via2, via3 = drawing.box, drawing.cuts, drawing.label, drawing.via1, drawing.via2, drawing.via3


def centre(k):
    return k * PITCH + WIDTH / 2


# one contacted head, from y0 up to y1
def head(x, y0, y1):
    box("licon", x + 0.08, y0 + 0.08, x + 0.27, y1 - 0.08)
    for layer in ("li", "met1"):
        box(layer, x, y0, x + WIDTH, y1)
    cuts("mcon", x + 0.09, y0 + 0.08, x + 0.26, y1 - 0.08)


def bar(k, length):
    x = k * PITCH
    box("poly", x, -HEAD, x + WIDTH, length + HEAD)
    box("poly_res", x, 0, x + WIDTH, length)
    head(x, -HEAD, 0)
    head(x, length, length + HEAD)


# plate, cap, and the top plate's cuts under a met4 strip; returns the cap's box
# met4 covers only a strip, since Magic adds met4 to met3 overlap over the whole cap to the MIM device
def mim(x, y, side):
    box("met3", x, y, x + side + 2 * ENCLOSURE, y + side + 2 * ENCLOSURE)
    x0, y0, x1, y1 = x + ENCLOSURE, y + ENCLOSURE, x + ENCLOSURE + side, y + ENCLOSURE + side
    box("capm", x0, y0, x1, y1)
    middle = (x0 + x1) / 2
    cuts("via3", middle - STRAP / 2 + 0.065, y0 + ENCLOSURE, middle + STRAP / 2 - 0.065, y1 - ENCLOSURE)
    box("met4", middle - STRAP / 2, y0, middle + STRAP / 2, y1)
    return x0, y0, x1, y1


# met4 strip from the middle of one cap to the middle of another above it
def join(lower, upper):
    middle = (lower[0] + lower[2]) / 2
    box("met4", middle - STRAP / 2, lower[1], middle + STRAP / 2, upper[3])


# via2 and via3 on a met3 island
def island(x, y):
    box("met3", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    via2(x, y)
    via3(x, y)


# resistor row
for k, (_, _, length) in enumerate(row):
    bar(k, length)
right = (len(row) - 1) * PITCH + WIDTH
for layer in ("rpm", "psdm", "npc"):
    box(layer, -0.2, -HEAD - 0.2, right + 0.2, RT_SEGMENT + HEAD + 0.2)

# capacitor column: C2, C3A and C3B at its right edge, then Co1 to Co4
c_plate, co_plate = C_UNIT + 2 * ENCLOSURE, CO_UNIT + 2 * ENCLOSURE
caps_right = CAPS_LEFT + co_plate
y = CAPS_BOTTOM
units = {}
for name, side in (("c2", C_UNIT), ("c3a", C_UNIT), ("c3b", C_UNIT), ("co1", CO_UNIT), ("co2", CO_UNIT),
                   ("co3", CO_UNIT), ("co4", CO_UNIT)):
    units[name] = mim(caps_right - side - 2 * ENCLOSURE, y, side)
    y += side + 2 * ENCLOSURE + GAP
caps_top = y - GAP

# ring
inner = (-1.5, BOTTOM["amp"] - 1.0, caps_right + 1.0, caps_top + 0.6)
drawing.guard_ring(*inner, 0.8)
label("met1", "vss", inner[0] - 0.4, RT_SEGMENT / 2)

# stubs down and up from the heads; dummies run on to the ring
spans = {}
for k, (bottom, top, length) in enumerate(row):
    x, cx = k * PITCH, centre(k)
    if bottom == "vss":
        box("met1", x, inner[1], x + WIDTH, -HEAD)
    else:
        box("met1", x, BOTTOM[bottom] - 0.16, x + WIDTH, -HEAD)
        via1(cx, BOTTOM[bottom])
        spans.setdefault(bottom, []).append(cx)
    if top == "vss":
        box("met1", x, length + HEAD, x + WIDTH, inner[3])
    elif top in TOP:
        box("met1", x, length + HEAD, x + WIDTH, TOP[top] + 0.16)
        via1(cx, TOP[top])
        spans.setdefault(top, []).append(cx)

# straps between segments, and the port nets out to the capacitors
spans["mid"].append(MID_RISER)
spans["sum"].append(SUM_RISER)
spans["amp"].append((units["c2"][0] + units["c2"][2]) / 2)
for net, xs in spans.items():
    y = BOTTOM[net] if net in BOTTOM else TOP[net]
    box("met2", min(xs) - 0.2, y - 0.16, max(xs) + 0.2, y + 0.16)
label("met2", "amp", centre(RO), BOTTOM["amp"])
label("met2", "sum", centre(RB4), BOTTOM["sum"])

# C2 bottom plate down to amp
x0, y0, x1, y1 = units["c2"]
tab = (x0 + x1) / 2
box("met3", tab - 0.4, BOTTOM["amp"] - 0.4, tab + 0.4, y0)
via2(tab, BOTTOM["amp"])

# C2 top plate over to sum
y = (y0 + y1) / 2
box("met4", SUM_RISER - 0.4, y - 0.4, (x0 + x1) / 2, y + 0.4)
island(SUM_RISER, y)
box("met2", SUM_RISER - 0.2, BOTTOM["sum"] - 0.16, SUM_RISER + 0.2, y + 0.2)

# C3 top plates joined, over to mid
x0, y0, x1, y1 = units["c3a"]
join(units["c3a"], units["c3b"])
y = (y0 + y1) / 2
box("met4", MID_RISER - 0.4, y - 0.4, (x0 + x1) / 2, y + 0.4)
island(MID_RISER, y)
box("met2", MID_RISER - 0.2, BOTTOM["mid"] - 0.16, MID_RISER + 0.2, y + 0.2)

# Co top plates joined, and shp from the top of Ro
join(units["co1"], units["co4"])
x0, _, x1, _ = units["co4"]
top = RO_LENGTH + HEAD
box("met2", centre(RO) - 0.2, top - 0.4, centre(RO) + 0.2, SHP + 0.2)
via1(centre(RO), top - 0.2)
island(centre(RO), SHP)
box("met4", centre(RO) - 0.4, SHP - 0.3, (x0 + x1) / 2, SHP + 0.3)
label("met4", "shp", centre(RO), SHP)

# vss plates joined at the right, and down to the ring side under them
low = units["c3a"][1] + 0.5
box("met3", caps_right, low, inner[2] + 0.8, caps_top)
box("met2", inner[2], low, inner[2] + 0.8, caps_top)
for layer in ("via", "via2"):
    cuts(layer, inner[2] + 0.1, low + 0.1, inner[2] + 0.7, caps_top - 0.1)

drawing.write(sys.argv[1])
