import argparse
import sys

import numpy as np

from measure import cli
from measure.waveform import require_span, rising_crossing, window_mean
from measure.wrdata import MeasureError

GAP_START_TOLERANCE = 0.02


def wake_time(time, signal, edge, tolerance, settle_window):
    """Seconds from the first rising edge until the signal last lies outside its settling band."""
    edge_time = rising_crossing(time, edge)
    settle_start = time[-1] - settle_window
    require_span(time, settle_start, time[-1], "the settle window")
    if edge_time >= settle_start:
        raise MeasureError(f"the edge at {edge_time * 1e9:.6g} ns is inside the settle window")

    settled = window_mean(time, signal, settle_start, time[-1])
    if settled == 0:
        raise MeasureError("the settled value is zero, so the band around it is empty")
    band = tolerance * abs(settled)

    deviation = signal - settled
    outside = np.flatnonzero((time >= edge_time) & (np.abs(deviation) > band))
    if outside.size == 0:
        return 0.0

    # Interpolate where the last excursion comes back through the band edge
    last = outside[-1]
    if last == len(time) - 1:
        leave = time[-1]
    else:
        bound = np.copysign(band, deviation[last])
        slope = (deviation[last + 1] - deviation[last]) / (time[last + 1] - time[last])
        leave = time[last] + (bound - deviation[last]) / slope

    if leave >= settle_start:
        raise MeasureError(
            f"the signal is still outside {tolerance:g} of {settled:.6g} at {leave * 1e9:.6g} ns, "
            f"inside the settle window from {settle_start * 1e9:.6g} ns"
        )
    return leave - edge_time


def settled_value(time, signal, settle_window):
    require_span(time, time[-1] - settle_window, time[-1], "the settle window")
    return window_mean(time, signal, time[-1] - settle_window, time[-1])


def crossings(time, values, name):
    """Times where the column crosses the middle of its own swing, rising and falling."""
    low, high = np.min(values), np.max(values)
    if high <= low:
        raise MeasureError(f"{name} never changes, so it has no edges")
    threshold = (low + high) / 2

    above = values >= threshold
    changes = np.flatnonzero(above[:-1] != above[1:])
    times = time[changes] + (threshold - values[changes]) * (time[changes + 1] - time[changes]) / (
        values[changes + 1] - values[changes]
    )
    return times, above[changes + 1]


def gap_reading(time, edge, delay, name):
    """Start of the gap and the time that lies delay after the edge comes back."""
    times, rising = crossings(time, edge, name)
    falls = np.flatnonzero(~rising)
    if falls.size == 0:
        raise MeasureError(f"{name} never falls, so the record holds no gap")
    fall = falls[0]
    if fall + 1 >= len(times):
        raise MeasureError(f"{name} falls at {times[fall] * 1e9:.6g} ns and never comes back")

    rise = times[fall + 1]
    reading = rise + delay
    if fall + 2 < len(times) and times[fall + 2] <= reading:
        raise MeasureError(
            f"{name} falls again at {times[fall + 2] * 1e9:.6g} ns, before the reading at {reading * 1e9:.6g} ns"
        )
    require_span(time, rise, reading, f"the {delay * 1e9:g} ns after the gap")
    return times[fall], reading


def gap_error(time, signal, edge, settled, delay, name="edge"):
    """Deviation in percent of |settled| that lies delay after the end of an EN-low gap.

    The run must be settled before the gap, within GAP_START_TOLERANCE of the
    settled value of the wake run, or it cannot show what the gap did. Before
    means until EN has fallen a tenth of its swing, because the edge itself
    couples into the collector currents for a few tens of ps.
    """
    if settled == 0:
        raise MeasureError("the settled value is zero, so the deviation has no scale")
    fall, reading = gap_reading(time, edge, delay, name)

    high, low = np.max(edge), np.min(edge)
    falling = np.flatnonzero((time <= fall) & (edge >= high - 0.1 * (high - low)))
    before = signal[: falling[-1] + 1]
    start = np.max(np.abs(before - settled)) / abs(settled)
    if start > GAP_START_TOLERANCE:
        raise MeasureError(
            f"the run lies {100 * start:.3g}% from the settled value {settled:.6g} before the gap, "
            f"so it did not start settled"
        )
    return 100 * abs(np.interp(reading, time, signal) - settled) / abs(settled)


def named_column(text):
    """NAME:COLUMN, the figure's name and the column it reads."""
    name, separator, column = text.partition(":")
    if not separator or not name or not column:
        raise ValueError(text)
    return name, column


def parser():
    result = argparse.ArgumentParser(
        prog="measure.wake",
        description="Wake of each stack from the first rising 50% crossing of the edge column until its "
        "current last lies outside tolerance*|settled| of the settled value, the mean over the last settle "
        "window. Optionally the settled current in mA, and the largest deviation from the settled value, "
        "in percent, of every stack a fixed delay after EN returns in each gap run.",
    )
    result.add_argument("file", help="wrdata file of the cold wake in $SIGNOFF_DIR, with time, the currents and the edge")
    result.add_argument("--edge", required=True, help="EN column, in every file")
    result.add_argument("--wake", type=named_column, action="append", required=True, metavar="NAME:COLUMN",
                        help="print the wake time of COLUMN in ns as NAME; repeat for every stack")
    result.add_argument("--current-ma", type=named_column, action="append", default=[], metavar="NAME:COLUMN",
                        help="print the settled value of the current COLUMN in mA as NAME; it must be positive")
    result.add_argument("--tolerance", type=cli.positive, default=0.10,
                        help="band as a fraction of |settled| (default 0.10)")
    result.add_argument("--settle-window", type=cli.positive, default=20e-9,
                        help="seconds at the end of the record that define the settled value (default 20e-9)")
    result.add_argument("--gap", action="append", default=[], metavar="FILE",
                        help="run that starts settled and holds one EN-low gap; repeat for every gap")
    result.add_argument("--gap-delay", type=cli.positive, default=20e-9,
                        help="seconds after EN returns at which the stacks are read (default 20e-9)")
    result.add_argument("--gap-name", default="gap_error_pct", help="name of the gap figure (default %(default)s)")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    names = [name for name, _ in args.wake + args.current_ma] + ([args.gap_name] if args.gap else [])
    if len(set(names)) != len(names):
        raise MeasureError(f"figure names repeat: {', '.join(names)}")

    record = cli.load(args.file)
    time = record.scale("time")
    edge = record.real(args.edge)
    figures = {}
    settled = {}
    for name, column in args.wake:
        signal = record.real(column)
        figures[name] = wake_time(time, signal, edge, args.tolerance, args.settle_window) * 1e9
        settled[column] = settled_value(time, signal, args.settle_window)

    for name, column in args.current_ma:
        current = settled_value(time, record.real(column), args.settle_window)
        if current <= 0:
            raise MeasureError(f"{column} settles at {current:.6g} A; a stack draws a positive current")
        figures[name] = current * 1e3

    errors = []
    for gap_file in args.gap:
        gap = cli.load(gap_file)
        gap_time = gap.scale("time")
        gap_edge = gap.real(args.edge)
        for column, value in settled.items():
            try:
                errors.append(gap_error(gap_time, gap.real(column), gap_edge, value, args.gap_delay, args.edge))
            except MeasureError as error:
                raise MeasureError(f"{gap_file}, {column}: {error}") from None
    if errors:
        figures[args.gap_name] = max(errors)

    cli.emit(figures)


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.wake"))
