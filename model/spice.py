import os
import shutil
import subprocess
from pathlib import Path

from measure.wrdata import MeasureError

# The top netlist without the core's schematic: signoff's netlist holds the core
TOP_FILES = ["cells/romvane_values.sp", "models/coil.lib", "cells/romvane_top.sp"]
BENCH_FILES = ["benches/harness.sp"]
ERROR_MARKERS = ("error", "fatal", "singular matrix", "timestep too small", "aborted")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set: run this bench through signoff")
    return Path(folder)


def corner_files():
    """The corner's header and the core's netlist that signoff writes for a command bench."""
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise MeasureError(f"{name} is not set or names no file")
        files.append(Path(value))
    return files


def deck_head(title, root):
    """Title, corner, core netlist and the top netlist's own files, as absolute includes."""
    lines = [title]
    lines += [f".include {path}" for path in corner_files()]
    lines += [f".include {root / name}" for name in TOP_FILES + BENCH_FILES]
    return lines


def corner_parameters():
    """The corner's voltages, which signoff sets for every command bench."""
    values = {}
    for name in ("VDD", "VDDL", "VGEN", "TEMP"):
        text = os.environ.get(f"SIGNOFF_{name}")
        if text is None:
            raise MeasureError(f"SIGNOFF_{name} is not set")
        values[name.lower()] = float(text)
    return values


def run_ngspice(folder, deck_name, deck_text, minutes=30):
    """Run one deck in batch mode in its folder, with the kit's .spiceinit beside it.

    The log is kept beside the deck. A non-zero exit, an error line in the log or
    a time-out raises, so a failed simulation never yields a figure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise MeasureError(f"the kit's {kit} is missing")
    shutil.copyfile(kit, folder / ".spiceinit")

    deck = folder / deck_name
    deck.write_text(deck_text)
    log = deck.with_suffix(".log")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as output:
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                env=environment, timeout=minutes * 60,
            )
    except FileNotFoundError:
        raise MeasureError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck} ran past {minutes} minutes") from None

    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {deck}; see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if any(marker in lowered for marker in ERROR_MARKERS) and "warning" not in lowered:
            raise MeasureError(f"ngspice reported {line.strip()!r} on {deck}; see {log}")
    return log
