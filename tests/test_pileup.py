import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.pileup import (Ceiling, Onset, height_after, judged_pulses, loss_fraction, loss_pct, loses_charge,
                            onset_spacing, rate_ceiling, train_heights)

BASE = 1.9
STEP = 1e-9


def dip(time, start, height, peak=150e-9, decay=1e-6):
    """A pulse falling linearly to -height at start + peak, then decaying with decay."""
    t = time - start
    wave = np.zeros_like(time)
    rising = (t > 0) & (t <= peak)
    wave[rising] = -height * t[rising] / peak
    wave[t > peak] = -height * np.exp(-(t[t > peak] - peak) / decay)
    return wave


def record(starts, heights, stop):
    time = np.arange(0, stop, STEP)
    wave = np.full_like(time, BASE)
    for start, height in zip(starts, heights):
        wave += dip(time, start, height)
    return time, wave


# height of one pulse

def test_height_known_answer():
    time, wave = record([2e-6], [0.3], 6e-6)
    assert height_after(time, wave, 2e-6) == pytest.approx(0.3, rel=1e-9)


def test_height_takes_its_baseline_under_a_pedestal():
    # out held 2 mV low before the pulse: the height is counted from there, not from the start of the record
    time, wave = record([6e-6], [0.25], 10e-6)
    wave[time > 3e-6] -= 2e-3
    assert height_after(time, wave, 6e-6) == pytest.approx(0.25, rel=1e-9)


def test_height_of_the_second_pulse_on_the_first_ones_tail():
    # 3 us after a 0.5 V pulse its tail averages 50 mV over the baseline window and has fallen to
    # 25 mV at the second peak, so a 0.4 V pulse there reads 25 mV short: the reason for judging quiet pulses only
    time, wave = record([2e-6, 5e-6], [0.5, 0.4], 9e-6)
    found = height_after(time, wave, 5e-6)
    tail = lambda t: 0.5 * np.exp(-(t - 2e-6 - 150e-9) / 1e-6)  # noqa: E731
    window = np.linspace(4e-6, 5e-6, 201)
    assert found == pytest.approx(0.4 + tail(5e-6 + 150e-9) - np.mean(tail(window)), rel=1e-6)
    assert 0.37 < found < 0.38


def test_height_bad_records_fail():
    time, wave = record([2e-6], [0.3], 6e-6)
    with pytest.raises(MeasurementError, match="still falling"):
        height_after(time, wave, 2e-6, window=100e-9)
    with pytest.raises(MeasurementError, match="record ends"):
        height_after(time, wave, 5.5e-6)
    with pytest.raises(MeasurementError, match="no baseline window"):
        height_after(time[1500:], wave[1500:], 2e-6)
    with pytest.raises(MeasurementError, match="non-finite"):
        height_after(time, np.where(time > 3e-6, np.nan, wave), 2e-6)
    with pytest.raises(MeasurementError, match="equal"):
        height_after(time, wave[:-1], 2e-6)
    with pytest.raises(MeasurementError, match="must be positive"):
        height_after(time, wave, 2e-6, window=-1e-6)


# judged pulses of a train

def test_judged_pulses_known_answer():
    # the second comes 5 us after the first, the fourth has the fifth 0.5 us behind it
    starts = [2e-6, 7e-6, 22e-6, 37e-6, 37.5e-6, 62e-6]
    assert list(judged_pulses(starts)) == [0, 2, 5]
    assert list(judged_pulses(starts, quiet=4e-6)) == [0, 1, 2, 5]


def test_judged_pulses_refuses_a_garbled_list():
    with pytest.raises(MeasurementError, match="out of order"):
        judged_pulses([2e-6, 30e-6, 20e-6])
    with pytest.raises(MeasurementError, match="no pulse start"):
        judged_pulses([])
    with pytest.raises(MeasurementError, match="non-finite"):
        judged_pulses([2e-6, math.nan])


def test_train_heights_judge_only_quiet_pulses():
    starts = [2e-6, 5e-6, 20e-6, 35e-6]
    heights = [0.25, 0.25, 0.2, 0.25]
    time, wave = record(starts, heights, 40e-6)
    judged, found = train_heights(time, wave, starts)
    assert list(judged) == [0, 2, 3]
    assert found == pytest.approx([0.25, 0.2, 0.25], rel=1e-6)


def test_train_heights_need_a_quiet_pulse_and_the_whole_record():
    starts = [2e-6, 2.5e-6, 5e-6]
    time, wave = record(starts, [0.25] * 3, 12e-6)
    with pytest.raises(MeasurementError, match="no pulse of the train"):
        train_heights(time, wave, starts)
    with pytest.raises(MeasurementError, match="record ends"):
        train_heights(time[time < 2.5e-6], wave[time < 2.5e-6], [2e-6])
    with pytest.raises(MeasurementError, match="out of order"):
        train_heights(time, wave, [5e-6, 2e-6])


# loss

def test_loss_known_answer_and_sign():
    # 10 mV short of a 255 mV lone pulse, full scale 510 mV: 1.96% FS; 10 mV over is -1.96%
    assert loss_pct(0.245, 0.255, 0.51) == pytest.approx(1.0 / 0.51, rel=1e-12)
    assert loss_pct(0.265, 0.255, 0.51) == pytest.approx(-1.0 / 0.51, rel=1e-12)
    assert loss_pct([0.255, 0.2499], 0.255, 0.51) == pytest.approx([0, 0.0051 / 0.51 * 100], rel=1e-9)


def test_loss_refuses_bad_references():
    with pytest.raises(MeasurementError, match="must be positive"):
        loss_pct(0.2, 0.25, 0.0)
    with pytest.raises(MeasurementError, match="must be positive"):
        loss_pct(0.2, -0.25, 0.5)
    with pytest.raises(MeasurementError, match="non-finite"):
        loss_pct([0.2, math.nan], 0.25, 0.5)
    with pytest.raises(MeasurementError, match="numbers"):
        loss_pct(0.2, "lone", 0.5)


def test_loss_fraction_counts_beyond_the_limit_only():
    # 0.2% FS itself does not lose charge, a gain above the lone pulse never does
    assert loss_fraction([0.1, 0.3, 0.2, -0.5]) == pytest.approx(0.25)
    assert loss_fraction([0.1, 0.3, 0.25, -0.5]) == pytest.approx(0.5)
    assert list(loses_charge([0.21, 0.19])) == [True, False]
    with pytest.raises(MeasurementError, match="no judged pulse"):
        loss_fraction([])
    with pytest.raises(MeasurementError, match="non-finite"):
        loss_fraction([0.1, math.inf])


# onset over spacings

def test_onset_known_answer_in_either_order():
    spacings = [1000, 500, 200, 100, 50]
    losses = [0.0, 0.05, 0.1, 0.4, 1.0]
    expected = Onset(100.0, 200.0, 100 * 2 ** (2 / 3))
    for order in (slice(None), slice(None, None, -1)):
        found = onset_spacing(spacings[order], losses[order])
        assert found.spacing == expected.spacing and found.larger == expected.larger
        assert found.crossing == pytest.approx(expected.crossing, rel=1e-12)


def test_onset_takes_the_largest_losing_spacing():
    # a loss at 500 us counts even though 200 us does not lose
    assert onset_spacing([1000, 500, 200, 100], [0.0, 0.3, 0.1, 0.5]).spacing == 500
    assert onset_spacing([1000, 500, 200, 100], [0.5, 0.1, 0.3, 0.0]).spacing == 1000
    assert onset_spacing([1000, 500, 200, 100], [0.5, 0.1, 0.3, 0.0]) == Onset(1000.0, None, None)
    assert onset_spacing([1000, 500], [0.1, 0.15]) == Onset(None, None, None)


def test_onset_refuses_a_garbled_grid():
    with pytest.raises(MeasurementError, match="equal"):
        onset_spacing([1000, 500], [0.1])
    with pytest.raises(MeasurementError, match="twice"):
        onset_spacing([1000, 1000], [0.1, 0.3])
    with pytest.raises(MeasurementError, match="positive"):
        onset_spacing([1000, -500], [0.1, 0.3])
    with pytest.raises(MeasurementError, match="numbers"):
        onset_spacing([1000, "500us"], [0.1, 0.3])
    with pytest.raises(MeasurementError, match="positive"):
        onset_spacing([1000, 500], [0.1, math.nan])


# ceiling over rates

def test_ceiling_known_answer_in_either_order():
    rates = [0.5, 1.0, 2.0, 4.0]
    fractions = [0.0, 0.0, 0.1, 0.0]
    for order in (slice(None), slice(None, None, -1)):
        # 4 kcps losing nothing does not count: 2 kcps already lost
        assert rate_ceiling(rates[order], fractions[order]) == Ceiling(1.0, 2.0)
    assert rate_ceiling([0.5, 1.0, 2.0, 4.0], [0.0, 0.2, 0.0, 0.0]) == Ceiling(0.5, 1.0)
    assert rate_ceiling([4.0, 2.0, 1.0, 0.5], [0.0, 0.0, 0.2, 0.0]) == Ceiling(0.5, 1.0)


def test_ceiling_at_the_ends_of_the_grid():
    assert rate_ceiling([0.5, 1.0, 2.0], [0.0, 0.0, 0.0]) == Ceiling(2.0, None)
    assert rate_ceiling([0.5, 1.0, 2.0], [0.01, 0.0, 0.5]) == Ceiling(None, 0.5)


def test_ceiling_refuses_a_garbled_grid():
    with pytest.raises(MeasurementError, match="outside 0 to 1"):
        rate_ceiling([0.5, 1.0], [0.0, 1.5])
    with pytest.raises(MeasurementError, match="outside 0 to 1"):
        rate_ceiling([0.5, 1.0], [-0.1, 0.0])
    with pytest.raises(MeasurementError, match="not empty"):
        rate_ceiling([], [])
    with pytest.raises(MeasurementError, match="twice"):
        rate_ceiling([1.0, 1.0], [0.0, 0.0])
