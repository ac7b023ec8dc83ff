from pathlib import Path

import pytest

from soutia import flowcheck

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def route_log():
    return (CASES / "flow_route.log").read_text()


@pytest.fixture
def timing_log():
    return (CASES / "flow_timing_fast.log").read_text()


# ROUTER VIOLATIONS

def test_violations_of_the_last_iteration(route_log):
    assert flowcheck.route_violations(route_log) == 0


def test_violations_of_a_route_that_stopped_early(route_log):
    stopped = route_log[:route_log.index("Number of violations = 0.")]
    assert flowcheck.route_violations(stopped) == 6


def test_log_without_violation_count(route_log):
    with pytest.raises(flowcheck.FlowError):
        flowcheck.route_violations(route_log.replace("DRT-0199", "DRT-0000"))
    with pytest.raises(flowcheck.FlowError):
        flowcheck.route_violations("")


def test_garbled_violation_count(route_log):
    with pytest.raises(flowcheck.FlowError):
        flowcheck.route_violations(route_log.replace("violations = 0.", "violations = O."))


# SLACK

def test_slacks_of_the_fast_corner(timing_log):
    setup, hold = flowcheck.corner_slacks(timing_log)
    assert setup == pytest.approx(12.1459, abs=1e-4)
    assert hold == pytest.approx(0.0736, abs=1e-4)


def test_negative_hold_slack(timing_log):
    log = timing_log.replace("hold_slack = 0.07359865702978251", "hold_slack = -0.25")
    assert flowcheck.corner_slacks(log)[1] == pytest.approx(-0.25)


@pytest.mark.parametrize("old, new", [
    ("hold_slack = 0.07359865702978251\n", ""),
    ("hold_slack = 0.07359865702978251", "hold_slack = 0.0735x"),
    ("hold_slack = 0.07359865702978251", "hold_slack = 1.0000000433293989e+39"),
    ("hold_slack = 0.07359865702978251", "hold_slack = nan"),
    ("setup_slack = 12.145891747256833\n", "setup_slack = 12.1\nsetup_slack = 12.2\n"),
    ("Startpoint: PD", "Warning: There is 1 unconstrained endpoint.\n  bias_en\nStartpoint: PD"),
])
def test_garbled_timing_log(timing_log, old, new):
    assert old in timing_log
    with pytest.raises(flowcheck.FlowError):
        flowcheck.corner_slacks(timing_log.replace(old, new, 1))


def test_empty_timing_log():
    with pytest.raises(flowcheck.FlowError):
        flowcheck.corner_slacks("")
