import importlib.util
from pathlib import Path

import numpy as np
import pytest

from jorvel import decks, measure
from jorvel.measure import MeasurementError

SPEC = importlib.util.spec_from_file_location("static_phase", Path(__file__).parent.parent / "benches" / "static_phase.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 1 / decks.REFERENCE_HZ


def filter_waves(charge_per_cycle, cycles=8, first=5e-9, step=50e-12, start=0.85):
    """vctl and vc1 of a filter that takes charge_per_cycle (in C2 volts) in a 1 ns pulse at each reference edge.

    vctl jumps with each pulse and relaxes onto vc1, so only their weighted sum steps by the same amount each cycle."""
    reference = first + PERIOD * np.arange(cycles)
    time = np.arange(0.0, reference[-1] + PERIOD, step)
    total = start * (1 + bench.C1_OVER_C2) + charge_per_cycle * np.sum(
        np.clip((time[:, None] - reference[None, :]) / 1e-9, 0, 1), axis=1)
    spike = np.sum(np.exp(-np.clip(time[:, None] - reference[None, :], 0, None) / 28e-9)
                   * (time[:, None] >= reference[None, :]), axis=1) * 3e-3
    vctl = total / (1 + bench.C1_OVER_C2) + spike * bench.C1_OVER_C2 / (1 + bench.C1_OVER_C2)
    vc1 = (total - vctl) / bench.C1_OVER_C2
    return time, vctl, vc1, reference


# CHARGE A CYCLE

def test_charge_a_cycle_is_the_known_step():
    time, vctl, vc1, reference = filter_waves(0.8e-3)
    assert bench.charge_per_cycle(time, vctl, vc1, reference) == pytest.approx(0.8e-3, rel=0.02)


def test_charge_keeps_its_sign():
    time, vctl, vc1, reference = filter_waves(-0.4e-3)
    assert bench.charge_per_cycle(time, vctl, vc1, reference) == pytest.approx(-0.4e-3, rel=0.02)


def test_charge_weights_c1_by_its_ratio():
    # vc1 alone rising by 1 mV a cycle is C1/C2 mV of charge, not 1.
    time = np.linspace(0, 10 * PERIOD, 2001)
    reference = 5e-9 + PERIOD * np.arange(9)
    vc1 = 0.85 + 1e-3 * time / PERIOD
    vctl = np.full_like(time, 0.85)
    assert bench.charge_per_cycle(time, vctl, vc1, reference) == pytest.approx(bench.C1_OVER_C2 * 1e-3, rel=1e-6)


def test_charge_fails_on_too_few_cycles():
    time, vctl, vc1, reference = filter_waves(1e-3, cycles=4)
    with pytest.raises(MeasurementError):
        bench.charge_per_cycle(time, vctl, vc1, reference)


def test_charge_fails_on_a_run_cut_short():
    time, vctl, vc1, reference = filter_waves(1e-3)
    keep = time < reference[-1]
    with pytest.raises(MeasurementError):
        bench.charge_per_cycle(time[keep], vctl[keep], vc1[keep], reference)


def test_charge_fails_on_a_garbled_wave():
    time, vctl, vc1, reference = filter_waves(1e-3)
    vc1[len(vc1) // 2] = np.nan
    with pytest.raises(MeasurementError):
        bench.charge_per_cycle(time, vctl, vc1, reference)


# BALANCED OFFSET

def test_balance_of_a_known_line():
    # 10 uA taken off for every second of lag, zero at +37 ps.
    offsets = [-100e-12, 100e-12]
    charges = [-10e-6 * (offset - 37e-12) for offset in offsets]
    assert bench.balanced_offset(offsets, charges) == pytest.approx(37e-12, abs=1e-15)


def test_balance_below_both_offsets_and_in_either_order():
    offsets = [50e-12, 150e-12]
    charges = [-5e-6 * (offset + 20e-12) for offset in offsets]
    assert bench.balanced_offset(offsets, charges) == pytest.approx(-20e-12, abs=1e-15)
    assert bench.balanced_offset(offsets[::-1], charges[::-1]) == pytest.approx(-20e-12, abs=1e-15)


def test_balance_refuses_a_rising_charge():
    with pytest.raises(MeasurementError):
        bench.balanced_offset([-100e-12, 100e-12], [-1e-15, 1e-15])


def test_balance_refuses_one_point_or_equal_offsets():
    with pytest.raises(MeasurementError):
        bench.balanced_offset([0.0], [1e-15])
    with pytest.raises(MeasurementError):
        bench.balanced_offset([1e-12, 1e-12], [1e-15, -1e-15])


def test_balance_refuses_a_missing_charge():
    with pytest.raises(MeasurementError):
        bench.balanced_offset([-100e-12, 100e-12], [1e-15, float("nan")])


# PIN OFFSET AND WORST CODE

def test_pin_offset_is_positive_for_late_feedback():
    reference = 5e-9 + PERIOD * np.arange(6)
    assert bench.pin_offset(reference, reference + 80e-12) == pytest.approx(80e-12, abs=1e-18)
    assert bench.pin_offset(reference, reference - 80e-12) == pytest.approx(-80e-12, abs=1e-18)


def test_worst_code_is_the_largest_magnitude_in_either_order():
    # The loop bench takes the worst over codes of the absolute error.
    for errors in ({3: -120e-12, 7: 90e-12}, {7: 90e-12, 3: -120e-12}):
        code, value = measure.worst({code: abs(error) for code, error in errors.items()})
        assert (code, value) == (3, pytest.approx(120e-12))


# DECK

def source_delays(text):
    """Delay of the reference and feedback pulse sources in a deck."""
    delays = {}
    for line in text.splitlines():
        if line.startswith(("v_ref ", "v_fb ")):
            delays[line.split()[0]] = float(line.split("pulse(")[1].split()[2])
    return delays


def test_late_feedback_moves_only_the_feedback_source():
    early = source_delays(bench.deck(5, 0.85, -100e-12))
    late = source_delays(bench.deck(5, 0.85, 100e-12))
    assert late["v_ref"] == early["v_ref"]
    assert late["v_fb"] - early["v_fb"] == pytest.approx(200e-12, abs=1e-16)


def test_deck_sets_the_trim_code_and_preset():
    text = bench.deck(5, 0.85, 0.0)
    assert "v_trim0 trim0_drive 0 {vdd*1}" in text and "v_trim1 trim1_drive 0 {vdd*0}" in text
    assert "v_trim2 trim2_drive 0 {vdd*1}" in text and "v_trim4 trim4_drive 0 {vdd*0}" in text
    assert ".ic v(vctl)=0.85000 v(xfilter.vc1)=0.85000" in text
