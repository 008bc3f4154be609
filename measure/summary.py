"""Figures that pick a worst case over several runs."""

import numpy as np

from .errors import MeasurementError


def worst(values, name):
    """Largest of several figures, refusing an empty or non-finite list."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasurementError(f"{name}: no values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: non-finite value")
    return float(np.max(values))


def gain_shift_pct(reference, shifted):
    """Largest |A(leak)/A(0) - 1| in percent; both map a charge to its amplitude."""
    if not reference or set(shifted) - set(reference) or not shifted:
        raise MeasurementError("gain shift: each shifted charge needs an amplitude without leakage")
    ratios = []
    for charge, amplitudes in shifted.items():
        base = reference[charge]
        if not base > 0:
            raise MeasurementError(f"gain shift: amplitude {base!r} at charge {charge!r} is not positive")
        ratios.extend(abs(a / base - 1.0) for a in np.atleast_1d(amplitudes))
    return 100.0 * worst(ratios, "gain shift")


def scaled_ratio_error_pct(load_change, reset_change, scale):
    """Change of the scaled branch's current over scale times the reset branch's, less one, in percent."""
    try:
        values = np.array([load_change, reset_change, scale], dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("scaled ratio: current changes and scale must be numbers") from None
    if not np.all(np.isfinite(values)):
        raise MeasurementError("scaled ratio: non-finite current change or scale")
    if reset_change == 0 or not scale > 0:
        raise MeasurementError("scaled ratio: the reset branch's change must be non-zero and the scale positive")
    return 100.0 * (load_change / (scale * reset_change) - 1.0)
