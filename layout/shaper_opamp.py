import sys

from primitives import RING, Drawing, snap

drawing = Drawing("shaper_opamp")
box, cuts, label, via1, via2, via3 = drawing.box, drawing.cuts, drawing.label, drawing.via1, drawing.via2, drawing.via3
tap_stripe, ring = drawing.tap_stripe, drawing.ring

END, GAP = 0.29, 0.28  # contacted diffusion at an island end and between two gates
BREAK = 0.4  # diffusion break between islands of one row
PITCH = 0.8  # met2 tracks


class Track:
    def __init__(self, net, y):
        self.net, self.y, self.xs = net, snap(y), []

    def draw(self):
        box("met2", min(self.xs) - 0.25, self.y - 0.2, max(self.xs) + 0.25, self.y + 0.2)


def fingers(count, gate, source, drain):
    nets = [source]
    for index in range(count):
        nets += [gate, drain if index % 2 == 0 else source]
    return nets


# one dummy finger at each end, its gate and outer diffusion on the end net
def dummies(nets):
    return [nets[0], nets[0]] + nets + [nets[-1], nets[-1]]


def island_width(nets, length):
    count = len(nets) // 2
    return snap(2 * END + count * length + (count - 1) * GAP)


# islands of fingers on one baseline, diffusions up to the tracks over the row or to the stripe above, gates
# down to the tracks under it. A diffusion between gates of its own net is tied to their strap in li: that wires
# the dummies and the diodes.
class Row:
    def __init__(self, kind, width, length, x, y0, islands, over=(), under=(), supply=None, stripe=None, lvt=False):
        self.kind, self.w, self.l, self.y0, self.supply, self.stripe = kind, width, length, snap(y0), supply, stripe
        self.over = {net: Track(net, self.y0 + 0.4 + PITCH * index) for index, net in enumerate(over)}
        self.under = {net: Track(net, self.y0 - 0.8 - PITCH * index) for index, net in enumerate(under)}
        self.islands, self.npc = [], []
        for nets in islands:
            x1 = snap(x + island_width(nets, length))
            self.islands.append((snap(x), x1))
            self.draw(snap(x), nets)
            x = x1 + BREAK
        self.x0, self.x1 = self.islands[0][0], self.islands[-1][1]
        y0, w = self.y0, self.w
        box("nsdm" if kind == "n" else "psdm", self.x0 - 0.125, y0 - 0.125, self.x1 + 0.125, y0 + w + 0.125)
        if lvt:
            box("lvtn", self.x0 - 0.18, y0 - 0.18, self.x1 + 0.18, y0 + w + 0.18)
        box("npc", min(self.npc) - 0.1, y0 - 0.505, max(self.npc) + 0.1, y0 - 0.135)
        self.top = y0 + w

    def tracks(self):
        return list(self.over.values()) + list(self.under.values())

    def draw(self, x, nets):
        y0, w, length = self.y0, self.w, self.l
        count = len(nets) // 2
        gates = [x + END + index * (length + GAP) for index in range(count)]
        centres = [gates[0] - 0.14] + [gate + length + 0.14 for gate in gates]
        box("diff", x, y0, x + island_width(nets, length), y0 + w)

        # gates and their straps
        straps, groups = [], []
        for net, first, last, x0, x1 in drawing.gate_straps(gates, length, nets[1::2], y0):
            self.npc += [x0, x1]
            straps.append([x0 - 0.05, x1 + 0.05])
            groups.append((first, last))
            if net not in self.under:
                continue
            track = self.under[net]
            step = max(1, -int(-0.9 // (length + GAP)))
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
        for index in range(count):
            box("poly", gates[index], y0 - 0.2, gates[index] + length, y0 + w + 0.13)

        # sources and drains
        for index, (centre, net) in enumerate(zip(centres, nets[::2])):
            _, b0, _, b1 = cuts("licon", centre - 0.085, y0 + 0.06, centre + 0.085, y0 + w - 0.06)
            box("li", centre - 0.085, b0 - 0.08, centre + 0.085, b1 + 0.08)
            beside = [nets[2 * index + side] for side in (-1, 1) if 0 <= 2 * index + side < len(nets)]
            if all(gate == net for gate in beside):
                box("li", centre - 0.085, y0 - 0.405, centre + 0.085, b0)
                strap = straps[min(len(straps) - 1, next(k for k, (a, b) in enumerate(groups) if b >= index - 1))]
                strap[0], strap[1] = min(strap[0], centre - 0.085), max(strap[1], centre + 0.085)
            if net == self.supply:
                top = self.stripe + 0.3
            elif net in self.over:
                track = self.over[net]
                top = track.y + 0.16
                via1(centre, track.y)
                track.xs.append(centre)
            else:
                assert all(gate == net for gate in beside), net
                continue
            _, m0, _, m1 = cuts("mcon", centre - 0.085, max(b0 - 0.08, y0 + 0.1), centre + 0.085, b1 + 0.08)
            box("met1", centre - 0.13, m0 - 0.06, centre + 0.13, max(m1 + 0.06, top))
        for x0, x1 in straps:
            box("li", x0, y0 - 0.405, x1, y0 - 0.235)


# a vertical met3 trunk through the tracks it joins
def trunk(x, tracks, width=0.4):
    for track in tracks:
        via2(x, track.y)
        track.xs.append(x)
    ys = [track.y for track in tracks]
    box("met3", x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)


# floor plan, bottom to top: the tail row, the input pair beside the lower half of the sink, the mirror beside
# the second stage in one well, and the miller capacitor on the right of the second stage
X0, Y0 = 0.0, 0.0
LEFT = X0 + RING + 1.6

# tail and bias diode: the tail in halves about the diode, each half its own island
tail_half = fingers(7, "ib", "tail", "vss")
xm5_left = dummies(tail_half[::-1])
xm5_right = dummies(tail_half)
xm0 = dummies(["vss", "ib", "ib"])
stripe_1 = snap(Y0 + RING + 0.4 + PITCH + 4 + 0.4)
tail_row = Row("n", 4, 0.5, LEFT, Y0 + RING + 0.4 + PITCH, [xm5_left, xm0, xm5_right],
               over=["tail"], under=["ib"], supply="vss", stripe=stripe_1)

# input pair in common centroid, inn outside and inp inside
pair = dummies(fingers(2, "inn", "tail", "d1")[:-1] + fingers(4, "inp", "tail", "o1") + fingers(2, "inn", "tail", "d1")[1:])
mirror = dummies(fingers(2, "d1", "vdd", "d1")[:-1] + fingers(4, "d1", "vdd", "o1") + fingers(2, "d1", "vdd", "d1")[1:])
mirror_width = island_width(mirror, 0.5)
pair_x = LEFT + (mirror_width - island_width(pair, 0.25)) / 2
pair_y = stripe_1 + RING + 0.4 + 2 * PITCH
stripe_2 = snap(pair_y + 11 + 0.4)
pair_row = Row("n", 11, 0.25, pair_x, pair_y, [pair], over=["tail", "d1", "o1"], under=["inn", "inp"], lvt=True)

# mirror load and second stage in one well
well_y = stripe_2 + RING + 0.5
upper_y = stripe_2 + RING + 0.4 + PITCH
stripe_3 = snap(upper_y + 11 + 0.4)
o1_x = LEFT + mirror_width + 0.8
right_x = o1_x + 0.8
mirror_row = Row("p", 8.25, 0.5, LEFT, upper_y, [mirror], over=["d1", "o1"], under=["d1"], supply="vdd",
                 stripe=stripe_3, lvt=True)
xm6 = fingers(9, "o1", "vdd", "out")
xm6_row = Row("p", 11, 0.5, right_x, upper_y, [[xm6[0], xm6[0]] + xm6, ["vdd", "vdd", "vdd"]], over=["out"],
              under=["o1"], supply="vdd", stripe=stripe_3, lvt=True)

# sink in two rows under the second stage: ten fingers up to the well's stripe, eleven to a stripe of their own
sink_y = stripe_1 + RING + 0.4 + PITCH
stripe_sink = snap(sink_y + 4 + 0.4)
xm7_lower = fingers(11, "ib", "vss", "out")
sink_lower = Row("n", 4, 0.5, right_x, sink_y, [[xm7_lower[0], xm7_lower[0]] + xm7_lower, ["vss", "vss", "vss"]],
                 over=["out"], under=["ib"], supply="vss", stripe=stripe_sink)
sink_upper = Row("n", 4, 0.5, right_x, stripe_2 - 0.4 - 4, [dummies(fingers(10, "ib", "vss", "out"))],
                 over=["out"], under=["ib"], supply="vss", stripe=stripe_2)
rows = [tail_row, pair_row, mirror_row, xm6_row, sink_lower, sink_upper]

# miller capacitor beside the second stage, o1 reaching its top plate through a met3 landing
column = max(xm6_row.x1, sink_lower.x1, sink_upper.x1)
landing_x = column + 0.8
out_x = landing_x + 0.3 + 0.45 + 0.2  # wide plate metal keeps 0.4 um
CAP = 7.6
cap_x = snap(landing_x + 0.3 + 1.5)  # Magic keeps other met3 1.34 um from the capacitor
cap_y = snap(xm6_row.under["o1"].y + 1.2 - CAP)

X1 = snap(cap_x + CAP + 0.14 + 0.4 + RING)
well_top = stripe_3 + RING + 0.4
Y1 = snap(well_top + 0.6 + RING)

# ring, stripes and well
ring(X0, Y0, X1, Y1)
for y in (stripe_1, stripe_2):
    tap_stripe(X0 + RING, y, X1 - RING, "p", reach=RING - 0.04)
tap_stripe(right_x - 0.4, stripe_sink, X1 - RING, "p", reach=RING - 0.04)
box("nwell", X0 + RING + 0.6, well_y, xm6_row.x1 + 1.0, well_top)
tap_stripe(LEFT - 0.6, stripe_3, xm6_row.x1 + 0.6, "n")

# tail: two trunks inside the pair
for x in (pair_row.x0 + 1.0, pair_row.x1 - 1.0):
    trunk(x, [tail_row.over["tail"], pair_row.over["tail"]])

# d1 on the left, o1 between the mirror and the second stage
trunk(LEFT - 0.8, [pair_row.over["d1"], mirror_row.under["d1"], mirror_row.over["d1"]])
trunk(o1_x, [pair_row.over["o1"], mirror_row.over["o1"], xm6_row.under["o1"]])

# ib from the tail row's gates up through both sink rows
trunk(right_x + 0.4, [tail_row.under["ib"], sink_lower.under["ib"], sink_upper.under["ib"]])

# out down the capacitor's side through the drains of the second stage
out_tracks = [sink_lower.over["out"], sink_upper.over["out"], xm6_row.over["out"]]
trunk(out_x, out_tracks)

# capacitor: met3 bottom plate on out, joined to the trunk; met4 top plate on o1
landing = xm6_row.under["o1"]
landing.xs.append(landing_x)
box("met3", landing_x - 0.3, landing.y - 0.3, landing_x + 0.3, landing.y + 0.3)
via2(landing_x, landing.y)
via3(landing_x, landing.y)
box("capm", cap_x, cap_y, cap_x + CAP, cap_y + CAP)
box("met3", out_x - 0.2, cap_y - 0.14, cap_x + CAP + 0.14, cap_y + CAP + 0.14)
cuts("via3", cap_x + 0.14, cap_y + 0.14, cap_x + CAP - 0.14, cap_y + CAP - 0.14, pitch=0.6)
box("met4", cap_x, cap_y, cap_x + CAP, cap_y + CAP)
box("met4", landing_x - 0.3, landing.y - 0.3, cap_x + 0.5, landing.y + 0.3)

# ports
for net in ("inn", "inp"):
    track = pair_row.under[net]
    track.xs.append(X0 + 0.3)
    label("met2", net, X0 + 0.3, track.y)
tail_row.under["ib"].xs.append(X0 + 0.3)
label("met2", "ib", X0 + 0.3, tail_row.under["ib"].y)
label("met3", "out", out_x, cap_y + 0.5)
label("met1", "vdd", LEFT, stripe_3 + RING / 2)
label("met1", "vss", X0 + RING / 2, Y0 + 1.0)

for row in rows:
    for track in row.tracks():
        if track.xs:
            track.draw()

drawing.write(sys.argv[1])
