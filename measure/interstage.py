import argparse
import sys

import numpy as np

from measure import cli
from measure.wrdata import MeasureError

CARRIER_HZ = 24e9


def reflection(z_source, z_load):
    """Power-wave reflection between a source and its load: zero where z_load = conj(z_source)."""
    return (z_load - np.conj(z_source)) / (z_load + z_source)


def mismatch_loss_db(z_source, z_load):
    gamma = reflection(z_source, z_load)
    if np.real(z_source) <= 0 or np.real(z_load) <= 0:
        raise MeasureError(f"a port with no positive real part ({z_source}, {z_load}) has no mismatch loss")
    return float(-10 * np.log10(1 - abs(gamma) ** 2))


def at_carrier(freq, values, carrier=CARRIER_HZ):
    if not freq[0] <= carrier <= freq[-1]:
        raise MeasureError(f"the sweep from {freq[0] / 1e9:.6g} to {freq[-1] / 1e9:.6g} GHz misses {carrier / 1e9:g} GHz")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not increase from sample to sample")
    return complex(np.interp(carrier, freq, values.real) + 1j * np.interp(carrier, freq, values.imag))


def figures(freq, z_driver, z_network):
    driver = at_carrier(freq, z_driver)
    network = at_carrier(freq, z_network)
    return {
        "zd_re_ohm": driver.real,
        "zd_im_ohm": driver.imag,
        "zn_re_ohm": network.real,
        "zn_im_ohm": network.imag,
        "mismatch_loss_db": mismatch_loss_db(driver, network),
    }


def parser():
    result = argparse.ArgumentParser(
        prog="measure.interstage",
        description="Conjugate match between the driver's output impedance and the inter-stage network's "
        "input impedance at 24 GHz (interpolated linearly in frequency), with the mismatch loss "
        "-10 log10(1 - |G|^2), G = (Zn - conj(Zd)) / (Zn + Zd).",
    )
    result.add_argument("file", help="wrdata file in $SIGNOFF_DIR with frequency and the complex zd and zn")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    record = cli.load(args.file)
    freq = record.scale("frequency")
    cli.emit(figures(freq, record.complex("zd"), record.complex("zn")))


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.interstage"))
