import importlib.util
from pathlib import Path

import numpy as np
import pytest

from jorvel import mismatch, phases, spice
from jorvel.measure import MeasurementError
from jorvel.spice import SimulationError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("ring_mismatch", ROOT / "benches" / "ring_mismatch.py")
ring_mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ring_mismatch)

NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__pfet_01v8_lvt"
PERIOD = 1 / 600e6
SLOT = PERIOD / 16


# KIT SIGMA
def test_nfet_sigma_follows_the_kits_expression():
    # 3.356 mV um / sqrt(2.8 x 0.15) with the kit's length, width and area factors
    expected = 3.356e-3 / np.sqrt(0.42) * (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 2.8 + 0.965) * (
        0.001 * 56 / 0.42 + 0.999)
    assert mismatch.vth_sigma(NFET, 2.8, 0.15) == pytest.approx(expected, rel=1e-6)
    assert mismatch.vth_sigma(NFET, 2.8, 0.15) == pytest.approx(8.755e-3, rel=1e-3)


def test_lvt_sigma_halves_with_four_times_the_area():
    unit = mismatch.vth_sigma(LVT, 0.42, 0.85)
    assert unit == pytest.approx(10.89e-3 / np.sqrt(0.42 * 0.85), rel=1e-6)
    assert mismatch.vth_sigma(LVT, 0.84, 1.7) == pytest.approx(unit / 2, rel=1e-6)


def test_unknown_device_or_kit_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.vth_sigma("sky130_fd_pr__nfet_9v9", 1.0, 1.0)
    with pytest.raises(mismatch.MismatchError):
        mismatch.vth_sigma(NFET, 1.0, 1.0, folder=CASES / "nokit")
    with pytest.raises(mismatch.MismatchError):
        mismatch.vth_sigma(NFET, 0.0, 0.15)


@pytest.mark.parametrize("model", [NFET, LVT, "sky130_fd_pr__pfet_01v8"])
def test_garbled_kit_expressions_fail(model):
    # an unknown name, a delvto with no mismatch term, and no delvto at all
    with pytest.raises(mismatch.MismatchError):
        mismatch.vth_sigma(model, 1.0, 1.0, folder=CASES / "kit_garbled")


# OFFSETS IN A RUN
def kit_deck(gate, control):
    kit = mismatch.kit_models()
    includes = "".join(f'.include "{kit / name}"\n' for name in (
        "parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice", "models_global.spice",
        "models_fet.spice"))
    switches = "MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    return (f"* one nfet\n.param {switches}\n{includes}"
            f"vg g 0 {gate}\nvd d 0 0.9\nx1 d g 0 0 {NFET} W=2.8 L=0.15\n.control\n{control}quit\n.endc\n.end\n")


def drain_current(log):
    return float(log.split("[id] =")[1].split()[0])


def test_an_offset_acts_as_a_gate_step(tmp_path):
    device = f"@m.x1.m{NFET}"
    offsets = [(f"{device}[delvto]", 0.01)]
    before, after = mismatch.offset_control(offsets, "record.txt")
    moved = spice.run(kit_deck(0.7, before + f"op\nprint {device}[id]\n" + after), tmp_path / "moved", "moved")
    mismatch.check_offsets((tmp_path / "moved" / "record.txt").read_text(), offsets)
    lower = spice.run(kit_deck(0.69, f"op\nprint {device}[id]\n"), tmp_path / "lower", "lower")
    plain = spice.run(kit_deck(0.7, f"op\nprint {device}[id]\n"), tmp_path / "plain", "plain")
    assert drain_current(moved) == pytest.approx(drain_current(lower), rel=0.01)
    assert drain_current(moved) < 0.9 * drain_current(plain)


def test_an_offset_on_a_missing_device_fails(tmp_path):
    offsets = [(f"@m.x2.m{NFET}[delvto]", 0.01)]
    before, after = mismatch.offset_control(offsets, "record.txt")
    with pytest.raises((SimulationError, mismatch.MismatchError)):
        spice.run(kit_deck(0.7, before + "op\n" + after), tmp_path, "missing")
        record = tmp_path / "record.txt"
        mismatch.check_offsets(record.read_text() if record.exists() else "", offsets)


def test_an_offset_not_read_back_fails():
    path = f"@m.x1.m{NFET}[delvto]"
    with pytest.raises(mismatch.MismatchError):
        mismatch.check_offsets(f"{path} = 0.000000e+00\n{path} = 2.000000e-02\n", [(path, 0.01)])
    with pytest.raises(mismatch.MismatchError):
        mismatch.check_offsets(f"{path} = 0.000000e+00\n", [(path, 0.01)])


def test_an_offset_read_back_through_six_digits_passes():
    path = f"@m.x1.m{NFET}[delvto]"
    mismatch.check_offsets(f"{path} = -0.109279\n{path} = -0.101263\n", [(path, 8.016110e-03)])
    with pytest.raises(mismatch.MismatchError):
        mismatch.check_offsets(f"{path} = -0.109279\n{path} = -0.101263\n", [(path, 8.026110e-03)])


# RING DEVICES
def test_ring_devices_are_read_with_their_sizes():
    text = (ROOT / "blocks" / "ring_cell.spice").read_text()
    found = mismatch.devices(text, "ring_cell", ["XLN4", "XN1"])
    assert found == [("XLN4", LVT, 6.72, 0.85), ("XN1", NFET, 2.8, 0.15)]
    with pytest.raises(mismatch.MismatchError):
        mismatch.devices(text, "ring_cell", ["XN9"])
    with pytest.raises(mismatch.MismatchError):
        mismatch.devices(".subckt cell a b\nXN1 a b 0 0 " + NFET + " W=1\n.ends\n", "cell", ["XN1"])


def test_draws_repeat_and_have_their_sigma():
    sigmas = [(f"m{index}", 5e-3) for index in range(4000)]
    first = mismatch.draw(sigmas, [1, 3])
    assert first == mismatch.draw(sigmas, [1, 3])
    assert first != mismatch.draw(sigmas, [1, 4])
    assert np.std([volts for _, volts in first]) == pytest.approx(5e-3, rel=0.05)


# SPACING CHANGES
def spacing(delays, order=None):
    """A measured ring whose node k rises k slots plus delays[k] into each cycle."""
    order = order or [f"r{index}" for index in range(16)]
    time = np.arange(0.0, 14 * PERIOD, 2e-12)
    waves = {}
    for position, name in enumerate(order):
        rises = PERIOD * (0.5 + np.arange(13)) + position * SLOT + delays.get(position, 0.0)
        points = sorted([(rise + shift, level) for rise in rises
                         for shift, level in ((-20e-12, 0.0), (20e-12, 1.3), (PERIOD / 2 - 20e-12, 1.3),
                                              (PERIOD / 2 + 20e-12, 0.0))])
        waves[name] = np.interp(time, *zip(*points))
    return phases.spacing(phases.rising_edges(time, waves, 0.3 * PERIOD, 6), first=order[0])


def test_one_late_node_moves_two_spacings_with_sign():
    nominal = spacing({3: 1e-12})
    change = mismatch.spacing_change(nominal, spacing({3: 1e-12, 9: 2.5e-12}))
    assert change[8] == pytest.approx(2.5e-12, abs=0.05e-12)
    assert change[9] == pytest.approx(-2.5e-12, abs=0.05e-12)
    assert np.delete(change, [8, 9]) == pytest.approx(0.0, abs=0.05e-12)
    assert mismatch.rms(change) == pytest.approx(2.5e-12 * np.sqrt(2 / 16), rel=0.03)


def test_changed_order_fails():
    nominal = spacing({})
    swapped = [f"r{index}" for index in range(16)]
    swapped[4], swapped[5] = swapped[5], swapped[4]
    with pytest.raises(MeasurementError):
        mismatch.spacing_change(nominal, spacing({}, swapped))


def test_worst_keeps_sign_in_both_orders():
    assert mismatch.worst([1.0, -3.0, 2.0]) == (-3.0, 1)
    assert mismatch.worst([2.0, -3.0, 1.0][::-1]) == (-3.0, 1)
    assert mismatch.worst([0.5, 2.5, -2.0]) == (2.5, 1)
    assert mismatch.worst([-2.0, 2.5, 0.5]) == (2.5, 1)
    with pytest.raises(MeasurementError):
        mismatch.worst([1.0, float("nan")])
    with pytest.raises(MeasurementError):
        mismatch.rms([])


def test_sums():
    assert mismatch.rms([3.0, -4.0]) == pytest.approx(np.sqrt(12.5))
    assert mismatch.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)


# RING SYMMETRY
def test_prediction_rolls_cell_zero_by_the_cell():
    unit = np.zeros(16)
    unit[[2, 3]] = [1.0, -1.0]
    draws = [[0.0] * 8]
    draws[0][5] = 2.0
    predicted = mismatch.predicted_change([unit], draws)
    assert predicted[[7, 8]] == pytest.approx([2.0, -2.0])
    assert np.delete(predicted, [7, 8]) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        mismatch.predicted_change([unit, unit], draws)


def test_expected_rms_is_the_mean_over_draws():
    generator = np.random.default_rng(7)
    units = [generator.normal(size=16), 0.3 * generator.normal(size=16)]
    trials = [mismatch.rms(mismatch.predicted_change(units, generator.normal(size=(2, 8)))) ** 2
              for _ in range(4000)]
    assert mismatch.expected_rms(units, 8) == pytest.approx(np.sqrt(np.mean(trials)), rel=0.03)
    # a pair whose second device is the first one half a turn on gives every spacing the same sigma
    pair = [units[0], np.roll(units[0], 8)]
    assert mismatch.expected_rms(pair, 8) == pytest.approx(np.linalg.norm(units[0]), rel=1e-9)
    with pytest.raises(MeasurementError):
        mismatch.expected_rms([np.full(16, np.nan)], 8)
    with pytest.raises(MeasurementError):
        mismatch.expected_rms([], 8)


# PHASES RUN OF A MISMATCH SAMPLE
def write_run(folder, number, delays):
    """A phases bench run file: time, sixteen phases, the sixteen ring nodes, then VREG and the supply current."""
    order = [f"r{index}" for index in range(16)]
    time = np.arange(0.0, 40e-9, 2e-12)
    columns = [time] + [np.zeros_like(time)] * 16
    for position, _ in enumerate(order):
        rises = PERIOD * (0.5 + np.arange(25)) + position * SLOT + delays.get(position, 0.0)
        points = sorted([(rise + shift, level) for rise in rises
                         for shift, level in ((-20e-12, 0.0), (20e-12, 1.3), (PERIOD / 2 - 20e-12, 1.3),
                                              (PERIOD / 2 + 20e-12, 0.0))])
        columns.append(np.interp(time, *zip(*points)))
    columns += [np.full_like(time, 1.35), np.full_like(time, -3e-3)]
    path = folder / f"run_{number}" / f"run_{number}.txt"
    path.parent.mkdir(parents=True)
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def test_sample_reads_the_last_run(tmp_path):
    write_run(tmp_path, 0, {})
    write_run(tmp_path, 10, {6: 3e-12})
    write_run(tmp_path, 2, {6: 9e-12})
    result, run = ring_mismatch.sample_spacing(tmp_path)
    assert run.name == "run_10.txt"
    assert result.worst == pytest.approx(3e-12, abs=0.05e-12)


def test_missing_or_garbled_sample_fails(tmp_path):
    with pytest.raises(SimulationError):
        ring_mismatch.sample_spacing(tmp_path)
    (tmp_path / "run_0").mkdir()
    (tmp_path / "run_0" / "run_0.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    with pytest.raises(SimulationError):
        ring_mismatch.sample_spacing(tmp_path)
