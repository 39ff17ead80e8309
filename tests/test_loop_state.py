# ------------------------------------------------------------------------------------------------
# test_loop_state.py  a running loop's state and where the next divider edge falls
# ------------------------------------------------------------------------------------------------
import numpy as np
import pytest

import measure as m
import pll
from raw_files import raw_bytes


def write_state(path, names, rows):
    path.write_bytes(raw_bytes(names, rows))
    return path


# ---------------------------------------------------------------- the state's .ic lines

def test_state_holds_every_node_at_its_last_value(tmp_path):
    names = ["v(vctrl)", "xcore.xring.n1", "xcore.xq1#dt", "i(vdda)", "xcore.xring.xq1.t"]
    rows = [(0.0, 0.70, 1.0, 0.5, -1e-3, 2.0), (1e-12, 0.79, 1.1, 0.6, -2e-3, 3.5)]
    t, vectors = m.read_raw_named(write_state(tmp_path / "s.raw", names, rows))
    assert list(t) == [0.0, 1e-12]
    lines = m.state_lines(vectors, per_line=2)
    text = " ".join(lines)
    assert all(line.startswith(".ic ") for line in lines) and len(lines) == 2
    assert "v(vctrl)=0.79 " in text + " " and "v(xcore.xring.n1)=1.1" in text and "v(xcore.xring.xq1.t)=3.5" in text
    # the model's internal node and the source's current are left to ngspice
    assert "#" not in text and "vdda" not in text


def test_state_without_nodes_or_with_a_bad_value_fails(tmp_path):
    _, vectors = m.read_raw_named(write_state(tmp_path / "a.raw", ["i(vdda)"], [(0.0, 1.0), (1e-12, 1.0)]))
    with pytest.raises(m.MeasureError):
        m.state_lines(vectors)
    _, vectors = m.read_raw_named(write_state(tmp_path / "b.raw", ["v(a)"], [(0.0, 1.0), (1e-12, np.nan)]))
    with pytest.raises(m.MeasureError):
        m.state_lines(vectors)


def test_a_truncated_or_missing_state_fails(tmp_path):
    path = write_state(tmp_path / "s.raw", ["v(a)"], [(0.0, 1.0), (1e-12, 1.1)])
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(m.MeasureError):
        m.read_raw_named(path)
    with pytest.raises(m.MeasureError):
        m.read_raw_named(tmp_path / "absent.raw")


# ---------------------------------------------------------------- next divider edge

def test_next_edge_from_the_last_period():
    edges = [1.0e-9, 11.0e-9, 21.002e-9]
    assert m.next_edge(edges, 28e-9) == pytest.approx(31.004e-9)
    # an edge after the state's time is not one of those before it
    assert m.next_edge(edges + [31.004e-9], 28e-9) == pytest.approx(31.004e-9)
    with pytest.raises(m.MeasureError):
        m.next_edge([21e-9], 28e-9)


def test_state_figures_of_a_made_up_tail(monkeypatch):
    monkeypatch.setattr(pll, "supplies", lambda header=None: (1.5, 1.2))
    # fb every 10.001 ns, ref 4 ps after it, ring at 32 periods a divider period, 1.5 uA into the ring
    dt = 1e-12
    t = np.arange(100e-9, 118e-9, dt)
    fb_edges = 101.0e-9 + np.arange(2) * 10.001e-9
    period = 10.001e-9 / 32

    def logic(edges):
        phase = np.searchsorted(edges, t) - 1
        since = t - edges[np.clip(phase, 0, None)]
        return np.where((phase >= 0) & (since < 5e-9), 1.2, 0.0)

    tap = np.sin(2 * np.pi * (t - fb_edges[0]) / period + 0.2)
    vectors = {"fb": ("voltage", logic(fb_edges)), "ref": ("voltage", logic(fb_edges + 4e-12)),
               "xcore.ro_p": ("voltage", tap / 2), "xcore.ro_n": ("voltage", -tap / 2),
               "vctrl": ("voltage", np.full_like(t, 0.8)), "xcore.vctrl_r": ("voltage", np.full_like(t, 0.8 - 1.5e-6 * 50))}
    figures = pll.state_figures(t, vectors, t[-1])
    assert figures["next_fb"] == pytest.approx(fb_edges[1] + 10.001e-9, abs=1.5e-12)
    assert figures["err"] == pytest.approx(4e-12, abs=0.1e-12)
    assert figures["count"] == 32
    assert figures["pin_a"] == pytest.approx(1.5e-6, rel=1e-3)
    del vectors["xcore.vctrl_r"]
    with pytest.raises(m.MeasureError):
        pll.state_figures(t, vectors, t[-1])
