"""The loop's start: the first reference edge must lead the first divider edge."""
from pathlib import Path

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


@pytest.mark.parametrize("deck", ["benches/loop.sp", "benches/loop_behav.sp"])
def test_the_loop_decks_start_with_the_pump_on(deck):
    # enabled during the run, the pump's bias takes some 200 ns to settle and pumps charge of its own
    text = (Path(__file__).resolve().parent.parent / deck).read_text()
    sources = [line.split() for line in text.split("\n") if line.lower().startswith("vcpen")]
    assert len(sources) == 1
    assert sources[0][3:] == ["{cpen*vdig}"]


def test_the_whole_loop_starts_with_the_detector_reset():
    # fb is high at the start (counter state), so the dn half must start disarmed and the up half armed
    text = (Path(__file__).resolve().parent.parent / "benches/loop.sp").read_text()
    ics = " ".join(line for line in text.split("\n") if line.lower().startswith(".ic"))
    assert "v(xcore.xpfd.ad)=0" in ics
    assert "v(xcore.xpfd.au)={vdig}" in ics


RING = 1 / 3.2e9


def divider_run(first_offset, delay=476e-12, edges=4):
    # ring edges every RING from 0.3 ns; a divider edge every 32 ring edges, the delay after its ring
    # edge, and the first one first_offset off that
    tap = 0.3e-9 + np.arange(200) * RING
    fb = tap[10 + 32 * np.arange(edges)] + delay
    fb[0] += first_offset
    return fb, tap


def test_locked_edge_of_an_early_first_edge():
    fb, tap = divider_run(-23e-12)
    assert measure.locked_edge(fb, tap, 32) == pytest.approx(fb[0] + 23e-12, abs=0.1e-12)
    fb, tap = divider_run(+15e-12)
    assert measure.locked_edge(fb, tap, 32) == pytest.approx(fb[0] - 15e-12, abs=0.1e-12)


def test_locked_edge_of_an_unsettled_or_miscounting_divider_fails():
    fb, tap = divider_run(0.0)
    fb[-1] += 5e-12
    with pytest.raises(measure.MeasureError):
        measure.locked_edge(fb, tap, 32)
    fb, tap = divider_run(0.0)
    with pytest.raises(measure.MeasureError):
        measure.locked_edge(fb, tap, 16)
    with pytest.raises(measure.MeasureError):
        measure.locked_edge(fb[:2], tap, 32)
    with pytest.raises(measure.MeasureError):
        measure.locked_edge(fb, tap[20:], 32)
