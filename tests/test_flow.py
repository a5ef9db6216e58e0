import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return run_flow.read_report(CASES / name)


# ROUTING AND ANTENNAS

def test_route_violations_count_the_report_against_the_log():
    assert run_flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 2


def test_clean_route_reads_zero():
    assert run_flow.route_violations(case("flow_route_clean.rpt"), case("flow_route_clean.log")) == 0
    assert run_flow.antenna_violations(case("flow_route_clean.log")) == 0


def test_route_report_and_log_that_disagree_fail():
    with pytest.raises(FlowError):
        run_flow.route_violations(case("flow_route_clean.rpt"), case("flow_route.log"))


def test_garbled_route_report_fails():
    with pytest.raises(FlowError):
        run_flow.route_violations(case("flow_route_garbled.rpt"), case("flow_route.log"))


def test_antenna_count_takes_the_last_check():
    assert run_flow.antenna_violations(case("flow_route.log")) == 3


def test_log_cut_before_its_checks_fails():
    with pytest.raises(FlowError):
        run_flow.antenna_violations(case("flow_route_cut.log"))
    with pytest.raises(FlowError):
        run_flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_cut.log"))


def test_missing_report_fails():
    with pytest.raises(FlowError):
        run_flow.read_report(CASES / "flow_no_such.rpt")


# TIMING

def test_worst_slacks_read_setup_and_hold():
    assert run_flow.worst_slacks(case("flow_timing_slow.rpt")) == (0.431, 0.052)
    assert run_flow.worst_slacks(case("flow_timing_fast.rpt")) == (2.715, -0.013)


def test_worse_corner_in_both_orders():
    slow_setup, slow_hold = run_flow.worst_slacks(case("flow_timing_slow.rpt"))
    fast_setup, fast_hold = run_flow.worst_slacks(case("flow_timing_fast.rpt"))
    assert run_flow.worse_corner({"slow": slow_setup, "fast": fast_setup}) == ("slow", 0.431)
    assert run_flow.worse_corner({"fast": fast_setup, "slow": slow_setup}) == ("slow", 0.431)
    assert run_flow.worse_corner({"slow": slow_hold, "fast": fast_hold}) == ("fast", -0.013)
    assert run_flow.worse_corner({"fast": fast_hold, "slow": slow_hold}) == ("fast", -0.013)


def test_garbled_timing_report_fails():
    with pytest.raises(FlowError):
        run_flow.worst_slacks(case("flow_timing_garbled.rpt"))
    with pytest.raises(FlowError):
        run_flow.worse_corner({})


# POWER AND AREA

def test_power_in_milliwatts():
    assert run_flow.total_power_mw(case("flow_power.rpt")) == pytest.approx(4.007)


def test_power_total_that_is_not_its_sum_fails():
    with pytest.raises(FlowError):
        run_flow.total_power_mw(case("flow_power_garbled.rpt"))
    with pytest.raises(FlowError):
        run_flow.total_power_mw(case("flow_timing_slow.rpt"))


def test_design_area():
    assert run_flow.design_area(case("flow_power.rpt")) == (10919, 172389.8, 353512.3)
    with pytest.raises(FlowError):
        run_flow.design_area(case("flow_timing_fast.rpt"))
