import argparse
import sys

import numpy as np

from measure import cli
from measure.wrdata import MeasureError

CARRIER_HZ = 24e9
MATCH_BAND_HZ = (23e9, 25e9)
STABILITY_BAND_HZ = (1e9, 60e9)
COLUMNS = {"s11": "S_1_1", "s21": "S_2_1", "s12": "S_1_2", "s22": "S_2_2"}


def db20(values):
    return 20 * np.log10(np.abs(values))


def rollett_k(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))


def delta_magnitude(s11, s21, s12, s22):
    return np.abs(s11 * s22 - s12 * s21)


def edwards_sinsky_mu(s11, s21, s12, s22):
    """Distance from the centre of the Smith chart to the nearest unstable load; above 1 is stable."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def require_cover(freq, band):
    low, high = band
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(
            f"the sweep from {freq[0] / 1e9:.6g} GHz to {freq[-1] / 1e9:.6g} GHz "
            f"does not cover {low / 1e9:.6g} GHz to {high / 1e9:.6g} GHz"
        )


def band_values(freq, values, band):
    """Values inside the band, edges included. Values at the edges are interpolated."""
    require_cover(freq, band)
    low, high = band
    inside = (freq > low) & (freq < high)
    return np.concatenate((np.interp([low], freq, values), values[inside], np.interp([high], freq, values)))


def out_of_band_peak(freq, gain_db, band):
    """Frequency and gain of the largest sample outside the band."""
    low, high = band
    outside = np.flatnonzero((freq < low) | (freq > high))
    if outside.size == 0:
        raise MeasureError(f"the sweep has no sample outside {low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    peak = outside[np.argmax(gain_db[outside])]
    return freq[peak], gain_db[peak]


def figures(freq, s11, s21, s12, s22, stability_band=STABILITY_BAND_HZ, passband=MATCH_BAND_HZ):
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not increase from sample to sample")
    require_cover(freq, stability_band)
    require_cover(freq, MATCH_BAND_HZ)
    if passband[0] > MATCH_BAND_HZ[0] or passband[1] < MATCH_BAND_HZ[1]:
        raise MeasureError("the passband must hold 23 to 25 GHz")

    # A perfect match or a unilateral part gives an infinite figure, which is refused later
    with np.errstate(divide="ignore", invalid="ignore"):
        k = rollett_k(s11, s21, s12, s22)
        delta = delta_magnitude(s11, s21, s12, s22)
        mu = edwards_sinsky_mu(s11, s21, s12, s22)
        s21_db = db20(s21)
        oob_hz, oob_db = out_of_band_peak(freq, s21_db, passband)
        return {
            "s21_db": float(np.interp(CARRIER_HZ, freq, s21_db)),
            "s11_max_db": float(np.max(band_values(freq, db20(s11), MATCH_BAND_HZ))),
            "k_min": float(np.min(band_values(freq, k, stability_band))),
            "delta_max": float(np.max(band_values(freq, delta, stability_band))),
            "mu_min": float(np.min(band_values(freq, mu, stability_band))),
            "s21_oob_excess_db": float(oob_db - np.max(band_values(freq, s21_db, MATCH_BAND_HZ))),
            "s21_oob_ghz": float(oob_hz / 1e9),
        }


def band(text):
    low, separator, high = text.partition(":")
    if not separator:
        raise ValueError(text)
    low, high = cli.positive(low), cli.positive(high)
    if high <= low:
        raise ValueError(text)
    return low, high


def parser():
    result = argparse.ArgumentParser(
        prog="measure.sparam",
        description="Gain, input match and stability of a two-port from an .sp analysis on any frequency grid. "
        "S21 is read at 24 GHz, S11 over 23 to 25 GHz, and Rollett K, |Delta| and the Edwards-Sinsky mu "
        "over the stability band. Values between samples (24 GHz and the band edges) are interpolated "
        "linearly in frequency, in dB for S21 and S11. s21_oob_excess_db is the largest S21 sample outside "
        "the passband (default 23 to 25 GHz), anywhere in the sweep, less the largest S21 inside 23 to 25 GHz, "
        "and s21_oob_ghz is where it lies.",
    )
    result.add_argument("file", help="wrdata file in $SIGNOFF_DIR with frequency and the complex "
                        + ", ".join(COLUMNS.values()))
    result.add_argument("--stability-band", type=band, default=STABILITY_BAND_HZ, metavar="LOW:HIGH",
                        help="band in Hz for k_min, delta_max and mu_min (default 1e9:60e9)")
    result.add_argument("--passband", type=band, default=MATCH_BAND_HZ, metavar="LOW:HIGH",
                        help="band in Hz, holding 23 to 25 GHz, whose samples are not out of band "
                        "(default 23e9:25e9)")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    record = cli.load(args.file)
    freq = record.scale("frequency")
    s = {key: record.complex(name) for key, name in COLUMNS.items()}
    cli.emit(figures(freq, **s, stability_band=args.stability_band, passband=args.passband))


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.sparam"))
