"""Shared steps of the post scripts: run folder, log checks, raw files, printing."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError, latch_set, read_raw  # noqa: E402

OFFSET_LIMIT_MV = 60.0
FALLBACK = re.compile(r"transient op", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
# signoff's last line names the netlists it simulated
NETLIST = re.compile(r"^Not a sign-off\. (.+?); runs in ")
TRIGGER_STATE = "v(xchannel.xtrigger.state)"


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set: run this script from signoff")
    return Path(folder)


def figures_of_log(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no ngspice log")
    text = log.read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                pass
    return text, figures


def fail_on_bad_run(folder, offsets=None, limit=OFFSET_LIMIT_MV):
    """Refuse a run whose operating point fell back to a transient one or left x away from ref.

    offsets (mV) default to the op_x_minus_ref_mv lines of the log.
    """
    text, figures = figures_of_log(folder)
    if FALLBACK.search(text):
        raise MeasurementError(f"{folder / 'run.log'}: the operating point fell back to a transient one")
    if offsets is None:
        offsets = figures.get("op_x_minus_ref_mv")
    if not offsets:
        raise MeasurementError(f"{folder / 'run.log'}: no offset of x from ref")
    worst = max(abs(v) for v in offsets)
    if not worst <= limit:
        raise MeasurementError(f"{folder / 'run.log'}: x sits {worst:.1f} mV from ref at the operating point")
    return figures


def environment_supply(variable):
    """A supply voltage that signoff gives the post script in the environment."""
    value = os.environ.get(variable)
    try:
        supply = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{variable} is {value!r}, not a supply") from None
    if not supply > 0:
        raise MeasurementError(f"{variable} is {supply}, not a supply")
    return supply


def load_transient(path):
    plots = read_raw(path)
    wave = plots[-1]
    if "time" not in wave:
        raise MeasurementError(f"{path}: no time vector")
    return wave


def supply_power(wave, start, window=1e-6):
    """Power from vdd and from vdd_input, each voltage times its current averaged over the window before start."""
    time = wave["time"]
    grid = np.linspace(start - window, start, 201)
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(supply):
        raise MeasurementError("SIGNOFF_VDD is not set")
    for name in ("i(vdd)", "i(vdd_input)", "v(vdd_input)"):
        if name not in wave:
            raise MeasurementError(f"no {name} in the run")
    main = -supply * np.mean(np.interp(grid, time, wave["i(vdd)"]))
    input_supply = -np.mean(np.interp(grid, time, wave["v(vdd_input)"] * wave["i(vdd_input)"]))
    return float(main), float(input_supply)


def check_trigger(waves):
    """Print trigger_set, 1 if the fast reset's latch set in any of the waves, and refuse the run if it did.

    The latch's state is high when set; it counts as set above half the corner's supply.
    """
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(supply):
        raise MeasurementError("SIGNOFF_VDD is not set")
    fired = False
    for wave in waves:
        if TRIGGER_STATE not in wave:
            raise MeasurementError(f"no {TRIGGER_STATE} in the run")
        fired |= latch_set(wave[TRIGGER_STATE], supply / 2, name=TRIGGER_STATE)
    report("trigger_set", int(fired))
    if fired:
        raise MeasurementError("the fast reset's trigger set in a run that must leave it idle")


def report(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def source_commit():
    """The project's commit, and whether the sources differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise MeasurementError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuit", "bench", "measure", "signoff"],
                             cwd=ROOT, capture_output=True, text=True)
    text = f"commit {head.stdout.strip()}"
    if changed.returncode != 0 or changed.stdout.strip():
        text += " with uncommitted changes in circuit, bench, measure or signoff"
    return text
