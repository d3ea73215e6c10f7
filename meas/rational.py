# ---------------------------------------------------------------------------
# rational.py  vector fitting with a shared denominator
# ---------------------------------------------------------------------------
"""Rational fit of several responses that share their poles.

Each response k is fitted as d_k + sum_n r_kn / (s - p_n), the poles p_n
common to all, the residues r_kn and constants d_k free, which leaves each
numerator its own zeros. The poles come from relaxed vector fitting
(Gustavsen and Semlyen, 1999, with Gustavsen's relaxation of 2006), a
Sanathanan-Koerner iteration on a partial-fraction basis that stays well
conditioned where a power basis in s would not. s must be scaled to the
band by the caller. Poles are never flipped into the left half-plane: an
unstable pair must show as one.
"""

import numpy as np

from meas import MeasurementError

# ---------------------------------------------------------------------------
# settings
# ---------------------------------------------------------------------------
ITERATIONS   = 40       # pole relocations at most
SETTLED      = 1e-10    # relative pole movement that ends the relocation
START_DAMP   = 0.01     # real part of each starting pole over its imaginary
REAL_SPLIT   = 1e-9     # |Im p| / |p| below this counts as a real pole
RELAX_FLOOR  = 1e-8     # smallest |d| of the relaxed weight function


# ---------------------------------------------------------------------------
# basis
# ---------------------------------------------------------------------------
def _tidy(poles):
    """Real poles, then complex pairs as (p, conj p) with Im p > 0."""
    poles = np.asarray(poles, dtype=complex)
    real = np.abs(poles.imag) <= REAL_SPLIT * np.abs(poles)
    reals = np.sort(poles[real].real).astype(complex)
    upper = poles[~real & (poles.imag > 0)]
    upper = upper[np.argsort(np.abs(upper))]
    lower = poles[~real & (poles.imag < 0)]
    if upper.size != lower.size:
        raise MeasurementError("rational fit: complex poles without partners")
    tidy = list(reals)
    for p in upper:
        tidy += [p, np.conj(p)]
    return np.array(tidy, dtype=complex)


def _kinds(poles):
    """0 for a real pole, 1 and 2 for the two members of a complex pair."""
    kinds = np.zeros(poles.size, dtype=int)
    n = 0
    while n < poles.size:
        if poles[n].imag == 0:
            n += 1
        else:
            kinds[n], kinds[n + 1] = 1, 2
            n += 2
    return kinds


def _basis(s, poles, kinds):
    """Real-coefficient partial-fraction basis, one column per pole."""
    phi = np.empty((s.size, poles.size), dtype=complex)
    for n, p in enumerate(poles):
        if kinds[n] == 0:
            phi[:, n] = 1 / (s - p)
        elif kinds[n] == 1:
            phi[:, n] = 1 / (s - p) + 1 / (s - np.conj(p))
            phi[:, n + 1] = 1j / (s - p) - 1j / (s - np.conj(p))
    return phi


def _stack(matrix):
    return np.vstack([matrix.real, matrix.imag])


def starting_poles(order, low, high):
    """Lightly damped pairs spread in log frequency, and one real pole."""
    pairs = order // 2
    poles = []
    if order % 2:
        poles.append(-np.sqrt(low * high))
    for w in np.logspace(np.log10(low), np.log10(high), pairs) if pairs else []:
        poles += [complex(-START_DAMP * w, w), complex(-START_DAMP * w, -w)]
    return np.array(poles, dtype=complex)


# ---------------------------------------------------------------------------
# pole relocation
# ---------------------------------------------------------------------------
def _relocate(s, f, poles):
    """One relaxed vector-fitting step: zeros of the weight function."""
    kinds = _kinds(poles)
    n = poles.size
    phi = _basis(s, poles, kinds)
    ones = np.ones((s.size, 1))
    blocks, targets = [], []
    for fk in f:
        a = _stack(np.hstack([phi, ones, -fk[:, None] * phi,
                              -fk[:, None]]))
        q, r = np.linalg.qr(a)
        blocks.append(r[n + 1:, n + 1:])
        targets.append(np.zeros(n + 1))
    # relaxation: the weight function's mean over the band is 1
    scale = np.sqrt(sum(np.sum(np.abs(fk) ** 2) for fk in f)) / s.size
    row = np.concatenate([np.sum(phi, axis=0).real, [s.size]]) * scale
    blocks.append(row[None, :])
    targets.append(np.array([s.size * scale]))
    matrix = np.vstack(blocks)
    vector = np.concatenate(targets)
    column = np.linalg.norm(matrix, axis=0)
    column[column == 0] = 1
    solution, *_ = np.linalg.lstsq(matrix / column, vector, rcond=None)
    solution = solution / column
    c, d = solution[:n], solution[n]
    if abs(d) < RELAX_FLOOR:
        d = RELAX_FLOOR * (1 if d >= 0 else -1)
    # zeros of sigma = d + sum c phi: eigenvalues of A - b c / d
    a_matrix = np.zeros((n, n))
    b = np.zeros(n)
    for m, p in enumerate(poles):
        if kinds[m] == 0:
            a_matrix[m, m] = p.real
            b[m] = 1
        elif kinds[m] == 1:
            a_matrix[m:m + 2, m:m + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            b[m], b[m + 1] = 2, 0
    zeros = np.linalg.eigvals(a_matrix - np.outer(b, c) / d)
    return _tidy(zeros)


def residues(s, f, poles):
    """Residues r[k, n] and constants d[k] for fixed poles, and the fits."""
    kinds = _kinds(poles)
    phi = _basis(s, poles, kinds)
    a = _stack(np.hstack([phi, np.ones((s.size, 1))]))
    column = np.linalg.norm(a, axis=0)
    column[column == 0] = 1
    n = poles.size
    r = np.empty((len(f), n), dtype=complex)
    d = np.empty(len(f))
    fits = []
    for k, fk in enumerate(f):
        x, *_ = np.linalg.lstsq(a / column, np.concatenate([fk.real, fk.imag]),
                                rcond=None)
        x = x / column
        fits.append(phi @ x[:n] + x[n])
        d[k] = x[n]
        m = 0
        while m < n:
            if kinds[m] == 0:
                r[k, m] = x[m]
                m += 1
            else:
                r[k, m] = x[m] + 1j * x[m + 1]
                r[k, m + 1] = np.conj(r[k, m])
                m += 2
    return r, d, np.array(fits)


def fit(s, f, order, band):
    """Poles, residues, constants and rms misfit of one order.

    s holds the scaled complex frequencies, f the responses (one row each,
    already weighted), band the lowest and highest |s| of the fit.
    """
    s = np.asarray(s, dtype=complex)
    f = np.atleast_2d(np.asarray(f, dtype=complex))
    poles = starting_poles(order, *band)
    for _ in range(ITERATIONS):
        with np.errstate(all="ignore"):
            moved = _relocate(s, f, poles)
        if moved.size != poles.size or not np.all(np.isfinite(moved)):
            raise MeasurementError(
                f"rational fit of order {order} lost its poles")
        settled = (moved.size == poles.size and np.max(
            np.abs(np.sort_complex(moved) - np.sort_complex(poles))
            / np.abs(np.sort_complex(moved))) < SETTLED)
        poles = moved
        if settled:
            break
    r, d, fits = residues(s, f, poles)
    misfit = float(np.sqrt(np.mean(np.abs(fits - f) ** 2)))
    return poles, r, d, misfit
