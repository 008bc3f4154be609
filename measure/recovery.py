"""Recovery of a waveform to its baseline after an overload."""

import numpy as np

from .errors import MeasurementError
from .pulse import baseline
from .series import checked_series


def recovery_time(time, value, t_pulse, band, hold, name="waveform"):
    """Time from t_pulse until value is back within band of its baseline and stays there.

    The baseline is the mean over the microsecond before t_pulse. The end of recovery is the
    last return into the band, interpolated between samples, and the record must stay inside
    the band for at least hold after it.
    """
    time, value = checked_series(time, value, name)
    if not (np.isfinite(band) and band > 0 and np.isfinite(hold) and hold > 0):
        raise MeasurementError(f"{name}: band {band!r} and hold {hold!r} must be positive")
    deviation = value - baseline(time, value, t_pulse, name)

    # last sample outside the band after the pulse
    outside = np.nonzero((time > t_pulse) & (np.abs(deviation) > band))[0]
    if outside.size == 0:
        raise MeasurementError(f"{name}: never leaves the {band:.3g} band after {t_pulse:.3g} s")
    k = outside[-1]
    if k == time.size - 1:
        raise MeasurementError(f"{name}: still outside the {band:.3g} band at the end of the record")

    # return into the band between samples k and k + 1
    level = band if deviation[k] > 0 else -band
    fraction = (deviation[k] - level) / (deviation[k] - deviation[k + 1])
    back = time[k] + fraction * (time[k + 1] - time[k])
    if time[-1] - back < hold:
        raise MeasurementError(
            f"{name}: back at {back:.4g} s, but the record ends {time[-1] - back:.3g} s later, {hold:.3g} s needed")
    return float(back - t_pulse)


def largest_departure(time, value, t_pulse, after, name="waveform"):
    """Largest distance of value from its baseline, from after seconds past t_pulse to the end of the record."""
    time, value = checked_series(time, value, name)
    deviation = np.abs(value - baseline(time, value, t_pulse, name))
    keep = time >= t_pulse + after
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"{name}: record ends before {t_pulse + after:.3g} s")
    return float(np.max(deviation[keep]))


def joined(early, late, name="waveform"):
    """One record of (time, value) pairs: early up to its end, then late.

    Both records must start together, and late must run past early's end.
    """
    early_time, early_value = checked_series(*early, f"{name}, early record")
    late_time, late_value = checked_series(*late, f"{name}, late record")
    if abs(early_time[0] - late_time[0]) > 1e-15 or late_time[-1] <= early_time[-1]:
        raise MeasurementError(f"{name}: the early record does not lie at the start of the late one")
    keep = late_time > early_time[-1]
    return np.concatenate([early_time, late_time[keep]]), np.concatenate([early_value, late_value[keep]])
