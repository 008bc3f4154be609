"""Command bench tot_flow: the counter through the stock OpenROAD flow on sky130hd, timed by OpenSTA."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from common import ROOT, run_folder
from measure import MeasurementError

CONFIG = ROOT / "flow/tot_counter/config.mk"
SDC = ROOT / "flow/tot_counter/constraint.sdc"
DESIGN = "tot_counter"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
# the flow's corners: vdd_logic at 1.6 V and 100 C, and at 1.95 V and -40 C
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
TYPICAL = "tt_025C_1v80"
# transitions per clock on every net but the clock's, about the running count's 2/16 over its bits
ACTIVITY = 0.1
FLOW_CORES = 2
TOOLS = ("make", "yosys", "openroad", "klayout", "sta")

LOAD = """\
read_liberty {liberty}
read_verilog {netlist}
link_design tot_counter
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
"""
TIMING = LOAD + """\
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded -digits 4 -group_path_count 3
"""
POWER = LOAD + """\
set_power_activity -global -activity {activity} -duty 0.5
set_power_activity -input -activity {activity} -duty 0.5
report_power -digits 6
"""


def worst_slack(text, kind):
    """The one 'worst slack max|min N' line of an OpenSTA log, in ns."""
    values = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"{len(values)} lines of worst slack {kind} in the timing log, one expected")
    try:
        slack = float(values[0])
    except ValueError:
        raise MeasurementError(f"unreadable worst slack {kind}: {values[0]!r}") from None
    if not math.isfinite(slack):
        raise MeasurementError(f"worst slack {kind} is {values[0]}: no constrained path")
    return slack


def least(by_corner, name):
    """The worst slack over the corners."""
    if not by_corner:
        raise MeasurementError(f"{name}: no corner timed")
    return min(by_corner.values())


def unannotated_pins(text):
    """Driver pins without parasitics; a partly annotated driver fails."""
    whole = re.search(r"^Found (\d+) unannotated drivers\.$", text, re.MULTILINE)
    partly = re.search(r"^Found (\d+) partially unannotated drivers\.$", text, re.MULTILINE)
    if not whole or not partly:
        raise MeasurementError("the timing log has no parasitic annotation report")
    if int(partly.group(1)):
        raise MeasurementError(f"{partly.group(1)} drivers are partly without parasitics")
    pins = [line.strip() for line in text[whole.end():partly.start()].splitlines() if line.strip()]
    if len(pins) != int(whole.group(1)):
        raise MeasurementError(f"{len(pins)} unannotated drivers listed, {whole.group(1)} counted")
    return pins


def require_open(pins, netlist):
    """Each driver without parasitics must be an output that the netlist leaves unconnected."""
    for pin in pins:
        instance, _, port = pin.replace("\\", "").rpartition("/")
        match = re.search(rf"^\s*\w+\s+\\?{re.escape(instance)}\s*\((.*?)\);", netlist, re.MULTILINE | re.DOTALL)
        if not match:
            raise MeasurementError(f"instance {instance} is not in the netlist")
        if f".{port}(" in match.group(1).replace(" ", ""):
            raise MeasurementError(f"{pin} drives a net that has no parasitics")


def power_watts(text):
    """Total power of an OpenSTA power report, in W."""
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$", text, re.MULTILINE)
    if len(rows) != 1:
        raise MeasurementError(f"{len(rows)} total rows in the power report, one expected")
    try:
        return float(rows[0][3])
    except ValueError:
        raise MeasurementError(f"unreadable total power: {rows[0][3]!r}") from None


def drc_count(text):
    """Violations in the detailed router's DRC report, which is empty when clean."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and not count:
        raise MeasurementError("the routing DRC report is not empty but lists no violation")
    return count


def route_counts(text):
    """The detailed router's last violation count and the last antenna check's net count."""
    drc = re.findall(r"Number of violations = (\d+)\.", text)
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not drc or not antenna:
        raise MeasurementError("the routing log has no violation count or no antenna check")
    return int(drc[-1]), int(antenna[-1])


def areas(text):
    """Die area and standard-cell area from the flow's final metrics, in um²."""
    try:
        pairs = json.loads(text, object_pairs_hook=lambda items: items)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"unreadable metrics: {error}") from None
    found = {}
    for key in ("finish__design__die__area", "finish__design__instance__area__stdcell"):
        values = [value for name, value in pairs if name == key]
        if len(values) != 1 or not isinstance(values[0], (int, float)):
            raise MeasurementError(f"{key}: {values} in the metrics, one number expected")
        found[key] = float(values[0])
    return found["finish__design__die__area"], found["finish__design__instance__area__stdcell"]


def read(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    return path.read_text(errors="replace")


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}; {log}:\n{result.stdout[-3000:]}")
    return result.stdout


def sta(folder, name, script):
    path = folder / f"{name}.tcl"
    path.write_text(script)
    text = run(["sta", "-no_init", "-exit", str(path)], folder / f"{name}.log", folder)
    odd = [line for line in text.splitlines() if line.startswith(("Warning", "Error"))]
    if odd:
        raise MeasurementError(f"OpenSTA warned in {name}: {odd[0]}")
    return text


def main():
    folder = run_folder().resolve()
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise MeasurementError(f"{variable} is not set")
    pdk = Path(os.environ["PDK_ROOT"])
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={FLOW_CORES}"], folder / "flow.log", folder)

    results = work / "results/sky130hd" / DESIGN / "base"
    reports = work / "reports/sky130hd" / DESIGN / "base"
    logs = work / "logs/sky130hd" / DESIGN / "base"
    files = {"netlist": results / "6_final.v", "spef": results / "6_final.spef", "sdc": SDC}
    for path in files.values():
        read(path)

    drc = drc_count(read(reports / "5_route_drc.rpt"))
    read(reports / "drt_antennas.log")
    last_drc, antenna = route_counts(read(logs / "5_2_route.log"))
    if last_drc != drc:
        raise MeasurementError(f"the router's log ends with {last_drc} violations, its report lists {drc}")
    die_area, cell_area = areas(read(logs / "6_report.json"))

    setup = {}
    hold = {}
    netlist = read(files["netlist"])
    for corner, library in CORNERS.items():
        text = sta(folder, f"timing_{corner}", TIMING.format(liberty=pdk / LIBERTY.format(library), **files))
        require_open(unannotated_pins(text), netlist)
        setup[corner] = worst_slack(text, "max")
        hold[corner] = worst_slack(text, "min")
    typical = pdk / LIBERTY.format(TYPICAL)
    power = power_watts(sta(folder, "power_tt", POWER.format(liberty=typical, activity=ACTIVITY, **files)))
    idle = power_watts(sta(folder, "power_idle_tt", POWER.format(liberty=typical, activity=0, **files)))

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {least(setup, 'setup slack'):.4f}")
    print(f"hold_slack_ns = {least(hold, 'hold slack'):.4f}")
    print(f"area_um2 = {die_area:.1f}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"power_idle_mw = {idle * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"tot_flow: {error}")
