"""Tests for rolvane.model."""

import json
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
    code_agreement,
    code_noise_agreement,
    code_noise_comparison,
    code_noise_deck,
    fit_noise_exponents,
    noise_exponents,
    read_code_noise,
    read_code_shares,
    read_source_shares,
    source_agreement,
    source_current,
    source_factor,
    source_noise,
    source_noise_deck,
    source_noise_groups,
    supply_agreement,
    fit_source_output,
    RANGE_CODES,
    SOURCE_NOISE,
    NOISE_CODES,
    NOISE_EXPONENTS,
    core_current,
    fit,
    fit_keys,
    fit_output,
    log_ratio,
    main,
    model_card,
    model_deck,
    noise_comparison,
    noise_defaults,
    noise_operating_point,
    noise_parameters,
    noise_shares,
    noise_table,
    output_factor,
    plan,
    read_noise_log,
    read_points,
    read_resistors,
    resistance,
    trim_devices,
    units_deck,
    FIXED_UNITS,
    MODEL_PARAMETERS,
    UNITS,
    write_defaults,
    write_run_comment,
)
from rolvane.simulate import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

RESISTORS = {"r_unit": 1250.0, "r_fixed": 16000.0, "r_on": 5.0}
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
    "src_ratio": 0.986,
    "src_slope": 0.019,
    "src_tc": -1.5e-4,
    "src_lambda": 7e-4,
    "src_v_knee": 0.17,
    "src_knee_order": 1.74,
}


def synthetic_point(code, temperature, supply, range_high=0, params=KNOWN, voltage=0.6, group="fit", plot=None):
    x = log_ratio(code, RESISTORS)
    current = core_current(params, x, temperature, supply) * output_factor(params, voltage)
    headroom = 1.05 - 0.2 * range_high
    source = source_current(params, x, temperature, supply, headroom, range_high)
    point = Point(group, code, temperature, supply, range_high, plot or f"op{code}_{temperature}_{supply}_{range_high}")
    for k in range(1, 9):
        point.values[f"v(out{k})"] = voltage
        point.values[f"i(vsense{k})"] = -float(current)
    for k in range(1, 5):
        point.values[f"v(src{k})"] = supply - headroom
        point.values[f"i(vsource{k})"] = float(source)
    internal = 46e-6 * core_current(params, x, temperature, supply) / params["i16"]
    point.values["i(vdd)"] = -float(8 * current + 4 * source + internal)
    return point


def synthetic_sweep(params=KNOWN):
    voltage = np.concatenate([np.linspace(0.005, 0.6, 25), np.linspace(0.7, 1.5, 9)])
    return voltage, 5.0e-6 * output_factor(params, voltage)


def synthetic_source_sweep(params=KNOWN):
    headroom = np.array([1.317, 1.019, 0.722, 0.523, 0.424, 0.326, 0.232, 0.148, 0.078, 0.028])
    return headroom, 5.0e-6 * source_factor(params, headroom)


def code_points(currents, group="codes", sources=None, range_high=0):
    points = []
    for code, current in enumerate(currents):
        point = Point(group, code, 27.0, 1.8, range_high, f"op{code}")
        for k in range(1, 9):
            point.values[f"v(out{k})"] = 0.6
            point.values[f"i(vsense{k})"] = -current
        source = current if sources is None else sources[code]
        for k in range(1, 5):
            point.values[f"v(src{k})"] = 0.75
            point.values[f"i(vsource{k})"] = source
        point.values["i(vdd)"] = -8 * current - 4 * source
        points.append(point)
    return points


def source_points(sources, ranged):
    """The 32 codes in the 5 uA range and the range codes in the 1 uA range."""
    return code_points([5e-6] * 32, sources=sources) + [
        point for point in code_points([5e-6] * 32, group="range", sources=ranged, range_high=1)
        if point.code in RANGE_CODES
    ]


# segment table

def test_resistance_follows_the_designed_table():
    r_unit, r_fixed, r_on = 1000.0, 16000.0, 10.0
    assert resistance(0, r_unit, r_fixed, r_on) == pytest.approx(16000 + 7750)
    closed = sum(units * r_unit * r_on / (units * r_unit + r_on) for units in (4, 2, 1, 0.5, 0.25))
    assert resistance(31, r_unit, r_fixed, r_on) == pytest.approx(16000 + closed)
    bit4_closed = 4000 * 10 / 4010
    assert resistance(16, r_unit, r_fixed, r_on) == pytest.approx(16000 + bit4_closed + 3750)
    assert log_ratio(16, RESISTORS) == 0


# fitting

def test_fit_recovers_known_parameters():
    points = [synthetic_point(*key) for key in fit_keys()]
    params = fit(points, RESISTORS, synthetic_sweep(), synthetic_source_sweep())
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-4, abs=1e-9), name
    # The supply term is what remains after both kinds of output.
    assert params["idd"] == pytest.approx(46e-6, rel=1e-6)
    assert params["r_unit"] == RESISTORS["r_unit"]


def test_source_sweep_without_the_ceiling_fails():
    headroom, current = synthetic_source_sweep()
    keep = headroom > 0.5
    with pytest.raises(ModelError, match="sourcing output sweep does not span the knee"):
        fit_source_output(headroom[keep], current[keep])


def test_source_factor_falls_to_nothing_at_the_rail():
    params = {"src_lambda": 7e-4, "src_v_knee": 0.17, "src_knee_order": 1.74}
    assert source_factor(params, 1.0) == pytest.approx(1.0, abs=1e-9)
    assert source_factor(params, 0.0) == 0
    assert source_factor(params, 0.5) < source_factor(params, 0.6) < 1.0
    # the tangent and the curved form meet where one hands over to the other
    assert source_factor(params, 0.17e-3 * 0.999) == pytest.approx(source_factor(params, 0.17e-3 * 1.001), rel=3e-3)


def test_range_divides_the_sources_by_five():
    x = log_ratio(7, RESISTORS)
    high = source_current(KNOWN, x, 27.0, 1.8, 0.8, range_high=1)
    low = source_current(KNOWN, x, 27.0, 1.8, 0.8, range_high=0)
    assert high / low == pytest.approx(0.2, rel=1e-12)


def test_fit_refuses_a_sweep_without_the_knee():
    voltage, current = synthetic_sweep()
    keep = voltage > 0.3
    with pytest.raises(ModelError, match="knee"):
        fit_output(voltage[keep], current[keep])


def test_fit_refuses_a_missing_point():
    points = [synthetic_point(*key) for key in fit_keys()[1:]]
    with pytest.raises(ModelError, match="no transistor point"):
        fit(points, RESISTORS, synthetic_sweep(), synthetic_source_sweep())


def test_plan_runs_every_code_once_and_the_other_fit_points():
    points = plan(27.0, 1.8)
    codes = [code for group, code, _, _, range_high in points if group == "codes" and not range_high]
    assert codes == list(range(32))
    assert [point for point in points if point[0] == "range"] == [("range", code, 27.0, 1.8, 1) for code in RANGE_CODES]
    assert all(not point[4] for point in points if point[0] != "range")
    assert len(points) == 32 + len(RANGE_CODES) + 6 + 2
    assert len(plan(-20.0, 1.62)) == 32 + len(RANGE_CODES) + len(fit_keys())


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
    assert [(point.group, point.code, point.temperature, point.range_high) for point in points] == [
        ("codes", 0, 27.0, 0),
        ("codes", 16, 27.0, 0),
        ("fit", 16, 85.0, 0),
        ("range", 16, 27.0, 1),
    ]
    assert points[1].currents() == pytest.approx([5e-6] * 8)
    assert points[1].supply_current() == pytest.approx(84e-6)
    assert points[0].voltages() == pytest.approx([0.6] * 8)
    assert points[1].sources() == pytest.approx([4.9e-6] * 4)
    assert points[1].headrooms() == pytest.approx([1.02] * 4)
    assert points[3].sources() == pytest.approx([1e-6] * 4)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("i(vsource2) = 4.9000000000e-06", "i(vsource2) = 4.9x00000000e-06", "not a number"),
        ("i(vsource4) = 1.0000000000e-06\n", "", "lacks i\\(vsource4\\)"),
        ("point range 16 27 1.8 1 op4", "point range 16 27 1.8 2 op4", "neither 0 nor 1"),
        ("point range 16 27 1.8 1 op4", "point range 16 27 1.8 op4", "cannot read the point line"),
        ("i(vsource3) = 1.0000000000e-06", "i(vsource3) = 1.0000000000e-09", "carries nothing"),
    ],
)
def test_garbled_source_lines_fail(tmp_path, old, new, message):
    text = (CASES / "model_points.log").read_text()
    assert old in text
    path = tmp_path / "points.log"
    path.write_text(text.replace(old, new))
    with pytest.raises(ModelError, match=message):
        read_points(path)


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
    with pytest.raises(SimulationError, match="aborted"):
        read_points(path)


def test_zero_current_state_fails(tmp_path):
    text = (CASES / "model_points.log").read_text().replace("-3.5000000000e-06", "-1.0000000000e-09")
    path = tmp_path / "zero.log"
    path.write_text(text)
    with pytest.raises(ModelError, match="zero-current"):
        read_points(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        read_points(tmp_path / "absent.log")


def test_resistors_are_read_from_the_units_log():
    resistors = read_resistors(CASES / "model_units.log")
    # r_fixed is the whole fixed part, which is FIXED_UNITS of the printed unit
    assert resistors == pytest.approx({"r_unit": 1250.0, "r_fixed": 4000.0 * FIXED_UNITS, "r_on": 5.0})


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
    assert noise_parameters(spot, band) == pytest.approx((white, flicker), rel=1e-9, abs=0)


def test_noise_parameters_refuse_a_band_below_its_white_floor():
    with pytest.raises(ModelError, match="negative"):
        noise_parameters(1e-24, 1e-22)


def test_noise_shares_group_the_blocks():
    sums = noise_shares(CASES / "model_noise_shares.log")
    assert sums["shared"][0] == pytest.approx((1.44 + 0.25 + 0.49 + 0.16 + 4e-6 + 1e-6) * 1e-24, rel=1e-9, abs=0)
    assert sums["shared"][1] == pytest.approx((36 + 4 + 25 + 1 + 4e-6 + 9e-8) * 1e-22, rel=1e-9, abs=0)
    assert sums["own"] == pytest.approx((1e-24, 6.4e-21), rel=1e-9, abs=0)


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
    assert re.search(r"r_code = r_fixed \+ closed\(seg4", text)


def test_compiled_model_follows_the_equations(tmp_path):
    osdi = tmp_path / "rolvane.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "rolvane.va"), "-o", str(osdi)], check=True, capture_output=True)
    params = source_defaults()
    resistors = {name: params[name] for name in ("r_unit", "r_fixed", "r_on")}
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    outputs = "\n".join(f"V{k} o{k} 0 {0.6 if k < 8 else 0.2}" for k in range(2, 9))
    deck = f"""* model check
.model rolvane_model rolvane
Nmodel o1 o2 o3 o4 o5 o6 o7 o8 t0 t1 t2 t3 t4 vdd 0 s1 s2 s3 s4 range rolvane_model
Vrange range 0 0
Vs1 s1 0 0.8
Vs2 s2 0 0.8
Vs3 s3 0 0.8
Vs4 s4 0 0.8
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
    source = source_current(params, x, 60.0, 1.7, 0.9)
    assert -printed["i(vdd)"] == pytest.approx(params["idd"] * core / params["i16"] + 4 * source, rel=1e-6)
    # Every density follows the core current to its own exponent, against its value at i_noise.
    ratio = core / params["i_noise"]
    psd = 0.0
    for group in ("shared", "own"):
        psd += params[f"{group}_white"] * ratio ** (2 * params[f"{group}_white_exponent"])
        psd += params[f"{group}_flicker"] * ratio ** (2 * params[f"{group}_flicker_exponent"]) / 1000
    assert ratio < 0.9
    assert printed["onoise_spectrum"] * 1e12 == pytest.approx(math.sqrt(psd) * 1e12, rel=1e-4)


def test_compiled_model_gives_each_noise_source_its_own_exponent(tmp_path):
    osdi = tmp_path / "rolvane.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "rolvane.va"), "-o", str(osdi)], check=True, capture_output=True)
    params = source_defaults()
    params.update(shared_white_exponent=0.3, shared_flicker_exponent=1.2, own_white_exponent=-0.4, own_flicker_exponent=0.8)
    card = " ".join(f"{name}={params[name]}" for name in NOISE_EXPONENTS)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    outputs = "\n".join(f"V{k} o{k} 0 0.6" for k in range(2, 9))
    deck = f"""* model noise check
.model rolvane_model rolvane {card}
Nmodel o1 o2 o3 o4 o5 o6 o7 o8 t0 t1 t2 t3 t4 vdd 0 s1 s2 s3 s4 range rolvane_model
Vrange range 0 0
Vs1 s1 0 0.8
Vs2 s2 0 0.8
Vs3 s3 0 0.8
Vs4 s4 0 0.8
Vdd vdd 0 dc 1.8 ac 1
Vt0 t0 0 1.8
Vt1 t1 0 1.8
Vt2 t2 0 1.8
Vt3 t3 0 1.8
Vt4 t4 0 1.8
Vsense o1 fixed 0
V1 fixed 0 0.6
Hsense sense 0 Vsense 1
{outputs}
.control
pre_osdi {osdi}
noise v(sense) vdd dec 1 10 100k
setplot previous
let low = onoise_spectrum[0]
let high = onoise_spectrum[4]
print low high
.endc
.end
"""
    (tmp_path / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE)}

    ratio = core_current(params, log_ratio(31, {name: params[name] for name in ("r_unit", "r_fixed", "r_on")}), 27.0, 1.8)
    ratio /= params["i_noise"]
    assert ratio > 1.5
    for name, frequency in (("low", 10.0), ("high", 1e5)):
        psd = 0.0
        for group in ("shared", "own"):
            psd += params[f"{group}_white"] * ratio ** (2 * params[f"{group}_white_exponent"])
            psd += params[f"{group}_flicker"] * ratio ** (2 * params[f"{group}_flicker_exponent"]) / frequency
        assert printed[name] == pytest.approx(math.sqrt(psd), rel=1e-4), name


def source_check(tmp_path, range_voltage):
    """SRC1's and SRC4's current, the supply current and SRC1's noise at 1 kHz of the compiled model at code 5, 60 C."""
    osdi = tmp_path / "rolvane.osdi"
    if not osdi.exists():
        subprocess.run(["openvaf", str(ROOT / "model" / "rolvane.va"), "-o", str(osdi)], check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    outputs = "\n".join(f"V{k} o{k} 0 0.6" for k in range(1, 9))
    deck = f"""* model source check
.model rolvane_model rolvane
Nmodel o1 o2 o3 o4 o5 o6 o7 o8 t0 t1 t2 t3 t4 vdd 0 s1 s2 s3 s4 range rolvane_model
Vdd vdd 0 dc 1.7 ac 1
Vt0 t0 0 1.7
Vt1 t1 0 0
Vt2 t2 0 1.7
Vt3 t3 0 0
Vt4 t4 0 0
Vrange range 0 {range_voltage}
Vsource s1 held 0
Vheld held 0 0.8
Hsense sense 0 Vsource 1
Vs2 s2 0 0.8
Vs3 s3 0 0.8
Vs4 s4 0 1.6
{outputs}
.temp 60
.control
pre_osdi {osdi}
op
print i(vsource) i(vs4) i(vdd)
noise v(sense) vdd dec 1 1k 2k 1
setplot previous
print onoise_spectrum
.endc
.end
"""
    (tmp_path / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE)}


def source_noise_psd(params, ratio, legs):
    shared = params["shared_white"] * ratio ** (2 * params["shared_white_exponent"])
    shared += params["shared_flicker"] * ratio ** (2 * params["shared_flicker_exponent"]) / 1000
    own = params["src_own_white"] * ratio ** (2 * params["src_own_white_exponent"])
    own += params["src_own_flicker"] * ratio ** (2 * params["src_own_flicker_exponent"]) / 1000
    return (params["src_shared"] * legs) ** 2 * shared + legs * own


@pytest.mark.parametrize("range_high", [0, 1])
def test_compiled_model_sources_follow_the_equations(tmp_path, range_high):
    params = source_defaults()
    resistors = {name: params[name] for name in ("r_unit", "r_fixed", "r_on")}
    printed = source_check(tmp_path, 1.7 * range_high)

    # SRC current flows out of VDD and on through the pin's source, which reads it positive.
    x = log_ratio(5, resistors)
    core = core_current(params, x, 60.0, 1.7)
    source = source_current(params, x, 60.0, 1.7, 0.9, range_high)
    ceiling = source_current(params, x, 60.0, 1.7, 0.1, range_high)
    assert printed["i(vsource)"] == pytest.approx(source, rel=1e-6)
    assert printed["i(vs4)"] == pytest.approx(ceiling, rel=1e-6)
    assert ceiling < 0.7 * source
    # The sinks' current comes in at their pins, so VDD carries the internal branches and the sources.
    supply = params["idd"] * core / params["i16"] + 3 * source + ceiling
    assert -printed["i(vdd)"] == pytest.approx(supply, rel=1e-6)

    legs = 0.2 if range_high else 1.0
    psd = source_noise_psd(params, core / params["i_noise"], legs)
    assert printed["onoise_spectrum"] == pytest.approx(math.sqrt(psd), rel=1e-4)


def test_compiled_model_range_divides_by_five(tmp_path):
    low = source_check(tmp_path, 0.0)
    high = source_check(tmp_path, 1.7)
    assert high["i(vsource)"] / low["i(vsource)"] == pytest.approx(0.2, rel=1e-9)
    # Two legs of ten keep a fifth of the own noise power and the shared part's current share.
    assert 0.2 < high["onoise_spectrum"] / low["onoise_spectrum"] < math.sqrt(0.2)


# shipped defaults against the transistors

def test_defaults_run_carries_no_parameter():
    assert model_card(None) == ".model rolvane_model rolvane"
    deck = model_deck("header.spice", None, [("codes", 3, 27.0, 1.8, 0)], 1.8)
    assert not any(f" {name}=" in deck for name in MODEL_PARAMETERS)
    fitted = model_card({name: 1.0 for name in MODEL_PARAMETERS})
    assert all(f" {name}=1 " in fitted + " " for name in MODEL_PARAMETERS)


@pytest.mark.parametrize("first, second", [(0.4, 1.5), (1.5, 0.4)])
def test_code_agreement_picks_the_worst_code_in_either_order(first, second):
    transistor = code_points([5e-6] * 32) + code_points([5e-6] * 2, group="fit")
    shipped = code_points([5e-6] * 32)
    shipped[4].values["i(vsense2)"] *= 1 + first / 100
    shipped[27].values["i(vsense8)"] *= 1 - second / 100
    err_pct, err_code, errors = code_agreement(transistor, shipped)
    assert err_pct == pytest.approx(max(first, second))
    assert err_code == (4 if first > second else 27)
    assert errors[27] == pytest.approx(second)


def test_code_agreement_ignores_the_fit_points():
    transistor = code_points([5e-6] * 32) + code_points([2.5e-6], group="fit")
    model = code_points([5e-6] * 32) + code_points([5e-6], group="fit")
    assert code_agreement(transistor, model)[0] == 0


def test_code_agreement_catches_a_stale_default():
    currents = [3e-6 + 0.15e-6 * code for code in range(32)]
    stale = [current * 1.02 for current in currents]
    err_pct, _, _ = code_agreement(code_points(currents), code_points(stale))
    assert err_pct == pytest.approx(2.0)


def test_code_agreement_refuses_a_missing_code():
    with pytest.raises(ModelError, match="different codes"):
        code_agreement(code_points([5e-6] * 32), code_points([5e-6] * 32)[1:])


# trim device sizes from the netlist

def test_trim_devices_are_read_from_the_netlist():
    devices = trim_devices(CASES / "model_trim.spice")
    assert devices["unit"] == ("sky130_fd_pr__res_high_po", {"w": "2", "l": "5"})
    assert devices["fixed"] == ("sky130_fd_pr__res_high_po", {"w": "2", "l": "20"})
    [(model, switch)] = devices["switch"]
    assert model == "sky130_fd_pr__nfet_01v8"
    assert switch == {"w": "100", "l": "0.15", "ad": "29", "as": "29", "pd": "200.58", "ps": "200.58"}

    deck = units_deck("header.spice", 1.62, devices).splitlines()
    assert "Xunit unit 0 0 sky130_fd_pr__res_high_po w=2 l=5" in deck
    assert "Xfixed fixed 0 0 sky130_fd_pr__res_high_po w=2 l=20" in deck
    assert "Xswitch_1 switch gate 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58" in deck
    assert "Vgate gate 0 1.62" in deck


def test_trim_devices_of_the_design_are_readable():
    devices = trim_devices()
    assert set(devices) == {"unit", "fixed", "switch"}
    assert all({"ad", "as", "pd", "ps"} <= set(params) for _, params in devices["switch"])


def test_trim_devices_survive_the_planted_segment_slip(tmp_path):
    # The slip takes a unit out of the topology, never out of the sizes, so
    # only the agreement over the codes can see it.
    netlist = tmp_path / "spice" / "rolvane_trim.spice"
    netlist.parent.mkdir()
    shutil.copy(ROOT / "spice" / "rolvane_trim.spice", netlist)
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "trim.py", tmp_path / "layout" / "trim.py")
    subprocess.run(
        ["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / "trim_segment_slip.patch")],
        cwd=tmp_path,
        check=True,
    )
    assert "Xbit3_2" not in netlist.read_text()
    assert trim_devices(netlist) == trim_devices()


@pytest.mark.parametrize(
    "old, new, message",
    [
        (" ad=29 as=29", " as=29", "lacks ad"),
        ("Xbit0 tap0 VSS VSS sky130_fd_pr__res_high_po w=2 l=5", "Xbit0 tap0 VSS VSS sky130_fd_pr__res_high_po w=2 l=6", "differs"),
        ("Xfixed_a RS fixed_ab VSS sky130_fd_pr__res_high_po w=2 l=20", "Xfixed_a RS fixed_ab VSS sky130_fd_pr__res_high_po w={wf} l=20", "is not a number"),
        ("w=100 l=0.15 ad=29 as=29\n+ pd", "w=100 l=0.15u ad=29 as=29\n+ pd", "is not a number"),
        (" ad=29 as=29", " ad=0 as=29", "not positive"),
    ],
)
def test_trim_devices_refuse_a_garbled_netlist(tmp_path, old, new, message):
    text = (CASES / "model_trim.spice").read_text()
    assert old in text
    path = tmp_path / "trim.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(ModelError, match=message):
        trim_devices(path)


def test_trim_devices_refuse_a_netlist_without_switches(tmp_path):
    path = tmp_path / "trim.spice"
    path.write_text("".join(line + "\n" for line in (CASES / "model_trim.spice").read_text().splitlines()
                            if not line.startswith(("Xswitch", "+"))))
    with pytest.raises(ModelError, match="no XSWITCH"):
        trim_devices(path)


def test_trim_devices_refuse_a_missing_netlist(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        trim_devices(tmp_path / "absent.spice")


# noise parameters at the noise run's current

NOISE_RUN = CASES / "model_noise_run"
FIT = {**RESISTORS, **KNOWN, "idd": 44e-6}


def test_noise_operating_point_is_read_from_the_run():
    assert noise_operating_point(NOISE_RUN / "spec" / "noise" / "tt") == (17, 27.0, 1.8)
    assert noise_operating_point(NOISE_RUN / "spec" / "noise" / "ff_hot") == (6, 85.0, 1.98)


def test_noise_defaults_hold_at_the_trimmed_current():
    chosen = noise_defaults(NOISE_RUN / "spec" / "noise" / "tt", FIT)
    x = log_ratio(17, RESISTORS)
    expected = KNOWN["i16"] * math.exp(-KNOWN["alpha"] * x - KNOWN["beta"] * x * x)
    assert chosen["i_noise"] == pytest.approx(expected, rel=1e-9, abs=0)
    assert chosen["i_noise"] / KNOWN["i16"] == pytest.approx(1.028, abs=0.003)

    sums = noise_shares(CASES / "model_noise_shares.log")
    assert (chosen["shared_white"], chosen["shared_flicker"]) == pytest.approx(noise_parameters(*sums["shared"]), rel=1e-12, abs=0)
    assert (chosen["own_white"], chosen["own_flicker"]) == pytest.approx(noise_parameters(*sums["own"]), rel=1e-12, abs=0)
    assert noise_defaults(NOISE_RUN / "spec" / "noise" / "tt" / "post.log", FIT) == chosen


def test_noise_defaults_at_a_hot_run_use_its_temperature_and_supply():
    chosen = noise_defaults(NOISE_RUN / "spec" / "noise" / "ff_hot", FIT)
    expected = core_current(KNOWN, log_ratio(6, RESISTORS), 85.0, 1.98)
    assert chosen["i_noise"] == pytest.approx(expected, rel=1e-9, abs=0)


def copy_noise_run(tmp_path, corner="tt"):
    folder = tmp_path / corner
    shutil.copytree(NOISE_RUN / "spec" / "noise" / corner, folder)
    return folder


def test_noise_run_without_a_trim_code_fails(tmp_path):
    folder = copy_noise_run(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("trim_code = 17\n", ""))
    with pytest.raises(ModelError, match="no trim_code"):
        noise_defaults(folder, FIT)


def test_noise_run_with_two_temperatures_fails(tmp_path):
    folder = copy_noise_run(tmp_path)
    deck = folder / "run.sp"
    deck.write_text(deck.read_text() + ".temp 85\n")
    with pytest.raises(ModelError, match="one .temp"):
        noise_operating_point(folder)


def test_noise_run_with_an_error_fails(tmp_path):
    folder = copy_noise_run(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text() + "Error: the operating point is the zero-current state\n")
    with pytest.raises(ModelError, match="void"):
        noise_operating_point(folder)


# writing the defaults

def test_run_comment_names_the_run(tmp_path):
    source = tmp_path / "rolvane.va"
    shutil.copy(ROOT / "model" / "rolvane.va", source)
    write_run_comment(source, "make model-defaults on commit 1234abc", noise=True)
    text = source.read_text()
    block = re.search(r"^    // Defaults .*\n(?:    //.*\n)*", text, re.MULTILINE)[0]
    comment = " ".join(line.strip()[3:] for line in block.splitlines())
    assert comment == (
        "Defaults written by python3 -m rolvane.model defaults from the fit and the noise bench "
        "of make model-defaults on commit 1234abc."
    )
    assert all(len(line) <= 78 for line in block.splitlines())
    assert text.count("// Defaults") == 1


def test_run_comment_refuses_a_source_without_one(tmp_path):
    source = tmp_path / "rolvane.va"
    source.write_text((ROOT / "model" / "rolvane.va").read_text().replace("// Defaults", "// Values"))
    with pytest.raises(ModelError, match="0 comments"):
        write_run_comment(source, "a run", noise=False)


def model_run(tmp_path, log="err_pct = 0.5144\nerr_code = 6\n"):
    fit_path = tmp_path / "fit.json"
    fit_path.write_text(json.dumps(FIT))
    (tmp_path / "command.log").write_text(log)
    return fit_path


def test_defaults_command_writes_fit_noise_and_run(tmp_path):
    source = tmp_path / "rolvane.va"
    shutil.copy(ROOT / "model" / "rolvane.va", source)
    fit_path = model_run(tmp_path)
    assert main(["defaults", str(fit_path), str(source), "--noise", str(NOISE_RUN / "spec" / "noise" / "tt"),
                 "--run", "a test run"]) == 0
    written = {name: float(value) for name, value in re.findall(r"parameter real (\w+) = ([^ ;]+)", source.read_text())}
    expected = noise_defaults(NOISE_RUN / "spec" / "noise" / "tt", FIT)
    for name in MODEL_PARAMETERS:
        assert written[name] == pytest.approx(FIT[name], rel=1e-5, abs=0), name
    for name, value in expected.items():
        assert written[name] == pytest.approx(value, rel=1e-5, abs=0), name
    assert "the noise bench of a test run." in source.read_text()


def test_defaults_command_leaves_the_source_on_a_bad_noise_run(tmp_path):
    source = tmp_path / "rolvane.va"
    shutil.copy(ROOT / "model" / "rolvane.va", source)
    before = source.read_text()
    fit_path = model_run(tmp_path)
    folder = copy_noise_run(tmp_path)
    (folder / "run.sp").unlink()
    assert main(["defaults", str(fit_path), str(source), "--noise", str(folder), "--run", "a test run"]) == 1
    assert source.read_text() == before


@pytest.mark.parametrize(
    "log, message",
    [
        (None, "cannot read"),
        ("err_pct = 0.5144\nError: ngspice exited with 1 on model.sp, see model.log\n", "void"),
        ("fit_err_pct = 0.3713\n", "no err_pct"),
    ],
)
def test_defaults_command_refuses_a_fit_of_a_failed_run(tmp_path, log, message, capsys):
    source = tmp_path / "rolvane.va"
    shutil.copy(ROOT / "model" / "rolvane.va", source)
    before = source.read_text()
    fit_path = model_run(tmp_path, log or "")
    if log is None:
        (tmp_path / "command.log").unlink()
    assert main(["defaults", str(fit_path), str(source), "--run", "a test run"]) == 1
    assert message in capsys.readouterr().err
    assert source.read_text() == before


# the model's noise deck and the comparison

def test_noise_log_is_read():
    figures = read_noise_log(CASES / "model_noise.log")
    assert figures["trim_code"] == 16
    assert figures["model_1k_pa"] == pytest.approx(1.95, rel=1e-9)
    assert figures["model_band_na"] == pytest.approx(0.1175, rel=1e-9)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("noise_frequency = 1.000000000e+03", "noise_frequency = 2.000000000e+03", "2000 Hz"),
        ("model_band_na = 1.175000000e-01\n", "", "lacks model_band_na"),
        ("model_1k_pa = 1.950000000e+00", "model_1k_pa = 1.95000x000e+00", "not a number"),
        ("No. of Data Rows : 1\n", "Error: the operating point is the zero-current state\n", "zero-current"),
    ],
)
def test_garbled_noise_log_fails(tmp_path, old, new, message):
    text = (CASES / "model_noise.log").read_text()
    assert old in text
    path = tmp_path / "noise.log"
    path.write_text(text.replace(old, new))
    with pytest.raises(SimulationError, match=message):
        read_noise_log(path)


def test_noise_comparison_known_answer():
    tt, ff_hot = noise_comparison(NOISE_RUN, ["tt", "ff_hot"])
    assert (tt.transistor_code, tt.model_code) == (17, 17)
    assert tt.spot_pct() == pytest.approx(10.0)
    assert tt.band_pct() == pytest.approx(-10.0)
    assert (ff_hot.transistor_code, ff_hot.model_code) == (6, 7)
    assert ff_hot.spot_pct() == pytest.approx(-20.0)
    assert ff_hot.band_pct() == pytest.approx(20.0)

    lines = noise_table([tt, ff_hot]).splitlines()
    assert lines[3].split() == ["tt", "17", "2.000", "2.200", "+10.0%", "0.1000", "0.0900", "-10.0%"]
    assert lines[4].split() == ["ff_hot", "6", "(model", "7)", "2.500", "2.000", "-20.0%", "0.1500", "0.1800", "+20.0%"]


def test_noise_table_prints_no_negative_zero():
    rows = noise_comparison(NOISE_RUN, ["tt"])
    rows[0].model_1k = rows[0].transistor_1k * (1 - 1e-6)
    assert noise_table(rows).splitlines()[3].split()[4] == "+0.0%"


def test_noise_comparison_refuses_a_missing_corner():
    with pytest.raises(ModelError, match="no such run folder"):
        noise_comparison(NOISE_RUN, ["tt", "ss_cold"])


def test_noise_comparison_refuses_a_model_run_without_its_band(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(NOISE_RUN, run)
    log = run / "spec" / "model_noise" / "tt" / "command.log"
    log.write_text(log.read_text().replace("model_band_na = 0.09\n", ""))
    with pytest.raises(ModelError, match="lacks model_band_na"):
        noise_comparison(run, ["tt"])


def test_noise_comparison_refuses_a_failed_model_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(NOISE_RUN, run)
    log = run / "spec" / "model_noise" / "ff_hot" / "command.log"
    log.write_text("Error: ngspice exited with 1 on noise.sp, see noise.log\n")
    with pytest.raises(ModelError, match="void"):
        noise_comparison(run, ["ff_hot"])


# noise at fixed codes

def test_code_noise_log_is_read():
    figures = read_code_noise(CASES / "model_code_noise.log", NOISE_CODES, band=True)
    assert figures[0] == pytest.approx({"iout_ua": 3.5, "1k_pa": 1.6, "band_na": 0.085}, rel=1e-9)
    assert figures[31] == pytest.approx({"iout_ua": 8.0, "1k_pa": 2.5, "band_na": 0.19}, rel=1e-9)
    assert read_code_noise(CASES / "model_code_noise.log", NOISE_CODES)[15] == pytest.approx({"iout_ua": 5.0, "1k_pa": 2.0})


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("code15_1k_pa = 2.0000000000e+00\n", "", "lacks code15_1k_pa"),
        ("code31_band_na = 1.9000000000e-01", "code31_band_na = 1.90000x0000e-01", "not a number"),
        ("code0_frequency = 1.0000000000e+03", "code0_frequency = 2.0000000000e+03", "code 0 is not taken at 1 kHz"),
        ("code31_1k_pa = 2.5000000000e+00", "code31_1k_pa = 0.0000000000e+00", "no current or no noise"),
        ("code15_iout_ua = 5.0000000000e+00\n", "Error: the operating point is the zero-current state\n", "zero-current"),
        ("code0_band_na = 8.5000000000e-02\n", "code0_band_na = 8.5000000000e-02\ncode0_band_na = 8.5e-02\n", "twice"),
    ],
)
def test_garbled_code_noise_log_fails(tmp_path, old, new, message):
    text = (CASES / "model_code_noise.log").read_text()
    assert old in text
    path = tmp_path / "codes.log"
    path.write_text(text.replace(old, new))
    with pytest.raises(SimulationError, match=message):
        read_code_noise(path, NOISE_CODES, band=True)


def test_missing_code_noise_log_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        read_code_noise(tmp_path / "codes.log", NOISE_CODES)


def test_code_noise_decks():
    transistor = code_noise_deck("header.spice", NOISE_CODES, 1.8, netlist="cells.spice", band=True, per_device=True)
    assert ".include cells.spice" in transistor
    assert "rolvane_model" not in transistor
    assert transistor.count("noise v(noise1) vdd dec 1 1k 2k 1") == 3
    assert transistor.count("noise v(noise1) vdd dec 10 0.5 500 1") == 3
    assert transistor.index("print all > noise_1k_code31") < transistor.index("let code31_frequency")
    model = code_noise_deck("header.spice", NOISE_CODES, 1.8)
    assert ".model rolvane_model rolvane\n" in model
    assert "print all" not in model
    assert "0.5 500" not in model


def code_figures(values):
    return {code: {"iout_ua": 5.0, "1k_pa": value} for code, value in zip(NOISE_CODES, values)}


def test_code_noise_agreement_known_answer():
    err_pct, err_code, errors = code_noise_agreement(code_figures([2.0, 2.0, 2.0]), code_figures([1.0, 2.0, 4.0]))
    assert errors == pytest.approx({0: 50.0, 15: 0.0, 31: 100.0})
    assert (err_pct, err_code) == (pytest.approx(100.0), 31)


@pytest.mark.parametrize("first, second", [(4.0, 12.0), (12.0, 4.0)])
def test_code_noise_agreement_picks_the_worst_code_in_either_order(first, second):
    model = code_figures([2.0 * (1 + first / 100), 2.0, 2.0 * (1 - second / 100)])
    err_pct, err_code, _ = code_noise_agreement(code_figures([2.0, 2.0, 2.0]), model)
    assert err_pct == pytest.approx(max(first, second))
    assert err_code == (0 if first > second else 31)


def test_code_noise_agreement_refuses_a_missing_code():
    model = code_figures([2.0, 2.0, 2.0])
    del model[15]
    with pytest.raises(ModelError, match="different codes"):
        code_noise_agreement(code_figures([2.0, 2.0, 2.0]), model)


# noise exponents

@pytest.mark.parametrize("white_exponent, flicker_exponent", [(0.2, 1.0), (-0.5, 0.9), (1.0, 0.5)])
def test_noise_exponents_known_answer(white_exponent, flicker_exponent):
    white, flicker = 1.6e-24, 1e-21
    ratios = np.array([0.7, 1.0, 1.65])
    white_now = white * ratios ** (2 * white_exponent)
    flicker_now = flicker * ratios ** (2 * flicker_exponent)
    spots = white_now + flicker_now / 1000
    bands = white_now * 499.5 + flicker_now * math.log(1000)
    fitted = fit_noise_exponents(white, flicker, ratios, spots, bands)
    assert fitted == pytest.approx((white_exponent, flicker_exponent), abs=1e-6)


def test_noise_exponents_need_two_currents():
    with pytest.raises(ModelError, match="two core currents"):
        fit_noise_exponents(1e-24, 1e-21, [1.0, 1.0, 1.0], [2e-24] * 3, [1e-20] * 3)


CODES_RUN = NOISE_RUN / "spec" / "noise_codes" / "tt"
CODES_LEVELS = {
    "shared_white": 1.6e-24,
    "shared_flicker": 1e-21,
    "own_white": 2.4e-25,
    "own_flicker": 8e-22,
    "i_noise": float(core_current(KNOWN, log_ratio(15, RESISTORS), 27.0, 1.8)),
}


def test_noise_exponents_are_read_from_a_run():
    chosen = noise_exponents(CODES_RUN, {**FIT, **CODES_LEVELS})
    expected = {
        "shared_white_exponent": 0.2,
        "shared_flicker_exponent": 1.0,
        "own_white_exponent": -0.5,
        "own_flicker_exponent": 0.9,
    }
    assert chosen == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("code31_own_band_na = 0.1153186\n", "", "lacks code31_own_band_na"),
        ("supply = 1.8\n", "", "lacks supply"),
        ("code0_shared_1k_pa = 1.36849", "code0_shared_1k_pa = 1.3x849", "not a number"),
        ("code15_own_1k_pa = 1.019804", "code15_own_1k_pa = -1.019804", "not positive"),
        ("temperature = 27\n", "temperature = 27\nError: ngspice exited with 1 on transistor_codes.sp\n", "void"),
    ],
)
def test_garbled_code_shares_fail(tmp_path, old, new, message):
    text = (CODES_RUN / "command.log").read_text()
    assert old in text
    (tmp_path / "command.log").write_text(text.replace(old, new))
    with pytest.raises(ModelError, match=message):
        read_code_shares(tmp_path)


def test_missing_code_shares_fail(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        read_code_shares(tmp_path)


def test_defaults_command_writes_the_noise_exponents(tmp_path):
    source = tmp_path / "rolvane.va"
    shutil.copy(ROOT / "model" / "rolvane.va", source)
    fit_path = model_run(tmp_path)
    noise = NOISE_RUN / "spec" / "noise" / "tt"
    arguments = ["defaults", str(fit_path), str(source), "--noise", str(noise), "--codes", str(CODES_RUN)]
    assert main(arguments + ["--run", "a test run"]) == 0
    written = {name: float(value) for name, value in re.findall(r"parameter real (\w+) = ([^ ;]+)", source.read_text())}
    levels = noise_defaults(noise, FIT)
    expected = noise_exponents(CODES_RUN, {**FIT, **levels})
    for name in NOISE_EXPONENTS:
        assert written[name] == pytest.approx(expected[name], rel=1e-5, abs=0), name
    assert written["own_white_exponent"] != written["own_flicker_exponent"]
    assert "the noise at codes 0, 15 and 31 of a test run." in " ".join(
        line.strip().lstrip("/ ") for line in source.read_text().splitlines()
    )


def test_defaults_command_refuses_codes_without_noise(tmp_path, capsys):
    source = tmp_path / "rolvane.va"
    shutil.copy(ROOT / "model" / "rolvane.va", source)
    before = source.read_text()
    fit_path = model_run(tmp_path)
    assert main(["defaults", str(fit_path), str(source), "--codes", str(CODES_RUN), "--run", "a test run"]) == 1
    assert "--codes needs --noise" in capsys.readouterr().err
    assert source.read_text() == before


def test_defaults_command_leaves_the_source_on_a_bad_codes_run(tmp_path):
    source = tmp_path / "rolvane.va"
    shutil.copy(ROOT / "model" / "rolvane.va", source)
    before = source.read_text()
    fit_path = model_run(tmp_path)
    codes = tmp_path / "codes"
    codes.mkdir()
    text = (CODES_RUN / "command.log").read_text()
    (codes / "command.log").write_text(text.replace("code0_own_1k_pa = 0.8732871\n", ""))
    noise = NOISE_RUN / "spec" / "noise" / "tt"
    arguments = ["defaults", str(fit_path), str(source), "--noise", str(noise), "--codes", str(codes)]
    assert main(arguments + ["--run", "a test run"]) == 1
    assert source.read_text() == before


# model noise at the fixed codes against the transistors

def test_code_noise_comparison_known_answer():
    rows = code_noise_comparison(NOISE_RUN, ["tt", "ff_hot"])
    assert [(row.corner, row.transistor_code, row.model_code) for row in rows] == [
        ("tt", 0, 0), ("tt", 15, 15), ("tt", 31, 31), ("ff_hot", 0, 0), ("ff_hot", 15, 15), ("ff_hot", 31, 31)
    ]
    assert [row.spot_pct() for row in rows] == pytest.approx([5.0, 0.0, -8.0, -10.0, 10.0, 20.0], abs=1e-3)
    assert [row.band_pct() for row in rows] == pytest.approx([-10.0, 0.0, 20.0, 10.0, 0.0, -15.0], abs=1e-3)
    lines = noise_table(rows).splitlines()
    assert lines[3].split() == ["tt", "0", "1.623", "1.705", "+5.0%", "0.0844", "0.0760", "-10.0%"]
    assert lines[8].split() == ["ff_hot", "31", "3.000", "3.600", "+20.0%", "0.2200", "0.1870", "-15.0%"]


def test_code_noise_comparison_refuses_a_missing_transistor_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(NOISE_RUN, run)
    shutil.rmtree(run / "spec" / "noise_codes" / "ff_hot")
    with pytest.raises(ModelError, match="cannot read"):
        code_noise_comparison(run, ["tt", "ff_hot"])


def test_code_noise_comparison_refuses_a_model_run_without_a_code(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(NOISE_RUN, run)
    log = run / "spec" / "model_noise" / "tt" / "command.log"
    log.write_text(log.read_text().replace("code31_model_band_na = 0.2162741\n", ""))
    with pytest.raises(ModelError, match="lacks code31_model_band_na"):
        code_noise_comparison(run, ["tt"])


def test_code_noise_comparison_refuses_a_failed_transistor_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(NOISE_RUN, run)
    log = run / "spec" / "noise_codes" / "tt" / "command.log"
    log.write_text(log.read_text() + "Error: ngspice exited with 1 on transistor_codes.sp\n")
    with pytest.raises(ModelError, match="void"):
        code_noise_comparison(run, ["tt"])


# sourcing outputs against the transistors

def test_source_agreement_of_equal_runs_is_zero():
    sources = [3e-6 + 0.15e-6 * code for code in range(32)]
    ranged = [source / 5 for source in sources]
    err_pct, worst, errors = source_agreement(source_points(sources, ranged), source_points(sources, ranged))
    assert err_pct == 0
    assert len(errors) == 32 + len(RANGE_CODES)


def test_source_agreement_catches_a_factor_of_two_in_the_1ua_range():
    sources = [5e-6] * 32
    ranged = [1e-6] * 32
    doubled = list(ranged)
    doubled[16] *= 2
    err_pct, worst, _ = source_agreement(source_points(sources, ranged), source_points(sources, doubled))
    assert err_pct == pytest.approx(100)
    assert worst == (16, 1)


@pytest.mark.parametrize("first, second", [(0.3, 0.8), (0.8, 0.3)])
def test_source_agreement_picks_the_worst_in_either_order(first, second):
    transistor = source_points([5e-6] * 32, [1e-6] * 32)
    model = source_points([5e-6] * 32, [1e-6] * 32)
    model[12].values["i(vsource3)"] *= 1 + first / 100
    ranged = next(point for point in model if point.group == "range" and point.code == 31)
    ranged.values["i(vsource2)"] *= 1 - second / 100
    err_pct, worst, errors = source_agreement(transistor, model)
    assert err_pct == pytest.approx(max(first, second))
    assert worst == ((12, 0) if first > second else (31, 1))
    assert errors[(12, 0)] == pytest.approx(first)


def test_source_agreement_ignores_the_sinks_and_the_fit_points():
    transistor = source_points([5e-6] * 32, [1e-6] * 32) + code_points([2.5e-6], group="fit", sources=[2.5e-6])
    model = source_points([5e-6] * 32, [1e-6] * 32) + code_points([5e-6], group="fit", sources=[5e-6])
    for point in model:
        point.values["i(vsense1)"] *= 1.5
    assert source_agreement(transistor, model)[0] == 0


def test_source_agreement_refuses_a_missing_point():
    transistor = source_points([5e-6] * 32, [1e-6] * 32)
    with pytest.raises(ModelError, match="different sourcing points"):
        source_agreement(transistor, transistor[:-1])


def test_source_agreement_needs_both_ranges():
    only_five = code_points([5e-6] * 32)
    with pytest.raises(ModelError, match="both ranges"):
        source_agreement(only_five, only_five)


def test_supply_agreement_known_answer():
    transistor = code_points([5e-6] * 32)
    model = code_points([5e-6] * 32)
    model[9].values["i(vdd)"] *= 1.01
    assert supply_agreement(transistor, model) == pytest.approx(1.0)


def test_source_noise_deck_runs_src1_in_the_5ua_range():
    deck = source_noise_deck("header.spice", "cells.spice", NOISE_CODES, 1.8)
    assert "Hsource1 source1 0 vsource1 1" in deck
    assert deck.count("alterparam range = 0") == 3
    assert deck.count("noise v(source1) vdd dec 1 1k 2k 1") == 3
    assert deck.index("print all > source_1k_code15") < deck.index("let code15_src_frequency")


def test_source_noise_log_is_read(tmp_path):
    text = (CASES / "model_code_noise.log").read_text()
    path = tmp_path / "source_codes.log"
    path.write_text(re.sub(r"^code(\d+)_", r"code\1_src_", text, flags=re.MULTILINE))
    figures = read_code_noise(path, NOISE_CODES, band=True, prefix="src_")
    assert figures[31] == pytest.approx({"iout_ua": 8.0, "1k_pa": 2.5, "band_na": 0.19}, rel=1e-9)
    with pytest.raises(ModelError, match="lacks code0_iout_ua"):
        read_code_noise(path, NOISE_CODES, band=True)


SOURCE_KNOWN = {
    "src_shared": 0.8,
    "src_own_white": 1.0e-25,
    "src_own_flicker": 3.0e-22,
    "src_own_white_exponent": 0.4,
    "src_own_flicker_exponent": 0.8,
}


def test_source_noise_is_fitted_from_a_run():
    params = {**FIT, **CODES_LEVELS}
    params.update(shared_white_exponent=0.2, shared_flicker_exponent=1.0)
    chosen = source_noise(CODES_RUN, params)
    assert set(chosen) == set(SOURCE_NOISE)
    for name, value in SOURCE_KNOWN.items():
        assert chosen[name] == pytest.approx(value, rel=1e-3, abs=1e-3 if "exponent" in name else 0), name


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("code15_src_own_band_na = 0.04606817\n", "", "lacks code15_src_own_band_na"),
        ("code31_src_shared_1k_pa = 1.711901", "code31_src_shared_1k_pa = 1.71x901", "not a number"),
        ("code0_src_own_1k_pa = 0.4937071", "code0_src_own_1k_pa = 0", "not positive"),
    ],
)
def test_garbled_source_shares_fail(tmp_path, old, new, message):
    text = (CODES_RUN / "command.log").read_text()
    assert old in text
    (tmp_path / "command.log").write_text(text.replace(old, new))
    with pytest.raises(ModelError, match=message):
        read_source_shares(tmp_path)


def summary(lines):
    return "".join(f"{name} = {value:.6e}\n" for name, value in lines)


def test_source_noise_groups_split_the_cell_from_the_core(tmp_path):
    for code in NOISE_CODES:
        spot = [
            ("frequency", 1000.0),
            ("onoise.m.xdut.xreference.xcore1_a.msky130_fd_pr__nfet_01v8_lvt", 1.2e-12),
            ("onoise.m.xdut.xsource.xleg1a_upper.msky130_fd_pr__pfet_01v8_lvt", 0.5e-12),
            ("onoise.m.xdut.xsource.xpass_n.msky130_fd_pr__nfet_01v8", 0.5e-12),
            ("onoise.m.xsrc_load1.xinput_a.msky130_fd_pr__pfet_01v8_lvt", 0.1e-12),
            ("onoise_spectrum", math.sqrt(1.44 + 0.25 + 0.25 + 0.01) * 1e-12),
        ]
        band = [
            ("onoise_total.m.xdut.xreference.xcore1_a.msky130_fd_pr__nfet_01v8_lvt", 0.06e-9),
            ("onoise_total.m.xdut.xsource.xleg1a_upper.msky130_fd_pr__pfet_01v8_lvt", 0.02e-9),
            ("onoise_total", math.sqrt(0.0036 + 0.0004) * 1e-9),
        ]
        (tmp_path / f"source_1k_code{code}").write_text(summary(spot))
        (tmp_path / f"source_band_code{code}").write_text(summary(band))
    groups = source_noise_groups(tmp_path, NOISE_CODES)
    assert groups[15]["src_shared_1k_pa"] == pytest.approx(1.2, rel=1e-5)
    assert groups[15]["src_own_1k_pa"] == pytest.approx(math.sqrt(0.5), rel=1e-5)
    assert groups[31]["src_own_band_na"] == pytest.approx(0.02, rel=1e-5)

    # a device left out of the summary's total must fail
    text = (tmp_path / "source_1k_code0").read_text()
    (tmp_path / "source_1k_code0").write_text(text.replace("onoise_spectrum = 1.396", "onoise_spectrum = 1.296"))
    with pytest.raises(ModelError, match="add up"):
        source_noise_groups(tmp_path, NOISE_CODES)
