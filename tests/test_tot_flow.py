import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from tot_flow import (areas, drc_count, least, power_watts, require_open, route_counts,  # noqa: E402
                      unannotated_pins, worst_slack)
from measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_worst_slacks_of_a_timing_log():
    text = case("tot_flow_timing.log")
    assert worst_slack(text, "max") == 4.8125
    assert worst_slack(text, "min") == 0.0476


@pytest.mark.parametrize("text", ["", "worst slack max INF\n", "worst slack max 4.1.2\n",
                                  "worst slack max 1.0\nworst slack max 2.0\n"])
def test_missing_infinite_garbled_or_doubled_slack_fails(text):
    with pytest.raises(MeasurementError):
        worst_slack(text, "max")


@pytest.mark.parametrize("by_corner", [{"slow": 1.5, "fast": -0.2}, {"slow": -0.2, "fast": 1.5}])
def test_least_slack_in_either_corner(by_corner):
    assert least(by_corner, "hold slack") == -0.2


def test_no_corner_fails():
    with pytest.raises(MeasurementError, match="no corner"):
        least({}, "setup slack")


def test_open_outputs_are_the_only_unannotated_drivers():
    pins = unannotated_pins(case("tot_flow_timing.log"))
    assert pins == ["clkload0/Y", "clkload1/Y", "clkload2/Y", r"reset_sync\[0\]$_DFF_PN0__1/LO"]
    require_open(pins, case("tot_flow_netlist.v"))


@pytest.mark.parametrize("pin", [r"count\[5\]$_DFFE_PN0P_/Q", "clkload7/Y"])
def test_unannotated_connected_or_unknown_pin_fails(pin):
    with pytest.raises(MeasurementError):
        require_open([pin], case("tot_flow_netlist.v"))


def test_annotation_report_missing_or_partly_annotated_fails():
    with pytest.raises(MeasurementError, match="no parasitic"):
        unannotated_pins("worst slack max 1.0\n")
    text = case("tot_flow_timing.log").replace("Found 0 partially", "Found 2 partially")
    with pytest.raises(MeasurementError, match="partly"):
        unannotated_pins(text)
    text = case("tot_flow_timing.log").replace("Found 4 unannotated", "Found 5 unannotated")
    with pytest.raises(MeasurementError, match="5 counted"):
        unannotated_pins(text)


def test_total_power_of_a_report():
    assert power_watts(case("tot_flow_power.log")) == pytest.approx(1.615856e-4, rel=1e-9)


def test_garbled_or_missing_power_fails():
    with pytest.raises(MeasurementError, match="unreadable"):
        power_watts(case("tot_flow_power.log").replace("1.615856e-04", "1.615856x-04"))
    with pytest.raises(MeasurementError, match="0 total rows"):
        power_watts(case("tot_flow_power.log").replace("Total ", "Sum "))


def test_drc_report_counts():
    assert drc_count("") == 0
    assert drc_count(case("tot_flow_drc.rpt")) == 2
    with pytest.raises(MeasurementError, match="lists no violation"):
        drc_count("[ERROR DRT-0001] report truncated\n")


def test_route_log_keeps_the_last_counts():
    assert route_counts(case("tot_flow_route.log")) == (0, 0)
    text = case("tot_flow_route.log").replace("violations = 0.", "violations = 3.")
    assert route_counts(text) == (3, 0)


def test_route_log_without_antenna_check_fails():
    text = "".join(line + "\n" for line in case("tot_flow_route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(MeasurementError, match="antenna"):
        route_counts(text)


def test_areas_take_the_die_and_the_cells():
    assert areas(case("tot_flow_metrics.json")) == (4602.94, 2273.43)


def test_garbled_metrics_fail():
    with pytest.raises(MeasurementError, match="unreadable"):
        areas(case("tot_flow_metrics.json")[:-3])
    with pytest.raises(MeasurementError, match="die__area"):
        areas(case("tot_flow_metrics.json").replace('"finish__design__die__area": 4602.94,', ""))
