"""Figures read back from finished bench runs, and their spread over samples."""

import math
import re
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figures_of(text, name="log"):
    """Every 'name = number' line of a log, as name -> list of values."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{name}: garbled figure line: {line.strip()}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name}: non-finite figure: {line.strip()}")
        figures.setdefault(match.group(1), []).append(value)
    return figures


def one_figure(figures, key, name="run"):
    values = figures.get(key)
    if not values:
        raise MeasurementError(f"{name}: no {key}")
    if len(values) != 1:
        raise MeasurementError(f"{name}: {key} printed {len(values)} times")
    return values[0]


@dataclass
class Spread:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float


def spread(values, name="figure"):
    """Mean, sample standard deviation and extremes of two or more finite values."""
    try:
        values = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: values are not numbers") from None
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"{name}: a spread needs two or more values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: non-finite value")
    return Spread(int(values.size), float(np.mean(values)), float(np.std(values, ddof=1)),
                  float(np.min(values)), float(np.max(values)))


def farthest(values, centre, name="figure"):
    """The value farthest from centre, for a figure held within limits on both sides."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: no values or a non-finite one")
    return float(values[np.argmax(np.abs(values - centre))])
