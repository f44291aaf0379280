from pathlib import Path

import pytest

from tools import flow
from tools.flow import (FlowError, count_drc_report, parse_sta_log, route_violations,
                        worst_of_corners)

CASES = Path(__file__).parent / "cases"

# The router's metrics as the flow writes them, with the two violations of
# flow_route_drc_two.rpt
METRICS_TWO = {
    "detailedroute__route__drc_errors__iter:0": 2,
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__antenna__violating__pins": 0,
}


def case(name):
    return (CASES / name).read_text()


# Route violations

def test_router_report_of_two_violations():
    assert count_drc_report(case("flow_route_drc_two.rpt")) == 2
    assert route_violations(case("flow_route_drc_two.rpt"), METRICS_TWO) == (2, 0)


def test_empty_report_is_clean():
    metrics = dict(METRICS_TWO, **{"detailedroute__route__drc_errors": 0})
    assert route_violations("", metrics) == (0, 0)


def test_antenna_nets_are_counted_apart():
    metrics = dict(METRICS_TWO, **{"detailedroute__antenna__violating__nets": 3})
    assert route_violations(case("flow_route_drc_two.rpt"), metrics) == (2, 3)


def test_report_cut_inside_a_violation_fails():
    with pytest.raises(FlowError, match="bbox"):
        count_drc_report(case("flow_route_drc_cut.rpt"))


def test_garbled_report_line_fails():
    text = case("flow_route_drc_two.rpt") + "Segmentation fault\n"
    with pytest.raises(FlowError, match="line 7"):
        count_drc_report(text)


def test_report_and_metrics_that_disagree_fail():
    metrics = dict(METRICS_TWO, **{"detailedroute__route__drc_errors": 0})
    with pytest.raises(FlowError, match="2 violations"):
        route_violations(case("flow_route_drc_two.rpt"), metrics)


@pytest.mark.parametrize("value", [None, "2", -1, True, 2.0])
def test_missing_or_odd_metric_fails(value):
    metrics = dict(METRICS_TWO)
    if value is None:
        del metrics["detailedroute__route__drc_errors"]
    else:
        metrics["detailedroute__route__drc_errors"] = value
    with pytest.raises(FlowError, match="drc_errors"):
        route_violations(case("flow_route_drc_two.rpt"), metrics)


# Slack

def test_sta_log_of_the_fast_corner():
    slacks = parse_sta_log(case("flow_sta_fast.log"))
    assert slacks["setup"] == pytest.approx(46.1825, abs=1e-4)
    assert slacks["hold"] == pytest.approx(0.1045, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    text = case("flow_sta_fast.log").replace("worst slack min 0.1045", "worst slack min -0.0123")
    assert parse_sta_log(text)["hold"] == pytest.approx(-0.0123, abs=1e-6)


@pytest.mark.parametrize("old, new, reason", [
    ("worst slack min 0.1045\n", "", "worst min"),
    ("worst slack max 46.1825", "worst slack max INF", "no path"),
    ("worst slack max 46.1825", "worst slack max 1e+30", "no path"),
    ("worst slack max 46.1825", "worst slack max 4a.18", "not a number"),
    (" time 1ns", " time 1ps", "time unit"),
    ("Found 0 unannotated", "Found 2 unannotated", "without parasitics"),
    ("check_setup clean", "check_setup failed", "check_setup"),
    ("check_setup clean", "Error: sta.tcl, 20 invalid command name", "error"),
])
def test_garbled_sta_log_fails(old, new, reason):
    text = case("flow_sta_fast.log")
    assert old in text
    with pytest.raises(FlowError, match=reason):
        parse_sta_log(text.replace(old, new))


def test_empty_sta_log_fails():
    with pytest.raises(FlowError):
        parse_sta_log("")


def test_missing_report_fails():
    with pytest.raises(FlowError, match="cannot read"):
        flow.read_text(CASES / "flow_no_such_report.rpt")


# Worst of the two corners

def test_slow_corner_worse():
    worst = worst_of_corners({"slow": {"setup": 1.5, "hold": 0.30},
                              "fast": {"setup": 3.0, "hold": 0.60}})
    assert worst == {"setup": (1.5, "slow"), "hold": (0.30, "slow")}


def test_fast_corner_worse():
    worst = worst_of_corners({"slow": {"setup": 3.0, "hold": 0.60},
                              "fast": {"setup": 1.5, "hold": 0.30}})
    assert worst == {"setup": (1.5, "fast"), "hold": (0.30, "fast")}


def test_each_check_takes_its_own_corner():
    worst = worst_of_corners({"slow": {"setup": 44.6, "hold": 0.57},
                              "fast": {"setup": 46.2, "hold": -0.02}})
    assert worst == {"setup": (44.6, "slow"), "hold": (-0.02, "fast")}


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="fast"):
        worst_of_corners({"slow": {"setup": 1.0, "hold": 0.1}})


# Failing run

def test_missing_tool_prints_failing_figures(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    assert flow.main() != 0
    lines = capsys.readouterr().out.splitlines()
    assert "missing tool" in lines[0]
    assert lines[-3:] == ["route_violations = 999999", "setup_slack_ns = -999.0000",
                          "hold_slack_ns = -999.0000"]


def test_missing_flow_home_fails(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setattr(flow.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    assert flow.main() != 0
    assert "FLOW_HOME is not set" in capsys.readouterr().out
