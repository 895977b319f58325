import argparse
import sys

import numpy as np

from measure import cli
from measure.pout import MIN_SAMPLES_PER_CYCLE, POINTS_PER_CYCLE
from measure.waveform import require_span, rising_crossing
from measure.wrdata import MeasureError

BAND_DB = 1.0


def cycle_envelope(time, values, freq, start, stop):
    """Amplitude and phase of the carrier over each whole cycle from start to stop.

    Each cycle is resampled uniformly and reduced by a single-bin DFT, so the
    phase is that of the cosine, in degrees, and a delay makes it more negative.
    Returns the cycles' middle times, peak amplitudes and phases."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("the waveform needs time and values of one length, at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform's time does not rise strictly")

    cycles = int(np.floor((stop - start) * freq * (1 + 1e-9)))
    if cycles < 1:
        raise MeasureError(f"no whole carrier cycle from {start * 1e9:.6g} ns to {stop * 1e9:.6g} ns")
    stop = start + cycles / freq
    require_span(time, start, stop, f"the {cycles} cycles")

    edges = start + np.arange(cycles + 1) / freq
    counts = np.diff(np.searchsorted(time, edges))
    if np.min(counts) < MIN_SAMPLES_PER_CYCLE:
        raise MeasureError(
            f"a cycle holds only {np.min(counts)} samples, at least {MIN_SAMPLES_PER_CYCLE} a cycle are needed"
        )

    # Uniform resampling
    grid = start + np.arange(cycles * POINTS_PER_CYCLE) / (POINTS_PER_CYCLE * freq)
    uniform = np.interp(grid, time, values).reshape(cycles, POINTS_PER_CYCLE)
    carrier = np.exp(-2j * np.pi * freq * grid).reshape(cycles, POINTS_PER_CYCLE)
    phasor = 2 / POINTS_PER_CYCLE * np.sum(uniform * carrier, axis=1)

    middle = edges[:-1] + 0.5 / freq
    return middle, np.abs(phasor), np.degrees(np.angle(phasor))


def cycle_amplitudes(time, values, freq, start, stop):
    """Middle time and peak amplitude of the carrier over every whole cycle from start to stop."""
    middle, amplitude, _ = cycle_envelope(time, values, freq, start, stop)
    return middle, amplitude


def settled_amplitude(middle, amplitude, window):
    """Mean amplitude of the cycles whose middles lie in the last window of the record."""
    last = middle >= middle[-1] - window
    if np.count_nonzero(last) < 2 or last[0]:
        raise MeasureError(
            f"the settle window of {window * 1e9:.6g} ns does not fit inside the {len(middle)} cycles after EN"
        )
    settled = float(np.mean(amplitude[last]))
    if settled <= 0:
        raise MeasureError("the settled amplitude is zero")
    return settled


def relative_db(amplitude, settled):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.asarray(amplitude) / settled)


def dip_db(amplitude, settled, band_db=BAND_DB):
    """Deepest fall of the envelope, once it has first come within band_db of settled, below the
    lower of the settled value and the highest value it has reached so far. Past a peak above
    settled this is the dip below settled, and on a rise without overshoot it is only the ripple.
    Ripple of the leakage before the stacks wake is not counted."""
    level = relative_db(amplitude, settled)
    awake = np.flatnonzero(level >= -band_db)
    if awake.size == 0:
        raise MeasureError(f"the envelope never comes within {band_db:g} dB of its settled value")
    level = level[awake[0]:]
    reference = np.minimum(np.maximum.accumulate(level), 0.0)
    return float(np.max(reference - level))


def settle_time(middle, amplitude, settled, edge, settle_start, band_db=BAND_DB):
    """Seconds from edge until the envelope stays within band_db of settled, interpolated in dB."""
    error = relative_db(amplitude, settled)
    outside = np.flatnonzero(np.abs(error) > band_db)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(middle) - 1 or middle[last + 1] >= settle_start:
        raise MeasureError(
            f"the envelope is still {error[last]:.3g} dB from settled at {middle[last] * 1e9:.6g} ns, "
            f"inside the settle window from {settle_start * 1e9:.6g} ns"
        )

    # A cycle of zero amplitude lies infinitely far out, so the crossing is then its neighbour
    bound = np.copysign(band_db, error[last])
    if not np.isfinite(error[last]):
        return middle[last + 1] - edge
    fraction = (bound - error[last]) / (error[last + 1] - error[last])
    return middle[last] + fraction * (middle[last + 1] - middle[last]) - edge


def analyse(time, output, enable, freq, settle_window, hold=None):
    """dip_db and settle_1db_ns of the output envelope from the first rising edge of enable,
    over whole cycles until hold after the edge, or until the end of the record."""
    edge = rising_crossing(time, enable, "the enable column")
    stop = time[-1] if hold is None else edge + hold
    middle, amplitude = cycle_amplitudes(time, output, freq, edge, stop)
    settled = settled_amplitude(middle, amplitude, settle_window)
    settle_start = middle[-1] - settle_window
    return {
        "dip_db": dip_db(amplitude, settled),
        "settle_1db_ns": settle_time(middle, amplitude, settled, edge, settle_start) * 1e9,
    }


def parser():
    result = argparse.ArgumentParser(
        prog="measure.wake_envelope",
        description="Output envelope under drive after EN rises: the per-cycle amplitude of the carrier "
        "(single-bin DFT over each whole cycle from the first rising 50% crossing of EN), its settled value "
        "(mean over the last cycles of the record), dip_db, the deepest fall below the lower of the settled "
        "value and the highest value reached so far, counted once the envelope first comes within 1 dB of "
        "settled, and settle_1db_ns, the time from EN until the envelope "
        "stays within 1 dB of settled.",
    )
    result.add_argument("file", help="wrdata file in $SIGNOFF_DIR with time, the output voltage and EN")
    result.add_argument("--signal", default="v(rfout)", help="output voltage column (default %(default)s)")
    result.add_argument("--edge", default="v(en)", help="EN column (default %(default)s)")
    result.add_argument("--freq", type=cli.positive, default=24e9, help="carrier frequency in Hz (default 24e9)")
    result.add_argument("--settle-window", type=cli.positive, default=1e-9,
                        help="seconds at the end that define the settled amplitude (default 1e-9)")
    result.add_argument("--hold", type=cli.positive,
                        help="seconds after EN that the envelope is read over (default: to the end of the record)")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    record = cli.load(args.file)
    time = record.scale("time")
    figures = analyse(time, record.real(args.signal), record.real(args.edge), args.freq, args.settle_window, args.hold)
    cli.emit(figures)


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.wake_envelope"))
