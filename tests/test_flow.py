# ----------------------------------------------------------------------------
# test_flow.py -- report parsing of the OpenROAD flow script
# ----------------------------------------------------------------------------
import json
import pathlib

import pytest

from flow.run import FlowError, corner_slack, figure_lines, route_violations

CASES = pathlib.Path(__file__).parent / "cases"
ROUTE = (CASES / "flow_route.json").read_text()
SLACK = (CASES / "flow_slack.log").read_text()


def slack_log(setup, hold):
    return f"Found 0 unannotated drivers.\nsetup_slack = {setup}\nhold_slack = {hold}\n"


# ---------------------------------------------------------------- routing violations
def test_route_counts_drc_and_antenna_violations():
    assert route_violations(ROUTE) == 5


def test_route_clean_design_reads_zero():
    metrics = dict(json.loads(ROUTE), **{"detailedroute__route__drc_errors": 0,
                                         "detailedroute__antenna__violating__nets": 0})
    assert route_violations(json.dumps(metrics)) == 0


@pytest.mark.parametrize("name", ["detailedroute__route__drc_errors",
                                  "detailedroute__antenna__violating__nets"])
def test_route_missing_metric_fails(name):
    metrics = json.loads(ROUTE)
    del metrics[name]
    with pytest.raises(FlowError):
        route_violations(json.dumps(metrics))


@pytest.mark.parametrize("value", [-1, "3", 2.5, None])
def test_route_odd_metric_fails(value):
    metrics = dict(json.loads(ROUTE), **{"detailedroute__route__drc_errors": value})
    with pytest.raises(FlowError):
        route_violations(json.dumps(metrics))


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__drc_errors\": 3,", "[3, 2]"])
def test_route_garbled_report_fails(text):
    with pytest.raises(FlowError):
        route_violations(text)


# ---------------------------------------------------------------- slack
def test_slack_known_report():
    assert corner_slack(SLACK) == pytest.approx(0.1047)


@pytest.mark.parametrize("setup, hold, worst", [(0.25, 1.5, 0.25), (1.5, 0.25, 0.25),
                                                (-0.3, 0.2, -0.3), (0.2, -0.3, -0.3)])
def test_slack_takes_worse_of_setup_and_hold(setup, hold, worst):
    assert corner_slack(slack_log(setup, hold)) == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    "",
    "setup_slack = 59.7399\n",
    "hold_slack = 0.1047\n",
    slack_log("59.7399", "abc"),
    slack_log("nan", "0.1047"),
    slack_log("59.7399", "1e+39"),
    slack_log("59.7399", "0.1047") + "hold_slack = 0.2000\n",
    SLACK.replace("hold_slack = 0.1047", "hold_slack 0.1047"),
])
def test_slack_missing_or_garbled_report_fails(text):
    with pytest.raises(FlowError):
        corner_slack(text)


# ---------------------------------------------------------------- printed figures
@pytest.mark.parametrize("slow, fast", [(0.3, 0.1), (0.1, 0.3)])
def test_figures_keep_each_corner(slow, fast):
    lines = figure_lines(ROUTE, {"slow": slack_log(60.0, slow), "fast": slack_log(60.0, fast)})
    assert lines == ["route_violations = 5",
                     f"slack_slow_ns = {slow:.4f}",
                     f"slack_fast_ns = {fast:.4f}"]


def test_figures_need_both_corners():
    with pytest.raises(FlowError):
        figure_lines(ROUTE, {"slow": SLACK})
