import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jorvel import decks, measure, model, ripple, spice  # noqa: E402

OPTIONS = "method=trap reltol=1e-3"
TARGET_HZ = 600e6
DIVIDE = 12
TOLERANCE = 0.01  # of the target, in the ripple run
SEARCH_TOLERANCE = 0.004  # tighter, so that the ripple run lands inside TOLERANCE

# SUPPLY PATH
# One bond wire and the package trace. The IP puts no decoupling on VDD, so at 10 MHz nearly all of the ripple
# reaches the die's VDD and the pass device. The regulator's 3 mA drops 1.5 mV across the resistance.
PACKAGE_RESISTANCE = 0.5
BOND_INDUCTANCE = 1e-9
RIPPLE_HZ = 10e6
RIPPLE_AMPLITUDE = 10e-3  # 20 mV peak-to-peak

# SEARCH RUNS
# VREG dips about 20 mV when the ring starts and takes some 250 ns to recover (ripple bench at tt, schematic), too
# long for a search run. Each short run therefore reads the ring at its end and moves the frequency along the fit's
# supply sensitivity to the VREG of the operating point, with the ring held. That VREG was 0.5 mV above the settled
# one at tt (ripple bench, schematic).
SEARCH_RUNS = 3
SEARCH_STOP = 100e-9
SEARCH_WINDOW = 30e-9  # the end of each search run

# RIPPLE RUN
# At 250 ns VREG was still 0.4 mV high at ff_cold and the first ripple period read 0.03 % fast (ripple bench,
# schematic), so the ripple starts later.
RIPPLE_START = 350e-9
RIPPLE_PERIODS = 5
TAIL = 3e-9  # the last cycle's middle must lie past the last whole period


def supply():
    # Hold the die's VDD near the supply while the operating point is found. Behind the package alone, gmin and
    # source stepping failed at ff_cold and the transient operating point that followed did not finish (ripple
    # bench at ff_cold, schematic).
    return (f"v_vdd vdd_package 0 dc {{vdd}} sin({{vdd}} {RIPPLE_AMPLITUDE:g} {RIPPLE_HZ:g} {RIPPLE_START:.4e})\n"
            f"r_package vdd_package vdd_bond {PACKAGE_RESISTANCE:g}\n"
            f"l_bond vdd_bond vdd {BOND_INDUCTANCE:g}\n"
            ".nodeset v(vdd)={vdd} v(vdd_bond)={vdd}\n")


def deck_body(band, vctl):
    """Regulator, V-to-I, ring and buffers with their loads, vctl held from a bench source, fed through the
    package."""
    return ("* SOURCES\n" + supply() + decks.start_pulse() + decks.ring_controls(band)
            + decks.control("vctl", f"{vctl:.5f}")
            + "* DEVICES UNDER TEST\n" + decks.ring_path()
            + "* LOADS\n" + decks.ring_loads()
            + f".option {OPTIONS}\n")


def simulate(corner, name, band, vctl, stop):
    folder = corner["folder"] / name
    vectors = ["v(ph0)", "v(ph8)", "v(vreg)", "v(vdd)"]
    # The lock run's step, as in the tuning runs behind the fit
    body = deck_body(band, vctl) + spice.transient(name, vectors, decks.lock_step(corner["process"]), stop)
    log = spice.run(spice.deck(f"ring under supply ripple, band {band}, vctl {vctl:.4f} V", body, corner["header"],
                               corner["netlist"]), folder, name)
    time, waves = spice.read_wrdata(folder / f"{name}.txt", ["ph0", "ph8", "vreg", "vdd"])
    return time, waves, spice.timepoints(log), spice.cpu_seconds(folder, name)


def settled_estimate(fit, frequency, vreg, settled):
    """The ring's frequency moved from the VREG it ran at to the settled VREG."""
    if fit.supply_sensitivity_per_v is None:
        raise model.FitError("the fit holds no supply sensitivity")
    return frequency * math.exp(fit.supply_sensitivity_per_v * (settled - vreg))


def next_point(fit, band, frequency, vctl):
    """Band and vctl for the target, with the fitted curves scaled by what the last run measured."""
    scale = frequency / fit.frequency(band, vctl)
    for candidate in sorted(range(model.BANDS), key=lambda other: abs(other - band)):
        try:
            return candidate, fit.control_for(candidate, TARGET_HZ / scale)
        except model.LockPointError:
            continue
    raise model.LockPointError(f"no band reaches {TARGET_HZ / 1e6:.0f} MHz at this corner")


def search(corner, fit):
    """A counted number of short runs from the lock point that the model picks."""
    band = model.lock_point(fit, DIVIDE).calibration.band
    vctl = fit.control_for(band, TARGET_HZ)
    for number in range(SEARCH_RUNS):
        time, waves, points, seconds = simulate(corner, f"search_{number}", band, vctl, SEARCH_STOP)
        begin, end = time[-1] - SEARCH_WINDOW, time[-1]
        frequency = measure.frequency(time, waves["ph0"] - waves["ph8"], 0.0, begin, end, edge="both")
        vreg = measure.mean(time, waves["vreg"], begin, end)
        estimate = settled_estimate(fit, frequency, vreg, waves["vreg"][0])
        print(f"search run {number}: band {band}, vctl {vctl:.4f} V, {frequency / 1e6:.2f} MHz at VREG {vreg:.4f} V, "
              f"{estimate / 1e6:.2f} MHz settled, {points} points, {seconds:.0f} s", file=sys.stderr)
        if abs(estimate / TARGET_HZ - 1) < SEARCH_TOLERANCE:
            return band, vctl, number + 1
        band, vctl = next_point(fit, band, estimate, vctl)
    raise measure.MeasurementError(f"{SEARCH_RUNS} search runs did not find {TARGET_HZ / 1e6:.0f} MHz")


def main():
    # The loop bench's chain of runs is the longest of a sign-off, so these runs give way to it
    os.nice(10)
    corner = spice.corner()
    fit = model.read_fit(ROOT / "tests" / "cases" / f"fit_blocks_{corner['name']}.json")

    band, vctl, runs = search(corner, fit)

    stop = RIPPLE_START + RIPPLE_PERIODS / RIPPLE_HZ + TAIL
    time, waves, points, seconds = simulate(corner, "ripple", band, vctl, stop)
    crossings = ripple.edges(time, waves["ph0"] - waves["ph8"])
    middles, frequencies = ripple.cycle_frequencies(crossings)
    ring = ripple.fit_ripple(middles, frequencies, RIPPLE_HZ, RIPPLE_START)
    # VREG and VDD are read as means over each ring cycle, which removes the ring's own switching ripple.
    _, vreg = ripple.cycle_means(time, waves["vreg"], crossings)
    _, vdd = ripple.cycle_means(time, waves["vdd"], crossings)
    np.savetxt(corner["folder"] / "ripple" / "cycles.txt", np.column_stack([middles, frequencies, vreg, vdd]),
               header="middle_s frequency_hz vreg_v vdd_v")
    regulated = ripple.fit_ripple(middles, vreg, RIPPLE_HZ, RIPPLE_START)
    die = ripple.fit_ripple(middles, vdd, RIPPLE_HZ, RIPPLE_START)
    if abs(ring.mean / TARGET_HZ - 1) > TOLERANCE:
        raise measure.MeasurementError(f"the ring ran at {ring.mean / 1e6:.2f} MHz under ripple, not within "
                                       f"{100 * TOLERANCE:g} % of {TARGET_HZ / 1e6:.0f} MHz")
    shift, scatter = ripple.shift_pct(ring)

    print(f"ripple run: band {band}, vctl {vctl:.4f} V, {ring.periods} ripple periods, {ring.samples} cycles, "
          f"{points} points, {seconds:.0f} s", file=sys.stderr)
    print(f"freq_shift_pct = {shift:.5f}")
    print(f"freq_scatter_pct = {scatter:.5f}")
    print(f"frequency_mhz = {ring.mean / 1e6:.3f}")
    print(f"vreg_ripple_mv = {1e3 * regulated.peak_to_peak:.4f}")
    print(f"vdd_ripple_mv = {1e3 * die.peak_to_peak:.3f}")
    print(f"vreg_mean_v = {regulated.mean:.5f}")
    print(f"band = {band}")
    print(f"vctl_v = {vctl:.5f}")
    print(f"search_runs = {runs}")
    print(f"ripple_run_points = {points}")
    print(f"cpu_s = {spice.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
