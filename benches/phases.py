import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jorvel import decks, model, phases, spice  # noqa: E402

TARGET_HZ = 600e6
TOLERANCE = 0.01
DIVIDE_RATIO = 12
OPTIONS = "method=trap reltol=1e-4"
STEP = 10e-12  # 10 and 33 ps steps gave crossings within 0.1 ps of each other (tt, schematic)
CONTROL_WINDOW = (0.6, 1.1)  # V, where a band is kept rather than changed
RUNS = 4
PHASE_NAMES = [f"ph{index}" for index in range(phases.PHASES)]
RING_NAMES = [f"r{index}" for index in range(phases.PHASES)]  # buffer k takes ring node r{k} to ph{k}

# RUN LENGTH
# The spacing reads steady from about fifteen cycles after the start's release, but VREG dips and recovers over
# some 300 ns and moves the frequency by 1.5 % (tt, schematic). Every run therefore stops at the same cycle and is
# read over the same window, where the search has set the frequency.
SETTLE_CYCLES = 15
MEASURED_CYCLES = 10


def oscillator_run(corner, number, band, vctl):
    """Rising edges of the sixteen phases and of the sixteen ring nodes over the window."""
    name = f"run_{number}"
    folder = corner["folder"] / name
    start = decks.START_RELEASE + SETTLE_CYCLES / TARGET_HZ
    stop = start + (MEASURED_CYCLES + 1) / TARGET_HZ
    vectors = [f"v({phase})" for phase in PHASE_NAMES + RING_NAMES]
    body = decks.oscillator(band, vctl, OPTIONS) + spice.transient(name, vectors, STEP, stop, STEP)
    log = spice.run(spice.deck(f"phases run {number}", body, corner["header"], corner["netlist"]), folder, name)
    time, waves = spice.read_wrdata(folder / f"{name}.txt", vectors)
    edges = phases.rising_edges(time, {phase: waves[f"v({phase})"] for phase in PHASE_NAMES}, start, MEASURED_CYCLES - 4)
    ring = phases.rising_edges(time, {node: waves[f"v({node})"] for node in RING_NAMES}, start, MEASURED_CYCLES - 4)
    seconds = spice.cpu_seconds(folder, name)
    print(f"{name}: band {band}, vctl {vctl:.5f} V, {spice.timepoints(log)} points, {seconds:.1f} CPU s",
          file=sys.stderr)
    return edges, ring


def next_setting(fit, band, vctl, measured):
    """Band and vctl for the target, taking the run's ratio to the fit as a scale on every band. The band is kept
    while its vctl stays in the control window, else the band nearest the middle tap is taken."""
    wanted = TARGET_HZ * fit.frequency(band, vctl) / measured
    choices = {}
    for code in range(model.BANDS):
        try:
            choices[code] = fit.control_for(code, wanted)
        except model.LockPointError:
            continue
    if not choices:
        raise spice.SimulationError(f"no band of the fit reaches {wanted / 1e6:.1f} MHz")
    if band in choices and CONTROL_WINDOW[0] <= choices[band] <= CONTROL_WINDOW[1]:
        return band, choices[band]
    code = min(choices, key=lambda code: abs(choices[code] - fit.taps["mid"]))
    return code, choices[code]


def search(corner, fit):
    """Band, vctl, run count and the last run's edges of phases and ring nodes, with the ring at the target within
    the tolerance. The first guess is the band that calibration picks, at the fit's vctl for the target."""
    band = model.calibrate(fit, DIVIDE_RATIO).band
    vctl = fit.control_for(band, TARGET_HZ)

    # A run within the tolerance is itself the spacing run.
    frequency = None
    for number in range(RUNS):
        edges, ring = oscillator_run(corner, number, band, vctl)
        frequency = 1 / phases.period(edges)
        print(f"run {number}: {frequency / 1e6:.2f} MHz", file=sys.stderr)
        if abs(frequency / TARGET_HZ - 1) <= TOLERANCE:
            return band, vctl, number + 1, edges, ring
        band, vctl = next_setting(fit, band, vctl, frequency)
    raise spice.SimulationError(f"{RUNS} runs left the ring at {frequency / 1e6:.2f} MHz")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.parse_args(argv)
    # The loop bench's chain of runs is the longest of a sign-off, so these runs give way to it
    os.nice(10)
    corner = spice.corner()
    fit = model.read_fit(ROOT / "tests" / "cases" / f"fit_blocks_{corner['name']}.json")

    band, vctl, runs, edges, ring = search(corner, fit)

    # SPACING
    result = phases.spacing(edges)
    print(f"ring order: {' '.join(result.order)}", file=sys.stderr)
    for index, name in enumerate(result.order):
        following = result.order[(index + 1) % phases.PHASES]
        print(f"{name} to {following}: {1e12 * result.gaps[index]:.2f} ps, {1e12 * result.errors[index]:+.3f} ps",
              file=sys.stderr)
    print(f"worst pair {' to '.join(result.worst_pair)}, {result.cycles} cycles", file=sys.stderr)

    # WHERE THE SPACING GOES
    # The ring nodes' own spacing, and each buffer's delay from its ring node's mid-swing to its phase's
    nodes = phases.spacing(ring, first=RING_NAMES[0])
    print(f"ring nodes: worst pair {' to '.join(nodes.worst_pair)}, {1e12 * nodes.worst:.2f} ps", file=sys.stderr)
    delay = phases.delays(ring, edges, zip(RING_NAMES, PHASE_NAMES))
    for name in PHASE_NAMES:
        print(f"buffer to {name}: {1e12 * delay[name]:.2f} ps", file=sys.stderr)

    print(f"band = {band}")
    print(f"vctl_v = {vctl:.5f}")
    print(f"runs = {runs}")
    print(f"frequency_mhz = {1e-6 / result.period:.3f}")
    print(f"spacing_error_max_ps = {1e12 * result.worst:.4f}")
    print(f"ring_spacing_error_max_ps = {1e12 * nodes.worst:.4f}")
    print(f"buffer_delay_spread_ps = {1e12 * (max(delay.values()) - min(delay.values())):.4f}")
    print(f"buffer_delay_sigma_ps = {1e12 * phases.delay_sigma(delay):.4f}")
    print(f"buffer_delay_min_ps = {1e12 * min(delay.values()):.3f}")
    print(f"buffer_delay_max_ps = {1e12 * max(delay.values()):.3f}")
    print(f"cpu_s = {spice.bench_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
