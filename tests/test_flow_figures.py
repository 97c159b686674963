import json

import pytest

from tools import flow_figures

CASES = "tests/cases/"


def read(name):
    with open(CASES + name) as handle:
        return handle.read()


def test_worst_corner_in_both_orders():
    metrics = json.loads(read("flow_route_metrics.json"))
    for name in ("flow_timing_slow_worse.log", "flow_timing_fast_worse.log"):
        values = flow_figures.figures(read(name), metrics)
        assert values["setup_slack_ps"] == pytest.approx(12.5)
        assert values["hold_slack_ps"] == pytest.approx(4.25)
        assert values["route_violations"] == 3


def test_negative_slack_keeps_its_sign():
    log = "corner slow setup_ps -8.5 hold_ps 2\ncorner fast setup_ps 3 hold_ps -1.5\n"
    values = flow_figures.figures(log, {"detailedroute__route__drc_errors": 0})
    assert values["setup_slack_ps"] == pytest.approx(-8.5)
    assert values["hold_slack_ps"] == pytest.approx(-1.5)


def test_missing_corner_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.corner_slacks(read("flow_timing_one_corner.log"))


def test_garbled_slack_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.corner_slacks(read("flow_timing_garbled.log"))


def test_unconstrained_slack_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.corner_slacks("corner slow setup_ps inf hold_ps 1\ncorner fast setup_ps 1 hold_ps 1\n")


def test_unconstrained_corner_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.corner_slacks("corner slow setup_ps 1e+42 hold_ps 1\ncorner fast setup_ps 1 hold_ps 1\n")


def test_missing_violation_count_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.route_violations({"detailedroute__route__wirelength": 10})


def test_missing_files_fail(tmp_path):
    assert flow_figures.main(str(tmp_path / "absent.log"), CASES + "flow_route_metrics.json") == 1
