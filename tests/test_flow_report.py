import pathlib
import shutil

import pytest

from bomret import flow_report
from bomret.flow_report import FlowReportError

CASES = pathlib.Path(__file__).parent / "cases"


def work_home(tmp_path, corners="flow_corners.rpt", route="flow_route.json"):
    reports = tmp_path / "reports" / flow_report.STAGE
    logs = tmp_path / "logs" / flow_report.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corners:
        shutil.copy(CASES / corners, reports / "6_corners.rpt")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    return tmp_path


# CORNER SLACKS
def test_each_corner_keeps_its_worst_group():
    slacks = flow_report.corner_slacks(CASES / "flow_corners.rpt")
    assert slacks == {("slow", "setup"): -0.412, ("slow", "hold"): 0.280,
                      ("fast", "setup"): 2.217, ("fast", "hold"): -0.027}


@pytest.mark.parametrize("case", ["flow_corners.rpt", "flow_corners_swapped.rpt"])
def test_worst_over_corners_in_either_order(case):
    slacks = flow_report.corner_slacks(CASES / case)
    assert flow_report.worst_slack(slacks, "setup") == -0.412
    assert flow_report.worst_slack(slacks, "hold") == -0.027


def test_swapped_corners_swap_their_slacks():
    slacks = flow_report.corner_slacks(CASES / "flow_corners_swapped.rpt")
    assert slacks[("fast", "setup")] == -0.412
    assert slacks[("slow", "setup")] == 2.217


@pytest.mark.parametrize("case", ["flow_corners_garbled.rpt", "flow_corners_no_paths.rpt",
                                  "flow_corners_one_corner.rpt", "flow_route.json"])
def test_bad_corner_report_fails(case):
    with pytest.raises(FlowReportError):
        flow_report.corner_slacks(CASES / case)


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(FlowReportError):
        flow_report.corner_slacks(tmp_path / "6_corners.rpt")


# ROUTE
def test_route_violations_read_from_final_count():
    assert flow_report.route_violations(CASES / "flow_route.json") == 3


@pytest.mark.parametrize("case", ["flow_route_missing.json", "flow_route_garbled.json", "flow_corners.rpt"])
def test_bad_route_metrics_fail(case):
    with pytest.raises(FlowReportError):
        flow_report.route_violations(CASES / case)


# WHOLE RUN
def test_figures_of_a_run(tmp_path):
    found = flow_report.figures(work_home(tmp_path))
    assert found == {"route_violations": 3, "setup_slack_ns": -0.412, "hold_slack_ns": -0.027}


@pytest.mark.parametrize("missing", ["corners", "route"])
def test_run_without_a_report_fails(tmp_path, missing):
    with pytest.raises(FlowReportError):
        flow_report.figures(work_home(tmp_path, **{missing: None}))
