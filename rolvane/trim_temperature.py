"""Every trim code against temperature on the model fitted at the corner, with checks on the transistors."""

import argparse
import sys
from pathlib import Path

import numpy as np

from rolvane.measure import simple_table
from rolvane.model import CODES, ModelError, agreement_at, characterise, fit_keys, run_model
from rolvane.simulate import SimulationError

TEMPERATURES = (-20.0, 0.0, 27.0, 45.0, 65.0, 85.0)
CHECK_CODES = (0, 16, 31)
CHECK_TEMPERATURES = (-20.0, 27.0, 45.0, 85.0)
SUPPLY = 1.8
TABLE = "trim_temperature.txt"


def check_keys():
    return [(code, temperature, SUPPLY, 0) for code in CHECK_CODES for temperature in CHECK_TEMPERATURES]


def bench(osdi):
    # The fit never sees 45 C, so those checks are out of sample.
    extra = [("check", *key) for key in check_keys()]
    folder, header, supply, _, transistor, params = characterise(osdi, extra)
    if abs(supply - SUPPLY) > 1e-9:
        raise ModelError(f"the sweep is taken at {SUPPLY} V, and the run is at {supply:g} V (--at vdd={SUPPLY})")

    sweep = [("sweep", code, temperature, SUPPLY, 0) for temperature in TEMPERATURES for code in CODES]
    model = run_model(folder, header, params, sweep, SUPPLY, name="sweep")

    by_key = {point.key(): point.currents().mean() for point in model}
    with open(folder / TABLE, "w") as table:
        table.write("code " + " ".join(f"{temperature:g}" for temperature in TEMPERATURES) + "\n")
        for code in CODES:
            table.write(f"{code} " + " ".join(f"{by_key[(code, temperature, SUPPLY, 0)] * 1e6:.6f}"
                                              for temperature in TEMPERATURES) + "\n")

    fitted = set(fit_keys())
    inside = [key for key in check_keys() if key in fitted]
    outside = [key for key in check_keys() if key not in fitted]
    worst, where = agreement_at(transistor, model, check_keys())
    worst_inside, _ = agreement_at(transistor, model, inside)
    worst_outside, _ = agreement_at(transistor, model, outside)
    print(f"check_err_pct = {worst:.4f}")
    print(f"check_err_code = {where[0]}")
    print(f"check_err_temp = {where[1]:g}")
    print(f"fitted_err_pct = {worst_inside:.4f}")
    print(f"unfitted_err_pct = {worst_outside:.4f}")
    print(f"checks = {len(check_keys())}")


def read_table(path):
    """The model's mean current (uA) by code and temperature, from a run's table."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as exc:
        raise ModelError(f"cannot read {path}: {exc.strerror or exc}") from None
    if not lines or lines[0][0] != "code":
        raise ModelError(f"{path}: no header line")
    try:
        temperatures = [float(text) for text in lines[0][1:]]
        rows = {int(line[0]): [float(text) for text in line[1:]] for line in lines[1:]}
    except ValueError as exc:
        raise ModelError(f"{path}: {exc}") from None
    if sorted(rows) != list(CODES) or any(len(row) != len(temperatures) for row in rows.values()):
        raise ModelError(f"{path}: needs every code 0 to 31 with a value at each of {len(temperatures)} temperatures")
    values = np.array([rows[code] for code in CODES])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ModelError(f"{path}: a current is not a positive number")
    return temperatures, values


def rst_table(temperatures, values, codes=(0, 4, 8, 12, 16, 20, 24, 28, 31)):
    header = ["code", *[f"{temperature:g} C" for temperature in temperatures]]
    body = [[str(code), *[f"{value:.3f}" for value in values[code]]] for code in codes]
    return simple_table(header, body)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rolvane.trim_temperature", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="fit at the corner in the SIGNOFF_ environment, then sweep the model")
    run.add_argument("--osdi", default=str(Path(__file__).resolve().parents[1] / "build" / "rolvane.osdi"))
    show = commands.add_parser("table", help="print a run's table for the datasheet")
    show.add_argument("table")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            bench(arguments.osdi)
        else:
            print(rst_table(*read_table(arguments.table)))
    except SimulationError as exc:
        print(f"Error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
