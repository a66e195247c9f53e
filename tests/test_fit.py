# ----------------------------------------------------------------------------
# test_fit.py  Known answers for the block fits and the blocks bench figures
# ----------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from selvedge import fit, rnm, runs
from selvedge.waves import MeasurementError

from modules import load

ROOT = Path(__file__).resolve().parent.parent


blocks = load("benches/blocks.py", "blocks_bench")
measures = load("tests/test_bench_measures.py", "bench_measures")
make_window_bench = load("scripts/make_window_bench.py", "make_window_bench")


# ----------------------------------------------------------------------------
# VCO curves and bands
# ----------------------------------------------------------------------------
def test_cubic_known_answer():
    levels = [0.0, 0.3, 0.6, 0.9, 1.2]
    truth = [4.8e9, 2.1e8, -4.0e7, 1.5e7]
    coefficients, residual = fit.fit_cubic(levels, fit.cubic(truth, levels))
    assert coefficients == pytest.approx(truth, rel=1e-6)
    assert residual < 1.0
    assert fit.cubic_slope(truth, 0.6) == pytest.approx(2.1e8)
    assert fit.cubic_slope(truth, 0.9) == pytest.approx(2.1e8 - 2 * 4e7 * 0.3 + 3 * 1.5e7 * 0.09)


def test_cubic_residual_over_bound_fails():
    levels = np.array([0.0, 0.3, 0.6, 0.9, 1.2])
    bent = fit.cubic([4.8e9, 2e8, 0, 0], levels) + np.array([0, 0, 10e6, 0, 0])
    with pytest.raises(MeasurementError):
        fit.fit_cubic(levels, bent)


def test_cubic_needs_five_levels():
    with pytest.raises(MeasurementError):
        fit.fit_cubic([0.3, 0.6, 0.9, 1.2], [4.7e9, 4.8e9, 4.9e9, 5.0e9])


def test_band_overlap_known_answer():
    # Bands tune 100 MHz each and sit 40 MHz apart, so each overlaps the next by 60 %.
    low = [5.0e9 - 40e6 * band for band in range(4)]
    high = [value + 100e6 for value in low]
    assert fit.band_overlap_pct(low, high) == pytest.approx(60.0)


@pytest.mark.parametrize("gap", [1, 2])
def test_band_overlap_takes_the_least_pair(gap):
    low = [5.0e9, 4.96e9, 4.92e9, 4.88e9]
    low[gap + 1] -= 30e6
    high = [value + 100e6 for value in low]
    assert fit.band_overlap_pct(low, high) == pytest.approx(30.0)


def test_band_overlap_of_the_narrower_band():
    low, high = [5.0e9, 4.95e9], [5.2e9, 5.05e9]
    assert fit.band_overlap_pct(low, high) == pytest.approx(50.0)
    assert fit.band_overlap_pct([4.95e9, 4.90e9], [5.05e9, 5.1e9]) == pytest.approx(150.0)


def test_band_that_does_not_tune_fails():
    with pytest.raises(MeasurementError):
        fit.band_overlap_pct([5.0e9, 4.95e9], [5.1e9, 4.95e9])


def test_vctrl_where_a_band_meets_its_target():
    line = [4.8e9, 2e8, 0, 0]
    assert fit.vctrl_at(line, 4.82e9, 0.3, 0.9) == pytest.approx(0.7, abs=1e-6)
    assert fit.vctrl_at(line, 5.0e9, 0.3, 0.9) is None


def test_operating_band_nearest_mid_rail():
    fits = [[4.8e9 + 30e6 * (7 - band), 2e8, 0, 0] for band in range(16)]
    band, level = fit.operating_band(fits, 1.2, 4.815e9)
    assert band == 7 and level == pytest.approx(0.675)
    band, level = fit.operating_band(fits, 1.2, 4.835e9)
    assert band == 6 and level == pytest.approx(0.625)
    with pytest.raises(MeasurementError):
        fit.operating_band(fits, 1.2, 6e9)


# ----------------------------------------------------------------------------
# VCO sweep in one run
# ----------------------------------------------------------------------------
# A sine whose frequency and varactor gate level follow band and vctrl stands
# in for the VCO, its bias and the divider load, so a point that kept the
# parameters of the one before it shows in every figure.
SWEEP_STUB = """Rbias_load ibias 0 10k
Xvco vctrl band0 band1 band2 band3 tail_gate outp outn vdd_core 0 vco_known
.subckt vco_known vctrl band0 band1 band2 band3 tail_gate outp outn vdd vss
rtail_gate tail_gate vss 1meg
rcore      vdd vss 600
vtail      tail vss 0.1
bp         outp vss v={0.6 + 0.4*sin(2*pi*(4.4e9 + 40e6*band + 200e6*vctrl)*time)}
bn         outn vss v={0.6 - 0.4*sin(2*pi*(4.4e9 + 40e6*band + 200e6*vctrl)*time)}
vgate1p    gate1p vctrl 0.1
vgate1n    gate1n vctrl 0.1
vgate2p    gate2p vctrl 0.1
vgate2n    gate2n vctrl {0.2 + 0.5*vctrl + 0.01*band}
""" + "\n".join(f"vbank{bit}{side} bank{bit}{side} band{bit} 0.2" for bit in range(4) for side in "pn") + """
.ends
"""


def sweep_bench(tmp_path):
    bench = tmp_path / "vco.sp"
    bench.write_text(measures.substitute(ROOT / "benches/vco.sp", SWEEP_STUB))
    return bench


def test_vco_sweep_known_points(tmp_path):
    setup = runs.own_setup("tt", tmp_path / "run")
    bands, levels = [0, 9, 15], [0.0, 0.6, 1.2]
    points = fit.vco_sweep(setup, bands, levels, stress=True, source=sweep_bench(tmp_path))
    assert sorted(points) == sorted((band, level) for band in bands for level in levels)
    for (band, level), point in points.items():
        assert point["frequency_hz"] == pytest.approx(4.4e9 + 40e6 * band + 200e6 * level, abs=0.1e6)
        assert point["stress_varactor_v"] == pytest.approx(0.2 + 0.5 * level + 0.01 * band, abs=1e-3)
        assert point["stress_core_v"] == pytest.approx(max(1.0, setup.vdd - 0.2), abs=2e-3)
        assert point["swing"] == pytest.approx(0.8, abs=2e-3)
        assert point["vcm"] == pytest.approx(0.6, abs=1e-3)


def test_vco_sweep_without_a_vector_it_reads_fails(tmp_path, monkeypatch):
    setup = runs.own_setup("tt", tmp_path / "run")
    monkeypatch.setattr(fit, "VCO_VECTORS", [name for name in fit.VCO_VECTORS if name != "v(xvco.gate2n)"])
    with pytest.raises(MeasurementError):
        fit.vco_sweep(setup, [3], [0.6], stress=True, source=sweep_bench(tmp_path))


def sweep_log(points, skip=None):
    lines = []
    for number, (band, level) in enumerate(points):
        lines += [f"vco_point_band = {band}", f"vco_point_vctrl = {level:.4f}"]
        if number != skip:
            lines += [f"freq_ghz = {4.8 + 0.01 * number}", "swing = 1.1", "vcm = 0.66"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change", ["skip_first", "drop_last", "swap"])
def test_vco_sweep_refuses_a_garbled_log(tmp_path, monkeypatch, change):
    """A point without its figures must not borrow the next point's, and every point must be there in order."""
    setup = runs.own_setup("tt", tmp_path / "run")
    points = [(0, 0.0), (0, 0.6), (1, 0.0), (1, 0.6)]
    log = {"skip_first": sweep_log(points, skip=0), "drop_last": sweep_log(points[:-1]),
           "swap": sweep_log([points[1], points[0], *points[2:]])}[change]
    monkeypatch.setattr(fit, "simulate", lambda *args: log)
    with pytest.raises(MeasurementError):
        fit.vco_sweep(setup, [0, 1], [0.0, 0.6])
    monkeypatch.setattr(fit, "simulate", lambda *args: sweep_log(points))
    assert fit.vco_sweep(setup, [0, 1], [0.0, 0.6])[1, 0.0]["frequency_hz"] == pytest.approx(4.82e9)


# ----------------------------------------------------------------------------
# PFD bench at fewer skews
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("count, labels", [(1, ["0"]), (3, ["m200", "0", "p200"])])
@pytest.mark.parametrize("case", [measures.PFD_FIRST, measures.PFD_SECOND], ids=["first_order", "second_order"])
def test_pfd_middle_skews_known_pulses(tmp_path, case, count, labels):
    """The skews run give the figures of the five-skew run; the others and the pair gaps are not printed."""
    log, failed, figures = measures.simulate(tmp_path, measures.PFD, case.stub(), [f"skew_count={count}"])
    assert not failed, log[-2000:]
    expected = case.expected()
    gaps = ["up_pair_gap_rise_ps", "up_pair_gap_fall_ps", "dn_pair_gap_rise_ps", "dn_pair_gap_fall_ps"]
    for name, value in expected.items():
        skipped = name.rsplit("_", 1)[-1] not in labels and "_skew_" in name
        if skipped or name in gaps:
            assert name not in figures, f"{name} printed at {count} skews"
        else:
            assert figures[name] == pytest.approx(value, abs=0.1 if name == "supply_power_uw" else 0.5), name


def test_pfd_even_skew_count_fails(tmp_path):
    log, failed, figures = measures.simulate(tmp_path, measures.PFD, measures.PFD_FIRST.stub(), ["skew_count=2"])
    assert failed
    assert "reset_width_ps" not in figures


# ----------------------------------------------------------------------------
# Window detector thresholds from the short staircases
# ----------------------------------------------------------------------------
THRESHOLD_BENCH = ROOT / "benches/window_threshold.sp"
WINDOW_PERIOD = 20e-9 / 3
WINDOW_DELAY, WINDOW_RESET, WINDOW_GAIN = 120e-12, 150e-12, 0.96


def short_skews(ref_start, div_start, step):
    """Skew of every cycle of the short deck in ns, positive when ref leads."""
    steps = make_window_bench.SHORT_STEPS
    return ([0.0] * len(make_window_bench.WARM) + [ref_start + index * step for index in range(steps)]
            + [-(div_start + index * step) for index in range(steps)])


def threshold_stub(skews, ref_threshold, div_threshold, missing=None):
    """UP, DN and flag of a stand-in PFD and detector: width difference 0.96 of the skew, flag above a threshold."""
    up, dn, flag = [(0, 0)], [(0, 0)], [(0, 0)]
    for cycle, skew in enumerate(skews):
        ref = 2e-9 + cycle * WINDOW_PERIOD + 25e-12
        up_on = ref + WINDOW_DELAY
        dn_on = up_on + WINDOW_GAIN * skew * 1e-9
        off = max(up_on, dn_on) + WINDOW_RESET
        if cycle != missing:
            for points, on in [(up, up_on), (dn, dn_on)]:
                points += [(on - 10e-12, 0), (on + 10e-12, 1), (off - 10e-12, 1), (off + 10e-12, 0)]
        change = ref + WINDOW_PERIOD + 0.5e-9
        flag += [(change, flag[-1][1]), (change + 50e-12, int(skew > ref_threshold or -skew > div_threshold))]
    return "\n".join(measures.pwl(net, net, [(measures.seconds(time), "{vdd}" if level else "0") for time, level in points])
                     for net, points in [("up", up), ("dn", dn), ("flag", flag)])


def expected_step(skews, threshold, sign):
    """(staircase index of the first flagged cycle, threshold the deck reports) of one staircase."""
    stair = [sign * skew for skew in skews if sign * skew > 0]
    first = next(index for index, skew in enumerate(stair) if skew > threshold)
    return first, WINDOW_GAIN * 0.5 * (stair[first - 1] + stair[first])


def test_threshold_bench_matches_generator():
    assert THRESHOLD_BENCH.read_text() == make_window_bench.threshold_deck()


@pytest.mark.parametrize("ref_threshold, div_threshold, starts, step", [
    (0.47, 0.55, (0.3, 0.3), 0.1), (0.57, 0.43, (0.3, 0.3), 0.1), (0.47, 0.55, (0.4, 0.5), 0.02),
    (0.57, 0.43, (0.5, 0.4), 0.02)], ids=["coarse", "coarse_swapped", "fine", "fine_swapped"])
def test_threshold_bench_reads_known_flags(tmp_path, ref_threshold, div_threshold, starts, step):
    skews = short_skews(*starts, step)
    params = [f"ref_start={starts[0]}", f"div_start={starts[1]}", f"step={step}"]
    log, failed, figures = measures.simulate(tmp_path, THRESHOLD_BENCH, threshold_stub(skews, ref_threshold, div_threshold),
                                             params)
    assert not failed, log[-2000:]
    for direction, threshold, sign in [("ref", ref_threshold, 1), ("div", div_threshold, -1)]:
        first, value = expected_step(skews, threshold, sign)
        assert figures[f"first_flag_{direction}_leads"] == first
        assert figures[f"threshold_{direction}_lead_ns"] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("change", ["flag_at_once", "never_flags", "missing_pulse"])
def test_threshold_bench_without_a_flag_step_fails(tmp_path, change):
    skews = short_skews(0.3, 0.3, 0.1)
    thresholds = {"flag_at_once": (0.2, 0.55), "never_flags": (0.47, 0.95)}.get(change, (0.47, 0.55))
    missing = len(make_window_bench.WARM) + 2 if change == "missing_pulse" else None
    log, failed, figures = measures.simulate(tmp_path, THRESHOLD_BENCH, threshold_stub(skews, *thresholds, missing),
                                             ["ref_start=0.3", "div_start=0.3", "step=0.1"])
    assert failed
    assert "threshold_ref_lead_ns" not in figures and "threshold_div_lead_ns" not in figures


def window_logs(coarse, fine):
    return [f"first_flag_ref_leads = {coarse[0]}\nfirst_flag_div_leads = {coarse[1]}\n",
            f"threshold_ref_lead_ns = {fine[0]}\nthreshold_div_lead_ns = {fine[1]}\n"]


@pytest.mark.parametrize("coarse, starts", [((2, 3), (0.4, 0.5)), ((5, 1), (0.7, 0.3))])
def test_window_fine_run_starts_at_the_last_unflagged_skew(tmp_path, monkeypatch, coarse, starts):
    logs, decks = window_logs(coarse, (0.47, 0.45)), []
    monkeypatch.setattr(fit, "simulate", lambda setup, name, text: decks.append(text) or logs[len(decks) - 1])
    got = fit.measure_window(runs.own_setup("tt", tmp_path))
    assert got["window_threshold_s"] == pytest.approx(0.45e-9)
    assert got["window_threshold_ref_lead_s"] == pytest.approx(0.47e-9)
    assert f".param ref_start={starts[0]}" in decks[1] and f".param div_start={starts[1]}" in decks[1]
    assert ".param step=0.02" in decks[1] and ".param step=0.1" in decks[0]


@pytest.mark.parametrize("coarse", [(0, 2), (2, 6), (2.5, 2)])
def test_window_coarse_step_outside_the_span_fails(tmp_path, monkeypatch, coarse):
    logs = window_logs(coarse, (0.47, 0.45))
    monkeypatch.setattr(fit, "simulate", lambda setup, name, text: logs.pop(0))
    with pytest.raises(MeasurementError):
        fit.measure_window(runs.own_setup("tt", tmp_path))


# ----------------------------------------------------------------------------
# Filter and hold
# ----------------------------------------------------------------------------
def network(frequency, r, c1, c2, leakage=0.0):
    s = 2j * np.pi * frequency
    branch = r + 1 / (s * c1)
    vctrl = 1 / (leakage + s * c2 + 1 / branch)
    return vctrl, vctrl / branch / (s * c1)


@pytest.mark.parametrize("r, c1, c2", [(16e3, 12.9e-12, 0.22e-12), (32e3, 6.45e-12, 0.44e-12)])
def test_filter_elements_known_answer(r, c1, c2):
    frequency = np.geomspace(3e5, 3e7, 21)
    got = fit.filter_elements(frequency, *network(frequency, r, c1, c2))
    assert got[:3] == pytest.approx((r, c1, c2), rel=1e-6)
    assert got[3] < 1e-6


def test_filter_elements_with_leakage():
    frequency = np.geomspace(3e5, 3e7, 21)
    got = fit.filter_elements(frequency, *network(frequency, 17.9e3, 14.2e-12, 0.24e-12, leakage=1e-7))
    assert got[:3] == pytest.approx((17.9e3, 14.2e-12, 0.24e-12), rel=1e-6)


def test_filter_elements_spread_of_a_garbled_record():
    frequency = np.geomspace(3e5, 3e7, 21)
    vctrl, zero = network(frequency, 16e3, 12.9e-12, 0.22e-12)
    vctrl[5] *= 1.2
    assert fit.filter_elements(frequency, vctrl, zero)[3] > 0.1


def test_held_source_known_answer():
    current = np.array([-20e-6, -10e-6, 0, 10e-6, 20e-6])
    level, resistance = fit.held_source(current, 0.6 + 3.6e3 * current)
    assert level == pytest.approx(0.6) and resistance == pytest.approx(3.6e3)
    with pytest.raises(MeasurementError):
        fit.held_source(current, 0.6 + 3.6e3 * current + np.array([0, 0, 0.01, 0, 0]))


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
def test_pump_levels_span_the_rail():
    assert fit.pump_levels(1.2)[-1] == pytest.approx(1.2) and len(fit.pump_levels(1.2)) == 25
    assert fit.pump_levels(1.14)[-1] == pytest.approx(1.15)
    assert fit.pump_levels(1.26)[-1] == pytest.approx(1.3)
    assert np.allclose(np.diff(fit.pump_levels(1.26)), 0.05)


def idle_record(depth, decay, idle=250e-6, sign=1, start=10e-9):
    time = np.arange(0, start + fit.PUMP_PROBE + 1e-9, 10e-12)
    after = np.clip(time - start, 0, None)
    missing = np.where(time > start, depth * np.exp(-after / decay), 0)
    return time, -2e-6 + sign * idle * missing


@pytest.mark.parametrize("sign", [1, -1])
def test_idle_tail_known_answer(sign):
    time, current = idle_record(0.3, 3e-9, sign=sign)
    charge, decay = fit.idle_tail(time, current, 10e-9, 250e-6, sign)
    assert decay == pytest.approx(3e-9, rel=0.02)
    tail = 0.3 * 3e-9 * math.exp(-fit.PUMP_SPIKE / 3e-9)
    assert charge == pytest.approx(tail, rel=0.02)


def test_idle_tail_of_the_wrong_sign_finds_none():
    time, current = idle_record(0.3, 3e-9, sign=-1)
    assert fit.idle_tail(time, current, 10e-9, 250e-6, 1)[1] is None


def test_collapse_time_known_answer():
    lengths = [1e-9, 3e-9, 10e-9, 40e-9]
    charges = [0.8e-9 * (1 - math.exp(-length / 8e-9)) for length in lengths]
    tau, scale = fit.collapse_time(lengths, charges)
    assert tau == pytest.approx(8e-9, rel=0.03) and scale == pytest.approx(0.8e-9, rel=0.03)


def test_collapse_time_refuses_a_scatter():
    with pytest.raises(MeasurementError):
        fit.collapse_time([1e-9, 3e-9, 10e-9, 40e-9], [0.8e-9, 0.0, 0.8e-9, 0.0])


# ----------------------------------------------------------------------------
# Dividers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ceiling, runs", [(7.3e9, fit.BISECTION_STEPS + 1), (4.1e9, 2 * fit.BISECTION_STEPS + 2),
                                            (13e9, 1)])
def test_bisection_brackets_a_ceiling(ceiling, runs):
    calls = []

    def passes(frequency):
        calls.append(frequency)
        return frequency <= ceiling

    found, bound = fit.bisect_highest(passes, 5.0e9)
    assert bound == (ceiling >= 12.5e9)
    assert found <= ceiling < found + 2.5 * 5.0e9 / 2 ** fit.BISECTION_STEPS or bound
    assert len(calls) == runs


@pytest.mark.parametrize("ceiling", [5.0e9, 5.2e9, 2.5e9, 12.2e9, 12.6e9, 3.3e9, 9.9e9])
def test_bisection_answers_as_the_plain_search(ceiling):
    """The same answer as running known, then the span's end, then the bisection of the half that holds the ceiling."""
    def passes(frequency):
        return frequency <= ceiling

    known, steps = 5.0e9, fit.BISECTION_STEPS
    low, high = (known, 2.5 * known) if passes(known) else (0.5 * known, known)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if passes(middle) else (low, middle)
    expected = (12.5e9, True) if passes(12.5e9) else (low, False)
    assert fit.bisect_highest(passes, known) == (pytest.approx(expected[0]), expected[1])


def test_bisection_above_its_span_is_a_bound():
    found, bound = fit.bisect_highest(lambda frequency: True, 5e9)
    assert bound and found == pytest.approx(12.5e9)


def test_bisection_just_below_its_span_end():
    """Every step passes but the span's end fails: the last step found is the ceiling, not a bound."""
    found, bound = fit.bisect_highest(lambda frequency: frequency < 12.4e9, 5e9)
    assert not bound and found == pytest.approx(12.5e9 - 7.5e9 / 2 ** fit.BISECTION_STEPS)


def test_bisection_just_above_its_span_start():
    found, bound = fit.bisect_highest(lambda frequency: frequency < 2.55e9, 5e9)
    assert not bound and found == pytest.approx(2.5e9)


def test_bisection_below_its_span_fails():
    with pytest.raises(MeasurementError):
        fit.bisect_highest(lambda frequency: frequency < 1e9, 5e9)


def test_divides_by_two():
    clock = np.arange(40) * 1e-9
    assert fit.divides_by_two(clock, clock[::2] + 0.05e-9, 10)
    assert not fit.divides_by_two(clock, clock[::3] + 0.05e-9, 10)
    assert not fit.divides_by_two(clock, clock + 0.05e-9, 10)
    assert not fit.divides_by_two(clock, clock[::2][:5] + 0.05e-9, 10)


def test_walk_back_known_chain():
    vco = np.arange(0, 20e-9, 100e-12)
    first = vco[::2] + 30e-12
    second = first[::4] + 80e-12
    assert fit.walk_back([vco, first], second[-1]) == pytest.approx(110e-12)
    with pytest.raises(MeasurementError):
        fit.walk_back([vco + 1e-6, first], second[-1])


# ----------------------------------------------------------------------------
# Capacitance on vctrl
# ----------------------------------------------------------------------------
def stepped_node(total, r=16e3, c1=12.9e-12, start=3e-9, width=1e-9, current=20e-6, leak=0.2e-6):
    """vctrl and the C1 plate of the filter's network driven by a current step, with a 4.8 GHz ripple on vctrl."""
    step = 1e-12
    time = np.arange(0, 5.5e-9, step)
    vctrl, zero = np.empty_like(time), np.empty_like(time)
    v, z = 0.6, 0.6
    for index, t in enumerate(time):
        vctrl[index], zero[index] = v, z
        into = leak + (current if start <= t < start + width else 0.0)
        through = (v - z) / r
        v += step * (into - through) / total
        z += step * through / c1
    oscillation = np.sin(2 * np.pi * 4.8e9 * time)
    return time, vctrl + 2e-3 * np.sin(4 * np.pi * 4.8e9 * time), zero, oscillation


@pytest.mark.parametrize("total", [0.55e-12, 1.1e-12])
def test_step_capacitance_known_answer(total):
    time, vctrl, zero, oscillation = stepped_node(total)
    assert fit.step_capacitance(time, vctrl, zero, oscillation, 3e-9, 1e-9, 20e-6, 16e3) == pytest.approx(total, rel=0.03)


def test_step_capacitance_needs_the_oscillation():
    time, vctrl, zero, _ = stepped_node(0.55e-12)
    with pytest.raises(MeasurementError):
        fit.step_capacitance(time, vctrl, zero, np.zeros_like(time), 3e-9, 1e-9, 20e-6, 16e3)


# ----------------------------------------------------------------------------
# Spur
# ----------------------------------------------------------------------------
def test_ripple_known_answer_with_drift():
    fref = 150e6
    time = np.arange(0, 80e-9, 5e-12)
    value = 0.6 + 1e5 * time + 300e-6 * np.cos(2 * np.pi * fref * time + 0.4) + 100e-6 * np.cos(4 * np.pi * fref * time)
    phasor = fit.ripple_at(time, value, fref, 10e-9, 8)
    assert abs(phasor) == pytest.approx(300e-6, rel=0.01)
    with pytest.raises(MeasurementError):
        fit.ripple_at(time, value, fref, 40e-9, 8)


def test_spur_known_answer():
    # 200 MHz/V and 0.3 mV at 150 MHz: a peak deviation of 60 kHz, index 4e-4, sidebands at -74 dBc.
    assert fit.spur_dbc(200e6, 0.3e-3, 150e6) == pytest.approx(20 * math.log10(2e-4))
    assert fit.spur_dbc(400e6, 0.3e-3, 150e6) - fit.spur_dbc(200e6, 0.3e-3, 150e6) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(MeasurementError):
        fit.spur_dbc(200e6, 0.0, 150e6)


def test_spur_takes_a_given_node_capacitance(tmp_path):
    """A given node capacitance replaces the AC run's, which would find about 0.31 pF, and sets the VCO's share."""
    setup = runs.own_setup("tt", tmp_path)
    params = {"cycles": 0, "ctotal": "5.4e-13", "cnode": "1.5e-13"}
    log = fit.simulate(setup, "given", fit.deck(setup, fit.DECKS / "spur.sp", params))
    got = fit.printed(log, ["node_capacitance_f", "vco_share_f"])
    assert got["node_capacitance_f"] == pytest.approx(1.5e-13, rel=1e-6)
    assert got["vco_share_f"] == pytest.approx(3.9e-13, rel=1e-6)


def test_spur_node_over_the_total_fails(tmp_path):
    setup = runs.own_setup("tt", tmp_path)
    with pytest.raises(MeasurementError):
        fit.simulate(setup, "over", fit.deck(setup, fit.DECKS / "spur.sp", {"cycles": 0, "ctotal": "5.4e-13",
                                                                             "cnode": "6e-13"}))


def test_net_charge_known_answer():
    edges = np.arange(1, 13) / 150e6
    time = np.linspace(0, 13 / 150e6, 5000)
    zero = 0.6 + 1e-15 / 13.44e-12 * time * 150e6
    charge = fit.net_charge(time, zero, zero, edges, 12.9e-12, 0.54e-12, 3)
    assert charge == pytest.approx(1e-15, rel=1e-3)


# ----------------------------------------------------------------------------
# Logs, tables and the parameter file
# ----------------------------------------------------------------------------
def test_printed_takes_the_last_and_fails_on_absence():
    log = "freq_ghz = 4.8\nnoise\nfreq_ghz = 4.81\nswing = 1.2e+00\n"
    assert fit.printed(log, ["freq_ghz", "swing"]) == {"freq_ghz": 4.81, "swing": 1.2}
    with pytest.raises(MeasurementError):
        fit.printed(log, ["vcm"])
    with pytest.raises(MeasurementError):
        fit.printed("freq_ghz = none\n", ["freq_ghz"])


def test_read_table_refuses_garbled_rows(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time  a \n 0 1\n 1 2\n")
    assert list(fit.read_table(good, ["a"])["a"]) == [1, 2]
    bad = tmp_path / "bad.txt"
    bad.write_text(" time  a \n 0 1\n 1\n")
    with pytest.raises(MeasurementError):
        fit.read_table(bad, ["a"])
    with pytest.raises(MeasurementError):
        fit.read_table(good, ["b"])
    with pytest.raises(MeasurementError):
        fit.read_table(tmp_path / "absent.txt")


def parameter_set():
    levels = fit.pump_levels(1.2)
    return {"corner": "tt", "vdd_v": 1.2, "temp_c": 27.0, "divide_ratio": 32, "vco_v0_v": 0.6, "vco_vmin_v": 0.0,
            "vco_vmax_v": 1.2, "vco_c0_hz": [4.8e9] * 16, "vco_c1_hz_per_v": [2e8] * 16, "vco_c2_hz_per_v2": [0.0] * 16,
            "vco_c3_hz_per_v3": [0.0] * 16, "filter_r_ohm": 16e3, "filter_c1_f": 12.9e-12, "filter_c2_f": 0.54e-12,
            "hold_v_v": 0.6, "hold_r_ohm": 3.6e3, "pump_v_v": levels, "pump_up_a": [250e-6] * len(levels),
            "pump_dn_a": [250e-6] * len(levels), "pump_collapse_s": 20e-9, "pump_recovery_s": 3e-9,
            "pump_recovery_depth": 0.3, "pfd_reset_s": 200e-12, "pfd_delay_s": 150e-12, "window_threshold_s": 0.5e-9,
            "ref_buffer_delay_s": 110e-12, "cml_fmax_hz": 12e9, "tspc_fmax_hz": [6e9, 3e9, 1.5e9, 0.75e9],
            "divider_delay_s": 700e-12, "vctrl_cap_v_v": [0.3, 0.6, 0.9], "vctrl_cap_f": [0.6e-12, 0.55e-12, 0.5e-12]}


def test_parameter_file_reads_back(tmp_path):
    path = fit.write_parameters(parameter_set(), tmp_path / "tt.toml")
    text = path.read_text()
    assert text.startswith("# ---") and "Generated by scripts/fit_models.py" in text.split("\n")[3]
    read = tomllib.loads(text)
    assert read["tspc_fmax_hz"] == pytest.approx([6e9, 3e9, 1.5e9, 0.75e9])
    assert read["corner"] == "tt" and read["divide_ratio"] == 32
    assert rnm.load(path)["filter_c2_f"] == pytest.approx(0.54e-12)


def test_parameter_file_refuses_a_missing_key(tmp_path):
    params = parameter_set()
    del params["pump_collapse_s"]
    with pytest.raises(MeasurementError):
        fit.write_parameters(params, tmp_path / "tt.toml")
    params = parameter_set() | {"filter_r_ohm": math.nan}
    with pytest.raises(MeasurementError):
        fit.write_parameters(params, tmp_path / "tt.toml")


# ----------------------------------------------------------------------------
# Blocks bench figures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cml, stages, expected", [
    (12e9, [6e9, 3e9, 1.5e9, 0.75e9], 100 * (6e9 / 2.6e9 - 1)),
    (5.5e9, [6e9, 3e9, 1.5e9, 0.75e9], 100 * (5.5e9 / 5.2e9 - 1)),
    (12e9, [6e9, 3e9, 1.5e9, 0.34e9], 100 * (0.34e9 / 0.325e9 - 1)),
])
def test_divider_headroom_least_stage(cml, stages, expected):
    assert blocks.divider_headroom_pct(5.2e9, cml, stages) == pytest.approx(expected)


def test_search_margin_both_ends():
    results = [{"fref_hz": 150e6, "phase": 0.0, "cal_fail": False, "settled_vctrl_v": level} for level in (0.45, 0.8)]
    assert blocks.search_margin_v(results, 1.2) == pytest.approx(0.1)
    results = [{"fref_hz": 150e6, "phase": 0.0, "cal_fail": False, "settled_vctrl_v": level} for level in (0.7, 0.25)]
    assert blocks.search_margin_v(results, 1.2) == pytest.approx(-0.05)
    results.append({"fref_hz": 150e6, "phase": 0.0, "cal_fail": False, "settled_vctrl_v": math.nan})
    assert blocks.search_margin_v(results, 1.2) == -math.inf
    results.append({"fref_hz": 150e6, "phase": 0.0, "cal_fail": True, "settled_vctrl_v": 0.6})
    with pytest.raises(MeasurementError):
        blocks.search_margin_v(results, 1.2)


def test_pump_figures_mismatch_and_compliance():
    params = parameter_set()
    levels = np.array(params["pump_v_v"])
    params["pump_up_a"] = list(np.where(levels > 1.0, 100e-6, 255e-6))
    params["pump_dn_a"] = list(np.where(levels < 0.15, 50e-6, 245e-6))
    got = blocks.pump_figures(params, 1.2)
    assert got["pump_mismatch_max_pct"] == pytest.approx(200 * 10 / 500)
    assert got["pump_compliance_low_v"] == pytest.approx(0.15)
    assert got["pump_compliance_high_v"] == pytest.approx(1.0)
