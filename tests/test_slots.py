"""The runner's run slots (benches/run_deck.py): one ngspice run a slot, the reserved slots for
critical runs alone, a slot freed when its run ends."""
import pytest

import run_deck


def test_slot_order_reserves_the_last_slots_for_critical_runs():
    assert run_deck.slot_order(8, critical=False) == [0, 1, 2, 3, 4]
    assert run_deck.slot_order(8, critical=True) == [5, 6, 7, 0, 1, 2, 3, 4]


def test_a_small_machine_keeps_a_shared_slot():
    assert run_deck.slot_order(1, critical=False) == [0]
    assert run_deck.slot_order(2, critical=False) == [0]
    assert run_deck.slot_order(2, critical=True) == [1, 0]


def test_slots_run_out_and_come_back(tmp_path):
    held = [run_deck.try_slot(False, count=4, where=tmp_path)]
    assert held[0] is not None
    # four slots, three reserved would leave none shared: one stays shared
    assert run_deck.try_slot(False, count=4, where=tmp_path) is None
    held += [run_deck.try_slot(True, count=4, where=tmp_path) for _ in range(3)]
    assert all(held)
    assert run_deck.try_slot(True, count=4, where=tmp_path) is None
    held.pop(0).close()
    again = run_deck.try_slot(False, count=4, where=tmp_path)
    assert again is not None
    for handle in held + [again]:
        handle.close()


def test_critical_runs_take_shared_slots_when_theirs_are_held(tmp_path):
    held = [run_deck.try_slot(True, count=5, where=tmp_path) for _ in range(5)]
    assert all(held)
    assert run_deck.try_slot(False, count=5, where=tmp_path) is None
    for handle in held:
        handle.close()


def test_slot_count_from_the_environment(monkeypatch):
    monkeypatch.setenv("POWCAL_SLOTS", "3")
    assert run_deck.slot_count() == 3
    monkeypatch.setenv("POWCAL_SLOTS", "-2")
    with pytest.raises(RuntimeError):
        run_deck.slot_count()
    monkeypatch.setenv("POWCAL_SLOTS", "x")
    with pytest.raises(ValueError):
        run_deck.slot_count()
