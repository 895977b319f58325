import argparse
import sys

import numpy as np

from measure import cli, supply
from measure.waveform import require_span, rising_crossing, window
from measure.wake import crossings
from measure.wrdata import MeasureError

LOAD_OHM = 50.0
POINTS_PER_CYCLE = 128

# Linear interpolation between the simulator's points loses sinc^2(f/fs) of the
# amplitude, 0.07 dB at 20 points a cycle, so a coarser record is refused.
MIN_SAMPLES_PER_CYCLE = 20


def fundamental_amplitude(time, values, freq, start, cycles):
    """Peak amplitude at freq from a single-bin DFT over whole cycles from start."""
    stop = start + cycles / freq
    require_span(time, start, stop, f"the {cycles}-cycle window")

    samples = np.count_nonzero((time >= start) & (time <= stop))
    if samples < MIN_SAMPLES_PER_CYCLE * cycles:
        raise MeasureError(
            f"only {samples} samples in {cycles} cycles, at least {MIN_SAMPLES_PER_CYCLE} a cycle are needed"
        )

    # Uniform resampling
    points = POINTS_PER_CYCLE * cycles
    grid = start + np.arange(points) / (POINTS_PER_CYCLE * freq)
    uniform = np.interp(grid, time, values)

    return np.abs(2 / points * np.sum(uniform * np.exp(-2j * np.pi * freq * grid)))


def power_watt(amplitude, load=LOAD_OHM):
    return amplitude**2 / (2 * load)


def dbm(watt):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(watt / 1e-3)


def last_cycles_start(time, freq, cycles):
    return time[-1] - cycles / freq


def peak_of(columns):
    """Largest value over all the given columns."""
    if not columns:
        raise MeasureError("no column to take a peak from")
    return max(float(np.max(values)) for values in columns)


def window_peak(time, columns, start, stop):
    """Largest value over all the given columns between start and stop, ends interpolated."""
    require_span(time, start, stop, "the settled window")
    return peak_of([window(time, values, start, stop)[1] for values in columns])


def window_trough(time, values, start, stop):
    """Lowest value of one column between start and stop, ends interpolated."""
    require_span(time, start, stop, "the settled window")
    return float(np.min(window(time, values, start, stop)[1]))


def pulse_span(time, gate, name):
    """First rising 50% crossing of the gate column and its next falling one, or the record's end."""
    start = rising_crossing(time, gate, name)
    times, rising = crossings(time, gate, name)
    falls = times[(~rising) & (times > start)]
    return start, (falls[0] if falls.size else time[-1])


def droop_db(time, values, freq, start, stop, cycles):
    """Power of the first cycles after start less the power of the last cycles before stop, in dB."""
    if stop - start < 2 * cycles / freq:
        raise MeasureError(
            f"the pulse from {start * 1e9:.6g} ns to {stop * 1e9:.6g} ns holds fewer than twice {cycles} cycles"
        )
    first = fundamental_amplitude(time, values, freq, start, cycles)
    last = fundamental_amplitude(time, values, freq, stop - cycles / freq, cycles)
    if first <= 0 or last <= 0:
        raise MeasureError("the carrier is absent from the first or the last cycles of the pulse")
    return float(20 * np.log10(first / last))


def named_vector(text):
    """NAME:VECTOR, the figure's name and the column it reads."""
    name, separator, column = text.partition(":")
    if not separator or not name or not column:
        raise ValueError(text)
    return name, column


def parser():
    result = argparse.ArgumentParser(
        prog="measure.pout",
        description="Power of the carrier into 50 ohm, from a single-bin DFT over whole cycles "
        "of the transient output (resampled uniformly). The window is the last cycles of the record, "
        "or starts a delay after the first rising 50% edge of an enable column.",
    )
    result.add_argument("file", help="wrdata file in $SIGNOFF_DIR with time and the output voltage")
    result.add_argument("--signal", default="v(rfout)", help="output voltage column (default %(default)s)")
    result.add_argument("--cycles", type=cli.positive_int, default=50, help="carrier cycles in the window (default 50)")
    result.add_argument("--freq", type=cli.positive, default=24e9, help="carrier frequency in Hz (default 24e9)")
    result.add_argument("--start-after-edge", metavar="COLUMN",
                        help="start the window after the first rising 50%% crossing of this column")
    result.add_argument("--delay", type=cli.finite, default=0.0,
                        help="seconds from that crossing to the window start (default 0)")
    result.add_argument("--name", default="pout_dbm", help="name of the printed figure (default %(default)s)")
    result.add_argument("--vce-prefix", metavar="PREFIX",
                        help="also print PREFIXpeak_v, the largest value of every column whose name starts "
                        "with PREFIX over the whole record, turn-on included, and PREFIXsettled_v, the largest "
                        "over the window alone")
    result.add_argument("--trough", metavar="COLUMN",
                        help="also print the lowest value of this column over the window")
    result.add_argument("--trough-name", default="vce_trough_v",
                        help="name of the printed trough (default %(default)s)")
    result.add_argument("--pin", type=supply.pin_spec, action="append", metavar="NAME:VOLTAGE:[+-]CURRENT",
                        help="also print pdc_mw, the sum of mean(v*i) of these supply pins over the window, "
                        "with the pin syntax of measure.supply; repeat for every pin")
    result.add_argument("--droop", action="store_true",
                        help="also print droop_db, the power of the first --cycles cycles less that of the last "
                        "--cycles cycles, of the pulse from the rising to the next falling 50%% crossing of the "
                        "--start-after-edge column (to the record's end if it never falls), or of the whole "
                        "record without that option")
    result.add_argument("--swing", type=named_vector, action="append", default=[], metavar="NAME:VECTOR",
                        help="also print the amplitude in V at --freq of VECTOR as NAME, over the same cycles "
                        "as the output power; repeat for every vector")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    if args.delay != 0 and not args.start_after_edge:
        raise MeasureError("--delay needs --start-after-edge")
    names = [args.name] + [name for name, _ in args.swing] + (["droop_db"] if args.droop else [])
    if len(set(names)) != len(names):
        raise MeasureError(f"figure names repeat: {', '.join(names)}")
    record = cli.load(args.file)
    time = record.scale("time")
    output = record.real(args.signal)

    if args.start_after_edge:
        edge = rising_crossing(time, record.real(args.start_after_edge), args.start_after_edge)
        start = edge + args.delay
    else:
        start = last_cycles_start(time, args.freq, args.cycles)
    stop = start + args.cycles / args.freq
    amplitude = fundamental_amplitude(time, output, args.freq, start, args.cycles)
    figures = {args.name: float(dbm(power_watt(amplitude)))}

    for name, column in args.swing:
        figures[name] = float(fundamental_amplitude(time, record.real(column), args.freq, start, args.cycles))

    if args.droop:
        if args.start_after_edge:
            first, last = pulse_span(time, record.real(args.start_after_edge), args.start_after_edge)
        else:
            first, last = time[0], time[-1]
        figures["droop_db"] = droop_db(time, output, args.freq, first, last, args.cycles)

    if args.vce_prefix is not None:
        names = record.with_prefix(args.vce_prefix)
        if not names:
            raise MeasureError(f"{record.path}: no column starts with {args.vce_prefix!r}")
        columns = [record.real(name) for name in names]
        figures[f"{args.vce_prefix}peak_v"] = peak_of(columns)
        figures[f"{args.vce_prefix}settled_v"] = window_peak(time, columns, start, stop)

    if args.trough is not None:
        figures[args.trough_name] = window_trough(time, record.real(args.trough), start, stop)

    if args.pin:
        names = [pin.name for pin in args.pin]
        if len(set(names)) != len(names):
            raise MeasureError(f"pin names repeat: {', '.join(names)}")
        require_span(time, start, stop, "the settled window")
        powers = supply.pin_powers(time, supply.pin_supplies(record, args.pin), start, stop)
        figures["pdc_mw"] = supply.require_drawn(powers, "power") * 1e3

    cli.emit(figures)


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.pout"))
