"""The loop bench reads the corner's supplies from its header, and the filter bench sets the filter's
measured values against its design values: known answers, and a missing or garbled input fails."""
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


DESIGN = {"r1": 4.0e3, "c1": 45e-12, "c2": 1.26e-12, "r3": 510.0}


def test_the_filter_at_its_design_values_and_at_the_corners_spread():
    assert pll.filter_misses(dict(DESIGN, c3=1e-13)) == []
    # the slow and fast corners' filters as lpf_values.sp measured them
    slow = {"r1": 4473.23, "c1": 4.95908e-11, "c2": 1.39652e-12, "r3": 559.536}
    fast = {"r1": 3575.98, "c1": 4.05655e-11, "c2": 1.14324e-12, "r3": 468.348}
    assert pll.filter_misses(slow) == [] and pll.filter_misses(fast) == []


def test_a_filter_value_off_its_design_is_named():
    # R1 drawn at half width doubles; a C2 at half its area halves
    doubled = pll.filter_misses(dict(DESIGN, r1=8.0e3))
    assert doubled == ["R1 8 kohm against 4 kohm (+100.0 %)"]
    assert pll.filter_misses(dict(DESIGN, c2=0.63e-12)) == ["C2 0.63 pF against 1.26 pF (-50.0 %)"]
    # the tolerance holds from both sides, and several misses keep the design table's order
    assert pll.filter_misses(dict(DESIGN, r3=510.0 * 1.16)) != [] and pll.filter_misses(dict(DESIGN, r3=510.0 * 0.84)) != []
    both = pll.filter_misses(dict(DESIGN, r3=1e3, c1=20e-12))
    assert [miss.split()[0] for miss in both] == ["C1", "R3"]


def test_a_missing_filter_value_fails():
    with pytest.raises(measure.MeasureError, match="r3"):
        pll.filter_misses({key: value for key, value in DESIGN.items() if key != "r3"})


def test_the_filter_bench_from_its_run(monkeypatch, tmp_path, capsys):
    log = ("lpf_r1_ohm = 7996.5\nlpf_c1_f = 4.507e-11\nlpf_c2_f = 1.2697e-12\nlpf_r3_ohm = 511.9\n"
           "lpf_c3_f = 1.0218e-13\n")
    monkeypatch.setattr(pll.modelfits.run_deck, "run", lambda *args, **kwargs: log)
    assert pll.filter_check(tmp_path) == ["R1 7.997 kohm against 4 kohm (+99.9 %)"]
    out = capsys.readouterr().out
    assert "filter_r1_off_pct = +99.91" in out and "filter_c1_off_pct = +0.16" in out
    # a run that prints no R3 fails
    monkeypatch.setattr(pll.modelfits.run_deck, "run", lambda *args, **kwargs: log.replace("lpf_r3_ohm", "lpf_r"))
    with pytest.raises(measure.MeasureError):
        pll.filter_check(tmp_path)


def test_crossing_voltage_is_the_lowest_voltage_reaching_the_target_in_either_order():
    band = {"v": [0.3, 0.5, 0.7, 0.9], "f": [3.0e9, 3.1e9, 3.3e9, 3.4e9]}
    assert pll.crossing_voltage(band, 3.2e9) == pytest.approx(0.6)
    backwards = {"v": band["v"][::-1], "f": band["f"][::-1]}
    assert pll.crossing_voltage(backwards, 3.2e9) == pytest.approx(0.6)
    assert pll.crossing_voltage(band, 3.5e9) is None
    assert pll.crossing_voltage(band, 2.9e9) == pytest.approx(0.3)
