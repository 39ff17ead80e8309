"""The datasheet's table printer (docs/tables.py) on typed log lines: the lowest bandwidth and margin
marked, hops named, and a missing log or line stopping it."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
import tables  # noqa: E402

MODEL = ("model_{p}_band_{b:02d}: {f} GHz, band {b}, vlock = 0.500 V, Kvco = 700.0 MHz/V (cubic about vlock, residual "
         "1.00 MHz rms), Cin = 500.0 fF, lag = 0.50 ns, Icp = 200.0 uA, delay = 738 ps: bw {bw} MHz, pm {pm} deg, "
         "closed-loop -3 dB 7.000 MHz")


def write(tmp_path, corner, text):
    folder = tmp_path / "blocks" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_model_table_marks_the_lowest_of_each(tmp_path):
    lines = [MODEL.format(p=16, b=14, f="1.6", bw="4.600", pm="58.00"), MODEL.format(p=32, b=5, f="3.2", bw="3.500", pm="61.00")]
    for corner in tables.CORNERS:
        write(tmp_path, corner, "\n".join(lines) + "\n")
    text = tables.model_tables(tmp_path)
    assert "| **3.500** | 61.00 |" in text and "| 4.600 | **58.00** |" in text
    assert "At slow the loop delay is 738 ps." in text


def test_model_table_keeps_a_lock_outside_the_range(tmp_path):
    line = MODEL.format(p=16, b=15, f="1.6", bw="4.196", pm="58.30").replace(
        "vlock = 0.500 V,", "vlock = 0.362 V (outside the lock range (0.37, 0.87) V),")
    for corner in tables.CORNERS:
        write(tmp_path, corner, line + "\n")
    assert "| 0.362 (outside the lock range) |" in tables.model_tables(tmp_path)


def test_slowest_hops_are_named_together(tmp_path):
    hops = [f"hop_{a}_{b}: {fa} -> {fb} GHz, settled {t} us" for a, b, fa, fb, t in
            [(a, b, f"{1.6 + 0.4 * a:.1f}", f"{1.6 + 0.4 * b:.1f}", "0.900" if b == 0 and a in (2, 4) else "0.500")
             for a in range(5) for b in range(5) if a != b]]
    search = [f"search_lock_point_{k}: locked {2.0 + k / 10:.3f} us, ready 12.000 us" for k in range(5)]
    for corner in tables.CORNERS:
        write(tmp_path, corner, "\n".join(hops + search + ["dr1_outside = 0"]) + "\n")
    text = tables.search_tables(tmp_path)
    assert "| typ | 2.4 and 3.2 → 1.6 GHz | 0.90 | 0.50 |" in text
    assert "**2.400** / 12.000" in text


def test_a_missing_log_or_line_stops_it(tmp_path):
    with pytest.raises(tables.Missing):
        tables.model_tables(tmp_path)
    for corner in tables.CORNERS:
        write(tmp_path, corner, "ring_band_00: garbled\n")
    with pytest.raises(tables.Missing):
        tables.ring_tables(tmp_path)
    assert tables.main(["tables.py", str(tmp_path)]) == 1
