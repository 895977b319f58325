import numpy as np
from scipy.optimize import least_squares

from measure.wrdata import MeasureError

CARRIER_HZ = 24e9
NUMERATOR_ORDER = 3
DENOMINATOR_ORDER = 3
ITERATIONS = 8

# A stage's admittance matrix is fitted entry by entry with a rational function
# of s with real coefficients,
#
#     Y(s) = (a0 + a1 x + ... + an x^n) / (1 + b1 x + ... + bm x^m),  x = s / (2 pi 24 GHz),
#
# first by Sanathanan-Koerner iteration (linear least squares, each pass
# weighted by the last denominator), then refined by nonlinear least squares on
# the error itself. A fit is refused when its worst error exceeds
# MAX_FIT_ERROR of the block's largest entry.
MAX_FIT_ERROR = 0.02


class Rational:
    def __init__(self, numerator, denominator):
        self.numerator = np.asarray(numerator, dtype=float)
        self.denominator = np.asarray(denominator, dtype=float)

    def __call__(self, freq):
        x = 2j * np.pi * np.asarray(freq, dtype=float) / (2 * np.pi * CARRIER_HZ)
        top = np.polyval(self.numerator[::-1], x)
        bottom = 1 + x * np.polyval(self.denominator[::-1], x) if len(self.denominator) else 1
        return top / bottom


def _powers(x, order):
    return np.stack([x**k for k in range(order + 1)], axis=1)


def _sk_pass(x, y, weight, n, m):
    # N(x) - y (D(x) - 1) = y, split into real and imaginary rows
    numerator = _powers(x, n) / weight[:, None]
    denominator = -(y[:, None] * _powers(x, m)[:, 1:]) / weight[:, None]
    matrix = np.concatenate([numerator, denominator], axis=1)
    target = y / weight
    rows = np.concatenate([matrix.real, matrix.imag])
    rhs = np.concatenate([target.real, target.imag])
    solution, *_ = np.linalg.lstsq(rows, rhs, rcond=None)
    return solution[: n + 1], solution[n + 1 :]


def fit_rational(freq, y, scale, n=NUMERATOR_ORDER, m=DENOMINATOR_ORDER):
    """Rational function of s through complex samples y(freq), scaled errors against scale."""
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    if freq.shape != y.shape or len(freq) < 2 * (n + m + 1):
        raise MeasureError(f"{len(freq)} points cannot fit a rational function of order {n}/{m}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(y))) or scale <= 0:
        raise MeasureError("the samples to fit are not finite")

    x = 1j * freq / CARRIER_HZ
    weight = np.ones(len(freq))
    for _ in range(ITERATIONS):
        a, b = _sk_pass(x, y, weight, n, m)
        weight = np.abs(1 + x * np.polyval(b[::-1], x))
        if np.any(weight < 1e-9):
            raise MeasureError("the fit put a pole on the frequency axis")

    def residual(coefficients):
        model = Rational(coefficients[: n + 1], coefficients[n + 1 :])(freq)
        error = (model - y) / scale
        return np.concatenate([error.real, error.imag])

    refined = least_squares(residual, np.concatenate([a, b]), method="lm", max_nfev=2000)
    if not refined.success:
        raise MeasureError(f"the rational fit did not converge: {refined.message}")
    fit = Rational(refined.x[: n + 1], refined.x[n + 1 :])
    return fit, float(np.max(np.abs(fit(freq) - y)) / scale)


class Stage:
    """A stage's fitted admittance matrix at its own nodes."""

    def __init__(self, nodes, entries, error):
        self.nodes = nodes
        self.entries = entries
        self.fit_error = error

    def admittance(self, freq):
        size = len(self.nodes)
        y = np.empty((len(np.atleast_1d(freq)), size, size), dtype=complex)
        for i in range(size):
            for j in range(size):
                y[:, i, j] = self.entries[i][j](np.atleast_1d(freq))
        return y


def fit_stage(nodes, freq, y):
    """Fit every entry of a stage's admittance matrix (frequency, row, column)."""
    y = np.asarray(y, dtype=complex)
    if y.ndim != 3 or y.shape[1:] != (len(nodes), len(nodes)) or y.shape[0] != len(freq):
        raise MeasureError(f"the admittance data do not match the stage's {len(nodes)} nodes")
    scale = float(np.max(np.abs(y)))
    if not np.isfinite(scale) or scale == 0:
        raise MeasureError("the stage's admittance is zero or not finite")

    entries, worst = [], 0.0
    for i in range(len(nodes)):
        row = []
        for j in range(len(nodes)):
            fit, error = fit_rational(freq, y[:, i, j], scale)
            row.append(fit)
            worst = max(worst, error)
        entries.append(row)
    if worst > MAX_FIT_ERROR:
        raise MeasureError(f"the stage's fit misses by {100 * worst:.2f}% of its largest admittance")
    return Stage(list(nodes), entries, worst)
