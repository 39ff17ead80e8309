"""Powcal's measurements: plain functions from sampled waveforms (numpy arrays) to figures.

Every function raises MeasureError on input it cannot judge (empty, unequal lengths, too few edges, a
level never crossed): a measurement that cannot be made is never a zero.
"""
import os
from pathlib import Path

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


def bracketing_bands(bands, target, vmid):
    """The codes of the two bands whose frequencies at vmid bracket target, the faster one first.
    Bands are dictionaries with code, v and f; higher codes run slower. A target beyond every band's
    vmid frequency gives the end band alone."""
    if not bands:
        raise MeasureError("no bands to bracket a target")
    at_vmid = []
    for band in sorted(bands, key=lambda b: b["code"]):
        v, f = np.asarray(band["v"], float), np.asarray(band["f"], float)
        if len(v) < 2 or len(v) != len(f) or not v.min() <= vmid <= v.max():
            raise MeasureError(f"band {band['code']}: its curve does not reach vmid {vmid} V")
        order = np.argsort(v)
        at_vmid.append((band["code"], float(np.interp(vmid, v[order], f[order]))))
    faster = [code for code, f in at_vmid if f >= target]
    slower = [code for code, f in at_vmid if f < target]
    return ([faster[-1]] if faster else []) + ([slower[0]] if slower else [])


def search_window(v, f, target, count):
    """The control voltages at which a band meets target less and more one count (lock_voltage):
    (low, high) in volts, None where the curve does not reach that frequency."""
    ends = [lock_voltage(v, f, target - count), lock_voltage(v, f, target + count)]
    known = [x for x in ends if x is not None]
    if len(known) == 2:
        return min(known), max(known)
    return tuple(ends)


def kvco_over(v, f, low, high, step=0.01, half_width=0.03):
    """The local slope df/dv (slope_at over +-half_width) every step volts from low to high: a list of
    (v, Kvco)."""
    if high < low:
        raise MeasureError(f"the voltage span {low:.3f}..{high:.3f} V runs backwards")
    points = np.arange(low, high + step / 2, step)
    return [(float(x), slope_at(v, f, x, half_width)) for x in points]


def slope_at(v, f, v0, half_width=0.08):
    """df/dv at v0 by a straight-line fit of the points within half_width of v0."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    near = np.abs(v - v0) <= half_width
    if near.sum() < 3:
        raise MeasureError(f"fewer than three points within {half_width} V of {v0:.3f} V")
    return float(np.polyfit(v[near], f[near], 1)[0])


def swing(t, v, t0, t1):
    """Peak-to-peak of v over the samples in [t0, t1]."""
    t, v = _arrays(t, v)
    inside = (t >= t0) & (t <= t1)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two samples in {t0:.4g}..{t1:.4g} s")
    return float(v[inside].max() - v[inside].min())


def tone_amplitude(t, v, freq, t0, t1, per_period=64):
    """Amplitude of v's Fourier term at freq, taken over the whole periods of freq that fit in
    [t0, t1] on a uniform grid of per_period points a period."""
    t, v = _arrays(t, v)
    if not np.isfinite(freq) or freq <= 0:
        raise MeasureError(f"no frequency to take the tone at: {freq!r}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("the window lies outside the waveform")
    count = int(np.floor((t1 - t0) * freq * (1 + 1e-9)))
    if count < 1:
        raise MeasureError(f"no whole period of {freq:.4g} Hz in {t0:.4g}..{t1:.4g} s")
    grid = t0 + np.arange(count * per_period) / (per_period * freq)
    term = 2 * np.mean(np.interp(grid, t, v) * np.exp(-2j * np.pi * freq * grid))
    return float(abs(term))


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


# ---------------------------------------------------------------- detector and pump dead zone

def charge(t, i, t0, t1):
    """Charge carried by current i over [t0, t1] (trapezoid over the samples, ends interpolated)."""
    t, i = _arrays(t, i)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"the window {t0:.4g}..{t1:.4g} s lies outside the waveform {t[0]:.4g}..{t[-1]:.4g} s")
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    return float(np.interp(t1, t, q) - np.interp(t0, t, q))


def pulse_width(t, v, level, t0, t1):
    """Width of the one pulse of v above level inside [t0, t1]; 0 when v stays below level. A pulse
    that is high at either end of the window, or a second pulse, is an error."""
    t, v = _arrays(t, v)
    inside = (t >= t0) & (t <= t1)
    if inside.sum() < 2:
        raise MeasureError("the pulse window holds fewer than two samples")
    t, v = t[inside], v[inside]
    if v[0] > level or v[-1] > level:
        raise MeasureError(f"the signal is above {level} V at an end of the window")
    rise, fall = crossings(t, v, level, True), crossings(t, v, level, False)
    if len(rise) == 0:
        return 0.0
    if len(rise) > 1 or len(fall) != 1:
        raise MeasureError(f"{len(rise)} rising and {len(fall)} falling crossings in the window, one pulse expected")
    return float(fall[0] - rise[0])


def pump_currents(dts, charges, inner=200e-12, outer=500e-12):
    """Up and dn currents from the charge curve's outer points, where every pulse is whole:
    (Q(+outer) - Q(+inner)) / (outer - inner) and the same on the negative side (A, both positive
    for a pump of the right sign)."""
    curve = dict(zip(np.round(np.asarray(dts, float) / 1e-15).astype(int), np.asarray(charges, float)))
    keys = [int(round(x / 1e-15)) for x in (-outer, -inner, inner, outer)]
    missing = [k * 1e-15 for k in keys if k not in curve]
    if missing:
        raise MeasureError(f"the charge curve has no point at dt = {missing} s")
    iup = (curve[keys[3]] - curve[keys[2]]) / (outer - inner)
    idn = (curve[keys[1]] - curve[keys[0]]) / (outer - inner)
    return float(iup), float(idn)


def deadzone(dts, charges, icp, span=50e-12, tolerance=0.2):
    """Judge a detector-and-pump charge curve Q(dt). The curve must rise at every step, and every
    slope between adjacent points inside +-span must lie within tolerance of icp. Returns a dict:
    offset (Q at dt = 0, C), slopes [(dt_a, dt_b, dQ/ddt)], worst (largest |slope/icp - 1|), rising,
    flat (the pairs outside tolerance) and passed."""
    dts, charges = np.asarray(dts, float), np.asarray(charges, float)
    if dts.ndim != 1 or len(dts) != len(charges) or len(dts) < 3:
        raise MeasureError("a charge curve needs three or more (dt, Q) points of equal length")
    if not (np.all(np.isfinite(dts)) and np.all(np.isfinite(charges))):
        raise MeasureError("the charge curve holds a value that is not finite")
    if not np.isfinite(icp) or icp <= 0:
        raise MeasureError(f"the pump current {icp!r} is not a positive number")
    order = np.argsort(dts)
    dts, charges = dts[order], charges[order]
    if np.any(np.diff(dts) <= 0):
        raise MeasureError("the charge curve holds the same dt twice")
    zero = np.nonzero(np.abs(dts) < 1e-15)[0]
    if len(zero) != 1:
        raise MeasureError("the charge curve has no point at dt = 0")
    near = np.nonzero(np.abs(dts) <= span * (1 + 1e-9))[0]
    if len(near) < 3 or dts[near[0]] > -span * (1 - 1e-9) or dts[near[-1]] < span * (1 - 1e-9):
        raise MeasureError(f"the charge curve does not reach +-{span:.3g} s")

    # slopes of adjacent pairs
    slopes = [(dts[k], dts[k + 1], (charges[k + 1] - charges[k]) / (dts[k + 1] - dts[k]))
              for k in range(near[0], near[-1])]
    errors = [abs(slope / icp - 1.0) for _, _, slope in slopes]
    flat = [pair for pair, error in zip(slopes, errors) if error > tolerance]
    rising = bool(np.all(np.diff(charges) > 0))
    return {"offset": float(charges[zero[0]]), "slopes": slopes, "worst": float(max(errors)),
            "rising": rising, "flat": flat, "passed": rising and not flat}


# ---------------------------------------------------------------- loop start and short runs

def start_lead(ref_edges, fb_edges, min_lead=0.0):
    """How far the first reference edge leads the first divider edge (s). A divider edge first, or a
    lead under min_lead, is an error: the detector would start on the divider alone."""
    ref, fb = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if len(ref) < 1 or len(fb) < 1:
        raise MeasureError(f"the start needs a reference and a divider edge, got {len(ref)} and {len(fb)}")
    lead = float(fb[0] - ref[0])
    if lead <= 0:
        raise MeasureError(f"the divider's first edge comes {-lead*1e12:.1f} ps before the reference's")
    if lead < min_lead:
        raise MeasureError(f"the reference leads the divider by {lead*1e12:.1f} ps, under {min_lead*1e12:.1f} ps")
    return lead


def stage_delay(t, vin, level_in, vout, level_out, both=True):
    """Mean delay of a clocked stage: each output crossing of level_out (both directions, or rising
    only) less the latest input crossing of level_in before it, in either direction. The stage's delay
    must be under half its input period, or the wrong input edge is taken."""
    t, vin, vout = _arrays(t, vin, vout)
    inputs = np.sort(np.concatenate([crossings(t, vin, level_in, True), crossings(t, vin, level_in, False)]))
    outputs = crossings(t, vout, level_out, True)
    if both:
        outputs = np.sort(np.concatenate([outputs, crossings(t, vout, level_out, False)]))
    if len(inputs) < 2:
        raise MeasureError("the stage's input does not switch")
    outputs = outputs[outputs > inputs[0]]
    if len(outputs) < 2:
        raise MeasureError("the stage's output does not switch")
    before = inputs[np.searchsorted(inputs, outputs) - 1]
    return float(np.mean(outputs - before))


def ring_counts(fb_edges, tap_edges):
    """The ring's rising edges at the tap counted in each divider period [fb_k, fb_k+1)."""
    fb, tap = np.asarray(fb_edges, float), np.asarray(tap_edges, float)
    if len(fb) < 2:
        raise MeasureError(f"need two or more divider edges, got {len(fb)}")
    if len(tap) < 2 or tap[0] > fb[0] or tap[-1] < fb[-1]:
        raise MeasureError("the ring's edges do not cover the divider periods")
    return np.diff(np.searchsorted(tap, fb))


def cycle_charges(t, i, ref_edges, period, first_start=None):
    """Net charge of current i in each reference cycle, the window centred on its reference edge
    (half a period either side); edges whose window leaves the waveform are an error. first_start,
    where given, opens the first window there instead (a run started idle less than half a period
    before its first edge)."""
    t, i = _arrays(t, i)
    starts, ends = cycle_windows(ref_edges, period, first_start)
    if starts[0] < t[0] or ends[-1] > t[-1]:
        raise MeasureError("a reference cycle's window leaves the waveform")
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    return np.interp(ends, t, q) - np.interp(starts, t, q)


def cycle_windows(ref_edges, period, first_start=None):
    """Each reference cycle's window, half a period either side of its edge: (starts, ends)."""
    ref = np.asarray(ref_edges, float)
    if len(ref) < 1:
        raise MeasureError("no reference edge")
    starts, ends = ref - period / 2, ref + period / 2
    if first_start is not None:
        if not ref[0] - period / 2 <= first_start < ref[0]:
            raise MeasureError(f"the first window cannot open at {first_start:.4g} s for an edge at {ref[0]:.4g} s")
        starts[0] = first_start
    return starts, ends


def wrong_sign_cycles(errors, charges):
    """Cycles whose net charge moves the control voltage against the phase error. errors are
    reference minus divider edge (positive: the ring is ahead), charges positive into the filter
    (raises vctrl and the ring's frequency), so a cycle is wrong when both have the same sign."""
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if len(errors) == 0 or len(errors) != len(charges):
        raise MeasureError(f"errors and charges must pair one to one, got {len(errors)} and {len(charges)}")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("an error or a charge is not finite")
    return int(np.sum(errors * charges > 0))


def locked_edge(fb_edges, tap_edges, turns, tolerance=2e-12):
    """Where the first divider edge would lie were the divider already running: the ring edge that
    starts its count plus the delay that the last divider edges keep from theirs (s). The first edges
    after a start come early or late while the dividers leave their initial state; the last two must
    agree within tolerance, or the divider has not settled and the edge cannot be placed."""
    fb, tap = np.asarray(fb_edges, float), np.asarray(tap_edges, float)
    if len(fb) < 3:
        raise MeasureError(f"the locked edge needs three or more divider edges, got {len(fb)}")
    if len(tap) < 2 or tap[0] > fb[0] or tap[-1] < fb[-1]:
        raise MeasureError("the ring's edges do not cover the divider edges")
    counts = np.diff(np.searchsorted(tap, fb))
    if np.any(counts != turns):
        raise MeasureError(f"the divider counted {list(counts)} ring periods, not {turns}")
    first = np.searchsorted(tap, fb[0]) - 1
    delays = fb - tap[first + turns * np.arange(len(fb))]
    if abs(delays[-1] - delays[-2]) > tolerance:
        raise MeasureError(f"the divider's delay still moves by {abs(delays[-1] - delays[-2]) * 1e12:.1f} ps "
                           "between its last edges")
    return float(tap[first] + delays[-1])


def raw_first_point(text):
    """Vector name -> value at the first point of an ngspice ASCII raw file (`write` with filetype=ascii),
    one plot, real values."""
    lines = text.split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as exc:
        raise MeasureError("not an ngspice ASCII raw file: no variable count, Variables: or Values:") from exc
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) == 3]
    if len(names) != count or start + count >= values:
        raise MeasureError(f"the raw file lists {len(names)} variables of {count}")
    words = " ".join(lines[values:values + count]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise MeasureError(f"the raw file's first point holds {max(len(words) - 1, 0)} values of {count}")
    try:
        point = dict(zip(names, (float(word) for word in words[1:])))
    except ValueError as exc:
        raise MeasureError(f"the raw file's first point holds a word that is not a number: {exc}") from exc
    if not all(np.isfinite(value) for value in point.values()):
        raise MeasureError("the raw file's first point holds a value that is not finite")
    return point


def largest_voltage_difference(a, b):
    """(node, |difference|, nodes compared) over the node voltages v(...) of two points, which must
    hold the same nodes."""
    nodes = sorted(name for name in a if name.startswith("v("))
    if not nodes or nodes != sorted(name for name in b if name.startswith("v(")):
        raise MeasureError("the two points do not hold the same node voltages")
    worst = max(nodes, key=lambda name: abs(a[name] - b[name]))
    return worst, abs(a[worst] - b[worst]), len(nodes)


# ---------------------------------------------------------------- binary raw files

def _raw_header(blob):
    """(variable names, offset of the first value, the header's point count or -1) of an ngspice binary
    raw file's bytes (one real plot, as `ngspice -b -r` writes it)."""
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError("not an ngspice binary raw file: no Binary: line")
    lines = blob[:mark].decode("ascii", "replace").split("\n")
    try:
        flags = next(line for line in lines if line.startswith("Flags:")).split(":", 1)[1].split()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        points = int(next((line.split(":")[1] for line in lines if line.startswith("No. Points:")), "-1"))
    except (StopIteration, ValueError, IndexError) as exc:
        raise MeasureError("not an ngspice binary raw file: no Flags:, No. Variables: or Variables:") from exc
    if "real" not in flags:
        raise MeasureError(f"the raw file holds {' '.join(flags)} values, not real")
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 3]
    if len(names) != count or count < 2 or names[0] != "time":
        raise MeasureError(f"the raw file lists {len(names)} variables of {count}, time first")
    return names, mark + len(b"Binary:\n"), points


def read_raw(path, columns):
    """Read a finished ngspice binary raw file of a transient with `columns` vectors after time into
    (t, [v1, v2, ...]), in the file's order (that of the deck's .save). A missing, truncated or
    differently shaped file is an error."""
    try:
        blob = Path(path).read_bytes()
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    names, offset, points = _raw_header(blob)
    if len(names) != columns + 1:
        raise MeasureError(f"{path}: {len(names) - 1} vectors, not {columns}")
    data = np.frombuffer(blob, dtype="<f8", offset=offset) if len(blob) > offset else np.zeros(0)
    if points < 2 or data.size != points * len(names):
        raise MeasureError(f"{path}: {data.size} values for {points} points of {len(names)} variables")
    data = data.reshape(points, len(names))
    t = data[:, 0]
    if not np.all(np.diff(t) > 0):
        raise MeasureError(f"{path}: time does not rise through the file")
    return t.copy(), [data[:, k].copy() for k in range(1, len(names))]


def raw_last_time(path):
    """The time of the last whole point in an ngspice binary raw file still being written, or None
    while it holds none (or no header yet)."""
    try:
        with open(path, "rb") as raw:
            head = raw.read(1 << 16)
            try:
                names, offset, _ = _raw_header(head)
            except MeasureError:
                return None
            size = os.fstat(raw.fileno()).st_size
            width = 8 * len(names)
            whole = (size - offset) // width
            if whole < 1:
                return None
            raw.seek(offset + (whole - 1) * width)
            value = np.frombuffer(raw.read(8), dtype="<f8")
    except OSError:
        return None
    return float(value[0]) if value.size == 1 else None


# ---------------------------------------------------------------- detector's lock offset

def lock_offset(errors, charges):
    """The phase error (reference minus divider edge) at which a cycle's net pump charge is zero, by
    linear interpolation between the two runs nearest zero charge on either side. The charge must fall
    as the error grows (a late reference pumps down), or the points are an error."""
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if len(errors) < 2 or len(errors) != len(charges):
        raise MeasureError(f"the offset needs two or more error and charge pairs, got {len(errors)} and {len(charges)}")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("an error or a charge is not finite")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(errors) <= 0) or np.any(np.diff(charges) >= 0):
        raise MeasureError("the charge does not fall as the phase error grows")

    # bracketing pair
    above, below = charges >= 0, charges <= 0
    if not above.any() or not below.any():
        raise MeasureError(f"the charges {charges * 1e15} fC do not bracket zero")
    k = int(np.nonzero(above)[0][-1])
    if charges[k] == 0:
        return float(errors[k])
    return float(errors[k] + charges[k] * (errors[k + 1] - errors[k]) / (charges[k] - charges[k + 1]))


def edge_time(t, v, low, high, t0):
    """The 20-80 % style rise time of the first rising edge of v after t0: from its crossing of low to
    its next crossing of high."""
    start = crossings(t, v, low)
    start = start[start >= t0]
    if len(start) == 0:
        raise MeasureError(f"no rising crossing of {low} V after {t0:.4g} s")
    end = crossings(t, v, high)
    end = end[end >= start[0]]
    if len(end) == 0:
        raise MeasureError(f"the edge after {t0:.4g} s never reaches {high} V")
    return float(end[0] - start[0])


# ---------------------------------------------------------------- a running loop's state

def read_raw_named(path):
    """Every vector of a finished ngspice binary raw file of one real plot (`write` after `save all`):
    (time, {name: (kind, values)}), kind being the file's type word (voltage, current, time)."""
    try:
        blob = Path(path).read_bytes()
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    names, offset, points = _raw_header(blob)
    head = blob[:blob.find(b"Binary:\n")].decode("ascii", "replace").split("\n")
    start = head.index("Variables:") + 1
    kinds = [line.split()[2] for line in head[start:start + len(names)]]
    if (len(blob) - offset) % 8:
        raise MeasureError(f"{path}: the values end inside a number")
    data = np.frombuffer(blob, dtype="<f8", offset=offset) if len(blob) > offset else np.zeros(0)
    if points < 2 or data.size != points * len(names):
        raise MeasureError(f"{path}: {data.size} values for {points} points of {len(names)} variables")
    data = data.reshape(points, len(names))
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: time does not rise through the file")
    return data[:, 0].copy(), {name: (kind, data[:, k].copy()) for k, (name, kind) in enumerate(zip(names, kinds)) if k}


def node_name(name):
    """A node voltage's name as ngspice writes it (v(x) or x) reduced to the node (x)."""
    name = name.strip()
    return name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name


def state_lines(vectors, per_line=6):
    """`.ic` lines that hold every circuit node at its last value: voltages only, without the nodes
    internal to a device model (their names hold #), which ngspice solves from the others."""
    nodes = [(node_name(name), values[-1]) for name, (kind, values) in vectors.items()
             if kind == "voltage" and "#" not in name]
    if not nodes:
        raise MeasureError("the state holds no node voltage")
    if not all(np.isfinite(value) for _, value in nodes):
        raise MeasureError("the state holds a node voltage that is not finite")
    nodes.sort()
    return [".ic " + " ".join(f"v({node})={value:.9g}" for node, value in nodes[k:k + per_line])
            for k in range(0, len(nodes), per_line)]


def next_edge(edges, before):
    """Where the next of a periodic train of edges falls: the last edge before `before` plus the last
    period. The two edges must both lie before it."""
    edges = np.asarray(edges, float)
    edges = edges[edges < before]
    if len(edges) < 2:
        raise MeasureError(f"the next edge needs two edges before {before:.4g} s, got {len(edges)}")
    return float(2 * edges[-1] - edges[-2])


def pulse_widths(t, v, level, starts, ends):
    """The width of the one pulse of v above level in each window."""
    return np.array([pulse_width(t, v, level, a, b) for a, b in zip(starts, ends)])


# ---------------------------------------------------------------- noise analyses

NOISE_BAND = (10e3, 10e6)


def read_noise(path, band=NOISE_BAND):
    """An ngspice noise density written by `wrdata FILE onoise_spectrum`: (frequencies in Hz, density
    in V/rtHz). The frequencies must rise and span the band; every density must be finite and
    non-negative, and not all zero."""
    f, (density,) = read_wrdata(path, 1)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{path}: the frequencies do not rise from above zero")
    if f[0] > band[0] * (1 + 1e-6) or f[-1] < band[1] * (1 - 1e-6):
        raise MeasureError(f"{path}: {f[0]:.4g}-{f[-1]:.4g} Hz does not span {band[0]:.4g}-{band[1]:.4g} Hz")
    if np.any(density < 0) or not np.any(density > 0):
        raise MeasureError(f"{path}: a noise density is negative, or every one is zero")
    return f, density
