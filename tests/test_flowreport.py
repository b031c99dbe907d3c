# Logic flow figure tests

from pathlib import Path

import pytest

from hibskew import flowreport
from hibskew.flowreport import FlowReportError

CASES = Path(__file__).parent / "cases" / "flowreport"


def text(name):
    return (CASES / name).read_text()


def test_route_violations():
    print("two listed route violations, none in an empty report")
    assert flowreport.route_violations(text("route_drc_two.rpt")) == 2
    assert flowreport.route_violations(text("route_drc_clean.rpt")) == 0


def test_route_log_takes_last_iteration():
    print("route log counts 41 then 2")
    assert flowreport.route_log_violations(text("route_two.log")) == 2
    with pytest.raises(FlowReportError):
        flowreport.route_log_violations("")


def test_antenna_takes_last_check():
    print("antenna checks find 4 then 1 pins")
    assert flowreport.antenna_violations(text("route_two.log")) == 1
    assert flowreport.antenna_violations(text("route_clean.log")) == 0
    with pytest.raises(FlowReportError):
        flowreport.antenna_violations(text("route_no_antenna.log"))


def test_worst_slack_both_orders():
    print("hold worse, then setup worse")
    assert flowreport.worst_slack_ns(text("slack_hold_worse.txt")) == pytest.approx(-0.04)
    assert flowreport.worst_slack_ns(text("slack_setup_worse.txt")) == pytest.approx(-0.3)


def test_worst_slack_rejects_missing_and_infinite():
    print("unconstrained or missing slack fails")
    with pytest.raises(FlowReportError):
        flowreport.worst_slack_ns(text("slack_infinite.txt"))
    with pytest.raises(FlowReportError):
        flowreport.worst_slack_ns("worst slack max 0.5\n")


def test_total_power():
    print("1.00e-03 W total reads as 1 mW")
    assert flowreport.total_power_mw(text("power.txt")) == pytest.approx(1.0)
    with pytest.raises(FlowReportError):
        flowreport.total_power_mw(text("power_garbled.txt"))
    with pytest.raises(FlowReportError):
        flowreport.total_power_mw("")


def test_main_prints_figures(capsys):
    print("whole report set gives four figure lines")
    capsys.readouterr()
    status = flowreport.main([
        "--drc", str(CASES / "route_drc_two.rpt"), "--route-log", str(CASES / "route_two.log"),
        "--slow", str(CASES / "slack_setup_worse.txt"),
        "--fast", str(CASES / "slack_hold_worse.txt"), "--power", str(CASES / "power.txt")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines == ["violations = 3", "slack_slow_ns = -0.300", "slack_fast_ns = -0.040",
                     "power_mw = 1.000"]


def test_main_fails_on_mismatch_and_missing(capsys):
    print("report and log disagree, then a report is missing")
    capsys.readouterr()
    common = ["--slow", str(CASES / "slack_setup_worse.txt"),
              "--fast", str(CASES / "slack_hold_worse.txt"), "--power", str(CASES / "power.txt")]
    assert flowreport.main(["--drc", str(CASES / "route_drc_clean.rpt"),
                            "--route-log", str(CASES / "route_two.log")] + common) == 1
    assert flowreport.main(["--drc", str(CASES / "absent.rpt"),
                            "--route-log", str(CASES / "route_clean.log")] + common) == 1
    assert capsys.readouterr().out == ""
