import numpy as np
import pytest

from measure import MeasurementError, baseline, fitted_height, measure_pulse, settled_step

T_PULSE = 2e-6
RAMP = 100e-9
DECAY = 1e-6
LEVEL = 1.5


def ramp_pulse(amplitude=0.3, pedestal=0.0, end=40e-6, step=2e-9):
    """Linear 100 ns fall of the given height, then a 1 us exponential return, plus an optional pedestal."""
    time = np.arange(0.0, end, step)
    height = np.zeros_like(time)
    rising = (time >= T_PULSE) & (time < T_PULSE + RAMP)
    height[rising] = amplitude * (time[rising] - T_PULSE) / RAMP
    after = time >= T_PULSE + RAMP
    height[after] = amplitude * np.exp(-(time[after] - T_PULSE - RAMP) / DECAY) + pedestal
    return time, LEVEL - height


def test_ramp_pulse_known_figures():
    time, value = ramp_pulse(0.3)
    pulse = measure_pulse(time, value, T_PULSE, full_scale=0.6)
    assert pulse.baseline == pytest.approx(LEVEL, abs=1e-9)
    assert pulse.amplitude == pytest.approx(0.3, rel=1e-3)
    assert pulse.rise == pytest.approx(0.8 * RAMP, rel=0.02)
    assert pulse.decay == pytest.approx(DECAY, rel=1e-3)
    assert pulse.peak_factor == pytest.approx(1.0, abs=2e-3)
    assert pulse.tail_error < 0.01


def test_amplitude_scales_with_height():
    small = measure_pulse(*ramp_pulse(0.1), T_PULSE)
    large = measure_pulse(*ramp_pulse(0.2), T_PULSE)
    assert large.amplitude / small.amplitude == pytest.approx(2.0, rel=1e-3)
    assert large.rise == pytest.approx(small.rise, rel=0.02)


def test_pedestal_shows_as_tail_error():
    # 1 mV left behind the pulse, as a missing pole-zero cancellation leaves it
    time, value = ramp_pulse(0.5, pedestal=1e-3)
    pulse = measure_pulse(time, value, T_PULSE, full_scale=0.55)
    assert pulse.tail_error == pytest.approx(100 * 1e-3 / 0.55, rel=0.25)


def test_rise_time_is_on_the_leading_edge():
    time, value = ramp_pulse(0.3)
    slow = value.copy()
    edge = (time >= T_PULSE) & (time < T_PULSE + 2 * RAMP)
    slow[edge] = LEVEL - 0.3 * np.clip((time[edge] - T_PULSE) / (2 * RAMP), 0, 1)
    assert measure_pulse(time, slow, T_PULSE).rise > measure_pulse(time, value, T_PULSE).rise * 1.5


def test_positive_pulse_is_refused():
    time, value = ramp_pulse(0.3)
    with pytest.raises(MeasurementError, match="negative-going"):
        measure_pulse(time, 2 * LEVEL - value, T_PULSE)


def test_short_record_is_refused():
    time, value = ramp_pulse(0.3, end=20e-6)
    with pytest.raises(MeasurementError, match="record ends"):
        measure_pulse(time, value, T_PULSE)


def test_no_baseline_window_is_refused():
    time, value = ramp_pulse(0.3)
    keep = time > 1.5e-6
    with pytest.raises(MeasurementError, match="baseline"):
        baseline(time[keep], value[keep], T_PULSE)


def test_garbled_samples_are_refused():
    time, value = ramp_pulse(0.3)
    value[500] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        measure_pulse(time, value, T_PULSE)
    time, value = ramp_pulse(0.3)
    with pytest.raises(MeasurementError, match="increase"):
        measure_pulse(time[::-1], value, T_PULSE)


def test_fit_extrapolates_back_to_the_charge():
    # the exponential starts at the end of the 100 ns ramp, so at the ramp's start it reads A e^0.1
    pulse = measure_pulse(*ramp_pulse(0.3), T_PULSE)
    assert fitted_height(pulse, T_PULSE) == pytest.approx(0.3 * np.exp(RAMP / DECAY), rel=2e-3)
    assert fitted_height(pulse, pulse.t_peak) == pytest.approx(pulse.fit_amplitude, rel=1e-12)
    double = measure_pulse(*ramp_pulse(0.6), T_PULSE)
    assert fitted_height(double, T_PULSE) / fitted_height(pulse, T_PULSE) == pytest.approx(2.0, rel=1e-3)


def test_fit_is_not_read_after_the_peak():
    pulse = measure_pulse(*ramp_pulse(0.3), T_PULSE)
    with pytest.raises(MeasurementError, match="before the peak"):
        fitted_height(pulse, pulse.t_peak + 1e-6)
    with pytest.raises(MeasurementError, match="before the peak"):
        fitted_height(pulse, float("nan"))


def test_settled_step_known_answer_and_sign():
    time, value = ramp_pulse(0.3)
    at = T_PULSE + RAMP + 0.5e-6
    assert settled_step(time, value, T_PULSE, at) == pytest.approx(0.3 * np.exp(-0.5), rel=1e-3)
    assert settled_step(*ramp_pulse(0.6), T_PULSE, at) == pytest.approx(0.6 * np.exp(-0.5), rel=1e-3)
    # a rising step reads negative
    assert settled_step(time, 2 * LEVEL - value, T_PULSE, at) == pytest.approx(-0.3 * np.exp(-0.5), rel=1e-3)


def test_settled_step_refuses_bad_input():
    time, value = ramp_pulse(0.3)
    with pytest.raises(MeasurementError, match="inside the record"):
        settled_step(time, value, T_PULSE, time[-1] + 1e-6)
    with pytest.raises(MeasurementError, match="inside the record"):
        settled_step(time, value, T_PULSE, T_PULSE - 1e-7)
    value[100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        settled_step(time, value, T_PULSE, T_PULSE + 1e-6)
