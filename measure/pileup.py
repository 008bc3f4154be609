"""Pile-up: the height of a pulse that follows others, the judged pulses of a train, losses and ceilings.

A pulse loses charge when its height falls short of a lone pulse's of the same charge and leakage
by more than LOSS_LIMIT_PCT of full scale. Full scale is a lone 0.6 pC pulse's height at that leakage.
The limit is the INL limit, so a shortfall below it stays within what the channel's linearity allows.
"""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .pulse import BASELINE_WINDOW, baseline
from .series import checked_series

LOSS_LIMIT_PCT = 0.2
# out peaks within 0.2 us of the charge, so its lowest point in the next microsecond is the peak
PEAK_WINDOW = 1e-6
# out decays with about 1 us, so 10 us after a pulse its tail is below 0.01% of full scale
QUIET = 10e-6


def height_after(time, value, t_pulse, window=PEAK_WINDOW, name="out"):
    """Baseline over the microsecond before t_pulse minus the lowest value from t_pulse to t_pulse + window.

    The lowest value must lie inside the window, not at its end, or the peak was not reached.
    """
    time, value = checked_series(time, value, name)
    if not (np.isfinite(window) and window > 0):
        raise MeasurementError(f"{name}: window {window!r} must be positive")
    if time[-1] < t_pulse + window:
        raise MeasurementError(f"{name}: record ends before {t_pulse + window:.6g} s, the end of the peak window")
    inside = np.nonzero((time > t_pulse) & (time <= t_pulse + window))[0]
    if inside.size < 3:
        raise MeasurementError(f"{name}: fewer than three samples in the peak window after {t_pulse:.6g} s")
    lowest = inside[np.argmin(value[inside])]
    if lowest == inside[-1]:
        raise MeasurementError(f"{name}: still falling at the end of the peak window after {t_pulse:.6g} s")
    return baseline(time, value, t_pulse, name) - float(value[lowest])


def _starts(starts, name):
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0:
        raise MeasurementError(f"{name}: no pulse start times")
    if not np.all(np.isfinite(starts)):
        raise MeasurementError(f"{name}: non-finite start time")
    if np.any(np.diff(starts) < 0):
        raise MeasurementError(f"{name}: start times out of order")
    return starts


def judged_pulses(starts, quiet=QUIET, window=PEAK_WINDOW, name="train"):
    """Indices of the pulses that come at least quiet after the one before and window before the next.

    The first pulse has none before it. A pulse with the next one inside its peak window is left out,
    because its lowest point there would not be its own peak.
    """
    starts = _starts(starts, name)
    before = np.diff(starts, prepend=-np.inf)
    after = np.diff(starts, append=np.inf)
    return np.nonzero((before >= quiet) & (after >= window))[0]


def train_heights(time, value, starts, quiet=QUIET, window=PEAK_WINDOW, name="out"):
    """Indices and heights of the judged pulses of a train."""
    time, value = checked_series(time, value, name)
    judged = judged_pulses(starts, quiet, window, name)
    if judged.size == 0:
        raise MeasurementError(f"{name}: no pulse of the train comes {quiet:.3g} s after the one before")
    starts = np.asarray(starts, dtype=float)
    heights = []
    for k in judged:
        # each pulse on its own stretch of the record, from ten samples before its baseline window
        lo = max(0, int(np.searchsorted(time, starts[k] - BASELINE_WINDOW)) - 10)
        hi = int(np.searchsorted(time, starts[k] + window, side="right")) + 1
        heights.append(height_after(time[lo:hi], value[lo:hi], starts[k], window, f"{name}, pulse {k}"))
    return judged, np.array(heights)


def loss_pct(height, lone, full_scale):
    """(lone - height) in percent of full_scale; positive when the pulse falls short."""
    try:
        height = np.asarray(height, dtype=float)
        lone, full_scale = float(lone), float(full_scale)
    except (TypeError, ValueError):
        raise MeasurementError("loss: heights must be numbers") from None
    if not (np.isfinite(lone) and lone > 0 and np.isfinite(full_scale) and full_scale > 0):
        raise MeasurementError(f"loss: lone height {lone!r} and full scale {full_scale!r} must be positive")
    if not np.all(np.isfinite(height)):
        raise MeasurementError("loss: non-finite height")
    return 100.0 * (lone - height) / full_scale


def loses_charge(losses, limit=LOSS_LIMIT_PCT):
    """Whether each loss (in % of full scale) is beyond the limit."""
    losses = np.asarray(losses, dtype=float)
    if not np.all(np.isfinite(losses)):
        raise MeasurementError("loss: non-finite loss")
    return losses > limit


def loss_fraction(losses, limit=LOSS_LIMIT_PCT, name="train"):
    """Fraction of the judged pulses that lose charge."""
    losses = np.atleast_1d(np.asarray(losses, dtype=float))
    if losses.size == 0:
        raise MeasurementError(f"{name}: no judged pulse")
    return float(np.mean(loses_charge(losses, limit)))


def _grid(points, values, name, what):
    try:
        points = np.asarray(points, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: {what} and values must be numbers") from None
    if points.ndim != 1 or points.shape != values.shape or points.size == 0:
        raise MeasurementError(f"{name}: {what} and values must be equal 1-D lists, not empty")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(values)) and np.all(points > 0)):
        raise MeasurementError(f"{name}: {what} must be positive and values finite")
    order = np.argsort(points)
    points, values = points[order], values[order]
    if np.any(np.diff(points) == 0):
        raise MeasurementError(f"{name}: a {what[:-1]} appears twice")
    return points, values


@dataclass
class Onset:
    """Largest spacing at which the second pulse loses charge, and the next larger spacing of the grid.

    spacing is None when no spacing of the grid loses charge, larger when the largest one does.
    crossing is where the loss passes the limit, interpolated in log spacing between the two.
    """
    spacing: float | None
    larger: float | None
    crossing: float | None


def onset_spacing(spacings, losses, limit=LOSS_LIMIT_PCT, name="pair"):
    """Onset of pile-up loss over a grid of spacings, losses in % of full scale."""
    spacings, losses = _grid(spacings, losses, name, "spacings")
    losing = np.nonzero(loses_charge(losses, limit))[0]
    if losing.size == 0:
        return Onset(None, None, None)
    k = losing[-1]
    if k == spacings.size - 1:
        return Onset(float(spacings[k]), None, None)
    # the loss passes the limit between k and k + 1
    fraction = (losses[k] - limit) / (losses[k] - losses[k + 1])
    crossing = float(np.exp(np.log(spacings[k]) + fraction * np.log(spacings[k + 1] / spacings[k])))
    return Onset(float(spacings[k]), float(spacings[k + 1]), crossing)


@dataclass
class Ceiling:
    """Highest rate of the grid below every rate at which a judged pulse loses charge.

    rate is None when the lowest rate already loses; losing is the lowest rate that loses, None if none does.
    """
    rate: float | None
    losing: float | None


def rate_ceiling(rates, fractions, name="trains"):
    """Mean-rate ceiling over a grid of rates, from the fraction of judged pulses that lose charge at each.

    A rate above the lowest losing one does not count even when none of its pulses lose,
    because a train that happens to lose nothing there is luck of the draw.
    """
    rates, fractions = _grid(rates, fractions, name, "rates")
    if np.any(fractions < 0) or np.any(fractions > 1):
        raise MeasurementError(f"{name}: a loss fraction lies outside 0 to 1")
    losing = np.nonzero(fractions > 0)[0]
    if losing.size == 0:
        return Ceiling(float(rates[-1]), None)
    k = losing[0]
    return Ceiling(float(rates[k - 1]) if k > 0 else None, float(rates[k]))
