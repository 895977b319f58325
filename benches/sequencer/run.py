import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "sequencer.sv"

IVERILOG = "iverilog"
VVP = "vvp"

# bench file, figure, completion line
RUNS = (
    ("bench.sv", "failures", "sequencer bench complete"),
    ("reset_bench.sv", "unknown_outputs", "sequencer reset bench complete"),
)


class BenchError(Exception):
    """A bench that did not compile, run to its end or report its figure."""


def read_figure(log, name, marker):
    """The count that a bench printed once as `name = N`, ahead of its completion line."""
    lines = log.splitlines()
    if lines.count(marker) != 1:
        raise BenchError(f"the bench did not run to its end ({marker!r} missing)")
    mentions = [index for index, line in enumerate(lines) if re.match(rf"\s*{name}\s*=", line)]
    if not mentions:
        raise BenchError(f"no {name} line")
    if len(mentions) > 1:
        raise BenchError(f"{len(mentions)} {name} lines")
    line = lines[mentions[0]]
    match = re.fullmatch(rf"{name} = (\d+)", line)
    if not match:
        raise BenchError(f"garbled {name} line: {line!r}")
    if mentions[0] > lines.index(marker):
        raise BenchError(f"{name} printed after the completion line")
    return int(match[1])


def simulate(folder, source, name, marker):
    stem = Path(source).stem
    executable = folder / f"{stem}.vvp"
    command = [IVERILOG, "-g2012", "-o", str(executable), str(BENCHES / source), str(RTL)]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{IVERILOG} could not start: {error}") from error
    (folder / f"{stem}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{stem} did not compile:\n{compiled.stderr.strip()}")

    try:
        ran = subprocess.run([VVP, "-n", str(executable)], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise BenchError(f"{VVP} could not start: {error}") from error
    log = ran.stdout + ran.stderr
    (folder / f"{stem}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"{stem} stopped with exit code {ran.returncode}:\n{log[-2000:].strip()}")
    return read_figure(log, name, marker), log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for source, name, marker in RUNS:
        figures[name], log = simulate(folder, source, name, marker)
        if figures[name]:
            # Echo the first reports to stderr, so a failing run shows why.
            reports = [line for line in log.splitlines() if line.startswith(("mismatch at", "failure at", "unknown "))]
            print("\n".join(reports[:20]), file=sys.stderr)
            print(f"{len(reports)} reports in {folder / Path(source).stem}.log", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sequencer: error: {error}", file=sys.stderr)
        sys.exit(1)
