import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wrdata_files import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE_LINE = re.compile(r"[a-z0-9_]+ = -?\d+\.\d+\n")


def start(module, *argv, folder=CASES):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if folder is None:
        environment.pop("SIGNOFF_DIR")
    return subprocess.Popen(
        [sys.executable, "-m", f"measure.{module}", *argv],
        cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
    )


def finish(process):
    stdout, stderr = process.communicate()
    return subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)


@pytest.fixture(scope="module")
def step_folder(tmp_path_factory):
    """One record that serves both the wake and the overshoot command."""
    folder = tmp_path_factory.mktemp("cli")
    time = np.linspace(0, 100e-9, 2001)
    signal = np.interp(time, [0, 10e-9, 11e-9, 12e-9, 100e-9], [1.0, 1.0, 1.25, 1.2, 1.2])
    enable = np.interp(time, [0, 9.9e-9, 10e-9], [0.0, 0.0, 1.2])
    write_wrdata(folder / "step.dat", "time", time, {"v(ref)": signal, "v(en)": enable})
    return folder


COMMANDS = {
    "sparam": ["attenuator_sp.dat"],
    "zcol": ["collector_ac.dat"],
    "interstage": ["interstage_split.dat", "--shares", "interstage_split.dat"],
    "pout": ["supply_tran.dat", "--cycles", "8", "--vce-prefix", "vce_", "--trough", "vce_q1"],
    "supply": ["supply_tran.dat", "--mode", "pdc", "--pin", "vdd:v(vdd):-i(vdd)"],
    "pae": ["supply_tran.dat:0", "--cycles", "8", "--pin", "vdd:v(vdd):-i(vdd)"],
    "wake": ["step.dat", "--wake", "wake_ns:v(ref)", "--edge", "v(en)"],
    "overshoot": ["step.dat", "--signal", "v(ref)", "--steps", "10e-9"],
}
EXPECTED = {
    "sparam": {"s21_db", "s11_max_db", "k_min", "delta_max", "mu_min", "s21_oob_excess_db", "s21_oob_ghz"},
    "zcol": {"zcol_max_ohm", "zcol_max_ghz", "zcol_48_ohm", "zcol_72_ohm", "zcol_96_ohm"},
    "interstage": {"zd_re_ohm", "zd_im_ohm", "zn_re_ohm", "zn_im_ohm", "mismatch_loss_db",
                   "share_array_pct", "share_rsh_pct", "share_rdq_pct"},
    "pout": {"pout_dbm", "vce_peak_v", "vce_settled_v", "vce_trough_v"},
    "supply": {"pdc_mw"},
    "pae": {"pae_peak_pct"},
    "wake": {"wake_ns"},
    "overshoot": {"overshoot_pct"},
}


def absent(argv):
    return [re.sub(r"^(supply_tran|attenuator_sp|collector_ac|interstage_split|step)\.dat", "absent.dat", arg)
            for arg in argv]


@pytest.fixture(scope="module")
def results(step_folder, tmp_path_factory):
    """Every command line below, started at once because each one imports numpy afresh."""
    empty = tmp_path_factory.mktemp("empty")
    processes = {}
    for module, argv in COMMANDS.items():
        folder = step_folder if module in ("wake", "overshoot") else CASES
        processes[module] = start(module, *argv, folder=folder)
        processes[f"{module} absent"] = start(module, *absent(argv), folder=empty)
    processes["unset"] = start("sparam", "attenuator_sp.dat", folder=None)
    processes["bad option"] = start("supply", "supply_tran.dat", "--mode", "pdc", "--pin", "vdd:v(vdd):i(vdd)")
    return {name: finish(process) for name, process in processes.items()}


@pytest.mark.parametrize("module", COMMANDS)
def test_prints_figures(module, results):
    result = results[module]
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines(keepends=True)
    assert all(FIGURE_LINE.fullmatch(line) for line in lines), result.stdout
    assert {line.split(" = ")[0] for line in lines} == EXPECTED[module]


@pytest.mark.parametrize("module", COMMANDS)
def test_missing_file_exits_nonzero(module, results):
    result = results[f"{module} absent"]
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.search(rf"measure\.{module}: error: .*absent\.dat: file not found", result.stderr)


def test_unset_signoff_dir_exits_nonzero(results):
    result = results["unset"]
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_bad_option_exits_nonzero(results):
    result = results["bad option"]
    assert result.returncode == 2
    assert result.stdout == ""
    assert "invalid pin_spec value" in result.stderr
