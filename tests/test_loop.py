import dataclasses
import math
import numpy as np
import pytest
from scipy.optimize import brentq

from jorvel import loop as pll


@pytest.fixture
def nominal():
    return pll.nominal_loop()


# FILTER
def test_filter_zero_and_pole():
    assert pll.filter_zero(50e3, 11.6e-12) == pytest.approx(1 / (2 * math.pi * 50e3 * 11.6e-12))
    assert pll.filter_zero(50e3, 11.6e-12) == pytest.approx(274.4e3, rel=1e-3)

    series = 11.6e-12 * 0.58e-12 / (11.6e-12 + 0.58e-12)
    assert pll.filter_pole(50e3, 11.6e-12, 0.58e-12) == pytest.approx(1 / (2 * math.pi * 50e3 * series))
    assert pll.filter_pole(50e3, 11.6e-12, 0.58e-12) == pytest.approx(5.763e6, rel=1e-3)


def test_rescaled_filter_keeps_zero_and_pole():
    assert pll.filter_zero(50e3, 11.6e-12) == pytest.approx(pll.filter_zero(80e3, 7.2e-12), rel=0.01)
    assert pll.filter_pole(50e3, 11.6e-12, 0.58e-12) == pytest.approx(pll.filter_pole(80e3, 7.2e-12, 0.36e-12), rel=0.01)


def test_filter_impedance_limits():
    low = 2j * math.pi * 1e3
    assert abs(pll.filter_impedance(low, 50e3, 11.6e-12, 0.58e-12)) == pytest.approx(
        1 / (2 * math.pi * 1e3 * 12.18e-12), rel=0.01
    )
    middle = 2j * math.pi * math.sqrt(274.4e3 * 5.763e6)
    assert abs(pll.filter_impedance(middle, 50e3, 11.6e-12, 0.58e-12)) == pytest.approx(50e3, rel=0.1)


# NOMINAL LOOP
def test_nominal_crossover_and_pump_current(nominal):
    assert pll.crossover_frequency(nominal) == pytest.approx(1.2e6, rel=1e-6)
    # 2 pi 1.2 MHz x 12 / (160 MHz/V x 47.82 kohm)
    assert nominal.pump_current == pytest.approx(11.82e-6, rel=1e-3)
    assert pll.crossover_estimate(nominal) == pytest.approx(1.2e6, rel=0.06)


def test_nominal_phase_margin(nominal):
    delay_deg = 360 * 1.2e6 * 0.5 / 50e6
    expected = math.degrees(math.atan(1.2e6 / 274.41e3) - math.atan(1.2e6 / 5.7625e6)) - delay_deg
    assert pll.phase_margin(nominal) == pytest.approx(expected, abs=0.05)
    assert pll.phase_margin(nominal) == pytest.approx(61.0, abs=0.2)


def test_nominal_bandwidth_and_peaking(nominal):
    assert pll.closed_loop_bandwidth(nominal) == pytest.approx(1.94e6, rel=0.01)
    assert pll.peaking(nominal) == pytest.approx(1.5, abs=0.1)


def test_sixty_degree_loop_bandwidth_near_1p6_times_crossover(nominal):
    factor = brentq(lambda x: pll.phase_margin(pll.with_gain_error(nominal, x)) - 60, 1.0, 1.5)
    sixty = pll.with_gain_error(nominal, factor)
    assert pll.phase_margin(sixty) == pytest.approx(60, abs=0.01)
    ratio = pll.closed_loop_bandwidth(sixty) / pll.crossover_frequency(sixty)
    assert ratio == pytest.approx(1.6, abs=0.1)  # 1.3 was the first guess and is wrong


def test_gain_window_holds_bandwidth(nominal):
    for factor in (0.8, 1.25):
        bandwidth = pll.closed_loop_bandwidth(pll.with_gain_error(nominal, factor))
        assert 1.5e6 < bandwidth < 2.5e6


def test_factor_of_two_gain_error_is_caught(nominal):
    for factor in (0.5, 2.0):
        skewed = pll.with_gain_error(nominal, factor)
        assert abs(math.log(pll.crossover_frequency(skewed) / 1.2e6)) > math.log(1.5)
        bandwidth = pll.closed_loop_bandwidth(skewed)
        assert not 1.5e6 < bandwidth < 2.5e6


def test_pump_current_follows_divide_ratio_not_kvco_sign():
    args = (1.2e6, -160e6, 12, 50e3, 11.6e-12, 0.58e-12)
    base = pll.pump_current_for_crossover(*args)
    assert pll.pump_current_for_crossover(1.2e6, 160e6, 12, 50e3, 11.6e-12, 0.58e-12) == base
    assert pll.pump_current_for_crossover(1.2e6, -160e6, 8, 50e3, 11.6e-12, 0.58e-12) == pytest.approx(base * 8 / 12)


def test_rescaled_filter_needs_1p6_times_the_current():
    old = pll.pump_current_for_crossover(1.2e6, -160e6, 12, 80e3, 7.2e-12, 0.36e-12)
    new = pll.pump_current_for_crossover(1.2e6, -160e6, 12, 50e3, 11.6e-12, 0.58e-12)
    assert new / old == pytest.approx(1.6, abs=0.03)


# TIME DOMAIN
def test_step_response_starts_at_step_and_settles_to_zero(nominal):
    time = np.linspace(0, 10e-6, 501)
    error = pll.phase_error_step_response(nominal, time, 2.5e-9)
    assert error[0] == pytest.approx(2.5e-9, rel=1e-6)
    assert abs(error[-1]) < 1e-13
    assert error.min() < 0  # a type II loop undershoots a phase step

    sampled = pll.phase_error_sampled_response(nominal, 500, 2.5e-9)
    assert sampled[0] == 2.5e-9
    assert abs(sampled[-1]) < 1e-13


def test_sampled_loop_approaches_continuous_loop_at_high_reference(nominal):
    fast = dataclasses.replace(nominal, reference_frequency=2e9, delay_cycles=0)
    assert pll.phase_margin(fast, sampled=True) == pytest.approx(pll.phase_margin(fast), abs=0.5)
    assert pll.crossover_frequency(fast, sampled=True) == pytest.approx(1.2e6, rel=0.01)


# PARAMETER CHECKS
@pytest.mark.parametrize("name", ["pump_current", "divide_ratio", "r", "c1", "c2", "reference_frequency"])
def test_negative_parameter_raises(nominal, name):
    with pytest.raises(ValueError):
        dataclasses.replace(nominal, **{name: -getattr(nominal, name)})


@pytest.mark.parametrize("value", [None, 0.0, float("nan"), "90e6"])
def test_bad_oscillator_gain_raises(nominal, value):
    with pytest.raises(ValueError):
        dataclasses.replace(nominal, oscillator_gain=value)


def test_missing_parameter_raises():
    with pytest.raises(TypeError):
        pll.Loop(pump_current=13e-6, oscillator_gain=-160e6, divide_ratio=12, r=50e3, c1=11.6e-12, c2=0.58e-12)


def test_bad_pump_current_request_raises():
    with pytest.raises(ValueError):
        pll.pump_current_for_crossover(-1.2e6, -160e6, 12, 50e3, 11.6e-12, 0.58e-12)
    with pytest.raises(ValueError):
        pll.pump_current_for_crossover(1.2e6, 0, 12, 50e3, 11.6e-12, 0.58e-12)


# DECK COMPARISON
def _write_log(path, loop, errors):
    edges = 6.3e-9 + np.arange(len(errors)) / loop.reference_frequency
    lines = ["tref = 1", "no. of data rows : 100"]
    lines += [f"phase_error {k + 1} {edge:.6e} {error:.6e}" for k, (edge, error) in enumerate(zip(edges, errors))]
    path.write_text("\n".join(lines) + "\n")


def test_comparison_of_a_known_log(tmp_path, nominal):
    log = tmp_path / "log"
    _write_log(log, nominal, pll.phase_error_sampled_response(nominal, 150, 2.5e-9))
    summary = pll.compare_with_deck(nominal, log)
    assert summary["cycles"] == 150
    assert summary["rms_difference_sampled_ps"] < 0.01
    assert 10 < summary["rms_difference_ps"] < 60


def test_comparison_catches_a_swapped_sign(tmp_path, nominal):
    errors = pll.phase_error_sampled_response(nominal, 150, 2.5e-9)
    errors[1:] = 2 * errors[0] - errors[1:]
    log = tmp_path / "log"
    _write_log(log, nominal, errors)
    assert pll.compare_with_deck(nominal, log)["rms_difference_pct"] > 50


def test_short_or_missing_log_raises(tmp_path, nominal):
    log = tmp_path / "log"
    _write_log(log, nominal, np.ones(5) * 1e-9)
    with pytest.raises(ValueError):
        pll.read_deck_phase_error(log)
    log.write_text("phase_error 1 abc 2e-9\n" * 20)
    with pytest.raises(ValueError):
        pll.read_deck_phase_error(log)
    with pytest.raises(FileNotFoundError):
        pll.read_deck_phase_error(tmp_path / "absent")


def test_closed_loop_and_error_transfer_add_to_one(nominal):
    s = 2j * np.pi * np.array([1e4, 1.2e6, 2e7])
    total = pll.closed_loop_gain(nominal, s) + pll.error_transfer(nominal, s)
    assert np.allclose(total, 1)
