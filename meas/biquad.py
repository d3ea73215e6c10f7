# ---------------------------------------------------------------------------
# biquad.py  pole frequency, Q, gains and response error
# ---------------------------------------------------------------------------
"""Biquad figures from swept complex responses H = I(out) / I(in).

f0 and Q are those of the dominant pole pair, taken from one rational fit
of LP, BP and HP that shares its denominator and leaves each numerator its
own zeros (meas.rational). The fit runs from a tenth of BP's lower -3 dB
edge to ten times its upper edge, with the order raised until the misfit
stops falling steeply, and the pair is taken at the lowest order that the
next order repeats. Doublets and minor poles are set aside before the pair
is chosen, and where no pair stands apart from the other poles the fit
fails instead of naming one. It also fails on a pair in the right
half-plane. Each gain is the output's magnitude over the ideal magnitude
at the same frequency, so the frequency chosen does not bias it. The
|HP| = |LP| crossing misses errors in the damping path and is a
diagnostic only.
"""

import numpy as np

from meas import MeasurementError, rational
from meas.interpolate import (check_grid, check_values, resample, root_in,
                              sign_changes, value_at)

# ---------------------------------------------------------------------------
# definitions
# ---------------------------------------------------------------------------
OUTPUTS        = ("lp", "bp", "hp", "br", "ap")
HALF_POWER     = 0.5 * np.log(2.0)     # -3.0103 dB in nepers
WINDOW         = (0.1, 2.0)            # response error, in units of f0
WINDOW_SLACK   = 1.01                  # sweep may stop this short of a window edge
CODES          = range(1, 16)
FIT_OUTPUTS    = ("lp", "bp", "hp")    # fitted with one denominator
FIT_BAND       = 10.0                  # fit band beyond the -3 dB edges
FIT_POINTS     = 20                    # least points in the fit band
FIT_ORDERS     = range(2, 13)
FIT_FLOOR      = 1e-3                  # misfit below which no drop is steep
FIT_STEEP      = 5.0                   # misfit ratio of a steep drop
FIT_REPEAT_F0  = 3e-3                  # next order repeats f0 within this
FIT_REPEAT_Q   = 1e-2                  # and Q within this
DOUBLET        = 0.02                  # weight below this in every output
SIZEABLE       = 0.25                  # share, of the largest, to compete
SPREAD         = 2.0                   # other modes lie this far above
GAIN_POINTS = {                        # key: output, frequency over f0
    "lp":    ("lp", 0.05),
    "bp":    ("bp", 1.0),
    "hp":    ("hp", 20.0),
    "br_lo": ("br", 0.05),
    "br_hi": ("br", 20.0),
    "ap_lo": ("ap", 0.05),
    "ap_hi": ("ap", 20.0),
}


# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------
def _log_grid(freq, what):
    freq = check_grid(freq, what)
    if freq[0] <= 0:
        raise MeasurementError(f"{what}: frequencies must be positive")
    return freq, np.log(freq)


def _log_magnitude(h, size, what):
    h = check_values(h, size, what)
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasurementError(f"{what}: response is zero at some points")
    return np.log(magnitude)


def ideal(freq, f0, q):
    """Ideal responses -H of the five outputs, each inverting."""
    s = 1j * np.asarray(freq, dtype=float) / f0
    d = s * s + s / q + 1
    return {
        "lp": -1 / d,
        "bp": -(s / d),
        "hp": -(s * s) / d,
        "br": -(s * s + 1) / d,
        "ap": -(s * s - s / q + 1) / d,
    }


# ---------------------------------------------------------------------------
# pole frequency and Q
# ---------------------------------------------------------------------------
def band_edges(freq, bp):
    """Lower and upper -3 dB frequencies of |BP| about its peak."""
    freq, x = _log_grid(freq, "band-pass")
    y = _log_magnitude(bp, freq.size, "band-pass")
    top = int(np.argmax(y))
    if top == 0 or top == y.size - 1:
        raise MeasurementError(
            f"band-pass peaks at the sweep's edge, {freq[top]:.6g} Hz")
    # parabola through the peak's neighbours
    y0, y1, y2 = y[top - 1:top + 2]
    bend = y0 - 2 * y1 + y2
    shift = 0.5 * (y0 - y2) / bend if bend < 0 else 0.0
    peak = y1 - 0.25 * (y0 - y2) * shift
    level = y - (peak - HALF_POWER)
    below = np.nonzero(level[:top] < 0)[0]
    above = np.nonzero(level[top:] < 0)[0]
    if below.size == 0:
        raise MeasurementError(
            f"band-pass lower -3 dB edge is below the sweep start "
            f"{freq[0]:.6g} Hz")
    if above.size == 0:
        raise MeasurementError(
            f"band-pass upper -3 dB edge is above the sweep end "
            f"{freq[-1]:.6g} Hz")
    low  = np.exp(root_in(x, level, below[-1]))
    high = np.exp(root_in(x, level, top + above[0] - 1))
    return low, high


class Mode:
    """One real pole or one complex pair of a fit, with its weights."""

    def __init__(self, poles, weights, scale):
        self.poles   = np.asarray(poles) * scale      # rad/s
        self.weights = weights                        # output: |term| / peak
        self.role    = "other"

    @property
    def is_pair(self):
        return self.poles.size == 2

    @property
    def freq(self):
        """|p| in Hz."""
        return float(np.abs(self.poles[0]) / (2 * np.pi))

    @property
    def q(self):
        """Q of a complex pair, 0 for a real pole."""
        if not self.is_pair:
            return 0.0
        return float(np.abs(self.poles[0]) / (-2 * self.poles[0].real))

    @property
    def weight(self):
        """Largest weight over the outputs, the doublet test."""
        return max(self.weights.values())

    @property
    def share(self):
        """Sum of the weights over the outputs."""
        return sum(self.weights.values())


class FitFailure(MeasurementError):
    """A fit that names no pair, with the pair of each order it tried."""

    def __init__(self, message, pairs, start):
        super().__init__(message)
        self.pairs = pairs         # order: (f0, Q), or None
        self.start = start

    def order_f0(self):
        """f0 of every order from the first one judged that names a pair."""
        return {order: pair[0] for order, pair in sorted(self.pairs.items())
                if order >= self.start and pair is not None}


class PoleFit:
    """The dominant pair and the fit it was taken from."""

    def __init__(self, f0, q, order, modes, misfits, pairs=None, start=None):
        self.f0      = f0          # Hz
        self.q       = q
        self.order   = order
        self.modes   = modes       # in-band modes of the chosen order
        self.misfits = misfits     # order: rms misfit per unit of peak
        self.pairs   = pairs or {}     # order: (f0, Q), or None
        self.start   = order if start is None else start

    def order_f0(self):
        """f0 of every order from the first one judged, where it names a
        pair."""
        return {order: pair[0] for order, pair in sorted(self.pairs.items())
                if order >= self.start and pair is not None}

    def order_spread(self):
        """Largest |f0(order) / f0 - 1| over order_f0, in percent."""
        return 100.0 * max(abs(f / self.f0 - 1)
                           for f in self.order_f0().values())


def _modes(s, poles, residues, scale):
    """Group poles into real poles and pairs and weigh each per output.

    A weight is the largest magnitude of the mode's partial-fraction term
    over the fit band, per unit of the output's peak there (the data are
    scaled to their peaks before the fit)."""
    modes = []
    n = 0
    while n < poles.size:
        size = 1 if poles[n].imag == 0 else 2
        terms = sum(residues[:, m][:, None] / (s[None, :] - poles[m])
                    for m in range(n, n + size))
        weights = {name: float(np.max(np.abs(terms[k])))
                   for k, name in enumerate(FIT_OUTPUTS)}
        modes.append(Mode(poles[n:n + size], weights, scale))
        n += size
    return modes


def _pair(modes, low, high):
    """Pick the dominant pair from one order's modes, or say why not.

    Modes outside the fit band are far poles and modes whose weight is
    below DOUBLET in every output are doublets, both set aside. Of the
    rest, modes whose share (weight summed over LP, BP and HP) is below
    SIZEABLE of the largest share are minor. The pair is the lowest
    remaining complex pair or the two lowest remaining real poles, and it
    stands apart when every other remaining mode lies at least SPREAD
    above its upper pole.
    """
    for mode in modes:
        if not low <= mode.freq <= high:
            mode.role = "far"
        elif mode.weight < DOUBLET:
            mode.role = "doublet"
    left = [m for m in modes if m.role == "other"]
    if not left:
        return None, "no pole in the band"
    top = max(m.share for m in left)
    for mode in left:
        if mode.share < SIZEABLE * top:
            mode.role = "minor"
    left = sorted((m for m in left if m.role == "other"),
                  key=lambda m: m.freq)
    if left[0].is_pair:
        chosen, rest = left[:1], left[1:]
    elif len(left) >= 2 and not left[1].is_pair:
        chosen, rest = left[:2], left[2:]
    else:
        return None, ("no pair stands apart: the lowest real pole has no "
                      "real partner")
    upper = max(m.freq for m in chosen)
    if rest and rest[0].freq < SPREAD * upper:
        return None, (f"no pair stands apart: a pole at "
                      f"{rest[0].freq:.4g} Hz lies within {SPREAD:g} times "
                      f"the pair's upper pole at {upper:.4g} Hz")
    for mode in chosen:
        mode.role = "pair"
    poles = np.concatenate([m.poles for m in chosen])
    w0 = float(np.sqrt(np.abs(np.prod(poles))))
    damping = float(-np.sum(poles).real)
    if damping <= 0 or np.prod(poles).real <= 0:
        return None, (f"pole pair in the right half-plane "
                      f"(sum {np.sum(poles).real:.4g} rad/s), the loop is "
                      f"unstable")
    return (w0 / (2 * np.pi), w0 / damping), None


def _repeats(a, b):
    return (abs(a[0] / b[0] - 1) <= FIT_REPEAT_F0
            and abs(a[1] / b[1] - 1) <= FIT_REPEAT_Q)


def fit_poles(freq, responses):
    """Dominant pole pair from one shared-denominator fit of LP, BP, HP.

    The order rises from 2 to the last of FIT_ORDERS. A drop of the misfit
    by more than FIT_STEEP from an order whose misfit is above FIT_FLOOR
    counts as steep, and orders up to the last steep drop are passed over.
    The pair is taken from the lowest order after that whose pair the next
    order repeats.
    """
    for name in FIT_OUTPUTS:
        if name not in responses:
            raise MeasurementError(f"pole fit: no '{name}' response")
    low, high = band_edges(freq, responses["bp"])
    freq = np.asarray(freq, dtype=float)
    f_low, f_high = low / FIT_BAND, high * FIT_BAND
    band = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(band) < FIT_POINTS:
        raise MeasurementError(
            f"pole fit: only {np.count_nonzero(band)} points between "
            f"{f_low:.6g} and {f_high:.6g} Hz")
    centre = np.sqrt(low * high)
    scale = 2 * np.pi * centre
    s = 1j * freq[band] / centre
    data = []
    for name in FIT_OUTPUTS:
        h = check_values(responses[name], freq.size, name).astype(complex)
        peak = float(np.max(np.abs(h[band])))
        if peak == 0:
            raise MeasurementError(f"pole fit: '{name}' is zero in the band")
        data.append(h[band] / peak)
    data = np.array(data)
    fits, misfits = {}, {}
    for order in FIT_ORDERS:
        poles, residues, _, misfit = rational.fit(
            s, data, order, (f_low / centre, f_high / centre))
        modes = _modes(s, poles, residues, scale)
        fits[order] = (modes, *_pair(modes, f_low, f_high))
        misfits[order] = misfit
    orders = list(FIT_ORDERS)
    start = orders[0]
    for a, b in zip(orders, orders[1:]):
        if misfits[a] > FIT_FLOOR and misfits[b] < misfits[a] / FIT_STEEP:
            start = b
    reasons, apart, unrepeated = [], [], []
    for a, b in zip(orders, orders[1:]):
        if a < start:
            continue
        modes, pair, reason = fits[a]
        if pair is None:
            reasons.append(f"order {a}: {reason}")
            if reason.startswith("no pair stands apart"):
                apart.append(a)
            continue
        if fits[b][1] is not None and _repeats(pair, fits[b][1]):
            return PoleFit(pair[0], pair[1], a,
                           [m for m in modes if m.role != "far"], misfits,
                           {order: fits[order][1] for order in orders}, start)
        unrepeated.append(a)
        reasons.append(f"order {a}: f0 {pair[0]:.5g} Hz, Q {pair[1]:.4g} "
                       f"not repeated by order {b}")
    unstable = [r for r in reasons if "right half-plane" in r]
    if unstable:
        raise MeasurementError(f"pole fit: {unstable[0]}")
    summary = []
    if apart:
        summary.append("no pair stands apart from the other poles at "
                       f"orders {', '.join(map(str, apart))}")
    if unrepeated:
        summary.append("the next order does not repeat the pair at orders "
                       f"{', '.join(map(str, unrepeated))}")
    raise FitFailure(
        f"pole fit names no pair from order {start} on: "
        + ", and ".join(summary) + " (" + "; ".join(reasons) + ")",
        {order: fits[order][1] for order in orders}, start)


def pole(freq, responses):
    """f0 and Q of the dominant pole pair of LP, BP and HP."""
    result = fit_poles(freq, responses)
    return result.f0, result.q


def crossing(freq, hp, lp):
    """Frequency where |HP| first rises through |LP|, a diagnostic of f0."""
    freq, x = _log_grid(freq, "crossing")
    y = (_log_magnitude(hp, freq.size, "high-pass")
         - _log_magnitude(lp, freq.size, "low-pass"))
    rising = [i for i in sign_changes(y) if y[i] < y[i + 1]]
    if not rising:
        raise MeasurementError("|HP| never crosses |LP| in the sweep")
    return float(np.exp(root_in(x, y, rising[0])))


# ---------------------------------------------------------------------------
# gains and response error
# ---------------------------------------------------------------------------
def gains(freq, responses, f0, q):
    """Pass-band gains, each |H| over the ideal |H| at the same frequency.

    Keys are the GAIN_POINTS names: lp, bp, hp, br_lo, br_hi, ap_lo, ap_hi.
    """
    freq, x = _log_grid(freq, "gains")
    result = {}
    for key, (name, ratio) in GAIN_POINTS.items():
        if name not in responses:
            raise MeasurementError(f"gains: no '{name}' response")
        h = check_values(responses[name], freq.size, name)
        at = f0 * ratio
        if not freq[0] <= at <= freq[-1]:
            raise MeasurementError(
                f"gain of {name} at {at:.6g} Hz is outside the sweep "
                f"{freq[0]:.6g} to {freq[-1]:.6g} Hz")
        # The ratio on the grid is smooth where the response is near the
        # ideal, even at a sharp peak, so it is interpolated instead of |H|.
        ratio_on_grid = np.abs(h) / np.abs(ideal(freq, f0, q)[name])
        result[key] = float(value_at(x, ratio_on_grid, np.log(at)))
    return result


def gain_errors(gain):
    """|gain - 1| of each output, the worse of its two points where it has
    two."""
    errors = {}
    for key, value in gain.items():
        name = GAIN_POINTS[key][0]
        errors[name] = max(errors.get(name, 0.0), abs(value - 1))
    return {name: errors[name] for name in OUTPUTS}


def response_errors(freq, responses, f0, q, window=WINDOW):
    """Largest |H - (-H_ideal)| of each output over the window, per input.

    The window, in units of f0, is evaluated at every sweep point inside it
    and at both edges, interpolated, so that the figure does not depend on
    where the grid falls.
    """
    freq, x = _log_grid(freq, "response error")
    start, stop = f0 * window[0], f0 * window[1]
    if not 0 < start < stop:
        raise MeasurementError(f"response error: empty window {window}")
    if freq[0] > start * WINDOW_SLACK or freq[-1] < stop / WINDOW_SLACK:
        raise MeasurementError(
            f"response error window {start:.6g} to {stop:.6g} Hz is not "
            f"inside the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    start, stop = max(start, freq[0]), min(stop, freq[-1])
    inside = (freq > start) & (freq < stop)
    edges = np.log([start, stop])
    points = np.concatenate(([start], freq[inside], [stop]))
    wanted = ideal(points, f0, q)
    errors = {}
    for name in OUTPUTS:
        if name not in responses:
            raise MeasurementError(f"response error: no '{name}' response")
        h = check_values(responses[name], freq.size, name)
        h = h.astype(complex)
        at_edges = resample(x, h, edges)
        measured = np.concatenate(([at_edges[0]], h[inside], [at_edges[1]]))
        errors[name] = float(np.max(np.abs(measured - wanted[name])))
    return errors


def response_error(freq, responses, f0, q, window=WINDOW):
    """Largest complex error over the five outputs, per unit of input."""
    return max(response_errors(freq, responses, f0, q, window).values())


# ---------------------------------------------------------------------------
# code linearity
# ---------------------------------------------------------------------------
def code_ratios(f0_by_code):
    """f0(N) / (N f0(1)) for N = 2..15, from f0 at every code 1..15."""
    missing = [n for n in CODES if n not in f0_by_code]
    if missing:
        raise MeasurementError(
            f"code table lacks N = {', '.join(map(str, missing))}")
    for n in CODES:
        value = f0_by_code[n]
        if not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"f0 at N = {n} is {value}")
    base = f0_by_code[1]
    return {n: f0_by_code[n] / (n * base) for n in CODES if n > 1}


def ratio_worst(f0_by_code):
    """The ratio farthest from 1, kept on its side, and all ratios."""
    ratios = code_ratios(f0_by_code)
    worst = max(ratios.values(), key=lambda r: abs(r - 1))
    return worst, ratios
