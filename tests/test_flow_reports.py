# ----------------------------------------------------------------------------
# test_flow_reports.py : slack and violation readers of the logic's flow
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

import flow_reports
import sar_flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
def test_worst_hold_path_is_taken_over_groups():
    assert flow_reports.worst_slack(case("hold_fast.rpt"), "hold", "fast") == pytest.approx(0.172)


def test_worst_setup_path_is_taken_over_groups():
    assert flow_reports.worst_slack(case("setup_slow.rpt"), "setup", "slow") == pytest.approx(598.837)


def test_a_violated_path_reads_negative():
    assert flow_reports.worst_slack(case("hold_violated.rpt"), "hold", "fast") == pytest.approx(-0.027)


def test_a_swapped_sign_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack(case("hold_swapped_sign.rpt"), "hold", "fast")


def test_a_garbled_slack_line_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack(case("hold_garbled.rpt"), "hold", "fast")


def test_a_report_of_the_other_check_or_corner_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack(case("hold_fast.rpt"), "setup", "fast")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack(case("hold_fast.rpt"), "hold", "slow")


def test_a_report_in_other_units_fails():
    text = case("hold_fast.rpt").replace(" time 1ns", " time 1ps")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack(text, "hold", "fast")


def test_a_report_without_paths_fails():
    text = case("hold_fast.rpt").split("Startpoint:")[0] + "No paths found.\n"
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack(text, "hold", "fast")


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow_reports.ReportError):
        sar_flow.read(tmp_path / "sar_hold_fast.rpt")


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
def test_violations_are_counted():
    assert flow_reports.violations(case("route_drc.rpt")) == 5


def test_an_empty_report_is_a_clean_route():
    assert flow_reports.violations("") == 0


def test_a_report_cut_inside_a_violation_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.violations(case("route_drc_cut.rpt"))


def test_a_garbled_routing_report_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.violations(case("hold_fast.rpt"))


def test_the_final_count_is_read_from_the_metrics():
    assert flow_reports.routed_violations(case("route_metrics.json")) == 0


def test_garbled_or_missing_metrics_fail():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.routed_violations(case("route_metrics_garbled.json"))
    with pytest.raises(flow_reports.ReportError):
        flow_reports.routed_violations("{}")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.routed_violations("")
