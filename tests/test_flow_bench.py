# ------------------------------------------------------------------------------
# test_flow_bench.py  Known-answer tests of the flow bench's report parsers
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import flow                                                         # noqa: E402
from flow import BenchError                                         # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def test_negative_setup_slack_after_a_passing_path():
    setup, hold = flow.worst_slacks(case("timing_violated.log"))
    assert setup == pytest.approx(-0.3125, abs=1e-9)
    assert hold == pytest.approx(0.0500, abs=1e-9)


def test_positive_slack_with_the_worst_path_first_and_last():
    setup, hold = flow.worst_slacks(case("timing_met.log"))
    assert setup == pytest.approx(0.5140, abs=1e-9)
    assert hold == pytest.approx(0.1058, abs=1e-9)


def test_setup_and_hold_are_not_swapped():
    setup, hold = flow.worst_slacks(case("timing_met.log"))
    assert setup > hold


@pytest.mark.parametrize("name", [
    "timing_garbled.log",
    "timing_wrong_sign.log",
    "timing_truncated.log",
    "timing_unreported_path.log",
])
def test_garbled_timing_fails(name):
    with pytest.raises(BenchError):
        flow.worst_slacks(case(name))


def test_empty_timing_fails():
    with pytest.raises(BenchError):
        flow.worst_slacks("")


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------
def test_routing_and_antenna_counts_sum():
    drc = flow.route_violations(case("drc_three.rpt"), case("route_three.log"))
    antennas = flow.antenna_violations(case("timing_violated.log"))
    assert (drc, antennas) == (3, 2)
    assert drc + antennas == 5


def test_clean_route_counts_zero():
    assert flow.route_violations(case("drc_clean.rpt"), case("route_clean.log")) == 0
    assert flow.antenna_violations(case("timing_met.log")) == 0


def test_report_that_disagrees_with_the_route_log_fails():
    with pytest.raises(BenchError):
        flow.route_violations(case("drc_clean.rpt"), case("route_three.log"))
    with pytest.raises(BenchError):
        flow.route_violations(case("drc_three.rpt"), case("route_clean.log"))


def test_route_log_without_a_count_fails():
    with pytest.raises(BenchError):
        flow.route_violations(case("drc_clean.rpt"), "[INFO DRT-0198] Complete detail routing.\n")


def test_timing_log_without_an_antenna_check_fails():
    with pytest.raises(BenchError):
        flow.antenna_violations(case("timing_truncated.log"))


def test_missing_report_fails():
    with pytest.raises(BenchError):
        flow.read(CASES / "5_route_drc.rpt")


# ------------------------------------------------------------------------------
# Parasitics, cells and area
# ------------------------------------------------------------------------------
def test_only_dangling_outputs_may_lack_parasitics():
    assert flow.parasitics_complete(case("timing_violated.log"))
    assert flow.parasitics_complete(case("timing_met.log"))
    assert not flow.parasitics_complete(case("timing_unannotated.log"))
    assert not flow.parasitics_complete(case("drc_three.rpt"))


def test_cells_leave_out_fill_and_taps():
    count, area = flow.cell_usage(case("timing_violated.log"))
    assert count == 62 + 401 + 2006
    assert area == pytest.approx(1274.97 + 10084.67 + 12283.03, abs=0.02)
    assert flow.core_area(case("timing_violated.log")) == pytest.approx(57585.2)


def test_log_without_cells_or_area_fails():
    with pytest.raises(BenchError):
        flow.cell_usage(case("timing_met.log"))
    with pytest.raises(BenchError):
        flow.core_area(case("timing_met.log"))
