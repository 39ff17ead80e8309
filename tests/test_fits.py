"""Known answers for the block fits and the fits file's schema (model/fits.py)."""
import copy
import json
from pathlib import Path

import numpy as np
import pytest

import measure
from model import fits

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------------------------
# detector
# ------------------------------------------------------------------------------------------------

def pfd_points(gain=1.17, offset=-0.22e-12, dts=(-20e-12, 0.0, 20e-12)):
    return [{"dt": dt, "net_s": gain * dt + offset, "late_s": 141e-12 + 5 * abs(dt)} for dt in dts]


def test_pfd_fit_recovers_gain_offset_and_reset_in_either_order():
    for points in (pfd_points(), pfd_points()[::-1]):
        fit = fits.pfd_fit(points)
        assert fit["gain"] == pytest.approx(1.17, rel=1e-9)
        assert fit["offset_s"] == pytest.approx(-0.22e-12, rel=1e-6)
        assert fit["reset_s"] == pytest.approx(141e-12)


def test_pfd_fit_rejects_a_swapped_output_and_too_few_points():
    with pytest.raises(measure.MeasureError):
        fits.pfd_fit(pfd_points(gain=-1.17))
    with pytest.raises(measure.MeasureError):
        fits.pfd_fit(pfd_points()[:2])
    with pytest.raises(measure.MeasureError):
        fits.pfd_fit(pfd_points(dts=(0.0, 0.0, 0.0)))


def test_pfd_fit_from_charge_needs_the_pump_current():
    icp = 390e-6
    points = [{"dt": p["dt"], "net_c": p["net_s"] * icp, "late_s": p["late_s"]} for p in pfd_points(gain=1.05)]
    fit = fits.pfd_fit(points, icp)
    assert fit["gain"] == pytest.approx(1.05, rel=1e-9)
    assert fit["offset_s"] == pytest.approx(-0.22e-12, rel=1e-6)
    # the current of half the pump would read twice the gain
    assert fits.pfd_fit(points, icp / 2)["gain"] == pytest.approx(2.1, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        fits.pfd_fit(points)


def test_pfd_fit_of_the_detector_into_the_real_pump():
    # benches/pfd_cp.sp at typ: the pump's own bench holds 392.4 uA at code 8, the detector makes it
    # deliver 360 uA a second of dt into the filter
    points = [{"dt": dt, "net_c": q * 1e-15, "late_s": w * 1e-12}
              for dt, q, w in ((-20e-12, -8.15, 249.8), (0.0, -0.89, 256.1), (20e-12, 6.27, 248.7))]
    fit = fits.pfd_fit(points, 392.4e-6)
    assert fit["gain"] == pytest.approx(0.919, abs=0.005)
    assert fit["offset_s"] == pytest.approx(-2.3e-12, abs=0.2e-12)
    assert fit["reset_s"] == pytest.approx(256.1e-12)


def test_the_detectors_fit_comes_from_the_real_pump(monkeypatch, tmp_path):
    assert fits.PFD_POINT is fits.pfd_cp_point
    calls = []
    monkeypatch.setattr(fits, "PFD_POINT", lambda out, dt: calls.append(dt) or {"dt": dt})
    for name, call in fits.block_jobs(tmp_path):
        if name.startswith("pfd"):
            call()
    assert sorted(calls) == sorted(fits.PFD_DT)


def test_header_value(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.temp 125\n.param vdd=1.425\n.param vdig=1.14\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert fits.header_value("vdig") == pytest.approx(1.14)
    with pytest.raises(measure.MeasureError):
        fits.header_value("vbg")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(measure.MeasureError):
        fits.header_value("vdig")


def window_waves(slip, threshold, cycles=24, period=10e-9):
    """ref and fb square waves (fb's period longer by slip), and inwin low from the first cycle whose
    |dt| exceeds threshold, as the detector sets it about 0.5 ns after its edges."""
    t = np.arange(0, (cycles + 1) * period, 2e-12)
    ref = np.where(((t - 5e-9) % period) < period / 2, 1.2, 0.0) * (t >= 5e-9)
    fb_period = period + slip
    fb = np.where(((t - 5e-9) % fb_period) < fb_period / 2, 1.2, 0.0) * (t >= 5e-9)
    inwin = np.full_like(t, 1.2)
    for k in range(cycles):
        if abs(k * slip) > threshold:
            inwin[t >= 5e-9 + k * period + 0.5e-9] = 0.0
            break
    return t, ref, fb, inwin


@pytest.mark.parametrize("slip", [25e-12, -25e-12])
def test_window_threshold_fb_late_and_early(slip):
    t, ref, fb, inwin = window_waves(slip, 290e-12)
    # in the window up to 275 ps, out of it from 300 ps
    assert fits.window_threshold(t, ref, fb, inwin) == pytest.approx(287.5e-12, abs=2e-12)


def test_window_threshold_fails_when_never_in_or_never_out_or_back_in():
    t, ref, fb, inwin = window_waves(25e-12, 290e-12)
    with pytest.raises(measure.MeasureError):
        fits.window_threshold(t, ref, fb, np.full_like(t, 1.2))
    with pytest.raises(measure.MeasureError):
        fits.window_threshold(t, ref, fb, np.zeros_like(t))
    # high only in the first cycle (the detector's start), then low, then high again further out
    flicker = np.where((t > 15.5e-9) & (t < 95.5e-9), 0.0, 1.2)
    with pytest.raises(measure.MeasureError):
        fits.window_threshold(t, ref, fb, flicker)
    with pytest.raises(measure.MeasureError):
        fits.window_threshold(t, ref, fb, np.where((t > 95.5e-9) & (t < 105.5e-9), 0.0, inwin))


# ------------------------------------------------------------------------------------------------
# pump
# ------------------------------------------------------------------------------------------------

def pump(ip, in_, rds=60e3, tr=80e-12):
    return {"ip": ip, "in": in_, "rdsp": rds, "rdsn": rds, "tr": tr}


def test_pump_codes_scale_the_unmeasured_codes():
    unit = 48e-6
    runs = [(c, pump(unit * c, 0.99 * unit * c, 8 * 50e3 / c), 1e-12) for c in (5, 6, 8)]
    codes = fits.pump_codes(runs)
    assert sorted(codes) == ["4", "5", "6", "7", "8"]
    assert codes["4"]["ip"] == pytest.approx(4 * unit, rel=1e-9)
    assert codes["7"]["in"] == pytest.approx(7 * 0.99 * unit, rel=1e-9)
    assert codes["4"]["rdsp"] == pytest.approx(100e3, rel=1e-9)
    assert codes["8"]["ip"] == pytest.approx(8 * unit)


@pytest.mark.parametrize("order", [1, -1])
def test_pump_codes_catch_swapped_low_bits_in_either_order(order):
    # i0 and i1 swapped: code 5 (0101) gives 6 units, code 6 (0110) gives 5
    unit = 48e-6
    runs = [(5, pump(6 * unit, 6 * unit), 0.0), (6, pump(5 * unit, 5 * unit), 0.0), (8, pump(8 * unit, 8 * unit), 0.0)]
    with pytest.raises(measure.MeasureError):
        fits.pump_codes(runs[::order])


def test_pump_codes_need_two_codes():
    with pytest.raises(measure.MeasureError):
        fits.pump_codes([(8, pump(384e-6, 384e-6), 0.0)])


# ------------------------------------------------------------------------------------------------
# figures and ring
# ------------------------------------------------------------------------------------------------

def test_figures_and_a_missing_one():
    found = fits.figures("ngspice says\nratio = 3.99999\nt_div1_s = 6.527E-11\nnote: x = y\n")
    assert found == {"ratio": 3.99999, "t_div1_s": 6.527e-11}
    with pytest.raises(measure.MeasureError):
        fits.need(found, ["ratio", "t_div2_s"], "div_chain")


def test_ring_entry_holds_the_fit_and_the_curves():
    v = np.linspace(0.25, 1.25, 120)
    band = {"code": 3, "v": v, "f": 2.4e9 + 5e8 * (v - 0.75), "cap": [(0.5, 1.3e-12), (1.0, 1.2e-12)], "lag_s": 2e-9}
    entry = fits.ring_entry(band)
    assert entry["code"] == 3 and entry["kv"] == pytest.approx(5e8, rel=1e-6)
    assert entry["cin"] == pytest.approx(1.25e-12) and entry["lag_s"] == 2e-9
    assert len(entry["v"]) == 120 and entry["cap"][0] == [0.5, 1.3e-12]


# ------------------------------------------------------------------------------------------------
# schema
# ------------------------------------------------------------------------------------------------

def typical():
    return json.loads((CASES / "fits_typ.json").read_text())


def test_the_typical_fits_load():
    loaded = fits.load(CASES / "fits_typ.json")
    assert loaded["corner"] == "typ" and len(loaded["ring"]["bands"]) == 16
    assert 1.0 < loaded["pfd"]["gain"] < 1.4


def test_each_point_gets_a_lock_fit_in_both_bracketing_bands():
    bands, results = synthetic()
    assembled = fits.assemble("typ", bands, results)["ring"]["bands"]
    # band c runs at 3.6 GHz - 0.16 GHz c at vmid: 3.2 GHz lies between bands 2 and 3 (2.8 and 2.0 GHz
    # fall on a band's own vmid frequency, a tie)
    found = {(band["code"], lock["ratio"]): lock for band in assembled for lock in band["lock_fits"]}
    assert {(2, 32), (3, 32), (7, 24), (8, 24), (12, 16), (13, 16)} <= set(found)
    assert sorted(ratio for _, ratio in found) == [16, 16, 20, 20, 24, 24, 28, 28, 32, 32]
    assert found[(3, 32)]["vf0"] == pytest.approx(0.75 + (3.2e9 - 3.12e9) / 5e8, abs=1e-6)
    assert found[(2, 32)]["kv"] == pytest.approx(5e8, rel=1e-6)


def test_refit_rebuilds_the_lock_fits_from_the_curves():
    data = typical()
    for band in data["ring"]["bands"]:
        del band["lock_fits"]
        band["kv"] = 0.0
    refitted = fits.refit_ring(data)
    assert refitted["ring"]["bands"] == fits.load(CASES / "fits_typ.json")["ring"]["bands"]
    assert "lock_fits" not in data["ring"]["bands"][0]


@pytest.mark.parametrize("path", [("pfd",), ("pump", "codes", "7"), ("ring", "bands", 3, "kvv"), ("lpf", "r3"),
                                  ("div", "delay_s"), ("lock_range",), ("ring", "bands", 3, "lock_fits"),
                                  ("ring", "bands", 4, "lock_fits", 0, "kv"), ("ring", "bands", 4, "lock_fits", 0, "span")])
def test_a_missing_key_fails(path, tmp_path):
    data = typical()
    node = data
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    (tmp_path / "fits.json").write_text(json.dumps(data))
    with pytest.raises(measure.MeasureError):
        fits.load(tmp_path / "fits.json")


@pytest.mark.parametrize("path, value", [(("pfd", "gain"), "1.17"), (("pfd", "gain"), -1.17), (("lpf", "c1"), None),
                                         (("pump", "codes", "8", "ip"), True), (("ring", "bands", 0, "code"), 5),
                                         (("ring", "bands", 2, "cap"), [[0.75]]), (("window",), [1.2, 0.3]),
                                         (("ring", "bands", 1, "f"), [1.0, 2.0]),
                                         (("ring", "bands", 4, "lock_fits", 0, "ratio"), 30),
                                         (("ring", "bands", 4, "lock_fits", 0, "vf0"), 0.2),
                                         (("ring", "bands", 4, "lock_fits", 0, "span"), [0.9, 0.6]),
                                         (("ring", "bands", 4, "lock_fits"), {"ratio": 32})])
def test_a_garbled_value_fails(path, value, tmp_path):
    data = typical()
    node = data
    for key in path[:-1]:
        node = node[key]
    node[path[-1]] = value
    (tmp_path / "fits.json").write_text(json.dumps(data))
    with pytest.raises(measure.MeasureError):
        fits.load(tmp_path / "fits.json")


def test_not_json_nor_a_file_fails(tmp_path):
    (tmp_path / "fits.json").write_text('{"corner": "typ", "ring": ')
    with pytest.raises(measure.MeasureError):
        fits.load(tmp_path / "fits.json")
    with pytest.raises(measure.MeasureError):
        fits.load(tmp_path / "none.json")
    (tmp_path / "nan.json").write_text(json.dumps(typical()).replace('"gain": ', '"gain": NaN, "x": ', 1))
    with pytest.raises(measure.MeasureError):
        fits.load(tmp_path / "nan.json")


def test_sixteen_bands_needed():
    data = typical()
    data["ring"]["bands"] = data["ring"]["bands"][:15]
    with pytest.raises(measure.MeasureError):
        fits.check(copy.deepcopy(data))


# ------------------------------------------------------------------------------------------------
# ring lag
# ------------------------------------------------------------------------------------------------

def lagged_ring(lag, kv=5e8):
    """The ring bench's pin voltage and a ring whose frequency follows it through a one-pole lag."""
    from model import ringfit
    t = np.arange(0, ringfit.RAMP_T1, 2e-12)
    pin = ringfit.ramp_voltage(t)
    decay = np.exp(-2e-12 / lag)
    lagged = np.empty_like(pin)
    lagged[0] = pin[0]
    for k in range(1, len(t)):
        lagged[k] = lagged[k - 1] * decay + pin[k] * (1 - decay)
    freq = 2.4e9 + kv * (lagged - 0.75)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * 2e-12)])
    vp = 1.35 + 0.08 * np.sin(2 * np.pi * phase)
    vn = 1.35 - 0.08 * np.sin(2 * np.pi * phase)
    ramp = t >= ringfit.RAMP_START
    v, f = measure.freq_vs_control(t[ramp], vp[ramp], vn[ramp], pin[ramp])
    return t, vp, vn, pin, v, f


@pytest.mark.parametrize("lag", [0.5e-9, 1.2e-9, 2.5e-9])
def test_ring_lag_of_a_known_pole(lag):
    t, vp, vn, pin, v, f = lagged_ring(lag)
    assert fits.ring_lag(t, vp, vn, pin, v, f) == pytest.approx(lag, abs=0.1e-9)


def test_ring_lag_needs_a_step():
    t, vp, vn, pin, v, f = lagged_ring(2e-9)
    with pytest.raises(measure.MeasureError):
        from model import ringfit
        fits.ring_lag(t, vp, vn, np.where(t < ringfit.RAMP_T0, ringfit.VF0, pin), v, f)


@pytest.mark.parametrize("lag", [0.5e-9, 1.2e-9])
def test_static_curve_of_a_lagged_ring(lag):
    """The ring of lagged_ring holds f = 2.4 GHz + 0.5 GHz/V (v - 0.75) at a steady pin: the moved-back
    curve lies on that line, and the ramp's own lies rate x lag (11 or 26 mV) to the right of it."""
    from model import ringfit
    t, vp, vn, pin, v, f = lagged_ring(lag)
    static = fits.static_voltages(t, pin, v, lag)
    want = 0.75 + (np.asarray(f) - 2.4e9) / 5e8
    inside = (static > 0.3) & (static < 1.2)
    assert np.max(np.abs(static[inside] - want[inside])) < 2e-3
    rate = fits.ramp_rate(t, pin)
    assert rate == pytest.approx((ringfit.VHI - ringfit.VLO) / (ringfit.RAMP_T1 - ringfit.RAMP_T0), rel=1e-3)
    assert np.median(np.asarray(v)[inside] - want[inside]) == pytest.approx(rate * lag, rel=0.1)


def test_ramp_rate_needs_the_ramp():
    t = np.linspace(0, 10e-9, 200)
    with pytest.raises(measure.MeasureError):
        fits.ramp_rate(t, np.full_like(t, 0.62))


# ------------------------------------------------------------------------------------------------
# assembling
# ------------------------------------------------------------------------------------------------

def synthetic(div=None):
    v = np.linspace(0.25, 1.25, 60)
    bands = [{"code": c, "v": v, "f": 3.6e9 - 0.16e9 * c + 5e8 * (v - 0.75), "cap": [(0.5, 1.3e-12), (1.0, 1.2e-12)],
              "lag_s": 2.4e-9} for c in range(16)]
    results = {f"cp{c}": (c, pump(48e-6 * c, 48e-6 * c), 1e-12 * c) for c in fits.PUMP_RUNS}
    results.update({"window+1": 290e-12, "window-1": 330e-12, "lpf": {"r1": 4.3e3, "c1": 70e-12, "c2": 1.2e-12,
                    "r3": 1e3, "c3": 0.1e-12}})
    results.update({f"pfd{k}": p for k, p in enumerate(pfd_points())})
    results.update({"div": div} if div else {"div_chain": 310e-12, "counter": 175e-12})
    return bands, results


def test_assemble_a_whole_set_in_both_forms_of_the_divider():
    bands, results = synthetic()
    fit = fits.assemble("typ", bands, results)
    assert fit["div"]["delay_s"] == pytest.approx(485e-12)
    assert fit["pfd"]["window_s"] == pytest.approx(290e-12)
    assert fit["pump"]["leak_a"] == pytest.approx(8e-12)
    assert fit["ring"]["bands"][5]["lag_s"] == pytest.approx(2.4e-9)
    bands, results = synthetic(div=500e-12)
    assert fits.assemble("typ", bands, results)["div"]["delay_s"] == pytest.approx(500e-12)
    results["window+1"], results["window-1"] = results["window-1"], results["window+1"]
    assert fits.assemble("typ", bands, results)["pfd"]["window_s"] == pytest.approx(290e-12)


@pytest.mark.parametrize("name", ["cp6", "window-1", "pfd2", "counter", "lpf"])
def test_assemble_with_a_result_missing_fails(name):
    bands, results = synthetic()
    results[name] = None
    with pytest.raises(measure.MeasureError):
        fits.assemble("typ", bands, results)


def test_refit_centres_the_vmid_fit_on_the_fits_own_vmid():
    data = typical()
    data["vmid"] = 0.62
    refitted = fits.refit_ring(data)
    band = refitted["ring"]["bands"][4]
    assert band["vf0"] == 0.62
    v, f = np.array(band["v"]), np.array(band["f"])
    assert band["f0"] == pytest.approx(np.interp(0.62, v, f), abs=5e6)


# ---------------------------------------------------------------- the ring's balance

def write_nodes(folder, swings, vc_ripple, vctrl_ripple, f=3.0e9):
    t = np.linspace(0, 8e-9, 16001)
    phase = 2 * np.pi * f * t
    columns = [1.3 + swings[k] / 2 * np.sin(phase + k * np.pi / 3) for k in range(6)]
    columns += [0.62 + vc_ripple * np.sin(phase), 0.62 + vctrl_ripple * np.cos(phase),
                1.4 + 0.08 * np.sin(phase), 1.4 - 0.08 * np.sin(phase)]
    np.savetxt(folder / "ring_nodes.txt", np.column_stack([t] + columns))


def test_ring_balance_reads_each_node_and_the_ripple_at_the_ring_frequency(tmp_path):
    write_nodes(tmp_path, [0.20, 0.10, 0.18, 0.18, 0.06, 0.12], 5.5e-3, 2.1e-3)
    balance = fits.read_ring_balance(tmp_path)
    assert balance["f_hz"] == pytest.approx(3.0e9, rel=1e-3)
    assert balance["swing_v"]["p0"] == pytest.approx(0.20, rel=0.01)
    assert balance["swing_v"]["n0"] == pytest.approx(0.10, rel=0.01)
    assert balance["swing_v"]["p2"] == pytest.approx(0.06, rel=0.01)
    assert balance["swing_v"]["n2"] == pytest.approx(0.12, rel=0.01)
    assert balance["vc_ripple_v"] == pytest.approx(5.5e-3, rel=0.02)
    assert balance["vctrl_ripple_v"] == pytest.approx(2.1e-3, rel=0.02)


def test_ring_balance_fails_without_its_waveforms(tmp_path):
    with pytest.raises(measure.MeasureError):
        fits.read_ring_balance(tmp_path)
    (tmp_path / "ring_nodes.txt").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(measure.MeasureError):
        fits.read_ring_balance(tmp_path)
