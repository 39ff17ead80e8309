"""Known answers for the sampled loop (model/zdomain.py)."""
import json
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm
from scipy.optimize import brentq

import measure
from model import fits as fitsmod
from model import zdomain

CASES = Path(__file__).resolve().parent / "cases"
LPF = {"r1": 4.3e3, "c1": 70e-12, "c2": 1.2e-12, "r3": 1.0e3, "c3": 0.1e-12}
T = 10e-9


def second_order(gain=1.0, delay=0.0):
    """A series R1-C1 alone (no C2, no C3, no R3): G(s) = K (1 + s R1 C1) / (s^2 C1)."""
    lpf = {"r1": 4.3e3, "c1": 70e-12, "c2": 0.0, "r3": 0.0, "c3": 0.0}
    return zdomain.SampledLoop(384e-6, 1.17 * gain, lpf, 0.0, 500e6, 32, 100e6, delay), lpf


def closed_form(theta, a, b):
    """The second-order loop's L(e^(j theta)) with no delay:
    A T z/(z - 1)^2 + B/(z - 1) = -A T / (4 sin^2(theta/2)) - B/2 - j (B/2) cot(theta/2)."""
    half = theta / 2
    return -a * T / (4 * np.sin(half) ** 2) - b / 2 - 0.5j * b / np.tan(half)


def test_second_order_closed_form_crossover_and_margin():
    loop, lpf = second_order()
    k = 1.17 * 384e-6 * 500e6 / (32 * 100e6)
    a, b = k / lpf["c1"], k * lpf["r1"]
    theta = brentq(lambda x: abs(closed_form(x, a, b)) - 1, 1e-4, np.pi - 1e-6)
    fc = theta / (2 * np.pi * T)
    margin = 180 + np.degrees(np.angle(closed_form(theta, a, b)))
    assert loop.unity_gain() == pytest.approx(fc, rel=1e-6)
    assert loop.phase_margin() == pytest.approx(margin, abs=1e-4)
    # this case: about 4.9 MHz and 75 degrees, 9 degrees short of atan(w R1 C1): w T / 2
    assert 4.8e6 < fc < 5.1e6 and 74 < margin < 76


def test_twice_the_gain_moves_the_crossover():
    one, _ = second_order()
    two, _ = second_order(gain=2.0)
    assert two.unity_gain() / one.unity_gain() > 1.6


def test_a_whole_period_of_delay_costs_its_phase_and_a_part_less():
    base = zdomain.SampledLoop(384e-6, 1.17, LPF, 1.3e-12, 500e6, 32, 100e6, 0.0)
    whole = zdomain.SampledLoop(384e-6, 1.17, LPF, 1.3e-12, 500e6, 32, 100e6, T)
    fc = base.unity_gain()
    # L(z) z^-1: the same magnitude, the phase less by w T
    assert whole.unity_gain() == pytest.approx(fc, rel=1e-6)
    assert base.phase_margin() - whole.phase_margin() == pytest.approx(360 * fc * T, rel=1e-6)

    # a step inside a period is read alike at every sample: a part of T costs less than w d
    losses = []
    for delay in (0.5e-9, 3e-9, 6e-9):
        late = zdomain.SampledLoop(384e-6, 1.17, LPF, 1.3e-12, 500e6, 32, 100e6, delay)
        losses.append(base.phase_margin() - late.phase_margin())
        assert 0 < losses[-1] < 360 * late.unity_gain() * delay
    assert losses == sorted(losses)


def test_filter_impedance_limits():
    f = np.array([10.0, 5e9])
    z = zdomain.impedance(LPF, 0.0, f)
    total = LPF["c1"] + LPF["c2"] + LPF["c3"]
    assert abs(z[0]) == pytest.approx(1 / (2 * np.pi * 10 * total), rel=1e-4)
    # far above every corner: C2 in parallel with R3-C3 seen through C3's divider, below 1/(w C2)
    assert abs(z[1]) < 1 / (2 * np.pi * 5e9 * LPF["c2"])


def simulate(loop_args, step, cycles):
    """An independent cycle-stepped loop: filter, varactor lag and divider edge stepped exactly by
    their node equations, each charge an impulse `delay` after the reference edge that measured it."""
    icp, gain, lpf, cin, kvco, ratio, fref, delay, lag = loop_args
    c3 = lpf["c3"] + cin
    r1, c1, c2, r3 = lpf["r1"], lpf["c1"], lpf["c2"], lpf["r3"]
    # states: v_in, v_n1, v_ctrl, varactor node, fb delay (s)
    a = np.array([[-1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r1 * c2), 1 / (r3 * c2), 0, 0],
                  [1 / (r1 * c1), -1 / (r1 * c1), 0, 0, 0],
                  [1 / (r3 * c3), 0, -1 / (r3 * c3), 0, 0],
                  [0, 0, 1 / lag, -1 / lag, 0],
                  [0, 0, 0, -kvco / (ratio * fref), 0]])
    period = 1 / fref
    state = np.array([0, 0, 0, 0, -step], float)
    now, errors, pending = 0.0, [], []
    for k in range(cycles):
        # charges due before this reference edge, in time order
        while pending and pending[0][0] < k * period:
            when, charge = pending.pop(0)
            state = expm(a * (when - now)) @ state
            state[0] += charge / c2
            now = when
        state = expm(a * (k * period - now)) @ state
        now = k * period
        error = -state[4]
        errors.append(error)
        pending.append((now + delay, -gain * icp * error))
    return np.array(errors)


@pytest.mark.parametrize("delay, lag", [(0.0, 1e-12), (0.44e-9, 2.5e-9), (13e-9, 4e-9)])
def test_phase_step_matches_an_independent_cycle_stepped_loop(delay, lag):
    args = (384e-6, 1.17, LPF, 1.3e-12, 520e6, 32, 100e6, delay, lag)
    loop = zdomain.SampledLoop(*args)
    expected = simulate(args, -1e-9, 80)
    got = loop.phase_step(-1e-9, 80)
    assert np.max(np.abs(got - expected)) < 1e-3 * 1e-9
    assert got[0] == -1e-9 and abs(got[-1]) < 0.1e-9


def test_the_ring_lag_costs_margin():
    base = zdomain.SampledLoop(384e-6, 1.17, LPF, 1.3e-12, 520e6, 32, 100e6, 0.4e-9)
    lagged = zdomain.SampledLoop(384e-6, 1.17, LPF, 1.3e-12, 520e6, 32, 100e6, 0.4e-9, 2.5e-9)
    fc = base.unity_gain()
    loss = base.phase_margin() - lagged.phase_margin()
    # no more than the pole's phase at the old crossover, which the pole itself lowers
    assert 0.7 * np.degrees(np.arctan(2 * np.pi * fc * 2.5e-9)) < loss < np.degrees(np.arctan(2 * np.pi * fc * 2.5e-9))


def test_phase_step_sign_follows_the_step():
    loop = zdomain.SampledLoop(384e-6, 1.17, LPF, 1.3e-12, 520e6, 32, 100e6, 0.4e-9)
    early, late = loop.phase_step(1e-9, 30), loop.phase_step(-1e-9, 30)
    assert np.allclose(early, -late)
    assert early[1] < early[0]


def test_closed_loop_bandwidth_above_the_crossover_with_peaking():
    loop = zdomain.SampledLoop(384e-6, 1.17, LPF, 1.3e-12, 520e6, 32, 100e6, 0.4e-9)
    assert loop.unity_gain() < loop.closed_loop_bandwidth() < 3 * loop.unity_gain()
    assert abs(loop.closed_loop(loop.closed_loop_bandwidth())) == pytest.approx(2 ** -0.5, rel=1e-6)


def test_bad_loop_inputs_fail():
    with pytest.raises(measure.MeasureError):
        zdomain.SampledLoop(384e-6, 1.17, LPF, 1.3e-12, -520e6, 32, 100e6, 0.4e-9)
    with pytest.raises(measure.MeasureError):
        zdomain.SampledLoop(float("nan"), 1.17, LPF, 1.3e-12, 520e6, 32, 100e6, 0.4e-9)
    with pytest.raises(measure.MeasureError):
        zdomain.SampledLoop(384e-6, 1.17, LPF, 1.3e-12, 520e6, 32, 100e6, -1e-9)
    with pytest.raises(measure.MeasureError):
        zdomain.SampledLoop(384e-6, 1.17, {**LPF, "c1": 0.0, "c2": 0.0, "c3": 0.0}, 0.0, 520e6, 32, 100e6, 0)
    # a loop so strong that its gain stays above one to half the reference frequency
    with pytest.raises(measure.MeasureError):
        zdomain.SampledLoop(384e-3, 1.17, LPF, 1.3e-12, 520e6, 32, 100e6, 0).unity_gain()


# ------------------------------------------------------------------------------------------------
# points and bands
# ------------------------------------------------------------------------------------------------

def linear_band(code, f0, kv=500e6):
    return {"code": code, "vf0": 0.75, "f0": f0, "kv": kv, "kvv": 0.0, "kvvv": 0.0,
            "cap": [[0.3, 1.2e-12], [1.2, 1.5e-12]]}


def test_bracketing_bands_in_either_order():
    bands = [linear_band(c, 3.6e9 - 0.16e9 * c) for c in range(16)]
    picked = zdomain.bracketing_bands(bands, 3.2e9)
    assert sorted(b["code"] for b in picked) == [2, 3]
    assert sorted(b["code"] for b in zdomain.bracketing_bands(bands[::-1], 3.2e9)) == [2, 3]
    assert [b["code"] for b in zdomain.bracketing_bands(bands, 5e9)] == [0]


def test_lock_voltage_kvco_and_capacitance_of_a_known_cubic():
    band = {**linear_band(0, 2.4e9), "kvv": -1e8, "kvvv": 4e7}
    v = zdomain.band_lock_voltage(band, 2.45e9, (0.3, 1.2))
    assert float(zdomain.band_frequency(band, v)) == pytest.approx(2.45e9, rel=1e-9)
    assert 0.75 < v < 0.9
    dv = v - 0.75
    assert zdomain.band_kvco(band, v) == pytest.approx(5e8 - 2e8 * dv + 1.2e8 * dv ** 2)
    assert zdomain.ring_capacitance(band, 0.75) == pytest.approx(1.35e-12)
    assert zdomain.band_lock_voltage(band, 3.2e9, (0.3, 1.2)) is None


def test_pump_current_at_the_lock_voltage():
    pump = {"ip": 400e-6, "in": 380e-6, "rdsp": 50e3, "rdsn": 100e3}
    assert zdomain.pump_current(pump, 0.75) == pytest.approx(390e-6)
    # at 1.25 V the source loses 10 uA, the sink gains 5 uA
    assert zdomain.pump_current(pump, 1.25) == pytest.approx(387.5e-6)


def test_point_cases_of_the_typical_fits():
    fits = fitsmod.load(CASES / "fits_typ.json")
    cases = zdomain.point_cases(fits)
    assert {c["ratio"] for c in cases} == {16, 20, 24, 28, 32}
    assert all(len([c for c in cases if c["ratio"] == r]) == 2 for r in (16, 20, 24, 28, 32))
    for case in cases:
        if case["vlock"] is None:
            continue
        assert 1e6 < case["bw"] < 20e6 and 20 < case["pm"] < 90
        band = fits["ring"]["bands"][case["band"]]
        curve = zdomain.lock_fit(band, case["ratio"])
        assert float(zdomain.band_frequency(curve, case["vlock"])) == pytest.approx(case["target"], rel=1e-6)


def test_the_rows_take_the_local_slope_at_the_lock_voltage():
    fits = fitsmod.load(CASES / "fits_typ.json")
    cases = zdomain.point_cases(fits)
    assert all(case["fit"] == "lock" for case in cases)
    for case in cases:
        band = fits["ring"]["bands"][case["band"]]
        local = measure.slope_at(band["v"], band["f"], case["vlock"], 0.03)
        assert case["kvco"] == pytest.approx(local, rel=0.02)
    # typ, band 3 at 0.448 V: the vmid fit gives 215 MHz/V against the curve's 164
    case = next(c for c in cases if c["ratio"] == 32 and c["band"] == 3)
    assert case["kvco"] == pytest.approx(164.3e6, rel=0.01)
    assert zdomain.band_kvco(fits["ring"]["bands"][3], case["vlock"]) > 1.25 * case["kvco"]


def test_a_band_without_a_lock_fit_keeps_its_vmid_fit():
    fits = fitsmod.load(CASES / "fits_typ.json")
    band = fits["ring"]["bands"][3]
    band["lock_fits"] = []
    case = zdomain.point_case(fits, 32, 8, band)
    assert case["fit"] == "vmid" and case["fit_rms_hz"] == band["fit_rms_hz"]
    assert case["kvco"] == pytest.approx(zdomain.band_kvco(band, case["vlock"]))


def test_fits_case_is_generated():
    data = json.loads((CASES / "fits_typ.json").read_text())
    assert data["generated_by"].startswith(("python3 -m model.fits", "python3 benches/pll.py blocks"))


def test_blocks_bench_prints_every_case(capsys):
    import pll
    fits = fitsmod.load(CASES / "fits_typ.json")
    pll.report_model(fits)
    out = capsys.readouterr().out
    figures = [line.split(" = ")[0] for line in out.split("\n") if " = " in line and ":" not in line]
    assert figures.count("bw_mhz") == figures.count("pm_deg") == figures.count("cl_bw_mhz") == 10
    assert sum(line.startswith("model_") for line in out.split("\n")) == 10
    assert out.count("(cubic about vlock, residual ") == 10


def test_blocks_bench_fails_on_a_band_out_of_reach(capsys):
    import pll
    fits = fitsmod.load(CASES / "fits_typ.json")
    # bands that bracket their points at vmid but tune no further than their vmid frequencies, whose
    # curves therefore gave no lock fits
    for band in fits["ring"]["bands"]:
        band["kv"], band["kvv"], band["kvvv"], band["lock_fits"] = 1e3, 0.0, 0.0, []
    with pytest.raises(measure.MeasureError):
        pll.report_model(fits)


def test_frequency_step_is_the_phase_step_a_cycle_later():
    loop = zdomain.SampledLoop(384e-6, 1.17, LPF, 1.3e-12, 520e6, 32, 100e6, 0.4e-9, 1.5e-9)
    relative = 0.02
    found = loop.frequency_step(relative, 200)
    # a ramp of relative T a cycle is a sum of unit steps, one a cycle from the second on
    expected = relative * np.concatenate([[0.0], loop.phase_step(1.0, 199)])
    assert found == pytest.approx(expected, abs=1e-12)
    assert found[1] == pytest.approx(relative) and abs(found[-1]) < 1e-5
    assert loop.frequency_step(-relative, 200) == pytest.approx(-found)
    with pytest.raises(measure.MeasureError):
        loop.frequency_step(relative, 1)
