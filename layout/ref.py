"""Draws the reference, rolvane_ref, from its placement tables."""

from field import RAIL, TAP_ABOVE, Field
from placement import REF_CASCODE_SLOTS, REF_CASCODES, REF_COLUMNS, REF_CORE, REF_PMOS, REF_ROWS, REF_SLOTS
from primitives import BAR, END, RING, Drawing, string_length

# device sizes, W and L
CORE = (20.0, 15.0)
CORE_CASCODE = (20.0, 4.0)
PMOS = (16.0, 20.0)
PMOS_CASCODE = (16.0, 2.0)
PBIAS = (3.6, 15.0)
PBIAS_DIODE = (1.9, 12.0)
NBIAS_DIODE = (1.0, 11.0)

# pitches and channels
# A gap of the core field holds one riser slot for each row and a fourth for
# the row whose string drain meets an MN2 unit, or for the gate spine.
CORE_GAP = 4.0
SLOT = 0.8
CORE_ROW_PITCH = 23.5
PMOS_GAP = 1.6
CASCODE_PITCH = 6.2
TRACK = 1.2
TAP_BELOW = (-1.3, -0.5)


def core_sides():
    """Nets at the left and right contact of every unit of the core pair."""
    sides = {}
    for string, places in zip("abc", REF_CORE["MN1"]):
        nodes = ["core1_drain"] + [f"core1_{string}{k}" for k in range(1, 5)] + ["VSS"]
        for k, (row, column) in enumerate(places):
            rightward = places[1][1] > places[0][1]
            sides[(row, column)] = (nodes[k], nodes[k + 1]) if rightward else (nodes[k + 1], nodes[k])

    # neighbouring MN2 units share a contact, so each run starts with RS on its left
    mn2 = set(REF_CORE["MN2"])
    for row, column in sorted(mn2):
        before = sides.get((row, column - 1)) if (row, column - 1) in mn2 else None
        left = before[1] if before else "RS"
        sides[(row, column)] = (left, "core2_drain" if left == "RS" else "RS")
    return sides


def draw_ref(layout):
    drawing = Drawing(layout, "rolvane_ref")
    track_vias = {}

    def to_track(net, x):
        track_vias.setdefault(net, []).append(x)

    # core pair field
    width, length = CORE
    span = string_length(length, 1)
    pitch = span + CORE_GAP
    places = {place: "dummy" for place in REF_CORE["dummy"]}
    places.update({place: "MN1" for string in REF_CORE["MN1"] for place in string})
    places.update({place: "MN2" for place in REF_CORE["MN2"]})
    core = Field(drawing, places, (width, length, 1), {column: "VBN_REF" for column in range(REF_COLUMNS)},
                 pitch, CORE_ROW_PITCH, origin=(pitch, 0.0))

    def slot_x(column, slot):
        return core.column_x(column) + span + SLOT * (slot + 1)

    # channels over the core: drains and RS, then the nets shared with the PMOS rows
    core_top = core.row_y(REF_ROWS - 1) + width
    channel = core_top + TAP_ABOVE[1] + 1.2
    track = {net: channel + TRACK * k for k, net in enumerate(["core1_drain", "core2_drain", "RS", "VBN_REF", "VBP", "VBNC"])}

    # core units, contacts and the risers in the gaps between them
    core.draw_strips()
    sides = core_sides()
    for (row, column), (left, right) in sides.items():
        y = core.row_y(row)
        for centre, net in zip(core.strips[(row, column)], (left, right)):
            drawing.column(centre, y, y + width, low=y + RAIL[0] if net == "VSS" else None)
    # A gap either jumps an MN1 series node in metal1 or takes its row's riser.
    # Where a string's drain meets an MN2 unit, the drain rises in slot 3.
    for row in range(REF_ROWS):
        middle = core.row_y(row) + width / 2
        for column in range(-1, REF_COLUMNS):
            left = sides.get((row, column), (None, None))[1]
            right = sides.get((row, column + 1), (None, None))[0]
            left_contact = core.strips[(row, column)][-1]
            right_contact = core.strips[(row, column + 1)][0]
            if left is not None and left == right and left.startswith("core1_") and left != "core1_drain":
                drawing.box("met1", left_contact, middle - 0.2, right_contact, middle + 0.2)
                continue
            risers = []
            if left in track and left == right:
                risers.append((slot_x(column, row), [left_contact, right_contact], left))
            else:
                if left in track:
                    risers.append((slot_x(column, row), [left_contact], left))
                if right in track:
                    risers.append((slot_x(column, 3 if left in track else row), [right_contact], right))
            for x, contacts, net in risers:
                for contact in contacts:
                    drawing.box("met1", min(contact, x), middle - 0.2, max(contact, x), middle + 0.2)
                drawing.via(x, middle)
                drawing.wire2(net, x, middle, track[net])
                to_track(net, x)

    # core gates, joined by a spine in the last gap
    spine = slot_x(REF_COLUMNS - 1, 3)
    core.draw_gates({"VBN_REF": [spine]})
    drawing.wire2("VBN_REF", spine, core.row_y(0) + width + 0.7, track["VBN_REF"])
    to_track("VBN_REF", spine)

    # VSS ring's extent: left of the field, under the lowest rail
    outer_left = -6.0
    outer_bottom = core.row_y(0) + RAIL[0] - 0.6 - RING
    core_right = core.column_x(REF_COLUMNS) + span + 1.5
    core.draw_rails(outer_left, core_right)

    # core cascodes beside the top row, cascode1 on VBN_REF and cascode2 on VBP
    cascode_width, cascode_length = CORE_CASCODE
    cascode_span = string_length(cascode_length, 1)
    cascode_y = core.row_y(REF_ROWS - 1)
    cascode_first = core_right + 3.5
    owner_of = {slot: owner for owner, slots in REF_CASCODES.items() for slot in slots}
    active_spans = []
    cascode_x = {}
    for slot in range(-1, REF_CASCODE_SLOTS + 1):
        x = cascode_first + (slot + 1) * CASCODE_PITCH
        cascode_x[slot] = x
        columns, spans, edge = drawing.strip(x, cascode_y, cascode_width, cascode_length, 1)
        drawing.implants(x, cascode_y, edge, cascode_y + cascode_width)
        owner = owner_of[slot]
        for centre in columns:
            drawing.column(centre, cascode_y, cascode_y + cascode_width)
        if owner == "dummy":
            drawing.gate_bar(spans[0][0], spans[0][1], cascode_y + cascode_width, spans, bus=False)
            drawing.box("met1", x - 0.3, cascode_y + TAP_BELOW[0], edge + 0.3, cascode_y + cascode_width + BAR[1])
            continue
        active_spans += spans
        source, drain = ("core1_drain", "VBN_REF") if owner == "cascode1" else ("core2_drain", "VBP")
        for centre, net in zip(columns, (source, drain)):
            drawing.via(centre, cascode_y + cascode_width - 0.5)
            drawing.wire2(net, centre, cascode_y + cascode_width - 0.5, track[net])
            to_track(net, centre)
    drawing.gate_bar(active_spans[0][0], active_spans[-1][1], cascode_y + cascode_width, active_spans)
    cascode_right = cascode_x[REF_CASCODE_SLOTS] + cascode_span
    cascode_bar = cascode_y + cascode_width + (BAR[0] + BAR[1]) / 2

    # VBNC spine in the gap at the row's centre
    centre_gap = cascode_x[REF_CASCODE_SLOTS // 2] - (CASCODE_PITCH - cascode_span) / 2
    drawing.via(centre_gap, cascode_bar)
    drawing.wire2("VBNC", centre_gap, cascode_bar, track["VBNC"])
    to_track("VBNC", centre_gap)

    # PMOS rows in one n-well: units on VBP, their cascodes on VBPC in the row above
    unit_width, unit_length = PMOS
    unit_span = string_length(unit_length, 1)
    unit_pitch = unit_span + PMOS_GAP
    well_bottom = track["VBNC"] + 0.3 + 0.8 + RING + 0.8
    unit_y = well_bottom - RAIL[0]
    slots = {slot: owner for owner, slot_list in REF_PMOS.items() for slot in slot_list}
    units = Field(drawing, {(0, slot): owner for slot, owner in slots.items()}, (unit_width, unit_length, 1),
                  {slot: "VBP" for slot in range(REF_SLOTS)}, unit_pitch, 1.0, origin=(unit_pitch, unit_y), kind="p")
    drain_channel = unit_y + unit_width + TAP_ABOVE[1] + 1.2
    group_drain = {"mirror1": "mirror1_drain", "mirror2": "mirror2_drain", "im_source": "im_drain", "ib_source": "ib_drain"}
    track.update({net: drain_channel + TRACK * k for k, net in enumerate(group_drain.values())})
    pcascode_width, pcascode_length = PMOS_CASCODE
    pcascode_span = string_length(pcascode_length, 1)
    pcascode_y = track["ib_drain"] + 0.3 + 0.4 - TAP_BELOW[0]
    output_channel = pcascode_y + pcascode_width + TAP_ABOVE[1] + 1.2
    group_output = {"mirror1": "VBN_REF", "mirror2": "VBP", "im_source": "IM", "ib_source": "IB"}
    for k, net in enumerate(["VBN_REF", "VBP", "IM", "IB", "VBPC"]):
        track[("top", net)] = output_channel + TRACK * k

    # units; nbias_source's drain drops to VBNC under the well
    units.draw_strips()
    for slot, owner in sorted(slots.items()):
        if owner == "dummy":
            continue
        source, drain = units.strips[(0, slot)]
        drawing.column(source, unit_y, unit_y + unit_width, low=unit_y + RAIL[0])
        drawing.column(drain, unit_y, unit_y + unit_width)
        if owner == "nbias_source":
            drawing.via(drain, unit_y + 0.5)
            drawing.wire2("VBNC", drain, unit_y + 0.5, track["VBNC"])
            to_track("VBNC", drain)
            continue
        net = group_drain[owner]
        drawing.via(drain, unit_y + unit_width - 0.5)
        drawing.via(drain, pcascode_y + 0.5)
        drawing.wire2(net, drain, unit_y + unit_width - 0.5, pcascode_y + 0.5)
        to_track(net, drain)

    # VBP spine in the first gap, from the NMOS channel to the top channel
    vbp_spine = units.column_x(-1) + unit_span + PMOS_GAP / 2
    units.draw_gates({"VBP": [vbp_spine]})
    drawing.wire2("VBP", vbp_spine, track["VBP"], track[("top", "VBP")])
    to_track("VBP", vbp_spine)
    to_track(("top", "VBP"), vbp_spine)

    # cascodes, each with its source over its unit's drain
    pcascode_spans = []
    for slot in range(-1, REF_SLOTS + 1):
        owner = slots[slot]
        if owner == "nbias_source":
            continue
        x = units.column_x(slot) + unit_span - END
        columns, spans, edge = drawing.strip(x, pcascode_y, pcascode_width, pcascode_length, 1)
        drawing.implants(x, pcascode_y, edge, pcascode_y + pcascode_width, kind="p")
        for centre in columns:
            drawing.column(centre, pcascode_y, pcascode_y + pcascode_width)
        if owner == "dummy":
            drawing.gate_bar(spans[0][0], spans[0][1], pcascode_y + pcascode_width, spans, bus=False)
            drawing.box("met1", x - 0.3, pcascode_y + TAP_BELOW[0], edge + 0.3, pcascode_y + pcascode_width + BAR[1])
            pcascode_right = edge
            continue
        pcascode_spans += spans
        net = group_output[owner]
        drawing.via(columns[1], pcascode_y + pcascode_width - 0.5)
        drawing.wire2(net, columns[1], pcascode_y + pcascode_width - 0.5, track[("top", net)])
        to_track(("top", net), columns[1])
    drawing.gate_bar(pcascode_spans[0][0], pcascode_spans[-1][1], pcascode_y + pcascode_width, pcascode_spans)
    pcascode_bar = pcascode_y + pcascode_width + (BAR[0] + BAR[1]) / 2
    vbpc_spine = units.column_x(REF_PMOS["nbias_source"][0]) + unit_span - END + pcascode_span / 2
    drawing.via(vbpc_spine, pcascode_bar)
    drawing.wire2("VBPC", vbpc_spine, pcascode_bar, track[("top", "VBPC")])
    to_track(("top", "VBPC"), vbpc_spine)

    # pbias diode at the row's end, its drain on its own gate bar
    diode_width, diode_length = PBIAS_DIODE
    diode_x = pcascode_right + 2.2
    diode_y = pcascode_y + pcascode_width - diode_width
    columns, spans, diode_right = drawing.strip(diode_x, diode_y, diode_width, diode_length, 1)
    drawing.implants(diode_x, diode_y, diode_right, diode_y + diode_width, kind="p")
    drawing.gate_bar(spans[0][0], spans[0][1], diode_y + diode_width, spans)
    drawing.column(columns[0], diode_y, diode_y + diode_width, low=pcascode_y + TAP_BELOW[0])
    drawing.column(columns[1], diode_y, diode_y + diode_width, high=diode_y + diode_width + BAR[1])
    vbpc_x = (spans[0][0] + spans[0][1]) / 2
    drawing.via(vbpc_x, pcascode_bar)

    # well and its n+ ring; every n+ strip and the unit rail reach the ring
    well_left = units.column_x(-1) - 1.5
    well_right = diode_right + 0.5
    well_top = track[("top", "VBPC")] + 0.8
    well = drawing.well(well_left, well_bottom, well_right, well_top)
    ring_left, ring_right = well[0] + 0.3, well[2] - 0.3
    units.draw_rails(ring_left, ring_right)
    for y1, y2 in (TAP_BELOW, TAP_ABOVE):
        y = pcascode_y if y1 < 0 else pcascode_y + pcascode_width
        drawing.tap_strip(ring_left + RING, y + y1, ring_right - RING, y + y2, kind="n")

    # VBN_REF from the top channel down to the NMOS channel, left of the rows
    vbn_ref_line = units.column_x(-1) - 1.0
    drawing.wire2("VBN_REF", vbn_ref_line, track["VBN_REF"], track[("top", "VBN_REF")])
    to_track("VBN_REF", vbn_ref_line)
    to_track(("top", "VBN_REF"), vbn_ref_line)

    # pbias string under the diode, drain up to VBPC and gate spine to VBN_REF
    pbias_width, pbias_length = PBIAS
    pbias_span = string_length(pbias_length, 3)
    pbias_x = vbpc_x + END / 2 - pbias_span
    pbias_y = cascode_y + 11.0
    columns, spans, pbias_right = drawing.strip(pbias_x, pbias_y, pbias_width, pbias_length, 3)
    drawing.implants(pbias_x, pbias_y, pbias_right, pbias_y + pbias_width)
    drawing.gate_bar(spans[0][0], spans[-1][1], pbias_y + pbias_width, spans)
    drawing.column(columns[0], pbias_y, pbias_y + pbias_width, low=pbias_y + TAP_BELOW[0])
    drawing.column(columns[-1], pbias_y, pbias_y + pbias_width)
    drawing.via(columns[-1], pbias_y + pbias_width - 0.5)
    drawing.wire2("VBPC", columns[-1], pbias_y + pbias_width - 0.5, track[("top", "VBPC")])
    to_track(("top", "VBPC"), columns[-1])
    pbias_spine = spans[0][1] + 1.0
    pbias_bar = pbias_y + pbias_width + (BAR[0] + BAR[1]) / 2
    drawing.via(pbias_spine, pbias_bar)
    drawing.wire2("VBN_REF", pbias_spine, pbias_bar, track["VBN_REF"])
    to_track("VBN_REF", pbias_spine)

    # pbias string's tap strip, out to the VSS ring's right side clear of the well
    outer_right = well[2] + 1.5 + RING
    drawing.tap_strip(pbias_x - 1.0, pbias_y + TAP_BELOW[0], outer_right - RING, pbias_y + TAP_BELOW[1])

    # nbias diode beside the cascodes, its drain on its own gate bar and its
    # source down to the cascode row's tap strip, which reaches VSS in metal
    diode_width, diode_length = NBIAS_DIODE
    nbias_x = cascode_right + 6.0
    nbias_y = cascode_y + 3.0
    nbias_tap = nbias_y + TAP_BELOW[0] - 0.3
    columns, spans, nbias_right = drawing.strip(nbias_x, nbias_y, diode_width, diode_length, 1)
    drawing.implants(nbias_x, nbias_y, nbias_right, nbias_y + diode_width)
    drawing.gate_bar(spans[0][0], spans[0][1], nbias_y + diode_width, spans)
    drawing.column(columns[0], nbias_y, nbias_y + diode_width, low=cascode_y + TAP_BELOW[0])
    drawing.column(columns[1], nbias_y, nbias_y + diode_width, high=nbias_y + diode_width + BAR[1])
    nbias_spine = (spans[0][0] + spans[0][1]) / 2
    nbias_bar = nbias_y + diode_width + (BAR[0] + BAR[1]) / 2
    drawing.via(nbias_spine, nbias_bar)
    drawing.wire2("VBNC", nbias_spine, nbias_bar, track["VBNC"])
    to_track("VBNC", nbias_spine)

    # tap strips of the cascode row and the diode
    drawing.tap_strip(core_right - 1.0, cascode_y + TAP_BELOW[0], columns[0] + 0.3, cascode_y + TAP_BELOW[1])
    drawing.tap_strip(core_right - 1.0, cascode_y + cascode_width + TAP_ABOVE[0], cascode_right + 1.0,
                      cascode_y + cascode_width + TAP_ABOVE[1])
    drawing.tap_strip(nbias_x - 1.0, nbias_tap, nbias_right + 1.0, nbias_y + TAP_BELOW[1] - 0.3)

    # tracks
    for net, xs in track_vias.items():
        drawing.track(track[net], xs)
    drawing.check_met2()

    outer_top = well[3] + 1.5 + RING
    drawing.ring(outer_left, outer_bottom, outer_right, outer_top)

    # ports
    for net in ("RS", "VBN_REF", "VBP", "VBNC"):
        drawing.label(net, min(track_vias[net]), track[net])
    for net in ("IM", "IB"):
        drawing.label(net, min(track_vias[("top", net)]), track[("top", net)])
    drawing.label("VDD", (ring_left + ring_right) / 2, well[1] + 0.3 + RING / 2)
    drawing.label("VSS", (outer_left + outer_right) / 2, outer_bottom + RING / 2)
    return drawing.cell
