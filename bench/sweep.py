"""The 64-step sweep on the model at every corner, from the model bench runs that make sweep leaves."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError, charge_gain  # noqa: E402
from measure.runs import figures_of, one_figure  # noqa: E402
from model.compare import FULL_CHARGE, read_columns  # noqa: E402

# table columns: heading, figure, format
COLUMNS = [
    ("Model INL, 64 steps (% FS)", "inl_pct", "{:.3f}"),
    ("Model INL, 8 charges (% FS)", "model_inl_eight_pct", "{:.3f}"),
    ("Transistor INL, 8 charges (% FS)", "inl_transistor_pct", "{:.3f}"),
    ("Model gain (V/pC)", "model_gain_v_per_pc", "{:.4f}"),
    ("Gain error, 0.15 to 0.45 pC (%)", "gain_error_pct", "{:.2f}"),
    ("Scaling error e (%)", "scaling_error_pct", "{:.3f}"),
]


def run_folder(folder, corner):
    return folder / corner / "spec" / "model" / corner


def corner_figures(folder, corner):
    log = run_folder(folder, corner) / "command.log"
    if not log.is_file():
        raise MeasurementError(f"model at {corner}: no {log}")
    figures = figures_of(log.read_text(errors="replace"), str(log))
    return {key: one_figure(figures, key, f"model at {corner}") for _, key, _ in COLUMNS}


def summary(folder, corners):
    misses = []
    header = ["Corner"] + [heading for heading, _, _ in COLUMNS]
    rows = []
    for corner in corners:
        try:
            figures = corner_figures(folder, corner)
            rows.append([corner] + [form.format(figures[key]) for _, key, form in COLUMNS])
        except MeasurementError as error:
            misses.append(str(error))
            rows.append([corner] + ["no run"] * len(COLUMNS))
    widths = [max(len(row[k]) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(header, widths)))
    print(rule)
    for row in rows:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)))
    print(rule)
    for miss in misses:
        print(f"miss: {miss}")
    return 1 if misses else 0


def plot(folder, corners, output, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for corner in corners:
        charges, heights, residuals = read_columns(run_folder(folder, corner) / "sweep.csv", 3)
        line = charge_gain(charges, heights, full_charge=FULL_CHARGE)
        axes.plot(charges, 100 * residuals / line.full_scale, label=f"model, {corner}", linewidth=1)
    charges, heights = read_columns(run_folder(folder, "tt") / "transistor.csv", 2)
    line = charge_gain(charges, heights, full_charge=FULL_CHARGE)
    axes.plot(charges, 100 * line.residuals / line.full_scale, "ko", label="transistors, tt")
    axes.set_xlabel("charge (pC)")
    axes.set_ylabel("residual from the fitted line (% FS)")
    axes.set_title("INL residuals: 64 model steps and the eight transistor charges", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, label, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["summary", "plot"])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--output", type=Path)
    parser.add_argument("--label", default="")
    args = parser.parse_args()
    try:
        if args.action == "summary":
            sys.exit(summary(args.folder, args.corners))
        if args.output is None:
            sys.exit("plot needs --output")
        plot(args.folder, args.corners, args.output, args.label)
    except MeasurementError as error:
        sys.exit(f"sweep: {error}")


if __name__ == "__main__":
    main()
