import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from jorvel import loop as pll
from jorvel import noise
from jorvel.noise import NoiseError

CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("noise_bench", Path(__file__).parent.parent / "benches" / "noise.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CARRIER = 600e6
PERIOD = 1 / CARRIER


# INTEGRATION AND CONVENTIONS
def test_a_flat_phase_density_integrates_to_its_area():
    frequency = noise.frequency_grid()
    density = np.full(frequency.size, 1e-12)
    expected = math.sqrt(1e-12 * (noise.BAND[1] - noise.BAND[0])) / (2 * math.pi * CARRIER)
    assert noise.rms_jitter(frequency, density, CARRIER) == pytest.approx(expected, rel=1e-3, abs=0)


def test_gaussian_edge_jitter_reads_back_through_its_spectrum():
    """Edges with 2 ps of independent Gaussian jitter: a one-sided periodogram of their phase, integrated over the
    band, must give the in-band share of 2 ps, as edge_jitter_density says."""
    sigma = 2e-12
    generator = np.random.default_rng(3)
    timing = sigma * generator.standard_normal(2**18)
    frequency, density = signal.welch(2 * np.pi * CARRIER * timing, fs=CARRIER, nperseg=2**12)
    band = (frequency >= 1e6) & (frequency <= 25e6)
    measured = noise.rms_jitter(frequency[band], density[band], CARRIER)
    share = sigma * math.sqrt(2 * (frequency[band][-1] - frequency[band][0]) / CARRIER)
    assert measured == pytest.approx(share, rel=0.03, abs=0)
    model = np.full(frequency[band].size, noise.edge_jitter_density(sigma, CARRIER))
    assert noise.rms_jitter(frequency[band], model, CARRIER) == pytest.approx(share, rel=1e-3, abs=0)


def test_white_edge_jitter_over_half_the_carrier_is_the_edge_jitter():
    frequency = np.linspace(1.0, CARRIER / 2, 20001)
    density = np.full(frequency.size, noise.edge_jitter_density(1.5e-12, CARRIER))
    assert noise.rms_jitter(frequency, density, CARRIER) == pytest.approx(1.5e-12, rel=1e-3, abs=0)


def test_single_sideband_is_half_the_phase_density():
    assert noise.single_sideband_dbc(2e-10) == pytest.approx(-100.0)


def test_a_density_is_never_read_outside_its_sweep():
    frequency = np.logspace(3, 8, 51)
    density = 1e-20 / frequency
    assert noise.interpolated(frequency, density, [3.3e5])[0] == pytest.approx(1e-20 / 3.3e5, rel=1e-9, abs=0)
    with pytest.raises(NoiseError):
        noise.interpolated(frequency, density, [2e8])


# CLOSED-LOOP TRANSFERS
def first_order_loop(crossover=2e6, pump_current=10e-6, ratio=12):
    """A loop whose gain is wc / s: a huge C1 leaves only R, and a tiny C2 puts the pole out of reach."""
    resistance = 50e3
    gain = 2 * math.pi * crossover * ratio / (pump_current * resistance)
    return pll.Loop(pump_current=pump_current, oscillator_gain=-gain, divide_ratio=ratio, r=resistance, c1=1.0,
                    c2=1e-20, reference_frequency=50e6, delay_cycles=0.0)


def arctan_band(crossover, low=noise.BAND[0], high=noise.BAND[1]):
    return math.atan(high / crossover) - math.atan(low / crossover)


def test_oscillator_noise_through_a_first_order_loop():
    """a / f^2 through |1 / (1 + wc/s)|^2 is a / (f^2 + fc^2), whose integral is (a / fc) (atan f2/fc - atan f1/fc)."""
    loop, crossover, level = first_order_loop(), 2e6, 1e2
    frequency = noise.frequency_grid()
    density = level / frequency**2 * noise.oscillator_transfer(loop, frequency)
    expected = math.sqrt(level / crossover * arctan_band(crossover)) / (2 * math.pi * CARRIER)
    assert noise.rms_jitter(frequency, density, CARRIER) == pytest.approx(expected, rel=0.01, abs=0)


def test_pump_noise_through_a_first_order_loop():
    """White current S through (2 pi N / Icp)^2 |G / (1 + G)|^2 gives (2 pi N / Icp)^2 S fc^2 / (f^2 + fc^2)."""
    loop, crossover, level = first_order_loop(), 2e6, 1e-22
    frequency = noise.frequency_grid()
    density = level * noise.pump_transfer(loop, frequency)
    factor = (2 * math.pi * loop.divide_ratio / loop.pump_current) ** 2
    expected = math.sqrt(factor * level * crossover * arctan_band(crossover)) / (2 * math.pi * CARRIER)
    assert noise.rms_jitter(frequency, density, CARRIER) == pytest.approx(expected, rel=0.01, abs=0)


def test_pump_and_oscillator_transfers_are_not_swapped():
    loop = first_order_loop()
    low, high = np.array([1e4]), np.array([2e7])
    factor = (2 * math.pi * loop.divide_ratio / loop.pump_current) ** 2
    assert noise.pump_transfer(loop, low)[0] == pytest.approx(factor, rel=1e-3, abs=0)
    assert noise.pump_transfer(loop, high)[0] == pytest.approx(factor * 0.01 / 1.01, rel=1e-3, abs=0)
    assert noise.oscillator_transfer(loop, low)[0] == pytest.approx(0.005**2 / (1 + 0.005**2), rel=1e-3, abs=0)
    assert noise.oscillator_transfer(loop, high)[0] == pytest.approx(100 / 101, rel=1e-3, abs=0)


def test_control_voltage_noise_through_a_first_order_loop():
    """White S_v on a ring input of K Hz/V: (K / f)^2 |1 / (1 + G)|^2 S_v = K^2 S_v / (f^2 + fc^2)."""
    loop, crossover, level, gain = first_order_loop(), 2e6, 1e-15, 150e6
    frequency = noise.frequency_grid()
    density = level * noise.control_transfer(loop, frequency, gain)
    expected = math.sqrt(gain**2 * level / crossover * arctan_band(crossover)) / (2 * math.pi * CARRIER)
    assert noise.rms_jitter(frequency, density, CARRIER) == pytest.approx(expected, rel=0.01, abs=0)


def test_filter_resistor_noise_reaches_vctl_through_c1_over_c1_plus_c2():
    loop = pll.nominal_loop()
    low = noise.filter_resistor_density(loop, [1.0], 26.85)[0]
    assert low == pytest.approx(4 * noise.BOLTZMANN * 300 * 50e3 * (11.6 / 12.18) ** 2, rel=1e-4, abs=0)
    pole = pll.filter_pole(loop.r, loop.c1, loop.c2)
    assert noise.filter_resistor_density(loop, [pole], 26.85)[0] == pytest.approx(low / 2, rel=1e-4, abs=0)


def test_gated_white_noise_keeps_the_duty_share():
    """A white density switched on for a share d of every reference cycle keeps d of it at low frequency."""
    frequency = np.logspace(3, 11, 161)
    density = np.full(frequency.size, 4e-23)
    gated = noise.gated_density(frequency, density, 0.025, 50e6, [1e5])[0]
    assert gated == pytest.approx(0.025 * 4e-23, rel=0.03, abs=0)


def test_gated_noise_needs_the_gate_harmonics():
    frequency = np.logspace(3, 8, 51)
    with pytest.raises(NoiseError):
        noise.gated_density(frequency, np.full(51, 1e-23), 0.025, 50e6, [1e5])


# RING DEVICE NOISE
def test_weighting_of_correlated_outputs():
    """A cell sensitivity that is odd over half a cycle weights differential noise double and common noise not."""
    isf = noise.Isf(0.0, (0.0,), (0.4,))
    phase = np.linspace(0, np.pi, 16, endpoint=False)
    level = np.full(16, 1e-24)
    mean_square = np.mean(isf(phase) ** 2)
    uncorrelated = noise.cell_white(isf, phase, level, level, 2 * level)
    differential = noise.cell_white(isf, phase, level, level, 0 * level)
    common = noise.cell_white(isf, phase, level, level, 4 * level)
    assert uncorrelated == pytest.approx(2e-24 * mean_square, rel=1e-9, abs=0)
    assert differential == pytest.approx(4e-24 * mean_square, rel=1e-9, abs=0)
    assert common == pytest.approx(0.0, abs=1e-40)


def test_ring_phase_noise_matches_a_random_walk_of_impulses():
    """Charge of cyclostationary white currents into outp and outn, each packet moving the phase by Gamma dq / qmax,
    makes a random walk whose growth c gives the one-sided density S_phi = c / (2 pi^2 f^2)."""
    isf = noise.Isf(0.05, (0.2, 0.0), (0.3, -0.1))
    qmax, level, steps, cycles, trials = 50e-15, 4e-24, 64, 50, 6000
    phase = 2 * np.pi * np.arange(steps) / steps
    modulation = 1 + 0.8 * np.cos(phase)
    step = PERIOD / steps
    generator = np.random.default_rng(5)
    scale = math.sqrt(level / 2 * step) / qmax
    weights_p = isf(phase) * modulation * scale
    weights_n = isf(phase + np.pi) * np.roll(modulation, -steps // 2) * scale
    walk = np.zeros(trials)
    for _ in range(cycles):
        walk += generator.standard_normal((trials, steps)) @ weights_p
        walk += generator.standard_normal((trials, steps)) @ weights_n
    growth = np.var(walk) / (cycles * PERIOD)
    half = slice(0, steps // 2)
    outp, outn = level * modulation[half] ** 2, level * np.roll(modulation, -steps // 2)[half] ** 2
    white = noise.cell_white(isf, phase[half], outp, outn, outp + outn)
    density = noise.oscillator_density([1e6], isf, qmax, 1, white, [0.0])[0]
    assert density * 2 * math.pi**2 * 1e12 == pytest.approx(growth, rel=0.06, abs=0)


def test_flicker_converts_through_the_mean_sensitivity_only():
    frequency = np.array([1e5, 1e6])
    isf = noise.Isf(0.1, (0.3,), (0.0,))
    white_only = noise.oscillator_density(frequency, isf, 50e-15, 8, 1e-24, [0.0, 0.0])
    with_flicker = noise.oscillator_density(frequency, isf, 50e-15, 8, 1e-24, [1e-22, 1e-23])
    assert with_flicker / white_only == pytest.approx([1 + 0.01 * 100, 1 + 0.01 * 10])


# IMPULSE SENSITIVITY
def sensitivity(phase):
    return 0.05 + 0.3 * np.sin(phase) + 0.1 * np.cos(2 * phase)


def synthetic_crossings(kicks, qmax, shift=0.5e-12, jitter=20e-15, drift=2e-4):
    """Crossings of 16 ring phases whose period drifts, each kick advancing every later crossing by
    Gamma(x) dq T / (2 pi qmax) plus a shift that every kick leaves whatever its charge."""
    cycles = int(kicks[-1][0] / PERIOD) + 12
    generator = np.random.default_rng(9)

    def phase_at(time):  # in cycles, without the kicks
        return time / PERIOD * (1 - drift * time / (cycles * PERIOD))

    grid = np.linspace(0, (cycles + 2) * PERIOD, 400001)
    unkicked = phase_at(grid)
    advances, phases = [], []
    for start, charge, _ in kicks:
        middle = start + bench.KICK_WIDTH / 2
        cycle_phase = np.interp(middle, grid, unkicked) + sum(advances) / PERIOD
        phases.append(2 * np.pi * (cycle_phase % 1))
        advances.append(sensitivity(phases[-1]) * charge * PERIOD / (2 * np.pi * qmax) + shift)
    targets = np.arange(2, cycles)[None, :] + np.arange(16)[:, None] / 16
    crossings = np.zeros(targets.shape)
    for row, column in np.ndindex(targets.shape):
        nominal = np.interp(targets[row, column], unkicked, grid)
        earlier = [advance for (start, _, _), advance in zip(kicks, advances) if start + bench.KICK_WIDTH < nominal]
        crossings[row, column] = nominal - sum(earlier)
    return crossings + jitter * generator.standard_normal(targets.shape), np.array(phases)


def test_sensitivity_of_a_synthetic_ring_reads_back():
    qmax = 75e-15
    kicks = bench.kick_plan(PERIOD)
    crossings, true_phases = synthetic_crossings(kicks, qmax)
    starts = np.array([start for start, _, _ in kicks])
    charges = np.array([charge for _, charge, _ in kicks])
    main = np.array([role == "main" for _, _, role in kicks])
    steps, _ = noise.kick_steps(crossings, starts, starts + bench.KICK_WIDTH, PERIOD, bench.KNOT_CYCLES)
    phases = noise.kick_phases(crossings[0], starts + bench.KICK_WIDTH / 2)
    assert np.angle(np.exp(1j * (phases - true_phases))) == pytest.approx(0, abs=0.01)
    isf, offset = noise.fit_isf(phases[main], -steps[main], noise.kick_scale(charges[main], PERIOD, qmax), 8)
    grid = np.linspace(0, 2 * np.pi, 73)
    assert isf(grid) == pytest.approx(sensitivity(grid), abs=0.01)
    assert isf.rms == pytest.approx(math.sqrt(0.05**2 + 0.3**2 / 2 + 0.1**2 / 2), rel=0.02, abs=0)
    assert isf.dc == pytest.approx(0.05, abs=0.005)
    assert offset == pytest.approx(0.5e-12, rel=0.05, abs=0)
    gamma = (-steps - offset) / noise.kick_scale(charges, PERIOD, qmax)
    assert gamma[~main] == pytest.approx(sensitivity(phases[~main]), abs=0.01)


def test_kicks_of_one_sign_cannot_be_told_from_their_shift():
    phase = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    with pytest.raises(NoiseError):
        noise.fit_isf(phase, np.ones(32), np.full(32, 1e-12), 4)


def test_a_kick_without_clean_cycles_fails():
    crossings = np.arange(40)[None, :] * PERIOD + np.arange(16)[:, None] * PERIOD / 16 + 1e-9
    starts = np.array([10.2, 11.4, 30.5]) * PERIOD + 1e-9
    with pytest.raises(NoiseError):
        noise.kick_steps(crossings, starts, starts + 20e-12, PERIOD, 12)


def test_misaligned_crossings_fail():
    crossings = np.arange(40)[None, :] * PERIOD + np.arange(16)[:, None] * PERIOD / 16
    crossings[3] += PERIOD
    with pytest.raises(NoiseError):
        noise.mean_crossings(crossings)


def test_kick_plan_spreads_over_the_cycle_in_both_signs():
    kicks = bench.kick_plan(PERIOD)
    starts = np.array([start for start, _, _ in kicks])
    main = [(start, charge) for start, charge, role in kicks if role == "main"]
    assert len(kicks) == bench.MAIN_KICKS + 2 * len(bench.LINEARITY_PHASES)
    assert np.all(np.diff(starts) > (bench.SPACING - 1) * PERIOD)
    slots = np.floor(((starts - bench.LEAD) / PERIOD) % 1 * bench.MAIN_KICKS)
    assert sorted(slots[[role == "main" for _, _, role in kicks]]) == list(range(bench.MAIN_KICKS))
    assert sum(charge > 0 for _, charge in main) == sum(charge < 0 for _, charge in main)
    assert sorted({abs(charge) for _, charge, role in kicks if role != "main"}) == [2 * bench.KICK_CHARGE]


def test_ring_crossings_are_aligned_by_cycle():
    time = np.arange(0, 40e-9, 5e-12)
    waves = {f"r{index}": 0.65 + 0.6 * np.sin(2 * np.pi * (time / PERIOD - index / 16)) for index in range(16)}
    crossings = bench.ring_crossings(time, waves, 2e-9)
    assert crossings.shape[0] == 16
    offsets = (crossings - crossings[0]) / PERIOD
    assert np.all((offsets >= 0) & (offsets < 1))
    assert np.ptp(offsets, axis=1) == pytest.approx(0, abs=1e-3)


# WHOLE ESTIMATE
def recorded_inputs():
    return noise.read_inputs(CASES / "noise_inputs_tt.json")


def test_recorded_estimate_adds_its_sources_in_power():
    shares = noise.jitter_by_source(recorded_inputs())
    assert set(shares) == set(noise.SOURCES) | {"total"}
    assert all(value > 0 for value in shares.values())
    rss = math.sqrt(sum(shares[name] ** 2 for name in noise.SOURCES))
    assert shares["total"] == pytest.approx(rss, rel=1e-9, abs=0)


@pytest.mark.parametrize("section", ["loop", "ring", "pump", "vreg", "vtoi", "buffer"])
def test_a_missing_section_fails(section):
    inputs = recorded_inputs()
    del inputs[section]
    with pytest.raises(NoiseError):
        noise.phase_noise(inputs)


@pytest.mark.parametrize("change", [
    lambda inputs: inputs["pump"]["density_a2_hz"].__setitem__(3, float("nan")),
    lambda inputs: inputs["vreg"]["density_v2_hz"].__setitem__(0, -1e-16),
    lambda inputs: inputs["ring"]["sum_a2_hz"].pop(),
    lambda inputs: inputs["ring"]["isf"].pop("sine"),
    lambda inputs: inputs["vtoi"].__setitem__("gain_hz_per_v", "150e6"),
    lambda inputs: inputs["buffer"]["stages"][0].__setitem__("current_a", 0.0),
    lambda inputs: inputs.__setitem__("carrier_hz", 550e6),
    lambda inputs: inputs["loop"].__setitem__("divide_ratio", None),
])
def test_a_garbled_input_fails(change):
    inputs = recorded_inputs()
    change(inputs)
    with pytest.raises(NoiseError):
        noise.phase_noise(inputs)


def test_an_unreadable_inputs_file_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_inputs(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(recorded_inputs())[:-40])
    with pytest.raises(NoiseError):
        noise.read_inputs(garbled)
