"""Placement of the output array, the reference and the sourcing outputs: symmetry and shared centroids."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from placement import (  # noqa: E402
    CASCODE_SLOTS, COLUMNS, OUTPUTS, PLACEMENT, REF_CASCODE_SLOTS, REF_CASCODES, REF_COLUMNS, REF_CORE, REF_PMOS,
    REF_ROWS, REF_SLOTS, ROWS, SOURCE_ALWAYS_ON, SOURCE_COLUMNS, SOURCE_DUMMIES, SOURCE_LEGS, SOURCE_OUTPUTS,
    SOURCE_ROWS, SOURCE_SLOTS, source_slot,
)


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



def core_errors(table):
    errors = []
    centre = ((REF_ROWS - 1) / 2, (REF_COLUMNS - 1) / 2)
    mn1 = [place for string in table["MN1"] for place in string]

    # MN1's strings: five units side by side in one row, so series neighbours abut
    for string in table["MN1"]:
        rows = {row for row, _ in string}
        steps = {second[1] - first[1] for first, second in zip(string, string[1:])}
        if len(string) != 5 or len(rows) != 1 or len(steps) != 1 or steps.pop() not in (-1, 1):
            errors.append(f"MN1's string {string} is not five neighbouring units of one row")
    if len(mn1) != 15 or len(table["MN2"]) != 12:
        errors.append("MN1 and MN2 do not have 15 and 12 units")
    if centroid(mn1) != centre:
        errors.append("MN1's units are off the field's centre")
    if centroid(table["MN2"]) != centre:
        errors.append("MN2's units are off the field's centre")

    # every place taken once, dummy columns at both ends
    places = mn1 + table["MN2"] + table["dummy"]
    expected = [(row, column) for row in range(REF_ROWS) for column in range(-1, REF_COLUMNS + 1)]
    if sorted(places) != expected:
        errors.append("the core field's places are not each taken exactly once")
    if sorted(table["dummy"]) != sorted((row, end) for row in range(REF_ROWS) for end in (-1, REF_COLUMNS)):
        errors.append("the core field's dummies are not its end columns")
    return errors


def row_errors(table, slots, name):
    errors = []
    centre = (slots - 1) / 2
    for group, members in table.items():
        if group != "dummy" and sum(members) != centre * len(members):
            errors.append(f"{group}'s {name} are off the row's centre")
    taken = [slot for members in table.values() for slot in members]
    if sorted(taken) != list(range(-1, slots + 1)):
        errors.append(f"the {name} row's slots are not each taken exactly once")
    if sorted(table["dummy"]) != [-1, slots]:
        errors.append(f"the {name} row's dummies are not at its ends")
    return errors


def test_reference_core_shares_its_centre():
    assert core_errors(REF_CORE) == []


def test_reference_rows_share_their_centres():
    assert row_errors(REF_PMOS, REF_SLOTS, "units") == []
    assert row_errors(REF_CASCODES, REF_CASCODE_SLOTS, "cascodes") == []
    sizes = {group: len(members) for group, members in REF_PMOS.items()}
    assert sizes == {"mirror1": 5, "mirror2": 5, "im_source": 4, "ib_source": 2, "nbias_source": 1, "dummy": 2}


def test_reference_slip_is_rejected():
    pmos = dict(REF_PMOS, mirror1=[0, 4, 6, 13, 16], mirror2=[1, 3, 10, 12, 15])
    assert row_errors(pmos, REF_SLOTS, "units") == ["mirror1's units are off the row's centre",
                                                   "mirror2's units are off the row's centre"]
    split = dict(REF_CORE, MN1=[[(0, 0), (0, 1), (0, 2), (0, 3), (1, 4)]] + REF_CORE["MN1"][1:])
    assert "MN1's string [(0, 0), (0, 1), (0, 2), (0, 3), (1, 4)] is not five neighbouring units of one row" in core_errors(split)


def source_errors(legs, dummies):
    errors = []
    centre = ((SOURCE_ROWS - 1) / 2, (SOURCE_COLUMNS - 1) / 2)
    for output in SOURCE_OUTPUTS:
        mine = legs[output]
        if sorted(mine) != list("abcdefghij"):
            errors.append(f"{output} does not have legs a to j")
            continue
        places = set(mine.values())
        if any((SOURCE_ROWS - 1 - row, SOURCE_COLUMNS - 1 - column) not in places for row, column in places):
            errors.append(f"{output}'s legs are not in point-symmetric pairs")
        if centroid(list(mine.values())) != centre:
            errors.append(f"{output}'s legs are off the field's centre")
        if centroid([mine[letter] for letter in SOURCE_ALWAYS_ON]) != centre:
            errors.append(f"{output}'s legs {' and '.join(SOURCE_ALWAYS_ON)} are not one point-symmetric pair")
        slots = [(source_slot(place),) for place in mine.values()]
        if centroid(slots) != ((SOURCE_SLOTS - 1) / 2,):
            errors.append(f"{output}'s cascodes are off the row's centre")

    # the centre column alone is on VBP, so it holds exactly the legs that stay on
    always_on = sorted(place for mine in legs.values() for letter, place in mine.items() if letter in SOURCE_ALWAYS_ON)
    if always_on != [(row, SOURCE_COLUMNS // 2) for row in range(SOURCE_ROWS)]:
        errors.append("the legs that stay on do not fill the centre column")

    # every place taken once, dummies at the row ends and in the rows under and over the field
    places = [place for mine in legs.values() for place in mine.values()] + list(dummies)
    expected = [(row, column) for row in range(-1, SOURCE_ROWS + 1) for column in range(-1, SOURCE_COLUMNS + 1)]
    if sorted(places) != expected:
        errors.append("the source field's places are not each taken exactly once")
    edges = sorted(place for place in expected if place[0] in (-1, SOURCE_ROWS) or place[1] in (-1, SOURCE_COLUMNS))
    if sorted(dummies) != edges:
        errors.append("the dummy legs do not ring the field")
    active = [place for mine in legs.values() for place in mine.values()]
    if sorted(source_slot(place) for place in active) != list(range(SOURCE_SLOTS)):
        errors.append("the cascode row's slots are not each taken exactly once")
    return errors


def test_source_legs_share_their_centre():
    assert source_errors(SOURCE_LEGS, SOURCE_DUMMIES) == []


def test_source_slip_is_rejected():
    swapped = {output: dict(legs) for output, legs in SOURCE_LEGS.items()}
    swapped["SRC1"]["c"], swapped["SRC2"]["c"] = SOURCE_LEGS["SRC2"]["c"], SOURCE_LEGS["SRC1"]["c"]
    assert source_errors(swapped, SOURCE_DUMMIES) == [
        "SRC1's legs are not in point-symmetric pairs", "SRC1's legs are off the field's centre",
        "SRC1's cascodes are off the row's centre", "SRC2's legs are not in point-symmetric pairs",
        "SRC2's legs are off the field's centre", "SRC2's cascodes are off the row's centre",
    ]
    moved = {output: dict(legs) for output, legs in SOURCE_LEGS.items()}
    moved["SRC1"]["a"], moved["SRC1"]["c"] = SOURCE_LEGS["SRC1"]["c"], SOURCE_LEGS["SRC1"]["a"]
    errors = source_errors(moved, SOURCE_DUMMIES)
    assert errors == ["SRC1's legs a and b are not one point-symmetric pair", "the legs that stay on do not fill the centre column"]
