# ---------------------------------------------------------------------------
# loop.py  phase margin of a loop gain
# ---------------------------------------------------------------------------
"""Phase margin of a negative-feedback loop gain T, closed loop T/(1 + T).

T is the return ratio of a loop broken at a gate by Tian's two probes: a
0 V source from the driving node to the gate and a current source into the
gate, one switched on in each of two AC runs. With v the driving node's
voltage and i the current from the gate side into the driving node through
the 0 V source, run 1 (voltage probe) giving v1, i1 and run 2 (current
probe) giving v2, i2,

    T = 1 / (2 (i1 v2 - v1 i2) + v1 + i2) - 1,

which holds with the loading of both sides and with reverse transmission
through the gate. PM = 180 + phase(T) at the first fall of |T| through 1,
with the phase unwrapped from the sweep's start and both interpolated in
log frequency.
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


def tian_loop_gain(v1, i1, v2, i2):
    """Return ratio T from the records of Tian's two probe runs."""
    records = [np.asarray(r, dtype=complex) for r in (v1, i1, v2, i2)]
    size = records[0].size
    for name, record in zip(("v1", "i1", "v2", "i2"), records):
        check_values(record, size, f"probe record {name}")
    v1, i1, v2, i2 = records
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(d == 0):
        raise MeasurementError("probe records give an infinite loop gain")
    return 1 / d - 1
