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
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    record = cli.load(args.file)
    freq = record.scale("frequency")
    cli.emit(figures(freq, record.complex(args.signal), args.band, args.at, args.name))


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.zcol"))
