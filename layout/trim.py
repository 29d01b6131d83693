"""The trim resistor: one row of equal res_high_po units over its five shorting switches."""

from primitives import BAR, HEAD, SLOT, Drawing

UNIT = (1.41, 4.22)
UNIT_PITCH = 1.89
SWITCH = (10.0, 0.18)
FINGERS = 16
SEGMENTS = ["bit4", "bit3", "bit2", "bit1", "bit0"]

# stages of the row from RS to VSS, left to right: (segment, units in parallel)
STAGES = [("fixed", 1)] * 12 + [("fixed", 2)] + [("bit4", 1)] * 4 + [("bit3", 1)] * 2 + [("bit2", 1), ("bit1", 2), ("bit0", 4)]

# Every closed switch is in series with its wiring, against an LSB of 315 Ohm:
# metal2 plates and straps at least 2.3 um wide, source bars 1.5 um, and via1
# arrays wherever metal1 meets metal2. The switches stand under the row in the
# segments' order; each is wider than its segment, so the straps fan in.
SWITCH_PITCH = 12.5
FIRST_SWITCH = 8.0
SPACE = 0.5
# source bar under each strip, and the two levels of the straps' runs over the gate bars
SOURCE_BAR = (0.5, 2.0)
LEVELS = ((10.5, 13.5), (14.0, 17.0))


def draw_trim(layout):
    drawing = Drawing(layout, "rolvane_trim")
    width, length = UNIT

    def heads(node):
        return (-SLOT[1], 0.0) if node % 2 else (length, length + SLOT[1])

    def metal2(net, x1, y1, x2, y2):
        drawing.box("met2", x1, y1, x2, y2)
        drawing.met2.append((net, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def landing(net, x1, y1, x2, y2):
        cuts = drawing.via_array(x1, y1, x2, y2)
        assert cuts >= 4, f"the via1 array of {net} holds {cuts} cuts"
        drawing.met2.append((net, x1, y1, x2, y2))

    # units, a dummy at each end
    columns = 1 + sum(units for _, units in STAGES) + 1
    pads = [drawing.resistor(column * UNIT_PITCH, 0, width, length) for column in range(columns)]
    # the units' own implant boxes stand too close to merge, so one box covers the row
    drawing.box("rpm", -0.2, -HEAD - 0.2, (columns - 1) * UNIT_PITCH + width + 0.2, length + HEAD + 0.2)
    drawing.box("psdm", -0.11, -HEAD - 0.11, (columns - 1) * UNIT_PITCH + width + 0.11, length + HEAD + 0.11)
    top_y = pads[0][1][1]

    # serpentine: node k is on top for even k, at the bottom for odd k
    members = {}
    column = 1
    for stage, (_, units) in enumerate(STAGES):
        for _ in range(units):
            members.setdefault(stage, []).append(column)
            members.setdefault(stage + 1, []).append(column)
            column += 1
    pad = {}
    for node, joined in members.items():
        low, high = heads(node)
        pad[node] = (min(joined) * UNIT_PITCH + 0.03, low, max(joined) * UNIT_PITCH + width - 0.03, high)
        drawing.box("met1", *pad[node])

    # Segments in the row's order, each switch shorting taps[k] to taps[k + 1];
    # the switches follow the row, so a row drawn out of its table's order
    # keeps each switch on its own segment.
    entry = {}
    for stage, (segment, _) in enumerate(STAGES):
        entry.setdefault(segment, stage)
    order = sorted(SEGMENTS, key=entry.get)
    vss = len(STAGES)
    taps = [entry[segment] for segment in order] + [vss]
    for segment, upper, lower in zip(order, taps, taps[1:]):
        assert lower == upper + sum(name == segment for name, _ in STAGES), f"{segment} is not one run of the row"

    # switch strips, gate bar on top; drains on a metal2 plate over the strip,
    # sources on a metal1 bar under it
    switch_width, switch_length = SWITCH
    y = -(LEVELS[1][1] + SPACE + SLOT[1])
    bar = (y - SOURCE_BAR[1], y - SOURCE_BAR[0])
    ring_inner = bar[0] - SPACE
    xs = [FIRST_SWITCH + SWITCH_PITCH * place for place in range(len(order) + 1)]
    plate = []
    for place, segment in enumerate(order):
        x = xs[place]
        contacts, spans, edge = drawing.strip(x, y, switch_width, switch_length, FINGERS)
        drawing.implants(x, y, edge, y + switch_width, lvt=False)
        # The bar runs past the outer fingers, whose contacts would otherwise sit on its ends.
        drawing.gate_bar(spans[0][0] - 0.15, spans[-1][1] + 0.15, y + switch_width, spans)
        drawing.label(f"T{segment[-1]}", (spans[0][0] + spans[-1][1]) / 2, y + switch_width + (BAR[0] + BAR[1]) / 2)

        # drains (odd contacts): a via1 column along each, under the plate
        for contact in contacts[1::2]:
            drawing.column(contact, y, y + switch_width)
            drawing.via_array(contact - 0.2, y + 0.1, contact + 0.2, y + switch_width - 0.1)
        # the plate reaches left to its neighbour's plate, over the gap where its tap comes up from there
        left = contacts[1] - 0.2 if place == 0 else plate[-1][1] + SPACE
        plate.append((left, contacts[-2] + 0.2))
        metal2(taps[place], left, y, plate[-1][1], y + switch_width)

        # sources (even contacts, both ends) down to the bar, which meets the
        # next tap's metal2 (or VSS's) on a via1 array under the bar
        for contact in contacts[0::2]:
            drawing.column(contact, y, y + switch_width, low=bar[0])
        drawing.box("met1", contacts[0] - 0.2, bar[0], contacts[-1] + 0.2, bar[1])
        start, reach = x + 0.55, xs[place + 1] + 0.55 - SPACE
        landing(taps[place + 1], start, bar[0], contacts[-1] + 0.2, bar[1])
        metal2(taps[place + 1], start, bar[0], reach, bar[1])
        metal2(taps[place + 1], plate[-1][1] + SPACE, bar[0], reach, y)
        if taps[place + 1] == vss:
            drawing.box("met1", contacts[0] - 0.2, ring_inner - 0.5, contacts[-1] + 0.2, bar[0])
            drawing.label("VSS", (contacts[0] + contacts[-1]) / 2, (bar[0] + bar[1]) / 2)

    # Each tap takes a stretch of the line under the row, in the row's order:
    # a tap at the bottom lands there, one on top crosses the row to its head.
    # Neighbours whose pads overlap in x split the overlap.
    lined = taps[:-1] + ([vss] if pad[vss][1] < 0 else [])
    land = {net: [pad[net][0], pad[net][2]] for net in lined}
    for first, second in zip(lined, lined[1:]):
        if land[first][1] + SPACE > land[second][0]:
            middle = (max(land[first][0], land[second][0]) + min(land[first][1], land[second][1])) / 2
            land[first][1], land[second][0] = middle - SPACE / 2, middle + SPACE / 2
    if pad[vss][1] > 0:
        land[vss] = [pad[vss][0], pad[vss][2]]

    # Straps from the plates: a tap over its own plate rises straight; the
    # others rise from the whole plate to a level, run along it and rise
    # to their stretch. Of the taps that move right, the one further left
    # runs higher, and of those that move left the one further right.
    top = y + switch_width
    line = -SLOT[1] - SPACE
    levels = [(y + low, y + high) for low, high in LEVELS]

    def shift(place):
        (a1, a2), (b1, b2) = plate[place], land[taps[place]]
        return 0 if a1 <= b1 and b2 <= a2 else (b1 + b2 - a1 - a2) / 2

    right = [place for place in range(len(order)) if shift(place) > 0]
    left = [place for place in range(len(order)) if shift(place) < 0]
    assert len(right) <= len(levels) and len(left) <= len(levels)
    level = {place: levels[len(right) - 1 - k] for k, place in enumerate(right)}
    level.update({place: levels[k] for k, place in enumerate(left)})
    for place, net in enumerate(taps[:-1]):
        (a1, a2), (b1, b2) = plate[place], land[net]
        if place in level:
            low, high = level[place]
            metal2(net, a1, top, a2, high)
            metal2(net, min(a1, b1), low, max(a2, b2), high)
            metal2(net, b1, low, b2, line)
        else:
            metal2(net, b1, top, b2, line)
        metal2(net, b1, line, b2, pad[net][1])
        landing(net, b1, pad[net][1], b2, pad[net][3])

    # VSS: from the row's end along its head to the right, and down beside bit0's switch to its bar
    ring_right = xs[-1] + 0.55 - SPACE + 1.0
    ring_top = length + HEAD + 1.2 + 1.0
    v1, v2 = land[vss]
    landing(vss, v1, pad[vss][1], v2, pad[vss][3])
    band = (pad[vss][1], ring_top - 1.0) if pad[vss][1] > 0 else pad[vss][1:4:2]
    metal2(vss, v1, band[0], ring_right, band[1])
    metal2(vss, plate[-1][1] + SPACE, bar[0], ring_right, band[1])
    drawing.check_met2()

    # ring, with the dummies and the bit0 end tied to it
    ring_left = min(FIRST_SWITCH - 1.5, -2.5) - 1.0
    drawing.ring(ring_left, ring_inner - 1.0, ring_right, ring_top)
    last = columns - 1
    for low, high in (heads(1), heads(0)):
        drawing.box("met1", ring_left + 0.5, low, width - 0.03, high)
        drawing.box("met1", last * UNIT_PITCH + 0.03, low, ring_right - 0.5, high)
    low, high = heads(vss)
    drawing.box("met1", min(members[vss]) * UNIT_PITCH + 0.03, low, ring_right - 0.5, high)

    # ports
    drawing.label("RS", pads[1][1][0], top_y)
    return drawing.cell
