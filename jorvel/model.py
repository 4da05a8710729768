import dataclasses
import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from jorvel import loop as pll

# SEQUENCE CONSTANTS OF THE LOGIC
REFERENCE_HZ = 50e6
COUNT_DIVIDE = 4  # cnt_clk is the ring divided by 4
SEARCH_WINDOW = 32
COMPARE_WINDOW = 64
CALIBRATION_WINDOW = 192
BANDS = 32
TRIM_CODES = 32
TRIM_OFFSET = 8  # I = iunit x (8 + trim)
TAP_LO = 12 / 24
TAP_MID = 17 / 24
TAP_HI = 22 / 24
DIVIDE_RATIOS = (8, 9, 10, 11, 12)
TRIM_MARGIN = 2  # codes the calibrated trim must keep from either end

# NOMINAL DESIGN
CROSSOVER_HZ = pll.CROSSOVER
UNIT_RESISTANCE = 2e6  # iunit = vref / R_unit, 200 kohm of res_high_po mirrored 1:10
SAMPLING_DELAY_CYCLES = 0.5


class FitError(ValueError):
    """A fit file that can't be used."""


class LockPointError(ValueError):
    """A divide ratio that the calibrated loop can't lock at."""


# GAIN CALIBRATION CONSTANT
def trim_gain(r=pll.FILTER_R, c1=pll.FILTER_C1, c2=pll.FILTER_C2, crossover=CROSSOVER_HZ,
              unit_resistance=UNIT_RESISTANCE, reference_hz=REFERENCE_HZ):
    """(8 + trim) = TRIM_GAIN x N / diff puts the crossover at wc.

    From (8 + trim) iunit = N wc / (|Kvco| |Z(j wc)|), iunit = vref / R_unit and
    |Kvco| = diff x 4 fref / (192 x 10/24 vref), in which vref cancels.
    """
    omega = 2 * math.pi * crossover
    impedance = abs(pll.filter_impedance(1j * omega, r, c1, c2))
    tap_span = TAP_HI - TAP_LO
    return omega * CALIBRATION_WINDOW * tap_span * unit_resistance / (COUNT_DIVIDE * reference_hz * impedance)


TRIM_GAIN = trim_gain()
TRIM_GAIN_X16 = round(16 * TRIM_GAIN)  # the RTL's fixed-point form


# FIT FILE
REQUIRED = ("corner", "vdd_v", "temp_c", "reference_hz", "vctl_v", "frequency_hz", "pump_up_a", "pump_dn_a",
            "filter_r_ohm", "filter_c1_f", "filter_c2_f", "vref_v", "detector_delay_s", "reset_delay_s",
            "vreg_recovery_s", "supply_sensitivity_per_v")
NULLABLE = ("vreg_recovery_s", "supply_sensitivity_per_v")  # null where not measured
POSITIVE = ("vdd_v", "reference_hz", "filter_r_ohm", "filter_c1_f", "filter_c2_f", "vref_v", "detector_delay_s",
            "reset_delay_s", "vreg_recovery_s")


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _vector(value, name, length=None):
    if not isinstance(value, list):
        raise FitError(f"{name} must be a list, not {type(value).__name__}")
    if length is not None and len(value) != length:
        raise FitError(f"{name} holds {len(value)} values, {length} expected")
    return np.array([_number(item, f"{name}[{index}]") for index, item in enumerate(value)])


@dataclasses.dataclass(frozen=True, eq=False)
class Fit:
    corner: str
    vdd_v: float
    temp_c: float
    reference_hz: float
    vctl_v: np.ndarray
    frequency_hz: np.ndarray  # [band, vctl]
    pump_up_a: np.ndarray
    pump_dn_a: np.ndarray
    filter_r_ohm: float
    filter_c1_f: float
    filter_c2_f: float
    vref_v: float
    detector_delay_s: float
    reset_delay_s: float
    vreg_recovery_s: float | None
    supply_sensitivity_per_v: float | None
    extra: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        splines = [CubicSpline(self.vctl_v, row) for row in self.frequency_hz]
        object.__setattr__(self, "_splines", splines)

    # TUNING CURVES
    def frequency(self, band, vctl):
        self._check_inside(vctl)
        return float(self._splines[band](vctl))

    def slope(self, band, vctl):
        """Local Kvco in Hz/V, negative."""
        self._check_inside(vctl)
        return float(self._splines[band](vctl, 1))

    def control_for(self, band, frequency):
        """The control voltage at which a band runs at frequency."""
        low, high = self.vctl_v[0], self.vctl_v[-1]
        if not self.frequency(band, high) <= frequency <= self.frequency(band, low):
            raise LockPointError(f"band {band} spans {self.frequency(band, high) / 1e6:.1f} to "
                                 f"{self.frequency(band, low) / 1e6:.1f} MHz, not {frequency / 1e6:.1f} MHz")
        return brentq(lambda vctl: self.frequency(band, vctl) - frequency, low, high, xtol=1e-7)

    def _check_inside(self, vctl):
        if not self.vctl_v[0] - 1e-9 <= vctl <= self.vctl_v[-1] + 1e-9:
            raise LockPointError(f"vctl {vctl:.4f} V lies outside the fitted {self.vctl_v[0]:.3f} to "
                                 f"{self.vctl_v[-1]:.3f} V")

    # FORCE TAPS
    @property
    def taps(self):
        return {"lo": TAP_LO * self.vref_v, "mid": TAP_MID * self.vref_v, "hi": TAP_HI * self.vref_v}

    # PUMP
    def pump_current(self, trim):
        """Loop gain current at a trim code: the mean of up and dn."""
        return 0.5 * (self.pump_up_a[trim] + self.pump_dn_a[trim])


def fit_from_dict(data):
    if not isinstance(data, dict):
        raise FitError("a fit must be a JSON object")
    missing = [name for name in REQUIRED if name not in data]
    if missing:
        raise FitError(f"the fit lacks {', '.join(missing)}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise FitError("corner must be a name")
    values = {name: None if name in NULLABLE and data[name] is None else _number(data[name], name)
              for name in REQUIRED if name not in ("corner", "vctl_v", "frequency_hz", "pump_up_a", "pump_dn_a")}
    for name in POSITIVE:
        if values[name] is not None and values[name] <= 0:
            raise FitError(f"{name} must be positive, not {values[name]!r}")

    vctl = _vector(data["vctl_v"], "vctl_v")
    if vctl.size < 5 or np.any(np.diff(vctl) <= 0):
        raise FitError("vctl_v must hold at least five rising values")
    rows = data["frequency_hz"]
    if not isinstance(rows, list) or len(rows) != BANDS:
        raise FitError(f"frequency_hz must hold {BANDS} bands")
    frequency = np.array([_vector(row, f"frequency_hz[{band}]", vctl.size) for band, row in enumerate(rows)])
    if np.any(frequency <= 0):
        raise FitError("every frequency must be positive")
    rising = [band for band in range(BANDS) if np.any(np.diff(frequency[band]) >= 0)]
    if rising:
        raise FitError(f"the frequency does not fall with vctl in band {rising[0]}")
    up = _vector(data["pump_up_a"], "pump_up_a", TRIM_CODES)
    dn = _vector(data["pump_dn_a"], "pump_dn_a", TRIM_CODES)
    if np.any(up <= 0) or np.any(dn <= 0):
        raise FitError("pump currents are magnitudes and must be positive")

    fit = Fit(corner=data["corner"], vctl_v=vctl, frequency_hz=frequency, pump_up_a=up, pump_dn_a=dn,
              extra={name: value for name, value in data.items() if name not in REQUIRED}, **values)
    outside = [name for name, tap in fit.taps.items() if not vctl[0] <= tap <= vctl[-1]]
    if outside:
        raise FitError(f"the {outside[0]} tap at {fit.taps[outside[0]]:.3f} V lies outside the fitted vctl_v")
    return fit


def read_fit(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text(), parse_constant=lambda name: float(name))
    except FileNotFoundError:
        raise FitError(f"{path} does not exist") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path} is not JSON: {error}") from None
    return fit_from_dict(data)


def fit_to_dict(fit):
    data = {"corner": fit.corner}
    for field in dataclasses.fields(Fit):
        value = getattr(fit, field.name)
        if field.name in ("corner", "extra"):
            continue
        data[field.name] = value.tolist() if isinstance(value, np.ndarray) else value
    data.update(fit.extra)
    return data


def write_fit(data, path):
    """Write a fit, given as a Fit or as the dict of its fields."""
    if isinstance(data, Fit):
        data = fit_to_dict(data)
    Path(path).write_text(json.dumps(data, indent=1, allow_nan=False) + "\n")


# COUNTS
def count(frequency, window, reference_hz=REFERENCE_HZ):
    """Rising edges of cnt_clk in a window of reference cycles."""
    return math.floor(frequency / COUNT_DIVIDE * window / reference_hz)


@dataclasses.dataclass(frozen=True)
class Calibration:
    n: int
    band: int
    band_miss: bool
    count_lo: int | None = None
    count_hi: int | None = None
    difference: int | None = None
    trim_unclamped: int | None = None
    trim: int | None = None
    calibration_error: bool = False

    @property
    def trim_margin(self):
        """Codes between the unclamped trim and the nearer end, negative outside the range."""
        return min(self.trim_unclamped, TRIM_CODES - 1 - self.trim_unclamped)


def band_search(fit, n):
    """Band from the logic's rule. Returns (band, miss)."""
    taps = fit.taps

    def counted(band, window, vctl=taps["mid"]):
        return count(fit.frequency(band, vctl), window, fit.reference_hz)

    # BINARY SEARCH AT MID
    band = 0
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        if counted(trial, SEARCH_WINDOW) <= SEARCH_WINDOW // 4 * n:
            band = trial

    # NEARER OF B AND B+1
    # b + 1 is kept where the mean of the two counts lies below the target, a tie keeping b.
    target = COMPARE_WINDOW // 4 * n
    if band < BANDS - 1:
        if counted(band, COMPARE_WINDOW) + counted(band + 1, COMPARE_WINDOW) < 2 * target:
            band += 1

    # ENDS OF THE RANGE
    if band == 0 and counted(0, COMPARE_WINDOW) > target:
        return 0, counted(0, COMPARE_WINDOW, taps["hi"]) > target
    if band == BANDS - 1 and counted(band, COMPARE_WINDOW) < target:
        return band, counted(band, COMPARE_WINDOW, taps["lo"]) < target
    return band, False


def gain_calibration(count_lo, count_hi, n, trim_gain_x16=TRIM_GAIN_X16):
    """trim = round(TRIM_GAIN x N / diff) - 8 in the RTL's integer form. Returns (trim, unclamped, error)."""
    difference = count_lo - count_hi
    if difference <= 0:
        return TRIM_CODES - 1, None, True
    # round half up, as (a + d/2) / d truncates in the RTL
    unclamped = (trim_gain_x16 * n + 8 * difference) // (16 * difference) - TRIM_OFFSET
    trim = min(max(unclamped, 0), TRIM_CODES - 1)
    return trim, unclamped, trim != unclamped


def calibrate(fit, n):
    band, miss = band_search(fit, n)
    if miss:
        return Calibration(n=n, band=band, band_miss=True)
    taps = fit.taps
    count_lo = count(fit.frequency(band, taps["lo"]), CALIBRATION_WINDOW, fit.reference_hz)
    count_hi = count(fit.frequency(band, taps["hi"]), CALIBRATION_WINDOW, fit.reference_hz)
    trim, unclamped, error = gain_calibration(count_lo, count_hi, n)
    return Calibration(n=n, band=band, band_miss=False, count_lo=count_lo, count_hi=count_hi,
                       difference=count_lo - count_hi, trim_unclamped=unclamped, trim=trim, calibration_error=error)


# LOOP AT THE LOCK POINT
@dataclasses.dataclass(frozen=True)
class LockPoint:
    calibration: Calibration
    vctl: float
    kvco: float  # Hz/V, local slope of the chosen band
    loop: pll.Loop


def lock_point(fit, n):
    calibration = calibrate(fit, n)
    if calibration.band_miss:
        raise LockPointError(f"N = {n}: no band reaches {n * fit.reference_hz / 1e6:.0f} MHz")
    if calibration.difference is None or calibration.difference <= 0:
        raise LockPointError(f"N = {n}: the calibration counts differ by {calibration.difference}")
    vctl = fit.control_for(calibration.band, n * fit.reference_hz)
    kvco = fit.slope(calibration.band, vctl)
    loop = pll.Loop(pump_current=fit.pump_current(calibration.trim), oscillator_gain=kvco, divide_ratio=n,
                    r=fit.filter_r_ohm, c1=fit.filter_c1_f, c2=fit.filter_c2_f, reference_frequency=fit.reference_hz,
                    delay_cycles=SAMPLING_DELAY_CYCLES)
    return LockPoint(calibration=calibration, vctl=vctl, kvco=kvco, loop=loop)


def loop_figures(fit, ratios=DIVIDE_RATIOS):
    """Bandwidth, margin and trim margin over the divide ratios, with each ratio's lock point."""
    points = {n: lock_point(fit, n) for n in ratios}
    bandwidth = {n: pll.closed_loop_bandwidth(point.loop) for n, point in points.items()}
    margin = {n: pll.phase_margin(point.loop) for n, point in points.items()}
    return {
        "bandwidth_min_mhz": min(bandwidth.values()) / 1e6,
        "bandwidth_max_mhz": max(bandwidth.values()) / 1e6,
        "phase_margin_min_deg": min(margin.values()),
        "trim_margin_min_codes": min(point.calibration.trim_margin for point in points.values()),
    }, points, bandwidth, margin


def short_trims(calibrations):
    """Divide ratios whose calibrated trim lies within TRIM_MARGIN codes of either end, or outside the range."""
    short = []
    for calibration in calibrations:
        if calibration.band_miss or calibration.trim_unclamped is None:
            raise LockPointError(f"N = {calibration.n} has no gain calibration")
        if calibration.trim_margin < TRIM_MARGIN:
            short.append(calibration.n)
    return short


# PHASE STEP AGAINST THE TRANSISTOR LOOP
def _ramp_integral(loop, start, stop):
    """Integral over [start, stop] of the filter_voltage_integral, closed form."""
    total = loop.c1 + loop.c2
    tau = loop.r * pll.series_capacitance(loop.c1, loop.c2)
    settling = 1 / loop.c2 - 1 / total

    def primitive(time):
        return time**2 / (2 * total) + settling * tau * (time + tau * np.exp(-time / tau))

    return primitive(stop) - primitive(start)


def step_trajectory(loop, reference_edges, step, vctl_offset=0.0):
    """Phase error t_fb - t_ref at each reference edge after a phase step, from the pump pulses themselves.

    Each edge puts a pulse of Icp for |e| on the filter, from the earlier of the two edges, and every later
    feedback edge moves by |Kvco| / (N fref) times the integral of the vctl that the pulse leaves. vctl_offset is
    the control voltage at the step less the locked one, which holds the ring off frequency until the loop moves it.
    """
    edges = np.asarray(reference_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("reference edges must be at least two rising times")
    gain = abs(loop.oscillator_gain) / (loop.divide_ratio * loop.reference_frequency)
    drift = loop.oscillator_gain * vctl_offset / (loop.divide_ratio * loop.reference_frequency)
    error = np.zeros(edges.size)
    error[0] = step
    starts = np.zeros(edges.size)
    for k in range(edges.size):
        if k:
            earlier = np.arange(k)
            width = np.abs(error[earlier])
            moved = np.sum(np.sign(error[earlier]) * _ramp_integral(loop, edges[k] - starts[earlier] - width,
                                                                    edges[k] - starts[earlier]))
            error[k] = step - drift * (edges[k] - edges[0]) - loop.pump_current * gain * moved
        starts[k] = edges[k] + min(error[k], 0.0)
    return error


def model_error_pct(reference_edges, errors, loop, vctl_offset=0.0, settled_cycles=10):
    """Largest difference between the model and a transistor phase-step run, in % of the step.

    The step is measured from the run's own settled offset (its mean over the last settled_cycles edges),
    which the model, having no static phase error, adds back.
    """
    edges = np.asarray(reference_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if edges.shape != errors.shape or edges.ndim != 1:
        raise ValueError("reference edges and errors must be one-dimensional and of equal length")
    if edges.size < settled_cycles + 10:
        raise ValueError(f"{edges.size} reference edges, too few for a comparison")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(edges)):
        raise ValueError("the run holds a missed or unreadable edge")
    offset = float(np.mean(errors[-settled_cycles:]))
    step = errors[0] - offset
    if abs(step) < 5 * float(np.max(np.abs(errors[-settled_cycles:] - offset))):
        raise ValueError("the run's step is not clear of its settled ripple")
    model = step_trajectory(loop, edges, step, vctl_offset) + offset
    return 100 * float(np.max(np.abs(model - errors))) / abs(step)
