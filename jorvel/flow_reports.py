import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
SETUP = "max"
HOLD = "min"
SLACK_DIGITS = 4  # report_checks -digits in flow/final_checks.tcl

PATH_TYPE = re.compile(r"Path Type: (min|max)")
CORNER = re.compile(r"Corner: (\w+)")
SLACK = re.compile(r"(-?\d+\.\d+) +slack \((MET|VIOLATED)\)")
ROUTING_CHECK = "design_is_routed -verbose"
UNROUTED = re.compile(r"\[WARNING ODB-0232\] Net \S+ is not routed\.")


class FlowReportError(Exception):
    pass


# FILES
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"flow report {path} is missing")
    return path.read_text()


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"unreadable metrics in {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics table")
    return metrics


def metric(metrics, key):
    if key not in metrics:
        raise FlowReportError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"metric {key} is not a number: {value!r}")
    return value


def count_metric(metrics, key):
    value = metric(metrics, key)
    if value != int(value) or value < 0:
        raise FlowReportError(f"metric {key} is not a count: {value!r}")
    return int(value)


# SLACK
def corner_slacks(text, corners=CORNERS):
    """Worst slack in ns for each (corner, path type) over the report_checks paths in text."""
    worst = {}
    path_type = corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("Startpoint:"):
            path_type = corner = None
        elif line.startswith("Path Type:"):
            match = PATH_TYPE.fullmatch(line)
            if not match:
                raise FlowReportError(f"line {number}: unparsed path type: {line!r}")
            path_type = match.group(1)
        elif line.startswith("Corner:"):
            match = CORNER.fullmatch(line)
            if not match:
                raise FlowReportError(f"line {number}: unparsed corner: {line!r}")
            corner = match.group(1)
        elif "slack (" in line:
            match = SLACK.fullmatch(line)
            if not match:
                raise FlowReportError(f"line {number}: unparsed slack: {line!r}")
            if path_type is None or corner is None:
                raise FlowReportError(f"line {number}: slack of a path with no path type or corner")
            text_value, status = match.groups()
            if text_value.startswith("-") != (status == "VIOLATED"):
                raise FlowReportError(f"line {number}: slack {text_value} marked {status}")
            value = float(text_value)
            # A violation that rounds to zero is kept below zero.
            if status == "VIOLATED" and value == 0.0:
                value = -0.5 * 10.0 ** -SLACK_DIGITS
            key = (corner, path_type)
            worst[key] = min(worst.get(key, math.inf), value)
            path_type = corner = None
    for corner in corners:
        for path_type in (SETUP, HOLD):
            if (corner, path_type) not in worst:
                raise FlowReportError(f"no {path_type} path at corner {corner}")
    return worst


def worst_slack(slacks, path_type, corners=CORNERS):
    return min(slacks[(corner, path_type)] for corner in corners)


# ROUTING
def unrouted_nets(log_text):
    """Nets named unrouted by the routing check in the final step's log."""
    lines = [line.strip() for line in log_text.splitlines()]
    if ROUTING_CHECK not in lines:
        raise FlowReportError("the final log has no routing check")
    count = 0
    for number, line in enumerate(lines[lines.index(ROUTING_CHECK) + 1:], 1):
        if line.startswith("[WARNING ODB-0232]"):
            if not UNROUTED.fullmatch(line):
                raise FlowReportError(f"unparsed routing warning: {line!r}")
            count += 1
    return count


# FIGURES
def stage_folders(work_home, platform="sky130hd", design="jorvel_logic", variant="base"):
    work_home = Path(work_home)
    return {kind: work_home / kind / platform / design / variant for kind in ("logs", "reports", "results")}


def flow_figures(work_home):
    folders = stage_folders(work_home)
    route = read_metrics(folders["logs"] / "5_2_route.json")
    final = read_metrics(folders["logs"] / "6_report.json")
    slacks = corner_slacks(read_text(folders["reports"] / "6_corner_slack.rpt"))
    unrouted = unrouted_nets(read_text(folders["logs"] / "6_report.log"))

    drc = count_metric(route, "detailedroute__route__drc_errors")
    figures = {
        "violations": drc + unrouted,
        "setup_slack_ns": worst_slack(slacks, SETUP),
        "hold_slack_ns": worst_slack(slacks, HOLD),
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slacks[(corner, SETUP)]
        figures[f"hold_slack_{corner}_ns"] = slacks[(corner, HOLD)]
    figures["drc_violations"] = drc
    figures["unrouted_nets"] = unrouted
    figures["cells"] = count_metric(final, "finish__design__instance__count__stdcell")
    figures["design_area_um2"] = metric(final, "finish__design__instance__area__stdcell")
    figures["utilization_pct"] = 100.0 * metric(final, "finish__design__instance__utilization__stdcell")
    return figures
