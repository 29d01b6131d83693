"""Tests for rolvane.model."""

import math
import re
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rolvane.model import (
    ModelError,
    Point,
    agreement,
    core_current,
    fit,
    fit_keys,
    fit_output,
    log_ratio,
    noise_parameters,
    noise_shares,
    output_factor,
    plan,
    read_points,
    read_resistors,
    resistance,
    FIXED_UNITS,
    UNITS,
    write_defaults,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

RESISTORS = {"r_unit": 1250.0, "r_fixed": 4000.0, "r_on": 5.0}
KNOWN = {
    "i16": 5.03e-6,
    "alpha": 1.79,
    "beta": 0.014,
    "a1": 3.6e-3,
    "g": -1.2e-3,
    "a2": -7.9e-6,
    "s": 1.2e-3,
    "lambda": 9e-4,
    "v_knee": 0.11,
    "knee_order": 1.1,
}


def synthetic_point(code, temperature, supply, params=KNOWN, voltage=0.6, group="fit", plot=None):
    x = log_ratio(code, RESISTORS)
    current = core_current(params, x, temperature, supply) * output_factor(params, voltage)
    point = Point(group, code, temperature, supply, plot or f"op{code}_{temperature}_{supply}")
    for k in range(1, 9):
        point.values[f"v(out{k})"] = voltage
        point.values[f"i(vsense{k})"] = -float(current)
    point.values["i(vdd)"] = -float(8 * current + 44e-6 * core_current(params, x, temperature, supply) / params["i16"])
    return point


def synthetic_sweep(params=KNOWN):
    voltage = np.concatenate([np.linspace(0.005, 0.6, 25), np.linspace(0.7, 1.5, 9)])
    return voltage, 5.0e-6 * output_factor(params, voltage)


def code_points(currents, group="codes"):
    points = []
    for code, current in enumerate(currents):
        point = Point(group, code, 27.0, 1.8, f"op{code}")
        for k in range(1, 9):
            point.values[f"v(out{k})"] = 0.6
            point.values[f"i(vsense{k})"] = -current
        point.values["i(vdd)"] = -8 * current
        points.append(point)
    return points


# segment table

def test_resistance_follows_the_designed_table():
    r_unit, r_fixed, r_on = 1000.0, 4000.0, 10.0
    assert resistance(0, r_unit, r_fixed, r_on) == pytest.approx(16000 + 7750)
    closed = sum(units * r_unit * r_on / (units * r_unit + r_on) for units in (4, 2, 1, 0.5, 0.25))
    assert resistance(31, r_unit, r_fixed, r_on) == pytest.approx(16000 + closed)
    bit4_closed = 4000 * 10 / 4010
    assert resistance(16, r_unit, r_fixed, r_on) == pytest.approx(16000 + bit4_closed + 3750)
    assert log_ratio(16, RESISTORS) == 0


# fitting

def test_fit_recovers_known_parameters():
    points = [synthetic_point(code, temperature, supply) for code, temperature, supply in fit_keys()]
    params = fit(points, RESISTORS, synthetic_sweep())
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-4, abs=1e-9), name
    assert params["idd"] == pytest.approx(44e-6, rel=1e-6)
    assert params["r_unit"] == RESISTORS["r_unit"]


def test_fit_refuses_a_sweep_without_the_knee():
    voltage, current = synthetic_sweep()
    keep = voltage > 0.3
    with pytest.raises(ModelError, match="knee"):
        fit_output(voltage[keep], current[keep])


def test_fit_refuses_a_missing_point():
    points = [synthetic_point(code, temperature, supply) for code, temperature, supply in fit_keys()[1:]]
    with pytest.raises(ModelError, match="no transistor point"):
        fit(points, RESISTORS, synthetic_sweep())


def test_plan_runs_every_code_once_and_the_other_fit_points():
    points = plan(27.0, 1.8)
    codes = [code for group, code, _, _ in points if group == "codes"]
    assert codes == list(range(32))
    assert len(points) == 32 + 6 + 2
    assert len(plan(-20.0, 1.62)) == 32 + len(fit_keys())


# agreement

def test_agreement_of_equal_runs_is_zero():
    currents = [3e-6 + 0.15e-6 * code for code in range(32)]
    err_pct, err_code, errors = agreement(code_points(currents), code_points(currents))
    assert err_pct == 0
    assert len(errors) == 32


def test_agreement_catches_a_factor_of_two():
    currents = [3e-6 + 0.15e-6 * code for code in range(32)]
    doubled = list(currents)
    doubled[7] *= 2
    err_pct, err_code, _ = agreement(code_points(currents), code_points(doubled))
    assert err_pct == pytest.approx(100)
    assert err_code == 7


@pytest.mark.parametrize("first, second", [(0.2, 0.5), (0.5, 0.2)])
def test_agreement_picks_the_worst_in_either_order(first, second):
    currents = [5e-6] * 32
    model = list(currents)
    model[3] *= 1 + first / 100
    model[20] *= 1 - second / 100
    err_pct, err_code, errors = agreement(code_points(currents), code_points(model))
    assert err_pct == pytest.approx(max(first, second))
    assert err_code == (3 if first > second else 20)
    assert errors[3] == pytest.approx(first)


def test_agreement_picks_the_worst_output():
    transistor = code_points([5e-6] * 32)
    model = code_points([5e-6] * 32)
    model[9].values["i(vsense6)"] *= 1.004
    err_pct, err_code, _ = agreement(transistor, model)
    assert err_pct == pytest.approx(0.4)
    assert err_code == 9


def test_agreement_refuses_runs_of_different_codes():
    with pytest.raises(ModelError, match="different codes"):
        agreement(code_points([5e-6] * 32), code_points([5e-6] * 31))


# logs

def test_points_are_read_from_a_log():
    points = read_points(CASES / "model_points.log")
    assert [(point.group, point.code, point.temperature) for point in points] == [
        ("codes", 0, 27.0),
        ("codes", 16, 27.0),
        ("fit", 16, 85.0),
    ]
    assert points[1].currents() == pytest.approx([5e-6] * 8)
    assert points[1].supply_current() == pytest.approx(84e-6)
    assert points[0].voltages() == pytest.approx([0.6] * 8)


def test_garbled_log_fails():
    with pytest.raises(ModelError, match="not a number"):
        read_points(CASES / "model_points_garbled.log")


def test_log_missing_a_value_fails(tmp_path):
    lines = (CASES / "model_points.log").read_text().splitlines()
    lines.remove(next(line for line in lines if line.startswith("i(vdd)")))
    path = tmp_path / "short.log"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="lacks i\\(vdd\\)"):
        read_points(path)


def test_log_with_a_failed_point_fails(tmp_path):
    text = (CASES / "model_points.log").read_text().replace("op2", "op1")
    path = tmp_path / "stale.log"
    path.write_text(text)
    with pytest.raises(ModelError, match="earlier plot"):
        read_points(path)


def test_log_with_an_error_fails(tmp_path):
    text = (CASES / "model_points.log").read_text() + "doAnalyses: iteration limit reached\nrun simulation(s) aborted\n"
    path = tmp_path / "aborted.log"
    path.write_text(text)
    with pytest.raises(ModelError, match="aborted"):
        read_points(path)


def test_zero_current_state_fails(tmp_path):
    text = (CASES / "model_points.log").read_text().replace("-3.5000000000e-06", "-1.0000000000e-09")
    path = tmp_path / "zero.log"
    path.write_text(text)
    with pytest.raises(ModelError, match="zero-current"):
        read_points(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        read_points(tmp_path / "absent.log")


def test_resistors_are_read_from_the_units_log():
    resistors = read_resistors(CASES / "model_units.log")
    assert resistors == pytest.approx({"r_unit": 1250.0, "r_fixed": 4000.0, "r_on": 5.0})


def test_units_log_missing_the_switch_fails(tmp_path):
    lines = (CASES / "model_units.log").read_text().splitlines()
    path = tmp_path / "units.log"
    path.write_text("\n".join(line for line in lines if not line.startswith("v(switch)")) + "\n")
    with pytest.raises(ModelError, match="v\\(switch\\)"):
        read_resistors(path)


# noise

def test_noise_parameters_known_answer():
    white, flicker = 2e-24, 1e-21
    spot = white + flicker / 1000
    band = white * (500 - 0.5) + flicker * math.log(1000)
    assert noise_parameters(spot, band) == pytest.approx((white, flicker))


def test_noise_parameters_refuse_a_band_below_its_white_floor():
    with pytest.raises(ModelError, match="negative"):
        noise_parameters(1e-24, 1e-22)


def test_noise_shares_group_the_blocks():
    sums = noise_shares(CASES / "model_noise_shares.log")
    assert sums["shared"][0] == pytest.approx((1.44 + 0.25 + 0.49 + 0.16 + 4e-6) * 1e-24)
    assert sums["shared"][1] == pytest.approx((36 + 4 + 25 + 1 + 4e-4) * 1e-22)
    assert sums["own"] == pytest.approx((1e-24, 6.4e-21))


def test_noise_shares_missing_a_block_fail(tmp_path):
    lines = (CASES / "model_noise_shares.log").read_text().splitlines()
    path = tmp_path / "shares.log"
    path.write_text("\n".join(line for line in lines if not line.startswith("share_filter_band")) + "\n")
    with pytest.raises(ModelError, match="share_filter_band_na"):
        noise_shares(path)


# defaults and the command line

def test_defaults_are_written_into_the_source(tmp_path):
    source = tmp_path / "rolvane.va"
    shutil.copy(ROOT / "model" / "rolvane.va", source)
    write_defaults({"alpha": 1.5, "own_white": 3e-25}, source)
    text = source.read_text()
    assert "parameter real alpha = 1.5;" in text
    assert "parameter real own_white = 3e-25 from" in text


def test_defaults_refuse_an_unknown_parameter(tmp_path):
    source = tmp_path / "rolvane.va"
    shutil.copy(ROOT / "model" / "rolvane.va", source)
    with pytest.raises(ModelError, match="0 parameter lines for gamma"):
        write_defaults({"gamma": 1.0}, source)


def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, "-m", "rolvane.model", "bench"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        env=environment,
    )
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert "err_pct" not in result.stdout


# the Verilog-A source against the fitting code

def source_defaults():
    text = (ROOT / "model" / "rolvane.va").read_text()
    return {name: float(value) for name, value in re.findall(r"parameter real (\w+) = ([^ ;]+)", text)}


def test_source_holds_the_designed_segment_table():
    text = (ROOT / "model" / "rolvane.va").read_text()
    segments = dict(re.findall(r"seg(\d) = ([^;]+);", text))
    r_unit = 1.0
    assert {int(bit): eval(expression, {"__builtins__": {}, "r_unit": r_unit}) for bit, expression in segments.items()} == UNITS
    assert re.search(rf"r_code = {FIXED_UNITS} \* r_fixed", text)


def test_compiled_model_follows_the_equations(tmp_path):
    osdi = tmp_path / "rolvane.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "rolvane.va"), "-o", str(osdi)], check=True, capture_output=True)
    params = source_defaults()
    resistors = {name: params[name] for name in ("r_unit", "r_fixed", "r_on")}
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    outputs = "\n".join(f"V{k} o{k} 0 {0.6 if k < 8 else 0.2}" for k in range(2, 9))
    deck = f"""* model check
.model rolvane_model rolvane
Nmodel o1 o2 o3 o4 o5 o6 o7 o8 t0 t1 t2 t3 t4 vdd 0 rolvane_model
Vdd vdd 0 dc 1.7 ac 1
Vt0 t0 0 1.7
Vt1 t1 0 0
Vt2 t2 0 1.7
Vt3 t3 0 0
Vt4 t4 0 0
Vsense o1 fixed 0
V1 fixed 0 0.6
Hsense sense 0 Vsense 1
{outputs}
.temp 60
.control
pre_osdi {osdi}
op
print i(vsense) i(v8) i(vdd)
noise v(sense) vdd dec 1 1k 2k 1
setplot previous
print onoise_spectrum
.endc
.end
"""
    (tmp_path / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE)}

    x = log_ratio(5, resistors)
    core = core_current(params, x, 60.0, 1.7)
    assert -printed["i(vsense)"] == pytest.approx(core * output_factor(params, 0.6), rel=1e-6)
    assert -printed["i(v8)"] == pytest.approx(core * output_factor(params, 0.2), rel=1e-6)
    assert -printed["i(vdd)"] == pytest.approx(params["idd"] * core / params["i16"], rel=1e-6)
    psd = params["shared_white"] + params["own_white"] + (params["shared_flicker"] + params["own_flicker"]) / 1000
    assert printed["onoise_spectrum"] == pytest.approx(math.sqrt(psd), rel=1e-4)
