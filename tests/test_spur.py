import math

import numpy as np
import pytest

from jorvel import spur
from jorvel.measure import MeasurementError

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ


def uneven_times(stop, points=3000, seed=3):
    """Rising times with uneven steps, as a simulator writes them."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / np.sum(steps)


def tone(time, amplitude, frequency, phase=0.3):
    return 0.8 + amplitude * np.cos(2 * np.pi * frequency * time + phase)


# HARMONICS

def test_a_50mhz_sine_is_read_back():
    time = uneven_times(3 * PERIOD)
    found = spur.components(time, tone(time, 80e-6, REFERENCE_HZ), REFERENCE_HZ, 0.7 * PERIOD)
    assert abs(found[0]) == pytest.approx(80e-6, rel=0.01)
    assert np.all(np.abs(found[1:]) < 0.01 * 80e-6)


def test_twice_the_amplitude_reads_twice():
    time = uneven_times(3 * PERIOD)
    single = abs(spur.components(time, tone(time, 50e-6, REFERENCE_HZ), REFERENCE_HZ, PERIOD)[0])
    double = abs(spur.components(time, tone(time, 100e-6, REFERENCE_HZ), REFERENCE_HZ, PERIOD)[0])
    assert single == pytest.approx(50e-6, rel=0.01)
    assert double == pytest.approx(100e-6, rel=0.01)


def test_a_tone_at_another_frequency_is_not_read_as_the_fundamental():
    time = uneven_times(3 * PERIOD)
    found = spur.components(time, tone(time, 80e-6, 2 * REFERENCE_HZ), REFERENCE_HZ, PERIOD)
    assert abs(found[0]) < 0.01 * 80e-6
    assert abs(found[1]) == pytest.approx(80e-6, rel=0.01)


def test_a_steady_ramp_is_not_ripple():
    time = uneven_times(3 * PERIOD)
    wave = tone(time, 40e-6, REFERENCE_HZ) + 2e-3 * time / PERIOD
    assert abs(spur.components(time, wave, REFERENCE_HZ, PERIOD)[0]) == pytest.approx(40e-6, rel=0.01)


def test_a_short_pulse_has_the_spectrum_of_a_rectangle():
    # 1 mV for 1 ns a period: harmonic k is 2 x 1 mV x 1 ns / 20 ns x sinc(k / 20), 100 uV falling to 90 uV at k = 5.
    time = np.linspace(0, 3 * PERIOD, 60001)
    wave = 0.8 + 1e-3 * ((time % PERIOD) < 1e-9)
    found = np.abs(spur.components(time, wave, REFERENCE_HZ, 0.5 * PERIOD))
    order = np.arange(1, spur.HARMONICS + 1)
    assert found == pytest.approx(100e-6 * np.sinc(order / 20), rel=0.01)


def test_a_wave_shorter_than_a_period_fails():
    time = uneven_times(0.9 * PERIOD)
    with pytest.raises(MeasurementError):
        spur.components(time, tone(time, 80e-6, REFERENCE_HZ), REFERENCE_HZ, 0.0)


def test_a_window_past_the_end_fails():
    time = uneven_times(2 * PERIOD)
    with pytest.raises(MeasurementError):
        spur.components(time, tone(time, 80e-6, REFERENCE_HZ), REFERENCE_HZ, 1.5 * PERIOD)


def test_a_wave_holding_nan_fails():
    time = uneven_times(3 * PERIOD)
    wave = tone(time, 80e-6, REFERENCE_HZ)
    wave[1000] = np.nan
    with pytest.raises(MeasurementError):
        spur.components(time, wave, REFERENCE_HZ, PERIOD)


def test_a_frequency_that_is_not_positive_fails():
    time = uneven_times(3 * PERIOD)
    for frequency in (0.0, -REFERENCE_HZ, math.nan):
        with pytest.raises(MeasurementError):
            spur.components(time, tone(time, 80e-6, REFERENCE_HZ), frequency, PERIOD)


# PERIODIC CHECK

def test_a_periodic_ripple_passes():
    time = uneven_times(4 * PERIOD)
    found = spur.periodic_ripple(time, tone(time, 80e-6, REFERENCE_HZ), REFERENCE_HZ, [PERIOD, 2 * PERIOD])
    assert abs(found[0]) == pytest.approx(80e-6, rel=0.01)


def test_a_growing_ripple_fails():
    time = uneven_times(4 * PERIOD)
    wave = 0.8 + 80e-6 * (1 + time / PERIOD) * np.cos(2 * np.pi * REFERENCE_HZ * time)
    with pytest.raises(MeasurementError):
        spur.periodic_ripple(time, wave, REFERENCE_HZ, [PERIOD, 2 * PERIOD])


def test_one_period_cannot_show_periodicity():
    time = uneven_times(4 * PERIOD)
    with pytest.raises(MeasurementError):
        spur.periodic_ripple(time, tone(time, 80e-6, REFERENCE_HZ), REFERENCE_HZ, [PERIOD])


# SIDEBAND

def test_sideband_of_a_known_ripple():
    # beta = 150 MHz/V x 100 uV / 50 MHz = 3e-4, sideband 1.5e-4 or -76.48 dBc.
    assert spur.fm_spur_dbc(100e-6, -150e6, REFERENCE_HZ) == pytest.approx(-76.478, abs=0.01)


def test_twice_the_ripple_is_6_db_more():
    low = spur.fm_spur_dbc(50e-6, 150e6, REFERENCE_HZ)
    high = spur.fm_spur_dbc(100e-6, 150e6, REFERENCE_HZ)
    assert high - low == pytest.approx(6.021, abs=0.01)


def test_a_harmonic_of_equal_ripple_is_6_db_less():
    first = spur.fm_spur_dbc(100e-6, 150e6, REFERENCE_HZ)
    second = spur.fm_spur_dbc(100e-6, 150e6, 2 * REFERENCE_HZ)
    assert first - second == pytest.approx(6.021, abs=0.01)


def test_the_sign_of_kvco_does_not_enter():
    assert spur.fm_spur_dbc(100e-6, -150e6, REFERENCE_HZ) == spur.fm_spur_dbc(100e-6, 150e6, REFERENCE_HZ)


def test_no_ripple_or_no_gain_fails():
    for amplitude, kvco, frequency in ((0.0, 150e6, REFERENCE_HZ), (100e-6, 0.0, REFERENCE_HZ),
                                       (100e-6, 150e6, 0.0), (math.nan, 150e6, REFERENCE_HZ)):
        with pytest.raises(MeasurementError):
            spur.fm_spur_dbc(amplitude, kvco, frequency)
