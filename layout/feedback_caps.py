import sys

import gdstk

from primitives import Drawing

# MIM unit, as in the schematic
UNIT = 4.70
MARGIN = 0.14  # met3 past the capm edge, and the met4 plate inside it
CUT_MARGIN = 0.3  # via2 and via3 from a capm edge

# a column gap holds in's exit, met5 over a vss met4 shield clear of the sum plates
GAP_X = 2.8
# out's plate and a dummy's, each 0.14 past its capm, stay 1.2 apart and 1.34 from the other capm
GAP_Y = 1.6
PITCH_X = UNIT + GAP_X
PITCH_Y = UNIT + GAP_Y

# active units, with a ring of dummies round them
COLUMNS = 7
ROWS = 3
POLE_ZERO_UNITS = 20

SPACE = 0.4  # met4 from a plate to the shield; a plate is over 3 um wide
BRIDGE = 0.5  # sum straps between plates, narrow to keep sum off out's sheet
TIE = 1.0  # vss straps between dummies, with via3 down to their sheet
SUM_WIDTH = 0.6
OUT_WIDTH = 0.6
VIA4 = 0.8
MET5 = 1.6

# site of the feedback unit's two via4 cuts, from a unit's corner, and via3's distance from it
SITE = (UNIT - MARGIN - 0.3 - 3 * VIA4, (UNIT - VIA4) / 2, UNIT - MARGIN - 0.3, (UNIT + VIA4) / 2)
KEEP = 0.3

# top plate cross: the across bar holds the via4 site, the upright one the straps above and below
CROSS = 1.4
STRIP = 0.8

drawing = Drawing("feedback_caps")
box, cuts, label = drawing.box, drawing.cuts, drawing.label


# kind of each unit by column and row, the feedback unit at the centre
def placement():
    kinds = {}
    for column in range(COLUMNS + 2):
        for row in range(ROWS + 2):
            ring = column in (0, COLUMNS + 1) or row in (0, ROWS + 1)
            kinds[column, row] = "dummy" if ring else "pole_zero"
    centre = ((COLUMNS + 1) // 2, (ROWS + 1) // 2)
    kinds[centre] = "feedback"
    if list(kinds.values()).count("pole_zero") != POLE_ZERO_UNITS:
        sys.exit("the active block must hold the feedback unit and the pole-zero units alone")
    return kinds, centre


def corner(column, row):
    return column * PITCH_X, row * PITCH_Y


def clear(left, bottom, size):
    return (left + size <= SITE[0] - KEEP or left >= SITE[2] + KEEP
            or bottom + size <= SITE[1] - KEEP or bottom >= SITE[3] + KEEP)


# Magic cuts a top plate contact where a via4 lands on it, so no via3 sits on the via4 site; every unit
# leaves the site empty, which keeps their contacts alike. The top plate is a met4 cross rather than a full
# plate, because Magic adds met4 to met3 overlap over the whole plate beside the MIM device, about 3 fF a
# unit, which would lengthen tau by 6% through Cf
def unit(column, row):
    x, y = corner(column, row)
    box("capm", x, y, x + UNIT, y + UNIT)
    bars = [(MARGIN, (UNIT - CROSS) / 2, UNIT - MARGIN, (UNIT + CROSS) / 2),
            ((UNIT - STRIP) / 2, MARGIN, (UNIT + STRIP) / 2, UNIT - MARGIN)]
    size, pitch = 0.2, 0.4
    count = int((UNIT - 2 * CUT_MARGIN - size) / pitch) + 1
    start = (UNIT - size - (count - 1) * pitch) / 2
    for i in range(count):
        for j in range(count):
            left, bottom = start + i * pitch, start + j * pitch
            inside = any(x0 + 0.065 <= left and left + size <= x1 - 0.065 and y0 + 0.065 <= bottom
                         and bottom + size <= y1 - 0.065 for x0, y0, x1, y1 in bars)
            if inside and clear(left, bottom, size):
                box("via3", x + left, y + bottom, x + left + size, y + bottom + size)
    for x0, y0, x1, y1 in bars:
        box("met4", x + x0, y + y0, x + x1, y + y1)


# met4 strap across the gap to the right of a unit, or above it
def strap(column, row, direction, width, ties=False):
    x, y = corner(column, row)
    if direction == "right":
        x0, y0, x1, y1 = x + UNIT - MARGIN, y + (UNIT - width) / 2, x + PITCH_X + MARGIN, y + (UNIT + width) / 2
        box("met4", x0, y0, x1, y1)
        if ties:
            cuts("via3", x + UNIT + CUT_MARGIN, y0 + 0.1, x + PITCH_X - CUT_MARGIN, y1 - 0.1)
    else:
        x0, y0, x1, y1 = x + (UNIT - width) / 2, y + UNIT - MARGIN, x + (UNIT + width) / 2, y + PITCH_Y + MARGIN
        box("met4", x0, y0, x1, y1)
        if ties:
            cuts("via3", x0 + 0.1, y + UNIT + CUT_MARGIN, x1 - 0.1, y + PITCH_Y - CUT_MARGIN)


kinds, (middle, centre_row) = placement()
last_column, last_row = COLUMNS + 1, ROWS + 1
width = last_column * PITCH_X + UNIT
height = last_row * PITCH_Y + UNIT

# array
for column, row in kinds:
    unit(column, row)

# in leaves up the gap right of the feedback unit, sum down the same gap
x, y = corner(middle, centre_row)
level = y + UNIT / 2
exit_x = x + UNIT + GAP_X / 2
slit = (x + UNIT + MARGIN, level - MET5 / 2 - 1.2, x + PITCH_X - MARGIN, height + MARGIN)

# out's sheet under the active block, cut away under in's exit
sheet = gdstk.rectangle((PITCH_X - MARGIN, PITCH_Y - MARGIN), (COLUMNS * PITCH_X + UNIT + MARGIN, ROWS * PITCH_Y + UNIT + MARGIN))
drawing.polygons("met3", gdstk.boolean(sheet, gdstk.rectangle(slit[:2], slit[2:]), "not"))

# vss sheet under the dummy ring
box("met3", -MARGIN, -MARGIN, width + MARGIN, UNIT + MARGIN)
box("met3", -MARGIN, last_row * PITCH_Y - MARGIN, width + MARGIN, height + MARGIN)
box("met3", -MARGIN, UNIT + MARGIN, UNIT + MARGIN, last_row * PITCH_Y - MARGIN)
box("met3", last_column * PITCH_X - MARGIN, UNIT + MARGIN, width + MARGIN, last_row * PITCH_Y - MARGIN)

# sum straps, none beside the feedback unit or across in's exit
for (column, row), kind in kinds.items():
    if kind != "pole_zero":
        continue
    right = kinds.get((column + 1, row))
    if right == "pole_zero" and row != centre_row and not (column == middle and row > centre_row):
        strap(column, row, "right", BRIDGE)
    if kinds.get((column, row + 1)) == "pole_zero":
        strap(column, row, "up", BRIDGE)

# vss straps round the ring, but where sum leaves
for (column, row), kind in kinds.items():
    if kind != "dummy":
        continue
    if kinds.get((column + 1, row)) == "dummy" and not (column == middle and row == 0):
        strap(column, row, "right", TIE, ties=True)
    if kinds.get((column, row + 1)) == "dummy":
        strap(column, row, "up", TIE, ties=True)

# in on met5 from the feedback unit's via4 site, over a vss met4 shield in the slit
for left in (SITE[0], SITE[2] - VIA4):
    box("via4", x + left, y + SITE[1], x + left + VIA4, y + SITE[3])
box("met5", x + SITE[0] - 0.31, level - MET5 / 2, exit_x + MET5 / 2, level + MET5 / 2)
box("met5", exit_x - MET5 / 2, level - MET5 / 2, exit_x + MET5 / 2, height + MARGIN)
box("met4", x + UNIT - MARGIN + SPACE, level - MET5 / 2 - 0.4, x + PITCH_X + MARGIN - SPACE, height + MARGIN)
label("met5", "in", exit_x, height + MARGIN - MET5 / 2)

# sum down to the bottom edge
_, y = corner(middle, 1)
box("met4", exit_x - SUM_WIDTH / 2, -MARGIN, exit_x + SUM_WIDTH / 2, y + (UNIT + BRIDGE) / 2)
label("met4", "sum", exit_x, -MARGIN + SUM_WIDTH / 2)

# out down to met2 where the first column and row gaps cross, and out to the left edge
x0, y0 = PITCH_X + UNIT, PITCH_Y + UNIT
x1, y1 = x0 + GAP_X, y0 + GAP_Y
found = cuts("via2", x0 + CUT_MARGIN, y0 + CUT_MARGIN, x1 - CUT_MARGIN, y1 - CUT_MARGIN)
box("met2", found[0] - 0.085, found[1] - 0.085, found[2] + 0.085, found[3] + 0.085)
track = (y0 + y1) / 2
box("met2", -MARGIN, track - OUT_WIDTH / 2, found[2], track + OUT_WIDTH / 2)
label("met2", "out", -MARGIN + OUT_WIDTH / 2, track)

# vss on the ring's sheet, in the first row gap
label("met3", "vss", UNIT / 2, UNIT + GAP_Y / 2)

drawing.write(sys.argv[1])
