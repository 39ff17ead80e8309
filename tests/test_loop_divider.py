# ------------------------------------------------------------------------------------------------
# test_loop_divider.py  the loop bench's divider delay from div_chain and the counter
# ------------------------------------------------------------------------------------------------
import pytest

import measure
import pll

CHAIN_LOG = "ratio = 4.00019\nratio1 = 2.00003\nt_div1_s = 5.956E-11\nt_div2_s = 4.203E-11\nt_c2c_s = 3.149E-10\n"


@pytest.fixture
def benches(monkeypatch):
    def use(log, counter=1.5e-10):
        monkeypatch.setattr(pll.run_deck, "run", lambda *args, **kwargs: log)
        monkeypatch.setattr(pll.modelfits, "counter_delay", lambda out: counter)
    return use


def test_stages_add_up(benches, tmp_path):
    benches(CHAIN_LOG)
    total, stages = pll.chain_and_counter_delay(tmp_path, 0, 0.92)
    assert stages == pytest.approx([5.956e-11, 4.203e-11, 3.149e-10, 1.5e-10])
    assert total == pytest.approx(5.6649e-10)


def test_a_chain_dividing_by_two_fails(benches, tmp_path):
    benches(CHAIN_LOG.replace("ratio = 4.00019", "ratio = 2.00010"))
    with pytest.raises(measure.MeasureError):
        pll.chain_and_counter_delay(tmp_path, 0, 0.92)


def test_a_missing_stage_fails(benches, tmp_path):
    benches(CHAIN_LOG.replace("t_c2c_s = 3.149E-10\n", ""))
    with pytest.raises(measure.MeasureError):
        pll.chain_and_counter_delay(tmp_path, 0, 0.92)
    benches("")
    with pytest.raises(measure.MeasureError):
        pll.chain_and_counter_delay(tmp_path, 0, 0.92)
