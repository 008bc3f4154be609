import math

import numpy as np
import pytest

from measure import MeasurementError, enc_electrons, enc_shares
from measure.enc import ELECTRON

FREQUENCY = np.logspace(2, 9, 1401)
TAU = 1e-6


def test_white_parallel_noise_coefficient():
    # shot noise 4q x 1 nA gives the 211 e- of the reset pair with the CR-RC^4 coefficient 1.79
    density = np.full_like(FREQUENCY, 4 * ELECTRON * 1e-9)
    enc = enc_electrons(FREQUENCY, density, TAU)
    assert enc == pytest.approx(math.sqrt(1.79 * density[0] * TAU) / ELECTRON, rel=0.01)
    assert enc == pytest.approx(211, rel=0.01)


def test_white_series_noise_coefficient():
    # 1 nV/rtHz on 10 pF, referred to current as (2 pi f C e)^2; coefficient 0.256
    en, capacitance = 1e-9, 10e-12
    density = (2 * np.pi * FREQUENCY * capacitance * en) ** 2
    enc = enc_electrons(FREQUENCY, density, TAU)
    assert enc == pytest.approx(math.sqrt(0.256 * en**2 * capacitance**2 / TAU) / ELECTRON, rel=0.02)


def test_parallel_noise_grows_with_shaping_time():
    density = np.full_like(FREQUENCY, 1e-27)
    assert enc_electrons(FREQUENCY, density, 4e-6) == pytest.approx(2 * enc_electrons(FREQUENCY, density, 1e-6), rel=0.01)


def test_shares_add_in_quadrature():
    a = np.full_like(FREQUENCY, 2e-28)
    b = (2 * np.pi * FREQUENCY * 10e-12 * 2e-9) ** 2
    shares = enc_shares(FREQUENCY, {"a": a, "b": b}, TAU)
    whole = enc_electrons(FREQUENCY, a + b, TAU)
    assert math.hypot(shares["a"], shares["b"]) == pytest.approx(whole, rel=1e-9)


def test_bad_spectra_are_refused():
    density = np.full_like(FREQUENCY, 1e-27)
    with pytest.raises(MeasurementError, match="starts"):
        enc_electrons(FREQUENCY[100:], density[100:], TAU)
    with pytest.raises(MeasurementError, match="stops"):
        enc_electrons(FREQUENCY[:300], density[:300], TAU)
    with pytest.raises(MeasurementError, match="negative"):
        enc_electrons(FREQUENCY, -density, TAU)
    with pytest.raises(MeasurementError, match="equal"):
        enc_electrons(FREQUENCY, density[:-1], TAU)
