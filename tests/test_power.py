# ---------------------------------------------------------------------------
# test_power.py  supply current and settling of synthetic start-ups
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas import MeasurementError
from meas.power import hold_release, supply

# ---------------------------------------------------------------------------
# waveforms
# ---------------------------------------------------------------------------
RAMP  = 10e-6
IDLE  = 42e-6
TAU   = 8e-6
KICK  = 0.6          # overshoot at the ramp's end, relative


def start_up(stop=300e-6, points=4000, seed=2):
    """Current that ramps with the supply, then decays to IDLE."""
    rng = np.random.default_rng(seed)
    t = np.sort(np.concatenate(([0.0, RAMP, stop],
                                rng.uniform(0, stop, points))))
    i = np.where(t <= RAMP, IDLE * (1 + KICK) * t / RAMP,
                 IDLE * (1 + KICK * np.exp(-(t - RAMP) / TAU)))
    return t, i


def test_exponential_settling():
    t, i = start_up()
    idd, settle = supply(t, i, RAMP)
    assert idd == pytest.approx(IDLE, rel=1e-6)
    assert settle == pytest.approx(TAU * np.log(KICK / 0.01), rel=2e-3)


def test_settled_at_the_ramp_end():
    t = np.linspace(0, 100e-6, 1001)
    i = np.where(t < RAMP, IDLE * t / RAMP, IDLE * (1 + 0.002 * np.sin(t * 1e6)))
    idd, settle = supply(t, i, RAMP)
    assert idd == pytest.approx(IDLE, rel=3e-3)
    assert settle == 0.0


def test_never_settles_raises():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasurementError, match="outside 1%"):
        supply(t, IDLE * (1 + 0.1 * np.sin(t * 3e5)), RAMP)


def test_late_glitch_raises():
    t, i = start_up()
    i = np.where((t > 283e-6) & (t < 288e-6), 1.05 * i, i)
    with pytest.raises(MeasurementError, match="run longer"):
        supply(t, i, RAMP)


@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
def test_drifting_record_raises(sign):
    """Inside the band at the end, but still creeping 0.3% a tenth."""
    t = np.linspace(0, 300e-6, 3001)
    i = np.where(t <= RAMP, IDLE * t / RAMP,
                 IDLE * (1 + sign * 0.03 * (t / t[-1] - 1)))
    with pytest.raises(MeasurementError, match="drifts.*run longer"):
        supply(t, i, RAMP)


def test_slow_drift_within_a_quarter_band_passes():
    t = np.linspace(0, 300e-6, 3001)
    i = np.where(t <= RAMP, IDLE * t / RAMP,
                 IDLE * (1 + 0.015 * (t / t[-1] - 1)))
    idd, settle = supply(t, i, RAMP)
    assert idd == pytest.approx(IDLE * (1 - 0.015 * 0.05), rel=1e-6)
    assert settle > 0


def test_reversed_sign_raises():
    t, i = start_up()
    with pytest.raises(MeasurementError, match="sign"):
        supply(t, -i, RAMP)


def test_ramp_end_outside_the_run_raises():
    t, i = start_up()
    with pytest.raises(MeasurementError, match="outside the run"):
        supply(t, i, 1e-3)


# ---------------------------------------------------------------------------
# start-up hold
# ---------------------------------------------------------------------------
def hold_gate(release, stop=200e-6, points=2001, vdd=1.2):
    """Gate that follows the supply ramp, then falls linearly through VDD/2
    at release."""
    t = np.linspace(0, stop, points)
    supply_v = np.minimum(t / RAMP, 1.0) * vdd
    fall = np.clip((release + 2e-6 - t) / 4e-6, 0.0, 1.0)
    return t, supply_v * fall, supply_v


@pytest.mark.parametrize("release", [25e-6, 57.3e-6])
def test_hold_release_time(release):
    t, gate, vdd = hold_gate(release)
    after, end = hold_release(t, gate, vdd, RAMP)
    assert after == pytest.approx(release - RAMP, abs=1e-9)
    assert end == pytest.approx(0, abs=1e-12)


def test_hold_release_takes_the_last_fall():
    t, gate, vdd = hold_gate(60e-6)
    early = (t > 20e-6) & (t < 25e-6)
    gate = np.where(early, 0.0, gate)
    after, _ = hold_release(t, gate, vdd, RAMP)
    assert after == pytest.approx(50e-6, abs=1e-9)


def test_hold_still_engaged_fails():
    t, gate, vdd = hold_gate(1.0)
    with pytest.raises(MeasurementError, match="still engaged"):
        hold_release(t, gate, vdd, RAMP)


def test_hold_never_engaged_fails():
    t, _, vdd = hold_gate(40e-6)
    with pytest.raises(MeasurementError, match="never engaged"):
        hold_release(t, 0.1 * vdd, vdd, RAMP)


def test_hold_garbled_gate_fails():
    t, gate, vdd = hold_gate(40e-6)
    with pytest.raises(MeasurementError):
        hold_release(t, gate[:-3], vdd, RAMP)

