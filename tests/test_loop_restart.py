"""Known answers for the counter restart in the cycle-stepped loop (model/loop.py)."""
import sys
from pathlib import Path

import pytest

from model.loop import T_REF, LoopModel

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from line_fits import line_fits  # noqa: E402

F_BAND4 = 3.16e9      # band 4 at vmid, held there by the preset
DELAY = 400e-12       # line_fits' divider delay


def held_then_released(start_phase, held_cycles):
    """The fb edges of each cycle: held_cycles with the restart, then two released, at /8."""
    model = LoopModel(line_fits())
    model.phase = start_phase
    edges = []
    for k in range(held_cycles + 2):
        result = model.cycle(band=4, n=4, pump_code=8, cpen=False, preset=True, restart=k < held_cycles)
        edges.append(result.fb_edges)
    return edges


@pytest.mark.parametrize("start_phase, first_edge", [
    # two held cycles are 63.2 ring turns: the prescaler stands 3.2 turns into its period at the
    # release, so the counter turns over 0.8 turns later
    (0.0, 0.8 / F_BAND4 + DELAY),
    # 0.2 turns into its period: 3.8 turns to the prescaler's edge
    (1.0, 3.8 / F_BAND4 + DELAY),
])
def test_released_counter_turns_over_on_the_next_prescaler_edge(start_phase, first_edge):
    edges = held_then_released(start_phase, 2)
    assert edges[0] == [] and edges[1] == []
    assert len(edges[2]) == 1 and edges[2][0] == pytest.approx(first_edge, abs=1e-13)
    # then every 32 ring turns
    assert edges[3][0] + T_REF - edges[2][0] == pytest.approx(32 / F_BAND4, abs=1e-13)


def test_one_held_cycle_moves_the_release_phase():
    # 31.6 turns held: 3.6 turns into the prescaler's period, 0.4 turns to its edge
    edges = held_then_released(0.0, 1)
    assert edges[0] == []
    assert edges[1][0] == pytest.approx(0.4 / F_BAND4 + DELAY, abs=1e-13)


def test_a_free_counter_keeps_its_phase():
    # without a restart the count runs on from 31 turns: the edge comes one turn in
    model = LoopModel(line_fits())
    model.phase = 31.0
    result = model.cycle(band=4, n=4, pump_code=8, cpen=False, preset=True)
    assert result.fb_edges[0] == pytest.approx(1.0 / F_BAND4 + DELAY, abs=1e-13)
