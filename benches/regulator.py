import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jorvel import decks, measure, spice  # noqa: E402

# LOAD STEPS
# The first step stands for the ring's start and the two after it for band changes of 10 %.
LEVELS = (0.3e-3, 3.0e-3, 3.3e-3, 3.0e-3)  # A drawn from VREG
LEAD = 20e-9
DWELL = 1.5e-6
EDGE = 2e-9  # reference current edge, before the mirror's own gate pole
MIRROR = 10  # sink to reference width
TOLERANCE = 1e-3  # V
FINAL_WINDOW = 0.2e-6  # the last part of each dwell, where the final value is read
LOAD_ERROR = 0.1  # the sink's current may depart this much from its level
STEP_OPTIONS = "method=gear reltol=1e-4 vntol=1e-7"
MAX_STEP = 2e-9

# SUPPLY REJECTION
PSR_LOAD = 3e-3
PSR_FREQUENCY = 10e6
VREG_RANGE = (1.2, 1.5)  # V, outside it the regulator is not regulating


def settling_time(time, value, start, stop, tolerance=TOLERANCE, window=FINAL_WINDOW):
    """Time from start until value stays within tolerance of its mean over the last window before stop."""
    time, value = measure.checked(time, value)
    if not (time[0] <= start < stop - window and stop <= time[-1]) or window <= 0 or tolerance <= 0:
        raise measure.MeasurementError("the settling window lies outside the waveform")
    final = measure.mean(time, value, stop - window, stop)
    inside = (time >= start) & (time <= stop)
    tail = inside & (time >= stop - window)
    # A slow tail can sit inside the band over the last window yet leave it later, so its slope is carried
    # over a whole dwell as well.
    drift = abs(np.polyfit(time[tail] - time[tail][0], value[tail], 1)[0]) * (stop - start)
    if max(np.max(np.abs(value[tail] - final)), drift) > tolerance / 2:
        raise measure.MeasurementError(f"the waveform drifts {drift * 1e3:.2f} mV a dwell at the end of its "
                                       f"window, so it never settles")
    error = np.abs(value - final)
    outside = np.nonzero(inside & (error > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # Interpolate where the error comes back inside the band.
    e0, e1 = error[last], error[last + 1]
    t0, t1 = time[last], time[last + 1]
    crossing = t0 + (e0 - tolerance) * (t1 - t0) / (e0 - e1)
    return float(crossing - start)


def level_at(frequency, magnitude, at):
    """A magnitude in dB at one frequency, interpolated on a log frequency scale."""
    frequency, magnitude = measure.checked(frequency, magnitude)
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise measure.MeasurementError("frequencies and magnitudes must be positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasurementError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(np.log(at), np.log(frequency), 20 * np.log10(magnitude)))


def load_lines(reference_current):
    """Bias, regulator and a transistor sink on VREG mirrored from reference_current."""
    return ("* DEVICES UNDER TEST\n"
            "xbias vdd 0 en bypass vref vref_ldo ib_ldo ib_pump ib_vtoi bias\n"
            "xldo vdd 0 en vref_ldo ib_ldo vreg ldo\n"
            "* LOADS\n"
            "r_vref vref 0 200k $ pump iunit and force ladder\n"
            "cw_vref vref 0 20f\n"
            "x_pump_in ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            "x_vtoi_in ib_vtoi ib_vtoi 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            "* Ring, buffers and V-to-I stand as one NMOS sink mirrored from the bench's reference current.\n"
            f"i_load 0 load_gate {reference_current}\n"
            "x_load_reference load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 "
            "ad=2.9 as=2.9 pd=22.9 ps=22.9\n"
            "v_load vreg load_drain 0\n"
            f"x_load load_drain load_gate 0 0 sky130_fd_pr__nfet_01v8 W={20 * MIRROR} L=1 nf={2 * MIRROR} "
            f"ad={2.9 * MIRROR:g} as={2.9 * MIRROR:g} pd={22.9 * MIRROR:g} ps={22.9 * MIRROR:g}\n"
            "cw_vreg vreg 0 2p\n"
            + decks.control("en", "{vdd}") + decks.control("bypass", 0))


def step_times():
    return [LEAD + index * DWELL for index in range(1, len(LEVELS))]


def step_stimulus():
    points = [f"0 {LEVELS[0] / MIRROR:.6e}"]
    for when, before, after in zip(step_times(), LEVELS, LEVELS[1:]):
        points += [f"{when:.6e} {before / MIRROR:.6e}", f"{when + EDGE:.6e} {after / MIRROR:.6e}"]
    return f"pwl({' '.join(points)})"


def step_run(corner):
    """VREG and the sink's current through the ring-start and band-change steps."""
    name = "regulator_step"
    folder = corner["folder"] / name
    stop = LEAD + len(LEVELS) * DWELL
    body = ("* SOURCES\n" + decks.supplies() + load_lines(step_stimulus())
            + f".option {STEP_OPTIONS}\n"
            + spice.transient(name, ["v(vreg)", "i(v_load)"], MAX_STEP / 2, stop, MAX_STEP))
    log = spice.run(spice.deck("regulator load steps", body, corner["header"], corner["netlist"]), folder, name)
    time, waves = spice.read_wrdata(folder / f"{name}.txt", ["vreg", "load"])
    return time, waves["vreg"], waves["load"], spice.timepoints(log)


def recovery_figures(time, vreg, load):
    """Settling time after each step, after checking that each level was drawn and VREG regulates."""
    starts = [0.0] + step_times()
    stops = step_times() + [LEAD + len(LEVELS) * DWELL]
    times = []
    for level, start, stop in zip(LEVELS, starts, stops):
        drawn = measure.mean(time, load, stop - FINAL_WINDOW, stop)
        if abs(drawn / level - 1) > LOAD_ERROR:
            raise measure.MeasurementError(f"the sink drew {drawn * 1e3:.3f} mA against {level * 1e3:.3f} mA")
        held = measure.mean(time, vreg, stop - FINAL_WINDOW, stop)
        if not VREG_RANGE[0] <= held <= VREG_RANGE[1]:
            raise measure.MeasurementError(f"VREG is {held:.4f} V at {level * 1e3:.2f} mA")
        if start > 0:
            times.append(settling_time(time, vreg, start, stop))
    return times


def vreg_recovery_ns(corner):
    """Worst time for VREG to stay within 1 mV of its final value after the ring starts or changes band."""
    time, vreg, load, points = step_run(corner)
    times = recovery_figures(time, vreg, load)
    print(f"regulator: recovery {', '.join(f'{value * 1e9:.0f}' for value in times)} ns after the steps "
          f"{', '.join(f'{level * 1e3:g}' for level in LEVELS)} mA, {points} time points", file=sys.stderr)
    return 1e9 * max(times)


def ldo_psr_10mhz_db(corner):
    """VREG over VDD at 10 MHz, with the regulator carrying the ring's current."""
    name = "regulator_psr"
    folder = corner["folder"] / name
    body = ("* SOURCES\nv_vdd vdd 0 dc {vdd} ac 1\n" + load_lines(f"{PSR_LOAD / MIRROR:.6e}")
            + ".control\nop\nlet vreg_op = v(vreg)\nlet load_op = i(v_load)\nprint vreg_op load_op\n"
            + "ac dec 20 1meg 100meg\nlet magnitude = mag(v(vreg))\nset wr_singlescale\n"
            + f"wrdata {name}.txt magnitude\nquit\n.endc\n")
    log = spice.run(spice.deck("regulator supply rejection", body, corner["header"], corner["netlist"]), folder, name)
    vreg, load = spice.value(log, "vreg_op"), spice.value(log, "load_op")
    if not VREG_RANGE[0] <= vreg <= VREG_RANGE[1] or abs(load / PSR_LOAD - 1) > LOAD_ERROR:
        raise measure.MeasurementError(f"the regulator is not regulating: VREG {vreg:.4f} V at {load * 1e3:.3f} mA")
    frequency, columns = spice.read_wrdata(folder / f"{name}.txt", ["magnitude"])
    return level_at(frequency, columns["magnitude"], PSR_FREQUENCY)
