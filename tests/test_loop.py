# ---------------------------------------------------------------------------
# test_loop.py  phase margin of analytic loop gains
# ---------------------------------------------------------------------------
import numpy as np
import pytest
from scipy import optimize, signal

from meas import MeasurementError
from meas import rawfile
from meas.loop import phase_margin, tian_loop_gain
from meas.post import PROBE_RECORDS

from conftest import run_ngspice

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


# ---------------------------------------------------------------------------
# Tian's two probes
# ---------------------------------------------------------------------------
def probe_records(freq, forward, driver, gate, reverse=None):
    """v1, i1, v2, i2 of the two probe runs on a loop broken at a gate.

    forward is the transconductance from the gate xf into the driving node
    x (its current leaves x), driver and gate the admittances of x and xf
    to ground, reverse a transadmittance from x into the gate's node.
    """
    s = 2j * np.pi * freq
    rows = []
    for volts, amps in ((1.0, 0.0), (0.0, 1.0)):
        v1, i1 = [], []
        for k, _ in enumerate(s):
            y_rev = 0 if reverse is None else reverse[k]
            # unknowns: v(x), v(xf), current x -> xf through the 0 V source
            matrix = np.array([[1, -1, 0],
                               [driver[k], forward[k], 1],
                               [y_rev, gate[k], -1]], dtype=complex)
            vx, _, through = np.linalg.solve(matrix, [volts, 0, amps])
            v1.append(vx)
            i1.append(-through)
        rows += [np.array(v1), np.array(i1)]
    return rows


def two_pole_loop(gain, poles, gate_share=0.5):
    """A loop of known T: a transconductance with one pole into R || C,
    of which the gate holds gate_share of the capacitance."""
    s = 2j * np.pi * FREQ
    r = 1e4
    c = 1 / (2 * np.pi * poles[1] * r)
    forward = gain / r / (1 + s / (2 * np.pi * poles[0]))
    driver = 1 / r + s * c * (1 - gate_share)
    gate = s * c * gate_share
    return forward, driver, gate


@pytest.mark.parametrize("case", ["two-pole", "two-pole-wide"])
def test_tian_records_give_the_loop_gain(case):
    gain, poles = CASES[case]
    records = probe_records(FREQ, *two_pole_loop(gain, poles))
    t = tian_loop_gain(*records)
    assert np.allclose(t, loop_gain(gain, poles), rtol=1e-9)
    pm, fu = phase_margin(FREQ, t)
    pm_exact, fu_exact = exact_margin(gain, poles)
    assert pm == pytest.approx(pm_exact, abs=0.05)
    assert fu == pytest.approx(fu_exact, rel=1e-3)


def test_voltage_probe_alone_misses_the_gate_load():
    """Tv of run 1 alone reads the gate's own load wrongly; T does not."""
    gain, poles = CASES["two-pole"]
    v1, i1, v2, i2 = probe_records(FREQ, *two_pole_loop(gain, poles))
    pm_tv, _ = phase_margin(FREQ, -v1 / (v1 - 1))
    pm, _ = phase_margin(FREQ, tian_loop_gain(v1, i1, v2, i2))
    pm_exact, _ = exact_margin(gain, poles)
    assert pm == pytest.approx(pm_exact, abs=0.05)
    assert abs(pm_tv - pm_exact) > 5


def test_tian_loop_in_ngspice(tmp_path):
    """A two-pole loop broken as the loop bench breaks the followers."""
    run_ngspice("tian_loop.sp", tmp_path)
    plot = rawfile.read_plot(tmp_path / "loop_tian.raw", "ac")
    t = tian_loop_gain(*(plot.vector(n) for n in PROBE_RECORDS))
    pm, fu = phase_margin(plot.scale, t)
    pm_exact, fu_exact = exact_margin(1000, [1e3, 1e6])
    assert pm == pytest.approx(pm_exact, abs=1.0)
    assert fu == pytest.approx(fu_exact, rel=1e-2)


@pytest.mark.parametrize("fault", ["nan", "short"])
def test_garbled_probe_record_raises(fault):
    gain, poles = CASES["two-pole"]
    records = probe_records(FREQ, *two_pole_loop(gain, poles))
    if fault == "nan":
        records[2][40] = np.nan
    else:
        records[3] = records[3][:-1]
    with pytest.raises(MeasurementError, match="probe record"):
        tian_loop_gain(*records)
