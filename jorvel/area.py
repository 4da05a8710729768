import dataclasses
import os
import re
import subprocess
from pathlib import Path

from jorvel import netlist

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks"
RTL = ROOT / "rtl"
LAYOUT = ROOT / "layout" / "ring.py"
TOP = "pll"
CORE = "ring"
LOGIC_TOP = "jorvel_logic"
LIBERTY = (Path(os.environ.get("PDK_ROOT", "/nonexistent"))
           / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
UTILISATION = 0.5  # placement utilisation of standard cells, logic and those inside the analog blocks alike

# DRAWN OUTLINE
# A finger's outline adds a contacted source or drain (licon 0.17 with its poly spacing and diffusion enclosure)
# along the channel and the poly end caps across it; a resistor adds its two contact heads.
CONTACTED_DIFFUSION = 0.5  # um, each side of a gate
END_CAPS = 0.4  # um, both poly end caps of a finger together
RESISTOR_HEADS = 1.0  # um, both contact heads of a poly resistor together

# KIT DEVICES
TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
               "sky130_fd_pr__pfet_01v8_lvt")
RESISTORS = ("sky130_fd_pr__res_high_po",)
MIM = {"sky130_fd_pr__cap_mim_m3_1": "mim_lower", "sky130_fd_pr__cap_mim_m3_2": "mim_upper"}
TUBS = ("sky130_fd_pr__model__parasitic__diode_ps2dn",)
STANDARD_CELL = "sky130_fd_sc_hd__"
# Kit cells that synthesis must not use, as in the kit's stock flow
DONT_USE = ("*lpflow*", "*probe*")


class AreaError(ValueError):
    """A netlist, layout or report whose area can't be read."""


@dataclasses.dataclass
class Tally:
    """Areas in um2 of a subcircuit's devices, through its hierarchy."""
    transistor: float = 0.0  # W x L x m of every MOSFET that is not a capacitor
    resistor: float = 0.0  # w x l x m
    outline: float = 0.0  # drawn outline of those transistors and resistors
    capacitor: float = 0.0  # footprint of MOS and MIM capacitors, stacked
    tub: float = 0.0  # deep n-well tubs
    cells: float = 0.0  # standard cells at their Liberty area

    def add(self, other, times=1):
        for field in dataclasses.fields(self):
            setattr(self, field.name, getattr(self, field.name) + times * getattr(other, field.name))

    @property
    def devices(self):
        return self.transistor + self.resistor + self.capacitor + self.tub


# NETLISTS
def read_netlists(paths):
    """The text of every netlist in paths, in order. A subcircuit defined twice is an error."""
    paths = list(paths)
    if not paths:
        raise AreaError("no netlist to read")
    texts = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AreaError(f"{path} is not there")
        texts.append(path.read_text())
    text = "\n".join(texts)
    names = [name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise AreaError(f"subcircuit {twice[0]} is defined more than once")
    return text


def _parameters(words, where):
    found = {}
    for word in words:
        if "=" not in word:
            continue
        key, _, value = word.partition("=")
        try:
            found[key.lower()] = float(value)
        except ValueError:
            raise AreaError(f"{where}: '{word}' is not a number") from None
    return found


def _model(words, where):
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise AreaError(f"{where}: no nodes and model")
    return plain[-1].lower(), plain[:-1]


def device_area(words, where="a line"):
    """(kind, um2) of one kit device line: transistor, mos_capacitor, resistor, mim_lower, mim_upper or tub.

    A MOSFET whose drain and source are one node is a capacitor."""
    model, nodes = _model(words, where)
    values = _parameters(words, where)
    times = values.get("m", values.get("mult", 1.0))

    def size(*names):
        missing = [name for name in names if name not in values]
        if missing:
            raise AreaError(f"{where}: {model} has no {missing[0]}")
        sizes = [values[name] for name in names]
        if any(value <= 0 for value in sizes) or times <= 0:
            raise AreaError(f"{where}: {model} has a size that is not positive")
        product = times
        for value in sizes:
            product *= value
        return product

    if model in TRANSISTORS:
        if len(nodes) != 4:
            raise AreaError(f"{where}: a MOSFET needs four nodes, not {len(nodes)}")
        return ("mos_capacitor" if nodes[0].lower() == nodes[2].lower() else "transistor"), size("w", "l")
    if model in RESISTORS:
        return "resistor", size("w", "l")
    if model in MIM:
        return MIM[model], size("w", "l")
    if model in TUBS:
        return "tub", size("area")
    raise AreaError(f"{where}: {model} is not a device type with a known area")


def device_outline(words, where="a line"):
    """Drawn outline in um2 of one MOSFET or poly resistor line, from its fingers, contacts and end caps."""
    model, _ = _model(words, where)
    values = _parameters(words, where)
    times = values.get("m", values.get("mult", 1.0))
    if model in TRANSISTORS:
        fingers = values.get("nf", 1.0)
        if fingers < 1 or fingers != int(fingers):
            raise AreaError(f"{where}: nf = {fingers} is not a whole number of fingers")
        finger_width = values["w"] / fingers
        along = fingers * values["l"] + (fingers + 1) * CONTACTED_DIFFUSION
        return times * (finger_width + END_CAPS) * along
    if model in RESISTORS:
        return times * (values["w"] + END_CAPS) * (values["l"] + RESISTOR_HEADS)
    raise AreaError(f"{where}: {model} has no drawn outline here")


def tally(text, top, cell_areas, leave_out=()):
    """Device areas of subcircuit top, each instance of a subcircuit counted, subcircuits in leave_out counted
    as nothing. Plain capacitors are estimated wire loads and have no area.

    MOS capacitors, cap_mim_m3_1 and cap_mim_m3_2 sit on different layers and are stacked, so a subcircuit's own
    capacitors take the largest of the three totals."""
    try:
        bodies = netlist.subcircuits(text)
    except netlist.NetlistError as error:
        raise AreaError(str(error)) from None
    leave_out = {name.lower() for name in leave_out}
    done = {}

    def visit(cell, path):
        if cell not in bodies:
            raise AreaError(f"no subcircuit {cell} in the netlists")
        if cell in path:
            raise AreaError(f"subcircuit {cell} contains itself")
        if cell in done:
            return done[cell]
        total, stack = Tally(), {"mos_capacitor": 0.0, "mim_lower": 0.0, "mim_upper": 0.0}
        for words in bodies[cell]:
            where = f"{cell}: {words[0]}"
            kind = words[0][0].lower()
            if kind == "c":
                continue
            if kind != "x":
                raise AreaError(f"{where}: element {words[0]} is not a kit device or a subcircuit")
            model, _ = _model(words, where)
            if model.startswith("sky130_fd_pr__"):
                found, area = device_area(words, where)
                if found in stack:
                    stack[found] += area
                else:
                    setattr(total, found, getattr(total, found) + area)
                if found in ("transistor", "resistor"):
                    total.outline += device_outline(words, where)
            elif model.startswith(STANDARD_CELL):
                if model not in cell_areas:
                    raise AreaError(f"{where}: the Liberty has no cell {model}")
                total.cells += cell_areas[model]
            elif model not in leave_out:
                times = _parameters(words, where).get("m", 1.0)
                total.add(visit(model, path + (cell,)), times)
        total.capacitor += max(stack.values())
        done[cell] = total
        return total

    return visit(top.lower(), ())


def instances(text, top, name):
    """How many times subcircuit name is placed within top."""
    bodies = netlist.subcircuits(text)

    def count(cell, path):
        if cell not in bodies:
            return 0
        if cell in path:
            raise AreaError(f"subcircuit {cell} contains itself")
        total = 0
        for words in bodies[cell]:
            if words[0][0].lower() != "x":
                continue
            model = _model(words, cell)[0]
            times = _parameters(words, cell).get("m", 1.0)
            total += times * (1 if model == name.lower() else count(model, path + (cell,)))
        return total

    return count(top.lower(), ())


def liberty_areas(path):
    """Area of every cell of a Liberty file, by name."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is not there")
    areas, cell = {}, None
    for line in path.read_text().splitlines():
        if header := re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line):
            cell = header[1].lower()
        elif (found := re.match(r"\s*area\s*:\s*([-+.\deE]+)\s*;", line)) and cell is not None:
            if cell in areas:
                raise AreaError(f"{path}: cell {cell} has two areas")
            areas[cell] = float(found[1])
    if not areas:
        raise AreaError(f"{path} gives no cell area")
    return areas


# DRAWN CORE
def draw_core(folder):
    """Runs the ring core's layout script into folder and returns the GDS path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ring.gds"
    python = os.environ.get("PYTHON_EXE") or "python3"
    result = subprocess.run([python, str(LAYOUT), str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "layout.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not path.is_file():
        raise AreaError(f"{LAYOUT.name} exited {result.returncode}; log in {folder / 'layout.log'}")
    return path


def drawn_area(path, cell):
    """Bounding-box area in um2 of a cell of a GDS file."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is not there")
    layout = db.Layout()
    layout.read(str(path))
    found = layout.cell(cell)
    if found is None:
        raise AreaError(f"{path} has no cell {cell}")
    box = found.dbbox()
    if box.empty() or box.area() <= 0:
        raise AreaError(f"cell {cell} of {path} is empty")
    return box.width() * box.height()


# LOGIC
def synthesis_script(sources, liberty, top):
    dont_use = " ".join(f"-dont_use {name}" for name in DONT_USE)
    files = " ".join(str(source) for source in sources)
    return (f"read_slang {files} --top {top}\nsynth -top {top} -flatten\n"
            f"dfflibmap -liberty {liberty} {dont_use}\nabc -liberty {liberty} {dont_use}\nopt_clean\n"
            f"tee -o stat.txt stat -liberty {liberty}\n")


def chip_area(report, top):
    """Cell area of top from the report of Yosys's stat -liberty. A cell left unmapped is an error."""
    unmapped = re.findall(r"^\s*\d+\s+(?:\S+\s+)?(\$\S+)\s*$|Area for cell type (\S+) is unknown", report, re.M)
    if unmapped:
        raise AreaError(f"synthesis left {unmapped[0][0] or unmapped[0][1]} unmapped to the library")
    found = re.search(rf"Chip area for (?:top )?module '\\?{re.escape(top)}':\s*([\d.eE+-]+)", report)
    if not found:
        raise AreaError(f"the report gives no chip area for {top}")
    return float(found[1])


def logic_area(folder, sources=None, liberty=LIBERTY, top=LOGIC_TOP):
    """Standard-cell area in um2 of the synthesised logic, before placement."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(RTL.glob("*.sv")) if sources is None else list(sources)
    if not sources:
        raise AreaError("no RTL to synthesise")
    if not Path(liberty).is_file():
        raise AreaError(f"{liberty} is not there")
    (folder / "synth.ys").write_text(synthesis_script(sources, liberty, top))
    result = subprocess.run(["yosys", "-q", "-l", "synth.log", "-s", "synth.ys"], cwd=folder, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise AreaError(f"yosys exited {result.returncode}; log in {folder / 'synth.log'}")
    report = folder / "stat.txt"
    if not report.is_file():
        raise AreaError(f"yosys wrote no {report}")
    return chip_area(report.read_text(), top)


# WHOLE IP
def placed_blocks(text, top, cell_areas, leave_out=()):
    """Each subcircuit placed directly in top with its count and its Tally, subcircuits in leave_out left out.
    Kit devices and standard cells placed in top itself come under top's own name."""
    bodies = netlist.subcircuits(text)
    if top.lower() not in bodies:
        raise AreaError(f"no subcircuit {top} in the netlists")
    leave_out = {name.lower() for name in leave_out}
    counts = {}
    for words in bodies[top.lower()]:
        model = _model(words, top)[0] if words[0][0].lower() == "x" else ""
        if model in bodies and model not in leave_out:
            counts[model] = counts.get(model, 0) + _parameters(words, top).get("m", 1.0)
    blocks = {model: (count, tally(text, model, cell_areas)) for model, count in counts.items()}
    own = tally(text, top, cell_areas, leave_out=leave_out | set(counts))
    if own.devices or own.cells:
        blocks[top.lower()] = (1, own)
    return blocks


def estimate(folder):
    """Area of the IP in um2 and its parts: the drawn ring core, the other analog blocks and the logic."""
    folder = Path(folder)
    text = read_netlists(sorted(BLOCKS.glob("*.spice")))
    cell_areas = liberty_areas(LIBERTY)
    others = tally(text, TOP, cell_areas, leave_out=(CORE,))
    cores = instances(text, TOP, CORE)
    if cores < 1:
        raise AreaError(f"{TOP} places no {CORE}")

    # PACKING FACTOR OF THE DRAWN CORE
    core = tally(text, CORE, cell_areas)
    if core.devices != core.transistor or core.cells or core.transistor <= 0:
        raise AreaError(f"the {CORE} core must hold transistors only for its packing factor")
    drawn = drawn_area(draw_core(folder), CORE)
    # The core's factor over its devices' outlines stands for its wiring and spacing, so it carries to large
    # devices, whose outlines are mostly gate, far better than a factor over W x L would.
    packing = drawn / core.outline

    # OTHER BLOCKS
    def placed(areas):
        return packing * areas.outline + areas.capacitor + areas.tub + areas.cells / UTILISATION

    blocks = {model: count * placed(areas)
              for model, (count, areas) in placed_blocks(text, TOP, cell_areas, (CORE,)).items()}
    devices = placed(others)
    if abs(sum(blocks.values()) - devices) > 1e-6 * devices:
        raise AreaError(f"the blocks placed in {TOP} add up to {sum(blocks.values()):.1f} um2, not {devices:.1f}")

    synthesised = logic_area(folder)
    parts = {"ring_core": cores * drawn, "devices": devices, "logic": synthesised / UTILISATION}
    return {"total": sum(parts.values()), "parts": parts, "packing": packing, "core_devices": core.outline,
            "others": others, "blocks": blocks, "synthesised": synthesised}
