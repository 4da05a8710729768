import argparse
import dataclasses
import math
from pathlib import Path

import control
import numpy as np
from scipy.optimize import brentq

# NOMINAL LOOP AT 600 MHZ
REFERENCE_FREQUENCY = 50e6
DIVIDE_RATIO = 12
FILTER_R = 50e3
FILTER_C1 = 11.6e-12
FILTER_C2 = 0.58e-12
OSCILLATOR_GAIN = -160e6  # Hz/V, frequency falls as vctl rises; mid of the measured 120 to 212 MHz/V
CROSSOVER = 1.2e6

# Transfer functions are built in microseconds so that their coefficients stay near one.
TIME_UNIT = 1e-6


@dataclasses.dataclass(frozen=True)
class Loop:
    pump_current: float  # A
    oscillator_gain: float  # Hz/V, either sign
    divide_ratio: float
    r: float  # ohm
    c1: float  # F
    c2: float  # F
    reference_frequency: float  # Hz
    delay_cycles: float = 0.5  # sampling delay in reference periods

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{field.name} must be a number, not {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"{field.name} must be finite, not {value!r}")

        # The sign of Kvco is undone by the up/dn swap at the pump, so only zero is wrong.
        if self.oscillator_gain == 0:
            raise ValueError("oscillator_gain must not be zero")
        for name in ("pump_current", "divide_ratio", "r", "c1", "c2", "reference_frequency"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)!r}")
        if self.delay_cycles < 0:
            raise ValueError(f"delay_cycles must not be negative, not {self.delay_cycles!r}")


def nominal_loop(**changes):
    pump_current = pump_current_for_crossover(
        CROSSOVER, OSCILLATOR_GAIN, DIVIDE_RATIO, FILTER_R, FILTER_C1, FILTER_C2
    )
    loop = Loop(
        pump_current=pump_current,
        oscillator_gain=OSCILLATOR_GAIN,
        divide_ratio=DIVIDE_RATIO,
        r=FILTER_R,
        c1=FILTER_C1,
        c2=FILTER_C2,
        reference_frequency=REFERENCE_FREQUENCY,
    )
    return dataclasses.replace(loop, **changes)


def behavioural_deck_loop():
    """The loop that benches/loop_behavioural.sp builds from ideal parts, on the first filter."""
    return Loop(pump_current=13.13e-6, oscillator_gain=-90e6, divide_ratio=12, r=80e3, c1=7.2e-12, c2=0.36e-12,
                reference_frequency=REFERENCE_FREQUENCY)


def with_gain_error(loop, factor):
    return dataclasses.replace(loop, pump_current=loop.pump_current * factor)


# FILTER
def series_capacitance(c1, c2):
    return c1 * c2 / (c1 + c2)


def filter_impedance(s, r, c1, c2):
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series_capacitance(c1, c2)))


def filter_zero(r, c1):
    return 1 / (2 * math.pi * r * c1)


def filter_pole(r, c1, c2):
    return 1 / (2 * math.pi * r * series_capacitance(c1, c2))


def filter_voltage_integral(loop, time):
    """Integral of vctl over time after a unit charge lands on it, in V*s/C."""
    total = loop.c1 + loop.c2
    tau_pole = loop.r * series_capacitance(loop.c1, loop.c2)
    return time / total + (1 / loop.c2 - 1 / total) * tau_pole * (1 - np.exp(-time / tau_pole))


# OPEN LOOP
def sampling_delay(loop):
    return loop.delay_cycles / loop.reference_frequency


def loop_constant(loop):
    """Icp * |Kvco| / N in A/(V*s), the 2 pi of the PFD and of Kvco cancelling."""
    return loop.pump_current * abs(loop.oscillator_gain) / loop.divide_ratio


def open_loop_gain(loop, s):
    s = np.asarray(s, dtype=complex)
    impedance = filter_impedance(s, loop.r, loop.c1, loop.c2)
    return loop_constant(loop) * impedance / s * np.exp(-s * sampling_delay(loop))


def sampled_open_loop_gain(loop, frequency):
    """Gain from one reference edge to the next, pump charge taken as an impulse. Valid below fref/2."""
    period = 1 / loop.reference_frequency
    total = loop.c1 + loop.c2
    tau_pole = loop.r * series_capacitance(loop.c1, loop.c2)
    decay = math.exp(-period / tau_pole)
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequency) * period)
    ramp = period / total * z_inverse / (1 - z_inverse) ** 2
    settling = (1 / loop.c2 - 1 / total) * tau_pole * (
        z_inverse / (1 - z_inverse) - decay * z_inverse / (1 - decay * z_inverse)
    )
    return loop_constant(loop) / loop.reference_frequency * (ramp + settling)


def _gain_at(loop, sampled):
    if sampled:
        return lambda frequency: sampled_open_loop_gain(loop, frequency), 0.499 * loop.reference_frequency
    return lambda frequency: open_loop_gain(loop, 2j * np.pi * np.asarray(frequency)), 1e12


def open_loop_phase(loop, frequency):
    omega = 2 * math.pi * frequency
    zero = 2 * math.pi * filter_zero(loop.r, loop.c1)
    pole = 2 * math.pi * filter_pole(loop.r, loop.c1, loop.c2)
    return -math.pi + math.atan(omega / zero) - math.atan(omega / pole) - omega * sampling_delay(loop)


def crossover_frequency(loop, sampled=False):
    gain, highest = _gain_at(loop, sampled)
    return 10 ** brentq(lambda x: abs(gain(10**x)) - 1, 0, math.log10(highest), xtol=1e-12)


def phase_margin(loop, sampled=False):
    crossover = crossover_frequency(loop, sampled)
    if sampled:
        return 180 + math.degrees(np.angle(sampled_open_loop_gain(loop, crossover)))
    return math.degrees(math.pi + open_loop_phase(loop, crossover))


def pump_current_for_crossover(crossover, oscillator_gain, divide_ratio, r, c1, c2):
    """Exact |G(j wc)| = 1. The sampling delay moves phase only."""
    if crossover <= 0 or oscillator_gain == 0 or divide_ratio <= 0:
        raise ValueError("crossover and divide_ratio must be positive and oscillator_gain non-zero")
    omega = 2 * math.pi * crossover
    return divide_ratio * omega / (abs(oscillator_gain) * abs(filter_impedance(1j * omega, r, c1, c2)))


def crossover_estimate(loop):
    """wc ~ Icp R |Kvco| / N, in Hz."""
    return loop.pump_current * loop.r * abs(loop.oscillator_gain) / loop.divide_ratio / (2 * math.pi)


# CLOSED LOOP
def closed_loop_gain(loop, s):
    """Feedback phase over reference phase. Multiply by N for the output phase."""
    gain = open_loop_gain(loop, s)
    return gain / (1 + gain)


def error_transfer(loop, s):
    return 1 / (1 + open_loop_gain(loop, s))


def _closed_loop_magnitude(loop, frequency, sampled):
    gain = _gain_at(loop, sampled)[0](frequency)
    return np.abs(gain / (1 + gain))


def _frequency_grid(loop, sampled):
    highest = 0.499 * loop.reference_frequency if sampled else 1e10
    return np.logspace(3, math.log10(highest), 8001)


def peaking(loop, sampled=False):
    magnitude = _closed_loop_magnitude(loop, _frequency_grid(loop, sampled), sampled)
    return 20 * np.log10(magnitude.max())


def closed_loop_bandwidth(loop, sampled=False):
    frequency = _frequency_grid(loop, sampled)
    magnitude = _closed_loop_magnitude(loop, frequency, sampled)
    peak = np.argmax(magnitude)
    below = np.nonzero(magnitude[peak:] < 2**-0.5)[0]
    if below.size == 0:
        raise ValueError("closed-loop gain never falls 3 dB below its DC value")
    upper = peak + below[0]
    return brentq(
        lambda f: _closed_loop_magnitude(loop, f, sampled) - 2**-0.5,
        frequency[upper - 1],
        frequency[upper],
        xtol=1.0,
    )


# TIME DOMAIN
def open_loop_transfer_function(loop, pade_order=4):
    """Rational G(s) in microseconds with a Pade form of the sampling delay."""
    a = TIME_UNIT
    tau_zero = loop.r * loop.c1 / a
    tau_pole = loop.r * series_capacitance(loop.c1, loop.c2) / a
    gain = loop_constant(loop) * a**2 / (loop.c1 + loop.c2)
    rational = control.tf([gain * tau_zero, gain], [tau_pole, 1, 0, 0])
    delay = sampling_delay(loop) / a
    if delay == 0:
        return rational
    numerator, denominator = control.pade(delay, pade_order)
    return rational * control.tf(numerator, denominator)


def phase_error_step_response(loop, time, step=1.0, pade_order=4):
    """Phase error at the PFD after a reference phase step at time zero, in the unit of the step.

    Orders above 4 lose accuracy in the Pade form of a 10 ns delay.
    """
    time = np.asarray(time, dtype=float)
    if np.any(time < 0):
        raise ValueError("time must not be negative")
    error = control.feedback(1, open_loop_transfer_function(loop, pade_order))

    # The solver wants an even grid, so solve on one and interpolate to the times asked for.
    span = max(float(time.max(initial=0)), 1 / loop.reference_frequency)
    grid = np.linspace(0, span, 20001)
    response = control.step_response(error, grid / TIME_UNIT)
    return step * np.interp(time, grid, np.asarray(response.outputs).reshape(-1))


def phase_error_sampled_response(loop, cycles, step=1.0):
    """Phase error at each reference edge after a reference phase step, in seconds of reference time.

    Edge k puts Icp * e_k on vctl at once, and every later feedback edge moves by
    |Kvco| / (N fref) times the integral of the vctl that this charge leaves.
    """
    if cycles < 1:
        raise ValueError("cycles must be at least one")
    period = 1 / loop.reference_frequency
    correction = loop_constant(loop) / loop.reference_frequency
    error = np.zeros(int(cycles))
    error[0] = step
    for k in range(1, len(error)):
        earlier = np.arange(k)
        moved = np.sum(error[earlier] * filter_voltage_integral(loop, (k - earlier) * period))
        error[k] = step - correction * moved
    return error


def loop_figures(loop, sampled=False):
    return {
        "crossover_mhz": crossover_frequency(loop, sampled) / 1e6,
        "phase_margin_deg": phase_margin(loop, sampled),
        "bandwidth_mhz": closed_loop_bandwidth(loop, sampled) / 1e6,
        "peaking_db": peaking(loop, sampled),
    }


# COMPARISON WITH THE BEHAVIOURAL DECK
def read_deck_phase_error(path):
    """Rows of 'phase_error CYCLE T_REF ERROR' from the deck's log, in seconds."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "phase_error":
            rows.append((float(fields[2]), float(fields[3])))
    if len(rows) < 10:
        raise ValueError(f"{path} holds {len(rows)} phase_error rows, too few for a comparison")
    reference_edges, errors = np.array(rows).T
    if not np.all(np.diff(reference_edges) > 0):
        raise ValueError(f"{path}: reference edge times do not increase")
    return reference_edges, errors


def rms_difference(loop, reference_edges, errors):
    model = phase_error_step_response(loop, reference_edges - reference_edges[0], errors[0])
    return math.sqrt(np.mean((model - errors) ** 2)), model


def compare_with_deck(loop, log_path, plot_path=None):
    reference_edges, errors = read_deck_phase_error(log_path)
    rms, model = rms_difference(loop, reference_edges, errors)
    rms_no_delay = rms_difference(dataclasses.replace(loop, delay_cycles=0), reference_edges, errors)[0]
    sampled = phase_error_sampled_response(loop, len(errors), errors[0])
    rms_sampled = math.sqrt(np.mean((sampled - errors) ** 2))

    summary = {
        "cycles": len(errors),
        "initial_error_ns": errors[0] * 1e9,
        "rms_difference_ps": rms * 1e12,
        "rms_difference_pct": 100 * rms / abs(errors[0]),
        "rms_difference_no_delay_ps": rms_no_delay * 1e12,
        "rms_difference_sampled_ps": rms_sampled * 1e12,
        "deck_undershoot_pct": -100 * np.min(errors / errors[0]),
        "model_undershoot_pct": -100 * np.min(model / errors[0]),
        "sampled_undershoot_pct": -100 * np.min(sampled / errors[0]),
        "deck_last_ten_peak_ps": np.abs(errors[-10:]).max() * 1e12,
    }

    if plot_path is not None:
        import matplotlib

        matplotlib.use("Agg")
        from matplotlib import pyplot

        elapsed = reference_edges - reference_edges[0]
        dense_time = np.linspace(0, elapsed[-1], 4001)
        dense_model = phase_error_step_response(loop, dense_time, errors[0])
        figure, axes = pyplot.subplots(figsize=(8, 4.5))
        axes.plot(dense_time * 1e6, dense_model * 1e9, label="model, continuous with Tref/2 delay")
        axes.plot(elapsed * 1e6, sampled * 1e9, "x", markersize=4, label="model, sampled")
        axes.plot(elapsed * 1e6, errors * 1e9, "o", markersize=3, fillstyle="none", label="behavioural deck")
        axes.axhline(0, color="grey", linewidth=0.5)
        axes.set_xlim(0, min(elapsed[-1], 3e-6) * 1e6)
        axes.set_xlabel("time after the first reference edge (us)")
        axes.set_ylabel("phase error at the PFD, t_fb - t_ref (ns)")
        axes.set_title(
            f"Step {errors[0] * 1e9:.2f} ns, rms difference {rms * 1e12:.1f} ps continuous, "
            f"{rms_sampled * 1e12:.1f} ps sampled"
        )
        axes.legend()
        axes.grid(True, linewidth=0.3)
        figure.tight_layout()
        figure.savefig(plot_path, dpi=120)
        pyplot.close(figure)

    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jorvel loop figures and the behavioural deck comparison")
    parser.add_argument("--deck-log", type=Path, help="ngspice log of benches/loop_behavioural.sp")
    parser.add_argument("--plot", type=Path, help="PNG of model and deck phase error")
    args = parser.parse_args(argv)

    loop = nominal_loop()
    print(f"model.pump_current_ua = {loop.pump_current * 1e6:.4g}")
    print(f"model.crossover_estimate_mhz = {crossover_estimate(loop) / 1e6:.4g}")
    print(f"model.filter_zero_khz = {filter_zero(loop.r, loop.c1) / 1e3:.4g}")
    print(f"model.filter_pole_mhz = {filter_pole(loop.r, loop.c1, loop.c2) / 1e6:.4g}")
    for name, value in loop_figures(loop).items():
        print(f"model.{name} = {value:.4g}")
    for name, value in loop_figures(loop, sampled=True).items():
        print(f"model.sampled_{name} = {value:.4g}")
    for factor in (0.8, 1.25):
        skewed = with_gain_error(loop, factor)
        label = f"gain_{round(factor * 100)}pct"
        print(f"model.bandwidth_{label}_mhz = {closed_loop_bandwidth(skewed) / 1e6:.4g}")
        print(f"model.phase_margin_{label}_deg = {phase_margin(skewed):.4g}")
        print(f"model.peaking_{label}_db = {peaking(skewed):.4g}")

    if args.deck_log is not None:
        for name, value in compare_with_deck(behavioural_deck_loop(), args.deck_log, args.plot).items():
            print(f"deck.{name} = {value:.4g}")
        if args.plot is not None:
            print(f"plot written to {args.plot}")


if __name__ == "__main__":
    main()
