import argparse
import sys
from dataclasses import dataclass

from measure import cli
from measure.waveform import require_span, window_mean
from measure.wrdata import MeasureError


@dataclass
class Pin:
    name: str
    voltage: str  # column, empty when only the current is needed
    current: str  # column
    sign: float  # makes the current positive when drawn into the macro


def pin_spec(text):
    """NAME:VOLTAGE:CURRENT where CURRENT starts with + or - to state its direction."""
    fields = text.split(":")
    if len(fields) != 3 or not fields[0] or len(fields[2]) < 2:
        raise ValueError(text)
    name, voltage, current = fields
    if current[0] not in "+-":
        raise ValueError(text)
    return Pin(name, voltage, current[1:], -1.0 if current[0] == "-" else 1.0)


def last_half(time):
    return (time[0] + time[-1]) / 2, time[-1]


def last_window(time, width):
    """The last width seconds of the record, which must hold them."""
    require_span(time, time[-1] - width, time[-1], "the averaging window")
    return time[-1] - width, time[-1]


# A pin that draws nothing (VDDL with the logic static) reads a few nW either way from the
# solver; a swapped sign on any pin that matters reads far more than this share of the total.
IDLE_SHARE = 1e-4


def require_drawn(values, what):
    """Every pin must draw from its supply. A negative one almost always has its sign swapped."""
    scale = sum(abs(value) for value in values.values())
    for name, value in values.items():
        if value < -IDLE_SHARE * scale:
            raise MeasureError(f"pin {name} delivers {what} ({value:.6g}); check the sign of its current")
    return sum(values.values())


def pin_currents(time, currents, start, stop):
    return {name: window_mean(time, current, start, stop) for name, current in currents.items()}


def pin_powers(time, supplies, start, stop):
    return {name: window_mean(time, voltage * current, start, stop) for name, (voltage, current) in supplies.items()}


def signed_current(record, pin):
    return pin.sign * record.real(pin.current)


def pin_supplies(record, pins):
    supplies = {}
    for pin in pins:
        if not pin.voltage:
            raise MeasureError(f"pin {pin.name} has no voltage column")
        supplies[pin.name] = (record.real(pin.voltage), signed_current(record, pin))
    return supplies


def parser():
    result = argparse.ArgumentParser(
        prog="measure.supply",
        description="Supply figures over the last half of the record, or over its last --window seconds: "
        "standby prints istandby_ua, the sum of the mean currents drawn, and pdc prints pdc_mw, the sum of "
        "mean(v*i). A current drawn into the "
        "macro must come out positive: pass an ngspice source current i(vdd), which flows into the source's "
        "+ terminal, as -i(vdd).",
    )
    result.add_argument("file", help="wrdata file in $SIGNOFF_DIR with time, the supply voltages and currents")
    result.add_argument("--mode", choices=["standby", "pdc"], required=True,
                        help="standby for the current drawn, pdc for the DC power")
    result.add_argument("--pin", type=pin_spec, action="append", required=True, metavar="NAME:VOLTAGE:[+-]CURRENT",
                        help="one supply pin: a label, its voltage column (may be empty in standby mode) and "
                        "its current column with a sign; repeat for every pin")
    result.add_argument("--window", type=cli.positive, metavar="SECONDS",
                        help="average over the last SECONDS of the record instead of its last half")
    result.add_argument("--name", help="name of the printed figure (default istandby_ua or pdc_mw)")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    names = [pin.name for pin in args.pin]
    if len(set(names)) != len(names):
        raise MeasureError(f"pin names repeat: {', '.join(names)}")

    record = cli.load(args.file)
    time = record.scale("time")
    start, stop = last_window(time, args.window) if args.window else last_half(time)

    if args.mode == "standby":
        currents = {pin.name: signed_current(record, pin) for pin in args.pin}
        total = require_drawn(pin_currents(time, currents, start, stop), "current")
        cli.emit({args.name or "istandby_ua": total * 1e6})
    else:
        total = require_drawn(pin_powers(time, pin_supplies(record, args.pin), start, stop), "power")
        cli.emit({args.name or "pdc_mw": total * 1e3})


if __name__ == "__main__":
    sys.exit(cli.run(main, "measure.supply"))
