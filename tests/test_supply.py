import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np
import pytest

from measure import MeasurementError, input_charge_per_mv, settling_time, signed_departure

STEP = 5e-6
TIME = np.linspace(0, 105e-6, 21001)
BASE = 1.2


def bump(height, centre, width=2e-6):
    return height * np.exp(-(((TIME - centre) / width) ** 2))


@pytest.mark.parametrize("first, second", [(-3e-3, 1e-3), (3e-3, -1e-3), (1e-3, -3e-3), (-1e-3, 3e-3)])
def test_departure_keeps_the_larger_with_its_sign_in_either_order(first, second):
    wave = BASE + bump(first, STEP + 10e-6) + bump(second, STEP + 40e-6)
    departure, when = signed_departure(TIME, wave, STEP, 80e-6)
    larger = first if abs(first) > abs(second) else second
    assert departure == pytest.approx(larger, rel=1e-3)
    assert when == pytest.approx(STEP + (10e-6 if larger == first else 40e-6), abs=0.1e-6)


def test_departure_ignores_what_lies_past_the_window():
    wave = BASE + bump(1e-3, STEP + 10e-6) + bump(-5e-3, STEP + 90e-6)
    assert signed_departure(TIME, wave, STEP, 50e-6)[0] == pytest.approx(1e-3, rel=1e-3)


def test_departure_of_a_settled_step_is_the_step():
    wave = np.where(TIME < STEP, BASE, BASE - 2e-3 * (1 - np.exp(-(TIME - STEP) / 1e-6)))
    assert signed_departure(TIME, wave, STEP, 100e-6)[0] == pytest.approx(-2e-3, rel=1e-4)


def test_departure_refuses_a_short_record_and_garbled_samples():
    wave = BASE + bump(1e-3, STEP + 10e-6)
    with pytest.raises(MeasurementError, match="record ends"):
        signed_departure(TIME, wave, STEP, 200e-6)
    garbled = wave.copy()
    garbled[500] = np.nan
    with pytest.raises(MeasurementError):
        signed_departure(TIME, garbled, STEP, 50e-6)
    with pytest.raises(MeasurementError):
        signed_departure(TIME[:-1], wave, STEP, 50e-6)


@pytest.mark.parametrize("departure, step, expected", [
    (-0.84e-3, 5e-3, 0.2),    # out falls with vdd rising: as a positive charge
    (0.84e-3, 5e-3, -0.2),    # out rises: as a negative charge
    (0.84e-3, -5e-3, 0.2),    # the same pin falling
    (-8.4e-3, 5e-3, 2.0),
])
def test_input_charge_per_mv_known_answers(departure, step, expected):
    # 0.84 mV at 0.84 V/pC is 1 fC
    assert input_charge_per_mv(departure, 0.84, step) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("departure, gain, step", [(1e-3, 0.0, 5e-3), (1e-3, -0.8, 5e-3), (1e-3, 0.8, 0.0),
                                                   (float("nan"), 0.8, 5e-3), (1e-3, float("inf"), 5e-3)])
def test_input_charge_per_mv_refuses_bad_inputs(departure, gain, step):
    with pytest.raises(MeasurementError):
        input_charge_per_mv(departure, gain, step)


LONG = np.linspace(0, 305e-6, 30501)


@pytest.mark.parametrize("shift", [2e-3, -2e-3, 8e-3])
def test_settling_to_a_new_level_known_answer(shift):
    # within 0.5 mV of the new level after tau ln(|shift| / 0.5 mV)
    tau = 3e-6
    wave = np.where(LONG < STEP, BASE, BASE + shift * (1 - np.exp(-(LONG - STEP) / tau)))
    settle, found_shift = settling_time(LONG, wave, STEP, 0.5e-3, 20e-6)
    assert settle == pytest.approx(tau * math.log(abs(shift) / 0.5e-3), rel=1e-3)
    assert found_shift == pytest.approx(shift, rel=1e-6)


def test_settling_counts_the_last_excursion_in_either_order():
    # a large early bump and a small late one outside the band, and the other way round
    level = np.where(LONG < STEP, BASE, BASE + 1e-3)
    early_large = level + np.exp(-(((LONG - 20e-6) / 2e-6) ** 2)) * 5e-3 + np.exp(-(((LONG - 100e-6) / 2e-6) ** 2)) * 1e-3
    early_small = level + np.exp(-(((LONG - 20e-6) / 2e-6) ** 2)) * 1e-3 + np.exp(-(((LONG - 100e-6) / 2e-6) ** 2)) * 5e-3
    late_end = {}
    for name, wave in (("large first", early_large), ("small first", early_small)):
        late_end[name] = settling_time(LONG, wave, STEP, 0.5e-3, 20e-6)[0]
    # the late bump leaves the band at half its height either way; the smaller one is narrower there
    assert late_end["large first"] == pytest.approx(95e-6 + 2e-6 * math.sqrt(math.log(2)), rel=1e-3)
    assert late_end["small first"] == pytest.approx(95e-6 + 2e-6 * math.sqrt(math.log(10)), rel=1e-3)


@pytest.mark.xfail(reason="listed miss: 20 V/s moves only 0.4 mV over the 20 us tail, inside the 0.5 mV band, "
                          "so the case does not show a record still moving", strict=True)
def test_settling_refuses_a_slow_ramp():
    ramp = np.where(LONG < STEP, BASE, BASE + 20.0 * (LONG - STEP))
    with pytest.raises(MeasurementError, match="still moving"):
        settling_time(LONG, ramp, STEP, 0.5e-3, 20e-6)


def test_settling_refuses_a_record_still_moving():
    # 100 V/s moves 2 mV over the tail, 1 mV either side of its mean
    ramp = np.where(LONG < STEP, BASE, BASE + 100.0 * (LONG - STEP))
    with pytest.raises(MeasurementError, match="still moving"):
        settling_time(LONG, ramp, STEP, 0.5e-3, 20e-6)


def test_settling_refuses_a_missing_tail_and_bad_band():
    wave = np.full_like(LONG, BASE)
    with pytest.raises(MeasurementError):
        settling_time(LONG, wave, STEP, 0.5e-3, 400e-6)
    with pytest.raises(MeasurementError):
        settling_time(LONG, wave, STEP, 0.0, 20e-6)
    assert settling_time(LONG, wave, STEP, 0.5e-3, 20e-6) == (0.0, 0.0)


FREQUENCY = np.logspace(2, 8, 241)


def test_supply_enc_is_that_of_the_referred_current():
    # 1 V/V over 1 MOhm refers 1 nV/rtHz to 1 fA/rtHz at the input
    from measure import enc_electrons, supply_enc_per_density
    gain = np.ones_like(FREQUENCY)
    impedance = np.full_like(FREQUENCY, 1e6)
    expected = enc_electrons(FREQUENCY, np.full_like(FREQUENCY, 1e-30))
    assert supply_enc_per_density(FREQUENCY, gain, impedance) == pytest.approx(expected, rel=1e-12)


def test_supply_enc_scales_with_the_gain_and_against_the_transimpedance():
    from measure import supply_enc_per_density
    gain = 0.5 * (1 + 1j) * np.ones_like(FREQUENCY)
    impedance = np.full_like(FREQUENCY, 1e6)
    once = supply_enc_per_density(FREQUENCY, gain, impedance)
    assert supply_enc_per_density(FREQUENCY, 2 * gain, impedance) == pytest.approx(2 * once, rel=1e-12)
    assert supply_enc_per_density(FREQUENCY, gain, 2 * impedance) == pytest.approx(once / 2, rel=1e-12)
    # the arguments swapped read a million million times less
    assert supply_enc_per_density(FREQUENCY, impedance, np.abs(gain)) > 1e10 * once


def test_supply_enc_refuses_unequal_or_garbled_inputs():
    from measure import supply_enc_per_density
    gain = np.ones_like(FREQUENCY)
    with pytest.raises(MeasurementError):
        supply_enc_per_density(FREQUENCY, gain[:-1], np.full_like(FREQUENCY, 1e6))
    with pytest.raises(MeasurementError, match="not positive"):
        supply_enc_per_density(FREQUENCY, gain, np.zeros_like(FREQUENCY))
    garbled = gain.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasurementError):
        supply_enc_per_density(FREQUENCY, garbled, np.full_like(FREQUENCY, 1e6))


SHAPED = np.linspace(0, 60e-6, 12001)


def test_shaped_step_known_answer():
    # a CR-RC^4 of 1 us peaks at 4^4 e^-4 / 4! = 0.1954 of a step, 4 us after it
    from measure import shaped_departure
    wave = np.where(SHAPED <= STEP, BASE, BASE - 1e-3)
    peak, when = shaped_departure(SHAPED, wave, STEP, 50e-6)
    assert peak == pytest.approx(-1e-3 * 4**4 * math.exp(-4) / 24, rel=5e-3)
    assert when == pytest.approx(STEP + 4e-6, abs=0.05e-6)


@pytest.mark.xfail(reason="listed miss: the baseline's last sample lies at the step time, so a jump exactly "
                          "there moves the baseline by 1/201 of it and the reading by 1.1%; the decks' edges "
                          "start at the step time", strict=True)
def test_shaped_exponential_jumping_at_the_step_time():
    from measure import shaped_departure
    x = 5 - math.sqrt(5)
    expected = (5 * x**4 - x**5) * math.exp(-x) / 120
    wave = np.where(SHAPED < STEP, BASE, BASE + 2e-3 * np.exp(-(SHAPED - STEP) / 1e-6))
    assert shaped_departure(SHAPED, wave, STEP, 50e-6)[0] == pytest.approx(2e-3 * expected, rel=1e-2)


def test_shaped_exponential_known_answer():
    # 1 us exponential: (5x^4 - x^5) e^-x / 120 peaks at x = 5 - sqrt(5), 0.0685 of its height
    from measure import shaped_departure
    x = 5 - math.sqrt(5)
    expected = (5 * x**4 - x**5) * math.exp(-x) / 120
    wave = np.where(SHAPED <= STEP, BASE, BASE + 2e-3 * np.exp(-(SHAPED - STEP) / 1e-6))
    peak, when = shaped_departure(SHAPED, wave, STEP, 50e-6)
    assert peak == pytest.approx(2e-3 * expected, rel=1e-2)
    assert when == pytest.approx(STEP + x * 1e-6, abs=0.05e-6)


def test_shaped_reading_ignores_a_step_past_the_window_and_refuses_garbled_input():
    from measure import shaped_departure
    wave = np.where(SHAPED < 40e-6, BASE, BASE + 1e-3)
    assert abs(shaped_departure(SHAPED, wave, STEP, 30e-6)[0]) < 1e-9
    with pytest.raises(MeasurementError, match="record ends"):
        shaped_departure(SHAPED, wave, STEP, 80e-6)
    garbled = wave.copy()
    garbled[10] = np.inf
    with pytest.raises(MeasurementError):
        shaped_departure(SHAPED, garbled, STEP, 30e-6)
    with pytest.raises(MeasurementError):
        shaped_departure(SHAPED, wave, STEP, 30e-6, shaping=0.0)
