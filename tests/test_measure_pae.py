import numpy as np
import pytest

from measure import pae
from measure.wrdata import MeasureError
from wrdata_files import FAULTS, apply_fault, write_wrdata

CARRIER = 24e9
PERIOD = 1 / CARRIER

# Drive levels as (Pin dBm, output amplitude V, Pdc W): PAE 30 %, 61.396 %, 48 %
LEVELS = {
    "low": (0.0, 1.0, 30e-3),
    "mid": (5.0, 2.0, 60e-3),
    "high": (10.0, 2.2, 80e-3),
}
PEAK = 100 * (40e-3 - 1e-3 * 10**0.5) / 60e-3


def level_record(path, amplitude, pdc):
    """60 cycles. The supply draws nothing in the first 10, which are outside the window."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, 60 * 150) * PERIOD / 150
    time = np.concatenate(([0.0], np.cumsum(steps)))
    columns = {
        "v(rfout)": amplitude * np.sin(2 * np.pi * CARRIER * time),
        "v(vcc)": 1.5 + 0 * time,
        "i(vcc)": np.where(time < 10 * PERIOD, 0.0, -pdc / 1.5),
    }
    return write_wrdata(path, "time", time, columns)


def level_args(folder, order):
    args = []
    for name in order:
        pin_dbm, amplitude, pdc = LEVELS[name]
        level_record(folder / f"{name}.dat", amplitude, pdc)
        args.append(f"{name}.dat:{pin_dbm:g}")
    return args + ["--pin", "vcc:v(vcc):-i(vcc)"]


# KNOWN PEAK

@pytest.mark.parametrize("order", [("low", "mid", "high"), ("high", "mid", "low"), ("mid", "high"), ("high", "mid")])
def test_peak_over_levels(signoff, measured, order):
    assert measured(pae.main, *level_args(signoff, order)) == {"pae_peak_pct": pytest.approx(PEAK, abs=0.05)}


def test_single_level(signoff, measured):
    figures = measured(pae.main, *level_args(signoff, ["high"]))
    assert figures == {"pae_peak_pct": pytest.approx(48.0, abs=0.05)}


def test_negative_input_power(signoff, measured):
    level_record(signoff / "low.dat", 1.0, 30e-3)
    figures = measured(pae.main, "low.dat:-10", "--pin", "vcc:v(vcc):-i(vcc)")
    assert figures == {"pae_peak_pct": pytest.approx(100 * 9.9e-3 / 30e-3, abs=0.05)}


def test_real_record(cases, measured):
    figures = measured(pae.main, "supply_tran.dat:0", "--cycles", "8", "--pin", "vdd:v(vdd):-i(vdd)")
    assert figures == {"pae_peak_pct": pytest.approx(75.0, abs=0.1)}


# REFUSED INPUTS

def test_swapped_supply_sign_fails(signoff):
    args = level_args(signoff, ["low", "mid"])
    args[-1] = "vcc:v(vcc):+i(vcc)"
    with pytest.raises(MeasureError, match="check the sign"):
        pae.main(args)


def test_missing_level_file_fails(signoff):
    args = level_args(signoff, ["low", "mid"])
    with pytest.raises(MeasureError, match="file not found"):
        pae.main(["absent.dat:3", *args])


def test_malformed_level_fails(signoff):
    args = level_args(signoff, ["low"])
    with pytest.raises(SystemExit):
        pae.main(["low.dat", *args[1:]])
    with pytest.raises(SystemExit):
        pae.main(["low.dat:high", *args[1:]])


def test_idle_supply_fails(signoff):
    level_record(signoff / "low.dat", 1.0, 0.0)
    with pytest.raises(MeasureError, match="supply power is zero"):
        pae.main(["low.dat:0", "--pin", "vcc:v(vcc):-i(vcc)"])


@pytest.mark.parametrize("fault, column", [(fault, "v(rfout)") for fault in FAULTS] + [("missing_column", "i(vcc)")])
def test_input_faults(signoff, measured, fault, column):
    args = level_args(signoff, ["mid"])
    assert measured(pae.main, *args)
    apply_fault(signoff / "mid.dat", fault, column)
    with pytest.raises(MeasureError):
        pae.main(args)
