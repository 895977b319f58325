import numpy as np

from measure.wrdata import MeasureError


def require_span(time, start, stop, what):
    # Allow for rounding, so that a window computed back from the end still fits
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(
            f"{what} from {start * 1e9:.6g} ns to {stop * 1e9:.6g} ns is not inside the record "
            f"({time[0] * 1e9:.6g} ns to {time[-1] * 1e9:.6g} ns)"
        )


def window(time, values, start, stop):
    """Samples of the piecewise-linear waveform from start to stop, both ends included."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (
        np.concatenate(([start], time[inside], [stop])),
        np.concatenate(([ends[0]], values[inside], [ends[1]])),
    )


def window_mean(time, values, start, stop):
    """Time average from start to stop. The time steps of ngspice are not uniform."""
    t, v = window(time, values, start, stop)
    return np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start)


def rising_crossing(time, values, name="edge"):
    """Time of the first rising crossing of the middle of the column's own swing."""
    low, high = np.min(values), np.max(values)
    if high <= low:
        raise MeasureError(f"{name} never changes, so it has no rising edge")
    threshold = (low + high) / 2

    below = values < threshold
    rising = np.flatnonzero(below[:-1] & ~below[1:])
    if rising.size == 0:
        raise MeasureError(f"{name} never rises through its 50% level")

    i = rising[0]
    return time[i] + (threshold - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])
