"""A blocks run's fits stored under its corner with the digests of their sources; a changed source
makes them stale, and a missing or garbled file fails."""
import json
import shutil
from pathlib import Path

import pytest

import measure
from model import store_fits

CASE = Path(__file__).parent / "cases" / "fits_typ.json"
HEADER = "* typ\n.temp 27\n.param vdd=1.5\n"


def a_project(tmp_path):
    """A small tree with the fits' kinds of source, and a run folder holding fits.json and its header."""
    root = tmp_path / "project"
    for name in ("spice/ring.spice", "spice/lpf.spice", "benches/ring_tune.sp", "model/fits.py"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"* {name}\n")
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(CASE, run / "fits.json")
    (run / "header.spice").write_text(HEADER)
    return root, run


def test_fits_stored_under_their_corner(tmp_path):
    root, run = a_project(tmp_path)
    target = store_fits.store(run / "fits.json", tmp_path / "store", root)
    assert target == tmp_path / "store" / "typ.json"
    stored = json.loads(target.read_text())
    assert "blocks --corner typ" in stored["made_by"] and "commit " in stored["made_by"]
    assert set(stored["sources"]) == {"spice/ring.spice", "spice/lpf.spice", "benches/ring_tune.sp",
                                      "model/fits.py", "header"}
    original = json.loads(CASE.read_text())
    assert stored["ring"] == original["ring"] and stored["lpf"] == original["lpf"]
    assert store_fits.changed(stored, HEADER, root=root) == []


def test_a_changed_source_or_header_makes_them_stale(tmp_path):
    root, run = a_project(tmp_path)
    stored = json.loads(store_fits.store(run / "fits.json", tmp_path / "store", root).read_text())
    (root / "spice/lpf.spice").write_text("* lpf, R1 at half width\n")
    assert store_fits.changed(stored, HEADER, root=root) == ["spice/lpf.spice"]
    assert store_fits.changed(stored, HEADER, leave_out=["spice/lpf.spice"], root=root) == []
    assert store_fits.changed(stored, HEADER.replace("1.5", "1.425"), ["spice/lpf.spice"], root) == ["header"]
    (root / "spice/ring.spice").unlink()
    (root / "spice/div2.spice").write_text("* div2\n")
    assert store_fits.changed(stored, HEADER, ["spice/lpf.spice"], root) == ["spice/div2.spice", "spice/ring.spice"]
    assert store_fits.changed({"corner": "typ"}, HEADER, root=root) != []


def test_missing_or_garbled_fits_fail(tmp_path):
    root, run = a_project(tmp_path)
    with pytest.raises(measure.MeasureError):
        store_fits.store(tmp_path / "absent.json", tmp_path / "store", root)
    (run / "fits.json").write_text(json.dumps({"corner": "typ", "ring": {"bands": []}}))
    with pytest.raises(measure.MeasureError):
        store_fits.store(run / "fits.json", tmp_path / "store", root)
    shutil.copy(CASE, run / "fits.json")
    (run / "header.spice").write_text("* slow\n")
    with pytest.raises(measure.MeasureError, match="not corner"):
        store_fits.store(run / "fits.json", tmp_path / "store", root)
    (run / "header.spice").unlink()
    with pytest.raises(measure.MeasureError):
        store_fits.store(run / "fits.json", tmp_path / "store", root)
    assert not (tmp_path / "store" / "typ.json").exists()
