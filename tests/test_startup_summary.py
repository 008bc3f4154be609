import numpy as np
import pytest

from measure import MeasurementError, gain_shift_pct, scaled_ratio_error_pct, settle_time, worst

TIME = np.linspace(0, 80e-3, 80001)


def test_exponential_settling_time():
    # 2 V settling with 10 ms: within 10 mV after 10 ms x ln(200)
    value = 2.0 * (1 - np.exp(-TIME / 10e-3))
    expected = -10e-3 * np.log(0.005 + np.exp(-8))
    assert settle_time(TIME, value, 10e-3) == pytest.approx(expected, rel=0.02)


def test_late_glitch_sets_the_settling_time():
    value = np.full_like(TIME, 1.0)
    value[(TIME > 40e-3) & (TIME < 41e-3)] += 0.05
    assert settle_time(TIME, value, 1e-3) == pytest.approx(41e-3, abs=2e-6)


def test_settled_from_the_start():
    assert settle_time(TIME, np.full_like(TIME, 1.0), 1e-3) == 0.0


def test_short_record_is_refused():
    with pytest.raises(MeasurementError, match="shorter"):
        settle_time(TIME[:5000], np.ones(5000), 1e-3)


def test_worst_in_either_order():
    assert worst([3.0, 7.0], "a") == 7.0
    assert worst([7.0, 3.0], "a") == 7.0
    with pytest.raises(MeasurementError):
        worst([], "a")
    with pytest.raises(MeasurementError):
        worst([1.0, float("nan")], "a")


def test_gain_shift_picks_either_sign():
    reference = {0.3: 0.250, 0.6: 0.500}
    up = {0.3: [0.2525, 0.2490], 0.6: [0.5010, 0.4995]}
    down = {0.3: [0.2490, 0.2525], 0.6: [0.4995, 0.5010]}
    assert gain_shift_pct(reference, up) == pytest.approx(1.0, rel=1e-6)
    assert gain_shift_pct(reference, down) == pytest.approx(1.0, rel=1e-6)


def test_gain_shift_refuses_missing_reference():
    with pytest.raises(MeasurementError):
        gain_shift_pct({0.3: 0.25}, {0.6: [0.5]})
    with pytest.raises(MeasurementError):
        gain_shift_pct({0.3: 0.0}, {0.3: [0.5]})


def test_scaled_ratio_known_answer():
    assert scaled_ratio_error_pct(5.0, 0.5, 10) == pytest.approx(0.0, abs=1e-12)
    assert scaled_ratio_error_pct(5.05, 0.5, 10) == pytest.approx(1.0, rel=1e-9)
    assert scaled_ratio_error_pct(-5.0, -0.5, 10) == pytest.approx(0.0, abs=1e-12)


def test_scaled_ratio_catches_half_scale_and_swapped_sign():
    assert scaled_ratio_error_pct(2.5, 0.5, 10) == pytest.approx(-50.0, rel=1e-9)
    assert scaled_ratio_error_pct(5.0, 0.5, 5) == pytest.approx(100.0, rel=1e-9)
    assert scaled_ratio_error_pct(-5.0, 0.5, 10) == pytest.approx(-200.0, rel=1e-9)


def test_scaled_ratio_refuses_bad_input():
    with pytest.raises(MeasurementError, match="non-zero"):
        scaled_ratio_error_pct(5.0, 0.0, 10)
    with pytest.raises(MeasurementError, match="non-finite"):
        scaled_ratio_error_pct(float("nan"), 0.5, 10)
    with pytest.raises(MeasurementError):
        scaled_ratio_error_pct("5 nA", 0.5, 10)
