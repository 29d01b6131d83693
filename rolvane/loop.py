"""Loop gain of Rolvane's beta-multiplier reference, broken at the PMOS mirror's gate."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rolvane import simulate
from rolvane.headroom import LAST_CODE, SPREAD, TOP, HeadroomError, code_runs, instances, mos_devices, subcircuits
from rolvane.measure import MeasureError, _number, read_table
from rolvane.simulate import SimulationError

ROOT = Path(__file__).resolve().parents[1]

LOOP_NET = "vbp"
DRIVE = "loop_drive"
SUPPLIES = {"vdd", "vss"}
LOW_HZ = 1.0
HIGH_HZ = 1e9
POINTS_PER_DECADE = 20

# The inductor closes the loop at DC and is 6 TOhm at 1 Hz against VBP's tens
# of kOhm, so it opens the loop over the whole sweep. The test signal reaches
# the driven gates through a capacitor many decades above their load.
CLOSING_HENRY = 1e12
INJECTING_FARAD = 1.0



class LoopError(Exception):
    pass


@dataclass
class Sweep:
    code: int
    frequency: np.ndarray
    gain: np.ndarray


# netlist

def diode_side(devices):
    """Names of the devices on VBP's gate whose current returns to VBP, directly or through a cascode."""
    beneath = {LOOP_NET}
    for device in devices:
        channel = {device.drain, device.source}
        if LOOP_NET in channel:
            beneath |= channel - SUPPLIES
    return {device.name for device in devices if device.gate == LOOP_NET and {device.drain, device.source} & beneath}


def open_reference(cells, where, cell="rolvane_ref"):
    """The reference's subcircuit with its loop broken at the PMOS mirror's gate.

    Every device on VBP's gate moves to the driven node except the diode
    side, whose gates stay on VBP so that VBP remains the diode node the loop
    returns to. Moving those too would leave VBP a cascode's high-impedance
    drain and measure the diode side's own local loop instead (T near -3200).
    A replica of each moved device stays on VBP with its other terminals on
    unity copies of the original's nets, so VBP keeps the same gate load,
    Miller part included, while the replica's current flows into the copies.
    """
    try:
        devices, _ = mos_devices(cells, cell, where)
    except HeadroomError as exc:
        raise LoopError(str(exc)) from None
    kept = diode_side(devices)
    moved = {device.name for device in devices if device.gate == LOOP_NET} - kept
    if not kept:
        raise LoopError(f"{where}: no device of {cell} on {LOOP_NET.upper()}'s gate returns its current to {LOOP_NET.upper()}")
    if not moved:
        raise LoopError(f"{where}: {cell} has no device on {LOOP_NET.upper()}'s gate besides the diode side")

    body, replicas, copied = [], [], []
    for fields in cells[cell][1]:
        if fields[0] not in moved:
            body.append(" ".join(fields))
            continue
        name, drain, _, source, bulk, *rest = fields
        body.append(" ".join([name, drain, DRIVE, source, bulk, *rest]))
        copies = []
        for net in (drain, source, bulk):
            if net in SUPPLIES:
                copies.append(net)
                continue
            if net not in copied:
                copied.append(net)
            copies.append(f"loop_copy_{net}")
        replicas.append(" ".join([f"{name}_replica", copies[0], LOOP_NET, *copies[1:], *rest]))

    lines = [f".subckt {cell} {' '.join(cells[cell][0])}", *body, "", "* replica gate load on VBP", *replicas]
    lines += [f"eloop_copy_{net} loop_copy_{net} vss {net} vss 1" for net in copied]
    lines += [
        "",
        "* loop break",
        f"lloop_close {LOOP_NET} {DRIVE} {CLOSING_HENRY:g}",
        f"cloop_inject loop_source {DRIVE} {INJECTING_FARAD:g}",
        "vloop_source loop_source vss dc 0 ac 1",
        f".ends {cell}",
    ]
    return "\n".join(lines) + "\n", len(moved), len(kept)


# deck

def deck(header, netlist, reference, supply, instance):
    drive = f"xdut.{instance}.{DRIVE}"
    back = f"xdut.{LOOP_NET}"
    lines = [
        "* Rolvane reference loop gain at the production trim code and two codes either side",
        f".include {header}",
        "",
        "* The reference broken open comes ahead of the netlist, whose own",
        "* rolvane_ref ngspice then ignores as a redefinition.",
        reference,
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        f".param vdd={supply:g}",
        "Vdd vdd 0 dc {vdd}",
        f".include {ROOT / 'benches' / 'trim_search.spice'}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* Vectors made after an analysis live in its plot, so the code under",
        "* trial is kept in the constants' plot that every plot sees.",
        "set loop_production = $&trim_code",
        f"foreach loop_offset {' '.join(str(offset) for offset in range(-SPREAD, SPREAD + 1))}",
        "  setplot const",
        "  let loop_trial = $loop_production + $loop_offset",
        "  if loop_trial >= 0",
        f"    if loop_trial <= {LAST_CODE}",
        "      alterparam code = $&loop_trial",
        "      reset",
        "      op",
        "      echo loop_code = $&loop_trial",
        "      print " + " ".join(f"i(vsense{output})" for output in range(1, 9)),
        "      let loop_mean = -(" + "+".join(f"i(vsense{output})" for output in range(1, 9)) + ")/8",
        "      if loop_mean < 1u",
        "        echo Error: the loop operating point is the zero-current state",
        "      end",
        f"      ac dec {POINTS_PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g}",
        f"      wrdata loop_{{$&loop_trial}}.txt vr({back}) vi({back}) vr({drive}) vi({drive})",
        "    end",
        "  end",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# measurement

def read_log(path):
    """The production code and the codes the deck ran, each checked for a running operating point."""
    try:
        production, runs = code_runs(path, "loop_code")
    except HeadroomError as exc:
        raise LoopError(str(exc)) from None
    return production, list(runs)


def read_sweep(path, code):
    """T = v(return) / v(drive) over the sweep in one wrdata file."""
    try:
        table = read_table(path)
    except MeasureError as exc:
        raise LoopError(str(exc)) from None
    if len(table.names) != 5:
        raise LoopError(f"{path}: {len(table.names)} columns, not frequency and two complex voltages")
    frequency = table.scale
    back = table.values[:, 1] + 1j * table.values[:, 2]
    drive = table.values[:, 3] + 1j * table.values[:, 4]
    if np.any(drive == 0):
        raise LoopError(f"{path}: the drive is zero at some frequency")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: the frequencies do not rise")
    if frequency[0] > LOW_HZ * (1 + 1e-6) or frequency[-1] < HIGH_HZ * (1 - 1e-6):
        raise LoopError(f"{path}: the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not {LOW_HZ:g} to {HIGH_HZ:g}")
    return Sweep(code, frequency, back / drive)


def figures(sweeps, production):
    """Largest |T| over every code and frequency, where it falls, and T at 1 Hz at the production code."""
    if not sweeps:
        raise LoopError("no sweep to judge")
    for sweep in sweeps:
        # The beta multiplier is a positive-feedback loop, so T at 1 Hz is
        # real and positive. A negative one means the break measured some
        # other loop, which a small |T| must not let pass.
        if sweep.gain[0].real <= 0:
            raise LoopError(f"T at {sweep.frequency[0]:g} Hz is {sweep.gain[0].real:.4g} at code {sweep.code}, not positive feedback")
    by_code = {sweep.code: sweep for sweep in sweeps}
    if production not in by_code:
        raise LoopError(f"no sweep at the production code {production}")

    worst = max(sweeps, key=lambda sweep: np.max(np.abs(sweep.gain)))
    magnitude = np.abs(worst.gain)

    # |T| is flat to round-off up to about 1 kHz, so the first point within
    # 1e-9 of the largest names where it falls, not a point picked by noise.
    peak = int(np.argmax(magnitude >= magnitude.max() * (1 - 1e-9)))
    return {
        "t_max": float(magnitude.max()),
        "t_max_hz": float(worst.frequency[peak]),
        "t_max_code": worst.code,
        "t_dc": float(by_code[production].gain[0].real),
        "trim_code": production,
    }


# bench

def bench():
    try:
        folder = Path(simulate.environment("SIGNOFF_DIR"))
        header = simulate.environment("SIGNOFF_HEADER")
        netlist = simulate.environment("SIGNOFF_NETLIST")
        supply = _number(simulate.environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    except (SimulationError, MeasureError) as exc:
        raise LoopError(str(exc)) from None
    try:
        cells = subcircuits(netlist)
        instance = instances(TOP)["rolvane_ref"]
    except (HeadroomError, KeyError) as exc:
        raise LoopError(f"cannot place the reference: {exc}") from None
    reference, moved, kept = open_reference(cells, netlist)

    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    (folder / "loop.sp").write_text(deck(header, netlist, reference, supply, instance))
    for old in folder.glob("loop_*.txt"):
        old.unlink()
    try:
        simulate.run(folder / "loop.sp", folder / "loop.log")
    except SimulationError as exc:
        raise LoopError(str(exc)) from None
    production, codes = read_log(folder / "loop.log")
    sweeps = [read_sweep(folder / f"loop_{code}.txt", code) for code in codes]

    result = figures(sweeps, production)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"loop broken at {moved} gates on VBP, {kept} diode-side gates kept")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rolvane.loop", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="loop gain at the corner in the SIGNOFF_ environment")
    parser.parse_args(argv)
    try:
        bench()
    except LoopError as exc:
        print(f"Error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
