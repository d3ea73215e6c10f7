# ---------------------------------------------------------------------------
# interpolate.py  local cubic interpolation on sweep grids
# ---------------------------------------------------------------------------
"""Four-point Lagrange interpolation and root finding on sampled data.

The benches sweep about 50 points a decade. A local cubic in log frequency
holds magnitudes and crossings to well under 0.1% on such a grid, where
straight lines between points would not.
"""

import numpy as np

from meas import MeasurementError

# ---------------------------------------------------------------------------
# settings
# ---------------------------------------------------------------------------
BISECTIONS = 80      # halvings of a bracket, below double precision


# ---------------------------------------------------------------------------
# grid checks
# ---------------------------------------------------------------------------
def check_grid(x, what, minimum_points=4):
    """Return x as a float array after checking it is a usable grid."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise MeasurementError(f"{what}: grid is not one-dimensional")
    if x.size < minimum_points:
        raise MeasurementError(
            f"{what}: grid has {x.size} points, needs {minimum_points}")
    if not np.all(np.isfinite(x)):
        raise MeasurementError(f"{what}: grid holds non-finite values")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{what}: grid is not strictly increasing")
    return x


def check_values(y, size, what):
    """Return y as an array of the grid's size with finite values."""
    y = np.asarray(y)
    if y.ndim != 1 or y.size != size:
        raise MeasurementError(
            f"{what}: {y.size} values against a grid of {size}")
    if not np.all(np.isfinite(y)):
        raise MeasurementError(f"{what}: data holds non-finite values")
    return y


# ---------------------------------------------------------------------------
# local cubic
# ---------------------------------------------------------------------------
def _stencil(size, index):
    """First of the four nodes around interval index."""
    return np.clip(np.asarray(index) - 1, 0, size - 4)


def _lagrange(xs, ys, x):
    """Evaluate the cubic through four nodes xs, ys at x (vectorised)."""
    total = 0
    for j in range(4):
        weight = 1.0
        for m in range(4):
            if m != j:
                weight = weight * (x - xs[m]) / (xs[j] - xs[m])
        total = total + weight * ys[j]
    return total


def resample(x, y, x_new):
    """Interpolate y(x) at x_new, each inside the grid."""
    x_new = np.asarray(x_new, dtype=float)
    if np.any(x_new < x[0]) or np.any(x_new > x[-1]):
        raise MeasurementError(
            f"point {x_new.min():.6g} to {x_new.max():.6g} outside the "
            f"grid {x[0]:.6g} to {x[-1]:.6g}")
    interval = np.clip(np.searchsorted(x, x_new, side="right") - 1,
                       0, x.size - 2)
    first = _stencil(x.size, interval)
    nodes = first[..., None] + np.arange(4)
    xs = np.moveaxis(x[nodes], -1, 0)
    ys = np.moveaxis(np.asarray(y)[nodes], -1, 0)
    return _lagrange(xs, ys, x_new)


def value_at(x, y, x0):
    """Interpolate y(x) at one point x0 inside the grid."""
    return resample(x, y, np.array([x0]))[0]


def sign_changes(y):
    """Intervals i where y changes sign from y[i] to y[i + 1]."""
    y = np.asarray(y, dtype=float)
    return np.nonzero(np.signbit(y[:-1]) != np.signbit(y[1:]))[0]


def root_in(x, y, index):
    """Root of the local cubic of y(x) between x[index] and x[index + 1]."""
    first = int(_stencil(x.size, index))
    xs = x[first:first + 4]
    ys = np.asarray(y, dtype=float)[first:first + 4]
    low, high = x[index], x[index + 1]
    y_low = _lagrange(xs, ys, low)
    if y_low == 0:
        return low
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        y_middle = _lagrange(xs, ys, middle)
        if y_middle == 0:
            return middle
        if np.signbit(y_middle) == np.signbit(y_low):
            low, y_low = middle, y_middle
        else:
            high = middle
    return 0.5 * (low + high)
