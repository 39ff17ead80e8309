#!/usr/bin/env python3
"""The behavioural loop and its block-by-block swaps (make behav).

At one corner: the ring's tuning sweep and the pump's bench on transistors, the behavioural views
fitted from them (model/ringfit.py, model/cpfit.py), then the 3.2 GHz loop of benches/loop_behav.sp
from preset code and control voltage with the reference edge 1 ns off, in three steps that each swap one
more block for its transistors:

    1. behavioural ring, dividers and pump (detector, filter and bias on transistors)
    2. the transistor pump in place of cp_bv
    3. the transistor divider chain in place of div_bv

The fourth step, the ring too, is the whole transistor loop: the sign-off's `loop` bench
(benches/pll.py loop). Step 2 is the settling run that serves if a transistor run ever takes over 30
minutes a corner. Figures are printed as `name = value`, and each names its step.
The divider chain's delay in steps 1 and 2 (div_bv's `delay`) is measured in this run at the corner:
the chain driven by the ring at the band and its lock voltage (benches/div_ring.sp), stage by stage.
"""
import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import blockbench  # noqa: E402
import measure  # noqa: E402
import pll  # noqa: E402
from model import ringfit  # noqa: E402
import run_deck  # noqa: E402

ROOT = pll.ROOT
BEHAV = pll.BEHAV
STEPS = [("behav_all", 0, 0), ("behav_cp_t", 1, 0), ("behav_cp_div_t", 1, 1)]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/behav"))
    parser.add_argument("--steps", default="1,2,3", help="which of the three steps to run")
    parser.add_argument("--corner", default="typ", help="outside the sign-off: the corner whose header to use")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SIGNOFF_HEADER"):
        blockbench.ensure_spiceinit()
        hdr = blockbench.ensure_headers(corners=(args.corner,))
        if args.corner not in hdr:
            print(f"error: no header for corner {args.corner}", file=sys.stderr)
            return 1
        os.environ["SIGNOFF_HEADER"] = str(Path(hdr[args.corner]).resolve())
        os.environ["SIGNOFF_NETLIST"] = str(blockbench.netlist(out).resolve())
    try:
        bands = pll.ring_sweep(out)
        pick = ringfit.pick_band(bands, pll.F_LOOP, pll.LOCK_RANGE)
        if pick is None:
            raise measure.MeasureError("no band reaches 3.2 GHz inside the lock range")
        code, v0 = pick
        ring = ringfit.fit_band(bands[code]["v"], bands[code]["f"], bands[code]["cap"])
        pump = pll.pump_fit(out)
        tdiv, _ = pll.divider_delay(out, code, v0)
        _, seed = pll.core_seed(out)
        (out / "behav_fit.json").write_text(json.dumps({"band": code, "ring": ring, "pump": pump}, indent=1))
        print(f"behav_band = {code}")
        for name, value in {**ring, **pump}.items():
            print(f"fit_{name} = {value:.6g}")
        params = {k: f"{ring[k]:.6g}" for k in ("f0", "vf0", "kv", "kvv", "kvvv", "fmin", "fmax", "cin")}
        params.update({k: f"{pump[k]:.6g}" for k in ("ip", "in", "rdsp", "rdsn", "tr")})
        params["tdiv"] = f"{tdiv:.4e}"
        print(f"fit_tdiv = {tdiv:.4g}")
        kv = measure.slope_at(bands[code]["v"], bands[code]["f"], v0)
        tstop = pll.loop_ns(os.environ.get("SIGNOFF_CORNER", args.corner)) * 1e-9
        for index, (tag, cpt, divt) in enumerate(STEPS, 1):
            if str(index) not in args.steps.split(","):
                continue
            deck = pll.LoopDeck("benches/loop_behav.sp", BEHAV, {**params, "cpt": cpt, "divt": divt},
                                starts=([], [str(seed)]))
            v_start, fb_locked = pll.trim_start(deck, out, code, v0, kv, tag)
            (figures, ref_edges, err, cpu), wall = pll.timed(pll.settle_run, deck, out, code, v_start, fb_locked,
                                                             tag, tstop)
            for name in ("phase_err_ps", "settle_ns", "freq_err_ppm", "vctrl_end_v"):
                value = figures[name]
                print(f"{tag}_{name} = {value:.4g}" if value is not None else f"{tag}_{name}: not settled")
            with open(out / f"{tag}_cycles.txt", "w") as fh:
                for t, e in zip(ref_edges, err):
                    fh.write(f"{t:.6e} {e:.6e}\n")
            pll.say_cpu(tag, cpu, wall)
    except (RuntimeError, measure.MeasureError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
