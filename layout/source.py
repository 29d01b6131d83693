"""Draws the sourcing outputs, rolvane_source, from their placement table."""

from field import RAIL, TAP_ABOVE, Field
from placement import (SOURCE_ALWAYS_ON, SOURCE_COLUMNS, SOURCE_DUMMIES, SOURCE_LEGS, SOURCE_OUTPUTS, SOURCE_ROWS,
                       SOURCE_SLOTS, source_slot)
from primitives import BAR, END, RING, Drawing, string_length

# device sizes, W and L
LEG = (6.4, 20.0)
CASCODE = (10.0, 1.0)
LEVEL = (16.0, 20.0)
FEED = (22.5, 15.0)
FEED_CASCODE = (20.0, 4.0)
INVERTER_P = (1.0, 0.15)
INVERTER_N = (0.42, 0.15)
PASS_N = (2.0, 0.15)
PASS_P = (1.0, 0.5)
PULLUP = (0.42, 1.0)
MATCHES = 5

# A column of legs is as wide as the eight cascodes over it, so every leg's
# drain rises straight to its cascode's source over its own column's gates.
CASCODE_PITCH = 5.4
COLUMN_PITCH = SOURCE_ROWS * CASCODE_PITCH
ROW_PITCH = LEG[0] + 3.5
CASCODE_OFFSET = 1.2
TRACK = 1.2
# output channel over the cascode row, bottom up; the last five cross to the NMOS side
CHANNEL = SOURCE_OUTPUTS + ["level", "VCASCP", "RANGE", "RANGEB", "VBP_SW", "VBP"]
CROSSING = ["VCASCP", "RANGE", "RANGEB", "VBP_SW", "VBP"]
CENTRE_BAR = (BAR[0] + BAR[1]) / 2
M1_NARROW = 0.13


def draw_source(layout):
    drawing = Drawing(layout, "rolvane_source")
    risers = {net: [] for net in CHANNEL}

    def riser(net, x, y):
        drawing.via(x, y)
        risers[net].append((x, y))

    def metal2(net, x1, y1, x2, y2):
        drawing.box("met2", x1, y1, x2, y2)
        drawing.met2.append((net, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def narrow(x, y1, y2, low=None, high=None):
        """mcons and a narrow metal1 strip on a short device's contact, whose neighbour is 0.51 um away."""
        drawing.cuts("mcon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06, 0.17, 0.36)
        drawing.box("met1", x - M1_NARROW, y1 + 0.05 if low is None else low, x + M1_NARROW,
                    y2 - 0.05 if high is None else high)

    def small(x, top, size, kind, lvt=False, reach=(0.2, 0.2)):
        """One short device with its diffusion's top at top, its gate bar reaching
        reach[0] left and reach[1] right of the gate; returns its contacts, the
        gate bar's ends and the bottom of its diffusion."""
        width, length = size
        y = top - width
        columns, spans, edge = drawing.strip(x, y, width, length, 1)
        drawing.implants(x, y, edge, top, kind=kind, lvt=lvt)
        start, stop = spans[0][0] - reach[0], spans[0][1] + reach[1]
        drawing.gate_bar(start, stop, top, spans)
        for centre in columns:
            narrow(centre, y, top)
        return columns, (start, stop), y

    # leg field
    width, length = LEG
    span = string_length(length, 2)
    owner = {place: (output, letter) for output, legs in SOURCE_LEGS.items() for letter, place in legs.items()}
    assert sorted(place for place in owner if owner[place][1] in SOURCE_ALWAYS_ON) == \
        [(row, SOURCE_COLUMNS // 2) for row in range(SOURCE_ROWS)], "legs a and b must fill the centre column"
    places = {place: "dummy" for place in SOURCE_DUMMIES}
    places.update({place: output for place, (output, _) in owner.items()})
    gate_nets = {column: "VBP" if column == SOURCE_COLUMNS // 2 else "VBP_SW" for column in range(SOURCE_COLUMNS)}
    field = Field(drawing, places, (width, length, 2), gate_nets, COLUMN_PITCH, ROW_PITCH,
                  origin=(COLUMN_PITCH, ROW_PITCH), kind="p")
    column_x, row_y = field.column_x, field.row_y
    gap = COLUMN_PITCH - span

    def slot_x(slot):
        return column_x(0) + CASCODE_OFFSET + slot * CASCODE_PITCH

    # cascode row over the field's top tap, output channel over the cascode row
    cascode_width, cascode_length = CASCODE
    cascode_span = string_length(cascode_length, 1)
    cascode_y = row_y(SOURCE_ROWS) + width + TAP_ABOVE[1] + 0.8
    cascode_top = cascode_y + cascode_width
    channel = cascode_top + TAP_ABOVE[1] + 1.2
    track = {net: channel + TRACK * k for k, net in enumerate(CHANNEL)}

    # legs: source down to the rail under the row, drain along the strip to its riser
    field.draw_strips()
    for place, (output, letter) in sorted(owner.items()):
        row, column = place
        y = row_y(row)
        source, _, drain = field.strips[place]
        drawing.column(source, y, y + width, low=y + RAIL[0])
        drawing.column(drain, y, y + width)
        x = slot_x(source_slot(place)) + END / 2
        assert source + 0.8 < x < drain - 0.5
        middle = y + width / 2
        drawing.box("met1", x, middle - 0.2, drain, middle + 0.2)
        drawing.via(x, middle)
        drawing.wire2(f"{output}{letter}_drain", x, middle, cascode_y + 0.5)

    # gate spines in the gaps: VBP beside the centre column, VBP_SW at the field's ends
    spines = {"VBP": [column_x(SOURCE_COLUMNS // 2) - gap / 2],
              "VBP_SW": [column_x(0) - gap / 2, column_x(SOURCE_COLUMNS) - gap / 2]}
    field.draw_gates(spines)
    for net, xs in spines.items():
        for x in xs:
            drawing.wire2(net, x, row_y(0) + width + CENTRE_BAR, track[net])
            risers[net].append((x, None))

    # cascode row: dummies at both ends, then the level-matching diodes beyond the right one
    slots = {source_slot(place): name for place, name in owner.items()}
    active_spans, match_spans = [], []
    for slot in range(-1, SOURCE_SLOTS + 1 + MATCHES):
        x = slot_x(slot)
        columns, spans, edge = drawing.strip(x, cascode_y, cascode_width, cascode_length, 1)
        drawing.implants(x, cascode_y, edge, cascode_top, kind="p")
        if slot in (-1, SOURCE_SLOTS):
            for centre in columns:
                drawing.column(centre, cascode_y, cascode_top)
            drawing.gate_bar(spans[0][0], spans[0][1], cascode_top, spans, bus=False)
            drawing.box("met1", x - 0.3, cascode_y - 1.6, edge + 0.3, cascode_top + BAR[1])
            continue
        if slot > SOURCE_SLOTS:
            # source on the level device's drain, drain on its own gate
            match_spans += spans
            drawing.column(columns[0], cascode_y, cascode_top)
            drawing.column(columns[1], cascode_y, cascode_top, high=cascode_top + BAR[1])
            riser("level", columns[0], cascode_top - 0.5)
            continue
        output, letter = slots[slot]
        active_spans += spans
        drawing.column(columns[0], cascode_y, cascode_top)
        drawing.column(columns[1], cascode_y, cascode_top)
        drawing.via(columns[0], cascode_y + 0.5)
        riser(output, columns[1], cascode_top - 0.5)
    drawing.gate_bar(active_spans[0][0], active_spans[-1][1], cascode_top, active_spans)
    drawing.gate_bar(match_spans[0][0], match_spans[-1][1], cascode_top, match_spans)
    bar_y = cascode_top + CENTRE_BAR
    riser("VCASCP", slot_x(SOURCE_SLOTS // 2 - 1) + (cascode_span + CASCODE_PITCH) / 2, bar_y)
    riser("VCASCP", slot_x(SOURCE_SLOTS + 3) + (cascode_span + CASCODE_PITCH) / 2, bar_y)
    match_right = slot_x(SOURCE_SLOTS + MATCHES) + cascode_span

    # level device over the left dummy column, its source on the field's top tap
    level_width, level_length = LEVEL
    level_x = slot_x(-1) - 1.0 - string_length(level_length, 2)
    columns, spans, level_right = drawing.strip(level_x, cascode_y, level_width, level_length, 2)
    drawing.implants(level_x, cascode_y, level_right, cascode_y + level_width, kind="p")
    drawing.gate_bar(spans[0][0], spans[-1][1], cascode_y + level_width, spans)
    drawing.column(columns[0], cascode_y, cascode_y + level_width, low=cascode_y - 1.2)
    drawing.column(columns[-1], cascode_y, cascode_y + level_width)
    riser("level", columns[-1], cascode_y + level_width - 0.5)
    riser("VCASCP", (spans[0][0] + spans[0][1]) / 2, cascode_y + level_width + CENTRE_BAR)

    # PMOS switches beside the diodes, diffusion tops level with the cascodes'
    vdd_tap = cascode_y - 1.2
    x = match_right + 3.0
    (source, drain), (start, _), bottom = small(x, cascode_top, INVERTER_P, "p", reach=(0.9, 0.2))
    drawing.box("met1", source - M1_NARROW, vdd_tap, source + M1_NARROW, bottom + 0.05)
    riser("RANGEB", drain + 0.2, bottom + INVERTER_P[0] / 2)
    riser("RANGE", start + 0.2, bar_y)
    x = drain + 2.4
    (left, right), (start, _), bottom = small(x, cascode_top, PASS_P, "p", reach=(1.4, 0.2))
    riser("VBP", left - 0.2, bottom + PASS_P[0] / 2)
    riser("VBP_SW", right + 0.2, bottom + PASS_P[0] / 2)
    riser("RANGE", start + 0.2, bar_y)
    x = right + 2.4
    (source, drain), (start, _), bottom = small(x, cascode_top, PULLUP, "p", reach=(0.9, 0.2))
    drawing.box("met1", source - M1_NARROW, vdd_tap, source + M1_NARROW, bottom + 0.05)
    riser("VBP_SW", drain + 0.2, bottom + PULLUP[0] / 2)
    riser("RANGEB", start + 0.2, bar_y)
    switch_right = drain + 0.5

    # one n-well with its n+ ring; the rails and the top taps reach the ring
    well_left = level_x - 0.5
    well_right = max(switch_right, column_x(SOURCE_COLUMNS) + span) + 1.2
    well_bottom = row_y(-1) + RAIL[0]
    well_top = track[CHANNEL[-1]] + 0.8
    well = drawing.well(well_left, well_bottom, well_right, well_top)
    ring_left, ring_right = well[0] + 0.3, well[2] - 0.3
    field.draw_rails(ring_left, ring_right)
    tap = cascode_top + TAP_ABOVE[0], cascode_top + TAP_ABOVE[1]
    drawing.tap_strip(level_right + 1.0, tap[0], match_right + 1.0, tap[1], kind="n")

    # NMOS side in its own p+ ring on VSS, right of the well: the feed string,
    # its cascode over it and the switches over those, under the crossing tracks
    left = well[2] + 1.5
    inner = left + RING
    feed_width, feed_length = FEED
    feed_x = inner + 1.2
    feed_span = string_length(feed_length, 3)
    right = feed_x + feed_span + 1.2 + RING
    switch_top = track[CROSSING[0]] - 1.6 - BAR[1]
    nmos_tap = (switch_top - PASS_N[0] - 1.4, switch_top - PASS_N[0] - 0.6)
    feed_cascode_width, feed_cascode_length = FEED_CASCODE
    feed_cascode_y = nmos_tap[0] - 0.6 - BAR[1] - feed_cascode_width
    feed_tap = (feed_cascode_y - 1.4, feed_cascode_y - 0.6)
    feed_y = feed_tap[0] - 0.6 - BAR[1] - feed_width
    bottom = feed_y - 1.2 - RING
    top = well[3]

    columns, spans, feed_right = drawing.strip(feed_x, feed_y, feed_width, feed_length, 3)
    drawing.implants(feed_x, feed_y, feed_right, feed_y + feed_width)
    drawing.gate_bar(spans[0][0], spans[-1][1], feed_y + feed_width, spans)
    drawing.label("VBN", (spans[0][0] + spans[-1][1]) / 2, feed_y + feed_width + CENTRE_BAR)
    drawing.column(columns[0], feed_y, feed_y + feed_width)
    drawing.column(columns[-1], feed_y, feed_y + feed_width, low=bottom + RING / 2)
    drawing.via(columns[0], feed_y + feed_width - 0.5)
    drawing.wire2("feed_drain", columns[0], feed_y + feed_width - 0.5, feed_cascode_y + 0.5)

    columns, spans, edge = drawing.strip(feed_x, feed_cascode_y, feed_cascode_width, feed_cascode_length, 1)
    drawing.implants(feed_x, feed_cascode_y, edge, feed_cascode_y + feed_cascode_width)
    drawing.gate_bar(spans[0][0], spans[0][1], feed_cascode_y + feed_cascode_width, spans)
    drawing.label("VCASC", (spans[0][0] + spans[0][1]) / 2, feed_cascode_y + feed_cascode_width + CENTRE_BAR)
    drawing.column(columns[0], feed_cascode_y, feed_cascode_y + feed_cascode_width)
    drawing.column(columns[1], feed_cascode_y, feed_cascode_y + feed_cascode_width)
    drawing.via(columns[0], feed_cascode_y + 0.5)
    nmos_risers = {net: [] for net in CROSSING}
    drawing.via(columns[1], feed_cascode_y + feed_cascode_width - 0.5)
    nmos_risers["VCASCP"].append((columns[1], feed_cascode_y + feed_cascode_width - 0.5))

    # tap strips under the switches and under the cascode, tied to the ring's sides
    drawing.tap_strip(inner, nmos_tap[0], right - RING, nmos_tap[1])
    drawing.tap_strip(inner, feed_tap[0], right - RING, feed_tap[1])

    # inverter and pass gate, each riser right of every riser of a lower track
    def nmos_riser(net, x, y):
        drawing.via(x, y)
        nmos_risers[net].append((x, y))

    x = edge + 3.0
    (source, drain), (start, _), low = small(x, switch_top, INVERTER_N, "n", reach=(0.9, 0.2))
    drawing.box("met1", source - M1_NARROW, nmos_tap[0] + 0.3, source + M1_NARROW, low + 0.05)
    nmos_riser("RANGE", start + 0.2, switch_top + CENTRE_BAR)
    nmos_riser("RANGEB", drain + 0.2, low + INVERTER_N[0] / 2)
    x = drain + 2.2
    (first, second), (start, _), low = small(x, switch_top, PASS_N, "n", reach=(1.4, 0.2))
    nmos_riser("RANGEB", start + 0.2, switch_top + CENTRE_BAR)
    nmos_riser("VBP_SW", first - 0.2, low + PASS_N[0] / 2)
    nmos_riser("VBP", second + 0.2, low + PASS_N[0] / 2)
    assert second + 1.0 < right - RING

    # crossing tracks end on a via inside the well and go on in metal2 over both rings
    track_end = ring_right - RING - 0.6
    for net in CROSSING:
        y = track[net]
        risers[net].append((track_end, None))
        for x, start in nmos_risers[net]:
            drawing.wire2(net, x, start, y)
        reach = max(x for x, _ in nmos_risers[net])
        metal2(net, track_end - 0.2, y - 0.2, reach + 0.2, y + 0.2)

    # tracks
    for net, places in risers.items():
        y = track[net]
        for x, start in places:
            if start is not None:
                drawing.wire2(net, x, start, y)
        drawing.track(y, [x for x, _ in places])
    drawing.check_met2()

    drawing.ring(left, bottom, right, top)

    # ports
    for net in SOURCE_OUTPUTS + ["VBP", "RANGE"]:
        drawing.label(net, min(x for x, _ in risers[net]), track[net])
    drawing.label("VDD", (ring_left + ring_right) / 2, well[1] + 0.3 + RING / 2)
    drawing.label("VSS", (left + right) / 2, bottom + RING / 2)
    return drawing.cell
