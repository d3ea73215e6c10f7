# ---------------------------------------------------------------------------
# test_thd.py  THD and input amplitude of synthetic transients
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas import MeasurementError
from meas.thd import period, thd

# ---------------------------------------------------------------------------
# waveforms
# ---------------------------------------------------------------------------
FREQUENCY = 1928.3                       # f0/5 near N = 1, off any grid
PEAK      = 100e-9
EXPECTED  = 20 * np.log10(np.hypot(0.01, 0.005))    # -39.03 dB


def time_grid(periods, steps_per_period, jitter, seed=1):
    """Time points over a run, with random step lengths when jitter > 0."""
    base = 1 / FREQUENCY / steps_per_period
    count = int(periods * steps_per_period)
    rng = np.random.default_rng(seed)
    steps = base * (1 + jitter * (rng.random(count) - 0.5))
    return np.concatenate(([0.0], np.cumsum(steps)))


def waveforms(t, second=0.01, third=0.005, startup=0.0):
    phase = 2 * np.pi * FREQUENCY * t
    source = PEAK * np.sin(phase + 0.4) + 3e-9
    output = -0.8 * PEAK * (np.sin(phase) + second * np.sin(2 * phase + 1.1)
                            + third * np.sin(3 * phase + 2.3))
    output += startup * PEAK * np.exp(-t * FREQUENCY) * np.cos(5.3 * phase)
    return source, output


# ---------------------------------------------------------------------------
# cases
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("steps, jitter", [(200, 0.0), (97.31, 0.0),
                                           (150, 1.0)],
                         ids=["uniform", "incommensurate", "uneven"])
def test_known_harmonics(steps, jitter):
    t = time_grid(12.37, steps, jitter)
    source, output = waveforms(t)
    thd_db, peak = thd(t, source, output)
    assert thd_db == pytest.approx(EXPECTED, abs=0.05)
    assert peak == pytest.approx(PEAK, rel=5e-3)


def test_period_of_incommensurate_input():
    t = time_grid(10.5, 97.31, 0.0)
    source, _ = waveforms(t)
    assert period(t, source) == pytest.approx(1 / FREQUENCY, rel=1e-5)


def test_startup_is_left_out():
    t = time_grid(16, 150, 1.0)
    source, output = waveforms(t, startup=0.5)
    thd_db, _ = thd(t, source, output)
    assert thd_db == pytest.approx(EXPECTED, abs=0.05)


def test_clean_output_reads_low():
    t = time_grid(12, 200, 0.5)
    source, output = waveforms(t, second=0.0, third=0.001)
    thd_db, _ = thd(t, source, output)
    assert thd_db == pytest.approx(-60.0, abs=0.1)


def test_too_few_periods_raise():
    t = time_grid(7, 200, 0.0)
    source, output = waveforms(t)
    with pytest.raises(MeasurementError, match="whole periods"):
        thd(t, source, output)


def test_flat_input_raises():
    t = time_grid(12, 200, 0.0)
    _, output = waveforms(t)
    with pytest.raises(MeasurementError, match="rising crossings"):
        thd(t, np.full(t.size, 1e-9), output)
