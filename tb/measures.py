# ------------------------------------------------------------------------------------------------
# measures.py  settling and hop order for the logic bench
# ------------------------------------------------------------------------------------------------

class BenchMeasureError(ValueError):
    """The record does not hold what the measurement needs."""


def settle_time(times, freqs, goal, t_from, t_to, cycle, ppm=100.0):
    """Time from t_from after which every cycle's mean frequency stays within ppm of goal up to t_to.
    times are the cycles' starts, freqs their mean frequencies over one cycle. Returns None when the
    last cycle is still outside, 0 when none is."""
    if len(times) != len(freqs):
        raise BenchMeasureError(f"{len(times)} times against {len(freqs)} frequencies")
    if not goal > 0 or not cycle > 0:
        raise BenchMeasureError(f"goal {goal} and cycle {cycle} must be positive")
    window = [(t, f) for t, f in zip(times, freqs) if t_from <= t <= t_to]
    if not window:
        raise BenchMeasureError(f"no cycle between {t_from} and {t_to}")

    last_out = None
    for t, f in window:
        if abs(f - goal) > ppm * 1e-6 * goal:
            last_out = t
    if last_out is None:
        return 0
    if last_out >= window[-1][0]:
        return None
    return last_out + cycle - t_from


def hop_order(points=5, start=0):
    """A closed walk from start that takes every ordered pair of distinct points once."""
    if points < 2 or not 0 <= start < points:
        raise BenchMeasureError(f"no walk over {points} points from {start}")
    left = {p: [q for q in range(points) if q != p] for p in range(points)}
    stack, walk = [start], []
    while stack:
        p = stack[-1]
        if left[p]:
            stack.append(left[p].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]
