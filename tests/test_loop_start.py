"""The loop's start: the first reference edge must lead the first divider edge."""
import numpy as np
import pytest

import measure


def test_reference_first_gives_its_lead():
    assert measure.start_lead([9.0e-9, 19.0e-9], [10.0e-9, 20.0e-9]) == pytest.approx(1.0e-9)
    assert measure.start_lead([9.0e-9], [10.0e-9], min_lead=0.9e-9) == pytest.approx(1.0e-9)


def test_divider_first_fails():
    # the counter's old start state: fb at 1.2 ns, the reference at 11.8 ns
    with pytest.raises(measure.MeasureError):
        measure.start_lead([11.8e-9, 21.8e-9], [1.2e-9, 11.2e-9, 21.2e-9])
    with pytest.raises(measure.MeasureError):
        measure.start_lead([10.0e-9], [10.0e-9])


def test_a_lead_under_the_start_error_fails():
    with pytest.raises(measure.MeasureError):
        measure.start_lead([9.5e-9], [10.0e-9], min_lead=0.9e-9)


def test_missing_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.start_lead([], [10e-9])
    with pytest.raises(measure.MeasureError):
        measure.start_lead(np.array([9e-9]), np.array([]))


def test_edges_from_waveforms():
    # reference rises at 9 ns, the divider at 10 ns, both 1.2 V logic with 50 ps edges
    t = np.arange(0, 12e-9, 5e-12)
    ref = 1.2 * np.clip((t - 9e-9) / 50e-12 + 0.5, 0, 1)
    fb = 1.2 * np.clip((t - 10e-9) / 50e-12 + 0.5, 0, 1)
    lead = measure.start_lead(measure.crossings(t, ref, 0.6), measure.crossings(t, fb, 0.6), 0.9e-9)
    assert lead == pytest.approx(1e-9, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.start_lead(measure.crossings(t, fb, 0.6), measure.crossings(t, ref, 0.6))
