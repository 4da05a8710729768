import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jorvel import decks, mismatch, model, phases, spice  # noqa: E402

bench = spice.bench_module("phases")

TOP_BAND = 31
CELLS = [f"xcell{index}" for index in range(8)]
RING_NAMES = bench.RING_NAMES
SEED = 1
WORKERS = 2
REPEAT_TOLERANCE = 0.02e-12  # s rms
GROUPS = {
    "main pair": ("XN1", "XN2"),
    "secondary pair": ("XP3", "XP4"),
    "latch": ("XN4", "XN5"),
    "latch tail": ("XN3",),
    **{f"band bit {bit}": (f"XLP{bit}", f"XLN{bit}") for bit in range(5)},
    "start clamp": ("XN6",),
}


def probe(cell, device, kit_model):
    return f"@m.xring.{cell}.{device.lower()}.m{kit_model}[delvto]"


def ring_run(corner, name, band, vctl, offsets):
    """Spacing of the sixteen ring nodes, each (probe, volts) of offsets added to that device's delvto. The
    phases bench's deck, window and step are kept."""
    folder = corner["folder"] / name
    start = decks.START_RELEASE + bench.SETTLE_CYCLES / bench.TARGET_HZ
    stop = start + (bench.MEASURED_CYCLES + 1) / bench.TARGET_HZ
    vectors = [f"v({node})" for node in RING_NAMES]

    record = folder / "thresholds.txt"
    record.unlink(missing_ok=True)
    before, after = mismatch.offset_control(offsets, record.name)
    control = spice.transient(name, vectors, bench.STEP, stop, bench.STEP, before=before, after=after)
    body = decks.oscillator(band, vctl, bench.OPTIONS) + control
    log = spice.run(spice.deck(f"ring mismatch {name}", body, corner["header"], corner["netlist"]), folder, name)
    if offsets:
        mismatch.check_offsets(record.read_text(), offsets)

    time, waves = spice.read_wrdata(folder / f"{name}.txt", vectors)
    edges = phases.rising_edges(time, {node: waves[f"v({node})"] for node in RING_NAMES}, start,
                                bench.MEASURED_CYCLES - 4)
    print(f"{name}: band {band}, vctl {vctl:.5f} V, {spice.timepoints(log)} points, "
          f"{spice.cpu_seconds(folder, name):.1f} CPU s", file=sys.stderr)
    return phases.spacing(edges, first=RING_NAMES[0])


def sample_spacing(folder):
    """Ring-node spacing of the phases bench's last run in one of its run folders."""
    runs = sorted(Path(folder).glob("run_*/run_*.txt"), key=lambda path: int(path.stem.split("_")[1]))
    if not runs:
        raise spice.SimulationError(f"{folder} holds no phases run")
    time, waves = spice.read_wrdata(runs[-1], bench.VECTORS)
    start = decks.START_RELEASE + bench.SETTLE_CYCLES / bench.TARGET_HZ
    edges = phases.rising_edges(time, {node: waves[f"v({node})"] for node in RING_NAMES}, start,
                                bench.MEASURED_CYCLES - 4)
    return phases.spacing(edges, first=RING_NAMES[0]), runs[-1]


def sample_setting(run):
    """Band and vctl of a phases run, read from its deck."""
    text = Path(run).with_suffix(".sp").read_text()
    vctl = re.search(r"^v_vctl vctl_drive 0 (\S+)$", text, re.M)
    bits = dict(re.findall(r"^v_band(\d) band\d_drive 0 \{vdd\*([01])\}$", text, re.M))
    if not vctl or sorted(bits) != [str(bit) for bit in range(5)]:
        raise spice.SimulationError(f"{run} gives no band and vctl")
    return sum(int(bits[str(bit)]) << bit for bit in range(5)), float(vctl[1])


def device_thresholds(corner, name, paths):
    """delvto of each device path under the corner's header, read without an analysis."""
    record = corner["folder"] / name / "thresholds.txt"
    record.unlink(missing_ok=True)
    shown = mismatch.print_lines(paths, record.name)
    body = decks.oscillator(0, 0.8, bench.OPTIONS) + f".control\n{shown}quit\n.endc\n"
    spice.run(spice.deck("ring mismatch draws", body, corner["header"], corner["netlist"]), record.parent, name)
    values = {path.lower(): float(value) for path, value in mismatch.PRINTED.findall(record.read_text())}
    if sorted(values) != sorted(path.lower() for path in paths):
        raise spice.SimulationError(f"{len(values)} of {len(paths)} ring devices printed their delvto")
    return [(path, values[path.lower()]) for path in paths]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sample", help="folder of a phases bench run with mismatch, for the comparison; {corner} "
                                           "stands for the corner's name")
    arguments = parser.parse_args(argv)
    corner = spice.corner()
    fit = model.read_fit(ROOT / "tests" / "cases" / f"fit_blocks_{corner['name']}.json")
    folder = ROOT / arguments.sample.format(corner=corner["name"])
    sample, sample_run = sample_spacing(folder)
    sample_corner = dict(corner, header=folder / "header.spice")

    # DEVICES AND DRAWS
    # Each group draws its own seed, so the draws of one group do not hang on the others.
    cell_text = corner["netlist"].read_text()
    members, draws = {}, {}
    for index, (group, names) in enumerate(GROUPS.items()):
        members[group] = []
        for device, kit_model, width, length in mismatch.devices(cell_text, "ring_cell", names):
            sigma = mismatch.vth_sigma(kit_model, width, length)
            members[group].append(([probe(cell, device, kit_model) for cell in CELLS], sigma))
            print(f"{group}: {device} {kit_model} {width:g}/{length:g}, sigma(VTH) {1e3 * sigma:.2f} mV",
                  file=sys.stderr)
        draws[group] = mismatch.draw([(path, sigma) for paths, sigma in members[group] for path in paths],
                                     [SEED, index])

    # SAMPLE 1 SPLIT
    # The sample's own ring draws are run without the rest of its mismatch, and the sample is run again with
    # every ring device taken back to its nominal threshold.
    ring_paths = [path for group in members.values() for paths, _ in group for path in paths]
    thresholds = device_thresholds(sample_corner, "sample_thresholds", ring_paths)
    nominal_thresholds = dict(device_thresholds(corner, "nominal_thresholds", ring_paths))
    sample_draws = [(path, volts - nominal_thresholds[path]) for path, volts in thresholds]

    # SETTINGS
    band, vctl, *_ = bench.search(corner, fit)
    settings = {"phases": (band, vctl), "top": (TOP_BAND, fit.taps["mid"]), "sample": sample_setting(sample_run)}

    # RUNS
    # Besides each group's draw, every device of cell 0 is moved by +1 sigma alone, which gives the group's
    # expected spacing sigma through the ring's symmetry.
    jobs = {}
    for where in ("phases", "top"):
        jobs[(where, "nominal")] = (corner, settings[where], [])
        for group in GROUPS:
            jobs[(where, group)] = (corner, settings[where], draws[group])
            for paths, sigma in members[group]:
                jobs[(where, paths[0].split(".")[3])] = (corner, settings[where], [(paths[0], sigma)])
    jobs[("phases", "sample ring")] = (corner, settings["phases"], sample_draws)
    jobs[("sample", "repeat")] = (sample_corner, settings["sample"], [])
    jobs[("sample", "others")] = (sample_corner, settings["sample"], [(path, -volts) for path, volts in sample_draws])
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {key: pool.submit(ring_run, where, f"{key[0]}_{key[1].replace(' ', '_')}", *setting, offsets)
                   for key, (where, setting, offsets) in jobs.items()}
        spacings = {key: future.result() for key, future in futures.items()}

    # SAMPLE 1
    # The sample's deck is run again unchanged, which shows that it draws the same mismatch as the phases bench.
    repeat = mismatch.spacing_change(sample, spacings[("sample", "repeat")])
    if mismatch.rms(repeat) > REPEAT_TOLERANCE:
        raise spice.SimulationError(f"the sample's repeat moves its spacings by {1e12 * mismatch.rms(repeat):.3f} ps")
    ring_only = mismatch.spacing_change(spacings[("phases", "nominal")], spacings[("phases", "sample ring")])
    others = spacings[("sample", "others")].errors
    table = {"sample": {"run": str(sample_run.relative_to(ROOT)), "band": settings["sample"][0],
                        "vctl_v": settings["sample"][1], "rms_ps": 1e12 * mismatch.rms(sample.errors),
                        "worst_ps": 1e12 * sample.worst, "ring_only_rms_ps": 1e12 * mismatch.rms(ring_only),
                        "ring_only_worst_ps": 1e12 * mismatch.worst(ring_only)[0],
                        "others_rms_ps": 1e12 * mismatch.rms(others),
                        "others_worst_ps": 1e12 * mismatch.worst(others)[0]}}

    # GROUPS
    sample_sigmas = dict(sample_draws)
    for where in ("phases", "top"):
        band, vctl = settings[where]
        nominal = spacings[(where, "nominal")]
        if nominal.order != tuple(RING_NAMES):
            raise spice.SimulationError(f"the ring nodes run in the order {' '.join(nominal.order)}")
        rows, sample_parts = {}, []
        for group in GROUPS:
            change = mismatch.spacing_change(nominal, spacings[(where, group)])
            units = [mismatch.spacing_change(nominal, spacings[(where, paths[0].split(".")[3])])
                     for paths, _ in members[group]]
            drawn = dict(draws[group])
            predicted = mismatch.predicted_change(units, [[drawn[path] / sigma for path in paths]
                                                          for paths, sigma in members[group]])
            sample_parts.append(mismatch.predicted_change(units, [[sample_sigmas[path] / sigma for path in paths]
                                                                  for paths, sigma in members[group]]))
            largest, index = mismatch.worst(change)
            sigma = members[group][0][1]
            expected = mismatch.expected_rms(units, len(CELLS))
            rows[group] = {"sigma_vth_mv": 1e3 * sigma, "expected_rms_ps": 1e12 * expected,
                           "per_mv_ps": 1e9 * expected / sigma, "draw_rms_ps": 1e12 * mismatch.rms(change),
                           "draw_predicted_rms_ps": 1e12 * mismatch.rms(predicted),
                           "draw_worst_ps": 1e12 * largest, "draw_worst_from": nominal.order[index],
                           "draw_changes_ps": list(np.round(1e12 * change, 4))}
        table[where] = {"band": band, "vctl_v": vctl, "frequency_mhz": 1e-6 / nominal.period,
                        "nominal_worst_ps": 1e12 * nominal.worst, "groups": rows,
                        "expected_rss_ps": mismatch.root_sum_square(row["expected_rms_ps"] for row in rows.values()),
                        "draw_rss_ps": mismatch.root_sum_square(row["draw_rms_ps"] for row in rows.values())}
        if where == "phases":
            table["sample"]["ring_predicted_rms_ps"] = 1e12 * mismatch.rms(sum(sample_parts))

        print(f"{where}: band {band}, vctl {vctl:.5f} V, {1e-6 / nominal.period:.2f} MHz", file=sys.stderr)
        for group, row in rows.items():
            print(f"  {group:15s} sigma {row['sigma_vth_mv']:6.2f} mV  expected {row['expected_rms_ps']:6.3f} ps "
                  f"({row['per_mv_ps']:.4f} ps/mV)  draw {row['draw_rms_ps']:6.3f} ps, predicted "
                  f"{row['draw_predicted_rms_ps']:6.3f} ps, worst {row['draw_worst_ps']:+7.3f} ps", file=sys.stderr)
        print(f"  root-sum-square: expected {table[where]['expected_rss_ps']:.3f} ps, "
              f"draws {table[where]['draw_rss_ps']:.3f} ps", file=sys.stderr)
    found = table["sample"]
    print(f"sample 1: {found['rms_ps']:.3f} ps rms, its ring draws alone {found['ring_only_rms_ps']:.3f} ps "
          f"(predicted {found['ring_predicted_rms_ps']:.3f} ps), the rest alone {found['others_rms_ps']:.3f} ps",
          file=sys.stderr)
    (corner["folder"] / "ring_mismatch.json").write_text(json.dumps(table, indent=1))

    # FIGURES
    for name in ("rms_ps", "worst_ps", "ring_only_rms_ps", "ring_predicted_rms_ps", "others_rms_ps"):
        print(f"sample_{name} = {table['sample'][name]:.4f}")
    for where in ("phases", "top"):
        print(f"{where}_band = {table[where]['band']}")
        print(f"{where}_expected_rss_ps = {table[where]['expected_rss_ps']:.4f}")
        for group, row in table[where]["groups"].items():
            print(f"{where}_{group.replace(' ', '_')}_expected_ps = {row['expected_rms_ps']:.4f}")
    print(f"cpu_s = {spice.bench_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
