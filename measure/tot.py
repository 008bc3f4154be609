"""Time over threshold of the fast reset's trigger and its linearity against charge."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .linearity import charge_gain
from .series import checked_series


@dataclass
class Window:
    """The trigger's set state: its setting edge, its clearing edge and the width between them (s)."""

    set_time: float
    clear_time: float

    @property
    def width(self):
        return self.clear_time - self.set_time


@dataclass
class TotLine:
    """Least-squares line of the widths against charge, and the largest distance from it."""

    slope: float
    intercept: float
    residuals: np.ndarray
    top: float
    inl_pct: float


def _trace(time, values, name):
    return checked_series(time, values, name, least=2)


def crossings(time, values, level, name="trace"):
    """Interpolated times at which values crosses level, each with +1 (rising) or -1 (falling)."""
    time, values = _trace(time, values, name)
    above = values > level
    found = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        v0, v1 = values[k], values[k + 1]
        t = time[k] + (level - v0) * (time[k + 1] - time[k]) / (v1 - v0)
        found.append((float(t), 1 if v1 > v0 else -1))
    return found


def set_window(time, values, level, active_low=True, name="trigger"):
    """The one set state of a trigger trace, with the crossing times of level interpolated.

    The trace must start idle, set once and clear once. active_low says that the set state is the low one,
    as on trigger_n.
    """
    time, values = _trace(time, values, name)
    entering = -1 if active_low else 1
    if (values[0] < level) == active_low:
        raise MeasurementError(f"{name}: the trace starts in the set state")
    edges = crossings(time, values, level, name)
    if not edges:
        raise MeasurementError(f"{name}: the trigger never sets")
    if len(edges) == 1:
        raise MeasurementError(f"{name}: the trigger sets at {edges[0][0]:.4g} s and never clears")
    if len(edges) > 2:
        raise MeasurementError(f"{name}: the trigger changes state {len(edges)} times, set more than once")
    (t_set, d_set), (t_clear, d_clear) = edges
    if d_set != entering or d_clear != -entering:
        raise MeasurementError(f"{name}: edges in the wrong order")
    return Window(t_set, t_clear)


@dataclass
class SetState:
    """One set state of a trigger trace; set_time is None if the record starts set, clear_time None if it ends set."""

    set_time: float | None
    clear_time: float | None

    @property
    def width(self):
        if self.set_time is None or self.clear_time is None:
            raise MeasurementError("a set state that the record cuts has no width")
        return self.clear_time - self.set_time


def set_states(time, values, level, active_low=True, name="trigger"):
    """Every set state of a trigger trace in order, with the crossing times of level interpolated.

    Unlike set_window, the trace may start or end set and may set any number of times.
    """
    time, values = _trace(time, values, name)
    entering = -1 if active_low else 1
    states = []
    # a sample on the level counts as below it, as in crossings
    if (values[0] > level) != active_low:
        states.append(SetState(None, None))
    for t, direction in crossings(time, values, level, name):
        if direction == entering:
            states.append(SetState(t, None))
        else:
            states[-1].clear_time = t
    return states


def latch_set(values, level, name="trigger state"):
    """Whether a trace of the latch's state (high when set) ever rises above level."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: empty or not finite")
    return bool(np.max(values) > level)


def tot_line(charges, widths, top_charge=None):
    """Least-squares line of the widths against charge; inl_pct is the largest distance in % of the line at top_charge.

    top_charge defaults to the largest charge.
    """
    widths = np.asarray(widths, dtype=float)
    if widths.size and np.any(widths <= 0):
        raise MeasurementError("time over threshold: a width is not positive")
    line = charge_gain(charges, widths, full_charge=top_charge)
    return TotLine(line.gain, line.offset, line.residuals, line.full_scale, line.inl_pct)
