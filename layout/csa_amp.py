import math
import sys

from primitives import GRID, RING, Drawing, snap

drawing = Drawing("csa_amp")
box, cuts, via1, via2, stack = drawing.box, drawing.cuts, drawing.via1, drawing.via2, drawing.stack
tap_stripe, ring = drawing.tap_stripe, drawing.ring

END, GAP = 0.29, 0.28  # contacted diffusion at a row end and between two gates
PITCH = 0.8  # met2 tracks and met3 trunks


class Track:
    def __init__(self, net, y):
        self.net, self.y, self.xs, self.local = net, y, [], False


tracks = []


def fingers(count, gate, source, drain):
    nets = [source]
    for index in range(count):
        nets += [gate, drain if index % 2 == 0 else source]
    return nets


def dummies(nets, net):
    assert nets[0] == nets[-1] == net
    return [net, net] + nets + [net, net]


def device(kind, width, length, nets, lvt=False):
    return {"kind": kind, "w": width, "l": length, "nets": nets, "lvt": lvt}


# devices side by side on one baseline, with sources and drains up to met2 tracks over them and gates down
# to met2 tracks under their poly straps, where nets that do not overlap can share a level
class Tier:
    def __init__(self, y, x, parts, top, bottom):
        self.base = y
        self.top = [Track(net, 0) for net in top]
        self.bottom = [[Track(net, 0) for net in ([level] if isinstance(level, str) else level)] for level in bottom]
        self.y0 = snap(y + RING + 0.4 + PITCH * len(bottom))
        for index, track in enumerate(self.top):
            track.y = self.y0 + 0.4 + PITCH * index
        for index, level in enumerate(self.bottom):
            for track in level:
                track.y = self.y0 - 0.8 - PITCH * index
        tracks.extend(self.top + [track for level in self.bottom for track in level])

        self.devices, gap = [], None
        for part in parts:
            if not isinstance(part, dict):
                gap = part
                continue
            if self.devices:
                last = self.devices[-1]
                if gap is None:
                    gap = 1.2 if last["lvt"] != part["lvt"] else 0.6
                last["gap_right"] = part["gap_left"] = gap
                last["lvt_right"] = part["lvt_left"] = last["lvt"] and part["lvt"]
                x = last["x1"] + gap
            part = dict(part, x=snap(x), x1=snap(x + 2 * END + len(part["nets"]) // 2 * (part["l"] + GAP) - GAP))
            self.devices.append(part)
            gap = None
        for part in self.devices:
            self.draw(part)
        width = max(part["w"] for part in self.devices)
        self.next = snap(math.ceil(max(self.y0 + width + 0.4, self.top[-1].y + 0.45) / GRID) * GRID)

    def track(self, net, level=None):
        if level is None:
            return next(track for track in self.top if track.net == net)
        return next(track for track in self.bottom[level] if track.net == net)

    def gate_track(self, net):
        return next(track for level in self.bottom for track in level if track.net == net)

    def draw(self, part):
        x, y0, w, length, nets = part["x"], self.y0, part["w"], part["l"], part["nets"]
        count = len(nets) // 2
        gates = [x + END + index * (length + GAP) for index in range(count)]
        centres = [gates[0] - 0.14] + [gate + length + 0.14 for gate in gates]
        box("diff", x, y0, part["x1"], y0 + w)

        # implants, joined across narrow gaps
        left = min(part.get("gap_left", 0.25) / 2, 0.6)
        right = min(part.get("gap_right", 0.25) / 2, 0.6)
        box("nsdm" if part["kind"] == "n" else "psdm", x - left, y0 - 0.125, part["x1"] + right, y0 + w + 0.125)
        if part["lvt"]:
            left = part.get("gap_left", 0) / 2 if part.get("lvt_left") else 0.18
            right = part.get("gap_right", 0) / 2 if part.get("lvt_right") else 0.18
            box("lvtn", x - left, y0 - 0.18, part["x1"] + right, y0 + w + 0.18)

        # sources and drains
        for centre, net in zip(centres, nets[::2]):
            track = self.track(net)
            _, b0, _, b1 = cuts("licon", centre - 0.085, y0 + 0.06, centre + 0.085, y0 + w - 0.06)
            box("li", centre - 0.085, b0 - 0.08, centre + 0.085, b1 + 0.08)
            _, m0, _, m1 = cuts("mcon", centre - 0.085, max(b0 - 0.08, y0 + 0.1), centre + 0.085, b1 + 0.08)
            box("met1", centre - 0.13, m0 - 0.06, centre + 0.13, max(m1 + 0.06, track.y + 0.16))
            via1(centre, track.y)
            track.xs.append(centre)

        # gates and their straps
        for gate in gates:
            box("poly", gate, y0 - 0.2, gate + length, y0 + w + 0.13)
        npc = []
        for net, first, last, x0, x1 in drawing.gate_straps(gates, length, nets[1::2], y0):
            box("li", x0 - 0.05, y0 - 0.405, x1 + 0.05, y0 - 0.235)
            npc += [x0, x1]
            track = self.gate_track(net)
            step = max(1, math.ceil(0.9 / (length + GAP)))
            drops = [gates[index] + length / 2 for index in range(first, last + 1, step)]
            if drops[-1] < gates[last] + length / 2 - 0.45:
                drops.append(gates[last] + length / 2)
            if x1 - x0 > gates[last] - gates[first] + length:
                drops = [(x0 + x1) / 2]
            for drop in drops:
                box("mcon", drop - 0.085, y0 - 0.405, drop + 0.085, y0 - 0.235)
                box("met1", drop - 0.13, track.y - 0.16, drop + 0.13, y0 - 0.175)
                via1(drop, track.y)
                track.xs.append(drop)
        box("npc", min(npc) - 0.1, y0 - 0.505, max(npc) + 0.1, y0 - 0.135)


# floor plan, bottom to top
X0, Y0 = 0.0, 0.0
LEFT = X0 + RING + 1.0

# input device in its own ring, its cascode and the cascode's bias
xm1 = device("n", 10, 0.15, dummies(fingers(60, "in", "vss", "d1"), "vss"))
xm1c = device("n", 10, 0.25, fingers(40, "vc1", "d1", "fold"), lvt=True)
xmna = device("n", 10, 1, fingers(2, "vc1d", "x1", "vc1d"), lvt=True)
xmnb = device("n", 10, 2, fingers(4, "x1", "vss", "x1"))
ring_y = Y0 + RING + 0.8
ring_x = X0 + RING + 0.8
input_tier = Tier(ring_y, ring_x + RING + 0.6, [xm1, 1.7, xm1c, xmna, xmnb],
                  top=["vss", "d1", "fold", "vc1d", "x1"],
                  bottom=[("vss", "vc1"), ("in", "vc1d"), ("vss", "x1")])
input_device = input_tier.devices[0]
ring_top = input_tier.y0 + 10 + 0.6 + RING
ring_sides = ring(ring_x, ring_y, input_device["x1"] + 0.6 + RING, ring_top)

# vc1 filter, ib and vbp resistors
filter_tier = Tier(max(input_tier.next, ring_top + 0.8), LEFT, [
    device("n", 20, 20, fingers(2, "vc1", "vss", "vss")),
    device("n", 0.5, 20, ["ib", "vdd", "vbn"]),
    device("n", 0.5, 20, ["vbpd", "vdd", "vbp"]),
], top=["vss", "ib", "vbn", "vbpd", "vbp"], bottom=["vc1", "vdd"])

# vbn filter and the vss part of the vbpc filter
cap_tier = Tier(filter_tier.next, LEFT, [
    device("n", 20, 20, fingers(2, "vbn", "vss", "vss"), lvt=True),
    device("n", 17.5, 20, fingers(2, "vbpc", "vss", "vss"), lvt=True),
], top=["vss"], bottom=["vbn", "vbpc"])

# nmos mirror in common centroid: MN1 halves outside, MN0 and MN3 halves around MN4
mn1 = fingers(10, "vbn", "vss", "sink")
mirror_tier = Tier(cap_tier.next, LEFT, [
    device("n", 3.5, 2, ["vss", "vss"] + mn1),
    device("n", 3.5, 2, ["vss", "ib", "n0"]),
    device("n", 3.5, 2, ["vss", "vbn", "vbpd"]),
    device("n", 3.5, 2, ["vss", "vbn", "vbpcd"]),
    device("n", 3.5, 2, ["vbpd", "vbn", "vss"]),
    device("n", 3.5, 2, ["n0", "ib", "vss"]),
    device("n", 3.5, 2, mn1 + ["vss", "vss"]),
], top=["vss", "sink", "n0", "vbpd", "vbpcd"], bottom=["vbn", "ib", "vss"])

# sink cascode and its reference, vbnc diode, vbpc resistor
sink_tier = Tier(mirror_tier.next, LEFT, [
    device("n", 10, 0.5, fingers(4, "vbnc", "sink", "out")),
    device("n", 4, 0.5, ["n0", "vbnc", "ib"]),
    device("n", 1, 4, ["vss", "vbnc", "vbnc"]),
    device("n", 0.5, 20, ["vbpcd", "vdd", "vbpc"]),
], top=["sink", "out", "n0", "ib", "vss", "vbnc", "vbpcd", "vbpc"], bottom=["vbnc", "vdd"])

# pmos mirror: MP1 halves outside, MP3 and MP5 around MP0
well_y = sink_tier.next + RING + 0.6
mp1 = fingers(11, "vbp", "vdd", "fold")
pmirror_tier = Tier(well_y + 0.3, LEFT, [
    device("p", 24, 2, ["vdd", "vdd"] + mp1),
    device("p", 2.4, 2, ["vdd", "vbp", "vbnc"]),
    device("p", 4.56, 2, ["vdd", "vbpd", "p0"]),
    device("p", 2.4, 2, ["vc1d", "vbp", "vdd"]),
    device("p", 24, 2, mp1[::-1] + ["vdd", "vdd"]),
], top=["vdd", "fold", "vbnc", "p0", "vc1d"], bottom=["vbp", "vbpd", "vdd"])

# pmos cascode, its reference and bias diode, vc1 resistor, vdd part of the vbpc filter
cascode_tier = Tier(pmirror_tier.next, LEFT, [
    device("p", 20, 0.75, fingers(8, "vbpc", "fold", "out"), lvt=True),
    device("p", 16, 0.75, ["p0", "vbpc", "vbpd"], lvt=True),
    device("p", 1.25, 4, ["vdd", "vbpcd", "vbpcd"], lvt=True),
    device("p", 0.5, 20, ["vc1", "vss", "vc1d"], lvt=True),
    device("p", 9, 20, fingers(1, "vbpc", "vdd", "vdd"), lvt=True),
], top=["fold", "out", "p0", "vbpd", "vdd", "vbpcd", "vc1", "vc1d"], bottom=["vbpc", "vbpcd", "vss"])

# vbp filter
top_tier = Tier(cascode_tier.next, LEFT, [device("p", 20, 20, fingers(4, "vbp", "vdd", "vdd"))],
                top=["vdd"], bottom=["vbp"])
well_top = top_tier.next + RING + 0.3
Y1 = well_top + 0.6 + RING

# routing channel on the right, one met3 trunk a net
TRUNKS = ["vss", "vc1", "vc1d", "vbn", "ib", "n0", "sink", "vbpd", "vbp", "p0", "vbpcd", "vbpc", "vbnc", "fold",
          "vdd", "out"]
tiers = [input_tier, filter_tier, cap_tier, mirror_tier, sink_tier, pmirror_tier, cascode_tier, top_tier]
channel = max(part["x1"] for tier in tiers for part in tier.devices) + 1.0
trunk_x = {net: snap(channel + 0.2 + PITCH * index) for index, net in enumerate(TRUNKS)}
trunk_x["x1"] = input_tier.devices[-1]["x1"] + 0.8
X1 = trunk_x["out"] + 0.2 + 1.0 + RING

# outer ring and tap stripes
ring(X0, Y0, X1, Y1)
stripes = [(tier.base, "p") for tier in (filter_tier, cap_tier, mirror_tier, sink_tier)] + [(sink_tier.next, "p")]
stripes += [(tier.base, "n") for tier in (pmirror_tier, cascode_tier, top_tier)] + [(top_tier.next, "n")]
box("nwell", X0 + RING + 0.6, well_y, X1 - RING - 0.6, well_top)
ends = {"vss": [Y0 + 0.205, Y1 - 0.205]}
ends["vdd"] = []
for y, kind in stripes:
    if kind == "p":
        tap_stripe(X0 + RING, y, X1 - RING, "p", reach=RING - 0.04)
        ends["vss"].append(y + 0.205)
    else:
        tap_stripe(X0 + RING + 0.9, y, trunk_x["vdd"] + 0.3, "n")
        ends["vdd"].append(y + 0.205)
for net, ys in ends.items():
    for y in ys:
        stack(trunk_x[net], y)

# anode on its own met2 track between two vss tracks, under a vss met3 plate, out to the left edge
shields = [input_tier.track("vss", 0), input_tier.track("vss", 2)]
anode = input_tier.track("in", 1)
for track in shields + [anode]:
    track.local = True
    track.xs += [X0 + 0.1]
for track in shields:
    track.xs.append(ring_sides[1])
    for x in (X0 + RING / 2, *ring_sides):
        via1(x, track.y)
    for x in range(int(X0 + 2), int(ring_sides[1]), 4):
        via2(x, track.y)
box("met3", X0, shields[1].y - 0.2, ring_sides[1] + 0.2, shields[0].y + 0.2)
via1(ring_sides[1], input_tier.track("vss").y)

# tracks out to their trunks
reach = {net: [] for net in trunk_x}
for net, ys in ends.items():
    reach[net] += ys
for track in tracks:
    if track.local or track.net not in trunk_x:
        continue
    track.xs.append(trunk_x[track.net])
    via2(trunk_x[track.net], track.y)
    reach[track.net].append(track.y)
for track in tracks:
    if track.xs:
        box("met2", min(track.xs) - 0.25, track.y - 0.2, max(track.xs) + 0.25, track.y + 0.2)

# trunks, the ports' up to the top edge
PORTS = ["out", "ib", "vdd", "vss"]
for net, ys in reach.items():
    top = Y1 if net in PORTS else max(ys) + 0.3
    box("met3", trunk_x[net] - 0.2, min(ys) - 0.3, trunk_x[net] + 0.2, top)
    if net in PORTS:
        drawing.label("met3", net, trunk_x[net], Y1 - 0.3)
drawing.label("met2", "in", X0 + 0.2, anode.y)

drawing.write(sys.argv[1])
