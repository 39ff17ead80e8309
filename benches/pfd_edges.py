#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# pfd_edges.py  detector's lock offset against the reference's edge rate
# ------------------------------------------------------------------------------------------------
"""Run benches/pfd_edges.sp at one corner and print the lock offset for each reference edge.

    python3 benches/pfd_edges.py --corner typ

Inside the sign-off, as a command bench, the corner, header, cells and run folder come from
$SIGNOFF_CORNER, $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR. The lock offset is the phase
error at the detector's inputs (reference minus fb, at vdig/2) at which the net pump charge of a
reference cycle is zero. Exits non-zero when a run fails or an offset lies beyond 10 ps.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockbench  # noqa: E402
import measure  # noqa: E402
import run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/pfd_edges.sp"
EDGES_PS = (50, 100, 200, 400)
LIMIT = 10e-12
SLOPE = 0.33e-15 / 1e-12     # charge per ps of error near zero, for the second runs' placement only
BRACKET = 5e-12
PAIRS = 3
JOBS = 2
COLUMNS = 5                  # i(rw_icp), ref, fb, up, dn
WINDOW = re.compile(r"^\s*q_net\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$", re.M)
SUPPLY = re.compile(r"^\.param\s+vdig\s*=\s*(\S+)\s*$", re.M)


def say(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def read_run(log, waves, vdig):
    """Phase error at the pins, net charge, pulse widths and the reference's edge of one run. The
    deck's integral and the waveform's must agree."""
    found = WINDOW.findall(log)
    if len(found) != 1:
        raise measure.MeasureError(f"the log holds {len(found)} q_net lines, one expected")
    try:
        q_deck, t0, t1 = (float(x) for x in found[0])
    except ValueError as exc:
        raise measure.MeasureError(f"the log's q_net line is garbled: {found[0]}") from exc
    t, (i, ref, fb, up, dn) = measure.read_wrdata(waves, COLUMNS)
    q = measure.charge(t, i, t0, t1)
    if abs(q - q_deck) > 0.2e-15 + 0.01 * abs(q):
        raise measure.MeasureError(f"charge {q:.4g} C from the waveform against {q_deck:.4g} C in the log")

    # the cycle's edges, at vdig/2
    mid = 0.5 * vdig
    ref_edges = measure.crossings(t, ref, mid)
    fb_edges = measure.crossings(t, fb, mid)
    ref_edges, fb_edges = ref_edges[(ref_edges > t0) & (ref_edges < t1)], fb_edges[(fb_edges > t0) & (fb_edges < t1)]
    if len(ref_edges) != 1 or len(fb_edges) != 1:
        raise measure.MeasureError(f"{len(ref_edges)} reference and {len(fb_edges)} fb edges in the cycle, one each expected")
    return {"err": float(ref_edges[0] - fb_edges[0]), "q": q,
            "up_w": measure.pulse_width(t, up, mid, t0, t1), "dn_w": measure.pulse_width(t, dn, mid, t0, t1),
            "ref_edge": measure.edge_time(t, ref, 0.2 * vdig, 0.8 * vdig, t0),
            "fb_edge": measure.edge_time(t, fb, 0.2 * vdig, 0.8 * vdig, t0)}


def sweep(out, header, netlist, vdig):
    """For each edge, a run to find the error that a source delay gives, then pairs of runs 5 ps either
    side of the zero that the last runs predict, until a pair brackets it (three pairs at most).
    Returns [(edge, runs, offset, error text or None)]."""
    def one(edge_ps, tag, dt):
        folder = Path(out, f"edge{edge_ps:03d}_{tag}")
        log = run_deck.run(DECK, folder, header, netlist, {"edge": f"{edge_ps}p", "dt": f"{dt:.4e}"})
        return dict(read_run(log, folder / "pfd_edges.txt", vdig), dt=dt)

    def edge(edge_ps):
        try:
            first = one(edge_ps, "a", 0.0)
            zero, slope = first["err"] + first["q"] / SLOPE, SLOPE
            for attempt in range(PAIRS):
                pair = [one(edge_ps, f"{attempt}{tag}", first["dt"] + first["err"] - zero + shift)
                        for tag, shift in (("b", BRACKET), ("c", -BRACKET))]
                try:
                    return edge_ps, pair, measure.lock_offset([r["err"] for r in pair], [r["q"] for r in pair]), None
                except measure.MeasureError:
                    if attempt == PAIRS - 1:
                        raise
                slope = (pair[1]["q"] - pair[0]["q"]) / (pair[0]["err"] - pair[1]["err"])
                if slope <= 0:
                    raise measure.MeasureError("the charge does not fall as the phase error grows")
                zero = pair[0]["err"] + pair[0]["q"] / slope
        except (RuntimeError, OSError, measure.MeasureError) as exc:
            return edge_ps, None, None, str(exc)

    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(edge, EDGES_PS))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), choices=("typ", "slow", "fast"),
                        help="the corner (inside the sign-off, $SIGNOFF_CORNER)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR, or build/pfd_edges/CORNER)")
    parser.add_argument("--headers", default="build/benches/headers")
    args = parser.parse_args()
    if not args.corner:
        parser.error("give --corner (or run inside the sign-off, which sets $SIGNOFF_CORNER)")
    out = Path(args.out or ROOT / "build/pfd_edges" / args.corner)
    out.mkdir(parents=True, exist_ok=True)

    # corner header and cells
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header:
        blockbench.ensure_spiceinit()
        found = blockbench.ensure_headers(args.headers, corners=(args.corner,))
        if args.corner not in found:
            print(f"error: no header for the {args.corner} corner", file=sys.stderr)
            return 1
        header, netlist = str(found[args.corner]), str(blockbench.netlist(out))
    supply = SUPPLY.findall(Path(header).read_text())
    if len(supply) != 1:
        print(f"pfd_edges FAIL: {header}: {len(supply)} vdig lines, one expected")
        return 1

    # runs
    results = sweep(out, header, netlist, float(supply[0]))
    print(f"corner {args.corner}: pfd into cp, code 8, filter from 0.62 V, fb from the counter's output stage (schematic)")
    print(f"{'edge_ps':>7} {'ref_ps':>7} {'fb_ps':>6} {'err_ps':>8} {'q_fc':>8} {'up_w_ps':>8} {'dn_w_ps':>8} {'offset_ps':>9}")
    failed = 0
    for edge_ps, runs, offset, error in results:
        if error:
            print(f"{edge_ps:>7d}  no offset: {error}")
            failed += 1
            continue
        for run in runs:
            print(f"{edge_ps:>7d} {run['ref_edge'] * 1e12:>7.1f} {run['fb_edge'] * 1e12:>6.1f} {run['err'] * 1e12:>+8.2f} "
                  f"{run['q'] * 1e15:>+8.3f} {run['up_w'] * 1e12:>8.1f} {run['dn_w'] * 1e12:>8.1f} {offset * 1e12:>+9.2f}")
        say("lock_offset_ps", offset * 1e12)
        failed += abs(offset) > LIMIT
    print(f"pfd_edges {'FAIL' if failed else 'PASS'}: lock offset within {LIMIT * 1e12:.0f} ps for reference "
          f"edges of {EDGES_PS[0]}-{EDGES_PS[-1]} ps (20-80 %)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
