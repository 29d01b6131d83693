"""Placement of the output array and the reference, shared by the layout and tests/test_placement.py."""

ROWS = 4
COLUMNS = 5
CASCODE_SLOTS = 20

# strings at (row, column), row 0 at the bottom; cascode halves by slot, left to right
# Columns -1 and COLUMNS and slots -1 and CASCODE_SLOTS are the row ends, and
# rows -1 and ROWS are dummy strips under and over the field.
PLACEMENT = {
    "master": {"strings": [(0, 2), (1, 2), (2, 2), (3, 2)], "cascodes": [8, 9, 10, 11]},
    "OUT1": {"strings": [(3, 0), (0, 4)], "cascodes": [0, 19]},
    "OUT2": {"strings": [(3, 1), (0, 3)], "cascodes": [1, 18]},
    "OUT3": {"strings": [(3, 3), (0, 1)], "cascodes": [2, 17]},
    "OUT4": {"strings": [(3, 4), (0, 0)], "cascodes": [3, 16]},
    "OUT5": {"strings": [(2, 0), (1, 4)], "cascodes": [4, 15]},
    "OUT6": {"strings": [(2, 1), (1, 3)], "cascodes": [5, 14]},
    "OUT7": {"strings": [(2, 3), (1, 1)], "cascodes": [6, 13]},
    "OUT8": {"strings": [(2, 4), (1, 0)], "cascodes": [7, 12]},
    "dummy": {
        "strings": [(row, end) for row in range(ROWS) for end in (-1, COLUMNS)]
        + [(strip, column) for strip in (-1, ROWS) for column in range(-1, COLUMNS + 1)],
        "cascodes": [-1, CASCODE_SLOTS],
    },
}

OUTPUTS = [f"OUT{k}" for k in range(1, 9)]


# Reference core pair, one 20/15 unit a place. MN1's strings run from drain to
# source along a row; A and C are point images of each other and B sits on the
# centre row, so MN1 and MN2 share the field's centre.
REF_ROWS = 3
REF_COLUMNS = 9
REF_CORE = {
    "MN1": [
        [(0, column) for column in range(5)],
        [(1, column) for column in range(2, 7)],
        [(2, column) for column in range(8, 3, -1)],
    ],
    "MN2": [(0, 5), (0, 6), (0, 7), (0, 8), (1, 0), (1, 1), (1, 7), (1, 8), (2, 0), (2, 1), (2, 2), (2, 3)],
    "dummy": [(row, end) for row in range(REF_ROWS) for end in (-1, REF_COLUMNS)],
}

# Reference's PMOS units on VBP by slot, left to right, with their cascodes
# in the same slots of the row above. An odd group cannot be mirror-symmetric
# once nbias_source takes the centre, so mirror2 is the mirror image of
# mirror1 and both keep the centroid.
REF_SLOTS = 17
REF_PMOS = {
    "mirror1": [1, 4, 6, 13, 16],
    "mirror2": [0, 3, 10, 12, 15],
    "im_source": [2, 7, 9, 14],
    "ib_source": [5, 11],
    "nbias_source": [8],
    "dummy": [-1, REF_SLOTS],
}

# reference's NMOS core cascodes by slot
REF_CASCODE_SLOTS = 12
REF_CASCODES = {
    "cascode1": [0, 3, 4, 7, 8, 11],
    "cascode2": [1, 2, 5, 6, 9, 10],
    "dummy": [-1, REF_CASCODE_SLOTS],
}

# rolvane_source's legs, by output and leg letter, at (row, column) of a field
# of SOURCE_ROWS x SOURCE_COLUMNS, row 0 at the bottom. Each output's legs are
# point-symmetric pairs, (r, c) and (SOURCE_ROWS - 1 - r, SOURCE_COLUMNS - 1 - c).
# Legs a and b, which stay on in the 1 uA range, take the centre column, which
# alone has its gates on VBP; the other columns are on VBP_SW. The leg at
# (r, c) has its cascode in slot SOURCE_ROWS * c + r of the row above the
# field, so the cascodes follow the legs column by column and every output's
# cascodes are mirror images about the row's centre. Columns -1 and
# SOURCE_COLUMNS and rows -1 and SOURCE_ROWS are dummy legs, and slots -1 and
# SOURCE_SLOTS dummy cascodes.
SOURCE_ROWS = 8
SOURCE_COLUMNS = 5
SOURCE_SLOTS = SOURCE_ROWS * SOURCE_COLUMNS
SOURCE_OUTPUTS = [f"SRC{k}" for k in range(1, 5)]
SOURCE_LEGS = {
    "SRC1": {"a": (0, 2), "b": (7, 2), "c": (0, 0), "d": (7, 4), "e": (4, 0), "f": (3, 4),
             "g": (2, 1), "h": (5, 3), "i": (6, 1), "j": (1, 3)},
    "SRC2": {"a": (1, 2), "b": (6, 2), "c": (1, 0), "d": (6, 4), "e": (5, 0), "f": (2, 4),
             "g": (3, 1), "h": (4, 3), "i": (7, 1), "j": (0, 3)},
    "SRC3": {"a": (2, 2), "b": (5, 2), "c": (2, 0), "d": (5, 4), "e": (6, 0), "f": (1, 4),
             "g": (0, 1), "h": (7, 3), "i": (4, 1), "j": (3, 3)},
    "SRC4": {"a": (3, 2), "b": (4, 2), "c": (3, 0), "d": (4, 4), "e": (7, 0), "f": (0, 4),
             "g": (1, 1), "h": (6, 3), "i": (5, 1), "j": (2, 3)},
}
SOURCE_DUMMIES = ([(row, end) for row in range(SOURCE_ROWS) for end in (-1, SOURCE_COLUMNS)]
                  + [(row, column) for row in (-1, SOURCE_ROWS) for column in range(-1, SOURCE_COLUMNS + 1)])
SOURCE_ALWAYS_ON = ("a", "b")


def source_slot(place):
    """The cascode slot of the leg at (row, column)."""
    row, column = place
    return SOURCE_ROWS * column + row
