"""Table of the typical figures from the output of `signoff sim ... dc noise --corner tt`."""

import re
import sys

from rolvane.measure import MeasureError, _number, _read_lines

# The dc bench runs at the design centre, code 16, and the noise bench at the
# production code that its own trim search finds.
DESIGN_CODE = 16
PRODUCTION = "noise.trim_code"

ROWS = [(f"dc.iout{output}_ua", f"output {output} current", "uA", DESIGN_CODE) for output in range(1, 9)] + [
    ("dc.idd_ua", "supply current less the outputs", "uA", DESIGN_CODE),
    ("noise.out_1k_pa", "noise at 1 kHz, worst output", "pA/rtHz", PRODUCTION),
    ("noise.shared_1k_pa", "  part shared by every output", "pA/rtHz", PRODUCTION),
    ("noise.own_1k_pa", "  part of the output's own", "pA/rtHz", PRODUCTION),
    ("noise.int_na", "noise over 0.5 to 500 Hz, worst output", "nA rms", PRODUCTION),
    ("noise.shared_band_na", "  part shared by every output", "nA rms", PRODUCTION),
    ("noise.own_band_na", "  part of the output's own", "nA rms", PRODUCTION),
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


def code_of(figures, source):
    if source == PRODUCTION:
        code = figures[PRODUCTION]
        if code != int(code) or not 0 <= code <= 31:
            raise MeasureError(f"the noise bench's trim code {code:g} is not a code")
        return int(code)
    return source


def table(figures):
    missing = [name for name in [row[0] for row in ROWS] + [PRODUCTION] if name not in figures]
    if missing:
        raise MeasureError(f"no figure {', '.join(missing)}")
    width = max(len(label) for _, label, _, _ in ROWS)
    lines = [f"{'figure':<{width}}  code  {'value':>8}  unit"]
    for name, label, unit, source in ROWS:
        lines.append(f"{label:<{width}}  {code_of(figures, source):>4}  {figures[name]:>8.5g}  {unit}")
    production = code_of(figures, PRODUCTION)
    lines.append("")
    lines.append(
        f"Code {DESIGN_CODE} is the design centre and code {production} the production code, the one whose "
        "eight-output mean is nearest 5 uA at 27 C and 1.8 V."
    )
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
