"""Tests for rolvane.measure."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rolvane.measure import (
    BLOCKS,
    ArrayNetlist,
    ReferenceNetlist,
    MeasureError,
    block_of,
    compliance,
    device_noise,
    noise,
    read_summary,
    read_table,
    settle,
    source_compliance,
    source_noise,
    spread,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "rolvane.measure", *map(str, args)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# table reader

def test_table_reads_names_and_points(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(
        " time iout1 iout2\n"
        " 0.000000e+00 0.000000e+00 0.000000e+00\n"
        " 1.000000e-05 4.900000e-06 4.800000e-06\n"
        " 2.000000e-05 5.000000e-06 5.000000e-06\n"
    )
    table = read_table(path)
    assert table.names == ["time", "iout1", "iout2"]
    assert table.values.shape == (3, 3)
    assert table.values[1, 2] == pytest.approx(4.8e-6)


@pytest.mark.parametrize(
    "text",
    [
        "",
        " 0.0 1.0\n 1.0 2.0\n",
        " time iout1\n 0.0 1.0\n 1.0 abc\n",
        " time iout1\n 0.0 1.0\n 1.0\n",
        " time iout1\n 0.0 1.0\n 1.0 nan\n",
        " time iout1\n 0.0 1.0\n",
        " time iout1 iout1\n 0.0 1.0 1.0\n 1.0 2.0 2.0\n",
    ],
    ids=["empty", "no header", "garbled", "short line", "nan", "one point", "repeated name"],
)
def test_table_rejects_bad_input(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


# settling

TAU = 0.2e-3
DELAY = 0.5e-3


def rising(time, tau, delay=DELAY, level=5e-6):
    return np.where(time < delay, 0.0, level * (1 - np.exp(-(time - delay) / tau)))


def settle_table(tmp_path, currents, end=DELAY + 20 * TAU, points=4001):
    time = np.linspace(0, end, points)
    names = ["time"] + [f"iout{index}" for index in range(1, len(currents) + 1)]
    return read_table(write_table(tmp_path / "settle.txt", names, [time] + [current(time) for current in currents]))


def test_settle_single_exponential_from_start(tmp_path):
    table = settle_table(tmp_path, [lambda time: rising(time, TAU)])
    assert settle(table, start=DELAY)["settle_ms"] == pytest.approx(TAU * math.log(100) * 1e3, rel=1e-4)


def test_settle_counts_from_zero_without_start(tmp_path):
    table = settle_table(tmp_path, [lambda time: rising(time, TAU)])
    expected = (DELAY + TAU * math.log(100)) * 1e3
    assert settle(table)["settle_ms"] == pytest.approx(expected, rel=1e-4)


def test_settle_band_is_used(tmp_path):
    table = settle_table(tmp_path, [lambda time: rising(time, TAU)])
    result = settle(table, start=DELAY, band=0.02)["settle_ms"]
    assert result == pytest.approx(TAU * math.log(50) * 1e3, rel=1e-4)


def test_settle_negative_current_falling_from_above(tmp_path):
    table = settle_table(tmp_path, [lambda time: -5e-6 * (1 + np.exp(-time / TAU))])
    assert settle(table)["settle_ms"] == pytest.approx(TAU * math.log(100) * 1e3, rel=1e-4)


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_settle_takes_slowest_output(tmp_path, order):
    currents = [lambda time, scale=scale: rising(time, scale * 0.1e-3) for scale in order]
    table = settle_table(tmp_path, currents)
    result = settle(table, start=DELAY)["settle_ms"]
    assert result == pytest.approx(0.3e-3 * math.log(100) * 1e3, rel=1e-4)


def test_settle_fails_on_short_run(tmp_path):
    table = settle_table(tmp_path, [lambda time: rising(time, TAU)], end=DELAY + 3 * TAU)
    with pytest.raises(MeasureError, match="last 10%"):
        settle(table, start=DELAY)


def test_settle_fails_when_output_ends_at_zero(tmp_path):
    table = settle_table(tmp_path, [lambda time: rising(time, TAU), lambda time: 0 * time])
    with pytest.raises(MeasureError, match="iout2"):
        settle(table)


def test_settle_fails_when_start_outside_run(tmp_path):
    table = settle_table(tmp_path, [lambda time: rising(time, TAU)])
    with pytest.raises(MeasureError, match="--start"):
        settle(table, start=1.0)


# supply sweep

SUPPLY = np.linspace(1.5, 2.1, 25)


def supply_table(tmp_path, currents, supply=SUPPLY):
    names = ["v-sweep"] + [f"iout{index}" for index in range(1, len(currents) + 1)]
    return read_table(write_table(tmp_path / "supply.txt", names, [supply] + currents))


def test_spread_linear_current(tmp_path):
    table = supply_table(tmp_path, [5e-6 * (1 + 0.01 * (SUPPLY - 1.8))])
    result = spread(table, 1.62, 1.98, 1.8, "dev_pct")
    assert result == {"dev_pct": pytest.approx(0.36, rel=1e-6)}


def test_spread_uses_extremes_inside_window(tmp_path):
    # A V shape with its vertex at 1.7 V, so the end values alone would be wrong.
    current = -5e-6 * (1 + 0.05 * np.abs(SUPPLY - 1.7))
    table = supply_table(tmp_path, [current])
    expected = 0.05 * 0.28 / (1 + 0.05 * 0.1) * 100
    assert spread(table, 1.62, 1.98, 1.8, "dev_pct")["dev_pct"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("slopes", [(0.01, 0.02), (0.02, 0.01)])
def test_spread_takes_largest_output(tmp_path, slopes):
    currents = [5e-6 * (1 + slope * (SUPPLY - 1.8)) for slope in slopes]
    table = supply_table(tmp_path, currents)
    assert spread(table, 1.62, 1.98, 1.8, "dev_pct")["dev_pct"] == pytest.approx(0.72, rel=1e-6)


def test_spread_accepts_falling_sweep(tmp_path):
    supply = SUPPLY[::-1]
    table = supply_table(tmp_path, [5e-6 * (1 + 0.01 * (supply - 1.8))], supply=supply)
    assert spread(table, 1.62, 1.98, 1.8, "dev_pct")["dev_pct"] == pytest.approx(0.36, rel=1e-6)


@pytest.mark.parametrize(
    "low, high, reference",
    [(1.62, 2.2, 1.8), (1.4, 1.98, 1.8), (1.62, 1.98, 2.15)],
    ids=["short high", "short low", "reference outside"],
)
def test_spread_fails_when_sweep_falls_short(tmp_path, low, high, reference):
    table = supply_table(tmp_path, [5e-6 * (1 + 0.01 * (SUPPLY - 1.8))])
    with pytest.raises(MeasureError, match="does not reach"):
        spread(table, low, high, reference, "dev_pct")


def test_spread_fails_on_non_monotonic_sweep(tmp_path):
    supply = SUPPLY.copy()
    supply[[3, 4]] = supply[[4, 3]]
    table = supply_table(tmp_path, [5e-6 + 0 * supply], supply=supply)
    with pytest.raises(MeasureError, match="monotonic"):
        spread(table, 1.62, 1.98, 1.8, "dev_pct")


# output compliance

VCM = np.linspace(0, 1.95, 196)


def output_current(vout, slope):
    # Linear in vout, collapsing below 0.3 V so that the window edges matter.
    return 5e-6 * (1 + slope * (vout - 0.85)) - 5e-6 * np.maximum(0.3 - vout, 0)


def compliance_table(tmp_path, outputs, vcm=VCM):
    """outputs: one (gain, offset, slope) per output, vout = gain * (VCM - offset)."""
    names, columns = ["v-sweep"], [vcm]
    for index, (gain, offset, slope) in reversed(list(enumerate(outputs, 1))):
        vout = gain * (vcm - offset)
        names += [f"iout{index}", f"vout{index}"]
        columns += [output_current(vout, slope), vout]
    return read_table(write_table(tmp_path / "compliance.txt", names, columns))


@pytest.mark.parametrize("order", [0, 1])
def test_compliance_known_outputs(tmp_path, order):
    outputs = [(0.9, 0.45, 0.005), (1.0, 0.5, 0.01)]
    if order:
        outputs.reverse()
    result = compliance(compliance_table(tmp_path, outputs))
    assert result["dev_pct"] == pytest.approx(0.9, rel=1e-6)
    assert result["worst_output"] == (1 if order else 2)
    assert result["vcm_low_v"] == pytest.approx(0.9, rel=1e-6)
    assert result["vcm_high_v"] == pytest.approx(0.45 + 1.3 / 0.9, rel=1e-6)


def test_compliance_reference_taken_at_vout(tmp_path):
    result = compliance(compliance_table(tmp_path, [(1.0, 0.5, 0.01)]), reference=1.05)
    assert result["dev_pct"] == pytest.approx(0.01 * 0.9 / (1 + 0.01 * 0.2) * 100, rel=1e-6)


def test_compliance_fails_when_high_not_reached(tmp_path):
    table = compliance_table(tmp_path, [(1.0, 0.5, 0.01), (1.0, 0.7, 0.01)])
    with pytest.raises(MeasureError, match="vout2 never reaches 1.3"):
        compliance(table)


def test_compliance_fails_above_limit(tmp_path):
    vcm = np.linspace(0, 2.2, 221)
    table = compliance_table(tmp_path, [(1.0, 0.7, 0.01)], vcm=vcm)
    with pytest.raises(MeasureError, match="limit"):
        compliance(table)
    assert compliance(table, limit=2.1)["vcm_high_v"] == pytest.approx(2.0, rel=1e-6)


def test_compliance_fails_when_low_passed_at_start(tmp_path):
    table = compliance_table(tmp_path, [(1.0, -0.5, 0.01)])
    with pytest.raises(MeasureError, match="already"):
        compliance(table)


def test_compliance_fails_on_missing_column(tmp_path):
    path = tmp_path / "partial.txt"
    vout = VCM - 0.5
    write_table(path, ["v-sweep", "vout1", "iout1", "vout2"], [VCM, vout, output_current(vout, 0.01), vout])
    with pytest.raises(MeasureError, match="no column iout2"):
        compliance(read_table(path))


# noise

def write_spot(path, amplitudes):
    lines = ["frequency = 1.000000e+03", "inoise_spectrum = 1.000000e-04"]
    lines += [f"onoise.m.xdut.{name}.msky130_fd_pr__nfet_01v8 = {value:.6e}" for name, value in amplitudes.items()]
    total = math.sqrt(sum(value * value for value in amplitudes.values()))
    lines.append(f"onoise_spectrum = {total:.6e}")
    path.write_text("\n".join(lines) + "\n")


def write_band(path, output, total):
    device = f"onoise_total.m.xdut.xarray.xsink{output}a_lower.msky130_fd_pr__nfet_01v8_lvt"
    path.write_text(f"inoise_total = 1.0e-03\n{device} = {total:.6e}\nonoise_total = {total:.6e}\n")


def noise_dir(tmp_path, case_output, bands):
    """The small case goes to case_output, a quieter output to the other."""
    for output in (1, 2):
        if output == case_output:
            shutil.copy(CASES / "noise_small_1k.txt", tmp_path / f"noise_1k_{output}")
        else:
            parts = ("a_upper", "a_centre", "a_lower", "b_upper", "b_centre")
            quiet = {f"xarray.xsink{output}{part}": 0.5e-12 for part in parts}
            write_spot(tmp_path / f"noise_1k_{output}", quiet)
        write_band(tmp_path / f"noise_band_{output}", output, bands[output - 1])
    return tmp_path


BLOCK_FIGURES = {f"share_{block}_{span}" for block in BLOCKS for span in ("1k_pa", "band_na")}


EXPECTED_SHARES = [
    ("share_xfilter_xresistor_pa", 1.0),
    ("share_xreference_xmirror2_pa", 0.9),
    ("share_xarray_xsink1a_lower_pa", 0.7),
    ("share_rload_pa", 0.5),
    ("share_xl1_xinput_a_pa", 0.3),
]


def test_device_noise_grouping():
    devices = device_noise(read_summary(CASES / "noise_small_1k.txt"))
    expected = {
        "xdut.xfilter.xresistor": 1.0e-12,
        "xdut.xreference.xmirror2": 0.9e-12,
        "xdut.xarray.xsink1a_lower": 0.7e-12,
        "rload": 0.5e-12,
        "xl1.xinput_a": 0.3e-12,
        "xdut.xarray.xsink1b_lower": 0.2e-12,
    }
    assert devices == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("case_output, bands", [(1, (0.08e-9, 0.12e-9)), (2, (0.12e-9, 0.08e-9))])
def test_noise_worst_output_and_shares(tmp_path, case_output, bands):
    result = noise(noise_dir(tmp_path, case_output, bands), outputs=2)
    assert result["out_1k_pa"] == pytest.approx(math.sqrt(2.68), rel=1e-6)
    assert result["int_na"] == pytest.approx(0.12, rel=1e-9)
    assert result["worst_output"] == case_output
    assert result["worst_band_output"] == bands.index(max(bands)) + 1
    shares = [(name, value) for name, value in result.items() if name.startswith("share_") and name not in BLOCK_FIGURES]
    assert [name for name, _ in shares] == [name for name, _ in EXPECTED_SHARES]
    assert [value for _, value in shares] == pytest.approx([value for _, value in EXPECTED_SHARES], rel=1e-9)


def test_noise_sample_devices_add_up():
    summary = read_summary(CASES / "sample_noise_1k.txt")
    devices = device_noise(summary)
    combined = math.sqrt(sum(value * value for value in devices.values()))
    assert combined == pytest.approx(summary["onoise_spectrum"], rel=0.01, abs=0)
    assert len(devices) == 177
    top = max(devices, key=devices.get)
    assert top == "xdut.xreference.xmirror2"
    assert devices[top] == pytest.approx(0.9156e-12, rel=1e-3, abs=0)


@pytest.mark.parametrize("missing", ["noise_1k_2", "noise_band_2"])
def test_noise_fails_on_missing_file(tmp_path, missing):
    directory = noise_dir(tmp_path, 1, (0.1e-9, 0.1e-9))
    (directory / missing).unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        noise(directory, outputs=2)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text + "onoise.m.xdut.xbroken\n", "cannot parse"),
        (lambda text: text + "onoise.q.xdut.xbipolar = 1.0e-13\n", "unknown noise source"),
        (lambda text: text.replace("onoise_spectrum = 1.637071e-12", "onoise_spectrum = 3.0e-12"), "add up"),
        (lambda text: text.replace("onoise_spectrum = 1.637071e-12\n", ""), "no onoise_spectrum"),
        (lambda text: text.replace("frequency = 1.000000e+03", "frequency = 1.000000e+04"), "not 1 kHz"),
        (lambda text: text.replace("onoise_rload = 5.000000e-13", "onoise_rload = inf"), "finite"),
    ],
    ids=["garbled", "unknown source", "sum mismatch", "no total", "wrong frequency", "infinite"],
)
def test_noise_fails_on_bad_summary(tmp_path, change, message):
    directory = noise_dir(tmp_path, 1, (0.1e-9, 0.1e-9))
    path = directory / "noise_1k_1"
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        noise(directory, outputs=2)


def test_noise_fails_without_band_total(tmp_path):
    directory = noise_dir(tmp_path, 1, (0.1e-9, 0.1e-9))
    (directory / "noise_band_2").write_text("inoise_total = 1.0e-06\n")
    with pytest.raises(MeasureError, match="onoise_total"):
        noise(directory, outputs=2)


# noise blocks

# Figures of the tt run that the two cases were trimmed from, output 1
TT_SPOT_PA = {
    "reference": 1.36822, "mirror": 0.491584, "master": 0.723847, "output": 1.02392,
    "filter": 0.365186, "cascode_bias": 0.00172303, "startup": 0.000160262, "source": 0.0, "rest": 0.00133294,
}
TT_BAND_NA = {
    "reference": 0.0679368, "mirror": 0.0176562, "master": 0.0542066, "output": 0.076674,
    "filter": 0.00816214, "cascode_bias": 2.0173e-05, "startup": 3.00074e-06, "source": 0.0, "rest": 1.50747e-05,
}


def tt_dir(tmp_path, band="noise_tt_band.txt"):
    shutil.copy(CASES / "noise_tt_1k.txt", tmp_path / "noise_1k_1")
    shutil.copy(CASES / band, tmp_path / "noise_band_1")
    return tmp_path


def test_noise_blocks_of_tt_run(tmp_path):
    result = noise(tt_dir(tmp_path), outputs=1)
    assert result["out_1k_pa"] == pytest.approx(1.95433, rel=1e-5)
    assert result["int_na"] == pytest.approx(0.11752, rel=1e-5)
    for block in BLOCKS:
        assert result[f"share_{block}_1k_pa"] == pytest.approx(TT_SPOT_PA[block], rel=1e-5)
        assert result[f"share_{block}_band_na"] == pytest.approx(TT_BAND_NA[block], rel=1e-5)
    spot_power = sum(result[f"share_{block}_1k_pa"] ** 2 for block in BLOCKS)
    assert math.sqrt(spot_power) == pytest.approx(result["out_1k_pa"], rel=1e-6)


def test_noise_shared_and_own_parts_of_tt_run(tmp_path):
    result = noise(tt_dir(tmp_path), outputs=1)
    shared = ("reference", "mirror", "master", "filter", "cascode_bias", "startup")
    assert result["shared_1k_pa"] == pytest.approx(math.sqrt(sum(TT_SPOT_PA[block] ** 2 for block in shared)), rel=1e-5)
    assert result["shared_1k_pa"] == pytest.approx(1.6646, rel=1e-4)
    assert result["own_1k_pa"] == pytest.approx(TT_SPOT_PA["output"], rel=1e-5)
    assert result["own_band_na"] == pytest.approx(TT_BAND_NA["output"], rel=1e-5)
    whole = math.hypot(result["shared_1k_pa"], result["own_1k_pa"], TT_SPOT_PA["rest"])
    assert whole == pytest.approx(result["out_1k_pa"], rel=1e-6)


@pytest.mark.parametrize(
    "path, output, block",
    [
        ("xdut.xreference.xcore1_c", 1, "reference"),
        ("xdut.xreference.xnbias_rd", 1, "reference"),
        ("xdut.xtrim.xswitch4", 1, "reference"),
        ("xdut.xreference.xim_cascode", 1, "mirror"),
        ("xdut.xreference.xib_source", 1, "cascode_bias"),
        ("xdut.xreference.xmirror1_e", 1, "reference"),
        ("xdut.xreference.xmirror2_cascode_a", 1, "reference"),
        ("xdut.xreference.xcore1_c5", 1, "reference"),
        ("xdut.xreference.xcore2_l", 1, "reference"),
        ("xdut.xreference.xcascode2_f", 1, "reference"),
        ("xdut.xreference.xpbias_upper", 1, "reference"),
        ("xdut.xreference.xnbias_source", 1, "reference"),
        ("xdut.xreference.xim_source_d", 1, "mirror"),
        ("xdut.xreference.xim_cascode_a", 1, "mirror"),
        ("xdut.xreference.xib_source_b", 1, "cascode_bias"),
        ("xdut.xreference.xib_cascode_a", 1, "cascode_bias"),
        ("xdut.xstartup.xpulldown7.xunit3", 1, "startup"),
        ("xdut.xcascode_bias.xlevel_upper", 1, "cascode_bias"),
        ("xdut.xarray.xmaster_cascode_d", 3, "master"),
        ("xdut.xarray.xsink3b_centre", 3, "output"),
        ("xdut.xarray.xcascode3a", 3, "output"),
        ("xdut.xarray.xsink3b_centre", 4, "rest"),
        ("xdut.xarray.xdummy_cascode_left", 3, "rest"),
        ("xdut.xfilter.xresistor", 1, "filter"),
        ("xdut.xstartup.xsense", 1, "startup"),
        ("xdut.xsource.xleg1a_upper", 1, "source"),
        ("xdut.xsource.xpass_n", 1, "source"),
        ("xload5.xgate_a", 5, "rest"),
        ("rtie4", 1, "rest"),
    ],
)
def test_block_of_schematic_names(path, output, block):
    assert block_of(path, output) == block


@pytest.mark.parametrize(
    "path",
    [
        "xdut.xspare.xsense",
        "xdut.xreference.xmystery",
        "xdut.xreference.xcore1_a6",
        "xdut.xreference.xim_source_ab",
        "xdut.xarray.xsink9a_lower",
        "xdut.xarray.x12",
        "xdut.rstray",
    ],
)
def test_block_of_refuses_unknown_devices(path):
    with pytest.raises(MeasureError, match="cannot place"):
        block_of(path, 1)


def test_noise_fails_on_garbled_band_case(tmp_path):
    with pytest.raises(MeasureError, match="xarr is not a block"):
        noise(tt_dir(tmp_path, "noise_garbled_band.txt"), outputs=1)


# An extracted array comes back flat, with renumbered devices and inner nets.
def flat_array(path, cell="rolvane_array", inner=True):
    """Rename a schematic cell's devices, and its inner nets too unless `inner` is
    false; return the new names in order."""
    ports = set()
    nets, names, lines = {}, [], []
    for line in (ROOT / "spice" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            ports = set(fields[2:])
            lines.append(line)
        elif fields[0].lower().startswith("x"):
            name = f"X{len(names)}"
            names.append(fields[0].lower())
            nodes = [node if node in ports or not inner else nets.setdefault(node, f"a_{len(nets)}#") for node in fields[1:5]]
            lines.append(" ".join([name, *nodes, *fields[5:]]))
        else:
            lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return {old: f"x{index}" for index, old in enumerate(names)}


def test_array_netlist_places_flat_devices_as_the_schematic(tmp_path):
    renamed = flat_array(tmp_path / "cells.spice")
    netlist = ArrayNetlist(tmp_path / "cells.spice")
    for old, new in renamed.items():
        for output in (1, 8):
            assert block_of(f"xdut.xarray.{new}", output, lambda: netlist) == block_of(f"xdut.xarray.{old}", output)


# The extraction keeps the reference's inner net names, so only its devices are renamed.
def test_reference_netlist_places_flat_devices_as_the_schematic(tmp_path):
    renamed = flat_array(tmp_path / "cells.spice", "rolvane_ref", inner=False)
    netlist = ReferenceNetlist(tmp_path / "cells.spice")
    assert len(renamed) == 77
    for old, new in renamed.items():
        assert block_of(f"xdut.xreference.{new}", 1, reference=lambda: netlist) == block_of(f"xdut.xreference.{old}", 1)
    assert block_of("xdut.xreference.x0.rend", 1, reference=lambda: netlist) == "reference"


def test_reference_netlist_refuses_unknown_devices(tmp_path):
    flat_array(tmp_path / "cells.spice", "rolvane_ref", inner=False)
    with pytest.raises(MeasureError, match="has no device x99"):
        block_of("xdut.xreference.x99", 1, reference=lambda: ReferenceNetlist(tmp_path / "cells.spice"))


def test_noise_blocks_with_flat_array(tmp_path):
    (tmp_path / "named").mkdir()
    named = noise(tt_dir(tmp_path / "named"), outputs=1)
    flat = tmp_path / "flat"
    flat.mkdir()
    renamed = flat_array(flat / "cells.spice")
    for case, target in (("noise_tt_1k.txt", "noise_1k_1"), ("noise_tt_band.txt", "noise_band_1")):
        text = (CASES / case).read_text()
        for old, new in renamed.items():
            text = text.replace(f".xdut.xarray.{old}.", f".xdut.xarray.{new}.")
        (flat / target).write_text(text)
    result = noise(flat, outputs=1)
    assert {name: result[name] for name in BLOCK_FIGURES} == pytest.approx({name: named[name] for name in BLOCK_FIGURES})


def test_noise_flat_array_needs_netlist(tmp_path):
    renamed = flat_array(tmp_path / "flat.spice")
    shutil.copy(CASES / "noise_tt_1k.txt", tmp_path / "noise_1k_1")
    text = (CASES / "noise_tt_band.txt").read_text()
    (tmp_path / "noise_band_1").write_text(text.replace(".xarray.xcascode1a.", f".xarray.{renamed['xcascode1a']}."))
    with pytest.raises(MeasureError, match="cells.spice"):
        noise(tmp_path, outputs=1)


def body_on_out2(text):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[0] == "X3":
            fields[4] = "OUT2"
            lines[index] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize(
    "change, message",
    [
        (body_on_out2, "cannot place the array's device x3"),
        (lambda text: text.replace("X3 ", "D3 ", 1), "cannot place the element"),
        (lambda text: text.replace(".ends", "* .ends"), "no .ends"),
    ],
    ids=["master joined to an output", "unknown element", "no ends"],
)
def test_array_netlist_refuses_garbled_netlist(tmp_path, change, message):
    flat_array(tmp_path / "cells.spice")
    path = tmp_path / "cells.spice"
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        ArrayNetlist(path).place("x3")


def test_array_netlist_refuses_absent_device(tmp_path):
    flat_array(tmp_path / "cells.spice")
    with pytest.raises(MeasureError, match="no device x999"):
        ArrayNetlist(tmp_path / "cells.spice").place("x999")


# command line

def test_cli_settle(tmp_path):
    time = np.linspace(0, DELAY + 20 * TAU, 4001)
    path = write_table(tmp_path / "settle.txt", ["time", "iout1"], [time, rising(time, TAU)])
    result = run_cli("settle", path, "--start", DELAY)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures == {"settle_ms": pytest.approx(TAU * math.log(100) * 1e3, rel=1e-4)}


def test_cli_spread_names_figure(tmp_path):
    path = write_table(tmp_path / "supply.txt", ["v-sweep", "iout1"], [SUPPLY, 5e-6 * (1 + 0.01 * (SUPPLY - 1.8))])
    result = run_cli("spread", path, "--low", 1.62, "--high", 1.98, "--reference", 1.8, "--name", "dev_pct")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"dev_pct": pytest.approx(0.36, rel=1e-5)}


def test_cli_compliance_and_noise(tmp_path):
    table = compliance_table(tmp_path, [(1.0, 0.5, 0.01)])
    result = run_cli("compliance", table.path)
    assert result.returncode == 0, result.stderr
    assert list(parse_figures(result.stdout)) == ["dev_pct", "vcm_low_v", "vcm_high_v", "worst_output"]

    directory = source_noise_dir(noise_dir(tmp_path, 2, (0.1e-9, 0.1e-9)), {3: 1.5e-12}, {2: 0.4e-12})
    result = run_cli("noise", directory, "--outputs", 2)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["worst_output"] == 2
    assert len(figures) == 4 + 5 + 2 * len(BLOCKS) + 4 + 4


def source_noise_dir(tmp_path, loud_5ua, loud_1ua):
    """Each sourcing output's spot noise in both ranges, 1 pA and 0.3 pA unless named."""
    for prefix, loud, quiet in (("noise_source_1k", loud_5ua, 1e-12), ("noise_range_1k", loud_1ua, 0.3e-12)):
        for output in range(1, 5):
            write_spot(tmp_path / f"{prefix}_{output}", {f"xsource.xleg{output}a_lower": loud.get(output, quiet)})
    return tmp_path


def test_source_noise_takes_the_loudest_output_in_each_range(tmp_path):
    figures = source_noise(source_noise_dir(tmp_path, {3: 1.5e-12}, {2: 0.4e-12}), 4)
    assert figures == {
        "src_1k_pa": pytest.approx(1.5, rel=1e-5),
        "src_worst_output": 3,
        "src1ua_1k_pa": pytest.approx(0.4, rel=1e-5),
        "src1ua_worst_output": 2,
    }


def test_source_noise_needs_every_output(tmp_path):
    source_noise_dir(tmp_path, {}, {})
    (tmp_path / "noise_range_1k_4").unlink()
    with pytest.raises(MeasureError, match="noise_range_1k_4"):
        source_noise(tmp_path, 4)


def test_cli_failure_is_quiet_on_stdout(tmp_path):
    result = run_cli("noise", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "noise_1k_1" in result.stderr


def source_table(tmp_path, supply=1.62, slope=0.002):
    """Four sourcing outputs that follow the sweep 0.4 V under it, each current falling by slope a volt."""
    vcm = np.arange(0.3, 1.96, 0.02)
    names = ["v-sweep"] + [f"vsrc{output}" for output in range(1, 5)] + [f"isrc{output}" for output in range(1, 5)] + ["vdd_v"]
    vsrc = vcm - 0.4
    columns = [vcm] + [vsrc] * 4 + [5e-6 * (1 - slope * output * vsrc) for output in range(1, 5)] + [np.full_like(vcm, supply)]
    return read_table(write_table(tmp_path / "source_sweep", names, columns))


def test_source_compliance_spans_0v2_to_vdd_less_half_a_volt(tmp_path):
    figures = source_compliance(source_table(tmp_path))
    assert figures["src_high_v"] == pytest.approx(1.12)
    assert figures["src_worst_output"] == 4
    # Output 4 loses 0.8% a volt against its current at 0.66 V.
    expected = 0.008 * 0.92 / (1 - 0.008 * 0.66) * 100
    assert figures["src_dev_pct"] == pytest.approx(expected, rel=1e-6)


def test_source_compliance_needs_the_supply(tmp_path):
    table = source_table(tmp_path)
    table.names[-1] = "vdd"
    with pytest.raises(MeasureError, match="vdd_v"):
        source_compliance(table)


def test_cli_compliance_with_sources(tmp_path):
    table = compliance_table(tmp_path, [(1.0, 0.5, 0.01)])
    sources = source_table(tmp_path)
    result = run_cli("compliance", table.path, "--sources", sources.path)
    assert result.returncode == 0, result.stderr
    assert list(parse_figures(result.stdout)) == [
        "dev_pct", "vcm_low_v", "vcm_high_v", "worst_output", "src_dev_pct", "src_high_v", "src_worst_output",
    ]


def test_cli_spread_and_settle_name_a_figure_for_each_file(tmp_path):
    first = write_table(tmp_path / "a.txt", ["v-sweep", "iout1"], [SUPPLY, 5e-6 * (1 + 0.01 * (SUPPLY - 1.8))])
    second = write_table(tmp_path / "b.txt", ["v-sweep", "isrc1"], [SUPPLY, 5e-6 * (1 + 0.02 * (SUPPLY - 1.8))])
    result = run_cli("spread", first, second, "--low", 1.62, "--high", 1.98, "--reference", 1.8, "--name", "dev_pct", "src_dev_pct")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"dev_pct": pytest.approx(0.36, rel=1e-5), "src_dev_pct": pytest.approx(0.72, rel=1e-5)}

    result = run_cli("spread", first, second, "--low", 1.62, "--high", 1.98, "--reference", 1.8, "--name", "dev_pct")
    assert result.returncode != 0
    assert "2 files against 1 figure names" in result.stderr

    time = np.linspace(0, DELAY + 20 * TAU, 4001)
    fast = write_table(tmp_path / "fast.txt", ["time", "iout1"], [time, rising(time, TAU)])
    slow = write_table(tmp_path / "slow.txt", ["time", "isrc1"], [time, rising(time, 2 * TAU)])
    result = run_cli("settle", fast, slow, "--start", DELAY, "--name", "settle_ms", "src_settle_ms")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["src_settle_ms"] == pytest.approx(2 * figures["settle_ms"], rel=1e-3)
