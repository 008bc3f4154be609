"""Summary of the crossing runs that make crossings leaves, and the table of doc/crossings.rst from it."""

import argparse
import re
import sys
from pathlib import Path

from common import NETLIST, source_commit
from measure import MeasurementError
from measure.runs import figures_of, one_figure

CONFIG = "signoff/crossings/crossings.toml"

# table columns: heading, bench, figure, the row that judges it, format
COLUMNS = [
    ("Pulse at 0.3 pC (mV)", "function", "amplitude_mv", "function", "{:.1f}"),
    ("Gain (V/pC)", "linearity", "gain_v_per_pc", "charge_gain", "{:.3f}"),
    ("INL (% FS)", "linearity", "inl_pct", "inl", "{:.3f}"),
    ("Tail (% FS)", "linearity", "tail_pct", "tail", "{:.4f}"),
    ("Rise (ns)", "linearity", "rise_ns", "rise_time", "{:.1f}"),
    ("Leakage shift (%)", "leakage", "gain_shift_pct", "leakage_gain_shift", "{:.3f}"),
    ("Lowest x (V)", "linearity", "x_min_v", None, "{:.3f}"),
    ("ENC (e- rms)", "noise", "enc_e", "enc", "{:.1f}"),
    ("Phase margin (deg)", "stability", "phase_margin_deg", "stability", "{:.1f}"),
    ("Settling (ms)", "startup", "settle_ms", "startup", "{:.2f}"),
    ("Other sign (%)", "other_sign", "gain_mismatch_pct", "other_sign", "{:.2f}"),
    ("Other sign at -0.5 nA (%)", "other_sign", "gain_mismatch_leakage_pct", "other_sign_leakage", "{:.2f}"),
    ("Time over threshold INL (%)", "fast_reset", "tot_inl_pct", "fast_reset", "{:.3f}"),
    ("Time over threshold slope (us/pC)", "fast_reset", "tot_slope_us_per_pc", "fast_reset_slope", "{:.2f}"),
]
# the noise bench's shares, e- rms
SHARES = [
    ("R0", "enc_r0_e"),
    ("Core", "enc_core_e"),
    ("Input device and folding sink", "enc_input_device_e"),
    ("Rest of the OTA", "enc_ota_other_e"),
    ("Follower", "enc_follower_e"),
    ("vload buffer", "enc_vload_buffer_e"),
    ("Bias lines", "enc_bias_other_e"),
    ("Fast reset", "enc_fast_reset_e"),
    ("enc", "enc_e"),
    ("Full shot noise", "enc_full_shot_e"),
]
SECTION = re.compile(r"^== (\w+) at (\w+)$")
VERDICT = re.compile(r"^row (\w+), ([^:]+):")


def required(bench):
    figures = [figure for _, name, figure, _, _ in COLUMNS if name == bench]
    return figures + [figure for _, figure in SHARES] if bench == "noise" else figures


def run_section(folder, bench, corner):
    """Summary lines of one run, and what it failed to produce."""
    lines, problems = [f"== {bench} at {corner}"], []
    output = folder / f"{bench}_{corner}.log"
    logs = [folder / f"{bench}_{corner}" / "spec" / bench / corner / name for name in ("run.log", "post.log")]
    figures = {}
    for log in logs:
        if not log.is_file():
            problems.append(f"{bench} at {corner}: no {log.name}")
            continue
        try:
            for key, values in figures_of(log.read_text(errors="replace"), str(log)).items():
                figures.setdefault(key, []).extend(values)
        except MeasurementError as error:
            problems.append(str(error))
    for key in required(bench):
        try:
            one_figure(figures, key, f"{bench} at {corner}")
        except MeasurementError as error:
            problems.append(str(error))
    lines += [f"{key} = {value:.6g}" for key, values in figures.items() for value in values]
    if output.is_file():
        lines += [line for line in output.read_text(errors="replace").splitlines()
                  if VERDICT.match(line) or NETLIST.match(line)]
    else:
        problems.append(f"{bench} at {corner}: no output of signoff sim")
    lines += [f"problem: {problem}" for problem in problems]
    return lines, problems


def summary(args):
    lines = [f"Crossing runs of {CONFIG} at {source_commit()}", ""]
    problems = []
    for corner in args.corners:
        for bench in args.benches:
            section, found = run_section(args.folder, bench, corner)
            lines += section + [""]
            problems += found
    (args.folder / "summary.txt").write_text("\n".join(lines))
    for problem in problems:
        print(problem, file=sys.stderr)
    print(f"{args.folder / 'summary.txt'}: {len(args.corners) * len(args.benches)} runs, "
          f"{len(problems)} problems")
    return 1 if problems else 0


def read_summary(path):
    """Corner -> bench -> (figures, verdicts), and the netlists that signoff named."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no summary")
    runs, netlists, where = {}, set(), None
    text = path.read_text()
    for line in text.splitlines():
        section = SECTION.match(line)
        if section:
            bench, corner = section.groups()
            where = runs.setdefault(corner, {}).setdefault(bench, ({}, {}))
        elif line.startswith("problem:"):
            raise MeasurementError(f"{path}: {line}")
        elif where is not None:
            verdict, netlist = VERDICT.match(line), NETLIST.match(line)
            if verdict:
                where[1][verdict.group(1)] = verdict.group(2).strip()
            elif netlist:
                netlists.add(netlist.group(1))
            else:
                for key, values in figures_of(line, str(path)).items():
                    where[0].setdefault(key, []).extend(values)
    if not runs:
        raise MeasurementError(f"{path}: no runs")
    if len(netlists) != 1:
        raise MeasurementError(f"{path}: the runs name {len(netlists)} different netlists")
    return text.splitlines()[0], runs, netlists.pop()


def cell(runs, corner, bench, figure, row, style):
    figures, verdicts = runs[corner].get(bench, ({}, {}))
    value = style.format(one_figure(figures, figure, f"{bench} at {corner}"))
    if row is None:
        return value
    verdict = verdicts.get(row)
    if verdict is None:
        raise MeasurementError(f"{bench} at {corner}: no verdict of row {row}")
    word = verdict.split()[0]
    return f"{value} {word}" if word in ("met", "missed") else f"{value} ({verdict})"


def table(args):
    header, runs, netlist = read_summary(args.summary)
    out = [f"From {header.partition(' at ')[2]}, on the netlist that signoff names: {netlist}.", "",
           ".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    out += [f"     - {heading}" for heading, *_ in COLUMNS]
    for corner in runs:
        out.append(f"   * - {corner}")
        out += [f"     - {cell(runs, corner, *column[1:])}" for column in COLUMNS]
    print("\n".join(out))
    return 0


def noise_runs(folder):
    """Corner -> figures of each noise run below a folder of signoff's runs (spec/noise/CORNER/post.log)."""
    runs = {}
    for log in sorted(Path(folder).glob("*/post.log")):
        runs[log.parent.name] = figures_of(log.read_text(errors="replace"), str(log))
    if not runs:
        raise MeasurementError(f"{folder}: no noise run")
    return runs


def shares(args):
    """The noise bench's shares at every corner of a summary, or of a folder of noise runs, as a table."""
    if args.runs:
        runs = noise_runs(args.summary)
    else:
        _, summary_runs, _ = read_summary(args.summary)
        runs = {corner: benches["noise"][0] for corner, benches in summary_runs.items() if "noise" in benches}
        if not runs:
            raise MeasurementError(f"{args.summary}: no noise run")
    out = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    out += [f"     - {heading}" for heading, _ in SHARES]
    for corner, figures in runs.items():
        out.append(f"   * - {corner}")
        out += [f"     - {one_figure(figures, figure, f'noise at {corner}'):.1f}" for _, figure in SHARES]
    print("\n".join(out))
    return 0


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    collect = commands.add_parser("summary", help="collect the runs into FOLDER/summary.txt")
    collect.add_argument("folder", type=Path)
    collect.add_argument("--corners", nargs="+", required=True)
    collect.add_argument("--benches", nargs="+", required=True)
    rows = commands.add_parser("table", help="print the table of doc/crossings.rst from a summary")
    rows.add_argument("summary", type=Path)
    noise = commands.add_parser("shares", help="print the noise bench's shares at every corner of a summary")
    noise.add_argument("summary", type=Path, help="a summary, or with --runs a folder such as spec/noise of a run")
    noise.add_argument("--runs", action="store_true", help="read every CORNER/post.log below the folder")
    args = parser.parse_args()
    try:
        return {"summary": summary, "table": table, "shares": shares}[args.command](args)
    except MeasurementError as error:
        print(error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
