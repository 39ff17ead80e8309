# ------------------------------------------------------------------------------------------------
# test_blocks_logic.py  the blocks bench's logic rows, placements and job pool
# ------------------------------------------------------------------------------------------------
import json
import subprocess
import sys
from pathlib import Path

import pytest

import measure
import pll
from model import fits as modelfits

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from line_fits import line_fits  # noqa: E402

PAIRS = [(a, b) for a in range(5) for b in range(5) if a != b]


def startup(lock, settled, moved=4.2, ready=13.0):
    return {"misses": [], "figures": {"lock_us": lock, "settled_us": settled, "moved_on_us": moved, "ready_us": ready}}


def cases(hops=None, **points):
    out = {f"startup_point{p}": startup(2.9, 3.3) for p in range(5)}
    out.update({name: entry for name, entry in points.items()})
    hops = {pair: 0.5 + 0.05 * k for k, pair in enumerate(PAIRS)} if hops is None else hops
    out["hops"] = {"misses": [], "figures": {"lock_us": 2.9, **{f"hop {a}->{b}": v for (a, b), v in hops.items()}}}
    return out


# ------------------------------------------------------------------------------------------------
# rows from the logic's cases
# ------------------------------------------------------------------------------------------------

def test_search_lock_is_the_later_of_lock_and_settling():
    lines, rows, problems = pll.logic_rows(cases(startup_point1=startup(3.1, 2.8, ready=12.4),
                                                 startup_point3=startup(1.4, 3.7)))
    assert not problems
    assert [value for name, value in rows if name == "search_lock_us"] == [3.3, 3.1, 3.3, 3.7, 3.3]
    assert "search_lock_point_1: locked 3.100 us, ready 12.400 us" in "\n".join(lines)


def test_hop_row_is_the_slowest_in_either_order():
    hops = {pair: 0.4 for pair in PAIRS}
    hops[(3, 0)] = 1.9
    hops[(0, 1)] = 1.2
    for order in (PAIRS, PAIRS[::-1]):
        _, rows, problems = pll.logic_rows(cases(hops={pair: hops[pair] for pair in order}))
        assert not problems and dict(rows)["hop_settle_us"] == 1.9
    lines, _, _ = pll.logic_rows(cases(hops=hops))
    assert "hop_worst: 2.8 -> 1.6 GHz" in lines


def test_unsettled_or_missing_hops_give_no_row():
    hops = {pair: 0.4 for pair in PAIRS}
    hops[(2, 4)] = None
    _, rows, problems = pll.logic_rows(cases(hops=hops))
    assert "hop_settle_us" not in dict(rows) and problems == ["hops: 19 of 20 settled"]
    del hops[(2, 4)]
    _, rows, problems = pll.logic_rows(cases(hops=hops))
    assert "hop_settle_us" not in dict(rows) and problems
    _, rows, problems = pll.logic_rows(cases(hops={}))
    assert "hop_settle_us" not in dict(rows) and problems == ["hops: 0 of 20 settled"]


@pytest.mark.parametrize("entry, why", [
    (startup(None, None, None, None), "never locked"),
    (startup(2.9, None), "not within 100 ppm until the sequencer moved on"),
    (startup(2.9, 3.3, None, 13.0), "the sequencer never moved on"),
])
def test_a_point_that_cannot_be_timed_is_a_problem_without_a_row(entry, why):
    lines, rows, problems = pll.logic_rows(cases(startup_point2=entry))
    assert len([name for name, _ in rows if name == "search_lock_us"]) == 4
    assert problems == [f"point 2: {why}"]
    assert any(line.startswith(f"search_lock_point_2: {why}") for line in lines)


def test_a_point_never_ready_keeps_its_row_and_fails():
    _, rows, problems = pll.logic_rows(cases(startup_point4=startup(2.9, 3.3, ready=None)))
    assert len(rows) == 6 and problems == ["point 4: ready never rose"]


@pytest.mark.parametrize("change", [
    lambda c: c.pop("startup_point3"),
    lambda c: c.pop("hops"),
    lambda c: c["startup_point0"]["figures"].pop("settled_us"),
    lambda c: c["startup_point0"]["figures"].update(lock_us="fast"),
    lambda c: c["startup_point0"]["figures"].update(lock_us=True),
    lambda c: c["startup_point0"]["figures"].update(lock_us=float("nan")),
    lambda c: c["hops"]["figures"].update({"hop 1->2": -0.3}),
    lambda c: c["startup_point1"].pop("figures"),
])
def test_garbled_cases_fail(change):
    garbled = cases()
    change(garbled)
    with pytest.raises(measure.MeasureError):
        pll.logic_rows(garbled)


def test_figures_file_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        pll.read_logic_figures(tmp_path / "absent.json")
    path = tmp_path / "figures.json"
    path.write_text("{not json")
    with pytest.raises(measure.MeasureError):
        pll.read_logic_figures(path)
    path.write_text(json.dumps({"fits": "x"}))
    with pytest.raises(measure.MeasureError):
        pll.read_logic_figures(path)
    path.write_text(json.dumps({"cases": cases()}))
    assert pll.read_logic_figures(path)["hops"]["figures"]["hop 0->1"] == 0.5


def test_logic_run_fails_on_a_failed_or_silent_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(pll.subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 1))
    with pytest.raises(measure.MeasureError, match="exit 1"):
        pll.logic_run(tmp_path)
    monkeypatch.setattr(pll.subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 0))
    with pytest.raises(measure.MeasureError):
        pll.logic_run(tmp_path)

    def late(*a, **k):
        raise subprocess.TimeoutExpired(a, pll.LOGIC_TIMEOUT)
    monkeypatch.setattr(pll.subprocess, "run", late)
    with pytest.raises(measure.MeasureError, match="ran past"):
        pll.logic_run(tmp_path)


# ------------------------------------------------------------------------------------------------
# DR-1 placements
# ------------------------------------------------------------------------------------------------

def test_placements_count_those_outside_the_lock_range(capsys, monkeypatch):
    pll.report_placements(line_fits(top=3.8e9))
    out = capsys.readouterr().out
    assert len([line for line in out.splitlines() if line.startswith("dr1_placement_")]) == 105
    assert "dr1_outside = 0" in out
    monkeypatch.setattr(pll.modelreport, "PLACEMENTS", 3)
    pll.report_placements(line_fits(top=3.8e9, lock_range=[1.2, 1.3]))
    out = capsys.readouterr().out
    assert "dr1_outside = 15" in out and out.count("outside 1.2-1.3 V") == 15


# ------------------------------------------------------------------------------------------------
# job pool
# ------------------------------------------------------------------------------------------------

def test_pool_starts_a_dependent_job_once_its_needs_end():
    ran = []

    def job(name, value):
        return lambda: ran.append(name) or value

    then = [("d", ["a"], lambda results: ran.append("d") or results["a"] * 10)]
    results = modelfits.run_jobs([("a", job("a", 2)), ("b", job("b", 3)), ("c", job("c", 4))], 1, then)
    assert ran == ["a", "d", "b", "c"]
    assert results == {"a": 2, "b": 3, "c": 4, "d": 20}


def test_pool_raises_the_first_failure_and_starts_nothing_after():
    ran = []

    def fail():
        ran.append("b")
        raise measure.MeasureError("b failed")
    with pytest.raises(measure.MeasureError, match="b failed"):
        modelfits.run_jobs([("a", lambda: ran.append("a")), ("b", fail), ("c", lambda: ran.append("c"))], 1)
    assert ran == ["a", "b"]


def test_pool_rejects_unknown_needs_and_repeated_names():
    with pytest.raises(measure.MeasureError):
        modelfits.run_jobs([("a", lambda: 1)], 2, [("d", ["z"], lambda results: 0)])
    with pytest.raises(measure.MeasureError):
        modelfits.run_jobs([("a", lambda: 1), ("a", lambda: 2)], 2)


def test_longest_block_jobs_first():
    names = [name for name, _ in pll.longest_first([(n, None) for n in ("lpf", "pfd0", "cp5", "counter", "window+1")])]
    assert names == ["cp5", "window+1", "counter", "pfd0", "lpf"]
