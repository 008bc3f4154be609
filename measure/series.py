"""Checks shared by every measurement of a sampled waveform or spectrum."""

import numpy as np

from .errors import MeasurementError


def checked_series(abscissa, values, name, what="time", dtype=float, least=10):
    """Equal 1-D arrays of `least` points or more, finite, with a strictly increasing abscissa."""
    abscissa = np.asarray(abscissa, dtype=float)
    values = np.asarray(values, dtype=dtype)
    if abscissa.ndim != 1 or abscissa.shape != values.shape or abscissa.size < least:
        raise MeasurementError(f"{name}: {what} and values must be equal 1-D arrays of {least} points or more")
    if not (np.all(np.isfinite(abscissa)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{name}: non-finite samples")
    if np.any(np.diff(abscissa) <= 0):
        raise MeasurementError(f"{name}: {what} does not increase")
    return abscissa, values
