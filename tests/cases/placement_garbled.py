"""The output array's placement garbled two ways: OUT3 and OUT4 with their second strings
exchanged, and the dummy strip over the field one string short."""

import copy
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from placement import COLUMNS, PLACEMENT, ROWS  # noqa: E402

GARBLED = copy.deepcopy(PLACEMENT)
third, fourth = GARBLED["OUT3"]["strings"], GARBLED["OUT4"]["strings"]
third[1], fourth[1] = fourth[1], third[1]

SHORT_STRIP = copy.deepcopy(PLACEMENT)
SHORT_STRIP["dummy"]["strings"].remove((ROWS, COLUMNS))
