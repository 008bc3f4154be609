import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from noise import device_spectra, group_of, kind_of  # noqa: E402
from measure import MeasurementError  # noqa: E402

NFET = "msky130_fd_pr__nfet_g5v0d10v5"
PFET = "msky130_fd_pr__pfet_g5v0d10v5"


def plot_of(paths):
    """A noise plot with one unit vector for each device path and a part vector that must not count."""
    plot = {"frequency": np.array([1.0, 2.0]), "onoise_spectrum": np.ones(2)}
    for path, device in paths:
        plot[f"onoise.m.{path}.{device}"] = np.array([1.0, 1.0])
        plot[f"onoise.m.{path}.{device}.id"] = np.array([5.0, 5.0])
    return plot


def test_schematic_core_keeps_its_pairs():
    assert group_of("xchannel.xcore.xreset_ref") == "reset_pair"
    assert group_of("xchannel.xcore.xreset_source_cascode") == "reset_pair"
    assert group_of("xchannel.xcore.xscaled_tail_sink_20") == "scaled_pair"
    assert group_of("xchannel.xload.xr0") == "r0"
    assert group_of("xchannel.xota.xinput") == "input_device"


@pytest.mark.parametrize("path", ["xchannel.xtrigger.xrelease_x", "xchannel.xfast_sink.xsteer_in",
                                  "xchannel.xbias.xreset_feed", "xchannel.xbias.xcomparator_n_diode"])
def test_fast_reset_devices_have_their_group(path):
    assert group_of(path) == "fast_reset"


def test_bias_replica_of_vload_stays_with_the_buffer():
    assert group_of("xchannel.xbias.xreplica") == "vload_buffer"
    assert group_of("xchannel.xbias.xnref0") == "bias_other"


@pytest.mark.parametrize("path", ["xchannel.xcore.x12", "xchannel.xcore.xm_reset_ref", "xchannel.xcore.xsky130_fd_pr__nfet_g5v0d10v5_7"])
def test_renamed_core_devices_fall_to_core(path):
    assert group_of(path) == "core"


def test_device_spectra_sum_parts_once_and_keep_the_device():
    spectra, devices = device_spectra(plot_of([("xchannel.xcore.x3", NFET), ("xchannel.xcore.x4", PFET)]))
    assert set(spectra) == {"xchannel.xcore.x3", "xchannel.xcore.x4"}
    assert np.allclose(spectra["xchannel.xcore.x3"], 1.0)
    assert kind_of("xchannel.xcore.x3", devices["xchannel.xcore.x3"]) == "nfet"
    assert kind_of("xchannel.xcore.x4", devices["xchannel.xcore.x4"]) == "pfet"


def test_unknown_core_device_fails():
    with pytest.raises(MeasurementError, match="neither"):
        kind_of("xchannel.xcore.x9", "msky130_fd_pr__nfet_01v8")


def test_plot_without_devices_fails():
    with pytest.raises(MeasurementError, match="no device"):
        device_spectra({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})
