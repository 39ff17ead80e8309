# ------------------------------------------------------------------------------------------------
# report.py  hop, search and lock figures of the time-domain model
# ------------------------------------------------------------------------------------------------
import argparse
import copy
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
from model.loop import T_REF, LoopModel
from model.search import RATIOS, TOLERANCE, Sequencer, settled_from, target_hz

STARTUP_CYCLES   = 4000       # reset to ready, with room for retries
HOLD_CYCLES      = 600        # the source point settles before a hop
HOP_CYCLES       = 400        # each hop is followed for 4 us
CLEAN_CYCLES     = 100        # a settle needs 1 us within 100 ppm at the run's end
PLACEMENTS       = 21
PLACEMENT_CYCLES = 1200


def worst(rows):
    """The row with the largest value; a row whose value is None (not settled) is the worst."""
    if not rows:
        raise measure.MeasureError("no rows to take the worst of")
    unsettled = [row for row in rows if row[1] is None]
    return unsettled[0] if unsettled else max(rows, key=lambda row: row[1])


# ------------------------------------------------------------------------------------------------
# start-up: search and lock at the selected point, then ready
# ------------------------------------------------------------------------------------------------

@dataclass
class StartUp:
    seq: object
    lock_s: float = None       # lock declared at the selected point
    search_lock_s: float = None
    ready_s: float = None


def start_up(fits, selected, ring_scale=1.0):
    """Run the sequencer from reset to ready, and time it."""
    model = LoopModel(fits)
    model.ring_scale = ring_scale
    seq = Sequencer(model, selected=selected)
    seq.run(STARTUP_CYCLES, until=lambda s: s.ready or s.state == "PARK")
    return start_up_times(seq)


def start_up_times(seq):
    """Search and lock is complete at the later of the lock at the selected point and the start of the
    cycle from which the ring stays within 100 ppm until the sequencer moves on to another point."""
    run = StartUp(seq, ready_s=len(seq.log) * T_REF if seq.ready else None)
    records = seq.log
    move_on = next((k for k, r in enumerate(records) if r.target != seq.selected), len(records))
    locked = [k for k in range(move_on) if records[k].state == "LOCKED"]
    if not locked:
        return run
    first = locked[-1]
    while first > 0 and records[first - 1].state == "LOCKED":
        first -= 1
    run.lock_s = first * T_REF
    settled = settled_from(records, 0, move_on - 1, target_hz(seq.selected))
    if settled is not None:
        run.search_lock_s = max(first, settled) * T_REF
    return run


# ------------------------------------------------------------------------------------------------
# hops between stored codes
# ------------------------------------------------------------------------------------------------

def hold_settled(seq, cycles=HOLD_CYCLES, clean=20):
    """Keep the sequencer locked until its last `clean` cycles ran within 100 ppm."""
    goal = target_hz(seq.target)
    for _ in range(cycles):
        seq.step()
        recent = seq.log[-clean:]
        if len(recent) == clean and all(abs(r.f_ring - goal) <= TOLERANCE * goal for r in recent):
            return True
    return False


def hop(source_seq, point):
    """Write `point` into a copy of the locked sequencer and time the hop from the write: the settle
    time in seconds (None when the run ends less than CLEAN_CYCLES within 100 ppm), and the copy."""
    seq = copy.deepcopy(source_seq)
    seq.write_point(point)
    seq.step()
    written = len(seq.log)
    seq.run(HOP_CYCLES)
    last = len(seq.log) - 1
    settled = settled_from(seq.log, written, last, target_hz(point))
    if settled is None or settled > last - CLEAN_CYCLES + 1:
        return None, seq
    return (settled - written) * T_REF, seq


# ------------------------------------------------------------------------------------------------
# DR-1: target placements across a band step
# ------------------------------------------------------------------------------------------------

def placement_scales(fits, point):
    """Ring scales that move the point's target over one band step, from the faster bracketing band's
    vmid frequency to the slower one's. A target beyond every band's vmid frequency takes the step
    between the two end bands on its side."""
    goal = target_hz(point)
    f0 = sorted((band["f0"] for band in fits["ring"]["bands"]), reverse=True)
    if len(f0) < 2:
        raise measure.MeasureError("placements need two bands or more")
    above = [f for f in f0 if f >= goal]
    below = [f for f in f0 if f < goal]
    faster, slower = (f0[0], f0[1]) if not above else (f0[-2], f0[-1]) if not below else (above[-1], below[0])
    return np.linspace(goal / faster, goal / slower, PLACEMENTS)


def placement(fits, point, scale):
    """Search and lock at `point` with the ring scaled: (band, lock voltage or None, state)."""
    model = LoopModel(fits)
    model.ring_scale = scale
    seq = Sequencer(model, selected=point)
    seq.run(PLACEMENT_CYCLES, until=lambda s: s.locked or s.state == "PARK")
    if not seq.locked:
        return seq.code, None, seq.state
    vlock = model.bands[seq.code].voltage_for(target_hz(point) / scale, fits["window"])
    return seq.code, vlock, seq.state


# ------------------------------------------------------------------------------------------------
# the blocks bench's model figures
# ------------------------------------------------------------------------------------------------

def _us(value):
    return None if value is None else value * 1e6


def _text(value):
    return "never" if value is None else f"{value * 1e6:.3f} us"


def blocks_figures(fits):
    """The time-domain model's figures at the fits' corner: a list of (name, value) to print as
    `name = value`, and info lines."""
    figures, info = [], []
    corner = fits.get("corner", "?")
    ready_rows, lock_rows, sources = [], [], {}

    # start-ups, each point selected in turn
    for point in range(5):
        run = start_up(fits, point)
        seq = run.seq
        codes = " ".join("-" if c is None else str(c) for c in seq.codes)
        info.append(f"model_startup_{point}: corner {corner}, selected {RATIOS[point] / 10:.1f} GHz, codes {codes}, "
                    f"lock declared {_text(run.lock_s)}, search and lock {_text(run.search_lock_s)}, "
                    f"ready {_text(run.ready_s)}")
        for time, text in seq.events:
            if "timed out" in text or "cal_fail" in text or "loss" in text or "afresh" in text:
                info.append(f"model_startup_{point}: {time * 1e6:.2f} us {text}")
        lock_rows.append((point, _us(run.search_lock_s)))
        ready_rows.append((point, _us(run.ready_s)))
        if run.ready_s is not None:
            sources[point] = seq

    # A point that never completes prints the start-up run's length: it did not complete within it.
    run_us = STARTUP_CYCLES * T_REF * 1e6
    for point, value in lock_rows:
        figures.append(("search_lock_us", run_us if value is None else value))
    for point, value in ready_rows:
        figures.append(("ready_us", run_us if value is None else value))

    # hops between every ordered pair of points
    hop_rows = []
    for source in range(5):
        if source not in sources:
            for point in range(5):
                if point != source:
                    hop_rows.append((f"{source}->{point}", None))
            info.append(f"model_hop: no hop from point {source}: its start-up never became ready")
            continue
        seq = sources[source]
        if not hold_settled(seq):
            info.append(f"model_hop: point {source} did not settle within {HOLD_CYCLES} cycles before its hops")
        for point in range(5):
            if point == source:
                continue
            settle_s, after = hop(seq, point)
            label = f"{RATIOS[source] / 10:.1f}->{RATIOS[point] / 10:.1f} GHz"
            reruns = sum(1 for _, text in after.events[len(seq.events):] if "loss" in text or "afresh" in text)
            info.append(f"model_hop: {label}, band {seq.codes[source]}->{seq.codes[point]}, "
                        f"{'not settled within the run' if settle_s is None else f'settled {settle_s * 1e6:.3f} us'}"
                        f"{f', {reruns} search reruns' if reruns else ''}")
            hop_rows.append((label, _us(settle_s)))
    label, value = worst(hop_rows)
    info.append(f"model_hop_worst: {label}")
    figures.append(("hop_settle_us", HOP_CYCLES * T_REF * 1e6 if value is None else value))

    # DR-1 placements
    misses, low, high = 0, None, None
    lock_range = fits["lock_range"]
    for point in range(5):
        for scale in placement_scales(fits, point):
            band, vlock, state = placement(fits, point, scale)
            if vlock is None or not lock_range[0] <= vlock <= lock_range[1]:
                misses += 1
                info.append(f"model_placement_miss: {RATIOS[point] / 10:.1f} GHz, ring x {scale:.4f}, band {band}, "
                            f"{'no lock voltage in the window' if vlock is None else f'vlock {vlock:.3f} V'} ({state})")
            if vlock is not None:
                low = vlock if low is None else min(low, vlock)
                high = vlock if high is None else max(high, vlock)
    figures.append(("search_window_misses", misses))
    if low is not None:
        figures.append(("search_vlock_low_v", low))
        figures.append(("search_vlock_high_v", high))
    info.append(f"model_placements: {5 * PLACEMENTS} (21 ring scales over one band step at each point), corner {corner}")
    return figures, info


def main():
    parser = argparse.ArgumentParser(description="hop, search and lock figures of the model from a fits.json")
    parser.add_argument("fits")
    args = parser.parse_args()
    try:
        fits = json.loads(Path(args.fits).read_text())
        figures, info = blocks_figures(fits)
    except (OSError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for line in info:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
