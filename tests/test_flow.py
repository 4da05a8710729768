import shutil
from pathlib import Path

import pytest

from jorvel import flow_reports
from jorvel.flow_reports import FlowReportError

CASES = Path(__file__).resolve().parent / "cases"
SLACK_REPORT = CASES / "flow_corner_slack.rpt"
VIOLATED_REPORT = CASES / "flow_corner_slack_violated.rpt"
ROUTE_METRICS = CASES / "flow_route.json"
FINAL_METRICS = CASES / "flow_report.json"
FINAL_LOG = CASES / "flow_report_log.txt"
UNROUTED_WARNING = "[WARNING ODB-0232] Net {} is not routed."


def path_blocks(text):
    blocks = text.split("Startpoint:")
    return blocks[0], ["Startpoint:" + block for block in blocks[1:]]


# SLACK
def test_corner_slacks_read_back():
    slacks = flow_reports.corner_slacks(SLACK_REPORT.read_text())
    assert slacks == {("slow", "min"): 0.1717, ("slow", "max"): 0.33, ("fast", "min"): 0.0836, ("fast", "max"): 2.571}


def test_worst_corner_picked_either_way():
    # Setup is worse at slow, listed first, and hold at fast, listed second.
    slacks = flow_reports.corner_slacks(SLACK_REPORT.read_text())
    assert flow_reports.worst_slack(slacks, "max") == 0.33
    assert flow_reports.worst_slack(slacks, "min") == 0.0836

    head, blocks = path_blocks(SLACK_REPORT.read_text())
    reversed_slacks = flow_reports.corner_slacks(head + "".join(reversed(blocks)))
    assert reversed_slacks == slacks


def test_worst_path_within_corner():
    text = SLACK_REPORT.read_text().replace("0.1717   slack (MET)", "0.9717   slack (MET)")
    slacks = flow_reports.corner_slacks(text)
    assert slacks[("slow", "min")] == 0.6254


def test_negative_slack_stays_negative():
    slacks = flow_reports.corner_slacks(VIOLATED_REPORT.read_text())
    assert slacks[("slow", "max")] == -0.12
    assert flow_reports.worst_slack(slacks, "max") == -0.12


def test_violation_rounding_to_zero_stays_negative():
    text = VIOLATED_REPORT.read_text().replace("-0.1200   slack (VIOLATED)", "-0.0000   slack (VIOLATED)")
    assert flow_reports.corner_slacks(text)[("slow", "max")] < 0


@pytest.mark.parametrize("old, new", [
    ("0.3300   slack (MET)", "0.33O0   slack (MET)"),
    ("0.3300   slack (MET)", "-0.3300   slack (MET)"),
    ("0.3300   slack (MET)", "0.3300   slack (VIOLATED)"),
    ("Path Type: max", "Path Type: mux"),
    ("Corner: fast", "Corner: fast corner"),
])
def test_garbled_slack_report_fails(old, new):
    text = SLACK_REPORT.read_text()
    assert old in text
    with pytest.raises(FlowReportError, match="line"):
        flow_reports.corner_slacks(text.replace(old, new, 1))


def test_missing_corner_fails():
    head, blocks = path_blocks(SLACK_REPORT.read_text())
    slow_only = head + "".join(block for block in blocks if "Corner: fast" not in block)
    with pytest.raises(FlowReportError, match="at corner fast"):
        flow_reports.corner_slacks(slow_only)


# METRICS AND ROUTING
def test_metrics_read_back():
    assert flow_reports.count_metric(flow_reports.read_metrics(ROUTE_METRICS), "detailedroute__route__drc_errors") == 0
    final = flow_reports.read_metrics(FINAL_METRICS)
    assert flow_reports.count_metric(final, "finish__design__instance__count__stdcell") == 1681
    assert flow_reports.metric(final, "finish__design__instance__area__stdcell") == 13235.2


def test_missing_or_garbled_metric_fails(tmp_path):
    final = flow_reports.read_metrics(FINAL_METRICS)
    with pytest.raises(FlowReportError, match="missing"):
        flow_reports.metric(final, "finish__design__instance__count__macros")
    with pytest.raises(FlowReportError, match="not a number"):
        flow_reports.metric({"drc": "0"}, "drc")
    with pytest.raises(FlowReportError, match="not a count"):
        flow_reports.count_metric({"drc": 1.5}, "drc")

    garbled = tmp_path / "6_report.json"
    garbled.write_text(FINAL_METRICS.read_text().replace(": 1681,", ": 16 81,"))
    with pytest.raises(FlowReportError, match="unreadable"):
        flow_reports.read_metrics(garbled)


def test_unrouted_nets_counted():
    text = FINAL_LOG.read_text()
    assert flow_reports.unrouted_nets(text) == 0
    warnings = "\n".join(UNROUTED_WARNING.format(net) for net in ("_0000_", "pwrite"))
    routed_check = "design_is_routed -verbose\n"
    assert flow_reports.unrouted_nets(text.replace(routed_check, routed_check + warnings + "\n")) == 2


def test_routing_check_absent_or_garbled_fails():
    text = FINAL_LOG.read_text()
    with pytest.raises(FlowReportError, match="no routing check"):
        flow_reports.unrouted_nets(text.replace("design_is_routed -verbose", ""))
    garbled = text.replace("design_is_routed -verbose\n", "design_is_routed -verbose\n[WARNING ODB-0232] Net pwrite\n")
    with pytest.raises(FlowReportError, match="unparsed"):
        flow_reports.unrouted_nets(garbled)


# FIGURES
def stage_tree(tmp_path):
    folders = flow_reports.stage_folders(tmp_path)
    for folder in folders.values():
        folder.mkdir(parents=True)
    shutil.copy(ROUTE_METRICS, folders["logs"] / "5_2_route.json")
    shutil.copy(FINAL_METRICS, folders["logs"] / "6_report.json")
    shutil.copy(FINAL_LOG, folders["logs"] / "6_report.log")
    shutil.copy(SLACK_REPORT, folders["reports"] / "6_corner_slack.rpt")
    return folders


def test_figures_from_flow_tree(tmp_path):
    folders = stage_tree(tmp_path)
    log = folders["logs"] / "6_report.log"
    log.write_text(log.read_text().replace("design_is_routed -verbose\n",
                                           "design_is_routed -verbose\n" + UNROUTED_WARNING.format("_0007_") + "\n"))
    route = folders["logs"] / "5_2_route.json"
    drc = '"detailedroute__route__drc_errors": {}'
    route.write_text(route.read_text().replace(drc.format(0), drc.format(3)))

    figures = flow_reports.flow_figures(tmp_path)
    assert figures["violations"] == 4
    assert figures["setup_slack_ns"] == 0.33 and figures["hold_slack_ns"] == 0.0836
    assert figures["cells"] == 1681
    assert figures["design_area_um2"] == 13235.2
    assert figures["utilization_pct"] == pytest.approx(47.3797)


@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json", "6_report.log", "6_corner_slack.rpt"])
def test_missing_report_fails(tmp_path, name):
    folders = stage_tree(tmp_path)
    for folder in folders.values():
        (folder / name).unlink(missing_ok=True)
    with pytest.raises(FlowReportError, match="missing"):
        flow_reports.flow_figures(tmp_path)
