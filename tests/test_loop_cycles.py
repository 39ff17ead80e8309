"""The ten-cycle runs' measurements: ring periods a divider period, pump charge a cycle and its sign,
and a clocked stage's delay."""
import numpy as np
import pytest

import measure

RING = 1 / 3.2e9


def test_ring_counts_known_and_off_by_one():
    tap = np.arange(0, 400) * RING + 0.1 * RING
    fb = np.array([0, 32, 64, 95, 127]) * RING + 0.5 * RING
    assert list(measure.ring_counts(fb, tap)) == [32, 32, 31, 32]
    fb = np.array([0, 33, 65]) * RING + 0.5 * RING
    assert list(measure.ring_counts(fb, tap)) == [33, 32]


def test_ring_counts_missing_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.ring_counts([1e-9], np.arange(100) * RING)
    with pytest.raises(measure.MeasureError):
        measure.ring_counts([1e-9, 11e-9], np.arange(10) * RING)


def test_cycle_charges_known_pulses():
    # up pulse of 400 uA for 30 ps after each reference edge, then dn pulses for 10 ps in cycle 1
    dt = 1e-12
    t = np.arange(0, 40e-9, dt)
    ref = np.array([10e-9, 20e-9, 30e-9])
    i = np.zeros_like(t)
    for k, r in enumerate(ref):
        i[(t >= r) & (t < r + 30e-12)] += 400e-6
    i[(t >= 20.1005e-9) & (t < 20.1405e-9)] -= 400e-6
    q = measure.cycle_charges(t, i, ref, 10e-9)
    assert q == pytest.approx([12e-15, -4e-15, 12e-15], abs=0.5e-15)


def test_cycle_charges_outside_the_waveform_fails():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.cycle_charges(t, np.zeros_like(t), [2e-9, 12e-9], 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.cycle_charges(t, np.zeros_like(t), [], 10e-9)


def test_wrong_sign_both_orders():
    # ring ahead (ref - fb > 0) needs charge out of the filter; ring behind needs charge in
    assert measure.wrong_sign_cycles([30e-12, -30e-12], [-10e-15, 10e-15]) == 0
    assert measure.wrong_sign_cycles([30e-12, -30e-12], [10e-15, 10e-15]) == 1
    assert measure.wrong_sign_cycles([-30e-12, 30e-12], [10e-15, 10e-15]) == 1
    assert measure.wrong_sign_cycles([30e-12, -30e-12], [10e-15, -10e-15]) == 2


def test_wrong_sign_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.wrong_sign_cycles([1e-12], [])
    with pytest.raises(measure.MeasureError):
        measure.wrong_sign_cycles([np.nan], [1e-15])


def test_stage_delay_known_divider():
    # a divide-by-2 whose output toggles 60 ps after each rising input crossing
    dt = 0.5e-12
    t = np.arange(0, 20e-9, dt)
    vin = np.sin(2 * np.pi * 3.2e9 * t)
    rising = measure.crossings(t, vin, 0.0)
    state = np.searchsorted(rising + 60e-12, t) % 2
    vout = np.where(state == 1, 0.15, -0.15)
    assert measure.stage_delay(t, vin, 0.0, vout, 0.0) == pytest.approx(60e-12, abs=1e-12)
    # the rising output only, and the slower stage that it is not confused with
    assert measure.stage_delay(t, vin, 0.0, vout, 0.0, both=False) == pytest.approx(60e-12, abs=1e-12)
    state = np.searchsorted(rising + 120e-12, t) % 2
    vout = np.where(state == 1, 0.15, -0.15)
    assert measure.stage_delay(t, vin, 0.0, vout, 0.0) == pytest.approx(120e-12, abs=1e-12)


def test_stage_delay_flat_output_fails():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.stage_delay(t, np.sin(2 * np.pi * 1e9 * t), 0.0, np.zeros_like(t), 0.5)


def made_up_run(skew, first=10e-9):
    """Ten cycles at 3.2 GHz: fb every 32 ring periods from `first`, the reference `skew` off it. The
    pump drives 384 uA through the 25 ohm wire for 30 ps from each reference edge, up makes 280 ps
    pulses from the reference edges and dn 250 ps pulses from the divider's, and the ring pin draws 2 uA."""
    dt = 2e-12
    t = np.arange(0, first + 101e-9, dt)
    fb_edges = first + np.arange(11) * 10e-9
    ref_edges = fb_edges + skew

    def logic(edges, width=5e-9, high=1.2):
        phase = np.searchsorted(edges, t) - 1
        since = t - edges[np.clip(phase, 0, None)]
        return np.where((phase >= 0) & (since < width), high, 0.0)

    icp_f = np.full_like(t, 0.75)
    icp = icp_f.copy()
    for edge in ref_edges:
        icp[(t >= edge) & (t < edge + 30e-12)] += 384e-6 * 25
    tap = np.sin(2 * np.pi * 3.2e9 * (t - first) + 0.3)
    vctrl = np.full_like(t, 0.8)
    up = logic(ref_edges, 280e-12)
    dn = logic(fb_edges, 250e-12)
    return t, [logic(ref_edges), logic(fb_edges), vctrl] + [np.zeros_like(t)] * 5 + \
        [tap / 2, -tap / 2, icp, icp_f, up, dn, vctrl - 2e-6 * 50]


def test_cycle_figures_on_a_made_up_run(monkeypatch):
    import pll
    monkeypatch.setattr(pll, "supplies", lambda header=None: (1.5, 1.2))
    t, waves = made_up_run(-30e-12)
    cycles = pll.cycle_figures(t, waves, -30e-12, "made_up")
    assert list(cycles["counts"]) == [32] * 10
    assert cycles["err"] == pytest.approx([-30e-12] * 10, abs=2e-12)
    assert cycles["charges"] == pytest.approx([11.52e-15] * 10, rel=0.1)
    assert cycles["up"] == pytest.approx([280e-12] * 10, abs=2e-12)
    assert cycles["dn"] == pytest.approx([250e-12] * 10, abs=2e-12)
    assert cycles["pin"] == pytest.approx([2e-6] * 10, rel=1e-3)
    assert measure.wrong_sign_cycles(cycles["err"], cycles["charges"]) == 0
    # the same charge with the reference late moves vctrl the wrong way in every cycle
    waves[0] = made_up_run(30e-12)[1][0]
    late = pll.cycle_figures(t, waves, 30e-12, "made_up")
    assert measure.wrong_sign_cycles(late["err"], late["charges"]) == 10


def test_cycle_figures_of_a_warm_run(monkeypatch):
    import pll
    monkeypatch.setattr(pll, "supplies", lambda header=None: (1.5, 1.2))
    # the first edges 2.5 ns into the run: the first window opens at the run's start
    t, waves = made_up_run(-30e-12, first=2.5e-9)
    with pytest.raises(measure.MeasureError):
        pll.cycle_figures(t, waves, -30e-12, "warm")
    cycles = pll.cycle_figures(t, waves, -30e-12, "warm", first_start=t[0])
    assert cycles["charges"] == pytest.approx([11.52e-15] * 10, rel=0.1)
    assert cycles["up"][0] == pytest.approx(280e-12, abs=2e-12)


def test_cycle_windows_first_start():
    starts, ends = measure.cycle_windows([2.5e-9, 12.5e-9], 10e-9, first_start=0.0)
    assert list(starts) == pytest.approx([0.0, 7.5e-9]) and list(ends) == pytest.approx([7.5e-9, 17.5e-9])
    # a first window that would open after its edge, or more than half a period before it
    for first in (3e-9, -3e-9):
        with pytest.raises(measure.MeasureError):
            measure.cycle_windows([2.5e-9, 12.5e-9], 10e-9, first_start=first)
