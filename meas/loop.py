# ---------------------------------------------------------------------------
# loop.py  phase margin of a loop gain
# ---------------------------------------------------------------------------
"""Phase margin of a negative-feedback loop gain T, closed loop T/(1 + T).

PM = 180 + phase(T) at the first fall of |T| through 1, with the phase
unwrapped from the sweep's start and both interpolated in log frequency.
A unity-gain follower gives its loop gain from the closed-loop response
H = V(out) / V(in) as T = H / (1 - H). A response that starts at or above
1 is first divided by its magnitude at the sweep start.
"""

import numpy as np

from meas import MeasurementError
from meas.interpolate import (check_grid, check_values, root_in, sign_changes,
                              value_at)

# ---------------------------------------------------------------------------
# settings
# ---------------------------------------------------------------------------
START_PHASE_LIMIT = 135.0   # deg, beyond this T starts as positive feedback


# ---------------------------------------------------------------------------
# phase margin
# ---------------------------------------------------------------------------
def phase_margin(freq, loop_gain):
    """Phase margin in degrees and the unity-gain frequency in Hz."""
    freq = check_grid(freq, "loop")
    if freq[0] <= 0:
        raise MeasurementError("loop: frequencies must be positive")
    loop_gain = check_values(loop_gain, freq.size, "loop gain").astype(complex)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasurementError("loop gain is zero at some points")
    x = np.log(freq)
    y = np.log(magnitude)
    if y[0] <= 0:
        raise MeasurementError(
            f"|T| is {magnitude[0]:.4g} at the sweep start, not above 1")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > START_PHASE_LIMIT:
        raise MeasurementError(
            f"T starts at {phase[0]:.1f} deg: positive feedback, check "
            f"the loop's sign")
    falling = sign_changes(y)
    if falling.size == 0:
        raise MeasurementError(
            f"|T| never falls through 1 in the sweep to {freq[-1]:.6g} Hz")
    at = root_in(x, y, falling[0])
    margin = 180.0 + value_at(x, phase, at)
    return float(margin), float(np.exp(at))


def follower_loop_gain(closed_loop):
    """Loop gain T = H / (1 - H) of a unity-gain follower."""
    closed_loop = np.asarray(closed_loop, dtype=complex)
    # A static gain just above 1, from the input pair's finite common-mode
    # rejection, would turn T negative at low frequency. Divide it out.
    if abs(closed_loop[0]) >= 1:
        closed_loop = closed_loop / (abs(closed_loop[0]) * (1 + 1e-9))
    error = 1 - closed_loop
    if np.any(error == 0):
        raise MeasurementError("follower response is exactly 1: T is infinite")
    return closed_loop / error


def follower_phase_margin(freq, closed_loop):
    """Phase margin and unity-gain frequency of a unity-gain follower."""
    closed_loop = check_values(closed_loop, np.size(freq), "follower")
    return phase_margin(freq, follower_loop_gain(closed_loop))
