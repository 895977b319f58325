import numpy as np
import pytest
import skrf
from skrf.circuit import Circuit as SkrfCircuit

from measure.wrdata import MeasureError
from model.network import (Circuit, capacitor_impedance, coil_impedance, inductor_impedance, s_to_y,
                           y_to_s)

FREQ = np.array([1e9, 24e9, 40e9])


def test_series_resistor():
    circuit = Circuit(FREQ)
    circuit.impedance("a", "b", 50.0)
    s = circuit.s_parameters(["a", "b"])
    assert s[:, 1, 0] == pytest.approx(np.full(3, 2 / 3))
    assert s[:, 0, 0] == pytest.approx(np.full(3, 1 / 3))


def test_cascade_of_two_known_networks():
    # A 50 ohm series resistor, then a 25 ohm shunt: S21 = 2 Zp || z0 / (Zs + Zp || z0 + z0)
    circuit = Circuit(FREQ)
    circuit.impedance("a", "m", 50.0)
    circuit.impedance("m", "b", 1e-6)
    circuit.impedance("b", "0", 25.0)
    s = circuit.s_parameters(["a", "b"])
    parallel = 25 * 50 / 75
    assert s[0, 1, 0].real == pytest.approx(2 * parallel / (50 + parallel + 50), rel=1e-6)


def test_shunt_capacitor_phase_sign():
    # A shunt capacitor lags the through wave: S21 = 1 / (1 + j w C z0 / 2)
    circuit = Circuit(FREQ)
    circuit.impedance("a", "b", 1e-9)
    circuit.impedance("b", "0", capacitor_impedance(FREQ, 100e-15))
    s21 = circuit.s_parameters(["a", "b"])[:, 1, 0]
    expected = 1 / (1 + 1j * 2 * np.pi * FREQ * 100e-15 * 25)
    assert s21 == pytest.approx(expected, rel=1e-6)
    assert np.all(np.angle(s21) < 0)


def test_coil_resistance_gives_q_at_f0():
    z = coil_impedance(24e9, 290e-12, 15, 24e9)
    assert z.imag / z.real == pytest.approx(15)
    assert inductor_impedance(24e9, 1e-9).imag == pytest.approx(2 * np.pi * 24)


def test_block_matches_its_elements():
    # A series element written as a two-node admittance block gives the same S
    z = 30 + 2j * np.pi * FREQ * 100e-12
    y = np.zeros((3, 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = 1 / z
    y[:, 0, 1] = y[:, 1, 0] = -1 / z
    by_block = Circuit(FREQ)
    by_block.block(["a", "b"], y)
    by_element = Circuit(FREQ)
    by_element.impedance("a", "b", z)
    assert by_block.s_parameters(["a", "b"]) == pytest.approx(by_element.s_parameters(["a", "b"]))


def test_agrees_with_scikit_rf():
    # Series coil, shunt capacitor and series resistor, joined by scikit-rf's Circuit as well
    frequency = skrf.Frequency.from_f(FREQ, unit="hz")
    zs = coil_impedance(FREQ, 200e-12, 15, 24e9)
    zp = capacitor_impedance(FREQ, 150e-15)
    zr = np.full(3, 10.0 + 0j)

    ours = Circuit(FREQ)
    ours.impedance("in", "m", zs)
    ours.impedance("m", "0", zp)
    ours.impedance("m", "out", zr)

    series = SkrfCircuit.SeriesImpedance(frequency, zs, name="coil")
    shunt = SkrfCircuit.SeriesImpedance(frequency, zp, name="cap")
    resistor = SkrfCircuit.SeriesImpedance(frequency, zr, name="res")
    ground = SkrfCircuit.Ground(frequency, name="ground")
    port1 = SkrfCircuit.Port(frequency, name="p1")
    port2 = SkrfCircuit.Port(frequency, name="p2")
    theirs = SkrfCircuit([
        [(port1, 0), (series, 0)],
        [(series, 1), (shunt, 0), (resistor, 0)],
        [(shunt, 1), (ground, 0)],
        [(resistor, 1), (port2, 0)],
    ]).network
    assert ours.s_parameters(["in", "out"]) == pytest.approx(theirs.s, abs=1e-9)


def test_s_and_y_round_trip():
    rng = np.random.default_rng(4)
    y = 0.01 * (rng.normal(size=(2, 3, 3)) + 1j * rng.normal(size=(2, 3, 3)))
    assert s_to_y(y_to_s(y)) == pytest.approx(y)
    # A matched load: Y = 1 / z0 gives S = 0
    assert y_to_s(np.full((1, 1, 1), 1 / 50)) == pytest.approx(np.zeros((1, 1, 1)))


def test_bad_elements():
    circuit = Circuit(FREQ)
    with pytest.raises(MeasureError):
        circuit.impedance("a", "b", 0.0)
    with pytest.raises(MeasureError):
        circuit.impedance("a", "b", np.array([1.0, np.nan, 1.0]))
    with pytest.raises(MeasureError):
        circuit.block(["a", "b"], np.zeros((3, 3, 3)))


def test_port_on_no_element():
    circuit = Circuit(FREQ)
    circuit.impedance("a", "b", 50.0)
    with pytest.raises(MeasureError, match="c"):
        circuit.s_parameters(["a", "c"])
