"""Error budget on the model: each source of INL and tail error taken out, or put in, one at a time.

Reads the parameters.json that a model bench run leaves, runs the nine charges of the linearity
bench on the model for each variant, and prints the table of doc/budget.rst.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError, charge_gain, measure_pulse  # noqa: E402
from model.fit import thermal_voltage  # noqa: E402
from model.simulate import Simulator  # noqa: E402

OSDI = ROOT / "build" / "model" / "channel.osdi"
START = 2e-6
STOP = 37e-6
CHARGES = [0.03, 0.075, 0.15, 0.225, 0.3, 0.375, 0.45, 0.525, 0.6]
FULL_CHARGE = 0.6
LEAKAGE = 0.5e-9
# the scaled pair's ratio error, three standard deviations of the 100-sample mismatch record
SCALING_ERROR = 0.075
# a pinch-off voltage far above the swing makes the input device square-law, nearly linear
STRONG_PINCH = 1.0


def linear_input_device(parameters, figures, temp_c):
    """The OTA's input device in strong inversion with the same g_m at rest."""
    half_width = 2 * parameters["ota_slope"] * thermal_voltage(temp_c)
    a = STRONG_PINCH / half_width
    specific = figures["ota_gm"] * half_width / (2 * np.log1p(np.exp(a)) / (1 + np.exp(-a)))
    return {"ota_pinch": STRONG_PINCH, "ota_specific": specific}


def variants(parameters, figures, temp_c):
    """Name, what it changes, and the parameters it sets."""
    return [
        ("nominal", "the model as fitted", {}),
        ("ideal buffer", "follower without bend or slew limit", {
            "follower_bend2": 0.0, "follower_bend3": 0.0, "follower_sink": 10e-3}),
        # a thousandth rather than none: with none the operating point's matrix is singular
        ("OTA gain x1000", "output conductance a thousandth", {"ota_gout": parameters["ota_gout"] * 1e-3}),
        ("linear OTA input", "input device square-law, same g_m", linear_input_device(parameters, figures, temp_c)),
        ("leakage +0.5 nA", "detector leakage into in", {"leakage": LEAKAGE}),
        ("leakage -0.5 nA", "detector leakage out of in", {"leakage": -LEAKAGE}),
        ("scaling +7.5%", "scaled pair 3 sigma strong", {"scaling_error": parameters["scaling_error"] + SCALING_ERROR}),
        ("scaling -7.5%", "scaled pair 3 sigma weak", {"scaling_error": parameters["scaling_error"] - SCALING_ERROR}),
    ]


def run_variant(simulator, parameters, name):
    pulses = []
    for k, charge in enumerate(CHARGES, 1):
        run = dict(parameters, charge=charge * 1e-12, stop=STOP)
        slug = name.replace(" ", "_").replace("+", "plus").replace("-", "minus").replace(".", "p").replace("%", "")
        plot = simulator.run("pulse", f"{slug}_{k}", run, ["pulse.raw"])["pulse.raw"][0]
        pulses.append(measure_pulse(plot["time"].real, plot["v(out)"].real, START, name=f"{name} at {charge} pC"))
    line = charge_gain(CHARGES[1:], [p.amplitude for p in pulses[1:]], full_charge=FULL_CHARGE)
    tail = max(100 * p.tail_error / line.full_scale for p in pulses)
    return line.gain, line.inl_pct, tail


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of a model bench run, with its parameters.json")
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "budget" / "runs")
    args = parser.parse_args()
    try:
        path = args.run / "parameters.json"
        if not path.is_file():
            raise MeasurementError(f"{path}: no parameters (run the model bench first)")
        saved = json.loads(path.read_text())
        parameters, figures = saved["model"], saved["blocks"]
        simulator = Simulator(args.work, osdi=OSDI, vdd=args.vdd, temp=args.temp)
        results = []
        for name, what, change in variants(parameters, figures, args.temp):
            gain, inl, tail = run_variant(simulator, dict(parameters, **change), name)
            results.append((name, what, gain, inl, tail))
    except (MeasurementError, KeyError) as error:
        sys.exit(f"budget: {error}")
    _, _, gain0, inl0, tail0 = results[0]
    print("=================  ====================================  =========  =========  ==========  =========  ==========")
    print("Variant            Change                                Gain V/pC  INL % FS   INL change  Tail % FS  Tail change")
    print("=================  ====================================  =========  =========  ==========  =========  ==========")
    for name, what, gain, inl, tail in results:
        print(f"{name:<17}  {what:<36}  {gain:<9.4f}  {inl:<9.3f}  {inl - inl0:<+10.3f}  {tail:<9.4f}  {tail - tail0:<+10.4f}")
    print("=================  ====================================  =========  =========  ==========  =========  ==========")


if __name__ == "__main__":
    main()
