"""Placement of the output array: point symmetry and the shared centroid."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from placement import CASCODE_SLOTS, COLUMNS, OUTPUTS, PLACEMENT, ROWS  # noqa: E402


def load_case(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tests" / "cases" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def centroid(points):
    return tuple(sum(axis) / len(points) for axis in zip(*points))


def placement_errors(table):
    errors = []
    field_centre = ((ROWS - 1) / 2, (COLUMNS - 1) / 2)
    row_centre = (CASCODE_SLOTS - 1) / 2
    master = table["master"]

    # master
    if sorted(master["strings"]) != [(row, COLUMNS // 2) for row in range(ROWS)]:
        errors.append("the master does not take the whole centre column")
    if centroid(master["strings"]) != field_centre:
        errors.append("the master's strings are off the field's centre")
    if centroid([(slot,) for slot in master["cascodes"]]) != (row_centre,):
        errors.append("the master's cascode halves are off the row's centre")

    # outputs
    for output in OUTPUTS:
        strings, halves = table[output]["strings"], table[output]["cascodes"]
        if len(strings) != 2 or len(halves) != 2:
            errors.append(f"{output} does not have two strings and two cascode halves")
            continue
        (row_a, column_a), (row_b, column_b) = strings
        if (row_a + row_b, column_a + column_b) != (ROWS - 1, COLUMNS - 1):
            errors.append(f"{output}'s strings are not point-symmetric about the centre")
        if sum(halves) != CASCODE_SLOTS - 1:
            errors.append(f"{output}'s cascode halves are not mirror-symmetric about the centre")
        if centroid(strings) != centroid(master["strings"]):
            errors.append(f"{output}'s strings do not share the master's centroid")
        if centroid([(slot,) for slot in halves]) != centroid([(slot,) for slot in master["cascodes"]]):
            errors.append(f"{output}'s cascode halves do not share the master's centroid")

    # every place taken once, dummies at the row ends and in the strips under and over the field
    field = [place for unit in table.values() for place in unit["strings"]]
    expected = [(row, column) for row in range(-1, ROWS + 1) for column in range(-1, COLUMNS + 1)]
    if sorted(field) != sorted(expected):
        errors.append("the field's places are not each taken exactly once")
    slots = [slot for unit in table.values() for slot in unit["cascodes"]]
    if sorted(slots) != list(range(-1, CASCODE_SLOTS + 1)):
        errors.append("the cascode row's slots are not each taken exactly once")
    edges = sorted(place for place in expected if place[0] in (-1, ROWS) or place[1] in (-1, COLUMNS))
    if sorted(table["dummy"]["strings"]) != edges:
        errors.append("the dummy strings do not ring the field")
    if sorted(table["dummy"]["cascodes"]) != [-1, CASCODE_SLOTS]:
        errors.append("the cascode dummies are not at the row ends")
    return errors


def test_placement_is_symmetric():
    assert placement_errors(PLACEMENT) == []


def test_garbled_placement_is_rejected():
    errors = placement_errors(load_case("placement_garbled").GARBLED)
    assert "OUT3's strings are not point-symmetric about the centre" in errors
    assert "OUT4's strings are not point-symmetric about the centre" in errors


def test_short_dummy_strip_is_rejected():
    errors = placement_errors(load_case("placement_garbled").SHORT_STRIP)
    assert errors == ["the field's places are not each taken exactly once", "the dummy strings do not ring the field"]

