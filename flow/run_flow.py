#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# run_flow.py  powcal_ctrl through the stock OpenROAD flow; slack and violations
# ------------------------------------------------------------------------------------------------
"""Runs the stock OpenROAD-flow-scripts Makefile on rtl/powcal_ctrl.sv (flow/config.mk, PLATFORM
ihp-sg13g2, corners slow and fast), then times the routed database with its extraction at each corner
with the 5 % derate of flow/powcal_ctrl.sdc (flow/sta.tcl), and prints:

  setup_slack_ns, hold_slack_ns   the worst over both corners and both clocks, each beside it
  route_violations                the detailed router's last count plus the antenna check's nets and pins

A missing report or log, a line that is not understood, or a clock left untimed fails the bench."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CLOCKS = ("ref_clk", "fb")
CHECKS = ("setup", "hold")
BASE = Path("ihp-sg13g2", "powcal_ctrl", "base")     # the flow's folder below logs/ and results/
STAGES = {"1_": "synthesis", "2_": "floorplan", "3_": "placement", "4_": "clock trees", "5_1": "global route",
          "5_2": "detailed route", "5_3": "fill", "6_": "finish"}


class FlowError(Exception):
    pass


# ================================================================================================
# Reports
# ================================================================================================
SLACK = re.compile(r"^slack (setup|hold) (\S+) (\S+) (\S+) (\d+)$")


def parse_sta(text):
    """{(check, corner, clock): slack in ns} from flow/sta.tcl's output. Every corner, check and clock
    must be there once, with a number; other lines are OpenROAD's own and are left alone, but a line
    that starts with 'slack' and does not parse fails."""
    if not re.search(r"^sta done$", text, re.M):
        raise FlowError("the timing script did not finish (no 'sta done')")
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack"):
            continue
        found = SLACK.match(line.strip())
        if not found:
            raise FlowError(f"unparsed timing line: {line!r}")
        check, corner, clock, value, count = found.groups()
        key = (check, corner, clock)
        if key in slacks:
            raise FlowError(f"two lines for {check} at {corner} on {clock}")
        if value == "none" or int(count) == 0:
            raise FlowError(f"no {check} path is timed at {corner} on {clock}")
        try:
            slacks[key] = float(value)
        except ValueError as exc:
            raise FlowError(f"unparsed slack in {line!r}") from exc
    missing = [key for key in ((c, k, l) for c in CHECKS for k in CORNERS for l in CLOCKS) if key not in slacks]
    if missing:
        raise FlowError(f"no slack for {missing}")
    return slacks


def worst(slacks, check):
    """(worst slack, its corner, its clock) of one check."""
    key = min((key for key in slacks if key[0] == check), key=lambda key: slacks[key])
    return slacks[key], key[1], key[2]


DRT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
ANTENNA = re.compile(r"^\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.?\s*$", re.M)


DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.?\s*$", re.M)


def route_violations(route_log):
    """The detailed router's violations after its last pass, which must have ended (DRT-0198 after the
    last count). The flow routes again after its antenna repair, so the last count is the one kept."""
    counts = list(DRT.finditer(route_log))
    if not counts:
        raise FlowError("the route log holds no violation count (DRT-0199)")
    ends = [m.start() for m in DONE.finditer(route_log)]
    if not ends or ends[-1] < counts[-1].start():
        raise FlowError("the route log does not show the detailed router's end after its last count")
    return int(counts[-1].group(1))


def antenna_violations(route_log):
    """(net violations, pin violations) of the antenna check after the detailed router's last end."""
    ends = [m.start() for m in DONE.finditer(route_log)]
    after = route_log[ends[-1]:] if ends else ""
    found = ANTENNA.findall(after)
    nets = [int(n) for code, n, kind in found if kind == "net"]
    pins = [int(n) for code, n, kind in found if kind == "pin"]
    if not nets or not pins:
        raise FlowError("no antenna check (ANT-0001, ANT-0002) after the detailed router's end")
    return nets[-1], pins[-1]


# ================================================================================================
# Runs
# ================================================================================================
def run_flow(work, cores, timeout):
    """The stock flow in work, with a line as each stage's log appears."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts at FLOW_HOME={flow_home!r}")
    logs = work / "logs" / BASE
    # Not niced: inside CI, beside the loop and blocks benches' niced ngspice runs (a load of 27 on 8
    # cores), the flow at nice 10 had not finished routing after 24 minutes. Its 4 threads and the three
    # whole loops still leave a core.
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"POWCAL_ROOT={ROOT}", f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    # Yosys's abc can hang where TMPDIR is long and TERM dumb
    env = {**os.environ, "TMPDIR": "/tmp"}
    seen = set()
    started = time.monotonic()
    with open(work / "make.log", "w") as out:
        proc = subprocess.Popen(command, cwd=work, stdout=out, stderr=subprocess.STDOUT, env=env)
        while proc.poll() is None:
            if time.monotonic() - started > timeout:
                proc.kill()
                proc.wait()
                raise FlowError(f"the flow ran past {timeout} s; see {work / 'make.log'}")
            for prefix, stage in STAGES.items():
                if prefix not in seen and logs.is_dir() and any(logs.glob(f"{prefix}*.log")):
                    seen.add(prefix)
                    print(f"flow: {stage} started after {time.monotonic() - started:.0f} s", flush=True)
            time.sleep(2)
    if proc.returncode:
        raise FlowError(f"the flow failed (make exit {proc.returncode}); see {work / 'make.log'}")
    print(f"flow: finished after {time.monotonic() - started:.0f} s", flush=True)
    return logs


def run_sta(work, results):
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name} in {results}")
    env = {**os.environ, "POWCAL_ODB": str(odb), "POWCAL_SPEF": str(spef),
           "POWCAL_SDC": str(ROOT / "flow" / "powcal_ctrl.sdc"),
           "PLATFORM_DIR": str(Path(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2"))}
    done = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "sta.tcl")], cwd=work, env=env,
                          capture_output=True, text=True, timeout=600)
    (work / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FlowError(f"the timing script failed (exit {done.returncode}); see {work / 'sta.log'}")
    return parse_sta(done.stdout)


def main():
    parser = argparse.ArgumentParser(description="powcal_ctrl through the stock OpenROAD flow")
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("POWCAL_FLOW_CORES", "4")))
    parser.add_argument("--timeout", type=int, default=3600)
    args = parser.parse_args()
    work = Path(args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "flow").resolve()
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not on PATH", file=sys.stderr)
            return 2
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    try:
        logs = run_flow(work, args.cores, args.timeout)
        slacks = run_sta(work, work / "results" / BASE)
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"no route log at {route_log}")
        route_text = route_log.read_text()
        drt = route_violations(route_text)
        nets, pins = antenna_violations(route_text)
    except (FlowError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for key in sorted(slacks):
        print(f"slack_{key[0]}_{key[1]}_{key[2]}_ns = {slacks[key]:.4f}")
    for check in CHECKS:
        value, corner, clock = worst(slacks, check)
        print(f"{check}_slack_ns = {value:.4f}")
        print(f"  worst {check} at {corner} on {clock}")
    print(f"router violations {drt}, antenna net violations {nets}, antenna pin violations {pins}")
    print(f"route_violations = {drt + nets + pins}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
