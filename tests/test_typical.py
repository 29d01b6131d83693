"""Tests for rolvane.typical."""

import pytest

from rolvane.measure import MeasureError
from rolvane.typical import read_figures, table

CURRENTS = ", ".join(f"iout{output}_ua={5 + output / 100:g}" for output in range(1, 9))
NOISE = "out_1k_pa=1.9543, int_na=0.11752, shared_1k_pa=1.6, own_1k_pa=1.1, shared_band_na=0.09, own_band_na=0.07"
LOG = f"""dc tt: supply=-8.4139e-05, idd_ua=43.924, iout_min_ua=5.01, iout_max_ua=5.08, {CURRENTS}
row idd, met on the schematic: 43.92358 uA (at most 50) at tt
noise ss_cold: trim_code=23, out_1k_pa=1.7311, worst_output=6
noise tt: trim_code=15, {NOISE}, worst_output=1
"""


def test_table_of_known_log(tmp_path):
    path = tmp_path / "typical.log"
    path.write_text(LOG)
    figures = read_figures(path)
    assert figures["dc.iout3_ua"] == pytest.approx(5.03)
    assert figures["noise.out_1k_pa"] == pytest.approx(1.9543)
    lines = table(figures).splitlines()
    assert len(lines) == 18
    assert lines[3].split()[-3:] == ["16", "5.03", "uA"]
    assert lines[10].split()[-3:] == ["15", "1.9543", "pA/rtHz"]
    assert lines[11].split()[-3:] == ["15", "1.6", "pA/rtHz"]
    assert lines[12].split()[-3:] == ["15", "1.1", "pA/rtHz"]
    assert lines[15].split()[-4:] == ["15", "0.07", "nA", "rms"]
    assert "code 15 the production code" in lines[-1]


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("noise tt:", "noise ff_hot:"), "noise.out_1k_pa"),
        (lambda text: text.replace("iout5_ua=5.05", "iout5_ua=five"), "not a number"),
        (lambda text: text.replace("idd_ua=43.924", "idd_ua 43.924"), "cannot parse"),
        (lambda text: text.replace(", own_1k_pa=1.1", ""), "noise.own_1k_pa"),
        (lambda text: text.replace("trim_code=15, ", ""), "noise.trim_code"),
        (lambda text: text.replace("trim_code=15", "trim_code=15.5"), "not a code"),
        (lambda text: text.replace("trim_code=15", "trim_code=32"), "not a code"),
    ],
    ids=["no tt noise", "garbled value", "no equals", "no own part", "no code", "half a code", "code past 31"],
)
def test_table_refuses_bad_log(tmp_path, change, message):
    path = tmp_path / "typical.log"
    path.write_text(change(LOG))
    with pytest.raises(MeasureError, match=message):
        table(read_figures(path))
