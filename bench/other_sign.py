"""Post script of the other_sign bench: gain for charges of the other sign against +0.15 pC."""

from common import check_trigger, fail_on_bad_run, figures_of_log, load_transient, report, run_folder
from measure import MeasurementError, gain_mismatch_pct, signed_height, step_overshoot

START = 2e-6
# x has settled well before this, and the reset pair has moved it by under 1%
SETTLED = START + 0.3e-6
# as in the leakage bench: x moves by about n Vt ln 3 when T1 carries 1.5 of its 2 nA
LEAKAGE_OFFSET_LIMIT_MV = 150.0
REFERENCE = "0.15p"
CHARGES = ["-0.03p", "-0.075p", "-0.15p", REFERENCE]
NAMES = {"-0.03p": "0p03", "-0.075p": "0p075", "-0.15p": "0p15", REFERENCE: "positive_0p15"}
# (file prefix, figure suffix, offset line) of the runs without and with leakage
SETS = [("other_sign", "", "op_x_minus_ref_mv"), ("other_sign_leakage", "_leakage", "op_leaky_x_minus_ref_mv")]


def picocoulomb(text):
    return float(text.rstrip("p"))


def offsets_of(figures, line):
    """The operating-point offsets of x (mV) logged under line, one a charge."""
    offsets = figures.get(line, [])
    if len(offsets) != len(CHARGES):
        raise MeasurementError(f"{len(offsets)} lines of {line} in the log, not {len(CHARGES)}")
    return offsets


def check_operating_points(folder):
    """Refuse a fallback, x off ref at zero leakage, or x past the leakage's reach in the leaky runs."""
    _, figures = figures_of_log(folder)
    fail_on_bad_run(folder, offsets_of(figures, SETS[0][2]))
    fail_on_bad_run(folder, offsets_of(figures, SETS[1][2]), LEAKAGE_OFFSET_LIMIT_MV)


def mismatch(folder, prefix, suffix, waves):
    """Gain mismatch of one set of runs; its waves are added to waves."""
    gains = {}
    for q in CHARGES:
        wave = load_transient(folder / f"{prefix}_{q}")
        waves.append(wave)
        charge = picocoulomb(q)
        # out and x move against the charge's sign
        sign = -1 if charge > 0 else 1
        label = f"{q}C{suffix.replace('_', ', ')}"
        height, _ = signed_height(wave["time"], wave["v(out)"], START, sign, name=f"out at {label}")
        gains[q] = height / abs(charge)
        overshoot, extreme = step_overshoot(wave["time"], wave["v(xchannel.x)"], START, SETTLED, sign,
                                            name=f"x at {label}")
        report(f"gain_v_per_pc{suffix}_{NAMES[q]}", gains[q])
        report(f"x_overshoot_pct{suffix}_{NAMES[q]}", overshoot)
        report(f"x_{'highest' if sign > 0 else 'lowest'}_v{suffix}_{NAMES[q]}", extreme)
    reference = gains.pop(REFERENCE)
    value, _ = gain_mismatch_pct(gains, reference, name=f"other sign against +0.15 pC{suffix.replace('_', ', ')}")
    return value


def main():
    folder = run_folder()
    check_operating_points(folder)
    waves = []
    for prefix, suffix, _ in SETS:
        report(f"gain_mismatch{suffix}_pct", mismatch(folder, prefix, suffix, waves))
    check_trigger(waves)


if __name__ == "__main__":
    main()
