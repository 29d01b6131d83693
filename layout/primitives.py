"""Shared primitives of the drawn cells: the kit's layers, device strips, contacts, rings and wires."""

import klayout.db as db

GRID = 0.005
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "nwell": (64, 20), "rpm": (86, 20),
    "polyres": (66, 13), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "capm": (89, 44),
    "met4": (71, 20), "label": (68, 5),
}

# device strips
END = 0.36
MIDDLE = 0.42
BAR = (0.3, 1.1)
RING = 1.0

# n-well: clearance from the devices to the n+ ring, and the well's overlap of the ring
WELL_GAP = 0.8
WELL_OVERLAP = 0.3

# res_high_po: contact head beyond the body, and the slot contacts in it
HEAD = 2.08
SLOT = (0.19, 2.0)
SLOT_SPACE = 0.33

# via1: cut size and pitch, and metal1's and metal2's enclosure on every side
VIA1 = (0.15, 0.32)
VIA1_ENCLOSURE = 0.085

# MIM capacitor: bottom plate's overlap, top plate's inset and via3 grid
CAPM_OVERLAP = 0.14
TOP_INSET = 0.2
VIA3 = (0.2, 0.4)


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

    def via_array(self, x1, y1, x2, y2):
        """via1 cuts on a grid filling the box, under metal1 and metal2 of the box's size;
        returns the number of cuts."""
        self.box("met1", x1, y1, x2, y2)
        self.box("met2", x1, y1, x2, y2)
        return len(self.cuts("via", x1 + VIA1_ENCLOSURE, y1 + VIA1_ENCLOSURE, x2 - VIA1_ENCLOSURE, y2 - VIA1_ENCLOSURE,
                             *VIA1))

    def track(self, y, xs, reach=()):
        """A metal1 track at height y through vias at each of xs, stretched to
        the points of reach too."""
        for x in xs:
            self.via(x, y)
        ends = list(xs) + list(reach)
        self.box("met1", min(ends) - 0.3, y - 0.3, max(ends) + 0.3, y + 0.3)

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
        self._ring(x1, y1, x2, y2, "psdm")

    def _ring(self, x1, y1, x2, y2, implant):
        sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2), (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]
        for k, (left, bottom, right, top) in enumerate(sides):
            self.box("tap", left, bottom, right, top)
            self.box("li", left, bottom, right, top)
            self.box("met1", left, bottom, right, top)
            # the sides share their corners, so only the bottom and top sides get cuts there
            low, high = (bottom, top) if k < 2 else (bottom + RING, top - RING)
            self.cuts("licon", left + 0.2, low + 0.2, right - 0.2, high - 0.2, 0.17, 0.5)
            self.cuts("mcon", left + 0.2, low + 0.2, right - 0.2, high - 0.2, 0.17, 0.5)
        self.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + RING + 0.125)
        self.box(implant, x1 - 0.125, y2 - RING - 0.125, x2 + 0.125, y2 + 0.125)
        self.box(implant, x1 - 0.125, y1 - 0.125, x1 + RING + 0.125, y2 + 0.125)
        self.box(implant, x2 - RING - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)

    def tap_strip(self, x1, y1, x2, y2, kind="p"):
        """p+ tap (n+ in an n-well) under a metal1 strip of the same size, for the latch-up distance to every diffusion."""
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.box("li", x1, y1, x2, y2)
        self.box("met1", x1, y1, x2, y2)
        self.cuts("licon", x1 + 0.2, y1 + 0.1, x2 - 0.2, y2 - 0.1, 0.17, 0.5)
        self.cuts("mcon", x1 + 0.2, y1 + 0.1, x2 - 0.2, y2 - 0.1, 0.17, 0.5)

    def implants(self, x1, y1, x2, y2, kind="n", lvt=True):
        """Source and drain implant of an n or p strip; lvtn makes it an lvt device."""
        self.box("nsdm" if kind == "n" else "psdm", x1 - 0.25, y1 - 0.25, x2 + 0.25, y2 + 0.25)
        if lvt:
            self.box("lvtn", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)

    def well(self, x1, y1, x2, y2):
        """n-well around the devices' box with an n+ tap ring on metal1 inside its edge;
        returns the well's outline."""
        inner = (x1 - WELL_GAP, y1 - WELL_GAP, x2 + WELL_GAP, y2 + WELL_GAP)
        outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
        self._ring(*outer, "nsdm")
        well = (outer[0] - WELL_OVERLAP, outer[1] - WELL_OVERLAP, outer[2] + WELL_OVERLAP, outer[3] + WELL_OVERLAP)
        self.box("nwell", *well)
        return well

    def resistor(self, x, y, width, length):
        """Vertical res_high_po unit, its body from y to y + length; returns the
        centres of the bottom and top heads' metal1 pads."""
        top = y + length
        self.box("poly", x, y - HEAD, x + width, top + HEAD)
        self.box("polyres", x, y, x + width, top)
        # rpm is at least 1.27 um wide, wider than a narrow unit needs
        side = max(0.2, (1.27 - width) / 2)
        self.box("rpm", x - side, y - HEAD - 0.2, x + width + side, top + HEAD + 0.2)
        self.box("psdm", x - 0.11, y - HEAD - 0.11, x + width + 0.11, top + HEAD + 0.11)
        self.box("npc", x - 0.095, y - HEAD - 0.095, x + width + 0.095, top + HEAD + 0.095)
        slots = max(1, int((width - 0.5 + SLOT_SPACE) / (SLOT[0] + SLOT_SPACE)))
        start = x + (width - slots * SLOT[0] - (slots - 1) * SLOT_SPACE) / 2
        pads = []
        for low, high in ((y - SLOT[1], y), (top, top + SLOT[1])):
            for k in range(slots):
                left = start + k * (SLOT[0] + SLOT_SPACE)
                self.box("licon", left, low, left + SLOT[0], high)
            self.box("li", x, low - 0.08 if low < y else low, x + width, high + 0.08 if high > top else high)
            self.cuts("mcon", x + 0.05, low + 0.05, x + width - 0.05, high - 0.05, 0.17, 0.36)
            self.box("met1", x + 0.03, low, x + width - 0.03, high)
            pads.append((x + width / 2, (low + high) / 2))
        return pads

    def mim(self, x, y, side):
        """cap_mim_m3_1 with its lower-left corner at (x, y): capm on a metal3 bottom
        plate that overlaps it, and a metal4 top plate inset on a via3 grid."""
        self.box("capm", x, y, x + side, y + side)
        self.box("met3", x - CAPM_OVERLAP, y - CAPM_OVERLAP, x + side + CAPM_OVERLAP, y + side + CAPM_OVERLAP)
        self.box("met4", x + TOP_INSET, y + TOP_INSET, x + side - TOP_INSET, y + side - TOP_INSET)
        size, pitch = VIA3
        self.cuts("via3", x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3, size, pitch)

    def stack(self, x, y, top):
        """Vias from metal1 up to metal2, 3 or 4 at one point, each with its pads."""
        self.via(x, y)
        if top >= 3:
            self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.box("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        if top >= 4:
            self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.box("met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def string_length(length, gates):
    return 2 * END + (gates - 1) * MIDDLE + gates * length
