#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# fits_sweep_typ.py  test fit dictionary from one typ ring sweep
# ------------------------------------------------------------------------------------------------
"""Writes tests/cases/fits_sweep_typ.json: the ring's 16 band fits from a `blocks` run at typ
(its ring_fit.json), with the other blocks' values typed in below as a test input. These are not
the model's values: the model takes every block's fit from the corner's own runs.

    python3 tests/cases/fits_sweep_typ.py build/signoff/powcal.sim.blocks/spec/blocks/typ
"""
import json
import sys
from pathlib import Path

# other blocks, typ
PUMP_UNIT_A  = 48e-6 * 1.03      # 48 uA a code, 3 % above at 0.75 V (cp_sweep.sp, typ)
RDSP_CODE8   = 30e3              # slopes of Iup and Idn over 0.6-0.9 V at code 8 (cp_sweep.sp, typ)
RDSN_CODE8   = 27e3
PUMP_TR_S    = 67e-12            # output current's 10-90 % time
PFD          = {"gain": 1.17, "offset_s": -0.22e-12, "reset_s": 141e-12, "window_s": 300e-12}
DIV_DELAY_S  = 0.45e-9           # div2, div2, cml2cmos and the counter's clock to out
LPF          = {"r1": 4.3e3, "c1": 70e-12, "c2": 1.2e-12, "r3": 1.0e3, "c3": 0.1e-12}
RING_LAG_S   = 2.4e-9            # the median of the bands' lags in tests/cases/fits_typ.json


def build(run):
    ring = json.loads(Path(run, "ring_fit.json").read_text())
    bands = [{"code": code, **band, "lag_s": RING_LAG_S} for code, band in enumerate(ring["bands"])]
    codes = {str(c): {"ip": PUMP_UNIT_A * c, "in": PUMP_UNIT_A * c, "rdsp": RDSP_CODE8 * 8 / c,
                      "rdsn": RDSN_CODE8 * 8 / c, "tr": PUMP_TR_S} for c in range(4, 9)}
    return {"generated_by": "python3 tests/cases/fits_sweep_typ.py " + str(run),
            "corner": "typ", "ring": {"bands": bands}, "pump": {"codes": codes, "leak_a": 0.0},
            "pfd": PFD, "div": {"delay_s": DIV_DELAY_S}, "lpf": LPF,
            "vmid": 0.75, "lock_range": [0.4, 1.1], "window": [0.3, 1.2]}


if __name__ == "__main__":
    out = Path(__file__).with_suffix(".json")
    out.write_text(json.dumps(build(sys.argv[1]), indent=1) + "\n")
    print(f"wrote {out}")
