# ----------------------------------------------------------------------------
# test_crossings.py  Reading and judging of the crossing benches
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402
from crossings import Budget, judge, parse, run_failed  # noqa: E402

CASES = ROOT / "tests/cases/crossings"
EDGES = Budget("ref_buffer", "edge_ps_pulse", ("rise_ps_p", "fall_ps_p"), "max", high=50)
DUTY = Budget("buffers", "duty_pct_least", ("duty_pct_0", "duty_pct_90"), "min", low=47)
PUMP = Budget("charge_pump", "current_ua_least", ("i_up_ua@", "i_dn_ua@"), "min", low=237.5, window=True)
MISMATCH = Budget("charge_pump", "mismatch_pct", ("mismatch_pct@",), "abs", high=5, window=True)
NET = Budget("pfd", "net_pulse_ps_skew_m200", ("net_pulse_ps_skew_m200",), high=0)


def read(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def test_group_lines_name_the_figures_below_them():
    found = parse(read("pump.log"))
    assert found["cout_ff"] == "7.816042e+01"
    assert found["i_up_ua@0.3"] == "2.530796e+02"
    assert found["i_dn_ua@0.9"] == "2.541734e+02"
    assert "vout" not in found and "i_up_ua" not in found


def test_measure_lines_with_more_fields_are_not_figures():
    found = parse("w_up                =  1.737021e-10 targ=  1.605427e-08 trig=  1.588057e-08\nreset_width_ps = 173.7\n")
    assert found == {"reset_width_ps": "173.7"}


@pytest.mark.parametrize("text,failed", [
    ("pfd_failures = 0\n", False),
    ("failures = 1\n", True),
    ("measurement_failures = x\n", True),
])
def test_failure_counters(text, failed):
    assert run_failed(text, False) is failed


def test_counted_failure_fails_although_figures_were_printed():
    assert run_failed(read("counted.log"), False)
    assert run_failed("reset_width_ps = 207\n", True)


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rise,fall,verdict", [(29.2, 28.2, "pass"), (29.2, 58.4, "miss")])
def test_edge_inside_and_outside_its_bound(rise, fall, verdict):
    value, found = judge(EDGES, {"rise_ps_p": str(rise), "fall_ps_p": str(fall)}, 1.2)
    assert (value, found) == (max(rise, fall), verdict)


@pytest.mark.parametrize("first,second", [(30.0, 60.0), (60.0, 30.0)])
def test_slower_edge_is_taken_in_either_order(first, second):
    assert judge(EDGES, {"rise_ps_p": str(first), "fall_ps_p": str(second)}, 1.2) == (60.0, "miss")


@pytest.mark.parametrize("first,second", [(50.2, 46.1), (46.1, 50.2)])
def test_lower_duty_is_taken_in_either_order(first, second):
    assert judge(DUTY, {"duty_pct_0": str(first), "duty_pct_90": str(second)}, 1.2) == (46.1, "miss")


@pytest.mark.parametrize("first,second", [("-6.0", "1.0"), ("1.0", "-6.0")])
def test_mismatch_is_judged_by_size_in_either_order(first, second):
    found = {"mismatch_pct@0.3": first, "mismatch_pct@0.6": second}
    assert judge(MISMATCH, found, 1.2) == (6.0, "miss")


def test_net_pulse_of_the_wrong_sign_misses():
    assert judge(NET, {"net_pulse_ps_skew_m200": "-195.0"}, 1.2) == (-195.0, "pass")
    assert judge(NET, {"net_pulse_ps_skew_m200": "195.0"}, 1.2) == (195.0, "miss")


def test_pump_points_outside_the_control_window_are_left_out():
    found = parse(read("pump.log"))
    assert judge(PUMP, found, 1.14) == (250.0082, "pass")
    assert judge(MISMATCH, found, 1.14)[1] == "pass"
    assert judge(PUMP, found, 1.26) == (230.1, "miss")
    assert judge(MISMATCH, found, 1.26) == (9.95, "miss")


@pytest.mark.parametrize("budget", [
    EDGES,
    Budget("pfd", "reset_width_ps", ("reset_width_ps",), low=0),
    Budget("window_detector", "threshold_div_lead_ns", ("threshold_div_lead_ns",), low=0.4, high=0.65),
    PUMP,
], ids=["garbled", "nan", "missing", "no-group"])
def test_garbled_or_missing_figure_fails(budget):
    assert judge(budget, parse(read("garbled.log")), 1.2) == (None, "failed")


def test_figure_without_budget_is_recorded():
    budget = Budget("loop_filter", "z_kohm_4mhz", ("z_kohm@4meg",))
    assert judge(budget, {"z_kohm@4meg": "15.5"}, 1.2) == (15.5, "no budget")
    assert budget.bound() == "-"


def test_bound_text():
    assert EDGES.bound() == "<= 50"
    assert DUTY.bound() == ">= 47"
    assert Budget("x", "y", ("z",), low=0.4, high=0.65).bound() == "0.4 to 0.65"
    assert Budget("x", "y", ("z",), low=1, high=1).bound() == "1"


def test_every_budget_names_a_known_block():
    assert {budget.block for budget in crossings.budgets()} <= set(crossings.BLOCKS)


def test_bias_window_is_that_of_the_operating_point_test():
    budget = next(entry for entry in crossings.budgets() if entry.figure == "bias_cp_ua")
    assert (budget.low, budget.high) == pytest.approx((40.4, 60.6))


def test_divider_inputs_leave_ten_percent_above_the_rail_frequency():
    assert crossings.divider_input("cml_div2", 5.0) == pytest.approx(5.5e9)
    assert crossings.divider_input("tspc_div2", 5.0) == pytest.approx(2.75e9)
