import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import cli, pae
from measure.wrdata import MeasureError
from model.spice import deck_head, run_folder, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pae.sp"
MINUTES = 30

# The efficiency peaks where the output compresses, from 0 to 4 dBm of drive
LEVELS_DBM = (0, 2, 4)

# signoff puts the corner and the core's netlist in front; the deck's own
# includes of the harness and the top netlist are replaced by them, and its
# other includes are made absolute, since each run starts in its own folder
OWN_INCLUDES = (".include benches/harness.sp", ".include cells/romvane_pa.sp")


def level_deck(level):
    text = DECK.read_text()
    lines = text.splitlines()
    body = [line for line in lines[1:] if line.strip() not in OWN_INCLUDES]
    if len(body) != len(lines) - 1 - len(OWN_INCLUDES):
        raise MeasureError(f"{DECK} does not include {' and '.join(OWN_INCLUDES)} once each")
    body = [f".include {ROOT / line.split()[1]}" if line.startswith(".include ") else line for line in body]
    head = deck_head(f"{lines[0]}, {level} dBm", ROOT) + [".param loop_scale=1"]
    deck = "\n".join(head + body) + "\n"
    marker = ".param vsplit=0 pin_dbm=0"
    if marker not in deck:
        raise MeasureError(f"{DECK} lacks the line {marker!r}")
    deck = deck.replace(marker, f".param vsplit=0 pin_dbm={level}")
    return deck.replace("wrdata pae ", f"wrdata pae_{level} ")


def simulate(folder, level):
    run_ngspice(folder, f"pae_{level}.sp", level_deck(level), MINUTES)
    data = folder / f"pae_{level}"
    if not data.is_file():
        raise MeasureError(f"the {level} dBm run wrote no {data.name}")
    return f"pae_{level}:{level}"


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="benches.pae", description="Power-added efficiency over the "
                                        "drive levels, one ngspice run a level, side by side.")
    arguments.add_argument("--pin", action="append", required=True, metavar="NAME:VOLTAGE:[+-]CURRENT",
                           help="a supply or reference pin, as measure.pae takes it")
    args = arguments.parse_args(argv)
    folder = run_folder()
    with ThreadPoolExecutor(max_workers=len(LEVELS_DBM)) as pool:
        levels = list(pool.map(lambda level: simulate(folder, level), LEVELS_DBM))
    pae.main(levels + [item for pin in args.pin for item in ("--pin", pin)])


if __name__ == "__main__":
    sys.exit(cli.run(main, "benches.pae"))
