import importlib.util
from pathlib import Path

import numpy as np
import pytest

from jorvel import model
from jorvel.measure import MeasurementError
from jorvel.spice import SimulationError

SPEC = importlib.util.spec_from_file_location("temperature", Path(__file__).parent.parent / "benches" / "temperature.py")
temperature = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(temperature)

VREF = 1.165
TARGET = 600e6


def ladder(step=1.09, lowest=300e6):
    """Mid-tap frequencies of 32 bands rising by a fixed ratio."""
    return lowest * step ** np.arange(model.BANDS)


# HEADER
def test_header_temperature_is_replaced():
    text = "* ss_hot\n.include models.spice\n.temp 125\n.param vdd=1.71\n"
    changed = temperature.header_at(text, -40)
    assert ".temp -40\n" in changed
    assert ".temp 125" not in changed
    assert ".param vdd=1.71" in changed


@pytest.mark.parametrize("text", ["* tt\n.param vdd=1.8\n", "* tt\n.temp 27\n.temp 125\n"])
def test_header_without_one_temperature_line_raises(text):
    with pytest.raises(SimulationError):
        temperature.header_at(text, 125)


def test_labels():
    assert temperature.label(-40.0) == "m40"
    assert temperature.label(125.0) == "125"


# BAND CHOICE
def test_band_nearest_the_target_is_chosen():
    frequencies = ladder()
    expected = int(np.argmin(np.abs(np.log(frequencies / TARGET))))
    assert temperature.chosen_band(frequencies, VREF) == expected


def test_band_choice_follows_a_faster_ring():
    frequencies = ladder()
    assert temperature.chosen_band(frequencies * 1.09, VREF) == temperature.chosen_band(frequencies, VREF) - 1


def test_target_above_every_band_raises():
    with pytest.raises(MeasurementError):
        temperature.chosen_band(ladder(lowest=100e6, step=1.01), VREF)


def test_top_band_read_at_the_lo_tap():
    # The target lies above band 31's mid tap: the logic counts band 31 at the lo tap before a miss
    frequencies = ladder(lowest=100e6, step=1.055)
    assert frequencies[-1] < TARGET
    assert temperature.chosen_band(frequencies, VREF, top_lo=620e6) == model.BANDS - 1
    with pytest.raises(MeasurementError):
        temperature.chosen_band(frequencies, VREF, top_lo=580e6)


def test_bottom_band_read_at_the_hi_tap():
    frequencies = ladder(lowest=610e6, step=1.01)
    assert temperature.chosen_band(frequencies, VREF, bottom_hi=590e6) == 0
    with pytest.raises(MeasurementError):
        temperature.chosen_band(frequencies, VREF, bottom_hi=615e6)


@pytest.mark.parametrize("value", [float("nan"), -1.0, "620e6"])
def test_garbled_end_read_raises(value):
    with pytest.raises(MeasurementError):
        temperature.chosen_band(ladder(lowest=100e6, step=1.055), VREF, top_lo=value)


@pytest.mark.parametrize("frequencies", [ladder()[:31], np.concatenate([ladder()[:31], [np.nan]]),
                                         np.concatenate([[-1.0], ladder()[1:]])])
def test_garbled_sweep_raises(frequencies):
    with pytest.raises(MeasurementError):
        temperature.chosen_band(frequencies, VREF)


# NEEDED VCTL
def test_needed_control_on_a_line():
    # 700 MHz at 0.6 V falling 200 MHz/V: 600 MHz at 1.1 V, 650 MHz at 0.85 V
    vctl = [0.6, 0.85, 1.1]
    frequencies = [700e6, 650e6, 600e6]
    assert temperature.needed_control(vctl, frequencies, 650e6) == pytest.approx(0.85)
    assert temperature.needed_control(vctl, frequencies, 625e6) == pytest.approx(0.975)
    assert temperature.needed_control(vctl, frequencies, 690e6) == pytest.approx(0.65)


def test_needed_control_past_the_ends_extends_the_end_segment():
    vctl = [0.6, 0.85, 1.1]
    frequencies = [700e6, 640e6, 600e6]
    assert temperature.needed_control(vctl, frequencies, 580e6) == pytest.approx(1.1 + 20e6 / 160e6)
    assert temperature.needed_control(vctl, frequencies, 724e6) == pytest.approx(0.6 - 24e6 / 240e6)


@pytest.mark.parametrize("vctl, frequencies", [([0.6, 0.85, 1.1], [600e6, 650e6, 700e6]),
                                               ([0.6, 0.6, 1.1], [700e6, 650e6, 600e6]),
                                               ([0.6, 0.85], [700e6, 650e6, 600e6]),
                                               ([0.6, 0.85, 1.1], [700e6, np.nan, 600e6]),
                                               ([0.6], [700e6])])
def test_garbled_curve_raises(vctl, frequencies):
    with pytest.raises(MeasurementError):
        temperature.needed_control(vctl, frequencies, 650e6)


# WINDOW MARGIN
def test_margin_is_the_nearer_tap():
    assert temperature.window_margin(0.70, 0.58, 1.07) == pytest.approx(0.12)
    assert temperature.window_margin(1.00, 0.58, 1.07) == pytest.approx(0.07)


def test_margin_is_negative_outside():
    assert temperature.window_margin(1.10, 0.58, 1.07) == pytest.approx(-0.03)
    assert temperature.window_margin(0.50, 0.58, 1.07) == pytest.approx(-0.08)


@pytest.mark.parametrize("arguments", [(0.8, 1.07, 0.58), (float("nan"), 0.58, 1.07), (None, 0.58, 1.07)])
def test_garbled_window_raises(arguments):
    with pytest.raises(MeasurementError):
        temperature.window_margin(*arguments)


def test_hold_margin_over_chosen_and_checked_pairs_in_either_order():
    first = {(-40.0, 27.0): 0.04, (-40.0, 125.0): -0.02, (27.0, 125.0): 0.01}
    assert temperature.hold_margin(first) == ((-40.0, 125.0), pytest.approx(-0.02))
    second = {(-40.0, 27.0): -0.03, (-40.0, 125.0): 0.02, (27.0, 125.0): 0.01}
    assert temperature.hold_margin(second) == ((-40.0, 27.0), pytest.approx(-0.03))


def test_hold_margin_is_the_least_in_either_order():
    assert temperature.hold_margin({-40.0: 0.05, 125.0: 0.02}) == (125.0, pytest.approx(0.02))
    assert temperature.hold_margin({-40.0: 0.02, 125.0: 0.05}) == (-40.0, pytest.approx(0.02))
    assert temperature.hold_margin({-40.0: -0.01, 125.0: 0.03}) == (-40.0, pytest.approx(-0.01))


@pytest.mark.parametrize("margins", [{}, {-40.0: float("nan"), 125.0: 0.02}, {-40.0: None, 125.0: 0.02}])
def test_garbled_margins_raise(margins):
    with pytest.raises(MeasurementError):
        temperature.hold_margin(margins)


# DRIFT
def test_drift_of_a_known_ring():
    # 790 ppm/K down over 165 K
    cold = 600e6
    hot = cold * np.exp(-790e-6 * 165)
    assert temperature.drift_ppm_per_k([-40, 125], [cold, hot]) == pytest.approx(-790, rel=1e-6)
    assert temperature.drift_ppm_per_k([125, -40], [hot, cold]) == pytest.approx(-790, rel=1e-6)
    assert temperature.drift_ppm_per_k([-40, 27, 125], [hot, 1.0, cold]) == pytest.approx(790, rel=1e-6)


@pytest.mark.parametrize("temperatures, frequencies", [([-40], [600e6]), ([-40, 125], [600e6]),
                                                       ([-40, 125], [600e6, 0.0]), ([27, 27], [600e6, 610e6]),
                                                       ([-40, 125], [600e6, np.inf])])
def test_garbled_drift_raises(temperatures, frequencies):
    with pytest.raises(MeasurementError):
        temperature.drift_ppm_per_k(temperatures, frequencies)
