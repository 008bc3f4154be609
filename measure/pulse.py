"""Pulse figures of a negative-going output: baseline, height, rise, decay fit and tail error."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit

from .errors import MeasurementError
from .series import checked_series

BASELINE_WINDOW = 1e-6
FIT_START = 0.5e-6
FIT_END = 20e-6
JUDGE_END = 30e-6
FIT_STEP = 5e-9


@dataclass
class Pulse:
    baseline: float
    amplitude: float
    t_peak: float
    rise: float
    fit_amplitude: float
    decay: float
    peak_factor: float
    tail_error: float


def baseline(time, value, t_pulse, name="waveform"):
    """Time average over the microsecond before t_pulse."""
    time, value = checked_series(time, value, name)
    start = t_pulse - BASELINE_WINDOW
    if time[0] > start + 1e-12:
        raise MeasurementError(f"{name}: record starts after {start:.3g} s, no baseline window")
    grid = np.linspace(start, t_pulse, 201)
    return float(np.mean(np.interp(grid, time, value)))


def _crossing(time, height, level, start, stop):
    """First time in [start, stop] at which height rises through level."""
    index = np.nonzero((time >= start) & (time <= stop))[0]
    for k in index[1:]:
        if height[k - 1] < level <= height[k]:
            return time[k - 1] + (level - height[k - 1]) * (time[k] - time[k - 1]) / (height[k] - height[k - 1])
    raise MeasurementError(f"no rising crossing of {level:.4g}")


def _exponential(t, amplitude, decay):
    return amplitude * np.exp(-t / decay)


def measure_pulse(time, value, t_pulse, full_scale=None, name="waveform", fit_end=FIT_END, judge_end=JUDGE_END):
    """Measure one pulse that falls from its baseline after t_pulse.

    full_scale (volts) scales the tail error to percent; without it the tail error is in volts.
    """
    time, value = checked_series(time, value, name)
    base = baseline(time, value, t_pulse, name)
    height = base - value
    after = time >= t_pulse
    k_peak = np.nonzero(after)[0][np.argmax(height[after])]
    amplitude = float(height[k_peak])
    t_peak = float(time[k_peak])
    if amplitude <= 0:
        raise MeasurementError(f"{name}: no negative-going pulse after {t_pulse:.3g} s")
    needed = max(fit_end, judge_end)
    if time[-1] < t_peak + needed:
        raise MeasurementError(
            f"{name}: record ends {time[-1] - t_peak:.3g} s after the peak, {needed:.3g} s needed")
    try:
        t10 = _crossing(time, height, 0.1 * amplitude, t_pulse, t_peak)
        t90 = _crossing(time, height, 0.9 * amplitude, t_pulse, t_peak)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: leading edge: {error}") from None

    # uniform grid, so dense time steps do not weigh more in the fit
    grid = np.arange(t_peak + FIT_START, t_peak + fit_end, FIT_STEP)
    sample = np.interp(grid, time, height)
    guess_decay = 1e-6
    positive = sample > 0.05 * amplitude
    if np.count_nonzero(positive) > 10:
        slope = np.polyfit(grid[positive] - t_peak, np.log(sample[positive]), 1)[0]
        if slope < 0:
            guess_decay = -1.0 / slope
    try:
        (fit_amplitude, decay), _ = curve_fit(
            _exponential, grid - t_peak, sample, p0=(amplitude, guess_decay), maxfev=5000)
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"{name}: exponential fit failed: {error}") from None
    if not (fit_amplitude > 0 and decay > 0):
        raise MeasurementError(f"{name}: exponential fit gave A={fit_amplitude:.3g}, tau={decay:.3g}")

    judge = np.arange(t_peak + FIT_START, t_peak + judge_end, FIT_STEP)
    departure = np.max(np.abs(np.interp(judge, time, height) - _exponential(judge - t_peak, fit_amplitude, decay)))
    tail = departure if full_scale is None else 100.0 * departure / full_scale
    return Pulse(
        baseline=base,
        amplitude=amplitude,
        t_peak=t_peak,
        rise=float(t90 - t10),
        fit_amplitude=float(fit_amplitude),
        decay=float(decay),
        peak_factor=amplitude / float(fit_amplitude),
        tail_error=float(tail),
    )


def fitted_height(pulse, t, name="pulse"):
    """Height of the pulse's fitted exponential at t, on or before its peak."""
    t = float(t)
    if not np.isfinite(t) or t > pulse.t_peak:
        raise MeasurementError(f"{name}: {t!r} s is not on or before the peak at {pulse.t_peak:.4g} s")
    return float(pulse.fit_amplitude * np.exp((pulse.t_peak - t) / pulse.decay))


def settled_step(time, value, t_pulse, t_at, name="waveform"):
    """Baseline before t_pulse minus the value at t_at."""
    time, value = checked_series(time, value, name)
    t_at = float(t_at)
    if not (np.isfinite(t_at) and t_pulse < t_at <= time[-1]):
        raise MeasurementError(f"{name}: {t_at!r} s is not inside the record after the pulse")
    return baseline(time, value, t_pulse, name) - float(np.interp(t_at, time, value))
