"""Tests for rolvane.loop."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from rolvane.headroom import subcircuits
from rolvane.headroom import codes_around
from rolvane.loop import DRIVE, LoopError, Sweep, deck, figures, open_reference, read_log, read_sweep

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "loop_run"
REFERENCE = CASES / "loop_reference.spice"


def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def measured(folder):
    production, codes = read_log(folder / "loop.log")
    return figures([read_sweep(folder / f"loop_{code}.txt", code) for code in codes], production)


def sweep(code, *gains):
    frequency = np.logspace(0, 9, len(gains))
    return Sweep(code, frequency, np.array(gains, dtype=complex))


# known answer

def test_case_run_reads_its_known_figures():
    result = measured(RUN)
    assert result["trim_code"] == 15
    assert result["t_dc"] == pytest.approx(0.5, rel=1e-9)
    assert result["t_max"] == pytest.approx(0.62, rel=1e-9)
    assert result["t_max_code"] == 14
    assert result["t_max_hz"] == pytest.approx(1e3)


def test_gain_is_complex_return_over_drive():
    gain = read_sweep(RUN / "loop_14.txt", 14).gain
    assert gain == pytest.approx([0.45, 0.62, 0.3 - 0.4j, 0.01])


# worst

@pytest.mark.parametrize("order", [1, -1])
def test_largest_over_codes_in_either_order(order):
    sweeps = [sweep(12, 0.5, 0.3, 0.1), sweep(13, 0.6, 0.7, 0.2), sweep(14, 0.4, 0.1, 0.05)][::order]
    result = figures(sweeps, 13)
    assert result["t_max"] == pytest.approx(0.7)
    assert result["t_max_code"] == 13
    assert result["t_max_hz"] == pytest.approx(10**4.5)
    assert result["t_dc"] == pytest.approx(0.6)


@pytest.mark.parametrize("gains", [(0.5, 0.2, 0.6j), (0.6j, 0.2, 0.5)])
def test_largest_over_frequency_in_either_order(gains):
    gains = (0.3, *gains)
    result = figures([sweep(7, *gains)], 7)
    assert result["t_max"] == pytest.approx(0.6)
    assert result["t_max_hz"] == pytest.approx(np.logspace(0, 9, 4)[[0.6j == gain for gain in gains].index(True)])


def test_dc_is_the_production_code():
    result = figures([sweep(4, 0.3, 0.1), sweep(5, 0.4, 0.1)], 4)
    assert result["t_dc"] == pytest.approx(0.3)


def test_flat_top_falls_at_its_first_point():
    result = figures([sweep(3, 0.5, 0.5 * (1 + 1e-12), 0.5, 0.1)], 3)
    assert result["t_max"] == pytest.approx(0.5)
    assert result["t_max_hz"] == pytest.approx(1.0)


def test_negative_feedback_at_dc_fails():
    with pytest.raises(LoopError, match="not positive feedback"):
        figures([sweep(15, 0.5, 0.1), sweep(16, -0.5, 0.1)], 15)


def test_no_sweep_at_the_production_code_fails():
    with pytest.raises(LoopError, match="production code 15"):
        figures([sweep(14, 0.5, 0.1)], 15)


# codes

@pytest.mark.parametrize(
    "production, codes",
    [(15, [13, 14, 15, 16, 17]), (0, [0, 1, 2]), (1, [0, 1, 2, 3]), (30, [28, 29, 30, 31]), (31, [29, 30, 31])],
)
def test_window_clips_to_the_codes(production, codes):
    assert codes_around(production) == codes


# bad logs and sweeps

def test_missing_log_fails(tmp_path):
    with pytest.raises(LoopError, match="cannot read"):
        read_log(tmp_path / "loop.log")


def test_missing_sweep_fails(tmp_path):
    folder = run_copy(tmp_path)
    (folder / "loop_16.txt").unlink()
    with pytest.raises(LoopError, match="cannot read"):
        measured(folder)


def test_garbled_current_fails(tmp_path):
    folder = run_copy(tmp_path)
    log = folder / "loop.log"
    log.write_text(log.read_text().replace("i(vsense3) = -4.800000000e-06", "i(vsense3) = -4.8000x0000e-06"))
    with pytest.raises(LoopError, match="not a number"):
        read_log(log)


def test_garbled_sweep_fails(tmp_path):
    folder = run_copy(tmp_path)
    path = folder / "loop_15.txt"
    path.write_text(path.read_text().replace("4.0000000000e-01", "4.00000x0000e-01"))
    with pytest.raises(LoopError, match="not a number"):
        measured(folder)


def test_short_sweep_fails(tmp_path):
    folder = run_copy(tmp_path)
    path = folder / "loop_15.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(LoopError, match="not 1 to 1e"):
        measured(folder)


def test_zero_state_fails(tmp_path):
    folder = run_copy(tmp_path)
    log = folder / "loop.log"
    text = log.read_text().replace("i(vsense5) = -5.000000000e-06", "i(vsense5) = -2.000000000e-12")
    log.write_text(text)
    with pytest.raises(LoopError, match="code 17 is the zero-current state"):
        read_log(log)


def test_deck_error_line_fails(tmp_path):
    folder = run_copy(tmp_path)
    log = folder / "loop.log"
    log.write_text(log.read_text() + "Error: the loop operating point is the zero-current state\n")
    with pytest.raises(LoopError, match="zero-current"):
        read_log(log)


def test_missing_code_fails(tmp_path):
    folder = run_copy(tmp_path)
    log = folder / "loop.log"
    log.write_text(log.read_text().split("loop_code = 17")[0])
    with pytest.raises(LoopError, match="not \\[13, 14, 15, 16, 17\\]"):
        read_log(log)


def test_missing_output_current_fails(tmp_path):
    folder = run_copy(tmp_path)
    log = folder / "loop.log"
    lines = log.read_text().splitlines(keepends=True)
    lines.remove("i(vsense8) = -4.700000000e-06\n")
    log.write_text("".join(lines))
    with pytest.raises(LoopError, match="code 14 were not all printed"):
        read_log(log)


# netlist edit

def elements(text):
    return {fields[0]: fields for fields in (line.split() for line in text.splitlines()) if fields and fields[0][0] in "xcelv"}


def test_edit_moves_every_gate_on_vbp_but_the_diode_side():
    cells = subcircuits(REFERENCE)
    text, moved, kept = open_reference(cells, REFERENCE)
    before = {fields[0]: fields for fields in cells["rolvane_ref"][1]}
    after = elements(text)
    assert (moved, kept) == (4, 2)

    changed = {name for name in before if after[name] != before[name]}
    assert changed == {"x0", "x1", "x6", "x7"}
    for name in changed:
        assert after[name][2] == DRIVE
        assert after[name][:2] + after[name][3:] == before[name][:2] + before[name][3:]
    assert after["x2"][2] == after["x3"][2] == "vbp"

    replicas = {name[: -len("_replica")]: fields for name, fields in after.items() if name.endswith("_replica")}
    assert set(replicas) == changed
    assert replicas["x1"][1:5] == ["vdd", "vbp", "loop_copy_mirror1_drain", "vdd"]
    assert replicas["x6"][1:5] == ["loop_copy_vbnc", "vbp", "vdd", "vdd"]
    assert after["eloop_copy_mirror1_drain"][1:5] == ["loop_copy_mirror1_drain", "vss", "mirror1_drain", "vss"]
    assert replicas["x0"][5:] == before["x0"][5:]

    assert after["lloop_close"][1:3] == ["vbp", DRIVE]
    assert after["cloop_inject"][2] == DRIVE
    assert after["cw0"] == before["cw0"]


def test_edit_without_a_diode_side_fails():
    cells = subcircuits(CASES / "headroom_cells.spice")
    with pytest.raises(LoopError, match="returns its current to VBP"):
        open_reference(cells, "headroom_cells.spice")


def test_edit_of_a_missing_cell_fails():
    cells = subcircuits(CASES / "headroom_cells.spice")
    del cells["rolvane_ref"]
    with pytest.raises(LoopError, match="no subcircuit rolvane_ref"):
        open_reference(cells, "headroom_cells.spice")


def test_deck_probes_the_drive_inside_the_reference():
    text = deck("header.spice", "cells.spice", ".subckt rolvane_ref\n.ends rolvane_ref\n", 1.8, "xreference")
    assert "vr(xdut.vbp) vi(xdut.vbp) vr(xdut.xreference.loop_drive) vi(xdut.xreference.loop_drive)" in text
    assert text.index(".subckt rolvane_ref") < text.index(".include cells.spice")
