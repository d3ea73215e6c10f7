# ---------------------------------------------------------------------------
# biquad.py  pole frequency, Q, gains and response error
# ---------------------------------------------------------------------------
"""Biquad figures from swept complex responses H = I(out) / I(in).

f0 and Q come from the band-pass output. Its -3 dB edges give a first
estimate: f0 is their geometric mean and Q is f0 over their difference,
which is the pole pair exactly for a pure band-pass of either sign. The
figures are then taken from a fit of k s / (s^2 + a s + b) / (1 + s/p) to
the complex response between half the lower and twice the upper edge, so
that the output conveyor's own pole p, which bends the upper edge at low Q,
does not move f0. The fit has no zero: a lossy integrator before LP, which
puts a zero into BP, biases it (a listed miss of the tests). The fit fails
on a pole pair in the right half-plane. The |HP| = |LP| crossing misses
errors in the damping path and is a diagnostic only.
"""

import numpy as np

from meas import MeasurementError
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
FIT_ROUNDS     = 4                     # reweighted least-squares passes
FIT_POINTS     = 8                     # least points in the fit band
FIT_POLE_DECADES = 3.5                 # output pole search above the band
FIT_POLE_STEPS = 36
FIT_STEP       = np.log(10) * FIT_POLE_DECADES / (FIT_POLE_STEPS - 1)
FIT_REFINE     = 30
FIT_MISFIT     = 0.05                  # rms relative misfit allowed
GOLDEN         = 0.6180339887498949
GAIN_POINTS = {                        # output: frequency in units of f0
    "lp": 0.05,
    "bp": 1.0,
    "hp": 5.0,
    "br": 0.05,
    "ap": 0.05,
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


def _fit_at(s, h, pole_rad):
    """Least-squares a, b, k for a fixed output pole, and the misfit."""
    lag = 1 + s / pole_rad if np.isfinite(pole_rad) else np.ones_like(s)
    g = h * lag
    weight = 1 / np.abs(g * s)
    for _ in range(FIT_ROUNDS):
        rows = np.column_stack([g * s, g, -s]) * weight[:, None]
        target = -(g * s * s) * weight
        matrix = np.vstack([rows.real, rows.imag])
        vector = np.concatenate([target.real, target.imag])
        (a, b, k), *_ = np.linalg.lstsq(matrix, vector, rcond=None)
        weight = 1 / np.abs(s * s + a * s + b)
    model = k * s / ((s * s + a * s + b) * lag)
    misfit = float(np.sqrt(np.mean(np.abs(model / h - 1) ** 2)))
    return a, b, misfit


def pole(freq, bp):
    """f0 and Q of the pole pair, fitted to the band-pass response."""
    low, high = band_edges(freq, bp)
    f0_edge = np.sqrt(low * high)
    freq = np.asarray(freq, dtype=float)
    bp = np.asarray(bp, dtype=complex)
    band = (freq >= low / 2) & (freq <= high * 2)
    if np.count_nonzero(band) < FIT_POINTS:
        raise MeasurementError(
            f"band-pass fit: only {np.count_nonzero(band)} points between "
            f"{low / 2:.6g} and {high * 2:.6g} Hz")
    s = 2j * np.pi * freq[band]
    h = bp[band]
    scale = 2 * np.pi * f0_edge
    # The output pole is searched above the fit band only, where it cannot
    # stand in for the upper pole of a low-Q pair.
    lowest = np.log10(2 * high / f0_edge)
    candidates = [np.inf] + list(scale * np.logspace(
        lowest, lowest + FIT_POLE_DECADES, FIT_POLE_STEPS))
    fits = [(_fit_at(s / scale, h, p / scale), p) for p in candidates]
    (a, b, misfit), best = min(fits, key=lambda item: item[0][2])
    # golden-section refinement of the pole between its grid neighbours
    if np.isfinite(best):
        lo, hi = np.log(best) - FIT_STEP, np.log(best) + FIT_STEP
        for _ in range(FIT_REFINE):
            m1 = hi - GOLDEN * (hi - lo)
            m2 = lo + GOLDEN * (hi - lo)
            f1 = _fit_at(s / scale, h, np.exp(m1) / scale)[2]
            f2 = _fit_at(s / scale, h, np.exp(m2) / scale)[2]
            if f1 < f2:
                hi = m2
            else:
                lo = m1
        a, b, misfit = _fit_at(s / scale, h, np.exp(0.5 * (lo + hi)) / scale)
    if b <= 0 or a <= 0:
        raise MeasurementError(
            f"band-pass fit: pole pair in the right half-plane "
            f"(a = {a:.4g}, b = {b:.4g}), the loop is unstable")
    if misfit > FIT_MISFIT:
        raise MeasurementError(
            f"band-pass fit misses the response by {misfit:.3g} rms")
    w0 = np.sqrt(b)
    return float(w0 * f0_edge), float(w0 / a)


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
def gains(freq, responses, f0):
    """Pass-band magnitudes: LP, BR and AP at f0/20, BP at f0, HP at 5 f0."""
    freq, x = _log_grid(freq, "gains")
    result = {}
    for name, ratio in GAIN_POINTS.items():
        if name not in responses:
            raise MeasurementError(f"gains: no '{name}' response")
        y = _log_magnitude(responses[name], freq.size, name)
        at = f0 * ratio
        if not freq[0] <= at <= freq[-1]:
            raise MeasurementError(
                f"gain of {name} at {at:.6g} Hz is outside the sweep "
                f"{freq[0]:.6g} to {freq[-1]:.6g} Hz")
        result[name] = float(np.exp(value_at(x, y, np.log(at))))
    return result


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
