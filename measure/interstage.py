import argparse
import re
import sys

import numpy as np

from measure import cli
from measure.wrdata import MeasureError

CARRIER_HZ = 24e9
TOTAL = "in"
BRANCH_NAME = re.compile(r"[a-z0-9_]+")

# The branch powers come from one linear AC solution, so they add up to the
# input power to rounding. A wider gap means a current with the wrong
# direction or a branch written twice.
BALANCE_PCT = 1.0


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


def branch_columns(record):
    """Branch names of the v_NAME and i_NAME column pairs, in the order of the file, the total first."""
    voltages = [name[2:].lower() for name in record.with_prefix("v_")]
    currents = [name[2:].lower() for name in record.with_prefix("i_")]
    unpaired = sorted(set(voltages) ^ set(currents))
    if unpaired:
        raise MeasureError(f"{record.path}: no voltage and current pair for {', '.join(unpaired)}")
    for name in voltages:
        if not BRANCH_NAME.fullmatch(name):
            raise MeasureError(f"{record.path}: branch name {name!r} is not made of a-z, 0-9 and _")
    if TOTAL not in voltages:
        raise MeasureError(f"{record.path}: no v_{TOTAL} and i_{TOTAL} for the power entering the network")
    branches = [name for name in voltages if name != TOTAL]
    if not branches:
        raise MeasureError(f"{record.path}: no branch besides {TOTAL}")
    return [TOTAL, *branches]


def power_shares(freq, voltages, currents):
    """Each branch's part of the input power at 24 GHz in percent, from P = 0.5 Re(V conj(I))."""
    power = {
        name: at_carrier(freq, 0.5 * np.real(voltages[name] * np.conj(currents[name]))).real for name in voltages
    }
    total = power.pop(TOTAL)
    if total <= 0:
        raise MeasureError(f"the network takes {total:.6g} W at 24 GHz; check the direction of i_{TOTAL}")

    shares = {name: 100 * value / total for name, value in power.items()}
    for name, share in shares.items():
        if share < -BALANCE_PCT:
            raise MeasureError(
                f"branch {name} delivers {-share:.4g}% of the input power; check the direction of i_{name}"
            )
    if sum(shares.values()) > 100 + BALANCE_PCT:
        raise MeasureError(f"the branches take {sum(shares.values()):.5g}% of the input power; is one written twice?")
    return shares


def share_figures(record):
    freq = record.scale("frequency")
    names = branch_columns(record)
    voltages = {name: record.complex(f"v_{name}") for name in names}
    currents = {name: record.complex(f"i_{name}") for name in names}
    return {f"share_{name}_pct": share for name, share in power_shares(freq, voltages, currents).items()}


def parser():
    result = argparse.ArgumentParser(
        prog="measure.interstage",
        description="Conjugate match between the driver's output impedance and the inter-stage network's "
        "input impedance at 24 GHz (interpolated linearly in frequency), with the mismatch loss "
        "-10 log10(1 - |G|^2), G = (Zn - conj(Zd)) / (Zn + Zd). With --shares, also how the power "
        "entering the network divides between its branches at 24 GHz.",
    )
    result.add_argument("file", help="wrdata file in $SIGNOFF_DIR with frequency and the complex zd and zn")
    result.add_argument("--shares", metavar="FILE",
                        help="wrdata file in $SIGNOFF_DIR (may be the same) from the driven amplifier, with the "
                        "complex voltage v_NAME across every branch that takes real power and the current i_NAME "
                        "into it, and v_in and i_in at the network's input; prints share_NAME_pct for each branch")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    record = cli.load(args.file)
    freq = record.scale("frequency")
    result = figures(freq, record.complex("zd"), record.complex("zn"))
    if args.shares:
        result.update(share_figures(cli.load(args.shares)))
    cli.emit(result)


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.interstage"))
