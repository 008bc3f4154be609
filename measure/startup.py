"""Settling after power-up."""

import numpy as np

from .errors import MeasurementError
from .series import checked_series

FINAL_WINDOW = 5e-3


def settle_time(time, value, tolerance, final_window=FINAL_WINDOW, name="waveform"):
    """Last time at which value differs from its mean over the final window by more than tolerance."""
    time, value = checked_series(time, value, name)
    if time[-1] - time[0] < 2 * final_window:
        raise MeasurementError(f"{name}: record of {time[-1] - time[0]:.3g} s is shorter than twice the final window")
    grid = np.linspace(time[-1] - final_window, time[-1], 1001)
    final = np.mean(np.interp(grid, time, value))
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    return float(time[min(outside[-1] + 1, time.size - 1)])
