# ---------------------------------------------------------------------------
# thd.py  harmonic distortion of a periodic transient
# ---------------------------------------------------------------------------
"""THD of an output against the fundamental of the input waveform.

The period comes from the input's rising crossings of its mid level. Both
waveforms are resampled uniformly over a whole number of periods at the end
of the run, so that every harmonic falls on an FFT bin. The first half of
the run is left to the start-up transient unless a period count is given.
"""

import numpy as np

from meas import MeasurementError
from meas.interpolate import (check_grid, check_values, resample, root_in,
                              sign_changes)

# ---------------------------------------------------------------------------
# settings
# ---------------------------------------------------------------------------
HARMONICS          = range(2, 10)   # 2nd to 9th
MINIMUM_PERIODS    = 4
MINIMUM_CROSSINGS  = 3
SAMPLES_PER_PERIOD = 128            # Nyquist at 64 times the fundamental
SETTLING_SHARE     = 0.5            # share of the run left to start-up


# ---------------------------------------------------------------------------
# period
# ---------------------------------------------------------------------------
def period(time, signal):
    """Period from the rising mid-level crossings of the run's second half."""
    time = check_grid(time, "thd time")
    signal = check_values(signal, time.size, "thd input").astype(float)
    tail = time >= time[0] + SETTLING_SHARE * (time[-1] - time[0])
    middle = 0.5 * (signal[tail].max() + signal[tail].min())
    level = signal - middle
    first = int(np.argmax(tail))
    rising = [i for i in sign_changes(level)
              if i >= first and level[i] < level[i + 1]]
    if len(rising) < MINIMUM_CROSSINGS:
        raise MeasurementError(
            f"input has {len(rising)} rising crossings in the second half "
            f"of the run, {MINIMUM_CROSSINGS} needed")
    times = np.array([root_in(time, level, i) for i in rising])
    count = np.arange(times.size)
    slope, _ = np.polyfit(count, times, 1)
    residual = times - (times[0] + slope * count)
    if np.max(np.abs(residual)) > 0.1 * slope:
        raise MeasurementError("input crossings are not periodic")
    return float(slope)


# ---------------------------------------------------------------------------
# spectrum
# ---------------------------------------------------------------------------
def _harmonic_amplitudes(samples, periods):
    """Peak amplitudes at the fundamental (index 1) and its harmonics."""
    spectrum = np.fft.rfft(samples) * 2 / samples.size
    orders = np.arange(1, max(HARMONICS) + 1)
    amplitudes = np.abs(spectrum[orders * periods])
    return dict(zip(orders.tolist(), amplitudes))


def thd(time, input_signal, output_signal, periods=None):
    """THD of the output in dB and the input's fundamental amplitude.

    periods: whole periods to analyse at the end of the run. By default the
    most that fit in the run's second half, at least four.
    """
    time = check_grid(time, "thd time")
    input_signal = check_values(input_signal, time.size, "thd input")
    output_signal = check_values(output_signal, time.size, "thd output")
    length = period(time, input_signal)
    if periods is None:
        periods = int((1 - SETTLING_SHARE) * (time[-1] - time[0]) / length)
    if periods < MINIMUM_PERIODS:
        raise MeasurementError(
            f"{periods} whole periods to analyse, {MINIMUM_PERIODS} needed")
    start = time[-1] - periods * length
    if start < time[0]:
        raise MeasurementError(
            f"{periods} periods of {length:.6g} s exceed the run")
    count = periods * SAMPLES_PER_PERIOD
    grid = start + length * np.arange(count) / SAMPLES_PER_PERIOD
    inputs  = _harmonic_amplitudes(resample(time, input_signal, grid), periods)
    outputs = _harmonic_amplitudes(resample(time, output_signal, grid), periods)
    if outputs[1] <= 0:
        raise MeasurementError("output has no fundamental")
    if inputs[1] <= 0:
        raise MeasurementError("input has no fundamental")
    distortion = np.sqrt(sum(outputs[h] ** 2 for h in HARMONICS))
    if distortion == 0:
        raise MeasurementError("output has no harmonics at all")
    return float(20 * np.log10(distortion / outputs[1])), float(inputs[1])
