import re
import shutil
import subprocess
from pathlib import Path

from jorvel import svfit

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic"
TOP = "jorvel_logic"

LOCKED_STATE = 10
LOCK_BOUND_CYCLES = 4000  # 80 us, past the 20 us time-out after the longest sequence


class LogicError(RuntimeError):
    """A logic simulation that did not run to its own end, or whose log can't be read."""


# TOOLS
def tools():
    """iverilog and the vvp of the same installation."""
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise LogicError("iverilog is not installed (Debian package iverilog)")
    runtime = Path(compiler).with_name("vvp")
    if not runtime.exists():
        raise LogicError(f"{runtime} is missing beside {compiler}")
    return compiler, str(runtime)


def rtl_files():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise LogicError(f"no RTL in {RTL}")
    return files


def rtl_parameter(name, path=None):
    """Default value of an integer parameter of the top module."""
    text = Path(path or RTL / f"{TOP}.sv").read_text()
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if match is None:
        raise LogicError(f"parameter {name} not found in {path or TOP}")
    return int(match.group(1))


# BUILD AND RUN
def compile_bench(workdir, top_file, fit_svh=None, rtl=None, parameters=None):
    compiler, _ = tools()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sources = [BENCH / top_file]
    if fit_svh is not None:
        if Path(fit_svh).resolve() != (workdir / "fit.svh").resolve():
            shutil.copyfile(fit_svh, workdir / "fit.svh")
        sources.append(BENCH / "pll_model.sv")
    sources += list(rtl or rtl_files())
    binary = workdir / (Path(top_file).stem + ".vvp")
    binary.unlink(missing_ok=True)
    top = Path(top_file).stem
    overrides = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    command = ([compiler, "-g2012", "-I", str(workdir), "-s", top, "-o", str(binary)] + overrides
               + [str(path) for path in sources])
    result = subprocess.run(command, capture_output=True, text=True)
    (workdir / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.exists():
        raise LogicError(f"iverilog failed in {workdir}:\n{result.stderr.strip()}")
    return binary


def simulate(binary, plusargs, log_path):
    """Runs a compiled bench; every bench bounds itself in reference cycles."""
    _, runtime = tools()
    command = [runtime, "-n", str(binary)] + [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp exited with {result.returncode}, log in {log_path}")
    return parse_log(result.stdout, log_path)


# LOG
FIELD = re.compile(r"(\w+)=(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


def _value(text, where):
    if NUMBER.match(text):
        value = float(text)
        return int(value) if re.match(r"^[-+]?\d+$", text) else value
    if re.match(r"^[A-Za-z_][\w]*$", text):
        return text
    raise LogicError(f"unreadable value {text!r} in {where}")


def _fields(line, where):
    body = line.split(None, 1)[1] if " " in line.strip() else ""
    pairs = FIELD.findall(body)
    if not pairs or len(pairs) != len(body.split()):
        raise LogicError(f"unparsed line in {where}: {line.strip()!r}")
    return {name: _value(value, where) for name, value in pairs}


def parse_log(text, where="log"):
    """RESULT, FIT, TABLE, COUNT and FAIL lines of a bench log, which must end in DONE and not in BOUND."""
    result, fit, table, counts, failures = {}, {}, {}, [], []
    done = False
    for line in text.splitlines():
        word = line.split(None, 1)[0] if line.strip() else ""
        if word == "BOUND":
            raise LogicError(f"{where} ended at its cycle bound: {line.strip()}")
        if word == "DONE":
            done = True
        elif word == "RESULT":
            result.update(_fields(line, where))
        elif word == "FIT":
            fit.update(_fields(line, where))
        elif word == "TABLE":
            row = _fields(line, where)
            table[row["band"]] = (row["lo_hz"], row["mid_hz"], row["hi_hz"])
        elif word == "COUNT":
            counts.append(_fields(line, where))
        elif word == "FAIL":
            failures.append(line.strip()[5:])
    if not done:
        raise LogicError(f"{where} did not reach its own end")
    if not result:
        raise LogicError(f"{where} holds no RESULT line")
    return {"result": result, "fit": fit, "table": table, "counts": counts, "failures": failures}


def require(result, names, where="log"):
    missing = [name for name in names if name not in result]
    if missing:
        raise LogicError(f"{where} lacks {', '.join(missing)}")


# LOCK FROM RESET
def run_lock(fit_json_path, n, workdir):
    """Lock from reset at N around the behavioural loop of one fit.

    lock_time_s runs from reset release to lock and is None where the loop never locked. vreg_wait_s is
    the sequencer's own wait for VREG before each count, to hold against the fit's vreg_recovery_s.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    svfit.write_svh(fit_json_path, workdir / "fit.svh")
    binary = compile_bench(workdir, "tb_logic.sv", workdir / "fit.svh")
    log = simulate(binary, {"case": "lock", "n": n, "bound": LOCK_BOUND_CYCLES}, workdir / f"lock_n{n}.log")
    result = log["result"]
    require(result, ("locked", "lock_time_ns", "band", "trim", "band_miss", "cal_error", "timeout", "count_lo",
                     "count_hi", "state"), workdir / f"lock_n{n}.log")
    locked = result["locked"] == 1 and result["state"] == LOCKED_STATE
    return {
        "n": n,
        "locked": locked,
        "lock_time_s": result["lock_time_ns"] * 1e-9 if locked else None,
        "band": result["band"],
        "trim": result["trim"],
        "count_lo": result["count_lo"],
        "count_hi": result["count_hi"],
        "band_miss": bool(result["band_miss"]),
        "cal_error": bool(result["cal_error"]),
        "timeout": bool(result["timeout"]),
        "vreg_wait_s": rtl_parameter("VREG_CYCLES") / log["fit"]["reference_hz"],
        "monitor_failures": log["failures"],
        "log": str(workdir / f"lock_n{n}.log"),
    }
