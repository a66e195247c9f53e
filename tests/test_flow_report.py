# ----------------------------------------------------------------------------
# test_flow_report.py  Known answers from OpenROAD report excerpts
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from selvedge import flow
from selvedge.waves import MeasurementError

CASES = Path(__file__).resolve().parent / "cases/flow"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def test_slow_corner_slacks():
    text = case("timing_slow.log")
    assert flow.worst_slack(text, "setup") == pytest.approx(0.503)
    assert flow.worst_slack(text, "hold") == pytest.approx(0.1751)
    assert flow.constraint_problems(text) == []


def test_violated_hold_keeps_its_sign():
    assert flow.worst_slack(case("timing_fast_violated.log"), "hold") == pytest.approx(-0.042)


def test_worst_path_is_the_least_slack():
    setup = flow.worst_path(case("timing_slow.log"), "setup")
    assert (setup.group, setup.end, setup.slack) == ("clk_ref", "window.fall_seen$_DFFE_PN0P_", 0.503)
    hold = flow.worst_path(case("timing_fast_violated.log"), "hold")
    assert (hold.group, hold.slack) == ("clk_ref", -0.042)
    assert hold.start == "window.fall_done_sync.stage$_DFF_PN0_"


def test_paths_are_read_in_both_groups():
    found = flow.paths(case("timing_slow.log"), "setup")
    assert [(path.group, path.slack) for path in found] == [("asynchronous", 2.453), ("clk_ref", 0.503)]


def test_each_clock_has_its_own_worst_slack():
    # the slow corner of a routed run with the reference watchdog in place
    text = case("timing_two_clocks.log")
    assert [path.group for path in flow.paths(text, "setup")] == ["asynchronous", "path delay", "clk_ref", "div_out"]
    assert flow.clock_slacks(text) == pytest.approx({
        ("setup", "clk_ref"): 0.003, ("setup", "div_out"): 1.483,
        ("hold", "clk_ref"): 0.184, ("hold", "div_out"): 0.220})
    assert flow.worst_slack(text, "setup") == pytest.approx(0.0029)


def test_a_clock_without_a_path_fails():
    with pytest.raises(MeasurementError, match="no path in group div_out"):
        flow.group_slack(case("timing_slow.log"), "setup", "div_out")
    with pytest.raises(MeasurementError, match="no path in group div_out"):
        flow.clock_slacks(case("timing_slow.log"))


@pytest.mark.parametrize("slacks, expected", [
    ({"slow": 0.503, "fast": 1.414}, ("slow", 0.503)),
    ({"fast": 1.414, "slow": 0.503}, ("slow", 0.503)),
    ({"slow": 0.175, "fast": -0.042}, ("fast", -0.042)),
    ({"fast": -0.042, "slow": 0.175}, ("fast", -0.042)),
])
def test_worst_corner_in_either_order(slacks, expected):
    assert flow.worst_corner(slacks) == expected


def test_no_corner_fails():
    with pytest.raises(MeasurementError):
        flow.worst_corner({})


def test_missing_hold_section_fails():
    text = case("timing_no_hold.log")
    assert flow.worst_slack(text, "setup") == pytest.approx(0.503)
    with pytest.raises(MeasurementError, match="no 'hold' section"):
        flow.worst_slack(text, "hold")


def test_garbled_slack_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        flow.worst_slack(case("timing_garbled.log"), "setup")


def test_report_cut_short_fails():
    with pytest.raises(MeasurementError, match="cut short"):
        flow.worst_slack(case("timing_cut.log"), "hold")


def test_unconstrained_endpoint_is_reported():
    problems = flow.constraint_problems(case("timing_unconstrained.log"))
    assert problems[0] == "Warning: There is 1 unconstrained endpoint."


# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------
def test_last_route_count_is_taken():
    assert flow.route_violations(case("route.log"), case("route_drc_two.rpt")) == 2


def test_clean_route_reads_zero():
    assert flow.route_violations(case("route_clean.log"), case("route_drc_empty.rpt")) == 0


def test_route_count_against_empty_report_fails():
    with pytest.raises(MeasurementError, match="lists 0"):
        flow.route_violations(case("route.log"), case("route_drc_empty.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(MeasurementError, match="no violation count"):
        flow.route_violations(case("route_no_count.log"), case("route_drc_empty.rpt"))


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------
def test_area_values():
    values = flow.area(case("area.txt"))
    assert values["core_area_um2"] == pytest.approx(41061.7)
    assert values["cells"] == 1374
    assert values["flip_flops"] == 176
    assert values["cell_area_um2"] == pytest.approx(21092.4)


def test_area_missing_key_fails():
    with pytest.raises(MeasurementError, match="lacks cell_area_um2"):
        flow.area(case("area_missing.txt"))


def test_area_garbled_count_fails():
    with pytest.raises(MeasurementError):
        flow.area(case("area_garbled.txt"))


# ----------------------------------------------------------------------------
# Register port
# ----------------------------------------------------------------------------
def test_port_slacks():
    slacks = flow.port_slacks(case("timing_slow.log"))
    assert slacks["register_input_setup"] == pytest.approx(0.8058)
    assert slacks["register_input_hold"] == pytest.approx(0.1331)
    assert slacks["register_output_hold"] == pytest.approx(0.8242)


def test_port_without_path_fails():
    with pytest.raises(MeasurementError, match="register_output_hold"):
        flow.port_slacks(case("timing_fast_violated.log"))


# ----------------------------------------------------------------------------
# Crossings with the clocks in phase
# ----------------------------------------------------------------------------
def test_lock_slacks():
    # the slow corner with the activity toggle launched on div_out's rising edge
    slacks = flow.lock_slacks(case("timing_lock.log"))
    assert set(slacks) == set(flow.LOCK_KEYS)
    assert slacks["monitor_setup"] == pytest.approx(6.0388)
    assert slacks["monitor_hold"] == pytest.approx(-0.1002)
    assert slacks["watchdog_fall_setup"] == pytest.approx(-0.866)
    assert slacks["window_rise_hold"] == pytest.approx(3.6289)


def test_lock_crossing_without_path_fails():
    text = case("timing_lock.log").replace("monitor_hold -0.1002", "monitor_hold none")
    with pytest.raises(MeasurementError, match="not a number"):
        flow.lock_slacks(text)


def test_lock_crossing_missing_or_twice_fails():
    text = case("timing_lock.log")
    with pytest.raises(MeasurementError, match="lacks skip_fall_hold"):
        flow.lock_slacks(text.replace("skip_fall_hold 3.2619\n", ""))
    with pytest.raises(MeasurementError, match="given twice"):
        flow.lock_slacks(text.replace("skip_fall_hold 3.2619", "monitor_hold 3.2619"))
    with pytest.raises(MeasurementError, match="no 'lock' section"):
        flow.lock_slacks(text.replace("==== lock\n", ""))
