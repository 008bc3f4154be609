import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from measure import MeasurementError  # noqa: E402
from nodeset import leaf_voltages, nodeset_lines, read_rest_point  # noqa: E402

CASES = ROOT / "tests/cases"


def terms(lines):
    found = {}
    for match in re.finditer(r"v\((\S+?)\)=\{(\S+?)([+-]\S+?)\*vdd\}", " ".join(lines)):
        found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return found


def test_lines_through_both_rest_points():
    low = read_rest_point(CASES / "rest_point_3v0.txt")
    high = read_rest_point(CASES / "rest_point_3v6.txt")
    found = terms(nodeset_lines(low, high, 3.0, 3.6))
    assert set(found) == {"in", "xchannel.x", "xchannel.xota.fold"}
    offset, slope = found["in"]
    assert slope == pytest.approx(1.0, abs=1e-4)
    assert offset == pytest.approx(-0.9, abs=1e-4)
    offset, slope = found["xchannel.xota.fold"]
    assert offset + slope * 3.3 == pytest.approx(0.715, abs=1e-4)


def test_swapped_supplies_are_refused():
    low = read_rest_point(CASES / "rest_point_3v0.txt")
    high = read_rest_point(CASES / "rest_point_3v6.txt")
    with pytest.raises(MeasurementError):
        nodeset_lines(high, low, 3.6, 3.0)


def test_the_core_and_device_lines_are_left_out():
    voltages = read_rest_point(CASES / "rest_point_3v0.txt")
    assert "xchannel.xcore.net_1" not in voltages
    assert not any(name.startswith("m.") for name in voltages)
    assert "ibias" not in voltages


def test_missing_listing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_rest_point(tmp_path / "absent.txt")


def test_garbled_voltage_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("in = 2.1\nxchannel.x = two\n")
    with pytest.raises(MeasurementError):
        read_rest_point(path)


def test_listing_without_the_channel_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("ibias = 1.8\n")
    with pytest.raises(MeasurementError):
        read_rest_point(path)


def test_rest_points_naming_different_nodes_fail():
    low = read_rest_point(CASES / "rest_point_3v0.txt")
    high = dict(low)
    high["xchannel.extra"] = 1.0
    with pytest.raises(MeasurementError):
        nodeset_lines(low, high, 3.0, 3.6)


def test_leaf_names_drop_the_channel_and_copy_the_probe_sides():
    leaves = leaf_voltages({"in": 2.4, "xchannel.x": 2.36, "xchannel.vload": 2.5, "xchannel.xota.fold": 0.7})
    assert leaves == {"in": 2.4, "x": 2.36, "x_drive": 2.36, "vload": 2.5, "vload_sense": 2.5, "xota.fold": 0.7}


def test_leaf_names_without_a_probe_node_fail():
    with pytest.raises(MeasurementError, match="vload_sense"):
        leaf_voltages({"in": 2.4, "xchannel.x": 2.36})


def test_leaf_names_that_collide_fail():
    with pytest.raises(MeasurementError, match="two nodes"):
        leaf_voltages({"in": 2.4, "xchannel.in": 2.3, "xchannel.x": 2.36, "xchannel.vload": 2.5})


@pytest.mark.xfail(reason="listed miss: the expected offset of x was worked out as 0.0120, "
                          "but 2.357 - 0.785 * 3.0 is 0.0020", strict=True)
def test_a_node_on_vdd_input_takes_its_share_of_the_drop_first_case():
    low = {"in": 2.1, "xchannel.x": 2.357}
    high = {"in": 2.7, "xchannel.x": 2.828}
    dropped = {"in": 2.3, "xchannel.x": 2.5929}
    text = " ".join(nodeset_lines(low, high, 3.0, 3.6, dropped, 3.3, 0.1))
    assert "v(xchannel.x)={0.0120+0.7850*vdd+0.0040*vdd_input_drop}" in text


def test_a_node_on_vdd_input_takes_its_share_of_the_drop():
    low = {"in": 2.1, "xchannel.x": 2.357}
    high = {"in": 2.7, "xchannel.x": 2.828}
    # at 3.3 V with vdd_input 0.1 V low, in rests 0.1 V lower and x 0.4 mV higher
    dropped = {"in": 2.3, "xchannel.x": 2.5929}
    lines = nodeset_lines(low, high, 3.0, 3.6, dropped, 3.3, 0.1)
    text = " ".join(lines)
    assert "v(in)={-0.9000+1.0000*vdd-1.0000*vdd_input_drop}" in text
    assert "v(xchannel.x)={0.0020+0.7850*vdd+0.0040*vdd_input_drop}" in text


def test_a_node_that_ignores_the_drop_has_no_drop_term():
    low = {"in": 2.1, "xchannel.x": 2.357}
    high = {"in": 2.7, "xchannel.x": 2.828}
    dropped = {"in": 2.4, "xchannel.x": 2.5925}
    text = " ".join(nodeset_lines(low, high, 3.0, 3.6, dropped, 3.3, 0.1))
    assert "vdd_input_drop" not in text


@pytest.mark.parametrize("drop", [0.0, -0.1, None])
def test_the_dropped_rest_point_needs_a_positive_drop(drop):
    low = {"in": 2.1, "xchannel.x": 2.357}
    high = {"in": 2.7, "xchannel.x": 2.828}
    with pytest.raises(MeasurementError):
        nodeset_lines(low, high, 3.0, 3.6, dict(low), 3.3, drop)


def test_the_dropped_rest_point_must_name_the_same_nodes():
    low = {"in": 2.1, "xchannel.x": 2.357}
    high = {"in": 2.7, "xchannel.x": 2.828}
    with pytest.raises(MeasurementError, match="different nodes"):
        nodeset_lines(low, high, 3.0, 3.6, {"in": 2.3}, 3.3, 0.1)
