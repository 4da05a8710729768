import numpy as np
import pytest

from jorvel import phases, spice
from jorvel.measure import MeasurementError

PERIOD = 1 / 600e6
SLOT = PERIOD / 16
SWING = 1.3
EDGE = 40e-12
CYCLES = 12
# Ring position k is carried by NAMES[k], so that name order and time order differ
NAMES = [f"ph{index}" for index in (3, 11, 0, 8, 5, 13, 2, 10, 7, 15, 4, 12, 1, 9, 6, 14)]


def wave(time, rises, fall_shift=0.0, levels=(0.0, SWING), rise_edge=EDGE, fall_edge=EDGE):
    low, high = levels
    points = []
    for rise in rises:
        fall = rise + PERIOD / 2 + fall_shift
        points += [(rise - rise_edge / 2, low), (rise + rise_edge / 2, high),
                   (fall - fall_edge / 2, high), (fall + fall_edge / 2, low)]
    when, level = zip(*points)
    return np.interp(time, when, level)


def ring(delays=None, fall_shifts=None, cycles=CYCLES, step=2e-12, levels=None, rise_edges=None, fall_edge=EDGE):
    """Time and the sixteen phases, position k rising at k slots plus delays[k] in every cycle."""
    delays = delays or {}
    fall_shifts = fall_shifts or {}
    levels = levels or {}
    rise_edges = rise_edges or {}
    time = np.arange(0.0, (cycles + 2) * PERIOD, step)
    waves = {}
    for position, name in enumerate(NAMES):
        rises = PERIOD * (0.5 + np.arange(cycles + 1)) + position * SLOT + delays.get(position, 0.0)
        waves[name] = wave(time, rises, fall_shifts.get(position, 0.0), levels.get(position, (0.0, SWING)),
                           rise_edges.get(position, EDGE), fall_edge)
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


# RMS OF THE SPACING ERRORS

def test_rms_is_the_known_rms():
    assert phases.rms([2e-12, -2e-12] * 8) == pytest.approx(2e-12, rel=1e-9)
    assert phases.rms([0.0] * 15 + [4e-12]) == pytest.approx(1e-12, rel=1e-9)


def test_spacing_rms_of_one_late_phase():
    # The late phase makes one gap 3 ps long and the next 3 ps short, and the other fourteen are exact
    assert measured({5: 3e-12}).rms == pytest.approx(3e-12 * np.sqrt(2 / 16), abs=0.02e-12)


def test_even_ring_has_no_spacing_rms():
    assert measured().rms < 0.02e-12


@pytest.mark.parametrize("values, message", [
    ([1e-12] * 15, "15 values"),
    ([], "0 values"),
    (None, "not a flat list"),
    (np.zeros((4, 4)), "not a flat list"),
    ([1e-12] * 15 + [float("inf")], "not a number"),
    (["late"] * 16, "not a list of numbers"),
])
def test_rms_of_a_garbled_input_raises(values, message):
    with pytest.raises(MeasurementError, match=message):
        phases.rms(values)


# SKEW

def skewed(delays=None, fall_shifts=None):
    time, waves = ring(delays, fall_shifts)
    edges = phases.rising_edges(time, waves, 0.3 * PERIOD, 6)
    return phases.skew(edges, phases.spacing(edges, first=NAMES[0]))


def test_even_ring_has_no_skew():
    result = skewed()
    assert result.order == tuple(NAMES)
    assert result.worst < 0.02e-12


def test_one_late_phase_gives_its_skew_with_sign():
    # The mean of the sixteen places is 3/16 ps late, so the late phase reads 15/16 of 3 ps
    result = skewed({5: 3e-12})
    assert result.deviations[5] == pytest.approx(2.8125e-12, abs=0.02e-12)
    assert np.delete(result.deviations, 5) == pytest.approx(np.full(15, -0.1875e-12), abs=0.02e-12)
    assert result.rms == pytest.approx(3e-12 * np.sqrt(15) / 16, abs=0.02e-12)
    assert result.worst_phase == NAMES[5]


def test_a_late_first_phase_reads_late():
    result = skewed({0: 2e-12})
    assert result.deviations[0] == pytest.approx(1.875e-12, abs=0.02e-12)
    assert result.deviations[9] == pytest.approx(-0.125e-12, abs=0.02e-12)


def test_falling_edges_do_not_move_the_skew():
    result = skewed({5: 3e-12}, {9: 7e-12})
    assert result.deviations[5] == pytest.approx(2.8125e-12, abs=0.02e-12)
    assert result.deviations[9] == pytest.approx(-0.1875e-12, abs=0.02e-12)


def test_spacing_errors_are_differences_of_the_skew():
    generator = np.random.default_rng(7)
    delays = dict(enumerate(generator.uniform(-3e-12, 3e-12, 16)))
    time, waves = ring(delays)
    edges = phases.rising_edges(time, waves, 0.3 * PERIOD, 6)
    spacing = phases.spacing(edges, first=NAMES[0])
    result = phases.skew(edges, spacing)
    assert np.roll(result.deviations, -1) - result.deviations == pytest.approx(spacing.errors, abs=0.02e-12)
    assert result.deviations == pytest.approx(np.array(list(delays.values())) - np.mean(list(delays.values())),
                                              abs=0.02e-12)


@pytest.mark.parametrize("small, large", [(2, 9), (9, 2)])
def test_worst_skew_is_the_larger_whichever_comes_first(small, large):
    result = skewed({small: 2e-12, large: 5e-12})
    assert result.worst == pytest.approx(5e-12 - 7e-12 / 16, abs=0.02e-12)
    assert result.worst_phase == NAMES[large]


def skew_edges():
    time, waves = ring()
    edges = phases.rising_edges(time, waves, 0.3 * PERIOD, 6)
    return edges, phases.spacing(edges, first=NAMES[0])


@pytest.mark.parametrize("garble, message", [
    (lambda edges: edges.pop(NAMES[4]), "no edges of"),
    (lambda edges: edges.update({NAMES[4]: np.array([])}), "needs two edges"),
    (lambda edges: edges[NAMES[4]].__setitem__(3, np.nan), "not a number"),
    (lambda edges: edges.update({NAMES[4]: ["early"] * 8}), "not a list of numbers"),
    (lambda edges: edges.update({NAMES[4]: np.delete(edges[NAMES[4]], 5)}), "between cycles"),
])
def test_skew_of_garbled_edges_raises(garble, message):
    edges, spacing = skew_edges()
    garble(edges)
    with pytest.raises(MeasurementError, match=message):
        phases.skew(edges, spacing)


# SWING

def test_full_swing_reads_the_rails():
    time, waves = ring()
    result = phases.swing(time, waves, np.full_like(time, SWING), 0.3 * PERIOD)
    assert result.low == pytest.approx(0.0, abs=1e-9)
    assert result.high == pytest.approx(SWING, abs=1e-9)
    assert result.supply == pytest.approx(SWING, rel=1e-9)
    assert result.low_percent == pytest.approx(0.0, abs=1e-6)
    assert result.high_percent == pytest.approx(100.0, rel=1e-9)


def test_swing_reads_the_worst_low_and_high_levels():
    time, waves = ring(levels={3: (0.1, SWING), 12: (0.0, 1.2)})
    result = phases.swing(time, waves, np.full_like(time, SWING), 0.3 * PERIOD)
    assert (result.low_phase, result.low) == (NAMES[3], pytest.approx(0.1, abs=1e-9))
    assert (result.high_phase, result.high) == (NAMES[12], pytest.approx(1.2, abs=1e-9))
    assert result.low_percent == pytest.approx(100 * 0.1 / SWING, rel=1e-6)
    assert result.high_percent == pytest.approx(100 * 1.2 / SWING, rel=1e-6)


def test_supply_is_the_mean_over_the_window_only():
    # VREG is 0 V until the window starts and alternates between 1.2 V and 1.4 V, one sample each, inside it
    time, waves = ring()
    supply = np.where(np.arange(time.size) % 2, 1.2, 1.4)
    supply[time < 0.3 * PERIOD] = 0.0
    assert phases.swing(time, waves, supply, 0.3 * PERIOD).supply == pytest.approx(1.3, abs=1e-3)


@pytest.mark.parametrize("small, large", [(2, 9), (9, 2)])
def test_worst_levels_are_found_whichever_comes_first(small, large):
    time, waves = ring(levels={small: (0.05, 1.25), large: (0.12, 1.17)})
    result = phases.swing(time, waves, np.full_like(time, SWING), 0.3 * PERIOD)
    assert (result.low_phase, result.low) == (NAMES[large], pytest.approx(0.12, abs=1e-9))
    assert (result.high_phase, result.high) == (NAMES[large], pytest.approx(1.17, abs=1e-9))


@pytest.mark.parametrize("garble, message", [
    (lambda time, waves: (waves, None), "VREG has 1 points"),
    (lambda time, waves: (waves, np.full(time.size - 3, SWING)), "VREG has"),
    (lambda time, waves: (waves, np.where(time > 5 * PERIOD, np.nan, SWING)), "VREG holds a value"),
    (lambda time, waves: (waves, np.zeros_like(time)), "VREG is 0.000 V"),
    (lambda time, waves: ({}, np.full_like(time, SWING)), "no phases"),
    (lambda time, waves: ({**waves, NAMES[7]: waves[NAMES[7]][:-1]}, np.full_like(time, SWING)), "points against"),
])
def test_swing_of_a_garbled_input_raises(garble, message):
    time, waves = ring()
    waves, supply = garble(time, waves)
    with pytest.raises(MeasurementError, match=message):
        phases.swing(time, waves, supply, 0.3 * PERIOD)


# RISE TIME

def test_rise_time_is_the_known_rise_time():
    # Linear edges of 40 ps pass 20 % to 80 % in 24 ps, and the 100 ps falls would read 60 ps
    time, waves = ring(fall_edge=100e-12)
    found = phases.rise_times(time, waves, 0.3 * PERIOD, 6)
    assert set(found) == set(NAMES)
    assert list(found.values()) == pytest.approx([24e-12] * 16, abs=0.1e-12)


def test_rise_time_levels_are_the_phase_own():
    time, waves = ring(levels={6: (0.3, 1.1)}, rise_edges={6: 80e-12})
    assert phases.rise_times(time, waves, 0.3 * PERIOD, 6)[NAMES[6]] == pytest.approx(48e-12, abs=0.1e-12)


@pytest.mark.parametrize("fast, slow", [(2, 9), (9, 2)])
def test_slowest_rise_is_found_whichever_comes_first(fast, slow):
    time, waves = ring(rise_edges={fast: 60e-12, slow: 150e-12})
    found = phases.rise_times(time, waves, 0.3 * PERIOD, 6)
    assert found[NAMES[fast]] == pytest.approx(36e-12, abs=0.1e-12)
    assert max(found, key=found.get) == NAMES[slow]
    assert found[NAMES[slow]] == pytest.approx(90e-12, abs=0.1e-12)


def test_edges_cut_by_the_window_are_left_out():
    # The window opens and the run ends halfway up an edge of position 0
    time, waves = ring()
    kept = time <= 11.5 * PERIOD
    time, waves = time[kept], {name: value[kept] for name, value in waves.items()}
    found = phases.rise_times(time, waves, 0.5 * PERIOD, 6)
    assert found[NAMES[0]] == pytest.approx(24e-12, abs=0.1e-12)


def test_a_runt_raises():
    # A pulse to half the swing in the low half of a cycle passes 20 % and falls back short of 80 %
    time, waves = ring()
    middle = 6.5 * PERIOD + 4 * SLOT + 0.75 * PERIOD
    waves[NAMES[4]] = waves[NAMES[4]] + np.interp(time, [middle - 50e-12, middle, middle + 50e-12],
                                                  [0.0, 0.5 * SWING, 0.0])
    with pytest.raises(MeasurementError, match=f"{NAMES[4]} rises past 20 %"):
        phases.rise_times(time, waves, 0.3 * PERIOD, 6)


@pytest.mark.parametrize("garble, message", [
    (lambda time, waves: waves.update({NAMES[8]: np.full_like(time, 0.6)}), "never crosses"),
    (lambda time, waves: waves[NAMES[8]].__setitem__(time.size // 2, np.inf), "not a number"),
    (lambda time, waves: waves.update({NAMES[8]: waves[NAMES[8]][:-5]}), "points against"),
    (lambda time, waves: waves.update({NAMES[8]: "fast"}), "not a list of numbers"),
    (lambda time, waves: waves.clear(), "no phases"),
])
def test_rise_time_of_a_garbled_input_raises(garble, message):
    time, waves = ring()
    garble(time, waves)
    with pytest.raises(MeasurementError, match=message):
        phases.rise_times(time, waves, 0.3 * PERIOD, 6)


def test_rise_time_with_too_few_edges_raises():
    time, waves = ring()
    with pytest.raises(MeasurementError, match="whole rising edges"):
        phases.rise_times(time, waves, 0.3 * PERIOD, 20)


# SEARCH
def test_secant_finds_the_target_between_two_runs():
    bench = spice.bench_module("phases")
    runs = [(31, 0.75, 636e6), (31, 1.05, 566e6)]
    assert bench.secant(runs) == pytest.approx(0.75 + 36 / 70 * 0.30, abs=1e-6)
    assert bench.secant(runs[::-1]) == pytest.approx(0.75 + 36 / 70 * 0.30, abs=1e-6)


def test_secant_needs_two_runs_of_one_band_inside_the_window():
    bench = spice.bench_module("phases")
    assert bench.secant([(31, 0.75, 636e6)]) is None
    assert bench.secant([(30, 0.75, 636e6), (31, 1.05, 566e6)]) is None
    assert bench.secant([(31, 0.75, 636e6), (31, 0.75, 630e6)]) is None
    assert bench.secant([(31, 0.7, 700e6), (31, 0.8, 690e6)]) is None  # target far past the window


def test_secant_keeps_the_bracket_on_a_bent_curve():
    bench = spice.bench_module("phases")
    runs = [(31, 0.75, 636e6), (31, 1.06, 565e6), (31, 0.908, 580.6e6)]
    expected = 0.75 + 36 / 55.4 * 0.158
    assert bench.secant(runs) == pytest.approx(expected, abs=1e-3)
    assert bench.secant([runs[1], runs[0], runs[2]]) == pytest.approx(expected, abs=1e-3)
