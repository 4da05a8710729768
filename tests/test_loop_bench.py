import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from jorvel import decks, spice

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).parent.parent / "benches" / "loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 1 / decks.REFERENCE_HZ


def clock(edges, stop, high=1.8, edge=100e-12, width=5e-9, step=10e-12):
    """A clock with rising edges (mid-rail crossings) at the given times."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for when in edges:
        rise = np.clip((time - when) / edge + 0.5, 0, 1)
        fall = np.clip((time - when - width) / edge + 0.5, 0, 1)
        value += high * (rise - fall)
    return time, value


# CLOSING THE LOOP

def paired(feedback, lead):
    close, edge = bench.closing(np.array(feedback), lead)
    first_reference = edge - lead
    return close, edge, first_reference


def test_close_stays_where_the_pair_falls_after_it():
    feedback = [bench.CLOSE - 15e-9, bench.CLOSE + 6e-9, bench.CLOSE + 26e-9]
    close, edge, first_reference = paired(feedback, 2.1e-9)
    assert close == bench.CLOSE
    assert edge == pytest.approx(bench.CLOSE + 6e-9)
    assert first_reference >= close + bench.CLOSE_GUARD


def test_close_moves_past_a_feedback_edge_too_soon_after_it():
    # The ff_cold case: a feedback edge 1.5 ns after close, whose reference edge would have come before it
    feedback = [bench.CLOSE - 18.5e-9, bench.CLOSE + 1.5e-9, bench.CLOSE + 21.5e-9]
    close, edge, first_reference = paired(feedback, 2.1e-9)
    assert close == pytest.approx(bench.CLOSE + 1.5e-9 + bench.CLOSE_GUARD)
    assert edge == pytest.approx(bench.CLOSE + 21.5e-9)
    assert first_reference >= close + bench.CLOSE_GUARD
    assert not any(close < when < edge for when in feedback)


def test_a_small_late_lead_keeps_both_edges_after_the_guard():
    feedback = [bench.CLOSE + 1.0e-9, bench.CLOSE + 21.0e-9]
    close, edge, first_reference = paired(feedback, -150e-12)
    assert min(edge, first_reference) >= close + bench.CLOSE_GUARD


def test_too_few_feedback_edges_fail():
    with pytest.raises(spice.SimulationError, match="fewer than two"):
        bench.closing(np.array([bench.CLOSE - 5e-9, bench.CLOSE + 6e-9]), 2.1e-9)


# REFERENCE PLACEMENT

@pytest.mark.parametrize("lag", [2.1e-9, -150e-12])
def test_reference_leads_the_feedback_by_the_lag(lag):
    feedback = 153.7e-9
    first = bench.reference_for(feedback, lag)
    crossing = first + decks.REFERENCE_EDGE / 2
    assert 2e-9 <= first < 2e-9 + PERIOD
    assert math.remainder(feedback - crossing - lag, PERIOD) == pytest.approx(0, abs=1e-15)


def test_behavioural_feedback_rises_where_asked():
    edge = 155.2e-9 + 2.1e-9
    phase = bench.feedback_phase_for(edge)
    time = np.arange(150e-9, 170e-9, 1e-12)
    feedback = 0.9 * (1 + np.tanh(70 * np.sin(2 * np.pi * (decks.REFERENCE_HZ * time + phase))))
    rising = time[1:][(feedback[:-1] < 0.9) & (feedback[1:] >= 0.9)]
    assert rising[0] == pytest.approx(edge, abs=2e-12)


# CONTROL SEARCH

def tuning(vctl):
    return 640e6 - 150e6 * (vctl - 0.6) + 60e6 * (vctl - 0.6) ** 2


def test_secant_reaches_the_target_on_a_curved_band():
    points = {vctl: tuning(vctl) for vctl in (0.5825, 0.85, 1.068)}
    for _ in range(4):
        guess = bench.secant(points)
        points[guess] = tuning(guess)
    assert tuning(bench.secant(points)) == pytest.approx(bench.TARGET_HZ, rel=1e-5)


def test_secant_needs_a_bracket():
    with pytest.raises(spice.SimulationError):
        bench.secant({0.6: 700e6, 1.1: 650e6})


def test_local_gain_takes_the_two_nearest_points():
    points = {0.58: 700e6, 0.80: 602e6, 0.81: 600.5e6, 1.07: 560e6}
    assert bench.local_gain(points, 0.812) == pytest.approx(-150e6)


@pytest.mark.parametrize("sign", [1, -1])
def test_levelling_removes_a_vreg_difference(sign):
    # 0.114 %/mV, one run 0.3 mV off the other: the raw points read 1.2 MHz of a 1.0 MHz step at the target
    per_volt = 1.14
    true = {0.785: 601.0e6, 0.793: 600.0e6}
    supplies = {0.785: 1.3561, 0.793: 1.3561 - sign * 3e-4}
    raw = {vctl: frequency * (1 - per_volt * (1.3561 - supplies[vctl])) for vctl, frequency in true.items()}
    levelled = bench.levelled(raw, supplies, per_volt, 1.3561)
    assert bench.local_gain(levelled, 0.79) == pytest.approx(-125e6, rel=1e-3)
    assert abs(bench.local_gain(raw, 0.79) + 125e6) > 15e6


def test_levelling_needs_every_run_s_vreg():
    with pytest.raises(spice.SimulationError):
        bench.levelled({0.78: 601e6, 0.79: 600e6}, {0.78: 1.356}, 1.14, 1.356)


def test_tuning_polynomial_returns_the_curve():
    points = {vctl: tuning(vctl) for vctl in (0.58, 0.8, 0.85, 0.9, 1.07)}
    coefficients, residual = bench.tuning_polynomial(points, 0.85)
    assert coefficients[0] == pytest.approx(tuning(0.85), rel=1e-9)
    assert coefficients[1] == pytest.approx(-150e6 + 120e6 * 0.25, rel=1e-6)
    assert residual < 1e-9


@pytest.mark.parametrize("order", [1, -1])
def test_band_search_keeps_the_nearer_band(monkeypatch, order):
    table = {band: 380e6 + 14e6 * band for band in range(32)}  # band 15 is 590 MHz, band 16 604 MHz
    monkeypatch.setattr(bench, "oscillator_frequency", lambda corner, band, vctl: table[band])
    assert bench.find_band(None, 0.85, workers=2 if order > 0 else 3) == 16
    table = {band: 380e6 + 14e6 * band - 6e6 for band in range(32)}  # band 15 is 584 MHz, band 16 598 MHz
    assert bench.find_band(None, 0.85, workers=1) == 16
    table = {band: 380e6 + 14e6 * band + 5e6 for band in range(32)}  # band 15 is 595 MHz, band 16 609 MHz
    assert bench.find_band(None, 0.85, workers=2) == 15


# PHASE ERROR OF A RUN

def step_run(errors, close=150e-9):
    reference = close + 3e-9 + PERIOD * np.arange(len(errors))
    stop = reference[-1] + PERIOD
    time, ref = clock(reference, stop)
    _, fb = clock(reference + np.asarray(errors), stop)
    return time, ref, fb


def test_phase_figures_of_a_settling_step():
    errors = 2.1e-9 * np.exp(-np.arange(60) / 8.0) + 12e-12
    time, ref, fb = step_run(errors)
    figures = bench.phase_figures(time, ref, fb, 150e-9, 0.9)
    assert figures["initial"] == pytest.approx(2.1e-9 + 12e-12, abs=1e-12)
    assert figures["lock_error"] == pytest.approx(np.max(np.abs(errors[-10:])), abs=1e-12)
    assert figures["static"] == pytest.approx(np.mean(errors[-10:]), abs=1e-12)
    assert figures["slips"] == 0
    first_inside = np.nonzero(np.abs(errors) <= 150e-12)[0][0]
    assert figures["settling"] == pytest.approx(3e-9 + first_inside * PERIOD, abs=1e-12)


def test_early_feedback_reads_negative():
    errors = -1.5e-9 * np.exp(-np.arange(30) / 5.0)
    time, ref, fb = step_run(errors)
    assert bench.phase_figures(time, ref, fb, 150e-9, 0.9)["initial"] == pytest.approx(-1.5e-9, abs=1e-12)


def test_a_run_still_off_at_its_end_has_no_settling_time():
    errors = np.full(30, 400e-12)
    time, ref, fb = step_run(errors)
    assert bench.phase_figures(time, ref, fb, 150e-9, 0.9)["settling"] is None


def test_a_missed_edge_in_the_last_cycles_fails():
    errors = np.full(30, 20e-12)
    reference = 153e-9 + PERIOD * np.arange(30)
    feedback = np.delete(reference + errors, 25)
    time, ref = clock(reference, reference[-1] + PERIOD)
    _, fb = clock(feedback, reference[-1] + PERIOD)
    with pytest.raises(Exception):
        bench.phase_figures(time, ref, fb, 150e-9, 0.9)


# CHARGE BALANCE OF A HOLD RUN

@pytest.mark.parametrize("static", [-40e-12, 25e-12])
def test_balanced_offset_from_a_run_near_it(static):
    current = 15e-6
    errors = static + 100e-12 + np.linspace(0, -8e-12, 11)
    charge = -current * (np.mean(errors) - static)
    assert bench.balanced_offset({"errors": errors, "charge": charge}, current) == pytest.approx(static, abs=1e-15)


def test_ring_cycles_a_feedback_period():
    ring = 1e-9 + np.arange(130) / 600e6
    feedback = ring[::12][:10] + 0.3e-9
    assert bench.cycles_between(ring, feedback).tolist() == [12] * 9
    skipped = np.delete(feedback, 4)
    assert bench.cycles_between(ring, skipped).tolist() == [12, 12, 12, 24, 12, 12, 12, 12]
    with pytest.raises(Exception):
        bench.cycles_between(ring, feedback[:1])


# VREG EXTRAPOLATION

@pytest.mark.parametrize("sign", [1, -1])
def test_vreg_recovery_is_extrapolated_to_its_end(sign):
    means = [1.346 - sign * 3e-3 * 0.4 ** index for index in range(3)]
    assert bench.settled_supply(means) == pytest.approx(1.346, abs=1e-6)


def test_settled_vreg_is_read_as_is():
    assert bench.settled_supply([1.3461, 1.34605, 1.34604]) == pytest.approx(1.34604, abs=1e-9)


def test_slow_recovery_is_extrapolated_no_further_than_the_ratio_allows():
    means = [1.340, 1.3409, 1.34171]
    assert bench.settled_supply(means) == pytest.approx(1.34171 + 0.81e-3 * 4, abs=1e-6)


@pytest.mark.parametrize("means", [[1.340, 1.343, 1.341], [1.340, 1.341, 1.343], [1.34, float("nan"), 1.34]])
def test_vreg_off_one_recovery_fails(means):
    with pytest.raises(Exception):
        bench.settled_supply(means)


class LineFit:
    def __init__(self, offset):
        self.offset = offset

    def frequency(self, band, vctl):
        return 380e6 + 14e6 * band + self.offset


@pytest.mark.parametrize("offset, first", [(0.0, (15, 16)), (250e6, (0, 1)), (-250e6, (30, 31)), (-10e6, (16, 17))])
def test_first_bands_bracket_the_fit_s_target(offset, first):
    assert bench.first_bands(LineFit(offset), 0.85) == first
    assert bench.first_bands(None, 0.85) == bench.ANCHORS


@pytest.mark.parametrize("fit_offset", [0.0, 30e6, -30e6])
def test_seeded_band_search_gives_the_unseeded_answer(monkeypatch, fit_offset):
    table = {band: 380e6 + 14e6 * band for band in range(32)}
    measured = []

    def oscillator(corner, band, vctl):
        measured.append(band)
        return table[band]

    monkeypatch.setattr(bench, "oscillator_frequency", oscillator)
    first = bench.first_bands(LineFit(fit_offset), 0.85)
    assert bench.find_band(None, 0.85, workers=2, first=first) == 16
    if fit_offset == 0.0:
        assert sorted(measured) == [15, 16]


@pytest.mark.parametrize("offset, expected", [(250e6, 0), (-250e6, 31)])
def test_band_search_stops_at_either_end(monkeypatch, offset, expected):
    table = {band: 380e6 + 14e6 * band + offset for band in range(32)}
    monkeypatch.setattr(bench, "oscillator_frequency", lambda corner, band, vctl: table[band])
    assert bench.find_band(None, 0.85, workers=2) == expected


@pytest.mark.parametrize("speedup, shift", [(3e-3, 10e-3), (-3e-3, -10e-3)])
def test_a_faster_ring_needs_a_higher_preset(speedup, shift):
    assert bench.settled_preset(0.8, speedup, -180e6) == pytest.approx(0.8 + shift, abs=1e-9)


@pytest.mark.parametrize("vctl, speedup, kvco", [(float("nan"), 0.0, -180e6), (0.8, 0.0, 180e6), (0.8, None, -1e8)])
def test_a_preset_without_its_inputs_fails(vctl, speedup, kvco):
    with pytest.raises(Exception):
        bench.settled_preset(vctl, speedup, kvco)


@pytest.mark.parametrize("process, step", [("ff", 25e-12), ("tt", 33e-12), ("ss", 33e-12)])
def test_the_fast_process_takes_the_shorter_step(process, step):
    assert decks.lock_step(process) == step


@pytest.mark.parametrize("process, step", [("ff", 20e-12), ("tt", 33e-12), ("ss", 33e-12)])
def test_the_tuning_runs_take_a_shorter_step_at_the_fast_process(process, step):
    assert decks.tuning_step(process) == step
