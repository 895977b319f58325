import numpy as np
import pytest

from measure import biasloop
from measure.wrdata import MeasureError
from wrdata_files import FAULTS, apply_fault, write_wrdata

NS = 1e-9
SETTLED = {"iout": 26e-3, "idrv": 3e-3}


def ringing_step(time, start, size, overshoot):
    """A second-order step whose first peak lies `overshoot` (a fraction) beyond its final value."""
    zeta = -np.log(overshoot) / np.sqrt(np.pi**2 + np.log(overshoot) ** 2)
    wn = 2 * np.pi / NS
    wd = wn * np.sqrt(1 - zeta**2)
    t = np.clip(time - start, 0, None)
    shape = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta**2) * np.sin(wd * t))
    return size * shape


def wake_ramp(time, settled, tau):
    return settled * (1 - np.exp(-np.clip(time - 5 * NS, 0, None) / tau))


def write_runs(folder, steady_pct, kick_pct, kick_sign=None):
    """steady_pct and kick_pct map each stack column to its overshoot in percent."""
    kick_sign = kick_sign or {}
    time = np.linspace(0, 40 * NS, 8001)
    steady, base, kick = {}, {}, {}
    for column, settled in SETTLED.items():
        step = 0.05 * settled
        # The driver wakes four times slower, so its baseline still moves a lot during the step
        ramp = wake_ramp(time, settled, 2 * NS if column == "iout" else 8 * NS)
        steady[column] = settled + ringing_step(time, 10 * NS, step, steady_pct[column] / 100)
        base[column] = ramp
        kick[column] = ramp + ringing_step(time, 6 * NS, kick_sign.get(column, 1) * step, kick_pct[column] / 100)
    write_wrdata(folder / "steady.dat", "time", time, steady)
    write_wrdata(folder / "base.dat", "time", time, base)
    write_wrdata(folder / "kick.dat", "time", time, kick)


ARGS = ["--loop", "driver:idrv", "--loop", "output:iout", "--steady", "steady.dat:10e-9",
        "--kick", "kick.dat:6e-9", "--baseline", "base.dat"]


def run(measured, *extra):
    return measured(biasloop.main, *ARGS, *extra)


# KNOWN ANSWERS, WORST OF TWO IN BOTH ORDERS

@pytest.mark.parametrize("steady, kick", [(10, 30), (30, 10)])
def test_worst_of_steady_and_kick(signoff, measured, steady, kick):
    write_runs(signoff, {"iout": steady, "idrv": 5}, {"iout": kick, "idrv": 5})
    figures = run(measured)
    assert figures["overshoot_output_pct"] == pytest.approx(max(steady, kick), abs=0.3)
    assert figures["overshoot_driver_pct"] == pytest.approx(5, abs=0.3)


@pytest.mark.parametrize("driver, output", [(25, 12), (12, 25)])
def test_worst_of_both_loops(signoff, measured, driver, output):
    write_runs(signoff, {"iout": output, "idrv": 3}, {"iout": 4, "idrv": driver})
    figures = run(measured)
    assert figures == {
        "overshoot_driver_pct": pytest.approx(driver, abs=0.3),
        "overshoot_output_pct": pytest.approx(output, abs=0.3),
        "overshoot_pct": pytest.approx(max(driver, output), abs=0.3),
    }


def test_swapped_columns_swap_the_loops(signoff, measured):
    write_runs(signoff, {"iout": 20, "idrv": 3}, {"iout": 4, "idrv": 6})
    figures = measured(biasloop.main, "--loop", "driver:iout", "--loop", "output:idrv", *ARGS[4:])
    assert figures["overshoot_driver_pct"] == pytest.approx(20, abs=0.3)
    assert figures["overshoot_output_pct"] == pytest.approx(6, abs=0.3)


def test_kick_step_seen_through_the_wake(signoff, measured):
    # Each wake alone rises by twenty times the step: without the baseline it would swamp it
    write_runs(signoff, {"iout": 5, "idrv": 5}, {"iout": 18, "idrv": 9})
    figures = run(measured)
    assert figures["overshoot_output_pct"] == pytest.approx(18, abs=0.3)
    assert figures["overshoot_driver_pct"] == pytest.approx(9, abs=0.3)


def test_down_step_during_kick(signoff, measured):
    write_runs(signoff, {"iout": 5, "idrv": 5}, {"iout": 8, "idrv": 25}, kick_sign={"idrv": -1})
    assert run(measured)["overshoot_pct"] == pytest.approx(25, abs=0.3)


def test_figure_name(signoff, measured):
    write_runs(signoff, {"iout": 5, "idrv": 7}, {"iout": 5, "idrv": 5})
    assert run(measured, "--name", "loop_pct")["loop_pct"] == pytest.approx(7, abs=0.3)


# REFUSED INPUTS

def test_baseline_shorter_than_the_run(signoff):
    write_runs(signoff, {"iout": 10, "idrv": 10}, {"iout": 10, "idrv": 10})
    time = np.linspace(0, 20 * NS, 101)
    write_wrdata(signoff / "base.dat", "time", time,
                 {"iout": wake_ramp(time, 26e-3, 2 * NS), "idrv": wake_ramp(time, 3e-3, 8 * NS)})
    with pytest.raises(MeasureError):
        biasloop.main(ARGS)


def test_step_time_missing(signoff):
    write_runs(signoff, {"iout": 10, "idrv": 10}, {"iout": 10, "idrv": 10})
    with pytest.raises(MeasureError):
        biasloop.main([*ARGS[:5], "steady.dat", *ARGS[6:]])


def test_loop_without_a_step_fails(signoff):
    # The driver column of the steady run never steps, as when only IREF2 is stepped
    write_runs(signoff, {"iout": 10, "idrv": 10}, {"iout": 10, "idrv": 10})
    time = np.linspace(0, 40 * NS, 8001)
    steady = {"iout": 26e-3 + ringing_step(time, 10 * NS, 1.3e-3, 0.1), "idrv": 3e-3 + 0 * time}
    write_wrdata(signoff / "steady.dat", "time", time, steady)
    with pytest.raises(MeasureError, match="loop driver"):
        biasloop.main(ARGS)


def test_repeated_loop_name_fails(signoff):
    write_runs(signoff, {"iout": 10, "idrv": 10}, {"iout": 10, "idrv": 10})
    with pytest.raises(MeasureError, match="repeat"):
        biasloop.main(["--loop", "output:idrv", *ARGS])


@pytest.mark.parametrize("loop", ["driver", "driver:", ":idrv", "a b:idrv"])
def test_malformed_loop_fails(signoff, loop):
    write_runs(signoff, {"iout": 10, "idrv": 10}, {"iout": 10, "idrv": 10})
    with pytest.raises(SystemExit) as exit_info:
        biasloop.main(["--loop", loop, *ARGS[4:]])
    assert exit_info.value.code != 0


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("spoiled, column", [("steady.dat", "idrv"), ("kick.dat", "iout"), ("base.dat", "idrv")])
def test_spoiled_file(signoff, measured, fault, spoiled, column):
    write_runs(signoff, {"iout": 10, "idrv": 10}, {"iout": 10, "idrv": 10})
    assert run(measured)
    apply_fault(signoff / spoiled, fault, column)
    with pytest.raises(MeasureError):
        biasloop.main(ARGS)


# TANK RINGING

def test_tank_ringing_is_smoothed_out(signoff, measured):
    # Both wakes ring at 22 GHz with 0.6 mA, 10 ps apart, and each run has its own time steps
    write_runs(signoff, {"iout": 5, "idrv": 5}, {"iout": 12, "idrv": 5})
    for name, shift, points in [("base.dat", 0.0, 7001), ("kick.dat", 10e-12, 9001)]:
        time = np.linspace(0, 40 * NS, points)
        ringing = 0.6e-3 * np.sin(2 * np.pi * 22e9 * (time - 5 * NS + shift)) * np.exp(-(time - 5 * NS) / (3 * NS))
        ringing[time < 5 * NS] = 0
        wake = wake_ramp(time, 26e-3, 2 * NS)
        step = ringing_step(time, 6 * NS, 1.3e-3, 0.12) if name == "kick.dat" else 0
        columns = {"iout": wake + ringing + step, "idrv": wake_ramp(time, 3e-3, 8 * NS)}
        if name == "kick.dat":
            columns["idrv"] = columns["idrv"] + ringing_step(time, 6 * NS, 0.15e-3, 0.05)
        write_wrdata(signoff / name, "time", time, columns)
    assert run(measured)["overshoot_output_pct"] == pytest.approx(12, abs=0.3)
    assert run(measured, "--smooth", "0")["overshoot_output_pct"] > 30


def test_negative_smoothing_fails(signoff):
    write_runs(signoff, {"iout": 10, "idrv": 10}, {"iout": 10, "idrv": 10})
    with pytest.raises(MeasureError, match="negative"):
        biasloop.main([*ARGS, "--smooth=-1e-12"])
