"""Powcal's measurements: plain functions from sampled waveforms (numpy arrays) to figures.

Every function raises MeasureError on input it cannot judge (empty, unequal lengths, too few edges, a
level never crossed): a measurement that cannot be made is never a zero.
"""
import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold what the measurement needs."""


def _arrays(*arrays):
    out = [np.asarray(a, dtype=float) for a in arrays]
    n = len(out[0])
    if n < 2 or any(len(a) != n for a in out):
        raise MeasureError(f"waveforms need two or more samples of equal length, got {[len(a) for a in out]}")
    if any(not np.all(np.isfinite(a)) for a in out):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(out[0]) < 0):
        raise MeasureError("time does not increase")
    return out


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level (rising or falling), by linear interpolation between samples."""
    t, v = _arrays(t, v)
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges, min_count=2):
    """Times between successive edges, at the mid-time of each period."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < min_count + 1:
        raise MeasureError(f"need {min_count + 1} or more edges, got {len(edges)}")
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(edges)


def frequency(t, v, level=0.0, skip=2):
    """Mean frequency of v over its whole rising edges after the first `skip` ones."""
    edges = crossings(t, v, level)[skip:]
    if len(edges) < 3:
        raise MeasureError(f"too few rising edges through {level} to measure a frequency ({len(edges)})")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def freq_vs_control(t, vp, vn, vctrl, skip=3):
    """Instant frequency of the differential signal vp - vn, one value a period, against the control
    voltage averaged over that period. Returns (v, f) in volts and hertz."""
    t, vp, vn, vctrl = _arrays(t, vp, vn, vctrl)
    edges = crossings(t, vp - vn, 0.0)[skip:]
    mid, per = periods(edges)
    f = 1.0 / per
    # The control voltage averaged over each period (trapezoid over the samples of the period).
    cum = np.concatenate([[0.0], np.cumsum(0.5 * (vctrl[1:] + vctrl[:-1]) * np.diff(t))])
    area = np.interp(edges, t, cum)
    v = np.diff(area) / per
    return v, f


def span_in_window(v, f, vlo=0.3, vhi=1.2):
    """A band's frequencies at the ends of the control window, (f(vlo), f(vhi)), from a monotonic-enough
    curve. The window must lie inside the swept range."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    if len(v) < 4 or len(v) != len(f):
        raise MeasureError("a tuning curve needs four or more points of equal length")
    if v.min() > vlo or v.max() < vhi:
        raise MeasureError(f"the sweep {v.min():.3f}..{v.max():.3f} V does not cover the window {vlo}..{vhi} V")
    order = np.argsort(v)
    v, f = v[order], f[order]
    return float(np.interp(vlo, v, f)), float(np.interp(vhi, v, f))


def overlap_pct(spans):
    """Overlap of each pair of adjacent bands: the frequency span that both reach, as a share of the
    narrower band's span, in per cent. spans is a list of (fa, fb) per band in band order; each pair's
    own order does not matter. A pair that does not meet gives a negative figure (the gap)."""
    if len(spans) < 2:
        raise MeasureError("overlap needs two or more bands")
    out = []
    for (a0, a1), (b0, b1) in zip(spans[:-1], spans[1:]):
        lo_a, hi_a = sorted((a0, a1))
        lo_b, hi_b = sorted((b0, b1))
        narrower = min(hi_a - lo_a, hi_b - lo_b)
        if narrower <= 0:
            raise MeasureError("a band with no span has no overlap")
        both = min(hi_a, hi_b) - max(lo_a, lo_b)
        out.append(100.0 * both / narrower)
    return out


def lock_voltage(v, f, target):
    """The control voltage at which a tuning curve reaches target (linear interpolation), or None."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    order = np.argsort(v)
    v, f = v[order], f[order]
    for i in range(len(v) - 1):
        if (f[i] - target) * (f[i + 1] - target) <= 0 and f[i] != f[i + 1]:
            return float(v[i] + (target - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i]))
    return None


def slope_at(v, f, v0, half_width=0.08):
    """df/dv at v0 by a straight-line fit of the points within half_width of v0."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    near = np.abs(v - v0) <= half_width
    if near.sum() < 3:
        raise MeasureError(f"fewer than three points within {half_width} V of {v0:.3f} V")
    return float(np.polyfit(v[near], f[near], 1)[0])


def ramp_capacitance(t, i, v, t0, t1):
    """Capacitance seen by a source that ramps v, from the charge it delivers: C = dQ/dV over [t0, t1]."""
    t, i, v = _arrays(t, i, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("the window lies outside the waveform")
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    dq = np.interp(t1, t, q) - np.interp(t0, t, q)
    dv = np.interp(t1, t, v) - np.interp(t0, t, v)
    if abs(dv) < 1e-6:
        raise MeasureError("the voltage did not move over the window")
    return float(dq / dv)


def edge_errors(ref_edges, fb_edges):
    """For each reference edge, reference minus the nearest divider edge (s). Positive: the divider
    edge came first. Reference edges with no divider edge within half a reference period are an error."""
    ref, fb = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if len(ref) < 2 or len(fb) < 2:
        raise MeasureError(f"need two or more reference and divider edges, got {len(ref)} and {len(fb)}")
    period = np.median(np.diff(ref))
    idx = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    left, right = fb[idx - 1], fb[idx]
    nearest = np.where(np.abs(ref - left) <= np.abs(ref - right), left, right)
    err = ref - nearest
    if np.any(np.abs(err) > 0.5 * period):
        raise MeasureError("a reference edge has no divider edge within half a period (not locked or a slip)")
    return err


def lock_phase_error(ref_edges, fb_edges, last=20):
    """The largest |reference edge - divider edge| over the last `last` reference cycles (s)."""
    ref = np.asarray(ref_edges, float)
    if len(ref) < last:
        raise MeasureError(f"need {last} reference edges, got {len(ref)}")
    ref = ref[-last:]
    fb = np.asarray(fb_edges, float)
    fb = fb[(fb > ref[0] - 0.5 * np.median(np.diff(ref))) & (fb < ref[-1] + 0.5 * np.median(np.diff(ref)))]
    return float(np.max(np.abs(edge_errors(ref, fb))))


def settling_time(times, values, bound, start=0.0):
    """First time after start from which |values| stays within bound to the end; None if it never does."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if len(times) != len(values) or len(times) == 0:
        raise MeasureError("settling needs equal, non-empty series")
    outside = np.nonzero(np.abs(values) > bound)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(values) - 1:
        return None
    return float(times[outside[-1] + 1] - start)


def mean_power(t, pairs, t0, t1):
    """Mean power over [t0, t1] from supplies given as (volts, current drawn) pairs of arrays or
    constants: the integral of sum(v*i) over the window, divided by its length."""
    t = np.asarray(t, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("the power window lies outside the waveform")
    p = np.zeros_like(t)
    for volts, amps in pairs:
        volts = np.broadcast_to(np.asarray(volts, float), t.shape)
        amps = np.asarray(amps, float)
        if amps.shape != t.shape:
            raise MeasureError("a supply current is not sampled like the time axis")
        p = p + volts * amps
    e = np.concatenate([[0.0], np.cumsum(0.5 * (p[1:] + p[:-1]) * np.diff(t))])
    return float((np.interp(t1, t, e) - np.interp(t0, t, e)) / (t1 - t0))


def read_wrdata(path, columns):
    """Read an ngspice wrdata file with `columns` vectors into (t, [v1, v2, ...]). Both of wrdata's
    forms are read: a time column before each vector, or one time column (wr_singlescale), with or
    without a first line of names (wr_vecnames). A missing, empty or ragged file is an error."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    if lines and not _numeric(lines[0][0]):
        lines = lines[1:]
    try:
        data = np.array(lines, dtype=float)
    except ValueError as exc:
        raise MeasureError(f"{path}: not a table of numbers ({exc})") from exc
    if data.ndim != 2 or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected two or more rows, got {data.shape}")
    if data.shape[1] == 2 * columns:
        return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]
    if data.shape[1] == columns + 1:
        return data[:, 0], [data[:, k + 1] for k in range(columns)]
    raise MeasureError(f"{path}: {data.shape[1]} columns do not hold {columns} vectors")


def _numeric(word):
    try:
        float(word)
        return True
    except ValueError:
        return False
