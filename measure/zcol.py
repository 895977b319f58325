import argparse
import sys

import numpy as np

from measure import cli
from measure.sparam import band, band_values
from measure.wrdata import MeasureError

PEAK_BAND_HZ = (60e9, 150e9)
HARMONICS_HZ = (48e9, 72e9, 96e9)


def magnitude_at(freq, magnitude, points):
    for point in points:
        if not freq[0] <= point <= freq[-1]:
            raise MeasureError(
                f"the sweep from {freq[0] / 1e9:.6g} GHz to {freq[-1] / 1e9:.6g} GHz misses {point / 1e9:.6g} GHz"
            )
    return np.interp(points, freq, magnitude)


def band_peak(freq, magnitude, peak_band):
    """Largest |Z| over the band and where it lies, the band edges interpolated."""
    where = band_values(freq, freq, peak_band)
    values = band_values(freq, magnitude, peak_band)
    peak = np.argmax(values)
    return where[peak], values[peak]


def figures(freq, impedance, peak_band=PEAK_BAND_HZ, points=HARMONICS_HZ, name="zcol"):
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not increase from sample to sample")
    magnitude = np.abs(impedance)
    peak_hz, peak_ohm = band_peak(freq, magnitude, peak_band)
    result = {f"{name}_max_ohm": float(peak_ohm), f"{name}_max_ghz": float(peak_hz / 1e9)}
    for point, value in zip(points, magnitude_at(freq, magnitude, points)):
        ghz = f"{point / 1e9:g}".replace(".", "p")
        result[f"{name}_{ghz}_ohm"] = float(value)
    return result


def network_loss(freq, impedance, load_voltage, load_ohm, fundamental, test_current=1.0):
    """Loss in dB from the power that the test current delivers into the node to the power in the load, at
    the fundamental. The node's own devices take their share of the input, which for a cascode's
    collector is small against the load line."""
    if not freq[0] <= fundamental <= freq[-1]:
        raise MeasureError(f"the sweep from {freq[0] / 1e9:.6g} GHz to {freq[-1] / 1e9:.6g} GHz misses the "
                           f"fundamental at {fundamental / 1e9:.6g} GHz")
    resistance = np.interp(fundamental, freq, impedance.real)
    voltage = np.interp(fundamental, freq, np.abs(load_voltage))
    supplied = 0.5 * resistance * test_current ** 2
    delivered = 0.5 * voltage ** 2 / load_ohm
    if supplied <= 0 or delivered <= 0:
        raise MeasureError(f"no power flows at {fundamental / 1e9:.6g} GHz: {supplied:.3g} W in, {delivered:.3g} W out")
    if delivered > supplied * (1 + 1e-6):
        raise MeasureError(f"the load takes {delivered:.4g} W of the {supplied:.4g} W put in: the load column or "
                           "resistance is wrong")
    return float(10 * np.log10(supplied / delivered))


def load(text):
    name, sep, ohm = text.partition(":")
    if not name or not sep:
        raise argparse.ArgumentTypeError(f"invalid load value: {text!r} (SIGNAL:OHM)")
    return name, cli.positive(ohm)


def frequencies(text):
    return [cli.positive(item) for item in text.split(",")]


def parser():
    result = argparse.ArgumentParser(
        prog="measure.zcol",
        description="Impedance seen at a collector, from an AC analysis: the largest |Z| over a band and "
        "its frequency, and |Z| at the given frequencies. |Z| is interpolated linearly in frequency, so "
        "the peak lies at a sample or a band edge and the sweep must be dense enough to show it.",
    )
    result.add_argument("file", help="wrdata file in $SIGNOFF_DIR with frequency and the complex impedance")
    result.add_argument("--signal", default="zcol", help="complex impedance column (default %(default)s)")
    result.add_argument("--band", type=band, default=PEAK_BAND_HZ, metavar="LOW:HIGH",
                        help="band in Hz for the peak (default 60e9:150e9)")
    result.add_argument("--at", type=frequencies, default=list(HARMONICS_HZ), metavar="F1,F2,...",
                        help="frequencies in Hz for NAME_GHZ_ohm (default 48e9,72e9,96e9)")
    result.add_argument("--name", default="zcol", help="first part of the printed names (default %(default)s)")
    result.add_argument("--load", type=load, metavar="SIGNAL:OHM",
                        help="complex load voltage column and the load resistance; prints network_loss_db, the "
                        "loss from the node to the load at the fundamental for the test current")
    result.add_argument("--fundamental", type=cli.positive, default=24e9, metavar="HZ",
                        help="frequency of network_loss_db (default 24e9)")
    result.add_argument("--test-current", type=cli.positive, default=1.0, metavar="A",
                        help="AC amplitude of the test current into the node (default 1)")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    record = cli.load(args.file)
    freq = record.scale("frequency")
    impedance = record.complex(args.signal)
    result = figures(freq, impedance, args.band, args.at, args.name)
    if args.load:
        name, ohm = args.load
        result["network_loss_db"] = network_loss(freq, impedance, record.complex(name), ohm, args.fundamental,
                                                 args.test_current)
    cli.emit(result)


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.zcol"))
