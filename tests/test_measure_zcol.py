import numpy as np
import pytest

from measure import zcol
from measure.wrdata import MeasureError
from wrdata_files import FAULTS, apply_fault, write_wrdata

GHZ = 1e9


def log_sweep(start_ghz, stop_ghz, extra_ghz=()):
    """100 points a decade, as ngspice's ac dec 100 gives, with extra points merged in."""
    decades = np.log10(stop_ghz / start_ghz)
    freq = start_ghz * np.logspace(0, decades, int(round(100 * decades)) + 1)
    return np.union1d(freq, extra_ghz) * GHZ


def write_z(path, freq, impedance, name="zcol"):
    return write_wrdata(path, "frequency", freq, {name: np.asarray(impedance, dtype=complex)})


def collector_impedance(freq):
    """The network of cases/collector_ac.sp."""
    w = 2j * np.pi * freq
    trap = w * 60e-12 + 1 / (w * 183.3e-15) + 2
    return 1 / (1 / 186 + 1 / (w * 500e-12) + w * 60e-15 + 1 / trap)


def resonance(freq, peak_ghz, peak_ohm, q=5.0):
    """Parallel RLC with its peak of peak_ohm at peak_ghz."""
    ratio = freq / (peak_ghz * GHZ)
    return peak_ohm / (1 + 1j * q * (ratio - 1 / ratio))


# KNOWN FIGURES

def test_real_collector(cases, measured):
    figures = measured(zcol.main, "collector_ac.dat")
    dense = np.linspace(60, 150, 90001) * GHZ
    exact = np.abs(collector_impedance(dense))
    assert figures["zcol_max_ohm"] == pytest.approx(np.max(exact), rel=0.005)
    assert figures["zcol_max_ghz"] == pytest.approx(dense[np.argmax(exact)] / GHZ, rel=0.012)
    for ghz, tolerance in [(48, 0.03), (72, 0.005), (96, 0.005)]:
        expected = abs(collector_impedance(ghz * GHZ))
        assert figures[f"zcol_{ghz}_ohm"] == pytest.approx(expected, rel=tolerance)


@pytest.mark.parametrize("peaks, expected", [
    ({70: 120.0, 130: 90.0}, (70, 120.0)),
    ({70: 90.0, 130: 120.0}, (130, 120.0)),
])
def test_largest_peak_both_orders(signoff, measured, peaks, expected):
    freq = log_sweep(10, 200, list(peaks))
    impedance = sum(resonance(freq, ghz, ohm, q=20) for ghz, ohm in peaks.items())
    write_z(signoff / "z.dat", freq, impedance)
    figures = measured(zcol.main, "z.dat")
    exact = np.abs(sum(resonance(expected[0] * GHZ, ghz, ohm, q=20) for ghz, ohm in peaks.items()))
    assert figures["zcol_max_ghz"] == pytest.approx(expected[0], rel=1e-6)
    assert figures["zcol_max_ohm"] == pytest.approx(exact, rel=1e-6)
    assert exact == pytest.approx(expected[1], rel=0.01)


def test_peak_outside_band_is_left_out(signoff, measured):
    # A 500 ohm peak at 40 GHz lies below the default band, whose own peak its tail moves by a sample
    freq = log_sweep(10, 200, [40, 100])
    write_z(signoff / "z.dat", freq, resonance(freq, 40, 500, q=20) + resonance(freq, 100, 80, q=20))
    assert measured(zcol.main, "z.dat")["zcol_max_ghz"] == pytest.approx(100, rel=0.025)
    wide = measured(zcol.main, "z.dat", "--band", "30e9:150e9")
    assert wide["zcol_max_ghz"] == pytest.approx(40, rel=1e-6)
    assert wide["zcol_max_ohm"] == pytest.approx(500, rel=0.01)


def test_band_edge_and_points_interpolated(signoff, measured):
    # |Z| = f in GHz on a grid with no sample at 48, 72, 96 or 150 GHz, rising past the band
    freq = log_sweep(10, 200)
    assert not np.any(np.isclose(freq, [[48 * GHZ], [72 * GHZ], [96 * GHZ], [150 * GHZ]]))
    write_z(signoff / "z.dat", freq, freq / GHZ * np.exp(1j * freq / (50 * GHZ)))
    figures = measured(zcol.main, "z.dat")
    assert figures == pytest.approx({
        "zcol_max_ohm": 150.0, "zcol_max_ghz": 150.0, "zcol_48_ohm": 48.0, "zcol_72_ohm": 72.0, "zcol_96_ohm": 96.0,
    }, rel=1e-6)


def test_column_points_and_names(signoff, measured):
    freq = log_sweep(10, 200)
    write_z(signoff / "z.dat", freq, 0 * freq + 10, name="z_drv")
    figures = measured(zcol.main, "z.dat", "--signal", "z_drv", "--name", "zdrv", "--at", "36e9,60.5e9")
    assert figures == pytest.approx({"zdrv_max_ohm": 10, "zdrv_max_ghz": 60, "zdrv_36_ohm": 10, "zdrv_60p5_ohm": 10})


# REFUSED INPUTS

@pytest.mark.parametrize("low, high, match", [
    (10, 140, "does not cover 60 GHz to 150 GHz"),
    (65, 200, "does not cover 60 GHz to 150 GHz"),
    (50, 200, "misses 48 GHz"),
])
def test_sweep_must_cover(signoff, low, high, match):
    freq = log_sweep(low, high)
    write_z(signoff / "z.dat", freq, 50 + 0 * freq)
    with pytest.raises(MeasureError, match=match):
        zcol.main(["z.dat"])


@pytest.mark.parametrize("text", ["150e9:60e9", "60e9", "0:150e9", "60e9:nan"])
def test_bad_band_is_refused(signoff, capsys, text):
    with pytest.raises(SystemExit) as error:
        zcol.main(["z.dat", "--band", text])
    assert error.value.code == 2
    assert "invalid band value" in capsys.readouterr().err


def test_real_column_is_refused(signoff):
    freq = log_sweep(10, 200)
    write_wrdata(signoff / "z.dat", "frequency", freq, {"zcol": 50 + 0 * freq})
    with pytest.raises(MeasureError, match="is real where a complex"):
        zcol.main(["z.dat"])


def test_transient_file_is_refused(cases):
    with pytest.raises(MeasureError, match="expected 'frequency'"):
        zcol.main(["supply_tran.dat"])


@pytest.mark.parametrize("fault", FAULTS)
def test_input_faults(signoff, measured, fault):
    freq = log_sweep(10, 200)
    path = write_z(signoff / "z.dat", freq, resonance(freq, 97, 186))
    assert measured(zcol.main, "z.dat")
    apply_fault(path, fault, "zcol")
    with pytest.raises(MeasureError):
        zcol.main(["z.dat"])


# NETWORK LOSS

def write_network(path, freq, z_in, v_load):
    return write_wrdata(path, "frequency", freq, {"zcol": np.asarray(z_in, dtype=complex),
                                                  "vload": np.asarray(v_load, dtype=complex)})


@pytest.mark.parametrize("share, loss_db", [(1.0, 0.0), (0.5, 3.0103), (0.25, 6.0206), (0.794328, 1.0)])
def test_network_loss_known_share(signoff, measured, share, loss_db):
    # 1 A into 40 ohm puts in 20 W; the load voltage gives share x 20 W in 50 ohm, with a phase of its own
    freq = log_sweep(10, 200)
    volts = np.sqrt(2 * 50 * 20 * share)
    write_network(signoff / "z.dat", freq, 40 - 25j + 0 * freq, volts * np.exp(1j * freq / (30 * GHZ)))
    figures = measured(zcol.main, "z.dat", "--load", "vload:50")
    assert figures["network_loss_db"] == pytest.approx(loss_db, abs=1e-3)


def test_network_loss_reads_the_fundamental(signoff, measured):
    # the share falls with frequency: half at 24 GHz, a quarter at 48 GHz
    freq = log_sweep(10, 200, [24, 48])
    share = np.clip(1.0 - freq / (48 * GHZ) * 0.75, 0.05, 1)
    write_network(signoff / "z.dat", freq, 10 + 0 * freq, np.sqrt(2 * 50 * 5 * share))
    assert measured(zcol.main, "z.dat", "--load", "vload:50")["network_loss_db"] == pytest.approx(
        -10 * np.log10(1 - 0.375), abs=1e-3)
    assert measured(zcol.main, "z.dat", "--load", "vload:50", "--fundamental", "48e9")["network_loss_db"] == \
        pytest.approx(6.0206, abs=1e-3)
    # the test current's amplitude counts squared
    assert measured(zcol.main, "z.dat", "--load", "vload:50", "--test-current", "2")["network_loss_db"] == \
        pytest.approx(-10 * np.log10(1 - 0.375) + 6.0206, abs=1e-3)


def test_network_loss_refuses_gain_and_bad_loads(signoff, capsys):
    freq = log_sweep(10, 200)
    write_network(signoff / "z.dat", freq, 10 + 0 * freq, 50 + 0 * freq)
    with pytest.raises(MeasureError, match="the load takes"):
        zcol.main(["z.dat", "--load", "vload:50"])
    with pytest.raises(MeasureError):
        zcol.main(["z.dat", "--load", "missing:50"])
    write_network(signoff / "z.dat", freq, -10 + 0 * freq, 1 + 0 * freq)
    with pytest.raises(MeasureError, match="no power flows"):
        zcol.main(["z.dat", "--load", "vload:50"])
    with pytest.raises(MeasureError, match="misses the fundamental"):
        zcol.main(["z.dat", "--load", "vload:50", "--fundamental", "5e9"])
    for text in ("vload", "vload:0", ":50", "vload:abc"):
        with pytest.raises(SystemExit) as error:
            zcol.main(["z.dat", "--load", text])
        assert error.value.code == 2
        capsys.readouterr()
