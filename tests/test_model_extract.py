"""The model's block figures from synthetic block runs with known answers, through a stand-in simulator."""

import numpy as np
import pytest

from measure import MeasurementError
from model.extract import core_parameters, follower_parameters, load_parameters, ota_parameters, rest_point
from model.fit import input_device_current, softplus_current, thermal_voltage
from model.simulate import check_card

W = 2 * np.pi * 1e6
REST = {"in_rest": 2.389, "x_rest": 2.591, "node0_rest": 2.764, "out_rest": 1.928, "ref": 2.592, "vload": 2.764}


class StandIn:
    """Returns the plots given for each deck instead of running ngspice."""

    def __init__(self, plots):
        self.plots = plots

    def run(self, deck, name, parameters=None, raws=(), body=None):
        return {raw: [self.plots[raw]] for raw in raws}


def one(value):
    return np.array([value], dtype=complex)


def core_plots(tail=1e-9, scaling=0.02, c_f=0.5e-12, c_cross=5e-12):
    x = REST["x_rest"] + np.arange(-1.2, 0.3001, 0.01)
    ref = np.full(x.size, REST["ref"])
    shape = np.tanh((x - ref - 0.002) / (2 * 1.9 * thermal_voltage(27)))
    return {
        "core_sweep.raw": {"v(x)": x, "v(ref)": ref, "i(vin)": 0.01e-9 + tail * shape,
                           "i(vnode0)": -0.1e-9 + 10 * (1 + scaling) * tail * shape},
        # drive x: C_F and nC_F push current into the held nodes, the source gives it all
        "core_drive_x.raw": {"frequency": one(1e6), "i(vin)": one(1j * W * c_f), "i(vnode0)": one(1j * W * c_cross),
                             "i(vx)": one(-1j * W * (c_f + c_cross + 0.47e-12))},
        "core_drive_in.raw": {"frequency": one(1e6), "i(vin)": one(-1j * W * (c_f + 0.04e-12)),
                              "i(vx)": one(1j * W * c_f), "i(vnode0)": one(0)},
        "core_drive_node0.raw": {"frequency": one(1e6), "i(vin)": one(0), "i(vx)": one(1j * W * c_cross),
                                 "i(vnode0)": one(-1j * W * (c_cross + 0.14e-12))},
    }


def test_core_figures_known_answer():
    figures = core_parameters(StandIn(core_plots()), REST, 27)
    assert figures["pair_tail"] == pytest.approx(1e-9, rel=1e-4)
    assert figures["pair_slope"] == pytest.approx(1.9, rel=1e-3)
    assert figures["pair_offset_voltage"] == pytest.approx(0.002, abs=1e-5)
    assert figures["scaling_error"] == pytest.approx(0.02, abs=1e-4)
    assert figures["c_f"] == pytest.approx(0.5e-12)
    assert figures["c_cross"] == pytest.approx(5e-12)
    assert figures["core_c_in"] == pytest.approx(0.04e-12)
    assert figures["core_c_x"] == pytest.approx(0.47e-12)
    assert figures["core_c_node0"] == pytest.approx(0.14e-12)


def test_core_refuses_a_pair_that_drives_the_wrong_way():
    plots = core_plots()
    plots["core_sweep.raw"]["i(vin)"] = -plots["core_sweep.raw"]["i(vin)"]
    with pytest.raises(MeasurementError, match="wrong way"):
        core_parameters(StandIn(plots), REST, 27)


def follower_plots(gate_source=4.4e-12, out=2.0e-12, conductance=1.7e-3, gate_source_from_out=None):
    from_out = gate_source if gate_source_from_out is None else gate_source_from_out
    node0 = REST["node0_rest"] + np.arange(-1.0, 0.2001, 0.01)
    d = node0 - REST["node0_rest"]
    return {
        "follower_sweep.raw": {"v(node0)": node0, "v(out)": 1.928 + 0.999 * d - 0.002 * d**2},
        "follower_input.raw": {"frequency": one(1e6), "i(vnode0)": one(-1j * W * 0.25e-12)},
        "follower_input_held.raw": {"frequency": one(1e6), "i(vnode0)": one(-1j * W * (0.25e-12 + gate_source))},
        "follower_output.raw": {"frequency": one(1e6), "v(out)": one(1 / (conductance + 1j * W * (from_out + out)))},
        "follower_common.raw": {"frequency": one(1e6), "i(vcommon)": one(1j * W * out)},
        "follower_sink.raw": {"i(vout)": one(-104e-6)},
        "follower_source.raw": {"i(vout)": one(1.8e-3)},
    }


def test_follower_figures_known_answer():
    figures = follower_parameters(StandIn(follower_plots()), REST)
    assert figures["follower_gain"] == pytest.approx(0.999, rel=1e-6)
    assert figures["follower_bend2"] == pytest.approx(-0.002, abs=1e-6)
    assert figures["follower_offset"] == pytest.approx(1.928, abs=1e-6)
    assert figures["follower_gout"] == pytest.approx(1.7e-3, rel=1e-6)
    assert figures["c_gate_source"] == pytest.approx(4.4e-12, rel=1e-6)
    assert figures["c_out"] == pytest.approx(2.0e-12, rel=1e-6)
    assert figures["follower_c_node0"] == pytest.approx(0.25e-12, rel=1e-6)
    assert figures["follower_sink"] == pytest.approx(104e-6)
    assert figures["follower_source"] == pytest.approx(1.8e-3)


def test_follower_output_capacitance_from_the_common_drive():
    # a gate-source capacitance that out sees 1.3 pF smaller than node0 does leaves c_out alone
    figures = follower_parameters(StandIn(follower_plots(gate_source_from_out=3.1e-12)), REST)
    assert figures["c_out"] == pytest.approx(2.0e-12, rel=1e-6)
    assert figures["c_gate_source"] == pytest.approx(4.4e-12, rel=1e-6)


def test_follower_without_the_common_drive_current_fails():
    plots = follower_plots()
    del plots["follower_common.raw"]["i(vcommon)"]
    with pytest.raises(MeasurementError):
        follower_parameters(StandIn(plots), REST)


def test_follower_refuses_a_sink_of_the_wrong_sign():
    plots = follower_plots()
    plots["follower_sink.raw"]["i(vout)"] = one(104e-6)
    with pytest.raises(MeasurementError, match="limits"):
        follower_parameters(StandIn(plots), REST)


def test_load_figures_known_answer():
    plots = {"load_resistor.raw": {"frequency": one(1.0), "i(vnode0)": one(-1 / 100e3)},
             "load_capacitor.raw": {"frequency": one(100e3), "i(vnode0)": one(-(1 / 100e3 + 2j * np.pi * 1e5 * 5e-12))}}
    figures = load_parameters(StandIn(plots), REST)
    assert figures["r0"] == pytest.approx(100e3)
    assert figures["c0"] == pytest.approx(5e-12)


def ota_plots(gm=3.2e-3, gout=2.6e-7):
    half = 2 * 1.4 * thermal_voltage(27)
    a = 0.065 / half
    specific = gm * half / (2 * np.log1p(np.exp(a)) / (1 + np.exp(-a)))
    time = np.linspace(0, 23e-6, 4601)
    step = np.interp(time, [0, 1e-6, 2e-6, 12e-6, 12.5e-6, 23e-6], [0, 0, -0.02, 0.4, 0, 0])
    x = np.interp(time, [0, 13e-6, 23e-6], [REST["x_rest"], REST["x_rest"], 0.15])
    device = input_device_current(step, specific, 0.065, half) - input_device_current(0.0, specific, 0.065, half)
    current = np.minimum(device, 12e-6) + gout * (REST["x_rest"] - x) + softplus_current(x, 0.51, 4.3e-4, 0.086)
    f = np.logspace(4, np.log10(3e8), 56)
    g = np.logspace(3, 9, 61)
    return {
        "ota_ramp.raw": {"time": time, "v(in)": REST["in_rest"] + step, "v(x)": x, "i(vx)": current},
        "ota_transconductance.raw": {"frequency": f, "i(vx)": -gm / ((1 + 1j * f / 16e6) * (1 + 1j * f / 230e6)),
                                     "i(vin)": -2j * np.pi * f * 3.7e-12},
        "ota_output.raw": {"frequency": g, "i(vx)": -(gout + 2j * np.pi * g * 0.05e-12)},
        "ota_swing.raw": {"v(in)": one(REST["in_rest"] - 0.05), "v(x)": one(3.3)},
    }


def test_ota_figures_known_answer():
    figures = ota_parameters(StandIn(ota_plots()), REST, 27)
    assert figures["ota_gm"] == pytest.approx(3.2e-3, rel=1e-3)
    assert figures["ota_pole1"] == pytest.approx(16e6, rel=1e-2)
    assert figures["ota_gout"] == pytest.approx(2.6e-7, rel=1e-3)
    assert figures["ota_c_in"] == pytest.approx(3.7e-12, rel=1e-3)
    assert figures["ota_c_x"] == pytest.approx(0.05e-12, rel=1e-3)
    assert figures["ota_up"] == pytest.approx(12e-6, rel=1e-2)
    assert figures["ota_slope"] == pytest.approx(1.4, rel=2e-2)
    assert figures["x_low"] == pytest.approx(0.51, abs=0.01)
    assert figures["x_high"] == pytest.approx(3.3)


def test_ota_refuses_a_transconductance_of_the_wrong_sign():
    plots = ota_plots()
    plots["ota_transconductance.raw"]["i(vx)"] = -plots["ota_transconductance.raw"]["i(vx)"]
    with pytest.raises(MeasurementError):
        ota_parameters(StandIn(plots), REST, 27)


def test_rest_point_refuses_x_far_from_ref():
    plot = {"v(in)": one(2.389), "v(xchannel.x)": one(2.09), "v(xchannel.node0)": one(2.764),
            "v(out)": one(1.928), "v(xchannel.ref)": one(2.592), "v(xchannel.vload)": one(2.764)}
    with pytest.raises(MeasurementError, match="from ref"):
        rest_point(StandIn({"operating_point.raw": plot}))
    plot["v(xchannel.x)"] = one(2.591)
    assert rest_point(StandIn({"operating_point.raw": plot}))["x_rest"] == pytest.approx(2.591)


MODULE = "module m(a);\n    parameter real c_f = 1;\n    parameter real r0 = 2;\nendmodule\n"


def test_card_check_passes_a_full_card():
    check_card(MODULE, "title\n.model channel m\n+ c_f={c_f} r0={r0}\n.end\n")


@pytest.mark.parametrize("card, problem", [
    ("+ c_ff={c_f} r0={r0}", "unknown c_ff"),
    ("+ c_f={r0} r0={r0}", "renames c_f"),
    ("+ c_f={c_f}", "unset r0"),
])
def test_card_check_refuses_a_slip(card, problem):
    with pytest.raises(MeasurementError, match=problem):
        check_card(MODULE, f"title\n.model channel m\n{card}\n.end\n")
