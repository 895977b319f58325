import argparse
import sys

import numpy as np

from measure import cli
from measure.overshoot import step_overshoot
from measure.waveform import require_span
from measure.wrdata import MeasureError


def steady_overshoot(time, signal, step):
    return step_overshoot(time, signal, step, time[-1])


def kick_overshoot(time, signal, base_time, base_signal, step):
    """Overshoot of a step taken during the kick, after the same run without the step is taken away."""
    require_span(base_time, time[0], time[-1], "the baseline run")
    difference = signal - np.interp(time, base_time, base_signal)
    return step_overshoot(time, difference, step, time[-1])


def parser():
    result = argparse.ArgumentParser(
        prog="measure.biasloop",
        description="Worst overshoot of the bias loop: a reference step in steady state, and a step during "
        "the kick, measured on the difference from the same run without the step. Each overshoot is in "
        "percent of its step, beyond the final value in the step's direction.",
    )
    result.add_argument("--signal", required=True, help="column that steps, in every file")
    result.add_argument("--steady", required=True, metavar="FILE:T", help="steady-state run and its step time")
    result.add_argument("--kick", required=True, metavar="FILE:T", help="run with a step during the kick")
    result.add_argument("--baseline", required=True, help="the kick run without its step")
    result.add_argument("--name", default="overshoot_pct", help="name of the printed figure (default %(default)s)")
    return result


def split(text):
    name, separator, time = text.rpartition(":")
    if not separator or not name:
        raise MeasureError(f"{text!r} is not FILE:TIME")
    try:
        return name, cli.finite(time)
    except ValueError:
        raise MeasureError(f"{text!r} has no step time") from None


def load(name, signal):
    record = cli.load(name)
    return record.scale("time"), record.real(signal)


def main(argv=None):
    args = parser().parse_args(argv)
    steady_file, steady_step = split(args.steady)
    kick_file, kick_step = split(args.kick)

    time, signal = load(steady_file, args.signal)
    steady = steady_overshoot(time, signal, steady_step)
    time, signal = load(kick_file, args.signal)
    base_time, base_signal = load(args.baseline, args.signal)
    kick = kick_overshoot(time, signal, base_time, base_signal, kick_step)
    cli.emit({args.name: max(steady, kick)})


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.biasloop"))
