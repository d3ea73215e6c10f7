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
STABLE = ("two-pole", "two-pole-wide")


@pytest.mark.parametrize("case", STABLE)
def test_margin_from_loop_gain(case):
    gain, poles = CASES[case]
    pm, fu = phase_margin(FREQ, loop_gain(gain, poles))
    pm_exact, fu_exact = exact_margin(gain, poles)
    assert pm == pytest.approx(pm_exact, abs=0.05)
    assert fu == pytest.approx(fu_exact, rel=1e-3)


def test_negative_margin_is_refused():
    """The three-pole loop's margin of -20.73 deg is outside 0 to 180."""
    with pytest.raises(MeasurementError, match=r"margin -20\.7\d deg"):
        phase_margin(FREQ, loop_gain(*CASES["three-pole"]))


def test_no_crossing_raises():
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(FREQ, loop_gain(1e12, [1e-2]))


def test_gain_below_one_raises():
    with pytest.raises(MeasurementError, match="not above 1 anywhere"):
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


def test_tile_like_loop_in_ngspice(tmp_path):
    """|T| below 1 at the sweep start, above it, then falling through it."""
    run_ngspice("tian_tile_loop.sp", tmp_path)
    plot = rawfile.read_plot(tmp_path / "loop_tian_tile.raw", "ac")
    t = tian_loop_gain(*(plot.vector(n) for n in PROBE_RECORDS))
    assert abs(t[0]) < 1
    pm, fu = phase_margin(plot.scale, t)
    pm_exact, fu_exact = exact_last_margin(*tile_like(*TILE_PROBE))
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


# ---------------------------------------------------------------------------
# loops inside the tile
# ---------------------------------------------------------------------------
# The filter's own loop holds a follower's |T| below 1 at low frequency, so
# |T| rises through 1 and falls through it again near fu.
def rational_gain(b, a, freq):
    _, t = signal.freqs(b, a, worN=2 * np.pi * np.asarray(freq))
    return t


def tile_like(gain, high_pass, poles):
    """gain (s/wh) / ((1 + s/wh) prod(1 + s/p)), frequencies in Hz."""
    wh = 2 * np.pi * high_pass
    a = np.polymul([1 / wh, 1], loop_denominator(poles))
    return [gain / wh, 0], a


def with_dip(gain, poles, dip, depth_q=(100, 0.2)):
    """A loop above 1 at the sweep start, cut below 1 near dip."""
    wn = 2 * np.pi * dip
    q_zero, q_pole = depth_q
    b = gain * np.array([1, wn / q_zero, wn ** 2])
    a = np.polymul([1, wn / q_pole, wn ** 2], loop_denominator(poles))
    return b, a


def loop_denominator(poles):
    a = [1.0]
    for p in poles:
        a = np.polymul(a, [1 / (2 * np.pi * p), 1])
    return a


def exact_last_margin(b, a):
    """Margin at the last fall of |T| through 1, solved from the poles."""
    def log_magnitude(log_f):
        return np.log(abs(rational_gain(b, a, [np.exp(log_f)])[0]))
    fine = np.logspace(1, 8, 7001)
    y = np.log(np.abs(rational_gain(b, a, fine)))
    falls = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    k = falls[-1]
    fu = np.exp(optimize.brentq(log_magnitude, np.log(fine[k]),
                                np.log(fine[k + 1]), xtol=1e-14))
    t = rational_gain(b, a, [fu])[0]
    return 180 + np.degrees(np.angle(t)), fu


def summer_like(f0, fu, pole):
    """The follower's (wu/s) plus the filter's (w0/s)^2, both through a
    pole: |T| starts far above 1 at -180 deg, as the summer's does."""
    w0, wu, wp = (2 * np.pi * f for f in (f0, fu, pole))
    return [wu, w0 ** 2], [1 / wp, 1, 0, 0]


TILE_CASES = {
    "rises-near-f0":  tile_like(100, 1e4, [1e5, 2e7]),
    "rises-late":     tile_like(30, 1e5, [3e5, 1e7]),
    "peaks-below-10": tile_like(9, 1.4e5, [5e5, 8e6]),
    "dip-below-one":  with_dip(1000, [1e4, 2e7], 1e5),
    "summer-like":    summer_like(150e3, 4e6, 8e6),
}


@pytest.mark.parametrize("case", TILE_CASES)
def test_margin_at_the_last_fall(case):
    b, a = TILE_CASES[case]
    t = rational_gain(b, a, FREQ)
    assert abs(t[0]) < 1 or case in ("dip-below-one", "summer-like")
    pm, fu = phase_margin(FREQ, t)
    pm_exact, fu_exact = exact_last_margin(b, a)
    assert 0 < pm_exact < 180
    assert pm == pytest.approx(pm_exact, abs=0.05)
    assert fu == pytest.approx(fu_exact, rel=1e-3)


def test_summer_like_case_starts_near_minus_180():
    b, a = TILE_CASES["summer-like"]
    t = rational_gain(b, a, FREQ)
    assert abs(t[0]) > 1e6
    assert abs(np.degrees(np.angle(t[0])) + 180) < 1
    reversed_t = -t / (1 + 2 * t)
    with pytest.raises(MeasurementError, match="swapped|not above 1"):
        phase_margin(FREQ, reversed_t)


def test_low_peak_as_in_the_tile_reads():
    """CV3 in the tile peaks near 6.7: such a loop still reads."""
    b, a = TILE_CASES["peaks-below-10"]
    t = rational_gain(b, a, FREQ)
    assert 3 < np.max(np.abs(t)) < 10
    pm, _ = phase_margin(FREQ, t)
    assert pm == pytest.approx(exact_last_margin(b, a)[0], abs=0.05)


def test_dip_case_crosses_one_three_times():
    """The dip case rises through 1 between two falls, the first not fu."""
    b, a = TILE_CASES["dip-below-one"]
    y = np.log(np.abs(rational_gain(b, a, FREQ)))
    changes = np.nonzero(np.signbit(y[:-1]) != np.signbit(y[1:]))[0]
    assert changes.size == 3
    _, fu = phase_margin(FREQ, rational_gain(b, a, FREQ))
    assert fu > 10 * FREQ[changes[1]]


def tile_probe_loop(gain, high_pass, poles, gate_share=0.5):
    """Tile-like loop of known T for the probe solver: the high pass and
    the first pole in the transconductance, the last pole at x."""
    s = 2j * np.pi * FREQ
    r = 1e4
    c = 1 / (2 * np.pi * poles[1] * r)
    high = (s / (2 * np.pi * high_pass)) / (1 + s / (2 * np.pi * high_pass))
    forward = gain / r * high / (1 + s / (2 * np.pi * poles[0]))
    driver = 1 / r + s * c * (1 - gate_share)
    gate = s * c * gate_share
    return forward, driver, gate


def placed_probe_records(freq, forward, driver, gate, plus, fed, read):
    """v1, i1, v2, i2 with the probes placed at will: the 0 V source from
    node plus to the other, the current source into node fed, v read at
    node read and i = -i(V). Nodes: 0 is x, 1 is xf."""
    minus = 1 - plus
    rows = []
    for volts, amps in ((1.0, 0.0), (0.0, 1.0)):
        v, i = [], []
        for k in range(freq.size):
            # unknowns: v(x), v(xf), current plus -> minus in the source
            matrix = np.zeros((3, 3), dtype=complex)
            matrix[0, :2] = driver[k], forward[k]
            matrix[1, 1] = gate[k]
            matrix[plus, 2] += 1
            matrix[minus, 2] -= 1
            matrix[2, plus], matrix[2, minus] = 1, -1
            rhs = np.zeros(3, dtype=complex)
            rhs[fed] += amps
            rhs[2] = volts
            solution = np.linalg.solve(matrix, rhs)
            v.append(solution[read])
            i.append(-solution[2])
        rows += [np.array(v), np.array(i)]
    return rows


TILE_PROBE = (100, 1e4, [1e5, 2e7])


def test_tian_records_of_a_tile_like_loop():
    gain, high_pass, poles = TILE_PROBE
    records = probe_records(FREQ, *tile_probe_loop(gain, high_pass, poles))
    t = tian_loop_gain(*records)
    b, a = tile_like(gain, high_pass, poles)
    assert np.allclose(t, rational_gain(b, a, FREQ), rtol=1e-9)
    pm, fu = phase_margin(FREQ, t)
    pm_exact, fu_exact = exact_last_margin(b, a)
    assert pm == pytest.approx(pm_exact, abs=0.05)
    assert fu == pytest.approx(fu_exact, rel=1e-3)


def reference_loop(case):
    """Probe solver inputs and the analytic b, a of a named loop."""
    if case == "two-pole":
        gain, poles = CASES["two-pole"]
        return two_pole_loop(gain, poles), ([gain], loop_denominator(poles))
    gain, high_pass, poles = TILE_PROBE
    return (tile_probe_loop(gain, high_pass, poles),
            tile_like(gain, high_pass, poles))


@pytest.mark.parametrize("case", ["two-pole", "tile-like"])
def test_bench_placement_reads_the_loop(case):
    """0 V source from x to xf, current into xf, v read at x."""
    loop, (b, a) = reference_loop(case)
    t = tian_loop_gain(*placed_probe_records(FREQ, *loop, 0, 1, 0))
    assert np.allclose(t, rational_gain(b, a, FREQ), rtol=1e-9)


@pytest.mark.parametrize("case", ["two-pole", "tile-like"])
def test_x_and_xf_exchanged_at_both_probes_read_the_same_loop(case):
    """Tian's ratio does not change when x and xf trade places in every
    probe line, so such a slip is harmless."""
    loop, (b, a) = reference_loop(case)
    t = tian_loop_gain(*placed_probe_records(FREQ, *loop, 1, 0, 1))
    assert np.allclose(t, rational_gain(b, a, FREQ), rtol=1e-9)


@pytest.mark.parametrize("case", ["two-pole", "tile-like"])
def test_reversed_loop_is_refused(case):
    """A reversed probe reads T' = -T / (1 + 2 T): |T'| stays near 1/2."""
    _, (b, a) = reference_loop(case)
    t = rational_gain(b, a, FREQ)
    with pytest.raises(MeasurementError, match="swapped|not above 1"):
        phase_margin(FREQ, -t / (1 + 2 * t))


@pytest.mark.parametrize("case", ["two-pole", "tile-like"])
def test_current_probe_on_the_driving_node_is_refused(case):
    """Current into x and v read at xf give -(T + 2), which never falls
    through 1."""
    loop, (b, a) = reference_loop(case)
    t = rational_gain(b, a, FREQ)
    misplaced = tian_loop_gain(*placed_probe_records(FREQ, *loop, 0, 0, 1))
    assert np.allclose(misplaced, -(t + 2), rtol=1e-9)
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(FREQ, misplaced)


def test_reversed_loop_with_a_high_peak_is_refused():
    """A reversed loop scaled above PEAK_LEAST still fails."""
    gain, poles = CASES["two-pole"]
    t = loop_gain(gain, poles)
    with pytest.raises(MeasurementError, match="swapped"):
        phase_margin(FREQ, 100 * (-t / (1 + 2 * t)))
