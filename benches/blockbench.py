#!/usr/bin/env python3
"""The block benches (make benches): each block's own deck at its settings and corners, side by side.

The figures that each deck prints (`name = value` lines) are gathered into OUT/figures.md, one table a
deck, with the corner and settings of each run; docs/datasheet.md quotes them by that run. The corner
headers come from the sign-off (one `signoff sim` of the `blocks` bench leaves them in build/signoff),
or from --headers DIR holding header_typ.spice, header_slow.spice, header_fast.spice.
A run that fails is listed as failed, and the command exits non-zero.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "ring", "div2", "cml2cmos", "tspc_div", "pfd", "cp", "lpf", "outbuf"]

# deck, corners, list of parameter sets
RUNS = [
    ("benches/tspc_codes.sp", ["typ"], [{"code": c, "fclk": "800e6", "pat": 0} for c in range(8)]),
    ("benches/tspc_codes.sp", ["slow", "fast"], [{"code": c, "fclk": "1.3e9", "pat": 0} for c in (0, 4)]),
    ("benches/pfd_gain.sp", ["typ"], [{"dt": dt} for dt in ("-200p", "-50p", "-5p", "0", "5p", "50p", "200p")]),
    ("benches/pfd_gain.sp", ["slow", "fast"], [{"dt": dt} for dt in ("-300p", "0", "300p")]),
    ("benches/pfd_cp.sp", ["typ", "slow", "fast"], [{"dt": dt} for dt in ("-20p", "0", "20p")]),
    ("benches/cp_sweep.sp", ["typ", "slow", "fast"], [{"code": 8, "vlo": 0.37, "vhi": 0.87, "iunit": "48u"}]),
    ("benches/bias_start.sp", ["typ", "slow", "fast"], [{}]),
    ("benches/lpf_preset.sp", ["typ", "slow", "fast"], [{"v0": 0.3, "code": 15}, {"v0": 1.2, "code": 15}]),
    ("benches/lpf_leak.sp", ["slow"], [{}]),
    ("benches/div_cin.sp", ["typ"], [{}]),
    # the ring at the band and vctrl of 3.2 GHz at each corner, and at its range's ends
    ("benches/outbuf_drive.sp", ["typ"], [{"code": 4, "vc": 0.81}]),
    ("benches/outbuf_drive.sp", ["slow"], [{"code": 0, "vc": 0.88}]),
    ("benches/outbuf_drive.sp", ["fast"], [{"code": 7, "vc": 0.55}]),
    ("benches/div_chain.sp", ["typ"], [{"code": 4, "vc": 0.81, "fnom": "3.2e9"},
                                       {"code": 0, "vc": 1.2, "fnom": "4.04e9"},
                                       {"code": 15, "vc": 0.3, "fnom": "1.27e9"}]),
    ("benches/div_chain.sp", ["slow"], [{"code": 0, "vc": 0.88, "fnom": "3.2e9"},
                                        {"code": 0, "vc": 1.2, "fnom": "3.33e9"},
                                        {"code": 15, "vc": 0.3, "fnom": "1.06e9"}]),
    ("benches/div_chain.sp", ["fast"], [{"code": 7, "vc": 0.55, "fnom": "3.2e9"},
                                        {"code": 0, "vc": 1.2, "fnom": "4.96e9"},
                                        {"code": 15, "vc": 0.3, "fnom": "1.56e9"}]),
    ("benches/div_ring.sp", ["typ", "slow", "fast"], [{"code": 0, "vc": 1.2}, {"code": 15, "vc": 0.3}]),
]
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def netlist(out):
    """One file with every leaf cell, as the sign-off's cells.spice holds them."""
    path = Path(out, "cells.spice")
    path.write_text("\n".join(Path(ROOT, "spice", f"{cell}.spice").read_text() for cell in CELLS))
    return path


def headers(where):
    found = {}
    for corner in ("typ", "slow", "fast"):
        for path in (Path(where, f"header_{corner}.spice"),
                     ROOT / f"build/signoff/powcal.sim.blocks/spec/blocks/{corner}/header.spice"):
            if path.is_file():
                found[corner] = path
                break
    return found


def ensure_spiceinit(where="build/benches/spiceinit"):
    """Outside the sign-off, ngspice needs the kit's compiled device models and one thread: a start-up
    file with them, pointed to by SPICE_USERINIT_DIR (the sign-off makes its own for its runs)."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise RuntimeError("no compiled device models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    Path(where).mkdir(parents=True, exist_ok=True)
    Path(where, ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck"] +
                                                   [f"osdi {path}" for path in osdi]) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(Path(where).resolve())


def ensure_headers(where="build/benches/headers", corners=("typ", "slow", "fast")):
    """The corners' headers, made by one `signoff sim` of the `blocks` bench each if missing."""
    hdr = headers(where)
    if any(corner not in hdr for corner in corners):
        for corner in corners:
            if corner in hdr:
                continue
            subprocess.run(["signoff", "sim", "signoff/powcal.toml", "blocks", "--corner", corner],
                           cwd=ROOT, capture_output=True)
            src = ROOT / f"build/signoff/powcal.sim.blocks/spec/blocks/{corner}/header.spice"
            if src.is_file():
                Path(where).mkdir(parents=True, exist_ok=True)
                (Path(where) / f"header_{corner}.spice").write_text(src.read_text())
        hdr = headers(where)
    return hdr


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/benches")
    parser.add_argument("--headers", default="build/benches/headers")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    ensure_spiceinit()
    hdr = ensure_headers(args.headers)
    if len(hdr) < 3:
        print("error: no corner headers", file=sys.stderr)
        return 1
    cells = netlist(out)
    jobs = []
    for deck, corners, sets in RUNS:
        for corner in corners:
            for params in sets:
                tag = "_".join(f"{k}{v}" for k, v in params.items()) or "run"
                jobs.append((deck, corner, params, out / Path(deck).stem / f"{corner}_{tag}"))

    def one(job):
        deck, corner, params, folder = job
        try:
            log = run_deck.run(ROOT / deck, folder, hdr[corner], cells, params,
                               extra=["spice/powcal_core.spice"] if "loop" in deck else ())
            return job, [m.groups() for m in map(LINE.match, log.split("\n")) if m], None
        except (RuntimeError, OSError) as exc:
            return job, [], str(exc)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(one, jobs))
    lines, failed = ["# Block bench figures (generated by benches/blockbench.py; schematic)", ""], 0
    for (deck, corner, params, folder), figures, error in results:
        lines.append(f"## {deck} at {corner}, {params or 'defaults'}")
        if error:
            failed += 1
            lines.append(f"FAILED: {error}")
        for name, value in figures:
            lines.append(f"- {name} = {value}")
        lines.append("")
    (out / "figures.md").write_text("\n".join(lines))
    print("\n".join(lines))
    print(f"{len(results) - failed} runs passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
