"""Known answers for the model's agreement with the transistors (model/compare.py)."""
from pathlib import Path

import numpy as np
import pytest

import measure
from model import compare
from model import fits as fitsmod

CASES = Path(__file__).resolve().parent / "cases"


def test_agreement_of_a_known_pair_in_both_orders():
    model = [-1e-9, -0.5e-9, -0.1e-9, 0.0]
    transistors = [-1e-9, -0.4e-9, -0.15e-9, 0.02e-9]
    # the largest difference is 0.1 ns in the second cycle: 10 % of the 1 ns step
    assert compare.agreement_pct(model, transistors, -1e-9) == pytest.approx(10.0)
    assert compare.agreement_pct(transistors, model, -1e-9) == pytest.approx(10.0)
    assert compare.agreement_pct(model, transistors, 1e-9) == pytest.approx(10.0)
    assert compare.agreement_pct(model, transistors, -0.5e-9) == pytest.approx(20.0)


def test_agreement_reads_only_the_transistor_cycles():
    model = [-1e-9, -0.5e-9, 0.4e-9]
    assert compare.agreement_pct(model, [-1e-9, -0.45e-9], -1e-9) == pytest.approx(5.0)


def test_agreement_of_bad_inputs_fails():
    with pytest.raises(measure.MeasureError):
        compare.agreement_pct([-1e-9], [-1e-9, -0.5e-9], -1e-9)
    with pytest.raises(measure.MeasureError):
        compare.agreement_pct([-1e-9, 0], [], -1e-9)
    with pytest.raises(measure.MeasureError):
        compare.agreement_pct([-1e-9, float("nan")], [-1e-9, 0], -1e-9)
    with pytest.raises(measure.MeasureError):
        compare.agreement_pct([-1e-9, 0], [-1e-9, 0], 0.0)


def test_phase_step_run_of_the_typical_fits():
    fits = fitsmod.load(CASES / "fits_typ.json")
    bands = fits["ring"]["bands"]
    band = min(bands, key=lambda b: abs(b["f0"] - 3.2e9))["code"]
    error = compare.phase_step_run(fits, band, 0.75, -1e-9, 60)
    assert len(error) == 60 and error[0] == pytest.approx(-1e-9, abs=2e-12)
    # the loop pulls the error toward zero within a few cycles, and the sign follows the step
    assert abs(error[3]) < 0.8e-9 and abs(error[-1]) < 0.2e-9
    assert np.allclose(compare.phase_step_run(fits, band, 0.75, 1e-9, 60), -error)


def test_phase_step_run_off_the_points_fails():
    fits = fitsmod.load(CASES / "fits_typ.json")
    with pytest.raises(measure.MeasureError):
        compare.phase_step_run(fits, 16, 0.75, -1e-9, 20)
    # a band whose frequency at vmid rounds to a ratio that is not a point
    band = min(fits["ring"]["bands"], key=lambda b: abs(b["f0"] - 3.0e9))["code"]
    with pytest.raises(measure.MeasureError):
        compare.phase_step_run(fits, band, 0.75, -1e-9, 20)


def test_cycle_stepped_and_linear_loops_agree_on_a_step():
    fits = fitsmod.load(CASES / "fits_typ.json")
    band = min(fits["ring"]["bands"], key=lambda b: abs(b["f0"] - 3.2e9))["code"]
    stepped = compare.phase_step_run(fits, band, 0.8, -1e-9, 80)
    linear = compare.linear_phase_step(fits, band, 0.8, -1e-9, 80)
    # both carry the ring's lag: they differ in the pump's rise and output resistance alone
    assert compare.agreement_pct(stepped, linear, -1e-9) < 4


def test_the_model_starts_in_lock_whatever_the_decks_voltage():
    fits = fitsmod.load(CASES / "fits_typ.json")
    ratio, code, vlock = compare.lock_start(fits, 4, 0.7885)
    assert (ratio, code) == (32, 8)
    assert vlock == pytest.approx(0.8254, abs=2e-3)
    # started at 0.7885 V the fitted ring would run 21 MHz slow: the errors would carry a frequency step
    near = compare.phase_step_run(fits, 4, 0.7885, -1.016e-9, 80)
    assert np.allclose(near, compare.phase_step_run(fits, 4, 0.85, -1.016e-9, 80), rtol=0, atol=1e-15)
    # the phase step overshoots once (the integrator's charge) and then decays toward zero
    assert near[10] == pytest.approx(117e-12, abs=10e-12)
    assert np.max(near) < 0.15e-9 and abs(near[-1]) < 12e-12
