#!/usr/bin/env python3
"""Run one bench deck of benches/ at a corner.

A bench deck holds no models and no cells: its first line is the title, and this runner writes the
deck into a run folder with the corner's header (models, temperature, vdd, vdig) and the cells'
netlist included after the title. Inside the sign-off command both come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; while designing they are given with --header and --netlist.

Parameters given as NAME=VALUE become .param lines after the includes, so one deck serves several runs.
The run folder gets run.sp and run.log; the deck writes its waveforms there (wrdata). ngspice's own
error lines, or a missing log, fail the run (exit 1).
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"unknown subckt|Undefined parameter", re.M)


def compose(deck_text, header, netlists, params):
    """The deck with the header, the netlists and the parameters after its title line."""
    lines = deck_text.split("\n")
    head = [f'.include "{header}"'] + [f'.include "{path}"' for path in netlists]
    head += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([lines[0]] + head + lines[1:])


def run(deck, folder, header=None, netlist=None, params=None, extra=(), timeout=3600):
    """Run DECK in FOLDER; returns the log's text. Raises RuntimeError when ngspice fails."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not Path(header).is_file():
        raise RuntimeError(f"no corner header: {header!r} (set SIGNOFF_HEADER or give --header)")
    if not netlist or not Path(netlist).is_file():
        raise RuntimeError(f"no cell netlist: {netlist!r} (set SIGNOFF_NETLIST or give --netlist)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlists = [Path(netlist).resolve()] + [Path(ROOT, path).resolve() for path in extra]
    text = compose(Path(deck).read_text(), Path(header).resolve(), netlists, params or {})
    (folder / "run.sp").write_text(text)
    try:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise RuntimeError(f"{deck}: ngspice ran past {timeout} s in {folder}") from exc
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    bad = [m.group(0) for m in ERROR.finditer(log)]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"{deck}: ngspice failed in {folder} (exit {proc.returncode}): {bad[:3]}")
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--include", action="append", default=[], help="a level above the cells, e.g. spice/powcal_core.spice")
    parser.add_argument("params", nargs="*", help="NAME=VALUE")
    args = parser.parse_args()
    params = dict(item.split("=", 1) for item in args.params)
    try:
        log = run(args.deck, args.out, args.header, args.netlist, params, args.include)
    except RuntimeError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
