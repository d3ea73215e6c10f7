# ---------------------------------------------------------------------------
# test_loop.py  phase margin of analytic loop gains
# ---------------------------------------------------------------------------
import numpy as np
import pytest
from scipy import optimize, signal

from meas import MeasurementError
from meas.loop import follower_phase_margin, phase_margin

# ---------------------------------------------------------------------------
# loops
# ---------------------------------------------------------------------------
FREQ = np.logspace(1, 8, 351)


def loop_gain(gain, poles):
    """T(f) = gain / prod(1 + s/p), poles in Hz, by scipy.signal.freqs."""
    a = [1.0]
    for p in poles:
        a = np.polymul(a, [1 / (2 * np.pi * p), 1])
    _, t = signal.freqs([gain], a, worN=2 * np.pi * FREQ)
    return t


def exact_margin(gain, poles):
    """Unity-gain frequency and phase margin solved from |T| = 1."""
    def excess(log_f):
        f = np.exp(log_f)
        return np.sum(np.log1p((f / np.asarray(poles)) ** 2)) - 2 * np.log(gain)
    fu = np.exp(optimize.brentq(excess, np.log(FREQ[0]), np.log(FREQ[-1]),
                                xtol=1e-14))
    return 180 - np.degrees(np.sum(np.arctan(fu / np.asarray(poles)))), fu


CASES = {
    "two-pole":       (1000, [1e3, 1e6]),
    "two-pole-wide":  (300, [2e2, 3e6]),
    "three-pole":     (1e4, [1e2, 1e5, 3e5]),
}


@pytest.mark.parametrize("case", CASES)
def test_margin_from_loop_gain(case):
    gain, poles = CASES[case]
    pm, fu = phase_margin(FREQ, loop_gain(gain, poles))
    pm_exact, fu_exact = exact_margin(gain, poles)
    assert pm == pytest.approx(pm_exact, abs=0.05)
    assert fu == pytest.approx(fu_exact, rel=1e-3)


@pytest.mark.parametrize("case", CASES)
def test_margin_from_follower(case):
    gain, poles = CASES[case]
    t = loop_gain(gain, poles)
    pm, fu = follower_phase_margin(FREQ, t / (1 + t))
    pm_exact, fu_exact = exact_margin(gain, poles)
    assert pm == pytest.approx(pm_exact, abs=0.05)
    assert fu == pytest.approx(fu_exact, rel=1e-3)


def test_three_pole_margin_is_negative():
    pm, _ = phase_margin(FREQ, loop_gain(*CASES["three-pole"]))
    assert pm == pytest.approx(-20.73, abs=0.05)


def test_no_crossing_raises():
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(FREQ, loop_gain(1e12, [1e-2]))


def test_gain_below_one_raises():
    with pytest.raises(MeasurementError, match="not above 1"):
        phase_margin(FREQ, loop_gain(0.5, [1e3]))


def test_positive_feedback_raises():
    with pytest.raises(MeasurementError, match="positive feedback"):
        phase_margin(FREQ, -loop_gain(1000, [1e3, 1e6]))


@pytest.mark.parametrize("excess", [1.004, 0.996])
def test_margin_from_follower_with_static_gain_error(excess):
    gain, poles = CASES["two-pole"]
    t = loop_gain(gain, poles)
    pm, fu = follower_phase_margin(FREQ, excess * t / (1 + t))
    pm_exact, fu_exact = exact_margin(gain, poles)
    assert pm == pytest.approx(pm_exact, abs=1.0)
    assert fu == pytest.approx(fu_exact, rel=0.02)
