"""Plots of the datasheet's main curves from one linearity run.

Generated PNGs are committed beside this script; each names the run it came from.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import charge_gain, measure_pulse, read_raw  # noqa: E402

CHARGES = ["0.03p", "0.075p", "0.15p", "0.225p", "0.3p", "0.375p", "0.45p", "0.525p", "0.6p"]
START = 2e-6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of one linearity run")
    parser.add_argument("label", help="what made the run, printed on the plot")
    parser.add_argument("output", type=Path)
    args = parser.parse_args()

    figure, (pulses, residuals) = plt.subplots(1, 2, figsize=(9, 3.4))
    amplitudes = {}
    for q in CHARGES:
        wave = read_raw(args.run / f"linearity_{q}")[-1]
        pulse = measure_pulse(wave["time"], wave["v(out)"], START, name=q)
        amplitudes[q] = pulse.amplitude
        keep = wave["time"] < START + 8e-6
        pulses.plot(1e6 * (wave["time"][keep] - START), 1e3 * (wave["v(out)"][keep] - pulse.baseline), lw=1)
    pulses.set_xlabel("time after the charge (us)")
    pulses.set_ylabel("out - baseline (mV)")
    pulses.set_title("out for 0.03 to 0.6 pC", fontsize=10)

    line_charges = CHARGES[1:]
    charges = np.array([float(q.rstrip("p")) for q in line_charges])
    fit = charge_gain(charges, [amplitudes[q] for q in line_charges], full_charge=0.6)
    residuals.plot(charges, 100 * fit.residuals / fit.full_scale, "o-")
    residuals.axhline(0.2, color="gray", ls="--", lw=0.8)
    residuals.axhline(-0.2, color="gray", ls="--", lw=0.8)
    residuals.set_xlabel("charge (pC)")
    residuals.set_ylabel("residual (% FS)")
    residuals.set_title(f"gain {fit.gain:.3f} V/pC, INL {fit.inl_pct:.3f}% FS", fontsize=10)
    figure.suptitle(args.label, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
