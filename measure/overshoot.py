import argparse
import sys

import numpy as np

from measure import cli
from measure.waveform import require_span, window, window_mean
from measure.wrdata import MeasureError

AVERAGE_WINDOW = 2e-9
MIN_STEP_FRACTION = 0.005


def step_overshoot(time, signal, step, next_time, average_window=AVERAGE_WINDOW):
    """Overshoot of one step in percent of the step, beyond the final value in the step's direction."""
    before = window_mean(time, signal, step - average_window, step)
    final = window_mean(time, signal, next_time - average_window, next_time)
    size = final - before
    if size == 0 or abs(size) < MIN_STEP_FRACTION * abs(before):
        raise MeasureError(
            f"the step at {step * 1e9:.6g} ns goes from {before:.6g} to {final:.6g}, "
            f"less than {MIN_STEP_FRACTION:.1%} of the value before it"
        )

    _, values = window(time, signal, step, next_time)
    excursion = np.max((values - final) * np.sign(size))
    return 100 * max(excursion, 0.0) / abs(size)


def worst_overshoot(time, signal, steps, average_window=AVERAGE_WINDOW):
    if any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise MeasureError("the step times must increase")
    require_span(time, steps[0] - average_window, steps[-1], "the window before the first step")

    results = []
    for step, next_time in zip(steps, [*steps[1:], time[-1]]):
        if next_time - average_window <= step:
            raise MeasureError(
                f"the {average_window * 1e9:g} ns averaging window before {next_time * 1e9:.6g} ns "
                f"overlaps the step at {step * 1e9:.6g} ns"
            )
        results.append(step_overshoot(time, signal, step, next_time, average_window))
    return max(results)


def step_times(text):
    return [cli.finite(item) for item in text.split(",")]


def parser():
    result = argparse.ArgumentParser(
        prog="measure.overshoot",
        description="Worst overshoot over a series of steps, in percent of each step. The value before a step "
        "is the mean over the 2 ns before it, the final value the mean over the 2 ns before the next step "
        "or the end of the record. A down step's overshoot is its undershoot below the final value.",
    )
    result.add_argument("file", help="wrdata file in $SIGNOFF_DIR with time and the signal")
    result.add_argument("--signal", required=True, help="column that steps")
    result.add_argument("--steps", type=step_times, required=True, metavar="T1,T2,...",
                        help="step times in seconds, increasing")
    result.add_argument("--name", default="overshoot_pct", help="name of the printed figure (default %(default)s)")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    record = cli.load(args.file)
    time = record.scale("time")
    cli.emit({args.name: worst_overshoot(time, record.real(args.signal), args.steps)})


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.overshoot"))
