from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from measure.wrdata import MeasureError

LOAD_OHM = 50.0

# A fit needs a few points for each free parameter
MIN_POINTS = 8

# The top of the record must lie this far below the small-signal gain, or the
# saturation and the knee are not in the data.
MIN_COMPRESSION_DB = 1.0


@dataclass(frozen=True)
class Rapp:
    gain: float  # G, output over input amplitude at small signal
    saturation: float  # A_sat, output amplitude in V
    knee: float  # p, larger is sharper

    def __call__(self, amplitude_in):
        return rapp(amplitude_in, self.gain, self.saturation, self.knee)


@dataclass(frozen=True)
class Saleh:
    alpha: float  # degrees per V^2
    beta: float  # 1 / V^2
    offset: float = 0.0  # small-signal phase in degrees

    def __call__(self, amplitude_in):
        return saleh_phase(amplitude_in, self.alpha, self.beta, self.offset)

    def shift(self, amplitude_in):
        """Phase relative to small signal."""
        return saleh_phase(amplitude_in, self.alpha, self.beta)


def rapp(amplitude_in, gain, saturation, knee):
    """A_out = G A_in / (1 + (G A_in / A_sat)^(2p))^(1/(2p))"""
    linear = gain * np.asarray(amplitude_in, dtype=float)
    return linear / (1 + (linear / saturation) ** (2 * knee)) ** (1 / (2 * knee))


def saleh_phase(amplitude_in, alpha, beta, offset=0.0):
    """phi = phi_0 + alpha A_in^2 / (1 + beta A_in^2), in degrees"""
    square = np.asarray(amplitude_in, dtype=float) ** 2
    return offset + alpha * square / (1 + beta * square)


def decibel(amplitude):
    return 20 * np.log10(amplitude)


def amplitude_dbm(amplitude, load=LOAD_OHM):
    """Power of a peak amplitude into the load, in dBm."""
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (2 * load) / 1e-3)


def dbm_amplitude(dbm, load=LOAD_OHM):
    """Peak amplitude that carries a power in dBm into the load."""
    return np.sqrt(2 * load * 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def checked_points(amplitude_in, values, what):
    amplitude_in = np.asarray(amplitude_in, dtype=float)
    values = np.asarray(values, dtype=float)
    if amplitude_in.ndim != 1 or amplitude_in.shape != values.shape:
        raise MeasureError(f"{what}: input and output are not two vectors of one length")
    if len(amplitude_in) < MIN_POINTS:
        raise MeasureError(f"{what}: {len(amplitude_in)} points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(amplitude_in)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: the data hold a value that is not finite")
    if np.any(amplitude_in <= 0):
        raise MeasureError(f"{what}: an input amplitude is not positive")
    if np.max(amplitude_in) < 2 * np.min(amplitude_in):
        raise MeasureError(f"{what}: the input spans less than 6 dB")
    return amplitude_in, values


def converged(result, what):
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasureError(f"{what} did not converge: {result.message}")
    return result.x


# AM-AM

def fit_rapp(amplitude_in, amplitude_out):
    """Rapp curve fitted to output against input amplitude, least squares on the dB error."""
    amplitude_in, amplitude_out = checked_points(amplitude_in, amplitude_out, "AM-AM fit")
    if np.any(amplitude_out <= 0):
        raise MeasureError("AM-AM fit: an output amplitude is not positive")

    order = np.argsort(amplitude_in)
    gain_db = decibel(amplitude_out[order] / amplitude_in[order])
    small_signal_db = np.max(gain_db[: max(3, len(gain_db) // 10)])
    compression_db = small_signal_db - gain_db[-1]
    if compression_db < MIN_COMPRESSION_DB:
        raise MeasureError(
            f"AM-AM fit: the gain at the largest input lies {compression_db:.3g} dB below its small-signal "
            f"value, under the {MIN_COMPRESSION_DB:g} dB a fit needs, so the record shows no compression"
        )

    # Logarithms keep G, A_sat and p positive
    def error_db(x):
        gain, saturation, knee = np.exp(x)
        return decibel(rapp(amplitude_in, gain, saturation, knee)) - decibel(amplitude_out)

    start = np.log([10 ** (small_signal_db / 20), np.max(amplitude_out), 1.0])
    x = converged(least_squares(error_db, start, method="lm"), "AM-AM fit")
    gain, saturation, knee = np.exp(x)
    return Rapp(float(gain), float(saturation), float(knee))


# AM-PM

def fit_saleh(amplitude_in, phase_deg):
    """Saleh phase curve with a constant offset, least squares on the error in degrees.

    beta is held at zero or above, so the curve has no pole at a real amplitude.
    The start is the best of a few fixed betas, for each of which alpha and the
    offset follow from a linear fit."""
    amplitude_in, phase_deg = checked_points(amplitude_in, phase_deg, "AM-PM fit")
    square = amplitude_in**2
    if np.ptp(phase_deg) == 0:
        raise MeasureError("AM-PM fit: the phase never moves")

    def linear_start(beta):
        basis = np.column_stack([square / (1 + beta * square), np.ones_like(square)])
        (alpha, offset), *_ = np.linalg.lstsq(basis, phase_deg, rcond=None)
        residual = basis @ [alpha, offset] - phase_deg
        return np.sum(residual**2), [alpha, beta, offset]

    betas = np.concatenate(([0.0], np.logspace(-2, 2, 17) / np.max(square)))
    start = min((linear_start(beta) for beta in betas), key=lambda pair: pair[0])[1]

    def error_deg(x):
        alpha, beta, offset = x
        return saleh_phase(amplitude_in, alpha, beta, offset) - phase_deg

    result = least_squares(
        error_deg, start, bounds=([-np.inf, 0.0, -np.inf], [np.inf, np.inf, np.inf]),
        x_scale=[max(abs(start[0]), 1.0), 1 / np.max(square), 1.0],
    )
    alpha, beta, offset = converged(result, "AM-PM fit")
    return Saleh(float(alpha), float(beta), float(offset))
