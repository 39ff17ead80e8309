"""Known answers for the binary raw reader (benches/measure.py read_raw, raw_last_time) and the
runner's progress marks and deck forms (benches/run_deck.py)."""
import re

import pytest

import measure
import run_deck
from raw_files import raw_bytes

ROWS = [(0.0, 0.75, -1e-3), (1e-9, 0.80, -2e-3), (3e-9, 0.70, -4e-3)]


def test_read_raw_gives_the_columns_in_order(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(["v(vctrl)", "i(vdda)"], ROWS))
    t, (vctrl, idda) = measure.read_raw(path, 2)
    assert t.tolist() == [0.0, 1e-9, 3e-9]
    assert vctrl.tolist() == [0.75, 0.80, 0.70]
    assert idda.tolist() == [-1e-3, -2e-3, -4e-3]


@pytest.mark.parametrize("blob", [
    raw_bytes(["v(vctrl)", "i(vdda)"], ROWS)[:-8],                        # the last value cut off
    raw_bytes(["v(vctrl)", "i(vdda)"], ROWS, points=4),                   # fewer points than the header says
    raw_bytes(["v(vctrl)", "i(vdda)"], ROWS, flags="complex"),           # not a transient's real values
    raw_bytes(["v(vctrl)", "i(vdda)"], ROWS).replace(b"Binary:", b"Values:"),
    raw_bytes(["v(vctrl)", "i(vdda)"], ROWS[:1]),                        # a single point
    raw_bytes(["v(vctrl)", "i(vdda)"], [ROWS[0], ROWS[2], ROWS[1]]),     # time running back
    b"",
])
def test_read_raw_fails_on_a_garbled_file(tmp_path, blob):
    path = tmp_path / "run.raw"
    path.write_bytes(blob)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path, 2)


def test_read_raw_fails_on_the_wrong_count_or_no_file(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(["v(vctrl)", "i(vdda)"], ROWS))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path, 3)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "absent.raw", 2)


def test_last_time_of_a_file_being_written(tmp_path):
    path = tmp_path / "run.raw"
    assert measure.raw_last_time(path) is None
    whole = raw_bytes(["v(vctrl)", "i(vdda)"], ROWS, points=0)
    # header only, then one point and a half, then two and a half
    path.write_bytes(whole[:-3 * 24])
    assert measure.raw_last_time(path) is None
    path.write_bytes(whole[:-2 * 24 + 12])
    assert measure.raw_last_time(path) == 0.0
    path.write_bytes(whole[:-24 + 12])
    assert measure.raw_last_time(path) == 1e-9
    path.write_bytes(whole)
    assert measure.raw_last_time(path) == 3e-9


def test_marks_are_the_multiples_passed():
    assert run_deck.progress_marks(305e-9, 100e-9, 0.0) == pytest.approx([100e-9, 200e-9, 300e-9])
    # a step twice as long gives half the marks
    assert run_deck.progress_marks(305e-9, 200e-9, 0.0) == pytest.approx([200e-9])
    assert run_deck.progress_marks(300e-9, 100e-9, 0.0) == pytest.approx([100e-9, 200e-9, 300e-9])


def test_marks_already_printed_are_not_repeated():
    assert run_deck.progress_marks(305e-9, 100e-9, 200e-9) == pytest.approx([300e-9])
    assert run_deck.progress_marks(305e-9, 100e-9, 300e-9) == []
    assert run_deck.progress_marks(None, 100e-9, 0.0) == []


def test_control_block_is_replaced_or_added():
    deck = "title\nv1 a 0 1\n.save v(a)\n.tran 1p 1n\n.end\n"
    assert run_deck.with_control(deck, "tran 1p 1p\n") == "title\nv1 a 0 1\n.save v(a)\n.tran 1p 1n\n.control\ntran 1p 1p\n.endc\n.end\n"
    held = "title\nv1 a 0 1\n.control\nrun\n.endc\n.end\n"
    assert run_deck.with_control(held, "op") == "title\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        run_deck.with_control("title\nv1 a 0 1\n", "op")


def test_raw_runs_need_a_deck_without_control(tmp_path):
    header, netlist, deck = tmp_path / "h.spice", tmp_path / "c.spice", tmp_path / "d.sp"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    deck.write_text("title\nv1 a 0 1\n.control\nrun\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        run_deck.run(deck, tmp_path / "run", str(header), str(netlist), raw=True)
    with pytest.raises(RuntimeError):
        run_deck.run(deck, tmp_path / "run", str(header), str(netlist), progress=100e-9)


@pytest.mark.parametrize("deck", ["benches/loop.sp", "benches/loop_behav.sp"])
def test_loop_decks_run_in_batch(deck):
    from pathlib import Path
    text = (Path(__file__).resolve().parent.parent / deck).read_text()
    assert not re.search(r"(?im)^\.control", text)
    assert ".tran 6.25p {tstop} 0 6.25p" in text and text.count(".save ") == 1
