import numpy as np
import pytest

from measure import supply
from measure.wrdata import MeasureError
from wrdata_files import FAULTS, apply_fault, write_wrdata

NS = 1e-9
TIME = np.linspace(0, 100 * NS, 2001)


def standby_record(path):
    """Source currents: 1 mA while the bias starts up, then 5 uA and 2 uA, plus an ammeter reading 3 uA."""
    columns = {
        "i(vdd)": np.where(TIME < 40 * NS, -1e-3, -5e-6),
        "i(vcc)": np.where(TIME < 20 * NS, -2e-4, -2e-6),
        "i(vamm)": 3e-6 + 0 * TIME,
    }
    return write_wrdata(path, "time", TIME, columns)


def pdc_record(path):
    """Ripple in phase on v(vdd) and -i(vdd) adds 0.25 mW to the product of the means."""
    ripple = np.sin(2 * np.pi * 1e9 * TIME)
    columns = {
        "v(vdd)": 1.2 + 0.1 * ripple,
        "i(vdd)": np.where(TIME < 40 * NS, -50e-3, -(10e-3 + 5e-3 * ripple)),
        "v(vcc)": 2.5 + 0 * TIME,
        "i(vcc)": -4e-3 + 0 * TIME,
    }
    return write_wrdata(path, "time", TIME, columns)


STANDBY = ["standby.dat", "--mode", "standby", "--pin", "vdd::-i(vdd)", "--pin", "vcc::-i(vcc)"]
PDC = ["pdc.dat", "--mode", "pdc", "--pin", "vdd:v(vdd):-i(vdd)", "--pin", "vcc:v(vcc):-i(vcc)"]


# KNOWN FIGURES

def test_standby_current(signoff, measured):
    standby_record(signoff / "standby.dat")
    assert measured(supply.main, *STANDBY) == {"istandby_ua": pytest.approx(7.0, abs=1e-6)}
    figures = measured(supply.main, *STANDBY, "--pin", "amm::+i(vamm)")
    assert figures == {"istandby_ua": pytest.approx(10.0, abs=1e-6)}


def test_dc_power(signoff, measured):
    pdc_record(signoff / "pdc.dat")
    assert measured(supply.main, *PDC) == {"pdc_mw": pytest.approx(22.25, abs=1e-4)}


def test_real_record(cases, measured):
    figures = measured(supply.main, "supply_tran.dat", "--mode", "pdc", "--pin", "vdd:v(vdd):-i(vdd)")
    assert figures == {"pdc_mw": pytest.approx(12.0, abs=1e-6)}
    figures = measured(supply.main, "supply_tran.dat", "--mode", "standby", "--pin", "vdd::-i(vdd)")
    assert figures == {"istandby_ua": pytest.approx(10000.0, abs=1e-3)}


@pytest.mark.parametrize("window, expected", [(None, 23.152), ("45e-9", 14.613), ("20e-9", 4.0)])
def test_standby_window(signoff, measured, window, expected):
    # 100 uA until 60 ns, then 4 uA after a 50 ps edge
    current = np.interp(TIME, np.array([0, 59.95, 60, 100]) * NS, [-100e-6, -100e-6, -4e-6, -4e-6])
    write_wrdata(signoff / "off.dat", "time", TIME, {"i(vdd)": current})
    argv = ["off.dat", "--mode", "standby", "--pin", "vdd::-i(vdd)"] + (["--window", window] if window else [])
    assert measured(supply.main, *argv) == {"istandby_ua": pytest.approx(expected, abs=1e-3)}


def test_window_longer_than_the_record_fails(signoff):
    standby_record(signoff / "standby.dat")
    with pytest.raises(MeasureError, match="not inside the record"):
        supply.main([*STANDBY, "--window", "150e-9"])


def test_figure_name(signoff, measured):
    standby_record(signoff / "standby.dat")
    assert "istandby_off_ua" in measured(supply.main, *STANDBY, "--name", "istandby_off_ua")


# SIGN CONVENTION

@pytest.mark.parametrize(
    "pins",
    [
        ["vdd::+i(vdd)", "vcc::-i(vcc)"],
        ["vdd::-i(vdd)", "vcc::+i(vcc)"],
        ["vdd::+i(vdd)", "vcc::+i(vcc)"],
    ],
)
def test_swapped_sign_fails(signoff, capsys, pins):
    standby_record(signoff / "standby.dat")
    argv = ["standby.dat", "--mode", "standby"]
    for pin in pins:
        argv += ["--pin", pin]
    with pytest.raises(MeasureError, match="check the sign"):
        supply.main(argv)
    assert capsys.readouterr().out == ""


def test_swapped_sign_fails_for_power(signoff):
    pdc_record(signoff / "pdc.dat")
    with pytest.raises(MeasureError, match="pin vcc delivers power"):
        supply.main([*PDC[:-1], "vcc:v(vcc):+i(vcc)"])


@pytest.mark.parametrize("pin", ["vdd:v(vdd):i(vdd)", "vdd:-i(vdd)", ":v(vdd):-i(vdd)", "vdd:v(vdd):-"])
def test_malformed_pin_fails(signoff, pin):
    pdc_record(signoff / "pdc.dat")
    with pytest.raises(SystemExit) as exit_info:
        supply.main(["pdc.dat", "--mode", "pdc", "--pin", pin])
    assert exit_info.value.code != 0


def test_power_needs_voltage_column(signoff):
    pdc_record(signoff / "pdc.dat")
    with pytest.raises(MeasureError, match="no voltage column"):
        supply.main(["pdc.dat", "--mode", "pdc", "--pin", "vdd::-i(vdd)"])


def test_repeated_pin_fails(signoff):
    standby_record(signoff / "standby.dat")
    with pytest.raises(MeasureError, match="repeat"):
        supply.main(["standby.dat", "--mode", "standby", "--pin", "vdd::-i(vdd)", "--pin", "vdd::-i(vcc)"])


@pytest.mark.parametrize("fault, column", [(fault, "i(vcc)") for fault in FAULTS] + [("missing_column", "v(vdd)")])
def test_input_faults(signoff, measured, fault, column):
    path = pdc_record(signoff / "pdc.dat")
    assert measured(supply.main, *PDC)
    apply_fault(path, fault, column)
    with pytest.raises(MeasureError):
        supply.main(PDC)


# AN IDLE PIN

@pytest.mark.parametrize("idle, accepted", [(-1e-9, True), (1e-9, True), (-5e-6, False)])
def test_idle_pin_reading_slightly_negative(signoff, measured, idle, accepted):
    # 10 mW on vdd and a logic pin whose mean is a few nW either way: only a reading above a
    # ten-thousandth of the total is taken as a swapped sign
    columns = {
        "v(vdd)": 2.0 + 0 * TIME,
        "i(vdd)": -5e-3 + 0 * TIME,
        "v(vddl)": 1.0 + 0 * TIME,
        "i(vddl)": -idle + 0 * TIME,
    }
    write_wrdata(signoff / "idle.dat", "time", TIME, columns)
    argv = ["idle.dat", "--mode", "pdc", "--pin", "vdd:v(vdd):-i(vdd)", "--pin", "vddl:v(vddl):-i(vddl)"]
    if accepted:
        assert measured(supply.main, *argv)["pdc_mw"] == pytest.approx(10.0, abs=1e-4)
    else:
        with pytest.raises(MeasureError, match="pin vddl delivers power"):
            supply.main(argv)
