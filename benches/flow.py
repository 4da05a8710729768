import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jorvel import flow_reports  # noqa: E402
from jorvel.flow_reports import FlowReportError  # noqa: E402

WORK_HOME = ROOT / "build" / "flow"
DESIGN_CONFIG = ROOT / "flow" / "config.mk"
CORES = 2
LOG_TAIL_LINES = 40
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow(flow_home):
    shutil.rmtree(WORK_HOME, ignore_errors=True)
    WORK_HOME.mkdir(parents=True)

    # Yosys's abc hangs with a long TMPDIR. A calling make's variables must not reach the flow's own.
    environment = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    environment["TMPDIR"] = "/tmp"

    # The flow's make lvs fails as installed, so the run stops at finish and the layout is not compared.
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={DESIGN_CONFIG}", f"WORK_HOME={WORK_HOME}",
               f"NUM_CORES={CORES}", "finish"]
    log_path = WORK_HOME / "make.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-LOG_TAIL_LINES:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"make finish exited with {result.returncode}, log in {log_path}")


def main():
    os.nice(10)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at OpenROAD-flow-scripts")

    start = time.monotonic()
    run_flow(flow_home)
    print(f"flow: finished in {(time.monotonic() - start) / 60:.1f} minutes, results in {WORK_HOME}", file=sys.stderr)

    try:
        figures = flow_reports.flow_figures(WORK_HOME)
    except FlowReportError as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
