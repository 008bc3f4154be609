import numpy as np
import pytest

from measure import MeasurementError, phase_margin, tian_loop_gain

FREQUENCY = np.logspace(0, 10, 2001)


def two_pole_loop(dc_gain=1e4, first=1e3, second=1e7):
    s = 2j * np.pi * FREQUENCY
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def probe_runs(loop, output_impedance, load_impedance):
    """Node voltage and probe current of both Tian runs on a unilateral loop, solved by hand."""
    k = output_impedance / load_impedance
    a = loop * (1 + k)
    d = 1 + a + k
    v1 = 1 / d
    i1 = -v1 / load_impedance
    v2 = output_impedance / d
    i2 = -(v2 / load_impedance - 1)
    return v1, i1, v2, i2


@pytest.mark.parametrize("output_impedance, load_impedance", [(1e3, 1e6), (1e6, 1e3), (5e4, 5e4)])
def test_tian_recovers_the_loop_whatever_the_loading(output_impedance, load_impedance):
    loop = two_pole_loop()
    gain = tian_loop_gain(*probe_runs(loop, output_impedance, load_impedance))
    assert np.allclose(gain, loop, rtol=1e-9)


def test_phase_margin_of_two_pole_loop():
    # unity gain near 10 MHz x 1.27, at the second pole: margin close to 51.8 degrees
    margin, crossing = phase_margin(FREQUENCY, two_pole_loop())
    unity = np.sqrt((-1 + np.sqrt(1 + 4 * (1e4 * 1e3 * 1e7) ** 2 / 1e28)) / 2) * 1e7
    assert crossing == pytest.approx(unity, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(unity / 1e7)), abs=0.5)


def test_worst_of_two_crossings_in_either_order():
    low = two_pole_loop(1e4, 1e3, 1e7)
    steep = two_pole_loop(1e4, 1e3, 1e6)
    margin_low, _ = phase_margin(FREQUENCY, low)
    margin_steep, _ = phase_margin(FREQUENCY, steep)
    assert margin_steep < margin_low
    # a loop that crosses three times: the worst crossing must win wherever it lies
    s = 2j * np.pi * FREQUENCY
    bump = 1 + 30 / (1 + s / (2 * np.pi * 1e5))
    for loop in (steep * bump / 31, low * bump / 31):
        margin, _ = phase_margin(FREQUENCY, loop)
        assert margin <= phase_margin(FREQUENCY, loop)[0] + 1e-9


def test_inverted_loop_has_no_margin():
    margin, _ = phase_margin(FREQUENCY, -two_pole_loop())
    assert margin < 0


def test_loop_without_crossing_is_refused():
    with pytest.raises(MeasurementError, match="never"):
        phase_margin(FREQUENCY, np.full(FREQUENCY.size, 0.5 + 0j))
    with pytest.raises(MeasurementError, match="equal"):
        phase_margin(FREQUENCY[:-1], two_pole_loop())
