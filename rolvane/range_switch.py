"""Settling after RANGE is switched while the generator runs, from make range-switch."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rolvane.datasheet import CORNERS, run_folder
from rolvane.measure import MeasureError, back_within, read_table, simple_table

BENCH = "curve_range_switch"
TABLE = "range_switch"
SOURCES = ("isrc1", "isrc2", "isrc3", "isrc4")
COLUMNS = ("time", "iout1", *SOURCES, "vbp", "vrange")

SOURCE_BAND = 0.01
SINK_BAND = 0.001
VBP_BAND = 1e-3
LEAST_SWING = 0.5

# The pin counts as still at its old level while within this share of the
# swing, so the value before an edge is read from the last such sample.
LEVEL_GUARD = 0.05


@dataclass
class Edge:
    rising: bool
    time: float
    source_settle: list
    source_final: list
    sink_peak_pct: float
    sink_back: float
    vbp_peak_mv: float
    vbp_back: float

    @property
    def label(self):
        return "to 1 uA" if self.rising else "to 5 uA"


def _peak(deviation):
    return deviation[np.argmax(np.abs(deviation))]


def _edges(time, pin, where):
    low, high = pin.min(), pin.max()
    swing = high - low
    if swing < LEAST_SWING:
        raise MeasureError(f"{where}: RANGE moves by {swing:g} V, so it never switches")
    middle = low + swing / 2
    above = pin > middle
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if crossings.size == 0:
        raise MeasureError(f"{where}: RANGE never crosses {middle:g} V")

    edges = []
    guard = LEVEL_GUARD * swing
    for index in crossings:
        rising = bool(above[index + 1])
        old = low if rising else high
        fraction = (middle - pin[index]) / (pin[index + 1] - pin[index])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        still = np.flatnonzero(np.abs(pin[: index + 1] - old) <= guard)
        if still.size == 0:
            raise MeasureError(f"{where}: RANGE is never at its old level before the edge at {instant:g} s")
        edges.append((rising, instant, still[-1], index + 1))
    return edges


def read(path):
    """Every RANGE edge of one run's wrdata table, with its settling figures."""
    table = read_table(path)
    missing = [name for name in COLUMNS if name not in table.names]
    if missing:
        raise MeasureError(f"{table.path}: no column {', '.join(missing)}")
    data = {name: table.values[:, table.names.index(name)] for name in COLUMNS}
    time = data["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{table.path}: time does not rise at every sample")

    edges = _edges(time, data["vrange"], table.path)
    results = []
    for number, (rising, instant, before, first) in enumerate(edges):
        end = edges[number + 1][2] + 1 if number + 1 < len(edges) else len(time)
        window = slice(first, end)
        if end - first < 3:
            raise MeasureError(f"{table.path}: the window after the edge at {instant:g} s has no samples")
        where = f"{table.path}: after the edge at {instant * 1e6:g} us,"
        window_time = time[window]

        settle, final = [], []
        for name in SOURCES:
            current = data[name][window]
            if current[-1] <= 0:
                raise MeasureError(f"{where} {name} ends at {current[-1]:g} A")
            try:
                settled = back_within(window_time, current, current[-1], SOURCE_BAND * current[-1])
            except MeasureError as exc:
                raise MeasureError(f"{where} {name} {exc}") from None
            if settled is None:
                raise MeasureError(f"{where} {name} stays within 1% of its final value, so its range did not change")
            settle.append(settled - instant)
            final.append(current[-1])

        steady = data["iout1"][before]
        if steady <= 0:
            raise MeasureError(f"{where} iout1 is {steady:g} A before the edge")
        sink = data["iout1"][window]
        vbp_steady = data["vbp"][before]
        vbp = data["vbp"][window]
        try:
            sink_back = back_within(window_time, sink, steady, SINK_BAND * steady)
        except MeasureError as exc:
            raise MeasureError(f"{where} iout1 {exc}") from None
        try:
            vbp_back = back_within(window_time, vbp, vbp_steady, VBP_BAND)
        except MeasureError as exc:
            raise MeasureError(f"{where} vbp {exc}") from None

        results.append(Edge(
            rising=rising,
            time=instant,
            source_settle=settle,
            source_final=final,
            sink_peak_pct=100 * _peak(sink / steady - 1),
            sink_back=0.0 if sink_back is None else sink_back - instant,
            vbp_peak_mv=1e3 * _peak(vbp - vbp_steady),
            vbp_back=0.0 if vbp_back is None else vbp_back - instant,
        ))
    return results


def read_run(run, corner):
    return read(run_folder(run, BENCH, corner) / TABLE)


def rst_table(rows):
    """rows: (corner, Edge) pairs."""
    header = [
        "corner", "switch", "SRC1 (us)", "SRC2 (us)", "SRC3 (us)", "SRC4 (us)",
        "OUT1 peak (%)", "OUT1 to 0.1% (us)", "VBP peak (mV)", "VBP to 1 mV (us)",
    ]
    body = []
    for corner, edge in rows:
        body.append([
            corner,
            edge.label,
            *(f"{settle * 1e6:.2f}" for settle in edge.source_settle),
            f"{edge.sink_peak_pct:+.3f}",
            f"{edge.sink_back * 1e6:.2f}",
            f"{edge.vbp_peak_mv:+.2f}",
            f"{edge.vbp_back * 1e6:.2f}",
        ])
    return simple_table(header, body)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rolvane.range_switch", description=__doc__)
    parser.add_argument("run", help="the run folder of make range-switch (build/range_switch)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners with commas between them")
    arguments = parser.parse_args(argv)

    try:
        rows = []
        for corner in arguments.corners.split(","):
            edges = read_run(arguments.run, corner)
            if [edge.rising for edge in edges] != [True, False]:
                raise MeasureError(f"{arguments.run}: {corner} does not switch RANGE up and then down once each")
            rows += [(corner, edge) for edge in edges]
    except MeasureError as exc:
        print(f"range_switch: {exc}", file=sys.stderr)
        return 1
    print(rst_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
