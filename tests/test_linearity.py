import numpy as np
import pytest

from measure import MeasurementError, charge_gain

CHARGES = np.arange(1, 9) * 0.075e-12


def test_straight_line():
    fit = charge_gain(CHARGES, 0.85e12 * CHARGES + 1e-3)
    assert fit.gain == pytest.approx(0.85e12, rel=1e-9)
    assert fit.full_scale == pytest.approx(0.85e12 * 0.6e-12 + 1e-3, rel=1e-9)
    assert fit.inl_pct < 1e-9


def test_one_bent_point_gives_its_share():
    amplitudes = 0.85e12 * CHARGES
    amplitudes[-1] *= 0.99
    fit = charge_gain(CHARGES, amplitudes)
    # a least-squares line splits the 1% dip: the largest residual is near 0.6% of full scale
    assert 0.4 < fit.inl_pct < 0.8


@pytest.mark.parametrize("where", [2, 5])
def test_worst_residual_found_in_either_place(where):
    amplitudes = 0.85e12 * CHARGES
    other = 5 if where == 2 else 2
    amplitudes[where] += 2e-3
    amplitudes[other] -= 1e-3
    fit = charge_gain(CHARGES, amplitudes)
    assert np.argmax(np.abs(fit.residuals)) == where


def test_gain_halves_with_amplitude():
    assert charge_gain(CHARGES, 0.5 * 0.85e12 * CHARGES).gain == pytest.approx(0.425e12, rel=1e-9)


def test_bad_input_is_refused():
    with pytest.raises(MeasurementError):
        charge_gain(CHARGES[:2], CHARGES[:2])
    with pytest.raises(MeasurementError):
        charge_gain(CHARGES, CHARGES[:-1])
    with pytest.raises(MeasurementError, match="full scale"):
        charge_gain(CHARGES, -CHARGES)
