import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "sweeps" / "crossings.toml"
RUNS = ROOT / "build" / "sim" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.rst"
FINDINGS = "Findings\n--------\n"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# signoff's status words, by how the crossing table shows them
VERDICTS = {"met": "met", "missed": "missed", "measured": "recorded", "not measured": "no figure"}


class CrossingError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str  # res and cap together, as sky130 takes them


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    about: str
    unit: str


@dataclass(frozen=True)
class Cell:
    value: float | None
    verdict: str
    limit: str
    netlist: str | None


# CONFIGURATION
def read_config(path=CONFIG):
    """Corners and rows of the crossings configuration, in file order."""
    path = Path(path)
    if not path.exists():
        raise CrossingError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            passives = entry.get("res", "nominal")
            if entry.get("cap", "nominal") != passives:
                raise CrossingError(f"{path}: corner {entry['name']} sets res and cap apart")
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  passives))
        except KeyError as missing:
            raise CrossingError(f"{path}: a corner without {missing}") from None
    rows = []
    for entry in data.get("spec", []):
        bench, _, figure = entry.get("figure", "").partition(".")
        if not entry.get("name") or not bench or not figure:
            raise CrossingError(f"{path}: a row without a name or a BENCH.FIGURE")
        rows.append(Row(entry["name"], bench, figure, entry.get("about", entry["name"]), entry.get("unit", "")))
    if not corners or not rows:
        raise CrossingError(f"{path} has no corners or no rows")
    return corners, rows


# RUN FILES
def value_lines(path, error=ValueError):
    """(line number, row, where, value, netlist) of every line of a signoff values.csv, with its value checked."""
    path = Path(path)
    if not path.exists():
        raise error(f"{path} is missing")
    lines = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise error(f"{path}: columns {reader.fieldnames}, not {VALUE_COLUMNS}")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise error(f"{path}:{number}: {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise error(f"{path}:{number}: {value} is not finite")
            lines.append((number, line["row"], line["where"], value, line["netlist"]))
    return lines


def read_values(path, corner):
    """(value, netlist) by row from one run's values.csv, every line at the given corner."""
    values = {}
    for number, row, where, value, netlist in value_lines(path, CrossingError):
        if where != corner:
            raise CrossingError(f"{path}:{number}: a value at {where!r} in the run at {corner}")
        if row in values:
            raise CrossingError(f"{path}:{number}: row {row} twice")
        values[row] = (value, netlist)
    return values


def read_table(path):
    """(limit, status) by row description from one run's table.md."""
    path = Path(path)
    if not path.exists():
        raise CrossingError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_COLUMNS or set("".join(cells[1])) != {"-"}:
        raise CrossingError(f"{path} does not start with signoff's table heading")
    table = {}
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_COLUMNS):
            raise CrossingError(f"{path}:{number}: {len(row)} columns, not {len(TABLE_COLUMNS)}")
        about, limit, status = row[0], row[1], row[-1]
        table[about] = (limit, status)
    return table


def verdict(status):
    """met, missed, recorded (a row with no limit) or no figure, from signoff's status of a row."""
    for words in sorted(VERDICTS, key=len, reverse=True):
        if status == words or status.startswith(words + " "):
            return VERDICTS[words]
    raise CrossingError(f"status {status!r} is not one that signoff writes")


# TABLE
def collect(corners, rows, runs=RUNS):
    """Cell by (row name, corner name), from the runs of each bench at each corner in runs/BENCH_CORNER."""
    cells = {}
    for bench in dict.fromkeys(row.bench for row in rows):
        for corner in corners:
            folder = Path(runs) / f"{bench}_{corner.name}" / "spec"
            values = read_values(folder / "values.csv", corner.name)
            table = read_table(folder / "table.md")
            own = [row for row in rows if row.bench == bench]
            stray = set(values) - {row.name for row in own}
            if stray:
                raise CrossingError(f"{folder}: rows {sorted(stray)} are not the {bench} bench's")
            for row in own:
                if row.about not in table:
                    raise CrossingError(f"{folder / 'table.md'} has no row {row.name} ({row.about})")
                limit, status = table[row.about]
                judged = verdict(status)
                value, netlist = values.get(row.name, (None, None))
                if (value is None) != (judged == "no figure"):
                    raise CrossingError(f"{folder}: row {row.name} is {status!r} with value {value}")
                cells[row.name, corner.name] = Cell(value, judged, limit, netlist)
    return cells


def limit_text(row, corners, cells):
    limits = {cells[row.name, corner.name].limit for corner in corners}
    if len(limits) != 1:
        raise CrossingError(f"row {row.name} has limits {sorted(limits)} at different corners")
    limit = limits.pop()
    if limit == "no limit":
        return "none"
    return f"{limit} {row.unit}".strip()


def cell_text(cell):
    if cell.value is None:
        return "no figure"
    return f"{cell.value:.4g} {cell.verdict}"


def simple_table(heading, lines):
    """An RST simple table."""
    widths = [max(len(str(line[column])) for line in [heading] + lines) for column in range(len(heading))]
    rule = "  ".join("=" * width for width in widths)

    def text(line):
        return "  ".join(str(field).ljust(width) for field, width in zip(line, widths)).rstrip()

    return "\n".join([rule, text(heading), rule] + [text(line) for line in lines] + [rule]) + "\n"


def passives_text(passives):
    return {"low": "low", "high": "high", "nominal": "typical"}.get(passives, passives)


def render(corners, rows, cells, commit, minutes=None):
    """The generated part of the document, down to the Findings heading."""
    netlists = sorted({cell.netlist for cell in cells.values() if cell.netlist})
    view = " and ".join(netlists) if netlists else "no netlist"
    run = f"Run: make crossings on the tree of commit {commit}, {view}"
    if minutes is not None:
        run += f", {minutes:.0f} minutes of wall time with three runs at once"
    corner_lines = [(corner.name, corner.process, f"{corner.vdd:g} V", f"{corner.temp:g} °C",
                     passives_text(corner.passives)) for corner in corners]
    result_lines = [(row.bench, row.figure, limit_text(row, corners, cells))
                    + tuple(cell_text(cells[row.name, corner.name]) for corner in corners) for row in rows]
    missed = sum(cell.verdict == "missed" for cell in cells.values())
    empty = sum(cell.verdict == "no figure" for cell in cells.values())
    return "\n".join([
        ".. Generated by tools/crossings.py (make crossings) down to the Findings heading. The text from Findings on"
        " is kept from the file it replaces.",
        "",
        "Crossing runs",
        "=============",
        "",
        "The sign-off corners pair slow transistors with slow passives and fast with fast. The crossings below take "
        "the other pairings that the specification's 1.8 V ±5 % and −40 to 125 °C allow, and each block's shortest "
        "bench runs once at each of them, outside CI. The rows copy the limits of the binding rows of the same "
        "benches. Figures that no row binds at these corners are recorded without a limit.",
        "",
        simple_table(("Crossing", "Process", "VDD", "Temperature", "Resistors and capacitors"), corner_lines),
        "Results",
        "-------",
        "",
        run + ".",
        f"Missed entries: {missed}. Entries without a figure: {empty}.",
        "",
        simple_table(("Bench", "Figure", "Limit") + tuple(corner.name for corner in corners), result_lines),
    ])


def kept_text(path):
    """The hand-written part of an earlier document, from the Findings heading on."""
    path = Path(path)
    if not path.exists():
        return ""
    text = "\n" + path.read_text()
    start = text.find("\n" + FINDINGS)
    return text[start + 1:] if start >= 0 else ""


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--out", default=str(DOCUMENT))
    parser.add_argument("--commit", required=True, help="commit whose tree was run")
    parser.add_argument("--minutes", type=float, help="wall time of the whole run")
    arguments = parser.parse_args(argv)

    corners, rows = read_config(arguments.config)
    cells = collect(corners, rows, arguments.runs)
    text = render(corners, rows, cells, arguments.commit, arguments.minutes)
    kept = kept_text(arguments.out)
    Path(arguments.out).write_text(text + ("\n" + kept if kept else ""))

    for (name, corner), cell in cells.items():
        if cell.verdict in ("missed", "no figure"):
            print(f"{name} at {corner}: {cell_text(cell)}")
    print(f"table of {len(rows)} rows at {len(corners)} crossings in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
