"""The start-up cell: the hold node's pull-down strings, sense, check branch, injectors and hold capacitor."""

from primitives import BAR, RING, WELL_OVERLAP, Drawing, string_length

# device sizes, W and L
PULLDOWN = (0.45, 20.0)
INJECTOR = (1.0, 2.0)
SENSE = (0.42, 2.0)
CHECK_SOURCE = (0.42, 20.0)
CHECK_SINK = (0.42, 1.0)
CHECK_SINK_VBP = (2.0, 1.0)
HOLD_CLEAR = (1.0, 0.5)
HOLD_CAP = 10.0

# pull-down strips, in pairs that share one gate bar
STRINGS = 10
PAIR_PITCH = 3.2

# band of the small devices over the pull-down
GAP = 1.0
TAP = (16.0, 16.8)
DIFF_TOP = 20.8
WELL_LEFT = 4.0
NMOS_LEFT = 80.5
TRACK = 1.2
TRACKS = ["hold", "VBP", "VBNC", "vbnc_low", "VBN_REF"]
CAP_LEFT = 91.0


def draw_startup(layout):
    drawing = Drawing(layout, "rolvane_startup")
    centre_bar = (BAR[0] + BAR[1]) / 2
    risers = {net: [] for net in TRACKS}

    # pull-down strings
    # String 1 is the top strip and string 10 the bottom one. Each strip is one
    # string of ten gates, and a pair of strips shares one gate bar between
    # them, so every second strip hangs under its bar.
    width, length = PULLDOWN
    span = string_length(length, STRINGS)
    strips = []
    for pair in range(STRINGS // 2):
        lower = pair * PAIR_PITCH
        upper = lower + width + BAR[1] + BAR[0]
        for y in (lower, upper):
            columns, spans, edge = drawing.strip(0, y, width, length, STRINGS)
            drawing.implants(0, y, edge, y + width, lvt=False)
            strips.append((y, columns))
        drawing.gate_bar(spans[0][0], spans[-1][1], lower + width, spans, bus=False)
        # The bar's metal stops short of the strip ends, where the strings' links cross it.
        drawing.box("met1", 1.0, lower + width + BAR[0], span - 1.0, lower + width + BAR[1])
    strips.reverse()

    # links between strings, at the right end below odd strings and the left end below even ones
    for string in range(1, STRINGS):
        (y_top, columns), (y_low, _) = strips[string - 1], strips[string]
        x = columns[-1] if string % 2 else columns[0]
        drawing.column(x, y_top, y_top + width)
        drawing.column(x, y_low, y_low + width, high=y_top + width - 0.1)
    hold_y, hold_columns = strips[0]
    vss_y, vss_columns = strips[-1]

    # gates on VDD through one metal2 spine up to the n-well's ring
    spine = 40.0
    bars = [pair * PAIR_PITCH + width + centre_bar for pair in range(STRINGS // 2)]
    for y in bars:
        drawing.via(spine, y)

    # tap under the band, for latch-up and the NMOS sources
    left, right = -RING - 1.3, span + RING + 1.0
    bottom = -RING - 1.3
    drawing.tap_strip(left + RING, TAP[0], right - RING, TAP[1])
    tap_centre = sum(TAP) / 2
    drawing.column(vss_columns[0], vss_y, vss_y + width, low=bottom + RING / 2)

    # PMOS row in one n-well: injectors, sense and the check sources
    def device(x, size, gates=1, kind="p"):
        w, l = size
        columns, spans, edge = drawing.strip(x, DIFF_TOP - w, w, l, gates)
        drawing.implants(x, DIFF_TOP - w, edge, DIFF_TOP, kind=kind)
        drawing.gate_bar(spans[0][0], spans[-1][1], DIFF_TOP, spans, bus=False)
        return columns, spans, edge

    # The narrow strips need their metal1 nearly to the diffusion's edges to enclose the mcon.
    def contact(x, w, low=None):
        drawing.column(x, DIFF_TOP - w, DIFF_TOP, low=DIFF_TOP - w + 0.05 if low is None else low, high=DIFF_TOP - 0.05)

    def riser(net, x, y):
        drawing.via(x, y)
        risers[net].append((x, y))

    bar_y = DIFF_TOP + centre_bar
    inject_gate, gate_spans, edge = device(WELL_LEFT, INJECTOR)
    inject_cascode, cascode_spans, edge = device(edge + GAP, INJECTOR)
    sense, sense_spans, edge = device(edge + GAP, SENSE)
    check, check_spans, well_right = device(edge + GAP, CHECK_SOURCE, gates=3)
    drawing.box("met1", gate_spans[0][0], DIFF_TOP + BAR[0], cascode_spans[-1][1], DIFF_TOP + BAR[1])
    drawing.box("met1", sense_spans[0][0], DIFF_TOP + BAR[0], check_spans[-1][1], DIFF_TOP + BAR[1])

    well = drawing.well(WELL_LEFT, DIFF_TOP - INJECTOR[0] - 0.3, well_right, DIFF_TOP + BAR[1])
    well_ring = well[1] + WELL_OVERLAP + RING / 2
    for x, w in ((inject_gate[-1], INJECTOR[0]), (inject_cascode[0], INJECTOR[0]), (sense[0], SENSE[0]), (check[0], CHECK_SOURCE[0])):
        contact(x, w, low=well_ring)
    for x, w in ((inject_gate[0], INJECTOR[0]), (inject_cascode[-1], INJECTOR[0]), (sense[-1], SENSE[0]), (check[-1], CHECK_SOURCE[0])):
        contact(x, w)
    drawing.via(spine, well_ring)
    drawing.wire2("VDD", spine, bars[0], well_ring)

    riser("VBN_REF", inject_gate[0], DIFF_TOP - INJECTOR[0] / 2)
    riser("hold", (gate_spans[0][0] + gate_spans[0][1]) / 2, bar_y)
    riser("VBNC", inject_cascode[-1], DIFF_TOP - INJECTOR[0] / 2)
    riser("hold", sense[-1], DIFF_TOP - SENSE[0] / 2)
    riser("VBP", spine + 5.0, bar_y)
    riser("vbnc_low", check[-1], DIFF_TOP - CHECK_SOURCE[0] / 2)

    # NMOS check and clear, sources down to the tap
    clear, clear_spans, edge = device(NMOS_LEFT, HOLD_CLEAR, kind="n")
    sink, sink_spans, edge = device(edge + GAP, CHECK_SINK, kind="n")
    sink_vbp, sink_vbp_spans, edge = device(edge + 0.5, CHECK_SINK_VBP, kind="n")
    for x, w in ((clear[-1], HOLD_CLEAR[0]), (sink_vbp[-1], CHECK_SINK_VBP[0])):
        contact(x, w, low=tap_centre)
    for x, w in ((clear[0], HOLD_CLEAR[0]), (sink[0], CHECK_SINK[0]), (sink[-1], CHECK_SINK[0]), (sink_vbp[0], CHECK_SINK_VBP[0])):
        contact(x, w)
    drawing.box("met1", sink[-1], DIFF_TOP - 0.36, sink_vbp[0], DIFF_TOP - 0.06)

    # gate bars reach past the source side, clear of the drain risers
    drawing.box("met1", clear_spans[0][0], DIFF_TOP + BAR[0], clear[-1] + 0.8, DIFF_TOP + BAR[1])
    drawing.box("met1", sink_spans[0][0], DIFF_TOP + BAR[0], sink_spans[0][1], DIFF_TOP + BAR[1])
    drawing.box("met1", sink_vbp_spans[0][0], DIFF_TOP + BAR[0], sink_vbp[-1] + 0.8, DIFF_TOP + BAR[1])
    riser("hold", clear[0], DIFF_TOP - HOLD_CLEAR[0] / 2)
    riser("vbnc_low", clear[-1] + 0.6, bar_y)
    riser("vbnc_low", sink[0], DIFF_TOP - CHECK_SINK[0] / 2)
    riser("VBNC", sink_spans[0][1] - 0.16, bar_y)
    riser("VBP", sink_vbp[-1] + 0.6, bar_y)

    # pull-down's top end, and the hold capacitor's plates
    riser("hold", hold_columns[0], hold_y + width / 2)
    drawing.column(hold_columns[0], hold_y, hold_y + width)
    cap_bottom = TAP[1] + 1.2
    drawing.mim(CAP_LEFT, cap_bottom, HOLD_CAP)
    cap_vss = CAP_LEFT + HOLD_CAP / 2
    drawing.stack(cap_vss, tap_centre, 3)
    drawing.box("met3", cap_vss - 0.3, tap_centre, cap_vss + 0.3, cap_bottom)

    # tracks over the well, the capacitor's top plate from the hold track's end
    track_y = {net: well[3] + 0.8 + TRACK * k for k, net in enumerate(TRACKS)}
    # The stack's metal3 keeps 1.34 um from the capacitor's plates.
    hold_end = CAP_LEFT - 2.2
    drawing.stack(hold_end, track_y["hold"], 4)
    drawing.box("met4", hold_end - 0.3, track_y["hold"] - 0.3, CAP_LEFT + 0.5, track_y["hold"] + 0.3)
    for net, places in risers.items():
        y = track_y[net]
        for x, start in places:
            drawing.wire2(net, x, start, y)
        drawing.track(y, [x for x, _ in places], [hold_end] if net == "hold" else [])
    drawing.check_met2()

    top = track_y[TRACKS[-1]] + 1.2 + RING
    drawing.ring(left, bottom, right, top)

    # ports
    for net in ("VBP", "VBNC", "VBN_REF"):
        drawing.label(net, risers[net][0][0], track_y[net])
    drawing.label("VDD", spine, well_ring)
    drawing.label("VSS", (left + right) / 2, bottom + RING / 2)
    return drawing.cell
