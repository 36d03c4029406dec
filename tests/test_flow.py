"""Tests of the flow script's report readers."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))

from flow import FlowError, edges, figures, route_violations, run_timing, worst_slacks  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_reads_the_last_route_iteration():
    assert route_violations(case("route_clean.log")) == 0


def test_reads_violations_left_after_routing():
    assert route_violations(case("route_left.log")) == 3


def test_a_route_log_without_count_fails():
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0194] Start detail routing.\n")


def test_a_garbled_violation_count_fails():
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0199]   Number of violations = many.\n")


def test_reads_both_slacks():
    assert worst_slacks(case("timing_slow.log")) == pytest.approx((70.5321, 0.7513))
    assert worst_slacks(case("timing_fast.log")) == pytest.approx((73.8751, 0.2399))


def test_keeps_the_sign_of_a_slack():
    assert worst_slacks("worst slack max -1.25\nworst slack min 0.5\n") == pytest.approx((-1.25, 0.5))


def test_a_log_without_hold_slack_fails():
    with pytest.raises(FlowError):
        worst_slacks("worst slack max 70.5321\n")


def test_a_garbled_slack_fails():
    with pytest.raises(FlowError):
        worst_slacks("worst slack max 70.5321\nworst slack min INF ns\n")
    with pytest.raises(FlowError):
        worst_slacks("worst slack max 70.5321\nworst slack min nan\n")
    with pytest.raises(FlowError):
        worst_slacks("worst slack max INF\nworst slack min 0.5\n")


def test_two_slack_lines_of_one_kind_fail():
    with pytest.raises(FlowError):
        worst_slacks("worst slack max 1\nworst slack max 2\nworst slack min 0.5\n")


def test_reads_the_edges():
    found = edges(case("timing_slow.log"))
    assert found["first_rise"] == pytest.approx((2.186819, 0.08466))
    assert found["first_fall"] == pytest.approx((2.289286, 0.058433))
    assert found["clk_core_rise"] == pytest.approx((1.227883, 0.090175))


def test_a_missing_edge_fails():
    text = case("timing_fast.log").replace("clk_core rise arrival", "clock")
    with pytest.raises(FlowError):
        edges(text)


def test_a_garbled_edge_fails():
    text = case("timing_fast.log").replace("slew 0.031144", "slew")
    with pytest.raises(FlowError):
        edges(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_takes_the_worst_corner_for_each_slack(order):
    slacks = {"slow": (70.5, 0.75), "fast": (73.9, 0.24)}
    lines = figures(0, {name: slacks[name] for name in order})
    print("\n".join(lines))
    assert "setup_slack_ns = 70.5000" in lines
    assert "hold_slack_ns = 0.2400" in lines
    assert "route_violations = 0" in lines


def test_a_negative_slack_is_the_worst():
    lines = figures(2, {"slow": (-0.3, 0.75), "fast": (73.9, -0.01)})
    assert "setup_slack_ns = -0.3000" in lines
    assert "hold_slack_ns = -0.0100" in lines
    assert "route_violations = 2" in lines


def test_no_corner_fails():
    with pytest.raises(FlowError):
        figures(0, {})


def test_timing_without_liberty_fails(tmp_path):
    with pytest.raises(FlowError):
        run_timing(str(tmp_path), str(tmp_path / "missing.lib"), str(tmp_path / "timing.log"))
