"""The loop bench reads the corner's supplies from its header: known answers, and a missing one fails."""
import pytest

import measure
import pll


def test_supplies_from_a_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.temp 125\n.param vdd=1.425\n.param vdig=1.14\n")
    assert pll.supplies(header) == (1.425, 1.14)


def test_supplies_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        pll.supplies(tmp_path / "absent.spice")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.5\n")
    with pytest.raises(measure.MeasureError):
        pll.supplies(header)
