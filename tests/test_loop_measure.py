# ----------------------------------------------------------------------------
# test_loop_measure.py  Known answers for the loop bench and its Verilog-A model
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from selvedge.loop import (agreement_pct, compile_model, count_errors, cycle_charges, filter_charges, pfd_timing,
                           settle_figures, sign_guard, start_phase, threshold_bracket, worst, wrong_sign_cycles)
from selvedge.waves import MeasurementError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "models/veriloga/vco_divider.va"
PERIOD = 1 / 150e6
VCO = 32 / PERIOD
DELAY = 0.45e-9
ICP = 250e-6


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
def divided(errors, start=10e-9):
    """Reference edges every period from start, VCO rises 32 to a divided cycle, div edges offset by errors."""
    ref = start + PERIOD * np.arange(len(errors))
    div = ref + np.asarray(errors)
    vco = []
    for first, second in zip(div[:-1], div[1:]):
        # 32 rises spread over each divided cycle, the first just after its start
        vco.extend(first - DELAY + (np.arange(32) + 1) * (second - first) / 32)
    return ref, div, np.array(vco)


# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return compile_model(MODEL, tmp_path_factory.mktemp("veriloga"))


def run_model(library, folder, vctrl, **params):
    card = " ".join(f"{name}={value}" for name, value in params.items())
    deck = "\n".join([
        "vco_divider at a fixed vctrl",
        f".model band vco_divider {card}",
        "vdd vdd 0 1.2",
        f"vc vctrl 0 {vctrl}",
        "n1 vctrl div_out vdd 0 band",
        ".tran 1p 60n 0 1n",
        ".control", f"pre_osdi {library}", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata out.txt v(div_out)", ".endc", ".end", ""])
    (folder / "model.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0 and not re.search(r"(?m)^\s*Error", done.stdout + done.stderr), done.stdout[-2000:]
    waves = read_wrdata(folder / "out.txt", ["v(div_out)"])
    return crossings(waves["time"], waves["v(div_out)"], 0.6)


BAND = {"v0": 0.6, "c0": 4.8e9, "c1": 200e6, "c2": -150e6, "c3": 40e6, "f_nominal": 4.79e9, "delay": DELAY,
        "rise_time": 50e-12, "cvar": 0.25e-12}


def closed_form(vctrl, band=BAND):
    x = vctrl - band["v0"]
    return band["c0"] + band["c1"] * x + band["c2"] * x ** 2 + band["c3"] * x ** 3


def test_model_frequency_and_first_edge(library, tmp_path):
    vctrl, first = 0.75, 5e-9
    frequency = closed_form(vctrl)
    phase0 = start_phase(first, frequency, DELAY)
    edges = run_model(library, tmp_path, vctrl, phase0=phase0, **BAND)
    assert len(edges) >= 8
    assert (len(edges) - 1) / (edges[-1] - edges[0]) == pytest.approx(frequency / 32, rel=1e-3)
    assert edges[0] == pytest.approx(first, abs=2e-12)


def test_model_shows_a_doubled_coefficient(library, tmp_path):
    vctrl = 0.75
    edges = run_model(library, tmp_path, vctrl, phase0=0, **(BAND | {"c1": 2 * BAND["c1"]}))
    measured = 32 * (len(edges) - 1) / (edges[-1] - edges[0])
    assert measured == pytest.approx(closed_form(vctrl, BAND | {"c1": 2 * BAND["c1"]}), rel=1e-3)
    assert abs(measured - closed_form(vctrl)) > 20e6


def test_model_holds_frequency_outside_its_span(library, tmp_path):
    edges = run_model(library, tmp_path, 1.15, phase0=0, vmin=0.15, vmax=1.05, **BAND)
    assert 32 * (len(edges) - 1) / (edges[-1] - edges[0]) == pytest.approx(closed_form(1.05), rel=1e-3)


def test_start_phase_is_the_closed_form():
    assert start_phase(7e-9, 4.8e9, 0.5e-9) == pytest.approx(math.fmod(32 * 1000 - 4.8e9 * 6.5e-9, 32))
    with pytest.raises(MeasurementError):
        start_phase(0.2e-9, 4.8e9, 0.5e-9)


def test_missing_compiler_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="openvaf"):
        compile_model(MODEL, tmp_path)


def test_garbled_model_fails(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text(MODEL.read_text().replace("endmodule", ""))
    with pytest.raises(MeasurementError):
        compile_model(broken, tmp_path)


# ----------------------------------------------------------------------------
# Count
# ----------------------------------------------------------------------------
def test_known_count():
    ref, div, vco = divided(np.full(12, 0.1e-9))
    assert count_errors(ref, div, vco, PERIOD) == 0


def test_stuck_div_out_counts_every_cycle():
    ref, _, vco = divided(np.full(12, 0.1e-9))
    assert count_errors(ref, np.array([]), vco, PERIOD) == 10


def test_missing_and_extra_vco_edge():
    ref, div, vco = divided(np.full(12, 0.1e-9))
    assert count_errors(ref, div, np.delete(vco, 40), PERIOD) == 1
    extra = np.sort(np.append(vco, vco[70] + 10e-12))
    assert count_errors(ref, div, extra, PERIOD) == 1


def test_missing_and_runt_divided_edge():
    ref, div, vco = divided(np.full(12, 0.1e-9))
    assert count_errors(ref, np.delete(div, 4), vco, PERIOD) == 2
    runt = np.sort(np.append(div, div[6] + 1e-9))
    assert count_errors(ref, runt, vco, PERIOD) == 2


def test_stuck_vco_counts_every_cycle():
    ref, div, _ = divided(np.full(12, 0.1e-9))
    assert count_errors(ref, div, np.array([]), PERIOD) == 10


def test_short_run_fails():
    ref, div, vco = divided(np.full(8, 0.1e-9))
    with pytest.raises(MeasurementError):
        count_errors(ref, div, vco, PERIOD)


# ----------------------------------------------------------------------------
# Charge and sign
# ----------------------------------------------------------------------------
def pump_record(errors, ref, current=ICP):
    """Pump current of an ideal PFD: the side of the earlier edge on alone until the later edge."""
    time = np.arange(ref[0] - PERIOD, ref[-1] + PERIOD, 1e-12)
    flow = np.zeros_like(time)
    for edge, error in zip(ref, errors):
        div = edge + error
        early, late = min(edge, div), max(edge, div)
        sign = 1.0 if error > 0 else -1.0
        flow[(time >= early) & (time < late)] += sign * current
    return time, flow


def sign_case(errors, swap=False, scale=1.0):
    errors = np.asarray(errors)
    ref = 10e-9 + PERIOD * np.arange(len(errors))
    time, flow = pump_record(errors, ref)
    charges = cycle_charges(time, (-1 if swap else 1) * scale * flow, ref, PERIOD)
    return wrong_sign_cycles(errors, charges, sign_guard(7.5e-12), ICP)


STEP = np.array([300, 260, 220, 180, 150, -420, -380, -320, -250, -180, -110, -60, -20, 10, 20, 20]) * 1e-12


def test_known_charge():
    ref = 10e-9 + PERIOD * np.arange(3)
    time, flow = pump_record([0.4e-9, -0.2e-9, 0.0], ref)
    charges = cycle_charges(time, flow, ref, PERIOD)
    assert charges == pytest.approx([0.4e-9 * ICP, -0.2e-9 * ICP, 0.0], abs=0.01e-9 * ICP)


def test_known_sign():
    assert sign_case(STEP) == (0, 5, 7)


def test_swapped_up_and_dn():
    wrong, lagging, leading = sign_case(STEP, swap=True)
    assert wrong == lagging + leading == 12


def test_missing_charge_is_wrong():
    assert sign_case(STEP, scale=0.1)[0] == 12
    assert sign_case(STEP, scale=0.5)[0] == 0


def test_guard_is_the_larger_of_floor_and_offset():
    assert sign_guard(7.5e-12) == pytest.approx(50e-12)
    assert sign_guard(-20e-12) == pytest.approx(80e-12)


def test_too_few_judged_cycles_fail():
    with pytest.raises(MeasurementError, match="leading"):
        sign_case(np.abs(STEP))
    with pytest.raises(MeasurementError, match="lagging"):
        sign_case(-np.abs(STEP))
    with pytest.raises(MeasurementError):
        sign_case(STEP * 0.1)


def test_cycle_outside_record_fails():
    with pytest.raises(MeasurementError):
        cycle_charges(np.linspace(0, 10e-9, 100), np.zeros(100), [9e-9], PERIOD)


def test_filter_charge_from_plates():
    time = np.linspace(0, 40e-9, 40001)
    vco = np.arange(0.1e-9, 40e-9, 1 / VCO)
    # 100 fC lands at 10 ns and settles between the plates; vctrl carries a 2f ripple
    vctrl = 0.6 + 100e-15 / 13.5e-12 * (time > 10e-9) + 0.02 * np.sin(2 * np.pi * 2 * VCO * time)
    zero = 0.6 + 100e-15 / 13.5e-12 * (time > 10e-9)
    taken = filter_charges(time, vctrl, zero, vco, [5e-9, 15e-9, 25e-9], 12.9e-12, 0.6e-12)
    assert taken == pytest.approx([100e-15, 0.0], abs=1e-15)
    with pytest.raises(MeasurementError):
        filter_charges(time, vctrl, zero, vco, [0.2e-9, 15e-9], 12.9e-12, 0.6e-12)


# ----------------------------------------------------------------------------
# PFD pulses and threshold
# ----------------------------------------------------------------------------
def pfd_pulses(errors, reset=0.2e-9, delay=0.4e-9):
    """Rises and falls of UP and DN for reference edges every period, div offset by errors."""
    ref = 10e-9 + PERIOD * np.arange(len(errors))
    up_rise, dn_rise = ref + delay, ref + np.asarray(errors) + delay
    fall = np.maximum(up_rise, dn_rise) + reset
    return ref, (up_rise, fall), (dn_rise, fall)


def test_known_pfd_timing():
    errors = np.array([0.3e-9, 0.1e-9, -0.2e-9, -0.05e-9])
    ref, up, dn = pfd_pulses(errors)
    assert pfd_timing(ref, errors, up, dn, PERIOD) == pytest.approx((0.2e-9, 0.4e-9))
    with pytest.raises(MeasurementError):
        pfd_timing(ref, errors, (up[0][1:], up[1][1:]), dn, PERIOD)
    with pytest.raises(MeasurementError):
        pfd_timing(ref, -np.abs(errors), up, dn, PERIOD)


def test_threshold_bracket():
    errors = np.array([-0.72, -0.63, -0.52, -0.42, -0.33, -0.2]) * 1e-9
    assert threshold_bracket(errors, [1, 1, 1, 0, 0, 0]) == pytest.approx((0.42e-9, 0.52e-9))
    with pytest.raises(MeasurementError):
        threshold_bracket(errors, [1, 1, 0, 1, 0, 0])
    with pytest.raises(MeasurementError):
        threshold_bracket(errors, [0] * 6)


# ----------------------------------------------------------------------------
# Settling and agreement
# ----------------------------------------------------------------------------
def test_known_settling_figures():
    errors = -0.75e-9 * np.exp(-np.arange(80) / 6) + 20e-12
    flags = (np.abs(errors) > 0.5e-9).astype(int)
    flags[70] = 1
    got = settle_figures(errors, flags)
    assert got["initial_ns"] == pytest.approx(0.73, abs=0.01)
    assert got["flagged"] == 1
    assert got["final_ps"] == pytest.approx(20.0, abs=0.1)


def test_settling_start_must_lead_and_run_long_enough():
    with pytest.raises(MeasurementError):
        settle_figures(np.full(80, 0.7e-9), np.zeros(80))
    with pytest.raises(MeasurementError):
        settle_figures(np.full(40, -0.7e-9), np.zeros(40))


def test_agreement_in_percent_of_step():
    transistors = -0.4e-9 * np.exp(-np.arange(15) / 5)
    model = transistors.copy()
    model[6] += 40e-12
    assert agreement_pct(transistors, model, 0.4e-9) == pytest.approx(10.0)
    assert agreement_pct(model, transistors, -0.4e-9) == pytest.approx(10.0)
    assert agreement_pct(transistors, 2 * transistors, 0.4e-9) == pytest.approx(100.0)


def test_agreement_needs_cycles():
    with pytest.raises(MeasurementError):
        agreement_pct(np.zeros(4), np.zeros(4), 1e-9)
    with pytest.raises(MeasurementError):
        agreement_pct(np.zeros(10), np.full(10, np.nan), 1e-9)


def test_worst_in_both_orders():
    assert worst({"transistors": 12.0, "veriloga": 7.0}) == ("transistors", 12.0)
    assert worst({"veriloga": 7.0, "transistors": 12.0}) == ("transistors", 12.0)
    assert worst({"transistors": 7.0, "veriloga": 12.0}) == ("veriloga", 12.0)
    with pytest.raises(MeasurementError):
        worst({"transistors": 7.0, "veriloga": math.nan})
