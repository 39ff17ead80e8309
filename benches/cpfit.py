"""The pump's behavioural view, calibrated from its transistor bench (benches/cp_sweep.sp) at the corner.

After "Automatic Behavioural Model Calibration for Efficient PLL System Verification" (sections 4 and 5):
the source and sink currents are straight lines in the output voltage about vmid,

    Ip(v) = ip + (0.75 - v) / rdsp        In(v) = in + (v - 0.75) / rdsn,

fitted by least squares to the bench's currents over the lock range, and each switch follows its
input with the bench's measured turn-on delay as its rise time. The switches' on-resistances are not
fitted apart: at the pump's currents their drop stays inside the output resistance's line.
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


def fit(v, iup, idn, figures):
    """The behavioural pump's parameters."""
    v, iup, idn = (np.asarray(a, float) for a in (v, iup, idn))
    if np.ptp(v) < 0.2:
        raise measure.MeasureError("the output voltage moved less than 0.2 V: no output resistance to fit")
    sp, ip = np.polyfit(v - 0.75, iup, 1)
    sn, in_ = np.polyfit(v - 0.75, idn, 1)
    if ip <= 0 or in_ <= 0:
        raise measure.MeasureError("a pump current at vmid is not positive")
    tr = max(figures.get("delay_up_on_ps", 50.0), figures.get("delay_dn_on_ps", 50.0), 1.0) * 1e-12
    return {"ip": float(ip), "in": float(in_),
            "rdsp": float(-1 / sp) if sp < 0 else 1e12, "rdsn": float(1 / sn) if sn > 0 else 1e12,
            "tr": float(tr)}
