"""Prints the results tables of README.md and doc/corners.rst from the runs in build/.

Sources: the sign-off run of signoff/romvane.toml (build/signoff/romvane/spec/values.csv,
extracted core), `make schematic` (build/schematic/, schematic) and `make crossings`
(build/crossings/, extracted core). Run by `make results`; the tables are pasted by hand.
With --datasheet it prints the corner and mismatch tables of doc/datasheet.rst instead.
"""
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
FIGURE = re.compile(r"([a-z0-9_]+)=(-?[0-9.e+-]+)")


def signoff_rows(path):
    """Row name -> list of (where, value) from the sign-off run."""
    rows = defaultdict(list)
    with open(path) as handle:
        for record in csv.DictReader(handle):
            try:
                rows[record["row"]].append((record["where"], float(record["value"])))
            except ValueError:
                continue
    return rows


def schematic_figures(folder):
    """(bench, corner) -> {figure: value} from the logs of make schematic."""
    figures = {}
    for log in Path(folder).glob("*.log"):
        bench, corner = log.stem.split(".", 1)
        for line in log.read_text().splitlines():
            if line.startswith(f"{bench} {corner}: "):
                figures[bench, corner] = {k: float(v) for k, v in FIGURE.findall(line.split(": ", 1)[1])}
    return figures


def worst(values, bound):
    """The value nearest to failing a min or a max bound."""
    pick = min if bound == "min" else max
    return pick(values, key=lambda item: item[1])


def main(signoff_csv, schematic_folder, *configs):
    text = "\n".join(Path(config).read_text() for config in configs)
    specs = re.findall(r'\[\[spec\]\]\n(.*?)(?=\n\[\[|\n# [A-Z]|\Z)', text, re.S)
    rows = signoff_rows(signoff_csv)
    schematic = schematic_figures(schematic_folder)
    print("| Row | Limit | Schematic, worst corner | Extracted core, worst |")
    print("|---|---|---|---|")
    for text in specs:
        fields = dict(re.findall(r'^(\w+) = "?([^"\n]*)"?$', text, re.M))
        name, figure = fields["name"], fields.get("figure", "")
        bounds = [bound for bound in ("min", "max") if re.search(rf"^{bound} = ", text, re.M)]
        unit = fields.get("unit", "")
        limit = " and ".join(f'{"at least" if b == "min" else "at most"} {fields[b]}' for b in bounds) + f" {unit}"
        bench, _, key = figure.partition(".")
        listed = re.search(r"^corners = \[(.*)\]$", text, re.M)
        corners = re.findall(r'"(\w+)"', listed.group(1)) if listed else CORNERS
        found = [(corner, schematic[bench, corner][key]) for corner in corners
                 if (bench, corner) in schematic and key in schematic[bench, corner]]
        cells = []
        for values in (found, rows.get(name, [])):
            picks = [worst(values, b) for b in bounds] if values else []
            cells.append(" to ".join(f"{value:.4g} ({where})" for where, value in picks) if picks else "not run")
        print(f"| {name} | {limit.strip()} | {cells[0]} | {cells[1]} |")




# DATASHEET
# The table of doc/datasheet.rst: every row without samples at each corner,
# and the rows with samples over the mismatch run, from the sign-off run.
DATASHEET_ROWS = [
    ("main", "pulse output, 20 ns after EN", "dBm"),
    ("pout_corners", "settled output, 0 dBm drive", "dBm"),
    ("s21_corners", "S21 at 24 GHz", "dB"),
    ("s11", "highest S11, 23 to 25 GHz", "dB"),
    ("rollett_k", "lowest K, 1 to 60 GHz", ""),
    ("delta", "highest abs(delta), 1 to 60 GHz", ""),
    ("vce_peak_corners", "peak Vce of any HBT", "V"),
    ("collector_harmonics", "output collector, 60 to 150 GHz", "ohm"),
    ("s21_out_of_band", "S21 outside 20 to 28 GHz less in-band", "dB"),
    ("wake_corners", "output stack wake to 10%", "ns"),
    ("wake_driver", "driver wake to 10%", "ns"),
    ("wake_gap", "error 20 ns after a 5 or 10 ns gap", "%"),
    ("bias_loop", "bias-loop overshoot", "%"),
    ("istack_output", "output stack current", "mA"),
    ("model_gain", "model S21 error", "dB"),
    ("model_envelope", "model wake envelope error", "dB"),
]
MISMATCH_ROWS = [("s21", "dB"), ("pout", "dBm"), ("vce_peak", "V"), ("wake", "ns"), ("pdc", "mW"), ("pdc_drive", "mW")]


def datasheet(signoff_csv):
    rows = signoff_rows(signoff_csv)
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Row\n     - Quantity\n     - Unit\n" + "".join(f"     - {corner}\n" for corner in CORNERS), end="")
    for name, quantity, unit in DATASHEET_ROWS:
        found = dict(rows.get(name, []))
        cells = [f"{found[corner]:.4g}" if corner in found else "-" for corner in CORNERS]
        print(f"   * - {name}\n     - {quantity}\n     - {unit}\n" + "".join(f"     - {cell}\n" for cell in cells), end="")

    print("\n.. list-table::\n   :header-rows: 1\n")
    print("   * - Row\n     - Unit\n     - Least\n     - Greatest\n     - Samples")
    for name, unit in MISMATCH_ROWS:
        values = [value for where, value in rows.get(name, []) if "sample" in where]
        if values:
            print(f"   * - {name}\n     - {unit}\n     - {min(values):.4g}\n     - {max(values):.4g}\n     - {len(values)}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--datasheet"]:
        datasheet(*(sys.argv[2:] or ["build/signoff/romvane/spec/values.csv"]))
    else:
        main(*(sys.argv[1:] or ["build/signoff/romvane/spec/values.csv", "build/schematic",
                                "signoff/romvane.limits.toml", "signoff/romvane.toml"]))
