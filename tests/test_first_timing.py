"""Tests of the first_timing bench's deck and margin."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from first_timing import TEMPLATE, deck, margins, parameters  # noqa: E402
from measure import MeasureError  # noqa: E402

EDGES = {"first_rise": (2.0, 0.06), "first_fall": (2.5, 0.12), "clk_core_rise": (1.2, 0.09)}


def test_edges_become_ramps():
    line = parameters(EDGES)
    print(line)
    assert line == (".param first_rise=2n first_fall=2.5n first_rise_ramp=0.1n first_fall_ramp=0.2n"
                    " core_rise=1.2n core_ramp=0.15n")


def test_a_missing_edge_fails():
    with pytest.raises(MeasureError):
        parameters({"first_rise": (2.0, 0.06), "first_fall": (2.5, 0.12)})


def test_the_deck_takes_signoff_cells_and_the_edges():
    with open(TEMPLATE) as handle:
        text = deck(handle.read(), "/run/header.spice", "/run/cells.spice", parameters(EDGES))
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any(line.startswith(".param vdd=") for line in lines)
    assert sum(line.startswith(".param first_rise=") for line in lines) == 1
    assert parameters(EDGES) in lines
    assert "$ROOT" not in text
    assert f".include {ROOT}/benches/frontend.spice" in lines


def test_a_template_without_edge_line_fails():
    with pytest.raises(MeasureError):
        deck("title\n.param vdd=1.8 dvdd=1.8\n.end\n", "h", "n", ".param first_rise=1n")


def test_a_template_without_supply_line_fails():
    with pytest.raises(MeasureError):
        deck("title\n.param first_rise=2n\n.end\n", "h", "n", ".param first_rise=1n")


def times(first_rise, phi1_rise, first_fall, phi1_fall):
    return {"first_rise_at_ns": first_rise, "phi1_after_rise_ns": phi1_rise,
            "first_fall_at_ns": first_fall, "phi1_after_fall_ns": phi1_fall}


def test_margin_of_a_known_case():
    rising, falling, worst = margins(times(1.145, 9.474, 1.21, 9.47))
    assert rising == pytest.approx(8.329)
    assert falling == pytest.approx(8.26)
    assert worst == pytest.approx(8.26)


def test_takes_the_worse_edge_in_either_order():
    assert margins(times(1.0, 9.0, 2.0, 9.0))[2] == pytest.approx(7.0)
    assert margins(times(2.0, 9.0, 1.0, 9.0))[2] == pytest.approx(7.0)


def test_first_after_phi1_gives_a_negative_margin():
    assert margins(times(10.0, 9.0, 1.0, 9.0))[2] == pytest.approx(-1.0)


def test_a_failed_measure_gives_a_huge_negative_margin():
    # the deck's starting values when a measure fails
    assert margins(times(1e9 - 750, -1e9 - 750, 1.0, 9.0))[2] < -1e9


def test_a_missing_time_fails():
    figures = times(1.0, 9.0, 2.0, 9.0)
    del figures["phi1_after_fall_ns"]
    with pytest.raises(MeasureError):
        margins(figures)


def test_a_nan_time_fails():
    with pytest.raises(MeasureError):
        margins(times(1.0, float("nan"), 2.0, 9.0))
