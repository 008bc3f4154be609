import numpy as np
import pytest

from measure import MeasurementError, probe_capacitance, steepest_fall, tracking_capacitance

FREQUENCY = np.logspace(4, 6, 41)


def node_voltage(capacitance, resistance=100e3):
    """Response of R parallel C to a 1 A AC current."""
    return 1 / (1 / resistance + 2j * np.pi * FREQUENCY * capacitance)


def test_capacitance_beside_a_resistor():
    assert probe_capacitance(FREQUENCY, node_voltage(11e-12), 1e5) == pytest.approx(11e-12, rel=1e-6)


def test_capacitance_scales_with_the_probe_current():
    # a 2 A probe doubles the voltage of a node of the same capacitance
    assert probe_capacitance(FREQUENCY, 2 * node_voltage(5e-12), 1e5, current=2.0) == pytest.approx(5e-12, rel=1e-6)


def test_inductive_or_missing_response_is_refused():
    with pytest.raises(MeasurementError, match="not capacitive"):
        probe_capacitance(FREQUENCY, np.conj(node_voltage(11e-12)), 1e5)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        probe_capacitance(FREQUENCY, node_voltage(11e-12), 1e7)
    with pytest.raises(MeasurementError):
        probe_capacitance(FREQUENCY, node_voltage(11e-12)[:-1], 1e5)


def test_ramp_gives_its_slope():
    time = np.linspace(0, 200e-9, 2001)
    # flat, then a fall at 12 V/us for 50 ns, then flat
    value = 2.5 - 12e6 * np.clip(time - 50e-9, 0, 50e-9)
    assert steepest_fall(time, value, 0, 200e-9) == pytest.approx(12e6, rel=1e-3)


def test_the_steeper_of_two_falls_and_no_rise():
    time = np.linspace(0, 400e-9, 4001)
    value = 2.5 - 5e6 * np.clip(time - 20e-9, 0, 40e-9) - 20e6 * np.clip(time - 200e-9, 0, 20e-9)
    value = value + 40e6 * np.clip(time - 300e-9, 0, 20e-9)
    assert steepest_fall(time, value, 0, 400e-9) == pytest.approx(20e6, rel=1e-3)


def test_the_steeper_of_two_falls_when_it_comes_first():
    time = np.linspace(0, 400e-9, 4001)
    value = 2.5 - 20e6 * np.clip(time - 20e-9, 0, 20e-9) - 5e6 * np.clip(time - 200e-9, 0, 40e-9)
    assert steepest_fall(time, value, 0, 400e-9) == pytest.approx(20e6, rel=1e-3)


def test_rising_or_short_records_are_refused():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError, match="does not fall"):
        steepest_fall(time, 1 + 1e6 * time, 0, 100e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        steepest_fall(time, 1 - 1e6 * time, 0, 200e-9)
    with pytest.raises(MeasurementError):
        steepest_fall(time, np.full(1001, np.nan), 0, 100e-9)


def follower_probes(gm=1.6e-3, node=10e-12, gate=8e-12, out=5.5e-12, resistance=100e3, well=0.0, well_gain=0.0):
    """Node and out voltages of a follower (gm from node to out, gate capacitance between them)
    with 1 A into the node, then 1 A into out. A well capacitance on out goes to a drain that
    follows the node with well_gain, which couples out to the node but not the node to out."""
    omega = 2j * np.pi * FREQUENCY
    admittance = np.empty((FREQUENCY.size, 2, 2), dtype=complex)
    admittance[:, 0, 0] = 1 / resistance + omega * (node + gate)
    admittance[:, 0, 1] = -omega * gate
    admittance[:, 1, 0] = -gm - omega * (gate + well_gain * well)
    admittance[:, 1, 1] = gm + omega * (gate + out + well)
    impedance = np.linalg.inv(admittance)
    return impedance[:, 0, 0], impedance[:, 1, 0], impedance[:, 0, 1], impedance[:, 1, 1]


def test_tracking_capacitance_leaves_out_the_gate():
    probes = follower_probes()
    assert tracking_capacitance(FREQUENCY, *probes, 1e6) == pytest.approx(5.5e-12, rel=1e-6)
    # the node's own capacitance with out free carries most of the gate's, bootstrapped by the follower
    assert probe_capacitance(FREQUENCY, probes[0], 1e5) == pytest.approx(10e-12, rel=0.02)


def test_tracking_capacitance_with_a_well_on_a_following_drain():
    # 5.2 pF of load and 9 pF of well whose far side follows the node at 0.87: 5.2 + 0.13 * 9 pF
    probes = follower_probes(out=5.2e-12, well=9e-12, well_gain=0.87)
    assert tracking_capacitance(FREQUENCY, *probes, 1e6) == pytest.approx(6.37e-12, rel=1e-6)


def test_tracking_capacitance_follows_the_probe_order():
    driven_node, driven_out, node_of_out, out_of_out = follower_probes()
    # with the probes swapped the common admittance is the node's, not out's
    swapped = tracking_capacitance(FREQUENCY, out_of_out, node_of_out, driven_out, driven_node, 1e6)
    assert swapped == pytest.approx(10e-12, rel=1e-6)


def test_tracking_capacitance_refuses_bad_input():
    probes = follower_probes()
    with pytest.raises(MeasurementError, match="not capacitive"):
        tracking_capacitance(FREQUENCY, *(-p for p in probes), 1e6)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        tracking_capacitance(FREQUENCY, *probes, 1e8)
    with pytest.raises(MeasurementError):
        tracking_capacitance(FREQUENCY, probes[0], probes[1], probes[2][:-1], probes[3], 1e6)
