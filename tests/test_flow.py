"""Figures read from the logic flow's reports."""

from pathlib import Path

import pytest

from flow.run_flow import (FlowError, corner_slacks, read_report, route_violations, routing_counts,
                           worst_slacks)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_corner_slacks():
    assert corner_slacks(case("flow_timing_slow.txt")) == {"setup_slack_ns": 1.0626, "hold_slack_ns": 0.1714}


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_either_order(first, second):
    reports = {first: case(f"flow_timing_{first}.txt"), second: case(f"flow_timing_{second}.txt")}
    assert worst_slacks(reports) == {"setup_slack_ns": 1.0626, "hold_slack_ns": 0.0736}


def test_worst_slacks_swapped_corners():
    reports = {"slow": case("flow_timing_fast.txt"), "fast": case("flow_timing_slow.txt")}
    assert worst_slacks(reports) == {"setup_slack_ns": 1.0626, "hold_slack_ns": 0.0736}


def test_worst_slacks_needs_both_corners():
    with pytest.raises(FlowError):
        worst_slacks({"slow": case("flow_timing_slow.txt")})


@pytest.mark.parametrize("name", ["flow_timing_garbled.txt", "flow_timing_unconstrained.txt", "empty.data"])
def test_bad_timing_report_fails(name):
    with pytest.raises(FlowError):
        corner_slacks(case(name))


def test_repeated_slack_fails():
    with pytest.raises(FlowError):
        corner_slacks(case("flow_timing_slow.txt") + "setup_slack_ns 0.5\n")


def test_route_violations():
    assert route_violations(case("flow_route_drc.rpt")) == 3
    assert route_violations(case("flow_route_drc_clean.rpt")) == 0


@pytest.mark.parametrize("name", ["flow_route_drc_cut.rpt", "garbled.data"])
def test_bad_drc_report_fails(name):
    with pytest.raises(FlowError):
        route_violations(case(name))


def test_routing_counts():
    assert routing_counts(case("flow_routing.txt")) == {"unrouted_nets": 0, "antenna_nets": 2}


def test_routing_report_needs_both_counts():
    with pytest.raises(FlowError):
        routing_counts("unrouted_nets 0\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        read_report(tmp_path / "5_route_drc.rpt")
