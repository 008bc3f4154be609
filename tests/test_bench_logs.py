import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from common import fail_on_bad_run  # noqa: E402
from leakage import cases, nanoamperes, points  # noqa: E402
from measure import MeasurementError  # noqa: E402
from other_sign import check_operating_points  # noqa: E402


def write_log(folder, text):
    (folder / "run.log").write_text(text)
    return folder


def test_clean_log_passes(tmp_path):
    folder = write_log(tmp_path, "op_x_minus_ref_mv = -0.52\nop_x_minus_ref_mv = 12.0\n")
    assert fail_on_bad_run(folder)["op_x_minus_ref_mv"] == [-0.52, 12.0]


@pytest.mark.parametrize("offsets", [(-70.0, 1.0), (1.0, -70.0)])
def test_worst_offset_fails_in_either_place(tmp_path, offsets):
    folder = write_log(tmp_path, "".join(f"op_x_minus_ref_mv = {v}\n" for v in offsets))
    with pytest.raises(MeasurementError, match="70.0 mV"):
        fail_on_bad_run(folder)


def test_transient_fallback_fails(tmp_path):
    folder = write_log(tmp_path, "Warning: source stepping failed\nNote: Transient op started\nop_x_minus_ref_mv = 0.1\n")
    with pytest.raises(MeasurementError, match="fell back"):
        fail_on_bad_run(folder)


def test_missing_offset_or_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no ngspice log"):
        fail_on_bad_run(tmp_path)
    folder = write_log(tmp_path, "Circuit: channel\n")
    with pytest.raises(MeasurementError, match="no offset"):
        fail_on_bad_run(folder)


def test_leakage_cases_are_read_from_the_log(tmp_path):
    folder = write_log(tmp_path, "leakage_offset 0 0.3p -0.5\nleakage_case 1 0 0.3p\n"
                                 "leakage_offset -0.5n 0.6p 55.2\nleakage_case 6 -0.5n 0.6p\n")
    files, offsets = cases(folder)
    assert files[("-0.5n", "0.6p")] == folder / "leakage_6"
    assert offsets[("0", "0.3p")] == -0.5
    write_log(tmp_path, "leakage_offset 0 0.3p none\n")
    with pytest.raises(MeasurementError, match="garbled"):
        cases(folder)


def test_leakage_points_are_read_by_name(tmp_path):
    folder = write_log(tmp_path, "leakage_point 0 0.3p 481.869 0.384719 -0.0121161\n"
                                 "leakage_point 0.5n 0.3p 481.367 0.377704 -5.01196\n")
    found = points(folder)
    assert found[("0", "0.3p")] == {"node0_minus_in_mv": 481.869, "drain_difference_mv": 0.384719,
                                    "r0_current_na": -0.0121161}
    assert found[("0.5n", "0.3p")]["r0_current_na"] == -5.01196


@pytest.mark.parametrize("line", ["leakage_point 0 0.3p 481.9 0.38\n", "leakage_point 0 0.3p 481.9 0.38 nan-ish\n"])
def test_garbled_leakage_point_fails(tmp_path, line):
    with pytest.raises(MeasurementError, match="garbled"):
        points(write_log(tmp_path, line))


def test_leakage_values_in_nanoamperes():
    assert nanoamperes("0.5n") == 0.5
    assert nanoamperes("-0.5n") == -0.5
    with pytest.raises(MeasurementError, match="nA"):
        nanoamperes("0.5p")


def other_sign_log(tmp_path, rest, leaky):
    lines = [f"op_x_minus_ref_mv = {v}\n" for v in rest] + [f"op_leaky_x_minus_ref_mv = {v}\n" for v in leaky]
    return write_log(tmp_path, "".join(lines))


def test_other_sign_allows_the_leakage_shift_only_in_the_leaky_runs(tmp_path):
    check_operating_points(other_sign_log(tmp_path, [-1.1, -1.0, -1.2, -1.1], [63.2, 63.1, 63.2, 63.0]))
    with pytest.raises(MeasurementError, match="63.2 mV"):
        check_operating_points(other_sign_log(tmp_path, [-1.1, 63.2, -1.2, -1.1], [63.2, 63.1, 63.2, 63.0]))


@pytest.mark.parametrize("leaky", [(160.0, 63.0, 63.0, 63.0), (63.0, 63.0, 63.0, -160.0)])
def test_other_sign_leaky_offset_past_the_leakage_fails_in_either_place(tmp_path, leaky):
    with pytest.raises(MeasurementError, match="160.0 mV"):
        check_operating_points(other_sign_log(tmp_path, [-1.1] * 4, leaky))


def test_other_sign_missing_or_short_offsets_fail(tmp_path):
    with pytest.raises(MeasurementError, match="0 lines of op_leaky_x_minus_ref_mv"):
        check_operating_points(other_sign_log(tmp_path, [-1.1] * 4, []))
    with pytest.raises(MeasurementError, match="3 lines of op_x_minus_ref_mv"):
        check_operating_points(other_sign_log(tmp_path, [-1.1] * 3, [63.0] * 4))
    folder = write_log(tmp_path, "Note: Transient op started\n" + "op_x_minus_ref_mv = 0.1\n" * 4
                       + "op_leaky_x_minus_ref_mv = 63.0\n" * 4)
    with pytest.raises(MeasurementError, match="fell back"):
        check_operating_points(folder)
