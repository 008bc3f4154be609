"""Least-squares charge gain and integral nonlinearity."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError


@dataclass
class LineFit:
    gain: float
    offset: float
    full_scale: float
    inl_pct: float
    residuals: np.ndarray


def charge_gain(charges, amplitudes, full_charge=None):
    """Fit amplitude = gain * charge + offset; full scale is the line at full_charge (default: the largest)."""
    charges = np.asarray(charges, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if charges.ndim != 1 or charges.shape != amplitudes.shape or charges.size < 3:
        raise MeasurementError("charge gain needs equal lists of three or more charges and amplitudes")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(amplitudes))):
        raise MeasurementError("charge gain: non-finite charge or amplitude")
    if np.unique(charges).size != charges.size:
        raise MeasurementError("charge gain: repeated charge")
    gain, offset = np.polyfit(charges, amplitudes, 1)
    full_charge = float(np.max(charges)) if full_charge is None else float(full_charge)
    full_scale = gain * full_charge + offset
    if full_scale <= 0:
        raise MeasurementError(f"charge gain: full scale {full_scale:.4g} is not positive")
    residuals = amplitudes - (gain * charges + offset)
    return LineFit(
        gain=float(gain),
        offset=float(offset),
        full_scale=float(full_scale),
        inl_pct=float(100.0 * np.max(np.abs(residuals)) / full_scale),
        residuals=residuals,
    )
