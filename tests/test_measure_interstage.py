import numpy as np
import pytest

from measure import interstage
from measure.wrdata import MeasureError
from wrdata_files import FAULTS, apply_fault, write_wrdata

GHZ = 1e9


def write_split(path, freq, powers, angles=None, total=None):
    """Voltage and current columns whose P = 0.5 Re(V conj(I)) is the given power of each branch.

    V and I of a branch are 0.9 rad apart and turned by a phase of its own, so
    Re(V I) without the conjugate gives another answer.
    """
    angles = angles or {}
    columns = {}
    branches = {"in": total if total is not None else sum(powers.values()), **powers}
    for number, (name, power) in enumerate(branches.items()):
        phase = angles.get(name, 0.4 * number - 1.0)
        voltage = (0.5 + 0.1 * number) * np.exp(1j * phase) * np.ones(freq.shape)
        current = 2 * np.asarray(power) / (np.abs(voltage) * np.cos(0.9)) * np.exp(1j * (phase - 0.9))
        columns[f"v_{name}"] = voltage
        columns[f"i_{name}"] = current
    return write_wrdata(path, "frequency", freq, columns)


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


# POWER SHARES

def network_shares():
    """Shares of the network in cases/interstage_split.sp at 24 GHz, by hand."""
    w = 2j * np.pi * 24e9
    z_array = 15 + 1 / (w * 300e-15)
    z_shunt = 7 + 1 / (w * 1e-12)
    z_branches = 1 / (1 / z_array + 1 / z_shunt)
    v_branches = z_branches / (w * 300e-12 + z_branches)    # for 1 V at the network input
    power = {
        "rdq": 0.5 / 100,
        "array": 0.5 * 15 * abs(v_branches / z_array) ** 2,
        "rsh": 0.5 * 7 * abs(v_branches / z_shunt) ** 2,
    }
    return {name: 100 * value / sum(power.values()) for name, value in power.items()}


def test_real_network_in_one_file(cases, measured):
    figures = measured(interstage.main, "interstage_split.dat", "--shares", "interstage_split.dat")
    expected = network_shares()
    for name in ["array", "rsh", "rdq"]:
        assert figures[f"share_{name}_pct"] == pytest.approx(expected[name], abs=1e-4)

    w = 2j * np.pi * 24e9
    z_branches = 1 / (1 / (15 + 1 / (w * 300e-15)) + 1 / (7 + 1 / (w * 1e-12)))
    z_network = 1 / (1 / 100 + 1 / (w * 300e-12 + z_branches))
    assert figures["zd_re_ohm"] == pytest.approx(30, abs=1e-6)
    assert figures["zn_re_ohm"] == pytest.approx(z_network.real, abs=1e-3)
    assert figures["zn_im_ohm"] == pytest.approx(z_network.imag, abs=1e-3)
    assert set(figures) == {"zd_re_ohm", "zd_im_ohm", "zn_re_ohm", "zn_im_ohm", "mismatch_loss_db",
                            "share_array_pct", "share_rsh_pct", "share_rdq_pct"}


def test_shares_interpolated_at_carrier(signoff, measured):
    # Samples at 23.5 and 24.5 GHz only; 24 GHz falls half-way, where the input takes 1 mW
    freq = np.array([23.5, 24.5]) * GHZ
    powers = {"array": [0.5e-3, 0.75e-3], "rsh": [0.35e-3, 0.15e-3], "rdq": [0.15e-3, 0.10e-3]}
    write_split(signoff / "split.dat", freq, powers, total=np.array([1e-3, 1e-3]))
    write_z(signoff / "z.dat", freq, 50 + 10j, 50 - 10j)
    figures = measured(interstage.main, "z.dat", "--shares", "split.dat")
    assert figures["share_array_pct"] == pytest.approx(62.5, abs=1e-5)
    assert figures["share_rsh_pct"] == pytest.approx(25.0, abs=1e-5)
    assert figures["share_rdq_pct"] == pytest.approx(12.5, abs=1e-5)


def test_branches_come_from_column_names(signoff, measured):
    # A fourth branch and upper-case names need no change; 10% is lost in no written branch
    freq = np.linspace(20, 28, 9) * GHZ
    write_split(signoff / "split.dat", freq, {"ARRAY": 4e-3, "Rsh": 3e-3, "rdq": 1e-3, "rtrap": 1e-3}, total=10e-3)
    write_z(signoff / "z.dat", freq, 50 + 10j, 50 - 10j)
    figures = measured(interstage.main, "z.dat", "--shares", "split.dat")
    shares = {name: value for name, value in figures.items() if name.startswith("share_")}
    assert shares == pytest.approx({"share_array_pct": 40, "share_rsh_pct": 30, "share_rdq_pct": 10,
                                    "share_rtrap_pct": 10}, abs=1e-5)


# REFUSED INPUTS

def test_sweep_missing_the_carrier(signoff):
    write_z(signoff / "z.dat", np.array([20, 22]) * GHZ, 50, 50)
    with pytest.raises(MeasureError):
        interstage.main(["z.dat"])


def test_negative_resistance_is_refused():
    with pytest.raises(MeasureError):
        interstage.mismatch_loss_db(-5 + 10j, 20 - 10j)


def shares_of(signoff, powers, **options):
    freq = np.linspace(20, 28, 9) * GHZ
    write_split(signoff / "split.dat", freq, powers, **options)
    write_z(signoff / "z.dat", freq, 50 + 10j, 50 - 10j)
    interstage.main(["z.dat", "--shares", "split.dat"])


def test_reversed_input_current_is_refused(signoff):
    with pytest.raises(MeasureError, match="check the direction of i_in"):
        shares_of(signoff, {"array": 3e-3, "rsh": 1e-3}, total=-4e-3)


def test_reversed_branch_current_is_refused(signoff, capsys):
    with pytest.raises(MeasureError, match="branch rsh delivers 50% .* direction of i_rsh"):
        shares_of(signoff, {"array": 3e-3, "rsh": -1e-3}, total=2e-3)
    assert capsys.readouterr().out == ""


def test_branch_written_twice_is_refused(signoff):
    with pytest.raises(MeasureError, match="take 150% of the input power"):
        shares_of(signoff, {"array": 2e-3, "array_again": 2e-3, "rsh": 2e-3}, total=4e-3)


@pytest.mark.parametrize("columns, match", [
    ({"v_in": 1, "i_in": 0.01, "v_array": 1, "i_array": 0.01, "v_rsh": 1}, "no voltage and current pair for rsh"),
    ({"v_in": 1, "i_in": 0.01, "v_array": 1, "i_array": 0.01, "i_rdq": 0.01}, "pair for rdq"),
    ({"v_array": 1, "i_array": 0.01, "v_rsh": 1, "i_rsh": 0.01}, "no v_in and i_in"),
    ({"v_in": 1, "i_in": 0.01}, "no branch besides in"),
    ({"v_in": 1, "i_in": 0.01, "v_q1.b": 1, "i_q1.b": 0.01}, "'q1.b' is not made of"),
])
def test_branch_columns_must_pair(signoff, columns, match):
    freq = np.linspace(20, 28, 9) * GHZ
    columns = {name: np.full(freq.shape, value, dtype=complex) for name, value in columns.items()}
    write_wrdata(signoff / "split.dat", "frequency", freq, columns)
    write_z(signoff / "z.dat", freq, 50 + 10j, 50 - 10j)
    with pytest.raises(MeasureError, match=match):
        interstage.main(["z.dat", "--shares", "split.dat"])


def test_shares_must_cover_carrier(signoff):
    freq = np.linspace(24.5, 28, 9) * GHZ
    write_split(signoff / "split.dat", freq, {"array": 3e-3, "rsh": 1e-3})
    write_z(signoff / "z.dat", np.linspace(20, 28, 9) * GHZ, 50 + 10j, 50 - 10j)
    with pytest.raises(MeasureError, match="misses 24 GHz"):
        interstage.main(["z.dat", "--shares", "split.dat"])


def test_real_share_columns_are_refused(signoff):
    freq = np.linspace(20, 28, 9) * GHZ
    columns = {name: np.full(freq.shape, 0.1) for name in ["v_in", "i_in", "v_array", "i_array"]}
    write_wrdata(signoff / "split.dat", "frequency", freq, columns)
    write_z(signoff / "z.dat", freq, 50 + 10j, 50 - 10j)
    with pytest.raises(MeasureError, match="is real where a complex"):
        interstage.main(["z.dat", "--shares", "split.dat"])


@pytest.mark.parametrize("fault", FAULTS)
def test_spoiled_share_file(signoff, measured, fault):
    freq = np.linspace(20, 28, 9) * GHZ
    path = write_split(signoff / "split.dat", freq, {"array": 3e-3, "rsh": 1e-3})
    write_z(signoff / "z.dat", freq, 50 + 10j, 50 - 10j)
    assert measured(interstage.main, "z.dat", "--shares", "split.dat")
    apply_fault(path, fault, "i_rsh")
    with pytest.raises(MeasureError):
        interstage.main(["z.dat", "--shares", "split.dat"])


@pytest.mark.parametrize("fault", FAULTS)
def test_spoiled_file(signoff, fault):
    path = write_z(signoff / "z.dat", np.linspace(20, 28, 9) * GHZ, 50 + 10j, 50 - 10j)
    apply_fault(path, fault, "zn")
    with pytest.raises(MeasureError):
        interstage.main(["z.dat"])
