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


def supply_enc_per_density(frequency, supply_gain, transimpedance, shaping=1e-6, low_edge=LOW_EDGE, name="supply"):
    """ENC in electrons rms that 1 nV/rtHz of white noise on a supply adds.

    supply_gain is out per volt on the supply (V/V, complex or magnitude), transimpedance out per
    ampere into in (V/A), both on the frequencies given. The supply's noise is referred to in as a
    current of 1 nV/rtHz times |supply_gain| / |transimpedance|.
    """
    frequency, gain = checked_series(frequency, np.abs(np.asarray(supply_gain)), name, "frequency")
    _, impedance = checked_series(frequency, np.abs(np.asarray(transimpedance)), f"{name} transimpedance", "frequency")
    if np.any(impedance <= 0):
        raise MeasurementError(f"{name}: transimpedance is not positive everywhere")
    current = 1e-9 * gain / impedance
    return enc_electrons(frequency, current**2, shaping, low_edge, name)


def shot_noise_ratio(frequency, density, current, shaping=1e-6, low_edge=LOW_EDGE, name="unit"):
    """A device's current noise over the shot noise 2qI of its current, both weighted as in the ENC."""
    current = float(current)
    if not (math.isfinite(current) and current > 0):
        raise MeasurementError(f"{name}: current {current!r} is not positive")
    frequency, density = _check(frequency, density, name)
    shot = np.full_like(density, 2.0 * ELECTRON * current)
    return (enc_electrons(frequency, density, shaping, low_edge, name) /
            enc_electrons(frequency, shot, shaping, low_edge, name)) ** 2


def full_shot_enc(enc, shares, ratios):
    """ENC with each named share raised from its ratio of shot noise to the full 2qI."""
    total = float(enc) ** 2
    for key, share in shares.items():
        if key not in ratios:
            raise MeasurementError(f"full shot noise: no shot-noise ratio for {key}")
        ratio = float(ratios[key])
        if not (math.isfinite(ratio) and ratio > 0 and math.isfinite(share) and share >= 0):
            raise MeasurementError(f"full shot noise: share {share!r} or ratio {ratio!r} of {key} is not usable")
        total += (1.0 / ratio - 1.0) * float(share) ** 2
    if not (math.isfinite(total) and total >= 0):
        raise MeasurementError("full shot noise: ENC squared is not a positive number")
    return math.sqrt(total)


def enc_sweep(frequency, density, shapings, low_edge=LOW_EDGE, name="spectrum"):
    """ENC in electrons rms of one spectrum at each shaping time."""
    shapings = np.asarray(shapings, dtype=float)
    if shapings.ndim != 1 or shapings.size == 0 or not np.all(np.isfinite(shapings) & (shapings > 0)):
        raise MeasurementError(f"{name}: shaping times must be a list of positive numbers")
    return np.array([enc_electrons(frequency, density, s, low_edge, name) for s in shapings])


def least_enc(shapings, enc, name="ENC"):
    """Least ENC over a sweep of shaping times, and its shaping time.

    A parabola in log shaping time through the least sample and its two neighbours refines both.
    """
    shapings, enc = checked_series(shapings, enc, name, "shaping time")
    if np.any(shapings <= 0) or np.any(enc <= 0):
        raise MeasurementError(f"{name}: shaping times and ENC must be positive")
    k = int(np.argmin(enc))
    if k == 0 or k == enc.size - 1:
        raise MeasurementError(f"{name}: least ENC at the edge of the sweep, {shapings[k]:.3g} s")

    # vertex of the parabola through three points
    x = np.log(shapings[k - 1:k + 2])
    a, b, c = np.polyfit(x, enc[k - 1:k + 2], 2)
    if not a > 0:
        raise MeasurementError(f"{name}: no minimum round {shapings[k]:.3g} s")
    vertex = -b / (2 * a)
    return float(np.exp(vertex)), float(c - b * b / (4 * a))
