"""The sampled loop (model/zdomain.py) against fracpll's loop models."""
import numpy as np
import pytest

import fracpll
from model import zdomain

# the architecture's stated case at its highest Kvco, code 8
LPF   = {"r1": 5.0e3, "c1": 70e-12, "c2": 1.1e-12, "r3": 8.4e3, "c3": 0.1e-12}
CIN   = 0.5e-12
KVCO  = 780e6
ICP   = 8 * 47e-6
RATIO = 32
DELAY = 0.74e-9
LAG   = 1.2e-9
FREQS = np.array([0.3e6, 1e6, 3e6, 6e6, 12e6])


# fracpll's averaged model takes the third-order filter as a transimpedance, but has no term for the
# loop's delay nor for the ring's lag behind vctrl: both enter as factors of that transimpedance.
def averaged_filter(delay, lag):
    def impedance(w):
        z = fracpll.third_order_impedance(w, LPF["c2"], LPF["r1"], LPF["c1"], LPF["r3"], LPF["c3"] + CIN)
        return z * np.exp(-1j * w * delay) / (1 + 1j * w * lag)
    return impedance


# The continuous-time limit: the same loop sampled at 800 MHz, where its crossover (3.2-6.5 MHz) lies
# below 1 % of the reference.
@pytest.mark.parametrize("kvco", [355e6, KVCO])
@pytest.mark.parametrize("delay, lag", [(0.0, 0.0), (DELAY, LAG)])
def test_the_sampled_loop_meets_the_averaged_loop_in_the_continuous_limit(kvco, delay, lag):
    fref = 800e6
    model = zdomain.SampledLoop(ICP, 1.0, LPF, CIN, kvco, RATIO, fref, delay, lag)
    impedance = averaged_filter(delay, lag)
    reference = fracpll.stability(ICP, kvco, RATIO, impedance, fref)
    assert model.unity_gain() <= 0.01 * fref
    assert model.unity_gain() == pytest.approx(reference["f_crossover_hz"], rel=0.01)
    assert model.phase_margin() == pytest.approx(reference["phase_margin_deg"], abs=0.5)
    gain = fracpll.open_loop(2 * np.pi * FREQS, ICP, kvco, RATIO, impedance)
    assert np.abs(model.open_loop(FREQS)) == pytest.approx(np.abs(gain), rel=0.01)
    assert np.degrees(np.angle(model.open_loop(FREQS))) == pytest.approx(np.degrees(np.angle(gain)), abs=0.5)


def test_the_averaged_loop_catches_a_doubled_pump():
    fref = 800e6
    model = zdomain.SampledLoop(2 * ICP, 1.0, LPF, CIN, KVCO, RATIO, fref, DELAY, LAG)
    reference = fracpll.stability(ICP, KVCO, RATIO, averaged_filter(DELAY, LAG), fref)
    assert model.unity_gain() > 1.5 * reference["f_crossover_hz"]


# fracpll's per-cycle model holds a shunt capacitor and series R-C branches on one node, which is also
# the control node: it cannot take R3 to a separate C3, the delay or the lag. Its filter with R3 = 0
# (C2, C3 and Cin on the pump's node) is compared at the real reference, where aliasing counts.
@pytest.mark.parametrize("kvco", [355e6, KVCO])
def test_the_sampled_loop_meets_fracpll_per_cycle_loop_without_r3(kvco):
    fref = zdomain.FREF
    lpf = {**LPF, "r3": 0.0}
    model = zdomain.SampledLoop(ICP, 1.0, lpf, CIN, kvco, RATIO, fref, 0.0, 0.0)
    shunt = LPF["c2"] + LPF["c3"] + CIN
    reference = fracpll.sampled_margins(ICP, kvco, RATIO, fref, shunt, [(LPF["r1"], LPF["c1"])])
    assert model.unity_gain() == pytest.approx(reference["f_crossover_hz"], rel=1e-6)
    assert model.phase_margin() == pytest.approx(reference["phase_margin_deg"], abs=1e-4)
    gain = fracpll.sampled_open_loop(FREQS, ICP, kvco, RATIO, fref, shunt, [(LPF["r1"], LPF["c1"])])
    assert model.open_loop(FREQS) == pytest.approx(gain, rel=1e-6)
