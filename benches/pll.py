#!/usr/bin/env python3
"""Powcal's benches `blocks` and `loop`: one script, two command benches of the sign-off.

    python3 benches/pll.py blocks   the ring's tuning sweep of all 16 bands at the corner and the model's
                                    block benches beside it (model/fits.py, written to fits.json), the
                                    range rows (fmin_ghz, fmax_ghz, band_overlap_pct), the sampled
                                    loop's bw_mhz and pm_deg (cl_bw_mhz beside them) at every point in
                                    both bands that bracket it, search_lock_us and hop_settle_us from
                                    powcal_ctrl in Icarus around the model with these fits, DR-1's
                                    placements across a band step (dr1_outside), and the first div2's
                                    least input swing against frequency with the ring tap's margin at
                                    3.5 GHz (div2_min_swing_mv, div2_tap_swing_mv, div2_margin)
    python3 benches/pll.py loop     the 3.2 GHz band found by a few ring runs (benches/ring_tune.sp, three
                                    bands a round), the divider's delay on the ring there, the trims,
                                    the model's block benches beside them (the pump at code 8, the
                                    detector, its window, the filter), then side by side the settling
                                    run (settle_phase_err_ps), two ten-cycle runs of the whole core
                                    started in lock (cycles_count_err, cycles_wrong_sign) and the whole
                                    transistor loop (phase_err_ps, power_mw), each with its CPU time,
                                    and the model's agreement with the whole loop (model_err_pct) on the
                                    fits of this run's ring, block and divider runs, which the log names
    python3 benches/pll.py loop --short   the same without the whole loop and the model
    python3 benches/pll.py filter   the filter's own quick test: R1, C1, C2 and R3 as built at the corner
                                    (benches/lpf_values.sp) against their design values, each off by
                                    no more than LPF_TOLERANCE (filter_*_off_pct); no row reads it

Every figure comes from a simulation that this run makes at this corner, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, in $SIGNOFF_DIR (or --out). A failed simulation or measurement exits non-zero.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import div2_sens  # noqa: E402
import measure  # noqa: E402
import run_deck  # noqa: E402
from model import compare  # noqa: E402
from model import fits as modelfits  # noqa: E402
from model import report as modelreport  # noqa: E402
from model import ringfit  # noqa: E402
from model import zdomain  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
POINTS_GHZ = (1.6, 2.0, 2.4, 2.8, 3.2)
WINDOW = (0.3, 1.2)        # the control window of the range rows
LOCK_RANGE = (0.37, 0.87)  # where the search keeps the lock voltage
LOCK_WINDOW_VOLTS = (0.37, 0.62, 0.87)
VMID = 0.62
COUNT_HZ = 50e6            # one count of the search at every point
KVCO_HALF_WIDTH = 0.03     # the local slope's fit span either side
PUSH_DV = 0.075            # the supply step either side for the pushing
BLOCK_JOBS = int(os.environ.get("POWCAL_BLOCK_JOBS", "0"))   # the blocks bench's runs side by side, if not one a core
F_LOOP = 3.2e9
N_LOOP = 32
F_REF = 100e6
OPEN_NS = 44               # the open-loop run: four divider edges, then the ring's frequency
OPEN_SETTLE = 12e-9        # the ring's start is left out of the open-loop frequency
# The start's phase error: the reference edge 1.06 ns before the divider's first locked edge. The first
# edge itself comes some 20 ps early (typ) while the dividers leave their start state, and the error
# that the detector first sees must still be 1 ns or more.
REF_OFFSET = -1.06e-9
REF_ROOM = 0.5e-9          # the first reference edge comes this long after t = 0 or later
# The whole loop's length at each corner: the last 20 cycles (200 ns) must follow the settling within
# 50 ps, which the model re-sized for the re-planned ring reaches in 330 ns at typ and 270 ns at fast
# from the 1.06 ns start (python3 -m model.size); slow gets the most room.
LOOP_NS = {"typ": 600, "slow": 700, "fast": 550}
PROGRESS_S = 100e-9        # the closed-loop runs print a line per 100 ns simulated


def loop_ns(corner):
    """The whole loop's length at the corner in ns (POWCAL_LOOP_NS overrides it at every corner)."""
    if os.environ.get("POWCAL_LOOP_NS"):
        return float(os.environ["POWCAL_LOOP_NS"])
    if corner not in LOOP_NS:
        raise measure.MeasureError(f"no loop length for corner {corner!r}")
    return float(LOOP_NS[corner])


def say(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def jobs():
    """ngspice runs side by side within this bench: one thread each."""
    return max(1, min(4, (os.cpu_count() or 2) // 2))


# ---------------------------------------------------------------- ring sweep

# The balance is read over the hold from 2 ns: in 4-6 ns band 15 at slow (1.33 GHz) gives only two
# rising edges for its frequency, and the swings have settled within 2 % by 2 ns.
BALANCE_WINDOW = (2e-9, 6e-9)


def ring_band(code, out, nice=None, wire_margin=0.0):
    """One band's quasi-static tuning curve (v, f), the vctrl capacitance against v, the pin's current
    at the end of the start-up hold and the ring's lag behind its pin (model/fits.py reads them), and
    the stages' balance over the hold. wire_margin (F) loads every stage node beyond the wiring estimate."""
    name = f"code{code:02d}" + (f"_wire{wire_margin*1e15:.0f}f" if wire_margin else "")
    folder = Path(out, "ring", name)
    run_deck.run(ROOT / "benches/ring_tune.sp", folder, params={"code": code, "wire_margin": f"{wire_margin:.4g}"},
                 nice=nice)
    band = modelfits.read_ring_band(folder, code)
    band["balance"] = modelfits.read_ring_balance(folder, BALANCE_WINDOW)
    print(f"ring sweep: band {code} swept{f' with {wire_margin*1e15:.0f} fF a node more' if wire_margin else ''}",
          flush=True)
    return band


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
        window = ", ".join(f"Kvco({v}V) = {measure.slope_at(b['v'], b['f'], v, KVCO_HALF_WIDTH)/1e6:.1f} MHz/V, "
                           f"Cin({v}V) = {cin_at(b, v)*1e15:.1f} fF" for v in LOCK_WINDOW_VOLTS)
        print(f"ring_band_{c:02d}: f(0.3V) = {spans[c][0]/1e9:.4f} GHz, f({VMID}V) = {fit['f0']/1e9:.4f} GHz, "
              f"f(1.2V) = {spans[c][1]/1e9:.4f} GHz, {window}, lag = {b['lag_s']*1e9:.2f} ns, "
              f"i_hold = {b['i_hold_a']*1e9:.3g} nA")
    report_balance(bands)
    steps = np.diff([fit["f0"] for fit in fits])
    say("band_step_max_mhz", float(np.max(np.abs(steps))) / 1e6)
    say("ring_lag_ns", max(b["lag_s"] for b in bands) * 1e9)
    say("ring_cin_max_pf", max(cin_at(b, v) for b in bands for v in LOCK_WINDOW_VOLTS) * 1e12)
    report_search_kvco(bands)
    Path(out, "ring_fit.json").write_text(json.dumps({"bands": fits}, indent=1))
    return fits


def report_balance(bands):
    """Each band's stage swings on p and n and the ring-frequency ripple on vc and vctrl at vmid, then
    the worst of each over the bands."""
    worst = {"imbalance": 0.0, "vc": 0.0, "vctrl": 0.0}
    for b in bands:
        balance = b["balance"]
        swings = balance["swing_v"]
        pairs = ", ".join(f"p{k}/n{k} = {swings[f'p{k}']*1e3:.1f}/{swings[f'n{k}']*1e3:.1f} mV" for k in range(3))
        imbalance = max(abs(swings[f"p{k}"] - swings[f"n{k}"]) / (0.5 * (swings[f"p{k}"] + swings[f"n{k}"]))
                        for k in range(3))
        print(f"ring_balance_{b['code']:02d}: at {balance['f_hz']/1e9:.4f} GHz, {pairs}, "
              f"vc {balance['vc_ripple_v']*1e3:.3f} mV, vctrl {balance['vctrl_ripple_v']*1e3:.3f} mV at the ring frequency")
        worst["imbalance"] = max(worst["imbalance"], imbalance)
        worst["vc"] = max(worst["vc"], balance["vc_ripple_v"])
        worst["vctrl"] = max(worst["vctrl"], balance["vctrl_ripple_v"])
    say("ring_swing_min_mv", min(s for b in bands for s in b["balance"]["swing_v"].values()) * 1e3)
    say("ring_swing_imbalance_pct", worst["imbalance"] * 100)
    say("ring_vc_ripple_mv", worst["vc"] * 1e3)
    say("ring_vctrl_ripple_mv", worst["vctrl"] * 1e3)


# DR-40: the room for the drawn ring at both ends of the range
ROOM_MARGIN = 15e-15       # beyond the wiring estimate on every stage node
ROOM_FAST_GHZ = 3.2
ROOM_SLOW_GHZ = 1.6


def crossing_voltage(band, target):
    """The lowest control voltage at which the band's curve reaches target, or None."""
    v, f = np.asarray(band["v"], float), np.asarray(band["f"], float)
    order = np.argsort(v)
    v, f = v[order], f[order]
    above = np.nonzero(f >= target)[0]
    if len(above) == 0 or above[0] == 0:
        return None if len(above) == 0 else float(v[0])
    k = above[0]
    return float(v[k - 1] + (target - f[k - 1]) * (v[k] - v[k - 1]) / (f[k] - f[k - 1]))


def report_room(bands, wired=None):
    """DR-40's two cases: band 15 at 1.6 GHz on the estimate alone (aim: at or above the lock range's
    bottom), and, where it ran (slow), band 0 with ROOM_MARGIN more on every stage node at 3.2 GHz
    (aim: at or below the lock range's top)."""
    slow = crossing_voltage(bands[15], ROOM_SLOW_GHZ * 1e9)
    print(f"ring_room_band_15: {ROOM_SLOW_GHZ} GHz " + (f"at {slow:.3f} V" if slow is not None else "not reached in the sweep")
          + f" (aim: at least {LOCK_RANGE[0]} V)", flush=True)
    if slow is not None:
        say("ring_room_v1g6_v", slow)
    if wired is None:
        return
    at = float(np.interp(LOCK_RANGE[1], *zip(*sorted(zip(wired["v"], wired["f"])))))
    fast = crossing_voltage(wired, ROOM_FAST_GHZ * 1e9)
    print(f"ring_room_band_00: {ROOM_MARGIN*1e15:.0f} fF a stage node beyond the estimate, "
          f"{at/1e9:.4f} GHz at {LOCK_RANGE[1]} V, {ROOM_FAST_GHZ} GHz "
          + (f"at {fast:.3f} V" if fast is not None else "not reached in the sweep") + f" (aim: at most {LOCK_RANGE[1]} V)", flush=True)
    if fast is not None:
        say("ring_room_v3g2_v", fast)


def cin_at(band, v):
    return float(np.interp(v, *zip(*band["cap"])))


def report_search_kvco(bands):
    """Kvco over every lock voltage that the search can leave: at each point, both bands that bracket
    it at vmid, from the voltage of the target less one count to that of the target plus one count.
    Prints each point's lock voltage, the spread of Kvco over all of them (kvco_ratio) and the 3.2 GHz
    band's lock voltage (vlock_3g2_v)."""
    slopes = []
    for point in POINTS_GHZ:
        target = point * 1e9
        pick = ringfit.pick_band(bands, target, LOCK_RANGE)
        if pick is None:
            print(f"kvco_{int(point*10):02d}: no band locks {point} GHz inside {LOCK_RANGE} V")
        else:
            code, vlock = pick
            b = bands[code]
            print(f"kvco_{int(point*10):02d}: band {code}, vlock = {vlock:.3f} V, "
                  f"Kvco = {measure.slope_at(b['v'], b['f'], vlock, KVCO_HALF_WIDTH)/1e6:.1f} MHz/V, "
                  f"Cin = {cin_at(b, vlock)*1e15:.1f} fF")
            if point == 3.2:
                say("vlock_3g2_v", vlock)
        for code in measure.bracketing_bands(bands, target, VMID):
            b = bands[code]
            low, high = measure.search_window(b["v"], b["f"], target, COUNT_HZ)
            if low is None or high is None:
                raise measure.MeasureError(f"band {code} does not reach {point} GHz +- one count in its sweep")
            here = [k for _, k in measure.kvco_over(b["v"], b["f"], low, high, half_width=KVCO_HALF_WIDTH)]
            print(f"search_kvco_{int(point*10):02d}_band_{code:02d}: {low:.3f}-{high:.3f} V, "
                  f"Kvco {min(here)/1e6:.0f}-{max(here)/1e6:.0f} MHz/V")
            slopes += here
    if min(slopes) <= 0:
        raise measure.MeasureError("Kvco is not positive over a lock voltage the search can leave")
    print(f"search_kvco: {min(slopes)/1e6:.0f}-{max(slopes)/1e6:.0f} MHz/V over the lock voltages the search can leave")
    say("kvco_ratio", max(slopes) / min(slopes))


def ring_push(out, code, vlock, nice=None):
    """The band's frequency at vlock with vdda PUSH_DV below and above the corner's: (f_low, f_high)."""
    found = []
    for tag, dv in (("low", -PUSH_DV), ("high", PUSH_DV)):
        folder = Path(out, "ring_push", tag)
        log = run_deck.run(ROOT / "benches/ring_push.sp", folder,
                           params={"code": code, "vc": f"{vlock:.4f}", "dv": f"{dv:.4f}"}, nice=nice)
        value = modelfits.figures(log).get("push_f_ghz")
        if value is None or not np.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"{folder}: no ring frequency")
        found.append(value * 1e9)
    return tuple(found)


def report_push(out, bands):
    pick = ringfit.pick_band(bands, F_LOOP, LOCK_RANGE)
    if pick is None:
        raise measure.MeasureError("no band locks 3.2 GHz inside the lock range for the pushing")
    code, vlock = pick
    low, high = ring_push(out, code, vlock)
    print(f"ring_push: band {code} at {vlock:.3f} V, {low/1e9:.5f} GHz at -{PUSH_DV} V, {high/1e9:.5f} GHz at +{PUSH_DV} V")
    say("ring_push_mhz_v", (high - low) / (2 * PUSH_DV) / 1e6)


def report_div2(out, results):
    """The first divider's least swing against frequency and the tap's margin at 3.5 GHz, on this run's
    ring sweep. Returns the problems found."""
    try:
        waves = {c: div2_sens.read_tap(Path(out, "ring", f"code{c:02d}")) for c in range(16)}
    except measure.MeasureError as exc:
        return [f"the ring sweep's tap waveforms: {exc}"]
    return div2_sens.report(results, waves, say, ringfit.RAMP_START)


# ---------------------------------------------------------------- the model's fits and sampled loop

def block_sweep(out):
    """The ring's 16 bands, the model's block benches and the first divider's sensitivity runs side by
    side: (bands, fit dictionary, every job's result)."""
    # Rings first and the divider chain as soon as they end: the chain needs the 3.2 GHz band, and
    # the shorter block benches then fill the slots beside it.
    ring_jobs = [(f"ring{c:02d}", lambda c=c: ring_band(c, out)) for c in range(16)]
    chain = modelfits.div_after_rings(out, [name for name, _ in ring_jobs])
    block_jobs = longest_first(modelfits.block_jobs(out) + div2_sens.jobs(out))
    # One a core: the run slots bound the machine's runs, and a blocks bench left alone (the filter's
    # planted fault reruns it at the three corners once the other benches end) then fills every core.
    then = [chain]
    if jitter_corner():
        # DR-40's room at slow: band 0 again with ROOM_MARGIN more on every stage node
        block_jobs = [("ring00_room", lambda: ring_band(0, out, wire_margin=ROOM_MARGIN))] + block_jobs
        # The jitter estimate's runs need the ring's bands alone: they start beside the block benches.
        names = [name for name, _ in ring_jobs]
        then.append(("jitter_runs", names, lambda results: jitter_runs([results[name] for name in names], out)))
    results = modelfits.run_jobs(ring_jobs + block_jobs, BLOCK_JOBS or os.cpu_count() or 1, then)
    bands = [results[f"ring{c:02d}"] for c in range(16)]
    fits = modelfits.assemble(os.environ.get("SIGNOFF_CORNER") or corner_name(), bands, results)
    Path(out, "fits.json").write_text(json.dumps(fits, indent=1))
    return bands, fits, results


# CPU seconds of each block bench at typ, for the pool's order
BLOCK_COST = {"cp": 90, "window": 45, "counter": 32, "pfd": 15, "div2sens": 12, "lpf": 1}


def longest_first(block_jobs):
    """The block jobs, the longest first by BLOCK_COST; a job of unknown cost goes first."""
    def cost(job):
        return next((value for prefix, value in BLOCK_COST.items() if job[0].startswith(prefix)), float("inf"))
    return sorted(block_jobs, key=cost, reverse=True)


def report_fits(fits):
    pfd, lpf = fits["pfd"], fits["lpf"]
    print(f"fit_pfd: gain = {pfd['gain']:.4f}, offset = {pfd['offset_s']*1e12:.2f} ps, "
          f"reset = {pfd['reset_s']*1e12:.1f} ps, window = {pfd['window_s']*1e12:.0f} ps")
    for code, pump in fits["pump"]["codes"].items():
        print(f"fit_pump_{code}: ip = {pump['ip']*1e6:.1f} uA, in = {pump['in']*1e6:.1f} uA, "
              f"rdsp = {pump['rdsp']/1e3:.4g} kohm, rdsn = {pump['rdsn']/1e3:.4g} kohm, tr = {pump['tr']*1e12:.1f} ps")
    print(f"fit_div: delay = {fits['div']['delay_s']*1e12:.1f} ps")
    report_fits_lpf(lpf)


def report_model(fits):
    """Bandwidth and phase margin of the sampled loop at every point, in both bands that bracket it.
    A band that cannot reach its point inside the control window fails the bench after the others."""
    unreached = []
    for case in zdomain.point_cases(fits):
        point = f"{case['target']/1e9:.1f} GHz"
        if case["vlock"] is None:
            print(f"model_{case['ratio']}_band_{case['band']:02d}: {point} out of reach of band {case['band']} "
                  f"inside {fits['window']} V")
            unreached.append(f"{point} in band {case['band']}")
            continue
        outside = "" if LOCK_RANGE[0] <= case["vlock"] <= LOCK_RANGE[1] else f" (outside the lock range {LOCK_RANGE} V)"
        print(f"model_{case['ratio']}_band_{case['band']:02d}: {point}, band {case['band']}, "
              f"vlock = {case['vlock']:.3f} V{outside}, Kvco = {case['kvco']/1e6:.1f} MHz/V "
              f"(cubic about {'vlock' if case['fit'] == 'lock' else 'vmid'}, residual "
              f"{case['fit_rms_hz']/1e6:.2f} MHz rms), Cin = {case['cin']*1e15:.1f} fF, lag = {case['lag']*1e9:.2f} ns, "
              f"Icp = {case['icp']*1e6:.1f} uA, delay = {case['delay']*1e12:.0f} ps: "
              f"bw {case['bw']/1e6:.3f} MHz, pm {case['pm']:.2f} deg, closed-loop -3 dB {case['cl_bw']/1e6:.3f} MHz")
        say("bw_mhz", case["bw"] / 1e6)
        say("pm_deg", case["pm"])
        say("cl_bw_mhz", case["cl_bw"] / 1e6)
    if unreached:
        raise measure.MeasureError(f"the loop cannot lock {', '.join(unreached)}")


# ---------------------------------------------------------------- the filter's own quick test

# The filter's design values, which python3 -m model.size chose on the three corners' fits
LPF_DESIGN = {"r1": 4.0e3, "c1": 45e-12, "c2": 1.26e-12, "r3": 0.51e3}
LPF_UNITS = {"r1": ("kohm", 1e3), "c1": ("pF", 1e-12), "c2": ("pF", 1e-12), "r3": ("kohm", 1e3)}
# rppd and the MIM move by up to 12 % over the corners (R1 4.47 kohm at slow, C1 40.6 pF at fast), so
# a value further off than this is a drawing fault
LPF_TOLERANCE = 0.15


def filter_misses(values, design=LPF_DESIGN, tolerance=LPF_TOLERANCE):
    """The filter's values off their design values by more than the tolerance, as text."""
    misses = []
    for name, want in design.items():
        if name not in values:
            raise measure.MeasureError(f"the filter's measured values lack {name}")
        unit, scale = LPF_UNITS[name]
        off = values[name] / want - 1
        if abs(off) > tolerance:
            misses.append(f"{name.upper()} {values[name]/scale:.4g} {unit} against {want/scale:.4g} {unit} "
                          f"({off*100:+.1f} %)")
    return misses


def filter_check(out):
    """The filter as built at this corner (benches/lpf_values.sp) against its design values."""
    values = modelfits.lpf_values(out)
    report_fits_lpf(values)
    for name, want in LPF_DESIGN.items():
        say(f"filter_{name}_off_pct", (values[name] / want - 1) * 100, "{:+.2f}")
    misses = filter_misses(values)
    for miss in misses:
        print(f"filter_miss: {miss}")
    return misses


def report_fits_lpf(lpf):
    print(f"fit_lpf: R1 = {lpf['r1']/1e3:.3f} kohm, C1 = {lpf['c1']*1e12:.2f} pF, C2 = {lpf['c2']*1e12:.3f} pF, "
          f"R3 = {lpf['r3']/1e3:.3f} kohm, C3 = {lpf['c3']*1e15:.1f} fF")


# ---------------------------------------------------------------- the logic around the model

LOGIC_CASES = [f"startup_point{point}" for point in range(len(POINTS_GHZ))] + ["hops"]
LOGIC_HOPS = len(POINTS_GHZ) * (len(POINTS_GHZ) - 1)
LOGIC_TIMEOUT = 900
HOP = re.compile(r"^hop (\d)->(\d)$")


def logic_run(out):
    """powcal_ctrl's start-up and hop cases in Icarus around the model with this run's fits.json:
    the cases' entries of the figures file that tb/run_logic.py writes."""
    folder = Path(out, "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = folder / "figures.json"
    figures.unlink(missing_ok=True)
    command = [sys.executable, str(ROOT / "tb" / "run_logic.py"), "--fits", str(Path(out, "fits.json").resolve()),
               "--cases", ",".join(LOGIC_CASES), "--figures", str(figures), "--work", str(folder), "--no-reset"]
    log = folder / "run_logic.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, timeout=LOGIC_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise measure.MeasureError(f"the logic's cases ran past {LOGIC_TIMEOUT} s; see {log}") from None
    if done.returncode:
        raise measure.MeasureError(f"the logic's cases failed (exit {done.returncode}); see {log}")
    return read_logic_figures(figures)


def read_logic_figures(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as exc:
        raise measure.MeasureError(f"the logic's figures: {exc}") from None
    cases = data.get("cases") if isinstance(data, dict) else None
    if not isinstance(cases, dict):
        raise measure.MeasureError(f"{path}: no cases")
    return cases


def logic_figure(entry, name, case):
    """A case's figure in us, or None where the case could not measure it."""
    figures = entry.get("figures") if isinstance(entry, dict) else None
    if not isinstance(figures, dict) or name not in figures:
        raise measure.MeasureError(f"the logic's case {case} gave no figure {name!r}")
    value = figures[name]
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
        raise measure.MeasureError(f"the logic's case {case} gave {name} = {value!r}")
    return float(value)


def logic_rows(cases):
    """The search-and-lock and hop rows from the logic's cases: (lines, rows, problems). A point or hop
    that the cases could not time is a problem and gives no row.

    Search and lock at a point ends at the later of the lock and the start of the ring's stay within
    100 ppm, which must last until the sequencer itself moves on."""
    lines, rows, problems = [], [], []
    for point in range(len(POINTS_GHZ)):
        case = f"startup_point{point}"
        if case not in cases:
            raise measure.MeasureError(f"the logic's figures hold no case {case}")
        entry = cases[case]
        lock, settled, moved, ready = (logic_figure(entry, name, case)
                                       for name in ("lock_us", "settled_us", "moved_on_us", "ready_us"))
        ready_text = "never ready" if ready is None else f"ready {ready:.3f} us"
        if lock is None or settled is None or moved is None:
            why = ("never locked" if lock is None else "the sequencer never moved on" if moved is None
                   else "not within 100 ppm until the sequencer moved on")
            lines.append(f"search_lock_point_{point}: {why}, {ready_text}")
            problems.append(f"point {point}: {why}")
            continue
        locked = max(lock, settled)
        lines.append(f"search_lock_point_{point}: locked {locked:.3f} us, {ready_text} (lock declared {lock:.3f} us, "
                     f"within 100 ppm from {settled:.3f} us until the sequencer moves on at {moved:.3f} us)")
        rows.append(("search_lock_us", locked))
        if ready is None:
            problems.append(f"point {point}: ready never rose")

    if "hops" not in cases:
        raise measure.MeasureError("the logic's figures hold no case hops")
    entry = cases["hops"]
    hops = {}
    for name in entry.get("figures", {}) if isinstance(entry, dict) else {}:
        found = HOP.match(name)
        if found:
            hops[(int(found.group(1)), int(found.group(2)))] = logic_figure(entry, name, "hops")
    settled = {pair: value for pair, value in hops.items() if value is not None}
    for (source, point), value in hops.items():
        text = "not within 100 ppm in the hop's window" if value is None else f"settled {value:.3f} us"
        lines.append(f"hop_{source}_{point}: {POINTS_GHZ[source]:.1f} -> {POINTS_GHZ[point]:.1f} GHz, {text}")
    wanted = {(a, b) for a in range(len(POINTS_GHZ)) for b in range(len(POINTS_GHZ)) if a != b}
    if set(settled) == wanted and len(hops) == LOGIC_HOPS:
        source, point = max(settled, key=lambda pair: (settled[pair], pair))
        lines.append(f"hop_worst: {POINTS_GHZ[source]:.1f} -> {POINTS_GHZ[point]:.1f} GHz")
        rows.append(("hop_settle_us", settled[(source, point)]))
    else:
        problems.append(f"hops: {len(settled)} of {LOGIC_HOPS} settled")

    for case in LOGIC_CASES:
        for why in cases[case].get("misses", []) if isinstance(cases.get(case), dict) else []:
            lines.append(f"logic_check_missed: {case}: {why}")
    return lines, rows, problems


def report_logic(out):
    lines, rows, problems = logic_rows(logic_run(out))
    for line in lines:
        print(line)
    for name, value in rows:
        say(name, value)
    return problems


def report_placements(fits):
    """DR-1: the model's search and lock with the ring scaled so that each point's target crosses one
    band step; a line a placement and the count whose lock voltage falls outside the lock range."""
    low, high = fits["lock_range"]
    outside = 0
    for point, ghz in enumerate(POINTS_GHZ):
        for k, scale in enumerate(modelreport.placement_scales(fits, point)):
            band, vlock, state = modelreport.placement(fits, point, scale)
            inside = vlock is not None and low <= vlock <= high
            outside += not inside
            where = f"vlock {vlock:.3f} V" if vlock is not None else f"no lock voltage ({state})"
            print(f"dr1_placement_{point}_{k:02d}: {ghz:.1f} GHz, ring x {scale:.4f}, band {band}, {where}"
                  f"{'' if inside else f', outside {low}-{high} V'}")
    say("dr1_outside", outside, "{:d}")
    return []


# ---------------------------------------------------------------- the whole loop

CYCLES = 10                # the short transistor runs, started in lock
CYCLE_SKEW = 30e-12        # their reference offset, early in one and late in the other
PRERUN_CYCLES = 12         # the loop closed before them, until the ring's varactor rails have settled
STATE_LEAD = 2.5e-9        # their state is taken this long before a reference edge, both inputs low
STATE_WINDOW = 18e-9       # the pre-run's stored tail: two divider edges before the state
RW_ICP = 25.0              # powcal_core's wire rw_icp_50u from the pump to the filter
RW_VCTRL = 50.0            # powcal_core's wire rw_vctrl_100u from the filter to the ring
LOOP_JOBS = int(os.environ.get("POWCAL_LOOP_JOBS", "4"))   # the loop bench's runs side by side
LOOP_BLOCK_THREADS = 2     # the model's block benches side by side within the loop bench
BEHAV = ["benches/behav/ring_bv.spice", "benches/behav/div_bv.spice", "benches/behav/cp_bv.spice"]
NODE = re.compile(r"^(\S+) = ([-+0-9.eE]+)\s*$", re.M)


OP_FAILED = re.compile(r"Transient op failed|operating point could not be simulated|initial timepoint")


class LoopDeck:
    """A loop deck (benches/loop.sp, or the behavioural benches/loop_behav.sp) and what it needs.

    starts are the operating point's starts to try, each a list of nodeset files: the thermal nodesets
    alone, then the bias cell's seed. The first that converges is kept for the deck's later runs."""

    def __init__(self, deck, extra, params=None, columns=8, starts=((),)):
        self.deck, self.extra, self.params, self.columns = ROOT / deck, list(extra), dict(params or {}), columns
        self.starts = [list(start) for start in starts]

    def values(self, code, v0, cpen, tref, tstop):
        """The deck's parameters for one run."""
        bits = {f"b{k}": (code >> k) & 1 for k in range(4)}
        return {**self.params, **bits, "v0": f"{v0:.5f}", "cpen": cpen, "tref": f"{tref:.6e}",
                "tstop": f"{tstop:.6e}"}

    def run(self, folder, code, v0, cpen, tref, tstop, timeout=7200, nice=None, progress=None, warm=None):
        """One run; warm is an .ic file of a running loop's state to start from."""
        params = self.values(code, v0, cpen, tref, tstop)
        extra = []
        if warm:
            params["warm"] = 1
            extra = [str(warm)]
        log = self.start(folder, params, extra, timeout=timeout, nice=nice, raw=True, progress=progress)
        t, waves = measure.read_raw(Path(folder) / run_deck.RAW, self.columns)
        return log, t, waves

    def start(self, folder, params, extra=(), **options):
        """run_deck.run from the first start that converges; that start is kept first from then on."""
        for start in list(self.starts):
            try:
                log = run_deck.run(self.deck, folder, params=params, extra=self.extra + start + list(extra), **options)
                break
            except RuntimeError:
                failed = Path(folder, "run.log")
                if start is self.starts[-1] or not failed.is_file() or not OP_FAILED.search(failed.read_text()):
                    raise
                print(f"{Path(folder).name}: the operating point failed from start {start or 'thermal'}; next start")
                failed.rename(Path(folder, f"run_op_failed{self.starts.index(start)}.log"))
        self.starts = [start] + [other for other in self.starts if other is not start]
        return log


# The start's operating point alone: the transient's first point (.ic included), every vector written.
# "save all": the deck's .save line would keep only its few vectors. Two steps at the whole loop's
# 6.25 ps: a lone 1 ps step stopped at typ ("Timestep too small" at 1e-16 s in the bias cell's
# npn13G2, v0 0.6563 V) where the whole loop from the same start ran.
START_POINT = "save all\nset filetype=ascii\ntran 6.25p 12.5p 0 6.25p\nwrite start.raw\n"
NODESET_CORNERS = ("typ",)


def nodeset_check(deck, out, code, v0, tref, nice=None):
    """DR-17: the whole core's start with and without the runner's thermal nodesets (the deck's own
    start kept in both). Returns (node, largest difference in V, nodes compared); either start failing
    is an error."""
    points = {}
    for tag, thermal in (("with", True), ("without", False)):
        folder = Path(out, "nodesets", tag)
        run_deck.run(deck.deck, folder, params=deck.values(code, v0, 1, tref, tref), extra=deck.extra + deck.starts[0],
                     nice=nice, thermal=thermal, control=START_POINT)
        points[tag] = measure.raw_first_point(Path(folder, "start.raw").read_text())
    return measure.largest_voltage_difference(points["with"], points["without"])


def transistor_loop(seed):
    """The whole core's deck: its operating point from the thermal nodesets, or from the seed's too."""
    return LoopDeck("benches/loop.sp", ["spice/powcal_core.spice"], {"warm": 0}, columns=15, starts=([], [str(seed)]))


def behavioural_loop(ring, pump, tdiv, seed):
    """The settling run's deck: ring and dividers behavioural, the pump on transistors; its operating
    point as the whole core's."""
    params = {k: f"{ring[k]:.6g}" for k in ("f0", "vf0", "kv", "kvv", "kvvv", "fmin", "fmax", "cin")}
    params.update({k: f"{pump[k]:.6g}" for k in ("ip", "in", "rdsp", "rdsn", "tr")})
    params.update({"tdiv": f"{tdiv:.4e}", "cpt": 1, "divt": 0})
    return LoopDeck("benches/loop_behav.sp", BEHAV, params, starts=([], [str(seed)]))


def supplies(header=None):
    """The corner's supplies (vdd, vdig) in volts, from its header's .param lines."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise measure.MeasureError(f"no corner header to read the supplies from: {header!r}")
    found = dict(re.findall(r"(?im)^\.param\s+(vdd|vdig)\s*=\s*([-+0-9.eE]+)\s*$", Path(header).read_text()))
    if set(found) != {"vdd", "vdig"}:
        raise measure.MeasureError(f"{header}: no .param vdd and vdig")
    return float(found["vdd"]), float(found["vdig"])


# ---------------------------------------------------------------- the start at the corner

def core_seed(out, nice=None):
    """Nodesets for the loop decks' operating points from the bias cell's own at this corner: a file
    for the whole core (xcore.) and one for the behavioural loop (top level).

    It is the decks' second start, tried where the thermal nodesets alone fail: in an earlier state of
    the core the operating point failed from those at slow and converged from these, while at typ these
    failed where the thermal ones converged. Thermal nodes are left to the runner's nodesets of 0."""
    folder = Path(out, "seed")
    log = run_deck.run(ROOT / "benches/bias_op.sp", folder, nice=nice)
    nodes = [(name, float(value)) for name, value in NODE.findall(log)
             if "#" not in name and name not in ("vdda", "en") and not name.endswith(".t")]
    if not any(name.startswith("xbias.") for name, _ in nodes):
        raise measure.MeasureError(f"{folder}: the bias cell's operating point printed no node")
    folder.mkdir(parents=True, exist_ok=True)
    for prefix, name in (("xcore.", "core_seed.spice"), ("", "behav_seed.spice")):
        Path(folder, name).write_text("\n".join(f".nodeset v({prefix}{node})={value:.6g}" for node, value in nodes) + "\n")
    return folder / "core_seed.spice", folder / "behav_seed.spice"


def vmid_frequency(band):
    order = np.argsort(band["v"])
    return float(np.interp(ringfit.VF0, np.asarray(band["v"])[order], np.asarray(band["f"])[order]))


def search_band(out, pool, nice=None):
    """The 3.2 GHz band and its lock voltage from the ring bench on a few bands: higher codes are
    slower, so three bands a round narrow the codes to the pair around 3.2 GHz at vmid, and of these
    the one locking nearest vmid inside the lock range is kept. Returns (curves, code, vlock)."""
    curves, low, high = {}, -1, 16
    while high - low > 1:
        probes = sorted({low + round((high - low) * k / 4) for k in (1, 2, 3)} - {low, high})
        for band in pool.map(lambda code: ring_band(code, out, nice), probes):
            curves[band["code"]] = band
            print(f"loop_search: band {band['code']}, f(vmid) = {vmid_frequency(band)/1e9:.4f} GHz")
        for code in probes:
            if vmid_frequency(curves[code]) >= F_LOOP:
                low = max(low, code)
            else:
                high = min(high, code)
        if low >= high:
            raise measure.MeasureError(f"the bands' frequencies at vmid do not fall with the code ({low}, {high})")
    pick = ringfit.pick_band([curves[c] for c in (low, high) if c in curves], F_LOOP, LOCK_RANGE)
    if pick is None:
        raise measure.MeasureError("no band reaches 3.2 GHz inside the lock range")
    code, vlock = pick
    return curves, code, vlock


def divider_delay(out, code, vlock, nice=None):
    """The divider chain's delay from the ring's tap to the counter's rising edge, stage by stage, on
    the ring itself at the band and lock voltage (benches/div_ring.sp). The chain must divide by 4
    and the counter by 4 more, or the run fails."""
    folder = Path(out, "div_ring")
    try:
        log = run_deck.run(ROOT / "benches/div_ring.sp", folder, params={"code": code, "vc": f"{vlock:.4f}"},
                           nice=nice)
    except RuntimeError:
        if not OP_FAILED.search(Path(folder, "run.log").read_text() if Path(folder, "run.log").is_file() else ""):
            raise
        return chain_and_counter_delay(out, code, vlock)
    found = dict(NODE.findall(log))
    for name, want in (("ratio", 4), ("fb_ratio", 16)):
        if name not in found or abs(float(found[name]) - want) > 0.01:
            raise measure.MeasureError(f"{folder}: the chain gives {name} = {found.get(name)}, not {want}")
    t, (tap, d1, d2, clk, fb) = measure.read_wrdata(folder / "div_ring.txt", 5)
    late = t >= 40e-9
    t, tap, d1, d2, clk, fb = (w[late] for w in (t, tap, d1, d2, clk, fb))
    mid = supplies()[1] / 2
    stages = [measure.stage_delay(t, tap, 0.0, d1, 0.0),
              measure.stage_delay(t, d1, 0.0, d2, 0.0),
              measure.stage_delay(t, d2, 0.0, clk, mid),
              measure.stage_delay(t, clk, mid, fb, mid, both=False)]
    return sum(stages), stages


def chain_and_counter_delay(out, code, vlock):
    """The same delay from the model's two benches, ring to counter clock (benches/div_chain.sp, on the
    ring at the band and voltage) and the counter alone (benches/tspc_codes.sp).

    div_ring's operating point fails at the slow corner from every start tried, while these converge."""
    print("divider_delay: div_ring's operating point failed; div_chain.sp and tspc_codes.sp serve")
    stages = modelfits.div_chain_stages(Path(out, "div_chain"), code, vlock) + [modelfits.counter_delay(out)]
    return sum(stages), stages


def trim_start(deck, out, code, v0, kv, tag, nice=None):
    """Start voltage for 3.2 GHz on this deck, whose ring loads differ from the ring bench's: up to four
    open-loop runs, each stepping v0 by the frequency error over the band's Kvco."""
    previous = None
    for attempt in range(4):
        fb_locked, f_ring = open_loop(deck, Path(out, tag, f"open{attempt}"), code, v0, nice)
        err = f_ring - F_LOOP
        print(f"{tag}_open_{attempt}: v0 = {v0:.4f} V, ring = {f_ring/1e9:.5f} GHz ({err/F_LOOP*1e6:.0f} ppm)")
        if abs(err) < 2e-4 * F_LOOP or attempt == 3:
            return v0, fb_locked

        # After two runs the deck's own slope replaces the bench's, which differs by up to 2x at fast.
        if previous and abs(v0 - previous[0]) > 1e-4:
            slope = (f_ring - previous[1]) / (v0 - previous[0])
            kv = slope if slope * kv > 0 else kv
        previous = (v0, f_ring)
        v0 = v0 - err / kv


def open_loop(deck, folder, code, v0, nice=None):
    """The loop with the pump off: where the divider's first edge would lie were the divider already
    running (measure.locked_edge), and the ring's frequency at v0 from the clock output after the
    ring's start."""
    _, t, w = deck.run(folder, code, v0, 0, 500e-9, OPEN_NS * 1e-9, nice=nice)
    fb_edges = measure.crossings(t, w[1], supplies()[1] / 2)
    if len(fb_edges) < 1:
        raise measure.MeasureError(f"{folder}: the divider gave no edge in {OPEN_NS} ns")
    ring_edges = measure.crossings(t, w[5] - w[6], 0.0)
    try:
        fb_locked = measure.locked_edge(fb_edges, ring_edges, N_LOOP)
    except measure.MeasureError as exc:
        raise measure.MeasureError(f"{folder}: {exc}") from exc
    print(f"{Path(folder).parent.name}_{Path(folder).name}_fb: first divider edge {fb_edges[0]*1e9:.4f} ns, "
          f"its locked place {fb_locked*1e9:.4f} ns")
    late = t >= OPEN_SETTLE
    f_ring = measure.frequency(t[late], w[5][late] - w[6][late], 0.0, skip=1)
    return fb_locked, f_ring


# ---------------------------------------------------------------- runs

def settle_run(deck, out, code, v0, fb_locked, tag, tstop, nice=None):
    """From preset code and control voltage, with the reference edge REF_OFFSET from the divider's first
    locked edge, run the loop for tstop. Returns the figures (step_s: the step from the locked edge),
    the reference edges, the per-cycle errors and the CPU time."""
    # Start the reference before the divider's first edge, because a divider edge alone sets the
    # detector's dn until the reference comes.
    tref = fb_locked + REF_OFFSET
    if tref < REF_ROOM:
        raise measure.MeasureError(f"{tag}: the divider's first edge at {fb_locked*1e9:.2f} ns leaves no room for the reference")
    log, t, waves = deck.run(Path(out, tag, "closed"), code, v0, 1, tref, tstop, nice=nice, progress=PROGRESS_S)
    figures, ref_edges, err = settle_figures(t, waves)
    figures.update({"band": code, "v0": v0, "tref": tref, "step_s": tref - fb_locked})
    return figures, ref_edges, err, cpu_time(log, len(t))


def settle_figures(t, waves):
    """The settling figures of a closed-loop run's waveforms: (figures, reference edges, errors)."""
    ref, fb, vctrl, ia, idd = waves[:5]
    vdd, vdig = supplies()
    ref_edges = measure.crossings(t, ref, vdig / 2)
    fb_edges = measure.crossings(t, fb, vdig / 2)
    measure.start_lead(ref_edges, fb_edges, 1e-9)
    err = measure.edge_errors(ref_edges, fb_edges)
    last = fb_edges[-21:]
    figures = {
        "phase_err_ps": measure.lock_phase_error(ref_edges, fb_edges, 20) * 1e12,
        "settle_ns": measure.settling_time(ref_edges, err, 50e-12, start=ref_edges[0]),
        "freq_err_ppm": (N_LOOP * 20 / (last[-1] - last[0]) - F_LOOP) / F_LOOP * 1e6,
        "power_mw": measure.mean_power(t, [(vdd, -ia), (vdig, -idd)], t[-1] - 200e-9, t[-1]) * 1e3,
        "vctrl_end_v": float(np.mean(vctrl[t > t[-1] - 200e-9])),
        "first_err_s": float(err[0]),
    }
    if figures["settle_ns"] is not None:
        figures["settle_ns"] *= 1e9
    return figures, ref_edges, err


def warm_start(deck, out, code, v0, fb_locked, nice=None):
    """The ten-cycle runs' start: the loop closed from the divider's locked edge for PRERUN_CYCLES
    reference cycles, then every node at STATE_LEAD before the next reference edge as .ic lines. Returns
    (state file, the next divider edge from the state's time, the pre-run's figures, its CPU time)."""
    tstate = fb_locked + PRERUN_CYCLES / F_REF - STATE_LEAD
    folder = Path(out, "prerun")
    control = (f"save all\nset filetype=binary\ntran 6.25p {tstate:.6e} {tstate - STATE_WINDOW:.6e} 6.25p\n"
               "write state.raw\n")
    log = deck.start(folder, deck.values(code, v0, 1, fb_locked, tstate), nice=nice, control=control)
    t, vectors = measure.read_raw_named(folder / "state.raw")
    if abs(t[-1] - tstate) > 1e-12:
        raise measure.MeasureError(f"{folder}: the pre-run ends at {t[-1]*1e9:.4f} ns, not {tstate*1e9:.4f} ns")
    figures = state_figures(t, vectors, tstate)
    state = folder / "state.spice"
    state.write_text("\n".join(measure.state_lines(vectors)) + "\n")
    return state, figures["next_fb"] - tstate, figures, cpu_time(log, len(t))


def state_figures(t, vectors, tstate):
    """The pre-run's last cycle: where the next divider edge falls, the last phase error, the ring
    periods in the last divider period and the ring pin's mean current over it (out of the filter)."""
    def wave(node):
        found = [values for name, (_, values) in vectors.items() if measure.node_name(name).lower() == node]
        if len(found) != 1:
            raise measure.MeasureError(f"the pre-run's state holds {len(found)} vectors of node {node}")
        return found[0]

    mid = supplies()[1] / 2
    fb_edges = measure.crossings(t, wave("fb"), mid)
    ref_edges = measure.crossings(t, wave("ref"), mid)
    if len(fb_edges) < 2 or len(ref_edges) < 1:
        raise measure.MeasureError(f"the pre-run's tail holds {len(fb_edges)} divider and {len(ref_edges)} reference edges")
    last = fb_edges[-2:]
    tap = measure.crossings(t, wave("xcore.ro_p") - wave("xcore.ro_n"), 0.0)
    pin = (wave("vctrl") - wave("xcore.vctrl_r")) / RW_VCTRL
    return {"next_fb": measure.next_edge(fb_edges, tstate), "err": float(ref_edges[-1] - fb_edges[-1]),
            "count": int(measure.ring_counts(last, tap)[0]), "vctrl": float(wave("vctrl")[-1]),
            "pin_a": measure.charge(t, pin, *last) / (last[1] - last[0])}


def cycles_run(deck, out, code, v0, start, skew, tag):
    """Ten reference cycles of the whole core from a running loop's state (warm_start), the reference
    edge `skew` off the next divider edge. Returns the ring periods counted in each divider period, the
    phase errors, the net pump charge of each reference cycle (positive into the filter), the up and
    dn widths at the pump's inputs and the ring pin's current."""
    state, next_fb = start[:2]
    tref = next_fb + skew
    tstop = tref + (CYCLES + 0.6) / F_REF
    log, t, waves = deck.run(Path(out, tag), code, v0, 1, tref, tstop, warm=state)
    cycles = cycle_figures(t, waves, skew, tag, first_start=t[0])
    cycles["tref"] = tref
    return cycles, cpu_time(log, len(t))


def cycle_figures(t, waves, skew, tag, first_start=None):
    """The ten-cycle figures of a run's waveforms (loop.sp's fifteen columns). first_start opens the
    first cycle's window at the run's start, where a warm run begins idle."""
    ref, fb, vctrl, rp, rn, icp, icp_f, up, dn, vctrl_r = (waves[k] for k in (0, 1, 2, 8, 9, 10, 11, 12, 13, 14))
    vdig = supplies()[1]
    ref_edges = measure.crossings(t, ref, vdig / 2)[:CYCLES]
    fb_edges = measure.crossings(t, fb, vdig / 2)
    if len(ref_edges) < CYCLES or len(fb_edges) < CYCLES + 1:
        raise measure.MeasureError(f"{tag}: {len(ref_edges)} reference and {len(fb_edges)} divider edges in {CYCLES} cycles")
    fb_edges = fb_edges[:CYCLES + 1]
    if skew < 0:
        measure.start_lead(ref_edges, fb_edges)
    counts = measure.ring_counts(fb_edges, measure.crossings(t, rp - rn, 0.0))
    err = measure.edge_errors(ref_edges, fb_edges)
    period = 1 / F_REF
    charges = measure.cycle_charges(t, (icp - icp_f) / RW_ICP, ref_edges, period, first_start)
    pin = measure.cycle_charges(t, (vctrl - vctrl_r) / RW_VCTRL, ref_edges, period, first_start) / period

    # up and dn at the pump's inputs
    starts, ends = measure.cycle_windows(ref_edges, period, first_start)
    up = measure.pulse_widths(t, up, vdig / 2, starts, ends)
    dn = measure.pulse_widths(t, dn, vdig / 2, starts, ends)
    return {"counts": counts, "err": err, "charges": charges, "up": up, "dn": dn, "pin": pin}


def ten_cycle_runs(deck, out, code, v0, fb_locked):
    """The pre-run, then the early and the late ten-cycle runs from its state side by side (the run
    slots bound the machine's runs): {tag: (figures, cpu, wall)}."""
    (start, wall) = timed(warm_start, deck, out, code, v0, fb_locked)
    runs = {"prerun": (start[2], start[3], wall)}
    skews = {"cycles_early": -CYCLE_SKEW, "cycles_late": CYCLE_SKEW}
    with ThreadPoolExecutor(len(skews)) as pool:
        jobs = {tag: pool.submit(timed, cycles_run, deck, out, code, v0, start, skew, tag) for tag, skew in skews.items()}
        for tag, job in jobs.items():
            (cycles, cpu), wall = job.result()
            cycles["placed"] = skews[tag]
            runs[tag] = (cycles, cpu, wall)
    return runs


def report_cycles(runs):
    figures, cpu, wall = runs["prerun"]
    print(f"cycles_prerun: {PRERUN_CYCLES} reference cycles closed from the locked edge; last error "
          f"{figures['err']*1e12:+.2f} ps, {figures['count']} ring periods, vctrl {figures['vctrl']:.4f} V, "
          f"ring pin {figures['pin_a']*1e9:+.1f} nA out of the filter over the last divider period")
    say_cpu("cycles_prerun", cpu, wall)
    worst, wrong = 0, 0
    for tag in ("cycles_early", "cycles_late"):
        cycles, cpu, wall = runs[tag]
        for k, (count, e, q, up, dn, pin) in enumerate(zip(*(cycles[key] for key in ("counts", "err", "charges", "up", "dn", "pin")))):
            print(f"{tag}_{k}: ring periods = {count}, ref - fb = {e*1e12:.2f} ps, charge = {q*1e15:.2f} fC, "
                  f"up {up*1e12:.1f} ps, dn {dn*1e12:.1f} ps, ring pin {pin*1e9:+.1f} nA")
        start_err = cycles["err"][0] - cycles["placed"]
        print(f"{tag}_start: placed {cycles['placed']*1e12:+.1f} ps from the next divider edge, first cycle "
              f"{cycles['err'][0]*1e12:+.2f} ps ({start_err*1e12:+.2f} ps off)")
        say("cycles_start_err_ps", abs(start_err) * 1e12)
        worst = max(worst, int(np.max(np.abs(cycles["counts"] - N_LOOP))))
        wrong += measure.wrong_sign_cycles(cycles["err"], cycles["charges"])
        say_cpu(tag, cpu, wall)
    say("cycles_count_err", worst)
    say("cycles_wrong_sign", wrong)


def cpu_time(log, steps):
    """The run's CPU seconds (the runner's rusage of ngspice) and per time step."""
    found = re.findall(r"ngspice CPU time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found or steps < 2:
        raise measure.MeasureError("the run's log holds no CPU time")
    total = sum(float(value) for value in found)
    return {"cpu_s": total, "steps": steps, "cpu_ms_per_step": 1e3 * total / steps}


def say_cpu(tag, cpu, wall):
    print(f"{tag}_cpu: {cpu['cpu_s']:.0f} s CPU, {cpu['steps']} steps, {cpu['cpu_ms_per_step']:.2f} ms a step, "
          f"{wall:.0f} s wall")


def timed(function, *args):
    start = time.time()
    result = function(*args)
    return result, time.time() - start


def behavioural_settle(out, curve, code, vlock, pump, tdiv, seed, tstop):
    """The settling run: trimmed on its own deck, then from the whole loop's start."""
    ring = ringfit.fit_band(curve["v"], curve["f"], curve["cap"])
    deck = behavioural_loop(ring, pump, tdiv, seed)
    kv = measure.slope_at(curve["v"], curve["f"], vlock)
    v0, fb_locked = trim_start(deck, out, code, vlock, kv, "settle")
    return settle_run(deck, out, code, v0, fb_locked, "settle", tstop)


def closed_loop(out, whole=True):
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    tstop = loop_ns(corner) * 1e-9
    with ThreadPoolExecutor(LOOP_JOBS) as pool:
        # The seed, the search, the dividers' bench, the trims and the whole loop are the bench's
        # critical path where the whole loop runs; the model's block benches run beside the trims.
        critical = 0 if whole else None
        seed = pool.submit(core_seed, out, critical)
        curves, code, vlock = search_band(out, pool, critical)
        curve = curves[code]
        delay = pool.submit(divider_delay, out, code, vlock, critical)
        blocks = pool.submit(modelfits.run_jobs, modelfits.loop_jobs(out), LOOP_BLOCK_THREADS)
        print(f"loop_band = {code}")
        say("loop_vlock_bench_v", vlock)
        core, behav = seed.result()
        deck = transistor_loop(core)
        kv = measure.slope_at(curve["v"], curve["f"], vlock)
        v0, fb_locked = trim_start(deck, out, code, vlock, kv, "loop", critical)

        runs = {"cycles": pool.submit(ten_cycle_runs, deck, out, code, v0, fb_locked)}
        if whole:
            runs["loop"] = pool.submit(timed, settle_run, deck, out, code, v0, fb_locked, "loop", tstop, critical)

        # the model's fits, from this run's ring, block and divider runs
        fits, pump, tdiv, failed = None, None, None, {}
        try:
            tdiv, stages = delay.result()
            print("divider_delay: " + ", ".join(f"{s*1e12:.1f}" for s in stages) + f" ps, total {tdiv*1e12:.1f} ps")
            say("divider_delay_ps", tdiv * 1e12)
            fits = modelfits.assemble_loop(corner, [curves[c] for c in sorted(curves)], blocks.result(), tdiv)
            Path(out, "fits.json").write_text(json.dumps(fits, indent=1, default=float))
            report_loop_fits(fits, out)
        except (RuntimeError, measure.MeasureError) as exc:
            failed["fits"] = exc
        if fits is not None:
            pump = fits["pump"]["codes"][str(modelfits.PFD_CODE)]
            runs["settle"] = pool.submit(timed, behavioural_settle, out, curve, code, vlock, pump, tdiv, behav, tstop)

        if corner in NODESET_CORNERS:
            runs["nodesets"] = pool.submit(nodeset_check, deck, out, code, v0, fb_locked + REF_OFFSET)

        failed.update({name: run.exception() for name, run in runs.items() if run.exception()})
        results = {name: run.result() for name, run in runs.items() if name not in failed}

    # settling run
    if "settle" in results:
        (figures, ref_edges, err, cpu), wall = results["settle"]
        report_settle("settle", figures, ref_edges, err)
        say("settle_phase_err_ps", figures["phase_err_ps"])
        say_cpu("settle", cpu, wall)

    # ten cycles, early and late
    if "cycles" in results:
        report_cycles(results["cycles"])

    # the start with and without the thermal nodesets
    if "nodesets" in results:
        node, difference, count = results["nodesets"]
        print(f"nodeset_check: {count} node voltages at the whole loop's start, with and without the thermal "
              f"nodesets; largest difference {difference*1e6:.3g} uV at {node}")
        say("nodeset_diff_uv", difference * 1e6)

    # whole loop
    if "loop" in results:
        (figures, ref_edges, err, cpu), wall = results["loop"]
        report_settle("loop", figures, ref_edges, err)
        say("phase_err_ps", figures["phase_err_ps"])
        say("power_mw", figures["power_mw"])
        say_cpu("loop", cpu, wall)
        Path(out, "loop_cycles.json").write_text(json.dumps({
            "band": code, "v0": v0, "step_s": figures["step_s"], "ref_edges_s": [float(x) for x in ref_edges],
            "errors_s": [float(x) for x in err], "ring": ringfit.fit_band(curve["v"], curve["f"], curve["cap"]),
            "pump": pump, "divider_delay_s": tdiv}, indent=1, default=float))

    # the model's agreement with the whole loop
    if "loop" in results and fits is not None:
        try:
            report_agreement(fits, code, v0, figures, err, cpu)
        except measure.MeasureError as exc:
            failed["model"] = exc

    if failed:
        raise measure.MeasureError("; ".join(f"{name}: {error}" for name, error in failed.items()))


def report_agreement(fits, code, v0, figures, err, cpu):
    """The model on this run's fits from the whole loop's start, cycle by cycle against the whole loop."""
    started = time.process_time()
    model_err = compare.phase_step_run(fits, code, v0, figures["step_s"], len(err), every_band=False)
    print(f"model_cpu: {time.process_time() - started:.2f} s CPU for the same {len(err)} cycles from the same "
          f"step (whole loop: {cpu['cpu_s']:.0f} s)")
    print(f"model_start: band {code} in lock at {compare.lock_start(fits, code, v0)[2]:.4f} V on the "
          f"ring bench's curve, {v0:.4f} V on the loop deck")
    say("model_err_pct", compare.agreement_pct(model_err, err, figures["step_s"]))


# The runs that the loop bench's fits come from, under the run folder
LOOP_FIT_RUNS = (("pump", f"fits/cp{modelfits.PFD_CODE}", "benches/cp_sweep.sp"),
                 ("detector", "fits/pfd_cp_*", "benches/pfd_cp.sp"),
                 ("window", "fits/pfd_window_*", "benches/pfd_window.sp"),
                 ("filter", "fits/lpf", "benches/lpf_values.sp"))


def report_loop_fits(fits, out):
    """The loop bench's fits, each with the runs of this bench that it comes from."""
    bands = fits["ring"]["bands"]
    print("loop_fit_ring: bands " + ", ".join(str(band["code"]) for band in bands) + " from "
          + ", ".join(f"ring/code{band['code']:02d}" for band in bands) + " (benches/ring_tune.sp)")
    for band in bands:
        print(f"loop_fit_band_{band['code']:02d}: f({band['vf0']}V) = {band['f0']/1e9:.4f} GHz, "
              f"Kvco = {band['kv']/1e6:.1f} MHz/V, Cin = {band['cin']*1e15:.1f} fF, lag = {band['lag_s']*1e9:.2f} ns")
    for name, pattern, deck in LOOP_FIT_RUNS:
        found = sorted(str(path.relative_to(out)) for path in Path(out).glob(pattern) if (path / "run.log").is_file())
        if not found:
            raise measure.MeasureError(f"no run of {deck} under {out} for the fits' {name}")
        print(f"loop_fit_{name}: from {', '.join(found)} ({deck})")
    # div_chain and the counter's bench run only where div_ring's operating point fails
    if Path(out, "div_chain", "run.log").is_file():
        print("loop_fit_divider: from div_chain, fits/tspc (benches/div_chain.sp, benches/tspc_codes.sp)")
    elif Path(out, "div_ring", "run.log").is_file():
        print("loop_fit_divider: from div_ring (benches/div_ring.sp)")
    else:
        raise measure.MeasureError(f"no divider run under {out} for the fits' delay")
    pump, pfd = fits["pump"]["codes"][str(modelfits.PFD_CODE)], fits["pfd"]
    print(f"fit_pump_{modelfits.PFD_CODE}: ip = {pump['ip']*1e6:.1f} uA, in = {pump['in']*1e6:.1f} uA, "
          f"rdsp = {pump['rdsp']/1e3:.4g} kohm, rdsn = {pump['rdsn']/1e3:.4g} kohm, tr = {pump['tr']*1e12:.1f} ps, "
          f"leak = {fits['pump']['leak_a']*1e9:.3g} nA")
    print(f"fit_pfd: gain = {pfd['gain']:.4f}, offset = {pfd['offset_s']*1e12:.2f} ps, "
          f"reset = {pfd['reset_s']*1e12:.1f} ps, window = {pfd['window_s']*1e12:.0f} ps")
    print(f"fit_div: delay = {fits['div']['delay_s']*1e12:.1f} ps")
    report_fits_lpf(fits["lpf"])


def report_settle(tag, figures, ref_edges, err):
    for k, (tr, e) in enumerate(zip(ref_edges, err)):
        print(f"{tag}_cycle_{k:03d}: t = {tr*1e9:.2f} ns, ref - fb = {e*1e12:.2f} ps")
    print(f"{tag}_step: {figures['step_s']*1e12:.1f} ps from the divider's locked edge")
    for k in range(min(3, len(err))):
        print(f"{tag}_start_cycle_{k}: ref - fb = {err[k]*1e12:.1f} ps")
    if figures["settle_ns"] is None:
        print(f"{tag}_settle: the phase error did not stay within 50 ps")
    else:
        say(f"{tag}_settle_ns", figures["settle_ns"])
    for name in ("freq_err_ppm", "vctrl_end_v"):
        say(f"{tag}_{name}", figures[name])


# ---------------------------------------------------------------- the jitter estimate

JITTER_CORNER = "slow"     # the jitter rows' corner


def jitter_corner():
    """True at the corner of the jitter rows, by the sign-off's corner or the header's name."""
    return (os.environ.get("SIGNOFF_CORNER") or corner_name()) == JITTER_CORNER


def jitter_runs(bands, out):
    """benches/jitter.py's runs at the 3.2 GHz point of this run's ring sweep: (runs, None), or
    (None, the problem), so that the block benches beside them go on."""
    import jitter
    try:
        return jitter.simulate(bands, Path(out, "jitter")), None
    except (RuntimeError, measure.MeasureError) as exc:
        return None, f"jitter estimate: {exc}"


def jitter_estimate(fits, out, runs):
    """benches/jitter.py on this run's fits and its runs, beside the model's reports: its problems as
    a list."""
    import jitter
    made, problem = runs
    if problem:
        return [problem]
    try:
        jitter.estimate(fits, Path(out, "jitter"), made)
    except (RuntimeError, measure.MeasureError) as exc:
        return [f"jitter estimate: {exc}"]
    return []


def corner_name():
    """The corner's name, the first comment of its header."""
    first = Path(os.environ.get("SIGNOFF_HEADER", "")).read_text().split("\n")[0]
    return first.lstrip("* ").strip() or "unnamed"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["blocks", "loop", "filter"])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--short", action="store_true",
                        help="loop: the settling and ten-cycle runs only, without the whole loop and the model")
    args = parser.parse_args()
    if not args.out:
        print("error: no run folder (set SIGNOFF_DIR or give --out)", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.bench == "blocks":
            bands, fits, results = block_sweep(out)
            with ThreadPoolExecutor(1) as pool:
                estimate = pool.submit(jitter_estimate, fits, out, results["jitter_runs"]) if jitter_corner() else None
                report_ring(bands, out)
                report_room(bands, results.get("ring00_room"))
                report_push(out, bands)
                report_fits(fits)
                problems = report_div2(out, results)
                for step in (report_model, lambda _: report_logic(out), report_placements):
                    try:
                        problems += step(fits) or []
                    except measure.MeasureError as exc:
                        problems.append(str(exc))
                if estimate:
                    problems += estimate.result()
            if problems:
                raise measure.MeasureError("; ".join(problems))
        elif args.bench == "filter":
            misses = filter_check(out)
            if misses:
                print(f"error: the filter's {', '.join(miss.split()[0] for miss in misses)} off its design value "
                      f"by more than {LPF_TOLERANCE*100:.0f} %", file=sys.stderr)
                return 1
        else:
            closed_loop(out, whole=not args.short)
    except (RuntimeError, measure.MeasureError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
