import math

import numpy as np
import pytest

from measure.wrdata import MeasureError
from model import gain_bench
from model.amplifier import STAGES, amplifier_s
from model.values import read_values
from wrdata_files import write_wrdata

FREQ = np.array([20e9, 24e9, 28e9])


# NOISE

def noise_record(**extra):
    record = {"onoise_spectrum": 2e-9, "onoise_rin": 1e-9, "onoise_n.x1.xamp.xcore.x7.nr1": 0.5e-9,
              "onoise_n.x1.xamp.xcore.x7.nr1_body thermal noise": 0.5e-9}
    record.update(extra)
    return record


def test_noise_figure_known_answers():
    # Output noise power four times the source's at 290 K: F = 4, 6.02 dB
    figures = gain_bench.noise_figures(noise_record(), ["x7"], 290 - 273.15)
    assert figures["noise_figure_db"] == pytest.approx(10 * math.log10(4), abs=1e-9)
    assert figures["noise_floor_dbm_hz"] == pytest.approx(10 * math.log10(4e-18 / 50 / 1e-3), abs=1e-9)
    assert figures["poly_noise_pct"] == pytest.approx(100 * 0.25 / 4)


def test_noise_figure_refers_the_source_to_290_k():
    # The same record at 580 K holds half the added noise relative to kT0: F = 1 + 3 * 2
    figures = gain_bench.noise_figures(noise_record(), ["x7"], 580 - 273.15)
    assert figures["noise_figure_db"] == pytest.approx(10 * math.log10(7), abs=1e-9)


def test_silent_poly_resistor_fails():
    with pytest.raises(MeasureError, match="x9"):
        gain_bench.noise_figures(noise_record(), ["x7", "x9"], 27)
    with pytest.raises(MeasureError, match="x7"):
        gain_bench.noise_figures(noise_record(**{"onoise_n.x1.xamp.xcore.x7.nr1": 0.0}), ["x7"], 27)


def test_read_noise(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency = 2.4e+10\nonoise_spectrum = 7.9e-09\nonoise_rin = 4.3e-09\n"
                    "onoise_n.x1.xamp.xcore.x37.nr1_body thermal noise = 2.7e-09\n")
    values = gain_bench.read_noise(path)
    assert values["onoise_rin"] == pytest.approx(4.3e-9)
    path.write_text("onoise_spectrum = 7.9e-09\n")
    with pytest.raises(MeasureError, match="onoise_rin"):
        gain_bench.read_noise(path)
    path.write_text("onoise_spectrum = 7.9e-0x9\nonoise_rin = 4.3e-09\n")
    with pytest.raises(MeasureError):
        gain_bench.read_noise(path)


def test_poly_resistors(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt romvane_core a b vss\nX0 vcc1 n1 vss rppd l=2.04u w=2u b=0\n"
                    "X3 a b vss rsil l=34u w=2u b=0\nX5 a b vss vss npn13G2 Nx=4\nC1 a b 1f\n.ends\n")
    assert gain_bench.poly_resistors(path) == ["x0", "x3"]
    path.write_text(".subckt romvane_core a b vss\nX5 a b vss vss npn13G2 Nx=4\n.ends\n")
    with pytest.raises(MeasureError):
        gain_bench.poly_resistors(path)


# DC LEVELS

def test_read_levels(tmp_path):
    path = tmp_path / "levels.txt"
    lines = [f"v({gain_bench.level_node(node)}) = {0.1 * k:.3e}" for k, node in enumerate(gain_bench.LEVEL_NODES)]
    path.write_text("\n".join(lines) + "\n")
    levels = gain_bench.read_levels(path)
    assert levels["drv_in"] == 0 and levels["drv_out"] == pytest.approx(0.1)
    assert gain_bench.level_node("drv_out") == "x1.drv_out"
    assert gain_bench.level_node("vcc2") == "vcc2"

    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="drv_in"):
        gain_bench.read_levels(path)


# ADMITTANCE COLUMNS

def write_columns(folder, name, y):
    nodes = STAGES[name]
    for k in range(len(nodes)):
        columns = {f"i(vn_{node})": -y[:, n, k] for n, node in enumerate(nodes)}
        write_wrdata(folder / f"{name}_{k + 1}.dat", "frequency", FREQ, columns)


def test_admittance_columns_and_sign(tmp_path):
    size = len(STAGES["stage_driver"])
    y = (np.arange(size * size).reshape(size, size) + 1j) * 1e-3
    y = np.broadcast_to(y, (len(FREQ), size, size)).copy()
    write_columns(tmp_path, "stage_driver", y)
    freq, read = gain_bench.y_matrices(tmp_path, "stage_driver", size)
    assert freq == pytest.approx(FREQ)
    # Row and column are not swapped, and the source current's sign is turned
    assert read[0, 0, 1] == pytest.approx(y[0, 0, 1])
    assert read[0, 1, 0] == pytest.approx(y[0, 1, 0])


def test_missing_column_file(tmp_path):
    size = len(STAGES["stage_driver"])
    write_columns(tmp_path, "stage_driver", np.ones((len(FREQ), size, size), dtype=complex))
    (tmp_path / "stage_driver_3.dat").unlink()
    with pytest.raises(MeasureError):
        gain_bench.y_matrices(tmp_path, "stage_driver", size)


# THE MODEL FOLLOWS THE PARAMETER LIST

def test_model_follows_the_values():
    # Ideal transconductance stages: the model's gain moves when a coil of the list moves
    def stage(name, output, gm):
        nodes = STAGES[name]
        y = np.zeros((len(FREQ), len(nodes), len(nodes)), dtype=complex)
        for i in range(len(nodes)):
            y[:, i, i] = 1e-3
        y[:, nodes.index(output), 0] = gm
        return y

    stages = {"stage_driver": stage("stage_driver", "drv_out", 0.05),
              "stage_output": stage("stage_output", "otap", 0.1)}
    values = read_values()
    base = amplifier_s(FREQ, stages, values)[:, 1, 0]
    values["l_d"] = 209e-12
    moved = amplifier_s(FREQ, stages, values)[:, 1, 0]
    assert np.all(np.abs(base) > 0.1)
    assert np.all(np.abs(moved - base) > 1e-3 * np.abs(base))

    del values["l_s"]
    with pytest.raises(MeasureError, match="l_s"):
        amplifier_s(FREQ, stages, values)
