"""Tests for rolvane.noise_model."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from rolvane.measure import MeasureError
from rolvane.mismatch import read_log
from rolvane.noise_model import parameters, white_and_flicker

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "noise_shares_tt.log"


def spot_and_band(white, flicker):
    return math.sqrt(white + flicker / 1e3), math.sqrt(white * 499.5 + flicker * math.log(1000))


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "rolvane.noise_model", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# known answer

def test_white_and_flicker_come_back():
    white, flicker = white_and_flicker(*spot_and_band(1e-24, 1e-21))
    assert white == pytest.approx(1e-24, rel=1e-9)
    assert flicker == pytest.approx(1e-21, rel=1e-9)


def test_pure_white_has_no_flicker():
    white, flicker = white_and_flicker(*spot_and_band(4e-24, 0.0))
    assert white == pytest.approx(4e-24)
    assert flicker == pytest.approx(0.0, abs=1e-30)


def test_tt_shares_give_the_run_total():
    values = parameters(read_log(CASE, strict=True)[0])
    figures = read_log(CASE, strict=True)[0]
    spot = math.sqrt(sum(values[f"{source}_white"] + values[f"{source}_flicker"] / 1e3 for source in ("shared", "own")))
    # the rest (0.0013 pA) is left out, so the total falls short by a hair
    assert spot * 1e12 == pytest.approx(figures["out_1k_pa"], rel=1e-4)
    assert values["shared_white"] > values["own_white"]


def test_command_line_prints_four_parameters():
    result = run_cli(CASE)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["shared_white", "shared_flicker", "own_white", "own_flicker"]


# inputs that must fail

def test_spot_above_what_the_band_allows_fails():
    spot, band = spot_and_band(1e-24, 1e-21)
    with pytest.raises(MeasureError, match="no white plus 1/f spectrum"):
        white_and_flicker(spot * 3, band)


def test_zero_band_fails():
    with pytest.raises(MeasureError, match="must be positive"):
        white_and_flicker(1e-12, 0.0)


def test_missing_share_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("".join(line + "\n" for line in CASE.read_text().splitlines() if "share_filter_band_na" not in line))
    with pytest.raises(MeasureError, match="no share_filter_band_na"):
        parameters(read_log(log, strict=True)[0], str(log))
    assert run_cli(log).returncode == 1


def test_garbled_line_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text(CASE.read_text() + "share_output_1k_pa 1.02\n")
    result = run_cli(log)
    assert result.returncode == 1
    assert "not figures" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_cli(tmp_path / "absent.log")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
