"""Post script of the stability bench: phase margin of each loop and the worst."""

from common import fail_on_bad_run, report, run_folder
from measure import MeasurementError, phase_margin, read_raw, tian_loop_gain

LOOPS = {"charge": ("v(x)", "i(vprobe_x)"), "vload": ("v(vload_sense)", "i(vprobe_vload)")}


def run(path, node, probe):
    plot = read_raw(path)[-1]
    for name in ("frequency", node, probe):
        if name not in plot:
            raise MeasurementError(f"{path}: no vector {name}")
    return plot["frequency"].real, plot[node], plot[probe]


def main():
    folder = run_folder()
    fail_on_bad_run(folder)
    margins = {}
    for loop, (node, probe) in LOOPS.items():
        frequency, v1, i1 = run(folder / f"{loop}_voltage.raw", node, probe)
        _, v2, i2 = run(folder / f"{loop}_current.raw", node, probe)
        margin, crossing = phase_margin(frequency, tian_loop_gain(v1, i1, v2, i2), name=loop)
        margins[loop] = margin
        report(f"{loop}_margin_deg", margin)
        report(f"{loop}_crossing_mhz", crossing / 1e6)
    report("phase_margin_deg", min(margins.values()))


if __name__ == "__main__":
    main()
