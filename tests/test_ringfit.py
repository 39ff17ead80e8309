"""Known answers for the ring's behavioural fit (model/ringfit.py)."""
import numpy as np
import pytest

import measure
from model import ringfit as rf


def cubic(v, f0=2.4e9, kv=5e8, kvv=-1e8, kvvv=4e7):
    dv = v - rf.VF0
    return f0 + kv * dv + kvv * dv ** 2 + kvvv * dv ** 3


def test_fit_recovers_a_known_cubic():
    v = np.linspace(0.25, 1.25, 200)
    fit = rf.fit_band(v, cubic(v), [(0.75, 0.4e-12)])
    assert fit["f0"] == pytest.approx(2.4e9, rel=1e-9)
    assert fit["kv"] == pytest.approx(5e8, rel=1e-6)
    assert fit["kvv"] == pytest.approx(-1e8, rel=1e-5)
    assert fit["kvvv"] == pytest.approx(4e7, rel=1e-4)
    assert fit["fmin"] == pytest.approx(cubic(0.3), rel=1e-6)
    assert fit["fmax"] == pytest.approx(cubic(1.2), rel=1e-6)
    assert fit["cin"] == pytest.approx(0.4e-12)
    assert rf.evaluate(fit, 2.0) == pytest.approx(fit["fmax"])


def test_fit_keeps_a_falling_curve_falling():
    v = np.linspace(0.25, 1.25, 200)
    fit = rf.fit_band(v, cubic(v, kv=-5e8, kvv=0, kvvv=0))
    assert fit["kv"] == pytest.approx(-5e8, rel=1e-6)
    assert fit["fmin"] < fit["fmax"]


def test_pick_band_takes_the_lock_voltage_nearest_vmid_in_either_order():
    v = np.linspace(0.25, 1.25, 101)
    bands = [{"code": c, "v": v, "f": 3.6e9 - 0.14e9 * c + 5e8 * (v - rf.VF0)} for c in range(16)]
    window = (rf.VF0 - 0.3, rf.VF0 + 0.3)
    code, vlock = rf.pick_band(bands, 3.2e9, window)
    # band c reaches 3.2 GHz at vmid + (0.14c - 0.4)/0.5: c = 3 gives vmid + 0.04 V, the nearest
    assert code == 3 and vlock == pytest.approx(rf.VF0 + 0.04, abs=1e-3)
    code2, _ = rf.pick_band(bands[::-1], 3.2e9, window)
    assert code2 == 3


def test_pick_band_none_when_out_of_reach():
    v = np.linspace(0.25, 1.25, 101)
    bands = [{"code": 0, "v": v, "f": 2e9 + 1e8 * v}]
    assert rf.pick_band(bands, 3.2e9, (0.4, 1.1)) is None


def test_capacitance_curve_of_a_known_capacitor():
    t = np.linspace(0, rf.RAMP_T1, 20001)
    v = rf.ramp_voltage(t)
    c = 0.6e-12
    i = c * np.gradient(v, t)
    curve = rf.capacitance_curve(t, i, v)
    assert len(curve) >= 15
    assert all(cap == pytest.approx(c, rel=0.01) for _, cap in curve)


def test_hold_current_and_too_short_input():
    t = np.linspace(0, rf.HOLD_END, 1000)
    assert rf.hold_current(t, np.full(1000, 2e-9)) == pytest.approx(2e-9)
    with pytest.raises(measure.MeasureError):
        rf.hold_current(t[:3], np.zeros(3))
    with pytest.raises(measure.MeasureError):
        rf.fit_band([0.5, 0.6], [1e9, 1.1e9])


# ------------------------------------------------------------------------------------------------
# the cubic about the lock voltage
# ------------------------------------------------------------------------------------------------

def stepped_curve(v):
    """A band whose varactor steps at 0.45 V: Kvco 200 MHz/V well below it, 650 MHz/V above."""
    return 2.4e9 + 425e6 * (v - 0.75) + 225e6 * 0.06 * np.log(np.cosh((v - 0.45) / 0.06))


def test_the_lock_fit_holds_the_local_slope_on_a_cv_step():
    v = np.linspace(0.25, 1.25, 260)
    f = stepped_curve(v)
    for vlock in (0.40, 0.45, 0.50, 0.62, 0.95):
        local = measure.slope_at(v, f, vlock, 0.03)
        fit = rf.fit_at_lock(v, f, vlock)
        assert fit["vf0"] == vlock and fit["f0"] == pytest.approx(stepped_curve(vlock), rel=1e-5)
        assert fit["kv"] == pytest.approx(local, rel=0.05)
        low, high = fit["span"]
        assert low <= min(vlock, rf.VF0) - 0.1 and high >= max(vlock, rf.VF0) + 0.1
        # the search compares counts at vmid: the cubic must hold there too
        at_vmid = rf.evaluate({**fit, "fmin": 0, "fmax": 1e10}, rf.VF0)
        assert at_vmid == pytest.approx(stepped_curve(rf.VF0), abs=5e6)

    # the cubic about vmid over the whole window overstates the slope at 0.40 V by over a quarter
    whole = rf.fit_band(v, f)
    dv = 0.40 - rf.VF0
    slope = whole["kv"] + 2 * whole["kvv"] * dv + 3 * whole["kvvv"] * dv ** 2
    assert slope / measure.slope_at(v, f, 0.40, 0.03) > 1.25


def test_the_lock_fit_of_a_falling_curve_and_its_residual():
    v = np.linspace(0.25, 1.25, 260)
    fit = rf.fit_at_lock(v, cubic(v, kv=-5e8), 0.9)
    dv = 0.9 - rf.VF0
    assert fit["kv"] == pytest.approx(-5e8 - 2e8 * dv + 1.2e8 * dv ** 2, rel=1e-3)
    assert fit["fit_rms_hz"] < 2e4
    assert rf.fit_at_lock(v, stepped_curve(v), 0.45)["fit_rms_hz"] > 1e5


def test_the_lock_fit_fails_outside_the_window_or_on_a_sparse_curve():
    v = np.linspace(0.25, 1.25, 260)
    with pytest.raises(measure.MeasureError):
        rf.fit_at_lock(v, cubic(v), 1.25)
    with pytest.raises(measure.MeasureError):
        rf.fit_at_lock(v[::40], cubic(v[::40]), 0.6)
    with pytest.raises(measure.MeasureError):
        rf.fit_at_lock(v, cubic(v)[:-1], 0.6)
