"""The start's operating point read from an ngspice ASCII raw file, and two starts compared (DR-17)."""
from pathlib import Path

import pytest

import measure
import run_deck

RAW = (Path(__file__).resolve().parent / "cases" / "start_point_raw.txt").read_text()


def test_the_first_point_is_read():
    point = measure.raw_first_point(RAW)
    assert point == {"time": 0.0, "v(a)": 1.2, "v(xq.t)": 2.5e-3, "i(vdd)": -1e-3}


@pytest.mark.parametrize("broken", [
    "",                                                    # nothing
    RAW.replace("No. Variables: 4", "No. Variables: 5"),   # a variable missing
    RAW.replace("\t2.500000000000000e-03", "\tnan"),        # not finite
    RAW.replace("\t2.500000000000000e-03", "\tx2.5"),       # not a number
    RAW.split("Values:")[0],                               # no values
    RAW.replace(" 0\t0.000", " 1\t0.000", 1),               # the first point is not point 0
])
def test_a_garbled_raw_file_fails(broken):
    with pytest.raises(measure.MeasureError):
        measure.raw_first_point(broken)


def test_the_largest_difference_is_over_voltages_in_both_orders():
    a = measure.raw_first_point(RAW)
    b = dict(a, **{"v(a)": 1.2 + 3e-6, "v(xq.t)": 2.5e-3 - 1e-5, "i(vdd)": 5.0})
    for first, second in ((a, b), (b, a)):
        node, difference, count = measure.largest_voltage_difference(first, second)
        assert (node, count) == ("v(xq.t)", 2)
        assert difference == pytest.approx(1e-5)


def test_starts_with_other_nodes_fail():
    a = measure.raw_first_point(RAW)
    with pytest.raises(measure.MeasureError):
        measure.largest_voltage_difference(a, {k: v for k, v in a.items() if k != "v(a)"})
    with pytest.raises(measure.MeasureError):
        measure.largest_voltage_difference({"time": 0.0}, {"time": 0.0})


DECK = "title\nV1 a 0 1\n.control\ntran 1p 10n\nwrdata x.txt v(a)\n.endc\n.end\n"


def test_the_control_block_is_replaced():
    text = run_deck.with_control(DECK, "tran 1p 1p\nwrite start.raw\n")
    assert ".control\ntran 1p 1p\nwrite start.raw\n.endc" in text
    assert "wrdata" not in text and text.startswith("title\nV1 a 0 1\n")


def test_a_deck_with_two_control_blocks_or_no_end_fails():
    with pytest.raises(RuntimeError):
        run_deck.with_control("title\nV1 a 0 1\n", "op")
    with pytest.raises(RuntimeError):
        run_deck.with_control(DECK + ".control\nop\n.endc\n", "op")


def test_thermal_nodesets_can_be_left_out(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt q c b e\nXq c b e 0 npn13G2 Nx=1\n.ends\n")
    deck = "title\nXa 1 2 0 q\n.end\n"
    assert ".nodeset v(xa.xq.t)=0" in run_deck.compose(deck, "h.spice", [cell], {})
    assert ".nodeset" not in run_deck.compose(deck, "h.spice", [cell], {}, thermal=False)
