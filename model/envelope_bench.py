import argparse
import csv
import json
import os
import sys
from pathlib import Path

import numpy as np

from measure import cli, wake_envelope
from measure.waveform import rising_crossing
from measure.wrdata import MeasureError, read_wrdata
from model import compression, envelope
from model.spice import corner_parameters, deck_head, run_folder, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CARRIER = 24e9
MINUTES = 30

# WAKE RUN
EN_EDGE = 2e-9  # EN starts to rise once the drive's envelope is up
ENVELOPE_RISE = 2e-9
WAKE_DBM = 0.0
WAKE_HOLD = 20e-9  # after EN, as in the pulse bench
SETTLED_WINDOW = 1e-9  # end of the hold, for the transistors' settled amplitude
WITHIN_DB = 10.0

# The model must settle within the hold as the transistors do, to within about
# 0.4 dB, so no fitted time constant or delay may exceed a third of it.
LONGEST_WAKE = WAKE_HOLD / 3

# RAMP RUN
# The ramp has a run of its own, enabled from the operating point. After the
# 0 dBm wake the driver's base is pumped down by its rectified base current and
# recovers only through its 20 kohm ballast, over tens of ns, so a ramp that
# followed the wake would start with the driver nearly off.
RAMP_LOW_DBM = -20.0
RAMP_HIGH_DBM = 6.0
RAMP_ENVELOPE_RISE = 0.5e-9
RAMP_START = 0.6e-9
RAMP_TIME = 6e-9


# DECKS

def source_lines(drive_pwl, rise):
    """The 50 ohm generator: its open-circuit voltage is twice the incident wave
    of the available power, in dBm, that the pin_dbm node carries."""
    return [
        f"VDRIVE pin_dbm 0 PWL({drive_pwl})",
        f"BIN src 0 V={{2*sqrt(2*50*1m)*pwr(10, v(pin_dbm)/20)*min(time/{rise:g},1)*sin(2*3.14159265*24e9*time)}}",
        "RIN src rfin 50",
        "RLOAD rfout 0 50",
    ]


def deck(title, enable_lines, drive_lines, stop, data):
    vectors = "v(rfout) v(src) v(en)"
    lines = deck_head(title, ROOT)
    lines += [".param vsplit=0 loop_scale=1", "", f".include {ROOT / 'benches/supplies.sp'}", ""]
    lines += ["* ENABLE AND REFERENCES"] + enable_lines + [
        "XG1 iref1 gate_b vgen 0 iref_gen iset=0.58m",
        "XG2 iref2 gate_b vgen 0 iref_gen iset=0.65m",
        "",
    ]
    lines += ["* RF SOURCE AND LOAD"] + drive_lines + ["", "X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa", ""]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran 1p {stop:g} 0 1p",
        f"wrdata {data} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def wake_deck():
    rise, high = f"{EN_EDGE:g}", f"{EN_EDGE + 100e-12:g}"
    enable = [
        f"VEN en_src 0 PWL(0 0 {rise} 0 {high} {{vddl}})",
        "REN en_src en 100",
        f"VGB gate_b 0 PWL(0 {{vgen}} {rise} {{vgen}} {high} 0)",
    ]
    drive = source_lines(f"0 {WAKE_DBM:g} 1 {WAKE_DBM:g}", ENVELOPE_RISE)
    stop = EN_EDGE + WAKE_HOLD + 0.2e-9
    return deck("Romvane output envelope as EN rises under 0 dBm at 24 GHz", enable, drive, stop, "wake.dat")


def ramp_levels(falling):
    return (RAMP_HIGH_DBM, RAMP_LOW_DBM) if falling else (RAMP_LOW_DBM, RAMP_HIGH_DBM)


def ramp_deck(ramp_time, falling):
    first, last = ramp_levels(falling)
    enable = ["VEN en_src 0 {vddl}", "REN en_src en 100", "VGB gate_b 0 0"]

    # The ramp's slope runs on for a nanosecond past the end of the run. A
    # breakpoint at the top of a 30 ns ramp stopped the run with 'timestep too
    # small' in an output HBT at tt.
    stop = RAMP_START + ramp_time
    beyond = last + (last - first) * 1e-9 / ramp_time
    drive = source_lines(f"0 {first:g} {RAMP_START:g} {first:g} {stop + 1e-9:g} {beyond:.6g}", RAMP_ENVELOPE_RISE)
    return deck("Romvane AM-AM and AM-PM over a drive ramp in dB at 24 GHz", enable, drive, stop + 0.05e-9, "ramp.dat")


def simulate(folder, name, text, data):
    """Run one deck and read its record. A start from a transient operating point is refused."""
    log = run_ngspice(folder, name, text, MINUTES)
    if "transient op started" in log.read_text(errors="replace").lower():
        raise MeasureError(f"the operating point of {name} failed and became a transient one; see {log}")
    return read_wrdata(folder / data)


# MEASUREMENT

def carrier_cycles(record, start, stop):
    """Per-cycle incident drive and output: amplitudes in V, output phase less drive phase in degrees."""
    time = record.scale("time")
    middle, output, output_phase = envelope.cycle_envelope(time, record.real("v(rfout)"), CARRIER, start, stop)
    _, source, source_phase = envelope.cycle_envelope(time, record.real("v(src)"), CARRIER, start, stop)
    phase = np.degrees(np.unwrap(np.radians(output_phase - source_phase)))
    phase -= 360 * np.round(phase[0] / 360)
    return middle, source / 2, output, phase


def wake_cycles(record):
    time = record.scale("time")
    enable = rising_crossing(time, record.real("v(en)"), "v(en)")
    middle, drive, output, phase = carrier_cycles(record, enable, enable + WAKE_HOLD)
    return enable, middle, drive, output, phase


def settled_amplitude(middle, output):
    last = middle >= middle[-1] - SETTLED_WINDOW
    return float(np.mean(output[last]))


def analyse(wake_record, ramp_record, ramp_time, falling):
    # AM-AM and AM-PM
    ramp_middle, ramp_in, ramp_out, ramp_phase = carrier_cycles(ramp_record, RAMP_START, RAMP_START + ramp_time)
    rapp = compression.fit_rapp(ramp_in, ramp_out)
    saleh = compression.fit_saleh(ramp_in, ramp_phase)

    # Wake against the model. A_settled is the Rapp curve at the wake's measured
    # drive, never the wake's own end, so the fit cannot choose its final value.
    enable, wake_middle, wake_in, wake_out, wake_phase = wake_cycles(wake_record)
    drive = float(np.mean(wake_in))
    transistor_settled = settled_amplitude(wake_middle, wake_out)
    used = envelope.within_of_settled(wake_out, transistor_settled, WITHIN_DB)
    wake = envelope.fit_wake(wake_middle[used], wake_out[used], enable, float(rapp(drive)), LONGEST_WAKE)
    model = wake(wake_middle, enable)
    error_db = envelope.envelope_error_db(model[used], wake_out[used])

    # The transistors' own envelope, with no model in it
    wake_time = wake_record.scale("time")
    transistor = wake_envelope.analyse(
        wake_time, wake_record.real("v(rfout)"), wake_record.real("v(en)"), CARRIER, SETTLED_WINDOW, WAKE_HOLD
    )

    figures = {
        "envelope_error_db": error_db,
        "dip_db": transistor["dip_db"],
        "settle_1db_ns": transistor["settle_1db_ns"],
        "gain_db": 20 * np.log10(rapp.gain),
        "psat_dbm": float(compression.amplitude_dbm(rapp.saturation)),
        "rapp_p": rapp.knee,
        "am_pm_deg": float(saleh.shift(compression.dbm_amplitude(WAKE_DBM))),
        "tau1_ns": wake.tau1 * 1e9,
        "tau2_ns": wake.tau2 * 1e9,
        "wake_share": wake.share,
    }
    parameters = {
        "generator": "model.envelope_bench",
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        **corner_parameters(),
        "ramp": {"first_dbm": ramp_levels(falling)[0], "last_dbm": ramp_levels(falling)[1], "time_s": ramp_time},
        "rapp": {"gain": rapp.gain, "saturation_v": rapp.saturation, "knee": rapp.knee},
        "saleh": {"alpha_deg_per_v2": saleh.alpha, "beta_per_v2": saleh.beta, "offset_deg": saleh.offset},
        "wake": {
            "drive_dbm": float(compression.amplitude_dbm(drive)),
            "settled_v": wake.settled,
            "transistor_settled_v": transistor_settled,
            "tau1_s": wake.tau1,
            "tau2_s": wake.tau2,
            "share": wake.share,
            "delay_s": wake.delay,
            "within_db": WITHIN_DB,
        },
        "figures": figures,
    }
    rows = [
        ["ramp", t, a_in, a_out, phase, float(rapp(a_in)), float(saleh(a_in)), 1]
        for t, a_in, a_out, phase in zip(ramp_middle, ramp_in, ramp_out, ramp_phase)
    ]
    rows += [
        ["wake", t, a_in, a_out, phase, fitted, "", int(inside)]
        for t, a_in, a_out, phase, fitted, inside in zip(wake_middle, wake_in, wake_out, wake_phase, model, used)
    ]
    return figures, parameters, rows


def write_records(folder, parameters, rows):
    (folder / "envelope.json").write_text(json.dumps(parameters, indent=2) + "\n")
    with open(folder / "envelope_cycles.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["part", "time_s", "drive_v", "output_v", "phase_deg", "model_v", "model_phase_deg", "used"])
        for row in rows:
            writer.writerow([value if isinstance(value, str) else f"{value:.9g}" for value in row])


def parser():
    result = argparse.ArgumentParser(
        prog="model.envelope_bench",
        description="Fits the model's AM-AM, AM-PM and wake envelope to the transistors at one corner "
        "and prints envelope_error_db, the largest dB error of the model's wake.",
    )
    result.add_argument("--ramp-ns", type=cli.positive, default=RAMP_TIME * 1e9,
                        help="duration of the drive ramp in ns (default %(default)g)")
    result.add_argument("--falling", action="store_true", help="ramp from +6 dBm down to -20 dBm")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    folder = run_folder()
    ramp_time = args.ramp_ns * 1e-9

    wake_record = simulate(folder, "envelope_wake.sp", wake_deck(), "wake.dat")
    ramp_record = simulate(folder, "envelope_ramp.sp", ramp_deck(ramp_time, args.falling), "ramp.dat")

    figures, parameters, rows = analyse(wake_record, ramp_record, ramp_time, args.falling)
    cli.emit(figures)
    write_records(folder, parameters, rows)


if __name__ == "__main__":
    sys.exit(cli.run(main, "envelope_bench"))
