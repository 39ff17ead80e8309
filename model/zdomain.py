# ------------------------------------------------------------------------------------------------
# zdomain.py  sampled loop gain, bandwidth and phase margin
# ------------------------------------------------------------------------------------------------
"""The charge-pump loop as a sampled system, one reference period T a sample.

The detector turns the phase error e (reference edge minus divider edge, in seconds) into a pump
charge q = -g Icp e, delivered as an impulse at the reference edge: the pulse (tens of ps) is short
against T. The filter turns that charge into vctrl through its impedance

    Z(s) = (1 + s R1 C1) / (s D(s)),
    D(s) = C2 (1 + s R1 C1)(1 + s R3 C3) + C1 (1 + s R3 C3) + C3 (1 + s R1 C1),

with C3 the filter's own plus the ring's input Cin at the lock voltage. The ring's frequency follows
vctrl through its varactor nodes' lag tau_v, and moves the divider edge by Kvco / (N fref) seconds per
volt-second, so the continuous loop gain from a charge impulse to the divider edge's time, per second
of error, is

    G(s) = K (1 + s R1 C1) / (s^2 D(s) (1 + s tau_v)),   K = g Icp Kvco / (N fref).

The divider chain and the detector's reset delay the effect by tau, so the loop gain of the sampled
loop is the modified z-transform of G: the impulse response g(t) read at t = nT - tau, n >= 1,

    L(z) = sum over n of g(nT - tau) z^-n.

With G split into A/s^2 + B/s + sum r_i/(s - p_i) and tau = mT + d (0 <= d < T):

    A/s^2      ->  A z^-1 ((T - d) + d z^-1) / (1 - z^-1)^2
    B/s        ->  B z^-1 / (1 - z^-1)
    r/(s - p)  ->  r e^(p (T - d)) z^-1 / (1 - e^(pT) z^-1)

each times z^-m. L(z) is kept as one ratio of polynomials in z^-1, which gives both the frequency
response (z = e^(j w T)) and the per-cycle response to a phase step.
"""
import numpy as np
from scipy.signal import lfilter

import measure


# ------------------------------------------------------------------------------------------------
# polynomials, in ascending powers
# ------------------------------------------------------------------------------------------------

def _add(a, b):
    out = np.zeros(max(len(a), len(b)), dtype=complex)
    out[:len(a)] += a
    out[:len(b)] += b
    return out


def _mul(a, b):
    return np.convolve(np.asarray(a, complex), np.asarray(b, complex))


def _value(poly, x):
    return np.polynomial.polynomial.polyval(x, poly)


# ------------------------------------------------------------------------------------------------
# filter
# ------------------------------------------------------------------------------------------------

def filter_denominator(lpf, cin):
    """D(s) in ascending powers of s, for the filter's values and the ring's input capacitance."""
    r1, c1, c2, r3 = lpf["r1"], lpf["c1"], lpf["c2"], lpf["r3"]
    c3 = lpf["c3"] + cin
    zero = np.array([1.0, r1 * c1])
    pole3 = np.array([1.0, r3 * c3])
    return np.real(_add(_add(c2 * _mul(zero, pole3), c1 * pole3), c3 * zero))


def impedance(lpf, cin, f):
    """vctrl per ampere into the filter's input at frequency f (Hz): Z(j 2 pi f)."""
    s = 2j * np.pi * np.asarray(f, float)
    return (1 + s * lpf["r1"] * lpf["c1"]) / (s * _value(filter_denominator(lpf, cin), s))


# ------------------------------------------------------------------------------------------------
# sampled loop
# ------------------------------------------------------------------------------------------------

class SampledLoop:
    """The loop at one operating point, band and lock voltage."""

    def __init__(self, icp, pfd_gain, lpf, cin, kvco, ratio, fref, delay, lag=0.0, points=4000):
        for name, value in (("icp", icp), ("pfd_gain", pfd_gain), ("kvco", kvco), ("ratio", ratio),
                            ("fref", fref)):
            if not np.isfinite(value) or value <= 0:
                raise measure.MeasureError(f"the loop needs a positive {name}, got {value!r}")
        if not np.isfinite(delay) or delay < 0:
            raise measure.MeasureError(f"the loop's delay must be zero or more, got {delay!r}")
        if not np.isfinite(cin) or cin < 0:
            raise measure.MeasureError(f"the ring's input capacitance must be zero or more, got {cin!r}")
        if not np.isfinite(lag) or lag < 0:
            raise measure.MeasureError(f"the ring's lag must be zero or more, got {lag!r}")
        self.period = 1.0 / fref
        self.delay = delay
        self.gain = pfd_gain * icp * kvco / (ratio * fref)
        self.tau_zero = lpf["r1"] * lpf["c1"]
        self.denominator = np.real(_mul(filter_denominator(lpf, cin), [1.0, lag]))
        self.num, self.den = self._z_ratio()
        self.points = points
        self._crossover = None

    # continuous gain G(s) = K (1 + s tau_zero) / (s^2 D(s) (1 + s tau_v))
    def continuous(self, f):
        s = 2j * np.pi * np.asarray(f, float)
        return self.gain * (1 + s * self.tau_zero) / (s ** 2 * _value(self.denominator, s))

    def partial_fractions(self):
        """(A, B, [(r_i, p_i)]) of G(s) = A/s^2 + B/s + sum r_i / (s - p_i); here D stands for
        D(s) (1 + s tau_v)."""
        d = np.trim_zeros(self.denominator, "b")
        if len(d) == 0 or d[0] <= 0:
            raise measure.MeasureError("the filter holds no capacitance at DC")
        d = np.append(d, 0.0) if len(d) == 1 else d
        d_prime = np.polynomial.polynomial.polyder(d)
        a = self.gain / d[0]
        b = self.gain * (self.tau_zero * d[0] - d[1]) / d[0] ** 2
        poles = np.polynomial.polynomial.polyroots(np.trim_zeros(d, "b")) if np.any(d[1:]) else []
        for i in range(len(poles)):
            for j in range(i):
                if abs(poles[i] - poles[j]) < 1e-6 * abs(poles[i]):
                    raise measure.MeasureError("the filter has a repeated pole")
        residues = [(self.gain * (1 + p * self.tau_zero) / (p ** 2 * _value(d_prime, p)), p) for p in poles]
        return a, b, residues

    def _z_ratio(self):
        """L(z) as (numerator, denominator) in ascending powers of z^-1."""
        period = self.period
        m = int(np.floor(self.delay / period))
        d = self.delay - m * period
        a, b, residues = self.partial_fractions()

        # double pole at zero, over one (1 - z^-1)^2 so that no pole at z = 1 is carried twice
        terms = [(_add(a * np.array([0, period - d, d]), b * np.array([0, 1.0, -1.0])), _mul([1, -1], [1, -1]))]

        # filter poles
        for r, p in residues:
            terms.append((r * np.exp(p * (period - d)) * np.array([0, 1.0]), np.array([1, -np.exp(p * period)])))

        num, den = np.zeros(1, complex), np.ones(1, complex)
        for tn, td in terms:
            num = _add(_mul(num, td), _mul(tn, den))
            den = _mul(den, td)
        num = _mul(num, np.eye(m + 1)[m])
        return np.real_if_close(num, tol=1e6).real, np.real_if_close(den, tol=1e6).real

    def open_loop(self, f):
        """L(e^(j 2 pi f T))."""
        zinv = np.exp(-2j * np.pi * np.asarray(f, float) * self.period)
        return _value(self.num, zinv) / _value(self.den, zinv)

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)

    # figures
    def _grid(self):
        return np.logspace(np.log10(self.period ** -1 * 1e-5), np.log10(0.5 / self.period), self.points)[:-1]

    def unity_gain(self):
        """The lowest frequency at which |L| falls through 1 (Hz)."""
        if self._crossover is None:
            self._crossover = self._unity_gain()
        return self._crossover

    def _unity_gain(self):
        f = self._grid()
        magnitude = np.abs(self.open_loop(f))
        if magnitude[0] <= 1:
            raise measure.MeasureError("the loop gain is below one at the lowest frequency")
        below = np.nonzero(magnitude < 1)[0]
        if len(below) == 0:
            raise measure.MeasureError("the loop gain stays above one up to half the reference frequency")
        k = below[0]
        return _bisect(lambda x: np.abs(self.open_loop(x)) - 1, f[k - 1], f[k])

    def phase(self, f):
        """Phase of L in degrees, unwrapped from -180 at the lowest frequency up to f."""
        grid = self._grid()
        grid = np.append(grid[grid < f], f)
        angle = np.unwrap(np.angle(self.open_loop(grid)))
        # the double integrator sets -180 degrees at low frequency
        angle += 2 * np.pi * np.round((-np.pi - angle[0]) / (2 * np.pi))
        return float(np.degrees(angle[-1]))

    def phase_margin(self):
        return 180.0 + self.phase(self.unity_gain())

    def closed_loop_bandwidth(self):
        """The lowest frequency at which |L / (1 + L)| falls through 1/sqrt(2) (Hz)."""
        f = self._grid()
        magnitude = np.abs(self.closed_loop(f))
        below = np.nonzero(magnitude < 2 ** -0.5)[0]
        if len(below) == 0 or below[0] == 0:
            raise measure.MeasureError("no -3 dB point of the closed loop below half the reference frequency")
        k = below[0]
        return _bisect(lambda x: np.abs(self.closed_loop(x)) - 2 ** -0.5, f[k - 1], f[k])

    def phase_step(self, step_s, cycles):
        """Per-cycle phase error (reference minus divider, s) of the linear sampled loop after a start
        with error step_s: e_k = step_s - (l * e)_k, e_0 = step_s."""
        if cycles < 1:
            raise measure.MeasureError("a step response needs one or more cycles")
        impulse = np.zeros(cycles)
        impulse[0] = 1.0
        response = _filter(self.num, self.den, impulse)
        error = np.zeros(cycles)
        for k in range(cycles):
            error[k] = step_s - np.dot(response[1:k + 1], error[k - 1::-1][:k]) if k else step_s
        return error

    def frequency_step(self, relative, cycles):
        """Per-cycle relative frequency error of the ring after it starts `relative` off its target
        with the loop in phase: the divider edge drifts relative T a cycle, e = r / (1 + L)."""
        if cycles < 2:
            raise measure.MeasureError("a frequency step response needs two or more cycles")
        drift = relative * self.period * np.arange(cycles)
        closed = _add(self.den, self.num).real
        error = lfilter(self.den, closed, drift)
        return np.diff(error, prepend=0.0) / self.period


def _filter(num, den, signal):
    """Output of num/den (ascending powers of z^-1) driven by signal."""
    num, den = np.asarray(num, float) / den[0], np.asarray(den, float) / den[0]
    out = np.zeros(len(signal))
    for k in range(len(signal)):
        acc = sum(num[j] * signal[k - j] for j in range(min(len(num), k + 1)))
        acc -= sum(den[j] * out[k - j] for j in range(1, min(len(den), k + 1)))
        out[k] = acc
    return out


def _bisect(func, lo, hi, iterations=50):
    flo = func(lo)
    if flo * func(hi) > 0:
        raise measure.MeasureError("no sign change to refine")
    for _ in range(iterations):
        mid = 0.5 * (lo + hi)
        fmid = func(mid)
        if flo * fmid <= 0:
            hi = mid
        else:
            lo, flo = mid, fmid
    return 0.5 * (lo + hi)


# ------------------------------------------------------------------------------------------------
# operating points
# ------------------------------------------------------------------------------------------------

FREF = 100e6
POINTS = ((16, 4), (20, 5), (24, 6), (28, 7), (32, 8))     # divide ratio, pump code


def band_frequency(band, v):
    """The band's polynomial at v, without the clamp to its span."""
    dv = np.asarray(v, float) - band["vf0"]
    return band["f0"] + band["kv"] * dv + band["kvv"] * dv ** 2 + band["kvvv"] * dv ** 3


def band_kvco(band, v):
    dv = v - band["vf0"]
    return band["kv"] + 2 * band["kvv"] * dv + 3 * band["kvvv"] * dv ** 2


def band_lock_voltage(band, target, window):
    """The voltage inside window at which the band's polynomial reaches target, nearest vmid; None if
    it does not."""
    roots = np.roots([band["kvvv"], band["kvv"], band["kv"], band["f0"] - target])
    found = [float(r.real) + band["vf0"] for r in roots if abs(r.imag) < 1e-9 * max(1.0, abs(r.real))]
    found = [v for v in found if window[0] <= v <= window[1]]
    return min(found, key=lambda v: abs(v - band["vf0"])) if found else None


def bracketing_bands(bands, target):
    """The bands whose frequencies at vmid lie nearest above and below target: the two that the search
    can keep. One band where target lies outside them all."""
    above = [b for b in bands if b["f0"] >= target]
    below = [b for b in bands if b["f0"] < target]
    picked = []
    if above:
        picked.append(min(above, key=lambda b: b["f0"]))
    if below:
        picked.append(max(below, key=lambda b: b["f0"]))
    return picked


def pump_current(pump, v):
    """Mean of the source and sink currents at the output voltage v."""
    source = pump["ip"] + (0.75 - v) / pump["rdsp"]
    sink = pump["in"] + (v - 0.75) / pump["rdsn"]
    return 0.5 * (source + sink)


def ring_capacitance(band, v):
    volts, caps = zip(*band["cap"])
    return float(np.interp(v, volts, caps))


def lock_fit(band, ratio):
    """The band's cubic about the lock voltage of the point of this divide ratio, or else its cubic
    about vmid, with 'fit' naming which."""
    for fit in band.get("lock_fits", []):
        if fit["ratio"] == ratio:
            return {**band, **fit, "fit": "lock"}
    return {**band, "fit": "vmid"}


def point_case(fits, ratio, code, band):
    """The loop of one point in one band: a dict of what went in and the figures (Hz, degrees).
    'vlock' is None, and there are no figures, when the band cannot reach the point in the window."""
    target = ratio * FREF
    curve = lock_fit(band, ratio)
    case = {"ratio": ratio, "code": code, "band": band["code"], "target": target, "fit": curve["fit"],
            "fit_rms_hz": curve["fit_rms_hz"]}
    vlock = band_lock_voltage(curve, target, fits["window"])
    case["vlock"] = vlock
    if vlock is None:
        return case
    pump = fits["pump"]["codes"][str(code)]
    case.update(kvco=band_kvco(curve, vlock), cin=ring_capacitance(band, vlock), icp=pump_current(pump, vlock),
                delay=fits["div"]["delay_s"] + fits["pfd"]["reset_s"], lag=band["lag_s"])
    try:
        loop = SampledLoop(case["icp"], fits["pfd"]["gain"], fits["lpf"], case["cin"], case["kvco"], ratio, FREF,
                           case["delay"], case["lag"])
        case.update(bw=loop.unity_gain(), pm=loop.phase_margin(), cl_bw=loop.closed_loop_bandwidth(), loop=loop)
    except measure.MeasureError as exc:
        raise measure.MeasureError(f"{target / 1e9:.1f} GHz in band {band['code']} at {vlock:.3f} V: {exc}") from exc
    return case


def point_cases(fits):
    """Every point in each band that brackets it."""
    bands = fits["ring"]["bands"]
    cases = []
    for ratio, code in POINTS:
        for band in bracketing_bands(bands, ratio * FREF):
            cases.append(point_case(fits, ratio, code, band))
    return cases
