"""Post script of the function bench: pulse height, decay and power."""

from common import check_trigger, fail_on_bad_run, load_transient, report, run_folder, supply_power
from measure import measure_pulse

START = 2e-6


def main():
    folder = run_folder()
    fail_on_bad_run(folder)
    wave = load_transient(folder / "function.raw")
    pulse = measure_pulse(wave["time"], wave["v(out)"], START, name="function out", fit_end=9e-6, judge_end=9e-6)
    report("amplitude_mv", 1e3 * pulse.amplitude)
    report("decay_us", 1e6 * pulse.decay)
    report("rise_ns", 1e9 * pulse.rise)
    main, input_supply = supply_power(wave, START)
    report("power_mw", 1e3 * (main + input_supply))
    report("power_vdd_input_mw", 1e3 * input_supply)
    check_trigger([wave])


if __name__ == "__main__":
    main()
