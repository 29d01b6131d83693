"""Shared primitives of the drawn cells: the kit's layers, device strips, contacts, rings and wires."""

import klayout.db as db

GRID = 0.005
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "label": (68, 5),
}

# device strips
END = 0.36
MIDDLE = 0.42
BAR = (0.3, 1.1)
RING = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*number) for key, number in LAYERS.items()}
        self.met2 = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, text, x, y):
        self.cell.shapes(self.index["label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """Centres a grid of square cuts in the box; returns the cut centres."""
        def axis(low, high):
            count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
            start = snap(low + (high - low - (count - 1) * pitch - size) / 2)
            return [start + k * pitch + size / 2 for k in range(count)]
        centres = [(x, y) for x in axis(x1, x2) for y in axis(y1, y2)]
        for x, y in centres:
            self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return centres

    def strip(self, x, y, width, length, gates):
        """Diffusion under series gates, every diffusion contacted to li; returns
        the contact columns' centres, the gate spans and the right edge."""
        columns, spans, cursor = [], [], x
        for k in range(gates):
            region = END if k == 0 else MIDDLE
            columns.append(cursor + region / 2)
            spans.append((cursor + region, cursor + region + length))
            cursor += region + length
        columns.append(cursor + END / 2)
        right = cursor + END
        self.box("diff", x, y, right, y + width)
        for x1, x2 in spans:
            self.box("poly", x1, y - 0.3, x2, y + width + BAR[0])
        for centre in columns:
            cuts = self.cuts("licon", centre - 0.085, y + 0.06, centre + 0.085, y + width - 0.06, 0.17, 0.34)
            self.box("li", centre - 0.085, cuts[0][1] - 0.165, centre + 0.085, cuts[-1][1] + 0.165)
        return columns, spans, right

    def column(self, centre, y1, y2, low=None, high=None):
        """mcons along a contact column and its metal1 strip, stretched to low and high."""
        self.cuts("mcon", centre - 0.085, y1 + 0.2, centre + 0.085, y2 - 0.2, 0.17, 0.36)
        self.box("met1", centre - 0.2, y1 + 0.1 if low is None else low, centre + 0.2, y2 - 0.1 if high is None else high)

    def gate_bar(self, x1, x2, y, spans, bus=True):
        """Poly bar joining gate fingers at height y, contacted up to metal1 over every finger."""
        self.box("poly", x1, y + BAR[0], x2, y + BAR[1])
        centre = y + (BAR[0] + BAR[1]) / 2
        for start, stop in spans:
            self.cuts("licon", start + 0.2, centre - 0.085, stop - 0.2, centre + 0.085, 0.17, 1.0)
            self.cuts("mcon", start + 0.7, centre - 0.085, stop - 0.7, centre + 0.085, 0.17, 1.0)
        self.box("npc", x1, centre - 0.3, x2, centre + 0.3)
        self.box("li", x1, centre - 0.25, x2, centre + 0.25)
        if bus:
            self.box("met1", x1, y + BAR[0], x2, y + BAR[1])

    def via(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def wire2(self, net, x, y1, y2):
        """Vertical metal2 from via to via, kept for the spacing check."""
        y1, y2 = sorted((y1, y2))
        self.box("met2", x - 0.2, y1 - 0.2, x + 0.2, y2 + 0.2)
        self.met2.append((net, x - 0.2, y1 - 0.2, x + 0.2, y2 + 0.2))

    def check_met2(self):
        for k, (net, *first) in enumerate(self.met2):
            for other, *second in self.met2[k + 1:]:
                apart = max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])
                assert net == other or apart >= 0.3, f"metal2 of {net} and {other} too close at x = {first[0]}"

    def ring(self, x1, y1, x2, y2):
        """p+ tap ring inside the box, tied up to metal1."""
        sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2), (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]
        for k, (left, bottom, right, top) in enumerate(sides):
            self.box("tap", left, bottom, right, top)
            self.box("li", left, bottom, right, top)
            self.box("met1", left, bottom, right, top)
            # the sides share their corners, so only the bottom and top sides get cuts there
            low, high = (bottom, top) if k < 2 else (bottom + RING, top - RING)
            self.cuts("licon", left + 0.2, low + 0.2, right - 0.2, high - 0.2, 0.17, 0.5)
            self.cuts("mcon", left + 0.2, low + 0.2, right - 0.2, high - 0.2, 0.17, 0.5)
        self.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + RING + 0.125)
        self.box("psdm", x1 - 0.125, y2 - RING - 0.125, x2 + 0.125, y2 + 0.125)
        self.box("psdm", x1 - 0.125, y1 - 0.125, x1 + RING + 0.125, y2 + 0.125)
        self.box("psdm", x2 - RING - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)

    def tap_strip(self, x1, y1, x2, y2):
        """p+ tap under a metal1 strip of the same size, for the latch-up distance to every n-diffusion."""
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.box("li", x1, y1, x2, y2)
        self.box("met1", x1, y1, x2, y2)
        self.cuts("licon", x1 + 0.2, y1 + 0.1, x2 - 0.2, y2 - 0.1, 0.17, 0.5)
        self.cuts("mcon", x1 + 0.2, y1 + 0.1, x2 - 0.2, y2 - 0.1, 0.17, 0.5)

    def implants(self, x1, y1, x2, y2):
        self.box("nsdm", x1 - 0.25, y1 - 0.25, x2 + 0.25, y2 + 0.25)
        self.box("lvtn", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)


def string_length(length, gates):
    return 2 * END + (gates - 1) * MIDDLE + gates * length
