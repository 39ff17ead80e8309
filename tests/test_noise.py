"""The jitter estimate's measurements and algebra (model/noise.py, benches/jitter.py)."""
from pathlib import Path

import fracpll
import numpy as np
import pytest

import jitter
import measure
from model import noise, zdomain

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
F0 = 3.2e9
STEP = 1 / (200 * F0)


# ------------------------------------------------------------------------------------------------
# kick to phase
# ------------------------------------------------------------------------------------------------

def true_h(theta):
    """A made-up ring's sensitivity in rad/C: a sine with a DC term."""
    return 2e13 * np.sin(theta + 0.4) + 3e12


def kicked_runs(kicks, charges, h=true_h):
    """A 3.2 GHz differential tap without and with phase steps h(theta) q at the kick times."""
    t = np.arange(0, kicks[-1] + 2e-9, STEP)
    phase = np.zeros_like(t)
    for tk, q in zip(kicks, charges):
        theta = (2 * np.pi * F0 * tk + phase[np.searchsorted(t, tk)]) % (2 * np.pi)
        phase[t >= tk] += h(theta) * q
    return t, np.sin(2 * np.pi * F0 * t), np.sin(2 * np.pi * F0 * t + phase)


def edges(t, v):
    return np.sort(np.concatenate([measure.crossings(t, v, 0.0, rising) for rising in (True, False)]))


def measured(kicks, charges):
    t, ref, kicked = kicked_runs(kicks, charges)
    return noise.kick_sensitivity(edges(t, ref), edges(t, kicked), measure.crossings(t, kicked, 0.0), kicks,
                                  charges, 1 / F0, 2.5 / F0)


def test_kicks_give_the_known_sensitivity_and_phase():
    kicks = 2e-9 + (4 + 1 / 24) / F0 * np.arange(24)
    charges = np.full(24, 1e-15)
    phases, h = measured(kicks, charges)
    assert h == pytest.approx(true_h(phases), abs=0.01 * 2e13)
    assert np.ptp(phases) > 1.8 * np.pi


def test_a_doubled_charge_or_a_swapped_sign_is_caught():
    kicks = 2e-9 + (4 + 1 / 24) / F0 * np.arange(24)
    phases, h = measured(kicks, np.full(24, 1e-15))

    # the charge read as twice what was injected halves h
    halved = noise.kick_sensitivity(*_edges_for(kicks, np.full(24, 1e-15)), kicks, np.full(24, 2e-15), 1 / F0,
                                    2.5 / F0)[1]
    assert not np.allclose(halved, true_h(phases), atol=0.1 * 2e13)

    # an advance is a positive shift: a sensitivity of the other sign reads negative here
    t, ref, kicked = kicked_runs(kicks, np.full(24, 1e-15), h=lambda theta: -true_h(theta))
    phases2, h2 = noise.kick_sensitivity(edges(t, ref), edges(t, kicked), measure.crossings(t, kicked, 0.0), kicks,
                                         np.full(24, 1e-15), 1 / F0, 2.5 / F0)
    assert h2 == pytest.approx(-true_h(phases2), abs=0.01 * 2e13)
    assert np.corrcoef(h, h2)[0, 1] < -0.95


def _edges_for(kicks, charges):
    t, ref, kicked = kicked_runs(kicks, charges)
    return edges(t, ref), edges(t, kicked), measure.crossings(t, kicked, 0.0)


def test_half_charge_gives_half_phase():
    kicks = 2e-9 + (4 + 1 / 24) / F0 * np.arange(24)
    charges = np.full(24, 1e-15)
    charges[[5, 11, 17, 23]] = 0.5e-15
    phases, h = measured(kicks, charges)
    half = charges < 1e-15
    assert noise.linearity(phases, h, half) == pytest.approx(np.ones(4), abs=0.05)


def test_kicks_without_crossings_fail():
    with pytest.raises(measure.MeasureError):
        noise.kick_sensitivity(np.array([0.0, 1e-9]), np.array([]), np.array([]), [1e-9, 3e-9], [1e-15, 1e-15],
                               1 / F0, 2.5 / F0)


# ------------------------------------------------------------------------------------------------
# cyclostationary sources
# ------------------------------------------------------------------------------------------------

def test_white_source_folds_as_the_mean_of_h_squared():
    f = np.array([1e4, 1e5, 1e6, 1e7])
    h = np.array([1e13, -1e13, 2e13, 0.0])
    spectra = np.full((4, 4), 4e-24)
    expected = np.mean(h ** 2) * 4e-24 / (2 * np.pi * f) ** 2
    assert noise.cyclostationary_psd(f, h, spectra) == pytest.approx(expected, rel=1e-9)


def test_flicker_reaches_the_phase_only_through_the_mean_of_h():
    f = np.array([1e4, 1e5, 1e6, 1e7])
    flicker = 1e-20 / f
    spectra = np.tile(flicker - flicker[-1], (4, 1))
    balanced = noise.cyclostationary_psd(f, np.array([1e13, -1e13, 1e13, -1e13]), spectra)
    offset = noise.cyclostationary_psd(f, np.array([2e13, 0.0, 2e13, 0.0]), spectra)
    assert balanced[0] < 1e-6 * offset[0]
    assert offset[0] == pytest.approx(1e26 * (flicker[0] - flicker[-1]) / (2 * np.pi * 1e4) ** 2, rel=1e-6)


def test_steering_needs_current():
    assert noise.steering([1.0, 3.0], [3.0, 1.0]) == pytest.approx([0.25, 0.75])
    with pytest.raises(measure.MeasureError):
        noise.steering([0.0], [0.0])


# ------------------------------------------------------------------------------------------------
# the loop's shaping and integral against fracpll
# ------------------------------------------------------------------------------------------------

LPF = {"r1": 4.47e3, "c1": 49.6e-12, "c2": 1.40e-12, "r3": 560.0, "c3": 0.11e-12}
CIN, KVCO, ICP, RATIO = 0.37e-12, 576e6, 388e-6, 32


def spectra(f):
    ring = 1e-3 * (1e6 / f) ** 2 * 1e-8 + 1e-2 * (1e6 / f) ** 3 * 1e-9
    loop = np.full(f.shape, 2e-15) + 1e-14 * (1e5 / f)
    return ring, loop


@pytest.mark.parametrize("fref", [800e6])
def test_shaping_and_integral_meet_fracpll_within_5_percent(fref):
    f = noise.band_grid()
    model = zdomain.SampledLoop(ICP, 0.8, LPF, CIN, KVCO, RATIO, fref, 0.0, 0.0)
    ours = noise.integrated_jitter(f, noise.shaped(model.open_loop(f), RATIO, *spectra(f)), F0)

    def impedance(w):
        return fracpll.third_order_impedance(w, LPF["c2"], LPF["r1"], LPF["c1"], LPF["r3"], LPF["c3"] + CIN)
    gain = fracpll.open_loop(2 * np.pi * f, 0.8 * ICP, KVCO, RATIO, impedance)
    ring, loop = spectra(f)
    theirs = fracpll.rms_jitter(f, fracpll.synthesizer_psd(f, gain, RATIO, s_vco=ring, s_inband=loop)["s_out"], F0)
    assert ours == pytest.approx(theirs, rel=0.05)

    # the divide ratio squared on the loop's sources, and the ring's high-pass, both count
    wrong = noise.integrated_jitter(f, noise.shaped(model.open_loop(f), 1, *spectra(f)), F0)
    assert abs(wrong / theirs - 1) > 0.05
    swapped = noise.integrated_jitter(f, noise.shaped(model.open_loop(f), RATIO, ring=spectra(f)[0] * 0,
                                                      loop=spectra(f)[0]), F0)
    assert abs(swapped / theirs - 1) > 0.05


def test_a_flat_density_integrates_to_its_closed_form():
    f = np.linspace(1e4, 1e7, 1001)
    assert noise.integrated_jitter(f, np.full(f.shape, 1e-12), F0) == pytest.approx(
        np.sqrt(1e-12 * (1e7 - 1e4)) / (2 * np.pi * F0), rel=1e-9)


def test_pump_noise_is_referred_through_the_detector_gain():
    density = noise.pump_input_psd(np.array([1e-22]), 0.036, 388e-6, 0.8)
    assert density == pytest.approx(0.036 * 1e-22 / (0.8 * 388e-6 / (2 * np.pi)) ** 2)
    with pytest.raises(measure.MeasureError):
        noise.pump_input_psd(np.array([1e-22]), 0.0, 388e-6, 0.8)


def test_dbc_and_psd_convert_with_a_factor_of_two():
    assert noise.dbc_to_psd(-150.0) == pytest.approx(2e-15)
    assert noise.psd_to_dbc(2e-15) == pytest.approx(-150.0)


# ------------------------------------------------------------------------------------------------
# shares and the worst source, in both orders
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("tails", "loads"), ("loads", "tails")])
def test_shares_put_the_largest_first_in_either_order(order):
    values = {"tails": 3e-12, "loads": 4e-12}
    table, total = noise.shares({name: values[name] for name in order})
    assert list(table) == ["loads", "tails"]
    assert total == pytest.approx(5e-12)
    assert table["loads"][1] == pytest.approx(64.0)
    assert table["tails"][1] == pytest.approx(36.0)


def test_no_sources_fail():
    with pytest.raises(measure.MeasureError):
        noise.shares({})


# ------------------------------------------------------------------------------------------------
# .noise output
# ------------------------------------------------------------------------------------------------

def test_a_noise_output_is_read():
    f, density = measure.read_noise(CASES / "noise_valid.txt")
    assert f[0] == pytest.approx(1e4) and f[-1] == pytest.approx(1e7)
    assert density[0] == pytest.approx(7.5e-7)


@pytest.mark.parametrize("name", ["noise_missing.txt", "noise_garbled.txt", "noise_short_band.txt",
                                  "noise_falling.txt", "noise_zero.txt"])
def test_a_missing_or_garbled_noise_output_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_noise(CASES / name)


# ------------------------------------------------------------------------------------------------
# the ring's devices from its netlist
# ------------------------------------------------------------------------------------------------

def test_the_ring_devices_are_found_by_model_and_connection():
    ring = jitter.Ring(*jitter.ring_cell((ROOT / "spice/ring.spice").read_text()))
    kinds = [kind for _, _, _, kind in ring.devices()]
    assert kinds.count("collector") == 6 and kinds.count("tail") == 3 and kinds.count("load") == 6
    assert kinds.count("channel") == 1 and kinds.count("gate") >= 5
    assert ring.tail_gate == "vbf"


def test_a_split_ring_with_a_filtered_tail_gate_is_found():
    ring = jitter.Ring(*jitter.ring_cell((CASES / "ring_split.spice").read_text()))
    kinds = [kind for _, _, _, kind in ring.devices()]
    assert kinds.count("collector") == 6 and kinds.count("tail") == 3 and kinds.count("gate") == 4
    assert ring.tail_gate == "vbf"
    probe = ring.probe_text()
    assert "vprobe_tail probe_tail vbf dc {dtail}" in probe
    assert "xgp0 gp0 probe_rail0 vssa rhigh w=0.5u l=10u" in probe


def test_a_ring_without_pairs_fails():
    text = (CASES / "ring_split.spice").read_text().replace("npn13G2", "npn13G2x")
    with pytest.raises(measure.MeasureError):
        jitter.Ring(*jitter.ring_cell(text))


# ---------------------------------------------------------------- the runs' point

FITS_TYP = Path(__file__).parent / "cases" / "fits_typ.json"


def swept(fits):
    return [{key: band[key] for key in ("code", "v", "f", "cap", "lag_s")} for band in fits["ring"]["bands"]]


def test_the_runs_point_is_the_fits_lock():
    from model import fits as modelfits
    fits = modelfits.load(FITS_TYP)
    case = jitter.lock_case(fits)
    code, vlock, cin = jitter.lock_point(modelfits.ring_entries(swept(fits), fits["vmid"], tuple(fits["window"])))
    assert (code, vlock) == (case["band"], pytest.approx(case["vlock"], abs=1e-9))
    assert cin == pytest.approx(case["cin"], rel=1e-9)


def test_runs_at_another_point_fail():
    from model import fits as modelfits
    fits = modelfits.load(FITS_TYP)
    case = jitter.lock_case(fits)
    for code, vlock in ((case["band"] + 1, case["vlock"]), (case["band"], case["vlock"] + 0.01)):
        with pytest.raises(measure.MeasureError, match="not the fits'"):
            jitter.estimate(fits, "/nonexistent", {"code": code, "vlock": vlock})


def test_a_sweep_that_cannot_reach_the_point_fails():
    from model import fits as modelfits
    fits = modelfits.load(FITS_TYP)
    slow = [dict(band, f=[value * 0.5 for value in band["f"]]) for band in swept(fits)]
    with pytest.raises(measure.MeasureError, match="locks 3.2 GHz"):
        jitter.lock_point(modelfits.ring_entries(slow, fits["vmid"], tuple(fits["window"])))
