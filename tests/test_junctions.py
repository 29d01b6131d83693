"""Junction areas and perimeters of every drawn cell's extraction against its schematic.

netgen drops ad, as, pd and ps before it compares MOS devices, so LVS passes a
schematic whose junctions are far from the drawing. Each MOS size's drain and
source junctions must agree as a set, because the extraction may swap a
device's drain and source and renames its devices.
"""

import collections
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from rolvane.measure import _logical_lines

ROOT = Path(__file__).resolve().parents[1]
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SCALE = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def drawn_cells():
    cells = []
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        settings = tomllib.loads(config.read_text())
        if settings.get("kind") == "analog":
            cells += [(config, cell) for cell in settings["library"]["cells"]]
    return cells


def number(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def subcircuits(path):
    cells, name = {}, None
    for line in _logical_lines(path):
        fields = line.split()
        if fields[0] == ".subckt":
            name = fields[1]
            cells[name] = []
        elif fields[0] == ".ends":
            name = None
        elif name is not None and not fields[0].startswith("."):
            cells[name].append(fields)
    return cells


def junctions(path, cell):
    """Each MOS size's junctions as sorted (area, perimeter) pairs, nested
    subcircuits included and dummies (every terminal on one net) left out."""
    cells = subcircuits(path)
    if cell not in cells:
        raise AssertionError(f"{path} has no subcircuit {cell}")
    table = collections.defaultdict(list)

    def walk(name):
        for fields in cells[name]:
            positional = [field for field in fields if "=" not in field]
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            if positional[-1] in cells:
                walk(positional[-1])
            elif MOS.fullmatch(positional[-1]):
                drain, gate, source = positional[1:4]
                if drain == gate == source:
                    continue
                size = (positional[-1], round(number(values["w"]), 3), round(number(values["l"]), 3))
                for area, perimeter in (("ad", "pd"), ("as", "ps")):
                    table[size].append((round(number(values[area]), 3), round(number(values[perimeter]), 3)))

    walk(cell)
    return {size: sorted(pairs) for size, pairs in table.items()}


@pytest.mark.parametrize("config, cell", drawn_cells(), ids=lambda value: getattr(value, "stem", value))
def test_extracted_junctions_match_the_schematic(config, cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"no {gds.relative_to(ROOT)}; run make layout first"
    run = subprocess.run(
        ["signoff", "extract", str(config.relative_to(ROOT)), cell], cwd=ROOT, capture_output=True, text=True, timeout=600
    )
    assert run.returncode == 0, f"signoff extract failed:\n{run.stdout}{run.stderr}"
    schematic = junctions(ROOT / "spice" / f"{cell}.spice", cell)
    extracted = junctions(ROOT / "build" / "extracted" / f"{cell}.spice", cell)
    assert sorted(schematic) == sorted(extracted), "the MOS sizes differ"
    for size, pairs in schematic.items():
        assert pairs == extracted[size], f"{cell}: junctions of {size} differ"


def test_junctions_see_a_wrong_area_and_skip_dummies(tmp_path):
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(
        ".subckt cell A B VSS\n"
        "X0 A G mid VSS sky130_fd_pr__nfet_01v8_lvt ad=7.2 pd=40.72 as=4.2 ps=20.42 w=20 l=15\n"
        "X1 B G mid VSS sky130_fd_pr__nfet_01v8_lvt ad=7.2 pd=40.72 as=4.2 ps=20.42 w=20 l=15\n"
        "X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=963 pd=5.1k as=7.2 ps=40.72 w=20 l=15\n"
        ".ends cell\n"
    )
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(
        ".subckt unit D S VSS\n"
        "Xdevice D G S VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=4.2 pd=40.72 ps=20.42\n"
        ".ends unit\n"
        ".subckt cell A B VSS\n"
        "Xa mid A VSS unit\n"
        "Xb B mid VSS unit\n"
        ".ends cell\n"
    )
    assert junctions(drawn, "cell") == junctions(schematic, "cell")
    schematic.write_text(schematic.read_text().replace("as=4.2", "as=7.2"))
    assert junctions(drawn, "cell") != junctions(schematic, "cell")
