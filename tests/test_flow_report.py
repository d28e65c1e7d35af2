# ----------------------------------------------------------------------------
# test_flow_report.py  figures of the routed ruby_ctrl
# ----------------------------------------------------------------------------
import json
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import report  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def work_area(tmp_path, slow="flow_sta_slow.rpt", fast="flow_sta_fast.rpt"):
    reports = tmp_path / "reports" / report.STAGE
    logs = tmp_path / "logs" / report.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, slow), reports / "sta_slow.rpt")
    shutil.copy(os.path.join(CASES, fast), reports / "sta_fast.rpt")
    shutil.copy(os.path.join(CASES, "flow_route.json"), logs / "5_2_route.json")
    shutil.copy(os.path.join(CASES, "flow_final.json"), logs / "6_report.json")
    return tmp_path


# ----------------------------------------------------------------------------
# Slacks
# ----------------------------------------------------------------------------

def test_slacks_of_one_corner():
    assert report.read_slacks(case("flow_sta_slow.rpt")) == (19.2311, 0.9634)


def test_negative_slack_keeps_its_sign():
    assert report.read_slacks(case("flow_sta_fast.rpt")) == (19.6302, -0.042)


def test_worst_slack_in_both_orders():
    slow = (19.2311, 0.9634)
    fast = (19.6302, -0.042)
    assert report.worst_slacks([slow, fast]) == (19.2311, -0.042)
    assert report.worst_slacks([fast, slow]) == (19.2311, -0.042)


def test_no_corner_fails():
    with pytest.raises(report.ReportError):
        report.worst_slacks([])


def test_garbled_slack_fails():
    with pytest.raises(report.ReportError):
        report.read_slacks(case("flow_sta_garbled.rpt"))


def test_unconstrained_slack_fails():
    with pytest.raises(report.ReportError):
        report.read_slacks(case("flow_sta_unconstrained.rpt"))


def test_missing_hold_fails():
    text = case("flow_sta_slow.rpt").replace("hold_slack", "hold")
    with pytest.raises(report.ReportError):
        report.read_slacks(text)


def test_repeated_slack_fails():
    text = case("flow_sta_slow.rpt") + "setup_slack 30.0\n"
    with pytest.raises(report.ReportError):
        report.read_slacks(text)


def test_empty_report_fails():
    with pytest.raises(report.ReportError):
        report.read_slacks("")


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def test_route_counts():
    metrics = json.loads(case("flow_route.json"))
    assert report.count_violations(metrics, report.ROUTE_COUNTS) == 4


def test_final_counts():
    metrics = json.loads(case("flow_final.json"))
    assert report.count_violations(metrics, report.FINAL_COUNTS) == 7


def test_missing_count_fails():
    metrics = json.loads(case("flow_route.json"))
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(report.ReportError):
        report.count_violations(metrics, report.ROUTE_COUNTS)


@pytest.mark.parametrize("value", [-1, 1.5, "0", None, True])
def test_count_that_is_not_a_count_fails(value):
    metrics = json.loads(case("flow_route.json"))
    metrics["detailedroute__route__drc_errors"] = value
    with pytest.raises(report.ReportError):
        report.count_violations(metrics, report.ROUTE_COUNTS)


# ----------------------------------------------------------------------------
# Whole work area
# ----------------------------------------------------------------------------

def test_figures_of_a_work_area(tmp_path, capsys):
    assert report.main([str(work_area(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 19.231",
        "hold_slack_ns = -0.042",
        "route_violations = 11",
    ]


def test_corners_swapped_give_the_same_worst(tmp_path, capsys):
    work = work_area(tmp_path, slow="flow_sta_fast.rpt", fast="flow_sta_slow.rpt")
    assert report.main([str(work)]) == 0
    assert "hold_slack_ns = -0.042" in capsys.readouterr().out


@pytest.mark.parametrize("missing", [
    "reports/{stage}/sta_slow.rpt",
    "reports/{stage}/sta_fast.rpt",
    "logs/{stage}/5_2_route.json",
    "logs/{stage}/6_report.json",
])
def test_missing_file_fails(tmp_path, capsys, missing):
    work = work_area(tmp_path)
    os.remove(work / missing.format(stage=report.STAGE))
    assert report.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_metrics_fail(tmp_path, capsys):
    work = work_area(tmp_path)
    (work / "logs" / report.STAGE / "6_report.json").write_text('{"finish__timing__drv__max_slew": 0,')
    assert report.main([str(work)]) == 1
    assert capsys.readouterr().out == ""
