import numpy as np
import pytest

from measure import interstage
from measure.wrdata import MeasureError
from wrdata_files import FAULTS, apply_fault, write_wrdata

GHZ = 1e9


def write_z(path, freq, zd, zn):
    columns = {"zd": np.broadcast_to(np.asarray(zd, dtype=complex), freq.shape),
               "zn": np.broadcast_to(np.asarray(zn, dtype=complex), freq.shape)}
    return write_wrdata(path, "frequency", freq, columns)


# KNOWN ANSWERS

def test_conjugate_pair_has_no_loss():
    assert interstage.mismatch_loss_db(10 + 20j, 10 - 20j) == pytest.approx(0.0, abs=1e-12)


def test_equal_reactive_pair_is_not_a_match():
    # G = j40 / (20 + j40), |G|^2 = 0.8, so a swapped conjugate shows as 7 dB
    assert interstage.mismatch_loss_db(10 + 20j, 10 + 20j) == pytest.approx(-10 * np.log10(0.2), abs=1e-9)


def test_real_two_to_one():
    # G = 1/3 between 50 and 100 ohm, in both orders
    expected = -10 * np.log10(8 / 9)
    assert interstage.mismatch_loss_db(50, 100) == pytest.approx(expected, abs=1e-9)
    assert interstage.mismatch_loss_db(100, 50) == pytest.approx(expected, abs=1e-9)


def test_figures_from_file(signoff, measured):
    freq = np.linspace(20, 28, 17) * GHZ
    zd = 60 + 1j * (freq / GHZ - 4)          # 60 + j20 at 24 GHz
    zn = 30 - 1j * (freq / GHZ - 4)          # 30 - j20 at 24 GHz
    write_z(signoff / "z.dat", freq, zd, zn)
    figures = measured(interstage.main, "z.dat")
    assert figures["zd_re_ohm"] == pytest.approx(60, abs=1e-6)
    assert figures["zd_im_ohm"] == pytest.approx(20, abs=1e-6)
    assert figures["zn_re_ohm"] == pytest.approx(30, abs=1e-6)
    assert figures["zn_im_ohm"] == pytest.approx(-20, abs=1e-6)
    assert figures["mismatch_loss_db"] == pytest.approx(-10 * np.log10(8 / 9), abs=1e-6)


def test_carrier_interpolated_between_samples(signoff, measured):
    freq = np.array([23.5, 24.5]) * GHZ
    write_z(signoff / "z.dat", freq, [40 + 10j, 60 + 30j], [50 - 20j, 50 - 20j])
    figures = measured(interstage.main, "z.dat")
    assert figures["zd_re_ohm"] == pytest.approx(50, abs=1e-6)
    assert figures["zd_im_ohm"] == pytest.approx(20, abs=1e-6)
    assert figures["mismatch_loss_db"] == pytest.approx(0, abs=1e-6)


# REFUSED INPUTS

def test_sweep_missing_the_carrier(signoff):
    write_z(signoff / "z.dat", np.array([20, 22]) * GHZ, 50, 50)
    with pytest.raises(MeasureError):
        interstage.main(["z.dat"])


def test_negative_resistance_is_refused():
    with pytest.raises(MeasureError):
        interstage.mismatch_loss_db(-5 + 10j, 20 - 10j)


@pytest.mark.parametrize("fault", FAULTS)
def test_spoiled_file(signoff, fault):
    path = write_z(signoff / "z.dat", np.linspace(20, 28, 9) * GHZ, 50 + 10j, 50 - 10j)
    apply_fault(path, fault, "zn")
    with pytest.raises(MeasureError):
        interstage.main(["z.dat"])
