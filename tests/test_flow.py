# ==============================================================================
# test_flow.py  Report parsing of the OpenROAD flow script
# ==============================================================================
import os

import pytest

from gopiq import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROUTE_LOG = os.path.join(CASES, "flow_route.log")
DRC_REPORT = os.path.join(CASES, "flow_drc.rpt")
SLOW = os.path.join(CASES, "flow_derated_slow.rpt")
FAST = os.path.join(CASES, "flow_derated_fast.rpt")
GARBLED = os.path.join(CASES, "flow_derated_garbled.rpt")


def case(path):
    return flow.read_text(path)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def test_known_corner_slacks():
    assert flow.worst_slacks(case(SLOW)) == pytest.approx((57.432, 0.681), abs=1e-9)
    assert flow.worst_slacks(case(FAST)) == pytest.approx((61.102, 0.208), abs=1e-9)


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_corner_wins_in_either_order(order):
    assert flow.corner_slacks(list(order)) == pytest.approx((57.432, 0.208), abs=1e-9)


def test_violated_hold_reads_negative():
    report = case(FAST).replace("0.208   slack (MET)", "-0.208   slack (VIOLATED)")
    report = report.replace("worst slack min 0.208", "worst slack min -0.208")
    assert flow.worst_slacks(report)[1] == pytest.approx(-0.208, abs=1e-9)


def test_truncated_report_fails():
    with pytest.raises(flow.FlowReportError):
        flow.worst_slacks(case(GARBLED))


def test_summary_against_paths_fails():
    report = case(SLOW).replace("worst slack max 57.432", "worst slack max 28.716")
    with pytest.raises(flow.FlowReportError):
        flow.worst_slacks(report)


def test_unconstrained_design_fails():
    report = "No paths found.\nNo paths found.\nworst slack max INF\nworst slack min INF\n"
    with pytest.raises(flow.FlowReportError):
        flow.worst_slacks(report)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(flow.FlowReportError):
        flow.corner_slacks([SLOW, str(tmp_path / "derated_fast.rpt")])


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def test_clean_route():
    assert flow.route_violations(case(ROUTE_LOG), "") == (0, 0)


def test_last_count_of_the_log_wins():
    log = case(ROUTE_LOG).replace(
        "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
        "Design area",
        "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n"
        "Design area")
    assert flow.route_violations(log, "") == (0, 2)


def test_drc_report_raises_the_count():
    assert flow.route_violations(case(ROUTE_LOG), case(DRC_REPORT)) == (3, 0)


def test_unfinished_route_fails():
    log = case(ROUTE_LOG).replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(flow.FlowReportError):
        flow.route_violations(log, "")


def test_route_log_without_antenna_check_fails():
    log = case(ROUTE_LOG).replace("ANT-0002", "ANT-XXXX")
    with pytest.raises(flow.FlowReportError):
        flow.route_violations(log, "")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_main_prints_the_three_figures(capsys):
    assert flow.main(["--route-log", ROUTE_LOG, "--drc-report", DRC_REPORT, SLOW, FAST]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["violations = 3", "setup_slack_ns = 57.432", "hold_slack_ns = 0.208"]


def test_main_prints_nothing_on_a_missing_report(capsys, tmp_path):
    missing = str(tmp_path / "5_route_drc.rpt")
    assert flow.main(["--route-log", ROUTE_LOG, "--drc-report", missing, SLOW, FAST]) == 1
    assert capsys.readouterr().out == ""


def test_main_prints_nothing_on_a_garbled_report(capsys):
    assert flow.main(["--route-log", ROUTE_LOG, "--drc-report", DRC_REPORT, SLOW, GARBLED]) == 1
    assert capsys.readouterr().out == ""
