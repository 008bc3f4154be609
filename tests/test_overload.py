import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from overload import OUT_BAND, RESET_LIMIT, START, charge_of, name_of, record  # noqa: E402
from measure import MeasurementError, recovery_time  # noqa: E402


def write_raw(path, time, out, x):
    """an ASCII raw file as ngspice writes it, with v(out) and v(xchannel.x)"""
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 3",
             f"No. Points: {time.size}", "Variables:", "\t0\ttime\ttime", "\t1\tv(out)\tvoltage",
             "\t2\tv(xchannel.x)\tvoltage", "Values:"]
    for k in range(time.size):
        lines += [f" {k}\t{time[k]:.17g}", f"\t{out[k]:.17g}", f"\t{x[k]:.17g}", ""]
    path.write_text("\n".join(lines) + "\n")


def test_names_and_the_expected_time():
    assert name_of("1.2p") == "1p2pc" and name_of("4.8p") == "4p8pc"
    assert charge_of("4.8p") / RESET_LIMIT == pytest.approx(4.8e-3, rel=1e-12)


def test_record_joins_the_short_transient_and_the_long_one(tmp_path):
    # out 0.5 V low from 10 ns after the charge, back along a ramp from 0.95 to 1.05 ms, which the long
    # transient alone holds: within 1 mV at 1.05 ms - 100 us * 1 mV / 0.5 V
    early = np.linspace(0, 30e-6, 301)
    late = np.linspace(0, 3e-3, 1501)
    out = lambda t: np.where(t > START + 1e-8, 1.4 + 0.5 * np.clip((t - START - 0.95e-3) / 1e-4, 0, 1), 1.9)  # noqa: E731
    write_raw(tmp_path / "overload_early_1.2p", early, out(early), np.full_like(early, 2.6))
    write_raw(tmp_path / "overload_1.2p", late, out(late), np.full_like(late, 2.5))
    time, value = record(tmp_path, "1.2p", "v(out)")
    assert np.all(np.diff(time) > 0) and time[300] == 30e-6
    assert recovery_time(time, value, START, OUT_BAND, 1.2e-3) == pytest.approx(1.05e-3 - 1e-4 * 1e-3 / 0.5, rel=1e-6)
    time, x = record(tmp_path, "1.2p", "v(xchannel.x)")
    assert np.all(x[time <= 30e-6] == 2.6) and np.all(x[time > 30e-6] == 2.5)


def test_a_missing_transient_fails(tmp_path):
    late = np.linspace(0, 3e-3, 1501)
    write_raw(tmp_path / "overload_1.2p", late, np.full_like(late, 1.9), np.full_like(late, 2.6))
    with pytest.raises(MeasurementError, match="no such raw file"):
        record(tmp_path, "1.2p", "v(out)")
    write_raw(tmp_path / "overload_early_1.2p", late[:20], np.full(20, 1.9), np.full(20, 2.6))
    with pytest.raises(MeasurementError, match="no v.in. in the transients"):
        record(tmp_path, "1.2p", "v(in)")
