"""The model's parameters at one corner, from block simulations of the channel's cells."""

import re
from pathlib import Path

import numpy as np

from measure import MeasurementError

from .fit import capacitance, fit_input_device, fit_pair, fit_swing_limit, polynomial_fit, resistance, two_pole_fit

ROOT = Path(__file__).resolve().parents[1]
SCALE = 10  # units of the scaled pair for one of the reset pair
OFFSET_LIMIT = 0.06  # V, the most that x may sit from ref at rest
WIRE = re.compile(r"^\s*(cwire_\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _value(plots, raw, key, name):
    try:
        return plots[raw][0][key]
    except (KeyError, IndexError):
        raise MeasurementError(f"{name}: no {key} in {raw}") from None


def _real(plots, raw, key, name):
    return np.real(_value(plots, raw, key, name))


def _number(text, name):
    text = text.lower()
    scale = SUFFIX.get(text[-1], 1.0) if text[-1].isalpha() else 1.0
    try:
        return float(text[:-1] if text[-1].isalpha() else text) * scale
    except ValueError:
        raise MeasurementError(f"{name}: garbled value {text}") from None


def wire_loads(text, name="channel.spice"):
    """The estimated wire capacitances to vss in the channel's netlist, by node."""
    loads = {}
    for line in text.splitlines():
        match = WIRE.match(line)
        if not match:
            continue
        _, node, ground, value = match.groups()
        if ground.lower() != "vss":
            raise MeasurementError(f"{name}: wire load {match.group(1)} does not go to vss")
        loads[node.lower()] = _number(value, name)
    for node in ("in", "x", "node0"):
        if node not in loads:
            raise MeasurementError(f"{name}: no wire load on {node}")
    return loads


def rest_point(simulator):
    plots = simulator.run("operating_point", "operating_point", raws=["operating_point.raw"])
    raw, name = "operating_point.raw", "operating point"
    point = {
        "in_rest": _real(plots, raw, "v(in)", name)[0],
        "x_rest": _real(plots, raw, "v(xchannel.x)", name)[0],
        "node0_rest": _real(plots, raw, "v(xchannel.node0)", name)[0],
        "out_rest": _real(plots, raw, "v(out)", name)[0],
        "ref": _real(plots, raw, "v(xchannel.ref)", name)[0],
        "vload": _real(plots, raw, "v(xchannel.vload)", name)[0],
    }
    point = {key: float(value) for key, value in point.items()}
    if abs(point["x_rest"] - point["ref"]) > OFFSET_LIMIT:
        raise MeasurementError(f"operating point: x sits {1e3 * (point['x_rest'] - point['ref']):.1f} mV from ref")
    return point


def core_parameters(simulator, rest, temp_c):
    raws = ["core_sweep.raw", "core_drive_x.raw", "core_drive_in.raw", "core_drive_node0.raw"]
    plots = simulator.run("core", "core", rest, raws)
    name = "core"
    x = _real(plots, "core_sweep.raw", "v(x)", name)
    ref = _real(plots, "core_sweep.raw", "v(ref)", name)
    # each holding source's current is what the core drives into its node
    reset = fit_pair(x - ref, _real(plots, "core_sweep.raw", "i(vin)", name), temp_c, "reset pair")
    scaled = fit_pair(x - ref, _real(plots, "core_sweep.raw", "i(vnode0)", name), temp_c, "scaled pair")
    if not reset.amplitude > 0 or not scaled.amplitude > 0:
        raise MeasurementError("core: a pair drives its node the wrong way as x rises")

    def current(raw, key):
        return _value(plots, raw, key, name)[0]

    frequency = _value(plots, "core_drive_x.raw", "frequency", name)[0]
    # a holding source's current flows out of the node into the source
    c_f = capacitance(frequency, current("core_drive_x.raw", "i(vin)"), "C_F")
    c_cross = capacitance(frequency, current("core_drive_x.raw", "i(vnode0)"), "nC_F")
    x_total = -capacitance(frequency, current("core_drive_x.raw", "i(vx)"), "x")
    in_total = -capacitance(frequency, current("core_drive_in.raw", "i(vin)"), "in")
    node0_total = -capacitance(frequency, current("core_drive_node0.raw", "i(vnode0)"), "node0")
    return {
        "pair_tail": reset.amplitude,
        "pair_offset_current": reset.offset_current,
        "pair_offset_voltage": reset.offset_voltage,
        "pair_slope": reset.slope,
        "n": SCALE,
        "scaling_error": scaled.amplitude / (SCALE * reset.amplitude) - 1,
        "scaled_offset_current": scaled.offset_current,
        "scaled_offset_voltage": scaled.offset_voltage,
        "scaled_slope": scaled.slope,
        "c_f": c_f,
        "c_cross": c_cross,
        "core_c_in": in_total - c_f,
        "core_c_x": x_total - c_f - c_cross,
        "core_c_node0": node0_total - c_cross,
    }


def ota_parameters(simulator, rest, temp_c):
    raws = ["ota_ramp.raw", "ota_transconductance.raw", "ota_output.raw"]
    plots = simulator.run("ota", "ota", rest, raws)
    name = "ota"
    frequency = _real(plots, "ota_transconductance.raw", "frequency", name)
    # current out of x's holding source against in: the OTA inverts, so -i(vx) / v(in) is +g_m
    gm, pole1, pole2 = two_pole_fit(frequency, -_value(plots, "ota_transconductance.raw", "i(vx)", name), name="OTA g_m")
    k = int(np.argmin(np.abs(frequency - 1e6)))
    c_in = -capacitance(frequency[k], _value(plots, "ota_transconductance.raw", "i(vin)", name)[k], "OTA input")
    output = _value(plots, "ota_output.raw", "i(vx)", name)
    output_frequency = _real(plots, "ota_output.raw", "frequency", name)
    # The OTA's bias lines are filtered below 1 kHz, so the output conductance is read at 10 kHz.
    k10 = int(np.argmin(np.abs(output_frequency - 10e3)))
    k1m = int(np.argmin(np.abs(output_frequency - 1e6)))
    gout = float(-np.real(output[k10]))
    if not gout > 0:
        raise MeasurementError("ota: no output conductance")
    c_x = -capacitance(output_frequency[k1m], output[k1m], "OTA output")
    # the rising part of in's ramp, from 2 us to 12 us
    time = _real(plots, "ota_ramp.raw", "time", name)
    rising = (time > 2.05e-6) & (time <= 12e-6)
    step = _real(plots, "ota_ramp.raw", "v(in)", name)[rising] - rest["in_rest"]
    current = _real(plots, "ota_ramp.raw", "i(vx)", name)[rising]
    # as in falls, x's current rises until the folding cascode cuts off and the load's current is all
    up = float(np.max(current))
    device = fit_input_device(step, current, up, gm, temp_c, "OTA input device")
    # x's ramp from 13 us, in order of rising x
    falling = time > 13.05e-6
    x_ramp = _real(plots, "ota_ramp.raw", "v(x)", name)[falling][::-1]
    limit = fit_swing_limit(x_ramp, _real(plots, "ota_ramp.raw", "i(vx)", name)[falling][::-1], gout,
                            rest["x_rest"], "bottom of x's swing")
    swing = simulator.run("ota_swing", "ota_swing", rest, ["ota_swing.raw"])
    x = _real(swing, "ota_swing.raw", "v(x)", "ota swing")
    return {
        "ota_gm": gm,
        "ota_gout": gout,
        "ota_pole1": pole1,
        "ota_pole2": pole2,
        "ota_up": up,
        "ota_specific": device.specific,
        "ota_pinch": device.pinch,
        "ota_slope": device.slope,
        "ota_rest_current": device.rest,
        "x_low": limit.low,
        "x_low_conductance": limit.conductance,
        "x_low_knee": limit.knee,
        "x_high": float(x[0]),
        "ota_c_in": c_in,
        "ota_c_x": c_x,
    }


def follower_parameters(simulator, rest):
    raws = ["follower_sweep.raw", "follower_input.raw", "follower_input_held.raw", "follower_output.raw",
            "follower_common.raw"]
    plots = simulator.run("follower", "follower", rest, raws)
    name = "follower"
    node0 = _real(plots, "follower_sweep.raw", "v(node0)", name)
    out = _real(plots, "follower_sweep.raw", "v(out)", name)
    centre = rest["node0_rest"]
    # from below the full-scale swing to just above rest
    offset, gain, bend2, bend3 = polynomial_fit(node0, out, centre, centre - 0.8, centre + 0.1, 3, "follower")
    frequency = _value(plots, "follower_input.raw", "frequency", name)[0]
    c_node0 = -capacitance(frequency, _value(plots, "follower_input.raw", "i(vnode0)", name)[0], "follower input")
    held = -capacitance(frequency, _value(plots, "follower_input_held.raw", "i(vnode0)", name)[0], "follower input")
    c_gate_source = held - c_node0
    impedance = _value(plots, "follower_output.raw", "v(out)", name)[0]
    admittance = 1 / impedance
    # out's current with node0 and out moved together by 1 V
    c_out = capacitance(frequency, _value(plots, "follower_common.raw", "i(vcommon)", name)[0], "follower output")
    limits = simulator.run("follower_sink", "follower_sink", rest, ["follower_sink.raw", "follower_source.raw"])
    # the holding source gives the sink's current out of its positive terminal, and takes in what
    # the follower device gives with 0.3 V across it
    sink_current = float(-np.real(_value(limits, "follower_sink.raw", "i(vout)", "follower sink")[0]))
    source_current = float(np.real(_value(limits, "follower_source.raw", "i(vout)", "follower source")[0]))
    if not sink_current > 0 or not source_current > 0:
        raise MeasurementError(f"follower: limits {sink_current:.3g} A down, {source_current:.3g} A up")
    return {
        "follower_offset": offset,
        "follower_gain": gain,
        "follower_bend2": bend2,
        "follower_bend3": bend3,
        "follower_gout": float(np.real(admittance)),
        "follower_sink": sink_current,
        "follower_source": source_current,
        "c_out": c_out,
        "c_gate_source": c_gate_source,
        "follower_c_node0": c_node0,
    }


def load_parameters(simulator, rest):
    plots = simulator.run("load", "load", rest, ["load_resistor.raw", "load_capacitor.raw"])
    name = "load"
    r0 = resistance(1.0, -_value(plots, "load_resistor.raw", "i(vnode0)", name)[0], "R0")
    frequency = _value(plots, "load_capacitor.raw", "frequency", name)[0]
    c0 = -capacitance(frequency, _value(plots, "load_capacitor.raw", "i(vnode0)", name)[0], "C0")
    return {"r0": r0, "c0": c0}


def channel_parameters(simulator, temp_c):
    """Every parameter of model/channel.va, and the block figures behind them."""
    rest = rest_point(simulator)
    blocks = {}
    blocks.update(core_parameters(simulator, rest, temp_c))
    blocks.update(ota_parameters(simulator, rest, temp_c))
    blocks.update(follower_parameters(simulator, rest))
    blocks.update(load_parameters(simulator, rest))
    wires = wire_loads((ROOT / "circuit" / "channel.spice").read_text())
    model = {key: rest[key] for key in ("in_rest", "x_rest", "node0_rest", "ref", "vload")}
    for key in (
        "ota_specific", "ota_pinch", "ota_slope", "ota_gout", "ota_pole1", "ota_pole2", "ota_up", "x_low", "x_low_conductance", "x_low_knee", "x_high",
        "pair_tail", "pair_offset_current", "pair_offset_voltage", "pair_slope",
        "n", "scaling_error", "scaled_offset_current", "scaled_offset_voltage", "scaled_slope",
        "c_f", "c_cross", "r0",
        "follower_offset", "follower_gain", "follower_bend2", "follower_bend3",
        "follower_gout", "follower_sink", "follower_source", "c_out", "c_gate_source",
    ):
        model[key] = blocks[key]
    # each node's capacitance to ground, summed over the blocks on it and its wire
    model["c_in"] = blocks["ota_c_in"] + blocks["core_c_in"] + wires["in"]
    model["c_x"] = blocks["ota_c_x"] + blocks["core_c_x"] + wires["x"]
    model["c_node0"] = blocks["c0"] + blocks["core_c_node0"] + blocks["follower_c_node0"] + wires["node0"]
    model["leakage"] = 0.0
    return model, dict(rest, **blocks, **{f"wire_{k}": v for k, v in wires.items()})
