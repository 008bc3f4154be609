from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError, read_raw

CASES = Path(__file__).parent / "cases"


def test_real_plot():
    plot = read_raw(CASES / "transient_raw.txt")[0]
    assert plot["__plot__"] == "Transient Analysis"
    assert np.allclose(plot["time"], [0.0, 1e-9, 2e-9])
    assert np.allclose(plot["v(out)"], [1.5, 1.25, -0.5])


def test_complex_plot():
    plot = read_raw(CASES / "ac_raw.txt")[0]
    assert np.allclose(plot["v(x)"], [3 - 4j, 0.5 + 2j])
    assert np.allclose(np.abs(plot["v(x)"][0]), 5.0)


@pytest.mark.parametrize("name, message", [
    ("truncated_raw.txt", "ends inside point"),
    ("garbled_raw.txt", "garbled values"),
    ("missing_raw.txt", "no such raw file"),
])
def test_bad_files_name_themselves(name, message):
    with pytest.raises(MeasurementError, match=message) as error:
        read_raw(CASES / name)
    assert name in str(error.value)


def test_text_that_is_not_raw(tmp_path):
    path = tmp_path / "log.raw"
    path.write_text("Circuit: something\nNo. of Data Rows : 1\n")
    with pytest.raises(MeasurementError, match="no plot"):
        read_raw(path)
