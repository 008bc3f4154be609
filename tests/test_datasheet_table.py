import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

from datasheet_table import limit_text, read_values, worst  # noqa: E402
from measure import MeasurementError  # noqa: E402


def test_read_values_groups_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ninl,tt,0.098,% FS,schematic\ninl,ff_hot,0.144,% FS,schematic\n"
                    "tail_mismatch,tt sample 2,0.02,% FS,schematic\ntail_mismatch,tt sample 3,0.01,% FS,schematic\n")
    values = read_values(path)
    assert values["inl"] == {"tt": [0.098], "ff_hot": [0.144]}
    assert values["tail_mismatch"]["tt"] == [0.02, 0.01]


def test_read_values_refuses_garbled_and_missing_files(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ninl,tt,abc\n")
    with pytest.raises(MeasurementError, match="garbled"):
        read_values(path)
    path.write_text("a,b\n1,2\n")
    with pytest.raises(MeasurementError, match="not a values file"):
        read_values(path)
    with pytest.raises(MeasurementError, match="no values file"):
        read_values(tmp_path / "none.csv")


def test_worst_picks_the_side_of_the_limit_in_both_orders():
    assert worst({"max": 0.1}, [0.02, 0.05]) == 0.05
    assert worst({"max": 0.1}, [0.05, 0.02]) == 0.05
    assert worst({"min": 60}, [70, 65]) == 65
    assert worst({"min": 60}, [65, 70]) == 65
    assert worst({"min": 200, "max": 300}, [210, 260]) == 210
    assert worst({"min": 200, "max": 300}, [260, 210]) == 210


def test_limit_text():
    assert limit_text({"min": 0.7225, "max": 0.9775, "unit": "V/pC"}) == "0.7225 to 0.9775 V/pC"
    assert limit_text({"max": 50, "unit": "ms"}) == "at most 50 ms"
    assert limit_text({"min": 60, "unit": "deg"}) == "at least 60 deg"
