import numpy as np
import pytest

from measure import wake_envelope
from measure.wrdata import MeasureError
from wrdata_files import FAULTS, apply_fault, write_wrdata

CARRIER = 24e9
PERIOD = 1 / CARRIER
EDGE = 1e-9


def jittered_time(end, per_cycle=40, seed=3):
    """Uneven steps around a mean of PERIOD / per_cycle, as the simulator takes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(end / PERIOD * per_cycle) + 1) * PERIOD / per_cycle
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def enable(time):
    """EN from 0 to 1.2 V over 100 ps, 50% at EDGE."""
    return np.interp(time, [0, EDGE - 50e-12, EDGE + 50e-12], [0.0, 0.0, 1.2])


def record(path, time, envelope):
    output = envelope * np.sin(2 * np.pi * CARRIER * time + 0.4)
    return write_wrdata(path, "time", time, {"v(rfout)": output, "v(en)": enable(time)})


def shaped(time, points, levels_db):
    """Envelope in V about a settled 1 V, piecewise linear in dB through (ns after EDGE, dB)."""
    return 10 ** (np.interp((time - EDGE) * 1e9, points, levels_db) / 20)


# KNOWN ENVELOPES

def test_peak_then_dip(signoff, measured):
    # Up to +1 dB at 3 ns, down to -3 dB from 5 to 5.5 ns, back to 0 dB at 9.5 ns
    time = jittered_time(20e-9)
    record(signoff / "wake.dat", time, shaped(time, [0, 3, 5, 5.5, 9.5, 30], [-30, 1, -3, -3, 0, 0]))
    figures = measured(wake_envelope.main, "wake.dat")
    assert figures["dip_db"] == pytest.approx(3.0, abs=0.02)
    # Back inside -1 dB two thirds of the way from 5.5 to 9.5 ns
    assert figures["settle_1db_ns"] == pytest.approx(5.5 + 4 * 2 / 3, abs=0.05)


def test_rise_without_overshoot_has_no_dip(signoff, measured):
    # An exponential rise with tau 2 ns reaches -1 dB, a factor 0.891, at 2 ln(1/0.109) = 4.43 ns
    time = jittered_time(25e-9)
    after = np.maximum(time - EDGE, 0)
    record(signoff / "wake.dat", time, 1 - np.exp(-after / 2e-9) + 1e-4)
    figures = measured(wake_envelope.main, "wake.dat")
    assert figures["dip_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["settle_1db_ns"] == pytest.approx(2 * np.log(1 / (1 - 10 ** (-1 / 20))), abs=0.05)


def test_overshoot_alone_is_no_dip(signoff, measured):
    # 2 dB above settled until 4 ns, then down to settled by 6 ns: the 1 dB time is 5 ns
    time = jittered_time(20e-9)
    record(signoff / "wake.dat", time, shaped(time, [0, 1, 4, 6, 30], [-20, 2, 2, 0, 0]))
    figures = measured(wake_envelope.main, "wake.dat")
    assert figures["dip_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["settle_1db_ns"] == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(-2.0, -4.0), (-4.0, -2.0)])
def test_deepest_of_two_dips(signoff, measured, first, second):
    time = jittered_time(24e-9)
    points = [0, 1.5, 2, 4, 4.5, 6.5, 7, 8, 8.5, 10.5, 30]
    levels = [-30, 0, 0, first, first, 0, 0, second, second, 0, 0]
    record(signoff / "wake.dat", time, shaped(time, points, levels))
    figures = measured(wake_envelope.main, "wake.dat")
    assert figures["dip_db"] == pytest.approx(4.0, abs=0.02)
    # The later dip climbs back through -1 dB at 8.5 + 2 (1 - 1 / abs(second)) ns
    assert figures["settle_1db_ns"] == pytest.approx(8.5 + 2 * (1 - 1 / abs(second)), abs=0.05)


def test_ripple_before_wake_is_no_dip(signoff, measured):
    # The leakage falls 3 dB at -40 dB before the stacks wake
    time = jittered_time(24e-9)
    record(signoff / "wake.dat", time, shaped(time, [0, 1, 2, 3, 4, 30], [-40, -40, -43, -43, 0, 0]))
    assert measured(wake_envelope.main, "wake.dat")["dip_db"] == pytest.approx(0.0, abs=0.02)


def test_dip_below_a_peak_under_settled(signoff, measured):
    # Up to -0.5 dB, down to -2.5 dB, then up to settled: 2 dB below the peak
    time = jittered_time(24e-9)
    record(signoff / "wake.dat", time, shaped(time, [0, 2, 3, 4, 4.5, 6, 30], [-30, -0.5, -0.5, -2.5, -2.5, 0, 0]))
    assert measured(wake_envelope.main, "wake.dat")["dip_db"] == pytest.approx(2.0, abs=0.02)


def test_envelope_that_never_wakes_fails():
    with pytest.raises(MeasureError, match="never comes within 1 dB"):
        wake_envelope.dip_db(np.array([0.1, 0.2, 0.3, 0.2]), 1.0)


def test_settled_value_from_the_end(signoff, measured):
    # Settled at 2 V: 1 V later reads as a 6 dB dip
    time = jittered_time(20e-9)
    envelope = 2 * shaped(time, [0, 1, 4, 6, 10, 30], [-20, 0, 0, -6.02, 0, 0])
    record(signoff / "wake.dat", time, envelope)
    assert measured(wake_envelope.main, "wake.dat")["dip_db"] == pytest.approx(6.02, abs=0.05)


def test_hold_limits_the_record(signoff, measured):
    # Without the hold, the record's end at -3 dB is the settled value
    time = jittered_time(30e-9)
    record(signoff / "wake.dat", time, shaped(time, [0, 2, 4, 6, 20, 22, 40], [-30, 0, -2, 0, 0, -3, -3]))
    held = measured(wake_envelope.main, "wake.dat", "--hold", "18e-9")
    assert held["dip_db"] == pytest.approx(2.0, abs=0.05)
    assert held["settle_1db_ns"] == pytest.approx(5.0, abs=0.05)
    whole = measured(wake_envelope.main, "wake.dat")
    assert whole["dip_db"] == pytest.approx(0.0, abs=0.05)


def test_time_counts_from_enable(signoff, measured):
    time = jittered_time(20e-9)
    late = 3e-9
    output = shaped(time - late, [0, 1, 2, 30], [-30, -30, 0, 0]) * np.sin(2 * np.pi * CARRIER * time)
    en = np.interp(time, [0, EDGE + late - 50e-12, EDGE + late + 50e-12], [0.0, 0.0, 1.2])
    write_wrdata(signoff / "wake.dat", "time", time, {"v(rfout)": output, "v(en)": en})
    # -30 dB to 0 dB from 1 to 2 ns after EN, -1 dB at 29/30 of that
    assert measured(wake_envelope.main, "wake.dat")["settle_1db_ns"] == pytest.approx(1 + 29 / 30, abs=0.05)


# REFUSED INPUTS

def test_unsettled_record_fails(signoff):
    # Still climbing 6 dB a ns through the last nanosecond
    time = jittered_time(12e-9)
    record(signoff / "wake.dat", time, shaped(time, [0, 9, 11, 30], [-30, -12, 0, 0]))
    with pytest.raises(MeasureError, match="inside the settle window"):
        wake_envelope.main(["wake.dat"])


def test_settle_window_longer_than_record_fails(signoff):
    time = jittered_time(5e-9)
    record(signoff / "wake.dat", time, shaped(time, [0, 1, 30], [-30, 0, 0]))
    with pytest.raises(MeasureError, match="does not fit"):
        wake_envelope.main(["wake.dat", "--settle-window", "5e-9"])


def test_coarse_record_fails(signoff):
    time = jittered_time(10e-9, per_cycle=10)
    record(signoff / "wake.dat", time, shaped(time, [0, 1, 30], [-30, 0, 0]))
    with pytest.raises(MeasureError, match="at least 20 a cycle"):
        wake_envelope.main(["wake.dat"])


def test_enable_that_never_rises_fails(signoff):
    time = jittered_time(10e-9)
    output = np.sin(2 * np.pi * CARRIER * time)
    write_wrdata(signoff / "wake.dat", "time", time, {"v(rfout)": output, "v(en)": 1.2 + 0 * time})
    with pytest.raises(MeasureError, match="never changes"):
        wake_envelope.main(["wake.dat"])


def test_zero_output_fails(signoff):
    time = jittered_time(10e-9)
    write_wrdata(signoff / "wake.dat", "time", time, {"v(rfout)": 0 * time, "v(en)": enable(time)})
    with pytest.raises(MeasureError, match="zero"):
        wake_envelope.main(["wake.dat"])


@pytest.mark.parametrize("fault", FAULTS)
def test_spoilt_file_fails(signoff, capsys, fault):
    time = jittered_time(10e-9)
    path = record(signoff / "wake.dat", time, shaped(time, [0, 1, 30], [-30, 0, 0]))
    apply_fault(path, fault, "v(rfout)")
    with pytest.raises(MeasureError):
        wake_envelope.main(["wake.dat"])
    assert capsys.readouterr().out == ""
