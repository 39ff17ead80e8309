"""Known answers for the logic bench's settling time and hop order (tb/measures.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import measures  # noqa: E402

GOAL = 3.2e9
CYCLE = 10


def record(errors_ppm):
    times = [k * CYCLE for k in range(len(errors_ppm))]
    return times, [GOAL * (1 + e * 1e-6) for e in errors_ppm]


def test_settles_after_the_last_cycle_outside():
    times, freqs = record([500, -300, 150, 90, -99, 20, 0, 10])
    assert measures.settle_time(times, freqs, GOAL, 0, 70, CYCLE) == 30


def test_a_late_excursion_moves_the_settling_time():
    times, freqs = record([500, 50, 50, 50, -101, 50, 50, 50])
    assert measures.settle_time(times, freqs, GOAL, 0, 70, CYCLE) == 50
    times, freqs = record([-101, 50, 50, 50, 500, 50, 50, 50])
    assert measures.settle_time(times, freqs, GOAL, 0, 70, CYCLE) == 50


def test_counts_from_the_window_start():
    times, freqs = record([900, 900, 500, 50, 50, 50])
    assert measures.settle_time(times, freqs, GOAL, 20, 50, CYCLE) == 10


def test_never_settled_and_always_settled():
    times, freqs = record([50, 50, 50, 200])
    assert measures.settle_time(times, freqs, GOAL, 0, 30, CYCLE) is None
    times, freqs = record([50, -50, 99])
    assert measures.settle_time(times, freqs, GOAL, 0, 20, CYCLE) == 0


def test_a_factor_of_two_in_frequency_is_not_settled():
    times, freqs = record([0, 0, 0])
    assert measures.settle_time(times, [2 * f for f in freqs], GOAL, 0, 20, CYCLE) is None


def test_garbled_records_fail():
    times, freqs = record([0, 0, 0])
    with pytest.raises(measures.BenchMeasureError):
        measures.settle_time(times, freqs[:2], GOAL, 0, 20, CYCLE)
    with pytest.raises(measures.BenchMeasureError):
        measures.settle_time(times, freqs, GOAL, 100, 200, CYCLE)
    with pytest.raises(measures.BenchMeasureError):
        measures.settle_time([], [], GOAL, 0, 20, CYCLE)
    with pytest.raises(measures.BenchMeasureError):
        measures.settle_time(times, freqs, 0, 0, 20, CYCLE)


def test_hop_order_takes_every_ordered_pair_once():
    walk = measures.hop_order(5, start=2)
    pairs = list(zip(walk, walk[1:]))
    assert len(pairs) == 20
    assert sorted(pairs) == sorted((p, q) for p in range(5) for q in range(5) if p != q)
    assert walk[0] == walk[-1] == 2


def test_hop_order_rejects_a_bad_start():
    with pytest.raises(measures.BenchMeasureError):
        measures.hop_order(5, start=5)
    with pytest.raises(measures.BenchMeasureError):
        measures.hop_order(1)
