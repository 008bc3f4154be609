"""Loop gain by Tian's double injection, and phase margin."""

import numpy as np

from .errors import MeasurementError
from .series import checked_series


def tian_loop_gain(v1, i1, v2, i2):
    """Return ratio T from the node voltage v and probe current i of two AC runs.

    Run 1 drives the series probe source (1 V), run 2 the shunt probe current (1 A) into the
    node on the probe's plus side; i is the current that flows out of that node into the probe.
    T is positive at low frequency for negative feedback.
    """
    v1, i1, v2, i2 = (np.asarray(a, dtype=complex) for a in (v1, i1, v2, i2))
    x = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    return x / (1.0 - x)


def phase_margin(frequency, gain, name="loop"):
    """Worst of 180 + phase(T) over every downward crossing of |T| = 1, with its frequency."""
    frequency, gain = checked_series(np.real(frequency), gain, name, "frequency", complex)
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # a negative-feedback loop starts near 0 degrees, a positive-feedback one near -180
    phase -= 360.0 * np.floor((phase[0] + 225.0) / 360.0)
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise MeasurementError(f"{name}: |T| never falls through 1")
    margins = []
    for k in crossings:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        f = 10 ** (np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k])))
        p = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append((180.0 + p, f))
    return min(margins)
