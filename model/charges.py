"""Charge trains for the model's pile-up decks: Poisson start times and one PWL current source."""

import numpy as np

from measure import MeasurementError

# the detector's trapezoid, as in bench/fixture.spice
EDGE = 2e-9
TOP = 20e-9
# Corners of zero current every 10 ns for 300 ns after each charge. ngspice shortens its step at
# every corner of a source, which holds it at 1 to 2 ns through out's peak; without them a step grows
# to tens of ns there and the peak of a lone full-scale pulse reads 1% high.
STEP_CORNERS = np.arange(30e-9, 300e-9 + 1e-12, 10e-9)
PAIRS_PER_LINE = 6


def poisson_starts(rate, count, seed, first=2e-6):
    """count start times of a Poisson train of mean rate (1/s), the first gap drawn after first.

    The gaps are one seed's standard exponential draws divided by rate, so that the trains of one
    seed at different rates are the same train stretched.
    """
    if not (np.isfinite(rate) and rate > 0) or int(count) != count or count < 1:
        raise MeasurementError(f"poisson train: rate {rate!r} and count {count!r} must be positive")
    draws = np.random.default_rng(seed).standard_exponential(int(count))
    return first + np.cumsum(draws) / rate


def charge_points(starts, charge):
    """Times and currents of the summed trapezoids of charge at starts, with the step corners.

    Overlapping pulses add. The times strictly increase and begin at 0.
    """
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0 or not np.all(np.isfinite(starts)) or np.any(starts <= 0):
        raise MeasurementError("charge train: start times must be positive and finite")
    if np.any(np.diff(starts) < 0):
        raise MeasurementError("charge train: start times out of order")
    if not (np.isfinite(charge) and charge > 0):
        raise MeasurementError(f"charge train: charge {charge!r} must be positive")
    shape = np.array([0.0, EDGE, EDGE + TOP, 2 * EDGE + TOP])
    offsets = np.concatenate([shape, STEP_CORNERS])
    # times on a 1 fs grid, so that corners of neighbouring pulses that coincide merge
    times = np.unique(np.round(np.concatenate([[0.0], (starts[:, None] + offsets).ravel()]) * 1e15) / 1e15)
    level = charge / (EDGE + TOP)
    current = np.zeros_like(times)
    for start in starts:
        lo, hi = np.searchsorted(times, [start, start + shape[-1]])
        current[lo:hi + 1] += level * np.interp(times[lo:hi + 1] - start, shape, [0, 1, 1, 0], left=0, right=0)
    return times, current


def pwl_source(name, node, times, current):
    """A current source from ground into node, PWL through (times, current), on continued lines."""
    pairs = [f"{t:.15g} {i:.9g}" for t, i in zip(times, current)]
    lines = [f"{name} 0 {node} dc 0 pwl("]
    for k in range(0, len(pairs), PAIRS_PER_LINE):
        lines.append("+ " + " ".join(pairs[k:k + PAIRS_PER_LINE]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"
