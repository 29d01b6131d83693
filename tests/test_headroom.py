"""Tests for rolvane.headroom."""

from pathlib import Path

import pytest

from rolvane.headroom import (
    GROUPS,
    Device,
    HeadroomError,
    Item,
    codes_around,
    figures,
    margins,
    mos_devices,
    read_values,
    select,
    strings,
    subcircuits,
)

CASES = Path(__file__).resolve().parent / "cases"
CELLS = CASES / "headroom_cells.spice"


def labels(items):
    return sorted(item.label for item in items)


def test_select_groups_strings_and_keeps_master_and_output_1():
    items = select(CELLS)
    assert labels(items) == [
        "xarray.x0 (master sink)",
        "xarray.x2 (master cascode)",
        "xarray.x3 (OUT1 sink)",
        "xarray.x5 (OUT1 cascode)",
        "xreference.xcore1_a string",
        "xreference.xcore2",
        "xreference.xmirror1",
        "xreference.xmirror1_cascode",
        "xreference.xnbias_diode",
        "xsource.x0 string (SRC1 leg)",
        "xsource.x10 (feed sink)",
        "xsource.x12 (feed cascode)",
        "xsource.x2 (SRC1 cascode)",
        "xsource.x3 string (SRC1 leg)",
        "xsource.x5 (SRC1 cascode)",
    ]
    by_label = {item.label: item for item in items}
    assert [device.name for device in by_label["xsource.x3 string (SRC1 leg)"].devices] == ["x3", "x4"]
    assert by_label["xsource.x10 (feed sink)"].group == "feed"
    assert by_label["xsource.x5 (SRC1 cascode)"].group == "source"
    assert [device.name for device in by_label["xarray.x0 (master sink)"].devices] == ["x0", "x1"]
    assert [device.name for device in by_label["xarray.x3 (OUT1 sink)"].devices] == ["x3", "x4"]
    assert by_label["xreference.xcore1_a string"].group == "core"
    assert by_label["xreference.xmirror1_cascode"].group == "mirror"
    assert by_label["xarray.x5 (OUT1 cascode)"].group == "output"


def test_strings_need_one_gate_and_a_free_net():
    devices = [
        Device("xa", "top", "g", "middle", "sky130_fd_pr__nfet_01v8_lvt"),
        Device("xb", "middle", "g", "vss", "sky130_fd_pr__nfet_01v8_lvt"),
        Device("xc", "top", "h", "inner", "sky130_fd_pr__nfet_01v8_lvt"),
        Device("xd", "inner", "g", "vss", "sky130_fd_pr__nfet_01v8_lvt"),
    ]
    grouped = [[device.name for device in string] for string in strings(devices, {"vss", "top"})]
    assert grouped == [["xa", "xb"], ["xc"], ["xd"]]
    grouped = [[device.name for device in string] for string in strings(devices, {"vss", "top", "middle"})]
    assert grouped == [["xa"], ["xb"], ["xc"], ["xd"]]


def test_a_resistor_on_the_middle_net_splits_a_string(tmp_path):
    text = CELLS.read_text().replace("VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15\nXcore2", "VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15\nRsplit core1_ab VSS 1k\nXcore2")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    cells = subcircuits(netlist)
    devices, others = mos_devices(cells, "rolvane_ref", netlist)
    assert "core1_ab" in others
    grouped = [[device.name for device in string] for string in strings(devices, set(cells["rolvane_ref"][0]) | others)]
    assert ["xcore1_a"] in grouped and ["xcore1_b"] in grouped
    with pytest.raises(HeadroomError, match="xcore1_b belongs to 0 groups"):
        select(netlist)


def test_reference_device_on_no_known_net_fails(tmp_path):
    text = CELLS.read_text().replace("Xcore2 core2_drain ", "Xcore2 spare_drain ")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(HeadroomError, match="xcore2 belongs to 0 groups"):
        select(netlist)


def test_reference_dummies_are_not_held(tmp_path):
    text = CELLS.read_text().replace(".ends rolvane_ref", "X99 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15\n.ends rolvane_ref")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    assert labels(select(netlist)) == labels(select(CELLS))


def test_missing_array_fails(tmp_path):
    text = CELLS.read_text().split(".subckt rolvane_array")[0]
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(HeadroomError, match="no subcircuit rolvane_array"):
        select(netlist)


def item(label, group, *pairs):
    devices = [Device(f"x{label}{index}", "d", "g", "s", "sky130_fd_pr__nfet_01v8_lvt") for index in range(len(pairs))]
    values = {}
    for device, (vds, vdsat) in zip(devices, pairs):
        values[device.probe("xreference", "vds")] = vds
        values[device.probe("xreference", "vdsat")] = vdsat
    return Item(label, group, "xreference", devices), values


def test_margin_is_the_best_device_of_a_string():
    string, values = item("a", "core", (0.02, 0.10), (0.30, 0.18))
    assert margins([string], values) == {"a": pytest.approx(0.12)}


def test_margin_of_a_device_written_source_for_drain():
    string, values = item("a", "core", (-0.30, 0.18))
    assert margins([string], values) == {"a": pytest.approx(0.12)}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_least_in_either_order(order):
    groups = GROUPS
    made = [item(group, group, (0.3 + 0.1 * index, 0.2)) for index, group in enumerate(groups)]
    made[3] = item("nbias", "nbias", (0.25, 0.2))
    made = made[::order]
    items = [entry[0] for entry in made]
    values = {key: value for entry in made for key, value in entry[1].items()}
    least, code, result = figures(items, {15: margins(items, values)})
    assert (least, code) == ("nbias", 15)
    assert result["margin_mv"] == pytest.approx(50.0)
    assert result["margin_nbias_mv"] == pytest.approx(50.0)
    assert result["margin_output_mv"] == pytest.approx(600.0)


def test_figures_need_every_group():
    string, values = item("a", "core", (0.3, 0.2))
    with pytest.raises(HeadroomError, match="group mirror"):
        figures([string], {15: margins([string], values)})


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_least_code_in_either_order(order):
    groups = GROUPS
    made = [item(group, group, (0.3, 0.2)) for group in groups]
    items = [entry[0] for entry in made]
    values = {key: value for entry in made for key, value in entry[1].items()}
    margin = margins(items, values)
    margin_at = {code: dict(margin) for code in (13, 14, 15, 16, 17)}
    margin_at[17]["pbias"] = 0.03
    margin_at[13]["core"] = 0.06
    margin_at = dict(list(margin_at.items())[::order])
    least, code, result = figures(items, margin_at)
    assert (least, code) == ("pbias", 17)
    assert result["margin_mv"] == pytest.approx(30.0)
    assert result["margin_code"] == 17
    assert result["margin_core_mv"] == pytest.approx(60.0)
    assert result["margin_mirror_mv"] == pytest.approx(100.0)


@pytest.mark.parametrize("production, codes", [(15, [13, 14, 15, 16, 17]), (0, [0, 1, 2]), (30, [28, 29, 30, 31])])
def test_codes_around_clip_to_the_trim_range(production, codes):
    assert codes_around(production) == codes


def log_lines(items, production=15, currents=(5e-6,) * 8, skip=None, garble=None, codes=None):
    """A headroom log: the trim search's code, then every code's currents and probes."""
    lines = [f"trim_code = {production}"]
    for code in codes_around(production) if codes is None else codes:
        lines.append(f"headroom_code = {code}")
        lines += [f"i(vsense{index}) = {-current:.6e}" for index, current in enumerate(currents, 1)]
        for entry in items:
            for device in entry.devices:
                for quantity, value in (("vds", 0.4 + 0.01 * (code - production)), ("vdsat", 0.1)):
                    probe = device.probe(entry.instance, quantity)
                    if probe == skip and code == production:
                        continue
                    text = "0.4x" if probe == garble and code == production else f"{value:.6e}"
                    lines.append(f"{probe} = {text}")
    return "\n".join(lines) + "\n"


def test_read_values_reads_every_probe_at_every_code(tmp_path):
    items = select(CELLS)
    log = tmp_path / "headroom.log"
    log.write_text(log_lines(items))
    production, values_at = read_values(log, items)
    assert production == 15
    assert sorted(values_at) == [13, 14, 15, 16, 17]
    assert min(margins(items, values_at[13]).values()) == pytest.approx(0.28)
    assert min(margins(items, values_at[17]).values()) == pytest.approx(0.32)


def test_read_values_fails_on_a_missing_probe(tmp_path):
    items = select(CELLS)
    log = tmp_path / "headroom.log"
    log.write_text(log_lines(items, skip=items[0].devices[0].probe(items[0].instance, "vdsat")))
    with pytest.raises(HeadroomError, match="no value for .* at code 15"):
        read_values(log, items)


def test_read_values_fails_on_a_garbled_number(tmp_path):
    items = select(CELLS)
    log = tmp_path / "headroom.log"
    log.write_text(log_lines(items, garble=items[0].devices[0].probe(items[0].instance, "vds")))
    with pytest.raises(HeadroomError, match="not a number"):
        read_values(log, items)


def test_read_values_fails_in_the_zero_state(tmp_path):
    items = select(CELLS)
    log = tmp_path / "headroom.log"
    log.write_text(log_lines(items, currents=(5e-6,) * 7 + (1e-9,)))
    with pytest.raises(HeadroomError, match="zero-current state"):
        read_values(log, items)


def test_read_values_fails_on_a_simulator_error(tmp_path):
    items = select(CELLS)
    log = tmp_path / "headroom.log"
    log.write_text(log_lines(items) + "Error: no such vector @m.xdut.xreference.xgone\n")
    with pytest.raises(HeadroomError, match="no such vector"):
        read_values(log, items)


@pytest.mark.parametrize("codes", [[13, 14, 15, 16], [14, 15, 16, 17, 18], [15]], ids=["one short", "shifted", "production only"])
def test_read_values_fails_without_the_five_codes(tmp_path, codes):
    items = select(CELLS)
    log = tmp_path / "headroom.log"
    log.write_text(log_lines(items, codes=codes))
    with pytest.raises(HeadroomError, match="codes run were"):
        read_values(log, items)


def test_read_values_fails_without_the_production_code(tmp_path):
    items = select(CELLS)
    log = tmp_path / "headroom.log"
    log.write_text(log_lines(items).replace("trim_code = 15\n", ""))
    with pytest.raises(HeadroomError, match="printed no code"):
        read_values(log, items)


def test_read_values_fails_on_a_value_before_any_code(tmp_path):
    items = select(CELLS)
    log = tmp_path / "headroom.log"
    log.write_text(log_lines(items).replace("headroom_code = 13\n", "", 1))
    with pytest.raises(HeadroomError, match="before any code"):
        read_values(log, items)
