# ============================================================================
# test_flow.py    Report parsing of the logic flow
# ============================================================================

from pathlib import Path

import pytest

from saflo import flow_report
from saflo.flow_report import FlowReportError

CASES = Path(__file__).parent / "cases" / "flow"

# OpenSTA logs of the routed logic from flow/sta.tcl. The violated one is
# the fast corner timed with a hold uncertainty of 0.5 ns in place of 0.1 ns.
SLOW = CASES / "sta_slow.log"
FAST_VIOLATED = CASES / "sta_fast_hold_violated.log"

# The detailed router's report and log of the flow's own run, and of a run
# stopped after its second iteration with 14 violations left
DRC_CLEAN = CASES / "drc_clean.rpt"
ROUTE_CLEAN = CASES / "route_clean.log"
DRC_UNFINISHED = CASES / "drc_unfinished.rpt"
ROUTE_UNFINISHED = CASES / "route_unfinished.log"


def text(path):
    return path.read_text()


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slow_corner_slacks():
    assert flow_report.corner_slacks(text(SLOW)) == (1.8882, 0.5822)


def test_negative_hold_slack():
    setup, hold = flow_report.corner_slacks(text(FAST_VIOLATED))
    assert setup == 3.7662
    assert hold == -0.2175


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_both_orders(order):
    reports = {"slow": text(SLOW), "fast": text(FAST_VIOLATED)}
    timing = flow_report.worst_over_corners({corner: reports[corner] for corner in order})
    assert (timing["setup_ns"], timing["setup_corner"]) == (1.8882, "slow")
    assert (timing["hold_ns"], timing["hold_corner"]) == (-0.2175, "fast")


def test_no_corner_fails():
    with pytest.raises(FlowReportError, match="no corner"):
        flow_report.worst_over_corners({})


@pytest.mark.parametrize("line", [
    "worst slack min 0.5x22",
    "worst slack min",
    "worst slack hold 0.5822",
    "worst slack min INF",
])
def test_garbled_slack_line_fails(line):
    report = text(SLOW).replace("worst slack min 0.5822", line)
    with pytest.raises(FlowReportError):
        flow_report.corner_slacks(report)


def test_missing_slack_line_fails():
    report = text(SLOW).replace("worst slack max 1.8882\n", "")
    with pytest.raises(FlowReportError, match="no 'worst slack max' line"):
        flow_report.corner_slacks(report)


def test_repeated_slack_line_fails():
    report = text(SLOW) + "worst slack min 9.0000\n"
    with pytest.raises(FlowReportError, match="expected one"):
        flow_report.corner_slacks(report)


def test_sta_warning_fails():
    report = "Warning: saflo_sar.sdc line 30, port 'col_adr[*]' not found.\n" + text(SLOW)
    with pytest.raises(FlowReportError, match="not found"):
        flow_report.corner_slacks(report)


def test_sta_error_names_corner():
    with pytest.raises(FlowReportError, match="corner fast: line 1: Error"):
        flow_report.worst_over_corners({
            "slow": text(SLOW),
            "fast": "Error: cannot read file nokit.lib.\n",
        })


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="report is missing"):
        flow_report.read_report(tmp_path / "sta_slow.log")


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def test_clean_route():
    assert flow_report.route_violations(text(DRC_CLEAN), text(ROUTE_CLEAN)) == 0


def test_last_iteration_counts():
    assert flow_report.logged_violations(text(ROUTE_CLEAN)) == 0
    assert flow_report.logged_violations(text(ROUTE_UNFINISHED)) == 14


def test_unfinished_route():
    assert flow_report.route_violations(text(DRC_UNFINISHED), text(ROUTE_UNFINISHED)) == 14


def test_report_and_log_disagree_fails():
    with pytest.raises(FlowReportError, match="lists 14 violations, the route log counts 0"):
        flow_report.route_violations(text(DRC_UNFINISHED), text(ROUTE_CLEAN))


def test_garbled_drc_line_fails():
    report = text(DRC_UNFINISHED).replace("\tsrcs:", "\tsources:", 1)
    with pytest.raises(FlowReportError, match="not a violation record"):
        flow_report.drc_violations(report)


def test_garbled_route_count_fails():
    log = text(ROUTE_CLEAN).replace("Number of violations = 0.", "Number of violations = none.")
    with pytest.raises(FlowReportError, match="no violation count"):
        flow_report.logged_violations(log)


def test_route_log_without_count_fails():
    with pytest.raises(FlowReportError, match="no 'Number of violations' line"):
        flow_report.logged_violations("[INFO DRT-0194] Start detail routing.\n")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_main_prints_figures(capsys):
    status = flow_report.main([
        "--sta", f"fast={FAST_VIOLATED}", "--sta", f"slow={SLOW}",
        "--drc", str(DRC_CLEAN), "--route-log", str(ROUTE_CLEAN),
    ])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "setup_slack_ns = 1.8882" in lines
    assert "hold_slack_ns = -0.2175" in lines
    assert "route_violations = 0" in lines


def test_main_missing_drc_report_fails(tmp_path, capsys):
    status = flow_report.main([
        "--sta", f"slow={SLOW}", "--sta", f"fast={FAST_VIOLATED}",
        "--drc", str(tmp_path / "5_route_drc.rpt"), "--route-log", str(ROUTE_CLEAN),
    ])
    assert status == 1
    assert "report is missing" in capsys.readouterr().err


def test_main_repeated_corner_fails(capsys):
    status = flow_report.main([
        "--sta", f"slow={SLOW}", "--sta", f"slow={FAST_VIOLATED}",
        "--drc", str(DRC_CLEAN), "--route-log", str(ROUTE_CLEAN),
    ])
    assert status == 1
    assert "given twice" in capsys.readouterr().err
