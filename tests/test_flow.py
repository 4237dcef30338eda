# ------------------------------------------------------------------------------
# test_flow.py  readers of the flow bench's reports
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import flow  # noqa: E402
from rig import BenchError  # noqa: E402

CASES = ROOT / "tests/cases"


def case(name):
    return (CASES / name).read_text()


# -- corner slacks ---------------------------------------------------------------

def test_corner_slacks_known_answer():
    slacks = flow.corner_slacks(case("flow_corners.txt"))
    assert slacks == {"setup": {"slow": 12.5, "fast": 30.0}, "hold": {"slow": 0.8, "fast": 0.25}}


def test_corner_slacks_other_order():
    slacks = flow.corner_slacks(case("flow_corners_swapped.txt"))
    assert slacks == {"setup": {"slow": 30.0, "fast": 12.5}, "hold": {"slow": 0.25, "fast": -0.04}}


@pytest.mark.parametrize("name, reason", [
    ("flow_corners_no_fast.txt", "no section 'finish fast setup'"),
    ("flow_corners_no_paths.txt", "unparsed line in finish fast hold"),
])
def test_corner_slacks_refused(name, reason):
    with pytest.raises(BenchError, match=reason):
        flow.corner_slacks(case(name))


def test_corner_section_twice_refused():
    text = case("flow_corners.txt")
    with pytest.raises(BenchError, match="section twice"):
        flow.corner_slacks(text + text)


# -- final report counts ---------------------------------------------------------

def test_violation_counts_known_answer():
    counts = flow.violation_counts(case("flow_finish.txt"))
    assert counts == {"max slew": 2, "max fanout": 0, "max cap": 1, "setup": 0, "hold": 3}


def test_violation_counts_missing_hold():
    with pytest.raises(BenchError, match="no violation count for hold"):
        flow.violation_counts(case("flow_finish_no_hold.txt"))


# -- route log -------------------------------------------------------------------

def test_route_violations_last_pass():
    assert flow.route_violations(case("flow_route.txt")) == (0, 0)
    assert flow.route_violations(case("flow_route_left.txt")) == (3, 2)


@pytest.mark.parametrize("name, reason", [
    ("flow_route_unfinished.txt", "did not complete"),
    ("flow_route_no_antenna.txt", "no antenna check"),
])
def test_route_violations_refused(name, reason):
    with pytest.raises(BenchError, match=reason):
        flow.route_violations(case(name))


def test_missing_report(tmp_path):
    with pytest.raises(BenchError, match="missing report"):
        flow.read(tmp_path / "6_corners.rpt")
