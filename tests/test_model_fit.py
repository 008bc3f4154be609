import numpy as np
import pytest

from measure import MeasurementError
from model.compare import gain_between, gain_error_pct, pulse_height, sweep_charges
from model.extract import wire_loads
from model.fit import (
    capacitance,
    fit_input_device,
    fit_pair,
    input_device_current,
    polynomial_fit,
    thermal_voltage,
    two_pole_fit,
)
from model.simulate import check_log


# pair fit

def test_pair_fit_known_answer():
    v = np.linspace(-1.2, 0.3, 151)
    ut = thermal_voltage(27)
    current = 0.1e-9 + 1.0e-9 * np.tanh((v - 0.004) / (2 * 1.9 * ut))
    fit = fit_pair(v, current, 27)
    assert fit.amplitude == pytest.approx(1.0e-9, rel=1e-4)
    assert fit.offset_current == pytest.approx(0.1e-9, rel=1e-3)
    assert fit.offset_voltage == pytest.approx(0.004, abs=1e-5)
    assert fit.slope == pytest.approx(1.9, rel=1e-4)


def test_pair_fit_keeps_the_sign_of_a_falling_pair():
    v = np.linspace(-1.2, 0.3, 151)
    current = -2e-9 * np.tanh(v / 0.1)
    fit = fit_pair(v, current, 27)
    assert fit.amplitude == pytest.approx(-2e-9, rel=1e-4)
    assert fit.slope > 0


def test_pair_fit_refuses_a_sweep_short_of_the_limits():
    v = np.linspace(-0.02, 0.02, 41)
    with pytest.raises(MeasurementError, match="both limits"):
        fit_pair(v, 1e-9 * np.tanh(v / 0.1), 27)


def test_pair_fit_refuses_a_flat_current():
    v = np.linspace(-1, 1, 41)
    with pytest.raises(MeasurementError, match="does not move"):
        fit_pair(v, np.zeros_like(v), 27)


# capacitance and poles

def test_capacitance_from_admittance():
    f = 1e6
    assert capacitance(f, 1j * 2 * np.pi * f * 0.5e-12) == pytest.approx(0.5e-12)
    assert capacitance(f, -1j * 2 * np.pi * f * 2e-12) == pytest.approx(-2e-12)


def test_two_pole_fit_known_answer():
    f = np.logspace(4, np.log10(3e8), 60)
    h = 3.2e-3 / ((1 + 1j * f / 16e6) * (1 + 1j * f / 230e6))
    dc, first, second = two_pole_fit(f, h)
    assert dc == pytest.approx(3.2e-3, rel=1e-4)
    assert first == pytest.approx(16e6, rel=1e-3)
    assert second == pytest.approx(230e6, rel=1e-3)


def test_two_pole_fit_refuses_a_flat_transfer():
    f = np.logspace(4, 8, 40)
    with pytest.raises(MeasurementError, match="-45 degrees"):
        two_pole_fit(f, np.full(f.size, 1e-3 + 0j))


# input device

def test_input_device_fit_recovers_the_curve():
    width = 2 * thermal_voltage(27)
    step = np.linspace(-0.02, 0.4, 300)
    half = 1.4 * width
    specific, pinch = 1.3e-4, 0.065
    raw = input_device_current(step, specific, pinch, half) - input_device_current(0.0, specific, pinch, half)
    current = np.minimum(raw, 12e-6)
    a = pinch / half
    gm = specific * 2 * np.log1p(np.exp(a)) / (1 + np.exp(-a)) / half
    fit = fit_input_device(step, current, 12e-6, gm, 27)
    assert fit.slope == pytest.approx(1.4, rel=1e-3)
    assert fit.pinch == pytest.approx(0.065, abs=1e-4)
    assert fit.rest == pytest.approx(input_device_current(0.0, specific, pinch, half), rel=1e-3)


def test_input_device_fit_refuses_a_short_sweep():
    step = np.linspace(-0.001, 0.001, 30)
    with pytest.raises(MeasurementError, match="far enough"):
        fit_input_device(step, -3e-3 * step, 12e-6, 3e-3, 27)


# follower polynomial

def test_polynomial_fit_known_answer():
    x = np.linspace(1.7, 2.9, 121)
    y = 1.93 + 0.999 * (x - 2.76) - 0.002 * (x - 2.76) ** 2
    c = polynomial_fit(x, y, 2.76, 1.96, 2.86)
    assert c[0] == pytest.approx(1.93)
    assert c[1] == pytest.approx(0.999)
    assert c[2] == pytest.approx(-0.002, abs=1e-9)


def test_polynomial_fit_refuses_an_empty_window():
    x = np.linspace(0, 1, 20)
    with pytest.raises(MeasurementError, match="too few points"):
        polynomial_fit(x, x, 0.5, 2.0, 3.0)


# comparison

def test_pulse_height_known_answer():
    t = np.linspace(0, 6e-6, 601)
    out = 1.9 - 0.25 * np.where(t > 2e-6, (t - 2e-6) / 1e-7, 0).clip(0, 1) * np.exp(-np.clip(t - 2.1e-6, 0, None) / 1e-6)
    assert pulse_height(t, out, 2e-6) == pytest.approx(0.25, rel=1e-3)


def test_gain_between_uses_only_the_middle_charges():
    charges = [0.075, 0.15, 0.225, 0.3, 0.375, 0.45, 0.525, 0.6]
    heights = [0.9 * q for q in charges]
    heights[0] = 0.5  # outside 0.15 to 0.45, ignored
    heights[-1] = 0.1
    assert gain_between(charges, heights) == pytest.approx(0.9)


def test_gain_error_both_orders():
    assert gain_error_pct(0.88, 0.80) == pytest.approx(10.0)
    assert gain_error_pct(0.80, 0.88) == pytest.approx(100 * (1 - 0.80 / 0.88))


def test_gain_error_refuses_a_negative_gain():
    with pytest.raises(MeasurementError):
        gain_error_pct(-0.8, 0.8)


def test_sweep_charges():
    charges = sweep_charges()
    assert len(charges) == 64
    assert charges[0] == pytest.approx(0.6 / 64)
    assert charges[-1] == pytest.approx(0.6)
    assert charges[31] == pytest.approx(0.3)


# netlist and logs

def test_wire_loads_of_a_channel():
    text = "xcore in x ref node0 core\ncwire_in in vss 0.1p\ncwire_x x vss 50f\ncwire_node0 node0 vss 0.1p\n"
    loads = wire_loads(text)
    assert loads == pytest.approx({"in": 0.1e-12, "x": 50e-15, "node0": 0.1e-12})


def test_wire_loads_refuse_a_missing_node():
    with pytest.raises(MeasurementError, match="no wire load on x"):
        wire_loads("cwire_in in vss 0.1p\ncwire_node0 node0 vss 0.1p\n")


def test_wire_loads_refuse_a_garbled_value():
    with pytest.raises(MeasurementError, match="garbled"):
        wire_loads("cwire_in in vss 0.1q.p\ncwire_x x vss 1p\ncwire_node0 node0 vss 1p\n")


def test_check_log_refuses_errors_and_fallbacks():
    check_log("Doing analysis at TEMP = 27\nNo. of Data Rows : 629\n", "run")
    with pytest.raises(MeasurementError, match="singular"):
        check_log("Warning: singular matrix:  check node x\n", "run")
    with pytest.raises(MeasurementError, match="transient one"):
        check_log("Note: Starting transient op\n", "run")
    with pytest.raises(MeasurementError, match="exited"):
        check_log("", "run", status=1)


def test_read_columns(tmp_path):
    from model.compare import read_columns

    path = tmp_path / "sweep.csv"
    path.write_text("# charge_pc,height\n0.1,0.08\n0.2,0.17\n0.3,0.25\n")
    charges, heights = read_columns(path, 2)
    assert list(charges) == [0.1, 0.2, 0.3]
    assert heights[1] == 0.17
    path.write_text("# charge_pc,height\n0.1,0.08\n0.2,x\n0.3,0.25\n")
    with pytest.raises(MeasurementError, match="garbled"):
        read_columns(path, 2)
    with pytest.raises(MeasurementError, match="no such file"):
        read_columns(tmp_path / "none.csv", 2)


# bottom of x's swing

def test_swing_limit_known_answer():
    from model.fit import fit_swing_limit, softplus_current

    x = np.linspace(0.15, 2.6, 400)
    current = 2.6e-7 * (2.6 - x) + softplus_current(x, 0.51, 4.3e-4, 0.086)
    limit = fit_swing_limit(x, current, 2.6e-7, 2.6)
    assert limit.low == pytest.approx(0.51, abs=2e-3)
    assert limit.conductance == pytest.approx(4.3e-4, rel=1e-2)
    assert limit.knee == pytest.approx(0.086, rel=2e-2)


def test_swing_limit_refuses_a_ramp_that_stops_short():
    from model.fit import fit_swing_limit

    x = np.linspace(1.5, 2.6, 100)
    with pytest.raises(MeasurementError, match="bottom of its swing"):
        fit_swing_limit(x, 2.6e-7 * (2.6 - x), 2.6e-7, 2.6)
