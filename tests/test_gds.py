"""The drawn output array, reference, trim and sourcing outputs read back from their GDS: owners, centroids, order and dummies."""

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = [f"OUT{k}" for k in range(1, 9)]
PORTS = OUTPUTS + ["IM", "VBN", "VBN_MASTER", "VCASC", "VSS"]
REF_PORTS = ["VDD", "VSS", "RS", "VBN_REF", "VBNC", "VBP", "IM", "IB"]

# sky130 layers by GDS number, labels on metal1
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nwell": (64, 20), "polyres": (66, 13),
}
LABEL = (68, 5)
CONTACTS = [
    ("nsd", "licon"), ("psd", "licon"), ("poly", "licon"), ("ptap", "licon"), ("ntap", "licon"), ("licon", "li"),
    ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("ntap", "nwell"),
]

# Positions are compared in um, and the script snaps to 5 nm.
TOLERANCE = 0.001


class DrawingError(Exception):
    """The drawing cannot be read far enough to be judged."""


def patched_build(folder, patch):
    """Draws a copy of layout/ with one of tests/faults/ applied; returns the folder of its GDS files."""
    copy = folder / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    run = subprocess.run(["patch", "-p1", "--forward", "--batch", "-d", str(copy), "-i", str(ROOT / "tests" / "faults" / patch)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return build(folder, copy / "layout").parent


def port_nets(circuit, names):
    """A function giving each device terminal's net, named by its port label where it has one."""
    ports = {}
    for name in names:
        net = circuit.net_by_name(name)
        if net is None:
            raise DrawingError(f"no net is labelled {name}")
        ports[net.cluster_id] = name
    if len(ports) != len(names):
        raise DrawingError("two labels name one net")

    def net_of(device, terminal):
        net = device.net_for_terminal(terminal)
        if net is None:
            return "floating"
        return ports.get(net.cluster_id, f"net{net.cluster_id}")

    return net_of


def build(folder, layout=ROOT / "layout"):
    run = subprocess.run([sys.executable, str(layout / "core.py"), str(folder)], capture_output=True, text=True)
    if run.returncode != 0:
        raise DrawingError(f"layout/core.py failed:\n{run.stdout}{run.stderr}")
    return Path(folder) / "rolvane_array.gds"


def extract(path, name="rolvane_array", port_names=PORTS):
    """Every MOS of the drawing with its diffusion strip, gate centre, size and terminal nets, ports by name."""
    if not Path(path).is_file():
        raise DrawingError(f"no GDS at {path}")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise DrawingError(f"{path} has no cell {name}")

    # devices and nets; n and p devices split by the n-well, resistor bodies cut from the poly
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {key: l2n.make_layer(layout.layer(*number), key) for key, number in LAYERS.items()}
    labels = l2n.make_text_layer(layout.layer(*LABEL), "label")
    bulk = l2n.make_layer("bulk")
    sd = layers["diff"] - layers["poly"]
    layers["nsd"] = sd - layers["nwell"]
    layers["psd"] = sd & layers["nwell"]
    layers["ntap"] = layers["tap"] & layers["nwell"]
    layers["ptap"] = layers["tap"] - layers["nwell"]
    layers["poly"] = layers["poly"] - layers["polyres"]
    for key in ("nsd", "psd", "ntap", "ptap", "poly"):
        l2n.register(layers[key], f"{key}_net")
    gate = layers["diff"] & layers["poly"]
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("nfet"),
                        {"SD": layers["nsd"], "G": gate - layers["nwell"], "P": layers["poly"], "W": bulk})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("pfet"),
                        {"SD": layers["psd"], "G": gate & layers["nwell"], "P": layers["poly"], "W": layers["nwell"]})
    for key in ("nsd", "psd", "poly", "ptap", "ntap", "li", "met1", "met2", "nwell"):
        l2n.connect(layers[key])
    for lower, upper in CONTACTS:
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["met1"], labels)
    l2n.connect_global(bulk, "substrate")
    l2n.connect_global(layers["ptap"], "substrate")
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(name)

    net_of = port_nets(circuit, port_names)

    # diffusion strips
    strips = [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).merged().each()]
    devices = []
    dbu = layout.dbu
    for device in circuit.each_device():
        centre = device.trans.disp
        point = db.Point(round(centre.x / dbu), round(centre.y / dbu))
        homes = [strip for strip in strips if strip.contains(point)]
        if len(homes) != 1:
            raise DrawingError(f"the device at ({centre.x:.3f}, {centre.y:.3f}) lies on no single diffusion strip")
        devices.append({
            "strip": homes[0].to_dtype(dbu), "x": centre.x, "y": centre.y,
            "kind": device.device_class().name, "W": device.parameter("W"), "L": device.parameter("L"),
            "gate": net_of(device, "G"), "bulk": net_of(device, "B"),
            "ends": {net_of(device, "S"), net_of(device, "D")},
        })
    return devices


def strings_of(devices, rail="VSS"):
    """Devices grouped by diffusion strip, each strip with its outer ends, gate and bulk nets;
    a strip with every terminal on rail is a dummy."""
    by_strip = {}
    for device in devices:
        strip = device["strip"]
        by_strip.setdefault((strip.left, strip.bottom, strip.right, strip.top), []).append(device)
    strings = []
    for (left, bottom, right, top), members in by_strip.items():
        members.sort(key=lambda device: device["x"])
        nets = {net for device in members for net in device["ends"] | {device["gate"], device["bulk"]}}
        string = {"x": (left + right) / 2, "y": (bottom + top) / 2, "gates": len(members), "dummy": nets == {rail}}
        if not string["dummy"]:
            # series devices share one net with the next, so the outer ends are what is left over
            if len(members) == 1:
                first, last = sorted(members[0]["ends"])[:1], sorted(members[0]["ends"])[1:]
            elif all(members[k]["ends"] & members[k + 1]["ends"] for k in range(len(members) - 1)):
                first = members[0]["ends"] - members[1]["ends"]
                last = members[-1]["ends"] - members[-2]["ends"]
            else:
                first, last = [], []
            gates = {device["gate"] for device in members}
            string["gate"] = gates.pop() if len(gates) == 1 else None
            string["ends"] = set(first) | set(last) if len(first) == 1 and len(last) == 1 else None
            string["bulk"] = {device["bulk"] for device in members}
        strings.append(string)
    return strings


def close(first, second):
    return all(abs(a - b) <= TOLERANCE for a, b in zip(first, second))


def centroid(strings):
    return (sum(string["x"] for string in strings) / len(strings), sum(string["y"] for string in strings) / len(strings))


def drawing_errors(devices):
    errors = []
    strings = strings_of(devices)
    sinks = [string for string in strings if string["gates"] == 3]
    halves = [string for string in strings if string["gates"] == 1]
    for string in strings:
        if string["gates"] not in (1, 3):
            errors.append(f"a strip at ({string['x']:.3f}, {string['y']:.3f}) holds {string['gates']} gates")

    # cascode halves: drain on a port, source on a sink drain net
    owner_of_net = {}
    for half in halves:
        if half["dummy"]:
            continue
        outputs = (half["ends"] or set()) & set(OUTPUTS + ["IM"])
        inner = (half["ends"] or set()) - set(PORTS)
        if half["gate"] != "VCASC" or half["bulk"] != {"VSS"} or len(outputs) != 1 or len(inner) != 1:
            errors.append(f"the cascode half at ({half['x']:.3f}, {half['y']:.3f}) is wired to {sorted(half['ends'] or [])}")
            continue
        owner = "master" if outputs == {"IM"} else outputs.pop()
        half["owner"] = owner
        net = inner.pop()
        if owner_of_net.setdefault(net, owner) != owner:
            errors.append(f"one drain net feeds the cascodes of {owner_of_net[net]} and {owner}")

    # sink strings: gate on VBN or VBN_MASTER, source on VSS, drain on an owner's cascodes
    for sink in sinks:
        if sink["dummy"]:
            continue
        ends = sink["ends"] or set()
        drains = ends - {"VSS"}
        owner = owner_of_net.get(next(iter(drains)), None) if "VSS" in ends and len(drains) == 1 else None
        gate = "VBN_MASTER" if owner == "master" else "VBN"
        if owner is None or sink["gate"] != gate or sink["bulk"] != {"VSS"}:
            errors.append(f"the sink string at ({sink['x']:.3f}, {sink['y']:.3f}) has gate {sink['gate']} and ends {sorted(ends)}")
            continue
        sink["owner"] = owner

    # sink field on one full grid, ringed by dummies
    xs = sorted({round(sink["x"], 3) for sink in sinks})
    ys = sorted({round(sink["y"], 3) for sink in sinks})
    place = {}
    for sink in sinks:
        key = (ys.index(round(sink["y"], 3)) - 1, xs.index(round(sink["x"], 3)) - 1)
        place[key] = sink
    if len(place) != len(sinks) or len(sinks) != len(xs) * len(ys):
        errors.append(f"the {len(sinks)} sink strings do not fill one grid of {len(ys)} rows and {len(xs)} columns")
        return errors
    rows, columns = len(ys) - 2, len(xs) - 2
    for (row, column), sink in sorted(place.items()):
        edge = row in (-1, rows) or column in (-1, columns)
        if edge and not sink["dummy"]:
            errors.append(f"the string at row {row}, column {column} is not a dummy on VSS")
        if not edge and sink["dummy"]:
            errors.append(f"a dummy sits inside the field at row {row}, column {column}")

    # master in the centre column, every output on its centroid
    owned = {}
    for sink in sinks:
        if "owner" in sink:
            owned.setdefault(sink["owner"], []).append(sink)
    centre_column = [place[(row, columns // 2)] for row in range(rows)] if columns % 2 else []
    if not centre_column or sorted(map(id, owned.get("master", []))) != sorted(map(id, centre_column)):
        errors.append("the master does not take the whole centre column")
    field = [place[(row, column)] for row in range(rows) for column in range(columns)]
    if not owned.get("master") or not close(centroid(owned["master"]), centroid(field)):
        errors.append("the master's strings are off the field's centre")
        return errors
    for output in OUTPUTS:
        mine = owned.get(output, [])
        if len(mine) != 2:
            errors.append(f"the number of {output}'s sink strings is {len(mine)}, not 2")
        elif not close(centroid(mine), centroid(owned["master"])):
            errors.append(f"{output}'s strings do not share the master's centroid")

    # cascode row: one row, dummies at the ends, every output on the master's centroid
    halves.sort(key=lambda half: half["x"])
    if len({round(half["y"], 3) for half in halves}) != 1:
        errors.append("the cascode halves are not in one row")
        return errors
    if len(halves) < 2 or not (halves[0]["dummy"] and halves[-1]["dummy"]) or any(half["dummy"] for half in halves[1:-1]):
        errors.append("the cascode row's dummies are not at its ends")
    by_owner = {}
    for half in halves:
        if "owner" in half:
            by_owner.setdefault(half["owner"], []).append(half)
    middle = centroid(halves[1:-1]) if len(halves) > 2 else None
    master = by_owner.get("master", [])
    if len(master) != 4 or not close(centroid(master), middle):
        errors.append("the master's cascode halves are off the row's centre")
        return errors
    for output in OUTPUTS:
        mine = by_owner.get(output, [])
        if len(mine) != 2 or not close(centroid(mine), centroid(master)):
            errors.append(f"{output}'s cascode halves do not share the master's centroid")
    return errors


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return build(tmp_path_factory.mktemp("gds"))


def test_drawn_array_keeps_its_placement(drawn):
    devices = extract(drawn)
    errors = drawing_errors(devices)
    assert not errors, "\n".join(errors)


def test_every_dummy_is_drawn(drawn):
    strings = strings_of(extract(drawn))
    sinks = [string for string in strings if string["gates"] == 3]
    halves = [string for string in strings if string["gates"] == 1]
    assert (len(sinks), sum(string["dummy"] for string in sinks)) == (42, 22)
    assert (len(halves), sum(string["dummy"] for string in halves)) == (22, 2)


def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(DrawingError, match="no GDS"):
        extract(tmp_path / "rolvane_array.gds")


def without_label(path, text, folder):
    """A copy of a drawn cell with one port label taken out."""
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.top_cell().shapes(layout.layer(*LABEL))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text_string == text:
            shapes.erase(shape)
    copy = folder / Path(path).name
    layout.write(str(copy))
    return copy


def test_missing_label_is_refused(drawn, tmp_path):
    with pytest.raises(DrawingError, match="no net is labelled OUT3"):
        extract(without_label(drawn, "OUT3", tmp_path))


def test_swapped_rows_are_refused(tmp_path):
    drawn = patched_build(tmp_path, "layout_rows_swapped.patch")
    errors = drawing_errors(extract(drawn / "rolvane_array.gds"))
    assert errors == [f"{output}'s strings do not share the master's centroid" for output in OUTPUTS]


def test_string_off_the_grid_is_refused(drawn, tmp_path):
    layout = db.Layout()
    layout.read(str(drawn))
    cell = layout.cell("rolvane_array")

    # a bare string beside the field, tied to nothing
    right = cell.dbbox().right
    cell.shapes(layout.layer(*LAYERS["diff"])).insert(db.DBox(right + 10, 0, right + 57, 22.5))
    for start in (right + 10.36, right + 25.78, right + 41.2):
        cell.shapes(layout.layer(*LAYERS["poly"])).insert(db.DBox(start, -0.3, start + 15, 22.8))
    path = tmp_path / "rolvane_array.gds"
    layout.write(str(path))
    errors = drawing_errors(extract(path))
    assert any("do not fill one grid" in error for error in errors)


# reference

# PMOS groups named by the output that their cascodes drive
GROUP_OF_OUTPUT = {"VBN_REF": "mirror1", "VBP": "mirror2", "IM": "im_source", "IB": "ib_source"}
GROUP_SIZES = {"mirror1": 5, "mirror2": 5, "im_source": 4, "ib_source": 2, "nbias_source": 1}


def sized(devices, kind, width, length):
    return [device for device in devices
            if device["kind"] == kind and abs(device["W"] - width) < 1e-3 and abs(device["L"] - length) < 1e-3]


def is_dummy(device, rail):
    return device["ends"] | {device["gate"]} | {device["bulk"]} == {rail}


def row_errors(devices, rail, what):
    """One row with a dummy at each end and none inside; returns the errors and the active devices by x."""
    devices = sorted(devices, key=lambda device: device["x"])
    if len({round(device["y"], 3) for device in devices}) != 1:
        return [f"the {what} are not in one row"], []
    dummies = [is_dummy(device, rail) for device in devices]
    if len(devices) < 3 or dummies != [True] + [False] * (len(devices) - 2) + [True]:
        return [f"the {what}' dummies are not at the row's ends"], []
    return [], devices[1:-1]


def ref_errors(devices):
    errors = []

    # core pair: MN2's units have a contact on RS, dummy columns at both ends
    core = sized(devices, "nfet", 20, 15)
    xs = sorted({round(device["x"], 3) for device in core})
    ends = [device for device in core if round(device["x"], 3) in (xs[0], xs[-1])] if xs else []
    active = [device for device in core if device not in ends]
    if not ends or not all(is_dummy(device, "VSS") for device in ends) or any(is_dummy(device, "VSS") for device in active):
        errors.append("the core field's dummies are not its end columns")
    if any(device["gate"] != "VBN_REF" for device in active):
        errors.append("a core unit's gate is not on VBN_REF")
    mn2 = [device for device in active if "RS" in device["ends"]]
    mn1 = [device for device in active if "RS" not in device["ends"]]
    if (len(mn1), len(mn2)) != (15, 12):
        errors.append(f"the core field holds {len(mn1)} units of MN1 and {len(mn2)} of MN2, not 15 and 12")
    elif not close(centroid(mn1), centroid(active)) or not close(centroid(mn2), centroid(active)):
        errors.append("MN1 and MN2 do not share the field's centre")

    # core cascodes: cascode1 drives VBN_REF and cascode2 VBP
    row, cascodes = row_errors(sized(devices, "nfet", 20, 4), "VSS", "core cascodes")
    errors += row
    for net, name in (("VBN_REF", "cascode1"), ("VBP", "cascode2")):
        mine = [device for device in cascodes if net in device["ends"] and device["gate"] == "VBNC"]
        if len(mine) != 6 or not close(centroid(mine), centroid(cascodes)):
            errors.append(f"{name}'s units are off the core cascode row's centre")

    # PMOS units, each group found through the output of the cascodes on its drain
    row, units = row_errors(sized(devices, "pfet", 16, 20), "VDD", "PMOS units")
    errors += row
    row, pcascodes = row_errors(sized(devices, "pfet", 16, 2), "VDD", "PMOS cascodes")
    errors += row
    if not units or not pcascodes:
        return errors
    if min(cascode["y"] for cascode in pcascodes) <= max(unit["y"] for unit in units):
        errors.append("the PMOS cascodes are not in the row above their units")
    group_of_drain = {}
    for cascode in pcascodes:
        outputs = cascode["ends"] & set(GROUP_OF_OUTPUT)
        if len(outputs) != 1:
            errors.append(f"the PMOS cascode at ({cascode['x']:.3f}, {cascode['y']:.3f}) drives {sorted(cascode['ends'])}")
            continue
        cascode["group"] = GROUP_OF_OUTPUT[outputs.pop()]
        for drain in cascode["ends"] - set(REF_PORTS):
            if group_of_drain.setdefault(drain, cascode["group"]) != cascode["group"]:
                errors.append(f"one drain net feeds the cascodes of {group_of_drain[drain]} and {cascode['group']}")
    for unit in units:
        drains = unit["ends"] - {"VDD"}
        drain = drains.pop() if len(drains) == 1 and unit["gate"] == "VBP" else None
        unit["group"] = "nbias_source" if drain == "VBNC" else group_of_drain.get(drain)
        if unit["group"] is None:
            place = f"({unit['x']:.3f}, {unit['y']:.3f})"
            errors.append(f"the PMOS unit at {place} has gate {unit['gate']} and ends {sorted(unit['ends'])}")
    groups = {}
    for unit in units:
        groups.setdefault(unit.get("group"), []).append(unit)
    for group, size in GROUP_SIZES.items():
        mine = groups.get(group, [])
        if len(mine) != size:
            errors.append(f"the number of {group}'s units is {len(mine)}, not {size}")
        elif not close(centroid(mine), centroid(units)):
            errors.append(f"{group}'s units are off the row's centre")

    # every cascode above a unit of its own group, in the units' order
    order = [unit.get("group") for unit in units if unit.get("group") != "nbias_source"]
    if [cascode.get("group") for cascode in pcascodes] != order:
        errors.append("the PMOS cascodes are not in their units' order")
    return errors


@pytest.fixture(scope="module")
def drawn_ref(drawn):
    return drawn.with_name("rolvane_ref.gds")


def extract_ref(path):
    return extract(path, "rolvane_ref", REF_PORTS)


def test_drawn_reference_keeps_its_placement(drawn_ref):
    errors = ref_errors(extract_ref(drawn_ref))
    assert not errors, "\n".join(errors)


def test_every_reference_dummy_is_drawn(drawn_ref):
    devices = extract_ref(drawn_ref)
    counts = []
    sizes = [("nfet", 20, 15, "VSS"), ("nfet", 20, 4, "VSS"), ("pfet", 16, 20, "VDD"), ("pfet", 16, 2, "VDD")]
    for kind, width, length, rail in sizes:
        group = sized(devices, kind, width, length)
        counts.append((len(group), sum(is_dummy(device, rail) for device in group)))
    assert counts == [(33, 6), (14, 2), (19, 2), (18, 2)]


def test_reference_units_swapped_are_refused(tmp_path):
    drawn = patched_build(tmp_path, "layout_ref_units_swapped.patch")
    errors = ref_errors(extract_ref(drawn / "rolvane_ref.gds"))
    assert errors == ["mirror1's units are off the row's centre", "mirror2's units are off the row's centre"]


# trim

TRIM_PORTS = ["RS", "VSS", "T0", "T1", "T2", "T3", "T4"]
TRIM_UNIT = (1.41, 4.22)
TRIM_LAYERS = ("diff", "tap", "poly", "polyres", "licon", "li", "mcon", "met1", "via", "met2")

# the row from left to right, as the schematic splits the resistor
TRIM_ROW = ["dummy"] + ["fixed"] * 14 + ["bit4"] * 4 + ["bit3"] * 2 + ["bit2"] + ["bit1"] * 2 + ["bit0"] * 4 + ["dummy"]


def trim_extract(path):
    """Every resistor unit and switch finger of the drawn trim, with its size, place and terminal nets."""
    if not Path(path).is_file():
        raise DrawingError(f"no GDS at {path}")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("rolvane_trim")
    if cell is None:
        raise DrawingError(f"{path} has no cell rolvane_trim")

    # devices and nets; the resistor body is poly under its marker, so the heads alone conduct
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in TRIM_LAYERS}
    labels = l2n.make_text_layer(layout.layer(*LABEL), "label")
    bulk = l2n.make_layer("bulk")
    body = layers["poly"] & layers["polyres"]
    layers["wire"] = layers["poly"] - layers["polyres"]
    layers["sd"] = layers["diff"] - layers["poly"]
    for name in ("wire", "sd"):
        l2n.register(layers[name], name)
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("nfet"),
                        {"SD": layers["sd"], "G": layers["diff"] & layers["poly"], "P": layers["wire"], "W": bulk})
    l2n.extract_devices(db.DeviceExtractorResistor("unit", 1.0), {"R": body, "C": layers["wire"]})
    for name in ("wire", "sd", "tap", "li", "met1", "met2"):
        l2n.connect(layers[name])
    for lower, upper in [("wire", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
                         ("mcon", "met1"), ("met1", "via"), ("via", "met2")]:
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["met1"], labels)
    l2n.connect_global(bulk, "substrate")
    l2n.connect_global(layers["tap"], "substrate")
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name("rolvane_trim")

    net_of = port_nets(circuit, TRIM_PORTS)

    units, fingers = [], []
    for device in circuit.each_device():
        kind = device.device_class().name
        entry = {"x": device.trans.disp.x, "y": device.trans.disp.y,
                 "w": device.parameter("W"), "l": device.parameter("L")}
        if kind == "unit":
            entry["ends"] = (net_of(device, "A"), net_of(device, "B"))
            units.append(entry)
        else:
            entry["gate"] = net_of(device, "G")
            entry["ends"] = (net_of(device, "S"), net_of(device, "D"))
            fingers.append(entry)
    return units, fingers


def trim_segments(units, fingers):
    """Each unit's segment, from the nets that the switches short, or a list of what hides them."""
    errors = []

    # each switch's two nets
    switches = {}
    for finger in fingers:
        switches.setdefault(finger["gate"], set()).update(finger["ends"])
    if sorted(switches) != [f"T{bit}" for bit in range(5)]:
        return None, [f"the switch gates are {sorted(switches)}, not T0 to T4"]
    for gate, ends in switches.items():
        if len(ends) != 2:
            errors.append(f"the fingers of switch {gate} reach {sorted(ends)}, not two nets")
    if errors:
        return None, errors
    bounds = {frozenset(ends): f"bit{gate[1]}" for gate, ends in switches.items()}
    taps = {"RS", "VSS"}.union(*switches.values())

    # units joined by nets that no switch and no port reaches belong together
    groups = list(range(len(units)))

    def root(k):
        while groups[k] != k:
            k = groups[k]
        return k

    inner = {}
    for k, unit in enumerate(units):
        for net in unit["ends"]:
            if net not in taps:
                inner.setdefault(net, []).append(k)
    for members in inner.values():
        for k in members[1:]:
            groups[root(k)] = root(members[0])
    reach = {}
    for k, unit in enumerate(units):
        reach.setdefault(root(k), set()).update(net for net in unit["ends"] if net in taps)

    segments = []
    for k, unit in enumerate(units):
        ends = frozenset(reach[root(k)])
        if unit["ends"] == ("VSS", "VSS"):
            segments.append("a dummy")
        elif ends in bounds:
            segments.append(f"a unit of {bounds[ends]}")
        elif "RS" in ends and len(ends) == 2:
            segments.append("a unit of fixed")
        else:
            segments.append(f"a unit between {sorted(ends)}")
    return segments, errors


def trim_errors(units, fingers):
    errors = []
    for unit in units:
        if abs(unit["w"] - TRIM_UNIT[0]) > TOLERANCE or abs(unit["l"] - TRIM_UNIT[1]) > TOLERANCE:
            errors.append(f"the unit at x = {unit['x']:.3f} is {unit['w']:.3f} x {unit['l']:.3f} um, not {TRIM_UNIT[0]} x {TRIM_UNIT[1]}")
    if len({round(unit["y"], 3) for unit in units}) != 1:
        errors.append("the trim units are not in one row")
    units = sorted(units, key=lambda unit: unit["x"])
    pitches = {round(second["x"] - first["x"], 3) for first, second in zip(units, units[1:])}
    if len(pitches) > 1:
        errors.append(f"the trim units stand at pitches of {sorted(pitches)} um, not at one pitch")

    segments, problems = trim_segments(units, fingers)
    errors += problems
    if segments is None:
        return errors
    if len(segments) != len(TRIM_ROW):
        errors.append(f"the trim row holds {len(segments)} units, and the table gives {len(TRIM_ROW)}")
        return errors
    for place, (found, expected) in enumerate(zip(segments, TRIM_ROW)):
        wanted = "a dummy" if expected == "dummy" else f"a unit of {expected}"
        if found != wanted:
            errors.append(f"place {place} of the trim row holds {found}, where the table gives {wanted}")
    return errors


@pytest.fixture(scope="module")
def trim_drawn(tmp_path_factory):
    return build(tmp_path_factory.mktemp("trim_gds")).with_name("rolvane_trim.gds")


def test_trim_row_follows_its_table(trim_drawn):
    errors = trim_errors(*trim_extract(trim_drawn))
    assert not errors, "\n".join(errors)


def test_trim_switches_are_drawn_whole(trim_drawn):
    _, fingers = trim_extract(trim_drawn)
    by_gate = {}
    for finger in fingers:
        by_gate.setdefault(finger["gate"], []).append((round(finger["w"], 3), round(finger["l"], 3)))
    assert by_gate == {f"T{bit}": [(10.0, 0.18)] * 16 for bit in range(5)}


def test_missing_trim_gds_is_refused(tmp_path):
    with pytest.raises(DrawingError, match="no GDS"):
        trim_extract(tmp_path / "rolvane_trim.gds")


def test_missing_trim_label_is_refused(trim_drawn, tmp_path):
    with pytest.raises(DrawingError, match="no net is labelled T2"):
        trim_extract(without_label(trim_drawn, "T2", tmp_path))


def test_trim_unit_of_another_length_is_refused(trim_drawn, tmp_path):
    layout = db.Layout()
    layout.read(str(trim_drawn))
    cell = layout.cell("rolvane_trim")

    # the marker of the unit at place 3 grown by 0.5 um into its top head
    shapes = cell.shapes(layout.layer(*LAYERS["polyres"]))
    bodies = sorted(shapes.each(), key=lambda shape: shape.dbbox().left)
    box = bodies[3].dbbox()
    shapes.insert(db.DBox(box.left, box.top, box.right, box.top + 0.5))
    path = tmp_path / "rolvane_trim.gds"
    layout.write(str(path))
    errors = trim_errors(*trim_extract(path))
    assert any("is 1.410 x 4.720 um" in error for error in errors)


def test_trim_bits_exchanged_are_refused(tmp_path):
    drawn = patched_build(tmp_path, "layout_trim_bits_exchanged.patch")
    errors = trim_errors(*trim_extract(drawn / "rolvane_trim.gds"))
    assert errors == [
        "place 21 of the trim row holds a unit of bit1, where the table gives a unit of bit2",
        "place 23 of the trim row holds a unit of bit2, where the table gives a unit of bit1",
    ]


# sourcing outputs

SOURCE_OUTPUTS = [f"SRC{k}" for k in range(1, 5)]
SOURCE_PORTS = ["VDD", "VSS", "VBP", "VBN", "VCASC", "RANGE"] + SOURCE_OUTPUTS
SOURCE_LEG = (6.4, 20)
SOURCE_CASCODE = (10, 1)


def extract_source(path):
    return extract(path, "rolvane_source", SOURCE_PORTS)


def source_errors(devices):
    """Each output's legs on the field's centroid in point-symmetric pairs, its
    two legs on VBP one such pair, dummies around the field and at the cascode
    row's ends, and the cascodes in the legs' order."""
    errors = []

    # cascodes: drain on an output, source on the drain of one leg
    row = sized(devices, "pfet", *SOURCE_CASCODE)
    if len({round(device["y"], 3) for device in row}) != 1:
        return ["the 10/1 devices are not in one row"]
    row.sort(key=lambda device: device["x"])
    cascodes = [device for device in row if len(device["ends"] & set(SOURCE_OUTPUTS)) == 1]
    owner_of_net = {}
    for cascode in cascodes:
        output = (cascode["ends"] & set(SOURCE_OUTPUTS)).pop()
        inner = cascode["ends"] - set(SOURCE_PORTS)
        if cascode["gate"] in SOURCE_PORTS or cascode["bulk"] != "VDD" or len(inner) != 1:
            errors.append(f"the cascode at ({cascode['x']:.3f}, {cascode['y']:.3f}) is wired to {sorted(cascode['ends'])}")
            continue
        cascode["owner"] = output
        net = inner.pop()
        if net in owner_of_net:
            errors.append(f"one leg's drain feeds two cascodes, of {owner_of_net[net][0]['owner']} and {output}")
        owner_of_net[net] = (cascode, len(owner_of_net))
    if not cascodes:
        return errors + ["no cascode drives an output"]
    first, last = row.index(cascodes[0]), row.index(cascodes[-1])
    if row[first:last + 1] != cascodes or first < 1 or last + 1 >= len(row) \
            or not (is_dummy(row[first - 1], "VDD") and is_dummy(row[last + 1], "VDD")):
        errors.append("the cascode row's dummies are not at the ends of the cascodes")

    # legs: source on VDD, drain on one cascode's source
    legs = strings_of(sized(devices, "pfet", *SOURCE_LEG), "VDD")
    for leg in legs:
        if leg["gates"] != 2:
            errors.append(f"a leg strip at ({leg['x']:.3f}, {leg['y']:.3f}) holds {leg['gates']} gates")
        if leg["dummy"]:
            continue
        ends = leg["ends"] or set()
        drains = ends - {"VDD"}
        found = owner_of_net.get(next(iter(drains))) if "VDD" in ends and len(drains) == 1 else None
        if found is None or leg["gate"] is None or leg["bulk"] != {"VDD"}:
            errors.append(f"the leg at ({leg['x']:.3f}, {leg['y']:.3f}) has gate {leg['gate']} and ends {sorted(ends)}")
            continue
        leg["owner"] = found[0]["owner"]
        leg["slot"] = found[1]

    # the field on one full grid, ringed by dummies
    xs = sorted({round(leg["x"], 3) for leg in legs})
    ys = sorted({round(leg["y"], 3) for leg in legs})
    place = {(ys.index(round(leg["y"], 3)) - 1, xs.index(round(leg["x"], 3)) - 1): leg for leg in legs}
    if len(place) != len(legs) or len(legs) != len(xs) * len(ys):
        errors.append(f"the {len(legs)} leg strips do not fill one grid of {len(ys)} rows and {len(xs)} columns")
        return errors
    rows, columns = len(ys) - 2, len(xs) - 2
    for (r, c), leg in sorted(place.items()):
        edge = r in (-1, rows) or c in (-1, columns)
        if edge and not leg["dummy"]:
            errors.append(f"the leg at row {r}, column {c} is not a dummy on VDD")
        if not edge and leg["dummy"]:
            errors.append(f"a dummy sits inside the field at row {r}, column {c}")
    active = [place[(r, c)] for r in range(rows) for c in range(columns)]
    if any("owner" not in leg for leg in active):
        return errors
    centre = centroid(active)

    # gates: VBP on the legs that stay on, one switched line on all the others
    switched = {leg["gate"] for leg in active if leg["gate"] != "VBP"}
    if len(switched) != 1 or switched & set(SOURCE_PORTS):
        errors.append(f"the switched legs' gates are on {sorted(switched)}, not on one inner line")

    # outputs: ten legs in point-symmetric pairs, the two on VBP one pair
    for output in SOURCE_OUTPUTS:
        mine = {key: leg for key, leg in place.items() if leg.get("owner") == output}
        if len(mine) != 10:
            errors.append(f"the number of {output}'s legs is {len(mine)}, not 10")
            continue
        if not close(centroid(list(mine.values())), centre):
            errors.append(f"{output}'s legs are off the field's centre")
        if any(place[(rows - 1 - r, columns - 1 - c)].get("owner") != output for r, c in mine):
            errors.append(f"{output}'s legs are not in point-symmetric pairs")
        on = [leg for leg in mine.values() if leg["gate"] == "VBP"]
        if len(on) != 2 or not close(centroid(on), centre):
            errors.append(f"{output}'s legs on VBP are not one point-symmetric pair")

    # cascodes in the legs' order, column by column, and each output's on the row's centre
    if any(leg["slot"] != rows * c + r for (r, c), leg in place.items() if "slot" in leg):
        errors.append("the cascodes are not in their legs' order")
    for output in SOURCE_OUTPUTS:
        mine = [cascode for cascode in cascodes if cascode.get("owner") == output]
        if len(mine) != 10 or not close(centroid(mine), centroid(cascodes)):
            errors.append(f"{output}'s cascodes are off the row's centre")
    return errors


@pytest.fixture(scope="module")
def drawn_source(drawn):
    return drawn.with_name("rolvane_source.gds")


def test_drawn_source_keeps_its_placement(drawn_source):
    errors = source_errors(extract_source(drawn_source))
    assert not errors, "\n".join(errors)


def test_every_source_dummy_is_drawn(drawn_source):
    devices = extract_source(drawn_source)
    legs = strings_of(sized(devices, "pfet", *SOURCE_LEG), "VDD")
    row = sized(devices, "pfet", *SOURCE_CASCODE)
    assert (len(legs), sum(leg["dummy"] for leg in legs)) == (70, 30)
    # 40 cascodes, 5 level-matching diodes and 2 dummies
    assert (len(row), sum(is_dummy(device, "VDD") for device in row)) == (47, 2)


def test_missing_source_label_is_refused(drawn_source, tmp_path):
    with pytest.raises(DrawingError, match="no net is labelled SRC2"):
        extract_source(without_label(drawn_source, "SRC2", tmp_path))


def test_source_legs_swapped_are_refused(tmp_path):
    drawn = patched_build(tmp_path, "layout_source_legs_swapped.patch")
    errors = source_errors(extract_source(drawn / "rolvane_source.gds"))
    assert errors == [
        "SRC1's legs are off the field's centre", "SRC1's legs are not in point-symmetric pairs",
        "SRC2's legs are off the field's centre", "SRC2's legs are not in point-symmetric pairs",
        "SRC1's cascodes are off the row's centre", "SRC2's cascodes are off the row's centre",
    ]
