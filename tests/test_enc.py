import math

import numpy as np
import pytest

from measure import MeasurementError, enc_electrons, enc_shares, full_shot_enc, shot_noise_ratio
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


def test_shot_noise_ratio_of_a_white_unit():
    current = 1e-9
    density = np.full_like(FREQUENCY, 0.65 * 2 * ELECTRON * current)
    assert shot_noise_ratio(FREQUENCY, density, current, TAU) == pytest.approx(0.65, rel=1e-9)
    assert shot_noise_ratio(FREQUENCY, density, 2 * current, TAU) == pytest.approx(0.325, rel=1e-9)
    assert shot_noise_ratio(FREQUENCY, 2 * density, current, TAU) == pytest.approx(1.3, rel=1e-9)


def test_shot_noise_ratio_weighs_as_the_enc():
    # noise far above the shaper's band hardly counts, noise inside it counts in full
    current = 1e-9
    shot = 2 * ELECTRON * current
    high = np.where(FREQUENCY > 1e8 / 2, 100 * shot, shot)
    assert shot_noise_ratio(FREQUENCY, high, current, TAU) == pytest.approx(1.0, rel=1e-3)
    band = np.where((FREQUENCY > 1e4) & (FREQUENCY < 1e6), 2 * shot, shot)
    assert shot_noise_ratio(FREQUENCY, band, current, TAU) > 1.5


def test_shot_noise_ratio_refuses_bad_input():
    density = np.full_like(FREQUENCY, 1e-28)
    for current in (0.0, -1e-9, float("nan")):
        with pytest.raises(MeasurementError, match="not positive"):
            shot_noise_ratio(FREQUENCY, density, current, TAU)
    with pytest.raises(MeasurementError, match="equal"):
        shot_noise_ratio(FREQUENCY, density[:-1], 1e-9, TAU)


def test_full_shot_enc_known_answer():
    # 200 e- at half of shot noise doubles in power: 400^2 + 200^2
    assert full_shot_enc(400.0, {"nfet": 200.0}, {"nfet": 0.5}) == pytest.approx(math.hypot(400, 200), rel=1e-12)
    assert full_shot_enc(400.0, {"nfet": 200.0}, {"nfet": 1.0}) == pytest.approx(400.0, rel=1e-12)


def test_full_shot_enc_applies_each_ratio_to_its_own_share():
    shares = {"nfet": 150.0, "pfet": 90.0}
    one = full_shot_enc(400.0, shares, {"nfet": 0.65, "pfet": 0.32})
    other = full_shot_enc(400.0, shares, {"nfet": 0.32, "pfet": 0.65})
    assert one == pytest.approx(math.sqrt(400**2 + (1 / 0.65 - 1) * 150**2 + (1 / 0.32 - 1) * 90**2), rel=1e-12)
    assert other == pytest.approx(math.sqrt(400**2 + (1 / 0.32 - 1) * 150**2 + (1 / 0.65 - 1) * 90**2), rel=1e-12)
    assert other > one


def test_full_shot_enc_refuses_bad_input():
    with pytest.raises(MeasurementError, match="no shot-noise ratio"):
        full_shot_enc(400.0, {"pfet": 90.0}, {"nfet": 0.65})
    for ratio in (0.0, -0.5, float("nan")):
        with pytest.raises(MeasurementError, match="not usable"):
            full_shot_enc(400.0, {"nfet": 90.0}, {"nfet": ratio})
    with pytest.raises(MeasurementError, match="not usable"):
        full_shot_enc(400.0, {"nfet": float("nan")}, {"nfet": 0.65})
