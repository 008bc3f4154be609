"""Post script of the supply bench: each pin's step as input charge, and the settling after a large step."""

from common import check_trigger, environment_supply, fail_on_bad_run, load_transient, report, run_folder
from measure import (MeasurementError, input_charge_per_mv, latch_set, measure_pulse, settling_time, shaped_departure,
                     signed_departure)

STEP = 5e-6
REFERENCE_CHARGE = 0.3
FULL_SCALE_CHARGE = 0.6
WINDOW = 100e-6
# out's final level: the mean over the record's last 20 us
TAIL = 20e-6
RUNS = 9
# (pin, file suffix, step, direction, whether the row judges it)
SMALL = [("vdd", "5m", 5e-3, "up", True), ("vdd", "-5m", -5e-3, "down", True),
         ("vdd_input", "5m", 5e-3, "up", False), ("vdd_input", "-5m", -5e-3, "down", False),
         ("vdd_filtered", "5m", 5e-3, "up", True), ("vdd_filtered", "-5m", -5e-3, "down", True)]
LARGE = [("50m", "up"), ("-50m", "down")]
TRIGGER_STATE = "v(xchannel.xtrigger.state)"


def charge_gain(folder):
    """Peak and shaped charge gains (V/pC) of the reference charge, and its wave."""
    wave = load_transient(folder / "supply_charge")
    pulse = measure_pulse(wave["time"], wave["v(out)"], STEP, name="supply reference charge", fit_end=9e-6,
                          judge_end=9e-6)
    shaped, _ = shaped_departure(wave["time"], wave["v(out)"], STEP, 9e-6, name="supply reference charge")
    # out falls for a positive charge
    return pulse.amplitude / REFERENCE_CHARGE, -shaped / REFERENCE_CHARGE, wave


def main():
    folder = run_folder()
    figures = fail_on_bad_run(folder)
    if len(figures["op_x_minus_ref_mv"]) != RUNS:
        raise MeasurementError(f"{len(figures['op_x_minus_ref_mv'])} operating points in the log, not {RUNS}")
    gain, shaped_gain, reference = charge_gain(folder)
    report("charge_gain_v_per_pc", gain)
    report("shaped_gain_v_per_pc", shaped_gain)

    # small steps
    # A step that stays at out weighs about 2.8 times more behind the shaper than a pulse of the same
    # height, so each step is read both ways, and the row takes the worse.
    quiet = [reference]
    worst = {True: 0.0, False: 0.0}
    for pin, suffix, step, direction, judged in SMALL:
        wave = load_transient(folder / f"supply_{pin}_{suffix}")
        quiet.append(wave)
        out, _ = signed_departure(wave["time"], wave["v(out)"], STEP, WINDOW, name=f"out, {pin} {direction}")
        shaped, _ = shaped_departure(wave["time"], wave["v(out)"], STEP, WINDOW, name=f"out, {pin} {direction}")
        vload, _ = signed_departure(wave["time"], wave["v(xchannel.vload)"], STEP, WINDOW,
                                    name=f"vload, {pin} {direction}")
        peak = input_charge_per_mv(out, gain, step)
        behind_shaper = input_charge_per_mv(shaped, shaped_gain, step)
        worst[judged] = max(worst[judged], abs(peak), abs(behind_shaper))
        report(f"{pin}_fc_per_mv_{direction}", peak)
        report(f"{pin}_shaped_fc_per_mv_{direction}", behind_shaper)
        report(f"{pin}_vload_mv_per_mv_{direction}", vload / step)
    report("vdd_rejection_fc_per_mv", worst[True])
    report("vdd_input_rejection_fc_per_mv", worst[False])
    check_trigger(quiet)

    # large steps of vdd
    # out settles to a level that vload's small share of vdd moves, so its settling is judged
    # against that level, whose shift is printed beside it.
    supply = environment_supply("SIGNOFF_VDD")
    band = 1e-3 * gain * FULL_SCALE_CHARGE
    for suffix, direction in LARGE:
        wave = load_transient(folder / f"supply_vdd_large_{suffix}")
        if TRIGGER_STATE not in wave:
            raise MeasurementError(f"no {TRIGGER_STATE} in supply_vdd_large_{suffix}")
        report(f"trigger_set_vdd_large_{direction}", int(latch_set(wave[TRIGGER_STATE], supply / 2)))
        settle, shift = settling_time(wave["time"], wave["v(out)"], STEP, band, TAIL, name=f"out, vdd 50 mV {direction}")
        report(f"settle_us_vdd_large_{direction}", 1e6 * settle)
        report(f"out_shift_mv_vdd_large_{direction}", 1e3 * shift)


if __name__ == "__main__":
    main()
