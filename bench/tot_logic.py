"""Command bench tot_logic: the counter's self-checking bench and its reset test in Icarus."""

import re
import shutil
import subprocess
import sys

from common import ROOT, run_folder
from measure import MeasurementError

RTL = "rtl/tot_counter.sv"
# top, source, figure
RUNS = [
    ("tot_counter_tb", "bench/logic/tot_counter_tb.sv", "failures"),
    ("tot_counter_reset_tb", "bench/logic/tot_counter_reset_tb.sv", "unknown_outputs"),
]
FINISH = re.compile(r"\$finish called at ")
REPORTED_LINES = 40


def read_count(text, name):
    """The one line 'name = N' of a simulation's output, N a whole number."""
    lines = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
    if len(lines) != 1:
        raise MeasurementError(f"{len(lines)} lines of {name} in the simulation's output, one expected")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise MeasurementError(f"unreadable line: {lines[0]!r}")
    return int(match.group(1))


def finished(text):
    if not FINISH.search(text):
        raise MeasurementError("the simulation did not reach $finish")
    return text


def simulate(folder, top, source):
    vvp = folder / f"{top}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), "-s", top, RTL, source],
                                 cwd=ROOT, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise MeasurementError(f"iverilog failed on {top}:\n{compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"vvp exited with {run.returncode} on {top}:\n{run.stdout[-2000:]}{run.stderr}")
    return finished(run.stdout)


def main():
    folder = run_folder()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed")
    for top, source, name in RUNS:
        text = simulate(folder, top, source)
        # the bench's own reports of mismatches and coverage, for the log
        reports = [line for line in text.splitlines() if "=" not in line]
        for line in reports[:REPORTED_LINES]:
            print(f"{top}: {line}", file=sys.stderr)
        print(f"{name} = {read_count(text, name)}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"tot_logic: {error}")
