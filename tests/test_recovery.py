import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np
import pytest

from measure import MeasurementError, joined, largest_departure, recovery_time

START = 2e-6
TIME = np.concatenate([np.linspace(0, START, 201), np.linspace(START + 1e-8, 5e-3, 50000)])
BASE = 2.5


def decay(amplitude, tau, delay=0.0):
    """baseline plus amplitude*exp(-(t - START - delay)/tau) after START + delay"""
    after = TIME > START + delay
    wave = np.full_like(TIME, BASE)
    wave[after] += amplitude * np.exp(-(TIME[after] - START - delay) / tau)
    return wave


@pytest.mark.parametrize("sign", [-1, 1])
def test_exponential_return_known_answer(sign):
    # 0.5 V decaying with 100 us is back within 1 mV after 100 us * ln(500) = 621 us, on either side
    found = recovery_time(TIME, decay(sign * 0.5, 1e-4), START, 1e-3, 1e-3)
    assert found == pytest.approx(1e-4 * math.log(500), rel=1e-3)


def test_linear_return_known_answer():
    # out held 0.8 V low for 1.2 ms, then back along a 10 us ramp: within 1 mV at 1.2 ms + 9.9875 us
    wave = np.where(TIME <= START, BASE, BASE - 0.8)
    ramp = (TIME >= START + 1.2e-3) & (TIME < START + 1.21e-3)
    wave[ramp] = BASE - 0.8 * (1 - (TIME[ramp] - START - 1.2e-3) / 1e-5)
    wave[TIME >= START + 1.21e-3] = BASE
    assert recovery_time(TIME, wave, START, 1e-3, 1e-3) == pytest.approx(1.2e-3 + 1e-5 * (1 - 1e-3 / 0.8), rel=1e-4)


def test_the_last_excursion_counts_in_either_order():
    # a large fast dip and a small slow bump beyond the band: the later return counts, whichever is larger
    early_large = decay(-0.5, 1e-5) + (decay(3e-3, 2e-4, delay=1e-3) - BASE)
    early_small = decay(-3e-3, 1e-5) + (decay(0.5, 2e-4, delay=1e-3) - BASE)
    assert recovery_time(TIME, early_large, START, 1e-3, 1e-3) == pytest.approx(1e-3 + 2e-4 * math.log(3), rel=1e-3)
    assert recovery_time(TIME, early_small, START, 1e-3, 1e-3) == pytest.approx(1e-3 + 2e-4 * math.log(500), rel=1e-3)


def test_a_bump_inside_the_band_does_not_count():
    wave = decay(-0.5, 1e-5) + (decay(0.9e-3, 2e-4, delay=1e-3) - BASE)
    assert recovery_time(TIME, wave, START, 1e-3, 1e-3) == pytest.approx(1e-5 * math.log(500), rel=1e-3)


def test_bad_records_fail():
    with pytest.raises(MeasurementError, match="never leaves"):
        recovery_time(TIME, decay(-0.5e-3, 1e-4), START, 1e-3, 1e-3)
    with pytest.raises(MeasurementError, match="at the end of the record"):
        recovery_time(TIME, decay(-0.5, 1e-3), START, 1e-3, 1e-3)
    with pytest.raises(MeasurementError, match="needed"):
        recovery_time(TIME, decay(-0.5, 1e-4), START, 1e-3, 5e-3)
    with pytest.raises(MeasurementError, match="no baseline window"):
        recovery_time(TIME[150:], decay(-0.5, 1e-4)[150:], START, 1e-3, 1e-3)
    with pytest.raises(MeasurementError, match="must be positive"):
        recovery_time(TIME, decay(-0.5, 1e-4), START, -1e-3, 1e-3)
    with pytest.raises(MeasurementError, match="non-finite"):
        recovery_time(TIME, np.where(TIME > 1e-3, np.nan, decay(-0.5, 1e-4)), START, 1e-3, 1e-3)
    with pytest.raises(MeasurementError, match="equal"):
        recovery_time(TIME, decay(-0.5, 1e-4)[:-1], START, 1e-3, 1e-3)


@pytest.mark.parametrize("sign", [-1, 1])
def test_largest_departure_known_answer(sign):
    # 0.5 V with 100 us is 0.5 exp(-0.2) = 409 mV off at 20 us, on either side
    assert largest_departure(TIME, decay(sign * 0.5, 1e-4), START, 2e-5) == pytest.approx(0.5 * math.exp(-0.2), rel=1e-3)


def test_largest_departure_picks_the_larger_in_either_order():
    # a fast dip from the pulse and a slow bump at 1 ms: the larger counts, whichever comes first
    one = decay(-2e-3, 1e-4) + (decay(0.5e-3, 1e-2, delay=1e-3) - BASE)
    other = decay(-0.5e-3, 1e-4) + (decay(2e-3, 1e-2, delay=1e-3) - BASE)
    assert largest_departure(TIME, one, START, 2e-5) == pytest.approx(2e-3 * math.exp(-0.2), rel=1e-3)
    assert largest_departure(TIME, other, START, 2e-5) == pytest.approx(2e-3, rel=1e-3)


def test_largest_departure_needs_the_window():
    with pytest.raises(MeasurementError, match="ends before"):
        largest_departure(TIME, decay(-0.5, 1e-4), START, 1e-2)


def test_joined_takes_the_early_record_then_the_late_one():
    early_time = np.linspace(0, 40e-6, 4001)
    late_time = np.linspace(0, 1e-3, 501)
    time, value = joined((early_time, np.ones_like(early_time)), (late_time, 2 * np.ones_like(late_time)))
    assert np.all(np.diff(time) > 0)
    assert time[4000] == 40e-6 and time[4001] == pytest.approx(42e-6)
    assert np.all(value[time <= 40e-6] == 1) and np.all(value[time > 40e-6] == 2)
    assert time.size == 4001 + 480


def test_joined_refuses_records_that_do_not_fit():
    early_time = np.linspace(0, 40e-6, 401)
    late_time = np.linspace(0, 1e-3, 501)
    with pytest.raises(MeasurementError, match="does not lie"):
        joined((late_time, late_time), (early_time, early_time))
    with pytest.raises(MeasurementError, match="does not lie"):
        joined((early_time + 1e-6, early_time), (late_time, late_time))
    with pytest.raises(MeasurementError, match="equal"):
        joined((early_time, early_time[:-1]), (late_time, late_time))
