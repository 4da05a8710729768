import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from jorvel import noise, spice  # noqa: E402

LOCK_VECTORS = ["v(ref)", "v(xpll.fb)", "v(vctl)", "i(v_vdd)", "v(xpll.up)", "v(xpll.dn)", "v(vreg)"]


def newest(folder, pattern):
    found = sorted(Path(folder).glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise FileNotFoundError(f"no {pattern} under {folder}")
    return found[-1]


def lock(folder, output):
    table = newest(folder, "**/lock/lock.txt")
    time, waves = spice.read_wrdata(table, LOCK_VECTORS)
    errors = np.loadtxt(table.parent / "phase_error.txt", ndmin=2)
    figure, axes = plt.subplots(4, 1, figsize=(7, 8), sharex=True)
    axes[0].plot(time * 1e6, waves["v(vctl)"])
    axes[0].set_ylabel("vctl (V)")
    axes[1].plot(errors[:, 0] * 1e6, errors[:, 1] * 1e12, ".-")
    axes[1].set_ylabel("fb - ref (ps)")
    axes[1].set_yscale("symlog", linthresh=100)
    axes[2].plot(time * 1e6, waves["v(xpll.up)"], label="up")
    axes[2].plot(time * 1e6, waves["v(xpll.dn)"], label="dn")
    axes[2].set_ylabel("detector (V)")
    axes[2].legend(loc="upper right")
    axes[3].plot(time * 1e6, -waves["i(v_vdd)"] * 1e3)
    axes[3].set_ylabel("supply (mA)")
    axes[3].set_xlabel("time (us)")
    figure.suptitle("Transistor loop locking at N = 12, schematic, " + table.parent.parent.name)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def tuning(folder, output):
    table = newest(folder, "**/tuning.csv")
    header = table.read_text().split("\n")[0].split(",")[1:]
    voltages = [float(name.split("_")[1].rstrip("V")) for name in header]
    data = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
    figure, axis = plt.subplots(figsize=(6, 4.5))
    for row in data:
        axis.plot(voltages, row[1:] / 1e6, color="tab:blue", linewidth=0.8)
    axis.axhspan(400, 600, color="tab:green", alpha=0.1)
    fit = table.parent / "fit.json"
    if fit.exists():
        vref = json.loads(fit.read_text())["vref_v"]
        for fraction, tap in ((12 / 24, "lo"), (17 / 24, "mid"), (22 / 24, "hi")):
            axis.axvline(fraction * vref, color="grey", linestyle="--", linewidth=0.6)
            axis.text(fraction * vref, axis.get_ylim()[0], f" {tap} tap", ha="left", va="bottom", fontsize=8)
    axis.set_xlabel("vctl (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("Tuning curves of 32 bands at the settled VREG, schematic, " + table.parent.name)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def phase_noise(folder, output):
    table = newest(folder, "**/phase_noise.csv")
    names = table.read_text().split("\n")[0].split(",")
    data = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise ValueError(f"{table} is not a table of phase noise by source")
    figure, axis = plt.subplots(figsize=(7, 4.8))
    for index, name in enumerate(names[1:], start=1):
        label = name.removesuffix("_dbc_hz").replace("_", " ")
        style = {"total": dict(color="black", linewidth=2.0),
                 "ring free running": dict(color="grey", linestyle="--", linewidth=1.0)}.get(label, dict(linewidth=1.2))
        if label != "ring free running":
            density = 2 * 10 ** (data[:, index] / 10)
            label += f", {noise.rms_jitter(data[:, 0], density, 600e6) * 1e12:.2f} ps"
        axis.semilogx(data[:, 0], data[:, index], label=label, **style)
    axis.set_xlabel("offset from 600 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_xlim(data[0, 0], data[-1, 0])
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, ncol=2)
    axis.set_title("Phase noise by source at 600 MHz, model estimate, schematic, " + table.parent.name, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    what, folder, output = sys.argv[1:4]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    {"lock": lock, "tuning": tuning, "noise": phase_noise}[what](folder, output)
    print(f"plot written to {output}")
