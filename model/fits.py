# ------------------------------------------------------------------------------------------------
# fits.py  block fits gathered at one corner
# ------------------------------------------------------------------------------------------------
"""The model's parameters at one corner, each from a block bench that the same run makes there.

    ring   benches/ring_tune.sp, 16 bands (the sweep of benches/pll.py); each band's lag behind its
           control pin from the step at the end of the bench's hold, and its static curve from the
           ramp's moved back by that lag
    pump   benches/cp_sweep.sp at codes 5, 6 and 8
    pfd    benches/pfd_cp.sp (the detector into the pump and filter) at dt = -20, 0, +20 ps;
           benches/pfd_window.sp with fb late and early, the narrower window kept
    div    benches/div_chain.sp on the ring at 3.2 GHz and benches/tspc_codes.sp at 800 MHz, added
    lpf    benches/lpf_values.sp

The result is one dictionary, whose keys check() lists; load() reads it back and rejects a missing or
garbled key. The loop bench fits its model in its own run on a few bands, the pump at code 8, the
detector, the filter and its divider delay (loop_jobs, assemble_loop). Run as `python3 -m model.fits --ring RUN --out FILE`, it fits the ring from a finished
sweep's run folder and makes the other benches afresh.
"""
import argparse
import json
import os
import re
import shlex
import sys
import threading
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

import measure
import run_deck
from model import cpfit, ringfit, zdomain

ROOT = Path(__file__).resolve().parent.parent
VMID = 0.62
LOCK_RANGE = (0.37, 0.87)
WINDOW = (0.3, 1.2)
CODES = (4, 5, 6, 7, 8)

# Codes 5 (0101), 6 (0110) and 8 (1000) switch every bit that the points use, and 5 against 6 tells
# i0 from i1. Codes 4 and 7 are scaled from them once the current is shown to follow the code.
PUMP_RUNS = (5, 6, 8)
PUMP_SCALE_TOL = 0.03
PUMP_IUNIT = "48u"
PUMP_LEAKS = ("leak_idle_lo_na", "leak_idle_mid_na", "leak_idle_hi_na")
PUMP_MARGINS = ("source_margin_lo_mv", "source_margin_hi_mv", "sink_margin_lo_mv", "sink_margin_hi_mv")
PUMP_ENDS = ("window_lo_v", "window_hi_v", "vdda_v")
PFD_DT = (-20e-12, 0.0, 20e-12)
PFD_CODE = 8
PFD_CP_WINDOW = (8e-9, 18e-9)   # benches/pfd_cp.sp's reference cycle, tq0 to tq0 + tref
WINDOW_SLIP = 25e-12
WINDOW_SURE = 3            # cycles from dt = 0 that must read in the window
DIV_FIN = 3.2e9
LAG_WINDOW = (5e-9, 12e-9)     # the hold's last ns, the step to VLO and its 4 ns there
LAG_GRID = np.arange(0.1e-9, 10.05e-9, 0.05e-9)
LAG_SAMPLE = 2e-12
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def figures(log):
    return {name: float(value) for name, value in FIGURE.findall(log)}


def need(found, names, where):
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise measure.MeasureError(f"{where} printed no {', '.join(missing)}")
    return [found[name] for name in names]


# ------------------------------------------------------------------------------------------------
# ring
# ------------------------------------------------------------------------------------------------

def read_ring_band(folder, code):
    """One band's tuning curve and capacitance from its ring_tune.txt, as benches/pll.py reads it. The
    curve is the ring's static one: the ramp's, moved back by the ring's lag (static_voltages)."""
    t, (vp, vn, vc, ic) = measure.read_wrdata(Path(folder) / "ring_tune.txt", 4)
    ramp = t >= ringfit.RAMP_START
    v, f = measure.freq_vs_control(t[ramp], vp[ramp], vn[ramp], vc[ramp])
    lag = ring_lag(t, vp, vn, vc, v, f)
    return {"code": code, "v": static_voltages(t, vc, v, lag).tolist(), "f": f.tolist(),
            "cap": ringfit.capacitance_curve(t, ic, vc), "i_hold_a": ringfit.hold_current(t, ic), "lag_s": lag}


# the hold at vmid before the step, where the balance is read
BALANCE_WINDOW = (4e-9, 6e-9)
STAGE_NODES = ("p0", "n0", "p1", "n1", "p2", "n2")


def read_ring_balance(folder, window=BALANCE_WINDOW):
    """Each stage node's swing and the Fourier terms of vc and vctrl at the ring's frequency, over the
    hold at vmid of one band's ring_nodes.txt: {"f_hz", "swing_v": {node: V}, "vc_ripple_v",
    "vctrl_ripple_v"}."""
    t, waves = measure.read_wrdata(Path(folder) / "ring_nodes.txt", 10)
    nodes = dict(zip(STAGE_NODES + ("vc", "vctrl", "outp", "outn"), waves))
    t0, t1 = window
    inside = (t >= t0) & (t <= t1)
    f = measure.frequency(t[inside], nodes["outp"][inside] - nodes["outn"][inside], skip=0)
    return {"f_hz": f, "swing_v": {node: measure.swing(t, nodes[node], t0, t1) for node in STAGE_NODES},
            "vc_ripple_v": measure.tone_amplitude(t, nodes["vc"], f, t0, t1),
            "vctrl_ripple_v": measure.tone_amplitude(t, nodes["vctrl"], f, t0, t1)}


def ramp_rate(t, vc):
    """The control pin's slope over the bench's ramp (V/s)."""
    t, vc = np.asarray(t, float), np.asarray(vc, float)
    ramp = (t >= ringfit.RAMP_START) & (t <= ringfit.RAMP_T1)
    if ramp.sum() < 10:
        raise measure.MeasureError("the ramp holds too few samples for its slope")
    return float(np.polyfit(t[ramp], vc[ramp], 1)[0])


def static_voltages(t, vc, v, lag):
    """The ramp's tuning-curve voltages as a held pin would give them: a period's frequency answers to
    the pin as it was one lag earlier, so each voltage moves back by the ramp's rate times the lag (at
    22 mV/ns and 0.5 ns, 11 mV). The model carries the lag itself (zdomain)."""
    return np.asarray(v, float) - ramp_rate(t, vc) * lag


def ring_lag(t, vp, vn, vc, v, f):
    """Time constant (s) by which the ring's frequency follows its control pin, from the step at the
    end of the bench's start-up hold: the first-order lag of the pin voltage that, read through the
    band's tuning curve, best matches the measured frequency period by period (least squares over
    LAG_GRID). The ramp's curve is itself late by the pin's ramp rate times the lag, and is moved back
    by that much for each trial lag."""
    t, vp, vn, vc = (np.asarray(a, float) for a in (t, vp, vn, vc))
    order = np.argsort(v)
    v, f = np.asarray(v, float)[order], np.asarray(f, float)[order]
    edges = measure.crossings(t, vp - vn, 0.0)
    mid, period = measure.periods(edges)
    step = (mid > LAG_WINDOW[0]) & (mid < LAG_WINDOW[1])
    if step.sum() < 8:
        raise measure.MeasureError(f"{step.sum()} ring periods in the step window; eight or more needed")
    if np.ptp(np.interp(mid[step], t, vc)) < 0.1:
        raise measure.MeasureError("the control pin did not step in the lag window")
    rate = ramp_rate(t, vc)
    measured = 1.0 / period[step]

    # the pin voltage on a uniform grid up to the window's end, lagged by a one-pole filter
    grid = np.arange(t[0], LAG_WINDOW[1], LAG_SAMPLE)
    pin = np.interp(grid, t, vc)
    errors = []
    for lag in LAG_GRID:
        decay = np.exp(-LAG_SAMPLE / lag)
        lagged = lfilter([1 - decay], [1, -decay], pin, zi=[decay * pin[0]])[0]
        model = np.interp(np.interp(mid[step], grid, lagged) + rate * lag, v, f)
        errors.append(np.mean((model - measured) ** 2))
    best = int(np.argmin(errors))
    if best in (0, len(LAG_GRID) - 1):
        raise measure.MeasureError(f"the ring's lag fit ends on its grid's edge ({LAG_GRID[best] * 1e9:.2f} ns)")
    return float(LAG_GRID[best])


def ring_entry(band, vmid=VMID, window=WINDOW):
    fit = ringfit.fit_band(band["v"], band["f"], band["cap"], vmid, window)
    return {"code": band["code"], **fit, "lag_s": band["lag_s"], "v": list(band["v"]), "f": list(band["f"]),
            "cap": [list(pair) for pair in band["cap"]]}


def lock_fits(entries, vmid=VMID, window=WINDOW):
    """Add to each band entry the cubics about the lock voltages of the points it brackets
    ("lock_fits", one a point, with the point's divide ratio). A band whose measured curve does not
    reach its point inside the window has none for it."""
    for entry in entries:
        entry["lock_fits"] = []
    for ratio, _ in zdomain.POINTS:
        target = ratio * zdomain.FREF
        for entry in zdomain.bracketing_bands(entries, target):
            v, f = np.asarray(entry["v"], float), np.asarray(entry["f"], float)
            inside = (v >= window[0]) & (v <= window[1])
            vlock = measure.lock_voltage(v[inside], f[inside], target)
            if vlock is None:
                continue
            entry["lock_fits"].append({"ratio": ratio, **ringfit.fit_at_lock(v, f, vlock, vmid, window)})
    return entries


def ring_entries(bands, vmid=VMID, window=WINDOW):
    entries = [ring_entry(band, vmid, window) for band in sorted(bands, key=lambda b: b["code"])]
    return lock_fits(entries, vmid, window)


def refit_ring(fits):
    """The fits with every band refitted from the curves they carry, at their own vmid and window."""
    fits = json.loads(json.dumps(fits))
    bands = [{key: band[key] for key in ("code", "v", "f", "cap", "lag_s")} for band in fits["ring"]["bands"]]
    fits["ring"]["bands"] = ring_entries(bands, fits["vmid"], fits["window"])
    return check(fits)


# ------------------------------------------------------------------------------------------------
# pump
# ------------------------------------------------------------------------------------------------

def pump_run(out, code, nice=None):
    """The pump's fit at one code over LOCK_RANGE, and its idle leakage (A, the largest of the bench's
    three). The source's and sink's saturation margins at the window's ends are printed, and give the
    fit's compliance edges (pump_compliance)."""
    folder = Path(out, "fits", f"cp{code}")
    params = {"code": code, "vlo": LOCK_RANGE[0], "vhi": LOCK_RANGE[1], "iunit": PUMP_IUNIT}
    log = run_deck.run(ROOT / "benches/cp_sweep.sp", folder, params=params, nice=nice)
    v, iup, idn, found = cpfit.parse(log)
    margins = need(found, PUMP_MARGINS, f"cp_sweep code {code}")
    for name, value in zip(PUMP_MARGINS, margins):
        print(f"pump_code{code}_{name} = {value:.1f}", flush=True)
    ends = need(found, PUMP_ENDS, f"cp_sweep code {code}")

    # the up pulse of the mid-window segment starts at 185 ns
    t, waves = measure.read_wrdata(folder / "cp_sweep_tran.txt", 7)
    fit = cpfit.fit(v, iup, idn, found, tr=cpfit.rise_time(t, waves[3], 184e-9, 195e-9))
    fit.update(pump_compliance(margins, ends))
    leak = need(found, PUMP_LEAKS, f"cp_sweep code {code}")
    return code, fit, max(leak) * 1e-9


def pump_compliance(margins_mv, ends):
    """The output voltages past which the source (v_high) and the sink (v_low) leave saturation, from
    their margins at the window's ends (a margin moves with the output volt for volt), and vdda."""
    _, source_hi, sink_lo, _ = (value * 1e-3 for value in margins_mv)
    low, high, vdda = ends
    compliance = {"v_low": low - sink_lo, "v_high": high + source_hi, "vdda": vdda}
    if not 0 < compliance["v_low"] < compliance["v_high"] < vdda:
        raise measure.MeasureError(f"pump compliance {compliance} does not lie inside 0 to vdda")
    return compliance


def pump_codes(runs):
    """Every code's fit from the measured ones: {code: fit}. Fails unless each measured code's source
    and sink currents are within PUMP_SCALE_TOL of one current a code."""
    measured = {code: fit for code, fit, _ in runs}
    if len(measured) < 2:
        raise measure.MeasureError("the pump needs two or more measured codes")
    codes = np.array(sorted(measured), float)
    scaled = {}
    for key in ("ip", "in"):
        current = np.array([measured[int(c)][key] for c in codes])
        unit = float(np.dot(codes, current) / np.dot(codes, codes))
        error = current / (unit * codes) - 1
        worst = int(np.argmax(np.abs(error)))
        if abs(error[worst]) > PUMP_SCALE_TOL:
            raise measure.MeasureError(f"pump {key} at code {int(codes[worst])} is {error[worst] * 100:+.1f} % off "
                                       f"{unit * 1e6:.2f} uA a code")
        scaled[key] = unit
    for key in ("rdsp", "rdsn"):
        conductance = np.array([1 / measured[int(c)][key] for c in codes])
        scaled[key] = float(np.dot(codes, conductance) / np.dot(codes, codes))
    out = {}
    for code in CODES:
        if code in measured:
            out[str(code)] = dict(measured[code])
            continue
        nearest = min(measured, key=lambda c: abs(c - code))
        out[str(code)] = {"ip": scaled["ip"] * code, "in": scaled["in"] * code,
                          "rdsp": 1 / (scaled["rdsp"] * code), "rdsn": 1 / (scaled["rdsn"] * code),
                          "tr": measured[nearest]["tr"]}
        for key in ("v_low", "v_high", "vdda"):
            if key in measured[nearest]:
                out[str(code)][key] = measured[nearest][key]
    return out


# ------------------------------------------------------------------------------------------------
# detector
# ------------------------------------------------------------------------------------------------

def pfd_gain_point(out, dt):
    """Net charge per reference cycle at one dt, as seconds of pump current (up on-time minus dn
    on-time, benches/pfd_gain.sp), and the late output's pulse width."""
    folder = Path(out, "fits", f"pfd_{dt * 1e12:+.0f}ps")
    log = run_deck.run(ROOT / "benches/pfd_gain.sp", folder, params={"dt": f"{dt:.4e}"})
    updn, up_w, dn_w = need(figures(log), ["updn_ps", "up_w_ps", "dn_w_ps"], f"pfd_gain dt {dt:.3g}")
    return {"dt": dt, "net_s": updn * 1e-12, "late_s": min(up_w, dn_w) * 1e-12}


def pfd_cp_point(out, dt):
    """Net charge into the filter over one reference cycle at one dt (C), the detector driving the real
    pump at code PFD_CODE (benches/pfd_cp.sp), and the late output's pulse width."""
    folder = Path(out, "fits", f"pfd_cp_{dt * 1e12:+.0f}ps")
    log = run_deck.run(ROOT / "benches/pfd_cp.sp", folder, params={"dt": f"{dt:.4e}"})
    charge, = need(figures(log), ["q_fc"], f"pfd_cp dt {dt:.3g}")
    t, (_, up, dn, _, _, _) = measure.read_wrdata(folder / "pfd_cp.txt", 6)
    level = 0.5 * header_value("vdig")
    t0, t1 = PFD_CP_WINDOW
    widths = [measure.pulse_width(t, wave, level, t0, t1) for wave in (up, dn)]
    return {"dt": dt, "net_c": charge * 1e-15, "late_s": min(widths)}


def header_value(name):
    """A .param of the corner's header ($SIGNOFF_HEADER)."""
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    text = header.read_text() if header.is_file() else ""
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if len(found) != 1:
        raise measure.MeasureError(f"the corner's header {header} holds {len(found)} .param {name}")
    return float(found[0])


# The source of the detector's charge against dt: a function (out, dt) -> {"dt", "late_s", and "net_s"
# (s of pump current) or "net_c" (C, from the pump at PFD_CODE)}. The charge that the detector makes
# the real pump deliver into the filter is taken, not the outputs' on-time: at typ it gives 360 uA a
# second of dt against the 393 uA that the pump's own bench holds with its output on a source.
PFD_POINT = pfd_cp_point


def pfd_fit(points, icp=None):
    """Gain (net charge per second of dt, over Icp), offset (net charge at dt = 0 over Icp, s) and
    reset (the late output's pulse at the dt nearest zero, s) from three or more points. Points that
    give charge in coulombs need icp, the pump's current that made it."""
    if len(points) < 3:
        raise measure.MeasureError(f"the detector's gain needs three or more dt points, got {len(points)}")
    if any("net_c" in p for p in points) and not (icp and icp > 0):
        raise measure.MeasureError("the detector's charge needs the pump's current to give a gain")
    dt = np.array([p["dt"] for p in points])
    net = np.array([p["net_c"] / icp if "net_c" in p else p["net_s"] for p in points])
    if np.ptp(dt) <= 0:
        raise measure.MeasureError("the detector's dt points are all equal")
    gain, offset = np.polyfit(dt, net, 1)
    if gain <= 0:
        raise measure.MeasureError(f"the detector's charge falls with dt (gain {gain:.3g}): a swapped output")
    nearest = points[int(np.argmin(np.abs(dt)))]
    return {"gain": float(gain), "offset_s": float(offset), "reset_s": float(nearest["late_s"])}


def pfd_window_run(out, slip):
    folder = Path(out, "fits", f"pfd_window_{'late' if slip > 0 else 'early'}")
    run_deck.run(ROOT / "benches/pfd_window.sp", folder, params={"slip": f"{slip:.4e}"})
    t, (ref, fb, _, _, inwin) = measure.read_wrdata(folder / "pfd_window.txt", 5)
    return window_threshold(t, ref, fb, inwin)


def window_threshold(t, ref, fb, inwin):
    """|dt| at which inwin first falls, midway between the last cycle in the window and the first out
    of it. inwin is read 1 ns before each following reference edge."""
    level = 0.5 * (np.max(ref) + np.min(ref))
    ref_edges = measure.crossings(t, ref, level)
    fb_edges = measure.crossings(t, fb, level)
    count = min(len(ref_edges), len(fb_edges)) - 1
    if count < 3:
        raise measure.MeasureError(f"the window run gave {count} whole cycles")
    dt = np.abs(fb_edges[:count] - ref_edges[:count])
    state = np.interp(ref_edges[1:count + 1] - 1e-9, t, inwin) > level
    if not state[:WINDOW_SURE].all():
        raise measure.MeasureError(f"inwin is low within {(WINDOW_SURE - 1) * WINDOW_SLIP * 1e12:.0f} ps of dt = 0")
    if state.all():
        raise measure.MeasureError(f"inwin stayed high up to |dt| = {dt[-1] * 1e12:.0f} ps")
    first_out = int(np.argmin(state))
    if state[first_out:].any():
        raise measure.MeasureError(f"inwin falls at |dt| = {dt[first_out] * 1e12:.0f} ps and rises again further out")
    return float(0.5 * (dt[first_out - 1] + dt[first_out]))


# ------------------------------------------------------------------------------------------------
# divider chain and filter
# ------------------------------------------------------------------------------------------------

def div_chain_delay(out, bands):
    """Ring edge to counter clock: two div2 and cml2cmos on the ring itself, in the band and at the
    voltage that give 3.2 GHz (s)."""
    pick = ringfit.pick_band(bands, DIV_FIN, LOCK_RANGE)
    if pick is None:
        raise measure.MeasureError(f"no band reaches {DIV_FIN / 1e9} GHz inside the lock range for the divider chain")
    code, vlock = pick
    return sum(div_chain_stages(Path(out, "fits", "div_chain"), code, vlock))


def div_chain_stages(folder, code, vlock):
    """The three stage delays (s) of benches/div_chain.sp on the ring in `code` at `vlock`, 3.2 GHz;
    the chain must divide by 4."""
    log = run_deck.run(ROOT / "benches/div_chain.sp", folder,
                       params={"code": code, "vc": f"{vlock:.4f}", "fnom": f"{DIV_FIN:.4e}"})
    found = figures(log)
    ratio, = need(found, ["ratio"], "div_chain")
    if abs(ratio - 4) > 0.01:
        raise measure.MeasureError(f"the divider chain divides by {ratio:.3f} in band {code} at {vlock:.3f} V, not 4")
    return need(found, ["t_div1_s", "t_div2_s", "t_c2c_s"], "div_chain")


def counter_delay(out):
    """The counter's clock to out at 800 MHz, code 4 (s)."""
    log = run_deck.run(ROOT / "benches/tspc_codes.sp", Path(out, "fits", "tspc"),
                       params={"code": 4, "fclk": "800e6", "pat": 0})
    ratio, tco = need(figures(log), ["ratio", "tco_ps"], "tspc_codes")
    if abs(ratio - 8) > 0.01:
        raise measure.MeasureError(f"the counter divides by {ratio:.3f} at code 4, not 8")
    return tco * 1e-12


def lpf_values(out):
    log = run_deck.run(ROOT / "benches/lpf_values.sp", Path(out, "fits", "lpf"))
    values = need(figures(log), ["lpf_r1_ohm", "lpf_c1_f", "lpf_c2_f", "lpf_r3_ohm", "lpf_c3_f"], "lpf_values")
    if min(values) <= 0:
        raise measure.MeasureError(f"a filter value is not positive: {values}")
    return dict(zip(("r1", "c1", "c2", "r3", "c3"), values))


# ------------------------------------------------------------------------------------------------
# gathering
# ------------------------------------------------------------------------------------------------

def block_jobs(out):
    """The block benches as (name, call) pairs, to run in a pool beside the ring sweep (the divider
    chain's apart, div_job)."""
    jobs = [(f"cp{code}", lambda code=code: pump_run(out, code)) for code in PUMP_RUNS]
    jobs += [(f"window{sign:+d}", lambda sign=sign: pfd_window_run(out, sign * WINDOW_SLIP)) for sign in (1, -1)]
    jobs += [(f"pfd{k}", lambda dt=dt: PFD_POINT(out, dt)) for k, dt in enumerate(PFD_DT)]
    jobs += [("counter", lambda: counter_delay(out)), ("lpf", lambda: lpf_values(out))]
    return jobs


def div_job(out, bands):
    """The divider chain's run, which needs the ring's bands."""
    return "div_chain", lambda: div_chain_delay(out, bands)


def div_after_rings(out, ring_names):
    """The divider chain's run as a job of run_jobs' `then`: it starts once the ring jobs named have
    given their bands."""
    return "div_chain", list(ring_names), lambda results: div_chain_delay(out, [results[name] for name in ring_names])


def assemble(corner, bands, results):
    """The fit dictionary from the ring's bands and the block jobs' results ({name: result}). The delay
    from the ring's edge to fb is results["div"] where a run measured it whole, or else the sum of
    results["div_chain"] and results["counter"]."""
    names = [f"cp{code}" for code in PUMP_RUNS] + ["window+1", "window-1", "lpf"]
    names += [f"pfd{k}" for k in range(len(PFD_DT))] + (["div"] if "div" in results else ["div_chain", "counter"])
    missing = [name for name in names if results.get(name) is None]
    if missing:
        raise measure.MeasureError(f"the fits lack the results of {', '.join(missing)}")
    pumps = [results[f"cp{code}"] for code in PUMP_RUNS]
    pump = pump_codes(pumps)[str(PFD_CODE)]
    pfd = pfd_fit([results[f"pfd{k}"] for k in range(len(PFD_DT))], 0.5 * (pump["ip"] + pump["in"]))
    pfd["window_s"] = min(results["window+1"], results["window-1"])
    fits = {
        "corner": corner,
        "ring": {"bands": ring_entries(bands)},
        "pump": {"codes": pump_codes(pumps), "leak_a": max(leak for _, _, leak in pumps)},
        "pfd": pfd,
        "div": {"delay_s": results["div"] if "div" in results else results["div_chain"] + results["counter"]},
        "lpf": results["lpf"],
        "vmid": VMID,
        "lock_range": list(LOCK_RANGE),
        "window": list(WINDOW),
    }
    check(fits)
    return fits


def run_jobs(jobs, threads, then=()):
    """Run (name, call) jobs on `threads` workers in the order given, and each (name, needs, make) of
    `then` as make(results so far) once the jobs named in needs have finished, ahead of the jobs still
    waiting. Returns {name: result}. After a failure no new job starts, and the first failed job's
    error is raised once the running ones have ended."""
    order = [name for name, _ in jobs] + [name for name, _, _ in then]
    unknown = sorted({need for _, needs, _ in then for need in needs} - set(order))
    if unknown or len(set(order)) != len(order):
        raise measure.MeasureError(f"the jobs' names repeat or their needs are unknown: {unknown}")
    waiting, later = list(jobs), list(then)
    results, errors = {}, {}
    state = threading.Condition()

    def take():
        while not errors:
            ready = [job for job in later if all(need in results for need in job[1])]
            if ready:
                later.remove(ready[0])
                name, _, make = ready[0]
                return name, lambda: make(dict(results))
            if waiting:
                return waiting.pop(0)
            if not later or not running:
                return None
            state.wait()
        return None

    def worker():
        nonlocal running
        while True:
            with state:
                job = take()
                if job is None:
                    state.notify_all()
                    return
                running += 1
            name, call = job
            try:
                value = call()
            except Exception as error:    # raised below, once the others end
                with state:
                    errors[name] = error
            else:
                with state:
                    results[name] = value
            finally:
                with state:
                    running -= 1
                    state.notify_all()

    running = 0
    workers = [threading.Thread(target=worker) for _ in range(max(1, threads))]
    for thread in workers:
        thread.start()
    for thread in workers:
        thread.join()
    if errors:
        raise errors[min(errors, key=order.index)]
    left = [name for name in order if name not in results]
    if left:
        raise measure.MeasureError(f"jobs never ran: {', '.join(left)}")
    return results


# ------------------------------------------------------------------------------------------------
# the loop bench's fits
# ------------------------------------------------------------------------------------------------

LOOP_JOB_NAMES = (f"cp{PFD_CODE}", "window+1", "window-1", "lpf") + tuple(f"pfd{k}" for k in range(len(PFD_DT)))


def loop_jobs(out):
    """The block jobs of the loop bench's model: the pump at the 3.2 GHz point's code, the detector's
    charge and window, and the filter. The ring's bands and the divider's delay are its own runs."""
    jobs = [job for job in block_jobs(out) if job[0] in LOOP_JOB_NAMES]
    if sorted(name for name, _ in jobs) != sorted(LOOP_JOB_NAMES):
        raise measure.MeasureError(f"the block jobs lack some of {', '.join(LOOP_JOB_NAMES)}")
    return jobs


def assemble_loop(corner, bands, results, delay_s):
    """The loop bench's fit dictionary: the bands that its search ran, the loop_jobs' results
    ({name: result}) and the divider's delay from the ring's edge to fb (s)."""
    missing = [name for name in LOOP_JOB_NAMES if results.get(name) is None]
    if missing:
        raise measure.MeasureError(f"the loop's fits lack the results of {', '.join(missing)}")
    code, pump, leak = results[f"cp{PFD_CODE}"]
    pfd = pfd_fit([results[f"pfd{k}"] for k in range(len(PFD_DT))], 0.5 * (pump["ip"] + pump["in"]))
    pfd["window_s"] = min(results["window+1"], results["window-1"])
    fits = {
        "corner": corner,
        "ring": {"bands": ring_entries(bands)},
        "pump": {"codes": {str(code): dict(pump)}, "leak_a": leak},
        "pfd": pfd,
        "div": {"delay_s": delay_s},
        "lpf": results["lpf"],
        "vmid": VMID,
        "lock_range": list(LOCK_RANGE),
        "window": list(WINDOW),
    }
    return check(fits, every_band=False)


# ------------------------------------------------------------------------------------------------
# schema
# ------------------------------------------------------------------------------------------------

BAND_KEYS = ("vf0", "f0", "kv", "kvv", "kvvv", "fmin", "fmax", "cin", "fit_rms_hz", "lag_s")
BAND_POSITIVE = ("f0", "fmin", "fmax", "cin", "lag_s")
LOCK_FIT_KEYS = ("vf0", "f0", "kv", "kvv", "kvvv", "fit_rms_hz")
PUMP_KEYS = ("ip", "in", "rdsp", "rdsn", "tr")
PFD_KEYS = ("gain", "offset_s", "reset_s", "window_s")
LPF_KEYS = ("r1", "c1", "c2", "r3", "c3")
POSITIVE = {"pump": ("ip", "in", "rdsp", "rdsn", "tr"), "pfd": ("gain", "reset_s", "window_s"),
            "lpf": LPF_KEYS}


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise measure.MeasureError(f"fits: {where} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise measure.MeasureError(f"fits: {where} must be positive, got {value!r}")
    return value


def _section(fits, key, where="fits"):
    if not isinstance(fits, dict) or key not in fits:
        raise measure.MeasureError(f"{where}: no key {key!r}")
    return fits[key]


def _pair(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise measure.MeasureError(f"fits: {where} is not a pair")
    lo, hi = (_number(x, where) for x in value)
    if lo >= hi:
        raise measure.MeasureError(f"fits: {where} runs backwards: {value}")


def _lock_fits(band, where):
    found = _section(band, "lock_fits", where)
    if not isinstance(found, list):
        raise measure.MeasureError(f"{where}: lock_fits is not a list")
    ratios = [ratio for ratio, _ in zdomain.POINTS]
    for k, fit in enumerate(found):
        here = f"{where}.lock_fits[{k}]"
        if _section(fit, "ratio", here) not in ratios:
            raise measure.MeasureError(f"{here}: ratio {fit['ratio']!r} is not an operating point")
        for key in LOCK_FIT_KEYS:
            _number(_section(fit, key, here), f"{here}.{key}", positive=key == "f0")
        _pair(_section(fit, "span", here), f"{here}.span")
        if not fit["span"][0] <= fit["vf0"] <= fit["span"][1]:
            raise measure.MeasureError(f"{here}: vf0 {fit['vf0']} lies outside its span {fit['span']}")


def check(fits, every_band=True):
    """Raise MeasureError unless fits holds every key of the schema with a usable value. With
    every_band=False (the loop bench's fits) the ring holds one or more bands in rising code order and
    the pump one or more of CODES."""
    if not isinstance(_section(fits, "corner"), str):
        raise measure.MeasureError("fits: corner is not a name")
    bands = _section(_section(fits, "ring"), "bands", "fits.ring")
    if not isinstance(bands, list) or not bands or (every_band and len(bands) != 16):
        raise measure.MeasureError("fits: ring.bands must hold 16 bands" if every_band else "fits: ring.bands holds no band")
    previous = -1
    for k, band in enumerate(bands):
        where = f"fits.ring.bands[{k}]"
        code = _section(band, "code", where)
        wanted = code == k if every_band else code in range(previous + 1, 16)
        if isinstance(code, bool) or not wanted:
            raise measure.MeasureError(f"{where}: code {band['code']!r} out of order")
        previous = code
        for key in BAND_KEYS:
            _number(_section(band, key, where), f"{where}.{key}", positive=key in BAND_POSITIVE)
        v, f = _section(band, "v", where), _section(band, "f", where)
        if not isinstance(v, list) or not isinstance(f, list) or len(v) != len(f) or len(v) < 8:
            raise measure.MeasureError(f"{where}: v and f must be lists of one length, eight or more")
        for x in v + f:
            _number(x, f"{where}.v/f")
        cap = _section(band, "cap", where)
        if not isinstance(cap, list) or not cap:
            raise measure.MeasureError(f"{where}: no capacitance curve")
        for pair in cap:
            if not isinstance(pair, list) or len(pair) != 2:
                raise measure.MeasureError(f"{where}.cap holds a point that is not [v, C]")
            _number(pair[0], f"{where}.cap v")
            _number(pair[1], f"{where}.cap C", positive=True)
        _lock_fits(band, where)

    pump = _section(fits, "pump")
    codes = _section(pump, "codes", "fits.pump")
    if not isinstance(codes, dict):
        raise measure.MeasureError("fits: pump.codes is not a table")
    wanted = CODES if every_band else [code for code in CODES if str(code) in codes]
    if not wanted or (not every_band and set(codes) - {str(code) for code in CODES}):
        raise measure.MeasureError(f"fits: pump.codes {sorted(codes)} are not among {CODES}")
    for code in wanted:
        entry = _section(codes, str(code), "fits.pump.codes")
        for key in PUMP_KEYS:
            _number(_section(entry, key, f"fits.pump.codes.{code}"), f"pump.codes.{code}.{key}", positive=True)
    _number(_section(pump, "leak_a", "fits.pump"), "pump.leak_a")

    for name, keys in (("pfd", PFD_KEYS), ("lpf", LPF_KEYS)):
        section = _section(fits, name)
        for key in keys:
            _number(_section(section, key, f"fits.{name}"), f"{name}.{key}", positive=key in POSITIVE[name])
    _number(_section(_section(fits, "div"), "delay_s", "fits.div"), "div.delay_s", positive=True)
    _number(_section(fits, "vmid"), "vmid", positive=True)
    _pair(_section(fits, "lock_range"), "lock_range")
    _pair(_section(fits, "window"), "window")
    return fits


def load(path):
    """The fit dictionary of a fits.json, checked."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise measure.MeasureError(f"cannot read fits {path}: {exc}") from exc
    try:
        fits = json.loads(text)
    except ValueError as exc:
        raise measure.MeasureError(f"{path}: not JSON ({exc})") from exc
    return check(fits)


# ------------------------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Gather the model's block fits at one corner.")
    parser.add_argument("--ring", required=True, help="a run folder holding ring/codeNN/ring_tune.txt")
    parser.add_argument("--out", required=True, help="the fits file to write")
    parser.add_argument("--netlist", help="the cells for the block benches (default: the ring run's)")
    parser.add_argument("--work", default="build/fits", help="run folder for the block benches")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--threads", type=int, default=2)
    args = parser.parse_args()

    # outside the sign-off, the corner's header and the cells come from the ring's run folder
    run = Path(args.ring)
    os.environ.setdefault("SIGNOFF_HEADER", str((run / "header.spice").resolve()))
    os.environ.setdefault("SIGNOFF_NETLIST", str(Path(args.netlist or run / "cells.spice").resolve()))
    if not os.environ.get("SPICE_USERINIT_DIR"):
        sys.path.insert(0, str(ROOT / "benches"))
        import blockbench
        blockbench.ensure_spiceinit()

    try:
        bands = [read_ring_band(run / "ring" / f"code{code:02d}", code) for code in range(16)]
        results = run_jobs(block_jobs(args.work) + [div_job(args.work, bands)], args.threads)
        fits = assemble(args.corner, bands, results)
    except (RuntimeError, measure.MeasureError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    command = "python3 -m model.fits " + " ".join(shlex.quote(arg) for arg in sys.argv[1:])
    Path(args.out).write_text(json.dumps({"generated_by": command, **fits}, indent=1))
    print(f"fits written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
