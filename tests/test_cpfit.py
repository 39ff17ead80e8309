"""Known answers for the pump's behavioural fit (model/cpfit.py)."""
import numpy as np
import pytest

from model import cpfit
import measure

LOG = """ngspice says
vout = 0.4 iup_ua = 390.0 idn_ua = 380.0 mismatch_pct = 2.6
vout = 0.75 iup_ua = 383.0 idn_ua = 387.0 mismatch_pct = -1.0
vout = 1.1 iup_ua = 376.0 idn_ua = 394.0 mismatch_pct = -4.6
delay_up_on_ps = 80.0
delay_dn_on_ps = 60.0
"""


def test_fit_known_lines():
    v, iup, idn, figs = cpfit.parse(LOG)
    p = cpfit.fit(v, iup, idn, figs, tr=80e-12)
    # iup falls 14 uA over 0.7 V: 50 kohm; idn rises 14 uA: 50 kohm
    assert p["ip"] == pytest.approx(383e-6, rel=1e-6)
    assert p["in"] == pytest.approx(387e-6, rel=1e-6)
    assert p["rdsp"] == pytest.approx(50e3, rel=1e-6)
    assert p["rdsn"] == pytest.approx(50e3, rel=1e-6)
    assert p["tr"] == pytest.approx(80e-12)


def test_source_and_sink_are_not_swapped():
    v = np.array([0.4, 0.75, 1.1])
    p = cpfit.fit(v, np.full(3, 300e-6), np.full(3, 400e-6), {}, tr=50e-12)
    assert p["ip"] == pytest.approx(300e-6) and p["in"] == pytest.approx(400e-6)


def test_garbled_log_fails():
    with pytest.raises(measure.MeasureError):
        cpfit.parse("vout = 0.4 iup_ua = 1 idn_ua = 2\n")
    with pytest.raises(measure.MeasureError):
        cpfit.fit([0.75, 0.75, 0.76], [1e-4] * 3, [1e-4] * 3, {}, tr=50e-12)
    with pytest.raises(measure.MeasureError):
        cpfit.fit([0.4, 0.75, 1.1], [1e-4] * 3, [1e-4] * 3, {})


def test_rise_time_of_a_known_ramp_and_its_sign():
    t = np.linspace(0, 2e-9, 2001)
    i = np.clip((t - 0.5e-9) / 100e-12, 0, 1) * 384e-6   # 0 -> 384 uA in 100 ps: 10-90 % = 80 ps
    assert cpfit.rise_time(t, i, 0.2e-9, 2e-9) == pytest.approx(80e-12, rel=0.02)
    assert cpfit.rise_time(t, -i, 0.2e-9, 2e-9) == pytest.approx(80e-12, rel=0.02)
    with pytest.raises(measure.MeasureError):
        cpfit.rise_time(t, np.zeros_like(t), 0.2e-9, 2e-9)
