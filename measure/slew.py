"""Capacitances of nodes from AC current probes, and the steepest fall of a waveform."""

import numpy as np

from .errors import MeasurementError
from .series import checked_series

FALL_SMOOTHING = 2e-9


def probe_capacitance(frequency, voltage, at, current=1.0, name="node"):
    """Capacitance at frequency `at` of a node driven by an AC current of `current` amperes.

    The node's admittance is current/voltage; its imaginary part over omega is the capacitance.
    """
    frequency, voltage = checked_series(frequency, voltage, name, what="frequency", dtype=complex, least=2)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{name}: {at:.3g} Hz lies outside the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    if np.any(voltage == 0):
        raise MeasurementError(f"{name}: zero voltage response")
    susceptance = np.imag(current / voltage) / (2 * np.pi * frequency)
    capacitance = float(np.interp(np.log(at), np.log(frequency), susceptance))
    if not capacitance > 0:
        raise MeasurementError(f"{name}: the admittance is not capacitive at {at:.3g} Hz")
    return capacitance


def tracking_capacitance(frequency, driven_node, driven_out, node_of_out, out_of_out, at, name="out"):
    """Capacitance that out must charge while it moves with the node, from two AC current probes.

    driven_node, driven_out: the node's and out's voltages with 1 A into the node;
    node_of_out, out_of_out: the same with 1 A into out. The inverse of this impedance matrix
    is the two nodes' admittance matrix Y, and out's current for a common move of both nodes is
    Y[out, node] + Y[out, out].
    """
    columns = [checked_series(frequency, v, name, what="frequency", dtype=complex, least=2)[1]
               for v in (driven_node, driven_out, node_of_out, out_of_out)]
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{name}: {at:.3g} Hz lies outside the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    impedance = np.stack([np.stack([columns[0], columns[2]], axis=-1),
                          np.stack([columns[1], columns[3]], axis=-1)], axis=-2)
    determinant = np.linalg.det(impedance)
    if np.any(np.abs(determinant) < 1e-30 * np.max(np.abs(impedance)) ** 2):
        raise MeasurementError(f"{name}: the two probes give a singular impedance matrix")
    admittance = np.linalg.inv(impedance)
    common = admittance[:, 1, 0] + admittance[:, 1, 1]
    susceptance = np.imag(common) / (2 * np.pi * frequency)
    capacitance = float(np.interp(np.log(at), np.log(frequency), susceptance))
    if not capacitance > 0:
        raise MeasurementError(f"{name}: the common admittance is not capacitive at {at:.3g} Hz")
    return capacitance


def steepest_fall(time, value, start, stop, name="waveform", smoothing=FALL_SMOOTHING):
    """Largest falling rate (V/s, positive) in [start, stop], from the slope over `smoothing` seconds."""
    time, value = checked_series(time, value, name)
    if not (time[0] <= start and stop <= time[-1] and stop - start > 4 * smoothing):
        raise MeasurementError(f"{name}: window {start:.4g} to {stop:.4g} s lies outside the record or is too short")
    grid = np.arange(start, stop, smoothing / 4)
    sampled = np.interp(grid, time, value)
    lag = 4
    rate = (sampled[:-lag] - sampled[lag:]) / smoothing
    fall = float(np.max(rate))
    if not fall > 0:
        raise MeasurementError(f"{name}: does not fall between {start:.4g} and {stop:.4g} s")
    return fall
