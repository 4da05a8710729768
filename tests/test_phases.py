import numpy as np
import pytest

from jorvel import phases
from jorvel.measure import MeasurementError

PERIOD = 1 / 600e6
SLOT = PERIOD / 16
SWING = 1.3
EDGE = 40e-12
CYCLES = 12
# Ring position k is carried by NAMES[k], so that name order and time order differ
NAMES = [f"ph{index}" for index in (3, 11, 0, 8, 5, 13, 2, 10, 7, 15, 4, 12, 1, 9, 6, 14)]


def wave(time, rises, fall_shift=0.0):
    points = []
    for rise in rises:
        fall = rise + PERIOD / 2 + fall_shift
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, SWING), (fall - EDGE / 2, SWING), (fall + EDGE / 2, 0.0)]
    when, level = zip(*points)
    return np.interp(time, when, level)


def ring(delays=None, fall_shifts=None, cycles=CYCLES, step=2e-12):
    """Time and the sixteen phases, position k rising at k slots plus delays[k] in every cycle."""
    delays = delays or {}
    fall_shifts = fall_shifts or {}
    time = np.arange(0.0, (cycles + 2) * PERIOD, step)
    waves = {}
    for position, name in enumerate(NAMES):
        rises = PERIOD * (0.5 + np.arange(cycles + 1)) + position * SLOT + delays.get(position, 0.0)
        waves[name] = wave(time, rises, fall_shifts.get(position, 0.0))
    return time, waves


def measured(delays=None, fall_shifts=None, **options):
    time, waves = ring(delays, fall_shifts, **options)
    return phases.spacing(phases.rising_edges(time, waves, 0.3 * PERIOD, 6), first=NAMES[0])


# KNOWN ANSWERS

def test_even_ring_has_no_error():
    result = measured()
    assert result.period == pytest.approx(PERIOD, rel=1e-6)
    assert result.worst < 0.02e-12


def test_order_follows_the_edges_not_the_names():
    assert measured({6: 3e-12}).order == tuple(NAMES)


def test_one_late_phase_gives_its_delay_with_sign():
    result = measured({5: 3e-12})
    assert result.worst == pytest.approx(3e-12, abs=0.05e-12)
    assert result.errors[4] == pytest.approx(3e-12, abs=0.05e-12)  # position 4 to the late one
    assert result.errors[5] == pytest.approx(-3e-12, abs=0.05e-12)  # the late one to position 6
    assert result.worst_pair == (NAMES[4], NAMES[5])


def test_wrap_pair_is_measured():
    result = measured({0: 2e-12})
    assert result.errors[15] == pytest.approx(2e-12, abs=0.05e-12)
    assert result.errors[0] == pytest.approx(-2e-12, abs=0.05e-12)


def test_falling_edges_do_not_count():
    assert measured({5: 3e-12}, {9: 7e-12}).worst == pytest.approx(3e-12, abs=0.05e-12)


def test_gaps_are_means_over_the_cycles():
    time, waves = ring()
    name = NAMES[7]
    edges = phases.rising_edges(time, waves, 0.3 * PERIOD, 6)
    edges[name] = edges[name] + np.where(np.arange(edges[name].size) % 2, 4e-12, 0.0)
    result = phases.spacing(edges, first=NAMES[0])
    assert result.errors[6] == pytest.approx(2e-12, rel=0.1)


def test_a_phase_past_its_neighbour_is_taken_in_time_order():
    result = measured({5: 1.4 * SLOT})
    assert result.order[4:7] == (NAMES[4], NAMES[6], NAMES[5])
    assert result.worst == pytest.approx(SLOT, rel=1e-3)
    assert result.errors[4] == pytest.approx(SLOT, rel=1e-3)


# WORST OF UNEQUAL ERRORS

@pytest.mark.parametrize("small, large", [(2, 9), (9, 2)])
def test_worst_is_the_larger_whichever_comes_first(small, large):
    result = measured({small: 2e-12, large: 5e-12})
    assert result.worst == pytest.approx(5e-12, abs=0.05e-12)
    assert result.worst_pair in ((NAMES[large - 1], NAMES[large]), (NAMES[large], NAMES[large + 1]))


# MISSING OR GARBLED INPUT

def test_too_few_edges_raise():
    time, waves = ring(cycles=3)
    with pytest.raises(MeasurementError, match="rising edges"):
        phases.rising_edges(time, waves, 0.3 * PERIOD, 6)


def test_a_stuck_phase_raises():
    time, waves = ring()
    waves[NAMES[4]] = np.full_like(time, 0.6)
    with pytest.raises(MeasurementError, match="never crosses"):
        phases.rising_edges(time, waves, 0.3 * PERIOD, 6)


def test_a_missing_phase_raises():
    time, waves = ring()
    del waves[NAMES[10]]
    with pytest.raises(MeasurementError, match="15 phases"):
        phases.spacing(phases.rising_edges(time, waves, 0.3 * PERIOD, 6), first=NAMES[0])


def test_a_lost_edge_raises():
    time, waves = ring()
    edges = phases.rising_edges(time, waves, 0.3 * PERIOD, 6)
    edges[NAMES[3]] = np.delete(edges[NAMES[3]], 5)
    with pytest.raises(MeasurementError, match="misses"):
        phases.spacing(edges, first=NAMES[0])


def test_phases_that_swap_between_cycles_raise():
    time, waves = ring()
    edges = phases.rising_edges(time, waves, 0.3 * PERIOD, 6)
    edges[NAMES[5]] = edges[NAMES[5]] + np.where(np.arange(edges[NAMES[5]].size) % 2, 1.1, 0.9) * SLOT
    with pytest.raises(MeasurementError, match="between cycles"):
        phases.spacing(edges, first=NAMES[0])


def test_a_value_that_is_not_a_number_raises():
    time, waves = ring()
    waves[NAMES[2]][time.size // 2] = np.nan
    with pytest.raises(MeasurementError, match="not a number"):
        phases.rising_edges(time, waves, 0.3 * PERIOD, 6)


def test_a_short_wave_raises():
    time, waves = ring()
    waves[NAMES[1]] = waves[NAMES[1]][:-10]
    with pytest.raises(MeasurementError, match="points"):
        phases.rising_edges(time, waves, 0.3 * PERIOD, 6)


def test_a_window_past_the_run_raises():
    time, waves = ring()
    with pytest.raises(MeasurementError, match="ends before"):
        phases.rising_edges(time, waves, time[-1] + PERIOD, 6)


def test_an_unknown_first_phase_raises():
    time, waves = ring()
    with pytest.raises(MeasurementError, match="no phase"):
        phases.spacing(phases.rising_edges(time, waves, 0.3 * PERIOD, 6), first="ph16")


# BUFFER DELAYS

def buffered(delays):
    """Ring node edges at each slot, and output edges delays[k] after them, from waves."""
    time, nodes = ring()
    outputs = {}
    for position, name in enumerate(NAMES):
        rises = PERIOD * (0.5 + np.arange(CYCLES + 1)) + position * SLOT + delays[position]
        outputs[name] = wave(time, rises)
    node_edges = phases.rising_edges(time, nodes, 0.3 * PERIOD, 6)
    output_edges = phases.rising_edges(time, outputs, 0.3 * PERIOD, 6)
    return node_edges, {f"out_{name}": found for name, found in output_edges.items()}


def test_buffer_delay_is_the_known_delay():
    delays = [250e-12 + 3e-12 * position for position in range(16)]
    nodes, outputs = buffered(delays)
    found = phases.delays(nodes, outputs, [(name, f"out_{name}") for name in NAMES])
    for position, name in enumerate(NAMES):
        assert found[f"out_{name}"] == pytest.approx(delays[position], abs=0.05e-12)


def test_buffer_delay_runs_from_input_to_output():
    # The output edge is read after its input's, never before, so a buffer that lags 0.9 of a period is not
    # taken for one that leads by 0.1
    nodes, outputs = buffered([0.9 * PERIOD] * 16)
    found = phases.delays(nodes, outputs, [(NAMES[3], f"out_{NAMES[3]}")])
    assert found[f"out_{NAMES[3]}"] == pytest.approx(0.9 * PERIOD, rel=1e-3)


@pytest.mark.parametrize("short, long", [(2, 11), (11, 2)])
def test_buffer_delay_spread_takes_the_extremes(short, long):
    delays = [250e-12] * 16
    delays[short], delays[long] = 220e-12, 360e-12
    nodes, outputs = buffered(delays)
    found = phases.delays(nodes, outputs, [(name, f"out_{name}") for name in NAMES])
    assert max(found.values()) - min(found.values()) == pytest.approx(140e-12, abs=0.1e-12)
    assert found[f"out_{NAMES[long]}"] > found[f"out_{NAMES[short]}"]


def test_buffer_delay_of_a_missing_output_raises():
    nodes, outputs = buffered([250e-12] * 16)
    with pytest.raises(MeasurementError, match="no edges"):
        phases.delays(nodes, outputs, [(NAMES[0], "out_ph99")])


def test_buffer_delay_with_a_lost_output_edge_raises():
    nodes, outputs = buffered([250e-12] * 16)
    name = f"out_{NAMES[6]}"
    outputs[name] = np.delete(outputs[name], 4)
    with pytest.raises(MeasurementError, match="between cycles"):
        phases.delays(nodes, outputs, [(NAMES[6], name)])


# BUFFER DELAY SIGMA

def test_buffer_delay_sigma_is_the_known_sigma():
    # Delays alternate 2 ps either side of 250 ps, so the sample deviation is 2 ps times sqrt(16/15)
    delays = [250e-12 + (2e-12 if position % 2 else -2e-12) for position in range(16)]
    nodes, outputs = buffered(delays)
    found = phases.delays(nodes, outputs, [(name, f"out_{name}") for name in NAMES])
    assert phases.delay_sigma(found) == pytest.approx(2e-12 * np.sqrt(16 / 15), rel=0.02)


@pytest.mark.parametrize("position", [0, 13])
def test_buffer_delay_sigma_of_one_slow_buffer(position):
    delays = [250e-12] * 16
    delays[position] = 266e-12
    assert phases.delay_sigma(delays) == pytest.approx(4e-12, rel=1e-6)


def test_buffer_delay_sigma_of_equal_delays_is_zero():
    assert phases.delay_sigma([250e-12] * 16) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("delays, message", [
    ([250e-12] * 15, "15 buffer delays"),
    ([], "0 buffer delays"),
    ([250e-12] * 15 + [float("nan")], "not a positive"),
    ([250e-12] * 15 + [-10e-12], "not a positive"),
])
def test_buffer_delay_sigma_of_a_garbled_run_raises(delays, message):
    with pytest.raises(MeasurementError, match=message):
        phases.delay_sigma(delays)
