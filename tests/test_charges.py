import re

import numpy as np
import pytest

from measure import MeasurementError
from model.charges import EDGE, STEP_CORNERS, TOP, charge_points, poisson_starts, pwl_source


def integral(times, current):
    return float(np.sum(np.diff(times) * (current[1:] + current[:-1]) / 2))


# start times

def test_poisson_starts_are_fixed_by_their_seed():
    assert np.array_equal(poisson_starts(1000, 50, 7), poisson_starts(1000, 50, 7))
    assert not np.array_equal(poisson_starts(1000, 50, 7), poisson_starts(1000, 50, 8))


def test_poisson_starts_stretch_with_the_rate():
    # the same draws at twice the rate: every gap halves
    slow, fast = poisson_starts(1000, 200, 1, first=2e-6), poisson_starts(2000, 200, 1, first=2e-6)
    assert fast - 2e-6 == pytest.approx((slow - 2e-6) / 2, rel=1e-12)


def test_poisson_starts_mean_rate():
    # 20000 gaps: the mean gap is 1 ms within 2% (its spread is 0.7%)
    starts = poisson_starts(1000, 20000, 3, first=0.0)
    assert np.mean(np.diff(starts)) == pytest.approx(1e-3, rel=0.02)
    assert np.all(np.diff(starts) > 0) and starts[0] > 0


def test_poisson_starts_refuse_bad_settings():
    with pytest.raises(MeasurementError, match="must be positive"):
        poisson_starts(0, 10, 1)
    with pytest.raises(MeasurementError, match="must be positive"):
        poisson_starts(1000, 0, 1)
    with pytest.raises(MeasurementError, match="must be positive"):
        poisson_starts(1000, 2.5, 1)


# the source's points

def test_each_pulse_carries_its_charge():
    starts = [2e-6, 50e-6, 51e-6]
    times, current = charge_points(starts, 0.3e-12)
    assert times[0] == 0 and np.all(np.diff(times) > 0)
    assert integral(times, current) == pytest.approx(3 * 0.3e-12, rel=1e-9)
    assert np.max(current) == pytest.approx(0.3e-12 / (EDGE + TOP), rel=1e-9)
    # the trapezoid's corners and the step corners are there
    for offset in [0, EDGE, EDGE + TOP, 2 * EDGE + TOP, *STEP_CORNERS]:
        assert np.min(np.abs(times - (50e-6 + offset))) < 1e-15


def test_overlapping_pulses_add():
    # a second charge 10 ns after the first: both tops overlap from 12 to 22 ns at twice the current
    times, current = charge_points([2e-6, 2.01e-6], 0.6e-12)
    level = 0.6e-12 / (EDGE + TOP)
    assert np.max(current) == pytest.approx(2 * level, rel=1e-9)
    assert integral(times, current) == pytest.approx(1.2e-12, rel=1e-9)
    both = (times >= 2.012e-6 - 1e-15) & (times <= 2.022e-6 + 1e-15)
    assert np.allclose(current[both], 2 * level, rtol=1e-9)


def test_charge_points_refuse_a_garbled_train():
    with pytest.raises(MeasurementError, match="out of order"):
        charge_points([5e-6, 2e-6], 0.3e-12)
    with pytest.raises(MeasurementError, match="positive and finite"):
        charge_points([0.0, 2e-6], 0.3e-12)
    with pytest.raises(MeasurementError, match="positive and finite"):
        charge_points([], 0.3e-12)
    with pytest.raises(MeasurementError, match="must be positive"):
        charge_points([2e-6], -0.3e-12)


def test_pwl_source_reads_back():
    times, current = charge_points([2e-6, 7e-6], 0.3e-12)
    text = pwl_source("icharges", "in", times, current)
    lines = text.splitlines()
    assert lines[0] == "icharges 0 in dc 0 pwl("
    assert lines[-1] == "+ )" and all(line.startswith("+ ") for line in lines[1:])
    numbers = np.array([float(v) for v in re.findall(r"\S+", " ".join(line[2:] for line in lines[1:-1]))])
    assert numbers[0::2] == pytest.approx(times, abs=1e-18)
    assert numbers[1::2] == pytest.approx(current, rel=1e-8, abs=1e-20)
