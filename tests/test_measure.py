"""Known answers for benches/measure.py: each tight enough to catch a factor of 2, a swapped edge or
sign; worst-picking functions in both orders; missing or garbled input must fail."""
import numpy as np
import pytest

import measure as m


def sine(f, t_end=20e-9, dt=1e-12, phase=0.0):
    t = np.arange(0, t_end, dt)
    return t, np.sin(2 * np.pi * f * t + phase)


def test_frequency_of_a_known_sine():
    t, v = sine(3.2e9)
    assert m.frequency(t, v) == pytest.approx(3.2e9, rel=1e-4)


def test_crossings_rising_and_falling_are_not_swapped():
    t = np.arange(0, 3e-9, 1e-12)
    v = -np.cos(2 * np.pi * 1e9 * t)
    rise = m.crossings(t, v, 0.0, rising=True)
    fall = m.crossings(t, v, 0.0, rising=False)
    # -cos rises through 0 at 0.25 ns and falls at 0.75 ns
    assert rise[0] == pytest.approx(0.25e-9, abs=2e-12)
    assert fall[0] == pytest.approx(0.75e-9, abs=2e-12)


def test_freq_vs_control_follows_a_known_linear_vco():
    # phase of a VCO with f = 2 GHz + 500 MHz/V * (v - 0.75), v ramping 0.3 -> 1.2 V over 100 ns
    dt = 0.5e-12
    t = np.arange(0, 100e-9, dt)
    v = 0.3 + 0.9 * t / 100e-9
    f = 2e9 + 5e8 * (v - 0.75)
    phase = 2 * np.pi * np.cumsum(f) * dt
    vp, vn = 0.15 * np.sin(phase), -0.15 * np.sin(phase)
    vv, ff = m.freq_vs_control(t, vp, vn, v)
    assert np.allclose(ff, 2e9 + 5e8 * (vv - 0.75), rtol=2e-4)
    assert m.slope_at(vv, ff, 0.75) == pytest.approx(5e8, rel=0.01)
    assert m.lock_voltage(vv, ff, 2.1e9) == pytest.approx(0.95, abs=2e-3)
    lo, hi = m.span_in_window(vv, ff, 0.35, 1.15)
    assert lo == pytest.approx(1.8e9, rel=1e-3) and hi == pytest.approx(2.2e9, rel=1e-3)


def test_negative_tuning_slope_keeps_its_sign():
    v = np.linspace(0.3, 1.2, 50)
    f = 3e9 - 4e8 * v
    assert m.slope_at(v, f, 0.75) == pytest.approx(-4e8, rel=1e-6)


def test_span_needs_the_whole_window():
    v = np.linspace(0.4, 1.2, 20)
    with pytest.raises(m.MeasureError):
        m.span_in_window(v, 1e9 + v * 1e8)


def test_overlap_known_and_both_orders():
    # bands (1.0-2.0) and (1.5-2.2) GHz: both reach 1.5-2.0 = 0.5 of the narrower 0.7 -> 71.4 %
    a, b = (1.0e9, 2.0e9), (1.5e9, 2.2e9)
    assert m.overlap_pct([a, b]) == pytest.approx([100 * 0.5 / 0.7])
    assert m.overlap_pct([b, a]) == pytest.approx([100 * 0.5 / 0.7])
    assert m.overlap_pct([a[::-1], b]) == pytest.approx([100 * 0.5 / 0.7])


def test_overlap_gap_is_negative():
    assert m.overlap_pct([(1e9, 2e9), (2.5e9, 3e9)])[0] == pytest.approx(-100.0)


def test_worst_overlap_does_not_depend_on_order():
    spans = [(3.0e9, 3.6e9), (2.8e9, 3.3e9), (2.75e9, 2.9e9)]
    assert min(m.overlap_pct(spans)) == pytest.approx(min(m.overlap_pct(spans[::-1])))
    assert min(m.overlap_pct(spans)) == pytest.approx(100 * 0.3 / 0.5)


def test_ramp_capacitance_of_a_known_capacitor():
    t = np.linspace(0, 100e-9, 2001)
    v = 0.3 + 0.9 * t / 100e-9
    c = 0.5e-12
    i = c * 0.9 / 100e-9 * np.ones_like(t)
    assert m.ramp_capacitance(t, i, v, 10e-9, 90e-9) == pytest.approx(0.5e-12, rel=1e-6)
    assert m.ramp_capacitance(t, -i, v, 10e-9, 90e-9) == pytest.approx(-0.5e-12, rel=1e-6)


def test_edge_errors_sign_and_value():
    ref = np.arange(10) * 10e-9 + 1e-9
    fb = ref - 30e-12  # divider edge 30 ps early: positive error
    assert np.allclose(m.edge_errors(ref, fb), 30e-12)
    assert np.allclose(m.edge_errors(ref, ref + 30e-12), -30e-12)


def test_lock_phase_error_takes_the_worst_of_the_last_cycles_in_both_orders():
    ref = np.arange(40) * 10e-9
    err = np.full(40, 5e-12)
    err[5] = 900e-12  # outside the last 20: ignored
    err[30] = -40e-12
    err[35] = 20e-12
    assert m.lock_phase_error(ref, ref - err) == pytest.approx(40e-12)
    err2 = err.copy()
    err2[30], err2[35] = 20e-12, -40e-12
    assert m.lock_phase_error(ref, ref - err2) == pytest.approx(40e-12)


def test_unlocked_divider_fails():
    ref = np.arange(30) * 10e-9
    fb = np.arange(15) * 20e-9
    with pytest.raises(m.MeasureError):
        m.lock_phase_error(ref, fb)


def test_settling_time():
    t = np.arange(10.0)
    v = np.array([9, 5, 3, -2, 0.5, 0.1, -0.2, 0.1, 0.0, 0.1])
    assert m.settling_time(t, v, 1.0) == pytest.approx(4.0)
    assert m.settling_time(t, v[::-1], 1.0) is None
    assert m.settling_time(t, np.zeros(10), 1.0) == 0.0


def test_mean_power_known_answer():
    t = np.linspace(0, 1e-6, 1001)
    i_a = np.full_like(t, 4e-3)
    i_d = np.where(t > 0.5e-6, 2e-3, 0.0)
    p = m.mean_power(t, [(1.5, i_a), (1.2, i_d)], 0.6e-6, 1e-6)
    assert p == pytest.approx(1.5 * 4e-3 + 1.2 * 2e-3, rel=1e-9)
    with pytest.raises(m.MeasureError):
        m.mean_power(t, [(1.5, i_a[:-1])], 0.6e-6, 1e-6)
    with pytest.raises(m.MeasureError):
        m.mean_power(t, [(1.5, i_a)], 0.6e-6, 2e-6)


@pytest.mark.parametrize("bad", [[], [1.0], [0.0, np.nan]])
def test_garbled_waveforms_fail(bad):
    with pytest.raises(m.MeasureError):
        m.frequency(np.arange(len(bad), dtype=float), bad)


def test_flat_signal_has_no_frequency():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(m.MeasureError):
        m.frequency(t, np.zeros(100))


def test_read_wrdata_missing_and_ragged(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "absent.txt", 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 2\n1 1 1\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(bad, 2)
    good = tmp_path / "good.txt"
    good.write_text(" 0 1 0 2\n 1 3 1 4\n")
    t, (a, b) = m.read_wrdata(good, 2)
    assert list(a) == [1, 3] and list(b) == [2, 4]


def test_read_wrdata_single_scale_with_names(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1 3 4\n")
    t, (a, b) = m.read_wrdata(path, 2)
    assert list(t) == [0, 1] and list(a) == [1, 3] and list(b) == [2, 4]
    with pytest.raises(m.MeasureError):
        m.read_wrdata(path, 3)


# ---------------------------------------------------------------- swing and tone (ring balance)

def test_swing_reads_peak_to_peak_inside_the_window_only():
    t = np.linspace(0, 10e-9, 10001)
    v = 1.3 + 0.08 * np.sin(2 * np.pi * 3e9 * t) + np.where(t < 2e-9, 0.5, 0.0)
    assert m.swing(t, v, 4e-9, 6e-9) == pytest.approx(0.16, rel=1e-3)
    assert m.swing(t, v, 0, 6e-9) > 0.6


def test_swing_fails_on_an_empty_window():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(m.MeasureError):
        m.swing(t, np.zeros_like(t), 2e-9, 3e-9)


def test_tone_amplitude_picks_its_own_frequency():
    t = np.linspace(0, 6e-9, 6001)
    v = 0.62 + 2.0e-3 * np.sin(2 * np.pi * 3.2e9 * t + 0.4) + 5.0e-3 * np.sin(2 * np.pi * 6.4e9 * t)
    assert m.tone_amplitude(t, v, 3.2e9, 4e-9, 6e-9) == pytest.approx(2.0e-3, rel=0.02)
    assert m.tone_amplitude(t, v, 6.4e9, 4e-9, 6e-9) == pytest.approx(5.0e-3, rel=0.02)


def test_tone_amplitude_ignores_a_constant_and_fails_without_a_whole_period():
    t = np.linspace(0, 6e-9, 6001)
    assert m.tone_amplitude(t, np.full_like(t, 0.62), 3e9, 4e-9, 6e-9) < 1e-9
    with pytest.raises(m.MeasureError):
        m.tone_amplitude(t, np.zeros_like(t), 3e8, 4e-9, 6e-9)
    with pytest.raises(m.MeasureError):
        m.tone_amplitude(t, np.zeros_like(t), 3e9, 4e-9, 7e-9)
