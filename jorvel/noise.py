import dataclasses
import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import BSpline

from jorvel import loop as pll

# CONVENTIONS
# Every density here is one-sided: a current noise in A^2/Hz, a voltage noise in V^2/Hz, and the output phase
# S_phi in rad^2/Hz, so that the phase variance over a band is the integral of S_phi over it. The single-sideband
# phase noise is L = S_phi / 2, and the rms time jitter over a band is sqrt(integral of S_phi) / (2 pi f0).
BOLTZMANN = 1.380649e-23
BAND = (10e3, 25e6)  # Hz, the specification's integration band
GRID_POINTS = 500
SOURCES = ("ring", "pump", "vreg", "vtoi", "filter", "buffer")


class NoiseError(ValueError):
    """An input that the noise model can't use."""


def _finite(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NoiseError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise NoiseError(f"{name} must be positive, not {value!r}")
    return float(value)


def _array(value, name, ndim=1, positive=False, nonnegative=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a table of numbers") from None
    if array.ndim != ndim or array.size == 0:
        raise NoiseError(f"{name} must be a {ndim}-dimensional table with values in it")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds a value that is not a finite number")
    if positive and np.any(array <= 0):
        raise NoiseError(f"{name} must be positive everywhere")
    if nonnegative and np.any(array < 0):
        raise NoiseError(f"{name} must not be negative")
    return array


# INTEGRATION
def frequency_grid(band=BAND, points=GRID_POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def integrated_phase(frequency, density):
    """Phase variance in rad^2: the integral of a one-sided density over the frequencies given, taken in ln f."""
    frequency = _array(frequency, "frequency", positive=True)
    density = _array(density, "phase density", nonnegative=True)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("a phase density needs rising frequencies, one value at each")
    return float(np.trapezoid(density * frequency, np.log(frequency)))


def rms_jitter(frequency, density, carrier):
    """rms time jitter in s of a carrier whose one-sided phase density is given over the integration band."""
    carrier = _finite(carrier, "carrier", positive=True)
    return math.sqrt(integrated_phase(frequency, density)) / (2 * math.pi * carrier)


def single_sideband_dbc(density):
    return 10 * np.log10(np.asarray(density, dtype=float) / 2)


def edge_jitter_density(sigma, carrier):
    """White phase density of an edge that moves by sigma (rms, s) independently every cycle: the timing
    sequence, sampled once a cycle, spreads 2 sigma^2 / f0 over 0 to f0 / 2."""
    sigma = _finite(sigma, "edge jitter")
    carrier = _finite(carrier, "carrier", positive=True)
    if sigma < 0:
        raise NoiseError(f"edge jitter must not be negative, not {sigma!r}")
    return (2 * math.pi * carrier) ** 2 * 2 * sigma**2 / carrier


def interpolated(frequency, density, at):
    """A density read at other frequencies, linear in log-log between its points. It never extrapolates."""
    frequency = _array(frequency, "frequency", positive=True)
    density = _array(density, "density", positive=True)
    at = np.asarray(at, dtype=float)
    if frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise NoiseError("a density needs rising frequencies, one value at each")
    if at.min() < frequency[0] * (1 - 1e-9) or at.max() > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"a density from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz is read at "
                         f"{at.min():.3g} to {at.max():.3g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


# IMPULSE SENSITIVITY
def mean_crossings(crossings):
    """One time a cycle from several crossing sequences of the ring, each holding one crossing a cycle and all
    starting in the same cycle. Returns the mean and the earliest and latest crossing of each cycle."""
    crossings = _array(crossings, "crossings", ndim=2)
    if crossings.shape[1] < 4:
        raise NoiseError("the crossing sequences hold fewer than four cycles")
    spans = crossings.max(axis=0) - crossings.min(axis=0)
    period = float(np.median(np.diff(crossings.mean(axis=0))))
    if period <= 0 or np.any(np.diff(crossings, axis=1) <= 0) or np.any(spans >= period):
        raise NoiseError("the crossing sequences are not aligned one crossing a cycle")
    return crossings.mean(axis=0), crossings.min(axis=0), crossings.max(axis=0)


def kick_steps(crossings, kick_starts, kick_ends, settle, knot_cycles, least_clean=2):
    """Delay in s of the ring's crossings after each kick, against the unkicked trend.

    The trend is a cubic spline in the cycle number with knots knot_cycles apart, too stiff to follow a step, and
    every kick adds its own step. A cycle counts only if all of its crossings lie before a kick's start or more than
    settle after its end. Returns the steps (positive for later crossings) and their standard errors.
    """
    mean, first, last = mean_crossings(crossings)
    starts = _array(kick_starts, "kick starts")
    ends = _array(kick_ends, "kick ends")
    if starts.shape != ends.shape or np.any(ends <= starts) or np.any(np.diff(starts) <= 0):
        raise NoiseError("kicks must be rising, each ending after it starts")
    if starts[0] <= first[0] or ends[-1] + settle >= last[-1]:
        raise NoiseError("every kick must lie inside the crossings")

    cycles = np.arange(mean.size, dtype=float)
    clean = np.ones(mean.size, dtype=bool)
    for start, end in zip(starts, ends):
        clean &= (last < start) | (first > end + settle)
    after = first[:, None] > ends[None, :]
    bounds = np.concatenate(([-np.inf], starts, [np.inf]))
    for index in range(starts.size):
        before = clean & (last < starts[index]) & (first > bounds[index])
        following = clean & (first > ends[index]) & (last < bounds[index + 2])
        if before.sum() < least_clean or following.sum() < least_clean:
            raise NoiseError(f"the kick at {starts[index]:.4g} s has fewer than {least_clean} clean cycles on a side")

    used = cycles[clean]
    span = used[-1] - used[0]
    pieces = max(1, int(round(span / knot_cycles)))
    inner = np.linspace(used[0], used[-1], pieces + 1)
    knots = np.concatenate(([used[0]] * 3, inner, [used[-1]] * 3))
    trend = BSpline.design_matrix(used, knots, 3).toarray()
    design = np.hstack([trend, after[clean].astype(float)])
    solution, _, rank, _ = np.linalg.lstsq(design, mean[clean], rcond=None)
    if rank < design.shape[1]:
        raise NoiseError("the kicks can't be told from the trend")
    residual = mean[clean] - design @ solution
    freedom = design.shape[0] - design.shape[1]
    if freedom < 1:
        raise NoiseError("too few clean cycles for the trend and the kicks")
    variance = float(residual @ residual) / freedom
    errors = np.sqrt(variance * np.diag(np.linalg.inv(design.T @ design)))
    return solution[trend.shape[1]:], errors[trend.shape[1]:]


def kick_phases(reference_rises, kick_times):
    """Phase in rad of each kick after the last rising crossing of the reference before it."""
    rises = _array(reference_rises, "reference crossings")
    times = _array(kick_times, "kick times")
    if rises.size < 2 or np.any(np.diff(rises) <= 0):
        raise NoiseError("the reference needs two rising crossings at least")
    index = np.searchsorted(rises, times) - 1
    if np.any(index < 0) or np.any(index >= rises.size - 1):
        raise NoiseError("a kick lies outside the reference's crossings")
    period = float(np.median(np.diff(rises)))
    return 2 * np.pi * np.mod((times - rises[index]) / period, 1.0)


@dataclasses.dataclass(frozen=True)
class Isf:
    """Impulse sensitivity of one node as a Fourier series in the phase: phase shift = Gamma(x) dq / qmax."""
    dc: float
    cosine: tuple
    sine: tuple

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.dc)
        for order, (a, b) in enumerate(zip(self.cosine, self.sine), start=1):
            value = value + a * np.cos(order * phase) + b * np.sin(order * phase)
        return value

    @property
    def rms(self):
        return math.sqrt(self.dc**2 + 0.5 * sum(a * a + b * b for a, b in zip(self.cosine, self.sine)))

    def shifted(self, phase):
        """The same node half a cycle on, or any other shift: Gamma(x + phase)."""
        cosine, sine = [], []
        for order, (a, b) in enumerate(zip(self.cosine, self.sine), start=1):
            c, s = math.cos(order * phase), math.sin(order * phase)
            cosine.append(a * c + b * s)
            sine.append(b * c - a * s)
        return Isf(self.dc, tuple(cosine), tuple(sine))


def fit_isf(phase, advance, scale, harmonics):
    """Least-squares Fourier series of Gamma from advance = scale x Gamma(phase) + offset at each kick, where scale
    is dq T / (2 pi qmax) for the kick's charge dq. The offset takes up a shift that every kick leaves whatever its
    charge, so the kicks must come in both signs. Returns the series and the offset in s."""
    phase = _array(phase, "kick phases")
    advance = _array(advance, "kick advances")
    scale = _array(scale, "kick scales")
    if not phase.shape == advance.shape == scale.shape:
        raise NoiseError("one advance and one scale are needed at each kick phase")
    if phase.size < 2 * harmonics + 5:
        raise NoiseError(f"{phase.size} kicks are too few for {harmonics} harmonics")
    if np.all(scale > 0) or np.all(scale < 0):
        raise NoiseError("the kicks must come in both signs to tell the sensitivity from the offset")
    columns = [scale]
    for order in range(1, harmonics + 1):
        columns += [scale * np.cos(order * phase), scale * np.sin(order * phase)]
    columns.append(np.ones_like(phase))
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), advance, rcond=None)
    if rank < len(columns):
        raise NoiseError("the kick phases do not spread over the cycle")
    return Isf(float(solution[0]), tuple(solution[1:-1:2]), tuple(solution[2:-1:2])), float(solution[-1])


def kick_scale(charge, period, qmax):
    """Advance in s for each unit of Gamma: dq T / (2 pi qmax)."""
    return np.asarray(charge, dtype=float) * period / (2 * np.pi * qmax)


# RING DEVICE NOISE
def white_level(frequency, density, carrier):
    """The density at the carrier, which the ring's sensitivity turns into white phase noise."""
    return float(interpolated(frequency, density, [carrier])[0])


def cell_white(isf, phase, white_p, white_n, white_sum):
    """Cycle mean of the cell's noise weighted by the sensitivities of its two outputs: Gamma_p^2 S_p + Gamma_n^2 S_n
    + 2 Gamma_p Gamma_n Re S_pn, the cross term from the noise of i_p + i_n. outn is taken to be outp half a cycle
    on, by the cell's symmetry."""
    phase = _array(phase, "bias phases")
    white = [_array(value, name, nonnegative=True) for value, name in
             ((white_p, "white_p"), (white_n, "white_n"), (white_sum, "white_sum"))]
    if any(value.shape != phase.shape for value in white):
        raise NoiseError("one density of each kind is needed at each bias phase")
    gamma_p, gamma_n = isf(phase), isf.shifted(math.pi)(phase)
    p, n, both = white
    return float(np.mean(gamma_p**2 * p + gamma_n**2 * n + gamma_p * gamma_n * (both - p - n)))


def oscillator_density(frequency, isf, qmax, cells, white, flicker):
    """Free-running phase density of the ring: S_phi = cells (W + Gamma_dc^2 F(f)) / (qmax^2 (2 pi f)^2), with W the
    cell's weighted white noise and F its mean low-frequency excess over the white level at f."""
    frequency = _array(frequency, "frequency", positive=True)
    flicker = _array(flicker, "flicker excess", nonnegative=True)
    if flicker.shape != frequency.shape:
        raise NoiseError("the flicker excess must be given at each frequency")
    qmax = _finite(qmax, "qmax", positive=True)
    return cells * (white + isf.dc**2 * flicker) / (qmax**2 * (2 * np.pi * frequency) ** 2)


def excess(frequency, density, white, at):
    """Low-frequency excess of a density over its white level, read at other frequencies."""
    return np.maximum(interpolated(frequency, density, at) - white, 0.0)


# LOOP TRANSFERS
def _closed_loop(loop, frequency):
    gain = pll.open_loop_gain(loop, 2j * np.pi * np.asarray(frequency, dtype=float))
    return gain / (1 + gain), 1 / (1 + gain)


def oscillator_transfer(loop, frequency):
    """|1 / (1 + G)|^2: phase noise of the ring to the output."""
    return np.abs(_closed_loop(loop, frequency)[1]) ** 2


def pump_transfer(loop, frequency):
    """|(2 pi N / Icp) G / (1 + G)|^2: pump current noise to the output phase."""
    factor = 2 * np.pi * loop.divide_ratio / loop.pump_current
    return factor**2 * np.abs(_closed_loop(loop, frequency)[0]) ** 2


def control_transfer(loop, frequency, gain):
    """|(2 pi K / s) / (1 + G)|^2: a voltage that moves the ring by K Hz/V to the output phase."""
    frequency = np.asarray(frequency, dtype=float)
    return (gain / frequency) ** 2 * oscillator_transfer(loop, frequency)


def filter_resistor_density(loop, frequency, temperature_c):
    """Voltage noise on vctl from the filter resistor's own 4kTR, through C1 / (C1 + C2) / (1 + s R Cs). The pump is
    a current source and the V-to-I a gate, so nothing else loads the filter."""
    kelvin = _finite(temperature_c, "temperature") + 273.15
    series = pll.series_capacitance(loop.c1, loop.c2)
    share = loop.c1 / (loop.c1 + loop.c2)
    shape = share / (1 + 2j * np.pi * np.asarray(frequency, dtype=float) * loop.r * series)
    return 4 * BOLTZMANN * kelvin * loop.r * np.abs(shape) ** 2


def gated_density(frequency, density, duty, rate, at):
    """Pump noise into vctl while up and dn overlap for duty of every reference cycle: the gate's DC term passes
    the density at the offset itself, and each of its harmonics folds the density at k x rate down to it."""
    duty = _finite(duty, "pump duty", positive=True)
    rate = _finite(rate, "reference rate", positive=True)
    if duty >= 1:
        raise NoiseError(f"the pump's duty must be below 1, not {duty!r}")
    frequency = _array(frequency, "frequency", positive=True)
    harmonics = np.arange(1, int(frequency[-1] // rate) + 1)
    if harmonics.size < 1.0 / duty:
        raise NoiseError("the pump's density must reach the harmonics of its gate")
    folded = 2 * np.sum(duty**2 * np.sinc(harmonics * duty) ** 2 * interpolated(frequency, density, harmonics * rate))
    return duty**2 * interpolated(frequency, density, at) + folded


# PHASE BUFFER
def stage_timing_density(frequency, white, flicker, carrier, current, window):
    """Timing density in s^2/Hz of one buffer stage: its noise charge over the transition window, over the current
    that charges the node at the crossing. The white part is fresh every edge, the slow part moves every edge
    alike."""
    current = abs(_finite(current, "crossing current"))
    window = _finite(window, "transition window", positive=True)
    if current == 0:
        raise NoiseError("a stage's crossing current must not be zero")
    return (window / current) ** 2 * np.asarray(flicker) + white * window / (current**2 * carrier)


# ESTIMATE
LOOP_FIELDS = ("pump_current", "oscillator_gain", "divide_ratio", "r", "c1", "c2", "reference_frequency",
               "delay_cycles")


def _section(inputs, name, fields):
    if not isinstance(inputs, dict) or not isinstance(inputs.get(name), dict):
        raise NoiseError(f"the noise inputs lack their {name} section")
    missing = [field for field in fields if field not in inputs[name]]
    if missing:
        raise NoiseError(f"the {name} section lacks {', '.join(missing)}")
    return inputs[name]


def _spectrum(section, name, key):
    frequency = _array(section["frequency_hz"], f"{name} frequency_hz", positive=True)
    density = _array(section[key], f"{name} {key}", ndim=np.ndim(section[key]), positive=True)
    if density.shape[-1] != frequency.size or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"the {name} density must be given at each of its rising frequencies")
    return frequency, density


def ring_free_running(inputs, frequency):
    """The ring's own phase density, free running, at the frequencies given."""
    carrier = _finite(inputs.get("carrier_hz"), "carrier_hz", positive=True)
    ring = _section(inputs, "ring", ("cells", "qmax_c", "isf", "phase_rad", "frequency_hz", "outp_a2_hz",
                                     "outn_a2_hz", "sum_a2_hz"))
    isf_fields = ring["isf"]
    if not isinstance(isf_fields, dict) or set(isf_fields) != {"dc", "cosine", "sine"}:
        raise NoiseError("the ring's isf must hold dc, cosine and sine")
    cosine, sine = (_array(isf_fields[key], f"isf {key}") for key in ("cosine", "sine"))
    if cosine.shape != sine.shape:
        raise NoiseError("the isf needs as many sine terms as cosine terms")
    isf = Isf(_finite(isf_fields["dc"], "isf dc"), tuple(cosine), tuple(sine))
    phase = _array(ring["phase_rad"], "ring phase_rad")
    levels = {}
    for key in ("outp_a2_hz", "outn_a2_hz", "sum_a2_hz"):
        spectra, table = _spectrum(ring, "ring", key)
        if table.ndim != 2 or table.shape[0] != phase.size:
            raise NoiseError(f"the ring's {key} needs one spectrum at each bias phase")
        levels[key] = (spectra, table, np.array([white_level(spectra, row, carrier) for row in table]))
    white = cell_white(isf, phase, *(levels[key][2] for key in ("outp_a2_hz", "outn_a2_hz", "sum_a2_hz")))
    spectra, table, level = levels["sum_a2_hz"]
    flicker = np.mean([excess(spectra, row, white_sum, frequency) for row, white_sum in zip(table, level)], axis=0)
    cells = ring["cells"]
    if isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
        raise NoiseError(f"cells must be a whole number of ring cells, not {cells!r}")
    qmax = _finite(ring["qmax_c"], "qmax_c", positive=True)
    return oscillator_density(frequency, isf, qmax, cells, white, flicker), isf, white


def phase_noise(inputs, frequency=None):
    """One-sided output phase density of every source, and the ring's free-running density, over frequency."""
    frequency = frequency_grid() if frequency is None else _array(frequency, "frequency", positive=True)
    carrier = _finite(inputs.get("carrier_hz") if isinstance(inputs, dict) else None, "carrier_hz", positive=True)
    fields = _section(inputs, "loop", LOOP_FIELDS)
    try:
        loop = pll.Loop(**{field: fields[field] for field in LOOP_FIELDS})
    except ValueError as error:
        raise NoiseError(f"the loop section is not a loop: {error}") from None
    if abs(loop.divide_ratio * loop.reference_frequency / carrier - 1) > 1e-6:
        raise NoiseError("the carrier is not N times the reference")

    free, _, _ = ring_free_running(inputs, frequency)
    densities = {"ring": free * oscillator_transfer(loop, frequency)}

    pump = _section(inputs, "pump", ("frequency_hz", "density_a2_hz", "duty"))
    spectra, density = _spectrum(pump, "pump", "density_a2_hz")
    gated = np.array([gated_density(spectra, density, pump["duty"], loop.reference_frequency, [point])[0]
                      for point in frequency])
    densities["pump"] = gated * pump_transfer(loop, frequency)

    for name in ("vreg", "vtoi"):
        section = _section(inputs, name, ("frequency_hz", "density_v2_hz", "gain_hz_per_v"))
        spectra, density = _spectrum(section, name, "density_v2_hz")
        gain = _finite(section["gain_hz_per_v"], f"{name} gain_hz_per_v", positive=True)
        densities[name] = interpolated(spectra, density, frequency) * control_transfer(loop, frequency, gain)

    temperature = _finite(inputs.get("temperature_c"), "temperature_c")
    densities["filter"] = (filter_resistor_density(loop, frequency, temperature)
                           * control_transfer(loop, frequency, abs(loop.oscillator_gain)))

    buffer = _section(inputs, "buffer", ("frequency_hz", "stages"))
    if not isinstance(buffer["stages"], list) or not buffer["stages"]:
        raise NoiseError("the buffer needs its stages")
    timing = np.zeros(frequency.size)
    for number, stage in enumerate(buffer["stages"]):
        stage = _section({"stage": stage}, "stage", ("density_a2_hz", "current_a", "window_s"))
        spectra, density = _spectrum({**stage, "frequency_hz": buffer["frequency_hz"]}, f"buffer stage {number}",
                                     "density_a2_hz")
        white = white_level(spectra, density, carrier)
        timing += stage_timing_density(frequency, white, excess(spectra, density, white, frequency), carrier,
                                       stage["current_a"], stage["window_s"])
    densities["buffer"] = (2 * np.pi * carrier) ** 2 * timing
    return frequency, densities, free


def jitter_by_source(inputs):
    """rms jitter in s over the band, each source alone and all together, which add in power."""
    frequency, densities, _ = phase_noise(inputs)
    carrier = inputs["carrier_hz"]
    shares = {name: rms_jitter(frequency, density, carrier) for name, density in densities.items()}
    shares["total"] = rms_jitter(frequency, sum(densities.values()), carrier)
    return shares


def read_inputs(path):
    path = Path(path)
    try:
        return json.loads(path.read_text(), parse_constant=lambda name: float(name))
    except FileNotFoundError:
        raise NoiseError(f"{path} does not exist") from None
    except json.JSONDecodeError as error:
        raise NoiseError(f"{path} is not JSON: {error}") from None


def write_table(path, frequency, densities, free):
    """Single-sideband phase noise of each source and of their sum, and of the free-running ring, in dBc/Hz."""
    names = [name for name in SOURCES if name in densities]
    columns = [sum(densities.values())] + [densities[name] for name in names] + [free]
    with Path(path).open("w") as out:
        out.write("frequency_hz,total_dbc_hz," + ",".join(f"{name}_dbc_hz" for name in names)
                  + ",ring_free_running_dbc_hz\n")
        for index, point in enumerate(frequency):
            out.write(f"{point:.6e}," + ",".join(f"{single_sideband_dbc(column[index]):.3f}" for column in columns)
                      + "\n")
