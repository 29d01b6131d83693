"""The trim resistor: one row of equal res_high_po units over its five shorting switches."""

from primitives import BAR, HEAD, SLOT, Drawing

UNIT = (1.41, 4.22)
UNIT_PITCH = 1.89
SWITCH = (10.0, 0.18)
FINGERS = 16
SEGMENTS = ["bit4", "bit3", "bit2", "bit1", "bit0"]

# stages of the row from RS to VSS, left to right: (segment, units in parallel)
STAGES = [("fixed", 1)] * 12 + [("fixed", 2)] + [("bit4", 1)] * 4 + [("bit3", 1)] * 2 + [("bit2", 1), ("bit1", 2), ("bit0", 4)]

# channel and switch strips
TRACK = 1.2
FIRST_TRACK = -3.0
# Every switch riser sits halfway between two unit columns, so it never meets
# a riser from the row. A strip takes seven column pitches with its risers.
STRIP_COLUMNS = 7
FIRST_STRIP = -3


def draw_trim(layout):
    drawing = Drawing(layout, "rolvane_trim")
    width, length = UNIT

    def centre(column):
        return column * UNIT_PITCH + width / 2

    def between(column):
        return centre(column) + UNIT_PITCH / 2

    def heads(node):
        return (-SLOT[1], 0.0) if node % 2 else (length, length + SLOT[1])

    # units, a dummy at each end
    columns = 1 + sum(units for _, units in STAGES) + 1
    pads = [drawing.resistor(column * UNIT_PITCH, 0, width, length) for column in range(columns)]
    # the units' own implant boxes stand too close to merge, so one box covers the row
    drawing.box("rpm", -0.2, -HEAD - 0.2, (columns - 1) * UNIT_PITCH + width + 0.2, length + HEAD + 0.2)
    drawing.box("psdm", -0.11, -HEAD - 0.11, (columns - 1) * UNIT_PITCH + width + 0.11, length + HEAD + 0.11)
    bottom_y, top_y = pads[0][0][1], pads[0][1][1]

    # serpentine: node k is on top for even k, at the bottom for odd k
    members = {}
    column = 1
    for stage, (_, units) in enumerate(STAGES):
        for _ in range(units):
            members.setdefault(stage, []).append(column)
            members.setdefault(stage + 1, []).append(column)
            column += 1
    for node, joined in members.items():
        low, high = heads(node)
        drawing.box("met1", min(joined) * UNIT_PITCH + 0.03, low, max(joined) * UNIT_PITCH + width - 0.03, high)

    # segment ends, from the stage list
    entry, exit_ = {}, {}
    for stage, (segment, _) in enumerate(STAGES):
        entry.setdefault(segment, stage)
        exit_[segment] = stage + 1
    vss = len(STAGES)
    tracked = sorted({node for segment in SEGMENTS for node in (entry[segment], exit_[segment])} - {vss})
    track_y = {node: FIRST_TRACK - TRACK * k for k, node in enumerate(tracked)}
    risers = {node: [] for node in tracked}

    # one riser from the row per tapped node, each in a column of its own
    taken = set()
    for node in tracked:
        choices = sorted(set(members[node]) - taken)
        column = choices[len(choices) // 2]
        taken.add(column)
        y = top_y if node % 2 == 0 else bottom_y
        drawing.via(centre(column), y)
        drawing.wire2(node, centre(column), y, track_y[node])
        risers[node].append(centre(column))

    # switch strips, bit4 on the left
    switch_width, switch_length = SWITCH
    strip_top = track_y[tracked[-1]] - 0.3 - 0.5 - BAR[1]
    y = strip_top - switch_width
    ring_inner = y - 1.6
    for place, segment in enumerate(SEGMENTS):
        left = between(FIRST_STRIP + STRIP_COLUMNS * place)
        right = between(FIRST_STRIP + STRIP_COLUMNS * place + STRIP_COLUMNS - 1)
        x = left + 0.6
        contacts, spans, edge = drawing.strip(x, y, switch_width, switch_length, FINGERS)
        drawing.implants(x, y, edge, y + switch_width, lvt=False)
        # The bar runs past the outer fingers, whose contacts would otherwise sit on its ends.
        drawing.gate_bar(spans[0][0] - 0.15, spans[-1][1] + 0.15, y + switch_width, spans)
        drawing.label(f"T{segment[-1]}", (spans[0][0] + spans[-1][1]) / 2, y + switch_width + (BAR[0] + BAR[1]) / 2)

        # drains (odd contacts) on the segment's upper node, over a metal2 bar
        high, low = entry[segment], exit_[segment]
        middle = y + switch_width / 2
        for contact in contacts[1::2]:
            drawing.column(contact, y, y + switch_width)
            drawing.via(contact, middle)
        drawing.box("met2", contacts[1] - 0.2, middle - 0.2, right + 0.2, middle + 0.2)
        drawing.via(right, track_y[high])
        drawing.wire2(high, right, middle, track_y[high])
        risers[high].append(right)

        # sources (even contacts, both ends) on the lower node, or down to the ring
        if low == vss:
            for contact in contacts[0::2]:
                drawing.column(contact, y, y + switch_width, low=ring_inner - 0.5)
            continue
        for contact in contacts[0::2]:
            drawing.column(contact, y, y + switch_width, low=y - 1.0)
        drawing.box("met1", left - 0.2, y - 1.0, contacts[-1] + 0.2, y - 0.6)
        drawing.via(left, y - 0.8)
        drawing.wire2(low, left, y - 0.8, track_y[low])
        risers[low].append(left)

    # tracks
    for node, y_track in track_y.items():
        drawing.track(y_track, risers[node])
    drawing.check_met2()

    # ring, with the dummies and the bit0 end tied to it
    ring_left = min(between(FIRST_STRIP) - 1.5, -2.5) - 1.0
    ring_right = max(between(FIRST_STRIP + STRIP_COLUMNS * len(SEGMENTS) - 1) + 1.5, centre(columns - 1) + 3.0) + 1.0
    ring_top = length + HEAD + 1.2 + 1.0
    drawing.ring(ring_left, ring_inner - 1.0, ring_right, ring_top)
    last = columns - 1
    for low, high in (heads(1), heads(0)):
        drawing.box("met1", ring_left + 0.5, low, width - 0.03, high)
        drawing.box("met1", last * UNIT_PITCH + 0.03, low, ring_right - 0.5, high)
    low, high = heads(vss)
    drawing.box("met1", min(members[vss]) * UNIT_PITCH + 0.03, low, ring_right - 0.5, high)

    # ports
    drawing.label("RS", pads[1][1][0], top_y)
    drawing.label("VSS", (ring_left + ring_right) / 2, ring_inner - 0.5)
    return drawing.cell
