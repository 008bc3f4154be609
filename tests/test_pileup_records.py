import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

from pileup import calibration_spacing, transistor_figures  # noqa: E402
from pileup_curves import results_of  # noqa: E402
from pileup_pair import pair_figures  # noqa: E402
from measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def write_raw(path, time, out, x):
    """an ASCII raw file as ngspice writes it, with v(out) and v(xchannel.x)"""
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 3",
             f"No. Points: {time.size}", "Variables:", "\t0\ttime\ttime", "\t1\tv(out)\tvoltage",
             "\t2\tv(xchannel.x)\tvoltage", "Values:"]
    for k in range(time.size):
        lines += [f" {k}\t{time[k]:.17g}", f"\t{out[k]:.17g}", f"\t{x[k]:.17g}", ""]
    path.write_text("\n".join(lines) + "\n")


def pair_record(second):
    """two triangular dips 20 us apart, 0.5 V and second V deep, x down to 0.5 V after the second"""
    time = np.arange(0, 30e-6, 2e-9)
    out = np.full_like(time, 1.9)
    for start, height in ((2e-6, 0.5), (22e-6, second)):
        t = time - start
        out -= height * np.interp(t, [0, 150e-9, 600e-9], [0, 1, 0], left=0, right=0)
    x = np.where(time > 22e-6, 0.5, 2.6)
    return time, out, x


# the transistor pair's post script

@pytest.mark.parametrize("second", [0.4, 0.49])
def test_pair_figures_known_answer(tmp_path, second):
    write_raw(tmp_path / "pileup_pair", *pair_record(second))
    found = pair_figures(tmp_path, 20e-6)
    assert found["lone_height_mv"] == pytest.approx(500, rel=1e-9)
    assert found["second_height_mv"] == pytest.approx(1e3 * second, rel=1e-9)
    assert found["loss_pct"] == pytest.approx(100 * (0.5 - second) / 0.5, rel=1e-9)
    assert found["x_lowest_v"] == pytest.approx(0.5)


def test_pair_figures_need_their_record(tmp_path):
    with pytest.raises(MeasurementError, match="no such raw file"):
        pair_figures(tmp_path, 20e-6)
    shutil.copy(CASES / "garbled_raw.txt", tmp_path / "pileup_pair")
    with pytest.raises(MeasurementError):
        pair_figures(tmp_path, 20e-6)
    write_raw(tmp_path / "pileup_pair", *pair_record(0.4))
    with pytest.raises(MeasurementError, match="record ends"):
        pair_figures(tmp_path, 29.5e-6)
    with pytest.raises(MeasurementError, match="must be positive"):
        pair_figures(tmp_path, 0)


# the records script's inputs

def test_calibration_spacing_of_the_deck():
    assert calibration_spacing() == pytest.approx(20e-6)
    with pytest.raises(MeasurementError, match="expected one"):
        calibration_spacing(CASES / "pileup_pair_two_spacings.spice")


def run_folder(tmp_path, log):
    folder = tmp_path / "spec" / "pileup_pair" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / log, folder / "post.log")
    return tmp_path


def test_transistor_figures_read_the_post_log(tmp_path):
    found, folder = transistor_figures(run_folder(tmp_path, "pileup_pair_post.log"), 20e-6)
    assert found["loss_pct"] == pytest.approx(19.8314) and found["x_lowest_v"] == pytest.approx(0.499762)
    assert folder.name == "tt"


def test_transistor_figures_refuse_a_stale_missing_or_garbled_run(tmp_path):
    with pytest.raises(MeasurementError, match="the deck now says 20 us"):
        transistor_figures(run_folder(tmp_path / "stale", "pileup_pair_post_stale.log"), 20e-6)
    with pytest.raises(MeasurementError, match="garbled figure line"):
        transistor_figures(run_folder(tmp_path / "garbled", "pileup_pair_post_garbled.log"), 20e-6)
    with pytest.raises(MeasurementError, match="found 0"):
        transistor_figures(tmp_path / "none", 20e-6)


def test_results_of_refuses_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="garbled"):
        results_of(CASES / "pileup_results_garbled.json")
    with pytest.raises(MeasurementError, match="no results"):
        results_of(tmp_path / "results.json")
    partial = {"pairs": [], "trains": []}
    (tmp_path / "partial.json").write_text(json.dumps(partial))
    with pytest.raises(MeasurementError, match="garbled"):
        results_of(tmp_path / "partial.json")
