import numpy as np
import pytest

from measure import sparam
from measure.wrdata import MeasureError
from wrdata_files import FAULTS, apply_fault, attenuator_s, write_wrdata

GHZ = 1e9


def write_s(path, freq, s11, s21, s12, s22):
    columns = {"S_1_1": s11, "S_2_1": s21, "S_1_2": s12, "S_2_2": s22}
    columns = {name: np.broadcast_to(np.asarray(values, dtype=complex), freq.shape) for name, values in columns.items()}
    return write_wrdata(path, "frequency", freq, columns)


def from_db(db, phase=0.0):
    return 10 ** (np.asarray(db) / 20) * np.exp(1j * phase)


# STABILITY FORMULAS

def test_matched_attenuator_stability():
    half = 0.5 + 0j
    assert sparam.rollett_k(0j, half, half, 0j) == pytest.approx(2.125, abs=1e-12)
    assert sparam.delta_magnitude(0j, half, half, 0j) == pytest.approx(0.25, abs=1e-12)


def test_hand_computed_stability():
    # Delta = 0.3j * 0.2 - 0.05j * 3 = -0.09j, K = (1 - 0.09 - 0.04 + 0.0081) / (2 * 0.15)
    s11, s21, s12, s22 = 0.3j, 3.0 + 0j, 0.05j, 0.2 + 0j
    assert sparam.delta_magnitude(s11, s21, s12, s22) == pytest.approx(0.09, abs=1e-12)
    assert sparam.rollett_k(s11, s21, s12, s22) == pytest.approx(2.927, abs=1e-12)


def test_hand_computed_mu():
    # Delta conj(S11) = -0.09j * -0.3j = -0.027, so mu = 0.91 / (0.227 + 0.15). Without the
    # conjugate it would read 2.817, with S11 and S22 swapped 2.051.
    s11, s21, s12, s22 = 0.3j, 3.0 + 0j, 0.05j, 0.2 + 0j
    assert sparam.edwards_sinsky_mu(s11, s21, s12, s22) == pytest.approx(0.91 / 0.377, abs=1e-12)
    half = 0.5 + 0j
    assert sparam.edwards_sinsky_mu(0j, half, half, 0j) == pytest.approx(4.0, abs=1e-12)


def test_mu_crosses_one_with_k():
    # Lossless reciprocal two-port with |S11| = 0.6: K = 1 and mu = 1 exactly
    s11, s21 = 0.6 + 0j, 0.8j
    assert sparam.rollett_k(s11, s21, s21, s11) == pytest.approx(1.0, abs=1e-12)
    assert sparam.edwards_sinsky_mu(s11, s21, s21, s11) == pytest.approx(1.0, abs=1e-12)
    assert sparam.edwards_sinsky_mu(s11, 1.2 * s21, 1.2 * s21, s11) < 1


# KNOWN FIGURES

def test_real_attenuator(cases, measured):
    figures = measured(sparam.main, "attenuator_sp.dat")

    s = attenuator_s(np.array([24 * GHZ, 25 * GHZ]))
    assert figures["s21_db"] == pytest.approx(20 * np.log10(abs(s["S_2_1"][0])), abs=0.01)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(abs(s["S_1_1"][1])), abs=0.01)

    s = attenuator_s(np.linspace(1, 60, 100) * GHZ)
    delta = np.abs(s["S_1_1"] * s["S_2_2"] - s["S_1_2"] * s["S_2_1"])
    k = (1 - abs(s["S_1_1"]) ** 2 - abs(s["S_2_2"]) ** 2 + delta**2) / (2 * abs(s["S_1_2"] * s["S_2_1"]))
    assert figures["k_min"] == pytest.approx(np.min(k), abs=1e-5)
    assert figures["delta_max"] == pytest.approx(np.max(delta), abs=1e-6)
    mu = sparam.edwards_sinsky_mu(s["S_1_1"], s["S_2_1"], s["S_1_2"], s["S_2_2"])
    assert figures["mu_min"] == pytest.approx(np.min(mu), abs=1e-5)

    # S21 falls with frequency, so the largest out-of-band sample is the first one
    db = 20 * np.log10(np.abs(attenuator_s(np.linspace(1, 60, 100) * GHZ)["S_2_1"]))
    grid = np.linspace(1, 60, 100)
    assert figures["s21_oob_ghz"] == pytest.approx(1.0, abs=1e-6)
    assert figures["s21_oob_excess_db"] == pytest.approx(db[0] - np.interp(23, grid, db), abs=0.01)


def test_s21_interpolated_in_db(signoff, measured):
    freq = np.linspace(1, 60, 100) * GHZ
    assert not np.any(np.isclose(freq, 24 * GHZ))
    s21 = from_db(10 - 0.1 * freq / GHZ, phase=-2 * np.pi * freq * 100e-12)
    write_s(signoff / "s.dat", freq, 0.1, s21, 0.01, 0.1)
    assert measured(sparam.main, "s.dat")["s21_db"] == pytest.approx(7.6, abs=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_s11_max_over_band_both_orders(signoff, measured, rising):
    freq = np.arange(1, 131) * 0.5 * GHZ
    offset = freq / GHZ - 23 if rising else 25 - freq / GHZ
    in_band = (freq >= 23 * GHZ) & (freq <= 25 * GHZ)
    s11 = from_db(np.where(in_band, -20 + 2 * offset, -3))
    write_s(signoff / "s.dat", freq, s11, 0.5, 0.05, 0.1)
    assert measured(sparam.main, "s.dat")["s11_max_db"] == pytest.approx(-16.0, abs=1e-6)


def test_s11_band_edge_between_samples(signoff, measured):
    freq = np.linspace(1, 60, 100) * GHZ
    s11 = from_db(-30 + 0.5 * freq / GHZ)
    write_s(signoff / "s.dat", freq, s11, 0.5, 0.05, 0.1)
    assert measured(sparam.main, "s.dat")["s11_max_db"] == pytest.approx(-17.5, abs=1e-6)


@pytest.mark.parametrize("increasing", [True, False])
def test_stability_extremes_both_orders(signoff, measured, increasing):
    # S11 = S22 = 0.1 and S12 = S21 = a give Delta = 0.01 - a^2, so a = 0.6 is the worst in band
    freq = np.arange(1, 131) * 0.5 * GHZ
    ramp = (freq - 1 * GHZ) / (59 * GHZ)
    a = 0.3 + 0.3 * (ramp if increasing else 1 - ramp)
    a = np.where((freq < 1 * GHZ) | (freq > 60 * GHZ), 0.95, a)
    write_s(signoff / "s.dat", freq, 0.1, a, a, 0.1)

    figures = measured(sparam.main, "s.dat")
    assert figures["delta_max"] == pytest.approx(0.35, abs=1e-9)
    assert figures["k_min"] == pytest.approx((0.98 + 0.35**2) / 0.72, abs=1e-9)
    # mu = 0.99 / (0.1 (0.99 + a^2) + a^2), 2 at a = 0.6
    assert figures["mu_min"] == pytest.approx(2.0, abs=1e-9)


def log_sweep(stop_ghz, extra_ghz=()):
    """100 points a decade from 1 GHz, as ngspice's sp dec 100 gives, with extra points merged in."""
    decades = np.log10(stop_ghz)
    freq = np.logspace(0, decades, int(round(100 * decades)) + 1)
    return np.union1d(freq, extra_ghz) * GHZ


def es_mu(a):
    """mu for S11 = S22 = 0.1 and S12 = S21 = a."""
    return 0.99 / (0.1 * (0.99 + a**2) + a**2)


@pytest.mark.parametrize("worst_ghz, default_a", [(100, 0.6), (30, 0.7)])
def test_stability_band_option(signoff, measured, worst_ghz, default_a):
    # S11 = S22 = 0.1 and S12 = S21 = a: a = 0.7 at the worst frequency, 0.6 at the other one, 0.3 elsewhere
    freq = log_sweep(120, [30, 100])
    a = np.full(freq.shape, 0.3)
    a[np.isclose(freq, 130 * GHZ - worst_ghz * GHZ)] = 0.6
    a[np.isclose(freq, worst_ghz * GHZ)] = 0.7
    write_s(signoff / "s.dat", freq, 0.1, a, a, 0.1)

    default = measured(sparam.main, "s.dat")
    assert default["delta_max"] == pytest.approx(default_a**2 - 0.01, rel=1e-6)
    assert default["mu_min"] == pytest.approx(es_mu(default_a), rel=1e-6)

    wide = measured(sparam.main, "s.dat", "--stability-band", "1e9:120e9")
    assert wide["delta_max"] == pytest.approx(0.48, rel=1e-6)
    assert wide["mu_min"] == pytest.approx(es_mu(0.7), rel=1e-6)
    assert wide["k_min"] == pytest.approx((0.98 + 0.48**2) / 0.98, rel=1e-6)


@pytest.mark.parametrize("peaks, excess, where", [
    ({1.3: 16.7, 45: 12.0}, 1.7, 1.3),
    ({1.3: 12.0, 45: 16.7}, 1.7, 45),
    ({1.3: 12.0, 45: 10.0}, -3.0, 1.3),
])
def test_out_of_band_peak(signoff, measured, peaks, excess, where):
    # 15 dB at 24 GHz falling 1 dB a GHz to the band edges, 0 dB outside, one-sample peaks
    freq = log_sweep(60, [24])
    ghz = freq / GHZ
    s21_db = np.where((ghz >= 23) & (ghz <= 25), 15 - np.abs(ghz - 24), 0.0)
    places = {}
    for peak_ghz, peak_db in peaks.items():
        index = np.argmin(np.abs(ghz - peak_ghz))
        s21_db[index] = peak_db
        places[peak_ghz] = ghz[index]
    write_s(signoff / "s.dat", freq, 0.1, from_db(s21_db), 0.01, 0.1)

    figures = measured(sparam.main, "s.dat")
    assert figures["s21_db"] == pytest.approx(15.0, abs=1e-6)
    assert figures["s21_oob_excess_db"] == pytest.approx(excess, abs=1e-6)
    assert figures["s21_oob_ghz"] == pytest.approx(places[where], rel=1e-6)


# REFUSED INPUTS

@pytest.mark.parametrize("low, high", [(2, 60), (1, 50), (23.5, 60), (1, 24.5)])
def test_sweep_must_cover_bands(signoff, low, high):
    freq = np.linspace(low, high, 100) * GHZ
    write_s(signoff / "s.dat", freq, 0.1, 0.5, 0.05, 0.1)
    with pytest.raises(MeasureError, match="does not cover"):
        sparam.main(["s.dat"])


def test_stability_band_must_be_covered(signoff):
    write_s(signoff / "s.dat", log_sweep(120), 0.1, 0.5, 0.05, 0.1)
    with pytest.raises(MeasureError, match="does not cover 1 GHz to 130 GHz"):
        sparam.main(["s.dat", "--stability-band", "1e9:130e9"])


@pytest.mark.parametrize("text", ["60e9:1e9", "1e9", "0:60e9", "1e9:x", "1e9:inf"])
def test_bad_stability_band_is_refused(signoff, capsys, text):
    write_s(signoff / "s.dat", log_sweep(120), 0.1, 0.5, 0.05, 0.1)
    with pytest.raises(SystemExit) as error:
        sparam.main(["s.dat", "--stability-band", text])
    assert error.value.code == 2
    assert "invalid band value" in capsys.readouterr().err


def test_unilateral_part_fails(signoff, capsys):
    freq = np.linspace(1, 60, 100) * GHZ
    write_s(signoff / "s.dat", freq, 0.1, 0.5, 0.0, 0.1)
    with pytest.raises(MeasureError, match="k_min is not finite"):
        sparam.main(["s.dat"])
    assert capsys.readouterr().out == ""


def test_real_columns_are_refused(signoff):
    freq = np.linspace(1, 60, 100) * GHZ
    columns = {name: 0.1 + 0 * freq for name in ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]}
    write_wrdata(signoff / "s.dat", "frequency", freq, columns)
    with pytest.raises(MeasureError, match="is real where a complex"):
        sparam.main(["s.dat"])


def test_transient_file_is_refused(cases):
    with pytest.raises(MeasureError, match="expected 'frequency'"):
        sparam.main(["supply_tran.dat"])


@pytest.mark.parametrize("fault", FAULTS)
def test_input_faults(signoff, measured, fault):
    freq = np.linspace(1, 60, 100) * GHZ
    path = write_s(signoff / "s.dat", freq, 0.1, 0.5, 0.05, 0.1)
    assert measured(sparam.main, "s.dat")
    apply_fault(path, fault, "S_2_2")
    with pytest.raises(MeasureError):
        sparam.main(["s.dat"])


@pytest.mark.parametrize("passband, excess, where", [(None, 0.5, 22.0), ("20e9:28e9", -13.0, 1.3)])
def test_passband_skirt_is_not_out_of_band(signoff, measured, passband, excess, where):
    # The gain peaks at 22 GHz, 0.5 dB above its largest in-band value, and a resonance at 1.3 GHz
    # reaches 2 dB; with the skirt inside the passband only the resonance is out of band
    freq = log_sweep(60, [22, 23, 24, 25])
    ghz = freq / GHZ
    s21_db = np.where((ghz >= 20) & (ghz <= 28), 15.5 - 0.5 * np.abs(ghz - 22), 0.0)
    s21_db[np.argmin(np.abs(ghz - 1.3))] = 2.0
    write_s(signoff / "s.dat", freq, 0.1, from_db(s21_db), 0.01, 0.1)
    argv = ["s.dat"] + (["--passband", passband] if passband else [])
    figures = measured(sparam.main, *argv)
    assert figures["s21_oob_excess_db"] == pytest.approx(excess, abs=1e-3)
    assert figures["s21_oob_ghz"] == pytest.approx(where, rel=0.01)


@pytest.mark.parametrize("passband", ["23.5e9:28e9", "20e9:24e9"])
def test_passband_must_hold_the_band(signoff, passband):
    write_s(signoff / "s.dat", log_sweep(60), 0.1, 0.5, 0.01, 0.1)
    with pytest.raises(MeasureError, match="passband must hold"):
        sparam.main(["s.dat", "--passband", passband])
