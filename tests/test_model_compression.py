import json

import numpy as np
import pytest

from measure.wrdata import MeasureError
from model import records
from model.compression import Rapp, Saleh, amplitude_dbm, dbm_amplitude, fit_rapp, fit_saleh, rapp, saleh_phase

# A ramp from -20 to +6 dBm of incident drive
DRIVE = dbm_amplitude(np.linspace(-20, 6, 80))


# POWER AND AMPLITUDE

def test_dbm_and_amplitude():
    assert dbm_amplitude(0) == pytest.approx(np.sqrt(0.1))
    assert dbm_amplitude(10) == pytest.approx(1.0)
    assert amplitude_dbm(2.0) == pytest.approx(16.0206, abs=1e-4)


# RAPP CURVE

def test_rapp_small_signal_is_linear():
    assert rapp(1e-5, 10.0, 1.0, 2.0) == pytest.approx(1e-4, rel=1e-9)


def test_rapp_large_signal_tends_to_saturation():
    assert rapp(1e4, 10.0, 1.3, 2.0) == pytest.approx(1.3, rel=1e-6)


@pytest.mark.parametrize("knee, drop_db", [(1.0, 3.0103), (3.0, 1.0034)])
def test_rapp_knee(knee, drop_db):
    # At G A_in = A_sat the output lies 2^(1/(2p)) below both asymptotes
    output = rapp(0.1, 10.0, 1.0, knee)
    assert 20 * np.log10(1.0 / output) == pytest.approx(drop_db, abs=1e-3)


def test_larger_knee_is_sharper():
    assert rapp(0.1, 10.0, 1.0, 3.0) > rapp(0.1, 10.0, 1.0, 1.0)


# SALEH PHASE

def test_saleh_known_points():
    assert saleh_phase(0.0, 10.0, 2.0, 5.0) == pytest.approx(5.0)
    assert saleh_phase(1.0, 10.0, 2.0, 5.0) == pytest.approx(5.0 + 10.0 / 3.0)
    assert saleh_phase(0.5, -40.0, 0.0) == pytest.approx(-10.0)
    assert saleh_phase(1e4, 10.0, 2.0) == pytest.approx(5.0, rel=1e-6)


def test_saleh_shift_leaves_out_the_offset():
    curve = Saleh(-30.0, 4.0, 160.0)
    assert curve.shift(0.5) == pytest.approx(curve(0.5) - 160.0)


# FITS

@pytest.mark.parametrize("gain, saturation, knee", [(9.5, 1.4, 1.1), (12.0, 0.9, 2.5)])
def test_fit_rapp_recovers_parameters(gain, saturation, knee):
    fitted = fit_rapp(DRIVE, rapp(DRIVE, gain, saturation, knee))
    assert fitted.gain == pytest.approx(gain, rel=1e-4)
    assert fitted.saturation == pytest.approx(saturation, rel=1e-4)
    assert fitted.knee == pytest.approx(knee, rel=1e-3)


def test_fit_rapp_in_any_order():
    order = np.random.default_rng(3).permutation(len(DRIVE))
    fitted = fit_rapp(DRIVE[order], rapp(DRIVE[order], 9.5, 1.4, 1.1))
    assert fitted == Rapp(pytest.approx(9.5, rel=1e-4), pytest.approx(1.4, rel=1e-4), pytest.approx(1.1, rel=1e-3))


@pytest.mark.parametrize("alpha, beta, offset", [(-120.0, 3.0, 160.0), (40.0, 0.5, -20.0)])
def test_fit_saleh_recovers_parameters(alpha, beta, offset):
    fitted = fit_saleh(DRIVE, saleh_phase(DRIVE, alpha, beta, offset))
    assert fitted.alpha == pytest.approx(alpha, rel=1e-3)
    assert fitted.beta == pytest.approx(beta, rel=1e-3)
    assert fitted.offset == pytest.approx(offset, abs=1e-3)


# BAD INPUT

def test_linear_record_has_no_compression():
    with pytest.raises(MeasureError, match="no compression"):
        fit_rapp(DRIVE, 10 * DRIVE)


def test_expanding_record_has_no_compression():
    gain = np.linspace(1.0, 4.0, len(DRIVE))
    with pytest.raises(MeasureError, match="no compression"):
        fit_rapp(DRIVE, gain * DRIVE)


@pytest.mark.parametrize("fit", [fit_rapp, fit_saleh])
@pytest.mark.parametrize(
    "drive, values, message",
    [
        (np.array([]), np.array([]), "points"),
        (DRIVE[:5], rapp(DRIVE[:5], 10, 1, 2), "points"),
        (DRIVE, np.where(DRIVE > 0.5, np.nan, rapp(DRIVE, 10, 1, 2)), "not finite"),
        (np.where(DRIVE > 0.5, np.inf, DRIVE), rapp(DRIVE, 10, 1, 2), "not finite"),
        (DRIVE, rapp(DRIVE[:-1], 10, 1, 2), "one length"),
        (-DRIVE, rapp(DRIVE, 10, 1, 2), "not positive"),
        (np.full(20, 0.3), np.full(20, 1.0), "6 dB"),
    ],
)
def test_bad_input_is_refused(fit, drive, values, message):
    with pytest.raises(MeasureError, match=message):
        fit(drive, values)


def test_flat_phase_is_refused():
    with pytest.raises(MeasureError, match="never moves"):
        fit_saleh(DRIVE, np.full(len(DRIVE), 12.0))


def test_zero_output_is_refused():
    output = rapp(DRIVE, 10, 1, 2)
    output[3] = 0
    with pytest.raises(MeasureError, match="output amplitude is not positive"):
        fit_rapp(DRIVE, output)


# COMPRESSION RECORDS

def fits_file(path, corner="tt", gain=10.0):
    parameters = {
        "corner": corner,
        "rapp": {"gain": gain, "saturation_v": 1.5, "knee": 1.0},
        "saleh": {"alpha_deg_per_v2": -600.0, "beta_per_v2": 8.0, "offset_deg": 160.0},
        "wake": {"settled_v": 1.3, "tau1_s": 1e-10, "tau2_s": 6e-9, "share": 0.5, "delay_s": 1.8e-9},
        "figures": {name: 1.0 for name in records.FIGURES},
    }
    path.write_text(json.dumps(parameters))
    return path


def test_compression_rows(tmp_path):
    fits = {"tt": records.read_fits(fits_file(tmp_path / "f.json"), "tt")}
    rows = records.compression_rows(fits)
    assert [row[1] for row in rows] == list(range(-20, 7))
    low = rows[0]
    assert low[2] == pytest.approx(float(amplitude_dbm(rapp(dbm_amplitude(-20), 10.0, 1.5, 1.0))), abs=1e-3)
    assert low[3] == pytest.approx(low[2] + 20, abs=2e-3)
    assert rows[20][4] == pytest.approx(-600 * 0.1 / (1 + 0.8), abs=0.01)


def test_read_fits_refuses_another_corner(tmp_path):
    with pytest.raises(MeasureError, match="not slow_cold"):
        records.read_fits(fits_file(tmp_path / "f.json"), "slow_cold")


def test_read_fits_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="left no fits"):
        records.read_fits(tmp_path / "none.json", "tt")


@pytest.mark.parametrize("text, message", [("{", "cannot read"), ('{"corner": "tt"}', "lacks")])
def test_read_fits_refuses_a_garbled_file(tmp_path, text, message):
    (tmp_path / "f.json").write_text(text)
    with pytest.raises(MeasureError, match=message):
        records.read_fits(tmp_path / "f.json", "tt")


def test_read_fits_refuses_a_value_that_is_not_finite(tmp_path):
    fits_file(tmp_path / "f.json", gain=float("nan"))
    with pytest.raises(MeasureError, match="not finite"):
        records.read_fits(tmp_path / "f.json", "tt")
