"""Pile-up curves of the model: pileup_curves.py RESULTS PAIRS_PNG RATE_PNG --command "...".

RESULTS is the results.json that bench/pileup.py leaves. The PNGs are committed beside this script;
each names the command, the model and the core and corner its parameters come from.
"""

import argparse
import json
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedLocator, NullFormatter, NullLocator  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError  # noqa: E402

SIZE = (7.78, 6.0)
DPI = 90
COLOURS = {0.0: "black", 0.5: "tab:red", -0.5: "tab:blue"}
# losses below this many % FS are drawn on a linear scale around zero
LINEAR_BELOW = 0.01


def results_of(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no results (run bench/pileup.py first)")
    try:
        results = json.loads(path.read_text())
        for key in ("pairs", "trains", "transistor", "limit_pct", "spacing_us", "floor_v", "estimates_kcps", "source"):
            results[key]
    except (ValueError, KeyError, TypeError):
        raise MeasurementError(f"{path}: garbled results") from None
    if not results["pairs"] or not results["trains"]:
        raise MeasurementError(f"{path}: no pair or train rows")
    return results


def by_leakage(rows, key):
    curves = {}
    for row in rows:
        curves.setdefault(row["leakage_na"], []).append(row)
    return {leak: sorted(rows, key=lambda r: r[key]) for leak, rows in sorted(curves.items())}


def finish(figure, results, command, output):
    text = "\n".join(textwrap.wrap(command, 130) + textwrap.wrap(results["source"], 130))
    figure.text(0.01, 0.01, text, fontsize=7, va="bottom", color="0.3")
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def pairs(results, command, output):
    figure, (loss, lowest) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    grid = [r for r in results["pairs"] if r["grid"]]
    for leak, rows in by_leakage(grid, "spacing_us").items():
        spacing = [r["spacing_us"] for r in rows]
        colour = COLOURS.get(leak)
        loss.plot(spacing, [r["loss_pct"] for r in rows], "o-", ms=3, lw=1, color=colour,
                  label=f"model, {leak:+.1f} nA")
        lowest.plot(spacing, [r["x_lowest_v"] for r in rows], "o-", ms=3, lw=1, color=colour)
    transistor = results["transistor"]
    spacing = results["spacing_us"]
    model = [r for r in results["pairs"] if r["leakage_na"] == 0 and abs(r["spacing_us"] - spacing) < 1e-6]
    if len(model) != 1:
        raise MeasurementError(f"no single model pair at {spacing:g} us and 0 nA")
    loss.plot([spacing], [model[0]["loss_pct"]], "o", ms=8, mfc="none", color="tab:green",
              label=f"model, 0 nA: {model[0]['loss_pct']:.2f}% at {spacing:g} us")
    lowest.plot([spacing], [model[0]["x_lowest_v"]], "o", ms=8, mfc="none", color="tab:green")
    loss.plot([spacing], [transistor["loss_pct"]], "*", ms=11, color="tab:green",
              label=f"transistors, 0 nA: {transistor['loss_pct']:.1f}% at {spacing:g} us")
    lowest.plot([spacing], [transistor["x_lowest_v"]], "*", ms=11, color="tab:green")
    loss.axhline(results["limit_pct"], color="gray", ls="--", lw=0.8)
    loss.annotate(f"loses charge above {results['limit_pct']:g}% FS", (spacing, results["limit_pct"]),
                  xytext=(40, 4), textcoords="offset points", fontsize=7, color="0.3")
    loss.set_xscale("log")
    loss.set_yscale("symlog", linthresh=LINEAR_BELOW)
    largest = max([r["loss_pct"] for r in results["pairs"]] + [transistor["loss_pct"]])
    loss.set_ylim(0, 3 * largest)
    loss.set_ylabel("second pulse short by (% FS)")
    loss.set_title("Two full-scale pulses: the second against a lone one", fontsize=10)
    loss.legend(fontsize=7, loc="upper right")
    lowest.axhline(results["floor_v"], color="tab:green", ls=":", lw=0.8)
    lowest.annotate("lowest x of the transistor pair", (max(r["spacing_us"] for r in grid), results["floor_v"]),
                    xytext=(-150, 3), textcoords="offset points", fontsize=7, color="tab:green")
    lowest.set_ylabel("lowest x (V)")
    lowest.set_xlabel("spacing of the two charges (us)")
    for axes in (loss, lowest):
        axes.grid(alpha=0.3, which="both")
    finish(figure, results, command, output)


def rates(results, command, output):
    figure, (fraction, lowest) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for leak, rows in by_leakage(results["trains"], "rate_kcps").items():
        rate = [r["rate_kcps"] for r in rows]
        colour = COLOURS.get(leak)
        fraction.plot(rate, [100 * r["loss_fraction"] for r in rows], "o-", ms=3, lw=1, color=colour,
                      label=f"{leak:+.1f} nA")
        lowest.plot(rate, [r["x_lowest_v"] for r in rows], "o-", ms=3, lw=1, color=colour)
        estimate = results["estimates_kcps"][f"{leak:+.1f}"]
        for axes in (fraction, lowest):
            axes.axvline(estimate, color=colour, ls=":", lw=0.8)
    fraction.set_xscale("log")
    ticks = [t for t in (0.25, 0.5, 1, 2, 4, 8) if min(rate) <= t <= max(rate)]
    fraction.xaxis.set_major_locator(FixedLocator(ticks))
    fraction.xaxis.set_minor_locator(NullLocator())
    fraction.xaxis.set_minor_formatter(NullFormatter())
    lowest.set_xticks(ticks, [f"{t:g}" for t in ticks])
    fraction.set_ylabel("judged pulses that lose charge (%)")
    fraction.set_title("Poisson trains of 0.3 pC; dotted: (1 nA - leakage) / 0.3 pC", fontsize=10)
    fraction.legend(fontsize=7, loc="upper left")
    lowest.axhline(results["floor_v"], color="tab:green", ls=":", lw=0.8)
    lowest.annotate("lowest x of the transistor pair", (rate[0], results["floor_v"]), xytext=(2, 3),
                    textcoords="offset points", fontsize=7, color="tab:green")
    lowest.set_ylabel("lowest x (V)")
    lowest.set_xlabel("mean rate (kcps)")
    for axes in (fraction, lowest):
        axes.grid(alpha=0.3, which="both")
    finish(figure, results, command, output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("results", type=Path)
    parser.add_argument("pairs_png", type=Path)
    parser.add_argument("rate_png", type=Path)
    parser.add_argument("--command", required=True, help="the command that made the results, printed on the plots")
    args = parser.parse_args()
    try:
        results = results_of(args.results)
        pairs(results, args.command, args.pairs_png)
        rates(results, args.command, args.rate_png)
    except MeasurementError as error:
        sys.exit(f"pileup_curves.py: {error}")


if __name__ == "__main__":
    main()
