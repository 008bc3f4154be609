import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np
import pytest

from measure import MeasurementError, enc_electrons, enc_sweep, least_enc
from measure.enc import ELECTRON

FREQUENCY = np.logspace(2, 9, 1401)
SHAPINGS = np.geomspace(0.25e-6, 8e-6, 41)


def white(parallel, series_volts, capacitance=10e-12):
    """parallel current noise and series voltage noise on capacitance, as input current density"""
    return parallel + (2 * np.pi * FREQUENCY * capacitance * series_volts) ** 2


def test_sweep_matches_single_shaping_times():
    density = white(4 * ELECTRON * 1e-9, 2e-9)
    sweep = enc_sweep(FREQUENCY, density, SHAPINGS)
    for k in (0, 20, 40):
        assert sweep[k] == enc_electrons(FREQUENCY, density, SHAPINGS[k])


def test_sweep_parallel_noise_doubles_over_a_factor_4():
    sweep = enc_sweep(FREQUENCY, np.full_like(FREQUENCY, 1e-27), [1e-6, 4e-6])
    assert sweep[1] == pytest.approx(2 * sweep[0], rel=0.01)


@pytest.mark.parametrize("corner", [0.7e-6, 3e-6])
def test_least_enc_known_answer(corner):
    # ENC^2 = 1.79 S_p tau + 0.256 (e C)^2 / tau is least at tau = sqrt(0.256 (e C)^2 / (1.79 S_p))
    # with ENC^2 = 2 sqrt(1.79 S_p 0.256 (e C)^2); both a low and a high minimum are found
    capacitance, series = 10e-12, 2e-9
    parallel = 0.256 * (series * capacitance) ** 2 / (1.79 * corner**2)
    tau, least = least_enc(SHAPINGS, enc_sweep(FREQUENCY, white(parallel, series, capacitance), SHAPINGS))
    expected = math.sqrt(2 * math.sqrt(1.79 * parallel * 0.256 * (series * capacitance) ** 2)) / ELECTRON
    assert tau == pytest.approx(corner, rel=0.03)
    assert least == pytest.approx(expected, rel=0.02)


def test_least_enc_picks_the_least_in_either_order():
    enc = 300 + 10 * (np.log(SHAPINGS / 1e-6)) ** 2
    assert least_enc(SHAPINGS, enc) == pytest.approx((1e-6, 300), rel=1e-6)
    assert least_enc(SHAPINGS, enc[::-1])[0] == pytest.approx(SHAPINGS[0] * SHAPINGS[-1] / 1e-6, rel=1e-6)


def test_least_enc_refuses_an_edge_or_bad_input():
    rising = 300 * np.sqrt(SHAPINGS / 1e-6)
    with pytest.raises(MeasurementError, match="edge"):
        least_enc(SHAPINGS, rising)
    with pytest.raises(MeasurementError, match="edge"):
        least_enc(SHAPINGS, rising[::-1])
    with pytest.raises(MeasurementError, match="equal"):
        least_enc(SHAPINGS, rising[:-1])
    with pytest.raises(MeasurementError, match="does not increase"):
        least_enc(SHAPINGS[::-1], rising)
    with pytest.raises(MeasurementError, match="non-finite"):
        least_enc(SHAPINGS, np.where(SHAPINGS > 2e-6, np.nan, rising))
    with pytest.raises(MeasurementError, match="positive"):
        enc_sweep(FREQUENCY, np.full_like(FREQUENCY, 1e-27), [1e-6, 0.0])
    with pytest.raises(MeasurementError, match="stops"):
        enc_sweep(FREQUENCY[:600], np.full_like(FREQUENCY[:600], 1e-27), SHAPINGS)
