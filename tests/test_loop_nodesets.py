"""The runner's thermal nodesets: every npn13G2 below a deck's instances, however deep, and none else."""
from pathlib import Path

import pytest

import run_deck

CASES = Path(__file__).resolve().parent / "cases"
DECK = """nodeset case
Vcc vcc 0 1.5
Xs1 vcc 0 a b c d stage
Xbare c 0 0 0 npn13G2 Nx=1
.if (two == 1)
Xs2 vcc 0 a b e f
+ stage
.endif
Xp a b plain
.control
Xnot a deck line
.endc
.end
"""


def nodesets(text):
    return [line for line in text.split("\n") if line.startswith(".nodeset")]


def test_nested_instances_get_their_thermal_nodes():
    text = run_deck.with_thermal_nodesets(DECK, [(CASES / "nested_npn.spice").read_text()])
    assert nodesets(text) == [".nodeset v(xs1.xcore.xq1.t)=0", ".nodeset v(xs1.xcore.xq2.t)=0",
                              ".nodeset v(xbare.t)=0",
                              ".nodeset v(xs2.xcore.xq1.t)=0", ".nodeset v(xs2.xcore.xq2.t)=0"]


def test_nodesets_stay_inside_the_decks_if_block():
    lines = run_deck.with_thermal_nodesets(DECK, [(CASES / "nested_npn.spice").read_text()]).split("\n")
    start, end = lines.index(".if (two == 1)"), lines.index(".endif")
    inside = [line for line in lines[start:end] if line.startswith(".nodeset")]
    assert inside == [".nodeset v(xs2.xcore.xq1.t)=0", ".nodeset v(xs2.xcore.xq2.t)=0"]
    # the continuation line of Xs2 stays with its instance
    assert lines[lines.index("+ stage") - 1] == "Xs2 vcc 0 a b e f"


def test_a_deck_without_npn_is_unchanged():
    deck = "plain case\nXp a b plain\n.end"
    assert run_deck.with_thermal_nodesets(deck, [(CASES / "nested_npn.spice").read_text()]) == deck


def test_composed_deck_carries_the_nodesets(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.5\n")
    text = run_deck.compose(DECK, header, [CASES / "nested_npn.spice"], {"two": 1})
    assert text.split("\n")[0] == "nodeset case"
    assert len(nodesets(text)) == 5


def test_an_instance_without_a_subcircuit_fails():
    with pytest.raises(RuntimeError):
        run_deck.with_thermal_nodesets("bad case\nXq a=1 b=2\n.end", [])


def test_the_runner_reports_cpu_and_fails_on_a_bad_deck(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    deck = tmp_path / "rc.sp"
    deck.write_text("rc case\nV1 a 0 sin(0 1 1g)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1p 5n\n.endc\n.end\n")
    log = run_deck.run(deck, tmp_path / "good", header, netlist)
    assert "ngspice CPU time (seconds) = " in log
    deck.write_text("bad case\nV1 a 0 1\nX1 a b nosuchcell\n.control\ntran 1p 5n\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        run_deck.run(deck, tmp_path / "bad", header, netlist)


def test_runs_are_niced_but_the_critical_one():
    assert run_deck.command(10) == ["nice", "-n", "10", "ngspice", "-b", "run.sp"]
    assert run_deck.command(0) == ["ngspice", "-b", "run.sp"]
