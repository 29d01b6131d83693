"""The output array's placement with the second strings of OUT3 and OUT4 exchanged."""

import copy
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from placement import PLACEMENT  # noqa: E402

GARBLED = copy.deepcopy(PLACEMENT)
third, fourth = GARBLED["OUT3"]["strings"], GARBLED["OUT4"]["strings"]
third[1], fourth[1] = fourth[1], third[1]
