"""The ring's frequency sensitivity to VREG at a fixed band and control voltage, VREG moved through the regulator."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jorvel import decks, measure, spice  # noqa: E402

OPTIONS = "method=trap reltol=1e-3"
SETTLE = 100e-9  # ring start until the first level
DWELL = 60e-9  # each level of the reference stimulus
SKIP = 25e-9  # regulator response after each level change
# The regulator follows its reference slowly at ss_hot, where steps of 4 mV moved VREG only 1.9 mV across the
# three levels (loop bench, schematic), so the steps are doubled.
OFFSETS = (0.0, 8e-3, -8e-3)  # in series with the regulator's reference
EDGE = 1e-9
LEAST_SWING = 2e-3  # VREG must move at least this much between levels, or the stimulus did not reach it
LINEARITY = 0.1  # largest departure of a level from the fitted line, as a share of the frequency's span


def stimulus():
    corners = [(0.0, OFFSETS[0])]
    for index in range(1, len(OFFSETS)):
        when = SETTLE + index * DWELL
        corners += [(when, OFFSETS[index - 1]), (when + EDGE, OFFSETS[index])]
    return corners


def windows():
    return [(SETTLE + index * DWELL + SKIP, SETTLE + (index + 1) * DWELL) for index in range(len(OFFSETS))]


def levels(time, vreg, differential, spans):
    """Ring frequency and mean VREG over whole ring cycles inside each window."""
    edges = np.sort(np.concatenate([measure.crossings(time, differential, 0.0, "rise"),
                                    measure.crossings(time, differential, 0.0, "fall")]))
    frequencies, supplies = [], []
    for start, stop in spans:
        inside = edges[(edges >= start) & (edges <= stop)]
        count = (inside.size - 1) // 2 * 2
        if count < 20:
            raise measure.MeasurementError(f"only {inside.size} ring edges between {start:.3g} and {stop:.3g} s")
        first, last = inside[0], inside[count]
        frequencies.append(count / 2 / (last - first))
        supplies.append(measure.mean(time, vreg, first, last))
    return np.array(frequencies), np.array(supplies)


def sensitivity_of(supplies, frequencies):
    """Fractional frequency change for each volt, from the levels, once VREG has moved enough and the levels
    fall on one line."""
    supplies = np.asarray(supplies, dtype=float)
    logs = np.log(np.asarray(frequencies, dtype=float))
    if np.ptp(supplies) < LEAST_SWING:
        raise measure.MeasurementError(f"VREG moved only {np.ptp(supplies) * 1e3:.2f} mV with the reference stimulus")
    sensitivity = measure.fractional_slope(supplies, frequencies)
    fitted = np.polyval(np.polyfit(supplies, logs, 1), supplies)
    if np.max(np.abs(logs - fitted)) > LINEARITY * np.ptp(logs):
        raise measure.MeasurementError("the ring's frequency does not follow VREG along one line")
    return sensitivity


def supply_run(corner, band, vctl):
    """One transient with the reference stimulus: the sensitivity, the levels behind it and the run's points."""
    name = f"supply_b{band}_v{int(round(vctl * 1000))}"
    folder = corner["folder"] / name
    stop = SETTLE + len(OFFSETS) * DWELL
    body = decks.oscillator(band, vctl, OPTIONS, stimulus())
    # The lock run's step, since the ring's frequency depends on it
    step = decks.lock_step(corner["process"])
    body += spice.transient(name, ["v(vreg)", "v(ph0)", "v(ph8)"], step, stop)
    log = spice.run(spice.deck(f"supply sensitivity at band {band}, vctl {vctl} V", body, corner["header"],
                               corner["netlist"]), folder, name)
    time, waves = spice.read_wrdata(folder / f"{name}.txt", ["vreg", "ph0", "ph8"])
    frequencies, supplies = levels(time, waves["vreg"], waves["ph0"] - waves["ph8"], windows())
    sensitivity = sensitivity_of(supplies, frequencies)
    np.savetxt(folder / "levels.txt", np.column_stack([supplies, frequencies]), header="vreg_v frequency_hz")
    return {"per_v": sensitivity, "vreg_v": supplies, "frequency_hz": frequencies,
            "points": spice.timepoints(log)}


def supply_sensitivity(corner, band, vctl):
    """Fractional change of the ring's frequency for each volt of VREG."""
    return supply_run(corner, band, vctl)["per_v"]


def main():
    corner = spice.corner()
    band, vctl = int(sys.argv[1]), float(sys.argv[2])
    result = supply_run(corner, band, vctl)
    for supply, frequency in zip(result["vreg_v"], result["frequency_hz"]):
        print(f"VREG {supply:.5f} V: {frequency / 1e6:.3f} MHz", file=sys.stderr)
    print(f"ring_supply_sensitivity_pct_per_mv = {result['per_v'] / 10:.4f}")
    print(f"supply_run_points = {result['points']}")


if __name__ == "__main__":
    main()
