import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError, pin_current, set_states, signed_departure

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import supplies  # noqa: E402

US = 1e-6
TIME = np.linspace(0.0, 10 * US, 10001)


def knots(times_us, values):
    return np.interp(TIME, np.array(times_us) * US, values)


# pin currents

def test_pin_current_known_answer():
    # 100 uA at rest, up to 300 uA at 3 us, down to -50 uA at 6 us, 20 uA from 7 us on
    current = knots([0, 2, 3, 4, 6, 7, 10], [100e-6, 100e-6, 300e-6, 100e-6, -50e-6, 20e-6, 20e-6])
    figure = pin_current(TIME, current, 2 * US, 1 * US)
    assert figure.rest == pytest.approx(100e-6, rel=1e-9)
    assert (figure.largest, figure.largest_time) == pytest.approx((300e-6, 3 * US))
    assert (figure.lowest, figure.lowest_time) == pytest.approx((-50e-6, 6 * US))
    assert figure.end == pytest.approx(20e-6, rel=1e-9)


def test_rest_and_end_are_means_over_their_windows():
    # a ramp from 0 to 200 uA over the first 2 us reads 150 uA over the last microsecond of it, and a
    # ramp from 0 to 40 uA over the last 2 us reads 20 uA over both
    current = knots([0, 2, 8, 10], [0.0, 200e-6, 0.0, 40e-6])
    figure = pin_current(TIME, current, 2 * US, 1 * US, end_window=2 * US)
    assert figure.rest == pytest.approx(150e-6, rel=1e-6)
    assert figure.end == pytest.approx(20e-6, rel=1e-6)
    assert pin_current(TIME, current, 2 * US, 1 * US).end == pytest.approx(30e-6, rel=1e-6)


@pytest.mark.parametrize("first, second, largest, at", [
    (300e-6, -50e-6, 300e-6, 3),
    (-50e-6, 300e-6, 300e-6, 6),
    (-400e-6, 250e-6, -400e-6, 3),
    (250e-6, -400e-6, -400e-6, 6),
])
def test_largest_is_by_magnitude_in_either_order(first, second, largest, at):
    current = knots([0, 2, 3, 4, 6, 7, 10], [100e-6, 100e-6, first, 100e-6, second, 100e-6, 100e-6])
    figure = pin_current(TIME, current, 2 * US, 1 * US)
    assert (figure.largest, figure.largest_time) == pytest.approx((largest, at * US))
    assert figure.lowest == pytest.approx(min(first, second, 100e-6))


def test_a_current_returned_to_its_supply_shows_as_lowest():
    # the pin returns 5 uA to its supply for a while, under a rest draw of 200 uA
    current = knots([0, 2, 3, 5, 6, 10], [200e-6, 200e-6, -5e-6, -5e-6, 0.0, 0.0])
    figure = pin_current(TIME, current, 2 * US, 1 * US)
    assert figure.largest == pytest.approx(200e-6)
    assert figure.lowest == pytest.approx(-5e-6)
    assert 3 * US <= figure.lowest_time <= 5 * US


@pytest.mark.parametrize("time, current, event, window", [
    (TIME, np.full_like(TIME, 1e-6), 0.5 * US, 1 * US),
    (TIME, np.full_like(TIME, 1e-6), 9.5 * US, 1 * US),
    (TIME, np.full_like(TIME, 1e-6), 2 * US, 0.0),
    (TIME, np.where(TIME > 5 * US, np.nan, 1e-6), 2 * US, 1 * US),
    (TIME[:-1], np.full_like(TIME, 1e-6), 2 * US, 1 * US),
    (TIME[::-1], np.full_like(TIME, 1e-6), 2 * US, 1 * US),
])
def test_garbled_currents_fail(time, current, event, window):
    with pytest.raises(MeasurementError):
        pin_current(time, current, event, window)


# departure after a step

def test_signed_departure_known_answer():
    # out 1.0 V, up 4 mV at 5 us and 3 mV after 8 us
    value = knots([0, 2, 5, 8, 10], [1.0, 1.0, 1.004, 1.003, 1.003])
    departure, at = signed_departure(TIME, value, 2 * US, 6 * US)
    assert departure == pytest.approx(4e-3, rel=1e-6)
    assert at == pytest.approx(5 * US)


@pytest.mark.parametrize("first, second, departure, at", [
    (4e-3, -6e-3, -6e-3, 6),
    (-6e-3, 4e-3, -6e-3, 4),
    (6e-3, -4e-3, 6e-3, 4),
    (-4e-3, 6e-3, 6e-3, 6),
])
def test_signed_departure_by_magnitude_in_either_order(first, second, departure, at):
    value = knots([0, 2, 4, 5, 6, 10], [1.0, 1.0, 1.0 + first, 1.0, 1.0 + second, 1.0])
    found, time = signed_departure(TIME, value, 2 * US, 6 * US)
    assert found == pytest.approx(departure, rel=1e-6)
    assert time == pytest.approx(at * US)


def test_signed_departure_ignores_what_comes_after_its_span():
    value = knots([0, 2, 4, 6, 9, 10], [1.0, 1.0, 1.002, 1.0, 1.010, 1.0])
    assert signed_departure(TIME, value, 2 * US, 4 * US)[0] == pytest.approx(2e-3, rel=1e-6)


@pytest.mark.parametrize("time, value, start, span", [
    (TIME, np.ones_like(TIME), 2 * US, 9 * US),
    (TIME, np.ones_like(TIME), 0.5 * US, 2 * US),
    (TIME, np.ones_like(TIME), 2 * US, -1 * US),
    (TIME, np.where(TIME > 3 * US, np.inf, 1.0), 2 * US, 2 * US),
])
def test_garbled_steps_fail(time, value, start, span):
    with pytest.raises(MeasurementError):
        signed_departure(time, value, start, span)


# trigger_n's set states

EDGES = np.arange(11.0)


def test_two_set_states_with_interpolated_edges():
    trigger = np.array([1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 1.8, 1.2, 0.0, 0.0, 1.8])
    states = set_states(EDGES, trigger, 0.9)
    assert [t for s in states for t in (s.set_time, s.clear_time)] == pytest.approx([1.5, 3.5, 7.25, 9.5])
    assert [s.width for s in states] == pytest.approx([2.0, 2.25])


def test_idle_trace_has_no_set_state():
    assert set_states(EDGES, np.full(11, 1.8), 0.9) == []


def test_states_cut_by_the_record():
    # set at the start, clear at 1.5, set again at 8.5 and never clear
    trigger = np.array([0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 0.0, 0.0])
    states = set_states(EDGES, trigger, 0.9)
    assert len(states) == 2
    assert states[0].set_time is None and states[0].clear_time == pytest.approx(1.5)
    assert states[1].set_time == pytest.approx(8.5) and states[1].clear_time is None
    with pytest.raises(MeasurementError, match="cuts"):
        states[1].width


def test_active_high_states():
    state = np.array([0.0, 0.0, 3.3, 3.3, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    states = set_states(EDGES, state, 1.65, active_low=False)
    assert [t for s in states for t in (s.set_time, s.clear_time)] == pytest.approx([1.5, 3.5])
    # the same trace read as active low is set at both ends
    low = set_states(EDGES, state, 1.65)
    assert low[0].set_time is None and low[-1].clear_time is None


def test_a_trace_starting_on_the_level_counts_as_set():
    states = set_states(EDGES, np.array([0.9] + [1.8] * 10), 0.9)
    assert len(states) == 1 and states[0].set_time is None and states[0].clear_time == pytest.approx(0.0)


@pytest.mark.parametrize("time, values", [
    (EDGES, np.array([1.8] * 5 + [np.nan] + [1.8] * 5)),
    (EDGES[:1], np.array([1.8])),
    (EDGES[:10], np.full(11, 1.8)),
    (EDGES[::-1], np.full(11, 1.8)),
])
def test_garbled_triggers_fail(time, values):
    with pytest.raises(MeasurementError):
        set_states(time, values, 0.9)


# the post script's figures

def wave(trigger, current=-200e-6):
    time = np.linspace(0.0, 20 * US, 2001)
    return {"time": time, "v(trigger_n)": trigger(time), "v(xchannel.xtrigger.state)": np.zeros_like(time),
            "i(vdd)": np.full_like(time, current), "i(vdd_input)": np.full_like(time, current),
            "i(vlogic)": np.full_like(time, 0.0)}


@pytest.fixture
def supplies_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.8")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_pins_print_the_current_drawn(capsys):
    # a source's current is negative while the pin draws from it
    supplies.pin_figures(wave(lambda t: np.full_like(t, 1.8)), supplies.DIRECT_PINS, 2 * US, 1 * US, "case")
    printed = figures(capsys.readouterr().out)
    assert printed["vdd_rest_ua"] == pytest.approx(200.0)
    assert printed["vdd_input_largest_ua"] == pytest.approx(200.0)
    assert printed["vdd_logic_end_ua"] == pytest.approx(0.0)


def test_trigger_prints_each_set_state(capsys, supplies_env):
    trigger = lambda t: np.where((t > 4 * US) & (t < 7 * US), 0.0, 1.8)  # noqa: E731
    supplies.trigger_figures(wave(trigger), "case")
    printed = figures(capsys.readouterr().out)
    assert printed["trigger_sets"] == 1 and printed["trigger_set_at_end"] == 0
    assert printed["trigger_us_1"] == pytest.approx(3.0, abs=0.02)
    assert printed["trigger_at_us_1"] == pytest.approx(4.0, abs=0.02)


def test_a_fall_that_leaves_the_trigger_set_fails(supplies_env):
    with pytest.raises(MeasurementError, match="still set at the end"):
        supplies.trigger_figures(wave(lambda t: np.where(t > 4 * US, 0.0, 1.8)), "case", must_end_idle=True)


def test_a_run_without_a_pin_fails():
    broken = wave(lambda t: np.full_like(t, 1.8))
    del broken["i(vlogic)"]
    with pytest.raises(MeasurementError, match="no i\\(vlogic\\)"):
        supplies.pin_figures(broken, supplies.DIRECT_PINS, 2 * US, 1 * US, "case")


@pytest.mark.parametrize("value", [None, "", "3.3V", "0"])
def test_corner_supply_must_be_set(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(MeasurementError, match="SIGNOFF_VDD"):
        supplies.corner_supply()
