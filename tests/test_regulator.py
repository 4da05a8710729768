import importlib.util
from pathlib import Path

import numpy as np
import pytest

from jorvel.measure import MeasurementError

SPEC = importlib.util.spec_from_file_location("regulator", Path(__file__).parent.parent / "benches" / "regulator.py")
regulator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(regulator)


def droop(depth, tau, start=100e-9, stop=2e-6, final=1.35, step=1e-9):
    """A critically damped droop after a load step at start: final - depth * (t/tau) * exp(1 - t/tau)."""
    time = np.arange(0.0, stop + step / 2, step)
    since = np.clip(time - start, 0.0, None) / tau
    return time, final - depth * since * np.exp(1 - since)


def crossing(depth, tau, tolerance=1e-3):
    """Where depth * x * exp(1 - x) falls back to tolerance, past its peak at x = 1."""
    x = np.linspace(1, 50, 2_000_001)
    return tau * x[np.nonzero(depth * x * np.exp(1 - x) <= tolerance)[0][0]]


# SETTLING TIME
@pytest.mark.parametrize("depth, tau", [(9e-3, 40e-9), (9e-3, 20e-9), (0.1, 50e-9)])
def test_settling_time_of_a_known_droop(depth, tau):
    time, value = droop(depth, tau)
    found = regulator.settling_time(time, value, 100e-9, 2e-6)
    assert found == pytest.approx(crossing(depth, tau), rel=0.01)


def test_settling_time_doubles_with_the_time_constant():
    slow = regulator.settling_time(*droop(9e-3, 40e-9), 100e-9, 2e-6)
    fast = regulator.settling_time(*droop(9e-3, 20e-9), 100e-9, 2e-6)
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_settling_time_follows_an_overshoot_of_either_sign():
    time, low = droop(9e-3, 40e-9)
    high = 2 * 1.35 - low
    assert regulator.settling_time(time, high, 100e-9, 2e-6) == pytest.approx(
        regulator.settling_time(time, low, 100e-9, 2e-6), rel=1e-6)


def test_settling_time_reads_the_last_exit_from_the_band():
    time, value = droop(9e-3, 40e-9)
    late = 1.2e-6
    value = value + 1.5e-3 * ((time > late) & (time < late + 10e-9))
    assert regulator.settling_time(time, value, 100e-9, 2e-6) == pytest.approx(late + 10e-9 - 100e-9, abs=2e-9)


def test_settling_time_of_a_droop_inside_the_band_is_zero():
    time, value = droop(0.5e-3, 40e-9)
    assert regulator.settling_time(time, value, 100e-9, 2e-6) == 0.0


def test_settling_time_of_a_wave_that_never_settles_fails():
    time = np.arange(0.0, 2e-6, 1e-9)
    value = 1.35 - 5e-3 * np.exp(-time / 1e-6)
    with pytest.raises(MeasurementError, match="never settles"):
        regulator.settling_time(time, value, 100e-9, 2e-6 - 1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-6), (1.9e-6, 2e-6), (100e-9, 3e-6)])
def test_settling_time_outside_the_waveform_fails(start, stop):
    with pytest.raises(MeasurementError):
        regulator.settling_time(*droop(9e-3, 40e-9), start, stop)


def test_settling_time_of_a_garbled_waveform_fails():
    time, value = droop(9e-3, 40e-9)
    value[500] = np.nan
    with pytest.raises(MeasurementError):
        regulator.settling_time(time, value, 100e-9, 2e-6)
    with pytest.raises(MeasurementError):
        regulator.settling_time(time[::-1], value, 100e-9, 2e-6)


# SUPPLY REJECTION
def first_order(frequency, corner, floor):
    """A rejection that rises from floor by 20 dB a decade above corner."""
    return floor * np.abs(1 + 1j * frequency / corner)


@pytest.mark.parametrize("floor_db", [-40.0, -20.0])
def test_level_at_a_known_frequency(floor_db):
    frequency = np.logspace(6, 8, 41)
    magnitude = first_order(frequency, 1e6, 10 ** (floor_db / 20))
    expected = floor_db + 10 * np.log10(1 + 10.0 ** 2)
    assert regulator.level_at(frequency, magnitude, 10e6) == pytest.approx(expected, abs=0.01)


def test_level_at_interpolates_on_a_log_scale():
    frequency = np.array([1e6, 100e6])
    magnitude = np.array([0.01, 1.0])
    assert regulator.level_at(frequency, magnitude, 10e6) == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("frequency, magnitude, at", [
    (np.array([1e6, 1e7]), np.array([0.1, 0.2]), 20e6),
    (np.array([1e6, 1e7]), np.array([0.1, 0.0]), 5e6),
    (np.array([1e6, 1e7]), np.array([0.1, np.nan]), 5e6),
    (np.array([1e7, 1e6]), np.array([0.1, 0.2]), 5e6),
    (np.array([1e6]), np.array([0.1]), 1e6),
])
def test_level_at_of_a_garbled_sweep_fails(frequency, magnitude, at):
    with pytest.raises(MeasurementError):
        regulator.level_at(frequency, magnitude, at)


# STEP RUN CHECKS
def staircase(levels_drawn, vreg_levels):
    """A sink current and VREG that hold each level over its dwell, VREG drooping after each step."""
    time = np.arange(0.0, regulator.LEAD + len(regulator.LEVELS) * regulator.DWELL + 0.5e-9, 1e-9)
    load = np.full(time.shape, levels_drawn[0])
    vreg = np.full(time.shape, vreg_levels[0])
    for when, drawn, held in zip(regulator.step_times(), levels_drawn[1:], vreg_levels[1:]):
        after = time >= when
        load[after] = drawn
        since = (time[after] - when) / 30e-9
        vreg[after] = held - 5e-3 * since * np.exp(1 - since)
    return time, vreg, load


def test_recovery_figures_give_one_time_for_each_step():
    time, vreg, load = staircase(regulator.LEVELS, [1.351, 1.350, 1.350, 1.350])
    times = regulator.recovery_figures(time, vreg, load)
    assert len(times) == len(regulator.LEVELS) - 1
    assert times == pytest.approx([crossing(5e-3, 30e-9)] * 3, rel=0.02)


def test_recovery_figures_fail_when_the_sink_misses_its_level():
    drawn = list(regulator.LEVELS)
    drawn[1] = 0.5 * drawn[1]
    with pytest.raises(MeasurementError, match="sink drew"):
        regulator.recovery_figures(*staircase(drawn, [1.35] * 4))


def test_recovery_figures_fail_when_vreg_is_not_regulated():
    with pytest.raises(MeasurementError, match="VREG"):
        regulator.recovery_figures(*staircase(regulator.LEVELS, [1.35, 1.1, 1.35, 1.35]))
