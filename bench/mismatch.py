"""Spread of the linearity and leakage figures over the mismatch samples that make mismatch leaves."""

import argparse
import sys
from pathlib import Path

from common import NETLIST, source_commit
from measure import MeasurementError
from measure.runs import farthest, figures_of, one_figure, spread

CORNER = "tt"
# the specification's centre of the charge gain, from which its worst sample is taken
GAIN_CENTRE = 0.85

# figure, bench, heading of the budget table, format, and the centre that its worst is farthest
# from (none: the greatest is the worst)
FIGURES = [
    ("tail_pct", "linearity", "Tail (% FS)", "{:.4f}", None),
    ("inl_pct", "linearity", "INL (% FS)", "{:.4f}", None),
    ("gain_v_per_pc", "linearity", "Charge gain (V/pC)", "{:.4f}", GAIN_CENTRE),
    ("gain_shift_pct", "leakage", "Leakage gain shift (%)", "{:.4f}", None),
    ("scaled_ratio_error_pct", "leakage", "Scaled pair's current ratio error (%)", "{:.3f}", 0.0),
]
COLUMNS = ["figure", "bench", "samples", "mean", "sigma", "least", "greatest", "worst", "nominal"]


def sample_figures(folder, bench, samples):
    """Figures of the nominal run and of each sample of one bench, from their post logs."""
    runs = folder / bench / "spec" / bench
    found = sorted(runs.glob(f"{CORNER}_sample_*"), key=lambda path: int(path.name.rpartition("_")[2]))
    if len(found) != samples:
        raise MeasurementError(f"{runs}: {len(found)} sample runs, {samples} expected")
    logs = [runs / CORNER / "post.log"] + [path / "post.log" for path in found]
    figures = []
    for log in logs:
        if not log.is_file():
            raise MeasurementError(f"{log}: no post log")
        figures.append(figures_of(log.read_text(errors="replace"), str(log)))
    return figures[0], figures[1:]


def netlist_of(folder, bench):
    log = folder / f"{bench}.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no output of signoff sim")
    names = {match.group(1) for match in map(NETLIST.match, log.read_text(errors="replace").splitlines()) if match}
    if len(names) != 1:
        raise MeasurementError(f"{log}: no single netlist named")
    return names.pop()


def summary(args):
    benches = sorted({bench for _, bench, *_ in FIGURES})
    netlists = {netlist_of(args.folder, bench) for bench in benches}
    if len(netlists) != 1:
        raise MeasurementError(f"the benches ran on different netlists: {netlists}")
    runs = {bench: sample_figures(args.folder, bench, args.samples) for bench in benches}
    lines = [f"Mismatch runs at {CORNER}, {args.samples} fixed-seed samples, {netlists.pop()}, {source_commit()}",
             f"The worst is the greatest, or the sample farthest from {GAIN_CENTRE} V/pC for the charge gain "
             "and from zero for the ratio error.", "", " ".join(COLUMNS)]
    for figure, bench, _, _, centre in FIGURES:
        nominal, samples = runs[bench]
        values = [one_figure(sample, figure, f"{bench} sample {k}") for k, sample in enumerate(samples, 1)]
        result = spread(values, figure)
        worst = result.greatest if centre is None else farthest(values, centre, figure)
        numbers = [result.mean, result.sigma, result.least, result.greatest, worst,
                   one_figure(nominal, figure, f"{bench} nominal")]
        lines.append(" ".join([figure, bench, str(result.count)] + [f"{value:.6g}" for value in numbers]))
    (args.folder / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def table(args):
    if not args.summary.is_file():
        raise MeasurementError(f"{args.summary}: no summary")
    text = args.summary.read_text().splitlines()
    rows = {}
    for line in text:
        fields = line.split()
        if fields and fields[0] in {figure for figure, *_ in FIGURES}:
            if len(fields) != len(COLUMNS):
                raise MeasurementError(f"{args.summary}: garbled line: {line}")
            try:
                rows[fields[0]] = dict(zip(COLUMNS[2:], map(float, fields[2:])))
            except ValueError:
                raise MeasurementError(f"{args.summary}: garbled line: {line}") from None
    out = [f"{text[0]}.", "", ".. list-table::", "   :header-rows: 1", "",
           "   * - Figure", "     - Nominal", "     - Mean", "     - Standard deviation", "     - Worst", "     - Samples"]
    for figure, _, heading, style, _ in FIGURES:
        if figure not in rows:
            raise MeasurementError(f"{args.summary}: no line for {figure}")
        row = rows[figure]
        out += [f"   * - {heading}"] + [f"     - {style.format(row[key])}" for key in ("nominal", "mean", "sigma", "worst")]
        out.append(f"     - {int(row['samples'])}")
    print("\n".join(out))
    return 0


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    collect = commands.add_parser("summary", help="collect the sample runs into FOLDER/summary.txt")
    collect.add_argument("folder", type=Path)
    collect.add_argument("--samples", type=int, required=True)
    rows = commands.add_parser("table", help="print the budget's rows from a summary")
    rows.add_argument("summary", type=Path)
    args = parser.parse_args()
    try:
        return summary(args) if args.command == "summary" else table(args)
    except MeasurementError as error:
        print(error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
