import math
import re
import sys
from pathlib import Path

import numpy as np

from measure import cli
from measure.wrdata import MeasureError, read_wrdata
from model import rfcheck
from model.amplifier import STAGES, amplifier_s
from model.network import y_to_s
from model.smallsignal import CARRIER_HZ, fit_stage
from model.spice import corner_files, corner_parameters, deck_head, run_folder, run_ngspice
from model.values import read_values

# 14 to 34 GHz in 0.5 GHz steps: the band of the fit, with 24 GHz on the grid
SWEEP = "lin 41 14e9 34e9"
Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0
POLY_RESISTORS = ("rppd", "rsil", "rhigh")

SOURCES = """\
.param vsplit=0 loop_scale=1
VEN en_src 0 {vddl}
REN en_src en 100
VGB gate_b 0 0
XG1 iref1 gate_b vgen 0 iref_gen iset=0.58m
XG2 iref2 gate_b vgen 0 iref_gen iset=0.65m
"""

CORE = ("Xcore drv_in drv_out st2_in out2 trap2 htap otap rfout vcc1 vcc2 vddl en iref1 iref2\n"
        "+ ve1 vb1 vs1 ve2 vb2 vs2 0 romvane_core")


LEVEL_NODES = [node for nodes in STAGES.values() for node in nodes]


def level_node(node):
    """The name of a core node in the whole amplifier's deck."""
    if node in ("vcc1", "vcc2", "rfout"):
        return node
    return "x1.drv_out" if node == "drv_out" else f"x1.xamp.{node}"


def read_levels(path):
    """DC level of every core node at the whole amplifier's operating point."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, equals, text = line.partition("=")
        if not equals:
            continue
        try:
            values[name.strip().lower()] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: cannot read {line.strip()!r}") from None
    levels = {}
    for node in LEVEL_NODES:
        key = f"v({level_node(node)})"
        if key not in values:
            raise MeasureError(f"{path} has no {key}")
        levels[node] = values[key]
    return levels


def block_deck(root, name, levels):
    """A stage of the core with every node of the core held by a voltage source
    at its DC level in the whole amplifier. Each run drives one of the stage's
    nodes with 1 V AC, so the source currents give one column of the stage's
    admittance matrix."""
    ports = STAGES[name]
    lines = deck_head(f"Romvane model block {name}", root)
    lines += [SOURCES, "VL vddl 0 {vddl}", "VG vgen 0 {vgen}", CORE]
    for node in LEVEL_NODES:
        lines.append(f"VN_{node} {node} 0 dc {levels[node]:.9g} ac 0")

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    currents = " ".join(f"i(vn_{node})" for node in ports)
    for k, node in enumerate(ports, 1):
        lines.append(f"alter @vn_{node}[acmag] = 1")
        lines.append(f"ac {SWEEP}")
        lines.append(f"wrdata {name}_{k}.dat {currents}")
        lines.append(f"alter @vn_{node}[acmag] = 0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def whole_deck(root):
    lines = deck_head("Romvane model whole amplifier", root)
    lines += [SOURCES, f".include {root / 'benches/supplies.sp'}",
              f"VIN rfin 0 dc 0 ac 1 portnum 1 z0 {Z0:g}", f"VOUT rfout 0 dc 0 ac 1 portnum 2 z0 {Z0:g}",
              "X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op", f"print {' '.join(f'v({level_node(node)})' for node in LEVEL_NODES)} > levels.txt",
              f"sp {SWEEP}", "wrdata whole.dat S_1_1 S_2_1 S_1_2 S_2_2", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(root):
    # ngspice has no periodic noise analysis, so the floor is the small-signal
    # output noise at 24 GHz with the amplifier biased and undriven. KLU breaks .noise.
    lines = deck_head("Romvane model output noise", root)
    lines += [SOURCES, f".include {root / 'benches/supplies.sp'}",
              "VIN src 0 dc 0 ac 1", f"RIN src rfin {Z0:g}", f"RLOAD rfout 0 {Z0:g}",
              "X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa",
              ".control", "set num_threads=1",
              f"noise v(rfout) vin lin 1 {CARRIER_HZ:g} {CARRIER_HZ:g} 1",
              "print all > noise.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def s_matrices(path, size):
    record = read_wrdata(path)
    freq = record.scale("frequency")
    s = np.empty((len(freq), size, size), dtype=complex)
    for i in range(size):
        for j in range(size):
            s[:, i, j] = record.complex(f"s_{i + 1}_{j + 1}")
    return freq.real if np.iscomplexobj(freq) else freq, s


def y_matrices(folder, name, size):
    """Admittance matrices of a stage from its columns: Y[n, k] is the current
    into node n with 1 V at node k, and ngspice's source current flows the other way."""
    y, freq = None, None
    for k in range(size):
        record = read_wrdata(folder / f"{name}_{k + 1}.dat")
        column_freq = record.scale("frequency")
        column_freq = column_freq.real if np.iscomplexobj(column_freq) else column_freq
        if y is None:
            freq = column_freq
            y = np.empty((len(freq), size, size), dtype=complex)
        elif not np.allclose(column_freq, freq):
            raise MeasureError(f"the runs of {name} were swept over different frequencies")
        for n, node in enumerate(STAGES[name]):
            y[:, n, k] = -record.complex(f"i(vn_{node})")
    return freq, y


def read_noise(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if "=" not in line:
            continue
        name, _, text = line.partition("=")
        try:
            values[name.strip().lower()] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: cannot read {line.strip()!r}") from None
    for name in ("onoise_spectrum", "onoise_rin"):
        if name not in values:
            raise MeasureError(f"{path} has no {name}")
    return values


def poly_resistors(netlist):
    """Instance names of the kit's poly resistors in the core's netlist."""
    names = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            cells = [word for word in words[1:] if "=" not in word]
            if cells and cells[-1].lower() in POLY_RESISTORS:
                names.append(words[0].lower())
    if not names:
        raise MeasureError(f"{netlist} holds no poly resistor")
    return names


def noise_figures(noise, resistors, temperature_c):
    total = noise["onoise_spectrum"] ** 2
    source = noise["onoise_rin"] ** 2

    pattern = re.compile(r"^onoise_n\.x1\.xamp\.xcore\.(x[^.]+)\.[^._]+$")
    poly = {}
    for name, value in noise.items():
        match = pattern.match(name)
        if match and match.group(1) in resistors:
            poly[match.group(1)] = value**2
    silent = [name for name in resistors if poly.get(name, 0.0) <= 0.0]
    if silent:
        raise MeasureError(f"poly resistors give no noise in .noise: {', '.join(sorted(silent)[:5])}")

    # The source resistor sits at the corner's temperature; the noise figure refers it to 290 K
    added = total - source
    source_at_t0 = source * T0 / (temperature_c + 273.15)
    return {
        "noise_floor_dbm_hz": 10 * math.log10(total / Z0 / 1e-3),
        "noise_figure_db": 10 * math.log10(1 + added / source_at_t0),
        "poly_noise_pct": 100 * sum(poly.values()) / total,
    }


def db20(value):
    return 20 * np.log10(np.abs(value))


def main(argv=None):
    root = Path.cwd()
    folder = run_folder()
    corner = corner_parameters()
    values = read_values(root / "cells/romvane_values.sp")

    # TRANSISTOR RUNS
    run_ngspice(folder, "whole.sp", whole_deck(root))
    freq, whole = s_matrices(folder / "whole.dat", 2)
    levels = read_levels(folder / "levels.txt")
    blocks = {}
    for name, nodes in STAGES.items():
        run_ngspice(folder, f"{name}.sp", block_deck(root, name, levels))
        blocks[name] = y_matrices(folder, name, len(nodes))
    run_ngspice(folder, "noise.sp", noise_deck(root))
    noise = read_noise(folder / "noise.txt")

    for name, (block_freq, _) in blocks.items():
        if not np.allclose(block_freq, freq):
            raise MeasureError(f"{name} and the whole amplifier were swept over different frequencies")
    carrier = int(np.argmin(np.abs(freq - CARRIER_HZ)))
    if abs(freq[carrier] - CARRIER_HZ) > 1e6:
        raise MeasureError("the sweep misses 24 GHz")

    # FIT AND MODEL
    stages = {name: fit_stage(STAGES[name], freq, y) for name, (_, y) in blocks.items()}
    model = amplifier_s(freq, {name: stage.admittance for name, stage in stages.items()}, values, Z0)
    gain_error = abs(db20(model[carrier, 1, 0]) - db20(whole[carrier, 1, 0]))

    # SCIKIT-RF CHECKS
    check = rfcheck.check(folder, freq, {name: y_to_s(y, Z0) for name, (_, y) in blocks.items()}, whole, model, values, Z0)

    figures = {
        "gain_error_db": gain_error,
        "model_s21_db": db20(model[carrier, 1, 0]),
        "transistor_s21_db": db20(whole[carrier, 1, 0]),
        "model_s11_db": db20(model[carrier, 0, 0]),
        "transistor_s11_db": db20(whole[carrier, 0, 0]),
        "fit_error_pct": 100 * max(stage.fit_error for stage in stages.values()),
    }
    figures.update(check)
    figures.update(noise_figures(noise, poly_resistors(corner_files()[1]), corner["temp"]))
    cli.emit(figures)


if __name__ == "__main__":
    sys.exit(cli.run(main, "gain_bench"))
