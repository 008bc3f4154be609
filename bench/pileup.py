"""Pile-up records on the model: two full-scale pulses at shrinking spacing, and Poisson trains.

pileup.py --model RUN --transistor RUN --out FOLDER. --model is a signoff sim --out folder of the model
bench at one corner, whose parameters.json the model decks take; --transistor one of the pileup_pair
bench at the same corner. FOLDER receives the decks, results.json and summary.txt.
"""

import argparse
import json
import queue
import re
import sys
import threading
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError  # noqa: E402
from measure.pileup import (LOSS_LIMIT_PCT, PEAK_WINDOW, QUIET, height_after, loss_fraction, loss_pct,  # noqa: E402
                            loses_charge, onset_spacing, rate_ceiling, train_heights)
from measure.runs import figures_of, one_figure  # noqa: E402
from measure.series import checked_series  # noqa: E402
from model.charges import charge_points, poisson_starts, pwl_source  # noqa: E402
from model.simulate import Simulator  # noqa: E402

OSDI = ROOT / "build" / "model" / "channel.osdi"
DECK = ROOT / "bench" / "model" / "train.spice"
PAIR_DECK = ROOT / "bench" / "pileup_pair.spice"
INCLUDE = ".include charges.spice"
SPACING = re.compile(r"^\.param\s+spacing\s*=\s*(\d+(?:\.\d+)?)u\s*$", re.MULTILINE)
VDD = re.compile(r"^\.param vdd=(\S+)$", re.MULTILINE)
TEMP = re.compile(r"^\.temp (\S+)$", re.MULTILINE)

START = 2e-6
FULL_CHARGE = 0.6e-12
TRAIN_CHARGE = 0.3e-12
LEAKAGES = [0.0, 0.5e-9, -0.5e-9]
SPACINGS = np.geomspace(1e-3, 10e-6, 21)
RATES = 250 * 2 ** (np.arange(21) / 4)
PULSES = 1000
SEED = 1
# the most current the reset pair removes from in, as the architecture takes it
RESET_LIMIT = 1e-9
# the record runs past the last charge by the peak window and more
TAIL = 10e-6
WORKERS = 2


def model_run(folder):
    """Parameters, supply and temperature of one model bench run."""
    corners = sorted(p for p in (Path(folder) / "spec" / "model").glob("*") if p.is_dir())
    if len(corners) != 1:
        raise MeasurementError(f"{folder}: expected one corner of the model bench, found {len(corners)}")
    path = corners[0]
    parameters_file = path / "parameters.json"
    if not parameters_file.is_file():
        raise MeasurementError(f"{parameters_file}: no parameters (the model bench did not finish)")
    try:
        parameters = json.loads(parameters_file.read_text())["model"]
    except (ValueError, KeyError):
        raise MeasurementError(f"{parameters_file}: garbled, no model parameters") from None
    deck = path / "model" / "pulse_1.spice"
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no model deck to take the supply and temperature from")
    text = deck.read_text()
    vdd, temp = VDD.search(text), TEMP.search(text)
    if not (vdd and temp):
        raise MeasurementError(f"{deck}: no supply or temperature")
    return path, parameters, float(vdd.group(1)), float(temp.group(1))


def core_of(path):
    """Whether a run simulated the drawn core extracted, from its cells.spice."""
    cells = Path(path) / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"{cells}: no cells.spice")
    return "extracted core" if "* core, extracted by Magic" in cells.read_text(errors="replace").splitlines() \
        else "schematic core"


def calibration_spacing(deck=PAIR_DECK):
    match = SPACING.findall(deck.read_text())
    if len(match) != 1:
        raise MeasurementError(f"{deck}: expected one '.param spacing=...u' line")
    return 1e-6 * float(match[0])


def transistor_figures(folder, spacing):
    """The pileup_pair bench's printed figures and its run folder, checked against the deck's spacing."""
    corners = sorted(p for p in (Path(folder) / "spec" / "pileup_pair").glob("*") if p.is_dir())
    if len(corners) != 1:
        raise MeasurementError(f"{folder}: expected one corner of the pileup_pair bench, found {len(corners)}")
    log = corners[0] / "post.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no transistor calibration run (make pileup makes it)")
    figures = figures_of(log.read_text(errors="replace"), str(log))
    found = {key: one_figure(figures, key, str(log))
             for key in ("spacing_us", "lone_height_mv", "second_height_mv", "loss_pct", "x_lowest_v")}
    if abs(found["spacing_us"] - 1e6 * spacing) > 1e-6:
        raise MeasurementError(f"{log}: run at {found['spacing_us']:g} us, the deck now says {1e6 * spacing:g} us")
    return found, corners[0]


class Runner:
    """Runs the train deck in its own folder, one ngspice process at a time."""

    def __init__(self, folder, parameters, vdd, temp):
        self.simulator = Simulator(folder, osdi=OSDI, vdd=vdd, temp=temp)
        self.parameters = parameters
        self.body = DECK.read_text()
        if self.body.count(INCLUDE) != 1:
            raise MeasurementError(f"{DECK}: expected one '{INCLUDE}' line")

    def run(self, name, starts, charge, leakage):
        """Time, out and x of one train."""
        times, current = charge_points(starts, charge)
        charges = self.simulator.folder / f"{name}.charges"
        charges.write_text(pwl_source("icharges", "in", times, current))
        body = self.body.replace(INCLUDE, f".include {charges.name}")
        parameters = dict(self.parameters, leakage=leakage, stop=float(starts[-1]) + TAIL)
        wave = self.simulator.run(None, name, parameters, ["train.raw"], body=body)["train.raw"][0]
        for key in ("time", "v(out)", "v(nchannel#x)"):
            if key not in wave:
                raise MeasurementError(f"{name}: no {key} in train.raw")
        time, out = checked_series(wave["time"].real, wave["v(out)"].real, f"{name} out")
        _, x = checked_series(wave["time"].real, wave["v(nchannel#x)"].real, f"{name} x")
        return time, out, x


def run_all(tasks, runners, measure):
    """Each task (name, starts, charge, leakage) on the first free runner; measure(task, time, out, x) by name.

    Only the measured figures are kept, not the records.
    """
    pending = queue.Queue()
    for task in tasks:
        pending.put(task)
    results, errors = {}, []

    def work(runner):
        while not errors:
            try:
                task = pending.get_nowait()
            except queue.Empty:
                return
            try:
                results[task[0]] = measure(task, *runner.run(*task))
            except MeasurementError as error:
                errors.append(error)

    threads = [threading.Thread(target=work, args=(runner,)) for runner in runners]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return results


def label(leakage):
    return f"{1e9 * leakage:+.1f}na".replace("+", "p").replace("-", "m").replace(".", "p")


def lone_heights(runners):
    """Lone full-scale and train-charge heights at each leakage."""
    tasks = [(f"lone_{q}_{label(leak)}", np.array([START]), charge, leak)
             for leak in LEAKAGES for q, charge in (("full", FULL_CHARGE), ("train", TRAIN_CHARGE))]
    heights = run_all(tasks, runners, lambda task, time, out, x: height_after(time, out, START, name=task[0]))
    return {(leak, q): heights[f"lone_{q}_{label(leak)}"] for leak in LEAKAGES for q in ("full", "train")}


def pairs(runners, lone, spacings):
    def measure(task, time, out, x):
        name, starts, _, leak = task
        second = height_after(time, out, starts[1], name=f"{name} out")
        full = lone[leak, "full"]
        spacing = starts[1] - starts[0]
        return {"leakage_na": 1e9 * leak, "spacing_us": 1e6 * spacing,
                "grid": bool(np.any(np.abs(SPACINGS - spacing) < 1e-12)),
                "second_height_mv": 1e3 * second, "loss_pct": float(loss_pct(second, full, full)),
                "x_lowest_v": float(np.min(x))}

    tasks = [(f"pair_{1e6 * s:.4g}us_{label(leak)}", np.array([START, START + s]), FULL_CHARGE, leak)
             for leak in LEAKAGES for s in spacings]
    rows = run_all(tasks, runners, measure)
    return [rows[task[0]] for task in tasks]


def trains(runners, lone):
    def measure(task, time, out, x):
        name, starts, _, leak = task
        judged, heights = train_heights(time, out, starts, name=f"{name} out")
        losses = loss_pct(heights, lone[leak, "train"], lone[leak, "full"])
        return {"leakage_na": 1e9 * leak, "rate_kcps": 1e-3 * rates[name], "pulses": PULSES,
                "mean_rate_kcps": 1e-3 * (len(starts) - 1) / (starts[-1] - starts[0]),
                "judged": int(judged.size), "losing": int(np.count_nonzero(loses_charge(losses))),
                "loss_fraction": loss_fraction(losses), "worst_loss_pct": float(np.max(losses)),
                "x_lowest_v": float(np.min(x))}

    tasks = [(f"train_{rate:.0f}cps_{label(leak)}", poisson_starts(rate, PULSES, SEED, START), TRAIN_CHARGE, leak)
             for leak in LEAKAGES for rate in RATES]
    rates = {task[0]: rate for task, rate in zip(tasks, list(RATES) * len(LEAKAGES))}
    rows = run_all(tasks, runners, measure)
    return [rows[task[0]] for task in tasks]


def summary(pair_rows, train_rows, lone, spacing, transistor, floor):
    lines = [f"loses charge: short of a lone pulse by more than {LOSS_LIMIT_PCT}% of full scale",
             f"judged pulses: at least {1e6 * QUIET:g} us after the one before and {1e6 * PEAK_WINDOW:g} us "
             f"before the next"]
    for leak in LEAKAGES:
        lines.append(f"lone heights at {1e9 * leak:+.1f} nA: full scale {1e3 * lone[leak, 'full']:.3f} mV, "
                     f"{1e12 * TRAIN_CHARGE:g} pC {1e3 * lone[leak, 'train']:.3f} mV")

    # pairs
    for leak in LEAKAGES:
        rows = [r for r in pair_rows if r["leakage_na"] == 1e9 * leak]
        grid = [r for r in rows if r["grid"]]
        onset = onset_spacing([r["spacing_us"] for r in grid], [r["loss_pct"] for r in grid])
        if onset.spacing is None:
            text = f"no spacing down to {1e6 * SPACINGS.min():g} us loses charge"
        elif onset.larger is None:
            text = f"loses charge already at {onset.spacing:.4g} us, the largest spacing"
        else:
            text = (f"largest spacing that loses charge {onset.spacing:.4g} us, next larger {onset.larger:.4g} us; "
                    f"the loss crosses the limit near {onset.crossing:.3g} us")
        # the onset again, with x below the floor in place of a loss
        above = onset_spacing([r["spacing_us"] for r in grid], [floor - r["x_lowest_v"] for r in grid], limit=0)
        text += (f"; x stays above the transistors' {floor:.3f} V down to {above.larger:.4g} us" if above.larger
                 else f"; x stays above the transistors' {floor:.3f} V at every spacing" if above.spacing is None
                 else f"; x goes below the transistors' {floor:.3f} V already at {above.spacing:.4g} us")
        lines.append(f"pair onset at {1e9 * leak:+.1f} nA: {text}")
    model = next(r for r in pair_rows if r["leakage_na"] == 0 and abs(r["spacing_us"] - 1e6 * spacing) < 1e-6)
    lines.append(f"calibration at {1e6 * spacing:g} us, 0 nA: transistors lose {transistor['loss_pct']:.3f}% "
                 f"(x down to {transistor['x_lowest_v']:.3f} V), the model {model['loss_pct']:.3f}% "
                 f"(x down to {model['x_lowest_v']:.3f} V)")

    # trains
    for leak in LEAKAGES:
        rows = [r for r in train_rows if r["leakage_na"] == 1e9 * leak]
        rates = [r["rate_kcps"] for r in rows]
        ceiling = rate_ceiling(rates, [r["loss_fraction"] for r in rows])
        below_floor = rate_ceiling(rates, [float(r["x_lowest_v"] < floor) for r in rows])
        estimate = 1e-3 * (RESET_LIMIT - leak) / TRAIN_CHARGE
        if ceiling.losing is None:
            text = f"no judged pulse loses charge up to {max(rates):.3g} kcps"
        elif ceiling.rate is None:
            text = f"pulses lose charge already at {ceiling.losing:.3g} kcps, the lowest rate"
        else:
            text = f"ceiling {ceiling.rate:.3g} kcps, first loss at {ceiling.losing:.3g} kcps"
        text += f"; estimate (1 nA - leakage)/{1e12 * TRAIN_CHARGE:g} pC = {estimate:.3g} kcps"
        if below_floor.losing is None:
            text += f"; x stays above {floor:.3f} V up to {max(rates):.3g} kcps"
        elif below_floor.rate is None:
            text += f"; x goes below {floor:.3f} V already at {below_floor.losing:.3g} kcps"
        else:
            text += f"; x stays above {floor:.3f} V up to {below_floor.rate:.3g} kcps"
        lines.append(f"rate at {1e9 * leak:+.1f} nA: {text}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, required=True, help="signoff sim --out folder of the model bench")
    parser.add_argument("--transistor", type=Path, required=True, help="signoff sim --out folder of pileup_pair")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    began = clock.time()

    path, parameters, vdd, temp = model_run(args.model)
    spacing = calibration_spacing()
    transistor, transistor_path = transistor_figures(args.transistor, spacing)
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI}: the model is not compiled (make model)")
    args.out.mkdir(parents=True, exist_ok=True)
    runners = [Runner(args.out / f"worker_{k + 1}", parameters, vdd, temp) for k in range(WORKERS)]

    lone = lone_heights(runners)
    pair_rows = pairs(runners, lone, sorted(set(SPACINGS) | {spacing}, reverse=True))
    train_rows = trains(runners, lone)
    floor = transistor["x_lowest_v"]
    lines = summary(pair_rows, train_rows, lone, spacing, transistor, floor)
    lines.append(f"model runs: {len(pair_rows) + len(train_rows) + 2 * len(LEAKAGES)} in {clock.time() - began:.0f} s")

    source = (f"model (Verilog-A awake_channel), parameters from the model bench on the {core_of(path)} at "
              f"{path.name} ({vdd:g} V, {temp:g} C); transistor point from the pileup_pair bench on the "
              f"{core_of(transistor_path)} at {transistor_path.name}")
    results = {"source": source, "limit_pct": LOSS_LIMIT_PCT, "spacing_us": 1e6 * spacing, "floor_v": floor,
               "pulses": PULSES, "seed": SEED, "train_charge_pc": 1e12 * TRAIN_CHARGE,
               "lone_mv": {f"{1e9 * leak:+.1f}": {q: 1e3 * lone[leak, q] for q in ("full", "train")}
                           for leak in LEAKAGES},
               "estimates_kcps": {f"{1e9 * leak:+.1f}": 1e-3 * (RESET_LIMIT - leak) / TRAIN_CHARGE
                                  for leak in LEAKAGES},
               "transistor": transistor, "pairs": pair_rows, "trains": train_rows, "summary": lines}
    (args.out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    (args.out / "summary.txt").write_text("\n".join(lines) + "\n")
    print(source)
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"pileup: {error}")
