# ----------------------------------------------------------------------------
# test_logic_bench.py  Known answers for the logic bench's figures and judges
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from selvedge import rnm
from selvedge.waves import MeasurementError

from modules import load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
STANDIN = CASES / "standin"

bench = load("benches/logic.py", "logic_bench")


@pytest.fixture(scope="module")
def tt():
    return rnm.load(STANDIN / "tt.toml")


@pytest.fixture(scope="module")
def ss():
    return rnm.load(STANDIN / "ss.toml")


def run_of(text):
    return bench.parse(text)


# ----------------------------------------------------------------------------
# Counts and codes
# ----------------------------------------------------------------------------
def test_count_of_the_target_is_512():
    assert bench.exact_count(4.8e9, 150e6) == pytest.approx(512.0)
    assert bench.exact_count(4.8e9 + 9.375e6, 150e6) == pytest.approx(513.0)
    assert bench.count_hz(150e6) == pytest.approx(9.375e6)


def test_nearest_code_and_a_tie(tt):
    # stand-in tt: code 7 at 4.818 GHz and code 8 at 4.782 GHz at mid-rail
    assert bench.nearest_codes(tt, 4.818e9 / 32) == [7]
    assert bench.nearest_codes(tt, 4.800e9 / 32) == [7, 8]
    assert bench.nearest_codes(tt, 4.798e9 / 32) == [7, 8]
    assert bench.nearest_codes(tt, 4.790e9 / 32) == [8]


def test_boundary_points_inside_the_reference_range(tt):
    points = bench.boundary_points(tt)
    assert [code for code, _, _ in points] == [5, 5, 6, 6, 7, 7, 8, 8, 9, 9]
    code, sign, fref = points[0]
    assert sign == -1 and fref == pytest.approx((4.890e9 - 1e6) / 32)
    assert all(bench.REF_LOW <= fref <= bench.REF_HIGH for _, _, fref in points)


def test_cal_fail_bracket_known_answer(tt):
    lower, upper = bench.cal_fail_bracket([tt])
    # half the 36 MHz spacing at 147.75 MHz plus one count; 56.4 MHz of reach at 153.75 MHz
    assert lower == pytest.approx(18e6 / (147.75e6 / 16) + 1, abs=1e-3)
    assert upper == pytest.approx(56.4e6 / (153.75e6 / 16), abs=1e-3)


def test_cal_fail_bracket_takes_the_worst_in_either_order(tt, ss):
    forward = bench.cal_fail_bracket([tt, ss])
    backward = bench.cal_fail_bracket([ss, tt])
    assert forward == pytest.approx(backward)
    assert forward[1] == pytest.approx(bench.cal_fail_bracket([ss])[1])
    assert forward[1] < bench.cal_fail_bracket([tt])[1]


def test_cal_fail_bracket_needs_a_parameter_set():
    with pytest.raises(MeasurementError):
        bench.cal_fail_bracket([])


def test_shifted_band_edges(ss):
    top = bench.shifted(ss, 0, 4.85e9, top=True)
    grid = np.linspace(ss["vco_vmin_v"], ss["vco_vmax_v"], 201)
    assert np.max(rnm.curve(top, 0, grid)) == pytest.approx(4.85e9)
    bottom = bench.shifted(ss, 15, 4.79e9, top=False)
    assert np.min(rnm.curve(bottom, 15, grid)) == pytest.approx(4.79e9)
    assert ss["vco_c0_hz"][0] != top["vco_c0_hz"][0]


# ----------------------------------------------------------------------------
# Output records
# ----------------------------------------------------------------------------
def test_parse_records_errors_and_fatal():
    run = run_of("state cycle=3 time=1e-08 to=START band=8\n"
                 "error: something odd\n"
                 "FATAL: model.sv:4: left its range\n"
                 "       Time: 5  Scope: top\n"
                 "bench.sv:183: $finish called at 16170079383 (1fs)\n")
    assert run.first("state") == {"cycle": 3, "time": 1e-08, "to": "START", "band": 8}
    assert run.errors == ["something odd"]
    assert run.fatal.startswith("FATAL")


def test_parse_refuses_a_garbled_line():
    with pytest.raises(MeasurementError):
        run_of("window cycle=4 sum=512\nwindow cycle 5\n")
    with pytest.raises(MeasurementError):
        run_of("Segmentation fault\n")


def test_a_run_without_result_fails(tt):
    run = run_of("state cycle=3 time=1e-08 to=START band=8\n")
    problems, _ = bench.judge_search(run, tt, 150e6, [7])
    assert "no result line" in problems


def result_line(**fields):
    base = {"scenario": "search", "outcome": "done", "cycle": 1526, "state": "ACQUIRE", "band": 7, "locked": 0,
            "lock_lost": 0, "cal_fail": 0, "count": 514, "unknown": 0, "register_errors": 0}
    base.update(fields)
    return "result " + " ".join(f"{key}={item}" for key, item in base.items()) + "\n"


def window_line(k, state, band, count, void=0):
    return (f"window cycle={409 + 279 * k} time={2.75e-6 + 1.86e-6 * k:.6e} state={state} band={band} sum={count} "
            f"whole={count // 2} void={void}\n")


def search_text(counts, verify=(), **fields):
    """Search windows, then the choice of band 7 and its verifying windows (one of band 7's count by default)."""
    lines = [window_line(k, "SEARCH", band, count) for k, (band, count) in enumerate(counts)]
    chosen = fields.get("band", 7)
    lines.append(f"state cycle={409 + 279 * (len(counts) - 1)} time=8.33e-06 to=VERIFY band={chosen}\n")
    if verify == ():
        verify = [count for band, count in counts if band == chosen][-1:]
    lines += [window_line(len(counts) + k, "VERIFY", chosen, count) for k, count in enumerate(verify)]
    return "".join(lines) + result_line(**fields)


def test_search_judge_known_answer(tt):
    # counts at 150 MHz: code 8 510.08, code 4 525.44, code 6 517.76, code 7 513.92
    good = search_text([(8, 510), (4, 525), (6, 518), (7, 514)])
    assert bench.judge_search(run_of(good), tt, 150e6, [7])[0] == []
    assert bench.judge_search(run_of(good), tt, 150e6, [8])[0] != []


def test_search_judge_needs_one_verifying_window_in_step(tt):
    counts = [(8, 510), (4, 525), (6, 518), (7, 514)]
    assert bench.judge_search(run_of(search_text(counts, verify=[513])), tt, 150e6, [7])[0] == []
    assert bench.judge_search(run_of(search_text(counts, verify=[514])), tt, 150e6, [7])[0] == []
    for count in (516, 512):
        split = bench.judge_search(run_of(search_text(counts, verify=[count])), tt, 150e6, [7])[0]
        assert any(f"verifying count {count} against 514" in problem for problem in split)
    assert any("0 verifying windows" in problem
               for problem in bench.judge_search(run_of(search_text(counts, verify=[])), tt, 150e6, [7])[0])
    assert any("2 verifying windows" in problem
               for problem in bench.judge_search(run_of(search_text(counts, verify=[514, 514])), tt, 150e6, [7])[0])
    # a verifying window on a band the search never counted
    other = search_text([(8, 510), (4, 525), (6, 518)], verify=[514])
    assert any("never counted" in problem for problem in bench.judge_search(run_of(other), tt, 150e6, [7])[0])


def test_search_judge_holds_the_choice_and_the_verification_to_their_bounds(tt):
    counts = [(8, 510), (4, 525), (6, 518), (7, 514)]
    late_result = search_text(counts, cycle=bench.VERIFIED_BOUND + 1)
    assert any("after" in problem for problem in bench.judge_search(run_of(late_result), tt, 150e6, [7])[0])
    late_choice = search_text(counts).replace("state cycle=1246 time=8.33e-06 to=VERIFY",
                                              f"state cycle={bench.SEARCH_BOUND + 1} time=8.33e-06 to=VERIFY")
    problems = bench.judge_search(run_of(late_choice), tt, 150e6, [7])[0]
    assert any("band chosen at cycle" in problem for problem in problems)
    no_choice = "".join(line for line in search_text(counts).splitlines(keepends=True) if "to=VERIFY" not in line)
    assert any("never" in problem for problem in bench.judge_search(run_of(no_choice), tt, 150e6, [7])[0])


def test_window_judge_skips_void_windows_and_the_one_glitched(tt):
    # counts at 150 MHz: code 8 510.08, code 7 513.92
    text = (window_line(0, "SEARCH", 8, 516, void=1) + window_line(1, "SEARCH", 8, 510)
            + window_line(2, "SEARCH", 7, 512))
    assert bench.window_problems(run_of(text), tt, 150e6) == ["band 7 counted 512 against 513.92"]
    assert bench.window_problems(run_of(text), tt, 150e6, skip_after=5.0e-6) == []
    assert bench.window_problems(run_of(text.replace("void=1", "void=0")), tt, 150e6, skip_after=5.0e-6) != []


def test_search_judge_catches_a_doubled_or_shifted_count(tt):
    off_by_one = search_text([(8, 510), (4, 525), (6, 518), (7, 515)])
    assert any("counted 515" in problem for problem in bench.judge_search(run_of(off_by_one), tt, 150e6, [7])[0])
    halved = search_text([(8, 255), (4, 262), (6, 259), (7, 257)], count=257)
    assert bench.judge_search(run_of(halved), tt, 150e6, [7])[0] != []
    failed = search_text([(8, 510), (4, 525), (6, 518), (7, 514)], state="FAILED", cal_fail=1)
    assert bench.judge_search(run_of(failed), tt, 150e6, [7])[0] != []


def count_loss_text(windows, leave_cycle):
    lines = ["bench_divider cycle=100 ratio=1.003\n"]
    lines += [f"window cycle={cycle} state=LOCKED band=7 sum={2 * whole} whole={whole}\n" for cycle, whole in windows]
    if leave_cycle is not None:
        lines.append(f"state cycle={leave_cycle} time=1e-06 to=SEARCH band=8\n")
    return "".join(lines) + result_line(scenario="count_loss", state="SEARCH")


def test_count_loss_judge_in_both_directions():
    lost_at_258 = count_loss_text([(363, 257), (626, 258)], 626)
    assert bench.judge_count_loss(run_of(lost_at_258), (258, True))[0] == []
    lost_at_257 = count_loss_text([(363, 257), (626, 258)], 363)
    assert bench.judge_count_loss(run_of(lost_at_257), (258, True))[0] != []
    kept_258 = count_loss_text([(363, 257), (626, 258)], None)
    assert bench.judge_count_loss(run_of(kept_258), (258, True))[0] != []
    lost_at_254 = count_loss_text([(363, 255), (626, 254)], 626)
    assert bench.judge_count_loss(run_of(lost_at_254), (254, True))[0] == []
    assert bench.judge_count_loss(run_of(lost_at_254), (258, True))[0] != []


def aperture_text(drop=(), **fields):
    base = {"outcome": "done", "windows": 1048, "swept_ps": 6550, "losses": 0, "lock_lost": 0, "whole_min": 255,
            "whole_max": 257, "off_nominal": 7, "hits_rise": 32, "hits_fall": 33, "hits_reference": 34,
            "hits_monitor": 4204, "hits_watchdog": 8406, "ref_lost_rises": 0, "unknown": 0, "state": 4}
    base.update(fields)
    return "result " + " ".join(f"{key}={item}" for key, item in base.items() if key not in drop) + "\n"


def test_aperture_judge_refuses_a_sweep_that_hit_nothing():
    assert bench.judge_aperture(run_of(aperture_text()), 1000)[0] == []
    assert bench.judge_aperture(run_of(aperture_text(hits_rise=0, off_nominal=0)), 1000)[0] != []
    assert bench.judge_aperture(run_of(aperture_text(losses=1, lock_lost=1, state=2)), 1000)[0] != []
    assert bench.judge_aperture(run_of(aperture_text(whole_min=254)), 1000)[0] != []
    assert bench.judge_aperture(run_of(aperture_text(windows=999)), 1000)[0] != []


def test_aperture_judge_needs_watchdog_hits_and_no_firing():
    assert bench.judge_aperture(run_of(aperture_text(hits_watchdog=0)), 1000)[0] != []
    assert any("fired 3 times" in problem
               for problem in bench.judge_aperture(run_of(aperture_text(ref_lost_rises=3)), 1000)[0])
    # a bench that does not print the watchdog fields fails
    assert bench.judge_aperture(run_of(aperture_text(drop=("hits_watchdog",))), 1000)[0] != []
    assert bench.judge_aperture(run_of(aperture_text(drop=("ref_lost_rises",))), 1000)[0] != []


def test_aperture_judge_needs_monitor_hits():
    assert bench.judge_aperture(run_of(aperture_text(hits_monitor=0)), 1000)[0] != []
    assert bench.judge_aperture(run_of(aperture_text(drop=("hits_monitor",))), 1000)[0] != []


def hold_text(drop=(), lost_at=(), **fields):
    base = {"outcome": "done", "cycles": 1500000, "offset_ps": 20.0, "windows": 5496, "losses": 0, "exits": 0,
            "dead_in_lock": 0, "lock_lost": 0, "cal_fail": 0, "whole_min": 255, "whole_max": 257, "off_nominal": 40,
            "hits_rise": 0, "hits_fall": 2836, "hits_reference": 5496, "hits_monitor": 0, "hits_watchdog": 1501680,
            "ref_lost_rises": 0, "unknown": 0, "state": 4}
    base.update(fields)
    lines = [f"lock_lost cycle={cycle + 1663} since_lock={cycle} div_dead=1 state=2" for cycle in lost_at]
    result = "result " + " ".join(f"{key}={item}" for key, item in base.items() if key not in drop)
    return "\n".join(lines + [result]) + "\n"


def test_hold_judge_passes_a_kept_lock():
    assert bench.judge_aperture_hold(run_of(hold_text()), 20, 1500000)[0] == []
    assert bench.judge_aperture_hold(run_of(hold_text(offset_ps=-30.0)), -30, 1500000)[0] == []


def test_hold_judge_names_the_loss():
    text = hold_text(lost_at=[26500], losses=1, exits=2, dead_in_lock=2, lock_lost=1, cal_fail=1, state=5,
                     cycles=61000)
    problems = bench.judge_aperture_hold(run_of(text), 20, 1500000)[0]
    assert any("lock lost 2 times, first 26500 cycles after lock" in problem for problem in problems)
    assert any("61000 cycles after lock, not 1500000" in problem for problem in problems)


def test_hold_judge_refuses_a_wrong_or_short_hold():
    assert bench.judge_aperture_hold(run_of(hold_text(offset_ps=120.0)), 20, 1500000)[0] != []
    assert bench.judge_aperture_hold(run_of(hold_text(cycles=1499999)), 20, 1500000)[0] != []
    assert bench.judge_aperture_hold(run_of(hold_text(whole_max=258)), 20, 1500000)[0] != []
    assert bench.judge_aperture_hold(run_of(hold_text(ref_lost_rises=1)), 20, 1500000)[0] != []
    assert bench.judge_aperture_hold(run_of(hold_text(dead_in_lock=1, exits=1)), 20, 1500000)[0] != []
    # a result line without its fields, or no result at all, fails
    assert bench.judge_aperture_hold(run_of(hold_text(drop=("exits",))), 20, 1500000)[0] != []
    no_result = "lock_lost cycle=5 since_lock=3 div_dead=1 state=2\n"
    assert bench.judge_aperture_hold(run_of(no_result), 20, 1500000)[0] != []


def test_reset_judge_counts_unknown_bits():
    checks = "".join(f"reset_check when=w{k} unknown_bits={bits}\n" for k, bits in enumerate([0, 2, 0, 1, 0]))
    text = checks + "reset_summary unknown_bits=3 wrong=2 relocked=1\n" + result_line(scenario="reset", state="LOCKED")
    problems, _, unknown = bench.judge_reset(run_of(text))
    assert unknown == 3
    assert problems != []
    problems, _, unknown = bench.judge_reset(run_of(checks[:2 * len(checks) // 5]))
    assert problems != [] and unknown is None


def test_watchdog_firing_fails_any_other_case(tt):
    good = search_text([(8, 510), (4, 525), (6, 518), (7, 514)])
    fired = "ref_lost_set cycle=700 time=4.7e-06\n" + good
    assert bench.judge_search(run_of(good), tt, 150e6, [7])[0] == []
    assert any("watchdog fired at cycle 700" in problem
               for problem in bench.judge_search(run_of(fired), tt, 150e6, [7])[0])


# ----------------------------------------------------------------------------
# div_out stopped in ACQUIRE, reference glitches, repeated searches
# ----------------------------------------------------------------------------
def div_stop_text(after=20, locked=0, states=("SEARCH", "FAILED"), **fields):
    stop = 1600
    lines = [f"state cycle=1525 time=1.02e-05 to=ACQUIRE band=9\n",
             f"div_stopped cycle={stop} time=1.07e-05 state=ACQUIRE lock_count=59\n"]
    lines += [f"state cycle={stop + after - 1 + k} time=1.1e-05 to={state} band=9\n" for k, state in enumerate(states)]
    lines.append(f"cal_fail cycle={stop + after}\n")
    lines.append(f"div_dead_outputs cycles={after} locked={locked} pump={after - 1} lock_count_highest=62\n")
    return "".join(lines) + result_line(scenario="acquire_div_stop", state="FAILED", cal_fail=1, **fields)


def test_acquire_div_stop_judge_known_answer():
    problems, detail = bench.judge_acquire_div_stop(run_of(div_stop_text()), False)
    assert problems == [] and "cal_fail 20 cycles after" in detail and "62 at most" in detail
    bound = bench.ACQUIRE_STOP_FAIL_BOUND
    assert bench.judge_acquire_div_stop(run_of(div_stop_text(after=bound)), False)[0] == []
    late = bench.judge_acquire_div_stop(run_of(div_stop_text(after=bound + 1)), False)[0]
    assert any(f"{bound + 1} cycles after the stop" in problem for problem in late)


def test_acquire_div_stop_judge_refuses_a_lock_or_another_ending():
    assert any("locked high for 1 cycles" in problem
               for problem in bench.judge_acquire_div_stop(run_of(div_stop_text(locked=1)), False)[0])
    through_lock = div_stop_text(states=("LOCKED", "SEARCH", "FAILED"))
    assert bench.judge_acquire_div_stop(run_of(through_lock), False)[0] != []
    lost = div_stop_text(lock_lost=1)
    assert bench.judge_acquire_div_stop(run_of(lost), False)[0] != []
    # a 2 us stop must show div_out resuming
    assert any("never resumed" in problem for problem in bench.judge_acquire_div_stop(run_of(div_stop_text()), True)[0])
    resumed = div_stop_text().replace("div_dead_outputs", "div_resumed cycle=1900 time=1.27e-05 state=FAILED\n"
                                                          "div_dead_outputs")
    assert bench.judge_acquire_div_stop(run_of(resumed), True)[0] == []
    no_outputs = "".join(line for line in div_stop_text().splitlines(keepends=True)
                         if not line.startswith("div_dead_outputs"))
    assert bench.judge_acquire_div_stop(run_of(no_outputs), False)[0] != []


def glitch_text(first_void=1, final_band=7, **fields):
    # a gap in the band-4 window at 150 MHz (code 4 525.44, code 6 517.76, code 7 513.92, code 8 510.08)
    lines = [window_line(0, "SEARCH", 8, 510),
             "glitch cycle=560 time=3.7e-06 window=2 periods=3 state=SEARCH band=4\n",
             window_line(1, "SEARCH", 4, 531, void=first_void), window_line(2, "SEARCH", 4, 525),
             window_line(3, "SEARCH", 6, 518), window_line(4, "SEARCH", 7, 514),
             f"state cycle=1525 time=1.02e-05 to=VERIFY band={final_band}\n",
             window_line(5, "VERIFY", final_band, 514)]
    return "".join(lines) + result_line(scenario="glitch", band=final_band, cycle=1805, **fields)


def test_glitch_judge_known_answer(tt):
    problems, detail = bench.judge_glitch(run_of(glitch_text()), tt, 150e6, 3)
    assert problems == [] and detail == "search window on band 4 void, band 7"
    # a gap of 3 periods must void its window; a single period need not
    standing = glitch_text(first_void=0)
    assert any("left the count 531 of band 4 standing" in problem
               for problem in bench.judge_glitch(run_of(standing), tt, 150e6, 3)[0])
    assert bench.judge_glitch(run_of(standing), tt, 150e6, 1)[0] == []


def test_glitch_judge_refuses_a_wrong_band_a_status_or_no_glitch(tt):
    wrong = bench.judge_glitch(run_of(glitch_text(final_band=6)), tt, 150e6, 3)[0]
    assert any("chose band 6" in problem for problem in wrong)
    failed = glitch_text(state="FAILED", cal_fail=1)
    assert bench.judge_glitch(run_of(failed), tt, 150e6, 3)[0] != []
    assert bench.judge_glitch(run_of(glitch_text(lock_lost=1)), tt, 150e6, 3)[0] != []
    no_glitch = "".join(line for line in glitch_text().splitlines(keepends=True) if not line.startswith("glitch"))
    assert bench.judge_glitch(run_of(no_glitch), tt, 150e6, 3)[0] == ["the glitch was never applied"]


def repeat_text(ending, checks=(515, 512)):
    states = ["RESET", "START", "SEARCH", "VERIFY", "SEARCH", "VERIFY", ending]
    lines = [f"state cycle={100 * k} time={1e-6 * k:.1e} to={state} band=9\n" for k, state in enumerate(states)]
    lines += [window_line(4 + 5 * k, "VERIFY", 9, count) for k, count in enumerate(checks)]
    if ending == "FAILED":
        lines.append("cal_fail cycle=2921\n")
        return "".join(lines) + result_line(scenario="verify_offset", state="FAILED", cal_fail=1, band=9, cycle=2921)
    return "".join(lines) + result_line(scenario="verify_offset", band=9, cycle=2921)


def test_repeat_judge_in_both_endings():
    assert bench.judge_repeat(run_of(repeat_text("ACQUIRE")), [9], False) == (
        [], "verifying counts 515, 512, band 9 at cycle 2921")
    assert bench.judge_repeat(run_of(repeat_text("FAILED", (515, 515))), [], True)[0] == []
    # each ending judged as the other fails
    assert bench.judge_repeat(run_of(repeat_text("ACQUIRE")), [9], True)[0] != []
    assert bench.judge_repeat(run_of(repeat_text("FAILED", (515, 515))), [9], False)[0] != []
    elsewhere = bench.judge_repeat(run_of(repeat_text("ACQUIRE")), [8], False)[0]
    assert any("nearest [8]" in problem for problem in elsewhere)
    once = repeat_text("ACQUIRE", (515,))
    assert any("1 verifying windows" in problem for problem in bench.judge_repeat(run_of(once), [9], False)[0])
    late = repeat_text("FAILED", (515, 515)).replace("cal_fail cycle=2921",
                                                     f"cal_fail cycle={bench.REPEATED_BOUND + 1}")
    assert bench.judge_repeat(run_of(late), [], True)[0] != []


# ----------------------------------------------------------------------------
# Reference outage, reset with no reference, count copy
# ----------------------------------------------------------------------------
# The .log records are written by scripts/logic_records.py, the testbench's
# output from benches/logic.py's scenarios on the stand-in tt parameters with
# the path of the $finish line shortened. count_tear_torn.log is made with the
# high count byte served from last_count instead of its copy, and
# outage_pump_ungated.log with the planted fault
# tests/faults/logic_watchdog_pump.patch applied.
def record(name):
    return (CASES / name).read_text()


def outage(text, tt, state="LOCKED", level=0, edges=400):
    return bench.judge_outage(run_of(text), tt, 150e6, state, level, edges)


def test_outage_judge_passes_the_recorded_runs(tt):
    problems, detail, latency = outage(record("outage_locked_low.log"), tt)
    assert problems == [] and latency == 12
    assert "latency 12 divided cycles over 400" in detail
    problems, _, latency = outage(record("outage_search_high.log"), tt, "SEARCH", 1)
    assert problems == [] and latency == 10


def test_outage_judge_holds_the_bound_from_the_controller_constants(tt):
    text = record("outage_locked_low.log")
    bound = bench.WATCHDOG_BOUND_CYCLES
    late = text.replace("latency=12", f"latency={bound + 1}")
    assert any(f"after {bound}" in problem for problem in outage(late, tt)[0])
    never = text.replace("latency=12", "latency=-1")
    problems, _, latency = outage(never, tt)
    assert latency is None and any("never all reached" in problem for problem in problems)
    wrong_count = text.replace("watchdog_quiet_cycles=8", "watchdog_quiet_cycles=16")
    assert any("16 quiet cycles" in problem for problem in outage(wrong_count, tt)[0])


def test_outage_judge_fails_a_pump_left_on(tt):
    # the testbench ends such a run at the bound instead of running out the outage
    problems, detail, latency = outage(record("outage_pump_ungated.log"), tt)
    assert latency is None and detail == "latency - divided cycles"
    assert problems == ["hold, pump_en, locked and lock_lost never all reached their outage values",
                        "the outage lasted 12 divided cycles, not 400",
                        "the reference never returned, the run ended outage_failed"]


def test_outage_judge_catches_outputs_that_move_back_or_are_unknown(tt):
    text = record("outage_locked_low.log")
    assert outage(text.replace("broken=0", "broken=3"), tt)[0] != []
    assert outage(text.replace("unknown_bits=0", "unknown_bits=2"), tt)[0] != []
    assert outage(text.replace("edges=400", "edges=120"), tt)[0] != []
    assert outage(text, tt, state="ACQUIRE")[0] != []
    assert outage(text, tt, level=1)[0] != []


def test_outage_judge_checks_the_release_race(tt):
    text = record("outage_locked_low.log")
    # ref_lost falling before the sequencer has set lock_lost
    early = text.replace("ref_lost_fell cycle=1903 time=1.538330e-05", "ref_lost_fell cycle=1901 time=1.536000e-05")
    assert any("before the sequencer set lock_lost" in problem for problem in outage(early, tt)[0])
    # the lock_lost port dropping before it was cleared
    gap = text.replace("outage_released cycle=1906", "lock_lost_fell cycle=1903 time=1.538330e-05\n"
                                                      "outage_released cycle=1906")
    assert any("before it was cleared" in problem for problem in outage(gap, tt)[0])
    unset = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("lock_lost_set"))
    assert outage(unset, tt)[0] != []


def test_outage_judge_needs_a_new_search_and_lock(tt):
    text = record("outage_locked_low.log")
    lines = text.splitlines(keepends=True)
    returned = next(k for k, line in enumerate(lines) if line.startswith("ref_returned"))
    no_windows = "".join(lines[:returned] + [line for line in lines[returned:] if not line.startswith("window")])
    assert any("0 search windows" in problem for problem in outage(no_windows, tt)[0])
    held = text.replace("outage_released cycle=1906 time=1.540195e-05 state=SEARCH timer=0",
                        "outage_released cycle=1906 time=1.540195e-05 state=LOCKED timer=7")
    assert outage(held, tt)[0] != []
    kept_clear = text.replace("relocked cycle=3492 time=2.597528e-05 lock_lost=1",
                              "relocked cycle=3492 time=2.597528e-05 lock_lost=0")
    assert any("not set when lock was declared" in problem for problem in outage(kept_clear, tt)[0])
    never_returned = "".join(line for line in lines if not line.startswith("ref_returned"))
    assert outage(never_returned, tt)[0] == ["the reference never returned, the run ended done"]
    never_stopped = "".join(line for line in lines if not line.startswith("ref_stopped"))
    assert outage(never_stopped, tt)[0] == ["the reference was never stopped"]


def test_no_reference_judge(tt):
    text = record("no_reference.log")
    problems, detail, unknown = bench.judge_no_reference(run_of(text), tt, 150e6)
    assert problems == [] and unknown == 0
    assert "298 samples" in detail
    running = text.replace("wrong=0 div_edges=0", "wrong=3 div_edges=12")
    problems, _, _ = bench.judge_no_reference(run_of(running), tt, 150e6)
    assert len(problems) == 2
    unknown_text = text.replace("unknown_bits=0", "unknown_bits=5")
    assert bench.judge_no_reference(run_of(unknown_text), tt, 150e6)[2] == 5
    cut = text.split("ref_started")[0]
    problems, _, unknown = bench.judge_no_reference(run_of(cut), tt, 150e6)
    assert problems != [] and unknown is None


def test_count_tear_judge_on_the_copy_and_without_it():
    problems, detail = bench.judge_count_tear(run_of(record("count_tear.log")))
    assert problems == [] and detail == "511 to 512 read 511, 512 to 511 read 512"
    problems, _ = bench.judge_count_tear(run_of(record("count_tear_torn.log")))
    assert any("read 767" in problem for problem in problems)
    assert any("read 256" in problem for problem in problems)
    one_way = "".join(line for line in record("count_tear.log").splitlines(keepends=True)
                      if "old=512" not in line)
    assert any("from 512 to 511" in problem for problem in bench.judge_count_tear(run_of(one_way))[0])


# ----------------------------------------------------------------------------
# Synthesis and missing inputs
# ----------------------------------------------------------------------------
def test_synthesis_finds_a_latch_and_a_loop(tmp_path):
    latch = tmp_path / "latch.sv"
    latch.write_text("module latch (input logic e, d, output logic q);\n  always_latch if (e) q = d;\nendmodule\n")
    problems, _, latches = bench.synthesise(tmp_path / "latch", [latch], "latch")
    assert latches == 1 and problems
    loop = tmp_path / "loop.sv"
    loop.write_text("module loop (input logic a, output logic y);\n  logic b;\n"
                    "  assign b = a ^ y;\n  assign y = ~b;\nendmodule\n")
    problems, _, latches = bench.synthesise(tmp_path / "loop", [loop], "loop")
    assert latches == 0 and any("problems" in problem for problem in problems)


def test_bench_exits_non_zero_without_parameter_files(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--params", str(tmp_path),
                           "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "tt.toml" in done.stderr
    assert "failures =" not in done.stdout
