"""Tests of the flow script's report reading"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import run as flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_slacks_of_the_named_corner():
    slacks = flow.read_timing(case("flow_sta_slow.log"), "slow")
    assert slacks["setup"] == pytest.approx(1.19348, abs=1e-5)
    assert slacks["hold"] == pytest.approx(-0.025)


def test_other_corner_is_missing():
    with pytest.raises(flow.FlowError):
        flow.read_timing(case("flow_sta_slow.log"), "fast")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.read_timing(case("flow_sta_garbled.log"), "slow")


def test_hold_line_missing_fails():
    text = "setup_slack_fast_ns 0.5\n"
    with pytest.raises(flow.FlowError):
        flow.read_timing(text, "fast")


def test_power_total_in_milliwatts():
    assert flow.read_power(case("flow_sta_slow.log")) == pytest.approx(2.48)


def test_power_report_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.read_power(case("flow_sta_garbled.log"))


def test_worst_power_in_both_orders():
    assert flow.worst_power({"slow": 2.48, "fast": 3.93}) == pytest.approx(3.93)
    assert flow.worst_power({"slow": 3.93, "fast": 2.48}) == pytest.approx(3.93)


def test_router_count_is_the_last():
    empty = CASES / "flow_route_clean.rpt"
    assert flow.route_violations(CASES / "flow_route.log", empty) == 3


def test_router_report_markers_count():
    assert flow.route_violations(CASES / "flow_route.log", CASES / "flow_route_drc.rpt") == 4


def test_router_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route_drc.rpt")


def test_router_log_missing_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "none.log", CASES / "flow_route_drc.rpt")
