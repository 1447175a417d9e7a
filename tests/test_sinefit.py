# Sine fit tests

import math

import numpy as np
import pytest

from louvik.sinefit import fit_sine, fit_samples

FREQUENCY = 15 / 32 * 100e3
PERIOD = 10e-6


def source(time):
    return 0.9 * np.sin(2 * math.pi * FREQUENCY * time + 0.4) + 0.01


def held(delay, gain=1.0, offset=0.0):
    edges = 5e-6 + PERIOD * np.arange(32)
    samples = gain * source(edges - delay) + offset
    dense = np.linspace(edges[0], edges[0] + 32 * PERIOD, 20001)
    return dense, source(dense), edges, samples


def test_three_parameter_fit_recovers_amplitude_phase_offset():
    print("checking amplitude, phase and offset of a clean sine")
    time = np.linspace(0, 1e-3, 1000)
    sine = fit_sine(time, source(time), FREQUENCY)
    assert sine.amplitude == pytest.approx(0.9)
    assert sine.phase == pytest.approx(0.4)
    assert sine.offset == pytest.approx(0.01)


@pytest.mark.parametrize("delay", [4e-9, -4e-9])
def test_known_delay_is_recovered_with_its_sign_and_no_sample_error(delay):
    print(f"checking a delay of {delay * 1e9:+.0f} ns is read with its sign")
    fit = fit_samples(*held(delay), FREQUENCY)
    assert fit.delay == pytest.approx(delay, abs=1e-12)
    assert fit.sample_error < 1e-9
    assert fit.gain == pytest.approx(1.0)


def test_gain_of_two_and_offset_are_reported():
    print("checking a gain of 2 and an offset of 3 mV are reported")
    fit = fit_samples(*held(0.0, gain=2.0, offset=3e-3), FREQUENCY)
    assert fit.gain == pytest.approx(2.0)
    assert fit.offset == pytest.approx(3e-3)


def test_one_bad_sample_shows_as_sample_error():
    print("checking a 1 mV error in one sample reads near 1 mV")
    dense, values, edges, samples = held(0.0)
    samples = samples.copy()
    samples[7] += 1e-3
    fit = fit_samples(dense, values, edges, samples, FREQUENCY)
    assert 0.8e-3 < fit.sample_error < 1.0e-3


def test_too_short_record_fails():
    print("checking a fit of three points is refused")
    with pytest.raises(ValueError):
        fit_sine([0, 1, 2], [0, 1, 0], FREQUENCY)
