# ---------------------------------------------------------------------------
# test_biquad.py  f0, Q, gains and response error on analytic biquads
# ---------------------------------------------------------------------------
import numpy as np
import pytest
from scipy import signal

from meas import MeasurementError
from meas.biquad import (GAIN_POINTS, crossing, fit_poles, gain_errors, gains,
                         pole, ratio_worst, response_error, response_errors)

# ---------------------------------------------------------------------------
# analytic biquads
# ---------------------------------------------------------------------------
F0       = 150e3
Q_VALUES = (0.1125, 1.0)
LIMIT    = 0.25          # function row


def deck_grid():
    """10 Hz to 100 MHz, 50 points a decade, as the decks sweep."""
    return np.logspace(1, 8, 351)


def tight_grid(f0):
    """From f0/10 to 100 f0, 50 points a decade."""
    return f0 / 10 * np.logspace(0, 3, 151)


def numerators(w0, q):
    return {
        "lp": [w0 ** 2],
        "bp": [w0, 0],
        "hp": [1, 0, 0],
        "br": [1, 0, w0 ** 2],
        "ap": [1, -w0 / q, w0 ** 2],
    }


def responses(freq, f0, q, sign=-1, denominator=None, extra=None):
    """sign * H of the five outputs by scipy.signal.freqs."""
    w0 = 2 * np.pi * f0
    a = [1, w0 / q, w0 ** 2] if denominator is None else denominator
    result = {}
    for name, b in numerators(w0, q).items():
        if extra and name in extra:
            b = extra[name]
        _, h = signal.freqs(b, a, worN=2 * np.pi * freq)
        result[name] = sign * h
    return result


def pole_frequency(denominator):
    """|p| of the complex pole pair of a denominator in s (rad/s)."""
    roots = np.roots(denominator)
    pair = roots[np.abs(roots.imag) > 1e-9 * np.abs(roots)]
    assert pair.size == 2
    return abs(pair[0]) / (2 * np.pi)


# ---------------------------------------------------------------------------
# ideal responses
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("f0", [9.64e3, F0])
@pytest.mark.parametrize("grid", ["tight", "deck"])
@pytest.mark.parametrize("q", Q_VALUES)
@pytest.mark.parametrize("sign", [-1, 1], ids=["inverted", "non-inverted"])
def test_pole_of_ideal(f0, grid, q, sign):
    freq = tight_grid(f0) if grid == "tight" else deck_grid()
    h = responses(freq, f0, q, sign)
    f0_measured, q_measured = pole(freq, h)
    assert f0_measured == pytest.approx(f0, rel=1e-4)
    assert q_measured == pytest.approx(q, rel=1e-4)
    assert crossing(freq, h["hp"], h["lp"]) == pytest.approx(f0, rel=5e-3)
    error = response_error(freq, h, f0_measured, q_measured)
    if sign == -1:
        assert error < 1e-3
    else:
        assert error > 2 * LIMIT


@pytest.mark.parametrize("q", [0.1, 1.0, 15.0])
def test_gains_of_ideal(q):
    """Every gain of an ideal biquad is 1, whatever its Q."""
    freq = deck_grid()
    h = responses(freq, F0, q)
    f0, q_measured = pole(freq, h)
    measured = gains(freq, h, f0, q_measured)
    assert sorted(measured) == sorted(GAIN_POINTS)
    for key in GAIN_POINTS:
        assert measured[key] == pytest.approx(1.0, abs=1e-4)
    assert max(gain_errors(measured).values()) < 1e-4


@pytest.mark.parametrize("q", [0.1, 15.0])
def test_gains_against_magnitudes_at_their_points(q):
    """The ratio is |H| over the ideal |H|, not |H| alone: a 10% HP error."""
    freq = deck_grid()
    h = responses(freq, F0, q)
    h["hp"] = 1.1 * h["hp"]
    h["ap"] = h["ap"] * np.where(freq > F0, 0.9, 1.0)
    measured = gains(freq, h, F0, q)
    assert measured["hp"] == pytest.approx(1.1, abs=1e-4)
    assert measured["ap_lo"] == pytest.approx(1.0, abs=1e-4)
    assert measured["ap_hi"] == pytest.approx(0.9, abs=1e-4)
    errors = gain_errors(measured)
    assert errors["hp"] == pytest.approx(0.1, abs=1e-4)
    assert errors["ap"] == pytest.approx(0.1, abs=1e-4)
    assert errors["lp"] < 1e-4


@pytest.mark.parametrize("output, low, high", [
    ("br", 0.8, 1.0), ("br", 1.0, 0.8), ("ap", 0.85, 1.1), ("ap", 1.1, 0.85),
])
def test_gain_error_takes_the_worse_point(output, low, high):
    freq = deck_grid()
    h = responses(freq, F0, 1.0)
    h[output] = h[output] * np.where(freq > F0, high, low)
    errors = gain_errors(gains(freq, h, F0, 1.0))
    expected = max(abs(low - 1), abs(high - 1))
    assert errors[output] == pytest.approx(expected, abs=1e-4)


GAIN_ROW = 0.10          # own rows: each output's gain error


@pytest.mark.parametrize("case", ["dead-hp-q0.1", "lp-20-percent-low"])
def test_gain_rows_catch_what_the_function_row_misses(case):
    """A dead HP at Q = 0.1 and an LP 20% low pass response_error."""
    freq = deck_grid()
    q = 0.1 if case.startswith("dead") else 1.0
    h = responses(freq, F0, q)
    output = "hp" if case.startswith("dead") else "lp"
    h[output] = (1e-3 if output == "hp" else 0.8) * h[output]
    f0, q_measured = pole(freq, h)
    assert response_error(freq, h, f0, q_measured) < LIMIT
    errors = gain_errors(gains(freq, h, f0, q_measured))
    assert errors[output] > GAIN_ROW
    others = [e for name, e in errors.items() if name != output]
    assert max(others) < 0.1 * GAIN_ROW


# ---------------------------------------------------------------------------
# non-ideal loops: the crossing misses the pole, BP finds it
# ---------------------------------------------------------------------------
def lossy_bp_integrator(w0, q, loss):
    """Integrator before BP with a pole at loss * w0."""
    a = [1, w0 * (loss + 1 / q), w0 ** 2]
    extra = {"bp": [w0, 0], "hp": [1, loss * w0, 0]}
    return a, extra


def lossy_lp_integrator(w0, q, loss):
    """Integrator before LP with a pole at loss * w0."""
    a = [1, w0 * (loss + 1 / q), w0 ** 2 * (1 + loss / q)]
    extra = {"bp": [w0, loss * w0 ** 2], "hp": [1, loss * w0, 0]}
    return a, extra


def delayed_damping(w0, q, lag):
    """Damping path with a first-order lag of time constant lag / w0."""
    tau = lag / w0
    a = [tau, 1, w0 ** 2 * tau + w0 / q, w0 ** 2]
    extra = {"lp": [w0 ** 2 * tau, w0 ** 2], "bp": [w0 * tau, w0, 0],
             "hp": [tau, 1, 0, 0]}
    return a, extra


@pytest.mark.parametrize("case, size, miss", [
    (lossy_bp_integrator, 0.2,  0.009),
    (lossy_lp_integrator, 0.05, 0.02),
    (delayed_damping,     0.05, 0.02),
], ids=["lossy-bp-integrator", "lossy-lp-integrator", "delayed-damping"])
def test_band_pass_finds_the_pole(case, size, miss):
    freq = deck_grid()
    w0 = 2 * np.pi * F0
    a, extra = case(w0, 1.0, size)
    h = responses(freq, F0, 1.0, denominator=a, extra=extra)
    expected = pole_frequency(a)
    f0_measured, _ = pole(freq, h)
    assert f0_measured == pytest.approx(expected, rel=1e-4)
    assert abs(crossing(freq, h["hp"], h["lp"]) / expected - 1) > miss


# ---------------------------------------------------------------------------
# faults that the function row must fail
# ---------------------------------------------------------------------------
def measured_error(h, window=(0.1, 2.0)):
    freq = deck_grid()
    f0, q = pole(freq, h)
    return response_error(freq, h, f0, q, window)


def test_swapped_lp_and_hp_fails():
    h = responses(deck_grid(), F0, 1.0)
    h["lp"], h["hp"] = h["hp"], h["lp"]
    assert measured_error(h) > LIMIT


@pytest.mark.parametrize("output", ["lp", "bp", "hp", "br", "ap"])
def test_sign_error_fails(output):
    h = responses(deck_grid(), F0, 1.0)
    h[output] = -h[output]
    assert measured_error(h) > LIMIT


def test_missing_notch_fails():
    freq = deck_grid()
    h = responses(freq, F0, 1.0)
    h["br"] = h["hp"]
    assert measured_error(h) > LIMIT
    w0 = 2 * np.pi * F0
    shallow = responses(freq, F0, 1.0, extra={"br": [1, 0.5 * w0, w0 ** 2]})
    assert measured_error(shallow) > LIMIT


@pytest.mark.parametrize("output", ["lp", "hp"])
def test_gain_error_of_25_percent_fails(output):
    h = responses(deck_grid(), F0, 1.0)
    h[output] = 1.25 * h[output]
    assert measured_error(h) > LIMIT


@pytest.mark.parametrize("output", ["bp", "br", "ap"])
def test_gain_error_on_unit_outputs_sits_at_the_limit(output):
    """At Q = 1 these peak at 1 or below, so 25% reads 0.25 at most."""
    freq = deck_grid()
    h = responses(freq, F0, 1.0)
    ideal = responses(freq, F0, 1.0)[output]
    h[output] = 1.25 * h[output]
    inside = (freq >= F0 / 10) & (freq <= 2 * F0)
    expected = 0.25 * np.max(np.abs(ideal[inside]))
    assert measured_error(h) == pytest.approx(expected, rel=1e-2)
    assert measured_error(h) <= LIMIT + 1e-3


def test_ideal_at_twice_f0_fails():
    freq = deck_grid()
    h = responses(freq, 2 * F0, 1.0)
    assert response_error(freq, h, F0, 1.0) > LIMIT


# ---------------------------------------------------------------------------
# HP with an extra pole
# ---------------------------------------------------------------------------
POLE = 2e6


def hp_pole_error(stop):
    """max |HP (1/(1 + s/p) - 1)| from f0/10 to stop * f0, on a dense grid."""
    f = np.logspace(np.log10(F0 / 10), np.log10(stop * F0), 200001)
    x = 1j * f / F0
    hp = x * x / (x * x + x + 1)
    lag = 1 / (1 + 1j * f / POLE)
    return np.max(np.abs(hp * (lag - 1)))


def test_hp_extra_pole():
    freq = deck_grid()
    w0 = 2 * np.pi * F0
    wp = 2 * np.pi * POLE
    a = [1, w0, w0 ** 2]
    h = responses(freq, F0, 1.0)
    _, h_hp = signal.freqs([1, 0, 0], np.polymul(a, [1 / wp, 1]),
                           worN=2 * np.pi * freq)
    h["hp"] = -h_hp
    standard = measured_error(h)
    wide = measured_error(h, (0.1, 10.0))
    assert standard == pytest.approx(hp_pole_error(2.0), rel=1e-3)
    assert wide == pytest.approx(hp_pole_error(10.0), rel=1e-3)
    assert wide == pytest.approx(0.55, rel=0.1)
    errors = response_errors(freq, h, *pole(freq, h))
    assert max(errors, key=errors.get) == "hp"


# ---------------------------------------------------------------------------
# code linearity
# ---------------------------------------------------------------------------
def code_table(ratios, f1=9.64e3):
    table = {1: f1}
    table.update({n: n * f1 * ratios.get(n, 1.0) for n in range(2, 16)})
    return table


@pytest.mark.parametrize("ratios, worst", [
    ({3: 0.96, 12: 1.02},  0.96),
    ({3: 1.02, 12: 0.96},  0.96),
    ({5: 1.04, 9: 0.98},   1.04),
    ({5: 0.98, 9: 1.04},   1.04),
    ({7: 2.0},             2.0),
])
def test_ratio_worst(ratios, worst):
    found, table = ratio_worst(code_table(ratios))
    assert found == pytest.approx(worst, rel=1e-12)
    assert sorted(table) == list(range(2, 16))
    for n, r in table.items():
        assert r == pytest.approx(ratios.get(n, 1.0), rel=1e-12)


def test_ratio_worst_needs_every_code():
    table = code_table({})
    del table[11]
    with pytest.raises(MeasurementError, match="N = 11"):
        ratio_worst(table)


# ---------------------------------------------------------------------------
# measurements that cannot be made
# ---------------------------------------------------------------------------
def test_band_edge_outside_the_sweep_raises():
    freq = 0.7 * F0 * np.logspace(0, 2, 101)
    h = responses(freq, F0, 1.0)
    with pytest.raises(MeasurementError, match="lower -3 dB edge"):
        pole(freq, h)
    freq = F0 / 100 * np.logspace(0, 2.1, 106)
    h = responses(freq, F0, 1.0)
    with pytest.raises(MeasurementError, match="upper -3 dB edge"):
        pole(freq, h)


def test_peak_at_the_sweep_edge_raises():
    freq = F0 * np.logspace(0.5, 2, 76)
    with pytest.raises(MeasurementError, match="peaks at the sweep's edge"):
        pole(freq, responses(freq, F0, 1.0))


def test_no_crossing_raises():
    freq = F0 * np.logspace(0.5, 2, 76)
    h = responses(freq, F0, 1.0)
    with pytest.raises(MeasurementError, match="never crosses"):
        crossing(freq, h["hp"], h["lp"])


def test_window_outside_the_sweep_raises():
    freq = tight_grid(F0)
    h = responses(freq, F0, 1.0)
    with pytest.raises(MeasurementError, match="not inside the sweep"):
        response_error(freq, h, F0, 1.0, (0.05, 2.0))
    with pytest.raises(MeasurementError, match="outside the sweep"):
        gains(freq, h, F0, 1.0)


# ---------------------------------------------------------------------------
# output pole of the band-pass conveyor, and an unstable pair
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("q", [0.125, 1.0])
@pytest.mark.parametrize("ratio", [37.0, 20.0])
def test_fit_ignores_an_output_pole(q, ratio):
    freq = deck_grid()
    h = responses(freq, F0, q)
    h["bp"] = h["bp"] / (1 + 1j * freq / (ratio * F0))
    f0_measured, q_measured = pole(freq, h)
    assert f0_measured == pytest.approx(F0, rel=1e-4)
    assert q_measured == pytest.approx(q, rel=1e-4)


def test_fit_fails_on_an_unstable_pair():
    freq = deck_grid()
    w0 = 2 * np.pi * F0
    h = responses(freq, F0, 1.0, denominator=[1, -w0 / 40, w0 ** 2])
    with pytest.raises(MeasurementError, match="right half-plane"):
        pole(freq, h)


# ---------------------------------------------------------------------------
# shared-denominator fit: zeros, near and far poles, doublets
# ---------------------------------------------------------------------------
def zpk_responses(freq, poles, zeros):
    """-H of LP, BP, HP from poles and each output's zeros, in Hz.

    A complex pole or zero is given once as (f, q) and stands for its pair.
    Gains are set so that each output's magnitude peaks near 1.
    """
    def roots(items):
        out = []
        for item in items:
            if isinstance(item, tuple):
                f, q = item
                w = 2 * np.pi * f
                out += list(np.roots([1, w / q, w * w]))
            else:
                out.append(-2 * np.pi * item)
        return np.array(out, dtype=complex)
    p = roots(poles)
    result = {}
    for name, z in zeros.items():
        b, a = signal.zpk2tf(roots(z), p, 1.0)
        _, h = signal.freqs(np.real(b), np.real(a), worN=2 * np.pi * freq)
        result[name] = -h / np.max(np.abs(h))
    return result


def pair_poles(f0, q):
    """The pair as given to zpk_responses: (f0, q), or two real poles."""
    if q > 0.5:
        return [(f0, q)]
    root = np.sqrt(1 / (4 * q * q) - 1)
    return [f0 * (1 / (2 * q) - root), f0 * (1 / (2 * q) + root)]


def upper_edge(f0, q):
    return f0 * (np.sqrt(1 + 1 / (4 * q * q)) + 1 / (2 * q))


@pytest.mark.parametrize("q", [0.1, 1.0, 15.0])
def test_fit_with_zero_near_pole_and_far_pair(q):
    """Zero at 3 MHz, a third pole at 2.5 upper edges, a pair at 60 f0."""
    freq = deck_grid()
    third = 2.5 * upper_edge(F0, q)
    poles = pair_poles(F0, q) + [third, (60 * F0, 0.8)]
    zeros = {"lp": [3e6], "bp": [0.0, 3e6], "hp": [0.0, 0.0, 3e6]}
    h = zpk_responses(freq, poles, zeros)
    f0_measured, q_measured = pole(freq, h)
    assert f0_measured == pytest.approx(F0, rel=2e-3)
    assert q_measured == pytest.approx(q, rel=2e-3)


def test_fit_sets_a_doublet_aside_and_keeps_a_third_pole():
    """The tile at N = 1: pair at 1.27 and 76 kHz, a pole near 37 kHz."""
    freq = deck_grid()
    poles = [1.27e3, 76e3, 37e3, 5e3, (400e3, 0.6)]
    near = [37e3 * 0.97, 5e3 * 1.005]       # zeros by the third and doublet
    zeros = {"lp": near, "bp": [0.0] + near, "hp": [0.0, 0.0] + near}
    h = zpk_responses(freq, poles, zeros)
    found = fit_poles(freq, h)
    assert found.f0 == pytest.approx(np.sqrt(1.27e3 * 76e3), rel=1e-4)
    assert found.q == pytest.approx(np.sqrt(1.27e3 * 76e3) / 77.27e3,
                                    rel=1e-4)
    roles = {round(m.freq, -1): m.role for m in found.modes}
    assert roles[1270.0] == roles[76000.0] == "pair"
    assert roles[5000.0] == "doublet"
    assert roles[37000.0] == "minor"
    third = [m for m in found.modes if m.role == "minor"][0]
    assert third.freq == pytest.approx(37e3, rel=1e-4)
    assert 0.02 < max(third.weights.values()) < 0.2
    # the two lowest poles that are not doublets would read f0 30% low
    assert np.sqrt(1.27e3 * 37e3) < 0.7 * found.f0
    # the lowest order that holds all six poles, repeated by the next; the
    # misfit still falls steeply from order 5, whose pair is 1% off
    assert found.order == 6
    assert found.misfits[6] < found.misfits[5] / 1e6


def test_fit_at_low_q_passes_over_low_orders():
    """Q = 0.125 with conveyor poles at 40 f0: orders 3 and 4 mislead."""
    freq = deck_grid()
    f0, q = 9.8e3, 0.125
    poles = pair_poles(f0, q) + [40 * f0, (40 * f0, 0.7)]
    zeros = {"lp": [], "bp": [0.0], "hp": [0.0, 0.0]}
    h = zpk_responses(freq, poles, zeros)
    found = fit_poles(freq, h)
    assert found.order >= 5
    assert found.f0 == pytest.approx(f0, rel=1e-4)
    assert found.q == pytest.approx(q, rel=1e-4)


def test_order_spread_shows_a_third_pole_absorbed_at_low_order():
    """The tile at N = 1 with its third pole: orders 4 and 5 absorb it and
    read f0 2.1% and 1.0% off, orders from 6 agree."""
    freq = deck_grid()
    poles = [1.27e3, 76e3, 37e3, 5e3, (400e3, 0.6)]
    near = [37e3 * 0.97, 5e3 * 1.005]
    zeros = {"lp": near, "bp": [0.0] + near, "hp": [0.0, 0.0] + near}
    found = fit_poles(freq, zpk_responses(freq, poles, zeros))
    by_order = found.order_f0()
    assert min(by_order) == found.start == 4
    assert found.order in by_order
    assert abs(by_order[4] / found.f0 - 1) > 0.015
    assert abs(by_order[5] / found.f0 - 1) > 0.005
    assert all(abs(f / found.f0 - 1) < 1e-4
               for order, f in by_order.items() if order >= 6)
    assert found.order_spread() == pytest.approx(
        100 * abs(by_order[4] / found.f0 - 1), rel=1e-9)
    assert found.order_spread() > 1.5


def test_order_spread_of_a_clean_pair_is_nil():
    """Q = 0.125 with conveyor poles only: every order judged agrees."""
    freq = deck_grid()
    f0, q = 9.8e3, 0.125
    poles = pair_poles(f0, q) + [40 * f0, (40 * f0, 0.7)]
    zeros = {"lp": [], "bp": [0.0], "hp": [0.0, 0.0]}
    found = fit_poles(freq, zpk_responses(freq, poles, zeros))
    assert len(found.order_f0()) >= 5
    assert found.order_spread() < 1e-4


def test_fit_fails_where_no_pair_stands_apart():
    """Two resonances of equal weight, a third of the way apart."""
    freq = deck_grid()
    h = responses(freq, F0, 3.0)
    other = responses(freq, 1.33 * F0, 3.0)
    h = {name: h[name] + other[name] for name in h}
    with pytest.raises(MeasurementError, match="no pair stands apart"):
        pole(freq, h)


@pytest.mark.parametrize("fault", ["missing", "short", "nan"])
def test_fit_fails_on_missing_or_garbled_output(fault):
    freq = deck_grid()
    h = responses(freq, F0, 1.0)
    if fault == "missing":
        del h["hp"]
    elif fault == "short":
        h["lp"] = h["lp"][:-1]
    else:
        h["hp"][100] = np.nan
    with pytest.raises(MeasurementError):
        pole(freq, h)


# ---------------------------------------------------------------------------
# listed miss: a doublet beside the pair's lower real pole
# ---------------------------------------------------------------------------
# The tile at N = 6, N0 = 15 and slow has real poles near 18.7 and 81 kHz
# and a doublet just above the lower one (review case DR4-13). Two poles 3%
# apart have large partial-fraction terms of opposite sign, so the doublet
# passes the weight test and partners the lower pole. This case fails today
# and is kept as a strict xfail, listed in signoff/pending under dr4_13.
F0_DR4_13  = 39.0e3      # Hz, real poles at 18.711 and 81.289 kHz
Q_DR4_13   = 0.39
DOUBLET_AT = 1.03        # doublet pole over the lower real pole
ZERO_AT    = 1.02        # doublet zero over the doublet pole


def doublet_beside_lower_pole():
    lower, upper = pair_poles(F0_DR4_13, Q_DR4_13)
    doublet = DOUBLET_AT * lower
    poles = [lower, upper, doublet, 2.4e6, (3.0e6, 0.6)]
    near = [ZERO_AT * doublet]
    zeros = {"lp": near, "bp": [0.0] + near, "hp": [0.0, 0.0] + near}
    return poles, zeros


@pytest.mark.xfail(strict=True, reason="DR4-13: the doublet pole passes the "
                   "doublet test and partners the lower real pole")
def test_fit_sets_aside_a_doublet_beside_the_lower_real_pole():
    freq = deck_grid()
    poles, zeros = doublet_beside_lower_pole()
    found = fit_poles(freq, zpk_responses(freq, poles, zeros))
    assert found.f0 == pytest.approx(F0_DR4_13, rel=2e-3)
    assert found.q == pytest.approx(Q_DR4_13, rel=2e-3)


def test_doublet_case_reads_the_wrong_pair_today():
    """Today's reading, so that the xfail above fails for its reason."""
    freq = deck_grid()
    poles, zeros = doublet_beside_lower_pole()
    found = fit_poles(freq, zpk_responses(freq, poles, zeros))
    assert found.f0 == pytest.approx(np.sqrt(18.711e3 * 19.272e3), rel=2e-3)
    assert found.order == 6

