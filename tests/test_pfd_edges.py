# ------------------------------------------------------------------------------------------------
# test_pfd_edges.py  lock offset against the reference's edge rate
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

import measure as m
import pfd_edges

SLOPE = 0.35e-15 / 1e-12     # charge per second of phase error


# ---------------------------------------------------------------- lock offset

def test_offset_between_two_runs():
    errors = np.array([-3e-12, 7e-12])
    charges = -SLOPE * (errors - 4e-12)
    assert m.lock_offset(errors, charges) == pytest.approx(4e-12, abs=1e-16)
    assert m.lock_offset(errors[::-1], charges[::-1]) == pytest.approx(4e-12, abs=1e-16)


def test_offset_takes_the_pair_around_zero():
    # a third run far out on a bent curve must not pull the zero
    errors = np.array([-60e-12, -8e-12, 2e-12])
    charges = np.array([40e-15, 1.4e-15, -2.1e-15])
    assert m.lock_offset(errors, charges) == pytest.approx(-4e-12, abs=1e-15)


def test_offset_of_a_run_at_zero_charge():
    assert m.lock_offset([-5e-12, 1e-12], [0.0, -2e-15]) == pytest.approx(-5e-12)


@pytest.mark.parametrize("errors, charges", [
    ([1e-12, 6e-12], [1e-15, 3e-15]),            # charge rises with the error: swapped sign
    ([1e-12, 6e-12], [2e-15, 0.5e-15]),          # both on one side of zero
    ([1e-12], [0.0]),                            # one run
    ([1e-12, 1e-12], [1e-15, -1e-15]),           # the same error twice
    ([1e-12, np.nan], [1e-15, -1e-15]),
    ([1e-12, 6e-12], [1e-15]),
])
def test_offset_rejects_what_it_cannot_judge(errors, charges):
    with pytest.raises(m.MeasureError):
        m.lock_offset(errors, charges)


# ---------------------------------------------------------------- edge time

def ramp(t, mid, edge, high=1.2):
    """A linear edge whose 20-80 % time is `edge`, its mid-point at `mid`."""
    full = edge / 0.6
    return high * np.clip((t - mid) / full + 0.5, 0, 1)


def test_edge_time_of_known_ramps():
    t = np.arange(0, 4e-9, 0.5e-12)
    for edge in (50e-12, 400e-12):
        v = ramp(t, 2e-9, edge)
        assert m.edge_time(t, v, 0.24, 0.96, 1e-9) == pytest.approx(edge, rel=1e-3)


def test_edge_time_without_an_edge_fails():
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(m.MeasureError):
        m.edge_time(t, np.zeros_like(t), 0.24, 0.96, 0.0)
    with pytest.raises(m.MeasureError):
        m.edge_time(t, 0.5 * ramp(t, 2e-9, 50e-12), 0.24, 0.96, 0.0)


# ---------------------------------------------------------------- one run's log and waveforms

LOG = "q_net               =   {q:.6e} from=  8.00000e-09 to=  1.80000e-08\n"


def write_run(folder, err=-12e-12, q_deck=None):
    """ref at 13 ns with a 200 ps edge, fb `err` before it with a 30 ps edge, up and dn from them."""
    t = np.linspace(7e-9, 18e-9, 22001)
    ref, fb = ramp(t, 13e-9, 200e-12), ramp(t, 13e-9 - err, 30e-12)
    start = 13e-9 + min(0.0, -err)
    up = ramp(t, start + 1e-12, 5e-12) - ramp(t, start + 260e-12 + max(0.0, -err), 5e-12)
    dn = ramp(t, start + 1e-12, 5e-12) - ramp(t, start + 260e-12 + max(0.0, err), 5e-12)
    i = 400e-6 * (up - dn) / 1.2
    np.savetxt(folder / "pfd_edges.txt", np.column_stack([t, i, ref, fb, up, dn]))
    q = m.charge(t, i, 8e-9, 18e-9) if q_deck is None else q_deck
    return LOG.format(q=q)


@pytest.mark.parametrize("err", [-12e-12, 12e-12])
def test_read_run_gives_error_charge_and_edges(tmp_path, err):
    run = pfd_edges.read_run(write_run(tmp_path, err), tmp_path / "pfd_edges.txt", 1.2)
    assert run["err"] == pytest.approx(err, abs=0.2e-12)
    assert run["q"] == pytest.approx(-400e-6 * err, rel=0.02)
    assert run["up_w"] - run["dn_w"] == pytest.approx(-err, abs=0.2e-12)
    assert run["ref_edge"] == pytest.approx(200e-12, rel=0.01)
    assert run["fb_edge"] == pytest.approx(30e-12, rel=0.01)


def test_read_run_rejects_a_log_that_disagrees(tmp_path):
    log = write_run(tmp_path, q_deck=-5e-15)
    with pytest.raises(m.MeasureError):
        pfd_edges.read_run(log, tmp_path / "pfd_edges.txt", 1.2)


@pytest.mark.parametrize("log", ["", "q_net = 1e-15 from= 8e-9\n", "q_net = abc from= 8e-9 to= 1.8e-8\n"])
def test_read_run_rejects_a_missing_or_garbled_log(tmp_path, log):
    write_run(tmp_path)
    with pytest.raises(m.MeasureError):
        pfd_edges.read_run(log, tmp_path / "pfd_edges.txt", 1.2)


def test_read_run_without_waveforms_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        pfd_edges.read_run(LOG.format(q=0.0), tmp_path / "pfd_edges.txt", 1.2)
