import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jorvel import decks, measure, model, spice  # noqa: E402

COLD = -40.0
HOT = 125.0
DRIFT_TEMPERATURES = (COLD, 27.0, HOT)
TARGET_RATIO = 12
WORKERS = 2

# The band sweep reads each band before VREG has settled, so its slots are moved to the settled VREG along the
# ring's supply sensitivity, as the blocks bench does. These are the values at the corner's own temperature
# (blocks bench at tt, ss_hot and ff_cold, schematic). At -40 C the ring is a third more sensitive (drift run, band
# 10, tt, schematic), which can leave a slot up to about 2 % off, so the chosen band can differ from the logic's
# only where two bands nearly tie.
SWEEP_SENSITIVITY = {"tt": 1.53, "ss": 1.26, "ff": 1.61}  # per V


# TEMPERATURE OF A RUN
def header_at(text, temperature):
    """The corner's header with its .temp line set to temperature."""
    changed, found = re.subn(r"^\.temp\s+\S+[ \t]*$", f".temp {temperature:g}", text, flags=re.M | re.I)
    if found != 1:
        raise spice.SimulationError(f"the corner's header holds {found} .temp lines, one expected")
    return changed


def label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def at_temperature(corner, temperature, name):
    """A copy of the corner whose runs go to their own folder at another temperature."""
    folder = corner["folder"] / f"{name}_{label(temperature)}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_at(corner["header"].read_text(), temperature))
    return dict(corner, temp=temperature, header=header, folder=folder)


# MEASUREMENTS
def taps_of(vref):
    return {"lo": model.TAP_LO * vref, "mid": model.TAP_MID * vref, "hi": model.TAP_HI * vref}


class MidTap:
    """Band frequencies read at the mid tap, with band 31 also at the lo tap and band 0 at the hi tap, in the form
    that model.band_search reads. The logic counts those two once more before it declares a miss."""

    def __init__(self, frequencies, vref, reference_hz=model.REFERENCE_HZ, top_lo=None, bottom_hi=None):
        frequencies = np.asarray(frequencies, dtype=float)
        if frequencies.shape != (model.BANDS,) or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
            raise measure.MeasurementError(f"the sweep must give {model.BANDS} positive frequencies")
        if not math.isfinite(vref) or vref <= 0:
            raise measure.MeasurementError(f"vref must be a positive voltage, not {vref!r}")
        for name, value in (("band 31 at the lo tap", top_lo), ("band 0 at the hi tap", bottom_hi)):
            if value is not None and (not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0):
                raise measure.MeasurementError(f"{name} must be a positive frequency, not {value!r}")
        self.frequencies = frequencies
        self.vref_v = vref
        self.reference_hz = reference_hz
        self.ends = {(model.BANDS - 1, "lo"): top_lo, (0, "hi"): bottom_hi}

    @property
    def taps(self):
        return taps_of(self.vref_v)

    def frequency(self, band, vctl):
        taps = self.taps
        if abs(vctl - taps["mid"]) <= 1e-9:
            return float(self.frequencies[band])
        for (end_band, tap), value in self.ends.items():
            if band == end_band and abs(vctl - taps[tap]) <= 1e-9 and value is not None:
                return float(value)
        raise measure.MeasurementError(f"band search read band {band} at {vctl:.4f} V, which the sweep did not run")


def chosen_band(frequencies, vref, n=TARGET_RATIO, top_lo=None, bottom_hi=None):
    """The band that the logic's search picks from mid-tap frequencies and the two end reads."""
    band, miss = model.band_search(MidTap(frequencies, vref, top_lo=top_lo, bottom_hi=bottom_hi), n)
    if miss:
        raise measure.MeasurementError(f"no band reaches {n * model.REFERENCE_HZ / 1e6:.0f} MHz")
    return band


def needed_control(vctl, frequencies, target):
    """The vctl at which a band runs at target, from points of its falling curve. Past the ends the end
    segment is extended, so that a target out of reach still gives a distance."""
    vctl = np.asarray(vctl, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vctl.ndim != 1 or vctl.shape != frequencies.shape or vctl.size < 2:
        raise measure.MeasurementError("a tuning curve needs two points at least, as equal-length lists")
    if not (np.all(np.isfinite(vctl)) and np.all(np.isfinite(frequencies)) and math.isfinite(target)):
        raise measure.MeasurementError("a tuning point is not a number")
    if np.any(np.diff(vctl) <= 0) or np.any(np.diff(frequencies) >= 0):
        raise measure.MeasurementError("the points must rise in vctl and fall in frequency")
    segment = int(np.clip(np.searchsorted(-frequencies, -target) - 1, 0, vctl.size - 2))
    f0, f1 = frequencies[segment], frequencies[segment + 1]
    v0, v1 = vctl[segment], vctl[segment + 1]
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))


def window_margin(needed, low, high):
    """Distance of the needed vctl inside the window, negative outside it."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (needed, low, high)):
        raise measure.MeasurementError("the needed vctl and the window must be numbers")
    if not low < high:
        raise measure.MeasurementError("the window's low tap must lie below its high tap")
    return min(needed - low, high - needed)


def hold_margin(margins):
    """The least margin over the checks, each given as {check: margin}, where a check names the temperatures the
    band was chosen and checked at."""
    if not margins:
        raise measure.MeasurementError("no check gave a margin")
    for check, margin in margins.items():
        if not isinstance(margin, (int, float)) or not math.isfinite(margin):
            raise measure.MeasurementError(f"check {check} has no margin ({margin!r})")
    return measure.worst(margins, "min")


def drift_ppm_per_k(temperatures, frequencies):
    """Fractional frequency change per kelvin between the first and last point."""
    temperatures = np.asarray(temperatures, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if temperatures.shape != frequencies.shape or temperatures.size < 2:
        raise measure.MeasurementError("a drift needs two points at least, as equal-length lists")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(frequencies))) or np.any(frequencies <= 0):
        raise measure.MeasurementError("a drift needs finite temperatures and positive frequencies")
    if temperatures[-1] == temperatures[0]:
        raise measure.MeasurementError("the end points share one temperature")
    return 1e6 * math.log(frequencies[-1] / frequencies[0]) / (temperatures[-1] - temperatures[0])


# RUNS
# At tt and -40 C the whole PLL's operating point fails gmin and source stepping, and the transient operating
# point that follows leaves vref_ldo 96 mV low behind its 20 us filter, so VREG reads 1.237 V. Every run
# therefore holds bypass through the operating point and releases it after BYPASS_RELEASE, as the sequencer does.
BYPASS_RELEASE = 10e-9
BYPASS_EDGE = 100e-12


def bypassed_start(text):
    """A deck with bypass held high from the start and released at BYPASS_RELEASE."""
    static = decks.control("bypass", 0)
    if text.count(static) != 1:
        raise spice.SimulationError("the deck does not hold bypass low from one source")
    pulse = (f"v_bypass bypass_drive 0 pwl(0 {{vdd}} {BYPASS_RELEASE:.3e} {{vdd}} "
             f"{BYPASS_RELEASE + BYPASS_EDGE:.3e} 0)\nr_bypass bypass_drive bypass {decks.CONTROL_RESISTANCE:g}\n")
    return text.replace(static, pulse)


def reference_voltage(corner):
    """vref from the bias with its filter, regulator and pump as loads."""
    return spice.bench_module("blocks").filter_values(corner)[0]


def slot_run(corner, slots, vctl):
    """Frequency of each (band, vctl index) slot, moved to the run's settled VREG, as in the blocks bench's
    tuning runs."""
    blocks = spice.bench_module("blocks")
    name = "slots"
    folder = corner["folder"]
    rows = blocks.schedule(slots)
    body = bypassed_start(blocks.tuning_deck(slots, vctl))
    body += spice.transient(name, ["v(ph0)", "v(ph8)", "v(vreg)"], decks.lock_step(corner["process"]), rows[-1][2])
    log = spice.run(spice.deck(f"slots at {corner['temp']:g} C", body, corner["header"], corner["netlist"]),
                    folder, name)
    time, waves = spice.read_wrdata(folder / f"{name}.txt", ["ph0", "ph8", "vreg"])
    differential = waves["ph0"] - waves["ph8"]
    measured, ring_vreg = [], []
    for (band, index), (_, begin, end) in zip(slots, rows):
        try:
            measured.append(measure.frequency(time, differential, 0.0, begin, end, minimum_cycles=1, edge="both"))
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"band {band} at {vctl[index]:.4f} V: {error}") from None
        ring_vreg.append(float(np.mean(waves["vreg"][(time >= begin) & (time <= end)])))
    lead_end = rows[0][1]
    settled = float(np.mean(waves["vreg"][(time >= lead_end - blocks.SETTLED_SPAN) & (time <= lead_end)]))
    moved = blocks.settled_curves(np.array([measured]), np.array([ring_vreg]), settled,
                                  SWEEP_SENSITIVITY[corner["process"]])
    return moved[0], settled, spice.timepoints(log)


def band_sweep(corner, taps):
    """Every band at the mid tap, from 31 down to 0, with band 31 also at the lo tap and band 0 at the hi tap.
    Returns the mid-tap frequencies by band, the two end reads, the settled VREG and the run's points."""
    top, bottom = model.BANDS - 1, 0
    slots = [(top, 0), (top, 1)] + [(band, 0) for band in reversed(range(top))] + [(bottom, 2)]
    frequencies, settled, points = slot_run(corner, slots, [taps["mid"], taps["lo"], taps["hi"]])
    mid = np.array([frequencies[0]] + list(frequencies[2:-1]))[::-1]
    return mid, {"top_lo": float(frequencies[1]), "bottom_hi": float(frequencies[-1])}, settled, points


def band_curve(corner, band, vctl):
    """One band at several vctl points."""
    return slot_run(corner, [(band, index) for index in range(len(vctl))], list(vctl))


# HOLD CHECK
# A band is chosen by the logic's rule at each of the three temperatures and checked at the other two, since the
# ring's drift is not a straight line in temperature and the window's taps follow vref (plan revision U6).
HOLD_TEMPERATURES = (COLD, 27.0, HOT)


def hold(corner):
    target = TARGET_RATIO * model.REFERENCE_HZ
    ends = {temperature: at_temperature(corner, temperature, "vref") for temperature in HOLD_TEMPERATURES}
    pairs = [(chosen, at) for chosen in ends for at in ends if at != chosen]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        vref = dict(zip(ends, pool.map(reference_voltage, ends.values())))
        taps = {temperature: taps_of(vref[temperature]) for temperature in ends}
        sweeps = {temperature: pool.submit(band_sweep, at_temperature(corner, temperature, "sweep"),
                                           taps[temperature]) for temperature in ends}
        sweeps = {temperature: job.result() for temperature, job in sweeps.items()}
        mids = {temperature: sweep[0] for temperature, sweep in sweeps.items()}
        settled_vreg = {temperature: sweep[2] for temperature, sweep in sweeps.items()}
        bands = {temperature: chosen_band(mids[temperature], vref[temperature], **sweeps[temperature][1])
                 for temperature in ends}
        # One curve for each band and temperature that a check needs
        wanted = sorted({(bands[chosen], at) for chosen, at in pairs})
        curves = {}
        for band, at in wanted:
            points = [taps[at][name] for name in ("lo", "mid", "hi")]
            curves[band, at] = pool.submit(band_curve, at_temperature(corner, at, f"check_b{band}"), band, points)
        curves = {key: job.result() for key, job in curves.items()}

    margins = {}
    for chosen, at in pairs:
        points = [taps[at][name] for name in ("lo", "mid", "hi")]
        curve, settled, _ = curves[bands[chosen], at]
        needed = needed_control(points, curve, target)
        margins[chosen, at] = window_margin(needed, taps[at]["lo"], taps[at]["hi"])
        print(f"band {bands[chosen]} chosen at {chosen:g} C, checked at {at:g} C: VREG {settled:.4f} V, "
              f"{', '.join(f'{value / 1e6:.2f}' for value in curve)} MHz at the lo, mid and hi taps "
              f"({', '.join(f'{value:.4f}' for value in points)} V), {target / 1e6:.0f} MHz needs {needed:.4f} V",
              file=sys.stderr)
    for temperature in ends:
        print(f"{temperature:g} C: vref {vref[temperature]:.4f} V, settled VREG {settled_vreg[temperature]:.4f} V, "
              f"band {bands[temperature]} at the mid tap {mids[temperature][bands[temperature]] / 1e6:.2f} MHz",
              file=sys.stderr)

    # Drift of the cold band at the cold mid tap, the hot curve read there
    band = bands[COLD]
    hot_curve = curves[band, HOT][0]
    hot_points = [taps[HOT][name] for name in ("lo", "mid", "hi")]
    cold_vctl = taps[COLD]["mid"]
    if not hot_points[0] <= cold_vctl <= hot_points[-1]:
        raise measure.MeasurementError("the cold mid tap lies outside the hot window")
    hot_at_cold_vctl = float(np.exp(np.interp(cold_vctl, hot_points, np.log(hot_curve))))
    drift = drift_ppm_per_k([COLD, HOT], [mids[COLD][band], hot_at_cold_vctl])

    (worst_chosen, worst_at), worst = hold_margin(margins)
    for temperature in ends:
        print(f"temperature_hold_band_{label(temperature)} = {bands[temperature]}")
    for chosen, at in pairs:
        print(f"temperature_hold_{label(chosen)}_to_{label(at)}_mv = {1e3 * margins[chosen, at]:.2f}")
    print(f"temperature_hold_margin_mv = {1e3 * worst:.2f}")
    for temperature in ends:
        print(f"vref_{label(temperature)}_v = {vref[temperature]:.4f}")
        print(f"vreg_{label(temperature)}_v = {settled_vreg[temperature]:.4f}")
    print(f"ring_drift_ppm_per_k = {drift:.1f}")
    print(f"least margin: band chosen at {worst_chosen:g} C, checked at {worst_at:g} C", file=sys.stderr)
    print("temperature_hold_margin_mv, ring_drift_ppm_per_k: schematic, drift of the cold band at the cold mid tap "
          "with VREG from its regulator", file=sys.stderr)


# DRIFT AT A HELD BAND AND VCTL
def supply_levels(corner, band, vctl):
    """The supply bench's run with the bypassed start: VREG levels, frequencies and the sensitivity."""
    supply = spice.bench_module("supply")
    name = "levels"
    stop = supply.SETTLE + len(supply.OFFSETS) * supply.DWELL
    body = bypassed_start(decks.oscillator(band, vctl, supply.OPTIONS, supply.stimulus()))
    body += spice.transient(name, ["v(vreg)", "v(ph0)", "v(ph8)"], decks.lock_step(corner["process"]), stop)
    spice.run(spice.deck(f"band {band} at {vctl} V and {corner['temp']:g} C", body, corner["header"],
                         corner["netlist"]), corner["folder"], name)
    time, waves = spice.read_wrdata(corner["folder"] / f"{name}.txt", ["vreg", "ph0", "ph8"])
    frequencies, supplies = supply.levels(time, waves["vreg"], waves["ph0"] - waves["ph8"], supply.windows())
    return {"per_v": supply.sensitivity_of(supplies, frequencies), "vreg_v": supplies, "frequency_hz": frequencies}


def drift(corner, band, vctl):
    """The ring at one band and vctl at each temperature, with VREG stepped through the regulator around its
    own level, so that each temperature also gives the VREG that would hold the frequency."""
    runs = {temperature: at_temperature(corner, temperature, f"drift_b{band}") for temperature in DRIFT_TEMPERATURES}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(runs, pool.map(lambda run: supply_levels(run, band, vctl), runs.values())))
    reference = results[27.0]["frequency_hz"][0]
    for temperature, result in results.items():
        own = result["frequency_hz"][0]
        holding = result["vreg_v"][0] + math.log(reference / own) / result["per_v"]
        print(f"{temperature:g} C: VREG {result['vreg_v'][0]:.4f} V, {own / 1e6:.2f} MHz, "
              f"{result['per_v'] / 10:.4f} %/mV, {reference / 1e6:.2f} MHz needs VREG {holding:.4f} V",
              file=sys.stderr)
        print(f"drift_vreg_{label(temperature)}_v = {result['vreg_v'][0]:.4f}")
        print(f"drift_frequency_{label(temperature)}_mhz = {own / 1e6:.3f}")
        print(f"drift_sensitivity_{label(temperature)}_pct_per_mv = {result['per_v'] / 10:.4f}")
        print(f"drift_holding_vreg_{label(temperature)}_v = {holding:.4f}")
    frequencies = [results[temperature]["frequency_hz"][0] for temperature in DRIFT_TEMPERATURES]
    print(f"drift_cold_ppm_per_k = {drift_ppm_per_k(DRIFT_TEMPERATURES[:2], frequencies[:2]):.1f}")
    print(f"drift_hot_ppm_per_k = {drift_ppm_per_k(DRIFT_TEMPERATURES[1:], frequencies[1:]):.1f}")
    print(f"drift_ppm_per_k = {drift_ppm_per_k(DRIFT_TEMPERATURES, frequencies):.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drift", nargs=2, metavar=("BAND", "VCTL"),
                        help="the ring's drift at a held band and vctl instead of the hold check")
    args = parser.parse_args(argv)
    corner = spice.corner()
    if args.drift:
        drift(corner, int(args.drift[0]), float(args.drift[1]))
    else:
        hold(corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
