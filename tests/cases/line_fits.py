# ------------------------------------------------------------------------------------------------
# line_fits.py  fit dictionaries with straight-line bands, for the loop's tests
# ------------------------------------------------------------------------------------------------
import copy

BASE = {
    "corner": "test",
    "pump":   {"leak_a": 0.0},
    "pfd":    {"gain": 1.0, "offset_s": 0.0, "reset_s": 140e-12, "window_s": 300e-12},
    "div":    {"delay_s": 400e-12},
    "lpf":    {"r1": 4.3e3, "c1": 70e-12, "c2": 1.2e-12, "r3": 1.0e3, "c3": 0.1e-12},
    "vmid":   0.75, "lock_range": [0.4, 1.1], "window": [0.3, 1.2],
}


def line_fits(top=3.8e9, step=160e6, kv=500e6, cin=1.3e-12, unit_a=48e-6, rds=30e3, tr=67e-12, reach=0.45,
              lag=0.0, **sections):
    """Band c runs at top - c step + kv (v - 0.75), clamped reach volts either side of vmid (the
    window's ends by default), and follows vctrl through `lag` seconds; pump code c gives c unit_a
    each way. Keyword sections replace or update the base's sections."""
    fits = copy.deepcopy(BASE)
    fits["ring"] = {"bands": [{"code": c, "vf0": 0.75, "f0": top - step * c, "kv": kv, "kvv": 0.0, "kvvv": 0.0,
                               "fmin": top - step * c - reach * kv, "fmax": top - step * c + reach * kv,
                               "cin": cin, "lag_s": lag} for c in range(16)]}
    fits["pump"]["codes"] = {str(c): {"ip": unit_a * c, "in": unit_a * c, "rdsp": rds * 8 / c,
                                      "rdsn": rds * 8 / c, "tr": tr} for c in range(4, 9)}
    for key, value in sections.items():
        if isinstance(value, dict) and isinstance(fits.get(key), dict):
            fits[key].update(value)
        else:
            fits[key] = value
    return fits
