import math
import sys

import numpy
import pytest

from conftest import SCRIPTS

sys.path.insert(0, str(SCRIPTS))
from model_char import (CharacterisationError, fit_stage, fit_track, input_noise, printed,  # noqa: E402
                        trip_points, unity_frequency)
from model_controls import DIGITS, INPUTS, residues  # noqa: E402
from waveforms import WaveformError  # noqa: E402

VREF = 0.6


def conversions(gains, offsets, cubic, track=(1.0, 0.0)):
    """Conversions of the cycle run through a known stage."""
    found = []
    for vin in INPUTS:
        sign = 1 if vin > 0 else -1
        held = [track[0] * vin + track[1]]
        digits = [sign * digit for digit in DIGITS]
        for digit in digits:
            x = held[-1]
            held.append(gains[digit] * x - digit * VREF + offsets[digit] + cubic * x ** 3)
        found.append((vin, held, digits))
    return found


# CYCLE FITS

def test_stage_fit_recovers_each_digit():
    gains = {1: 2.0004, 0: 1.9996, -1: 2.0001}
    offsets = {1: 1.5e-3, 0: -0.4e-3, -1: 0.7e-3}
    per_digit, cubic = fit_stage(conversions(gains, offsets, -2e-4), VREF)
    for digit in (-1, 0, 1):
        assert per_digit[digit][0] == pytest.approx(gains[digit], abs=1e-7)
        assert per_digit[digit][1] == pytest.approx(offsets[digit], abs=1e-8)
    assert cubic == pytest.approx(-2e-4, abs=1e-8)


def test_stage_fit_keeps_the_reference_sign():
    # a stage that adds d Vref instead of subtracting it shows as 1.2 V of offset
    found = []
    for vin, held, digits in conversions({1: 2, 0: 2, -1: 2}, {1: 0, 0: 0, -1: 0}, 0):
        res = [held[0]]
        for digit in digits:
            res.append(2 * res[-1] + digit * VREF)
        found.append((vin, res, digits))
    per_digit, _ = fit_stage(found, VREF)
    assert per_digit[1][1] == pytest.approx(2 * VREF, abs=1e-6)
    assert per_digit[-1][1] == pytest.approx(-2 * VREF, abs=1e-6)


def test_stage_fit_needs_every_digit():
    found = [(vin, held, [0] * len(digits)) for vin, held, digits in conversions({1: 2, 0: 2, -1: 2},
                                                                               {1: 0, 0: 0, -1: 0}, 0)]
    with pytest.raises(CharacterisationError, match="digit"):
        fit_stage(found, VREF)


def test_track_fit():
    gain, offset = fit_track(conversions({1: 2, 0: 2, -1: 2}, {1: 0, 0: 0, -1: 0}, 0, track=(0.998, -2e-3)))
    assert gain == pytest.approx(0.998, abs=1e-9)
    assert offset == pytest.approx(-2e-3, abs=1e-9)
    with pytest.raises(CharacterisationError):
        fit_track([(0.3, [0.3], [])])


def test_forced_digits_stay_in_range():
    for vin in INPUTS:
        assert max(abs(value) for value in residues(vin)) <= 0.55


# COMPARATORS

def comparator_run(trip_hi, trip_lo, vdd=1.8):
    """A slow ramp through both thresholds with a latch every 78 ns."""
    period = 78.125e-9
    times, res, latch, hi, lo = [], [], [], [], []
    state_hi, state_lo = 0.0, 0.0
    for index in range(160):
        start = index * period
        vin = (VREF / 4 - 0.015 + 0.03 * index / 80) if index < 80 else (-VREF / 4 - 0.015 + 0.03 * (index - 80) / 80)
        decided_hi = vdd if vin > trip_hi else 0.0
        decided_lo = vdd if vin > trip_lo else 0.0
        for share, level, new_hi, new_lo in ((0.0, 0.0, state_hi, state_lo), (0.1, vdd, state_hi, state_lo),
                                             (0.3, vdd, decided_hi, decided_lo), (0.5, 0.0, decided_hi, decided_lo)):
            times.append(start + share * period)
            res.append(vin)
            latch.append(level)
            hi.append(new_hi)
            lo.append(new_lo)
        state_hi, state_lo = decided_hi, decided_lo
    return {"res": (times, res), "latch": (times, latch), "hi": (times, hi), "lo": (times, lo)}


def test_trip_points_found_with_their_signs():
    hi, lo = trip_points(comparator_run(0.1531, -0.1448), 1.8, VREF)
    assert hi == pytest.approx(0.1531, abs=0.0005)
    assert lo == pytest.approx(-0.1448, abs=0.0005)


def test_trip_point_outside_the_ramp_fails():
    with pytest.raises(WaveformError, match="hi"):
        trip_points(comparator_run(0.2, -0.15), 1.8, VREF)


# OTA

def single_pole(gain_dc=10000.0, pole=5e3):
    frequencies = numpy.logspace(1, 10, 361)
    return frequencies, gain_dc / (1 + 1j * frequencies / pole)


def test_unity_frequency_of_one_pole():
    frequencies, gain = single_pole()
    assert unity_frequency(frequencies, numpy.abs(gain)) == pytest.approx(5e7, rel=0.01)


def test_unity_frequency_missing_fails():
    frequencies, gain = single_pole(gain_dc=0.5)
    with pytest.raises(CharacterisationError):
        unity_frequency(frequencies, numpy.abs(gain))


def test_input_noise_sums_the_events():
    # the held input counts twice in its residue, C3 half, and cycle k is 2^k times the input
    parameters = {"sigma_track": 1e-4, "sigma_sample": 2e-4, "sigma_release": 3e-4, "sigma_c3": 4e-4}
    per_cycle = 4 * 4e-8 + 9e-8 + 0.25 * 16e-8
    expected = 1e-8 + per_cycle * sum(4.0 ** -k for k in range(1, 11))
    assert input_noise(parameters) == pytest.approx(math.sqrt(expected))
    assert input_noise(dict(parameters, sigma_track=0)) < input_noise(parameters)


# LOGS

def test_printed_value():
    assert printed("x\ntrack_noise_v = 8.7e-05\n", "track_noise_v") == pytest.approx(8.7e-5)
    with pytest.raises(CharacterisationError):
        printed("nothing here\n", "track_noise_v")
    with pytest.raises(CharacterisationError):
        printed("track_noise_v = nan\n", "track_noise_v")
