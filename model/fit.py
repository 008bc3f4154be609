"""Fits that turn block simulations into the model's parameters."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit, least_squares

from measure import MeasurementError
from measure.series import checked_series

BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


@dataclass
class PairFit:
    """Current = offset_current + amplitude * tanh((v - offset_voltage) / (2 * slope * U_T))."""

    amplitude: float
    offset_current: float
    offset_voltage: float
    slope: float


def _tanh_pair(v, amplitude, offset_current, offset_voltage, half_width):
    return offset_current + amplitude * np.tanh((v - offset_voltage) / half_width)


def fit_pair(voltage, current, temp_c, name="pair"):
    """Fit a differential pair's output current against its differential input voltage.

    The pair must be driven past both of its limits, so that the amplitude is seen.
    """
    voltage, current = checked_series(voltage, current, name, what="voltage")
    high, low = float(np.max(current)), float(np.min(current))
    amplitude = (high - low) / 2
    if not amplitude > 0:
        raise MeasurementError(f"{name}: the current does not move")
    centre = (high + low) / 2
    slope = np.gradient(current, voltage)
    # at both ends of the sweep the pair must be steered fully, its slope under 5% of the steepest
    if max(abs(slope[0]), abs(slope[-1])) > 0.05 * np.max(np.abs(slope)):
        raise MeasurementError(f"{name}: the sweep does not reach both limits of the pair")
    k = int(np.argmax(np.abs(slope)))
    guess = [amplitude * np.sign(slope[k]), centre, voltage[k], amplitude / abs(slope[k])]
    try:
        values, _ = curve_fit(_tanh_pair, voltage, current, p0=guess, maxfev=20000)
    except RuntimeError as error:
        raise MeasurementError(f"{name}: tanh fit failed: {error}") from None
    amplitude, offset_current, offset_voltage, half_width = (float(v) for v in values)
    residual = current - _tanh_pair(voltage, *values)
    if np.max(np.abs(residual)) > 0.05 * abs(amplitude):
        raise MeasurementError(f"{name}: not a tanh, worst residual {np.max(np.abs(residual)):.3g} A")
    if half_width < 0:
        amplitude, half_width = -amplitude, -half_width
    return PairFit(amplitude, offset_current, offset_voltage, half_width / (2 * thermal_voltage(temp_c)))


def capacitance(frequency, current, name="node"):
    """Capacitance from the AC current into a node driven with 1 V: Im(I) / (2 pi f)."""
    frequency = float(np.real(frequency))
    if not frequency > 0:
        raise MeasurementError(f"{name}: no frequency")
    return float(np.imag(current)) / (2 * np.pi * frequency)


def two_pole_fit(frequency, transfer, top=100e6, name="transfer"):
    """Fit transfer = dc / ((1 + j f / pole1) (1 + j f / pole2)) up to top, pole1 <= pole2."""
    frequency = np.real(np.asarray(frequency))
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.size != transfer.size or frequency.size < 10:
        raise MeasurementError(f"{name}: too few points")
    keep = frequency <= top
    f, h = frequency[keep], transfer[keep]
    dc = float(np.real(h[0]))
    if dc == 0:
        raise MeasurementError(f"{name}: no low-frequency value")
    # first guess from the -45 degree point
    phase = np.unwrap(np.angle(h / dc))
    below = np.nonzero(phase < -np.pi / 4)[0]
    if below.size == 0:
        raise MeasurementError(f"{name}: phase never reaches -45 degrees below {top:.3g} Hz")
    start = f[below[0]]

    def residual(p):
        model = p[0] / ((1 + 1j * f / 10 ** p[1]) * (1 + 1j * f / 10 ** p[2]))
        error = (model - h) / np.abs(h)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, [dc, np.log10(start), np.log10(start) + 1])
    if not result.success:
        raise MeasurementError(f"{name}: pole fit failed")
    poles = sorted([10 ** result.x[1], 10 ** result.x[2]])
    worst = float(np.max(np.abs(residual(result.x))))
    if worst > 0.1:
        raise MeasurementError(f"{name}: two poles do not describe it, worst error {100 * worst:.1f}%")
    return float(result.x[0]), poles[0], poles[1]


@dataclass
class InputDeviceFit:
    """Drain current = specific * ln(1 + exp((pinch - step) / (2 * slope * U_T)))^2, falling as step rises."""

    specific: float
    pinch: float
    slope: float
    rest: float


def input_device_current(step, specific, pinch, half_width):
    return specific * np.log1p(np.exp((pinch - step) / half_width)) ** 2


def fit_input_device(step, current, up, transconductance, temp_c, name="input device"):
    """Fit the input device's current behind an inverting stage's output current.

    current is the stage's output current against the input's step from rest: the device's change of
    current, clipped at up where the stage's other side runs out. Points within 10% of up are left out.
    The fit keeps the small-signal transconductance given, which an AC run measures without the slow
    drift of the bias lines that a DC sweep carries.
    """
    step, current = checked_series(step, current, name, what="step")
    if not transconductance > 0:
        raise MeasurementError(f"{name}: transconductance must be positive")
    keep = current < 0.9 * up
    # the falling side must reach well past the clip; the load branch carries 41 uA against the input's 196
    if np.count_nonzero(keep & (step > 0)) < 10 or not np.min(current) < -3 * up:
        raise MeasurementError(f"{name}: the sweep does not drive the device far enough")
    s, i = step[keep], current[keep]
    # fitted in units of the largest current, so that the solver's tolerances apply
    unit = float(np.max(np.abs(i)))
    width = 2 * thermal_voltage(temp_c)

    def specific(pinch, half_width):
        a = pinch / half_width
        return transconductance * half_width / (2 * np.log1p(np.exp(a)) / (1 + np.exp(-a)))

    def model(step, pinch, slope):
        half_width = slope * width
        k = specific(pinch, half_width)
        return input_device_current(step, k, pinch, half_width) - input_device_current(0.0, k, pinch, half_width)

    def scaled(step, pinch, slope):
        return model(step, pinch, slope) / unit

    try:
        values, _ = curve_fit(scaled, s, i / unit, p0=[0.0, 1.5], bounds=([-2, 0.5], [2, 5]), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"{name}: fit failed: {error}") from None
    worst = float(np.max(np.abs(model(s, *values) - i)))
    if worst > 0.08 * unit:
        raise MeasurementError(f"{name}: fit misses by {worst:.3g} A")
    pinch, slope = (float(v) for v in values)
    k = float(specific(pinch, slope * width))
    return InputDeviceFit(k, pinch, slope, float(input_device_current(0.0, k, pinch, slope * width)))


@dataclass
class SwingLimit:
    """Extra current into x = conductance * knee * ln(1 + exp((low - x) / knee))."""

    low: float
    conductance: float
    knee: float


def softplus_current(x, low, conductance, knee):
    return conductance * knee * np.logaddexp(0.0, (low - x) / knee)


def fit_swing_limit(x, current, output_conductance, rest, name="swing limit"):
    """The bottom of a stage's output swing, from its output current as x falls with its input at rest.

    current flows into x; above the limit it is output_conductance * (rest - x), and below the
    limit the extra current grows as the stage loses its gain.
    """
    x, current = checked_series(x, current, name, what="x")
    extra = current - output_conductance * (rest - x)
    largest = float(np.max(extra))
    # within 0.5 V of rest the extra current must be a hundredth of what it grows to
    upper = x > rest - 0.5
    if not np.any(upper) or not largest > 100 * float(np.max(np.abs(extra[upper]))):
        raise MeasurementError(f"{name}: x does not reach the bottom of its swing")
    unit = largest

    def model(x, low, conductance, knee):
        return softplus_current(x, low, conductance * unit, knee) / unit

    slope = -np.gradient(extra, x)
    guess = [float(x[np.argmax(extra > 0.05 * largest)]) if np.any(extra > 0.05 * largest) else float(x[0]),
             float(np.max(slope)) / unit, 0.05]
    try:
        values, _ = curve_fit(model, x, extra / unit, p0=guess, bounds=([0, 0, 1e-3], [rest, np.inf, 0.5]),
                              maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"{name}: fit failed: {error}") from None
    low, conductance, knee = float(values[0]), float(values[1]) * unit, float(values[2])
    worst = float(np.max(np.abs(softplus_current(x, low, conductance, knee) - extra)))
    if worst > 0.1 * largest:
        raise MeasurementError(f"{name}: fit misses by {worst:.3g} A")
    return SwingLimit(low, conductance, knee)


def polynomial_fit(x, y, centre, low, high, order=3, name="transfer"):
    """Coefficients c0, c1, ... of y against (x - centre) between low and high."""
    x, y = checked_series(x, y, name, what="input")
    keep = (x >= low) & (x <= high)
    if np.count_nonzero(keep) < order + 4:
        raise MeasurementError(f"{name}: too few points between {low:.3g} and {high:.3g}")
    coefficients = np.polynomial.polynomial.polyfit(x[keep] - centre, y[keep], order)
    return [float(c) for c in coefficients]


def resistance(frequency, current, name="resistor"):
    """Resistance from the AC current into a node driven with 1 V at a low frequency."""
    conductance = float(np.real(current))
    if not conductance > 0:
        raise MeasurementError(f"{name}: no conductance")
    return 1 / conductance
