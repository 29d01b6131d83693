"""Worst sample and sigma of each figure of a `signoff sim --samples` run."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rolvane.measure import MeasureError, _number, _read_lines, simple_table

_FIGURE_LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*")
_ERROR_LINE = re.compile(r"\s*error\b", re.IGNORECASE)


@dataclass
class Spread:
    name: str
    count: int
    mean: float
    sigma: float
    least: float
    least_sample: str
    greatest: float
    greatest_sample: str


def read_log(path, strict):
    """Figures printed as `name = value`, and the lines that void the run."""
    figures, errors = {}, []
    for number, line in enumerate(_read_lines(path), 1):
        where = f"{path}:{number}"
        if _ERROR_LINE.match(line):
            errors.append(f"{where}: {line.strip()}")
            continue
        match = _FIGURE_LINE.fullmatch(line)
        if match:
            if match[1] in figures:
                raise MeasureError(f"{where}: {match[1]} is printed twice")
            figures[match[1]] = _number(match[2], where)
        elif strict and line.strip():
            errors.append(f"{where}: {line.strip()}")
    return figures, errors


def read_sample(folder):
    """One sample's figures from its deck log and, if the bench has one, its script log."""
    folder = Path(folder)
    figures, errors = read_log(folder / "run.log", strict=False)

    # A script's log holds figures only, so any other line is its complaint.
    if (folder / "post.log.cmd").exists():
        post, post_errors = read_log(folder / "post.log", strict=True)
        errors += post_errors
        for name, value in post.items():
            if name in figures:
                raise MeasureError(f"{folder}: {name} is printed by both the deck and its script")
            figures[name] = value

    if errors:
        raise MeasureError(f"{folder.name} is void:\n  " + "\n  ".join(errors))
    if not figures:
        raise MeasureError(f"{folder}: no figures")
    return figures


def point_of(label):
    """The operating point a sample folder belongs to: its name before `_sample_`."""
    return label.rsplit("_sample_", 1)[0]


def sample_folders(run, bench):
    bench_folder = Path(run) / "spec" / bench
    if not bench_folder.is_dir():
        raise MeasureError(f"{bench_folder}: no such bench folder")
    folders = sorted(path for path in bench_folder.glob("*_sample_*") if path.is_dir())
    if not folders:
        raise MeasureError(f"{bench_folder}: no sample runs")
    return folders


def collect(run, bench, samples=None):
    """Every sample's figures, keyed by folder name; `samples` is the count at each point."""
    folders = sample_folders(run, bench)
    if samples is not None:
        counts = {}
        for folder in folders:
            counts[point_of(folder.name)] = counts.get(point_of(folder.name), 0) + 1
        for point, count in counts.items():
            if count != samples:
                raise MeasureError(
                    f"{Path(run) / 'spec' / bench}: {count} sample runs at {point}, expected {samples}"
                )

    # Read every sample before giving up, so that all void samples are named.
    figures, voids = {}, []
    for folder in folders:
        try:
            figures[folder.name] = read_sample(folder)
        except MeasureError as exc:
            voids.append(str(exc))
    if voids:
        raise MeasureError(f"{len(voids)} of {len(folders)} samples failed\n" + "\n".join(voids))

    names = sorted({name for sample in figures.values() for name in sample})
    for folder, sample in figures.items():
        missing = [name for name in names if name not in sample]
        if missing:
            raise MeasureError(f"{folder}: no {', '.join(missing)}")
    return figures, names


def by_point(figures):
    """The samples split by operating point, in the order the folders sort."""
    points = {}
    for label, sample in figures.items():
        points.setdefault(point_of(label), {})[label] = sample
    return points


def spreads(figures, names):
    labels = list(figures)
    result = []
    for name in names:
        values = np.array([figures[label][name] for label in labels])
        least, greatest = int(np.argmin(values)), int(np.argmax(values))
        result.append(
            Spread(
                name=name,
                count=len(values),
                mean=float(values.mean()),
                sigma=float(values.std(ddof=1)) if len(values) > 1 else 0.0,
                least=float(values[least]),
                least_sample=labels[least],
                greatest=float(values[greatest]),
                greatest_sample=labels[greatest],
            )
        )
    return result


def table(bench, rows):
    """An RST simple table of the spreads."""
    header = ["figure", "samples", "mean", "sigma", "least", "least in", "greatest", "greatest in"]
    body = [
        [
            f"{bench}.{row.name}",
            str(row.count),
            f"{row.mean:.5g}",
            f"{row.sigma:.4g}",
            f"{row.least:.5g}",
            row.least_sample,
            f"{row.greatest:.5g}",
            row.greatest_sample,
        ]
        for row in rows
    ]
    return simple_table(header, body)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rolvane.mismatch")
    parser.add_argument("run", help="the folder given to signoff sim --out")
    parser.add_argument("bench")
    parser.add_argument("--samples", type=int, help="fail unless exactly this many samples ran")
    args = parser.parse_args(argv)

    try:
        figures, names = collect(args.run, args.bench, args.samples)
    except MeasureError as exc:
        print(f"mismatch {args.bench}: {exc}", file=sys.stderr)
        return 1

    # Samples at different points (temperatures, supplies) are never pooled.
    tables = [
        f"{point}\n\n{table(args.bench, spreads(samples, names))}"
        for point, samples in by_point(figures).items()
    ]
    print("\n\n".join(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
