"""Oscillator tuning curves of every band, on the whole PLL netlist with its pump off."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))

from jorvel import decks, measure, netlist, spice  # noqa: E402

CONTROL_VOLTAGES = (0.6, 0.85, 1.1)
DWELL = 16e-9  # each band code, three cycles at least of the lowest band after settling
LEAD = 8e-9  # start-up before the first code is measured
SETTLE = 4e-9  # after a band switch
OPTIONS = "method=trap reltol=1e-3"
STEP = 20e-12


def sweep(corner, vctl, dwell=DWELL):
    name = f"tuning_{vctl:.3f}".replace(".", "p")
    folder = corner["folder"] / name
    body = decks.tuning(vctl, dwell, OPTIONS, lead=LEAD)
    stop = LEAD + 32 * dwell
    body += (f".control\nset wr_singlescale\ntran {STEP:.3e} {stop:.4e}\n"
             f"wrdata {name}.txt v(ph0) v(ph8) i(v_vdd)\nrusage all\nquit\n.endc\n")
    log = spice.run(spice.deck(f"tuning at vctl {vctl} V", body, corner["header"], corner["netlist"]), folder, name)
    time, waves = spice.read_wrdata(folder / f"{name}.txt", ["ph0", "ph8", "ivdd"])
    differential = waves["ph0"] - waves["ph8"]
    frequencies = []
    for code in range(32):
        start = LEAD + code * dwell + SETTLE
        frequencies.append(measure.frequency(time, differential, 0.0, start, start + dwell - SETTLE, minimum_cycles=1, edge="both"))
    return np.array(frequencies), spice.timepoints(log), spice.cpu_seconds(folder, name)


def main():
    corner = spice.corner()

    # RING CORE SIZE
    text = corner["netlist"].read_text()
    core = netlist.instances(text, "ring", "ring_cell") * netlist.devices(text, "ring_cell")

    # TUNING CURVES
    with ThreadPoolExecutor(max_workers=len(CONTROL_VOLTAGES)) as pool:
        runs = list(pool.map(lambda vctl: sweep(corner, vctl), CONTROL_VOLTAGES))
    curves = np.array([frequencies for frequencies, _, _ in runs])  # [vctl, band]
    low, high = curves.min(axis=0), curves.max(axis=0)
    overlaps = [measure.band_overlap_pct((low[code], high[code]), (low[code + 1], high[code + 1])) for code in range(31)]
    steps = high[1:] / high[:-1] - 1
    span_steps = (high[:-1] / low[:-1] - 1) / steps

    table = corner["folder"] / "tuning.csv"
    with table.open("w") as out:
        out.write("band," + ",".join(f"f_{vctl}V_hz" for vctl in CONTROL_VOLTAGES) + "\n")
        for code in range(32):
            out.write(f"{code}," + ",".join(f"{curves[index, code]:.6e}" for index in range(len(CONTROL_VOLTAGES))) + "\n")

    falling = bool(np.all(curves[0] > curves[1]) and np.all(curves[1] > curves[2]))
    print(f"ring_core_devices = {core}")
    print(f"osc_fmin_mhz = {low.min() / 1e6:.2f}")
    print(f"osc_fmax_mhz = {high.max() / 1e6:.2f}")
    print(f"band_overlap_min_pct = {min(overlaps):.2f}")
    print(f"band_step_max_pct = {100 * steps.max():.2f}")
    print(f"fine_span_min_steps = {span_steps.min():.2f}")
    print(f"kvco_negative_all_bands = {int(falling)}")
    for (_, points, seconds), vctl in zip(runs, CONTROL_VOLTAGES):
        print(f"tuning_timepoints_{int(round(vctl * 100))} = {points}")
    if not falling:
        print("the oscillator's gain is not negative in every band over the control window", file=sys.stderr)
    print(f"tuning table: {table}", file=sys.stderr)


if __name__ == "__main__":
    main()
