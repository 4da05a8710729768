import importlib.util
from pathlib import Path

import numpy as np
import pytest

from jorvel import measure
from jorvel.measure import MeasurementError

SPEC = importlib.util.spec_from_file_location("supply", Path(__file__).parent.parent / "benches" / "supply.py")
supply = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(supply)


def ring(vreg_of_time, per_volt, stop, step=10e-12):
    """A differential ring output whose frequency follows VREG with a known sensitivity."""
    time = np.arange(0.0, stop, step)
    vreg = vreg_of_time(time)
    frequency = 600e6 * np.exp(per_volt * (vreg - 1.345))
    phase = np.cumsum(frequency) * step
    return time, vreg, 0.6 * np.sin(2 * np.pi * phase)


def stairs(time):
    levels = np.array([1.345, 1.3496, 1.3404])
    index = np.clip(((time - supply.SETTLE) // supply.DWELL).astype(int), 0, 2)
    return levels[index]


@pytest.mark.parametrize("per_volt", [1.55, 0.6, -0.8])
def test_sensitivity_of_a_known_ring(per_volt):
    stop = supply.SETTLE + len(supply.OFFSETS) * supply.DWELL
    time, vreg, differential = ring(stairs, per_volt, stop)
    frequencies, supplies = supply.levels(time, vreg, differential, supply.windows())
    assert supplies == pytest.approx([1.345, 1.3496, 1.3404], abs=1e-6)
    assert frequencies[0] == pytest.approx(600e6, rel=2e-4)
    assert measure.fractional_slope(supplies, frequencies) == pytest.approx(per_volt, rel=0.03)


def test_a_drifting_supply_is_read_where_the_ring_sees_it():
    stop = supply.SETTLE + len(supply.OFFSETS) * supply.DWELL

    def drifting(time):
        return stairs(time) + 2e-3 * (time / stop)

    time, vreg, differential = ring(drifting, 1.55, stop)
    frequencies, supplies = supply.levels(time, vreg, differential, supply.windows())
    assert measure.fractional_slope(supplies, frequencies) == pytest.approx(1.55, rel=0.03)


def test_a_stopped_ring_fails():
    stop = supply.SETTLE + len(supply.OFFSETS) * supply.DWELL
    time, vreg, differential = ring(stairs, 1.55, stop)
    differential[time > supply.SETTLE + supply.DWELL] = 0.6
    with pytest.raises(MeasurementError):
        supply.levels(time, vreg, differential, supply.windows())


def test_the_stimulus_holds_each_level_through_its_window():
    times, volts = np.array(supply.stimulus()).T
    assert np.all(np.diff(times) > 0)
    for (start, stop), offset in zip(supply.windows(), supply.OFFSETS):
        inside = np.interp(np.linspace(start - supply.SKIP + supply.EDGE, stop, 50), times, volts)
        assert inside == pytest.approx(offset, abs=1e-12)


def test_sensitivity_from_levels_in_either_order():
    supplies = np.array([1.3473, 1.3511, 1.3458])
    frequencies = 596e6 * np.exp(1.54 * (supplies - 1.3473))
    assert supply.sensitivity_of(supplies, frequencies) == pytest.approx(1.54, rel=1e-6)
    assert supply.sensitivity_of(supplies[::-1], frequencies[::-1]) == pytest.approx(1.54, rel=1e-6)


def test_a_stimulus_that_misses_vreg_fails():
    supplies = np.array([1.3473, 1.3480, 1.3470])
    with pytest.raises(MeasurementError):
        supply.sensitivity_of(supplies, 596e6 * np.exp(1.54 * (supplies - 1.3473)))


def test_levels_off_one_line_fail():
    supplies = np.array([1.3473, 1.3511, 1.3458])
    with pytest.raises(MeasurementError):
        supply.sensitivity_of(supplies, [596e6, 599e6, 598e6])
