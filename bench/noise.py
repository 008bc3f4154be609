"""Post script of the noise bench: ENC behind a CR-RC^4 of 1 us, and each block's share."""

import re

import numpy as np

from common import fail_on_bad_run, report, run_folder
from measure import MeasurementError, enc_electrons, enc_shares, read_raw
from measure.enc import ELECTRON

SHAPING = 1e-6
LEAKAGE = 0.5e-9

# groups by instance path, first match wins
GROUPS = [
    ("r0", r"xchannel\.xload\.xr0$"),
    ("reset_pair", r"xchannel\.xcore\.xreset_"),
    ("scaled_pair", r"xchannel\.xcore\.xscaled_"),
    ("input_device", r"xchannel\.xota\.x(input|sink)$"),
    ("ota_other", r"xchannel\.xota\."),
    ("follower", r"xchannel\.xfollower\."),
    ("vload_buffer", r"xchannel\.xbias\.x(follow|output|rsink|pseudo\w*|npseudo|rtop|replica|tapsink|bypass)$"),
    ("bias_other", r"xchannel\.xbias\."),
]
DEVICE = re.compile(r"^onoise\.m\.(.+)\.m[a-z0-9_]+$")
RESISTOR = re.compile(r"^onoise_r\.(.+)\.(rbody|rhead)$")


def device_spectra(plot):
    """Output noise power of every device, keyed by its instance path."""
    spectra = {}
    for name, vector in plot.items():
        match = DEVICE.match(name) or RESISTOR.match(name)
        if match:
            path = match.group(1)
            spectra[path] = spectra.get(path, 0.0) + np.abs(vector) ** 2
    if not spectra:
        raise MeasurementError("noise.raw: no device noise vectors")
    return spectra


def group_of(path):
    for group, pattern in GROUPS:
        if re.search(pattern, path):
            return group
    return "other"


def main():
    folder = run_folder()
    fail_on_bad_run(folder)
    plots = [p for p in read_raw(folder / "noise.raw") if "onoise_spectrum" in p]
    if not plots:
        raise MeasurementError(f"{folder / 'noise.raw'}: no noise spectrum")
    plot = plots[-1]
    frequency = np.abs(plot["frequency"])
    output = np.abs(plot["onoise_spectrum"])
    current = np.abs(plot["inoise_spectrum"])
    transfer = output / current

    spectra = device_spectra(plot)
    total_output = sum(spectra.values())
    mismatch = np.max(np.abs(total_output / output**2 - 1.0))
    if mismatch > 0.02:
        raise MeasurementError(f"device noise adds up to the output noise only within {100 * mismatch:.1f}%")

    groups = {}
    for path, power in spectra.items():
        key = group_of(path)
        groups[key] = groups.get(key, 0.0) + power / transfer**2

    enc = enc_electrons(frequency, current**2, SHAPING, name="input noise")
    report("enc_e", enc)
    report("enc_leakage_e", enc_electrons(frequency, current**2 + 2 * ELECTRON * LEAKAGE, SHAPING))
    for key, share in sorted(enc_shares(frequency, groups, SHAPING).items()):
        report(f"enc_{key}_e", share)
    for spot in (1e3, 1e5):
        report(f"input_noise_fa_{int(spot / 1e3)}k", 1e15 * float(np.interp(spot, frequency, current)))
    report("transimpedance_kohm_10k", 1e-3 * float(np.interp(1e4, frequency, transfer)))


if __name__ == "__main__":
    main()
