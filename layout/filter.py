"""The sink gate filter: six MIM pieces in a 2 x 3 block with the series resistor beside them."""

from primitives import CAPM_OVERLAP, RING, TOP_INSET, Drawing

RESISTOR = (1.41, 16.0)
PIECE = 29.0
PIECE_GAP = 1.2
ROWS, COLUMNS = 2, 3
RESISTOR_GAP = 3.0
BRIDGE = 2.0
STACK_PITCH = 4.0


def draw_filter(layout):
    drawing = Drawing(layout, "rolvane_filter")
    width, length = RESISTOR
    pitch = PIECE + PIECE_GAP
    left = width + RESISTOR_GAP
    block_right = left + COLUMNS * pitch - PIECE_GAP
    block_top = ROWS * pitch - PIECE_GAP

    # MIM pieces on one bottom plate, top plates bridged in metal4
    for row in range(ROWS):
        for column in range(COLUMNS):
            drawing.mim(left + column * pitch, row * pitch, PIECE)
    drawing.box("met3", left - CAPM_OVERLAP, -CAPM_OVERLAP, block_right + CAPM_OVERLAP, block_top + CAPM_OVERLAP)
    for row in range(ROWS):
        middle = row * pitch + PIECE / 2
        drawing.box("met4", left + PIECE - TOP_INSET, middle - BRIDGE / 2, block_right - PIECE + TOP_INSET, middle + BRIDGE / 2)
    for column in range(COLUMNS):
        middle = left + column * pitch + PIECE / 2
        drawing.box("met4", middle - BRIDGE / 2, PIECE - TOP_INSET, middle + BRIDGE / 2, pitch + TOP_INSET)

    # series resistor, centred on the block, its top head up to the top plates
    bottom = (block_top - length) / 2
    master, gate = drawing.resistor(0, bottom, width, length)
    drawing.stack(*gate, 4)
    drawing.box("met4", gate[0] - 0.3, gate[1] - BRIDGE / 2, left + TOP_INSET + 1.0, gate[1] + BRIDGE / 2)

    # ring, with the bottom plate brought down onto its lower side
    ring_left = -0.2 - 1.5 - RING
    ring_right = block_right + CAPM_OVERLAP + 1.0 + RING
    ring_bottom = -CAPM_OVERLAP - 1.0 - RING
    ring_top = block_top + CAPM_OVERLAP + 1.0 + RING
    drawing.ring(ring_left, ring_bottom, ring_right, ring_top)
    drawing.box("met3", left - CAPM_OVERLAP, ring_bottom, block_right + CAPM_OVERLAP, 0)
    count = int((block_right - left) / STACK_PITCH)
    for k in range(count + 1):
        drawing.stack(left + (block_right - left) * k / count, ring_bottom + RING / 2, 3)

    # ports
    drawing.label("VBN_MASTER", *master)
    drawing.label("VBN", *gate)
    drawing.label("VSS", (ring_left + ring_right) / 2, ring_bottom + RING / 2)
    return drawing.cell
