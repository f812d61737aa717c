"""Flow report parsing tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def run_report(*names):
    paths = [str(CASES / name) for name in names]
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_report.py")] + paths,
                          capture_output=True, text=True)


# Detailed router

def test_router_count_is_the_last_iteration():
    assert flow_report.router_violations(case("flow_route_two.log")) == 2


def test_clean_router_log_reads_zero():
    assert flow_report.router_violations(case("flow_route_clean.log")) == 0


def test_router_log_without_final_count_fails():
    with pytest.raises(ReportError, match="DRT-0199"):
        flow_report.router_violations(case("flow_route_cut.log"))


def test_drc_report_entries_are_counted():
    assert flow_report.drc_report_entries(case("flow_route_drc_two.rpt")) == 2
    assert flow_report.drc_report_entries(case("flow_route_drc_clean.rpt")) == 0


def test_cut_drc_report_fails():
    with pytest.raises(ReportError, match="not three for each entry"):
        flow_report.drc_report_entries(case("flow_route_drc_cut.rpt"))


def test_drc_report_with_foreign_lines_fails():
    text = case("flow_route_drc_two.rpt").replace("    srcs:", "    sources:", 1)
    with pytest.raises(ReportError, match="unparsed entry"):
        flow_report.drc_report_entries(text)


# KLayout DRC

def test_klayout_items_are_counted():
    assert flow_report.klayout_items(case("flow_klayout_two.lyrdb")) == 2
    assert flow_report.klayout_items(case("flow_klayout_clean.lyrdb")) == 0


def test_cut_klayout_report_fails():
    with pytest.raises(ReportError, match="not XML"):
        flow_report.klayout_items(case("flow_klayout_cut.lyrdb"))


def test_klayout_report_without_items_fails():
    with pytest.raises(ReportError, match="no items"):
        flow_report.klayout_items(case("flow_klayout_noitems.lyrdb"))


# Timing

def test_worst_setup_at_slow_and_hold_at_fast():
    final = flow_report.final_checks(case("flow_checks_slow_setup.rpt"))
    assert flow_report.worst_slack(final["slacks"], "max") == pytest.approx(17.5)
    assert flow_report.worst_slack(final["slacks"], "min") == pytest.approx(0.32776)
    assert final["antenna_nets"] == 1


def test_worst_setup_at_fast_and_hold_at_slow():
    final = flow_report.final_checks(case("flow_checks_fast_setup.rpt"))
    assert flow_report.worst_slack(final["slacks"], "max") == pytest.approx(17.5)
    assert flow_report.worst_slack(final["slacks"], "min") == pytest.approx(0.21)


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="no min slack at the fast corner"):
        flow_report.final_checks(case("flow_checks_no_fast_hold.rpt"))


def test_untimed_slack_fails():
    with pytest.raises(ReportError, match="not a timed path"):
        flow_report.final_checks(case("flow_checks_untimed.rpt"))


def test_slack_without_paths_fails():
    with pytest.raises(ReportError, match="not a number"):
        flow_report.final_checks(case("flow_checks_none.rpt"))


def test_untimed_output_fails():
    with pytest.raises(ReportError, match="11 timed endpoints for 12 outputs"):
        flow_report.final_checks(case("flow_checks_short_endpoints.rpt"))


def test_unparsed_line_fails():
    text = case("flow_checks_slow_setup.rpt") + "Error: read_spef failed\n"
    with pytest.raises(ReportError, match="unparsed"):
        flow_report.final_checks(text)


# Whole report

def test_figures_add_every_violation():
    result = run_report("flow_route_two.log", "flow_route_drc_two.rpt", "flow_klayout_two.lyrdb",
                        "flow_checks_slow_setup.rpt")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    assert lines == ["route_violations = 5", "setup_slack_ns = 17.5000", "hold_slack_ns = 0.3278"]


def test_clean_figures():
    result = run_report("flow_route_clean.log", "flow_route_drc_clean.rpt", "flow_klayout_clean.lyrdb",
                        "flow_checks_fast_setup.rpt")
    assert result.returncode == 0, result.stderr
    assert "route_violations = 0" in result.stdout


def test_router_and_report_that_disagree_fail():
    result = run_report("flow_route_clean.log", "flow_route_drc_two.rpt", "flow_klayout_clean.lyrdb",
                        "flow_checks_fast_setup.rpt")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_report_fails():
    result = run_report("flow_route_clean.log", "flow_route_drc_clean.rpt", "no_such.lyrdb",
                        "flow_checks_fast_setup.rpt")
    assert result.returncode != 0
    assert "missing report" in result.stderr
    assert " = " not in result.stdout
