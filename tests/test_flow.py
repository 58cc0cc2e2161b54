"""Tests of the flow's report parsing."""

from pathlib import Path

import pytest

from sentank import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_corner_known_answer():
    assert flow.corner_slack(case("slow.rpt")) == ("slow", 9.0795, 0.29)


def test_worst_over_corners_in_both_orders():
    # slow has the worse setup slack and fast the worse hold slack
    slow, fast = case("slow.rpt"), case("fast.rpt")
    assert flow.worst_slack([slow, fast]) == (9.0795, 0.1228)
    assert flow.worst_slack([fast, slow]) == (9.0795, 0.1228)


def test_negative_slack_is_the_worst():
    late = case("fast.rpt").replace("worst slack max 9.6145", "worst slack max -0.0310")
    assert flow.worst_slack([case("slow.rpt"), late]) == (-0.031, 0.1228)


def test_missing_corner_fails():
    with pytest.raises(ValueError, match="expected corners"):
        flow.worst_slack([case("slow.rpt")])
    with pytest.raises(ValueError, match="twice"):
        flow.worst_slack([case("slow.rpt"), case("slow.rpt")])


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.2900\n", ""),
    ("worst slack max 9.0795", "worst slack max 9.07x5"),
    ("worst slack max 9.0795", "worst slack max INF"),
    ("worst slack min 0.2900", "worst slack min nan"),
    ("worst slack min 0.2900", "worst slack min"),
    ("corner slow\n", ""),
])
def test_garbled_timing_report_fails(old, new):
    text = case("slow.rpt")
    assert old in text
    with pytest.raises(ValueError):
        flow.corner_slack(text.replace(old, new))


def test_clean_route():
    assert flow.route_violations("", case("route.log")) == 0


def test_route_with_violations():
    log = case("route.log").replace("Number of violations = 0.", "Number of violations = 2.")
    assert flow.route_violations(case("route_drc.rpt"), log) == 2


def test_route_report_and_log_must_agree():
    with pytest.raises(ValueError, match="counted 0"):
        flow.route_violations(case("route_drc.rpt"), case("route.log"))


def test_garbled_route_fails():
    with pytest.raises(ValueError, match="no violation count"):
        flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ValueError, match="unparsed line"):
        flow.route_violations("Segmentation fault\n", case("route.log"))
    log = case("route.log").replace("Number of violations = 0.", "Number of violations = many.")
    with pytest.raises(ValueError, match="unparsed violation count"):
        flow.route_violations("", log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError, match="missing report"):
        flow.read(tmp_path / "5_route_drc.rpt")
