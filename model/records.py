import argparse
import csv
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.wrdata import MeasureError
from model.compression import Rapp, Saleh, amplitude_dbm, dbm_amplitude
from model.envelope import Wake

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
PULSE_CORNERS = ["tt", "slow_cold"]
RUNS = Path("build/records")
RECORDS = Path("doc/records")
PARALLEL_RUNS = 2

DRIVE_DBM = np.arange(-20, 7)
FIGURES = ["gain_db", "psat_dbm", "rapp_p", "am_pm_deg", "tau1_ns", "tau2_ns", "wake_share", "envelope_error_db"]

# SEQUENCER TIMING
# As the sequencer's rules are written, not a simulation of its RTL
CLOCK_HZ = 200e6
MIN_LEAD = 5  # a shorter lead counts as this many cycles
MIN_GAP = 8  # a shorter gap between enable windows is filled
TRAINS = [  # period, lead, width and tail in clock cycles
    (25, 5, 10, 8),
    (60, 5, 10, 8),
]
PULSES = 4


# BENCH RUNS

def design_commit():
    """The commit the records come from, marked dirty when the tree holds changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"cannot read the design's commit: {error}") from None
    return commit.stdout.strip() + ("-dirty" if status.stdout.strip() else "")


def run_command(config, corner):
    return ["signoff", "sim", config, "envelope", "--corner", corner, "--samples", "0", "-j", "1",
            "--out", str(RUNS / f"envelope.{corner}")]


def fits_path(corner):
    return RUNS / f"envelope.{corner}" / "spec" / "envelope" / corner / "envelope.json"


def run_bench(config, corner, commit):
    """Run the envelope bench at one corner and return the parameters it fitted.

    signoff sim exits non-zero when a row is missed as well, so a run counts as
    done when the bench has written its fits into the emptied run folder."""
    RUNS.mkdir(parents=True, exist_ok=True)
    log = RUNS / f"envelope.{corner}.log"
    stamp = RUNS / f"envelope.{corner}.commit"
    stamp.unlink(missing_ok=True)
    with open(log, "w") as output:
        try:
            subprocess.run(run_command(config, corner), stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            raise MeasureError(f"cannot run signoff: {error}") from None
    fits = read_fits(fits_path(corner), corner, log)
    stamp.write_text(commit + "\n")
    return fits


def reused_bench(corner):
    """The fits of an earlier run, with the commit it ran on."""
    stamp = RUNS / f"envelope.{corner}.commit"
    if not stamp.is_file():
        raise MeasureError(f"no finished envelope run at {corner} in {RUNS} to reuse")
    return read_fits(fits_path(corner), corner), stamp.read_text().strip()


def read_fits(path, corner, log=None):
    where = f"; see {log}" if log else ""
    try:
        parameters = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasureError(f"the envelope bench left no fits at {corner} ({path}){where}") from None
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}{where}") from None
    try:
        if parameters["corner"] != corner:
            raise MeasureError(f"{path} holds the fits of {parameters['corner']}, not {corner}")
        rapp = Rapp(*(float(parameters["rapp"][key]) for key in ("gain", "saturation_v", "knee")))
        saleh = Saleh(*(float(parameters["saleh"][key]) for key in ("alpha_deg_per_v2", "beta_per_v2", "offset_deg")))
        wake = Wake(*(float(parameters["wake"][key]) for key in ("settled_v", "tau1_s", "tau2_s", "share", "delay_s")))
        figures = {name: float(parameters["figures"][name]) for name in FIGURES}
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path} lacks a fitted parameter: {error!r}") from None
    values = [*vars(rapp).values(), *vars(saleh).values(), *vars(wake).values(), *figures.values()]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path} holds a parameter that is not finite")
    return {"rapp": rapp, "saleh": saleh, "wake": wake, "figures": figures}


def run_corners(config, corners, reuse):
    """Fits of every corner and the commit of the design they ran on."""
    if reuse:
        found = {corner: reused_bench(corner) for corner in corners}
        commits = sorted({commit for _, commit in found.values()})
        return {corner: fits for corner, (fits, _) in found.items()}, ", ".join(commits)

    commit = design_commit()
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {corner: pool.submit(run_bench, config, corner, commit) for corner in corners}
    return {corner: future.result() for corner, future in futures.items()}, commit


def header(target, config, corners, commit):
    command = " ".join(run_command(config, "C"))
    return [
        f"# Generated by model/records.py ({target}); do not edit",
        f"# Run for C in {' '.join(corners)}: {command}",
        f"# Design: {commit}",
    ]


# COMPRESSION

def compression_rows(fits):
    rows = []
    for corner, fit in fits.items():
        drive = dbm_amplitude(DRIVE_DBM)
        output_dbm = amplitude_dbm(fit["rapp"](drive))
        shift = fit["saleh"].shift(drive)
        for pin, pout, phase in zip(DRIVE_DBM, output_dbm, shift):
            rows.append([corner, int(pin), round(float(pout), 3), round(float(pout - pin), 3), round(float(phase), 2)])
    return rows


def fit_comment(corner, fit):
    return f"# {corner}: " + ", ".join(f"{name} {fit['figures'][name]:.4g}" for name in FIGURES)


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise MeasureError("matplotlib is missing, so the plots cannot be drawn") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def plot_compression(path, fits, note):
    plt = pyplot()
    drive = np.linspace(-20, 6, 261)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner, fit in fits.items():
        top.plot(drive, amplitude_dbm(fit["rapp"](dbm_amplitude(drive))), label=corner)
        bottom.plot(drive, fit["saleh"].shift(dbm_amplitude(drive)), label=corner)
    top.set_ylabel("output power (dBm)")
    top.legend(loc="lower right")
    top.grid(True)
    bottom.set_ylabel("AM-PM (degrees)")
    bottom.set_xlabel("input power (dBm)")
    bottom.grid(True)
    figure.suptitle("Romvane model AM-AM and AM-PM at 24 GHz, extracted core")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Description": note})
    plt.close(figure)


def compression(config, reuse):
    pyplot()
    fits, commit = run_corners(config, CORNERS, reuse)
    lines = header("make compression", config, CORNERS, commit)
    lines.append("# Model output power and AM-PM (against small signal) from the Rapp and Saleh fits of each corner")
    lines += [fit_comment(corner, fit) for corner, fit in fits.items()]
    write_table(RECORDS / "compression.csv", lines, ["corner", "pin_dbm", "pout_dbm", "gain_db", "am_pm_deg"],
                compression_rows(fits))
    plot_compression(Path("doc/compression.png"), fits, f"Generated by model/records.py from design {commit}")


# PULSE TRAIN

def enable_windows(rises, lead, width, tail):
    """pa_en as (rise, fall) cycle pairs: the OR of every pulse's window, with short gaps filled."""
    lead = max(lead, MIN_LEAD)
    merged = []
    for rise in sorted(rises):
        start, stop = rise - lead, rise + width + tail
        if merged and start - merged[-1][1] < MIN_GAP:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    return [tuple(window) for window in merged]


def pulse_rises(period, lead, pulses=PULSES):
    """tx_pulse rises one period apart, the first as late as the first window starts at cycle 0."""
    return [max(lead, MIN_LEAD) + pulse * period for pulse in range(pulses)]


def output_envelope(time, wake, rises, width, windows):
    """Output amplitude at 0 dBm of drive: the wake model from each pa_en rise, while tx_pulse carries RF."""
    cycle = 1 / CLOCK_HZ
    amplitude = np.zeros_like(time)
    for start, stop in windows:
        inside = (time >= start * cycle) & (time < stop * cycle)
        amplitude[inside] = wake(time[inside], start * cycle)
    driven = np.zeros_like(time, dtype=bool)
    for rise in rises:
        driven |= (time >= rise * cycle) & (time < (rise + width) * cycle)
    return np.where(driven, amplitude, 0.0)


def pulse_rows(corner, fit, period, lead, width, tail):
    cycle = 1 / CLOCK_HZ
    rises = pulse_rises(period, lead)
    windows = enable_windows(rises, lead, width, tail)
    rows = []
    for number, rise in enumerate(rises, 1):
        enable = max(start for start, _ in windows if start <= rise)
        instants = np.array([rise, rise + width / 2, rise + width]) * cycle
        power = amplitude_dbm(np.maximum(fit["wake"](instants, enable * cycle), 1e-9))
        rows.append([corner, period, number, round(rise * cycle * 1e9, 3), round(enable * cycle * 1e9, 3),
                     *(round(float(value), 3) for value in power)])
    return rows


def plot_pulsetrain(path, fits, note):
    plt = pyplot()
    cycle = 1 / CLOCK_HZ
    figure, axes = plt.subplots(len(TRAINS), 1, figsize=(7, 2.6 * len(TRAINS)))
    for axis, (period, lead, width, tail) in zip(axes, TRAINS):
        rises = pulse_rises(period, lead)
        windows = enable_windows(rises, lead, width, tail)
        time = np.arange(0, (windows[-1][1] + 5) * cycle, 50e-12)
        for corner, fit in fits.items():
            power = amplitude_dbm(np.maximum(output_envelope(time, fit["wake"], rises, width, windows), 1e-9))
            axis.plot(time * 1e9, np.maximum(power, -20), label=corner)
        for start, stop in windows:
            axis.axvspan(start * cycle * 1e9, stop * cycle * 1e9, color="0.92", zorder=0)
        axis.set_ylim(-21, 15)
        axis.set_ylabel("output (dBm)")
        axis.set_title(f"period {period}, lead {lead}, width {width}, tail {tail} cycles (pa_en shaded)", fontsize=9)
        axis.grid(True)
        axis.legend(loc="lower right", fontsize=8)
    axes[-1].set_xlabel("time (ns), 200 MHz clock")
    figure.suptitle("Romvane model output envelope over radar pulses, 0 dBm drive")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Description": note})
    plt.close(figure)


def pulsetrain(config, reuse):
    pyplot()
    fits, commit = run_corners(config, PULSE_CORNERS, reuse)
    lines = header("make pulsetrain", config, PULSE_CORNERS, commit)
    lines += [
        "# Model output power at 0 dBm of drive at each pulse's start, middle and end, in dBm",
        "# The timing follows the sequencer's rules as written (lead at least 5 cycles, windows ORed, gaps",
        "# under 8 cycles filled, 200 MHz clock), not a simulation of its RTL. Lead 5, width 10, tail 8.",
    ]
    rows = []
    for corner, fit in fits.items():
        for period, lead, width, tail in TRAINS:
            rows += pulse_rows(corner, fit, period, lead, width, tail)
    columns = ["corner", "period_cycles", "pulse", "tx_rise_ns", "pa_en_rise_ns", "start_dbm", "middle_dbm", "end_dbm"]
    write_table(RECORDS / "pulsetrain.csv", lines, columns, rows)
    plot_pulsetrain(Path("doc/pulsetrain.png"), fits, f"Generated by model/records.py from design {commit}")


def write_table(path, comments, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        file.write("\n".join(comments) + "\n")
        writer = csv.writer(file)
        writer.writerow(columns)
        writer.writerows(rows)


def parser():
    result = argparse.ArgumentParser(
        prog="model.records",
        description="Runs the envelope bench at its corners and writes the model's compression or "
        "pulse-train records in doc/records/ with their plots in doc/.",
    )
    result.add_argument("record", choices=["compression", "pulsetrain"])
    result.add_argument("--config", default="signoff/romvane.toml",
                        help="signoff configuration that holds the envelope bench (default %(default)s)")
    result.add_argument("--reuse", action="store_true",
                        help="take the fits of the last finished runs in build/records/ instead of running the bench")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    {"compression": compression, "pulsetrain": pulsetrain}[args.record](args.config, args.reuse)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model.records: error: {error}", file=sys.stderr)
        sys.exit(1)
