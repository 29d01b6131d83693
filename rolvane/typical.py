"""Table of the typical figures from the output of `signoff sim ... dc noise --corner tt`."""

import re
import sys

from rolvane.measure import MeasureError, _number, _read_lines

ROWS = [(f"dc.iout{output}_ua", f"output {output} current", "uA") for output in range(1, 9)] + [
    ("dc.idd_ua", "supply current less the outputs", "uA"),
    ("noise.out_1k_pa", "noise at 1 kHz, worst output", "pA/rtHz"),
]

_SUMMARY = re.compile(r"(?P<bench>\w+) (?P<corner>\w+): (?P<figures>.*)")


def read_figures(path, corner="tt"):
    """Figures of every bench summary line at one corner, as BENCH.NAME."""
    figures = {}
    for number, line in enumerate(_read_lines(path), 1):
        match = _SUMMARY.fullmatch(line.strip())
        if not match or match["corner"] != corner:
            continue
        for field in match["figures"].split(", "):
            name, equals, value = field.partition("=")
            if not equals:
                raise MeasureError(f"{path}:{number}: cannot parse {field!r}")
            figures[f"{match['bench']}.{name}"] = _number(value, f"{path}:{number}")
    return figures


def table(figures):
    missing = [name for name, _, _ in ROWS if name not in figures]
    if missing:
        raise MeasureError(f"no figure {', '.join(missing)}")
    width = max(len(label) for _, label, _ in ROWS)
    lines = [f"{'figure':<{width}}  {'value':>8}  unit"]
    lines += [f"{label:<{width}}  {figures[name]:>8.5g}  {unit}" for name, label, unit in ROWS]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m rolvane.typical LOG", file=sys.stderr)
        return 2
    try:
        print(table(read_figures(argv[0])))
    except MeasureError as exc:
        print(f"typical: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
