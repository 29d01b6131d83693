"""Tests for rolvane.datasheet."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from rolvane.datasheet import curve, match_deviations, read_print_vector, run_commit, run_folder, trim_table
from rolvane.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
TRIM_CASE = CASES / "trim_table.txt"
MISMATCH_CASE = CASES / "mismatch_run"
TRIM_LABEL = "tt_temp_27.0_vdd_1.8"


def trim_run(tmp_path, text=None, log="trim_code = 16\n"):
    folder = tmp_path / "trim" / "spec" / "curve_trim" / TRIM_LABEL
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (folder / "trim_table").write_text(TRIM_CASE.read_text() if text is None else text)
    return tmp_path / "trim"


def edited(old, new):
    text = TRIM_CASE.read_text()
    assert old in text
    return text.replace(old, new, 1)


# known answer

def test_trim_table_of_the_case():
    means = read_print_vector(TRIM_CASE, "mean_iout", 32)
    assert means == pytest.approx((3.0 + 0.1 * np.arange(32)) * 1e-6)


def test_trim_table_from_a_run(tmp_path):
    means = trim_table(trim_run(tmp_path), "tt")
    assert means[0] == pytest.approx(3.0e-6)
    assert means[31] == pytest.approx(6.1e-6)


def test_match_deviations(tmp_path):
    bench = tmp_path / "spec" / "match"
    for label, shift in (("tt", 9.0), ("tt_sample_10001", 0.1), ("tt_sample_10002", -0.2)):
        (bench / label).mkdir(parents=True)
        lines = [f"dev{output}_pct = {shift * output}" for output in range(1, 9)]
        (bench / label / "run.log").write_text("\n".join(lines) + "\n")
    deviations = match_deviations(tmp_path, samples=2)
    assert deviations.shape == (2, 8)
    assert deviations[0] == pytest.approx(0.1 * np.arange(1, 9))
    assert deviations[1, 7] == pytest.approx(-1.6)


def test_curve_columns(tmp_path):
    folder = tmp_path / "spec" / "curve_gm" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("trim_code = 16\n")
    (folder / "load_gm").write_text(" temp-sweep gm_rolvane\n -20 5e-05\n 85 6e-05\n")
    data = curve(tmp_path, "curve_gm", "tt", "load_gm", ["temp-sweep", "gm_rolvane"])
    assert data["gm_rolvane"] == pytest.approx([5e-5, 6e-5])
    with pytest.raises(MeasureError, match="no column gm_ideal"):
        curve(tmp_path, "curve_gm", "tt", "load_gm", ["gm_ideal"])


# garbled and missing inputs

@pytest.mark.parametrize(
    "old, new, message",
    [
        ("7\t3.700000e-06", "7\t3.7e-06x", "not a number"),
        ("7\t3.700000e-06", "8\t3.700000e-06", "index 8 where 7 was due"),
        ("31\t6.100000e-06\t\n", "", "31 values"),
        ("Index   mean_iout", "Index   iout1", "not mean_iout"),
        ("Index   mean_iout", "Column  mean_iout", "found 0"),
        ("31\t6.100000e-06", "31\tnan", "not a finite number"),
        ("31\t6.100000e-06", "31\t6.100000e-06 extra", "cannot parse"),
    ],
)
def test_garbled_trim_table(tmp_path, old, new, message):
    path = tmp_path / "trim_table"
    path.write_text(edited(old, new))
    with pytest.raises(MeasureError, match=message):
        read_print_vector(path, "mean_iout", 32)


def test_missing_trim_table(tmp_path):
    run = trim_run(tmp_path)
    (run / "spec" / "curve_trim" / TRIM_LABEL / "trim_table").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        trim_table(run, "tt")


def test_missing_corner(tmp_path):
    with pytest.raises(MeasureError, match="no such run folder"):
        trim_table(trim_run(tmp_path), "ss_cold")


def test_void_run_is_refused(tmp_path):
    run = trim_run(tmp_path, log="Error: the operating point at code 3 is the zero-current state\n")
    with pytest.raises(MeasureError, match="void"):
        trim_table(run, "tt")


def test_code_without_current(tmp_path):
    run = trim_run(tmp_path, edited("5\t3.500000e-06", "5\t0.000000e+00"))
    with pytest.raises(MeasureError, match="no current"):
        trim_table(run, "tt")


def test_match_needs_its_samples(tmp_path):
    run = Path(shutil.copytree(MISMATCH_CASE, tmp_path / "run"))
    (run / "spec" / "compliance").rename(run / "spec" / "match")
    with pytest.raises(MeasureError, match="expected 50"):
        match_deviations(run)
    with pytest.raises(MeasureError, match="lack dev1_pct"):
        match_deviations(run, samples=3)
    assert run_folder(run, "match", "tt_vdd_1.62").name == "tt_vdd_1.62"


# commit stamp

@pytest.mark.parametrize("text", ["1345e88\n", "1345e88-dirty\n", "c741ae8f0a9b2c3d4e5f60718293a4b5c6d7e8f9\n"])
def test_run_commit_reads_the_stamp(tmp_path, text):
    (tmp_path / "commit").write_text(text)
    assert run_commit(tmp_path) == text.strip()


@pytest.mark.parametrize("text", ["", "not a commit\n", "1345e88\nc741ae8\n", "1345E88\n"])
def test_run_commit_refuses_a_garbled_stamp(tmp_path, text):
    (tmp_path / "commit").write_text(text)
    with pytest.raises(MeasureError, match="is not one commit"):
        run_commit(tmp_path)


def test_run_commit_refuses_a_missing_stamp(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        run_commit(tmp_path)

