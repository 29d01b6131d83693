"""Draws the generator's cells from the kit's layers into one GDS file each."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from field import RAIL, TAP_ABOVE, Field  # noqa: E402
from placement import CASCODE_SLOTS, COLUMNS, OUTPUTS, PLACEMENT, ROWS  # noqa: E402
from primitives import BAR, RING, Drawing, string_length  # noqa: E402
from ref import draw_ref  # noqa: E402
from startup import draw_startup  # noqa: E402
from trim import draw_trim  # noqa: E402
from filter import draw_filter  # noqa: E402
from source import draw_source  # noqa: E402

# device sizes
SINK = (22.5, 15.0)
CASCODE = (20.0, 4.0)
LEVEL = (15.0, 15.0)

# field and channels
GAP = 6.2
SLOT = 1.0
TRACK = 1.2
ROW_PITCH = 26.0
# The cascode pitch keeps every cascode's metal2 drop clear of the field's
# risers, which check_met2 asserts; 12.65 to 13.9 um works.
CASCODE_PITCH = 13.3
TAP_BELOW = (-1.3, -0.5)


def cascode_row_y():
    channel = ROWS * ROW_PITCH + SINK[0] + TAP_ABOVE[1] + 1.2
    return channel + TRACK * (len(OUTPUTS) + 1) + 1.0


def draw_array(layout):
    drawing = Drawing(layout, "rolvane_array")
    width, length = SINK
    span = string_length(length, 3)
    pitch = span + GAP
    places = {place: owner for owner, unit in PLACEMENT.items() for place in unit["strings"]}
    gate_nets = {column: "VBN_MASTER" if column == 2 else "VBN" for column in range(COLUMNS)}
    field = Field(drawing, places, (width, length, 3), gate_nets, pitch, ROW_PITCH, origin=(pitch, 0.0))
    column_x, row_y = field.column_x, field.row_y

    def slot_x(column, slot):
        return column_x(column) + span + SLOT * (slot + 1)

    half_of = {slot: owner for owner, unit in PLACEMENT.items() for slot in unit["cascodes"]}
    left, right = -RING - 1.5, column_x(COLUMNS) + span + RING + 1.5

    # drain net of every string
    drain_net = {place: owner for place, owner in places.items() if owner != "dummy"}

    # drain channel over the upper dummy strip, output channel over the cascodes
    nets = ["master"] + OUTPUTS
    channel = row_y(ROWS) + width + TAP_ABOVE[1] + 1.2
    drain_track = {net: channel + TRACK * k for k, net in enumerate(nets)}
    cascode_y = cascode_row_y()
    output_channel = cascode_y + CASCODE[0] + TAP_ABOVE[1] + 0.9
    output_track = {net: output_channel + TRACK * k for k, net in enumerate(["IM"] + OUTPUTS)}
    top = output_channel + TRACK * len(nets) + 0.5
    bottom_line = row_y(-1) + RAIL[0] - 1.2
    bottom = bottom_line - 1.8
    drain_vias = {net: [] for net in nets}
    output_vias = {net: [] for net in output_track}

    # sink field
    field.draw_strips()
    for (row, column), net in sorted(drain_net.items()):
        columns = field.strips[(row, column)]
        y = row_y(row)
        drawing.column(columns[0], y, y + width, low=y + RAIL[0])
        drawing.column(columns[-1], y, y + width)
        riser = slot_x(column, row)
        middle = y + width / 2
        drawing.box("met1", columns[-1], middle - 0.2, riser, middle + 0.2)
        drawing.via(riser, middle)
        drawing.wire2(net, riser, middle, drain_track[net])
        drain_vias[net].append(riser)
    field.draw_rails(left, right)

    # gate buses; the master's column is cut from its neighbours
    spine = {"VBN": [slot_x(-1, 4), slot_x(COLUMNS - 1, 4)], "VBN_MASTER": [slot_x(2, 4)]}
    field.draw_gates(spine)
    centre_bar = (BAR[0] + BAR[1]) / 2
    for x in spine["VBN"]:
        drawing.via(x, bottom_line)
        drawing.wire2("VBN", x, bottom_line, row_y(ROWS - 1) + width + centre_bar)
    drawing.box("met1", spine["VBN"][0] - 0.3, bottom_line - 0.3, spine["VBN"][1] + 0.3, bottom_line + 0.3)
    drawing.wire2("VBN_MASTER", spine["VBN_MASTER"][0], row_y(0) + width + centre_bar, row_y(ROWS - 1) + width + centre_bar)

    # cascode row, centred on the field
    cascode_width, cascode_length = CASCODE
    device = string_length(cascode_length, 1)
    field_centre = column_x(2) + span / 2
    first_x = field_centre - (CASCODE_SLOTS / 2 + 0.5) * CASCODE_PITCH - device / 2

    def cascode_x(slot):
        return first_x + (slot + 1) * CASCODE_PITCH

    active_spans = []
    for slot in range(-1, CASCODE_SLOTS + 1):
        owner = half_of[slot]
        x, y = cascode_x(slot), cascode_y
        columns, spans, edge = drawing.strip(x, y, cascode_width, cascode_length, 1)
        drawing.implants(x, y, edge, y + cascode_width)
        if owner == "dummy":
            for centre in columns:
                drawing.column(centre, y, y + cascode_width)
            drawing.gate_bar(spans[0][0], spans[0][1], y + cascode_width, spans, bus=False)
            drawing.box("met1", x - 0.3, y + TAP_BELOW[0], edge + 0.3, y + cascode_width + BAR[1])
            continue
        active_spans += spans
        drawing.column(columns[0], y, y + cascode_width)
        drawing.column(columns[1], y, y + cascode_width)
        drawing.via(columns[0], y + 0.5)
        drawing.wire2(owner, columns[0], y + 0.5, drain_track[owner])
        drain_vias[owner].append(columns[0])
        output = "IM" if owner == "master" else owner
        drawing.via(columns[1], y + cascode_width - 0.5)
        drawing.wire2(output, columns[1], y + cascode_width - 0.5, output_track[output])
        output_vias[output].append(columns[1])
    start, stop = active_spans[0][0], active_spans[-1][1]
    drawing.gate_bar(start, stop, cascode_y + cascode_width, active_spans)
    drawing.tap_strip(left + RING, cascode_y + TAP_BELOW[0], right - RING, cascode_y + TAP_BELOW[1])
    drawing.tap_strip(left + RING, cascode_y + cascode_width + TAP_ABOVE[0], right - RING, cascode_y + cascode_width + TAP_ABOVE[1])

    # tracks
    for tracks, vias in ((drain_track, drain_vias), (output_track, output_vias)):
        for net, y in tracks.items():
            drawing.track(y, vias[net])
    drawing.check_met2()

    drawing.ring(left, bottom, right, top)

    # ports
    for net in OUTPUTS + ["IM"]:
        drawing.label(net, min(output_vias[net]), output_track[net])
    drawing.label("VBN", spine["VBN"][0], bottom_line)
    drawing.label("VBN_MASTER", column_x(2) + span / 2, row_y(0) + width + centre_bar)
    drawing.label("VCASC", (start + stop) / 2, cascode_y + cascode_width + centre_bar)
    drawing.label("VSS", (left + right) / 2, bottom + RING / 2)
    return drawing.cell


def draw_casbias(layout):
    drawing = Drawing(layout, "rolvane_casbias")
    width, length = LEVEL
    height = CASCODE[0]

    # The level strip is narrower than the diode's, so it sits with its top
    # edge level with theirs, under the one gate bar.
    base = height - width
    columns, spans, edge = drawing.strip(0, base, width, length, 3)
    matches = [edge + GAP, edge + GAP + CASCODE_PITCH]
    level_line = RAIL[0] + 0.3
    ib_line = height + BAR[1] + 1.5
    spans = list(spans)

    # level string: source to the ring, drain down to the level line
    left, right = -RING - 1.5, matches[-1] + string_length(CASCODE[1], 1) + RING + 1.5
    bottom, top = level_line - 1.8, ib_line + 1.5
    drawing.column(columns[0], base, height, low=bottom + RING / 2)
    drawing.column(columns[-1], base, height, low=level_line - 0.3)
    drawing.implants(0, base, edge, height)

    # level-matching diode, drawn as the output cascodes are
    vias = []
    for x in matches:
        device, gate, stop = drawing.strip(x, 0, CASCODE[0], CASCODE[1], 1)
        drawing.implants(x, 0, stop, CASCODE[0])
        spans += gate
        drawing.column(device[0], 0, CASCODE[0])
        drawing.column(device[1], 0, CASCODE[0])
        drawing.via(device[0], 0.5)
        drawing.wire2("level", device[0], 0.5, level_line)
        drawing.via(device[0], level_line)
        drawing.via(device[1], CASCODE[0] - 0.5)
        drawing.wire2("IB", device[1], CASCODE[0] - 0.5, ib_line)
        drawing.via(device[1], ib_line)
        vias.append(device[1])
    drawing.box("met1", columns[-1] - 0.2, level_line - 0.3, matches[-1] + 0.5, level_line + 0.3)
    drawing.box("met1", vias[0] - 0.3, ib_line - 0.3, vias[-1] + 0.3, ib_line + 0.3)
    drawing.gate_bar(spans[0][0], spans[-1][1], height, spans)
    drawing.check_met2()

    drawing.ring(left, bottom, right, top)

    # ports
    drawing.label("IB", vias[0], ib_line)
    drawing.label("VCASC", edge / 2, height + (BAR[0] + BAR[1]) / 2)
    drawing.label("VSS", (left + right) / 2, bottom + RING / 2)
    return drawing.cell


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (draw_array, draw_casbias, draw_ref, draw_startup, draw_trim, draw_filter, draw_source):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(str(folder / f"{cell.name}.gds"))
        print(f"{cell.name}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
