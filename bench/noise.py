"""Post script of the noise bench: ENC behind a CR-RC^4 of 1 us, and each block's share."""

import re

import numpy as np

from common import fail_on_bad_run, report, run_folder
from measure import (MeasurementError, enc_electrons, enc_shares, full_shot_enc, read_raw, shot_noise_ratio,
                     supply_enc_per_density)
from measure.enc import ELECTRON

SHAPING = 1e-6
LEAKAGE = 0.5e-9
# the supplies' white noise that the board may leave, 10 kHz to 1 MHz, in nV/rtHz
SUPPLY_NOISE = {"vdd_input": 1.2, "vdd": 20.0}
CHANNEL = "xchannel."
CORE = "xchannel.xcore."

# groups by instance path, first match wins
# An extracted core has no schematic instance names, so all of it falls to core.
GROUPS = [
    ("r0", r"xchannel\.xload\.xr0$"),
    ("reset_pair", r"xchannel\.xcore\.xreset_"),
    ("scaled_pair", r"xchannel\.xcore\.xscaled_"),
    ("core", r"xchannel\.xcore\."),
    ("input_device", r"xchannel\.xota\.x(input|sink)$"),
    ("ota_other", r"xchannel\.xota\."),
    ("follower", r"xchannel\.xfollower\."),
    ("vload_buffer", r"xchannel\.xbias\.x(follow|output|rsink|pseudo\w*|npseudo|rtop|replica|tapsink|bypass)$"),
    ("fast_reset", r"xchannel\.x(trigger|fast_sink)\.|xchannel\.xbias\.x(reset|comparator)_"),
    ("bias_other", r"xchannel\.xbias\."),
]
DEVICE = re.compile(r"^onoise\.m\.(.+)\.(m[a-z0-9_]+)$")
RESISTOR = re.compile(r"^onoise_r\.(.+)\.(rbody|rhead)$")
KIND = re.compile(r"sky130_fd_pr__([np]fet)_g5v0d10v5$")

# shot-noise reference units of the deck: raw file and the current (nA) that the deck prints
UNITS = {"nfet": ("unit_nfet.raw", "unit_nfet_na"), "pfet": ("unit_pfet.raw", "unit_pfet_na")}


def device_spectra(plot):
    """Output noise power of every device keyed by its instance path, and the inner device of each."""
    spectra, devices = {}, {}
    for name, vector in plot.items():
        match = DEVICE.match(name) or RESISTOR.match(name)
        if match:
            path = match.group(1)
            spectra[path] = spectra.get(path, 0.0) + np.abs(vector) ** 2
            devices[path] = match.group(2)
    if not spectra:
        raise MeasurementError("noise.raw: no device noise vectors")
    return spectra, devices


def group_of(path):
    for group, pattern in GROUPS:
        if re.search(pattern, path):
            return group
    return "other"


def kind_of(path, device):
    match = KIND.search(device)
    if not match:
        raise MeasurementError(f"{path}: {device} is neither an nfet_g5v0d10v5 nor a pfet_g5v0d10v5")
    return match.group(1)


def noise_plot(path):
    plots = [p for p in read_raw(path) if "onoise_spectrum" in p]
    if not plots:
        raise MeasurementError(f"{path}: no noise spectrum")
    return plots[-1]


def unit_ratios(folder, figures, frequency):
    """Ratio of .noise to 2qI of each reference unit, weighted as in the ENC."""
    ratios = {}
    for kind, (raw, current) in UNITS.items():
        plot = noise_plot(folder / raw)
        if not np.allclose(np.abs(plot["frequency"]), frequency, rtol=1e-9):
            raise MeasurementError(f"{folder / raw}: not on the channel's frequencies")
        values = figures.get(current)
        if not values or len(values) != 1:
            raise MeasurementError(f"{folder / 'run.log'}: expected one {current} line")
        density = np.abs(plot["onoise_spectrum"]) ** 2
        ratios[kind] = shot_noise_ratio(frequency, density, 1e-9 * values[0], SHAPING, name=f"{kind} unit")
    return ratios


def input_noise(plot):
    """Frequency, input-referred current noise (A/rtHz), and its power by group and by the core's device kind."""
    frequency = np.abs(plot["frequency"])
    output = np.abs(plot["onoise_spectrum"])
    current = np.abs(plot["inoise_spectrum"])
    transfer = output / current

    spectra, devices = device_spectra(plot)
    total_output = sum(spectra.values())
    mismatch = np.max(np.abs(total_output / output**2 - 1.0))
    if mismatch > 0.02:
        raise MeasurementError(f"device noise adds up to the output noise only within {100 * mismatch:.1f}%")

    # the reference units sit outside the channel and add nothing to out
    groups, core = {}, {}
    for path, power in spectra.items():
        if not path.startswith(CHANNEL):
            continue
        key = group_of(path)
        groups[key] = groups.get(key, 0.0) + power / transfer**2
        if path.startswith(CORE):
            kind = kind_of(path, devices[path])
            core[kind] = core.get(kind, 0.0) + power / transfer**2
    if not core:
        raise MeasurementError("noise.raw: no device under xchannel.xcore")
    return frequency, current, groups, core


def supply_enc(folder, pin, frequency, transfer):
    """ENC per nV/rtHz of white noise on a supply pin, from the deck's ac run and the noise run's transimpedance."""
    path = folder / f"{pin}_gain.raw"
    plot = read_raw(path)[-1]
    if "frequency" not in plot or "v(out)" not in plot:
        raise MeasurementError(f"{path}: no frequency or v(out)")
    if not np.allclose(np.abs(plot["frequency"]), frequency, rtol=1e-9):
        raise MeasurementError(f"{path}: not on the noise run's frequencies")
    return supply_enc_per_density(frequency, plot["v(out)"], transfer, SHAPING, name=pin)


def main():
    folder = run_folder()
    figures = fail_on_bad_run(folder)
    plot = noise_plot(folder / "noise.raw")
    frequency, current, groups, core = input_noise(plot)
    transfer = np.abs(plot["onoise_spectrum"]) / current

    enc = enc_electrons(frequency, current**2, SHAPING, name="input noise")
    report("enc_e", enc)
    report("enc_leakage_e", enc_electrons(frequency, current**2 + 2 * ELECTRON * LEAKAGE, SHAPING))
    for key, share in sorted(enc_shares(frequency, groups, SHAPING).items()):
        report(f"enc_{key}_e", share)
    for spot in (1e3, 1e5):
        report(f"input_noise_fa_{int(spot / 1e3)}k", 1e15 * float(np.interp(spot, frequency, current)))
    report("transimpedance_kohm_10k", 1e-3 * float(np.interp(1e4, frequency, transfer)))
    # the supplies' noise at the densities the board must keep to
    total = enc**2
    for pin, density in SUPPLY_NOISE.items():
        per_density = supply_enc(folder, pin, frequency, transfer)
        report(f"enc_per_{pin}_nv_e", per_density)
        total += (density * per_density) ** 2
    report("enc_supplies_e", np.sqrt(total))

    # the core's units at full shot noise
    ratios = unit_ratios(folder, figures, frequency)
    core_shares = enc_shares(frequency, core, SHAPING)
    for kind in sorted(ratios):
        report(f"shot_ratio_{kind}", ratios[kind])
    for kind in sorted(core_shares):
        report(f"enc_core_{kind}_e", core_shares[kind])
    report("enc_full_shot_e", full_shot_enc(enc, core_shares, ratios))


if __name__ == "__main__":
    main()
