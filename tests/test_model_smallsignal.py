import numpy as np
import pytest

from measure.wrdata import MeasureError
from model.smallsignal import fit_rational, fit_stage

FREQ = np.linspace(14e9, 34e9, 41)
S = 2j * np.pi * FREQ


def test_recovers_a_known_rational():
    # 20 mS with 100 fF behind a 2 ps pole, the shape of a base input
    y = 0.02 + S * 100e-15 / (1 + S * 2e-12)
    fit, error = fit_rational(FREQ, y, np.max(np.abs(y)))
    assert error < 1e-6
    assert fit(24e9) == pytest.approx(0.02 + 2j * np.pi * 24e9 * 100e-15 / (1 + 2j * np.pi * 24e9 * 2e-12), rel=1e-6)


def test_transconductance_with_delay_and_sign():
    # gm = 0.2 S behind 1 ps of delay, to second order: the fit keeps the phase's sign
    y = -0.2 * (1 - S * 1e-12 / 2) / (1 + S * 1e-12 / 2)
    fit, _ = fit_rational(FREQ, y, 0.2)
    assert fit(24e9).real < 0
    assert np.angle(fit(24e9) / -0.2) < 0


def test_stage_fit():
    y = np.zeros((len(FREQ), 2, 2), dtype=complex)
    y[:, 0, 0] = 0.01 + S * 50e-15
    y[:, 1, 0] = 0.1 / (1 + S * 1e-12)
    y[:, 1, 1] = S * 30e-15
    y[:, 0, 1] = -S * 5e-15
    stage = fit_stage(["a", "b"], FREQ, y)
    assert stage.fit_error < 1e-4
    assert stage.admittance(FREQ) == pytest.approx(y, rel=1e-4, abs=1e-9)


def test_refuses_a_poor_fit():
    # White noise has no low-order rational form
    rng = np.random.default_rng(7)
    y = np.zeros((len(FREQ), 1, 1), dtype=complex)
    y[:, 0, 0] = rng.normal(size=len(FREQ)) + 1j * rng.normal(size=len(FREQ))
    with pytest.raises(MeasureError, match="misses"):
        fit_stage(["a"], FREQ, y)


@pytest.mark.parametrize("y", [
    np.full(41, np.nan, dtype=complex),
    np.zeros(5, dtype=complex),
])
def test_refuses_bad_samples(y):
    with pytest.raises(MeasureError):
        fit_rational(FREQ[: len(y)], y, 1.0)


def test_refuses_a_shape_mismatch():
    with pytest.raises(MeasureError):
        fit_stage(["a", "b"], FREQ, np.zeros((len(FREQ), 3, 3)))
    with pytest.raises(MeasureError):
        fit_stage(["a"], FREQ, np.zeros((len(FREQ), 1, 1)))
