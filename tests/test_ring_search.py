# ------------------------------------------------------------------------------------------------
# test_ring_search.py  lock voltages the band search can leave
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

import measure

V = np.linspace(0.25, 1.25, 201)
VMID = 0.62


def line_bands(order=1):
    bands = [{"code": c, "v": V, "f": 4.0e9 - 0.17e9 * c + 8e8 * (V - VMID)} for c in range(16)]
    return bands[::order]


def test_bracketing_bands_in_either_order():
    # 3.2 GHz lies between band 4 (3.32 GHz at vmid) and band 5 (3.15 GHz)
    assert measure.bracketing_bands(line_bands(), 3.2e9, VMID) == [4, 5]
    assert measure.bracketing_bands(line_bands(-1), 3.2e9, VMID) == [4, 5]


def test_bracketing_bands_beyond_the_ends():
    assert measure.bracketing_bands(line_bands(), 4.2e9, VMID) == [0]
    assert measure.bracketing_bands(line_bands(), 1.0e9, VMID) == [15]


def test_bracketing_bands_needs_vmid_in_every_curve():
    bands = line_bands()
    bands[3] = {"code": 3, "v": V[V > 0.7], "f": bands[3]["f"][V > 0.7]}
    with pytest.raises(measure.MeasureError):
        measure.bracketing_bands(bands, 3.2e9, VMID)
    with pytest.raises(measure.MeasureError):
        measure.bracketing_bands([], 3.2e9, VMID)


def test_search_window_of_a_line_in_either_direction():
    f = 3.0e9 + 8e8 * (V - VMID)
    low, high = measure.search_window(V, f, 3.2e9, 50e6)
    assert low == pytest.approx(VMID + 0.1875, abs=1e-4)
    assert high == pytest.approx(VMID + 0.3125, abs=1e-4)
    falling = 3.0e9 - 8e8 * (V - VMID)
    low, high = measure.search_window(V, falling, 2.8e9, 50e6)
    assert (low, high) == pytest.approx((VMID + 0.1875, VMID + 0.3125), abs=1e-4)


def test_search_window_out_of_reach_gives_none():
    f = 3.0e9 + 8e8 * (V - VMID)
    low, high = measure.search_window(V, f, 3.48e9, 50e6)
    assert low is not None and high is None


def test_kvco_over_a_kink_tells_the_two_slopes():
    f = np.where(V < 0.6, 3e9 + 8e8 * V, 3e9 + 8e8 * 0.6 + 4e8 * (V - 0.6))
    values = [k for _, k in measure.kvco_over(V, f, 0.4, 0.8, step=0.1)]
    assert values[0] == pytest.approx(8e8, rel=1e-6)
    assert values[-1] == pytest.approx(4e8, rel=1e-6)
    assert max(values) / min(values) == pytest.approx(2.0, rel=1e-6)


def test_kvco_over_a_backward_span_fails():
    with pytest.raises(measure.MeasureError):
        measure.kvco_over(V, 3e9 + 8e8 * V, 0.8, 0.4)
