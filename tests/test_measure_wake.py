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


def curve(time, corners):
    """A piecewise-linear signal through the given (ns, value) corners."""
    return np.interp(time, [point[0] * NS for point in corners], [point[1] for point in corners])


def write_curves(path, columns, end=100 * NS):
    corner_times = {point[0] * NS for corners in columns.values() for point in corners}
    time = np.union1d(np.linspace(0, end, 2001), [t for t in corner_times if t <= end])
    data = {name: curve(time, corners) for name, corners in columns.items()}
    data["v(en)"] = enable(time)
    return write_wrdata(path, "time", time, data)


def write_curve(path, corners, end=100 * NS):
    return write_curves(path, {"v(bias)": corners}, end)


ARGS = ["wake.dat", "--edge", "v(en)", "--wake", "wake_ns:v(bias)", "--tolerance", "0.10", "--settle-window", "20e-9"]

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


# BOTH STACKS AND THE SETTLED CURRENT

# The output stack enters its band at 14.1 ns and the driver at 22.1 ns, each
# in its own direction; the output settles at 26 mA and the driver at 3 mA.
OUTPUT = [(0, 0.0), (10.1, 0.0), (12.1, 31.2e-3), (16.1, 26e-3), (100, 26e-3)]
DRIVER = [(0, 0.0), (10.1, 0.0), (20.1, 2.4e-3), (25.1, 3.0e-3), (100, 3.0e-3)]
STACKS = ["wake.dat", "--edge", "v(en)", "--wake", "wake_ns:iout", "--wake", "wake_driver_ns:idrv",
          "--current-ma", "istack_ma:iout"]


def test_each_stack_has_its_own_wake(signoff, measured):
    write_curves(signoff / "wake.dat", {"iout": OUTPUT, "idrv": DRIVER})
    figures = measured(wake.main, *STACKS)
    # Output: 20% over at 12.1 ns, back to 10% halfway down to 16.1 ns
    # Driver: 20% low at 20.1 ns, 10% low halfway up to 25.1 ns
    assert figures == {
        "wake_ns": pytest.approx(14.1 - 10.1, abs=1e-6),
        "wake_driver_ns": pytest.approx(22.6 - 10.1, abs=1e-6),
        "istack_ma": pytest.approx(26.0, abs=1e-6),
    }


def test_swapped_columns_swap_the_figures(signoff, measured):
    write_curves(signoff / "wake.dat", {"iout": DRIVER, "idrv": OUTPUT})
    figures = measured(wake.main, *STACKS)
    assert figures["wake_ns"] == pytest.approx(12.5, abs=1e-6)
    assert figures["wake_driver_ns"] == pytest.approx(4.0, abs=1e-6)
    assert figures["istack_ma"] == pytest.approx(3.0, abs=1e-6)


def test_settled_current_is_the_end_of_the_record(signoff, measured):
    # A slow thermal tail: 27 mA at 60 ns, 26 mA over the last 20 ns
    tail = [(0, 0.0), (10.1, 0.0), (12, 27e-3), (60, 27e-3), (80, 26e-3), (100, 26e-3)]
    write_curves(signoff / "wake.dat", {"iout": tail, "idrv": DRIVER})
    assert measured(wake.main, *STACKS)["istack_ma"] == pytest.approx(26.0, abs=1e-6)


def test_negative_stack_current_fails(signoff):
    write_curves(signoff / "wake.dat", {"iout": [(t, -v) for t, v in OUTPUT], "idrv": DRIVER})
    with pytest.raises(MeasureError, match="positive"):
        wake.main(STACKS)


# SHORT GAPS

SETTLED = {"iout": 26e-3, "idrv": 3e-3}


def gap_enable(time, fall, rise):
    """Starts high, falls at fall and rises at rise (ns, 50% points of 100 ps edges)."""
    points = [0, (fall - 0.05) * NS, (fall + 0.05) * NS, (rise - 0.05) * NS, (rise + 0.05) * NS]
    return np.interp(time, points, [1.2, 1.2, 0.0, 0.0, 1.2])


def write_gap(path, rise, errors, fall=5.0, end=None):
    """Both stacks settled, off in the gap, then a linear recovery that leaves each stack
    errors[column] (a fraction of its settled value) from settled 20 ns after EN returns,
    and twice that 15 ns after it returns."""
    end = end or (rise + 22) * NS
    time = np.linspace(0, end, 4001)
    columns = {"v(en)": gap_enable(time, fall, rise)}
    for column, settled in SETTLED.items():
        error = errors[column]
        columns[column] = settled * curve(time, [
            (0, 1.0), (fall, 1.0), (fall + 1, 0.0), (rise, 0.0), (rise + 0.5, 1 + 4 * error),
            (rise + 15, 1 + 2 * error), (rise + 20, 1 + error), (rise + 25, 1.0), (1000, 1.0),
        ])
    return write_wrdata(path, "time", time, columns)


def write_wake(folder):
    return write_curves(folder / "wake.dat", {"iout": OUTPUT, "idrv": DRIVER})


GAPS = [*STACKS, "--gap", "gap5.dat", "--gap", "gap10.dat"]


def rewrite_column(path, column, change):
    """Rewrites one column of a wrdata file in place, value by value, given each row's time."""
    lines = path.read_text().splitlines()
    index = lines[0].split().index(column)
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[index] = f"{change(float(row[0]), float(row[index])):.8e}"
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


@pytest.mark.parametrize("worst_gap", ["gap5", "gap10"])
@pytest.mark.parametrize("worst_stack", ["iout", "idrv"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_gap_error_is_the_worst_reading(signoff, measured, worst_gap, worst_stack, sign):
    write_wake(signoff)
    small = {"iout": 0.01, "idrv": -0.02}
    worst = dict(small, **{worst_stack: sign * 0.07})
    write_gap(signoff / "gap5.dat", 10.0, worst if worst_gap == "gap5" else small)
    write_gap(signoff / "gap10.dat", 15.0, worst if worst_gap == "gap10" else small)
    assert measured(wake.main, *GAPS)["gap_error_pct"] == pytest.approx(7.0, abs=1e-3)


def test_gap_is_read_after_the_return_not_the_fall(signoff, measured):
    # Read 20 ns after the fall instead, the gap5 run would show 10% (its 15 ns point)
    write_wake(signoff)
    write_gap(signoff / "gap5.dat", 10.0, {"iout": 0.05, "idrv": 0.0})
    write_gap(signoff / "gap10.dat", 15.0, {"iout": 0.0, "idrv": 0.0})
    assert measured(wake.main, *GAPS)["gap_error_pct"] == pytest.approx(5.0, abs=1e-3)


def test_gap_delay_option(signoff, measured):
    write_wake(signoff)
    write_gap(signoff / "gap5.dat", 10.0, {"iout": 0.0, "idrv": -0.03})
    write_gap(signoff / "gap10.dat", 15.0, {"iout": 0.0, "idrv": 0.0})
    assert measured(wake.main, *GAPS, "--gap-delay", "15e-9")["gap_error_pct"] == pytest.approx(6.0, abs=1e-3)


def test_gap_run_that_did_not_start_settled_fails(signoff):
    write_wake(signoff)
    write_gap(signoff / "gap5.dat", 10.0, {"iout": 0.0, "idrv": 0.0})
    write_gap(signoff / "gap10.dat", 15.0, {"iout": 0.0, "idrv": 0.0})
    # Scale the driver column by a half, as a failed operating point or a wrong column would
    rewrite_column(signoff / "gap10.dat", "idrv", lambda time, value: value / 2)
    with pytest.raises(MeasureError, match="did not start settled"):
        wake.main(GAPS)


def test_gap_run_with_swapped_sign_fails(signoff):
    write_wake(signoff)
    write_gap(signoff / "gap5.dat", 10.0, {"iout": 0.0, "idrv": 0.0})
    time = np.linspace(0, 32 * NS, 2001)
    columns = {"iout": -26e-3 + 0 * time, "idrv": 3e-3 + 0 * time, "v(en)": gap_enable(time, 5.0, 10.0)}
    write_wrdata(signoff / "gap10.dat", "time", time, columns)
    with pytest.raises(MeasureError, match="gap10.dat, iout"):
        wake.main(GAPS)


def test_gap_record_too_short_fails(signoff):
    write_wake(signoff)
    write_gap(signoff / "gap5.dat", 10.0, {"iout": 0.0, "idrv": 0.0}, end=25 * NS)
    write_gap(signoff / "gap10.dat", 15.0, {"iout": 0.0, "idrv": 0.0})
    with pytest.raises(MeasureError, match="not inside the record"):
        wake.main(GAPS)


def test_gap_without_fall_fails(signoff):
    write_wake(signoff)
    write_gap(signoff / "gap10.dat", 15.0, {"iout": 0.0, "idrv": 0.0})
    time = np.linspace(0, 32 * NS, 2001)
    columns = {"iout": 26e-3 + 0 * time, "idrv": 3e-3 + 0 * time, "v(en)": np.interp(time, [0, NS], [0, 1.2])}
    write_wrdata(signoff / "gap5.dat", "time", time, columns)
    with pytest.raises(MeasureError, match="never falls"):
        wake.main(GAPS)


def test_gap_that_never_ends_fails(signoff):
    write_wake(signoff)
    write_gap(signoff / "gap5.dat", 10.0, {"iout": 0.0, "idrv": 0.0})
    write_gap(signoff / "gap10.dat", 40.0, {"iout": 0.0, "idrv": 0.0}, end=37 * NS)
    with pytest.raises(MeasureError, match="never comes back"):
        wake.main(GAPS)


def test_second_gap_before_the_reading_fails(signoff):
    write_wake(signoff)
    write_gap(signoff / "gap5.dat", 10.0, {"iout": 0.0, "idrv": 0.0})
    time = np.linspace(0, 40 * NS, 4001)
    points = np.array([0, 4.95, 5.05, 9.95, 10.05, 19.95, 20.05, 24.95, 25.05]) * NS
    columns = {"iout": 26e-3 + 0 * time, "idrv": 3e-3 + 0 * time,
               "v(en)": np.interp(time, points, [1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0, 1.2])}
    write_wrdata(signoff / "gap10.dat", "time", time, columns)
    with pytest.raises(MeasureError, match="falls again"):
        wake.main(GAPS)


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


def test_repeated_figure_name_fails(signoff):
    write_wake(signoff)
    with pytest.raises(MeasureError, match="repeat"):
        wake.main([*STACKS, "--current-ma", "wake_ns:idrv"])


@pytest.mark.parametrize("spec", ["wake_ns", "wake_ns:", ":iout"])
def test_malformed_wake_option_fails(signoff, spec):
    write_wake(signoff)
    with pytest.raises(SystemExit) as exit_info:
        wake.main(["wake.dat", "--edge", "v(en)", "--wake", spec])
    assert exit_info.value.code != 0


@pytest.mark.parametrize("fault, column", [(fault, "v(bias)") for fault in FAULTS] + [("missing_column", "v(en)")])
def test_input_faults(signoff, measured, fault, column):
    path = write_curve(signoff / "wake.dat", OVERSHOOT)
    assert measured(wake.main, *ARGS)
    apply_fault(path, fault, column)
    with pytest.raises(MeasureError):
        wake.main(ARGS)


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("spoiled, column", [("wake.dat", "idrv"), ("gap5.dat", "iout"), ("gap10.dat", "idrv"),
                                             ("gap10.dat", "v(en)")])
def test_spoiled_gap_inputs(signoff, measured, fault, spoiled, column):
    write_wake(signoff)
    write_gap(signoff / "gap5.dat", 10.0, {"iout": 0.01, "idrv": 0.02})
    write_gap(signoff / "gap10.dat", 15.0, {"iout": 0.01, "idrv": 0.02})
    assert measured(wake.main, *GAPS)["gap_error_pct"] == pytest.approx(2.0, abs=1e-3)
    apply_fault(signoff / spoiled, fault, column)
    with pytest.raises(MeasureError):
        wake.main(GAPS)


@pytest.mark.parametrize("spike_at, accepted", [(5.0, True), (4.0, False)])
def test_gap_start_ends_where_en_begins_to_fall(signoff, measured, spike_at, accepted):
    # A 3% spike on the driver during EN's falling edge (its 50% point is at 5 ns) is the edge's own
    # coupling and is let through; the same spike a nanosecond earlier means an unsettled start
    write_wake(signoff)
    write_gap(signoff / "gap5.dat", 10.0, {"iout": 0.0, "idrv": 0.0})
    write_gap(signoff / "gap10.dat", 15.0, {"iout": 0.0, "idrv": 0.0})
    spike = (spike_at - 0.02) * NS
    rewrite_column(signoff / "gap10.dat", "idrv",
                   lambda time, value: value * 1.03 if abs(time - spike) < 0.015 * NS else value)
    if accepted:
        assert measured(wake.main, *GAPS)["gap_error_pct"] == pytest.approx(0.0, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="did not start settled"):
            wake.main(GAPS)
