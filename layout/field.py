"""A field of equal device strips placed from a table, with its dummies, gate bars and source rails."""

from primitives import BAR, END, MIDDLE, RING, string_length

# source rail under every row, tap strip over the top row
RAIL = (-1.7, -0.5)
TAP_ABOVE = (1.6, 2.4)


class Field:
    """Places are (row, column), place (0, 0) at origin; every place of the table is drawn."""

    def __init__(self, drawing, places, unit, gate_nets, pitch, row_pitch, origin=(0.0, 0.0), kind="n"):
        self.drawing = drawing
        self.places = places
        self.width, self.length, self.gates = unit
        self.span = string_length(self.length, self.gates)
        self.gate_nets = gate_nets
        self.pitch, self.row_pitch = pitch, row_pitch
        self.origin = origin
        self.kind = kind
        self.strips = {}
        self.rows = sorted({row for row, _ in places})
        self.columns = sorted({column for _, column in places})

    def column_x(self, column):
        return self.origin[0] + column * self.pitch

    def row_y(self, row):
        return self.origin[1] + row * self.row_pitch

    def gate_spans(self, column):
        offset = self.column_x(column) + END
        step = self.length + MIDDLE
        return [(offset + k * step, offset + k * step + self.length) for k in range(self.gates)]

    def draw_strips(self):
        """Every strip with its implants; a dummy is shorted whole to the rail under it."""
        drawing = self.drawing
        for (row, column), owner in sorted(self.places.items()):
            x, y = self.column_x(column), self.row_y(row)
            columns, spans, edge = drawing.strip(x, y, self.width, self.length, self.gates)
            drawing.implants(x, y, edge, y + self.width, kind=self.kind)
            self.strips[(row, column)] = columns
            if owner != "dummy":
                continue
            for centre in columns:
                drawing.column(centre, y, y + self.width)
            drawing.gate_bar(spans[0][0], spans[-1][1], y + self.width, spans, bus=False)
            drawing.box("met1", x - 0.3, y + RAIL[0], edge + 0.3, y + self.width + BAR[1])

    def segments(self):
        """Runs of neighbouring columns on one gate net."""
        runs = []
        for column in sorted(self.gate_nets):
            net = self.gate_nets[column]
            if runs and runs[-1][2] == net and runs[-1][1] == column - 1:
                runs[-1][1] = column
            else:
                runs.append([column, column, net])
        return [tuple(run) for run in runs]

    def draw_gates(self, spines):
        """One gate bar and metal1 bus per row and run of columns, stretched to the
        spines of its net in the gaps beside it and joined to them by a via."""
        drawing = self.drawing
        active = sorted({row for (row, column), owner in self.places.items() if owner != "dummy"})
        for row in active:
            y = self.row_y(row) + self.width
            for first, last, net in self.segments():
                assert all(self.places.get((row, column)) not in (None, "dummy") for column in range(first, last + 1)), \
                    f"row {row} has a dummy under the gate bar of {net}"
                start = self.column_x(first) + END
                stop = self.column_x(last) + self.span - END
                spans = [span for column in range(first, last + 1) for span in self.gate_spans(column)]
                drawing.gate_bar(start, stop, y, spans)
                gap_left = self.column_x(first - 1) + self.span
                gap_right = self.column_x(last + 1)
                mine = [x for x in spines.get(net, []) if gap_left < x < gap_right]
                low = min([self.column_x(first) - 0.2] + [x - 0.2 for x in mine])
                high = max([stop] + [x + 0.2 for x in mine])
                drawing.box("met1", low, y + BAR[0], high, y + BAR[1])
                for x in mine:
                    drawing.via(x, y + 0.7)

    def draw_rails(self, left, right):
        """A metal1 rail on a tap strip under every row, and a tap strip over the top row."""
        drawing = self.drawing
        tap = "p" if self.kind == "n" else "n"
        for row in self.rows:
            y = self.row_y(row)
            drawing.box("met1", left, y + RAIL[0], right, y + RAIL[1])
            drawing.tap_strip(left + RING, y + RAIL[0] + 0.15, right - RING, y + RAIL[1] - 0.15, kind=tap)
        above = self.row_y(self.rows[-1]) + self.width
        drawing.tap_strip(left + RING, above + TAP_ABOVE[0], right - RING, above + TAP_ABOVE[1], kind=tap)
