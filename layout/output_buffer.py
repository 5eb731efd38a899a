import sys

from primitives import RING, Drawing, snap

drawing = Drawing("output_buffer")
box, cuts, via1, via2 = drawing.box, drawing.cuts, drawing.via1, drawing.via2

END, GAP = 0.29, 0.28  # contacted diffusion at a row end and between two gates
PITCH = 0.8  # met2 tracks and met3 trunks
ISLAND = 0.6  # diffusion to diffusion in a row


# source, gate, drain, gate, source, ... from the left
def fingers(count, gate, source, drain):
    nets = [source]
    for index in range(count):
        nets += [gate, drain if index % 2 == 0 else source]
    return nets


# one diffusion island of fingers at x; returns its right edge
def island(x, y, width, length, nets, columns, straps):
    count = len(nets) // 2
    gates = [x + END + index * (length + GAP) for index in range(count)]
    right = gates[-1] + length + END
    box("diff", x, y, right, y + width)

    # sources and drains, met1 up to their tracks
    for centre, net in zip([gates[0] - 0.14] + [gate + length + 0.14 for gate in gates], nets[::2]):
        _, b0, _, b1 = cuts("licon", centre - 0.085, y + 0.06, centre + 0.085, y + width - 0.06)
        box("li", centre - 0.085, b0 - 0.08, centre + 0.085, b1 + 0.08)
        _, m0, _, m1 = cuts("mcon", centre - 0.085, max(b0 - 0.08, y + 0.1), centre + 0.085, b1 + 0.08)
        columns.append((net, centre, m0 - 0.06, m1 + 0.06))

    # gates, each run of one net on its own strap below the island
    for gate in gates:
        box("poly", gate, y - 0.2, gate + length, y + width + 0.13)
    runs = []
    for net, _, _, x0, x1 in drawing.gate_straps(gates, length, nets[1::2], y):
        box("li", x0 - 0.05, y - 0.405, x1 + 0.05, y - 0.235)
        runs.append((net, x0, x1, y))
    box("npc", runs[0][1] - 0.1, y - 0.505, runs[-1][2] + 0.1, y - 0.135)
    straps.extend(runs)
    return right


# a row of islands on one baseline with its met2 tracks: sources and drains to tracks over the row, gates
# to tracks under it; returns the baseline, the top of the row, the islands and the tracks by net
def row(base, x, implant, parts, top, bottom, clearance=0.4):
    y = snap(base + RING + 0.4 + PITCH * len(bottom))
    levels = {net: y + 0.4 + PITCH * index for index, net in enumerate(top)}
    gate_levels = {net: y - 0.8 - PITCH * index for index, net in enumerate(bottom)}
    columns, straps, extents = [], [], []
    for width, length, nets in parts:
        left = x
        x = island(x, y, width, length, nets, columns, straps)
        extents.append((left, x, width))
        x += ISLAND
    height = max(width for _, _, width in extents)
    box(implant, extents[0][0] - 0.125, y - 0.125, extents[-1][1] + 0.125, y + height + 0.125)

    spans = {}
    for net, centre, low, high in columns:
        level = levels[net]
        box("met1", centre - 0.13, low, centre + 0.13, max(high, level + 0.16))
        via1(centre, level)
        spans.setdefault(net, []).append(centre)
    for net, x0, x1, y_gate in straps:
        level = gate_levels[net]
        drops = [(x0 + x1) / 2] if x1 - x0 < 2 else [x0 + 0.3 + step for step in range(0, int(x1 - x0 - 0.5), 2)]
        for drop in drops:
            box("mcon", drop - 0.085, y_gate - 0.405, drop + 0.085, y_gate - 0.235)
            box("met1", drop - 0.13, level - 0.16, drop + 0.13, y_gate - 0.175)
            via1(drop, level)
            spans.setdefault(net + "/gate", []).append(drop)
    tracks = {}
    for net, level in list(levels.items()) + [(net + "/gate", level) for net, level in gate_levels.items()]:
        xs = spans.get(net, [])
        if xs:
            tracks[net] = (level, min(xs), max(xs))
    return y, snap(max(y + height + clearance, max(levels.values()) + 0.45)), extents, tracks


# floor plan, bottom to top
X0, Y0 = 0.0, 0.0
LEFT = X0 + RING + 1.0

# sink with a dummy finger at each end, its diode, and the cascode stack's mirror
sink = ["vss", "vss"] + fingers(15, "ib", "vss", "out") + ["out", "out"]
sink_y, sink_top, sink_parts, sink_tracks = row(Y0, LEFT, "nsdm", [
    (4, 0.5, sink),
    (4, 0.5, ["vss", "ib", "ib"]),
    (0.5, 0.5, ["vss", "ib", "mirror"]),
    (0.5, 0.5, ["vss", "stack", "stack"]),
], top=["vss", "out", "ib", "mirror", "stack"], bottom=["ib", "stack", "vss", "out"])

# follower with a dummy finger at each end, and the cascode stack's lvt diode; the dummies' gates sit on
# out with both their ends, so they stay off with no vgs and LVS drops them as shorted
follower = ["out", "out"] + fingers(16, "in", "out", "drain") + ["out", "out"]
follower_y, follower_top, follower_parts, follower_tracks = row(sink_top, LEFT, "nsdm", [
    (10, 0.15, follower),
    (2, 0.5, ["stack", "cascode", "cascode"]),
], top=["out", "drain", "stack", "cascode"], bottom=["in", "out", "cascode"])
box("lvtn", LEFT - 0.18, follower_y - 0.18, follower_parts[-1][1] + 0.18, follower_y + 10 + 0.18)

# native drain cascode, thick oxide
cascode_y, cascode_top, cascode_parts, cascode_tracks = row(follower_top, LEFT + 0.6, "nsdm", [
    (10, 0.9, fingers(16, "cascode", "drain", "vdd")),
], top=["drain", "vdd"], bottom=["cascode"], clearance=1.2)
native = (LEFT + 0.6, cascode_y, cascode_parts[0][1], cascode_y + 10)
for layer in ("lvtn", "hvntm"):
    box(layer, native[0] - 0.185, native[1] - 0.185, native[2] + 0.185, native[3] + 0.185)
for layer in ("hvi", "lvid"):
    box(layer, native[0] - 0.6, native[1] - 0.6, native[2] + 0.6, native[3] + 0.6)

# pmos mirror in the well, the diode beside its output over one vdd source
well_y = cascode_top + RING + 0.6
mirror_y, mirror_top, mirror_parts, mirror_tracks = row(well_y + 0.3, LEFT, "psdm", [
    (8, 4, ["mirror", "mirror", "vdd", "mirror", "cascode"]),
], top=["mirror", "vdd", "cascode"], bottom=["mirror"])
box("lvtn", LEFT - 0.18, mirror_y - 0.18, mirror_parts[0][1] + 0.18, mirror_y + 8 + 0.18)
well_top = mirror_top + RING + 0.3
Y1 = well_top + 0.6 + RING

# routing channel on the right, one met3 trunk a net
TRUNKS = ["vss", "in", "ib", "stack", "mirror", "out", "drain", "cascode", "vdd"]
rows = [sink_parts, follower_parts, cascode_parts, mirror_parts]
channel = max(part[1] for parts in rows for part in parts) + 1.0
trunk_x = {net: snap(channel + 0.2 + PITCH * index) for index, net in enumerate(TRUNKS)}
X1 = trunk_x[TRUNKS[-1]] + 0.2 + 1.0 + RING

# outer ring, tap stripes and the well
drawing.ring(X0, Y0, X1, Y1)
reach = {net: [] for net in TRUNKS}
reach["vss"] += [Y0 + 0.205, Y1 - 0.205]
for y in (sink_top, follower_top, cascode_top):
    drawing.tap_stripe(X0 + RING, y, X1 - RING, "p", reach=RING - 0.04)
    reach["vss"].append(y + 0.205)
box("nwell", X0 + RING + 0.6, well_y, X1 - RING - 0.6, well_top)
for y in (well_y + 0.3, mirror_top):
    drawing.tap_stripe(X0 + RING + 0.9, y, trunk_x["vdd"] + 0.3, "n")
    reach["vdd"].append(y + 0.205)
for net in ("vss", "vdd"):
    for y in reach[net]:
        drawing.stack(trunk_x[net], y)

# tracks out to their trunks
for tracks in (sink_tracks, follower_tracks, cascode_tracks, mirror_tracks):
    for name, (level, x0, x1) in tracks.items():
        net = name.split("/")[0]
        box("met2", x0 - 0.25, level - 0.2, trunk_x[net] + 0.25, level + 0.2)
        via2(trunk_x[net], level)
        reach[net].append(level)

# trunks, the ports' up to the top edge
PORTS = ["in", "out", "ib", "vdd", "vss"]
for net, ys in reach.items():
    top = Y1 if net in PORTS else max(ys) + 0.3
    box("met3", trunk_x[net] - 0.2, min(ys) - 0.3, trunk_x[net] + 0.2, top)
    if net in PORTS:
        drawing.label("met3", net, trunk_x[net], Y1 - 0.3)

drawing.write(sys.argv[1])
