"""The loop bench's own steps, on made-up runs: the band search, the bias seed and the CPU figures."""
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import measure
import pll
from raw_files import raw_bytes

# band c at vmid: 4.0 GHz - 0.15 GHz per code, 500 MHz/V
VMID_GHZ = [4.0 - 0.15 * code for code in range(16)]


def fake_band(frequencies, runs):
    def ring_band(code, out, nice=None):
        runs.append(code)
        v = np.linspace(0.2, 1.3, 56)
        return {"code": code, "v": v.tolist(), "f": (frequencies[code] * 1e9 + 5e8 * (v - 0.75)).tolist(),
                "cap": [], "i_hold_a": 0.0}
    return ring_band


def test_search_finds_the_band_nearest_vmid(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(pll, "ring_band", fake_band(VMID_GHZ, runs))
    with ThreadPoolExecutor(3) as pool:
        curves, code, vlock = pll.search_band(tmp_path, pool)
    # 3.2 GHz lies between band 5 (3.25 GHz at vmid, 0.65 V) and band 6 (3.1 GHz, 0.95 V)
    assert code == 5
    assert vlock == pytest.approx(0.65, abs=2e-3)
    assert len(runs) <= 7 and len(set(runs)) == len(runs)


def test_search_on_the_stored_curves_simulates_nothing(monkeypatch, tmp_path):
    runs, simulated = [], []
    made = fake_band(VMID_GHZ, runs)
    stored = {code: made(code, tmp_path) for code in range(16)}
    monkeypatch.setattr(pll, "ring_band", fake_band(VMID_GHZ, simulated))
    with ThreadPoolExecutor(3) as pool:
        curves, code, vlock = pll.search_band(tmp_path, pool, stored=stored)
    assert simulated == [] and code == 5 and vlock == pytest.approx(0.65, abs=2e-3)
    assert all(curves[c] is stored[c] for c in curves)
    # a stored set without the band that the search needs fails
    with ThreadPoolExecutor(3) as pool, pytest.raises(KeyError):
        pll.search_band(tmp_path, pool, stored={c: stored[c] for c in range(16) if c != 7})


def test_search_at_the_fastest_band(monkeypatch, tmp_path):
    # every band below 3.2 GHz at vmid: band 0 at 3.15 GHz locks at 0.85 V
    runs = []
    monkeypatch.setattr(pll, "ring_band", fake_band([3.15 - 0.15 * c for c in range(16)], runs))
    with ThreadPoolExecutor(3) as pool:
        _, code, vlock = pll.search_band(tmp_path, pool)
    assert code == 0 and vlock == pytest.approx(0.85, abs=2e-3)


def test_search_fails_without_a_band_or_with_unordered_bands(monkeypatch, tmp_path):
    monkeypatch.setattr(pll, "ring_band", fake_band([2.5 - 0.05 * c for c in range(16)], []))
    with ThreadPoolExecutor(3) as pool, pytest.raises(measure.MeasureError):
        pll.search_band(tmp_path, pool)
    unordered = list(VMID_GHZ)
    unordered[3], unordered[12] = unordered[12], unordered[3]
    monkeypatch.setattr(pll, "ring_band", fake_band(unordered, []))
    with ThreadPoolExecutor(3) as pool, pytest.raises(measure.MeasureError):
        pll.search_band(tmp_path, pool)


def test_seed_nodesets_from_the_bias_operating_point(monkeypatch, tmp_path):
    log = "\n".join(["Doing analysis at TEMP = 27", "en = 1.2", "vdda = 1.5", "vdda#branch = -2.4e-04",
                     "vb_ring = 5.85e-01", "xbias.a = 7.73e-01", "xbias.xq1.t = 2.5e-02", "vmid = 7.5e-01"])
    monkeypatch.setattr(pll.run_deck, "run", lambda *args, **kwargs: log)
    core, behav = pll.core_seed(tmp_path)
    assert core.read_text().split("\n")[:-1] == [".nodeset v(xcore.vb_ring)=0.585", ".nodeset v(xcore.xbias.a)=0.773",
                                                ".nodeset v(xcore.vmid)=0.75"]
    assert behav.read_text().startswith(".nodeset v(vb_ring)=0.585\n.nodeset v(xbias.a)=0.773\n")


def test_seed_without_the_bias_nodes_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pll.run_deck, "run", lambda *args, **kwargs: "vdda = 1.5\nen = 1.2\n")
    with pytest.raises(measure.MeasureError):
        pll.core_seed(tmp_path)


def test_cpu_time_from_the_log():
    log = "Total analysis time (seconds) = 2400\nngspice CPU time (seconds) = 1800.5\n"
    cpu = pll.cpu_time(log, 100000)
    assert cpu["cpu_s"] == pytest.approx(1800.5)
    assert cpu["cpu_ms_per_step"] == pytest.approx(18.005)
    with pytest.raises(measure.MeasureError):
        pll.cpu_time("Total analysis time (seconds) = 2400\n", 100000)


def fake_runs(failures):
    """A run_deck.run that fails while `failures` lasts, writing each failure's log, then succeeds."""
    calls = []

    def run(deck, folder, params=None, extra=(), timeout=0, nice=None, raw=False, progress=None):
        calls.append(list(extra))
        folder.mkdir(parents=True, exist_ok=True)
        if failures:
            (folder / "run.log").write_text(failures.pop(0))
            raise RuntimeError("ngspice failed")
        assert raw
        (folder / "run.raw").write_bytes(raw_bytes(["v(ref)"], [(0.0, 0.1), (1e-12, 0.2)]))
        return "ngspice CPU time (seconds) = 1"
    return run, calls


def test_deck_falls_back_to_the_seed_when_the_operating_point_fails(monkeypatch, tmp_path):
    run, calls = fake_runs(["Error: Transient op failed, timestep too small"])
    monkeypatch.setattr(pll.run_deck, "run", run)
    deck = pll.LoopDeck("benches/loop.sp", ["core"], columns=1, starts=([], ["seed"]))
    deck.run(tmp_path / "a", 0, 0.75, 0, 1e-9, 2e-9)
    assert calls == [["core"], ["core", "seed"]]
    # the seed that converged is tried first from then on
    deck.run(tmp_path / "b", 0, 0.75, 0, 1e-9, 2e-9)
    assert calls[-1] == ["core", "seed"] and len(calls) == 3


def test_deck_does_not_hide_other_failures(monkeypatch, tmp_path):
    run, calls = fake_runs(["doAnalyses: TRAN:  Timestep too small; trouble at 3.2e-07"])
    monkeypatch.setattr(pll.run_deck, "run", run)
    deck = pll.LoopDeck("benches/loop.sp", [], columns=1, starts=([], ["seed"]))
    with pytest.raises(RuntimeError):
        deck.run(tmp_path / "a", 0, 0.75, 0, 1e-9, 2e-9)
    assert len(calls) == 1
    run, calls = fake_runs(["Transient op failed", "Transient op failed"])
    monkeypatch.setattr(pll.run_deck, "run", run)
    with pytest.raises(RuntimeError):
        pll.LoopDeck("benches/loop.sp", [], columns=1, starts=([], ["seed"])).run(tmp_path / "b", 0, 0.75, 0, 1e-9, 2e-9)


def test_trim_takes_the_decks_own_slope(monkeypatch, tmp_path):
    # the core runs at 450 MHz/V where the bench's curve gave 800 MHz/V
    seen = []

    def open_loop(deck, folder, code, v0, nice=None):
        seen.append(v0)
        return 10e-9, 3.2e9 + 4.5e8 * (v0 - 0.55) + 7e7
    monkeypatch.setattr(pll, "open_loop", open_loop)
    v0, locked = pll.trim_start(None, tmp_path, 7, 0.645, 8e8, "t")
    f = 3.2e9 + 4.5e8 * (v0 - 0.55) + 7e7
    assert abs(f - 3.2e9) < 2e-4 * 3.2e9
    assert len(seen) <= 4 and locked == 10e-9
