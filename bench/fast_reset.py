"""Post script of the fast_reset bench: time over threshold against overload charge, and the levels behind it."""


import numpy as np

from common import environment_supply, fail_on_bad_run, load_transient, report, run_folder
from measure import MeasurementError, set_window, tot_line

START = 2e-6
CHARGES = ["1.2p", "2.4p", "3.6p", "4.8p", "6.0p"]
# the deck runs on for at least this long after the release
AFTER_RELEASE = 10e-6
VECTORS = ("time", "v(trigger_n)", "v(in)", "v(xchannel.x)", "v(xchannel.node0)")


def picocoulomb(text):
    return float(text.rstrip("p"))


def logic_supply():
    return environment_supply("SIGNOFF_VDD_LOGIC")


def reset_of(wave, charge, level):
    """Set state on trigger_n and the channel's levels during it."""
    missing = [name for name in VECTORS if name not in wave]
    if missing:
        raise MeasurementError(f"the run at {charge}C has no {', '.join(missing)}")
    time = wave["time"]
    window = set_window(time, wave["v(trigger_n)"], level, active_low=True, name=f"trigger_n at {charge}C")
    if window.set_time < START:
        raise MeasurementError(f"trigger_n at {charge}C sets before the charge arrives")
    if time[-1] - window.clear_time < AFTER_RELEASE:
        raise MeasurementError(f"the run at {charge}C ends {1e6 * (time[-1] - window.clear_time):.2f} us after the release")
    before = time < START
    during = (time >= window.set_time) & (time <= window.clear_time)
    node0 = wave["v(xchannel.node0)"]
    return {
        "window": window,
        "x_release": float(np.interp(window.clear_time, time, wave["v(xchannel.x)"])),
        "in_max": float(np.max(wave["v(in)"])),
        "in_rise": float(np.max(wave["v(in)"]) - np.mean(wave["v(in)"][before])),
        "node0_shift": float(np.max(node0[during]) - np.mean(node0[before])),
    }


def main():
    folder = run_folder()
    fail_on_bad_run(folder)
    level = logic_supply() / 2
    resets = {q: reset_of(load_transient(folder / f"fast_reset_{q}"), q, level) for q in CHARGES}

    widths = [resets[q]["window"].width for q in CHARGES]
    line = tot_line([picocoulomb(q) for q in CHARGES], widths)
    report("tot_inl_pct", line.inl_pct)
    for k, q in enumerate(CHARGES, 1):
        report(f"tot_us_{k}", 1e6 * resets[q]["window"].width)
    report("tot_slope_us_per_pc", 1e6 * line.slope)
    # the charge at which the line's width is zero, near the charge left on C_F at release
    report("tot_offset_pc", -line.intercept / line.slope)
    for k, q in enumerate(CHARGES, 1):
        report(f"set_delay_ns_{k}", 1e9 * (resets[q]["window"].set_time - START))
        report(f"x_release_v_{k}", resets[q]["x_release"])
    report("set_delay_ns", 1e9 * max(r["window"].set_time - START for r in resets.values()))
    report("x_release_v", min(r["x_release"] for r in resets.values()))
    report("in_max_v", max(r["in_max"] for r in resets.values()))
    report("in_rise_v", max(r["in_rise"] for r in resets.values()))
    report("node0_shift_mv", 1e3 * max(r["node0_shift"] for r in resets.values()))


if __name__ == "__main__":
    main()
