import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError, crossings, latch_set, set_window, tot_line

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from fast_reset import logic_supply, reset_of  # noqa: E402

CHARGES = [1.2, 2.4, 3.6, 4.8, 6.0]
TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
LOW_PULSE = np.array([1.8, 1.8, 0.0, 0.0, 1.8])


def test_widths_on_a_line_give_zero():
    line = tot_line(CHARGES, [10.0 * q + 0.3 for q in CHARGES])
    assert line.inl_pct == pytest.approx(0.0, abs=1e-9)
    assert line.slope == pytest.approx(10.0)
    assert line.top == pytest.approx(60.3)


def test_bent_widths_give_the_hand_figure():
    # one more us at 6.0 pC: residuals +0.2, 0, -0.2, -0.4, +0.4 against a line worth 60.6 us there
    line = tot_line(CHARGES, [12.0, 24.0, 36.0, 48.0, 61.0])
    assert line.residuals == pytest.approx([0.2, 0.0, -0.2, -0.4, 0.4], abs=1e-9)
    assert line.inl_pct == pytest.approx(100 * 0.4 / 60.6, rel=1e-9)


def test_bend_at_either_end_counts():
    low = tot_line(CHARGES, [13.0, 24.0, 36.0, 48.0, 60.0])
    high = tot_line(CHARGES[::-1], [60.0, 48.0, 36.0, 24.0, 13.0])
    assert low.inl_pct == pytest.approx(high.inl_pct)
    # one more us at 1.2 pC: residuals +0.4, -0.4, -0.2, 0, +0.2 against a line worth 59.8 us at 6.0 pC
    assert low.residuals == pytest.approx([0.4, -0.4, -0.2, 0.0, 0.2], abs=1e-9)
    assert low.inl_pct == pytest.approx(100 * 0.4 / 59.8, rel=1e-9)


@pytest.mark.parametrize("charges, widths", [
    ([1.2, 2.4], [12.0, 24.0]),
    (CHARGES, [12.0, 24.0, float("nan"), 48.0, 60.0]),
    (CHARGES, [12.0, 24.0, 36.0, 48.0]),
    (CHARGES, [12.0, 24.0, -36.0, 48.0, 60.0]),
    ([1.2, 1.2, 3.6, 4.8, 6.0], [12.0, 12.0, 36.0, 48.0, 60.0]),
])
def test_garbled_widths_fail(charges, widths):
    with pytest.raises(MeasurementError):
        tot_line(charges, widths)


def test_active_low_window_is_interpolated():
    window = set_window(TIME, LOW_PULSE, 0.9)
    assert window.set_time == pytest.approx(1.5)
    assert window.clear_time == pytest.approx(3.5)
    assert window.width == pytest.approx(2.0)


def test_unequal_edges_are_interpolated_apart():
    window = set_window(TIME, np.array([1.8, 1.2, 0.0, 0.6, 1.8]), 0.9)
    assert window.set_time == pytest.approx(1.25)
    assert window.clear_time == pytest.approx(3.25)


def test_active_high_window():
    window = set_window(TIME, 1.8 - LOW_PULSE, 0.9, active_low=False)
    assert (window.set_time, window.clear_time) == pytest.approx((1.5, 3.5))


def test_a_trace_that_starts_set_fails():
    # an active-low pulse read as active high: its first edge is a clearing one
    with pytest.raises(MeasurementError, match="starts in the set state"):
        set_window(TIME, LOW_PULSE, 0.9, active_low=False)
    with pytest.raises(MeasurementError, match="starts in the set state"):
        set_window(TIME, np.array([0.0, 0.0, 1.8, 1.8, 0.0]), 0.9)


def test_never_set_and_never_cleared_fail():
    with pytest.raises(MeasurementError, match="never sets"):
        set_window(TIME, np.full(5, 1.8), 0.9)
    with pytest.raises(MeasurementError, match="never clears"):
        set_window(TIME, np.array([1.8, 1.8, 0.0, 0.0, 0.0]), 0.9)


def test_a_second_set_fails():
    with pytest.raises(MeasurementError, match="more than once"):
        set_window(TIME, np.array([1.8, 0.0, 1.8, 0.0, 1.8]), 0.9)


@pytest.mark.parametrize("time, values", [
    (TIME, np.array([1.8, 1.8, float("nan"), 0.0, 1.8])),
    (TIME[:4], LOW_PULSE),
    (np.array([0.0, 1.0, 1.0, 3.0, 4.0]), LOW_PULSE),
])
def test_garbled_traces_fail(time, values):
    with pytest.raises(MeasurementError):
        set_window(time, values, 0.9)


def test_crossings_carry_their_direction():
    assert crossings(TIME, LOW_PULSE, 0.9) == [(1.5, -1), (3.5, 1)]


def test_latch_set():
    assert latch_set(np.array([0.0, 0.1, 3.0, 0.0]), 1.65)
    assert not latch_set(np.array([0.0, 1.0, 0.2]), 1.65)
    with pytest.raises(MeasurementError):
        latch_set(np.array([]), 1.65)
    with pytest.raises(MeasurementError):
        latch_set(np.array([0.0, float("nan")]), 1.65)


def wave(release=40e-6, end=60e-6):
    time = np.linspace(0.0, end, 6001)
    trigger = np.where((time > 2.2e-6) & (time < release), 0.0, 1.8)
    return {"time": time, "v(trigger_n)": trigger, "v(in)": np.full_like(time, 2.4),
            "v(xchannel.x)": np.full_like(time, 2.5), "v(xchannel.node0)": np.full_like(time, 2.7)}


def test_reset_of_a_run():
    found = reset_of(wave(), "1.2p", 0.9)
    assert found["window"].width == pytest.approx(37.8e-6, abs=2e-8)
    assert found["node0_shift"] == pytest.approx(0.0)


def test_a_run_that_stops_too_soon_fails():
    with pytest.raises(MeasurementError, match="after the release"):
        reset_of(wave(release=55e-6), "1.2p", 0.9)


def test_a_run_without_trigger_n_fails():
    broken = wave()
    del broken["v(trigger_n)"]
    with pytest.raises(MeasurementError, match="no v\\(trigger_n\\)"):
        reset_of(broken, "1.2p", 0.9)


@pytest.mark.parametrize("value", [None, "", "1.8V", "0"])
def test_logic_supply_must_be_set(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_VDD_LOGIC", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD_LOGIC", value)
    with pytest.raises(MeasurementError):
        logic_supply()


def test_check_trigger_prints_and_refuses(monkeypatch, capsys):
    from common import TRIGGER_STATE, check_trigger

    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    check_trigger([{TRIGGER_STATE: np.array([0.0, 0.1, 0.0])}, {TRIGGER_STATE: np.zeros(3)}])
    assert "trigger_set = 0" in capsys.readouterr().out
    with pytest.raises(MeasurementError, match="trigger set"):
        check_trigger([{TRIGGER_STATE: np.zeros(3)}, {TRIGGER_STATE: np.array([0.0, 3.3, 0.0])}])
    assert "trigger_set = 1" in capsys.readouterr().out
    with pytest.raises(MeasurementError, match="no v"):
        check_trigger([{"v(out)": np.zeros(3)}])
