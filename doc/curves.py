"""Transistor-side curves of the datasheet: curves.py CURVE RUN PNG --command "...", RUN a signoff sim --out folder.

Generated PNGs are committed beside this script; each names the command, the core and the corner of its run.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import FixedLocator, NullFormatter, NullLocator  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from measure import (MeasurementError, baseline, charge_gain, enc_electrons, enc_shares,  # noqa: E402
                     enc_sweep, least_enc, measure_pulse, read_raw, recovery_time)
from measure.runs import figures_of, one_figure  # noqa: E402
from noise import SHAPING, input_noise, noise_plot  # noqa: E402
from overload import CHARGES as OVERLOAD_CHARGES, OUT_BAND, RESET_LIMIT, charge_of, record  # noqa: E402

START = 2e-6
LINEARITY_CHARGES = ["0.03p", "0.075p", "0.15p", "0.225p", "0.3p", "0.375p", "0.45p", "0.525p", "0.6p"]
SHAPINGS = np.geomspace(0.125e-6, 8e-6, 49)
# the printed enc_e has six digits
ENC_AGREEMENT = 1e-5

# the noise bench's groups, in the order drawn
BLOCKS = {
    "r0": "R0",
    "core": "core (pairs, tails, sources)",
    "reset_pair": "reset pair",
    "scaled_pair": "scaled pair",
    "input_device": "OTA input device",
    "ota_other": "OTA, other devices",
    "follower": "follower",
    "vload_buffer": "vload buffer",
    "bias_other": "bias, other",
    "other": "other",
}
SIZE = (7.78, 5.0)
DPI = 90
CORNER_LINE = re.compile(r"^\* run at (.+)$")


class Run:
    """One bench's folder inside a signoff sim --out folder, at its one corner."""

    def __init__(self, folder, bench, command):
        corners = sorted(p for p in (Path(folder) / "spec" / bench).glob("*") if p.is_dir())
        if len(corners) != 1:
            raise MeasurementError(f"{folder}: expected one corner of bench {bench}, found {len(corners)}")
        self.path = corners[0]
        deck = self.path / "run.sp"
        cells = self.path / "cells.spice"
        if not (deck.is_file() and cells.is_file()):
            raise MeasurementError(f"{self.path}: no run.sp or cells.spice")
        match = CORNER_LINE.match(deck.read_text(errors="replace").splitlines()[0])
        if not match:
            raise MeasurementError(f"{deck}: first line does not name the corner")
        extracted = "* core, extracted by Magic" in cells.read_text(errors="replace").splitlines()
        core = "extracted core" if extracted else "schematic core"
        self.label = f"{command}\n{core}, {match.group(1)}"

    def figures(self):
        log = self.path / "post.log"
        if not log.is_file():
            raise MeasurementError(f"{log}: no post script log")
        return figures_of(log.read_text(errors="replace"), str(log))


def finish(figure, run, output):
    figure.text(0.01, 0.01, run.label, fontsize=7, va="bottom", color="0.3")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def pulses(args):
    run = Run(args.run, "linearity", args.command)
    figure, axes = plt.subplots(figsize=SIZE)
    amplitudes = {}
    for q in LINEARITY_CHARGES:
        wave = read_raw(run.path / f"linearity_{q}")[-1]
        pulse = measure_pulse(wave["time"], wave["v(out)"], START, name=q)
        amplitudes[q] = pulse.amplitude
        keep = wave["time"] < START + 8e-6
        axes.plot(1e6 * (wave["time"][keep] - START), 1e3 * (wave["v(out)"][keep] - pulse.baseline), lw=1,
                  label=f"{float(q.rstrip('p')):g} pC")

    # gain and INL over the eight charges from 0.075 pC, as the linearity bench takes them
    charges = [float(q.rstrip("p")) for q in LINEARITY_CHARGES[1:]]
    fit = charge_gain(charges, [amplitudes[q] for q in LINEARITY_CHARGES[1:]], full_charge=0.6)
    axes.set_xlabel("time after the charge (us)")
    axes.set_ylabel("out - baseline (mV)")
    axes.set_title(f"Pulses at out, 0.03 to 0.6 pC: gain {fit.gain:.3f} V/pC, INL {fit.inl_pct:.3f}% FS", fontsize=10)
    axes.legend(fontsize=7, loc="lower right", ncol=3)
    axes.grid(alpha=0.3)
    finish(figure, run, args.output)


def block_noise(run):
    return input_noise(noise_plot(run.path / "noise.raw"))


def ordered(groups):
    return sorted(groups, key=lambda key: list(BLOCKS).index(key) if key in BLOCKS else len(BLOCKS))


def noise(args):
    run = Run(args.run, "noise", args.command)
    frequency, current, groups, _ = block_noise(run)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, 1e15 * current, color="black", lw=2, label="total")
    for key in ordered(groups):
        axes.loglog(frequency, 1e15 * np.sqrt(groups[key]), lw=1, label=BLOCKS.get(key, key))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input current noise (fA/rtHz)")
    axes.set_title("Input-referred current noise and each block's share", fontsize=10)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(1e15 * np.min(current) / 300, 3e15 * np.max(current))
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    axes.grid(alpha=0.3)
    finish(figure, run, args.output)


def enc_shaping(args):
    run = Run(args.run, "noise", args.command)
    frequency, current, groups, _ = block_noise(run)
    density = current**2

    # the figure at the bench's shaping time against the bench's own
    at_bench = enc_electrons(frequency, density, SHAPING, name="input noise")
    printed = one_figure(run.figures(), "enc_e", str(run.path / "post.log"))
    if abs(at_bench / printed - 1) > ENC_AGREEMENT:
        raise MeasurementError(f"ENC at {SHAPING * 1e6:g} us is {at_bench:.6g} e-, the bench printed {printed:.6g} e-")
    print(f"enc at {SHAPING * 1e6:g} us = {at_bench:.6g} e-, bench enc_e = {printed:.6g} e-")
    for key, share in enc_shares(frequency, {k: groups[k] for k in ordered(groups)}, SHAPING).items():
        print(f"enc_{key} at {SHAPING * 1e6:g} us = {share:.4g} e-")

    total = enc_sweep(frequency, density, SHAPINGS, name="input noise")
    tau, least = least_enc(SHAPINGS, total, "input noise")
    print(f"least enc = {least:.4g} e- at {tau * 1e6:.3g} us")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(1e6 * SHAPINGS, total, color="black", lw=2, label="total")
    for key in ordered(groups):
        axes.loglog(1e6 * SHAPINGS, enc_sweep(frequency, groups[key], SHAPINGS, name=key), lw=1,
                    label=BLOCKS.get(key, key))
    axes.plot([1e6 * SHAPING], [at_bench], "o", color="black", ms=5)
    axes.annotate(f"{at_bench:.1f} e- at {SHAPING * 1e6:g} us", (1e6 * SHAPING, at_bench), xytext=(-20, 12),
                  textcoords="offset points", fontsize=8)
    axes.plot([1e6 * tau], [least], "v", color="black", ms=5)
    axes.annotate(f"least {least:.1f} e- at {tau * 1e6:.2f} us", (1e6 * tau, least), xytext=(-10, 12),
                  textcoords="offset points", fontsize=8)
    axes.set_xlabel("shaping time of the CR-RC^4 (us)")
    axes.set_ylabel("ENC (e- rms)")
    axes.set_title("ENC against shaping time, pole-zero corrected CR-RC^4 from 100 Hz", fontsize=10)
    axes.set_xlim(1e6 * SHAPINGS[0], 1e6 * SHAPINGS[-1])
    ticks = 1e6 * SHAPINGS[::8]
    axes.xaxis.set_major_locator(FixedLocator(ticks))
    axes.xaxis.set_minor_locator(NullLocator())
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xticklabels([f"{t:g}" for t in ticks])
    axes.set_ylim(5, 2 * np.max(total))
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    axes.grid(alpha=0.3)
    finish(figure, run, args.output)


def overload(args):
    run = Run(args.run, "overload", args.command)
    figure, (whole, near) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for q in OVERLOAD_CHARGES:
        time, out = record(run.path, q, "v(out)")
        base = baseline(time, out, START, name=q)
        recovery = recovery_time(time, out, START, OUT_BAND, charge_of(q) / RESET_LIMIT, name=q)
        after = time > START
        line, = whole.semilogx(1e6 * (time[after] - START), out[after], lw=1, label=f"{float(q.rstrip('p')):g} pC")
        near.semilogx(1e6 * (time[after] - START), 1e3 * (out[after] - base), lw=1, color=line.get_color())
        near.plot([1e6 * recovery], [np.interp(START + recovery, time, 1e3 * (out - base))], "o",
                  color=line.get_color(), ms=4)
    whole.axhline(base, color="gray", ls=":", lw=0.8)
    whole.set_ylabel("out (V)")
    whole.set_title("out after 2, 4 and 8 times full scale; dots: back within 1 mV to stay", fontsize=10)
    whole.legend(fontsize=8, loc="lower left")
    near.axhline(1, color="gray", ls="--", lw=0.8)
    near.axhline(-1, color="gray", ls="--", lw=0.8)
    near.set_ylim(-3, 3)
    near.set_ylabel("out - baseline (mV)")
    near.set_xlabel("time after the charge (us)")
    near.set_xlim(1e-2, None)
    for axes in (whole, near):
        axes.grid(alpha=0.3, which="both")
    finish(figure, run, args.output)


CURVES = {"pulses": pulses, "noise": noise, "enc_shaping": enc_shaping, "overload": overload}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("curve", choices=CURVES)
    parser.add_argument("run", type=Path, help="--out folder of one signoff sim run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--command", required=True, help="the command that made the run, printed on the plot")
    args = parser.parse_args()
    try:
        CURVES[args.curve](args)
    except MeasurementError as error:
        sys.exit(f"curves.py {args.curve}: {error}")


if __name__ == "__main__":
    main()
