"""The pump's behavioural view, calibrated from its transistor bench (benches/cp_sweep.sp) at the corner.

After "Automatic Behavioural Model Calibration for Efficient PLL System Verification" (sections 4 and 5):
the source and sink currents are straight lines in the output voltage about vmid,

    Ip(v) = ip + (0.75 - v) / rdsp        In(v) = in + (v - 0.75) / rdsn,

fitted by least squares to the bench's currents over the lock range, and each switch follows its
input through a first-order lag whose 10-90 % time is that of the bench's output current at turn-on
(rise_time, from the pulse at 0.75 V). The pump's delay from its input to its output current is not
in the behavioural view (the detector's pulses are long enough that it moves both edges alike). The
switches' on-resistances are not fitted apart: at the pump's currents their drop stays inside the
output resistance's line.
"""
import re

import numpy as np

import measure

ROW = re.compile(r"vout = (\S+) iup_ua = (\S+) idn_ua = (\S+)")
FIG = re.compile(r"^\s*(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def parse(log):
    """(v, iup, idn) in volts and amperes, and the bench's named figures, from cp_sweep's log."""
    rows = [tuple(map(float, m.groups())) for m in ROW.finditer(log)]
    if len(rows) < 3:
        raise measure.MeasureError(f"the pump bench printed {len(rows)} current rows; three or more needed")
    v, iup, idn = (np.array(col) for col in zip(*rows))
    return v, iup * 1e-6, idn * 1e-6, {name: float(value) for name, value in FIG.findall(log)}


def rise_time(t, i, t0, t1):
    """10-90 % time of the step in |i| that starts in [t0, t1] (from its value at t0 to its mean over
    the window's last fifth)."""
    t, i = np.asarray(t, float), np.abs(np.asarray(i, float))
    win = (t >= t0) & (t <= t1)
    if win.sum() < 10:
        raise measure.MeasureError("the rise-time window holds too few samples")
    tw, iw = t[win], i[win]
    lo, hi = iw[0], np.mean(iw[tw >= t1 - 0.2 * (t1 - t0)])
    if hi - lo <= 0:
        raise measure.MeasureError("no rising step of current in the window")
    t10 = measure.crossings(tw, iw, lo + 0.1 * (hi - lo))
    t90 = measure.crossings(tw, iw, lo + 0.9 * (hi - lo))
    if len(t10) == 0 or len(t90) == 0:
        raise measure.MeasureError("the current never crossed 10 % and 90 % of its step")
    return float(t90[0] - t10[0])


def fit(v, iup, idn, figures, tr=None):
    """The behavioural pump's parameters; tr, the output current's 10-90 % time, if measured."""
    v, iup, idn = (np.asarray(a, float) for a in (v, iup, idn))
    if np.ptp(v) < 0.2:
        raise measure.MeasureError("the output voltage moved less than 0.2 V: no output resistance to fit")
    sp, ip = np.polyfit(v - 0.75, iup, 1)
    sn, in_ = np.polyfit(v - 0.75, idn, 1)
    if ip <= 0 or in_ <= 0:
        raise measure.MeasureError("a pump current at vmid is not positive")
    if tr is None:
        raise measure.MeasureError("no rise time of the pump's output current")
    return {"ip": float(ip), "in": float(in_),
            "rdsp": float(-1 / sp) if sp < 0 else 1e12, "rdsn": float(1 / sn) if sn > 0 else 1e12,
            "tr": float(tr)}
