"""Tests for rolvane.range_switch."""

from pathlib import Path

import numpy as np
import pytest

from rolvane.measure import MeasureError
from rolvane.range_switch import COLUMNS, main, read, read_run

CASE = Path(__file__).resolve().parent / "cases" / "range_switch.txt"


def case_values():
    lines = CASE.read_text().splitlines()
    assert lines[0].split() == list(COLUMNS)
    return np.array([[float(field) for field in line.split()] for line in lines[1:]])


def write_table(path, values, names=COLUMNS):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in values]
    path.write_text("\n".join(lines) + "\n")
    return path


def edited(tmp_path, column, time_us, value):
    values = case_values()
    row = np.flatnonzero(np.isclose(values[:, 0], time_us * 1e-6, rtol=0, atol=1e-12))
    assert row.size == 1
    values[row[0], COLUMNS.index(column)] = value
    return write_table(tmp_path / "range_switch", values)


def make_run(tmp_path, corners=("tt", "ss_cold", "ff_hot"), log="trim_code = 15\n", text=None):
    for corner in corners:
        folder = tmp_path / "spec" / "curve_range_switch" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(log)
        (folder / "range_switch").write_text(CASE.read_text() if text is None else text)
    return tmp_path


# known answer

def test_edges_of_the_case():
    rising, falling = read(CASE)
    assert rising.rising and not falling.rising
    assert rising.time == pytest.approx(10.001e-6)
    assert falling.time == pytest.approx(30.001e-6)


def test_sources_settle_to_their_new_value():
    rising, falling = read(CASE)
    assert np.array(rising.source_settle) * 1e6 == pytest.approx([3.799, 5.599, 3.599, 3.799])
    assert np.array(falling.source_settle) * 1e6 == pytest.approx([4.999, 5.499, 3.949, 4.999])
    assert np.array(rising.source_final) == pytest.approx([1e-6] * 4)
    assert np.array(falling.source_final) == pytest.approx([5e-6] * 4)


def test_sink_peak_keeps_its_sign():
    # rising: -0.06% comes before the larger +0.2%; falling: -20% before +1%
    rising, falling = read(CASE)
    assert rising.sink_peak_pct == pytest.approx(0.2)
    assert falling.sink_peak_pct == pytest.approx(-20.0)
    assert rising.sink_back * 1e6 == pytest.approx(3.249)
    assert falling.sink_back * 1e6 == pytest.approx(5.249)


def test_vbp_move_and_return():
    rising, falling = read(CASE)
    assert rising.vbp_peak_mv == pytest.approx(-2.0)
    assert falling.vbp_peak_mv == pytest.approx(150.0)
    assert rising.vbp_back * 1e6 == pytest.approx(1.66567, abs=1e-5)
    assert falling.vbp_back * 1e6 == pytest.approx(4.999)


def test_quiet_sink_is_back_at_once(tmp_path):
    values = case_values()
    values[:, COLUMNS.index("iout1")] = 5e-6
    rising, falling = read(write_table(tmp_path / "range_switch", values))
    assert rising.sink_peak_pct == 0
    assert rising.sink_back == 0
    assert falling.sink_back == 0


def test_inverted_pin_swaps_the_edges(tmp_path):
    values = case_values()
    values[:, COLUMNS.index("vrange")] = 1.8 - values[:, COLUMNS.index("vrange")]
    first, second = read(write_table(tmp_path / "range_switch", values))
    assert not first.rising and second.rising
    assert first.label == "to 5 uA"


def test_table_of_a_run(tmp_path, capsys):
    assert main([str(make_run(tmp_path))]) == 0
    table = capsys.readouterr().out.splitlines()
    rows = [line.split() for line in table if line.startswith(("tt", "ss_cold", "ff_hot"))]
    assert len(rows) == 6
    assert rows[0] == ["tt", "to", "1", "uA", "3.80", "5.60", "3.60", "3.80", "+0.200", "3.25", "-2.00", "1.67"]
    assert rows[1] == ["tt", "to", "5", "uA", "5.00", "5.50", "3.95", "5.00", "-20.000", "5.25", "+150.00", "5.00"]


def test_table_refuses_the_wrong_order(tmp_path, capsys):
    values = case_values()
    values[:, COLUMNS.index("vrange")] = 1.8 - values[:, COLUMNS.index("vrange")]
    write_table(tmp_path / "table", values)
    run = make_run(tmp_path / "run", corners=("tt",), text=(tmp_path / "table").read_text())
    assert main([str(run), "--corners", "tt"]) == 1
    assert "up and then down" in capsys.readouterr().err


# garbled and missing inputs

def test_missing_table(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read(tmp_path / "range_switch")


def test_missing_corner(tmp_path, capsys):
    run = make_run(tmp_path, corners=("tt", "ss_cold"))
    assert main([str(run)]) == 1
    assert "no such run folder" in capsys.readouterr().err


def test_void_run_is_refused(tmp_path):
    run = make_run(tmp_path, corners=("tt",), log="Error: the operating point is the zero-current state\n")
    with pytest.raises(MeasureError, match="void"):
        read_run(run, "tt")


def test_missing_column(tmp_path):
    names = [name if name != "vbp" else "vbn" for name in COLUMNS]
    path = write_table(tmp_path / "range_switch", case_values(), names)
    with pytest.raises(MeasureError, match="no column vbp"):
        read(path)


def test_unparsed_field(tmp_path):
    path = tmp_path / "range_switch"
    path.write_text(CASE.read_text().replace("1.100000000000e-06", "1.1000000x0000e-06", 1))
    with pytest.raises(MeasureError, match="not a number"):
        read(path)


def test_time_must_rise(tmp_path):
    with pytest.raises(MeasureError, match="time does not rise"):
        read(edited(tmp_path, "time", 20, 26e-6))


def test_pin_that_never_switches(tmp_path):
    values = case_values()
    values[:, COLUMNS.index("vrange")] = 0.1
    with pytest.raises(MeasureError, match="never switches"):
        read(write_table(tmp_path / "range_switch", values))


def test_source_that_keeps_its_range(tmp_path):
    values = case_values()
    values[:, COLUMNS.index("isrc3")] = 5e-6
    with pytest.raises(MeasureError, match="isrc3 stays within 1%"):
        read(write_table(tmp_path / "range_switch", values))


def test_late_settling_is_too_short_a_run(tmp_path):
    with pytest.raises(MeasureError, match="isrc2 is still settling"):
        read(edited(tmp_path, "isrc2", 45, 5.3e-6))


def test_sink_that_never_returns(tmp_path):
    with pytest.raises(MeasureError, match="iout1 is still outside"):
        read(edited(tmp_path, "iout1", 30, 5.1e-6))


def test_vbp_that_settles_late(tmp_path):
    with pytest.raises(MeasureError, match="vbp is still settling"):
        read(edited(tmp_path, "vbp", 45, 0.961))
