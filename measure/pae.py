"""Peak power-added efficiency over a set of drive levels.

Every drive level is simulated into its own wrdata file, which holds time, the
output voltage on the 50 ohm load and the voltage and current of every supply
pin. A level is given on the command line as FILE:PIN_DBM, where PIN_DBM is the
available power of the 50 ohm source in that run. Pout is taken from a
single-bin DFT over the last cycles of the record, as in measure.pout, and Pdc
is the mean of the summed v*i over the same window.
"""

import argparse
import sys

from measure import cli
from measure.pout import fundamental_amplitude, last_cycles_start, power_watt
from measure.supply import pin_powers, pin_spec, pin_supplies, require_drawn
from measure.wrdata import MeasureError


def pae_percent(pout, pin, pdc):
    return 100 * (pout - pin) / pdc


def dbm_to_watt(value):
    return 1e-3 * 10 ** (value / 10)


def level_pae(time, output, supplies, pin_dbm, freq, cycles):
    start = last_cycles_start(time, freq, cycles)
    pout = power_watt(fundamental_amplitude(time, output, freq, start, cycles))
    pdc = require_drawn(pin_powers(time, supplies, start, time[-1]), "power")
    if pdc <= 0:
        raise MeasureError("the supply power is zero")
    return pae_percent(pout, dbm_to_watt(pin_dbm), pdc)


def level_spec(text):
    path, separator, pin_dbm = text.rpartition(":")
    if not separator or not path:
        raise ValueError(text)
    return path, cli.finite(pin_dbm)


def parser():
    result = argparse.ArgumentParser(
        prog="measure.pae",
        description="Peak PAE = (Pout - Pin) / Pdc over drive levels, one wrdata file per level. "
        "Pout is the carrier power into 50 ohm over the last cycles, Pdc the mean supply power "
        "over the same window.",
    )
    result.add_argument("levels", type=level_spec, nargs="+", metavar="FILE:PIN_DBM",
                        help="wrdata file in $SIGNOFF_DIR and the available source power of that run in dBm")
    result.add_argument("--pin", type=pin_spec, action="append", required=True, metavar="NAME:VOLTAGE:[+-]CURRENT",
                        help="one supply pin as for measure.supply; repeat for every pin")
    result.add_argument("--signal", default="v(rfout)", help="output voltage column (default %(default)s)")
    result.add_argument("--cycles", type=cli.positive_int, default=50, help="carrier cycles in the window (default 50)")
    result.add_argument("--freq", type=cli.positive, default=24e9, help="carrier frequency in Hz (default 24e9)")
    result.add_argument("--name", default="pae_peak_pct", help="name of the printed figure (default %(default)s)")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    results = []
    for path, pin_dbm in args.levels:
        record = cli.load(path)
        time = record.scale("time")
        supplies = pin_supplies(record, args.pin)
        results.append(level_pae(time, record.real(args.signal), supplies, pin_dbm, args.freq, args.cycles))
    cli.emit({args.name: max(results)})


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.pae"))
