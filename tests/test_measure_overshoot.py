import numpy as np
import pytest

from measure import overshoot
from measure.wrdata import MeasureError
from wrdata_files import FAULTS, apply_fault, write_wrdata

NS = 1e-9


def write_steps(path, corners, end=50 * NS):
    """A piecewise-linear signal through the given (ns, value) corners."""
    corner_time = np.array([point[0] for point in corners]) * NS
    time = np.union1d(np.linspace(0, end, 2001), corner_time)
    signal = np.interp(time, corner_time, [point[1] for point in corners])
    return write_wrdata(path, "time", time, {"v(ref)": signal})


def up_step(at, before, final, peak, dip):
    """A step up that first dips (the wrong way) and then overshoots to peak."""
    return [(at, before), (at + 0.2, dip), (at + 1, peak), (at + 2, final)]


def down_step(at, before, final, trough, bump):
    """A step down that first bumps up (the wrong way) and then undershoots to trough."""
    return [(at, before), (at + 0.2, bump), (at + 1, trough), (at + 2, final)]


ARGS = ["steps.dat", "--signal", "v(ref)", "--steps", "10e-9,30e-9"]


# KNOWN OVERSHOOTS

def test_single_up_step(signoff, measured):
    corners = [(0, 1.0)] + up_step(10, 1.0, 1.2, peak=1.25, dip=0.9) + [(50, 1.2)]
    write_steps(signoff / "steps.dat", corners)
    figures = measured(overshoot.main, "steps.dat", "--signal", "v(ref)", "--steps", "10e-9")
    assert figures == {"overshoot_pct": pytest.approx(25.0, abs=1e-6)}


def test_single_down_step(signoff, measured):
    corners = [(0, 1.2)] + down_step(10, 1.2, 1.0, trough=0.96, bump=1.35) + [(50, 1.0)]
    write_steps(signoff / "steps.dat", corners)
    figures = measured(overshoot.main, "steps.dat", "--signal", "v(ref)", "--steps", "10e-9")
    assert figures == {"overshoot_pct": pytest.approx(20.0, abs=1e-6)}


def test_worst_of_up_then_down(signoff, measured):
    corners = [(0, 1.0)] + up_step(10, 1.0, 1.2, peak=1.25, dip=0.9)
    corners += down_step(30, 1.2, 1.0, trough=0.98, bump=1.3) + [(50, 1.0)]
    write_steps(signoff / "steps.dat", corners)
    assert measured(overshoot.main, *ARGS) == {"overshoot_pct": pytest.approx(25.0, abs=1e-6)}


def test_worst_of_down_then_up(signoff, measured):
    corners = [(0, 1.2)] + down_step(10, 1.2, 1.0, trough=0.95, bump=1.3)
    corners += up_step(30, 1.0, 1.2, peak=1.22, dip=0.9) + [(50, 1.2)]
    write_steps(signoff / "steps.dat", corners)
    assert measured(overshoot.main, *ARGS) == {"overshoot_pct": pytest.approx(25.0, abs=1e-6)}


def test_clean_step_is_zero(signoff, measured):
    write_steps(signoff / "steps.dat", [(0, 1.0), (10, 1.0), (11, 1.5), (50, 1.5)])
    figures = measured(overshoot.main, "steps.dat", "--signal", "v(ref)", "--steps", "10e-9")
    assert figures == {"overshoot_pct": 0.0}


def test_averages_ignore_the_transient(signoff, measured):
    # The level before each step and the final level are read from the last 2 ns before the next event
    corners = [(0, 0.5), (5, 0.5), (6, 1.0), (10, 1.0)] + up_step(10, 1.0, 1.2, peak=1.3, dip=1.0)
    corners += [(20, 1.2), (40, 1.2), (41, 1.5), (50, 1.5)]
    write_steps(signoff / "steps.dat", corners)
    figures = measured(overshoot.main, "steps.dat", "--signal", "v(ref)", "--steps", "10e-9,40e-9")
    assert figures == {"overshoot_pct": pytest.approx(50.0, abs=1e-6)}


# REFUSED INPUTS

def test_tiny_step_fails(signoff):
    write_steps(signoff / "steps.dat", [(0, 1.0), (10, 1.0), (11, 1.004), (50, 1.004)])
    with pytest.raises(MeasureError, match="less than 0.5%"):
        overshoot.main(["steps.dat", "--signal", "v(ref)", "--steps", "10e-9"])


@pytest.mark.parametrize(
    "steps, message",
    [
        ("10e-9,11.5e-9", "overlaps"),
        ("10e-9,49e-9", "overlaps"),
        ("1e-9,30e-9", "not inside the record"),
        ("30e-9,10e-9", "must increase"),
        ("10e-9,60e-9", "not inside the record"),
    ],
)
def test_bad_step_times_fail(signoff, steps, message):
    corners = [(0, 1.0)] + up_step(10, 1.0, 1.2, peak=1.25, dip=0.9) + [(50, 1.2)]
    write_steps(signoff / "steps.dat", corners)
    with pytest.raises(MeasureError, match=message):
        overshoot.main(["steps.dat", "--signal", "v(ref)", "--steps", steps])


@pytest.mark.parametrize("fault", FAULTS)
def test_input_faults(signoff, measured, fault):
    corners = [(0, 1.0)] + up_step(10, 1.0, 1.2, peak=1.25, dip=0.9) + [(50, 1.2)]
    path = write_steps(signoff / "steps.dat", corners)
    assert measured(overshoot.main, *ARGS[:-1], "10e-9")
    apply_fault(path, fault, "v(ref)")
    with pytest.raises(MeasureError):
        overshoot.main(ARGS)
