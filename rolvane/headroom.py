"""Saturation margin of every device of Rolvane that must stay saturated, over the trim codes around the production code."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from rolvane.measure import ArrayNetlist, MeasureError, _logical_lines, _number
from rolvane import simulate
from rolvane.simulate import SimulationError, check_log

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "rolvane.spice"

ZERO_STATE = 1e-6
OUTPUT = 1

# A part's mismatch can move its production code, so the codes either side
# are held too.
SPREAD = 2
LAST_CODE = 31

# The reference's devices by family, found by the nets that their channels
# reach, because the extraction renames devices but keeps the schematic's net
# names. The trim switches, the start-up and the level device of the cascode
# bias run in triode or off by design, and the level-matching diode is
# saturated by construction, so none of them is held.
CHANNELS = {
    "core1_drain": "core", "core2_drain": "core",
    "mirror1_drain": "mirror", "mirror2_drain": "mirror", "im_drain": "mirror", "ib_drain": "mirror",
    "vbpc": "pbias",
    "vbnc": "nbias",
}
SUPPLIES = {"vdd", "vss"}
ARRAY_ROLES = {"vbn": "sink", "vbn_master": "sink", "vcasc": "cascode"}
GROUPS = ("core", "mirror", "pbias", "nbias", "master", "output", "source", "feed")
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+")
VALUE_LINE = re.compile(r"^(@m\.\S+\[(vds|vdsat)\]) = (\S+)\s*$")
SENSE_LINE = re.compile(r"^i\(vsense(\d)\) = (\S+)\s*$")
CODE_LINE = re.compile(r"^(\w+_code) = (\S+)\s*$")


class HeadroomError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str

    def probe(self, instance, quantity):
        return f"@m.xdut.{instance}.{self.name}.m{self.model}[{quantity}]"


@dataclass
class Item:
    """A device, or a series string of devices under one gate, with the name its margin is printed under."""

    label: str
    group: str
    instance: str
    devices: list


# netlist

def subcircuits(path):
    """Ports and element lines of every subcircuit in a SPICE file, by lower-case name."""
    try:
        lines = _logical_lines(path)
    except MeasureError as exc:
        raise HeadroomError(str(exc)) from None
    cells, name = {}, None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            name = fields[1]
            cells[name] = ([port for port in fields[2:] if "=" not in port], [])
        elif fields[0] == ".ends":
            name = None
        elif name is not None and not line.startswith("."):
            cells[name][1].append(fields)
    return cells


def instances(path, top="rolvane"):
    """Instance name of each cell in the top level, such as xreference for rolvane_ref."""
    cells = subcircuits(path)
    if top not in cells:
        raise HeadroomError(f"{path}: no subcircuit {top}")
    found = {}
    for fields in cells[top][1]:
        if fields[0].startswith("x"):
            positional = [field for field in fields if "=" not in field]
            found[positional[-1]] = fields[0]
    return found


def mos_devices(cells, cell, where):
    """The cell's MOS devices, and every net that another element reaches.

    Capacitors pass no current, so the extraction's wiring capacitance blocks
    no string.
    """
    if cell not in cells:
        raise HeadroomError(f"{where}: no subcircuit {cell}")
    devices, others = [], set()
    for fields in cells[cell][1]:
        positional = [field for field in fields if "=" not in field]
        if fields[0].startswith("x") and len(positional) == 6 and MOS_MODEL.fullmatch(positional[5]):
            devices.append(Device(positional[0], *positional[1:4], positional[5]))
        elif not fields[0].startswith("c"):
            others.update(positional[1:-1])
    if not devices:
        raise HeadroomError(f"{where}: {cell} has no MOS devices")
    return devices, others


def strings(devices, blocked):
    """Devices joined in series under one gate, each group in netlist order.

    Two devices are in series when they share a net that only their channels
    reach, so ports and nets that another element reaches are blocked. Only the top device of such a string can be saturated, so
    a string's margin is its best device's, and whichever way round the
    extraction wrote a device's drain and source does not matter.
    """
    reach = {}
    for index, device in enumerate(devices):
        for node in (device.drain, device.source):
            reach.setdefault(node, []).append(index)
    gates = {device.gate for device in devices}

    parent = list(range(len(devices)))

    def root(index):
        while parent[index] != index:
            index = parent[index]
        return index

    for node, members in reach.items():
        if node in blocked or node in gates or len(members) != 2:
            continue
        first, second = (devices[index] for index in members)
        if first.gate == second.gate and first.model == second.model:
            parent[root(members[1])] = root(members[0])

    groups = {}
    for index in range(len(devices)):
        groups.setdefault(root(index), []).append(devices[index])
    return list(groups.values())


def reference_items(cells, instance, where):
    devices, others = mos_devices(cells, "rolvane_ref", where)
    items = []
    for string in strings(devices, set(cells["rolvane_ref"][0]) | others):
        name = string[0].name
        nets = {net for device in string for net in (device.drain, device.gate, device.source)}
        if len(nets) == 1 and nets <= SUPPLIES:
            continue
        groups = {CHANNELS[net] for device in string for net in (device.drain, device.source) if net in CHANNELS}
        if len(groups) != 1:
            raise HeadroomError(f"{where}: the reference's device {name} belongs to {len(groups)} groups, not one")
        group = groups.pop()
        label = f"{instance}.{name}" if len(string) == 1 else f"{instance}.{name} string"
        items.append(Item(label, group, instance, string))
    return items


def array_items(path, cells, instance, where):
    """The master's and one output's strings and cascodes, placed by connectivity."""
    places = ArrayNetlist(path)
    devices, others = mos_devices(cells, "rolvane_array", where)
    items = []
    for string in strings(devices, set(cells["rolvane_array"][0]) | others):
        owners = {places.place(device.name) for device in string}
        if len(owners) != 1:
            raise HeadroomError(f"{where}: a string of the array joins {sorted(map(str, owners))}")
        owner = owners.pop()
        if owner not in ("master", OUTPUT):
            continue
        role = ARRAY_ROLES.get(string[0].gate)
        if role is None:
            raise HeadroomError(f"{where}: the array's device {string[0].name} has its gate on {string[0].gate}")
        group = "master" if owner == "master" else "output"
        name = "master" if owner == "master" else f"OUT{OUTPUT}"
        items.append(Item(f"{instance}.{string[0].name} ({name} {role})", group, instance, string))
    if not {item.group for item in items} >= {"master", "output"}:
        raise HeadroomError(f"{where}: found no master or output {OUTPUT} in the array")
    return items


def source_items(cells, instance, where):
    """One sourcing output's legs and cascodes, and the feed of the PMOS cascode bias, placed by connectivity.

    The level device runs in triode and the level-matching diodes are
    saturated by construction, so neither is held, and the range switches
    carry no current.
    """
    devices, others = mos_devices(cells, "rolvane_source", where)
    output = f"src{OUTPUT}"
    cascodes = [device for device in devices if output in (device.drain, device.source)]
    if not cascodes:
        raise HeadroomError(f"{where}: no device of rolvane_source reaches {output.upper()}")
    legs_below = {device.source if device.drain == output else device.drain for device in cascodes}

    items = [Item(f"{instance}.{device.name} ({output.upper()} cascode)", "source", instance, [device]) for device in cascodes]
    legs, feeds = 0, set()
    for string in strings(devices, set(cells["rolvane_source"][0]) | others):
        ends = {net for device in string for net in (device.drain, device.source)}
        if ends & legs_below and string[0] not in cascodes:
            items.append(Item(f"{instance}.{string[0].name} string ({output.upper()} leg)", "source", instance, string))
            legs += 1
        elif string[0].gate in ("vbn", "vcasc"):
            role = "sink" if string[0].gate == "vbn" else "cascode"
            items.append(Item(f"{instance}.{string[0].name} (feed {role})", "feed", instance, string))
            feeds.add(role)
    if legs != len(cascodes) or feeds != {"sink", "cascode"}:
        raise HeadroomError(
            f"{where}: found {legs} legs under {len(cascodes)} cascodes of {output.upper()} and feed parts {sorted(feeds)}"
        )
    return items


def select(netlist, top=TOP):
    cells = subcircuits(netlist)
    placed = instances(top)
    for cell in ("rolvane_ref", "rolvane_array", "rolvane_source"):
        if cell not in placed:
            raise HeadroomError(f"{top}: the top level has no instance of {cell}")
    try:
        return (
            reference_items(cells, placed["rolvane_ref"], netlist)
            + array_items(netlist, cells, placed["rolvane_array"], netlist)
            + source_items(cells, placed["rolvane_source"], netlist)
        )
    except MeasureError as exc:
        raise HeadroomError(str(exc)) from None


# margins

def code_runs(path, marker):
    """The production code, and each code's log lines, from a log that runs the codes around it.

    The trim search prints trim_code and the deck prints `MARKER = CODE`
    before each code's results. Every code must print all eight output
    currents in the running state, and the codes must be exactly the window
    around the production code.
    """
    try:
        lines = check_log(path)
    except SimulationError as exc:
        raise HeadroomError(str(exc)) from None
    production, runs, code = None, {}, None
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        fields = CODE_LINE.match(line.strip())
        if fields and fields[1] in ("trim_code", marker):
            value = _measured(fields[2], where)
            if value != int(value) or not 0 <= int(value) <= LAST_CODE:
                raise HeadroomError(f"{where}: {fields[2]!r} is not a trim code")
            if fields[1] == "trim_code":
                production = int(value)
            else:
                code = int(value)
                if code in runs:
                    raise HeadroomError(f"{where}: code {code} was run twice")
                runs[code] = []
            continue
        if SENSE_LINE.match(line.strip().lower()) or VALUE_LINE.match(line):
            if code is None:
                raise HeadroomError(f"{where}: a value comes before any code was named")
            runs[code].append((where, line))
    if production is None:
        raise HeadroomError(f"{path}: the trim search printed no code")
    if list(runs) != codes_around(production):
        raise HeadroomError(f"{path}: the codes run were {list(runs)}, not {codes_around(production)}")
    for code, found in runs.items():
        currents = {}
        for where, line in found:
            sense = SENSE_LINE.match(line.strip().lower())
            if sense:
                currents[int(sense[1])] = -_measured(sense[2], where)
        if sorted(currents) != list(range(1, 9)):
            raise HeadroomError(f"{path}: the output currents at code {code} were not all printed")
        if min(currents.values()) < ZERO_STATE:
            raise HeadroomError(f"{path}: the operating point at code {code} is the zero-current state")
    return production, runs


def read_values(path, items):
    """The production code, and every probe's value at each code that the deck ran."""
    production, runs = code_runs(path, "headroom_code")
    values_at = {}
    for code, found in runs.items():
        values = values_at[code] = {}
        for where, line in found:
            probe = VALUE_LINE.match(line)
            if probe:
                values[probe[1].lower()] = _measured(probe[3], where)
        missing = [probe for probe in probes(items) if probe not in values]
        if missing:
            raise HeadroomError(f"{path}: no value for {missing[0]} at code {code}")
    return production, values_at


def codes_around(production):
    return [code for code in range(production - SPREAD, production + SPREAD + 1) if 0 <= code <= LAST_CODE]


def _measured(text, where):
    try:
        return _number(text, where)
    except MeasureError as exc:
        raise HeadroomError(str(exc)) from None


def margins(items, values):
    """Each item's margin in volts: |VDS| - VDSAT of its best device.

    The extraction writes a symmetric device's drain and source either way
    round, and the simulator then reports its VDS negative.
    """
    return {
        item.label: max(
            abs(values[device.probe(item.instance, "vds")]) - values[device.probe(item.instance, "vdsat")]
            for device in item.devices
        )
        for item in items
    }


def figures(items, margin_at):
    """The least margin over every code and device, and each group's least, from margins by code."""
    least_code, least = min(
        ((code, label) for code, margin in margin_at.items() for label in margin),
        key=lambda place: margin_at[place[0]][place[1]],
    )
    result = {"margin_mv": margin_at[least_code][least] * 1e3, "margin_code": float(least_code)}
    for group in GROUPS:
        members = [margin[item.label] for margin in margin_at.values() for item in items if item.group == group]
        if not members:
            raise HeadroomError(f"no device of group {group} was held")
        result[f"margin_{group}_mv"] = min(members) * 1e3
    return least, least_code, result


# bench

def probes(items):
    """Every VDS and VDSAT that the deck prints, in the order it prints them."""
    return [device.probe(item.instance, quantity) for item in items for device in item.devices for quantity in ("vds", "vdsat")]


def deck(header, netlist, items, supply):
    lines = [
        "* Rolvane saturation margins at the production trim code and the codes around it",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        f".param vdd={supply:g}",
        "Vdd vdd 0 dc {vdd}",
        f".include {ROOT / 'benches' / 'trim_search.spice'}",
        ".control",
        "* Each analysis makes a new plot that hides the vectors of the last one,",
        "* so the production code is kept in a variable.",
        "set production = $&trim_code",
        f"foreach step {' '.join(str(step) for step in range(2 * SPREAD + 1))}",
        f"  let headroom_code = $production - {SPREAD} + $step",
        "  if headroom_code >= 0",
        f"    if headroom_code <= {LAST_CODE}",
        "      echo headroom_code = $&headroom_code",
        "      alterparam code = $&headroom_code",
        "      reset",
        "      op",
        "      print " + " ".join(f"i(vsense{output})" for output in range(1, 9)),
        *(f"      print {probe}" for probe in probes(items)),
        "    end",
        "  end",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def bench():
    try:
        folder = Path(simulate.environment("SIGNOFF_DIR"))
        header = simulate.environment("SIGNOFF_HEADER")
        netlist = simulate.environment("SIGNOFF_NETLIST")
        supply = _number(simulate.environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    except (SimulationError, MeasureError) as exc:
        raise HeadroomError(str(exc)) from None
    items = select(netlist)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    (folder / "headroom.sp").write_text(deck(header, netlist, items, supply))
    try:
        simulate.run(folder / "headroom.sp", folder / "headroom.log")
    except SimulationError as exc:
        raise HeadroomError(str(exc)) from None
    production, values_at = read_values(folder / "headroom.log", items)
    margin_at = {code: margins(items, values) for code, values in values_at.items()}

    with open(folder / "margins.txt", "w") as table:
        table.write("code group device margin_mv\n")
        for code, margin in sorted(margin_at.items()):
            for item in sorted(items, key=lambda item: margin[item.label]):
                table.write(f"{code} {item.group} {item.label.replace(' ', '_')} {margin[item.label] * 1e3:.2f}\n")
    least, least_code, result = figures(items, margin_at)
    result["margin_production_mv"] = min(margin_at[production].values()) * 1e3
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    print(f"least margin at {least}, code {least_code} (production code {production})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rolvane.headroom", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="margins at the corner in the SIGNOFF_ environment")
    parser.parse_args(argv)
    try:
        bench()
    except HeadroomError as exc:
        print(f"Error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
