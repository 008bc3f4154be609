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
