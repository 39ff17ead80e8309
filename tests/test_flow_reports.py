"""Known answers for the flow bench's report readers (flow/run_flow.py), on excerpts typed into
tests/cases/."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402

STA = (ROOT / "tests/cases/flow_sta.txt").read_text()
ROUTE = (ROOT / "tests/cases/flow_route.txt").read_text()


def test_sta_gives_each_corner_check_and_clock():
    slacks = run_flow.parse_sta(STA)
    assert len(slacks) == 8
    assert slacks[("setup", "slow", "fb")] == 1.2341
    assert slacks[("hold", "fast", "ref_clk")] == 0.0492
    assert run_flow.worst(slacks, "setup") == (1.2341, "slow", "fb")
    assert run_flow.worst(slacks, "hold") == (0.0492, "fast", "ref_clk")


def test_worst_in_both_orders_and_negative():
    lines = STA.replace("slack hold slow fb 0.3529", "slack hold slow fb -0.4000")
    assert run_flow.worst(run_flow.parse_sta(lines), "hold") == (-0.4, "slow", "fb")
    # the same two values, the other way round
    swapped = STA.replace("slack hold fast ref_clk 0.0492", "slack hold fast ref_clk 0.3529") \
                 .replace("slack hold slow fb 0.3529", "slack hold slow fb 0.0492")
    assert run_flow.worst(run_flow.parse_sta(swapped), "hold") == (0.0492, "slow", "fb")


@pytest.mark.parametrize("text", [
    STA.replace("sta done\n", ""),                                                   # script cut short
    STA.replace("slack setup fast fb 2.3030 31", "slack setup fast fb none 0"),      # fb untimed
    STA.replace("slack setup fast fb 2.3030 31", "slack setup fast fb 2.3030 0"),
    STA.replace("slack setup fast fb 2.3030 31\n", ""),                              # a line missing
    STA.replace("slack setup fast fb 2.3030 31", "slack setup fast fb 2,3030 31"),   # garbled
    STA.replace("slack hold fast fb 0.0853 31", "slack hold fast ref_clk 0.0853 31"),  # twice
    "",
])
def test_sta_fails_on_a_missing_or_garbled_report(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_sta(text)


def test_route_keeps_the_last_pass_and_the_last_antenna_check():
    assert run_flow.route_violations(ROUTE) == 0
    assert run_flow.antenna_violations(ROUTE) == (0, 0)
    cut = ROUTE[:ROUTE.index("[INFO DRT-0199]   Number of violations = 1.")]
    assert run_flow.route_violations(cut) == 0
    assert run_flow.antenna_violations(cut) == (2, 3)
    left = ROUTE.replace("Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n[INFO ANT-0002] Found 0",
                         "Number of violations = 7.\n[INFO DRT-0198] Complete detail routing.\n[INFO ANT-0002] Found 0")
    assert run_flow.route_violations(left) == 7


@pytest.mark.parametrize("text", [
    "",
    ROUTE.replace("DRT-0199", "DRT-0000"),                                  # no count
    ROUTE[:ROUTE.rindex("[INFO DRT-0198]")],                                 # the last pass never ended
])
def test_route_fails_without_a_finished_count(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(text)


def test_antenna_fails_without_a_check_after_the_last_pass():
    with pytest.raises(run_flow.FlowError):
        end = ROUTE.rindex("[INFO DRT-0198]")
        run_flow.antenna_violations(ROUTE[:ROUTE.index("\n", end) + 1])
    with pytest.raises(run_flow.FlowError):
        run_flow.antenna_violations("")
