# ---------------------------------------------------------------------------
# power.py  idle supply current and start-up settling
# ---------------------------------------------------------------------------
"""Supply current after a supply ramp, and the time it takes to settle.

idd is the time-weighted mean magnitude over the last 10% of the run. The
settling time runs from the end of the ramp to the last time the current
leaves a band of 1% about idd. It must fall before the averaging window, or
the final value would itself be unsettled, and the current must not drift
by more than a quarter of the band over that window (the slope of a
straight line fitted to it, times its length), or a current that is still
creeping towards its final value would pass as settled.
"""

import numpy as np

from meas import MeasurementError
from meas.interpolate import check_grid, check_values

# ---------------------------------------------------------------------------
# settings
# ---------------------------------------------------------------------------
TAIL_SHARE = 0.10     # share of the run averaged for idd
BAND       = 0.01     # settling band, relative to idd
DRIFT      = 0.25     # largest drift over the window, relative to the band


# ---------------------------------------------------------------------------
# measures
# ---------------------------------------------------------------------------
def _mean(time, values, start):
    """Time-weighted mean of values from start to the end of the run."""
    keep = time > start
    t = np.concatenate(([start], time[keep]))
    v = np.concatenate(([np.interp(start, time, values)], values[keep]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def _check_drift(time, current, start, final):
    """Fail when a straight line fitted from start drifts over a quarter
    of the band by the run's end."""
    keep = time >= start
    t, v = time[keep], np.abs(current[keep])
    if t.size < 3:
        raise MeasurementError(
            f"only {t.size} points in the averaging window from {start:.6g} s")
    drift = np.polyfit(t - t[0], v, 1)[0] * (t[-1] - start)
    if abs(drift) > DRIFT * BAND * final:
        raise MeasurementError(
            f"supply current drifts {100 * drift / final:+.3g}% over the "
            f"last {100 * TAIL_SHARE:g}% of the run, more than "
            f"{100 * DRIFT * BAND:g}%: run longer")


def supply(time, current, ramp_end):
    """Final supply current idd in A and settling time in s.

    current is the supply current drawn by the circuit, positive when the
    supply delivers power.
    """
    time = check_grid(time, "power time")
    current = check_values(current, time.size, "supply current").astype(float)
    if not time[0] <= ramp_end < time[-1]:
        raise MeasurementError(
            f"ramp end {ramp_end:.6g} s is outside the run "
            f"{time[0]:.6g} to {time[-1]:.6g} s")
    tail_start = time[-1] - TAIL_SHARE * (time[-1] - time[0])
    if tail_start <= ramp_end:
        raise MeasurementError("run ends within 10% of the ramp's end")
    if _mean(time, current, tail_start) <= 0:
        raise MeasurementError(
            "supply current is not drawn from the supply: check its sign")
    final = _mean(time, np.abs(current), tail_start)
    keep = time > ramp_end
    t = np.concatenate(([ramp_end], time[keep]))
    v = np.concatenate(([np.interp(ramp_end, time, current)], current[keep]))
    excess = np.abs(v - final) - BAND * final
    outside = np.nonzero(excess > 0)[0]
    if outside.size and outside[-1] == t.size - 1:
        raise MeasurementError("supply current is outside 1% at the run's end")
    _check_drift(time, current, tail_start, final)
    if outside.size == 0:
        return final, 0.0
    last = outside[-1]
    settled = t[last] + (t[last + 1] - t[last]) * excess[last] / (
        excess[last] - excess[last + 1])
    if settled > tail_start:
        raise MeasurementError(
            f"supply current settles at {settled:.6g} s, inside the "
            f"averaging window from {tail_start:.6g} s: run longer")
    return final, float(settled - ramp_end)


def hold_release(time, gate, supply, ramp_end):
    """Release time of the start-up hold in s after the ramp's end, and
    the hold gate's last value in V.

    The hold is engaged while its gate lies above half the supply. The
    release is the last fall through that level. A gate that never rose
    there, or that is still above it at the run's end, fails.
    """
    time = check_grid(time, "hold time")
    gate = check_values(gate, time.size, "hold gate").astype(float)
    supply = check_values(supply, time.size, "hold supply").astype(float)
    level = 0.5 * supply
    high = gate > level
    if not np.any(high):
        raise MeasurementError("start-up hold never engaged")
    if high[-1]:
        raise MeasurementError("start-up hold still engaged at the run's end")
    last = np.nonzero(high)[0][-1]
    a = gate[last] - level[last]
    b = gate[last + 1] - level[last + 1]
    released = time[last] + (time[last + 1] - time[last]) * a / (a - b)
    return float(released - ramp_end), float(gate[-1])
