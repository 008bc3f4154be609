"""Supply steps read as input charge, and supply pins' currents around a supply event."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .pulse import baseline
from .series import checked_series


def signed_departure(time, value, t_step, window, name="waveform"):
    """Departure of value from its baseline where it is largest within window after t_step, with its sign.

    The baseline is the mean over the microsecond before t_step. Returns the departure and its time.
    """
    time, value = checked_series(time, value, name)
    if not (np.isfinite(window) and window > 0):
        raise MeasurementError(f"{name}: window {window!r} must be positive")
    if time[-1] < t_step + window:
        raise MeasurementError(f"{name}: record ends at {time[-1]:.4g} s, before {t_step + window:.4g} s")
    deviation = value - baseline(time, value, t_step, name)
    keep = np.nonzero((time >= t_step) & (time <= t_step + window))[0]
    if keep.size < 2:
        raise MeasurementError(f"{name}: no samples in the window after {t_step:.4g} s")
    k = keep[np.argmax(np.abs(deviation[keep]))]
    return float(deviation[k]), float(time[k])


def input_charge_per_mv(departure, gain, step):
    """Equivalent input charge in fC per mV of supply step.

    departure is out's signed departure (V), gain the charge gain (V/pC, positive: a positive
    charge moves out down by gain times the charge), step the supply's signed step (V). The result
    is positive when the step moves out as a positive charge does.
    """
    departure, gain, step = float(departure), float(gain), float(step)
    if not (np.isfinite(gain) and gain > 0):
        raise MeasurementError(f"charge gain {gain!r} V/pC is not positive")
    if not (np.isfinite(step) and step != 0):
        raise MeasurementError(f"supply step {step!r} V is zero or not finite")
    if not np.isfinite(departure):
        raise MeasurementError(f"departure {departure!r} V is not finite")
    charge_fc = -1e3 * departure / gain
    return charge_fc / (1e3 * step)


def settling_time(time, value, t_step, band, tail, name="waveform"):
    """Time from t_step until value stays within band of its final level, and that level's shift from the baseline.

    The final level is the mean over the last tail seconds of the record, which must lie inside the band.
    The baseline is the mean over the microsecond before t_step.
    """
    time, value = checked_series(time, value, name)
    if not (np.isfinite(band) and band > 0 and np.isfinite(tail) and tail > 0):
        raise MeasurementError(f"{name}: band {band!r} and tail {tail!r} must be positive")
    last = time >= time[-1] - tail
    if time[-1] - tail <= t_step or np.count_nonzero(last) < 2:
        raise MeasurementError(f"{name}: the record has no {tail:.3g} s of tail after {t_step:.4g} s")
    grid = np.linspace(time[-1] - tail, time[-1], 201)
    final = float(np.mean(np.interp(grid, time, value)))
    deviation = value - final
    if np.any(np.abs(deviation[last]) > band):
        raise MeasurementError(f"{name}: still moving by more than {band:.3g} in the last {tail:.3g} s")
    outside = np.nonzero((time > t_step) & (np.abs(deviation) > band))[0]
    shift = final - baseline(time, value, t_step, name)
    if outside.size == 0:
        return 0.0, shift
    k = outside[-1]
    level = band if deviation[k] > 0 else -band
    fraction = (deviation[k] - level) / (deviation[k] - deviation[k + 1])
    back = time[k] + fraction * (time[k + 1] - time[k])
    return float(back - t_step), shift


@dataclass
class PinCurrent:
    """A pin's current: mean at rest, the largest sample by magnitude with its sign, the lowest, mean at the end."""

    rest: float
    largest: float
    largest_time: float
    lowest: float
    lowest_time: float
    end: float


def _mean(time, value, start, stop):
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, value)))


def pin_current(time, current, event, window, end_window=None, name="pin current"):
    """Mean current over the window before event, the largest and lowest samples of the record, and the mean at its end.

    The end is the last end_window of the record, window unless given. The largest keeps its sign, and
    the lowest sample is given too, so that a pin that returns current to its supply shows as negative even
    where that is not its largest. Of equal samples the first wins.
    """
    time, current = checked_series(time, current, name)
    end_window = window if end_window is None else end_window
    for length in (window, end_window):
        if not (np.isfinite(length) and length > 0):
            raise MeasurementError(f"{name}: window {length!r} must be positive")
    if time[0] > event - window + 1e-15:
        raise MeasurementError(f"{name}: record starts at {time[0]:.4g} s, after the rest window before {event:.4g} s")
    if time[-1] - end_window < event:
        raise MeasurementError(f"{name}: record ends at {time[-1]:.4g} s, within {end_window:.3g} s of the event")
    k = int(np.argmax(np.abs(current)))
    low = int(np.argmin(current))
    return PinCurrent(
        rest=_mean(time, current, event - window, event),
        largest=float(current[k]),
        largest_time=float(time[k]),
        lowest=float(current[low]),
        lowest_time=float(time[low]),
        end=_mean(time, current, time[-1] - end_window, time[-1]),
    )


def shaped_departure(time, value, t_step, window, shaping=1e-6, order=4, sample=2e-9, name="waveform"):
    """Largest output, with its sign, of a CR-RC^order shaper fed with value's departure from its baseline.

    The shaper is s tau / (1 + s tau)^(order + 1), whose peak for a unit step is order^order e^-order /
    order!. The departure is taken as zero before t_step and resampled every sample seconds up to
    t_step + window. Returns the extreme and its time.
    """
    from scipy import signal

    time, value = checked_series(time, value, name)
    for what, number in (("window", window), ("shaping", shaping), ("sample", sample)):
        if not (np.isfinite(number) and number > 0):
            raise MeasurementError(f"{name}: {what} {number!r} must be positive")
    if time[-1] < t_step + window:
        raise MeasurementError(f"{name}: record ends at {time[-1]:.4g} s, before {t_step + window:.4g} s")
    base = baseline(time, value, t_step, name)
    grid = np.arange(t_step, t_step + window, sample)
    departure = np.interp(grid, time, value) - base
    shaper = signal.lti([shaping, 0.0], np.poly1d([shaping, 1.0]) ** (order + 1))
    _, shaped, _ = signal.lsim(shaper, departure, grid - t_step)
    k = int(np.argmax(np.abs(shaped)))
    return float(shaped[k]), float(grid[k])
