from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from measure.wake_envelope import cycle_envelope
from measure.wrdata import MeasureError

# A wake fit has four free parameters
MIN_WAKE_POINTS = 8

# Where the model envelope is zero, its dB value is taken at this amplitude,
# so an error figure stays finite and large rather than infinite
FLOOR_VOLT = 1e-9


@dataclass(frozen=True)
class Wake:
    settled: float  # A_settled, output amplitude in V
    tau1: float  # fast time constant in s
    tau2: float  # slow time constant in s
    share: float  # s, the fast part's share
    delay: float  # t0 less the time EN rises, in s

    def __call__(self, time, enable):
        """Output amplitude when EN rises at enable."""
        return wake_envelope(time, enable + self.delay, self.settled, self.tau1, self.tau2, self.share)


def wake_envelope(time, start, settled, tau1, tau2, share):
    """Output amplitude of a wake that starts at t0 = start:

    A(t) = A_settled (1 - s exp(-(t - t0)/tau1) - (1 - s) exp(-(t - t0)/tau2))   for t > t0
    A(t) = 0                                                                      for t <= t0
    """
    elapsed = np.asarray(time, dtype=float) - start
    after = np.maximum(elapsed, 0.0)
    rising = settled * (1 - share * np.exp(-after / tau1) - (1 - share) * np.exp(-after / tau2))
    return np.where(elapsed > 0, rising, 0.0)


def decibel(amplitude):
    return 20 * np.log10(np.maximum(amplitude, FLOOR_VOLT))


def envelope_error_db(model, measured):
    """Largest abs(model - transistor) in dB over the given cycles."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.size == 0:
        raise MeasureError("the envelope error needs model and transistor envelopes of one nonzero length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise MeasureError("an envelope holds a value that is not finite")
    if np.any(measured <= 0):
        raise MeasureError("the transistor envelope is not positive on every cycle")
    return float(np.max(np.abs(decibel(model) - decibel(measured))))


def within_of_settled(amplitude, settled, range_db):
    """Cycles whose amplitude lies within range_db of the settled amplitude, either side."""
    if not (np.isfinite(settled) and settled > 0):
        raise MeasureError(f"the settled amplitude {settled!r} is not a positive number")
    amplitude = np.asarray(amplitude, dtype=float)
    with np.errstate(divide="ignore"):
        return np.abs(20 * np.log10(amplitude / settled)) <= range_db


def fit_wake(time, amplitude, enable, settled, longest):
    """Both time constants, the share and the delay of a wake, least squares on the dB error.

    EN rises at enable and A_settled is given, so only the shape is fitted. No
    time constant or delay may exceed longest, so the model settles within the
    record as the transistors must. tau1 is returned as the faster one."""
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if time.ndim != 1 or time.shape != amplitude.shape:
        raise MeasureError("wake fit: time and amplitude are not two vectors of one length")
    if len(time) < MIN_WAKE_POINTS:
        raise MeasureError(f"wake fit: {len(time)} points, at least {MIN_WAKE_POINTS} are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(amplitude)) and np.isfinite(enable)):
        raise MeasureError("wake fit: the data hold a value that is not finite")
    if not (np.isfinite(settled) and settled > 0):
        raise MeasureError(f"wake fit: the settled amplitude {settled!r} is not a positive number")
    if not (np.isfinite(longest) and longest > 0):
        raise MeasureError(f"wake fit: the longest time constant {longest!r} is not a positive number")
    if np.any(amplitude <= 0) or np.any(time <= enable):
        raise MeasureError("wake fit: every point must lie after EN rises, with a positive amplitude")

    # Times in ns keep the problem well scaled
    def error_db(x):
        tau1, tau2, share, delay = x
        model = wake_envelope(time, enable + delay * 1e-9, settled, tau1 * 1e-9, tau2 * 1e-9, share)
        return decibel(model) - decibel(amplitude)

    # The floor makes the error jump where a point crosses t0, so the fit
    # starts from several delays up to the first point and keeps the best.
    longest_ns = longest * 1e9
    first_ns = (time[0] - enable) * 1e9
    lower = [1e-3, 1e-3, 0.0, 0.0]
    upper = [longest_ns, longest_ns, 1.0, longest_ns]
    best = None
    for delay in np.linspace(0, min(first_ns, longest_ns), 5, endpoint=False):
        for tau1, tau2 in [(0.1, longest_ns / 4), (0.5, longest_ns / 2), (1.0, longest_ns / 8)]:
            start = np.clip([tau1, tau2, 0.5, delay], lower, upper)
            result = least_squares(error_db, start, bounds=(lower, upper), x_scale=[1, 1, 0.1, 1])
            if result.success and np.all(np.isfinite(result.x)) and (best is None or result.cost < best.cost):
                best = result
    if best is None:
        raise MeasureError("wake fit did not converge")

    tau1, tau2, share, delay = best.x
    if tau1 > tau2:
        tau1, tau2, share = tau2, tau1, 1 - share
    return Wake(float(settled), float(tau1 * 1e-9), float(tau2 * 1e-9), float(share), float(delay * 1e-9))


