"""Post script of the leakage bench: gain shift under 0.5 nA of either sign."""

from common import check_trigger, fail_on_bad_run, load_transient, report, run_folder
from measure import MeasurementError, gain_shift_pct, measure_pulse, scaled_ratio_error_pct

START = 2e-6
# x moves by about n Vt ln 3 when T1 carries 1.5 of its 2 nA; past this it has left the pair's range
LEAKAGE_OFFSET_LIMIT_MV = 150.0
CHARGES = ["0.3p", "0.6p"]
LEAKAGES = ["0.5n", "-0.5n"]
SCALE = 10
POINT = ("node0_minus_in_mv", "drain_difference_mv", "r0_current_na")


def cases(folder):
    """Raw file and operating-point offset of x (mV) of each (leakage, charge) pair, as the deck logged them."""
    files, offsets = {}, {}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "leakage_case":
            files[(fields[2], fields[3])] = folder / f"leakage_{fields[1]}"
        elif len(fields) == 4 and fields[0] == "leakage_offset":
            try:
                offsets[(fields[1], fields[2])] = float(fields[3])
            except ValueError:
                raise MeasurementError(f"garbled offset line: {line}") from None
    return files, offsets


def points(folder):
    """Operating-point figures of each (leakage, charge) pair, as the deck logged them, by name."""
    found = {}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        fields = line.split()
        if fields[:1] != ["leakage_point"]:
            continue
        try:
            if len(fields) != 3 + len(POINT):
                raise ValueError
            found[(fields[1], fields[2])] = dict(zip(POINT, (float(v) for v in fields[3:])))
        except ValueError:
            raise MeasurementError(f"garbled operating-point line: {line}") from None
    return found


def nanoamperes(text):
    if not text.endswith("n"):
        raise MeasurementError(f"leakage {text!r} is not in nA")
    return float(text[:-1])


def amplitude(files, leakage, charge, waves):
    """Pulse height of one case; its wave is added to waves."""
    if (leakage, charge) not in files:
        raise MeasurementError(f"no leakage run logged for {leakage}A and {charge}C")
    wave = load_transient(files[(leakage, charge)])
    waves.append(wave)
    pulse = measure_pulse(wave["time"], wave["v(out)"], START, name=f"out at {charge}C, {leakage}A",
                          fit_end=5e-6, judge_end=5e-6)
    return pulse.amplitude


def main():
    folder = run_folder()
    files, offsets = cases(folder)
    fail_on_bad_run(folder, [v for (i, _), v in offsets.items() if i == "0"])
    fail_on_bad_run(folder, [v for (i, _), v in offsets.items() if i != "0"], LEAKAGE_OFFSET_LIMIT_MV)
    waves = []
    reference = {q: amplitude(files, "0", q, waves) for q in CHARGES}
    shifted = {q: [amplitude(files, i, q, waves) for i in LEAKAGES] for q in CHARGES}
    report("gain_shift_pct", gain_shift_pct(reference, shifted))
    report("x_shift_mv", max(abs(v) for v in offsets.values()))

    # operating points at rest and at +0.5 nA
    found = points(folder)
    for key in (("0", CHARGES[0]), (LEAKAGES[0], CHARGES[0])):
        if key not in found:
            raise MeasurementError(f"no operating point logged for {key[0]}A")
    rest, leaking = found[("0", CHARGES[0])], found[(LEAKAGES[0], CHARGES[0])]
    report("node0_minus_in_mv", rest["node0_minus_in_mv"])
    report("drain_difference_mv", rest["drain_difference_mv"])
    # rbody's current runs from node0 to vload, against T3's pull. At DC the whole leakage
    # leaves in through T1.
    load_change = rest["r0_current_na"] - leaking["r0_current_na"]
    report("scaled_ratio_error_pct", scaled_ratio_error_pct(load_change, nanoamperes(LEAKAGES[0]), SCALE))
    check_trigger(waves)


if __name__ == "__main__":
    main()
