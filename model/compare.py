"""The model against the transistors: pulse heights, the gain between two charges, the sweep's INL."""

import numpy as np

from measure import MeasurementError, baseline, charge_gain
from measure.series import checked_series

GAIN_LOW = 0.15  # pC
GAIN_HIGH = 0.45
FULL_CHARGE = 0.6
SWEEP_STEPS = 64


def pulse_height(time, value, t_pulse, name="out"):
    """Baseline over the microsecond before t_pulse minus the lowest value after it."""
    time, value = checked_series(time, value, name)
    after = time > t_pulse
    if np.count_nonzero(after) < 10:
        raise MeasurementError(f"{name}: record ends at the pulse")
    return baseline(time, value, t_pulse, name) - float(np.min(value[after]))


def gain_between(charges, heights, low=GAIN_LOW, high=GAIN_HIGH, name="gain"):
    """Least-squares slope of height against charge over the charges from low to high."""
    charges = np.asarray(charges, dtype=float)
    heights = np.asarray(heights, dtype=float)
    keep = (charges >= low - 1e-9) & (charges <= high + 1e-9)
    if np.count_nonzero(keep) < 3:
        raise MeasurementError(f"{name}: fewer than three charges between {low} and {high} pC")
    return charge_gain(charges[keep], heights[keep]).gain


def gain_error_pct(model_gain, transistor_gain):
    """|G_model / G_transistor - 1| in %."""
    if not transistor_gain > 0 or not model_gain > 0:
        raise MeasurementError(f"gain error: gains must be positive ({model_gain:.4g}, {transistor_gain:.4g})")
    return 100.0 * abs(model_gain / transistor_gain - 1)


def sweep_charges(steps=SWEEP_STEPS, full_charge=FULL_CHARGE):
    """Equal steps up to full_charge, in pC."""
    return [full_charge * k / steps for k in range(1, steps + 1)]


def read_columns(path, columns):
    """The numeric columns of a comma-separated file that the model bench writes, after its '#' heading."""
    from pathlib import Path

    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(",")
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled number in '{line}'") from None
    if len(rows) < 3:
        raise MeasurementError(f"{path}: fewer than three rows")
    return np.array(rows).T
