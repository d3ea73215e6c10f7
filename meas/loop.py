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
through the gate.

Inside the whole tile the filter's own loop shapes a follower's |T| below
about f0. It may hold |T| below 1 there, so that |T| rises through 1 and
falls through it again near the follower's fu, or, for the summer, add a
two-integrator slope that starts |T| far above 1 near -180 deg. The margin
is therefore read at the last fall of |T| through 1, as 180 + phase(T).
The phase is unwrapped over the sweep and taken modulo 360 where |T| last
falls through PEAK_LEAST before that crossing, where a follower loop lags
by 0 to 180 deg. Both are interpolated in log frequency.

Probes placed the wrong way round read -T / (1 + 2 T), which stays near
1/2 where the true |T| is large. A record is refused when |T| never
reaches PEAK_LEAST between its last rise through 1 (or the sweep's start)
and its last fall, when it does not lag by 0 to 180 deg where it last
falls through PEAK_LEAST, and when the margin falls outside 0 to 180 deg.
"""

import numpy as np

from meas import MeasurementError
from meas.interpolate import (check_grid, check_values, root_in, sign_changes,
                              value_at)

# ---------------------------------------------------------------------------
# settings
# ---------------------------------------------------------------------------
# Inside the tile the filter's loop holds a follower's |T| down up to a few
# times f0, so |T| peaks only near fu / (3 f0), 6.7 for CV3 at tt.
PEAK_LEAST  = 3.0      # least peak of |T| in a follower loop
LAG_SPAN    = (-180.0, 0.0)  # deg, phase of T where |T| last falls through PEAK_LEAST
MARGIN_SPAN = (0.0, 180.0)   # deg, outside this the loop or its record is bad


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
    if np.all(y <= 0):
        raise MeasurementError(
            f"|T| is not above 1 anywhere in the sweep (largest "
            f"{magnitude.max():.4g})")

    # last fall through 1, and the band above 1 that it ends
    changes = sign_changes(y)
    falling = changes[y[changes] > 0]
    if falling.size == 0:
        raise MeasurementError(
            f"|T| never falls through 1 in the sweep to {freq[-1]:.6g} Hz")
    last = falling[-1]
    rising = changes[(y[changes] <= 0) & (changes < last)]
    first = rising[-1] + 1 if rising.size else 0
    peak = first + int(np.argmax(y[first:last + 1]))
    if magnitude[peak] < PEAK_LEAST:
        raise MeasurementError(
            f"|T| peaks at {magnitude[peak]:.3g} below {PEAK_LEAST:g} between "
            f"{freq[first]:.4g} and {freq[last + 1]:.4g} Hz: no follower "
            f"loop, or its probes are swapped")

    # phase referred to the last fall through PEAK_LEAST
    above = y - np.log(PEAK_LEAST)
    drops = sign_changes(above[peak:last + 2]) + peak
    drops = drops[above[drops] >= 0]
    reference = root_in(x, above, drops[-1])
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    lag = value_at(x, phase, reference)
    phase -= 360.0 * np.round(lag / 360.0)
    lag -= 360.0 * np.round(lag / 360.0)
    low, high = LAG_SPAN
    if not low < lag < high:
        raise MeasurementError(
            f"T is at {lag:.1f} deg where |T| falls through {PEAK_LEAST:g} "
            f"({np.exp(reference):.4g} Hz), not lagging by 0 to 180 deg: "
            f"positive feedback, or swapped probes")

    at = root_in(x, y, last)
    margin = 180.0 + value_at(x, phase, at)
    low, high = MARGIN_SPAN
    if not low <= margin <= high:
        raise MeasurementError(
            f"phase margin {margin:.2f} deg at {np.exp(at):.4g} Hz is "
            f"outside {low:g} to {high:g} deg: unstable loop, or swapped "
            f"probes")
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
