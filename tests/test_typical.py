"""Tests for rolvane.typical."""

import pytest

from rolvane.measure import MeasureError
from rolvane.typical import read_figures, table

CURRENTS = ", ".join(f"iout{output}_ua={5 + output / 100:g}" for output in range(1, 9))
LOG = f"""dc tt: supply=-8.4139e-05, idd_ua=43.924, iout_min_ua=5.01, iout_max_ua=5.08, {CURRENTS}
row idd, met on the schematic: 43.92358 uA (at most 50) at tt
noise ss_cold: out_1k_pa=1.7311, worst_output=6
noise tt: trim_code=16, out_1k_pa=1.9543, int_na=0.11752, worst_output=1
"""


def test_table_of_known_log(tmp_path):
    path = tmp_path / "typical.log"
    path.write_text(LOG)
    figures = read_figures(path)
    assert figures["dc.iout3_ua"] == pytest.approx(5.03)
    assert figures["noise.out_1k_pa"] == pytest.approx(1.9543)
    lines = table(figures).splitlines()
    assert len(lines) == 11
    assert lines[3].split()[-2:] == ["5.03", "uA"]
    assert lines[-1].split()[-2:] == ["1.9543", "pA/rtHz"]


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("noise tt:", "noise ff_hot:"), "noise.out_1k_pa"),
        (lambda text: text.replace("iout5_ua=5.05", "iout5_ua=five"), "not a number"),
        (lambda text: text.replace("idd_ua=43.924", "idd_ua 43.924"), "cannot parse"),
    ],
    ids=["no tt noise", "garbled value", "no equals"],
)
def test_table_refuses_bad_log(tmp_path, change, message):
    path = tmp_path / "typical.log"
    path.write_text(change(LOG))
    with pytest.raises(MeasureError, match=message):
        table(read_figures(path))
