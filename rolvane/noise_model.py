"""White and flicker parameters of the model's two noise sources, from the noise bench's block shares."""

import argparse
import math
import sys

from rolvane.measure import MeasureError
from rolvane.mismatch import read_log

# The reference, mirror, master and filter reach all eight outputs alike, so
# they make the shared source. The output's own sinks and cascode halves make
# the other. The rest (other outputs, dummies, load pairs) is left out.
SHARED_BLOCKS = ("reference", "mirror", "master", "filter", "cascode_bias", "startup")
OWN_BLOCKS = ("output",)

SPOT_HZ = 1e3
BAND_HZ = (0.5, 500.0)


def white_and_flicker(spot, band, spot_hz=SPOT_HZ, band_hz=BAND_HZ):
    """W (A^2/Hz) and F (A^2) of PSD(f) = W + F / f that give the spot noise (A/rtHz) and the band's rms (A)."""
    low, high = band_hz
    if not 0 < low < high or spot_hz <= 0:
        raise MeasureError(f"need 0 < low < high and a positive spot frequency, got {low:g}, {high:g}, {spot_hz:g}")
    if not (spot > 0 and band > 0):
        raise MeasureError(f"spot and band noise must be positive, got {spot:g} and {band:g}")

    # spot^2 = W + F / spot_hz, band^2 = W (high - low) + F ln(high / low)
    span, decades = high - low, math.log(high / low)
    flicker = (band**2 - span * spot**2) / (decades - span / spot_hz)
    white = spot**2 - flicker / spot_hz
    if white < 0 or flicker < 0:
        raise MeasureError(
            f"no white plus 1/f spectrum gives {spot:g} A/rtHz at {spot_hz:g} Hz and {band:g} A rms "
            f"over {low:g} to {high:g} Hz (W = {white:g}, F = {flicker:g})"
        )
    return white, flicker


def _power(figures, blocks, suffix, scale, where):
    total = 0.0
    for block in blocks:
        name = f"share_{block}_{suffix}"
        if name not in figures:
            raise MeasureError(f"{where}: no {name}")
        total += (figures[name] * scale) ** 2
    return math.sqrt(total)


def parameters(figures, where="noise figures"):
    """The model's shared_white, shared_flicker, own_white and own_flicker from one noise run's shares."""
    result = {}
    for source, blocks in (("shared", SHARED_BLOCKS), ("own", OWN_BLOCKS)):
        spot = _power(figures, blocks, "1k_pa", 1e-12, where)
        band = _power(figures, blocks, "band_na", 1e-9, where)
        try:
            result[f"{source}_white"], result[f"{source}_flicker"] = white_and_flicker(spot, band)
        except MeasureError as exc:
            raise MeasureError(f"{where}, {source} source: {exc}") from None
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rolvane.noise_model")
    parser.add_argument("log", help="the noise bench's script log (post.log), with its share_* figures")
    args = parser.parse_args(argv)

    try:
        figures, errors = read_log(args.log, strict=True)
        if errors:
            raise MeasureError("\n  ".join([f"{args.log} holds lines that are not figures:", *errors]))
        values = parameters(figures, args.log)
    except MeasureError as exc:
        print(f"noise_model: {exc}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
