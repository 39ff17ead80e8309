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


def test_the_loop_length_follows_each_corners_settling(monkeypatch):
    monkeypatch.delenv("POWCAL_LOOP_NS", raising=False)
    # the model settles within 50 ps in 330 ns at typ and 270 ns at fast; slow gets the most room, and
    # each run keeps 200 ns of lock after it
    assert pll.loop_ns("slow") > pll.loop_ns("typ") > pll.loop_ns("fast")
    assert all(pll.loop_ns(corner) >= settled + 200 for corner, settled in (("typ", 330), ("fast", 270)))
    with pytest.raises(measure.MeasureError):
        pll.loop_ns("nominal")
    monkeypatch.setenv("POWCAL_LOOP_NS", "300")
    assert pll.loop_ns("slow") == 300.0
