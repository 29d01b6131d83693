"""Readers for the run folders of `make datasheet`."""

import re
from pathlib import Path

import numpy as np

from rolvane.measure import MeasureError, _number, _read_lines, read_table
from rolvane.mismatch import collect, read_log

CORNERS = ("tt", "ss_cold", "ff_hot")
TRIM_CODES = 32
MATCH_SAMPLES = 50

_COMMIT = re.compile(r"[0-9a-f]{7,40}(-dirty)?")
_PRINT_HEADER = re.compile(r"Index\s+(\S+)\s*")
_PRINT_ROW = re.compile(r"(\d+)\s+(\S+)\s*")


def run_commit(data):
    """The commit that make datasheet ran on, as it wrote it beside the run folders."""
    lines = [line.strip() for line in _read_lines(Path(data) / "commit") if line.strip()]
    if len(lines) != 1 or not _COMMIT.fullmatch(lines[0]):
        raise MeasureError(f"{Path(data) / 'commit'}: {' '.join(lines)!r} is not one commit")
    return lines[0]


def run_folder(run, bench, corner):
    """One corner's folder of a bench, refused if its deck printed an error line."""
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    _, errors = read_log(folder / "run.log", strict=False)
    if errors:
        raise MeasureError(f"{folder} is void:\n  " + "\n  ".join(errors))
    return folder


def curve(run, bench, corner, name, columns):
    """A wrdata table, checked for the columns the plot needs."""
    table = read_table(run_folder(run, bench, corner) / name)
    missing = [column for column in columns if column not in table.names]
    if missing:
        raise MeasureError(f"{table.path}: no column {', '.join(missing)}")
    return {column: table.values[:, table.names.index(column)] for column in table.names}


def read_print_vector(path, name, length):
    """One vector as ngspice's `print VECTOR > FILE` writes it, with its index column."""
    lines = [(number, line) for number, line in enumerate(_read_lines(path), 1) if line.strip()]
    headers = [index for index, (_, line) in enumerate(lines) if _PRINT_HEADER.fullmatch(line.strip())]
    if len(headers) != 1:
        raise MeasureError(f"{path}: expected one 'Index {name}' header, found {len(headers)}")
    header = _PRINT_HEADER.fullmatch(lines[headers[0]][1].strip())
    if header[1] != name:
        raise MeasureError(f"{path}: the vector is {header[1]}, not {name}")

    values = []
    for number, line in lines[headers[0] + 1:]:
        where = f"{path}:{number}"
        text = line.strip()
        if set(text) == {"-"}:
            continue
        row = _PRINT_ROW.fullmatch(text)
        if not row:
            raise MeasureError(f"{where}: cannot parse {text!r}")
        if int(row[1]) != len(values):
            raise MeasureError(f"{where}: index {row[1]} where {len(values)} was due")
        values.append(_number(row[2], where))
    if len(values) != length:
        raise MeasureError(f"{path}: {len(values)} values of {name}, expected {length}")
    return np.array(values)


def trim_table(run, corner):
    """The eight-output mean at every code, in A, from the run at 27 C and 1.8 V."""
    folder = run_folder(run, "curve_trim", f"{corner}_temp_27.0_vdd_1.8")
    means = read_print_vector(folder / "trim_table", "mean_iout", TRIM_CODES)
    if np.any(means <= 0):
        raise MeasureError(f"{run}: a code at {corner} has no current")
    return means


def match_deviations(run, samples=MATCH_SAMPLES):
    """Every sample's eight deviations from the mean, in %, one row a sample."""
    figures, names = collect(run, "match", samples)
    wanted = [f"dev{output}_pct" for output in range(1, 9)]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasureError(f"{run}: the match samples lack {', '.join(missing)}")
    return np.array([[figures[label][name] for name in wanted] for label in sorted(figures)])
