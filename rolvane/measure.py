"""Figures from the files the Rolvane ngspice benches write."""

import argparse
import functools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# readers

@dataclass
class Table:
    path: Path
    names: list
    values: np.ndarray

    @property
    def scale(self):
        return self.values[:, 0]


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not a finite number")
    return value


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc.strerror or exc}") from None


def simple_table(header, body):
    """An RST simple table of text cells, each column as wide as its widest cell."""
    widths = [max(len(row[column]) for row in [header, *body]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in body]
    return "\n".join([*lines, rule])


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = [(number, line) for number, line in enumerate(_read_lines(path), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")

    names = lines[0][1].split()
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line holds numbers, not column names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in {' '.join(names)}")

    rows = []
    for number, line in lines[1:]:
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{where}: {len(fields)} fields against {len(names)} column names")
        rows.append([_number(field, where) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    return Table(path, names, np.array(rows))


_SUMMARY_LINE = re.compile(r"\s*([^\s=]+)\s*=\s*(\S+)\s*")


def read_summary(path):
    """Read the `name = value` lines of an ngspice `print all` dump."""
    values = {}
    for number, line in enumerate(_read_lines(path), 1):
        if not line.strip():
            continue
        where = f"{path}:{number}"
        match = _SUMMARY_LINE.fullmatch(line)
        if not match:
            raise MeasureError(f"{where}: cannot parse {line.strip()!r}")
        name = match[1].lower()
        if name in values:
            raise MeasureError(f"{where}: {name} appears twice")
        values[name] = _number(match[2], where)
    return values


# sweep helpers

def _ascending(scale, values, where):
    step = np.diff(scale)
    if np.all(step > 0):
        return scale, values
    if np.all(step < 0):
        return scale[::-1], values[::-1]
    raise MeasureError(f"{where}: the sweep is not monotonic")


def _covered(scale, point, where, what):
    # wrdata rounds the sweep ends, so we allow a hair of slack and clamp.
    slack = 1e-6 * (scale[-1] - scale[0])
    if not scale[0] - slack <= point <= scale[-1] + slack:
        raise MeasureError(
            f"{where}: the sweep runs from {scale[0]:g} to {scale[-1]:g} and does not reach {what} {point:g}"
        )
    return min(max(point, scale[0]), scale[-1])


def _window(scale, signal, low, high):
    inside = (scale > low) & (scale < high)
    return np.concatenate(([np.interp(low, scale, signal)], signal[inside], [np.interp(high, scale, signal)]))


def _spread_pct(window, reference_value, what):
    if reference_value == 0:
        raise MeasureError(f"{what} is zero at the reference point")
    return (window.max() - window.min()) / abs(reference_value) * 100


def rising_crossing(scale, signal, level):
    reached = np.flatnonzero(signal >= level)
    if reached.size == 0:
        raise MeasureError(f"never reaches {level:g}")
    first = reached[0]
    if first == 0:
        raise MeasureError(f"is already at {level:g} or above at the start of the sweep")
    before = first - 1
    fraction = (level - signal[before]) / (signal[first] - signal[before])
    return scale[before] + fraction * (scale[first] - scale[before])


# settling

def back_within(time, signal, reference, limit):
    """The instant after which signal stays within limit of reference, None if it never leaves.

    An edge in the last 10% of the samples' span means the span is too short.
    """
    deviation = signal - reference
    outside = np.flatnonzero(np.abs(deviation) > limit)
    if outside.size == 0:
        return None
    last = outside[-1]
    if last == len(signal) - 1:
        raise MeasureError("is still outside its band when the window ends")

    edge = math.copysign(limit, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    instant = time[last] + fraction * (time[last + 1] - time[last])
    if instant > time[0] + 0.9 * (time[-1] - time[0]):
        raise MeasureError(f"is still settling at {instant:g} s, in the last 10% of the run")
    return instant


def settle_instant(time, current, band):
    final = current[-1]
    if final == 0:
        raise MeasureError("ends at zero, so the band is empty")
    instant = back_within(time, current, final, band * abs(final))
    if instant is None:
        raise MeasureError("is inside the band from the first sample")
    return instant


def settle(table, start=0.0, band=0.01):
    time = table.scale
    if len(table.names) < 2:
        raise MeasureError(f"{table.path}: no output columns")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{table.path}: time runs backwards")
    if not 0 < band < 1:
        raise MeasureError(f"band {band:g} is outside 0 to 1")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"{table.path}: --start {start:g} s is outside the run")

    instants = []
    for index, name in enumerate(table.names[1:], 1):
        try:
            instants.append(settle_instant(time, table.values[:, index], band))
        except MeasureError as exc:
            raise MeasureError(f"{table.path}: {name} {exc}") from None

    latest = max(instants)
    if latest < start:
        raise MeasureError(f"{table.path}: every output settles before --start {start:g} s")
    return {"settle_ms": (latest - start) * 1e3}


def _named_files(args):
    """Each file of a command line with the figure name given for it."""
    if len(args.files) != len(args.names):
        raise MeasureError(f"{len(args.files)} files against {len(args.names)} figure names")
    return zip(args.files, args.names)


def settles(args):
    return {name: settle(read_table(path), args.start, args.band)["settle_ms"] for path, name in _named_files(args)}


# supply sweep

def spread(table, low, high, reference, name):
    where = str(table.path)
    if not low < high:
        raise MeasureError(f"--low {low:g} must be below --high {high:g}")
    if len(table.names) < 2:
        raise MeasureError(f"{where}: no output columns")
    scale, values = _ascending(table.scale, table.values, where)
    low = _covered(scale, low, where, "--low")
    high = _covered(scale, high, where, "--high")
    reference = _covered(scale, reference, where, "--reference")

    spreads = []
    for index, output in enumerate(table.names[1:], 1):
        current = values[:, index]
        window = _window(scale, current, low, high)
        at_reference = np.interp(reference, scale, current)
        spreads.append(_spread_pct(window, at_reference, f"{where}: {output}"))
    return {name: max(spreads)}


def spreads(args):
    figures = {}
    for path, name in _named_files(args):
        figures.update(spread(read_table(path), args.low, args.high, args.reference, name))
    return figures


# output compliance

_OUTPUT_COLUMN = re.compile(r"(vout|iout|vsrc|isrc)(\d+)", re.IGNORECASE)


def _output_columns(table, voltage="vout", current="iout"):
    found = {voltage: {}, current: {}}
    for index, name in enumerate(table.names[1:], 1):
        match = _OUTPUT_COLUMN.fullmatch(name)
        if match and match[1].lower() in found:
            found[match[1].lower()][int(match[2])] = index

    count = max([*found[voltage], *found[current]], default=0)
    if count == 0:
        raise MeasureError(f"{table.path}: no {voltage} or {current} columns in {' '.join(table.names)}")
    for output in range(1, count + 1):
        for kind in (voltage, current):
            if output not in found[kind]:
                raise MeasureError(f"{table.path}: no column {kind}{output}")
    return [(output, found[voltage][output], found[current][output]) for output in range(1, count + 1)]


def _compliance_spreads(table, columns, low, high, reference, voltage, limit=None):
    where = str(table.path)
    scale, values = _ascending(table.scale, table.values, where)

    spreads, vcm_lows, vcm_highs = [], [], []
    for output, vout_index, iout_index in columns:
        vout = values[:, vout_index]
        iout = values[:, iout_index]
        try:
            vcm_low = rising_crossing(scale, vout, low)
            vcm_high = rising_crossing(scale, vout, high)
            vcm_reference = rising_crossing(scale, vout, reference)
        except MeasureError as exc:
            raise MeasureError(f"{where}: {voltage}{output} {exc}") from None
        if limit is not None and vcm_high > limit:
            raise MeasureError(
                f"{where}: {voltage}{output} needs VCM = {vcm_high:.4g} V to reach {high:g} V, above the {limit:g} V limit"
            )

        window = _window(scale, iout, vcm_low, vcm_high)
        at_reference = np.interp(vcm_reference, scale, iout)
        spreads.append(_spread_pct(window, at_reference, f"{where}: current of {voltage}{output}"))
        vcm_lows.append(vcm_low)
        vcm_highs.append(vcm_high)
    return spreads, vcm_lows, vcm_highs


def compliance(table, low=0.4, high=1.3, reference=0.85, limit=1.95):
    if not low <= reference <= high or low == high:
        raise MeasureError(f"need --low < --high with --reference between them, got {low:g}, {high:g}, {reference:g}")
    columns = _output_columns(table)
    spreads, vcm_lows, vcm_highs = _compliance_spreads(table, columns, low, high, reference, "vout", limit)

    worst = int(np.argmax(spreads))
    return {
        "dev_pct": spreads[worst],
        "vcm_low_v": max(vcm_lows),
        "vcm_high_v": max(vcm_highs),
        "worst_output": columns[worst][0],
    }


def source_compliance(table, low=0.2, headroom=0.5):
    """Sourcing outputs from low to VDD - headroom, against their current midway."""
    where = str(table.path)
    if "vdd_v" not in table.names:
        raise MeasureError(f"{where}: no column vdd_v")
    supply = table.values[:, table.names.index("vdd_v")]
    if np.ptp(supply) > 1e-6:
        raise MeasureError(f"{where}: the supply moves during the sweep")
    high = supply[0] - headroom
    if not low < high:
        raise MeasureError(f"{where}: VDD - {headroom:g} V = {high:g} V is not above {low:g} V")
    columns = _output_columns(table, "vsrc", "isrc")
    spreads, _, _ = _compliance_spreads(table, columns, low, high, (low + high) / 2, "vsrc")

    worst = int(np.argmax(spreads))
    return {"src_dev_pct": spreads[worst], "src_high_v": high, "src_worst_output": columns[worst][0]}


# noise

def _sources(prefix):
    # Device totals only; lines with a part suffix are already inside the totals.
    return (
        re.compile(prefix + r"\.m\.(?P<path>.+)\.msky130_fd_pr__[a-z0-9_]+(?P<part>\.[a-z0-9_]+)?"),
        re.compile(prefix + r"_r\.(?P<path>.+)\.(?:rbody|rhead)(?P<part>_1overf|_thermal)?"),
        re.compile(prefix + r"_(?:r\.)?(?P<path>[^.].*?)(?P<part>_1overf|_thermal)?"),
    )


_SPOT_SOURCES = _sources("onoise")
_BAND_SOURCES = _sources("onoise_total")


def device_noise(summary, where="summary", band=False):
    """Noise of each device instance, its pieces added in power.

    A spot summary gives A/rtHz, a band summary A rms. Input-referred lines
    (inoise...) are copies of the output ones and are skipped.
    """
    patterns, total = (_BAND_SOURCES, "onoise_total") if band else (_SPOT_SOURCES, "onoise_spectrum")
    powers = {}
    for name, value in summary.items():
        if name in ("frequency", total) or name.startswith("inoise"):
            continue
        for pattern in patterns:
            match = pattern.fullmatch(name)
            if match:
                break
        else:
            raise MeasureError(f"{where}: unknown noise source {name}")
        if match["part"] is None:
            powers[match["path"]] = powers.get(match["path"], 0.0) + value * value
    return {path: math.sqrt(power) for path, power in powers.items()}


def _devices_with_total(path, band):
    summary = read_summary(path)
    total_name = "onoise_total" if band else "onoise_spectrum"
    if total_name not in summary:
        raise MeasureError(f"{path}: no {total_name} line")

    # A device sum that misses the total means a source was lost or counted twice.
    total = summary[total_name]
    devices = device_noise(summary, path, band)
    combined = math.sqrt(sum(amplitude * amplitude for amplitude in devices.values()))
    if not math.isclose(combined, total, rel_tol=0.01):
        raise MeasureError(f"{path}: the devices add up to {combined:.4g} against {total_name} {total:.4g}")
    return summary, total, devices


def spot_noise(path):
    summary, total, devices = _devices_with_total(path, band=False)
    if "frequency" not in summary:
        raise MeasureError(f"{path}: no frequency line")
    if not math.isclose(summary["frequency"], 1e3, rel_tol=1e-6):
        raise MeasureError(f"{path}: taken at {summary['frequency']:g} Hz, not 1 kHz")
    return total, devices


def band_noise(path):
    _, total, devices = _devices_with_total(path, band=True)
    return total, devices


# noise blocks

BLOCKS = ("reference", "mirror", "master", "output", "filter", "cascode_bias", "startup", "source", "rest")

# Every output sees the shared blocks' noise fully correlated, and only its
# own sink strings and cascode halves alone.
SHARED_BLOCKS = ("reference", "mirror", "master", "filter", "cascode_bias", "startup", "source")
OWN_BLOCKS = ("output",)

# The trim resistor is RS, so it counts with the reference core. IB's PMOS
# pair feeds only the cascode bias and counts there. The sourcing outputs'
# cell reaches a sink only through its load on VBP, VBN and VCASC.
_WHOLE_BLOCKS = {
    "xtrim": "reference", "xfilter": "filter", "xcascode_bias": "cascode_bias", "xstartup": "startup", "xsource": "source",
}
# Each group is built of units named by a letter (xmirror1_c, xim_source_b),
# and MN1's strings add a place in the string (xcore1_b4). Older runs named
# one device a group (xmirror1, xim_source) and are still placed.
_REFERENCE_DEVICES = (
    (re.compile(r"xim_(?:source|cascode)(?:_[a-z])?"), "mirror"),
    (re.compile(r"xib_(?:source|cascode)(?:_[a-z])?"), "cascode_bias"),
    (
        re.compile(r"x(?:mirror[12](?:_cascode)?(?:_[a-z])?|cascode[12](?:_[a-z])?|core[12]_[a-z][1-5]?|pbias_[a-z]+|nbias_[a-z]+)"),
        "reference",
    ),
)
_ARRAY_DEVICE = re.compile(
    r"x(?:(?P<master>master_(?:sink|cascode)_[a-z0-9_]+)|sink(?P<sink>\d+)[a-z]_[a-z]+"
    r"|cascode(?P<cascode>\d+)[a-z]|(?P<dummy>dummy_[a-z0-9_]+))"
)


def _logical_lines(path):
    lines = []
    for line in _read_lines(path):
        text = line.strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


class ArrayNetlist:
    """Places the array's devices by what they connect to.

    An extracted array comes back flat with renumbered devices, so names say
    nothing. Each output's devices are joined by their inner nets and reach
    exactly one of OUT1 to OUT8, the master's reach IM, and dummies see only
    VSS.
    """

    def __init__(self, path, cell="rolvane_array"):
        self.path = path
        body = self._body(path, cell)
        ports, elements = body[0].split()[2:], body[1:]

        joined = {}

        def net(name):
            while joined.get(name, name) != name:
                name = joined[name]
            return name

        devices = {}
        for line in elements:
            if line.startswith("."):
                continue
            tokens = [token for token in line.split() if "=" not in token]
            kind = tokens[0][0]
            if kind in "xm" and len(tokens) >= 3:
                devices[tokens[0]] = tokens[1:-1]
            elif kind == "r" and len(tokens) >= 3:
                # Extracted wire resistance splits a net into pieces, which we rejoin.
                first, second = net(tokens[1]), net(tokens[2])
                if first != second:
                    joined[second] = first
            elif kind != "c":
                raise MeasureError(f"{path}: cannot place the element {line!r} of {cell}")

        ports = {net(port) for port in ports}
        self.vss = net("vss")
        identities = {net("im"): "master"}
        identities.update({net(f"out{output}"): output for output in range(1, 9)})

        # devices joined through nets that are not ports
        group = {name: name for name in devices}

        def root(name):
            while group[name] != name:
                name = group[name]
            return name

        owner = {}
        for name, nodes in devices.items():
            for node in map(net, nodes):
                if node in ports:
                    continue
                if node in owner:
                    group[root(name)] = root(owner[node])
                else:
                    owner[node] = name

        reached = {}
        for name, nodes in devices.items():
            reached.setdefault(root(name), set()).update(map(net, nodes))
        self.places = {}
        for name in devices:
            nodes = reached[root(name)]
            found = {identities[node] for node in nodes if node in identities}
            if len(found) == 1:
                self.places[name] = found.pop()
            elif not found and nodes == {self.vss}:
                self.places[name] = "dummy"
            else:
                self.places[name] = None

    @staticmethod
    def _body(path, cell):
        lines = _logical_lines(path)
        for start, line in enumerate(lines):
            fields = line.split()
            if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == cell:
                for end in range(start + 1, len(lines)):
                    if lines[end].split()[0] == ".ends":
                        return lines[start:end]
                raise MeasureError(f"{path}: {cell} has no .ends")
        raise MeasureError(f"{path}: no subcircuit {cell}")

    def place(self, name):
        if name not in self.places:
            raise MeasureError(f"{self.path}: the array has no device {name}")
        place = self.places[name]
        if place is None:
            raise MeasureError(f"{self.path}: cannot place the array's device {name} on the master, an output or a dummy")
        return place


class ReferenceNetlist:
    """Places the reference's devices by the nets that their channels reach.

    IM's and IB's sources each feed their cascodes through a net of their own,
    which the extraction keeps under its schematic name; every other device of
    the cell is the reference's own.
    """

    BRANCHES = {"im_drain": "mirror", "ib_drain": "cascode_bias"}

    def __init__(self, path, cell="rolvane_ref"):
        self.path = path
        self.places = {}
        for line in ArrayNetlist._body(path, cell)[1:]:
            if line.startswith(".") or line[0] == "c":
                continue
            tokens = [token for token in line.split() if "=" not in token]
            if line[0] != "x" or len(tokens) < 4:
                raise MeasureError(f"{path}: cannot place the element {line!r} of {cell}")
            nodes = tokens[1:-1]
            channel = (nodes[0], nodes[2]) if len(nodes) == 4 else tuple(nodes[:2])
            found = {self.BRANCHES[node] for node in channel if node in self.BRANCHES}
            if len(found) > 1:
                raise MeasureError(f"{path}: the reference's device {tokens[0]} joins IM's and IB's branches")
            self.places[tokens[0]] = found.pop() if found else "reference"

    def place(self, name):
        # A subcircuit device's noise comes from its inner elements (x12.rend).
        name = name.split(".")[0]
        if name not in self.places:
            raise MeasureError(f"{self.path}: the reference has no device {name}")
        return self.places[name]


def _array_place(device, netlist):
    """'master', 'dummy' or the output number of one of the array's devices."""
    match = _ARRAY_DEVICE.fullmatch(device)
    if match:
        if match["master"]:
            return "master"
        if match["dummy"]:
            return "dummy"
        return int(match["sink"] or match["cascode"])
    if netlist is None:
        raise MeasureError(f"cannot place the array's device {device}: its name is not the schematic's and no netlist was given")
    return netlist().place(device)


def block_of(path, output, netlist=None, reference=None):
    """The block whose noise a device is, seen from output `output`.

    netlist and reference are callables that return an ArrayNetlist and a
    ReferenceNetlist, used only for devices whose names are not the schematic's.
    """
    parts = path.split(".")
    if parts[0] != "xdut":
        return "rest"
    if len(parts) < 3:
        raise MeasureError(f"cannot place {path}: it is not inside a block")
    instance, device = parts[1], ".".join(parts[2:])

    if instance in _WHOLE_BLOCKS:
        return _WHOLE_BLOCKS[instance]
    if instance == "xreference":
        for pattern, block in _REFERENCE_DEVICES:
            if pattern.fullmatch(device):
                return block
        if reference is None:
            raise MeasureError(f"cannot place {path}: not a device of the reference's schematic, and no netlist was given")
        return reference().place(device)
    if instance == "xarray":
        place = _array_place(device, netlist)
        if place == "master":
            return "master"
        if place == "dummy":
            return "rest"
        if not 1 <= place <= 8:
            raise MeasureError(f"cannot place {path}: there is no output {place}")
        return "output" if place == output else "rest"
    raise MeasureError(f"cannot place {path}: {instance} is not a block of rolvane")


def block_noise(devices, total, output, where, netlist=None, reference=None):
    """Each block's noise, in the unit of `devices`, checked against the total."""
    powers = dict.fromkeys(BLOCKS, 0.0)
    for path, amplitude in devices.items():
        powers[block_of(path, output, netlist, reference)] += amplitude * amplitude
    combined = math.sqrt(sum(powers.values()))
    if not math.isclose(combined, total, rel_tol=1e-3):
        raise MeasureError(f"{where}: the blocks add up to {combined:.6g} against the total {total:.6g}")
    return {block: math.sqrt(power) for block, power in powers.items()}


def share_name(path):
    if path.startswith("xdut."):
        path = path[len("xdut."):]
    return "share_" + path.replace(".", "_") + "_pa"


def source_noise(directory, sources):
    """Largest 1 kHz noise of the sourcing outputs in each range."""
    figures = {}
    for prefix, name in (("noise_source_1k", "src"), ("noise_range_1k", "src1ua")):
        spots = [spot_noise(directory / f"{prefix}_{output}")[0] for output in range(1, sources + 1)]
        worst = int(np.argmax(spots))
        figures[f"{name}_1k_pa"] = spots[worst] * 1e12
        figures[f"{name}_worst_output"] = worst + 1
    return figures


def noise(directory, outputs=8, shares=5, sources=0):
    if outputs < 1:
        raise MeasureError("--outputs must be at least 1")
    directory = Path(directory)
    spots = [spot_noise(directory / f"noise_1k_{output}") for output in range(1, outputs + 1)]
    bands = [band_noise(directory / f"noise_band_{output}") for output in range(1, outputs + 1)]

    worst = max(range(outputs), key=lambda index: spots[index][0])
    worst_band = max(range(outputs), key=lambda index: bands[index][0])
    ranked = sorted(spots[worst][1].items(), key=lambda item: (-item[1], item[0]))
    if len(ranked) < shares:
        raise MeasureError(f"{directory}: output {worst + 1} has only {len(ranked)} noise sources")

    # The netlist is read only when a drawn cell's device has a flat name.
    netlist = functools.cache(lambda: ArrayNetlist(directory / "cells.spice"))
    reference = functools.cache(lambda: ReferenceNetlist(directory / "cells.spice"))

    spot_blocks = block_noise(
        spots[worst][1], spots[worst][0], worst + 1, directory / f"noise_1k_{worst + 1}", netlist, reference
    )
    band_blocks = block_noise(
        bands[worst_band][1], bands[worst_band][0], worst_band + 1, directory / f"noise_band_{worst_band + 1}", netlist, reference
    )

    figures = {
        "out_1k_pa": spots[worst][0] * 1e12,
        "int_na": bands[worst_band][0] * 1e9,
        "worst_output": worst + 1,
        "worst_band_output": worst_band + 1,
    }
    for path, amplitude in ranked[:shares]:
        figures[share_name(path)] = amplitude * 1e12
    for block in BLOCKS:
        figures[f"share_{block}_1k_pa"] = spot_blocks[block] * 1e12
    for block in BLOCKS:
        figures[f"share_{block}_band_na"] = band_blocks[block] * 1e9
    for part, blocks in (("shared", SHARED_BLOCKS), ("own", OWN_BLOCKS)):
        figures[f"{part}_1k_pa"] = math.hypot(*(spot_blocks[block] for block in blocks)) * 1e12
        figures[f"{part}_band_na"] = math.hypot(*(band_blocks[block] for block in blocks)) * 1e9
    if sources:
        figures.update(source_noise(directory, sources))
    return figures


# command line

def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def _figure_name(text):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a figure name")
    return text


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(value)
    return f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rolvane.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("settle", help="settling time after power-up, a figure for each file")
    command.add_argument("files", nargs="+", metavar="file")
    command.add_argument("--start", type=_finite, default=0.0)
    command.add_argument("--band", type=_finite, default=0.01)
    command.add_argument("--name", type=_figure_name, nargs="+", dest="names", default=["settle_ms"])
    command.set_defaults(run=settles)

    command = commands.add_parser("spread", help="largest current spread over a sweep, a figure for each file")
    command.add_argument("files", nargs="+", metavar="file")
    command.add_argument("--low", type=_finite, required=True)
    command.add_argument("--high", type=_finite, required=True)
    command.add_argument("--reference", type=_finite, required=True)
    command.add_argument("--name", type=_figure_name, required=True, nargs="+", dest="names")
    command.set_defaults(run=spreads)

    command = commands.add_parser("compliance", help="current change over the output voltage range")
    command.add_argument("file")
    command.add_argument("--low", type=_finite, default=0.4)
    command.add_argument("--high", type=_finite, default=1.3)
    command.add_argument("--reference", type=_finite, default=0.85)
    command.add_argument("--limit", type=_finite, default=1.95)
    command.add_argument("--sources", help="the sourcing outputs' sweep, judged from 0.2 V to VDD - 0.5 V")
    command.set_defaults(
        run=lambda args: {
            **compliance(read_table(args.file), args.low, args.high, args.reference, args.limit),
            **(source_compliance(read_table(args.sources)) if args.sources else {}),
        }
    )

    command = commands.add_parser("noise", help="output noise and its largest sources")
    command.add_argument("directory")
    command.add_argument("--outputs", type=int, default=8)
    command.add_argument("--sources", type=int, default=4, help="sourcing outputs, 0 for none")
    command.set_defaults(run=lambda args: noise(args.directory, args.outputs, sources=args.sources))

    args = parser.parse_args(argv)
    try:
        figures = args.run(args)
    except MeasureError as exc:
        print(f"measure {args.command}: {exc}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure {args.command}: {name} came out as {value}", file=sys.stderr)
            return 1

    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
