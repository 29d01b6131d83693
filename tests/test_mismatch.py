"""Tests for rolvane.mismatch."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rolvane.measure import MeasureError
from rolvane.mismatch import by_point, collect, spreads

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "mismatch_run"
SAMPLES = CASE / "spec" / "compliance"


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "rolvane.mismatch", *map(str, args)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


@pytest.fixture
def run(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "run"))


def sample(run, seed):
    return run / "spec" / "compliance" / f"tt_vdd_1.62_sample_{seed}"


# known answer

def test_spreads_of_three_samples():
    figures, names = collect(CASE, "compliance", samples=3)
    assert names == ["dev_pct", "mean_ua", "trim_code", "worst_output"]
    rows = {row.name: row for row in spreads(figures, names)}

    assert rows["mean_ua"].count == 3
    assert rows["mean_ua"].mean == pytest.approx(5.0)
    assert rows["mean_ua"].sigma == pytest.approx(0.1)
    assert rows["mean_ua"].least == pytest.approx(4.9)
    assert rows["mean_ua"].least_sample == "tt_vdd_1.62_sample_10003"
    assert rows["mean_ua"].greatest_sample == "tt_vdd_1.62_sample_10002"

    assert rows["dev_pct"].mean == pytest.approx(0.2)
    assert rows["dev_pct"].sigma == pytest.approx(0.1)
    assert rows["dev_pct"].greatest == pytest.approx(0.3)
    assert rows["worst_output"].sigma == 0


def test_nominal_run_is_not_a_sample():
    figures, _ = collect(CASE, "compliance")
    assert "tt_vdd_1.62" not in figures
    assert len(figures) == 3


def test_command_line_prints_the_table():
    result = run_cli(CASE, "compliance", "--samples", 3)
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("compliance.dev_pct"))
    assert line.split()[1:5] == ["3", "0.2", "0.1", "0.1"]


# garbled or missing input

def test_void_sample_fails_and_is_named(run):
    with open(sample(run, 10002) / "run.log", "a") as log:
        log.write("Error: the operating point is the zero-current state\n")
    with pytest.raises(MeasureError, match=r"1 of 3 samples failed[\s\S]*sample_10002 is void"):
        collect(run, "compliance", samples=3)
    result = run_cli(run, "compliance", "--samples", 3)
    assert result.returncode == 1
    assert "zero-current" in result.stderr
    assert result.stdout == ""


def test_garbled_value_fails(run):
    log = sample(run, 10001) / "run.log"
    log.write_text(log.read_text().replace("mean_ua = 5.0", "mean_ua = 5.0x"))
    with pytest.raises(MeasureError, match="is not a number"):
        collect(run, "compliance")


def test_missing_log_fails(run):
    (sample(run, 10003) / "run.log").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        collect(run, "compliance")


def test_failed_script_fails(run):
    (sample(run, 10001) / "post.log").write_text("measure compliance: vout3 never reaches 1.3\n")
    with pytest.raises(MeasureError, match="never reaches"):
        collect(run, "compliance")


def test_missing_figure_fails(run):
    log = sample(run, 10002) / "run.log"
    log.write_text(log.read_text().replace("mean_ua = 5.1\n", ""))
    with pytest.raises(MeasureError, match="tt_vdd_1.62_sample_10002: no mean_ua"):
        collect(run, "compliance")


def test_wrong_sample_count_fails():
    with pytest.raises(MeasureError, match="3 sample runs at tt_vdd_1.62, expected 200"):
        collect(CASE, "compliance", samples=200)


def test_missing_bench_fails():
    with pytest.raises(MeasureError, match="no such bench folder"):
        collect(CASE, "trim")


def test_run_without_samples_fails(run):
    for seed in (10001, 10002, 10003):
        shutil.rmtree(sample(run, seed))
    with pytest.raises(MeasureError, match="no sample runs"):
        collect(run, "compliance")


# samples at two operating points

def second_point(run):
    """The three samples again, as if run at 1.98 V, with every mean 1 uA higher."""
    for seed in (10001, 10002, 10003):
        copy = run / "spec" / "compliance" / f"tt_vdd_1.98_sample_{seed}"
        shutil.copytree(sample(run, seed), copy)
        log = copy / "run.log"
        text = log.read_text()
        for old, new in (("mean_ua = 5.0", "mean_ua = 6.0"), ("mean_ua = 5.1", "mean_ua = 6.1"),
                         ("mean_ua = 4.9", "mean_ua = 5.9")):
            text = text.replace(old, new)
        log.write_text(text)


def test_points_are_counted_and_kept_apart(run):
    second_point(run)
    figures, names = collect(run, "compliance", samples=3)
    points = by_point(figures)
    assert list(points) == ["tt_vdd_1.62", "tt_vdd_1.98"]
    means = {point: {row.name: row for row in spreads(samples, names)}["mean_ua"] for point, samples in points.items()}
    assert means["tt_vdd_1.62"].mean == pytest.approx(5.0)
    assert means["tt_vdd_1.98"].mean == pytest.approx(6.0)
    assert means["tt_vdd_1.98"].sigma == pytest.approx(0.1)

    result = run_cli(run, "compliance", "--samples", 3)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "tt_vdd_1.62"
    assert "tt_vdd_1.98" in result.stdout.splitlines()


def test_short_point_fails_and_is_named(run):
    second_point(run)
    shutil.rmtree(run / "spec" / "compliance" / "tt_vdd_1.98_sample_10002")
    with pytest.raises(MeasureError, match="2 sample runs at tt_vdd_1.98, expected 3"):
        collect(run, "compliance", samples=3)
