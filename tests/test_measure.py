import numpy as np
import pytest

from jorvel import measure
from jorvel.measure import MeasurementError


def square_wave(frequency, delay=0.0, duty=0.3, edge=30e-12, cycles=20, low=0.0, high=1.35, step=5e-12):
    """A trapezoidal clock: rising edges at delay + k/frequency, high for duty of a period."""
    period = 1.0 / frequency
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - duty * period) / edge, 0, 1)
    value = low + (high - low) * (rising - falling)
    value[time < delay] = low
    return time, value


# EDGES AND FREQUENCY

def test_rising_edges_fall_on_the_known_times():
    time, value = square_wave(600e6, delay=0.2e-9)
    edges = measure.crossings(time, value, 0.675, "rise")
    expected = 0.2e-9 + 15e-12 + np.arange(edges.size) / 600e6
    assert np.max(np.abs(edges - expected)) < 0.5e-12


def test_falling_edges_are_not_rising_edges():
    time, value = square_wave(600e6, duty=0.3)
    rising = measure.crossings(time, value, 0.675, "rise")
    falling = measure.crossings(time, value, 0.675, "fall")
    # The fall comes 30 % of a period after the rise.
    assert falling[0] - rising[0] == pytest.approx(0.3 / 600e6, abs=1e-12)


def test_frequency_of_a_known_clock():
    time, value = square_wave(573e6, cycles=40)
    assert measure.frequency(time, value, 0.675) == pytest.approx(573e6, rel=1e-4)


def test_frequency_tells_a_factor_of_two():
    time, value = square_wave(300e6, cycles=20)
    assert measure.frequency(time, value, 0.675) < 0.51 * 600e6


def test_frequency_from_both_edges_ignores_the_duty_cycle():
    # Two and a half cycles: rising edges alone hold only two cycles, both edges hold them whole.
    time, value = square_wave(200e6, delay=0.3e-9, duty=0.3, cycles=3)
    window = (0.2e-9, 0.2e-9 + 2.5 / 200e6)
    assert measure.frequency(time, value, 0.675, *window, minimum_cycles=2, edge="both") == pytest.approx(200e6, rel=1e-4)
    with pytest.raises(MeasurementError):
        measure.frequency(time, value, 0.675, *window, minimum_cycles=3, edge="rise")


def test_frequency_from_falling_edges():
    time, value = square_wave(450e6, duty=0.7, cycles=12)
    assert measure.frequency(time, value, 0.675, edge="fall") == pytest.approx(450e6, rel=1e-4)


def test_frequency_needs_enough_cycles():
    time, value = square_wave(600e6, cycles=2)
    with pytest.raises(MeasurementError):
        measure.frequency(time, value, 0.675)


def test_a_flat_line_has_no_frequency():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasurementError):
        measure.frequency(time, np.full_like(time, 1.35), 0.675)


@pytest.mark.parametrize("garbled", ["nan", "backwards", "short", "ragged"])
def test_garbled_waveforms_fail(garbled):
    time, value = square_wave(600e6)
    if garbled == "nan":
        value = value.copy()
        value[100] = np.nan
    elif garbled == "backwards":
        time = time[::-1]
    elif garbled == "short":
        time, value = time[:1], value[:1]
    else:
        value = value[:-3]
    with pytest.raises(MeasurementError):
        measure.crossings(time, value, 0.675)


def test_rise_time_of_a_known_edge():
    time, value = square_wave(50e6, delay=1e-9, edge=100e-12, cycles=4, high=1.8, step=2e-12)
    assert measure.rise_time(time, value, 0.18, 1.62) == pytest.approx(80e-12, abs=2e-12)
    slower = square_wave(50e6, delay=1e-9, edge=200e-12, cycles=4, high=1.8, step=2e-12)[1]
    assert measure.rise_time(time, slower, 0.18, 1.62) == pytest.approx(160e-12, abs=2e-12)


def test_rise_time_needs_rising_edges_and_ordered_levels():
    time, value = square_wave(50e6, delay=1e-9, edge=100e-12, cycles=4, high=1.8, step=2e-12)
    with pytest.raises(MeasurementError):
        measure.rise_time(time, value, 1.62, 0.18)
    with pytest.raises(MeasurementError):
        measure.rise_time(time, value, 0.18, 2.0)


def test_edge_must_be_named():
    time, value = square_wave(600e6)
    with pytest.raises(MeasurementError):
        measure.crossings(time, value, 0.675, "both")


# PHASE ERROR

def test_late_feedback_gives_a_positive_error():
    reference = np.arange(12) * 20e-9 + 5e-9
    feedback = reference + 0.5e-9
    errors = measure.phase_errors(reference, feedback)
    assert np.allclose(errors, 0.5e-9)


def test_early_feedback_gives_a_negative_error():
    reference = np.arange(12) * 20e-9 + 5e-9
    feedback = reference - 2e-9
    assert np.allclose(measure.phase_errors(reference, feedback), -2e-9)


def test_phase_error_from_clock_waveforms():
    time, ref = square_wave(50e6, delay=1e-9, duty=0.5, edge=100e-12, cycles=15, high=1.8, step=20e-12)
    _, fb = square_wave(50e6, delay=1.12e-9, duty=0.1, edge=60e-12, cycles=15, high=1.8, step=20e-12)
    errors = measure.phase_errors(measure.crossings(time, ref, 0.9), measure.crossings(time, fb, 0.9))
    # Edges differ in slope too: 0.12 ns of delay less 20 ps of half an edge.
    assert np.allclose(errors, 0.12e-9 - 20e-12, atol=1e-12)


def test_a_missed_cycle_is_an_error_not_a_large_phase():
    reference = np.arange(12) * 20e-9
    feedback = np.delete(reference + 0.1e-9, 5)
    with pytest.raises(MeasurementError):
        measure.phase_errors(reference, feedback)


def test_a_missed_cycle_is_marked_when_not_strict():
    reference = np.arange(12) * 20e-9
    feedback = np.delete(reference + 0.1e-9, 5)
    errors = measure.phase_errors(reference, feedback, strict=False)
    assert np.isnan(errors[5])
    assert np.allclose(np.delete(errors, 5), 0.1e-9)


def test_peak_over_the_last_cycles():
    errors = np.array([3e-9, -2e-9, 1e-9, -40e-12, 30e-12, -20e-12])
    assert measure.peak_abs(errors, 3) == pytest.approx(40e-12)
    assert measure.peak_abs(errors[::-1], 3) == pytest.approx(3e-9)
    with pytest.raises(MeasurementError):
        measure.peak_abs(errors, 10)


# POWER AND WORST CASE

def test_mean_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 50e6 * time)
    assert measure.mean_power(time, current, 1.8, 20e-9, 80e-9) == pytest.approx(1.8e-3, rel=1e-3)


def test_mean_power_window_must_lie_inside():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, np.ones_like(time), 1.8, 50e-9, 150e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_in_either_order(order):
    cases = dict(list({"tt": 40.0, "ss_hot": 95.0, "ff_cold": 12.0}.items())[::order])
    assert measure.worst(cases) == ("ss_hot", 95.0)
    assert measure.worst(cases, "min") == ("ff_cold", 12.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        measure.worst({})


def test_band_overlap_share():
    assert measure.band_overlap_pct((580e6, 620e6), (600e6, 640e6)) == pytest.approx(50.0)
    assert measure.band_overlap_pct((580e6, 620e6), (630e6, 670e6)) == pytest.approx(-25.0)
    with pytest.raises(MeasurementError):
        measure.band_overlap_pct((620e6, 580e6), (600e6, 640e6))


# WINDOW MEANS AND SLOPES

def test_mean_of_a_known_waveform():
    time = np.linspace(0, 100e-9, 2001)
    value = 1.35 + 0.01 * np.sin(2 * np.pi * 100e6 * time)
    assert measure.mean(time, value, 10e-9, 90e-9) == pytest.approx(1.35, abs=1e-6)
    assert measure.mean(time, 2 * value, 10e-9, 90e-9) == pytest.approx(2.7, abs=1e-6)


def test_mean_window_must_lie_inside():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        measure.mean(time, np.ones_like(time), 50e-9, 150e-9)
    with pytest.raises(MeasurementError):
        measure.mean(time, np.ones_like(time), 60e-9, 50e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_fractional_slope_of_a_known_law(order):
    vreg = np.array([1.340, 1.350, 1.345])[::order]
    frequency = 600e6 * np.exp(1.55 * (vreg - 1.345))
    assert measure.fractional_slope(vreg, frequency) == pytest.approx(1.55, rel=1e-6)
    assert measure.fractional_slope(vreg, 1 / frequency) == pytest.approx(-1.55, rel=1e-6)


@pytest.mark.parametrize("garbled", ["one point", "nan", "negative", "flat", "ragged"])
def test_garbled_slopes_fail(garbled):
    x, y = [1.34, 1.35], [5.9e8, 6.0e8]
    x, y = {"one point": ([1.34], [5.9e8]), "nan": ([1.34, np.nan], y), "negative": (x, [5.9e8, -6.0e8]),
            "flat": ([1.35, 1.35], y), "ragged": (x, [5.9e8])}[garbled]
    with pytest.raises(MeasurementError):
        measure.fractional_slope(x, y)
