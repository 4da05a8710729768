"""Averaging-ring resistance and phase-buffer output stage swept on the phases bench's mismatch samples.

Each setting is written into its own copy of the project, where the phases bench runs through signoff sim at the
corners asked for, and the table collects the figures of every sample and of the run without mismatch."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jorvel import spice  # noqa: E402

# RESISTOR LENGTH
# The kit's res_high_po: a head of 345.8 ohm/sq over w + 0.156 um and a body of 317.4 ohm/sq over l + 0.247 um,
# both at 30 C.
WIDTH = 2.85
INNER_WIDTH = 1.41


def resistor_length(ohms, width=WIDTH):
    head = 345.8312 / (width - 0.001 + 0.1558)
    return (ohms - head) * (width - 0.001) / 317.3885 - 0.247




def unit_sigma(ohms, width):
    """Relative sigma of a unit's resistance from the kit's mismatch terms: the body's 0.0355/sqrt(w l) and the
    head's 0.0761/sqrt(w + 0.525) on its share of the resistance (1.5 % for 5 kohm of 0.69 by 9.7 um)."""
    length = resistor_length(ohms, width)
    head = 345.8312 / (width - 0.001 + 0.1558)
    body = 0.03552 / np.sqrt(width * length)
    return float(np.hypot(body * (ohms - head), 0.0761 / np.sqrt(width + 0.525) * head) / ohms)

# SETTINGS
# Devices as (model, W, L). ohms and inner are the output and inner rings' units, None leaving a ring out; width
# and inner_width their widths. input resizes the input stage, and chain replaces the buffer by a chain of
# inverters (see chain). The groups follow the order in which they were tried.
KIT = {"nfet": "sky130_fd_pr__nfet_01v8", "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
       "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt"}
P, N = "pfet_lvt", "nfet_lvt"
EARLIER = dict(pfet=(P, 2.5, 0.35), nfet=("nfet", 1, 0.15))
N3_P5 = dict(pfet=(P, 5, 0.35), nfet=(N, 3, 0.15))
N4_P7 = dict(pfet=(P, 7, 0.35), nfet=(N, 4, 0.15))
NARROW = dict(width=0.69, inner_width=0.69)
CHOSEN = dict(ohms=5000, inner=5000, **NARROW, **N3_P5)
SETTINGS = {
    # the buffer before the averaging ring
    "none": dict(ohms=None, **EARLIER),

    # output ring alone, 2.85 um units
    "none_n3_p5": dict(ohms=None, **N3_P5),
    "r1k5_n3_p5": dict(ohms=1500, **N3_P5),
    "r1k_n3_p5": dict(ohms=1000, **N3_P5),
    "r700_n3_p5": dict(ohms=700, **N3_P5),
    "r1k_n4_p7": dict(ohms=1000, **N4_P7),

    # inner ring of 1.41 um units beside the output ring
    "r3k_i3k_n3_p5": dict(ohms=3000, inner=3000, **N3_P5),
    "r5k_i3k_n3_p5": dict(ohms=5000, inner=3000, **N3_P5),
    "r5k_i5k_n3_p5": dict(ohms=5000, inner=5000, **N3_P5),
    "r3k_i5k_n3_p5": dict(ohms=3000, inner=5000, **N3_P5),

    # both rings of 0.69 um units, with stronger output or input stages
    "n_r5k_i3k_n3_p5": dict(ohms=5000, inner=3000, **NARROW, **N3_P5),
    "n_r5k_i5k_n3_p5": CHOSEN,
    "n_r3k_i3k_n3_p5": dict(ohms=3000, inner=3000, **NARROW, **N3_P5),
    "n_r5k_i3k_n4_p7": dict(ohms=5000, inner=3000, **NARROW, **N4_P7),
    "n_r5k_i3k_n3_p5_xp2": dict(ohms=5000, inner=3000, **NARROW, **N3_P5, input={"XP1": (P, 2, 0.35)}),
    "n_r8k_i2k_n3_p5_xp2": dict(ohms=8000, inner=2000, **NARROW, **N3_P5, input={"XP1": (P, 2, 0.35)}),
    "n_r5k_i5k_n4_p7_xp2": dict(ohms=5000, inner=5000, **NARROW, **N4_P7, input={"XP1": (P, 2, 0.35)}),

    # chains of three and four inverters, the inner ring after the second or the first
    "s3_r3k_i3k": dict(ohms=3000, inner=3000, chain=([((P, 2, 0.35), (N, 1, 0.25)), ((P, 2, 0.35), (N, 1, 0.15)),
                                                       ((P, 5, 0.35), (N, 3, 0.15))], 2)),
    "s3_r5k_i3k": dict(ohms=5000, inner=3000, chain=([((P, 2, 0.35), (N, 1, 0.25)), ((P, 2, 0.35), (N, 1, 0.15)),
                                                       ((P, 5, 0.35), (N, 3, 0.15))], 2)),
    "t3_r5k_i3k": dict(ohms=5000, inner=3000, **NARROW, chain=([((P, 2, 0.35), (N, 1, 0.25)), ((P, 2, 0.35), (N, 1, 0.15)),
                                                                 ((P, 6, 0.35), (N, 3, 0.15))], 1)),
    "t3_r5k_i5k": dict(ohms=5000, inner=5000, **NARROW, chain=([((P, 2, 0.35), (N, 1, 0.25)), ((P, 2, 0.35), (N, 1, 0.15)),
                                                                 ((P, 6, 0.35), (N, 3, 0.15))], 1)),
    "t4_r5k_i3k": dict(ohms=5000, inner=3000, **NARROW, chain=([((P, 1.4, 0.35), (N, 2, 0.25)), ((P, 1.5, 0.35), (N, 0.75, 0.15)),
                                                                 ((P, 3, 0.35), (N, 1.5, 0.15)), ((P, 6, 0.35), (N, 3, 0.15))], 1)),
}
# The chosen setting with each unit of both rings moved by its own spread, without any other mismatch
SETTINGS.update({f"chosen_spread{seed}": dict(CHOSEN, spread=seed) for seed in range(1, 6)})
SETTINGS.update({f"chosen_inner_spread{seed}": dict(CHOSEN, spread=seed, spread_units=("XM",)) for seed in range(1, 6)})
WIDE = dict(ohms=5000, inner=5000, width=2.85, inner_width=2.85, **N3_P5)
SETTINGS["wide"] = WIDE
SETTINGS.update({f"wide_spread{seed}": dict(WIDE, spread=seed) for seed in range(1, 6)})

FIGURES = ["spacing_error_max_ps", "spacing_error_rms_ps", "skew_max_ps", "skew_rms_ps", "ring_spacing_error_rms_ps",
           "phase_low_max_pct", "phase_high_min_pct", "rise_time_max_ps", "supply_ma", "frequency_mhz", "band"]


def device_line(name, drain, gate, source, device):
    kind, width, length = device
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    return (f"{name} {drain} {gate} {source} {source} {KIT[kind]} W={width:g} L={length:g} ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g}")


def chain(stages, averaged):
    """A buffer of inverters, stages as (pfet, nfet) from input to output; mid is the output of stage averaged
    (counted from 1). An odd count makes each phase the inverse of its ring node, rising on the node's falling
    edge, and the phases still follow each other in time order."""
    lines = [".subckt phase_buffer in mid out vreg vss"]
    node = "in"
    for index, (pfet, nfet) in enumerate(stages, start=1):
        output = "out" if index == len(stages) else "mid" if index == averaged else f"stage{index}"
        lines += [device_line(f"XP{index}", output, node, "vreg", pfet), device_line(f"XN{index}", output, node, "vss", nfet)]
        node = output
    return "\n".join(lines + [".ends phase_buffer"]) + "\n"


def write_setting(tree, setting):
    """Rewrite the averaging ring's units and the buffer's output pair in a copy of the project."""
    average = tree / "blocks" / "phase_average.spice"
    text = re.sub(r"^XM\d+ .*\n", "", average.read_text(), flags=re.M)
    if setting.get("ohms") is None:
        text = re.sub(r"^XR\d+ .*\n", "", text, flags=re.M)
    else:
        width = setting.get("width", WIDTH)
        length = resistor_length(setting["ohms"], width)
        text, count = re.subn(r"(^XR\d+ .*) w=\S+ l=\S+", rf"\1 w={width} l={length:.3f}", text, flags=re.M)
        if count != 16:
            raise SystemExit(f"{average} holds {count} units, 16 expected")
    if setting.get("inner"):
        width = setting.get("inner_width", INNER_WIDTH)
        length = resistor_length(setting["inner"], width)
        units = "".join(f"XM{index} mid{index} mid{(index + 1) % 16} vss sky130_fd_pr__res_high_po w={width} "
                        f"l={length:.3f}\n" for index in range(16))
        text = text.replace(".ends phase_average", units + ".ends phase_average")
    if "spread" in setting:
        # Each unit's length is moved by its own draw, so that the ring's units differ as the kit's mismatch would
        # make them and nothing else does.
        draws = iter(np.random.default_rng(setting["spread"]).standard_normal(32))
        sigmas = {"XR": unit_sigma(setting["ohms"], setting.get("width", WIDTH)),
                  "XM": unit_sigma(setting["inner"], setting.get("inner_width", INNER_WIDTH))}
        moved = setting.get("spread_units", ("XR", "XM"))

        def move(match):
            draw = next(draws)
            scale = 1 + sigmas[match[2]] * draw if match[2] in moved else 1
            return f"{match[1]}{float(match[3]) * scale:.4f}"

        text = re.sub(r"^((X[RM])\d+ .* l=)(\S+)", move, text, flags=re.M)
    average.write_text(text)

    buffer = tree / "blocks" / "phase_buffer.spice"
    if "chain" in setting:
        buffer.write_text(chain(*setting["chain"]))
        return
    text = buffer.read_text()
    for name, device in setting.get("input", {}).items():
        kind, width, length = device
        area, perimeter = 0.29 * width, 2 * width + 0.58
        text, count = re.subn(rf"^({name} \S+ \S+ \S+ \S+) \S+ W=\S+ L=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+",
                              rf"\1 {KIT[kind]} W={width:g} L={length:g} ad={area:.4g} as={area:.4g} "
                              rf"pd={perimeter:.4g} ps={perimeter:.4g}", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"{buffer} holds {count} lines of {name}")
    for name, source, device in (("XP2", "vreg", setting["pfet"]), ("XN2", "vss", setting["nfet"])):
        text, count = re.subn(rf"^{name} out mid .*?(?= \$|$)", device_line(name, "out", "mid", source, device), text,
                              flags=re.M)
        if count != 1:
            raise SystemExit(f"{buffer} holds {count} lines of {name}")
    buffer.write_text(text)


def figures(log):
    """The last value of each figure that a phases run printed, or None for a run that printed none of them."""
    found = {}
    if Path(log).exists():
        for name, value in spice.VALUE.findall(Path(log).read_text()):
            found[name] = float(value)
    if not found:
        return None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"{log} lacks {', '.join(missing)}")
    return found


def run_setting(out, name, corners, samples):
    tree = out / name / "tree"
    shutil.rmtree(out / name, ignore_errors=True)
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    write_setting(tree, SETTINGS[name])
    for corner in corners:
        subprocess.run(["signoff", "sim", "signoff/jorvel.toml", "phases", "--corner", corner, "--samples",
                        str(samples), "--out", str(out / name / corner)], cwd=tree, check=False)


def collect(out, name, corner, samples):
    """Figures of the run without mismatch and of each sample; a run that failed counts as None."""
    runs = out / name / corner / "spec" / "phases"
    nominal = figures(runs / corner / "command.log")
    sampled = [figures(runs / f"{corner}_sample_{index}" / "command.log") for index in range(1, samples + 1)]
    return name, corner, nominal, sampled


def ring_share(ring, spacing):
    """Gain a and rest b of spacing_rms^2 = a^2 ring_rms^2 + b^2, fitted over the samples by least squares. The
    gain is how much of the ring nodes' rms reaches the phases, and the rest is what the buffers and resistors
    add on their own. Both are estimates from ten samples."""
    ring, spacing = np.asarray(ring, dtype=float), np.asarray(spacing, dtype=float)
    if ring.size < 3 or ring.size != spacing.size or np.ptp(ring) == 0:
        return None
    (gain, rest), *_ = np.linalg.lstsq(np.column_stack([ring ** 2, np.ones_like(ring)]), spacing ** 2, rcond=None)
    return float(np.sqrt(max(gain, 0.0))), float(np.sqrt(max(rest, 0.0)))


def table(rows):
    head = ("setting", "corner", "band", "failed", "worst ps", "mean rms ps", "worst skew ps", "ring rms ps",
            "systematic ps", "nominal rms ps", "low %", "high %", "rise ps", "supply mA", "ring gain", "rest ps")
    lines = [" | ".join(head)]
    for name, corner, nominal, sampled in rows:
        good = [sample for sample in sampled if sample is not None]
        failed = len(sampled) - len(good) + (nominal is None)
        column = lambda key: np.array([sample[key] for sample in good])  # noqa: E731
        cells = [name, corner, f"{nominal['band']:.0f}" if nominal else "-", str(failed)]
        cells += [f"{column('spacing_error_max_ps').max():.2f}", f"{column('spacing_error_rms_ps').mean():.2f}",
                  f"{column('skew_max_ps').max():.2f}", f"{column('ring_spacing_error_rms_ps').mean():.2f}"] \
            if good else ["-"] * 4
        cells += [f"{nominal['spacing_error_max_ps']:.2f}", f"{nominal['spacing_error_rms_ps']:.2f}",
                  f"{nominal['phase_low_max_pct']:.1f}",
                  f"{nominal['phase_high_min_pct']:.1f}", f"{nominal['rise_time_max_ps']:.0f}",
                  f"{nominal['supply_ma']:.3f}"] if nominal else ["-"] * 6
        share = ring_share(column("ring_spacing_error_rms_ps"), column("spacing_error_rms_ps")) if good else None
        cells += [f"{share[0]:.2f}", f"{share[1]:.2f}"] if share else ["-", "-"]
        lines.append(" | ".join(cells))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("settings", nargs="+", choices=sorted(SETTINGS))
    parser.add_argument("--corners", default="ss_hot", help="comma-separated corners")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweep" / "phase_average")
    parser.add_argument("--table-only", action="store_true", help="read the runs already in the folder")
    options = parser.parse_args(argv)

    out = options.out.resolve()
    corners = options.corners.split(",")
    if not options.table_only:
        for name in options.settings:
            run_setting(out, name, corners, options.samples)
    rows = [collect(out, name, corner, options.samples) for name in options.settings for corner in corners]
    text = table(rows)
    (out / "table.txt").write_text(text)
    print(text)
    print(f"table in {out / 'table.txt'}, runs in {out}/SETTING/CORNER")
    return 0


if __name__ == "__main__":
    sys.exit(main())
