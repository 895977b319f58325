import numpy as np
import pytest

from measure import pout
from measure.wrdata import MeasureError
from wrdata_files import FAULTS, apply_fault, write_wrdata

CARRIER = 24e9
PERIOD = 1 / CARRIER


def jittered_time(cycles, per_cycle=100, seed=1):
    """Uneven steps around a mean of PERIOD / per_cycle, as the simulator takes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, cycles * per_cycle) * PERIOD / per_cycle
    return np.concatenate(([0.0], np.cumsum(steps)))


def carrier(time, amplitude=1.0, phase=0.3):
    return amplitude * np.sin(2 * np.pi * CARRIER * time + phase)


def expected_dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 2 / 50 / 1e-3)


# KNOWN POWER

@pytest.mark.parametrize("amplitude, dbm", [(1.0, 10.0), (0.5, 3.9794), (2.0, 16.0206)])
def test_sine_power(signoff, measured, amplitude, dbm):
    time = jittered_time(60)
    write_wrdata(signoff / "pout.dat", "time", time, {"v(rfout)": carrier(time, amplitude)})
    figures = measured(pout.main, "pout.dat", "--cycles", "50", "--freq", "24e9")
    assert figures == {"pout_dbm": pytest.approx(dbm, abs=0.01)}


def test_harmonics_and_offset_are_rejected(signoff, measured):
    time = jittered_time(60, per_cycle=150)
    phase = 2 * np.pi * CARRIER * time
    output = 0.3 + np.sin(phase) + 0.5 * np.sin(2 * phase + 1) + 0.2 * np.cos(3 * phase)
    write_wrdata(signoff / "pout.dat", "time", time, {"v(rfout)": output})
    assert measured(pout.main, "pout.dat")["pout_dbm"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("early, late", [(0.5, 1.0), (1.0, 0.5)])
def test_default_window_is_the_last_cycles(signoff, measured, early, late):
    time = jittered_time(70)
    amplitude = np.where(time < 15 * PERIOD, early, late)
    write_wrdata(signoff / "pout.dat", "time", time, {"v(rfout)": carrier(time) * amplitude})
    assert measured(pout.main, "pout.dat")["pout_dbm"] == pytest.approx(expected_dbm(late), abs=0.01)


def test_signal_and_figure_names(signoff, measured):
    time = jittered_time(55)
    write_wrdata(signoff / "pout.dat", "time", time, {"v(rfout)": carrier(time, 0.1), "v(out2)": carrier(time)})
    figures = measured(pout.main, "pout.dat", "--signal", "v(out2)", "--name", "pout_sat_dbm")
    assert figures == {"pout_sat_dbm": pytest.approx(10.0, abs=0.01)}


# ENABLE PULSE

def pulse_record(path, end=7e-9):
    """EN falls at 0.5 ns, then rises from 0.2 V to 1.4 V between 2 and 3 ns (50% at 2.5 ns)."""
    time = jittered_time(int(end / PERIOD))
    enable = np.interp(time, [0, 0.5e-9, 0.6e-9, 2e-9, 3e-9], [1.4, 1.4, 0.2, 0.2, 1.4])
    start = 2.5e-9 + 1e-9
    burst = (time >= start) & (time <= start + 50 * PERIOD)
    output = carrier(time) * np.where(burst, 1.0, 0.25)
    return write_wrdata(path, "time", time, {"v(rfout)": output, "v(en)": enable})


def test_window_after_enable_edge(signoff, measured):
    pulse_record(signoff / "pulse.dat")
    figures = measured(pout.main, "pulse.dat", "--start-after-edge", "v(en)", "--delay", "1e-9")
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_window_past_record_end_fails(signoff):
    pulse_record(signoff / "pulse.dat", end=5e-9)
    with pytest.raises(MeasureError, match="not inside the record"):
        pout.main(["pulse.dat", "--start-after-edge", "v(en)", "--delay", "1e-9"])


def test_enable_without_rising_edge_fails(signoff):
    time = jittered_time(60)
    falling = np.interp(time, [0, 1e-9, 1.1e-9], [1.2, 1.2, 0.0])
    write_wrdata(signoff / "pout.dat", "time", time, {"v(rfout)": carrier(time), "v(en)": falling, "v(flat)": 1.2})
    with pytest.raises(MeasureError, match="never rises"):
        pout.main(["pout.dat", "--start-after-edge", "v(en)"])
    with pytest.raises(MeasureError, match="never changes"):
        pout.main(["pout.dat", "--start-after-edge", "v(flat)"])
    with pytest.raises(MeasureError, match="no column"):
        pout.main(["pout.dat", "--start-after-edge", "v(enable)"])


# COLLECTOR VOLTAGE PEAK

@pytest.mark.parametrize("peaks", [(2.5, 3.1), (3.1, 2.5)])
def test_vce_peak_over_whole_record(signoff, measured, peaks):
    time = jittered_time(120)
    bump = np.exp(-(((time - 10 * PERIOD) / (2 * PERIOD)) ** 2))
    columns = {
        "v(rfout)": carrier(time),
        "vce_q1": 1.5 + (peaks[0] - 1.5) * bump,
        "vce_q2": 1.5 + (peaks[1] - 1.5) * np.roll(bump, 200),
        "vbe_q1": 4.0 + 0 * time,
    }
    write_wrdata(signoff / "pout.dat", "time", time, columns)
    figures = measured(pout.main, "pout.dat", "--vce-prefix", "vce_")
    assert figures["vce_peak_v"] == pytest.approx(3.1, abs=1e-3)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("swings", [(0.5, 1.2), (1.2, 0.5)])
def test_settled_peak_leaves_out_turn_on(signoff, measured, swings):
    # q1 reaches 3 V at turn-on; in the last 50 cycles the wider swing is 1.2 V about 1 V
    time = jittered_time(120)
    bump = np.exp(-(((time - 10 * PERIOD) / (2 * PERIOD)) ** 2))
    late = time > 60 * PERIOD
    columns = {
        "v(rfout)": carrier(time),
        "vce_q1": 1.0 + 2.0 * bump + swings[0] * carrier(time) * late,
        "vce_q2": 1.0 + swings[1] * carrier(time, phase=1.1) * late,
    }
    write_wrdata(signoff / "pout.dat", "time", time, columns)
    figures = measured(pout.main, "pout.dat", "--vce-prefix", "vce_")
    assert figures["vce_peak_v"] == pytest.approx(3.0, abs=2e-3)
    assert figures["vce_settled_v"] == pytest.approx(2.2, abs=2e-3)


def test_trough_over_settled_window(signoff, measured):
    # A deep dip at turn-on, then a swing of 0.8 V about 1.0 V whose deepest cycle is not the last
    time = jittered_time(120)
    dip = 0.95 * np.exp(-(((time - 10 * PERIOD) / (2 * PERIOD)) ** 2))
    deeper = 1 + 0.1 * np.exp(-(((time - 100 * PERIOD) / (3 * PERIOD)) ** 2))
    cb = 1.0 - dip + 0.8 * np.sin(2 * np.pi * CARRIER * time) * deeper
    columns = {"v(rfout)": carrier(time), "vce_output_cb": cb, "vce_output_ce": 1.0 + 0 * time}
    write_wrdata(signoff / "pout.dat", "time", time, columns)
    figures = measured(pout.main, "pout.dat", "--trough", "vce_output_cb")
    assert figures["vce_trough_v"] == pytest.approx(1.0 - 0.88, abs=2e-3)
    assert set(figures) == {"pout_dbm", "vce_trough_v"}


def test_trough_after_enable_edge(signoff, measured):
    # The window starts 1 ns after EN; the swing inside it dips to 0.5 V, outside it to 0.1 V
    time = jittered_time(int(7e-9 / PERIOD))
    enable = np.interp(time, [0, 2e-9, 3e-9], [0.2, 0.2, 1.4])
    start = 2.5e-9 + 1e-9
    burst = (time >= start) & (time <= start + 50 * PERIOD)
    cb = 1.0 + np.where(burst, 0.5, 0.9) * carrier(time)
    columns = {"v(rfout)": carrier(time), "v(en)": enable, "vce_output_cb": cb}
    write_wrdata(signoff / "pulse.dat", "time", time, columns)
    figures = measured(pout.main, "pulse.dat", "--start-after-edge", "v(en)", "--delay", "1e-9",
                       "--trough", "vce_output_cb", "--trough-name", "cb_trough_v")
    assert figures["cb_trough_v"] == pytest.approx(0.5, abs=2e-3)


def test_trough_of_missing_column_fails(signoff, capsys):
    time = jittered_time(60)
    write_wrdata(signoff / "pout.dat", "time", time, {"v(rfout)": carrier(time), "vce_output_ce": 1.0 + 0 * time})
    with pytest.raises(MeasureError, match="no column 'vce_output_cb'"):
        pout.main(["pout.dat", "--trough", "vce_output_cb"])
    assert capsys.readouterr().out == ""


def test_vce_prefix_without_columns_fails(signoff, capsys):
    time = jittered_time(60)
    write_wrdata(signoff / "pout.dat", "time", time, {"v(rfout)": carrier(time)})
    with pytest.raises(MeasureError, match="no column starts with 'vce_'"):
        pout.main(["pout.dat", "--vce-prefix", "vce_"])
    assert capsys.readouterr().out == ""


# DROOP OVER A PULSE

def burst_record(path, first, last, falls=True):
    """A gate high from 1 to 7 ns (50% points) over a carrier whose amplitude goes linearly from first to
    last. A gate that does not fall holds the carrier at a quarter of first from 7 ns on."""
    time = jittered_time(int(8.5e-9 / PERIOD))
    corners = [0, 0.95e-9, 1.05e-9, 6.95e-9, 7.05e-9, 8.5e-9]
    gate = np.interp(time, corners, [0, 0, 1.2, 1.2, 0 if falls else 1.2, 0 if falls else 1.2])
    amplitude = np.interp(time, [1e-9, 7e-9], [first, last]) * gate / 1.2
    if not falls:
        amplitude = np.where(time > 7e-9, first / 4, amplitude)
    columns = {"v(rfout)": carrier(time) * amplitude, "v(tx)": gate}
    return write_wrdata(path, "time", time, columns)


@pytest.mark.parametrize("first, last", [(1.0, 0.5), (0.5, 1.0)])
def test_droop_over_a_gated_pulse(signoff, measured, first, last):
    burst_record(signoff / "cosim.dat", first, last)
    figures = measured(pout.main, "cosim.dat", "--cycles", "24", "--start-after-edge", "v(tx)",
                       "--delay", "2e-9", "--droop")
    # The first and last nanosecond average a linear ramp over a sixth of the pulse
    step = (last - first) / 6
    expected = 20 * np.log10((first + step / 2) / (last - step / 2))
    assert figures["droop_db"] == pytest.approx(expected, abs=0.03)
    assert figures["pout_dbm"] == pytest.approx(expected_dbm(first + 2.5 * step), abs=0.05)


def test_droop_without_a_gate_spans_the_record(signoff, measured):
    time = jittered_time(100)
    amplitude = np.interp(time, [0, time[-1]], [2.0, 1.0])
    write_wrdata(signoff / "pout.dat", "time", time, {"v(rfout)": carrier(time) * amplitude})
    figures = measured(pout.main, "pout.dat", "--cycles", "10", "--droop")
    assert figures["droop_db"] == pytest.approx(20 * np.log10(1.95 / 1.05), abs=0.03)


def test_droop_runs_to_record_end_when_the_gate_stays_high(signoff, measured):
    burst_record(signoff / "cosim.dat", 1.0, 1.0, falls=False)
    figures = measured(pout.main, "cosim.dat", "--cycles", "24", "--start-after-edge", "v(tx)", "--droop")
    # The first nanosecond starts halfway up the gate's 100 ps edge, which costs it 1.25%
    assert figures["droop_db"] == pytest.approx(20 * np.log10(4 * 0.9875), abs=0.03)


def test_droop_of_a_short_pulse_fails(signoff):
    burst_record(signoff / "cosim.dat", 1.0, 1.0)
    with pytest.raises(MeasureError, match="fewer than twice 100 cycles"):
        pout.main(["cosim.dat", "--cycles", "100", "--start-after-edge", "v(tx)", "--droop"])


# SWING OF OTHER VECTORS

@pytest.mark.parametrize("swings", [(0.02, 0.3), (0.3, 0.02)])
def test_swing_of_named_vectors(signoff, measured, swings):
    # The swings grow 10x after 15 cycles, so only the default window, the last 50 cycles, reads them
    time = jittered_time(70)
    late = np.where(time < 15 * PERIOD, 0.1, 1.0)
    columns = {
        "v(rfout)": carrier(time),
        "v(vcc2)": 2.0 + swings[0] * late * carrier(time, phase=1.0),
        "v(vcc1)": 2.0 + swings[1] * late * carrier(time, phase=2.0) + 0.1 * carrier(time * 2),
    }
    write_wrdata(signoff / "pout.dat", "time", time, columns)
    figures = measured(pout.main, "pout.dat", "--swing", "vcc2_swing_v:v(vcc2)", "--swing", "vcc1_swing_v:v(vcc1)")
    assert figures["vcc2_swing_v"] == pytest.approx(swings[0], rel=0.01)
    assert figures["vcc1_swing_v"] == pytest.approx(swings[1], rel=0.01)


def test_swing_follows_the_window_after_the_edge(signoff, measured):
    time = jittered_time(int(7e-9 / PERIOD))
    enable = np.interp(time, [0, 2e-9, 3e-9], [0.2, 0.2, 1.4])
    start = 2.5e-9 + 1e-9
    burst = (time >= start) & (time <= start + 50 * PERIOD)
    columns = {"v(rfout)": carrier(time), "v(en)": enable, "v(vcc2)": 2.0 + np.where(burst, 0.05, 0.5) * carrier(time)}
    write_wrdata(signoff / "pulse.dat", "time", time, columns)
    figures = measured(pout.main, "pulse.dat", "--start-after-edge", "v(en)", "--delay", "1e-9",
                       "--swing", "vcc2_swing_v:v(vcc2)")
    assert figures["vcc2_swing_v"] == pytest.approx(0.05, rel=0.01)


@pytest.mark.parametrize("spec, message", [
    ("vcc2_swing_v:v(vcc3)", "no column 'v\\(vcc3\\)'"),
    ("pout_dbm:v(vcc2)", "figure names repeat"),
])
def test_swing_refuses_bad_vectors(signoff, capsys, spec, message):
    time = jittered_time(60)
    write_wrdata(signoff / "pout.dat", "time", time, {"v(rfout)": carrier(time), "v(vcc2)": 2.0 + 0 * time})
    with pytest.raises(MeasureError, match=message):
        pout.main(["pout.dat", "--swing", spec])
    assert capsys.readouterr().out == ""


def test_swing_without_a_name_is_refused(signoff):
    with pytest.raises(SystemExit):
        pout.main(["pout.dat", "--swing", "v(vcc2)"])


# REAL NGSPICE FILE

def test_real_record(cases, measured):
    figures = measured(pout.main, "supply_tran.dat", "--cycles", "8", "--vce-prefix", "vce_", "--trough", "vce_q1")
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["vce_peak_v"] == pytest.approx(2.2, abs=0.005)
    assert figures["vce_settled_v"] == pytest.approx(2.2, abs=0.005)
    assert figures["vce_trough_v"] == pytest.approx(0.2, abs=0.005)

    figures = measured(pout.main, "supply_tran.dat", "--cycles", "8", "--start-after-edge", "v(en)", "--delay", "5e-11")
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)


# REFUSED INPUTS

def test_short_record_fails(signoff):
    time = jittered_time(40)
    write_wrdata(signoff / "pout.dat", "time", time, {"v(rfout)": carrier(time)})
    with pytest.raises(MeasureError, match="not inside the record"):
        pout.main(["pout.dat"])


def test_coarse_record_fails(signoff):
    time = jittered_time(60, per_cycle=12)
    write_wrdata(signoff / "pout.dat", "time", time, {"v(rfout)": carrier(time)})
    with pytest.raises(MeasureError, match="at least 20 a cycle"):
        pout.main(["pout.dat"])


def test_silent_output_fails(signoff, capsys):
    time = jittered_time(60)
    write_wrdata(signoff / "pout.dat", "time", time, {"v(rfout)": 0 * time})
    with pytest.raises(MeasureError, match="not finite"):
        pout.main(["pout.dat"])
    assert capsys.readouterr().out == ""


def test_unset_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        pout.main(["pout.dat"])


@pytest.mark.parametrize("fault", FAULTS)
def test_input_faults(signoff, measured, fault):
    time = jittered_time(60)
    path = write_wrdata(signoff / "pout.dat", "time", time, {"v(rfout)": carrier(time)})
    assert measured(pout.main, "pout.dat")
    apply_fault(path, fault, "v(rfout)")
    with pytest.raises(MeasureError):
        pout.main(["pout.dat"])


def test_window_computed_back_from_the_end_fits():
    # (end - window) + window rounds above end for some ends
    window = 50 / CARRIER
    end = next(t for t in np.linspace(5e-9, 50e-9, 20001) if (t - window) + window > t)
    time = np.linspace(0, end, 20001)
    start = pout.last_cycles_start(time, CARRIER, 50)
    amplitude = pout.fundamental_amplitude(time, carrier(time), CARRIER, start, 50)
    assert amplitude == pytest.approx(1.0, abs=1e-3)


# DC POWER OVER THE WINDOW

def supply_record(time, current2):
    """VCC1 at 2 V drawing 5 mA, VCC2 at 2 V drawing current2, as ngspice source currents (negative when drawn)."""
    return {
        "v(rfout)": carrier(time),
        "v(vcc1)": 2.0 + 0 * time,
        "i(v1)": -5e-3 + 0 * time,
        "v(vcc2)": 2.0 + 0 * time,
        "i(v2)": -current2,
    }


PINS = ["--pin", "vcc1:v(vcc1):-i(v1)", "--pin", "vcc2:v(vcc2):-i(v2)"]


def test_pdc_over_window(signoff, measured):
    # VCC2 draws 26 mA until the last 60 cycles and 36 mA with a 24 GHz ripple after, so only the
    # window's 36 mA counts: 10 mW + 72 mW
    time = jittered_time(200)
    late = time > time[-1] - 60 * PERIOD
    current2 = np.where(late, 36e-3 + 5e-3 * np.sin(2 * np.pi * CARRIER * time), 26e-3)
    write_wrdata(signoff / "pout.dat", "time", time, supply_record(time, current2))
    figures = measured(pout.main, "pout.dat", *PINS)
    assert figures["pdc_mw"] == pytest.approx(82.0, rel=2e-3)


@pytest.mark.parametrize("early, late, expected", [(26e-3, 36e-3, 82.0), (36e-3, 26e-3, 62.0)])
def test_pdc_follows_the_window_in_both_orders(signoff, measured, early, late, expected):
    time = jittered_time(200)
    current2 = np.where(time > time[-1] - 60 * PERIOD, late, early)
    write_wrdata(signoff / "pout.dat", "time", time, supply_record(time, current2))
    assert measured(pout.main, "pout.dat", *PINS)["pdc_mw"] == pytest.approx(expected, rel=2e-3)


def test_pdc_with_swapped_sign_fails(signoff, capsys):
    time = jittered_time(60)
    write_wrdata(signoff / "pout.dat", "time", time, supply_record(time, 26e-3 + 0 * time))
    with pytest.raises(MeasureError, match="delivers power"):
        pout.main(["pout.dat", "--pin", "vcc1:v(vcc1):+i(v1)", "--pin", "vcc2:v(vcc2):-i(v2)"])
    assert capsys.readouterr().out == ""


def test_pdc_with_missing_column_fails(signoff, capsys):
    time = jittered_time(60)
    columns = supply_record(time, 26e-3 + 0 * time)
    del columns["i(v2)"]
    write_wrdata(signoff / "pout.dat", "time", time, columns)
    with pytest.raises(MeasureError, match="i\\(v2\\)"):
        pout.main(["pout.dat", *PINS])
    assert capsys.readouterr().out == ""


def test_pdc_with_repeated_pin_fails(signoff):
    time = jittered_time(60)
    write_wrdata(signoff / "pout.dat", "time", time, supply_record(time, 26e-3 + 0 * time))
    with pytest.raises(MeasureError, match="repeat"):
        pout.main(["pout.dat", "--pin", "vcc1:v(vcc1):-i(v1)", "--pin", "vcc1:v(vcc2):-i(v2)"])
