"""Threshold offsets of single devices from the kit's mismatch model, and what they do to the phase spacing."""

import math
import os
import re
from pathlib import Path

import numpy as np

from jorvel import measure, netlist, phases


class MismatchError(ValueError):
    pass


def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined" / "continuous"


class _Names(dict):
    # Corner and process terms of the kit's expressions are left at zero, so that only the mismatch term moves.
    def __missing__(self, key):
        if key.startswith("sw_"):
            return 0.0
        raise MismatchError(f"the kit's expression names {key}, which is not known here")


def _expressions(model, folder):
    """Braced parameter expressions of a kit device's subcircuit, up to its first model card."""
    path = folder / "models_fet.spice"
    if not path.exists():
        raise MismatchError(f"{path} is not there")
    found = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?(?=^\.model)", path.read_text(), re.M | re.S)
    if not found:
        raise MismatchError(f"the kit has no subcircuit {model}")
    body = re.sub(r"\n\+", " ", found[0])
    expressions = dict(re.findall(r"\b(\w+)\s*=\s*\{([^{}]*)\}", body))
    if "delvto" not in expressions:
        raise MismatchError(f"{model} sets no delvto")
    return expressions


def _matching_constants(folder):
    path = folder / "models_global.spice"
    if not path.exists():
        raise MismatchError(f"{path} is not there")
    constants = re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s", path.read_text(), re.M)
    if not constants:
        raise MismatchError(f"{path} holds no matching constants")
    return {name: float(value) for name, value in constants}


def vth_sigma(model, width, length, folder=None):
    """Standard deviation of one device's threshold in volts, from the kit's own delvto expression: its change when
    the mismatch Gaussian goes from 0 to 1 with the mismatch switch on, mismatch_factor 1 and mult 1. Width and
    length are in um, total over the fingers, as on the instance line."""
    folder = Path(folder) if folder else kit_models()
    expressions = _expressions(model, folder)
    constants = _matching_constants(folder)
    if not (width > 0 and length > 0):
        raise MismatchError(f"{model} of {width}/{length} has no area")

    def delvto(gauss):
        names = _Names(constants, l=length, w=width, mult=1.0, nf=1.0, MC_MM_SWITCH=1.0, mismatch_factor=1.0,
                       sqrt=math.sqrt, gauss=gauss)
        for name in ("swx_vth", "delvto"):
            if name in expressions:
                text = re.sub(r"AGAUSS\([^()]*\)", "gauss", expressions[name], flags=re.I)
                names[name] = float(eval(text, {"__builtins__": {}}, names))  # kit arithmetic only, builtins removed
        return names["delvto"]

    sigma = delvto(1.0) - delvto(0.0)
    if not sigma > 0:
        raise MismatchError(f"{model} has no mismatch term in its delvto")
    return sigma


# RING DEVICES
def devices(text, cell, names):
    """(name, model, width, length) of each listed device of a subcircuit, in the order asked."""
    found = {}
    for words in netlist.subcircuits(text).get(cell.lower(), []):
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        found[words[0].lower()] = (words[0], plain[-1].lower(), parameters)
    result = []
    for name in names:
        if name.lower() not in found:
            raise MismatchError(f"{cell} has no device {name}")
        device, model, parameters = found[name.lower()]
        try:
            result.append((device, model, float(parameters["w"]), float(parameters["l"])))
        except (KeyError, ValueError):
            raise MismatchError(f"{cell}.{device} has no plain W and L") from None
    return result


def draw(sigmas, seed):
    """A fixed-seed normal offset for each (instance, sigma), in the order given."""
    generator = np.random.default_rng(seed)
    return [(instance, float(sigma * generator.standard_normal())) for instance, sigma in sigmas]


# OFFSETS IN A RUN
PRINTED = re.compile(r"^(@m\.\S+\[delvto\])\s*=\s*(\S+)\s*$", re.M)


def print_lines(paths, record):
    """Control lines that append each instance parameter path's value to the file record."""
    return "".join(f"print {path} >> {record}\n" for path in paths)


def offset_control(offsets, record):
    """Control lines that add each (instance parameter path, volts) to a device's delvto ahead of the analysis, and
    append every delvto to the file record before and after it.

    ngspice skips an alter or a print of a device that does not exist without a word, so check_offsets reads the
    record back. The record is a file of its own because ngspice's notes on stderr can split a printed line in
    the log."""
    shown = print_lines([path for path, _ in offsets], record)
    moves = "".join(f"alter {path} = {path} + {volts:.6e}\n" for path, volts in offsets)
    return shown + moves, shown


def check_offsets(record, offsets, tolerance=1.5e-6):
    """Raise unless the record text holds each offset's delvto twice, moved by its offset.

    ngspice prints six significant digits, so a delvto of -0.109279 V carries up to 0.5 uV of rounding and the
    difference of two up to 1 uV (ss_hot, secondary pair)."""
    values = {}
    for path, value in PRINTED.findall(record):
        values.setdefault(path.lower(), []).append(float(value))
    for path, volts in offsets:
        found = values.get(path.lower(), [])
        if len(found) != 2 or abs(found[1] - found[0] - volts) > tolerance:
            raise MismatchError(f"{path} reads {found}, a change of {volts:.6e} V was expected")


# SPACING CHANGES
def spacing_change(nominal, moved):
    """Change of each adjacent spacing error of a phases.Spacing against the run without offsets. Both must list
    the phases in the same order round the cycle."""
    if tuple(nominal.order) != tuple(moved.order):
        raise measure.MeasurementError(f"the phase order changed: {' '.join(moved.order)}")
    change = np.asarray(moved.errors, dtype=float) - np.asarray(nominal.errors, dtype=float)
    if not np.all(np.isfinite(change)):
        raise measure.MeasurementError("a spacing is not a number")
    return change


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise measure.MeasurementError("no spacings to take the rms of")
    return phases.rms(values, values.size)


def worst(values):
    """The change of largest magnitude, with its sign, and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("no spacings to pick the worst of")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


# RING SYMMETRY
# Moving a device of cell k acts as moving the same device of cell 0 with every node index shifted by k, so with
# the nodes in ring order its spacing changes are cell 0's rolled by k places.
def expected_rms(changes, cells):
    """Expected rms over the spacings from independent draws of the group's devices in every cell, given the
    spacing change vector of each device of cell 0 moved by +1 sigma."""
    vectors = [np.asarray(change, dtype=float) for change in changes]
    if not vectors or any(vector.ndim != 1 or vector.size < cells for vector in vectors):
        raise measure.MeasurementError(f"a change vector is shorter than the {cells} cells")
    if not all(np.all(np.isfinite(vector)) for vector in vectors):
        raise measure.MeasurementError("a spacing change is not a number")
    return float(np.sqrt(sum(cells * np.sum(vector ** 2) / vector.size for vector in vectors)))


def predicted_change(changes, draws):
    """Spacing changes for one draw, from cell 0's change vector for each device at +1 sigma and that device's
    draw in each cell, in sigmas."""
    total = None
    for change, sigmas in zip(changes, draws, strict=True):
        change = np.asarray(change, dtype=float)
        part = sum(np.roll(change, cell) * sigma for cell, sigma in enumerate(sigmas))
        total = part if total is None else total + part
    if total is None:
        raise measure.MeasurementError("no devices to predict from")
    return total


def root_sum_square(values):
    return float(math.sqrt(sum(value ** 2 for value in values)))
