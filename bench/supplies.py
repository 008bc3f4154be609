"""Post script of the supplies records: pin currents and trigger_n around a supply event, and each case's figures.

Run as `supplies.py CASE` with CASE one of fall, missing, startup and step, after the deck of that name.
"""

import sys

import numpy as np

from common import FALLBACK, environment_supply, fail_on_bad_run, figures_of_log, load_transient, report, run_folder
from fast_reset import logic_supply
from measure import (MeasurementError, crossings, measure_pulse, pin_current, read_raw, set_states, settle_time,
                     signed_departure)

# pin and the current through its source, which is negative while the pin draws
DIRECT_PINS = {"vdd": "i(vdd)", "vdd_input": "i(vdd_input)", "vdd_logic": "i(vlogic)"}
# behind the board filter, a meter between the filter and the pin
FILTERED_PINS = {"vdd": "i(vdd)", "vdd_input": "i(vinput_pin)", "vdd_logic": "i(vlogic)"}
TRIGGER = "v(trigger_n)"
STATE = "v(xchannel.xtrigger.state)"

# times as in the decks
FALL_START = 10e-6
RAMP_START = 10e-6
RAMP = 10e-6
STEP_START = 5e-6
CHARGE_START = 2e-6
REFERENCE_CHARGE = 0.3e-12

# rest and end windows; the start-up's 80 ms end on 1 ms
WINDOW = 1e-6
END_WINDOW = 1e-3
STEP_SPAN = 100e-6

# the startup bench's tolerances
SETTLE = {"out": ("v(out)", 1e-3), "x": ("v(xchannel.x)", 10e-3), "in": ("v(in)", 10e-3)}
# the timer has started once its node is this far below vdd
TIMER_START_DROP = 0.1


def vectors(wave, names, source):
    missing = [name for name in names if name not in wave]
    if missing:
        raise MeasurementError(f"{source}: no {', '.join(missing)} in the run")
    return [wave[name] for name in names]


def corner_supply():
    return environment_supply("SIGNOFF_VDD")


def pin_figures(wave, pins, event, window, source, prefix="", end_window=None):
    """Each pin's current drawn from its supply in uA: at rest, the largest and the lowest in the record, at the end.

    A negative current flows back into the supply. Times are from the event.
    """
    currents = vectors(wave, pins.values(), source)
    for pin, current in zip(pins, currents):
        figure = pin_current(wave["time"], -current, event, window, end_window, name=f"{source}: {pin}")
        report(f"{prefix}{pin}_rest_ua", 1e6 * figure.rest)
        report(f"{prefix}{pin}_largest_ua", 1e6 * figure.largest)
        report(f"{prefix}{pin}_largest_at_us", 1e6 * (figure.largest_time - event))
        report(f"{prefix}{pin}_lowest_ua", 1e6 * figure.lowest)
        report(f"{prefix}{pin}_lowest_at_us", 1e6 * (figure.lowest_time - event))
        report(f"{prefix}{pin}_end_ua", 1e6 * figure.end)


def trigger_figures(wave, source, prefix="", must_end_idle=False):
    """How often trigger_n set and for how long, read at half of vdd_logic as the counter reads it.

    Returns the set states.
    """
    trigger, state = vectors(wave, (TRIGGER, STATE), source)
    states = set_states(wave["time"], trigger, logic_supply() / 2, active_low=True, name=f"{source}: trigger_n")
    if must_end_idle and states and states[-1].clear_time is None:
        raise MeasurementError(f"{source}: trigger_n is still set at the end of the record; record longer")
    complete = [s for s in states if s.set_time is not None and s.clear_time is not None]
    report(f"{prefix}trigger_sets", sum(1 for s in states if s.set_time is not None))
    report(f"{prefix}trigger_set_at_start", int(bool(states) and states[0].set_time is None))
    report(f"{prefix}trigger_set_at_end", int(bool(states) and states[-1].clear_time is None))
    for k, s in enumerate(complete, 1):
        report(f"{prefix}trigger_at_us_{k}", 1e6 * s.set_time)
        report(f"{prefix}trigger_us_{k}", 1e6 * s.width)
    report(f"{prefix}state_highest_v", float(np.max(state)))
    return states


def refuse_transient_op(folder):
    text, _ = figures_of_log(folder)
    if FALLBACK.search(text):
        raise MeasurementError(f"{folder / 'run.log'}: an operating point fell back to a transient one")


def fall(folder):
    fail_on_bad_run(folder)
    path = folder / "supplies_fall"
    wave = load_transient(path)
    pin_figures(wave, DIRECT_PINS, FALL_START, WINDOW, path.name)
    states = trigger_figures(wave, path.name, must_end_idle=True)
    # vdd when trigger_n last clears
    time, supply = wave["time"], vectors(wave, ("v(vdd)",), path.name)[0]
    if states:
        report("vdd_at_last_clear_v", float(np.interp(states[-1].clear_time, time, supply)))


def missing(folder):
    refuse_transient_op(folder)
    for case in ("vdd", "input"):
        prefix = f"{case}_missing_"
        path = folder / f"supplies_missing_{case}_op"
        point = read_raw(path)[-1]
        for pin, current in zip(DIRECT_PINS, vectors(point, DIRECT_PINS.values(), path.name)):
            report(f"{prefix}op_{pin}_ua", -1e6 * float(current[0]))
        trigger, state = vectors(point, (TRIGGER, STATE), path.name)
        report(f"{prefix}op_trigger_n_v", float(trigger[0]))
        report(f"{prefix}op_state_v", float(state[0]))
        path = folder / f"supplies_missing_{case}"
        wave = load_transient(path)
        # no event: rest is the first microsecond from the operating point
        pin_figures(wave, DIRECT_PINS, WINDOW, WINDOW, path.name, prefix)
        trigger_figures(wave, path.name, prefix)


def startup(folder):
    path = folder / "supplies_startup"
    wave = load_transient(path)
    time = wave["time"]
    pin_figures(wave, FILTERED_PINS, RAMP_START, WINDOW, path.name, end_window=END_WINDOW)
    trigger_figures(wave, path.name)

    # settling from the ramp's start, as the startup bench
    settled = {}
    for node, (vector, tolerance) in SETTLE.items():
        value = vectors(wave, (vector,), path.name)[0]
        settled[node] = settle_time(time, value, tolerance, name=node) - RAMP_START
        report(f"settle_{node}_ms", 1e3 * settled[node])
    report("settle_ms", 1e3 * max(settled.values()))

    # the timer: it starts when its node leaves vdd, and lets go when it falls through half of vdd
    supply, timer, input_supply = vectors(wave, ("v(vdd)", "v(xchannel.startup)", "v(vdd_input)"), path.name)
    after = time >= RAMP_START + RAMP
    starts = [t for t, d in crossings(time[after], (supply - timer)[after], TIMER_START_DROP, "timer") if d > 0]
    if not starts:
        raise MeasurementError(f"{path.name}: the timer never leaves vdd")
    releases = [t for t, d in crossings(time, timer, corner_supply() / 2, "timer") if d < 0]
    if not releases:
        raise MeasurementError(f"{path.name}: the timer never falls through half of vdd")
    report("timer_start_ms", 1e3 * (starts[0] - RAMP_START))
    report("timer_start_vdd_input_v", float(np.interp(starts[0], time, input_supply)))
    report("timer_release_ms", 1e3 * (releases[-1] - RAMP_START))
    report("timer_releases", len(releases))
    report("vdd_input_final_v", float(input_supply[-1]))


def step(folder):
    fail_on_bad_run(folder)
    path = folder / "supplies_step_charge"
    wave = load_transient(path)
    out = vectors(wave, ("v(out)",), path.name)[0]
    pulse = measure_pulse(wave["time"], out, CHARGE_START, name=f"{path.name}: out", fit_end=9e-6, judge_end=9e-6)
    gain = pulse.amplitude / REFERENCE_CHARGE
    report("gain_v_per_pc", 1e-12 * gain)

    path = folder / "supplies_step"
    wave = load_transient(path)
    time = wave["time"]
    supply, out = vectors(wave, ("v(vdd)", "v(out)"), path.name)
    size = float(supply[-1] - np.interp(STEP_START, time, supply))
    if not abs(size) > 1e-3:
        raise MeasurementError(f"{path.name}: vdd steps by {1e3 * size:.3g} mV, no step")
    departure, at = signed_departure(time, out, STEP_START, STEP_SPAN, name=f"{path.name}: out")
    report("step_mv", 1e3 * size)
    report("out_departure_mv", 1e3 * departure)
    report("out_departure_at_us", 1e6 * (at - STEP_START))
    report("charge_fc", 1e15 * departure / gain)
    report("charge_fc_per_mv", 1e15 * departure / gain / (1e3 * size))
    pin_figures(wave, FILTERED_PINS, STEP_START, WINDOW, path.name)
    trigger_figures(wave, path.name)


CASES = {"fall": fall, "missing": missing, "startup": startup, "step": step}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in CASES:
        sys.exit(f"usage: supplies.py {{{','.join(CASES)}}}")
    CASES[sys.argv[1]](run_folder())


if __name__ == "__main__":
    main()
