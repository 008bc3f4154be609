"""Pulses of either sign: height from the baseline, step overshoot, and the worst gain mismatch."""

import numpy as np

from .errors import MeasurementError
from .pulse import baseline
from .series import checked_series


def _sign(sign, name):
    if sign not in (1, -1):
        raise MeasurementError(f"{name}: sign must be +1 or -1, not {sign!r}")
    return sign


def signed_height(time, value, t_pulse, sign, name="waveform", t_end=None):
    """Height of a pulse after t_pulse in the direction sign (+1 up, -1 down), from the baseline.

    The baseline is the mean over the microsecond before t_pulse. Returns the height and its time;
    a pulse that never leaves the baseline in that direction is an error.
    """
    sign = _sign(sign, name)
    time, value = checked_series(time, value, name)
    base = baseline(time, value, t_pulse, name)
    stop = time[-1] if t_end is None else float(t_end)
    window = np.nonzero((time >= t_pulse) & (time <= stop))[0]
    if window.size < 2:
        raise MeasurementError(f"{name}: no samples between {t_pulse:.4g} and {stop:.4g} s")
    excursion = sign * (value[window] - base)
    k = window[np.argmax(excursion)]
    height = float(sign * (value[k] - base))
    if not height > 0:
        raise MeasurementError(f"{name}: no pulse going {'up' if sign > 0 else 'down'} after {t_pulse:.4g} s")
    return height, float(time[k])


def step_overshoot(time, value, t_pulse, t_settled, sign, name="waveform"):
    """Overshoot of a step in the direction sign past its value at t_settled, in % of the step.

    Returns the overshoot and the extreme value reached between t_pulse and t_settled (the highest
    point for sign +1, the lowest for -1). A step that ends on the wrong side of the baseline is an
    error.
    """
    sign = _sign(sign, name)
    time, value = checked_series(time, value, name)
    t_settled = float(t_settled)
    if not (np.isfinite(t_settled) and t_pulse < t_settled <= time[-1]):
        raise MeasurementError(f"{name}: {t_settled!r} s is not inside the record after the pulse")
    base = baseline(time, value, t_pulse, name)
    step = sign * (float(np.interp(t_settled, time, value)) - base)
    if not step > 0:
        raise MeasurementError(f"{name}: the step at {t_settled:.4g} s does not go {'up' if sign > 0 else 'down'}")
    height, t_extreme = signed_height(time, value, t_pulse, sign, name, t_end=t_settled)
    extreme = base + sign * height
    return 100.0 * (height / step - 1.0), extreme


def gain_mismatch_pct(gains, reference, name="gain"):
    """Largest |gain / reference - 1| in %, over a mapping of gains; returns it and the key of the worst."""
    if not gains:
        raise MeasurementError(f"{name}: no gains to compare")
    reference = float(reference)
    if not (np.isfinite(reference) and reference > 0):
        raise MeasurementError(f"{name}: reference gain {reference!r} is not positive")
    worst_key, worst_value = None, -1.0
    for key, gain in gains.items():
        gain = float(gain)
        if not (np.isfinite(gain) and gain > 0):
            raise MeasurementError(f"{name}: gain {gain!r} at {key} is not positive")
        mismatch = 100.0 * abs(gain / reference - 1.0)
        if mismatch > worst_value:
            worst_key, worst_value = key, mismatch
    return worst_value, worst_key
