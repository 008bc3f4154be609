"""Post script of the pileup_pair bench: the second full-scale pulse's height against the first's."""

import numpy as np

from common import fail_on_bad_run, load_transient, report, run_folder
from measure import MeasurementError
from measure.pileup import height_after, loss_pct
from measure.series import checked_series

START = 2e-6


def pair_figures(folder, spacing):
    """Heights of the lone first pulse and the second, the second's loss in % of the first, x's lowest value."""
    if not (np.isfinite(spacing) and spacing > 0):
        raise MeasurementError(f"spacing {spacing!r} must be positive")
    wave = load_transient(folder / "pileup_pair")
    for key in ("v(out)", "v(xchannel.x)"):
        if key not in wave:
            raise MeasurementError(f"{folder / 'pileup_pair'}: no {key}")
    time, out = checked_series(wave["time"], wave["v(out)"], "out")
    _, x = checked_series(wave["time"], wave["v(xchannel.x)"], "x")
    lone = height_after(time, out, START, name="out, first pulse")
    second = height_after(time, out, START + spacing, name="out, second pulse")
    return {"lone_height_mv": 1e3 * lone, "second_height_mv": 1e3 * second,
            "loss_pct": float(loss_pct(second, lone, lone)), "x_lowest_v": float(np.min(x))}


def main():
    folder = run_folder()
    figures = fail_on_bad_run(folder)
    spacing = figures.get("spacing_us")
    if not spacing or len(spacing) != 1:
        raise MeasurementError(f"{folder / 'run.log'}: no single spacing_us")
    report("spacing_us", spacing[0])
    for name, value in pair_figures(folder, 1e-6 * spacing[0]).items():
        report(name, value)


if __name__ == "__main__":
    main()
