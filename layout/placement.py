"""Placement of the output array, shared by layout/core.py and tests/test_placement.py."""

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
