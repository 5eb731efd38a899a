import math

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "lvtn": (125, 44), "hvntm": (125, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "rpm": (86, 20), "urpm": (79, 20), "poly_res": (66, 13), "lvid": (81, 60),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# cut size and spacing
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2), "via4": (0.8, 0.8)}

# tap width of a ring or stripe
RING = 0.41


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=kind))

    def polygons(self, layer, shapes):
        number, kind = LAYERS[layer]
        for shape in shapes:
            shape.layer, shape.datatype = number, kind
            self.cell.add(shape)

    # as many cuts as fit in the box, centred, returning their extent
    def cuts(self, layer, x0, y0, x1, y1, pitch=None):
        size, space = CUTS[layer]
        pitch = pitch or size + space
        nx = int((x1 - x0 - size) / pitch + 1e-6) + 1
        ny = int((y1 - y0 - size) / pitch + 1e-6) + 1
        assert nx > 0 and ny > 0, (layer, x0, y0, x1, y1)
        left = snap(x0) + math.floor((x1 - x0 - size - (nx - 1) * pitch) / 2 / GRID + 1e-6) * GRID
        bottom = snap(y0) + math.floor((y1 - y0 - size - (ny - 1) * pitch) / 2 / GRID + 1e-6) * GRID
        for i in range(nx):
            for j in range(ny):
                self.box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
        return left, bottom, left + (nx - 1) * pitch + size, bottom + (ny - 1) * pitch + size

    def label(self, layer, text, x, y):
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    # single cuts centred on a point
    def via1(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # met1 up to met3 on a point, with a met2 landing of the given half width
    def stack(self, x, y, half=0.2):
        self.via1(x, y)
        self.box("met2", x - half, y - half, x + half, y + half)
        self.via2(x, y)

    # poly straps under a row of gates at y, one a run of gates on one net, each with its licon row; a run
    # narrower than a contact is widened outwards, which only an end run can be. Returns (net, first, last,
    # x0, x1) for each run
    def gate_straps(self, gates, length, nets, y):
        runs, first = [], 0
        for index in range(1, len(gates) + 1):
            if index < len(gates) and nets[index] == nets[first]:
                continue
            last = index - 1
            x0, x1 = gates[first], gates[last] + length
            if x1 - x0 < 0.44:
                assert first == 0 or last == len(gates) - 1, "a short gate run inside an island has no room for its strap"
                x0, x1 = (x1 - 0.44, x1) if first == 0 else (x0, x0 + 0.44)
            self.box("poly", x0, y - 0.485, x1, y - 0.155)
            self.cuts("licon", x0 + 0.08, y - 0.405, x1 - 0.08, y - 0.235)
            runs.append((nets[first], first, last, x0, x1))
            first = index
        return runs

    # a horizontal tap of RING height; reach carries li and met1 on into the ring sides that it abuts
    def tap_stripe(self, x0, y, x1, kind, reach=0.0):
        self.box("tap", x0, y, x1, y + RING)
        self.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + RING + 0.125)
        self.cuts("licon", x0 + 0.15, y + 0.12, x1 - 0.15, y + 0.29, pitch=0.34)
        self.cuts("mcon", x0 + 0.15, y + 0.12, x1 - 0.15, y + 0.29, pitch=0.36)
        for layer in ("li", "met1"):
            self.box(layer, x0 - reach, y + 0.04, x1 + reach, y + 0.37)

    def tap_column(self, x, y0, y1, kind="p"):
        self.box("tap", x, y0, x + RING, y1)
        self.box("psdm" if kind == "p" else "nsdm", x - 0.125, y0 - 0.125, x + RING + 0.125, y1 + 0.125)
        self.cuts("licon", x + 0.12, y0 + 0.15, x + 0.29, y1 - 0.15, pitch=0.34)
        self.cuts("mcon", x + 0.12, y0 + 0.15, x + 0.29, y1 - 0.15, pitch=0.36)
        for layer in ("li", "met1"):
            self.box(layer, x + 0.04, y0 - 0.37, x + 0.37, y1 + 0.37)

    # a ring of stripes and columns, returning the centres of its sides
    def ring(self, x0, y0, x1, y1, kind="p"):
        self.tap_stripe(x0, y0, x1, kind)
        self.tap_stripe(x0, y1 - RING, x1, kind)
        self.tap_column(x0, y0 + RING, y1 - RING, kind)
        self.tap_column(x1 - RING, y0 + RING, y1 - RING, kind)
        return x0 + RING / 2, x1 - RING / 2

    # a wide p+ guard ring outside the box, with li and met1 over it
    def guard_ring(self, x0, y0, x1, y1, width):
        sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
                 (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
        for side in sides:
            for layer in ("tap", "li", "met1"):
                self.box(layer, *side)
        self.box("psdm", x0 - width - 0.125, y0 - width - 0.125, x1 + width + 0.125, y0 + 0.125)
        self.box("psdm", x0 - width - 0.125, y1 - 0.125, x1 + width + 0.125, y1 + width + 0.125)
        self.box("psdm", x0 - width - 0.125, y0 - width - 0.125, x0 + 0.125, y1 + width + 0.125)
        self.box("psdm", x1 - 0.125, y0 - width - 0.125, x1 + width + 0.125, y1 + width + 0.125)
        for layer, inset, corner in (("licon", 0.12, 0.2), ("mcon", 0.06, 0.25)):
            self.cuts(layer, x0 - width + inset, y0 - width + inset, x1 + width - inset, y0 - inset)
            self.cuts(layer, x0 - width + inset, y1 + inset, x1 + width - inset, y1 + width - inset)
            self.cuts(layer, x0 - width + inset, y0 + corner, x0 - inset, y1 - corner)
            self.cuts(layer, x1 + inset, y0 + corner, x1 + width - inset, y1 - corner)

    def write(self, path):
        library = gdstk.Library("gisanode", unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(path)
