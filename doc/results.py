"""Prints the results tables of README.md and doc/datasheet.rst from the runs in build/.

Sources: the sign-off run of signoff/romvane.toml (build/signoff/romvane/spec/, extracted core)
and `make schematic` (build/schematic/, schematic). Run by `make results`; the tables are pasted
by hand. With --datasheet it prints the corner, mismatch and model tables of doc/datasheet.rst.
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
                # a row's own parameters (fstop=...) follow its corner in where
                where = re.sub(r" \w+=\S+", "", record["where"])
                rows[record["row"]].append((where, float(record["value"])))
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


# The view of each sign-off figure, by bench; every other bench simulates the
# extracted core.
VIEWS = {
    "model": "model against extracted core",
    "envelope": "model against extracted core",
    "sequencer": "RTL in Icarus",
    "flow": "routed layout (OpenROAD)",
    "cosim": "extracted core with the RTL in Icarus",
}


def pending_rows(path="signoff/pending"):
    """Row names that signoff/pending holds for the romvane configuration."""
    found = re.findall(r"^romvane:spec:(\w+)", Path(path).read_text(), re.M)
    return set(found)


def misses(value, bounds, fields):
    """True where the value lies outside one of its bounds."""
    return any(value < float(fields["min"]) if b == "min" else value > float(fields["max"]) for b in bounds)


def worst(values, bound):
    """The value nearest to failing a min or a max bound."""
    pick = min if bound == "min" else max
    return pick(values, key=lambda item: item[1])


def main(signoff_csv, schematic_folder, *configs):
    text = "\n".join(Path(config).read_text() for config in configs)
    specs = re.findall(r'\[\[spec\]\]\n(.*?)(?=\n\[\[|\n# [A-Z]|\Z)', text, re.S)
    rows = signoff_rows(signoff_csv)
    schematic = schematic_figures(schematic_folder)
    pending = pending_rows()
    print("| Row | Limit | Schematic, worst corner | Sign-off run, worst | View of the sign-off figure |")
    print("|---|---|---|---|---|")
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
        run = rows.get(name, [])
        if name.endswith("_stretch") and not run:
            cells[1] = "not measured in that run; a stretch row gates nothing"
        elif run and any(misses(worst(run, b)[1], bounds, fields) for b in bounds):
            cells[1] += ", missed; " + ("on signoff/pending" if name in pending else "a stretch row gates nothing" if name.endswith("_stretch") else "not on signoff/pending")
        print(f"| {name} | {limit.strip()} | {cells[0]} | {cells[1]} | {VIEWS.get(bench, 'extracted core')} |")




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
    ("mu_300ghz", "lowest mu, 1 to 300 GHz", ""),
    ("kick_ring", "ring 3 ns after a 2 fC kick", "mV"),
    ("wake_corners", "output stack wake to 10%", "ns"),
    ("wake_driver", "driver wake to 10%", "ns"),
    ("wake_gap", "error 20 ns after a 5 or 10 ns gap", "%"),
    ("bias_loop", "bias-loop overshoot", "%"),
    ("istack_output", "output stack current", "mA"),
    ("model_gain", "model S21 error", "dB"),
    ("model_envelope", "model wake envelope error", "dB"),
]
MISMATCH_ROWS = [("s21", "dB"), ("pout", "dBm"), ("vce_peak", "V"), ("wake", "ns"), ("pdc", "mW"), ("pdc_drive", "mW")]


# The model's figures at each corner, from the model and envelope benches:
# (bench, figure, format).
MODEL_COLUMNS = [
    ("model", "model_s21_db", "{:.2f} dB"),
    ("model", "transistor_s21_db", "{:.2f} dB"),
    ("model", "gain_error_db", "{:.2f} dB"),
    ("model", "noise_floor_dbm_hz", "{:.1f} dBm/Hz"),
    ("model", "noise_figure_db", "{:.1f} dB"),
    ("envelope", "gain_db", "{:.1f} dB"),
    ("envelope", "psat_dbm", "{:.1f} dBm"),
    ("envelope", "am_pm_deg", "{:.0f} deg"),
    ("envelope", "envelope_error_db", "{:.2f} dB"),
]
MODEL_HEADINGS = ["Corner", "S21, model", "S21, extracted", "Gain error", "Noise floor", "Noise figure",
                  "Rapp gain", "Psat", "AM-PM at 0 dBm", "Wake error"]


def command_figures(path):
    """{figure: value} from the 'name = value' lines of a command bench's log."""
    return {k: float(v) for k, v in re.findall(r"^([a-z0-9_]+) = (-?[0-9.e+-]+)$", Path(path).read_text(), re.M)}


def model_table(spec_folder):
    print("\n.. list-table::\n   :header-rows: 1\n")
    print("   * - " + "\n     - ".join(MODEL_HEADINGS))
    for corner in CORNERS:
        logs = {bench: command_figures(Path(spec_folder) / bench / corner / "command.log")
                for bench in ("model", "envelope")}
        cells = [form.format(logs[bench][figure]) for bench, figure, form in MODEL_COLUMNS]
        print(f"   * - {corner}\n" + "".join(f"     - {cell}\n" for cell in cells), end="")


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
    model_table(Path(signoff_csv).parent)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--datasheet"]:
        datasheet(*(sys.argv[2:] or ["build/signoff/romvane/spec/values.csv"]))
    else:
        main(*(sys.argv[1:] or ["build/signoff/romvane/spec/values.csv", "build/schematic",
                                "signoff/romvane.limits.toml", "signoff/romvane.toml"]))
