#!/usr/bin/env python3
"""Run benches/ring_tune.sp for the 16 band codes and tabulate the ring's tuning curves.

Usage:
  python3 benches/ring_curves.py --out /work/dev/run_ring/typ --header /work/dev/header_typ.spice \
      --netlist spice/ring.spice [--jobs 2] [--codes 0,5,15] [--reuse]

Writes into the run folder: curves.txt (code, vctrl, f), bands.txt (per band: f at 0.3/0.75/1.2 V,
fmin/fmax, Kvco and C at vmid), and a summary of overlap and Kvco at the five points. Every figure is
from the transistor bench at the corner given by --header. The measuring functions take arrays and
return numbers, so they can move into a measurement module as they are.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from run_deck import run  # noqa: E402

VMID = 0.75
WINDOW = (0.3, 1.2)
POINTS_GHZ = (1.6, 2.0, 2.4, 2.8, 3.2)
RAMP = (15e-9, 135e-9, 0.25, 1.25)   # ramp start, end, from, to (as in ring_tune.sp)


# ---------------------------------------------------------------- pure measuring functions
def rising_crossings(t, x):
    """Times where x crosses 0 upwards, linearly interpolated."""
    neg = x < 0
    i = np.nonzero(neg[:-1] & ~neg[1:])[0]
    return t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def instant_frequency(t, vdiff, vctrl, t_from):
    """Per-cycle frequency of the differential output and the vctrl at each cycle's middle."""
    tc = rising_crossings(t, vdiff)
    tc = tc[tc >= t_from]
    f = 1.0 / np.diff(tc)
    tm = 0.5 * (tc[1:] + tc[:-1])
    return np.interp(tm, t, vctrl), f


def binned(v, y, grid, half=0.01):
    """Mean of y over v within +-half of each grid point (nan where empty)."""
    out = np.full(len(grid), np.nan)
    for i, g in enumerate(grid):
        k = np.abs(v - g) <= half
        if k.any():
            out[i] = y[k].mean()
    return out


def f_at(vgrid, fgrid, v):
    return float(np.interp(v, vgrid, fgrid))


def slope_at(vgrid, fgrid, v, dv=0.05):
    """Kvco [Hz/V] at v from the tabulated curve, central difference over +-dv."""
    return (f_at(vgrid, fgrid, v + dv) - f_at(vgrid, fgrid, v - dv)) / (2 * dv)


def vctrl_capacitance(t, i_in, vctrl, grid, slope, t_from, t_to, half=0.025):
    """C(v) = mean current into the pin / ramp slope, binned on vctrl during the ramp."""
    k = (t >= t_from) & (t <= t_to)
    return binned(vctrl[k], i_in[k], grid, half) / slope


def overlap(lo_a, hi_a, lo_b, hi_b):
    """Span both bands reach, as a share of the narrower band's span."""
    both = min(hi_a, hi_b) - max(lo_a, lo_b)
    return both / min(hi_a - lo_a, hi_b - lo_b)


def lock_voltage(vgrid, fgrid, target):
    """vctrl where the band reaches target (curve is monotonic rising); nan if outside."""
    if not (fgrid[0] <= target <= fgrid[-1]):
        return float("nan")
    return float(np.interp(target, fgrid, vgrid))


# ---------------------------------------------------------------- running
def run_code(code, out, header, netlist, reuse=False):
    folder = Path(out) / f"code{code:02d}"
    data = folder / "ring_tune.txt"
    if not (reuse and data.is_file()):
        log = run(ROOT / "benches/ring_tune.sp", folder, header, netlist, {"code": code})
    else:
        log = (folder / "run.log").read_text()
    d = np.loadtxt(data, skiprows=1)
    figs = {}
    for line in log.splitlines():
        if " = " in line and line.split(" = ")[0].strip() in ("ring_supply_ma", "swing_se_mv", "out_cm_v"):
            name, val = line.split(" = ")
            figs[name.strip()] = float(val)
    return code, d, figs


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--header", required=True)
    ap.add_argument("--netlist", default=str(ROOT / "spice/ring.spice"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--codes", default="0-15")
    ap.add_argument("--reuse", action="store_true", help="tabulate existing runs without simulating")
    a = ap.parse_args()
    if "-" in a.codes:
        lo, hi = a.codes.split("-")
        codes = list(range(int(lo), int(hi) + 1))
    else:
        codes = [int(c) for c in a.codes.split(",")]
    netlist = str(Path(a.netlist).resolve())
    header = str(Path(a.header).resolve())
    with ThreadPoolExecutor(max_workers=min(a.jobs, 2)) as pool:
        results = list(pool.map(lambda c: run_code(c, a.out, header, netlist, a.reuse), codes))

    t0, t1, v0, v1 = RAMP
    slope = (v1 - v0) / (t1 - t0)
    vgrid = np.round(np.arange(0.28, 1.2201, 0.01), 3)
    cgrid = np.round(np.arange(0.3, 1.2001, 0.05), 3)
    bands = {}
    rows = []
    for code, d, figs in results:
        t, vp, vn, vc, ii = d[:, 0], d[:, 1], d[:, 2], d[:, 3], d[:, 4]
        v, f = instant_frequency(t, vp - vn, vc, t0 + 1e-9)
        fg = binned(v, f, vgrid)
        ok = ~np.isnan(fg)
        vg, fg = vgrid[ok], fg[ok]
        c = vctrl_capacitance(t, ii, vc, cgrid, slope, t0 + 1e-9, t1)
        bands[code] = dict(v=vg, f=fg, c=c, figs=figs)
        rows += [(code, x, y) for x, y in zip(vg, fg)]
    out = Path(a.out)
    with open(out / "curves.txt", "w") as fh:
        fh.write("# code vctrl_V f_Hz (ring_tune.sp, transistor schematic)\n")
        for r in rows:
            fh.write(f"{r[0]:d} {r[1]:.3f} {r[2]:.6e}\n")
    lines = ["# band  f(0.3) f(0.75) f(1.2) [GHz]  fmin fmax [GHz]  Kvco@vmid [MHz/V]  C@vmid [fF]  "
             "C(0.3..1.2) [fF]  Idd [mA]"]
    for code in sorted(bands):
        b = bands[code]
        fmin, fmax = f_at(b["v"], b["f"], WINDOW[0]), f_at(b["v"], b["f"], WINDOW[1])
        fmid = f_at(b["v"], b["f"], VMID)
        k = slope_at(b["v"], b["f"], VMID)
        cm = float(np.interp(VMID, cgrid, b["c"]))
        b.update(fmin=fmin, fmax=fmax, fmid=fmid)
        cs = " ".join(f"{x*1e15:.0f}" for x in b["c"][::3])
        lines.append(f"{code:2d}  {fmin/1e9:.3f} {fmid/1e9:.3f} {fmax/1e9:.3f}  {fmin/1e9:.3f} {fmax/1e9:.3f}  "
                     f"{k/1e6:6.0f}  {cm*1e15:5.0f}  {cs}  {b['figs'].get('ring_supply_ma', float('nan')):.3f}")
    lines.append("")
    cl = sorted(bands)
    for c0, c1 in zip(cl[:-1], cl[1:]):
        if c1 != c0 + 1:
            continue
        a0, a1 = bands[c0], bands[c1]
        ov = overlap(a1["fmin"], a1["fmax"], a0["fmin"], a0["fmax"])
        lines.append(f"overlap_{c0}_{c1} = {ov:.3f}   step_vmid_mhz = {(a0['fmid'] - a1['fmid'])/1e6:.0f}")
    lines.append("")
    for p in POINTS_GHZ:
        code = min(bands, key=lambda c: abs(bands[c]["fmid"] - p * 1e9))
        b = bands[code]
        vl = lock_voltage(b["v"], b["f"], p * 1e9)
        k = slope_at(b["v"], b["f"], vl) if vl == vl else float("nan")
        lines.append(f"point {p} GHz: band {code}  vlock = {vl:.3f} V  kvco_mhz_per_v = {k/1e6:.0f}")
    lines.append("")
    lines.append(f"fmin_all_ghz = {min(bands[c]['fmin'] for c in bands)/1e9:.3f}")
    lines.append(f"fmax_all_ghz = {max(bands[c]['fmax'] for c in bands)/1e9:.3f}")
    text = "\n".join(lines) + "\n"
    (out / "bands.txt").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
