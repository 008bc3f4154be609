import sys
from argparse import Namespace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import crossings  # noqa: E402
import mismatch  # noqa: E402
from measure import MeasurementError  # noqa: E402

NETLIST_LINE = "Not a sign-off. Schematic of ota, core, load, follower, bias; runs in build/x/spec\n"
# one value for each figure of the crossings table, and whether its row is met
CROSSING = {"amplitude_mv": 247.7, "gain_v_per_pc": 0.8219, "inl_pct": 0.046, "tail_pct": 0.0172, "rise_ns": 72.6,
            "gain_shift_pct": 0.033, "x_min_v": 1.3776, "enc_e": 457.8, "phase_margin_deg": 71.7, "settle_ms": 16.5,
            "gain_mismatch_pct": 0.52, "gain_mismatch_leakage_pct": 0.63, "tot_inl_pct": 0.005,
            "tot_slope_us_per_pc": 9.56}
# the noise bench's shares, unequal so that a swapped column shows
SHARES = {"enc_r0_e": 395.1, "enc_core_e": 167.0, "enc_input_device_e": 86.6, "enc_ota_other_e": 62.1,
          "enc_follower_e": 79.9, "enc_vload_buffer_e": 41.5, "enc_bias_other_e": 10.3, "enc_fast_reset_e": 0.03,
          "enc_full_shot_e": 475.8}
MISSED = {"enc"}


def write_crossing(folder, bench, corner, skip=()):
    run = folder / f"{bench}_{corner}" / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text("Circuit: x\nop_x_minus_ref_mv = -1.86\n")
    figures = {figure: CROSSING[figure] for _, name, figure, _, _ in crossings.COLUMNS if name == bench}
    if bench == "noise":
        figures.update(SHARES)
    (run / "post.log").write_text("".join(f"{figure} = {value}\n" for figure, value in figures.items()
                                          if figure not in skip))
    rows = [row for _, name, _, row, _ in crossings.COLUMNS if name == bench and row]
    (folder / f"{bench}_{corner}.log").write_text(
        f"{bench} {corner}: ...\n" + "".join(
            f"row {row}, {'missed' if row in MISSED else 'met'} on the schematic: 1 (at most 2) at {corner}\n"
            for row in rows) + NETLIST_LINE)


def crossing_folder(folder, skip=()):
    benches = sorted({name for _, name, *_ in crossings.COLUMNS})
    for bench in benches:
        write_crossing(folder, bench, "ss_cold_caps_low", skip if bench == "linearity" else ())
    return Namespace(folder=folder, corners=["ss_cold_caps_low"], benches=benches)


def test_crossing_summary_and_table(tmp_path, capsys):
    args = crossing_folder(tmp_path)
    assert crossings.summary(args) == 0
    text = (tmp_path / "summary.txt").read_text()
    assert "== linearity at ss_cold_caps_low\n" in text and "gain_v_per_pc = 0.8219\n" in text
    assert "row enc, missed on the schematic" in text
    capsys.readouterr()
    assert crossings.table(Namespace(summary=tmp_path / "summary.txt")) == 0
    table = capsys.readouterr().out
    assert "Schematic of ota, core, load, follower, bias." in table
    assert "     - 0.822 met\n" in table and "     - 457.8 missed\n" in table
    # a figure without a row carries no verdict
    assert "     - 1.378\n" in table


def test_crossing_shares_table(tmp_path, capsys):
    assert crossings.summary(crossing_folder(tmp_path)) == 0
    capsys.readouterr()
    assert crossings.shares(Namespace(summary=tmp_path / "summary.txt", runs=False)) == 0
    lines = capsys.readouterr().out.splitlines()
    row = lines[lines.index("   * - ss_cold_caps_low") + 1:]
    assert row == ["     - 395.1", "     - 167.0", "     - 86.6", "     - 62.1", "     - 79.9", "     - 41.5",
                   "     - 10.3", "     - 0.0", "     - 457.8", "     - 475.8"]


def test_shares_of_a_folder_of_noise_runs(tmp_path, capsys):
    # two corners with unequal ENC, listed in the folder's order whatever their values
    for corner, enc in (("ff_hot", 445.8), ("tt", 395.0)):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "post.log").write_text(
            "".join(f"{figure} = {value}\n" for figure, value in SHARES.items()) + f"enc_e = {enc}\n")
    assert crossings.shares(Namespace(summary=tmp_path, runs=True)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines.index("   * - ff_hot") < lines.index("   * - tt")
    assert lines[lines.index("   * - ff_hot") + 9] == "     - 445.8"
    assert lines[lines.index("   * - tt") + 9] == "     - 395.0"


def test_shares_of_an_empty_folder_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no noise run"):
        crossings.shares(Namespace(summary=tmp_path, runs=True))


def test_crossing_noise_run_without_a_share_fails(tmp_path):
    args = crossing_folder(tmp_path)
    run = tmp_path / "noise_ss_cold_caps_low" / "spec" / "noise" / "ss_cold_caps_low" / "post.log"
    run.write_text(run.read_text().replace("enc_follower_e", "enc_follower"))
    assert crossings.summary(args) == 1
    assert "no enc_follower_e" in (tmp_path / "summary.txt").read_text()


def test_crossing_run_without_figures_fails(tmp_path, capsys):
    args = crossing_folder(tmp_path, skip=("inl_pct",))
    assert crossings.summary(args) == 1
    assert "problem: linearity at ss_cold_caps_low: no inl_pct" in (tmp_path / "summary.txt").read_text()
    with pytest.raises(MeasurementError, match="problem"):
        crossings.read_summary(tmp_path / "summary.txt")


def test_crossing_run_that_never_ran_fails(tmp_path):
    args = crossing_folder(tmp_path)
    args.corners.append("ff_cold_caps_high")
    assert crossings.summary(args) == 1
    assert "ff_cold_caps_high: no run.log" in (tmp_path / "summary.txt").read_text()


def write_mismatch(folder, bench, figures, samples):
    runs = folder / bench / "spec" / bench
    for k, name in enumerate(["tt"] + [f"tt_sample_{k}" for k in range(1, samples + 1)]):
        (runs / name).mkdir(parents=True)
        (runs / name / "post.log").write_text("".join(f"{key} = {values[k]}\n" for key, values in figures.items()))
    (folder / f"{bench}.log").write_text(NETLIST_LINE)


def mismatch_folder(folder, samples=3):
    # nominal first, then the samples
    write_mismatch(folder, "linearity", {"tail_pct": [0.017, 0.01, 0.03, 0.02], "inl_pct": [0.05, 0.04, 0.06, 0.05],
                                         "gain_v_per_pc": [0.82, 0.86, 0.80, 0.83]}, samples)
    write_mismatch(folder, "leakage", {"gain_shift_pct": [0.03, 0.07, 0.04, 0.05],
                                       "scaled_ratio_error_pct": [0.0, 2.0, -3.0, 1.0]}, samples)
    return Namespace(folder=folder, samples=samples)


def test_mismatch_summary_and_table(tmp_path, capsys):
    assert mismatch.summary(mismatch_folder(tmp_path)) == 0
    lines = {line.split()[0]: line.split() for line in (tmp_path / "summary.txt").read_text().splitlines()[3:]}
    assert lines["tail_pct"][2:] == ["3", "0.02", "0.01", "0.01", "0.03", "0.03", "0.017"]
    assert lines["gain_v_per_pc"][-2:] == ["0.8", "0.82"]
    assert lines["scaled_ratio_error_pct"][-2:] == ["-3", "0"]
    capsys.readouterr()
    assert mismatch.table(Namespace(summary=tmp_path / "summary.txt")) == 0
    table = capsys.readouterr().out
    assert "   * - Tail (% FS)\n     - 0.0170\n     - 0.0200\n     - 0.0100\n     - 0.0300\n     - 3\n" in table


def test_mismatch_with_a_missing_sample_fails(tmp_path):
    args = mismatch_folder(tmp_path)
    args.samples = 4
    with pytest.raises(MeasurementError, match="3 sample runs, 4 expected"):
        mismatch.summary(args)


def test_mismatch_with_a_garbled_log_fails(tmp_path):
    args = mismatch_folder(tmp_path)
    (tmp_path / "leakage/spec/leakage/tt_sample_2/post.log").write_text("gain_shift_pct = 0.0x\n")
    with pytest.raises(MeasurementError, match="garbled"):
        mismatch.summary(args)
