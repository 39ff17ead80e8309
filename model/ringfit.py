# ------------------------------------------------------------------------------------------------
# ringfit.py  the ring's behavioural view, fitted per band
# ------------------------------------------------------------------------------------------------
"""After "Automatic Behavioural Model Calibration for Efficient PLL System Verification" (sections 4
and 5): each band's frequency against control voltage is a third-order polynomial about (Vf0, f0),

    f(v) = f0 + Kv dv + Kvv dv^2 + Kvvv dv^3,   dv = v - Vf0,   clamped to [fmin, fmax],

with fmin and fmax the band's frequencies at the control window's ends, and the control input seen as a
capacitance Cin (and a leakage, as Rin) at Vf0. Every band has one fit about vmid over the whole
window. A band that brackets an operating point also has one about the point's lock voltage, over the
span the loop uses there (DR-27).

The bench benches/ring_tune.sp holds vctrl at vmid until HOLD_END (start-up and leakage), steps it to
VLO, then ramps it from VLO to VHI between RAMP_T0 and RAMP_T1, slowly enough that the ring follows
with its lag alone; model/fits.py moves the ramp's curve back by that lag. These times are the deck's.
"""
import numpy as np

import measure

VF0 = 0.62               # vmid: the polynomial's centre
WINDOW = (0.3, 1.2)
HOLD_END = 6e-9          # hold at vmid from 0
RAMP_T0, RAMP_T1 = 12e-9, 61e-9    # ramp from VLO to VHI, about 22 mV/ns
VLO, VHI = 0.2, 1.28
RAMP_START = RAMP_T0 + 1e-9   # the first ns of the ramp is left for the ring to follow

# The span of a lock fit runs from vmid (the preset) to the lock voltage and LOOP_SWING beyond both:
# a hop overshoots the lock voltage by up to 0.1 V, and so does the 1.06 ns phase step of the loop's
# start (cycle-stepped model, typ fits).
LOOP_SWING = 0.15
LOCAL_HALF = 0.03        # Kvco is the curve's local slope over +-30 mV


def ramp_voltage(t):
    """The control voltage that the bench applies (before its source resistance)."""
    t = np.asarray(t, float)
    ramp = VLO + (VHI - VLO) * np.clip((t - RAMP_T0) / (RAMP_T1 - RAMP_T0), 0, 1)
    step = VF0 + (VLO - VF0) * np.clip((t - HOLD_END) / 2e-9, 0, 1)
    return np.where(t < RAMP_T0, step, ramp)


def capacitance_curve(t, i, v, step=0.05):
    """Capacitance into the control pin against its voltage over the ramp, in bins of `step` volts:
    a list of (v, C). Current i flows from the bench's source into the pin."""
    t, i, v = np.asarray(t, float), np.asarray(i, float), np.asarray(v, float)
    ramp = (t >= RAMP_START) & (t <= RAMP_T1)
    if ramp.sum() < 10:
        raise measure.MeasureError("the capacitance window holds too few samples")
    tr, vr = t[ramp], v[ramp]
    out = []
    for lo in np.arange(WINDOW[0], WINDOW[1] - 1e-9, step):
        inside = np.nonzero((vr >= lo) & (vr <= lo + step))[0]
        if len(inside) < 4:
            continue
        t0, t1 = tr[inside[0]], tr[inside[-1]]
        out.append((float(lo + step / 2), measure.ramp_capacitance(t, i, v, t0, t1)))
    if not out:
        raise measure.MeasureError("the ramp never crossed the control window")
    return out


def hold_current(t, i):
    """Mean current into the control pin over the last 40 % of the hold at vmid. Soon after start-up
    this still holds the varactor nodes' settling: it bounds the leakage, it is not the leakage."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    hold = (t >= HOLD_END * 0.6) & (t < HOLD_END)
    if hold.sum() < 4:
        raise measure.MeasureError("the hold window holds too few samples")
    return float(np.trapezoid(i[hold], t[hold]) / (t[hold][-1] - t[hold][0]))


def fit_band(v, f, cap=None, vmid=VF0, window=WINDOW):
    """The band's behavioural parameters from its tuning curve (v, f) and its capacitance curve."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    inside = (v >= window[0] - 0.02) & (v <= window[1] + 0.02)
    if inside.sum() < 8:
        raise measure.MeasureError("too few tuning points inside the window to fit a cubic")
    dv = v[inside] - vmid
    c3, c2, c1, c0 = np.polyfit(dv, f[inside], 3)
    fmin, fmax = measure.span_in_window(v, f, *window)
    cin = float(np.interp(vmid, *zip(*cap))) if cap else float("nan")
    resid = f[inside] - np.polyval([c3, c2, c1, c0], dv)
    return {"vf0": float(vmid), "f0": float(c0), "kv": float(c1), "kvv": float(c2), "kvvv": float(c3),
            "fmin": min(fmin, fmax), "fmax": max(fmin, fmax), "cin": cin,
            "fit_rms_hz": float(np.sqrt(np.mean(resid ** 2)))}


def local_line(v, f, v0, half=LOCAL_HALF):
    """(f, df/dv) at v0 from a straight line through the points within `half` volts of it."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    near = np.abs(v - v0) <= half
    if near.sum() < 3:
        raise measure.MeasureError(f"fewer than three tuning points within {half * 1e3:.0f} mV of {v0:.3f} V")
    slope, value = np.polyfit(v[near] - v0, f[near], 1)
    return float(value), float(slope)


def lock_span(vlock, vmid=VF0, window=WINDOW):
    return max(window[0], min(vmid, vlock) - LOOP_SWING), min(window[1], max(vmid, vlock) + LOOP_SWING)


def fit_at_lock(v, f, vlock, vmid=VF0, window=WINDOW):
    """The band's cubic about its lock voltage: f0 is the curve's frequency there and Kv its local
    slope, and Kvv and Kvvv the least-squares fit of what remains over the lock span."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    if len(v) != len(f):
        raise measure.MeasureError("a tuning curve's voltages and frequencies differ in length")
    if not window[0] <= vlock <= window[1]:
        raise measure.MeasureError(f"lock voltage {vlock:.3f} V lies outside the window {window}")
    order = np.argsort(v)
    f0 = float(np.interp(vlock, v[order], f[order]))
    kv = local_line(v, f, vlock)[1]
    low, high = lock_span(vlock, vmid, window)
    inside = (v >= low) & (v <= high)
    if inside.sum() < 8:
        raise measure.MeasureError(f"too few tuning points in {low:.2f}-{high:.2f} V to fit a cubic")
    dv = v[inside] - vlock
    rest = f[inside] - f0 - kv * dv
    (kvv, kvvv), *_ = np.linalg.lstsq(np.column_stack([dv ** 2, dv ** 3]), rest, rcond=None)
    resid = rest - kvv * dv ** 2 - kvvv * dv ** 3
    return {"vf0": float(vlock), "f0": f0, "kv": kv, "kvv": float(kvv), "kvvv": float(kvvv),
            "span": [float(low), float(high)], "fit_rms_hz": float(np.sqrt(np.mean(resid ** 2)))}


def evaluate(fit, v):
    """The behavioural view's frequency at v (clamped to the band's span)."""
    dv = np.asarray(v, float) - fit["vf0"]
    f = fit["f0"] + fit["kv"] * dv + fit["kvv"] * dv ** 2 + fit["kvvv"] * dv ** 3
    return np.clip(f, fit["fmin"], fit["fmax"])


def pick_band(bands, target, lock_range, vmid=VF0):
    """The band, and its voltage, that reach target nearest vmid within lock_range: (code, v) or None."""
    best = None
    for b in bands:
        vlock = measure.lock_voltage(b["v"], b["f"], target)
        if vlock is None or not lock_range[0] <= vlock <= lock_range[1]:
            continue
        if best is None or abs(vlock - vmid) < abs(best[1] - vmid):
            best = (b["code"], vlock)
    return best
