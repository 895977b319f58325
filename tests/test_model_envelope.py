import csv
import json
from pathlib import Path

import numpy as np
import pytest

from measure import cli
from measure.pout import fundamental_amplitude
from measure.wrdata import MeasureError
from model import envelope_bench, records
from model.compression import Rapp, Saleh, amplitude_dbm, dbm_amplitude
from model.envelope import Wake, cycle_envelope, envelope_error_db, fit_wake, wake_envelope, within_of_settled
from wrdata_files import write_wrdata

CARRIER = 24e9
PERIOD = 1 / CARRIER
ENABLE = 2e-9


def jittered_time(stop, per_cycle=100, seed=1):
    """Uneven steps around a mean of PERIOD / per_cycle, as the simulator takes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(stop / PERIOD * per_cycle) + 10) * PERIOD / per_cycle
    return np.concatenate(([0.0], np.cumsum(steps)))


# WAKE ENVELOPE

def test_wake_is_zero_until_t0():
    assert np.all(wake_envelope([0.0, 1e-9, 2e-9], 2e-9, 1.0, 1e-9, 5e-9, 0.5) == 0.0)


def test_single_time_constant_at_t0_plus_tau():
    assert wake_envelope(2e-9 + 3e-9, 2e-9, 0.8, 3e-9, 7e-9, 1.0) == pytest.approx(0.8 * (1 - np.exp(-1)))


def test_two_time_constants_at_t0_plus_tau2():
    expected = 0.8 * (1 - 0.3 * np.exp(-7 / 2) - 0.7 * np.exp(-1))
    assert wake_envelope(2e-9 + 7e-9, 2e-9, 0.8, 2e-9, 7e-9, 0.3) == pytest.approx(expected)


def test_wake_delay_counts_from_enable():
    wake = Wake(1.0, 1e-9, 4e-9, 1.0, 1.5e-9)
    assert wake(ENABLE + 1.5e-9 + 1e-9, ENABLE) == pytest.approx(1 - np.exp(-1))
    assert wake(ENABLE + 1.4e-9, ENABLE) == 0.0


def test_wake_settles():
    assert wake_envelope(1e-6, 0.0, 0.8, 1e-9, 4e-9, 0.5) == pytest.approx(0.8)


# WAKE FIT

def sampled_wake(wake):
    middle = ENABLE + (np.arange(480) + 0.5) * PERIOD
    amplitude = wake(middle, ENABLE)
    used = within_of_settled(amplitude, wake.settled, 10)
    return middle[used], amplitude[used]


@pytest.mark.parametrize(
    "true",
    [Wake(0.95, 0.4e-9, 4e-9, 0.7, 1.5e-9), Wake(1.3, 0.2e-9, 2.5e-9, 0.3, 0.8e-9)],
)
def test_fit_recovers_time_constants(true):
    middle, amplitude = sampled_wake(true)
    fitted = fit_wake(middle, amplitude, ENABLE, true.settled, 20e-9 / 3)
    assert fitted.tau1 == pytest.approx(true.tau1, rel=1e-3)
    assert fitted.tau2 == pytest.approx(true.tau2, rel=1e-3)
    assert fitted.share == pytest.approx(true.share, abs=1e-3)
    assert fitted.delay == pytest.approx(true.delay, abs=1e-12)
    assert fitted.settled == true.settled


def test_fit_returns_the_faster_constant_first():
    middle, amplitude = sampled_wake(Wake(1.0, 4e-9, 0.4e-9, 0.3, 1.2e-9))
    fitted = fit_wake(middle, amplitude, ENABLE, 1.0, 20e-9 / 3)
    assert fitted.tau1 == pytest.approx(0.4e-9, rel=1e-3)
    assert fitted.tau2 == pytest.approx(4e-9, rel=1e-3)
    assert fitted.share == pytest.approx(0.7, abs=1e-3)


def test_fit_time_constants_are_bounded():
    middle, amplitude = sampled_wake(Wake(1.0, 0.4e-9, 30e-9, 0.7, 1.0e-9))
    fitted = fit_wake(middle, amplitude, ENABLE, 1.0, 5e-9)
    assert fitted.tau2 <= 5e-9 * (1 + 1e-9)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda t, a: (t[:5], a[:5]), "points"),
        (lambda t, a: (t, np.where(t > t[20], np.nan, a)), "not finite"),
        (lambda t, a: (t, a[:-1]), "one length"),
        (lambda t, a: (t - 5e-9, a), "after EN"),
        (lambda t, a: (t, -a), "positive amplitude"),
    ],
)
def test_fit_refuses_bad_input(change, message):
    middle, amplitude = change(*sampled_wake(Wake(1.0, 0.4e-9, 4e-9, 0.7, 1.5e-9)))
    with pytest.raises(MeasureError, match=message):
        fit_wake(middle, amplitude, ENABLE, 1.0, 20e-9 / 3)


@pytest.mark.parametrize("settled", [0.0, -1.0, np.nan])
def test_fit_refuses_bad_settled_amplitude(settled):
    middle, amplitude = sampled_wake(Wake(1.0, 0.4e-9, 4e-9, 0.7, 1.5e-9))
    with pytest.raises(MeasureError, match="settled amplitude"):
        fit_wake(middle, amplitude, ENABLE, settled, 20e-9 / 3)


# ERROR FIGURE

@pytest.mark.parametrize("first, second, worst", [(1.5, -0.7, 1.5), (-0.7, 1.5, 1.5), (0.4, -2.0, 2.0), (-2.0, 0.4, 2.0)])
def test_error_is_the_largest_either_way(first, second, worst):
    measured = np.full(10, 0.5)
    model = measured.copy()
    model[2] *= 10 ** (first / 20)
    model[7] *= 10 ** (second / 20)
    assert envelope_error_db(model, measured) == pytest.approx(worst)


def test_zero_model_gives_a_large_finite_error():
    assert 150 < envelope_error_db([0.0, 1.0], [1.0, 1.0]) < 200


@pytest.mark.parametrize(
    "model, measured, message",
    [([], [], "nonzero length"), ([1.0], [1.0, 2.0], "one nonzero length"), ([np.nan], [1.0], "not finite"),
     ([1.0], [0.0], "not positive")],
)
def test_error_refuses_bad_input(model, measured, message):
    with pytest.raises(MeasureError, match=message):
        envelope_error_db(model, measured)


def test_within_of_settled():
    amplitude = np.array([0.05, 0.33, 0.5, 1.0, 3.1, 3.2])
    assert within_of_settled(amplitude, 1.0, 10).tolist() == [False, True, True, True, True, False]


# PER-CYCLE ENVELOPE

def test_cycle_amplitude_of_a_known_sine():
    time = jittered_time(3e-9)
    values = 0.7 * np.sin(2 * np.pi * CARRIER * time + 0.4)
    middle, amplitude, _ = cycle_envelope(time, values, CARRIER, 0.5e-9, 2.5e-9)
    assert len(middle) == 48
    assert middle[0] == pytest.approx(0.5e-9 + PERIOD / 2)
    assert np.max(np.abs(amplitude / 0.7 - 1)) < 1e-3
    assert amplitude[10] == pytest.approx(fundamental_amplitude(time, values, CARRIER, middle[10] - PERIOD / 2, 1))


def test_cycle_amplitude_follows_a_step():
    time = jittered_time(3e-9)
    values = np.where(time < 1.5e-9, 0.2, 0.8) * np.sin(2 * np.pi * CARRIER * time)
    _, amplitude, _ = cycle_envelope(time, values, CARRIER, 1e-9, 2e-9)
    assert amplitude[:10] == pytest.approx(0.2, rel=2e-3)
    assert amplitude[-10:] == pytest.approx(0.8, rel=2e-3)


@pytest.mark.parametrize("delay", [5e-12, -8e-12])
def test_cycle_phase_falls_with_delay(delay):
    time = jittered_time(3e-9)
    _, _, early = cycle_envelope(time, np.sin(2 * np.pi * CARRIER * time), CARRIER, 1e-9, 2e-9)
    _, _, late = cycle_envelope(time, np.sin(2 * np.pi * CARRIER * (time - delay)), CARRIER, 1e-9, 2e-9)
    assert late - early == pytest.approx(np.full(24, -360 * CARRIER * delay), abs=0.05)


def test_cycle_phase_of_a_cosine_is_zero():
    time = jittered_time(2e-9)
    _, _, phase = cycle_envelope(time, np.cos(2 * np.pi * CARRIER * time), CARRIER, 0.5e-9, 1.5e-9)
    assert phase == pytest.approx(np.zeros(24), abs=0.05)


@pytest.mark.parametrize(
    "change, start, stop, message",
    [
        (lambda t, v: (t, np.where(t > 1e-9, np.nan, v)), 0.5e-9, 1.5e-9, "not finite"),
        (lambda t, v: (t[:0], v[:0]), 0.5e-9, 1.5e-9, "at least two"),
        (lambda t, v: (t, v), 0.5e-9, 0.52e-9, "no whole carrier cycle"),
        (lambda t, v: (t, v), 0.5e-9, 5e-9, "not inside the record"),
        (lambda t, v: (t[::6], v[::6]), 0.5e-9, 1.5e-9, "samples"),
        (lambda t, v: (t[::-1], v), 0.5e-9, 1.5e-9, "does not rise"),
        (lambda t, v: (t, v[:-1]), 0.5e-9, 1.5e-9, "one length"),
    ],
)
def test_cycle_envelope_refuses_bad_input(change, start, stop, message):
    time = jittered_time(2e-9)
    time, values = change(time, np.sin(2 * np.pi * CARRIER * time))
    with pytest.raises(MeasureError, match=message):
        cycle_envelope(time, values, CARRIER, start, stop)


# ENVELOPE BENCH

TRUE_RAPP = Rapp(10.0, 1.4, 1.2)
TRUE_SALEH = Saleh(-100.0, 2.0, 150.0)
TRUE_WAKE = Wake(float(TRUE_RAPP(dbm_amplitude(0.0))), 0.3e-9, 3e-9, 0.6, 1.2e-9)
STEP = 1e-12


def synthetic_wake(path, settled_scale=1.0):
    """0 dBm of drive throughout, EN rising from 2.0 to 2.1 ns, and an output that wakes as TRUE_WAKE."""
    time = np.arange(0, envelope_bench.EN_EDGE + envelope_bench.WAKE_HOLD + 0.2e-9, STEP)
    drive = dbm_amplitude(0.0) * np.minimum(time / envelope_bench.ENVELOPE_RISE, 1)
    enable = np.interp(time, [0, 2.0e-9, 2.1e-9], [0, 0, 1.2])
    output = settled_scale * TRUE_WAKE(time, 2.05e-9) + 1e-4
    phase = np.radians(TRUE_SALEH(drive))
    columns = {
        "v(rfout)": output * np.sin(2 * np.pi * CARRIER * time + phase),
        "v(src)": 2 * drive * np.sin(2 * np.pi * CARRIER * time),
        "v(en)": enable,
    }
    return write_wrdata(path, "time", time, columns)


def synthetic_ramp(path, ramp_time=envelope_bench.RAMP_TIME):
    """EN high and the drive ramped in dB from -20 to +6 dBm, through TRUE_RAPP and TRUE_SALEH."""
    start = envelope_bench.RAMP_START
    time = np.arange(0, start + ramp_time + 0.05e-9, STEP)
    drive_dbm = np.interp(time, [0, start, start + ramp_time], [-20, -20, 6])
    drive = dbm_amplitude(drive_dbm) * np.minimum(time / envelope_bench.RAMP_ENVELOPE_RISE, 1)
    phase = np.radians(TRUE_SALEH(drive))
    columns = {
        "v(rfout)": TRUE_RAPP(drive) * np.sin(2 * np.pi * CARRIER * time + phase),
        "v(src)": 2 * drive * np.sin(2 * np.pi * CARRIER * time),
        "v(en)": np.full_like(time, 1.2),
    }
    return write_wrdata(path, "time", time, columns)


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* stand-in\n")
    settings = {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                "SIGNOFF_NETLIST": tmp_path / "netlist.spice", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "2.0",
                "SIGNOFF_VDDL": "1.2", "SIGNOFF_VGEN": "3.3", "SIGNOFF_TEMP": "27"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))
    return tmp_path


def fake_simulator(monkeypatch, settled_scale=1.0, log_text="done\n"):
    """Stands in for ngspice: keeps each deck and writes the record it would write."""
    decks = {}

    def run(folder, name, text, minutes):
        decks[name] = text
        if "wake" in name:
            synthetic_wake(Path(folder) / "wake.dat", settled_scale)
        else:
            synthetic_ramp(Path(folder) / "ramp.dat")
        log = Path(folder) / name.replace(".sp", ".log")
        log.write_text(log_text)
        return log

    monkeypatch.setattr(envelope_bench, "run_ngspice", run)
    return decks


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures


def test_bench_recovers_a_known_amplifier(corner, monkeypatch, capsys):
    fake_simulator(monkeypatch)
    assert cli.run(envelope_bench.main, "envelope_bench", []) == 0
    figures = figures_of(capsys.readouterr().out)

    assert list(figures) == ["envelope_error_db", "dip_db", "settle_1db_ns", "gain_db", "psat_dbm", "rapp_p",
                             "am_pm_deg", "tau1_ns", "tau2_ns", "wake_share"]
    assert figures["envelope_error_db"] < 0.1

    # The transistors' envelope rises without a dip and reaches -1 dB after the delay and both time constants
    elapsed = np.linspace(0, 20e-9, 200001)
    rise = TRUE_WAKE(elapsed + 2.05e-9, 2.05e-9) / TRUE_WAKE.settled
    assert figures["dip_db"] == pytest.approx(0.0, abs=0.02)
    one_db = elapsed[np.argmax(rise >= 10 ** (-1 / 20))]
    assert figures["settle_1db_ns"] == pytest.approx(one_db * 1e9, abs=0.05)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["psat_dbm"] == pytest.approx(amplitude_dbm(1.4), abs=0.05)
    assert figures["rapp_p"] == pytest.approx(1.2, rel=0.02)
    assert figures["am_pm_deg"] == pytest.approx(TRUE_SALEH.shift(dbm_amplitude(0.0)), abs=0.2)
    assert figures["tau1_ns"] == pytest.approx(0.3, rel=0.05)
    assert figures["tau2_ns"] == pytest.approx(3.0, rel=0.05)
    assert figures["wake_share"] == pytest.approx(0.6, abs=0.03)

    parameters = json.loads((corner / "envelope.json").read_text())
    assert parameters["rapp"]["gain"] == pytest.approx(10.0, rel=2e-3)
    assert parameters["wake"]["delay_s"] == pytest.approx(1.2e-9, abs=0.05e-9)
    assert parameters["wake"]["settled_v"] == pytest.approx(TRUE_WAKE.settled, rel=5e-3)
    with open(corner / "envelope_cycles.csv") as file:
        parts = {row["part"] for row in csv.DictReader(file)}
    assert parts == {"ramp", "wake"}


@pytest.mark.parametrize("scale_db", [-2.0, 2.0])
def test_bench_sees_a_wake_off_the_compression_curve(corner, monkeypatch, capsys, scale_db):
    # A wake that settles low can hide up to 0.44 dB in the slowest allowed time constant
    fake_simulator(monkeypatch, settled_scale=10 ** (scale_db / 20))
    assert cli.run(envelope_bench.main, "envelope_bench", []) == 0
    assert 1.5 < figures_of(capsys.readouterr().out)["envelope_error_db"] < 2.1


def test_bench_decks(corner, monkeypatch, capsys):
    decks = fake_simulator(monkeypatch)
    cli.run(envelope_bench.main, "envelope_bench", [])
    assert set(decks) == {"envelope_wake.sp", "envelope_ramp.sp"}
    for text in decks.values():
        lines = text.splitlines()
        assert "X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa" in lines
        assert "set num_threads=1" in lines
        assert f".include {corner / 'netlist.spice'}" in lines
        assert any(line.startswith(".include /") and line.endswith("benches/supplies.sp") for line in lines)
        assert "romvane_pa.sp" not in text
        assert any(line.startswith("tran 1p ") and line.endswith(" 0 1p") for line in lines)
    assert "PWL(0 0 2e-09 0 2.1e-09 {vddl})" in decks["envelope_wake.sp"]
    assert "PWL(0 -20 6e-10 -20 7.6e-09 10.3333)" in decks["envelope_ramp.sp"]


def test_bench_falling_ramp_deck(corner, monkeypatch):
    decks = fake_simulator(monkeypatch)
    cli.run(envelope_bench.main, "envelope_bench", ["--falling", "--ramp-ns", "30"])
    assert "PWL(0 6 6e-10 6 3.16e-08 -20.8667)" in decks["envelope_ramp.sp"]


def test_bench_fails_on_a_failed_simulation(corner, monkeypatch, capsys):
    def run(folder, name, text, minutes):
        raise MeasureError(f"ngspice exited with 1 on {name}")

    monkeypatch.setattr(envelope_bench, "run_ngspice", run)
    assert cli.run(envelope_bench.main, "envelope_bench", []) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("envelope_bench: error: ngspice exited")


def test_bench_refuses_a_transient_operating_point(corner, monkeypatch, capsys):
    fake_simulator(monkeypatch, log_text="Note: Transient op started\n")
    assert cli.run(envelope_bench.main, "envelope_bench", []) == 1
    assert "transient one" in capsys.readouterr().err


def test_bench_fails_on_a_garbled_record(corner, monkeypatch, capsys):
    fake_simulator(monkeypatch)
    original = envelope_bench.read_wrdata

    def garbled(path):
        Path(path).write_text(Path(path).read_text().replace("e-", "x-", 1))
        return original(path)

    monkeypatch.setattr(envelope_bench, "read_wrdata", garbled)
    assert cli.run(envelope_bench.main, "envelope_bench", []) == 1
    assert "unparsable" in capsys.readouterr().err


# PULSE TRAIN

@pytest.mark.parametrize(
    "rises, lead, expected",
    [
        ([5, 30, 55], 5, [(0, 73)]),  # gaps of 2 cycles are filled
        ([5, 65, 125], 5, [(0, 23), (60, 83), (120, 143)]),
        ([5, 30], 2, [(0, 48)]),  # a lead under 5 counts as 5
        ([5, 36], 5, [(0, 23), (31, 54)]),  # a gap of exactly 8 stays
        ([5, 35], 5, [(0, 53)]),  # a gap of 7 is filled
        ([35, 5], 5, [(0, 53)]),
        ([5, 10], 5, [(0, 28)]),  # overlapping windows
    ],
)
def test_enable_windows(rises, lead, expected):
    assert records.enable_windows(rises, lead, 10, 8) == expected


def test_pulse_rises():
    assert records.pulse_rises(60, 5, 3) == [5, 65, 125]
    assert records.pulse_rises(25, 3, 2) == [5, 30]


def test_output_needs_both_enable_and_drive():
    wake = Wake(1.0, 0.5e-9, 4e-9, 0.5, 1e-9)
    cycle = 5e-9
    time = np.array([2, 4.9, 5.0, 10, 14.9, 15.1, 30, 61, 66]) * cycle
    amplitude = records.output_envelope(time, wake, [5, 65], 10, [(0, 23), (60, 83)])
    expected = [0, 0, wake(5 * cycle, 0), wake(10 * cycle, 0), wake(14.9 * cycle, 0), 0, 0, 0,
                wake(66 * cycle, 60 * cycle)]
    expected = [float(value) for value in expected]
    assert amplitude == pytest.approx(expected)


def test_pulse_records_restart_at_each_enable_rise():
    fit = {"wake": Wake(1.0, 0.5e-9, 8e-9, 0.2, 1e-9)}
    long_gaps = records.pulse_rows("tt", fit, 60, 5, 10, 8)
    filled = records.pulse_rows("tt", fit, 25, 5, 10, 8)
    assert [row[4] for row in long_gaps] == [0.0, 300.0, 600.0, 900.0]
    assert [row[4] for row in filled] == [0.0] * 4
    assert long_gaps[1][5:] == long_gaps[0][5:]

    # 25 ns after EN: 1 - 0.8 exp(-24 / 8) below the settled 10 dBm
    assert long_gaps[0][5] == pytest.approx(20 * np.log10(1 - 0.2 * np.exp(-48) - 0.8 * np.exp(-3)) + 10, abs=1e-3)
    assert filled[1][5] > filled[0][5]
