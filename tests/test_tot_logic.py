import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from tot_logic import finished, read_count  # noqa: E402
from measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_known_run():
    text = finished((CASES / "tot_logic_run.log").read_text())
    assert read_count(text, "failures") == 17
    assert read_count(text, "checks") == 738992


def test_garbled_figure_fails():
    text = (CASES / "tot_logic_garbled.log").read_text()
    with pytest.raises(MeasurementError, match="unreadable"):
        read_count(text, "failures")


@pytest.mark.parametrize("text", ["checks = 5\n", "failures = 0\nfailures = 0\n", "failures = -1\n", "failures =\n"])
def test_missing_doubled_or_signed_figure_fails(text):
    with pytest.raises(MeasurementError):
        read_count(text, "failures")


def test_unfinished_run_fails():
    text = (CASES / "tot_logic_run.log").read_text().replace("$finish called", "stopped")
    with pytest.raises(MeasurementError, match=r"\$finish"):
        finished(text)
