# ----------------------------------------------------------------------------
# test_loop_model.py  Known answers for the linear loop model
# ----------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest

from selvedge import loop_model
from selvedge.loop_model import Loop

PLAN = Loop(r_ohm=16e3, c1_f=12.9e-12, c2_f=0.54e-12, icp_a=250e-6, kvco_hz_per_v=200e6, fref_hz=150e6)


def closed_form(loop):
    """Crossover and margin by hand: |L| = 1 is a cubic in w^2, and the phase is a sum of arctangents."""
    gain = loop.icp_a * loop.kvco_hz_per_v / loop.divide_ratio / (loop.c1_f + loop.c2_f)
    zero = loop.r_ohm * loop.c1_f
    pole = loop.r_ohm * loop.c1_f * loop.c2_f / (loop.c1_f + loop.c2_f)
    # w^4 (1 + w^2 pole^2) = gain^2 (1 + w^2 zero^2), in x = w^2
    roots = np.roots([pole ** 2, 1, -(gain * zero) ** 2, -gain ** 2])
    x = max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root) and root.real > 0)
    w = math.sqrt(x)
    margin = math.atan(w * zero) - math.atan(w * pole) - w / (2 * loop.fref_hz)
    return w / (2 * math.pi), math.degrees(margin)


# ----------------------------------------------------------------------------
# Bandwidth and phase margin
# ----------------------------------------------------------------------------
def test_plan_values():
    crossover, margin = closed_form(PLAN)
    assert loop_model.bandwidth_hz(PLAN) == pytest.approx(crossover, rel=1e-4)
    assert loop_model.phase_margin_deg(PLAN) == pytest.approx(margin, abs=0.05)
    assert loop_model.bandwidth_hz(PLAN) == pytest.approx(3.9e6, rel=0.05)
    assert loop_model.phase_margin_deg(PLAN) == pytest.approx(60, abs=4)


@pytest.mark.parametrize("field", ["icp_a", "kvco_hz_per_v"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_gain_factor_moves_bandwidth_as_closed_form(field, factor):
    changed = dataclasses.replace(PLAN, **{field: getattr(PLAN, field) * factor})
    expected = closed_form(changed)[0] / closed_form(PLAN)[0]
    got = loop_model.bandwidth_hz(changed) / loop_model.bandwidth_hz(PLAN)
    assert got == pytest.approx(expected, rel=1e-3)
    # Well above the zero the crossover goes nearly as the gain itself.
    assert got == pytest.approx(factor, rel=0.2)


def test_dropped_delay_shows_in_margin():
    with_delay = loop_model.phase_margin_deg(PLAN)
    without = loop_model.phase_margin_deg(PLAN, delay=False)
    lost = math.degrees(2 * math.pi * loop_model.bandwidth_hz(PLAN) * PLAN.delay_s)
    assert without - with_delay == pytest.approx(lost, rel=1e-3)
    assert lost == pytest.approx(4.6, abs=0.3)


def test_extra_delay_adds_to_the_sampling_delay():
    delayed = dataclasses.replace(PLAN, extra_delay_s=0.7e-9)
    lost = math.degrees(2 * math.pi * loop_model.bandwidth_hz(PLAN) * 0.7e-9)
    assert loop_model.phase_margin_deg(PLAN) - loop_model.phase_margin_deg(delayed) == pytest.approx(lost, rel=1e-3)
    with pytest.raises(ValueError):
        dataclasses.replace(PLAN, extra_delay_s=-1e-9)


def test_margin_falls_as_c2_grows():
    larger = dataclasses.replace(PLAN, c2_f=2 * PLAN.c2_f)
    assert loop_model.phase_margin_deg(larger) < loop_model.phase_margin_deg(PLAN) - 3
    assert loop_model.phase_margin_deg(larger) == pytest.approx(closed_form(larger)[1], abs=0.05)


# ----------------------------------------------------------------------------
# Step response and noise transfers
# ----------------------------------------------------------------------------
def test_step_response_settles_to_zero():
    time, error = loop_model.step_response(PLAN, cycles=500, steps_per_cycle=100)
    assert error[0] == pytest.approx(1.0)
    assert abs(error[-1]) < 1e-3
    assert time[-1] == pytest.approx(500 / PLAN.fref_hz)
    # A 60 degree loop overshoots, so the error changes sign once.
    assert error.min() < -0.05


def test_step_response_waits_for_the_delay():
    time, error = loop_model.step_response(PLAN, cycles=2, steps_per_cycle=100)
    assert np.all(error[time < 0.999 * PLAN.delay_s] == pytest.approx(1.0))
    assert error[-1] < 1.0


def test_noise_transfers_at_their_limits():
    low, high = 1e3, 1e9
    assert abs(loop_model.reference_to_output(PLAN, low)) == pytest.approx(32, rel=1e-3)
    assert abs(loop_model.reference_to_output(PLAN, high)) < 0.1
    assert abs(loop_model.vco_to_output(PLAN, low)) < 1e-3
    assert abs(loop_model.vco_to_output(PLAN, high)) == pytest.approx(1, rel=0.01)
    assert abs(loop_model.pump_to_output(PLAN, low)) == pytest.approx(2 * math.pi * 32 / 250e-6, rel=1e-3)
    assert abs(loop_model.resistor_to_output(PLAN, high)) < abs(loop_model.resistor_to_output(PLAN, 4e6))


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("field", ["r_ohm", "c1_f", "c2_f", "icp_a", "kvco_hz_per_v", "fref_hz", "divide_ratio"])
@pytest.mark.parametrize("value", [-1.0, 0.0, None, float("nan")])
def test_bad_parameter_fails(field, value):
    with pytest.raises(ValueError):
        dataclasses.replace(PLAN, **{field: value})


def test_missing_parameter_fails():
    with pytest.raises(TypeError):
        Loop(r_ohm=16e3, c1_f=12.9e-12, c2_f=0.54e-12, icp_a=250e-6, kvco_hz_per_v=200e6)
