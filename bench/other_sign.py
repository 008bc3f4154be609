"""Post script of the other_sign bench: gain for charges of the other sign against +0.15 pC."""

from common import check_trigger, fail_on_bad_run, load_transient, report, run_folder
from measure import gain_mismatch_pct, signed_height, step_overshoot

START = 2e-6
# x has settled well before this, and the reset pair has moved it by under 1%
SETTLED = START + 0.3e-6
REFERENCE = "0.15p"
CHARGES = ["-0.03p", "-0.075p", "-0.15p", REFERENCE]
NAMES = {"-0.03p": "0p03", "-0.075p": "0p075", "-0.15p": "0p15", REFERENCE: "positive_0p15"}


def picocoulomb(text):
    return float(text.rstrip("p"))


def main():
    folder = run_folder()
    fail_on_bad_run(folder)
    gains = {}
    waves = []
    for q in CHARGES:
        wave = load_transient(folder / f"other_sign_{q}")
        waves.append(wave)
        charge = picocoulomb(q)
        # out and x move against the charge's sign
        sign = -1 if charge > 0 else 1
        height, _ = signed_height(wave["time"], wave["v(out)"], START, sign, name=f"out at {q}C")
        gains[q] = height / abs(charge)
        overshoot, extreme = step_overshoot(wave["time"], wave["v(xchannel.x)"], START, SETTLED, sign,
                                            name=f"x at {q}C")
        report(f"gain_v_per_pc_{NAMES[q]}", gains[q])
        report(f"x_overshoot_pct_{NAMES[q]}", overshoot)
        report(f"x_{'highest' if sign > 0 else 'lowest'}_v_{NAMES[q]}", extreme)
    reference = gains.pop(REFERENCE)
    mismatch, _ = gain_mismatch_pct(gains, reference, name="other sign against +0.15 pC")
    report("gain_mismatch_pct", mismatch)
    check_trigger(waves)


if __name__ == "__main__":
    main()
