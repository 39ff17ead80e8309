# ------------------------------------------------------------------------------------------------
# stated_fits.py  corner fits of the flat-gain ring the architecture states
# ------------------------------------------------------------------------------------------------
"""Fit dictionaries for the sizing's tests: straight-line bands with the gain, input and lag that the
architecture states for the re-planned ring (Kvco 355-780 MHz/V, 0.4-0.6 pF, 0.5-1.2 ns), the pump,
detector, divider and filter of tests/cases/fits_typ.json, each corner's filter and delay spread taken
from the corner figures of the CI run of 6239328. These are typed test inputs, not fits of a ring."""
import copy
import json
from pathlib import Path

import numpy as np

BASE = json.loads((Path(__file__).resolve().parent / "fits_typ.json").read_text())
VOLTS = np.linspace(0.25, 1.25, 201)

# corner   ring speed  Kvco    Cin       lag      delay     detector gain  R scale  C scale
CORNERS = {
    "typ":  (1.00,     520e6,  0.50e-12, 0.85e-9, 0.74e-9,  1.008,         1.000,   1.000),
    "slow": (0.90,     355e6,  0.60e-12, 1.20e-9, 1.02e-9,  0.849,         1.119,   1.100),
    "fast": (1.10,     780e6,  0.40e-12, 0.50e-9, 0.54e-9,  0.995,         0.894,   0.900),
}


def stated_fits(corner):
    speed, kvco, cin, lag, delay, gain, r_scale, c_scale = CORNERS[corner]
    fits = copy.deepcopy(BASE)
    fits["corner"] = corner
    fits["generated_by"] = f"tests/cases/stated_fits.py {corner}"
    bands = []
    for code in range(16):
        f = speed * (3.65e9 - 0.135e9 * code) + kvco * (VOLTS - 0.75)
        bands.append({"code": code, "v": VOLTS.tolist(), "f": f.tolist(), "cap": [[0.3, cin], [1.2, cin]],
                      "lag_s": lag})
    fits["ring"]["bands"] = bands
    fits["pfd"]["gain"] = gain
    fits["div"]["delay_s"] = delay - fits["pfd"]["reset_s"]
    for key in ("r1", "r3"):
        fits["lpf"][key] *= r_scale
    for key in ("c1", "c2", "c3"):
        fits["lpf"][key] *= c_scale
    return fits
