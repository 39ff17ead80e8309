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


@pytest.mark.xfail(strict=True, reason="listed miss: with the typical fits of the 260 ps detector reset the "
                   "cycle-stepped and linear loops differ by 17.6 % of a 1 ns step at 3.2 GHz (15.6 % without the "
                   "ring's lag); the cause is not found yet")
def test_cycle_stepped_and_linear_loops_agree_on_a_step():
    fits = fitsmod.load(CASES / "fits_typ.json")
    band = min(fits["ring"]["bands"], key=lambda b: abs(b["f0"] - 3.2e9))["code"]
    stepped = compare.phase_step_run(fits, band, 0.8, -1e-9, 80)
    linear = compare.linear_phase_step(fits, band, 0.8, -1e-9, 80)
    # the two differ in the pump's rise time and the ring's lag, by well under a tenth of the step
    assert compare.agreement_pct(stepped, linear, -1e-9) < 10
