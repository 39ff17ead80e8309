#!/usr/bin/env python3
"""Powcal's benches `blocks` and `loop`: one script, two command benches of the sign-off.

    python3 benches/pll.py blocks   the ring's tuning sweep of all 16 bands at the corner, the fit of its
                                    behavioural view, and the range rows (fmin_ghz, fmax_ghz,
                                    band_overlap_pct)
    python3 benches/pll.py loop     the same, then the whole transistor loop at 3.2 GHz from the band and
                                    control voltage that the sweep gives: phase_err_ps, power_mw, the
                                    settling time and the frequency error

Every figure comes from a simulation that this run makes at this corner, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, in $SIGNOFF_DIR (or --out). A failed simulation or measurement exits non-zero.
"""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import run_deck  # noqa: E402
from model import ringfit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
POINTS_GHZ = (1.6, 2.0, 2.4, 2.8, 3.2)
WINDOW = (0.3, 1.2)        # the control window of the range rows
LOCK_RANGE = (0.4, 1.1)    # where the search keeps the lock voltage
F_LOOP = 3.2e9
N_LOOP = 32
F_REF = 100e6
OPEN_NS = 32               # the open-loop run: three divider edges at 3.2 GHz
REF_OFFSET = -1e-9         # the start's phase error: the reference edge 1 ns before the divider's
LOOP_NS = float(os.environ.get("POWCAL_LOOP_NS", "800"))   # the closed loop's length


def say(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def jobs():
    """ngspice runs side by side within this bench: one thread each."""
    return max(1, min(4, (os.cpu_count() or 2) // 2))


# ---------------------------------------------------------------- ring sweep

def ring_band(code, out):
    """One band's quasi-static tuning curve: (v, f) and the vctrl capacitance against v."""
    folder = Path(out, "ring", f"code{code:02d}")
    run_deck.run(ROOT / "benches/ring_tune.sp", folder, params={"code": code})
    t, (vp, vn, vc, ic) = measure.read_wrdata(folder / "ring_tune.txt", 4)
    ramp = t >= ringfit.RAMP_START
    v, f = measure.freq_vs_control(t[ramp], vp[ramp], vn[ramp], vc[ramp])
    cap = ringfit.capacitance_curve(t, ic, vc)
    # the pin's current over the end of the start-up hold: still the varactor nodes settling, so an
    # upper bound of the leakage, not the leakage itself
    hold = ringfit.hold_current(t, ic)
    return {"code": code, "v": v.tolist(), "f": f.tolist(), "cap": cap, "i_hold_a": hold}


def ring_sweep(out):
    with ThreadPoolExecutor(jobs()) as pool:
        bands = list(pool.map(lambda c: ring_band(c, out), range(16)))
    return bands


def report_ring(bands, out):
    spans = [measure.span_in_window(b["v"], b["f"], *WINDOW) for b in bands]
    lows = [min(s) for s in spans]
    highs = [max(s) for s in spans]
    say("fmin_ghz", min(lows) / 1e9)
    say("fmax_ghz", max(highs) / 1e9)
    for pct in measure.overlap_pct(spans):
        say("band_overlap_pct", pct)
    fits = [ringfit.fit_band(b["v"], b["f"], b["cap"]) for b in bands]
    for b, fit in zip(bands, fits):
        c = b["code"]
        print(f"ring_band_{c:02d}: f(0.3V) = {spans[c][0]/1e9:.4f} GHz, f(0.75V) = {fit['f0']/1e9:.4f} GHz, "
              f"f(1.2V) = {spans[c][1]/1e9:.4f} GHz, Kv(vmid) = {fit['kv']/1e6:.1f} MHz/V, "
              f"Cin(vmid) = {fit['cin']*1e15:.1f} fF, i_hold = {b['i_hold_a']*1e9:.3g} nA")
    steps = np.diff([fit["f0"] for fit in fits])
    say("band_step_max_mhz", float(np.max(np.abs(steps))) / 1e6)
    for point in POINTS_GHZ:
        pick = ringfit.pick_band(bands, point * 1e9, LOCK_RANGE)
        if pick is None:
            print(f"kvco_{int(point*10):02d}: no band locks {point} GHz inside {LOCK_RANGE} V")
            continue
        code, vlock = pick
        b = bands[code]
        kv = measure.slope_at(b["v"], b["f"], vlock)
        print(f"kvco_{int(point*10):02d}: band {code}, vlock = {vlock:.3f} V, Kvco = {kv/1e6:.1f} MHz/V, "
              f"Cin = {np.interp(vlock, *zip(*b['cap']))*1e15 if b['cap'] else float('nan'):.1f} fF")
    Path(out, "ring_fit.json").write_text(json.dumps({"bands": fits}, indent=1))
    return fits


# ---------------------------------------------------------------- the whole loop

class LoopDeck:
    """A loop deck (benches/loop.sp, or the behavioural benches/loop_behav.sp) and what it needs."""

    def __init__(self, deck, extra, params=None):
        self.deck, self.extra, self.params = ROOT / deck, list(extra), dict(params or {})

    def run(self, folder, code, v0, cpen, tref, tstop, timeout=3600):
        bits = {f"b{k}": (code >> k) & 1 for k in range(4)}
        params = {**self.params, **bits, "v0": f"{v0:.5f}", "cpen": cpen, "tref": f"{tref:.6e}",
                  "tstop": f"{tstop:.6e}"}
        log = run_deck.run(self.deck, folder, params=params, extra=self.extra, timeout=timeout)
        t, waves = measure.read_wrdata(Path(folder) / "loop.txt", 8)
        return log, t, waves


TRANSISTOR_LOOP = LoopDeck("benches/loop.sp", ["spice/powcal_core.spice"])


def supplies(header=None):
    """The corner's supplies (vdd, vdig) in volts, from its header's .param lines."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise measure.MeasureError(f"no corner header to read the supplies from: {header!r}")
    found = dict(re.findall(r"(?im)^\.param\s+(vdd|vdig)\s*=\s*([-+0-9.eE]+)\s*$", Path(header).read_text()))
    if set(found) != {"vdd", "vdig"}:
        raise measure.MeasureError(f"{header}: no .param vdd and vdig")
    return float(found["vdd"]), float(found["vdig"])


def open_loop(deck, folder, code, v0):
    """The loop with the pump off: the divider's edges and the ring's frequency at v0."""
    _, t, w = deck.run(folder, code, v0, 0, 500e-9, OPEN_NS * 1e-9)
    fb_edges = measure.crossings(t, w[1], supplies()[1] / 2)
    if len(fb_edges) < 3:
        raise measure.MeasureError(f"{folder}: the divider gave {len(fb_edges)} edges in {OPEN_NS} ns")
    # the first divider period still holds the ring's start: the frequency is taken after it
    f_ring = N_LOOP * (len(fb_edges) - 2) / (fb_edges[-1] - fb_edges[1])
    return fb_edges, f_ring


def trim_start(deck, out, code, v0, kv, tag):
    """Start voltage for 3.2 GHz on this deck, whose ring loads differ from the ring bench's: up to four
    open-loop runs, each stepping v0 by the frequency error over the band's Kvco."""
    for attempt in range(4):
        fb_edges, f_ring = open_loop(deck, Path(out, tag, f"open{attempt}"), code, v0)
        err = f_ring - F_LOOP
        print(f"{tag}_open_{attempt}: v0 = {v0:.4f} V, ring = {f_ring/1e9:.5f} GHz ({err/F_LOOP*1e6:.0f} ppm)")
        if abs(err) < 2e-4 * F_LOOP or attempt == 3:
            return v0, fb_edges
        v0 = v0 - err / kv


def settle_run(deck, out, code, v0, kv, tag, tstop):
    """From preset code and control voltage, with the reference edge REF_OFFSET from the divider's (1 ns),
    run the loop for tstop. Returns the figures and the per-cycle errors."""
    v0, fb_edges = trim_start(deck, out, code, v0, kv, tag)
    tref = fb_edges[1] + REF_OFFSET
    log, t, (ref, fb, vctrl, ia, idd, op, on, inwin) = deck.run(Path(out, tag, "closed"), code, v0, 1, tref, tstop)
    vdd, vdig = supplies()
    ref_edges = measure.crossings(t, ref, vdig / 2)
    fb_edges = measure.crossings(t, fb, vdig / 2)
    ref_edges = ref_edges[ref_edges > fb_edges[0] - 5e-9]
    err = measure.edge_errors(ref_edges, fb_edges)
    last = fb_edges[-21:]
    figures = {
        "phase_err_ps": measure.lock_phase_error(ref_edges, fb_edges, 20) * 1e12,
        "settle_ns": measure.settling_time(ref_edges, err, 50e-12, start=ref_edges[0]),
        "freq_err_ppm": (N_LOOP * 20 / (last[-1] - last[0]) - F_LOOP) / F_LOOP * 1e6,
        "power_mw": measure.mean_power(t, [(vdd, -ia), (vdig, -idd)], t[-1] - 200e-9, t[-1]) * 1e3,
        "vctrl_end_v": float(np.mean(vctrl[t > t[-1] - 200e-9])),
    }
    if figures["settle_ns"] is not None:
        figures["settle_ns"] *= 1e9
    cpu = [line.strip() for line in log.split("\n") if line.strip().startswith(("Total analysis time", "Total elapsed time"))]
    return figures, ref_edges, err, cpu


def closed_loop(out, bands):
    pick = ringfit.pick_band(bands, F_LOOP, LOCK_RANGE)
    if pick is None:
        raise measure.MeasureError("no band reaches 3.2 GHz inside the lock range")
    code, v0 = pick
    print(f"loop_band = {code}")
    kv = measure.slope_at(bands[code]["v"], bands[code]["f"], v0)
    tstop = LOOP_NS * 1e-9
    figures, ref_edges, err, cpu = settle_run(TRANSISTOR_LOOP, out, code, v0, kv, "loop", tstop)
    for k, (tr, e) in enumerate(zip(ref_edges, err)):
        print(f"loop_cycle_{k:03d}: t = {tr*1e9:.2f} ns, ref - fb = {e*1e12:.2f} ps")
    say("phase_err_ps", figures["phase_err_ps"])
    if figures["settle_ns"] is None:
        print("settle: the phase error did not stay within 50 ps")
    else:
        say("settle_ns", figures["settle_ns"])
    say("freq_err_ppm", figures["freq_err_ppm"])
    say("power_mw", figures["power_mw"])
    say("vctrl_lock_v", figures["vctrl_end_v"])
    for line in cpu:
        print(f"loop_cpu: {line}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["blocks", "loop"])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.out:
        print("error: no run folder (set SIGNOFF_DIR or give --out)", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        bands = ring_sweep(out)
        report_ring(bands, out)
        if args.bench == "loop":
            closed_loop(out, bands)
    except (RuntimeError, measure.MeasureError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
