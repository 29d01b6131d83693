"""Fit of the Rolvane Verilog-A model to the transistors, and their agreement over the trim codes."""

import argparse
import functools
import json
import math
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from rolvane import simulate
from rolvane.measure import (
    OWN_BLOCKS,
    SHARED_BLOCKS,
    ArrayNetlist,
    MeasureError,
    ReferenceNetlist,
    band_noise,
    block_noise,
    read_table,
    simple_table,
    spot_noise,
)
from rolvane.mismatch import read_log, read_sample
from rolvane.simulate import SimulationError, check_log

ROOT = Path(__file__).resolve().parents[1]

CODES = tuple(range(32))
FIT_CODES = (0, 10, 21, 31)
TEMPERATURE_CODES = (0, 16, 31)
TEMPERATURES = (-20.0, 85.0)
SUPPLIES = (1.62, 1.98)
OUTPUTS = 8
SOURCES = 4
RANGE_CODES = (0, 16, 31)
RANGE_LEGS = 0.2

# Steps of 25 mV in the load pairs' common mode below 1 V put about ten points
# on the knee, and the coarse steps above it are only for lambda.
SWEEP = ((0.3, 1.0, 0.025), (1.1, 1.9, 0.1))
FLAT = 0.4
KNEE_LINEAR = 1e-3

# The sourcing outputs' sweep moves the PMOS pairs' common mode. Its steps
# are headrooms (VDD - V(SRC1), first, last, step), turned into common-mode
# voltages with the pair's VSG at the corner, because a fixed common mode
# would put the knee elsewhere at every supply and process. Three flat points
# give src_lambda and seven the ceiling's knee. The pair's VSG falls with its
# current, so the last step lands a few tens of millivolts under VDD.
SOURCE_SWEEP = ((1.3, 0.8, 0.25), (0.55, -0.05, 0.1))
SOURCE_FLAT = 0.7
SOURCE_HEADROOM = 1.0

# The units deck drives each resistor unit and the switch with RS's own
# current, half of the core's 25 uA.
RS_CURRENT = 12.5e-6

ZERO_STATE = 1e-6

NOISE_LOW = 0.5
NOISE_HIGH = 500.0
NOISE_SPOT = 1000.0


class ModelError(SimulationError):
    pass


# segment table of rolvane_trim

UNITS = {4: 4.0, 3: 2.0, 2: 1.0, 1: 0.5, 0: 0.25}
FIXED_UNITS = 12.5


def resistance(code, r_unit, r_fixed, r_on):
    total = r_fixed
    for bit, units in UNITS.items():
        segment = units * r_unit
        if (code >> bit) & 1:
            segment = segment * r_on / (segment + r_on)
        total += segment
    return total


def log_ratio(code, resistors):
    return math.log(resistance(code, **resistors) / resistance(16, **resistors))


# device sizes of rolvane_trim

TRIM_NETLIST = ROOT / "spice" / "rolvane_trim.spice"
TRIM_DEVICES = {
    "unit": ("xbit", ("w", "l")),
    "fixed": ("xfixed", ("w", "l")),
    "switch": ("xswitch", ("w", "l", "ad", "as", "pd", "ps")),
}


def _netlist_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise ModelError(f"cannot read {path}: {exc.strerror or exc}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError(f"{path}:{number}: a continuation line opens the file")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def trim_devices(path=TRIM_NETLIST):
    """Model and parameters of one trim unit and one fixed unit, and the fingers of one switch, from the trim netlist.

    Every unit of a group must have the same model and parameters, and every
    switch the same fingers, so the units deck can stand one of each for all
    of them. A switch's fingers are the instances that share its gate pin.
    """
    found = {name: [] for name in TRIM_DEVICES}
    for number, line in _netlist_lines(path):
        words = line.split()
        group = next((name for name, (prefix, _) in TRIM_DEVICES.items() if words[0].lower().startswith(prefix)), None)
        if group is None:
            continue
        where = f"{path}:{number}"
        first = next((index for index, word in enumerate(words) if "=" in word), None)
        if first is None or first < 3:
            raise ModelError(f"{where}: cannot read the model and parameters of {words[0]}")
        params = {}
        for word in words[first:]:
            name, _, value = word.partition("=")
            if not name or not value:
                raise ModelError(f"{where}: cannot read {word!r} of {words[0]}")
            _number(value, f"{where}: {words[0]} {name}")
            params[name.lower()] = value
        found[group].append((where, words[first - 1], params, words[2]))

    devices = {}
    for group, (prefix, required) in TRIM_DEVICES.items():
        if not found[group]:
            raise ModelError(f"{path}: no {prefix.upper()}* instance for the trim {group}")
        for where, model, params, _ in found[group]:
            missing = [name for name in required if name not in params]
            if missing:
                raise ModelError(f"{where}: the trim {group} lacks {' '.join(missing)}")
            if any(float(params[name]) <= 0 for name in required):
                raise ModelError(f"{where}: the trim {group} has a size that is not positive")
        if group != "switch":
            where, model, params, _ = found[group][0]
            for other, other_model, other_params, _ in found[group][1:]:
                if (other_model, other_params) != (model, params):
                    raise ModelError(f"{other}: the trim {group} differs from {where}")
            devices[group] = (model, params)
            continue

        # fingers of each switch, by gate pin
        switches = {}
        for where, model, params, gate in found[group]:
            switches.setdefault(gate, []).append((where, model, params))
        first, *others = switches.values()
        for fingers in others:
            if [finger[1:] for finger in fingers] != [finger[1:] for finger in first]:
                raise ModelError(f"{fingers[0][0]}: the trim switch differs from {first[0][0]}")
        devices[group] = [finger[1:] for finger in first]
    return devices


# the model's equations

def knee(voltage, v_knee, knee_order):
    ratio = np.asarray(voltage, dtype=float) / v_knee
    curved = np.tanh(np.abs(ratio) ** knee_order) ** (1 / knee_order)
    return np.where(ratio < KNEE_LINEAR, ratio, curved)


def ceiling(headroom, v_knee, knee_order):
    ratio = np.asarray(headroom, dtype=float) / v_knee
    curved = (1 - np.exp(-np.abs(ratio) ** knee_order)) ** (1 / knee_order)
    return np.where(ratio < KNEE_LINEAR, ratio, curved)


def core_current(params, x, temperature, supply):
    delta = np.asarray(temperature, dtype=float) - 27
    exponent = (
        -params["alpha"] * x
        - params["beta"] * x * x
        + (params["a1"] + params["g"] * x) * delta
        + params["a2"] * delta * delta
    )
    return params["i16"] * np.exp(exponent) * (1 + params["s"] * (np.asarray(supply, dtype=float) - 1.8))


def output_factor(params, voltage):
    voltage = np.asarray(voltage, dtype=float)
    return (1 + params["lambda"] * (voltage - 0.6)) * knee(voltage, params["v_knee"], params["knee_order"])


def source_factor(params, headroom):
    headroom = np.asarray(headroom, dtype=float)
    return (1 + params["src_lambda"] * (headroom - SOURCE_HEADROOM)) * ceiling(
        headroom, params["src_v_knee"], params["src_knee_order"]
    )


def source_current(params, x, temperature, supply, headroom, range_high=0):
    """Each sourcing output's current, the core term times src_ratio."""
    legs = RANGE_LEGS if range_high else 1.0
    delta = np.asarray(temperature, dtype=float) - 27
    ratio = params["src_ratio"] * np.exp(params["src_slope"] * np.asarray(x, dtype=float) + params["src_tc"] * delta) * legs
    return core_current(params, x, temperature, supply) * ratio * source_factor(params, headroom)


# operating points printed by the decks

@dataclass
class Point:
    group: str
    code: int
    temperature: float
    supply: float
    range_high: int
    plot: str
    values: dict = field(default_factory=dict)

    def key(self):
        return (self.code, round(self.temperature, 6), round(self.supply, 6), self.range_high)

    def voltages(self):
        return np.array([self.values[f"v(out{k})"] for k in range(1, OUTPUTS + 1)])

    def currents(self):
        return np.array([-self.values[f"i(vsense{k})"] for k in range(1, OUTPUTS + 1)])

    def headrooms(self):
        return np.array([self.supply - self.values[f"v(src{k})"] for k in range(1, SOURCES + 1)])

    def sources(self):
        return np.array([self.values[f"i(vsource{k})"] for k in range(1, SOURCES + 1)])

    def supply_current(self):
        return -self.values["i(vdd)"]


PRINTED = (
    [f"v(out{k})" for k in range(1, OUTPUTS + 1)]
    + [f"i(vsense{k})" for k in range(1, OUTPUTS + 1)]
    + [f"v(src{k})" for k in range(1, SOURCES + 1)]
    + [f"i(vsource{k})" for k in range(1, SOURCES + 1)]
    + ["i(vdd)"]
)
POINT_LINE = re.compile(r"^point (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")
VALUE_LINE = re.compile(r"^(\S+) = (\S+)\s*$")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {text!r} is not a finite number")
    return value


def read_points(path):
    lines = check_log(path)
    points = []
    current = None
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        match = POINT_LINE.match(line)
        if match:
            group, code, temperature, supply, range_high, plot = match.groups()
            if range_high not in ("0", "1"):
                raise ModelError(f"{where}: range {range_high!r} is neither 0 nor 1")
            current = Point(
                group,
                int(_number(code, where)),
                _number(temperature, where),
                _number(supply, where),
                int(range_high),
                plot,
            )
            points.append(current)
            continue
        if line.startswith("point "):
            raise ModelError(f"{where}: cannot read the point line {line.strip()!r}")
        match = VALUE_LINE.match(line)
        if match and current is not None and match.group(1) in PRINTED:
            if match.group(1) in current.values:
                raise ModelError(f"{where}: {match.group(1)} printed twice for one point")
            current.values[match.group(1)] = _number(match.group(2), where)

    if not points:
        raise ModelError(f"{path}: no operating points")
    plots = [point.plot for point in points]
    if len(set(plots)) != len(plots):
        raise ModelError(f"{path}: an operating point failed and left an earlier plot current")
    for point in points:
        missing = [name for name in PRINTED if name not in point.values]
        if missing:
            raise ModelError(f"{path}: point {point.group} {point.code} lacks {' '.join(missing)}")
        if point.currents().min() < ZERO_STATE:
            raise ModelError(f"{path}: point {point.group} {point.code} is the zero-current state")
        if point.sources().min() < ZERO_STATE * RANGE_LEGS:
            raise ModelError(f"{path}: point {point.group} {point.code} has a sourcing output that carries nothing")
    return points


def read_resistors(path):
    lines = check_log(path)
    values = {}
    for line in lines:
        match = VALUE_LINE.match(line)
        if match and match.group(1) in ("v(unit)", "v(fixed)", "v(switch)"):
            values[match.group(1)] = _number(match.group(2), path)
    missing = {"v(unit)", "v(fixed)", "v(switch)"} - values.keys()
    if missing:
        raise ModelError(f"{path}: lacks {' '.join(sorted(missing))}")
    resistors = {
        "r_unit": values["v(unit)"] / RS_CURRENT,
        "r_fixed": values["v(fixed)"] / RS_CURRENT * FIXED_UNITS,
        "r_on": values["v(switch)"] / RS_CURRENT,
    }
    for name, value in resistors.items():
        if value <= 0:
            raise ModelError(f"{path}: {name} of {value} Ohm")
    return resistors


def read_sweep(path, names=("vout1", "iout1")):
    try:
        table = read_table(path)
    except MeasureError as exc:
        raise ModelError(str(exc)) from None
    if any(name not in table.names for name in names):
        raise ModelError(f"{path}: lacks {' or '.join(names)}")
    voltage = table.values[:, table.names.index(names[0])]
    current = table.values[:, table.names.index(names[1])]
    return voltage, current


# fitting

def _fit_curve(voltage, current, flat, reference, shape, start, what):
    """Relative slope of the flat part of a sweep, and the knee's v_knee and order under it."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    flat = voltage >= flat
    knee_points = (voltage > 0.01) & ~flat
    if flat.sum() < 3 or knee_points.sum() < 4 or voltage.max() < 1.0 or voltage[knee_points].min() > 0.1:
        raise ModelError(f"the {what} does not span the knee and the flat part")

    # the slope and the knee in turn, so the knee's shape never bends the slope
    # Absolute residuals make the knee follow the current where it is large
    # rather than chase the first millivolts.
    slope_now, v_knee, order = 0.0, *start
    for _ in range(20):
        bend = shape(voltage[flat], v_knee, order)
        slope, level = np.polyfit(voltage[flat] - reference, current[flat] / bend, 1)
        if level <= 0:
            raise ModelError(f"the {what}'s current is not positive")
        previous = slope_now
        slope_now = float(slope / level)

        def residual(values):
            return (1 + slope_now * (voltage - reference)) * shape(voltage, *values) - current / level

        result = least_squares(residual, [v_knee, order], bounds=([0.005, 1.0], [1.0, 20.0]))
        if not result.success:
            raise ModelError(f"the knee fit did not converge: {result.message}")
        v_knee, order = (float(value) for value in result.x)
        if abs(slope_now - previous) < 1e-9:
            return slope_now, v_knee, order
    raise ModelError(f"the slope and the knee of the {what} did not settle")


def fit_output(voltage, current):
    """lambda from the flat part of one output's sweep, and the knee under it."""
    slope, v_knee, order = _fit_curve(voltage, current, FLAT, 0.6, knee, (0.1, 1.0), "output sweep")
    return {"lambda": slope, "v_knee": v_knee, "knee_order": order}


def fit_source_output(headroom, current):
    """src_lambda from the flat part of one sourcing output's sweep against VDD - V, and its ceiling."""
    slope, v_knee, order = _fit_curve(
        headroom, current, SOURCE_FLAT, SOURCE_HEADROOM, ceiling, (0.15, 1.5), "sourcing output sweep"
    )
    return {"src_lambda": slope, "src_v_knee": v_knee, "src_knee_order": order}


def fit_source(points, resistors, params):
    """src_ratio, src_slope and src_tc from the sourcing outputs at the fit points, in ln I with the core term
    and the ceiling divided out."""
    rows = []
    for point in points:
        x = log_ratio(point.code, resistors)
        core = core_current(params, x, point.temperature, point.supply) * source_factor(params, point.headrooms())
        for current, scale in zip(point.sources(), core):
            if current <= 0:
                raise ModelError(f"point {point.code} has a sourcing output that carries nothing")
            rows.append((1.0, x, point.temperature - 27, math.log(current / scale)))
    matrix = np.array(rows)
    if len(set(np.round(matrix[:, 1], 9))) < 2 or len(set(np.round(matrix[:, 2], 6))) < 2:
        raise ModelError("the sourcing outputs' fit needs at least two codes and two temperatures")
    (level, slope, tc), *_ = np.linalg.lstsq(matrix[:, :3], matrix[:, 3], rcond=None)
    return {"src_ratio": float(math.exp(level)), "src_slope": float(slope), "src_tc": float(tc)}


def fit_core(points, resistors, output):
    """i16, alpha, beta, the temperature terms and s from the fit points."""
    rows = []
    for point in points:
        x = log_ratio(point.code, resistors)
        factor = output_factor(output, point.voltages())
        for current, scale in zip(point.currents(), factor):
            rows.append((x, point.temperature, point.supply, current / scale))
    x, temperature, supply, current = (np.array(column) for column in zip(*rows))
    if len(set(np.round(x, 9))) < 3:
        raise ModelError("the fit needs at least three codes")
    if len(set(np.round(temperature, 6))) < 3:
        raise ModelError("the fit needs at least three temperatures")
    if len(set(np.round(supply, 6))) < 2:
        raise ModelError("the fit needs at least two supplies")
    names = ("i16", "alpha", "beta", "a1", "g", "a2", "s")

    def residual(values):
        params = dict(zip(names, values))
        params["i16"] = math.exp(values[0])
        return np.log(core_current(params, x, temperature, supply) / current)

    start = [math.log(np.median(current)), 1.7, 0.0, 0.0, 0.0, 0.0, 0.0]
    result = least_squares(residual, start, x_scale=[1, 1, 1, 1e-3, 1e-3, 1e-5, 1e-3], xtol=1e-14, ftol=1e-14)
    if not result.success:
        raise ModelError(f"the core fit did not converge: {result.message}")
    params = dict(zip(names, result.x))
    params["i16"] = math.exp(result.x[0])
    return params


def fit_supply_current(points, resistors, params):
    # Both kinds of output leave through their loads, so what stays is the
    # internal branches with the source cell's feed.
    shares = []
    for point in points:
        x = log_ratio(point.code, resistors)
        internal = point.supply_current() - point.currents().sum() - point.sources().sum()
        shares.append(internal * params["i16"] / core_current(params, x, point.temperature, point.supply))
    return float(np.mean(shares))


def select(points, plan_keys):
    chosen = {point.key(): point for point in points}
    missing = [key for key in plan_keys if key not in chosen]
    if missing:
        raise ModelError(f"no transistor point at code, temperature, supply {missing[0]}")
    return [chosen[key] for key in plan_keys]


def fit(points, resistors, sweep, source_sweep):
    output = fit_output(*sweep)
    fit_points = select(points, fit_keys())
    params = dict(resistors)
    params.update(output)
    params.update(fit_core(fit_points, resistors, output))
    params.update(fit_source_output(*source_sweep))
    params.update(fit_source(fit_points, resistors, params))
    params["idd"] = fit_supply_current(fit_points, resistors, params)
    return params


# noise parameters

def noise_parameters(spot_psd, band_power, low=NOISE_LOW, high=NOISE_HIGH, spot=NOISE_SPOT):
    """White level W and flicker F of W + F/f from a spot PSD and a band's power."""
    matrix = np.array([[1.0, 1.0 / spot], [high - low, math.log(high / low)]])
    white, flicker = np.linalg.solve(matrix, [spot_psd, band_power])
    if white < 0 or flicker < 0:
        raise ModelError("the spot PSD and the band power give a negative white or flicker level")
    return white, flicker


SHARE_LINE = re.compile(r"^share_(\w+)_(1k_pa|band_na) = (\S+)\s*$")


def noise_shares(path):
    """Shared and own (spot PSD, band power) from the noise bench's block shares."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise ModelError(f"cannot read {path}: {exc.strerror or exc}") from None
    shares = {}
    for number, line in enumerate(lines, 1):
        match = SHARE_LINE.match(line)
        if match:
            block, kind, value = match.groups()
            shares[(block, kind)] = _number(value, f"{path}:{number}")
    sums = {}
    for name, blocks in (("shared", SHARED_BLOCKS), ("own", OWN_BLOCKS)):
        missing = [f"share_{block}_{kind}" for block in blocks for kind in ("1k_pa", "band_na") if (block, kind) not in shares]
        if missing:
            raise ModelError(f"{path}: lacks {' '.join(missing)}")
        spot = sum((shares[(block, "1k_pa")] * 1e-12) ** 2 for block in blocks)
        band = sum((shares[(block, "band_na")] * 1e-9) ** 2 for block in blocks)
        sums[name] = (spot, band)
    return sums


_TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
_SUPPLY_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)


def noise_operating_point(folder):
    """Trim code, temperature and supply of one run of the noise bench."""
    folder = Path(folder)
    try:
        figures = read_sample(folder)
    except MeasureError as exc:
        raise ModelError(str(exc)) from None
    if "trim_code" not in figures:
        raise ModelError(f"{folder}: the noise run printed no trim_code")
    code = figures["trim_code"]
    if code != int(code) or not 0 <= code < len(CODES):
        raise ModelError(f"{folder}: trim_code {code:g} is no trim code")

    deck = folder / "run.sp"
    try:
        lines = deck.read_text().splitlines()
    except OSError as exc:
        raise ModelError(f"cannot read {deck}: {exc.strerror or exc}") from None
    temperatures = {_number(match[1], deck) for match in map(_TEMP_LINE.match, lines) if match}
    supplies = {_number(match[1], deck) for match in map(_SUPPLY_LINE.match, lines) if match}
    if len(temperatures) != 1 or len(supplies) != 1:
        raise ModelError(f"{deck}: needs one .temp and one value of .param vdd")
    return int(code), temperatures.pop(), supplies.pop()


def noise_defaults(noise, params):
    """Noise parameters from a noise bench run (its folder or its post.log), for the fit in params.

    i_noise is the model's core current at the run's trim code, temperature
    and supply, so the densities hold at the current they were taken at.
    """
    noise = Path(noise)
    folder, post = (noise, noise / "post.log") if noise.is_dir() else (noise.parent, noise)
    sums = noise_shares(post)
    chosen = {}
    chosen["shared_white"], chosen["shared_flicker"] = noise_parameters(*sums["shared"])
    chosen["own_white"], chosen["own_flicker"] = noise_parameters(*sums["own"])
    code, temperature, supply = noise_operating_point(folder)
    resistors = {name: params[name] for name in ("r_unit", "r_fixed", "r_on")}
    chosen["i_noise"] = float(core_current(params, log_ratio(code, resistors), temperature, supply))
    return chosen


# agreement

def agreement(transistor, model):
    """Worst difference in percent over the codes, and the code where it occurs."""
    transistor = {point.code: point for point in transistor}
    model = {point.code: point for point in model}
    if set(transistor) != set(model):
        raise ModelError("the transistor and model runs hold different codes")
    errors = {code: error_pct(transistor[code], model[code]) for code in sorted(transistor)}
    worst = max(errors, key=errors.get)
    return errors[worst], worst, errors


def error_pct(reference, candidate):
    """Largest difference of any output's current between two runs of one point, in percent."""
    return float(np.max(np.abs(candidate.currents() / reference.currents() - 1)) * 100)


def source_error_pct(reference, candidate):
    """Largest difference of any sourcing output's current between two runs of one point, in percent."""
    return float(np.max(np.abs(candidate.sources() / reference.sources() - 1)) * 100)


SOURCE_GROUPS = ("codes", "range")


def source_agreement(transistor, model):
    """Worst sourcing output difference in percent over the 32 codes and the 1 uA range points, and its point.

    The point is (code, range_high), and every point's error is returned too.
    """
    def chosen(points):
        return {(point.code, point.range_high): point for point in points if point.group in SOURCE_GROUPS}

    transistor, model = chosen(transistor), chosen(model)
    if set(transistor) != set(model):
        raise ModelError("the transistor and model runs hold different sourcing points")
    if not any(range_high for _, range_high in transistor) or all(range_high for _, range_high in transistor):
        raise ModelError("the sourcing comparison needs points in both ranges")
    errors = {key: source_error_pct(transistor[key], model[key]) for key in sorted(transistor)}
    worst = max(errors, key=errors.get)
    return errors[worst], worst, errors


def supply_agreement(transistor, model):
    """Largest difference of the supply current over the 32 codes, in percent."""
    pairs = agreement_pairs(transistor, model, "codes")
    return max(abs(candidate.supply_current() / reference.supply_current() - 1) * 100 for reference, candidate in pairs)


def agreement_pairs(transistor, model, group):
    transistor = {point.code: point for point in transistor if point.group == group}
    model = {point.code: point for point in model if point.group == group}
    if not transistor or set(transistor) != set(model):
        raise ModelError(f"the transistor and model runs hold different {group} points")
    return [(transistor[code], model[code]) for code in sorted(transistor)]


# decks

def fit_keys():
    keys = [(code, 27.0, 1.8, 0) for code in FIT_CODES]
    keys += [(code, temperature, 1.8, 0) for code in TEMPERATURE_CODES for temperature in TEMPERATURES]
    keys += [(16, 27.0, supply, 0) for supply in SUPPLIES]
    unique = []
    for key in keys:
        if key not in unique:
            unique.append(key)
    return unique


def plan(corner_temperature, corner_supply):
    """Every operating point: all codes at the corner, a few in the 1 uA range, then the other fit points."""
    points = [("codes", code, corner_temperature, corner_supply, 0) for code in CODES]
    points += [("range", code, corner_temperature, corner_supply, 1) for code in RANGE_CODES]
    seen = {(code, round(corner_temperature, 6), round(corner_supply, 6), 0) for code in CODES}
    for key in fit_keys():
        if key not in seen:
            points.append(("fit", *key))
            seen.add(key)
    return points


def _operating_points(points):
    lines = []
    for group, code, temperature, supply, range_high in points:
        lines += [
            f"alterparam code = {code}",
            f"alterparam range = {range_high}",
            "reset",
            f"option temp = {temperature:g}",
            f"alter vdd dc = {supply:g}",
            "op",
            f"echo point {group} {code} {temperature:g} {supply:g} {range_high} $curplot",
            "print " + " ".join(PRINTED),
        ]
    return lines


def transistor_deck(header, netlist, points, corner_temperature, corner_supply):
    sweeps = " ".join(f"{start:g} {stop:g} {step:g}" for start, stop, step in SWEEP)
    lines = [
        "* Rolvane model bench, transistors",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        f".param vdd={corner_supply:g}",
        "Vdd vdd 0 dc {vdd}",
        ".control",
        *_operating_points(points),
        "",
        "alterparam code = 16",
        "alterparam range = 0",
        "reset",
        f"option temp = {corner_temperature:g}",
        f"alter vdd dc = {corner_supply:g}",
    ]
    names = []
    for number, (start, stop, step) in enumerate(SWEEP):
        lines += [
            f"dc vcm {start:g} {stop:g} {step:g}",
            f"let vout1 = v(out1)",
            f"let iout1 = -i(vsense1)",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata output_sweep_{number} vout1 iout1",
        ]
        names.append(f"output_sweep_{number}")

    # The limits are taken as variables while the operating point is the
    # current plot, because each sweep makes its own plot current. Vcmp
    # rides on the sinks' common mode, so its value is an offset from VCM.
    source_names = []
    lines += ["op", "let pair_vsg = v(src1) - v(vcmp)"]
    for number, (first, last, step) in enumerate(SOURCE_SWEEP):
        lines += [
            f"let source_start_{number} = v(vdd) - pair_vsg - {first:g} - v(vcm)",
            f"let source_stop_{number} = v(vdd) - pair_vsg - {last:g} + {step * 1e-3:g} - v(vcm)",
            f"set source_start_{number} = $&source_start_{number} source_stop_{number} = $&source_stop_{number}",
        ]
    for number, (first, last, step) in enumerate(SOURCE_SWEEP):
        lines += [
            f"dc vcmp $source_start_{number} $source_stop_{number} {step:g}",
            "let headroom1 = v(vdd) - v(src1)",
            "let isource1 = i(vsource1)",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata source_sweep_{number} headroom1 isource1",
        ]
        source_names.append(f"source_sweep_{number}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names, source_names


def units_deck(header, corner_supply, devices):
    def instance(name, nodes, model, params):
        return f"{name} {nodes} {model} " + " ".join(f"{key}={value}" for key, value in params.items())

    fingers = [
        instance(f"Xswitch_{number}", "switch gate 0 0", model, params)
        for number, (model, params) in enumerate(devices["switch"], 1)
    ]
    return "\n".join(
        [
            "* Rolvane model bench, trim resistor units and switch",
            f".include {header}",
            f"Iunit 0 unit {RS_CURRENT:g}",
            instance("Xunit", "unit 0 0", *devices["unit"]),
            f"Ifixed 0 fixed {RS_CURRENT:g}",
            instance("Xfixed", "fixed 0 0", *devices["fixed"]),
            f"Iswitch 0 switch {RS_CURRENT:g}",
            f"Vgate gate 0 {corner_supply:g}",
            *fingers,
            ".control",
            "op",
            "print v(unit) v(fixed) v(switch)",
            ".endc",
            ".end",
            "",
        ]
    )


MODEL_PARAMETERS = (
    "r_unit", "r_fixed", "r_on", "i16", "alpha", "beta", "a1", "g", "a2", "s",
    "lambda", "v_knee", "knee_order", "src_ratio", "src_slope", "src_tc", "src_lambda", "src_v_knee",
    "src_knee_order", "idd",
)


def model_card(params):
    """The model line, with the fitted parameters, or with none for the defaults in the source."""
    if params is None:
        return ".model rolvane_model rolvane"
    return ".model rolvane_model rolvane " + " ".join(f"{name}={params[name]:.10g}" for name in MODEL_PARAMETERS)


def _model_lines(header, params):
    # The model's subcircuit comes before the harness, which brings the
    # transistor top level again, and ngspice keeps the first definition.
    ports = "OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 T0 T1 T2 T3 T4 VDD VSS SRC1 SRC2 SRC3 SRC4 RANGE"
    return [
        f".include {header}",
        model_card(params),
        f".subckt rolvane {ports}",
        f"Nmodel {ports} rolvane_model",
        ".ends rolvane",
        f".include {ROOT / 'benches' / 'harness.spice'}",
    ]


def model_deck(header, params, points, corner_supply):
    lines = [
        "* Rolvane model bench, Verilog-A model",
        *_model_lines(header, params),
        f".param vdd={corner_supply:g}",
        "Vdd vdd 0 dc {vdd}",
        ".control",
        *_operating_points(points),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


NOISE_FIGURES = ("trim_code", "iout_ua", "noise_frequency", "model_1k_pa", "model_band_na")


def noise_deck(header, params, corner_supply):
    """Output 1's noise on the model, trimmed, as the noise bench takes it on the transistors."""
    lines = [
        "* Rolvane model bench, output noise of the Verilog-A model",
        *_model_lines(header, params),
        f".include {ROOT / 'benches' / 'trim_search.spice'}",
        f".param vdd={corner_supply:g}",
        "Vdd vdd 0 dc {vdd} ac 1",
        "Hnoise1 noise1 0 vsense1 1",
        ".control",
        "op",
        "if -i(vsense1) < 1u",
        "  echo Error: the operating point is the zero-current state",
        "end",
        "let iout_ua = -i(vsense1) * 1e6",
        "print iout_ua",
        "",
        "* density at 1 kHz one plot back, then the band's total",
        "noise v(noise1) vdd dec 1 1k 2k 1",
        "setplot previous",
        "let noise_frequency = frequency",
        "let model_1k_pa = onoise_spectrum * 1e12",
        "print noise_frequency model_1k_pa",
        f"noise v(noise1) vdd dec 10 {NOISE_LOW:g} {NOISE_HIGH:g} 1",
        "let model_band_na = onoise_total * 1e9",
        "print model_band_na",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_noise_log(path):
    """The figures of the model's noise deck, refused if one is missing or taken off 1 kHz."""
    figures = {}
    for number, line in enumerate(check_log(path), 1):
        match = VALUE_LINE.match(line)
        if match and match.group(1) in NOISE_FIGURES:
            if match.group(1) in figures:
                raise ModelError(f"{path}:{number}: {match.group(1)} printed twice")
            figures[match.group(1)] = _number(match.group(2), f"{path}:{number}")
    missing = [name for name in NOISE_FIGURES if name not in figures]
    if missing:
        raise ModelError(f"{path}: lacks {' '.join(missing)}")
    if not math.isclose(figures["noise_frequency"], NOISE_SPOT, rel_tol=1e-6):
        raise ModelError(f"{path}: the spot density is taken at {figures['noise_frequency']:g} Hz")
    if figures["model_1k_pa"] <= 0 or figures["model_band_na"] <= 0:
        raise ModelError(f"{path}: the model gives no noise")
    return figures


# noise at fixed codes

NOISE_CODES = (0, 15, 31)


def _code_noise_lines(codes, band, per_device):
    # A noise run leaves its integrated plot current, so the density is one
    # plot back. The per-device summaries are printed before any let, which
    # would add a vector to the plot.
    lines = []
    for code in codes:
        lines += [
            f"alterparam code = {code}",
            "reset",
            "op",
            "if -i(vsense1) < 1u",
            "  echo Error: the operating point is the zero-current state",
            "end",
            f"let code{code}_iout_ua = -i(vsense1) * 1e6",
            f"print code{code}_iout_ua",
            "noise v(noise1) vdd dec 1 1k 2k 1",
            "setplot previous",
        ]
        if per_device:
            lines.append(f"print all > noise_1k_code{code}")
        lines += [
            f"let code{code}_frequency = frequency",
            f"let code{code}_1k_pa = onoise_spectrum * 1e12",
            f"print code{code}_frequency code{code}_1k_pa",
        ]
        if band:
            lines.append(f"noise v(noise1) vdd dec 10 {NOISE_LOW:g} {NOISE_HIGH:g} 1")
            if per_device:
                lines.append(f"print all > noise_band_code{code}")
            lines += [f"let code{code}_band_na = onoise_total * 1e9", f"print code{code}_band_na"]
    return lines


def code_noise_deck(header, codes, corner_supply, netlist=None, params=None, band=False, per_device=False):
    """Output 1's noise at fixed codes, on the transistors when a netlist is given, else on the model."""
    if netlist is None:
        title = "* Rolvane model bench, output noise of the Verilog-A model at fixed codes"
        body = _model_lines(header, params)
    else:
        title = "* Rolvane model bench, output noise of the transistors at fixed codes"
        body = [f".include {header}", f".include {netlist}", f".include {ROOT / 'benches' / 'harness.spice'}"]
    lines = [
        title,
        *body,
        f".param vdd={corner_supply:g}",
        "Vdd vdd 0 dc {vdd} ac 1",
        "Hnoise1 noise1 0 vsense1 1",
        ".control",
        *_code_noise_lines(codes, band, per_device),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_code_noise(path, codes, band=False, prefix=""):
    """Each code's output current and noise from a fixed-code noise deck's log (prefix src_ for SRC1's)."""
    kinds = ["iout_ua", "frequency", "1k_pa"] + (["band_na"] if band else [])
    wanted = {f"code{code}_{prefix}{kind}": (code, kind) for code in codes for kind in kinds}
    found = {code: {} for code in codes}
    for number, line in enumerate(check_log(path), 1):
        match = VALUE_LINE.match(line)
        if match and match.group(1) in wanted:
            code, kind = wanted[match.group(1)]
            if kind in found[code]:
                raise ModelError(f"{path}:{number}: {match.group(1)} printed twice")
            found[code][kind] = _number(match.group(2), f"{path}:{number}")
    missing = [name for name, (code, kind) in wanted.items() if kind not in found[code]]
    if missing:
        raise ModelError(f"{path}: lacks {' '.join(missing)}")
    for code, figures in found.items():
        if not math.isclose(figures.pop("frequency"), NOISE_SPOT, rel_tol=1e-6):
            raise ModelError(f"{path}: the density of code {code} is not taken at 1 kHz")
        if any(value <= 0 for value in figures.values()):
            raise ModelError(f"{path}: code {code} gives no current or no noise")
    return found


def code_noise_groups(folder, codes, netlist, band=False):
    """Shared and own noise of output 1 at each code, from the transistors' per-device summaries."""
    array = functools.cache(lambda: ArrayNetlist(netlist))
    reference = functools.cache(lambda: ReferenceNetlist(netlist))
    runs = [("1k_pa", "noise_1k_code{}", spot_noise, 1e12)]
    if band:
        runs.append(("band_na", "noise_band_code{}", band_noise, 1e9))
    groups = {}
    try:
        for code in codes:
            groups[code] = {}
            for kind, name, reader, scale in runs:
                path = Path(folder) / name.format(code)
                total, devices = reader(path)
                blocks = block_noise(devices, total, 1, path, array, reference)
                for part, members in (("shared", SHARED_BLOCKS), ("own", OWN_BLOCKS)):
                    groups[code][f"{part}_{kind}"] = math.hypot(*(blocks[block] for block in members)) * scale
    except MeasureError as exc:
        raise ModelError(str(exc)) from None
    return groups


# noise of sourcing output 1 at fixed codes

def source_noise_deck(header, netlist, codes, corner_supply):
    """SRC1's noise on the transistors at fixed codes in the 5 uA range, with per-device summaries."""
    lines = [
        "* Rolvane model bench, noise of sourcing output 1 of the transistors at fixed codes",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        f".param vdd={corner_supply:g}",
        "Vdd vdd 0 dc {vdd} ac 1",
        "Hsource1 source1 0 vsource1 1",
        ".control",
    ]
    for code in codes:
        lines += [
            f"alterparam code = {code}",
            "alterparam range = 0",
            "reset",
            "op",
            "if i(vsource1) < 1u",
            "  echo Error: the operating point is the zero-current state",
            "end",
            f"let code{code}_src_iout_ua = i(vsource1) * 1e6",
            f"print code{code}_src_iout_ua",
            "noise v(source1) vdd dec 1 1k 2k 1",
            "setplot previous",
            f"print all > source_1k_code{code}",
            f"let code{code}_src_frequency = frequency",
            f"let code{code}_src_1k_pa = onoise_spectrum * 1e12",
            f"print code{code}_src_frequency code{code}_src_1k_pa",
            f"noise v(source1) vdd dec 10 {NOISE_LOW:g} {NOISE_HIGH:g} 1",
            f"print all > source_band_code{code}",
            f"let code{code}_src_band_na = onoise_total * 1e9",
            f"print code{code}_src_band_na",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def source_block(path):
    """shared for the generator's devices outside the source cell, own for the cell's, rest for the testbench."""
    if not path.startswith("xdut."):
        return "rest"
    return "own" if path.startswith("xdut.xsource.") else "shared"


def source_noise_groups(folder, codes):
    """Shared and own noise of SRC1 at each code, at 1 kHz (pA/rtHz) and over the band (nA rms)."""
    groups = {}
    try:
        for code in codes:
            groups[code] = {}
            for kind, name, reader, scale in (
                ("1k_pa", "source_1k_code{}", spot_noise, 1e12),
                ("band_na", "source_band_code{}", band_noise, 1e9),
            ):
                path = Path(folder) / name.format(code)
                total, devices = reader(path)
                powers = {"shared": 0.0, "own": 0.0, "rest": 0.0}
                for device, amplitude in devices.items():
                    powers[source_block(device)] += amplitude * amplitude
                if not math.isclose(math.sqrt(sum(powers.values())), total, rel_tol=1e-3):
                    raise ModelError(f"{path}: the groups add up to {math.sqrt(sum(powers.values())):.6g} against {total:.6g}")
                if powers["own"] <= 0 or powers["shared"] <= 0:
                    raise ModelError(f"{path}: SRC1 has no noise from the source cell or from the generator's core")
                for part in ("shared", "own"):
                    groups[code][f"src_{part}_{kind}"] = math.sqrt(powers[part]) * scale
    except MeasureError as exc:
        raise ModelError(str(exc)) from None
    return groups


def code_noise_agreement(transistor, model):
    """Worst difference of the 1 kHz density in percent, its code, and every code's difference."""
    if set(transistor) != set(model):
        raise ModelError("the transistor and model noise runs hold different codes")
    errors = {code: abs(model[code]["1k_pa"] / transistor[code]["1k_pa"] - 1) * 100 for code in sorted(transistor)}
    worst = max(errors, key=errors.get)
    return errors[worst], worst, errors


# noise exponents

NOISE_GROUPS = ("shared", "own")
NOISE_EXPONENTS = tuple(f"{group}_{kind}_exponent" for group in NOISE_GROUPS for kind in ("white", "flicker"))


def group_noise(white, flicker, ratio, white_exponent, flicker_exponent, low=NOISE_LOW, high=NOISE_HIGH, spot=NOISE_SPOT):
    """Spot PSD and band power of one group whose levels go as ratio**(2 * exponent)."""
    ratio = np.asarray(ratio, dtype=float)
    white = white * ratio ** (2 * white_exponent)
    flicker = flicker * ratio ** (2 * flicker_exponent)
    return white + flicker / spot, white * (high - low) + flicker * math.log(high / low)


def fit_noise_exponents(white, flicker, ratios, spots, bands):
    """White and flicker exponents of one group from its spot PSD and band power at several core currents.

    The levels stay those of i_noise. Both figures of every code are fitted in
    log, so the 1 kHz density and the band weigh alike.
    """
    ratios, spots, bands = (np.asarray(values, dtype=float) for values in (ratios, spots, bands))
    if len(set(np.round(np.log(ratios), 6))) < 2:
        raise ModelError("the noise exponents need at least two core currents")
    if min(ratios.min(), spots.min(), bands.min(), white, flicker) <= 0:
        raise ModelError("a current, a noise figure or a level for the noise exponents is not positive")

    def residual(values):
        spot, band = group_noise(white, flicker, ratios, *values)
        return np.concatenate([np.log(spot / spots), np.log(band / bands)])

    result = least_squares(residual, [0.5, 1.0], xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ModelError(f"the noise exponent fit did not converge: {result.message}")
    return tuple(float(value) for value in result.x)


def finished_run(log, what):
    """Figures of a bench run that finished, whatever rows it missed; a run whose log holds an error is void."""
    try:
        figures, errors = read_log(log, strict=False)
    except MeasureError as exc:
        raise ModelError(str(exc)) from None
    if errors:
        raise ModelError(f"{what} is void:\n  " + "\n  ".join(errors))
    return figures


def _code_group_figures(folder, codes, prefix, also=(), what="a noise figure"):
    """A noise_codes run's figures and, for each code, its shared and own figures named with prefix."""
    log = Path(folder) / "command.log"
    figures = finished_run(log, "the fixed-code noise run")
    kinds = [f"{prefix}{group}_{kind}" for group in NOISE_GROUPS for kind in ("1k_pa", "band_na")]
    names = list(also) + [f"code{code}_{kind}" for code in codes for kind in kinds]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{log}: lacks {' '.join(missing)}")
    shares = {code: {kind: figures[f"code{code}_{kind}"] for kind in kinds} for code in codes}
    if any(value <= 0 for code in codes for value in shares[code].values()):
        raise ModelError(f"{log}: {what} is not positive")
    return figures, shares


def read_code_shares(folder, codes=NOISE_CODES):
    """Temperature, supply and each code's group figures from a noise_codes bench run."""
    figures, shares = _code_group_figures(folder, codes, "", also=("temperature", "supply"))
    return figures["temperature"], figures["supply"], shares


def noise_exponents(folder, params):
    """The four exponents, for the levels and i_noise in params, from a noise_codes bench run."""
    temperature, supply, shares = read_code_shares(folder)
    resistors = {name: params[name] for name in ("r_unit", "r_fixed", "r_on")}
    codes = sorted(shares)
    ratios = [
        float(core_current(params, log_ratio(code, resistors), temperature, supply)) / params["i_noise"] for code in codes
    ]
    chosen = {}
    for group in NOISE_GROUPS:
        spots = [(shares[code][f"{group}_1k_pa"] * 1e-12) ** 2 for code in codes]
        bands = [(shares[code][f"{group}_band_na"] * 1e-9) ** 2 for code in codes]
        white, flicker = fit_noise_exponents(params[f"{group}_white"], params[f"{group}_flicker"], ratios, spots, bands)
        chosen[f"{group}_white_exponent"] = white
        chosen[f"{group}_flicker_exponent"] = flicker
    return chosen


SOURCE_NOISE = ("src_shared", "src_own_white", "src_own_flicker", "src_own_white_exponent", "src_own_flicker_exponent")


def read_source_shares(folder, codes=NOISE_CODES):
    """Each code's SRC1 shared and own figures from a noise_codes bench run."""
    return _code_group_figures(folder, codes, "src_", what="a noise figure of SRC1")[1]


def source_noise(folder, params):
    """SRC noise parameters from a noise_codes bench run, for the sinks' noise parameters in params.

    src_shared is the amplitude of the sinks' shared source that SRC1's core
    share matches, one value in log over both figures at every code. The own
    group's levels and exponents are fitted together in log to its six figures.
    """
    temperature, supply, _ = read_code_shares(folder)
    shares = read_source_shares(folder)
    resistors = {name: params[name] for name in ("r_unit", "r_fixed", "r_on")}
    codes = sorted(shares)
    ratios = np.array(
        [float(core_current(params, log_ratio(code, resistors), temperature, supply)) / params["i_noise"] for code in codes]
    )

    def measured(group):
        spots = np.array([(shares[code][f"src_{group}_1k_pa"] * 1e-12) ** 2 for code in codes])
        bands = np.array([(shares[code][f"src_{group}_band_na"] * 1e-9) ** 2 for code in codes])
        return spots, bands

    # shared: the sinks' shared group at each code
    sink_spot, sink_band = group_noise(
        params["shared_white"], params["shared_flicker"], ratios,
        params["shared_white_exponent"], params["shared_flicker_exponent"],
    )
    spots, bands = measured("shared")
    gain = math.exp(0.5 * np.mean(np.log(np.concatenate([spots / sink_spot, bands / sink_band]))))

    # own: levels at i_noise and exponents
    spots, bands = measured("own")
    middle = int(np.argmin(np.abs(np.log(ratios))))
    try:
        white, flicker = noise_parameters(spots[middle], bands[middle])
    except ModelError:
        white, flicker = spots[middle] / 2, spots[middle] * NOISE_SPOT / 2
    white, flicker = max(white, spots[middle] * 1e-3), max(flicker, spots[middle] * NOISE_SPOT * 1e-3)

    def residual(values):
        spot, band = group_noise(math.exp(values[0]), math.exp(values[1]), ratios, values[2], values[3])
        return np.concatenate([np.log(spot / spots), np.log(band / bands)])

    result = least_squares(residual, [math.log(white), math.log(flicker), 0.5, 1.0], xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ModelError(f"the SRC noise fit did not converge: {result.message}")
    return {
        "src_shared": float(gain),
        "src_own_white": float(math.exp(result.x[0])),
        "src_own_flicker": float(math.exp(result.x[1])),
        "src_own_white_exponent": float(result.x[2]),
        "src_own_flicker_exponent": float(result.x[3]),
    }


# bench

def spiceinit(osdi):
    return "\n".join(
        [
            "set num_threads=1",
            "set ng_nomodcheck",
            "set norefvalue",
            "set numdgt=10",
            "set ngbehavior=hsa",
            f"osdi {osdi}",
            "",
        ]
    )


def characterise(osdi, extra=()):
    """Run the transistors at the corner of the SIGNOFF_ environment and fit the model.

    Returns the run folder, the corner's supply, the transistor points and
    the fitted parameters. Extra points (group, code, temperature, supply)
    are run on the transistors too, and never fitted.
    """
    folder = Path(simulate.environment("SIGNOFF_DIR"))
    header = simulate.environment("SIGNOFF_HEADER")
    netlist = simulate.environment("SIGNOFF_NETLIST")
    temperature = _number(simulate.environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    supply = _number(simulate.environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    osdi = Path(osdi).resolve()
    if not osdi.is_file():
        raise ModelError(f"{osdi} is missing (make model)")
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    points = plan(temperature, supply) + list(extra)

    # transistors
    (folder / "units.sp").write_text(units_deck(header, supply, trim_devices()))
    simulate.run(folder / "units.sp", folder / "units.log")
    resistors = read_resistors(folder / "units.log")

    deck, sweeps, source_sweeps = transistor_deck(header, netlist, points, temperature, supply)
    (folder / "transistors.sp").write_text(deck)
    simulate.run(folder / "transistors.sp", folder / "transistors.log")
    transistor = read_points(folder / "transistors.log")
    if len(transistor) != len(points):
        raise ModelError(f"transistors.log holds {len(transistor)} points against {len(points)} planned")
    voltage, current = zip(*(read_sweep(folder / name) for name in sweeps))
    sweep = (np.concatenate(voltage), np.concatenate(current))
    headroom, source = zip(*(read_sweep(folder / name, ("headroom1", "isource1")) for name in source_sweeps))
    source_sweep = (np.concatenate(headroom), np.concatenate(source))

    # fit
    params = fit(transistor, resistors, sweep, source_sweep)
    (folder / "fit.json").write_text(json.dumps(params, indent=2) + "\n")
    return folder, header, supply, points, transistor, params


def run_model(folder, header, params, points, supply, name="model"):
    """The model at the given points, in the same harness as the transistors."""
    (folder / f"{name}.sp").write_text(model_deck(header, params, points, supply))
    simulate.run(folder / f"{name}.sp", folder / f"{name}.log")
    model = read_points(folder / f"{name}.log")
    if len(model) != len(points):
        raise ModelError(f"{name}.log holds {len(model)} points against {len(points)} planned")
    return model


def compile_model(source, folder):
    """The Verilog-A source compiled into the run folder, so the run simulates exactly that source."""
    osdi = Path(folder) / "rolvane.osdi"
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    except OSError as exc:
        raise ModelError(f"openvaf did not start: {exc.strerror or exc}") from None
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {source}:\n{result.stdout}{result.stderr}")
    return osdi


def code_agreement(transistor, model):
    """Worst error over the 32-code group of two runs, its code, and every code's error."""
    return agreement(
        [point for point in transistor if point.group == "codes"],
        [point for point in model if point.group == "codes"],
    )


def bench(source):
    osdi = compile_model(source, simulate.environment("SIGNOFF_DIR"))
    folder, header, supply, points, transistor, params = characterise(osdi)
    model = run_model(folder, header, params, points, supply)

    # The source's own defaults, with nothing on the model card, at the same codes.
    codes = [point for point in points if point[0] in SOURCE_GROUPS]
    shipped = run_model(folder, header, None, codes, supply, name="defaults")

    # agreement
    err_pct, err_code, errors = code_agreement(transistor, model)
    defaults_pct, defaults_code, defaults_errors = code_agreement(transistor, shipped)
    fit_pct, _ = agreement_at(transistor, model, fit_keys())
    src_pct, src_point, src_errors = source_agreement(transistor, model)
    src_fit_pct = max(
        source_error_pct(reference, candidate)
        for reference, candidate in zip(select(transistor, fit_keys()), select(model, fit_keys()))
    )
    defaults_src_pct, defaults_src_point, _ = source_agreement(transistor, shipped)
    supply_pct = supply_agreement(transistor, model)
    fitted = {point.code: point for point in model if point.group == "codes"}
    defaults = {point.code: point for point in shipped if point.group == "codes"}
    with open(folder / "agreement.txt", "w") as table:
        table.write("code transistor_ua model_ua err_pct defaults_ua defaults_err_pct\n")
        for point in transistor:
            if point.group != "codes":
                continue
            table.write(
                f"{point.code} {point.currents().mean() * 1e6:.6f} "
                f"{fitted[point.code].currents().mean() * 1e6:.6f} {errors[point.code]:.4f} "
                f"{defaults[point.code].currents().mean() * 1e6:.6f} {defaults_errors[point.code]:.4f}\n"
            )
    fitted_sources = {(point.code, point.range_high): point for point in model if point.group in SOURCE_GROUPS}
    with open(folder / "source_agreement.txt", "w") as table:
        table.write("code range transistor_ua model_ua err_pct\n")
        for point in transistor:
            if point.group not in SOURCE_GROUPS:
                continue
            key = (point.code, point.range_high)
            table.write(
                f"{point.code} {point.range_high} {point.sources().mean() * 1e6:.6f} "
                f"{fitted_sources[key].sources().mean() * 1e6:.6f} {src_errors[key]:.4f}\n"
            )
    print(f"err_pct = {err_pct:.4f}")
    print(f"err_code = {err_code}")
    print(f"fit_err_pct = {fit_pct:.4f}")
    print(f"defaults_err_pct = {defaults_pct:.4f}")
    print(f"defaults_err_code = {defaults_code}")
    print(f"src_err_pct = {src_pct:.4f}")
    print(f"src_err_code = {src_point[0]}")
    print(f"src_err_range = {src_point[1]}")
    print(f"src_fit_err_pct = {src_fit_pct:.4f}")
    print(f"defaults_src_err_pct = {defaults_src_pct:.4f}")
    print(f"supply_err_pct = {supply_pct:.4f}")


def noise_bench(source):
    """The model fitted at the corner, with the source's noise defaults, through the noise bench's method,
    then at the fixed codes."""
    osdi = compile_model(source, simulate.environment("SIGNOFF_DIR"))
    folder, header, supply, _, _, params = characterise(osdi)
    (folder / "noise.sp").write_text(noise_deck(header, params, supply))
    simulate.run(folder / "noise.sp", folder / "noise.log")
    figures = read_noise_log(folder / "noise.log")
    deck = code_noise_deck(header, NOISE_CODES, supply, params=params, band=True)
    codes = run_code_noise(folder, "noise_codes", deck, NOISE_CODES, band=True)
    print(f"trim_code = {int(figures['trim_code'])}")
    print(f"iout_ua = {figures['iout_ua']:.5f}")
    print(f"model_1k_pa = {figures['model_1k_pa']:.5f}")
    print(f"model_band_na = {figures['model_band_na']:.6f}")
    for code in NOISE_CODES:
        print(f"code{code}_model_1k_pa = {codes[code]['1k_pa']:.5f}")
        print(f"code{code}_model_band_na = {codes[code]['band_na']:.6f}")


def _corner():
    folder = Path(simulate.environment("SIGNOFF_DIR"))
    header = simulate.environment("SIGNOFF_HEADER")
    netlist = simulate.environment("SIGNOFF_NETLIST")
    temperature = _number(simulate.environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    supply = _number(simulate.environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    return folder, header, netlist, temperature, supply


def run_code_noise(folder, name, deck, codes, band=False):
    (folder / f"{name}.sp").write_text(deck)
    simulate.run(folder / f"{name}.sp", folder / f"{name}.log")
    return read_code_noise(folder / f"{name}.log", codes, band)


def code_noise_bench(source):
    """Output 1's noise at 1 kHz at fixed codes, on the transistors and on the source's defaults."""
    folder, header, netlist, _, supply = _corner()
    osdi = compile_model(source, folder)
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    transistor = run_code_noise(
        folder, "transistor_codes", code_noise_deck(header, NOISE_CODES, supply, netlist=netlist), NOISE_CODES
    )
    model = run_code_noise(folder, "model_codes", code_noise_deck(header, NOISE_CODES, supply), NOISE_CODES)
    err_pct, err_code, errors = code_noise_agreement(transistor, model)

    with open(folder / "noise_codes.txt", "w") as table:
        table.write("code transistor_ua transistor_1k_pa model_ua model_1k_pa err_pct\n")
        for code in NOISE_CODES:
            table.write(
                f"{code} {transistor[code]['iout_ua']:.5f} {transistor[code]['1k_pa']:.5f} "
                f"{model[code]['iout_ua']:.5f} {model[code]['1k_pa']:.5f} {errors[code]:.3f}\n"
            )
    for code in NOISE_CODES:
        print(f"code{code}_transistor_1k_pa = {transistor[code]['1k_pa']:.5f}")
        print(f"code{code}_model_1k_pa = {model[code]['1k_pa']:.5f}")
    print(f"err_pct = {err_pct:.3f}")
    print(f"err_code = {err_code}")


def code_shares_bench():
    """Output 1's noise at fixed codes on the transistors, at 1 kHz and over the band, split into shared and own."""
    folder, header, netlist, temperature, supply = _corner()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    deck = code_noise_deck(header, NOISE_CODES, supply, netlist=netlist, band=True, per_device=True)
    totals = run_code_noise(folder, "transistor_codes", deck, NOISE_CODES, band=True)
    groups = code_noise_groups(folder, NOISE_CODES, netlist, band=True)

    # sourcing output 1 at the same codes
    (folder / "source_codes.sp").write_text(source_noise_deck(header, netlist, NOISE_CODES, supply))
    simulate.run(folder / "source_codes.sp", folder / "source_codes.log")
    sources = read_code_noise(folder / "source_codes.log", NOISE_CODES, band=True, prefix="src_")
    source_groups = source_noise_groups(folder, NOISE_CODES)

    print(f"temperature = {temperature:g}")
    print(f"supply = {supply:g}")
    for code in NOISE_CODES:
        for name, value in {**totals[code], **groups[code]}.items():
            print(f"code{code}_{name} = {value:.6g}")
        for name, value in {**sources[code], **source_groups[code]}.items():
            print(f"code{code}_{'' if name.startswith('src_') else 'src_'}{name} = {value:.6g}")


def agreement_at(transistor, model, keys):
    """Worst difference in percent at the given points, and where it occurs."""
    errors = {}
    for reference, candidate in zip(select(transistor, keys), select(model, keys)):
        errors[reference.key()] = error_pct(reference, candidate)
    worst = max(errors, key=errors.get)
    return errors[worst], worst


# model noise against the noise bench

CORNERS = ("tt", "ss_cold", "ff_hot")


@dataclass
class NoiseRow:
    corner: str
    transistor_code: int
    model_code: int
    transistor_1k: float
    model_1k: float
    transistor_band: float
    model_band: float

    def spot_pct(self):
        return (self.model_1k / self.transistor_1k - 1) * 100

    def band_pct(self):
        return (self.model_band / self.transistor_band - 1) * 100


def _figures(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{where}: lacks {' '.join(missing)}")
    if any(figures[name] <= 0 for name in names if name != "trim_code"):
        raise ModelError(f"{where}: a noise figure is not positive")
    return [figures[name] for name in names]


def noise_comparison(run, corners=CORNERS):
    """The noise bench (transistors) and the model_noise bench (model) of one run folder, corner by corner."""
    rows = []
    for corner in corners:
        folder = Path(run) / "spec" / "noise" / corner
        if not folder.is_dir():
            raise ModelError(f"{folder}: no such run folder")
        try:
            transistor = read_sample(folder)
        except MeasureError as exc:
            raise ModelError(str(exc)) from None
        model = finished_run(Path(run) / "spec" / "model_noise" / corner / "command.log", "the model's noise run")
        code, spot, band = _figures(transistor, ("trim_code", "out_1k_pa", "int_na"), folder)
        model_code, model_spot, model_band = _figures(
            model, ("trim_code", "model_1k_pa", "model_band_na"), f"model_noise at {corner}"
        )
        rows.append(NoiseRow(corner, int(code), int(model_code), spot, model_spot, band, model_band))
    return rows


def _percent(value):
    # Adding 0.0 turns a rounded -0.0 into 0.0.
    return f"{round(value, 1) + 0.0:+.1f}%"


def noise_table(rows):
    header = ["corner", "code", "1 kHz, transistors", "model", "difference", "band, transistors", "model", "difference"]
    body = []
    for row in rows:
        code = str(row.transistor_code)
        if row.model_code != row.transistor_code:
            code += f" (model {row.model_code})"
        body.append(
            [
                row.corner,
                code,
                f"{row.transistor_1k:.3f}",
                f"{row.model_1k:.3f}",
                _percent(row.spot_pct()),
                f"{row.transistor_band:.4f}",
                f"{row.model_band:.4f}",
                _percent(row.band_pct()),
            ]
        )
    return simple_table(header, body)


def code_noise_comparison(run, corners=CORNERS, codes=NOISE_CODES):
    """The noise_codes bench (transistors) and the model_noise bench (model) at the fixed codes, corner by corner."""
    rows = []
    for corner in corners:
        logs = [Path(run) / "spec" / bench / corner / "command.log" for bench in ("noise_codes", "model_noise")]
        transistor, model = (finished_run(log, f"{log.parent.parent.name} at {corner}") for log in logs)
        for code in codes:
            spot, band = _figures(transistor, (f"code{code}_1k_pa", f"code{code}_band_na"), logs[0])
            model_spot, model_band = _figures(model, (f"code{code}_model_1k_pa", f"code{code}_model_band_na"), logs[1])
            rows.append(NoiseRow(corner, code, code, spot, model_spot, band, model_band))
    return rows


# defaults in the Verilog-A source

def write_defaults(params, source):
    text = Path(source).read_text()
    for name, value in params.items():
        pattern = re.compile(rf"(parameter real {re.escape(name)} = )([^ ;]+)")
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value:.6g}", text)
        if count != 1:
            raise ModelError(f"{source}: {count} parameter lines for {name}")
    Path(source).write_text(text)


RUN_COMMENT = re.compile(r"^    // Defaults .*\n(?:    //.*\n)*", re.MULTILINE)


def write_run_comment(source, run, noise, codes=False):
    """Name the run that wrote the defaults in the comment above the parameters."""
    if noise and codes:
        sentence = (
            "Defaults written by python3 -m rolvane.model defaults from the fit, the noise bench "
            f"and the noise at codes {', '.join(map(str, NOISE_CODES[:-1]))} and {NOISE_CODES[-1]} of {run}."
        )
    elif noise:
        sentence = f"Defaults written by python3 -m rolvane.model defaults from the fit and the noise bench of {run}."
    else:
        sentence = (
            f"Defaults written by python3 -m rolvane.model defaults from the fit of {run}, "
            "with the noise defaults left as they were."
        )
    comment = "".join(f"    // {line}\n" for line in textwrap.wrap(sentence, 71))
    text = Path(source).read_text()
    text, count = RUN_COMMENT.subn(lambda _: comment, text)
    if count != 1:
        raise ModelError(f"{source}: {count} comments beginning '// Defaults'")
    Path(source).write_text(text)


def defaults(fit_path, source, run, noise=None, codes=None):
    # The fit must come from a model bench run that finished, whatever rows
    # that run missed, so its log beside fit.json is read as well.
    log = Path(fit_path).parent / "command.log"
    figures = finished_run(log, "the model bench run")
    if "err_pct" not in figures:
        raise ModelError(f"{log}: the model bench printed no err_pct")
    try:
        params = json.loads(Path(fit_path).read_text())
    except (OSError, ValueError) as exc:
        raise ModelError(f"cannot read {fit_path}: {exc}") from None
    missing = [name for name in MODEL_PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"{fit_path} lacks {' '.join(missing)}")
    chosen = {name: float(params[name]) for name in MODEL_PARAMETERS}
    if codes and not noise:
        raise ModelError("the noise exponents hold for the noise bench's levels, so --codes needs --noise")
    if noise:
        chosen.update(noise_defaults(noise, chosen))
    if codes:
        chosen.update(noise_exponents(codes, chosen))
        chosen.update(source_noise(codes, chosen))

    # Every input is read before the source is touched.
    write_defaults(chosen, source)
    write_run_comment(source, run, noise, bool(codes))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rolvane.model", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="fit at the corner in the SIGNOFF_ environment and compare")
    run.add_argument("--source", default=str(ROOT / "model" / "rolvane.va"))
    noise = commands.add_parser("noise-bench", help="fit at the corner, then the model's output noise")
    noise.add_argument("--source", default=str(ROOT / "model" / "rolvane.va"))
    codes = commands.add_parser("code-noise", help="the source's defaults against the transistors at fixed codes, 1 kHz")
    codes.add_argument("--source", default=str(ROOT / "model" / "rolvane.va"))
    commands.add_parser("code-shares", help="the transistors' shared and own noise at fixed codes")
    table = commands.add_parser("noise-table", help="model noise against the noise bench, from one run folder")
    table.add_argument("run")
    table.add_argument("--corners", default=",".join(CORNERS))
    write = commands.add_parser("defaults", help="write a fit's parameters as the model's defaults")
    write.add_argument("fit")
    write.add_argument("source")
    write.add_argument("--noise", help="the noise bench's run folder, or its post.log")
    write.add_argument("--codes", help="the noise_codes bench's run folder, for the noise exponents")
    write.add_argument("--run", required=True, help="the run that made the fit, named in the source's comment")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            bench(arguments.source)
        elif arguments.command == "noise-bench":
            noise_bench(arguments.source)
        elif arguments.command == "code-noise":
            code_noise_bench(arguments.source)
        elif arguments.command == "code-shares":
            code_shares_bench()
        elif arguments.command == "noise-table":
            corners = arguments.corners.split(",")
            print(noise_table(noise_comparison(arguments.run, corners)))
            print()
            print(noise_table(code_noise_comparison(arguments.run, corners)))
        else:
            defaults(arguments.fit, arguments.source, arguments.run, arguments.noise, arguments.codes)
    except SimulationError as exc:
        print(f"Error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
