"""Post script of the linearity bench: gain, INL, tail, rise, peak factors and headroom."""

import numpy as np

from common import check_trigger, fail_on_bad_run, load_transient, report, run_folder
from measure import (MeasurementError, charge_gain, fitted_height, measure_pulse, probe_capacitance, read_raw,
                     settled_step, steepest_fall, tracking_capacitance, worst)
from measure.pulse import FIT_START

START = 2e-6
# the detector's trapezoid is 24 ns long
CENTRE = START + 12e-9
CHARGES = ["0.03p", "0.075p", "0.15p", "0.225p", "0.3p", "0.375p", "0.45p", "0.525p", "0.6p"]
FULL_CHARGE = 0.6
# node0's capacitance is read in the shaper's band, out's near the rate of a full-scale edge
CAPACITANCE_FREQUENCY = 100e3
TRACKING_FREQUENCY = 1e6


def picocoulomb(text):
    return float(text.rstrip("p"))


def main():
    folder = run_folder()
    figures = fail_on_bad_run(folder)
    waves = {q: load_transient(folder / f"linearity_{q}") for q in CHARGES}

    pulses = {q: measure_pulse(w["time"], w["v(out)"], START, name=f"out at {q}C") for q, w in waves.items()}

    # charge gain and INL over the eight charges from 0.075 pC
    line_charges = [q for q in CHARGES if picocoulomb(q) >= 0.075]
    line = charge_gain([picocoulomb(q) for q in line_charges], [pulses[q].amplitude for q in line_charges],
                       full_charge=FULL_CHARGE)
    tails = {q: 100.0 * p.tail_error / line.full_scale for q, p in pulses.items()}

    report("gain_v_per_pc", line.gain)
    report("full_scale_v", line.full_scale)
    report("inl_pct", line.inl_pct)
    report("tail_pct", worst(tails.values(), "tail"))
    report("rise_ns", 1e9 * worst((p.rise for p in pulses.values()), "rise"))
    report("decay_us", 1e6 * pulses["0.3p"].decay)
    for k, q in enumerate(CHARGES, 1):
        report(f"peak_factor_{k}", pulses[q].peak_factor)
        report(f"tail_pct_{k}", tails[q])

    # headroom at full scale
    full = waves["0.6p"]
    report("x_min_v", float(np.min(full["v(xchannel.x)"])))
    node0 = {q: measure_pulse(w["time"], w["v(xchannel.node0)"], START, name=f"node0 at {q}C", judge_end=5e-6)
             for q, w in waves.items() if q in ("0.03p", "0.3p", "0.525p", "0.6p")}
    report("node0_swing_v", node0["0.6p"].amplitude)
    report("node0_min_v", float(np.min(full["v(xchannel.node0)"])))

    # steps behind the charge gain at 0.3 pC
    middle = waves["0.3p"]
    report("node0_step_v_per_pc", fitted_height(node0["0.3p"], CENTRE, "node0 at 0.3pC") / picocoulomb("0.3p"))
    x_step = settled_step(middle["time"], middle["v(xchannel.x)"], START, pulses["0.3p"].t_peak + FIT_START, "x at 0.3pC")
    report("x_swing_v_per_pc", x_step / picocoulomb("0.3p"))

    # follower gain from the pulse heights: smallest pulse, and the slope at full scale
    if node0["0.6p"].amplitude <= node0["0.525p"].amplitude:
        raise MeasurementError("node0 does not grow from 0.525 to 0.6 pC")
    report("follower_gain_rest", pulses["0.03p"].amplitude / node0["0.03p"].amplitude)
    report("follower_gain_full_scale", (pulses["0.6p"].amplitude - pulses["0.525p"].amplitude)
           / (node0["0.6p"].amplitude - node0["0.525p"].amplitude))

    # node0's capacitance at rest, and out's fastest fall against node0's steepest fall at full scale
    probes = {}
    for driven in ("node0", "out"):
        plot = read_raw(folder / f"linearity_probe_{driven}")[-1]
        for vector in ("frequency", "v(xchannel.node0)", "v(out)"):
            if vector not in plot:
                raise MeasurementError(f"linearity_probe_{driven}: no vector {vector}")
        probes[driven] = plot
    frequency = np.real(probes["node0"]["frequency"])
    report("node0_capacitance_pf", 1e12 * probe_capacitance(frequency, probes["node0"]["v(xchannel.node0)"],
                                                            CAPACITANCE_FREQUENCY, name="node0"))
    out_capacitance = tracking_capacitance(frequency, probes["node0"]["v(xchannel.node0)"], probes["node0"]["v(out)"],
                                           probes["out"]["v(xchannel.node0)"], probes["out"]["v(out)"],
                                           TRACKING_FREQUENCY, name="out")
    sink = figures.get("sink_current_ua")
    if not sink or not sink[0] > 0:
        raise MeasurementError("no positive sink current in the log")
    out_fall = 1e-6 * sink[0] / out_capacitance
    node0_fall = steepest_fall(full["time"], full["v(xchannel.node0)"], START, START + 1e-6, "node0 at 0.6pC")
    report("out_capacitance_pf", 1e12 * out_capacitance)
    report("out_fall_v_per_us", 1e-6 * out_fall)
    report("node0_fall_v_per_us", 1e-6 * node0_fall)
    report("slew_margin", out_fall / node0_fall)
    check_trigger(waves.values())


if __name__ == "__main__":
    main()
