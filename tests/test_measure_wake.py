import numpy as np
import pytest

from measure import wake
from measure.wrdata import MeasureError
from wrdata_files import FAULTS, apply_fault, write_wrdata

NS = 1e-9
EDGE = 10.1 * NS


def enable(time):
    """EN falls at 2 ns, then rises from 0.2 V to 1.4 V between 10 and 10.2 ns (50% at 10.1 ns)."""
    return np.interp(time, [0, 2 * NS, 2.2 * NS, 10 * NS, 10.2 * NS], [1.4, 1.4, 0.2, 0.2, 1.4])


def write_curve(path, corners, end=100 * NS):
    """A piecewise-linear signal through the given (ns, value) corners."""
    corner_time = np.array([point[0] for point in corners]) * NS
    time = np.union1d(np.linspace(0, end, 2001), corner_time[corner_time <= end])
    signal = np.interp(time, corner_time, [point[1] for point in corners])
    return write_wrdata(path, "time", time, {"v(bias)": signal, "v(en)": enable(time)})


ARGS = ["wake.dat", "--signal", "v(bias)", "--edge", "v(en)", "--tolerance", "0.10", "--settle-window", "20e-9"]

# Rises to 1.3 at 14.1 ns and falls back to 1.0 at 20.1 ns, so it enters the band at 18.1 ns
OVERSHOOT = [(0, 0.0), (10.1, 0.0), (14.1, 1.3), (20.1, 1.0), (100, 1.0)]


# KNOWN WAKE TIMES

@pytest.mark.parametrize("polarity", [1.0, -1.0])
def test_overshooting_curve(signoff, measured, polarity):
    write_curve(signoff / "wake.dat", [(t, polarity * value) for t, value in OVERSHOOT])
    assert measured(wake.main, *ARGS) == {"wake_ns": pytest.approx(8.0, abs=1e-6)}


@pytest.mark.parametrize("tolerance, factor", [("0.10", 10.0), ("0.05", 20.0)])
def test_exponential_settling(signoff, measured, tolerance, factor):
    tau = 5 * NS
    time = np.linspace(0, 100 * NS, 4001)
    signal = np.where(time > EDGE, 1 - np.exp(-(time - EDGE) / tau), 0.0)
    write_wrdata(signoff / "wake.dat", "time", time, {"v(bias)": signal, "v(en)": enable(time)})
    args = ARGS.copy()
    args[args.index("--tolerance") + 1] = tolerance
    assert measured(wake.main, *args)["wake_ns"] == pytest.approx(5 * np.log(factor), abs=0.01)


def test_never_leaving_band_is_zero(signoff, measured):
    corners = [(0, 1.0), (12, 1.08), (14, 0.93), (16, 1.0), (100, 1.0)]
    write_curve(signoff / "wake.dat", corners)
    assert measured(wake.main, *ARGS) == {"wake_ns": 0.0}


def test_excursion_before_edge_is_ignored(signoff, measured):
    corners = [(0, 1.0), (4, 1.0), (5, 3.0), (6, 1.0), (12.1, 1.0), (14.1, 1.3), (20.1, 1.0), (100, 1.0)]
    write_curve(signoff / "wake.dat", corners)
    assert measured(wake.main, *ARGS)["wake_ns"] == pytest.approx(8.0, abs=1e-6)


# REFUSED INPUTS

def test_zero_settled_value_fails(signoff):
    write_curve(signoff / "wake.dat", [(0, 0.0), (12, 1.0), (20, 0.0), (100, 0.0)])
    with pytest.raises(MeasureError, match="settled value is zero"):
        wake.main(ARGS)


def test_unsettled_signal_fails(signoff):
    write_curve(signoff / "wake.dat", [(0, 0.0), (10.1, 0.0), (95, 1.0), (100, 1.0)])
    with pytest.raises(MeasureError, match="still outside"):
        wake.main(ARGS)


def test_edge_inside_settle_window_fails(signoff):
    time = np.linspace(0, 100 * NS, 2001)
    late = np.interp(time, [0, 90 * NS, 91 * NS], [0.0, 0.0, 1.2])
    write_wrdata(signoff / "wake.dat", "time", time, {"v(bias)": 1.0 + 0 * time, "v(en)": late})
    with pytest.raises(MeasureError, match="inside the settle window"):
        wake.main(ARGS)


def test_record_shorter_than_settle_window_fails(signoff):
    write_curve(signoff / "wake.dat", OVERSHOOT, end=15 * NS)
    with pytest.raises(MeasureError, match="not inside the record"):
        wake.main(ARGS)


def test_edge_that_never_rises_fails(signoff):
    time = np.linspace(0, 100 * NS, 2001)
    write_wrdata(signoff / "wake.dat", "time", time, {"v(bias)": 1.0 + 0 * time, "v(en)": 1.2 - 0 * time})
    with pytest.raises(MeasureError, match="never changes"):
        wake.main(ARGS)


@pytest.mark.parametrize("fault, column", [(fault, "v(bias)") for fault in FAULTS] + [("missing_column", "v(en)")])
def test_input_faults(signoff, measured, fault, column):
    path = write_curve(signoff / "wake.dat", OVERSHOOT)
    assert measured(wake.main, *ARGS)
    apply_fault(path, fault, column)
    with pytest.raises(MeasureError):
        wake.main(ARGS)
