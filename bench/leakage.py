"""Post script of the leakage bench: gain shift under 0.5 nA of either sign."""

from common import fail_on_bad_run, load_transient, report, run_folder
from measure import MeasurementError, gain_shift_pct, measure_pulse

START = 2e-6
# x moves by about n Vt ln 3 when T1 carries 1.5 of its 2 nA; past this it has left the pair's range
LEAKAGE_OFFSET_LIMIT_MV = 150.0
CHARGES = ["0.3p", "0.6p"]
LEAKAGES = ["0.5n", "-0.5n"]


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


def amplitude(files, leakage, charge):
    if (leakage, charge) not in files:
        raise MeasurementError(f"no leakage run logged for {leakage}A and {charge}C")
    wave = load_transient(files[(leakage, charge)])
    pulse = measure_pulse(wave["time"], wave["v(out)"], START, name=f"out at {charge}C, {leakage}A",
                          fit_end=5e-6, judge_end=5e-6)
    return pulse.amplitude


def main():
    folder = run_folder()
    files, offsets = cases(folder)
    fail_on_bad_run(folder, [v for (i, _), v in offsets.items() if i == "0"])
    fail_on_bad_run(folder, [v for (i, _), v in offsets.items() if i != "0"], LEAKAGE_OFFSET_LIMIT_MV)
    reference = {q: amplitude(files, "0", q) for q in CHARGES}
    shifted = {q: [amplitude(files, i, q) for i in LEAKAGES] for q in CHARGES}
    report("gain_shift_pct", gain_shift_pct(reference, shifted))
    report("x_shift_mv", max(abs(v) for v in offsets.values()))


if __name__ == "__main__":
    main()
