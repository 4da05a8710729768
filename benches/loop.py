"""The whole PLL on transistors at N = 12, locking from a preset band and control voltage with a phase error."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jorvel import decks, loop, measure, spice  # noqa: E402

DIVIDE = 12
TARGET_HZ = DIVIDE * decks.REFERENCE_HZ
PERIOD = 1 / decks.REFERENCE_HZ
PHASE_ERROR = 2.1e-9  # the reference leads the feedback by this much when the pump is enabled; at least 2 ns
CLOSE = 60e-9  # loop closed (detector released), after the regulator has taken the ring's start
SETTLE_RUN = 2.0e-6  # closed-loop time simulated after CLOSE
LAST_CYCLES = 10
PROBE = 200e-9
STEP = 33e-12  # about 50 points a ring cycle at 600 MHz
OPTIONS = "method=trap reltol=1e-3"

# LOOP DESIGN
CROSSOVER_HZ = 1.2e6
FILTER_NODE = "vc1"  # the filter's node between R and C1

# CPU BUDGET
# The form of the run is chosen by time points, never by seconds. Lock runs of this netlist on the 8-core
# machine cost about 15 ms a point at tt and ss_hot and about 40 ms at ff_cold; the budget takes 24 ms,
# which puts 30 minutes on one thread at 75,000 points.
SECONDS_PER_POINT = 0.024
POINT_BUDGET = int(30 * 60 / SECONDS_PER_POINT)


# Where each printed figure comes from, all on transistors at the bench's corner
RUNS = [
    ("preset_band, preset_vctl_v, kvco_mhz_per_v", "oscillator runs of the whole PLL with the pump off (osc_*)"),
    ("trim_code, pump_up_ua, pump_dn_ua", "operating points of bias and pump (pump_*)"),
    ("probe_points_per_ns, projected_points, projected_minutes", "the 200 ns probe run with the pump off (probe)"),
    ("initial_error_ps, cycle_slips, lock_error_ps, static_phase_error_calibrated_ps, feedback_lag_ps, settling_ns, "
     "power_mw, vctl_final_v",
     "one closed-loop transient of the whole PLL (lock)"),
    ("ldo_dropout_mv", "a DC sweep of bias and regulator at 3 mA (dropout)"),
]


def run(corner, name, body, vectors, stop):
    folder = corner["folder"] / name
    body += (f".control\nset wr_singlescale\ntran {STEP:.3e} {stop:.4e}\n"
             f"wrdata {name}.txt {' '.join(vectors)}\nrusage all\nquit\n.endc\n")
    log = spice.run(spice.deck(name, body, corner["header"], corner["netlist"]), folder, name)
    time, waves = spice.read_wrdata(folder / f"{name}.txt", list(vectors))
    return time, waves, log, folder


def oscillator_frequency(corner, band, vctl):
    """Ring frequency at one band and control voltage, on the whole PLL with its pump off."""
    name = f"osc_b{band}_v{int(round(vctl * 1000))}"
    time, waves, _, _ = run(corner, name, decks.tuning_at(band, vctl, OPTIONS), ["v(ph0)", "v(ph8)"], 40e-9)
    return measure.frequency(time, waves["v(ph0)"] - waves["v(ph8)"], 0.0, 15e-9, 40e-9)


def find_band(corner, vctl):
    """Binary search for the highest band at or below the target at mid control, then the nearer of it and the next."""
    low, high = 0, 31
    cache = {}

    def frequency(band):
        if band not in cache:
            cache[band] = oscillator_frequency(corner, band, vctl)
        return cache[band]

    while low < high:
        middle = (low + high + 1) // 2
        if frequency(middle) <= TARGET_HZ:
            low = middle
        else:
            high = middle - 1
    candidates = [band for band in (low, low + 1) if band <= 31]
    band = min(candidates, key=lambda code: abs(frequency(code) - TARGET_HZ))
    return band, cache


def find_control(corner, band):
    """Control voltage for the target at one band: the secant of 0.6 and 1.1 V, then one refinement."""
    f_low, f_high = oscillator_frequency(corner, band, 0.6), oscillator_frequency(corner, band, 1.1)
    kvco = (f_high - f_low) / 0.5
    if kvco >= 0:
        raise spice.SimulationError(f"band {band}: the oscillator's gain is {kvco:.3g} Hz/V, not negative")
    vctl = 0.6 + (TARGET_HZ - f_low) / kvco
    if not 0.6 <= vctl <= 1.1:
        raise spice.SimulationError(f"band {band} does not reach {TARGET_HZ / 1e6:.0f} MHz inside 0.6 to 1.1 V")
    f_first = oscillator_frequency(corner, band, vctl)
    local = (f_first - f_low) / (vctl - 0.6) if abs(vctl - 0.6) > 0.05 else kvco
    vctl = min(max(vctl + (TARGET_HZ - f_first) / local, 0.6), 1.1)
    return vctl, kvco, f_low, f_high


def pump_current(corner, trim, vctl):
    """Up and down currents at one trim code, into a held control node."""
    currents = {}
    for side in ("up", "dn"):
        name = f"pump_{side}_t{trim}"
        folder = corner["folder"] / name
        up, dn = ("{vdd}", 0) if side == "up" else (0, "{vdd}")
        body = ("* SOURCES\n" + decks.supplies() + decks.control("en", "{vdd}") + decks.control("bypass", 0)
                + decks.control("pump_en", "{vdd}") + decks.control("up", up) + decks.control("dn", dn)
                + "".join(decks.control(f"trim{index}", f"{{vdd*{bit}}}") for index, bit in enumerate(decks.bits(trim, 5)))
                + f"v_vctl vctl 0 {vctl:.4f}\n"
                + "* DEVICES UNDER TEST\nxbias vdd 0 en bypass vref vref_ldo ib_ldo ib_pump ib_vtoi bias\n"
                + "xpump vdd 0 pump_en up dn trim0 trim1 trim2 trim3 trim4 vref ib_pump vctl pump\n"
                + "* LOADS\nr_ldo ib_ldo 0 100k\nr_vtoi ib_vtoi 0 100k\nc_ldo vref_ldo 0 1p\n"
                + ".control\nop\nlet pump_current = i(v_vctl)\nprint pump_current\nquit\n.endc\n")
        log = spice.run(spice.deck(name, body, corner["header"], corner["netlist"]), folder, name)
        currents[side] = spice.value(log, "pump_current")
    # Current into the holding source's positive pin: what up delivers reads positive, what dn draws negative.
    return currents["up"], -currents["dn"]


def dropout(corner):
    """Least VDD - VREG at which VREG is still within 1 % of its value at nominal supply, at 3 mA."""
    name = "dropout"
    folder = corner["folder"] / name
    body = ("* SOURCES\nv_vdd vdd 0 {vdd}\n" + decks.control("en", "{vdd}") + decks.control("bypass", 0)
            + "* DEVICES UNDER TEST\nxbias vdd 0 en bypass vref vref_ldo ib_ldo ib_pump ib_vtoi bias\n"
            + "xldo vdd 0 en vref_ldo ib_ldo vreg ldo\n"
            + "* LOADS\nr_load vreg 0 450 $ 3 mA at 1.35 V\nr_pump ib_pump 0 100k\nr_vtoi ib_vtoi 0 100k\n"
            + ".control\nset wr_singlescale\ndc v_vdd 1.0 1.95 0.005\nwrdata dropout.txt v(vreg)\nquit\n.endc\n")
    spice.run(spice.deck(name, body, corner["header"], corner["netlist"]), folder, name)
    supply, waves = spice.read_wrdata(folder / "dropout.txt", ["vreg"])
    regulated = np.interp(1.8, supply, waves["vreg"])
    good = supply[waves["vreg"] >= 0.99 * regulated]
    if good.size == 0:
        raise spice.SimulationError("VREG never comes within 1 % of its regulated value")
    lowest = good.min()
    return lowest - np.interp(lowest, supply, waves["vreg"])


def main():
    corner = spice.corner()

    # BAND AND CONTROL VOLTAGE FOR 600 MHZ
    band, searched = find_band(corner, 0.85)
    vctl, kvco, f_low, f_high = find_control(corner, band)
    print(f"preset_band = {band}")
    print(f"preset_vctl_v = {vctl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")

    # PUMP CURRENT FROM THE GAIN CALIBRATION'S RULE
    unit_up, unit_dn = pump_current(corner, 0, vctl)
    unit = 0.5 * (unit_up + unit_dn) / 8
    wanted = loop.pump_current_for_crossover(CROSSOVER_HZ, kvco, DIVIDE, loop.FILTER_R, loop.FILTER_C1, loop.FILTER_C2)
    trim = int(min(max(round(wanted / unit - 8), 0), 31))
    up, dn = pump_current(corner, trim, vctl)
    print(f"trim_code = {trim}")
    print(f"pump_up_ua = {up * 1e6:.3f}")
    print(f"pump_dn_ua = {dn * 1e6:.3f}")

    # STEP RATE AND FEEDBACK EDGES, PUMP OFF
    probe_body = decks.closed_loop(DIVIDE, band, trim, vctl, None, OPTIONS, FILTER_NODE, close=None)
    time, waves, log, folder = run(corner, "probe", probe_body, ["v(xpll.fb)"], PROBE)
    points_per_ns = spice.timepoints(log) / (PROBE * 1e9)
    seconds_per_point = spice.cpu_seconds(folder, "probe") / spice.timepoints(log)
    stop = CLOSE + SETTLE_RUN
    projected_points = points_per_ns * stop * 1e9
    print(f"probe_points_per_ns = {points_per_ns:.1f}")
    print(f"projected_points = {projected_points:.0f}")
    print(f"projected_minutes = {projected_points * seconds_per_point / 60:.1f}")
    if projected_points > POINT_BUDGET:
        raise spice.SimulationError(f"the lock run needs {projected_points:.0f} time points, over the budget of "
                                    f"{POINT_BUDGET}; the two-run form is needed and is not built")

    feedback = measure.crossings(time, waves["v(xpll.fb)"], 0.5 * corner["vdd"], "rise")
    after = feedback[feedback > CLOSE + PHASE_ERROR + 2e-9]
    if after.size == 0:
        raise spice.SimulationError("the divider gives no feedback edge in the probe run")
    # The source starts its edge at its delay, and the edge crosses mid-rail half a rise time later.
    first_reference = after[0] - PHASE_ERROR - decks.REFERENCE_EDGE / 2
    first_reference -= math.floor((first_reference - 2e-9) / PERIOD) * PERIOD

    # CLOSED LOOP
    vectors = ["v(ref)", "v(xpll.fb)", "v(vctl)", "i(v_vdd)", "v(xpll.up)", "v(xpll.dn)", "v(vreg)"]
    body = decks.closed_loop(DIVIDE, band, trim, vctl, first_reference, OPTIONS, FILTER_NODE, close=CLOSE)
    time, waves, log, folder = run(corner, "lock", body, vectors, stop)
    print(f"lock_run_points = {spice.timepoints(log)}")
    print(f"lock_run_cpu_minutes = {spice.cpu_seconds(folder, 'lock') / 60:.1f}")

    threshold = 0.5 * corner["vdd"]
    reference = measure.crossings(time, waves["v(ref)"], threshold, "rise")
    reference = reference[reference > CLOSE]
    feedback = measure.crossings(time, waves["v(xpll.fb)"], threshold, "rise")
    errors = measure.phase_errors(reference, feedback, strict=False)
    np.savetxt(folder / "phase_error.txt", np.column_stack([reference, errors]), header="reference_edge_s error_s")
    slips = int(np.count_nonzero(np.isnan(errors)))

    # The figures judge the last ten cycles, where every reference edge must have its feedback edge.
    last = measure.phase_errors(reference[-LAST_CYCLES - 1:], feedback)
    lock_error = measure.peak_abs(last, LAST_CYCLES)
    static = float(np.mean(last[-LAST_CYCLES:]))
    window = (reference[-LAST_CYCLES - 1], reference[-1])
    power = measure.mean_power(time, -waves["i(v_vdd)"], corner["vdd"], *window)
    outside = np.nonzero(~(np.abs(errors) <= 150e-12))[0]
    settled = not outside.size or outside[-1] + 1 < reference.size
    settled_at = reference[outside[-1] + 1] - CLOSE if outside.size and settled else 0.0

    if not np.isfinite(errors[0]):
        raise spice.SimulationError("the first reference edge after the loop closed has no feedback edge near it")
    if abs(errors[0]) < 2e-9:
        raise spice.SimulationError(f"the loop closed with {errors[0] * 1e12:.0f} ps of phase error, less than 2 ns")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"cycle_slips = {slips}")
    print(f"lock_error_ps = {lock_error * 1e12:.2f}")
    print(f"static_phase_error_calibrated_ps = {abs(static) * 1e12:.2f}")
    print(f"feedback_lag_ps = {static * 1e12:.2f}")
    if settled:
        print(f"settling_ns = {settled_at * 1e9:.1f}")
    else:
        print("the phase error is still above 150 ps at the end of the run", file=sys.stderr)
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vctl_final_v = {np.mean(waves['v(vctl)'][time > window[0]]):.4f}")

    # REGULATOR DROPOUT
    print(f"ldo_dropout_mv = {dropout(corner) * 1e3:.1f}")
    for figures, source in RUNS:
        print(f"{figures}: {source}", file=sys.stderr)


if __name__ == "__main__":
    main()
