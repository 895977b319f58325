import numpy as np
import pytest

from measure import biasloop
from measure.wrdata import MeasureError
from wrdata_files import FAULTS, apply_fault, write_wrdata

NS = 1e-9


def ringing_step(time, start, size, overshoot):
    """A second-order step whose first peak lies `overshoot` (a fraction) beyond its final value."""
    zeta = -np.log(overshoot) / np.sqrt(np.pi**2 + np.log(overshoot) ** 2)
    wn = 2 * np.pi / NS
    wd = wn * np.sqrt(1 - zeta**2)
    t = np.clip(time - start, 0, None)
    shape = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta**2) * np.sin(wd * t))
    return size * shape


def wake_ramp(time):
    return 26e-3 * (1 - np.exp(-np.clip(time - 5 * NS, 0, None) / (2 * NS)))


def write_runs(folder, steady_pct, kick_pct, kick_size=1.3e-3):
    time = np.linspace(0, 40 * NS, 8001)
    steady = 26e-3 + ringing_step(time, 10 * NS, 1.3e-3, steady_pct / 100)
    base = wake_ramp(time)
    kick = base + ringing_step(time, 6 * NS, kick_size, kick_pct / 100)
    write_wrdata(folder / "steady.dat", "time", time, {"icoll": steady})
    write_wrdata(folder / "base.dat", "time", time, {"icoll": base})
    write_wrdata(folder / "kick.dat", "time", time, {"icoll": kick})


def run(measured):
    return measured(biasloop.main, "--signal", "icoll", "--steady", "steady.dat:10e-9",
                    "--kick", "kick.dat:6e-9", "--baseline", "base.dat")["overshoot_pct"]


# KNOWN ANSWERS, WORST OF TWO IN BOTH ORDERS

@pytest.mark.parametrize("steady, kick", [(10, 30), (30, 10)])
def test_worst_of_steady_and_kick(signoff, measured, steady, kick):
    write_runs(signoff, steady, kick)
    assert run(measured) == pytest.approx(max(steady, kick), abs=0.3)


def test_kick_step_seen_through_the_wake(signoff, measured):
    # The wake alone rises by 26 mA, twenty times the step: without the baseline it would swamp it
    write_runs(signoff, 5, 18)
    assert run(measured) == pytest.approx(18, abs=0.3)


def test_down_step_during_kick(signoff, measured):
    write_runs(signoff, 5, 25, kick_size=-1.3e-3)
    assert run(measured) == pytest.approx(25, abs=0.3)


# REFUSED INPUTS

def test_baseline_shorter_than_the_run(signoff):
    write_runs(signoff, 10, 10)
    time = np.linspace(0, 20 * NS, 101)
    write_wrdata(signoff / "base.dat", "time", time, {"icoll": wake_ramp(time)})
    with pytest.raises(MeasureError):
        biasloop.main(["--signal", "icoll", "--steady", "steady.dat:10e-9", "--kick", "kick.dat:6e-9",
                       "--baseline", "base.dat"])


def test_step_time_missing(signoff):
    write_runs(signoff, 10, 10)
    with pytest.raises(MeasureError):
        biasloop.main(["--signal", "icoll", "--steady", "steady.dat", "--kick", "kick.dat:6e-9",
                       "--baseline", "base.dat"])


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("spoiled", ["steady.dat", "kick.dat", "base.dat"])
def test_spoiled_file(signoff, fault, spoiled):
    write_runs(signoff, 10, 10)
    apply_fault(signoff / spoiled, fault, "icoll")
    with pytest.raises(MeasureError):
        biasloop.main(["--signal", "icoll", "--steady", "steady.dat:10e-9", "--kick", "kick.dat:6e-9",
                       "--baseline", "base.dat"])
