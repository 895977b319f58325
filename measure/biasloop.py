import argparse
import sys

import numpy as np

from measure import cli
from measure.overshoot import step_overshoot
from measure.waveform import require_span
from measure.wrdata import MeasureError


SMOOTH_WINDOW = 50e-12


def box_mean(time, signal, width):
    """Mean over the width before each sample (less at the start), exact for the piecewise-linear waveform."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    start = np.maximum(time - width, time[0])
    span = time - start
    values = (integral - np.interp(start, time, integral)) / np.where(span > 0, span, 1)
    return np.where(span > 0, values, signal)


def smooth(time, signal, width):
    """Two passes of a moving mean. They take out the collector tank's ringing near 24 GHz, which a
    wake excites and which two runs carry at slightly different phases, and keep the loops' own
    ringing at a few GHz."""
    if width == 0:
        return signal
    return box_mean(time, box_mean(time, signal, width), width)


def steady_overshoot(time, signal, step, width=SMOOTH_WINDOW):
    return step_overshoot(time, smooth(time, signal, width), step, time[-1])


def kick_overshoot(time, signal, base_time, base_signal, step, width=SMOOTH_WINDOW):
    """Overshoot of a step taken during the kick, after the same run without the step is taken away."""
    require_span(base_time, time[0], time[-1], "the baseline run")
    difference = smooth(time, signal, width) - np.interp(time, base_time, smooth(base_time, base_signal, width))
    return step_overshoot(time, difference, step, time[-1])


def loop_spec(text):
    """NAME:COLUMN, the loop's name in its figure and the stack current that it sets."""
    name, separator, column = text.partition(":")
    if not separator or not name or not column or not name.isidentifier():
        raise ValueError(text)
    return name, column


def parser():
    result = argparse.ArgumentParser(
        prog="measure.biasloop",
        description="Worst overshoot of each bias loop: a reference step in steady state, and a step during "
        "the kick, measured on the difference from the same run without the step. Each overshoot is in "
        "percent of its step, beyond the final value in the step's direction. Every loop prints "
        "overshoot_NAME_pct, and the figure (overshoot_pct by default) is the worst of all loops.",
    )
    result.add_argument("--loop", type=loop_spec, action="append", required=True, metavar="NAME:COLUMN",
                        help="a loop and the column of the stack current it sets, in every file; repeat per loop")
    result.add_argument("--steady", required=True, metavar="FILE:T", help="steady-state run and its step time")
    result.add_argument("--kick", required=True, metavar="FILE:T", help="run with a step during the kick")
    result.add_argument("--baseline", required=True, help="the kick run without its step")
    result.add_argument("--smooth", type=cli.finite, default=SMOOTH_WINDOW, metavar="SECONDS",
                        help="width of the moving mean, applied twice to every current first (default 50e-12, 0 for none)")
    result.add_argument("--name", default="overshoot_pct", help="name of the worst figure (default %(default)s)")
    return result


def split(text):
    name, separator, time = text.rpartition(":")
    if not separator or not name:
        raise MeasureError(f"{text!r} is not FILE:TIME")
    try:
        return name, cli.finite(time)
    except ValueError:
        raise MeasureError(f"{text!r} has no step time") from None


def load(name):
    record = cli.load(name)
    return record, record.scale("time")


def main(argv=None):
    args = parser().parse_args(argv)
    if args.smooth < 0:
        raise MeasureError(f"the smoothing width {args.smooth:g} s is negative")
    names = [f"overshoot_{name}_pct" for name, _ in args.loop] + [args.name]
    if len(set(names)) != len(names):
        raise MeasureError(f"figure names repeat: {', '.join(names)}")

    steady_file, steady_step = split(args.steady)
    kick_file, kick_step = split(args.kick)
    steady, steady_time = load(steady_file)
    kick, kick_time = load(kick_file)
    base, base_time = load(args.baseline)

    figures = {}
    for name, column in args.loop:
        try:
            figures[f"overshoot_{name}_pct"] = max(
                steady_overshoot(steady_time, steady.real(column), steady_step, args.smooth),
                kick_overshoot(kick_time, kick.real(column), base_time, base.real(column), kick_step, args.smooth),
            )
        except MeasureError as error:
            raise MeasureError(f"loop {name}: {error}") from None
    figures[args.name] = max(figures.values())
    cli.emit(figures)


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.biasloop"))
