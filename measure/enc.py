"""Equivalent noise charge of an input-referred current spectrum behind a pole-zero corrected CR-RC^4."""

import math

import numpy as np

from .errors import MeasurementError
from .series import checked_series

ELECTRON = 1.602176634e-19
ORDER = 4
PEAK = ORDER**ORDER * math.exp(-ORDER) / math.factorial(ORDER)
LOW_EDGE = 100.0


def shaper_weight(frequency, shaping):
    """|H(f)|^2 of the charge-to-output response tau/(1 + s tau)^(ORDER+1), per unit peak."""
    x = 2.0 * np.pi * np.asarray(frequency, dtype=float) * shaping
    return shaping**2 / (1.0 + x * x) ** (ORDER + 1) / PEAK**2


def _check(frequency, density, name):
    frequency, density = checked_series(frequency, density, name, "frequency")
    if np.any(density < 0):
        raise MeasurementError(f"{name}: negative power density")
    return frequency, density


def enc_electrons(frequency, current_density, shaping=1e-6, low_edge=LOW_EDGE, name="spectrum"):
    """ENC in electrons rms from S_i(f) in A^2/Hz, integrated from low_edge up."""
    frequency, current_density = _check(frequency, current_density, name)
    if frequency[0] > low_edge * 1.0001:
        raise MeasurementError(f"{name}: spectrum starts at {frequency[0]:.3g} Hz, above {low_edge:.3g} Hz")
    if frequency[-1] < 20.0 / (2.0 * np.pi * shaping):
        raise MeasurementError(f"{name}: spectrum stops at {frequency[-1]:.3g} Hz, too low for the shaper")
    keep = frequency >= low_edge
    f = frequency[keep]
    integrand = current_density[keep] * shaper_weight(f, shaping)
    return math.sqrt(np.trapezoid(integrand, f)) / ELECTRON


def enc_shares(frequency, densities, shaping=1e-6, low_edge=LOW_EDGE):
    """ENC of each named spectrum; their squares add up to the square of the whole."""
    return {key: enc_electrons(frequency, value, shaping, low_edge, name=key) for key, value in densities.items()}
