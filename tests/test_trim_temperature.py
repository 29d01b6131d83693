"""Tests for rolvane.trim_temperature."""

import subprocess
import sys
from pathlib import Path

import pytest

from rolvane.model import ModelError
from rolvane.trim_temperature import check_keys, read_table, rst_table

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "trim_temperature_tt.txt"


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "rolvane.trim_temperature", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_table_reads_every_code_and_temperature():
    temperatures, values = read_table(CASE)
    assert temperatures == [-20, 0, 27, 45, 65, 85]
    assert values.shape == (32, 6)
    assert values[16][2] == pytest.approx(5.028151)
    # a hotter part runs more current at every code
    assert (values[:, 1:] > values[:, :-1]).all()


def test_datasheet_table_picks_its_codes():
    text = rst_table(*read_table(CASE))
    rows = [line.split() for line in text.splitlines() if line[:1].isdigit()]
    assert [row[0] for row in rows] == ["0", "4", "8", "12", "16", "20", "24", "28", "31"]
    assert rows[4][3] == "5.028"
    assert run_cli("table", CASE).stdout.strip() == text


def test_checks_hold_the_nine_points_and_more():
    keys = check_keys()
    assert {(code, temperature) for code in (0, 16, 31) for temperature in (-20.0, 27.0, 85.0)} <= {key[:2] for key in keys}


def test_missing_code_fails(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("".join(line + "\n" for line in CASE.read_text().splitlines() if not line.startswith("17 ")))
    with pytest.raises(ModelError, match="every code 0 to 31"):
        read_table(table)


def test_garbled_value_fails(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(CASE.read_text().replace("5.028151", "5.02x"))
    with pytest.raises(ModelError):
        read_table(table)
    assert run_cli("table", table).returncode == 1


def test_negative_current_fails(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(CASE.read_text().replace("5.028151", "-5.028151"))
    with pytest.raises(ModelError, match="not a positive number"):
        read_table(table)


def test_missing_file_fails(tmp_path):
    result = run_cli("table", tmp_path / "absent.txt")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
