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


def test_output_window():
    print("earliest 1.2345 and latest 2.9 ns, then 0.4 and 1.1 ns")
    assert flowreport.output_window_ns(text("slack_setup_worse.txt")) == pytest.approx((1.2345, 2.9))
    assert flowreport.output_window_ns(text("slack_hold_worse.txt")) == pytest.approx((0.4, 1.1))


def test_output_window_rejects_missing_garbled_and_reversed():
    print("no window sections, arrivals that disagree, a reversed window and a setup path as min")
    for name in ("slack_no_window.txt", "window_garbled.txt", "window_reversed.txt",
                 "window_wrong_path.txt"):
        with pytest.raises(FlowReportError):
            flowreport.output_window_ns(text(name))
    with pytest.raises(FlowReportError):
        flowreport.output_window_ns(text("slack_setup_worse.txt") * 2)


def main_lines(capsys, slow, fast):
    capsys.readouterr()
    status = flowreport.main([
        "--drc", str(CASES / "route_drc_two.rpt"), "--route-log", str(CASES / "route_two.log"),
        "--slow", str(CASES / slow), "--fast", str(CASES / fast), "--power", str(CASES / "power.txt")])
    return status, capsys.readouterr().out.splitlines()


def test_main_prints_figures(capsys):
    print("whole report set gives the figure lines, the window over both corners")
    status, lines = main_lines(capsys, "slack_setup_worse.txt", "slack_hold_worse.txt")
    assert status == 0
    assert lines == ["violations = 3", "slack_slow_ns = -0.300", "slack_fast_ns = -0.040",
                     "output_window_slow_min_ns = 1.234", "output_window_slow_max_ns = 2.900",
                     "output_window_fast_min_ns = 0.400", "output_window_fast_max_ns = 1.100",
                     "output_window_min_ns = 0.400", "output_window_max_ns = 2.900",
                     "power_mw = 1.000"]


def test_main_window_in_both_orders(capsys):
    print("corners swapped, the window still spans 0.4 to 2.9 ns")
    status, lines = main_lines(capsys, "slack_hold_worse.txt", "slack_setup_worse.txt")
    assert status == 0
    assert "output_window_min_ns = 0.400" in lines and "output_window_max_ns = 2.900" in lines
    assert "output_window_slow_min_ns = 0.400" in lines and "output_window_fast_max_ns = 2.900" in lines


def test_main_fails_without_window(capsys):
    print("a timing report without the window section fails")
    status, lines = main_lines(capsys, "slack_setup_worse.txt", "slack_no_window.txt")
    assert status == 1 and lines == []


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
