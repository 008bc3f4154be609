"""Model bench: block simulations at the corner, the model's parameters, the model against the transistors.

signoff runs it once a corner as a command bench; it prints gain_error_pct and the 64-step inl_pct,
with the block figures behind them, and leaves parameters.json and sweep.csv in its run folder.
"""

import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError, charge_gain  # noqa: E402
from model.compare import FULL_CHARGE, gain_between, gain_error_pct, pulse_height, sweep_charges  # noqa: E402
from model.extract import channel_parameters  # noqa: E402
from model.simulate import Simulator  # noqa: E402

OSDI = ROOT / "build" / "model" / "channel.osdi"
START = 2e-6
TRANSISTOR_CHARGES = ["0.075p", "0.15p", "0.225p", "0.3p", "0.375p", "0.45p", "0.525p", "0.6p"]
OFFSET_LIMIT_MV = 60.0
OFFSET = re.compile(r"^\s*op_x_minus_ref_mv\s*=\s*(\S+)", re.MULTILINE)


def report(name, value):
    print(f"{name} = {value:.6g}")


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set: run this bench from signoff")
    return value


def transistor_heights(simulator):
    raws = [f"transistor_{q}" for q in TRANSISTOR_CHARGES]
    plots = simulator.run("transistor", "transistor", raws=raws)
    text = (simulator.folder / "transistor.log").read_text(errors="replace")
    offsets = [float(v) for v in OFFSET.findall(text)]
    if len(offsets) != len(TRANSISTOR_CHARGES):
        raise MeasurementError(f"transistor run: {len(offsets)} operating points for {len(TRANSISTOR_CHARGES)} charges")
    if max(abs(v) for v in offsets) > OFFSET_LIMIT_MV:
        raise MeasurementError(f"transistor run: x sits {max(abs(v) for v in offsets):.1f} mV from ref")
    heights = []
    for q, raw in zip(TRANSISTOR_CHARGES, raws):
        plot = plots[raw][0]
        heights.append(pulse_height(plot["time"].real, plot["v(out)"].real, START, f"out at {q}C"))
    return [float(q.rstrip("p")) for q in TRANSISTOR_CHARGES], heights


def model_heights(simulator, parameters, charges):
    heights = []
    for k, charge in enumerate(charges, 1):
        # the peak comes within 0.5 us of the pulse, so 6 us holds the baseline and the peak; steps of at
        # most 1 ns find the peak within 0.001%
        plots = simulator.run("pulse", f"pulse_{k}", dict(parameters, charge=charge * 1e-12, stop=6e-6), ["pulse.raw"])
        plot = plots["pulse.raw"][0]
        heights.append(pulse_height(plot["time"].real, plot["v(out)"].real, START, f"model out at {charge:.4g} pC"))
    return heights


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    temp = float(setting("SIGNOFF_TEMP"))
    vdd = float(setting("SIGNOFF_VDD"))
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI}: the model is not compiled (make model)")

    # block simulations and the parameters
    blocks = Simulator(folder, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))
    parameters, figures = channel_parameters(blocks, temp)
    (folder / "parameters.json").write_text(json.dumps({"model": parameters, "blocks": figures}, indent=1) + "\n")
    report("ota_gain", figures["ota_gm"] / parameters["ota_gout"])
    report("ota_gm_ms", 1e3 * figures["ota_gm"])
    report("ota_pole1_mhz", 1e-6 * parameters["ota_pole1"])
    report("ota_pole2_mhz", 1e-6 * parameters["ota_pole2"])
    report("ota_up_ua", 1e6 * parameters["ota_up"])
    report("ota_rest_ua", 1e6 * figures["ota_rest_current"])
    report("pair_tail_na", 1e9 * parameters["pair_tail"])
    report("pair_slope", parameters["pair_slope"])
    report("scaled_slope", parameters["scaled_slope"])
    report("scaling_error_pct", 100 * parameters["scaling_error"])
    report("c_f_ff", 1e15 * parameters["c_f"])
    report("c_cross_pf", 1e12 * parameters["c_cross"])
    report("r0_kohm", 1e-3 * parameters["r0"])
    report("c0_pf", 1e12 * figures["c0"])
    report("follower_gain", parameters["follower_gain"])
    report("follower_sink_ua", 1e6 * parameters["follower_sink"])

    # the same charges on transistors and on the model
    transistor_charges, transistor = transistor_heights(blocks)
    model = Simulator(folder / "model", osdi=OSDI, vdd=vdd, temp=temp)
    charges = sweep_charges()
    heights = model_heights(model, parameters, charges)
    on_transistor_charges = [heights[charges.index(min(charges, key=lambda c: abs(c - q)))] for q in transistor_charges]

    transistor_gain = gain_between(transistor_charges, transistor, name="transistor gain")
    model_gain = gain_between(transistor_charges, on_transistor_charges, name="model gain")
    report("middle_gain_transistor_v_per_pc", transistor_gain)
    report("middle_gain_model_v_per_pc", model_gain)
    report("gain_error_pct", gain_error_pct(model_gain, transistor_gain))

    # the linearity rows' figures on the model, at the transistor charges
    eight = charge_gain(transistor_charges, on_transistor_charges, full_charge=FULL_CHARGE)
    report("model_amplitude_mv", 1e3 * on_transistor_charges[transistor_charges.index(0.3)])
    report("model_gain_v_per_pc", eight.gain)
    report("model_inl_eight_pct", eight.inl_pct)
    report("inl_transistor_pct", charge_gain(transistor_charges, transistor, full_charge=FULL_CHARGE).inl_pct)

    # 64-step sweep on the model
    line = charge_gain(charges, heights, full_charge=FULL_CHARGE)
    report("inl_pct", line.inl_pct)
    with open(folder / "sweep.csv", "w") as out:
        out.write("# charge_pc,model_height_v,model_residual_v\n")
        for charge, height, residual in zip(charges, heights, line.residuals):
            out.write(f"{charge:.6g},{height:.9g},{residual:.9g}\n")
    with open(folder / "transistor.csv", "w") as out:
        out.write("# charge_pc,transistor_height_v\n")
        for charge, height in zip(transistor_charges, transistor):
            out.write(f"{charge:.6g},{height:.9g}\n")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model bench: {error}")
