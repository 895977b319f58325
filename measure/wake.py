import argparse
import sys

import numpy as np

from measure import cli
from measure.waveform import require_span, rising_crossing, window_mean
from measure.wrdata import MeasureError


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


def parser():
    result = argparse.ArgumentParser(
        prog="measure.wake",
        description="Wake time: from the first rising 50% crossing of the edge column until the signal "
        "last lies outside tolerance*|settled| of its settled value, the mean over the last settle window.",
    )
    result.add_argument("file", help="wrdata file in $SIGNOFF_DIR with time, the signal and the edge column")
    result.add_argument("--signal", required=True, help="column that settles")
    result.add_argument("--edge", required=True, help="column whose first rising edge starts the count")
    result.add_argument("--tolerance", type=cli.positive, default=0.10,
                        help="band as a fraction of |settled| (default 0.10)")
    result.add_argument("--settle-window", type=cli.positive, default=20e-9,
                        help="seconds at the end of the record that define the settled value (default 20e-9)")
    result.add_argument("--name", default="wake_ns", help="name of the printed figure (default %(default)s)")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    record = cli.load(args.file)
    time = record.scale("time")
    seconds = wake_time(time, record.real(args.signal), record.real(args.edge), args.tolerance, args.settle_window)
    cli.emit({args.name: seconds * 1e9})


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.wake"))
