import numpy as np
import pytest

from measure import MeasurementError, gain_mismatch_pct, signed_height, step_overshoot

START = 2e-6
TIME = np.linspace(0, 6e-6, 6001)


def pulse(height, rest=1.5):
    """A step of height 5 ns after START that decays with 1 us."""
    after = TIME >= START + 5e-9
    value = np.full_like(TIME, rest)
    value[after] += height * np.exp(-(TIME[after] - START - 5e-9) / 1e-6)
    return value


def step(height, overshoot, rest=2.4):
    """A step of height at START with a bump of overshoot (a fraction) 100 ns later."""
    value = np.full_like(TIME, rest)
    after = TIME >= START
    rise = 1 - np.exp(-(TIME[after] - START) / 5e-9)
    bump = overshoot * np.exp(-(((TIME[after] - START - 100e-9) / 30e-9) ** 2))
    value[after] += height * (rise + bump)
    return value


def test_height_either_way():
    assert signed_height(TIME, pulse(0.2), START, +1)[0] == pytest.approx(0.2, rel=2e-3)
    assert signed_height(TIME, pulse(-0.13), START, -1)[0] == pytest.approx(0.13, rel=2e-3)


def test_height_of_the_wrong_sign_is_refused():
    with pytest.raises(MeasurementError, match="going up"):
        signed_height(TIME, pulse(-0.2), START, +1)
    with pytest.raises(MeasurementError, match="going down"):
        signed_height(TIME, pulse(0.2), START, -1)


def test_height_counts_from_the_baseline_window():
    value = pulse(0.1)
    value[(TIME > START - 0.5e-6) & (TIME < START)] += 0.05
    # the baseline is the mean over the microsecond before, so half of the bump raises it
    assert signed_height(TIME, value, START, +1)[0] == pytest.approx(0.1 - 0.025, rel=1e-2)


def test_overshoot_known_answer():
    overshoot, extreme = step_overshoot(TIME, step(0.3, 0.07), START, START + 0.5e-6, +1)
    assert overshoot == pytest.approx(7.0, abs=0.1)
    assert extreme == pytest.approx(2.4 + 0.3 * 1.07, abs=1e-3)


def test_overshoot_downward():
    overshoot, extreme = step_overshoot(TIME, step(-0.3, 0.02), START, START + 0.5e-6, -1)
    assert overshoot == pytest.approx(2.0, abs=0.1)
    assert extreme == pytest.approx(2.4 - 0.3 * 1.02, abs=1e-3)


def test_overshoot_of_a_step_the_other_way_is_refused():
    with pytest.raises(MeasurementError, match="does not go up"):
        step_overshoot(TIME, step(-0.3, 0.0), START, START + 0.5e-6, +1)
    with pytest.raises(MeasurementError, match="does not go down"):
        step_overshoot(TIME, step(0.3, 0.0), START, START + 0.5e-6, -1)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_mismatch_picks_the_worst_in_either_order(order):
    values = {"a": 0.86 * 1.03, "b": 0.86 * 0.99}
    gains = {key: values[key] for key in order}
    mismatch, key = gain_mismatch_pct(gains, 0.86)
    assert key == "a"
    assert mismatch == pytest.approx(3.0, rel=1e-9)


def test_mismatch_counts_low_and_high_alike():
    mismatch, key = gain_mismatch_pct({"low": 0.85 * 0.98, "high": 0.85 * 1.01}, 0.85)
    assert key == "low"
    assert mismatch == pytest.approx(2.0, rel=1e-9)


def test_bad_input_is_refused():
    with pytest.raises(MeasurementError, match="no gains"):
        gain_mismatch_pct({}, 0.85)
    with pytest.raises(MeasurementError, match="reference"):
        gain_mismatch_pct({"a": 0.85}, float("nan"))
    with pytest.raises(MeasurementError, match="not positive"):
        gain_mismatch_pct({"a": -0.85}, 0.85)
    with pytest.raises(MeasurementError, match="sign"):
        signed_height(TIME, pulse(0.1), START, 0)
    with pytest.raises(MeasurementError):
        signed_height(TIME[:5], pulse(0.1)[:5], START, +1)
    garbled = pulse(0.1)
    garbled[3000] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        signed_height(TIME, garbled, START, +1)
    with pytest.raises(MeasurementError, match="not inside"):
        step_overshoot(TIME, step(0.3, 0.0), START, 9e-6, +1)
