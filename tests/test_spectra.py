"""ARTLE record measurement tests."""

import math

import numpy as np
import pytest

from artle import spectra
from artle.measure import MeasurementError

FREQUENCY = 10.0
SAMPLES = 64


def record(periods, frequency=FREQUENCY, samples=SAMPLES):
    time = np.arange(periods * samples + 1) / (frequency * samples)
    return time


# Whole periods

def test_samples_per_period_reads_the_step():
    assert spectra.samples_per_period(record(3), np.zeros(3 * SAMPLES + 1), FREQUENCY) == SAMPLES


def test_samples_per_period_refuses_a_step_that_does_not_divide_the_period():
    time = np.arange(200) / (FREQUENCY * 64.5)
    with pytest.raises(MeasurementError, match="whole number"):
        spectra.samples_per_period(time, np.zeros(200), FREQUENCY)


def test_samples_per_period_refuses_an_uneven_record():
    time = record(2)
    time[5] += 0.3 * (time[1] - time[0])
    with pytest.raises(MeasurementError, match="uniform"):
        spectra.samples_per_period(time, np.zeros(time.size), FREQUENCY)


@pytest.mark.parametrize("signal", [np.zeros(10), np.array([0.0, np.nan] * 65)])
def test_samples_per_period_refuses_garbled_columns(signal):
    with pytest.raises(MeasurementError):
        spectra.samples_per_period(record(2), signal, FREQUENCY)


# Mean and line

def test_window_mean_takes_the_offset_of_whole_periods():
    time = record(12)
    signal = 0.4 + 0.1 * np.sin(2 * math.pi * FREQUENCY * time + 0.7) + np.where(time < 0.5, 1.0, 0.0)
    assert spectra.window_mean(time, signal, FREQUENCY, 5) == pytest.approx(0.4, abs=1e-12)


def test_window_mean_refuses_more_periods_than_the_record_holds():
    time = record(3)
    with pytest.raises(MeasurementError, match="periods need"):
        spectra.window_mean(time, np.zeros(time.size), FREQUENCY, 4)


@pytest.mark.parametrize("periods", [0, 2.5, True])
def test_window_mean_refuses_a_period_count_that_is_not_a_positive_integer(periods):
    time = record(3)
    with pytest.raises(MeasurementError, match="positive integer"):
        spectra.window_mean(time, np.zeros(time.size), FREQUENCY, periods)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_line_amplitude_separates_the_fundamental_from_its_harmonic(first, second):
    time = record(10)
    signal = first * np.sin(2 * math.pi * FREQUENCY * time) + second * np.cos(4 * math.pi * FREQUENCY * time)
    assert spectra.line_amplitude(time, signal, FREQUENCY, 8) == pytest.approx(first, rel=1e-9)
    assert spectra.line_amplitude(time, signal, 2 * FREQUENCY, 16) == pytest.approx(second, rel=1e-9)


# Settling of the one-period mean

def settling_case(final, tau, periods=200):
    time = record(periods)
    signal = final * (1 - np.exp(-time / tau)) + 0.05 * np.sin(2 * math.pi * FREQUENCY * time)
    return time, signal


@pytest.mark.parametrize("final", [0.25, -0.25])
def test_settling_time_follows_the_exponential_in_either_direction(final):
    tau = 0.5
    time, signal = settling_case(final, tau)
    period = 1 / FREQUENCY
    # The one-period mean ending at t lies final (tau / T) (e^(T / tau) - 1) e^(-t / tau) from final
    spread = (tau / period) * (math.exp(period / tau) - 1)
    expected = tau * math.log(abs(final) * spread / 1e-3)
    found = spectra.mean_settling_time(time, signal, FREQUENCY, final, 1e-3)
    assert found == pytest.approx(expected, abs=2 * period / SAMPLES)


def test_settling_time_doubles_with_the_time_constant():
    short = spectra.mean_settling_time(*settling_case(0.25, 0.25), FREQUENCY, 0.25, 1e-3)
    long = spectra.mean_settling_time(*settling_case(0.25, 0.5), FREQUENCY, 0.25, 1e-3)
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_settling_time_refuses_a_record_that_has_not_settled():
    time, signal = settling_case(0.25, 5.0, periods=50)
    with pytest.raises(MeasurementError, match="still"):
        spectra.mean_settling_time(time, signal, FREQUENCY, 0.25, 1e-3)


def test_settling_time_refuses_a_tolerance_that_is_not_positive():
    time, signal = settling_case(0.25, 0.5)
    with pytest.raises(MeasurementError, match="tolerance"):
        spectra.mean_settling_time(time, signal, FREQUENCY, 0.25, 0.0)
