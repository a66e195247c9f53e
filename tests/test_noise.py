# ----------------------------------------------------------------------------
# test_noise.py  Known answers for the phase noise budget
# ----------------------------------------------------------------------------
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from modules import load
from selvedge import noise
from selvedge.loop_model import Loop
from selvedge.noise_data import BiasNoise, DeviceNoise, NodeIsf, VcoNoiseData

CASES = Path(__file__).parent / "cases" / "noise"
BENCH = load("benches/noise.py", "noise_bench")
PLAN = Loop(r_ohm=16e3, c1_f=12.9e-12, c2_f=0.54e-12, icp_a=250e-6, kvco_hz_per_v=200e6, fref_hz=150e6)
Q_MAX = 4e-13
WHITE = 2e-22
FLICKER = 5e-16


def phases(count):
    return np.arange(count) * 2 * np.pi / count


def cosine_node(count=256, offset=0.0, scale=1.0, q_max=Q_MAX, name="tank"):
    x = phases(count)
    return NodeIsf(node=name, phase_rad=x, gamma=scale * np.cos(x) + offset, q_max_c=q_max)


def steady_device(count=256, white=WHITE, flicker=FLICKER, node="tank", name="device"):
    x = phases(count)
    return DeviceNoise(name=name, node=node, phase_rad=x, white_a2_per_hz=np.full(count, white),
                       flicker_a2=np.full(count, flicker))


def vco(nodes=None, devices=None, bias=None):
    return VcoNoiseData(carrier_hz=4.8e9, power_w=3e-3, nodes=nodes or [cosine_node()],
                        devices=devices or [steady_device()], bias=bias or [])


# ----------------------------------------------------------------------------
# ISF statistics
# ----------------------------------------------------------------------------
def test_ideal_cosine_isf():
    node = cosine_node()
    assert noise.isf_rms(node.phase_rad, node.gamma) == pytest.approx(1 / math.sqrt(2), abs=1e-6)
    assert noise.isf_dc(node.phase_rad, node.gamma) == pytest.approx(0.0, abs=1e-12)


def test_isf_offset_and_scale():
    node = cosine_node(offset=0.1, scale=0.5)
    assert noise.isf_dc(node.phase_rad, node.gamma) == pytest.approx(0.1, abs=1e-9)
    assert noise.isf_rms(node.phase_rad, node.gamma) == pytest.approx(math.sqrt(0.125 + 0.01), abs=1e-6)


def test_uneven_phases_give_the_cycle_mean():
    x = np.sort(np.concatenate([np.linspace(0, np.pi, 400, endpoint=False), np.linspace(np.pi, 2 * np.pi, 50, endpoint=False)]))
    assert noise.isf_rms(x, np.cos(x)) == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert noise.cycle_mean(x, np.ones_like(x)) == pytest.approx(1.0)


def test_interpolation_wraps_round_the_cycle():
    node = cosine_node(64)
    shifted = np.mod(phases(100) + 0.013, 2 * np.pi)
    order = np.argsort(shifted)
    got = noise.periodic_interpolate(node.phase_rad, node.gamma, shifted[order])
    assert np.max(np.abs(got - np.cos(shifted[order]))) < 2e-3


# ----------------------------------------------------------------------------
# Device, bias and whole VCO
# ----------------------------------------------------------------------------
def test_white_device_on_cosine_isf():
    frequency = np.array([1e5, 1e6])
    got = noise.device_white(cosine_node(), steady_device(), frequency)
    expected = 0.5 * WHITE / (Q_MAX ** 2 * (2 * np.pi * frequency) ** 2)
    assert got == pytest.approx(expected, rel=1e-6)


def test_flicker_device_sees_only_the_dc_of_the_isf():
    frequency = np.array([1e4, 1e6])
    assert noise.device_flicker(cosine_node(), steady_device(), frequency) == pytest.approx(0.0, abs=1e-30)
    got = noise.device_flicker(cosine_node(offset=0.1), steady_device(), frequency)
    expected = 0.01 * FLICKER / (Q_MAX ** 2 * (2 * np.pi * frequency) ** 2 * frequency)
    assert got == pytest.approx(expected, rel=1e-6)


def test_device_noisy_in_half_the_cycle():
    count = 4096
    x = phases(count)
    on = (x < np.pi).astype(float)
    device = DeviceNoise(name="half", node="tank", phase_rad=x, white_a2_per_hz=WHITE * on, flicker_a2=FLICKER * on)
    sine = NodeIsf(node="tank", phase_rad=x, gamma=np.sin(x), q_max_c=Q_MAX)
    frequency = 1e6
    white = noise.device_white(sine, device, frequency)
    flicker = noise.device_flicker(sine, device, frequency)
    assert white == pytest.approx(0.25 * WHITE / (Q_MAX * 2 * np.pi * frequency) ** 2, rel=2e-3)
    assert flicker == pytest.approx(FLICKER / np.pi ** 2 / ((Q_MAX * 2 * np.pi * frequency) ** 2 * frequency), rel=2e-3)


def test_device_on_its_own_phases():
    x = np.linspace(0.05, 2 * np.pi - 0.05, 300)
    device = DeviceNoise(name="shifted", node="tank", phase_rad=x, white_a2_per_hz=np.full(300, WHITE),
                         flicker_a2=np.zeros(300))
    got = noise.device_white(cosine_node(64), device, 1e6)
    assert got == pytest.approx(0.5 * WHITE / (Q_MAX * 2 * np.pi * 1e6) ** 2, rel=5e-3)


@pytest.mark.parametrize("change, factor", [
    ({"scale": 0.5}, 0.25),            # kick charge doubled halves the measured ISF
    ({"q_max": 2 * Q_MAX}, 0.25),
])
def test_factor_two_in_the_isf_shows(change, factor):
    base = noise.device_white(cosine_node(), steady_device(), 1e6)
    assert noise.device_white(cosine_node(**change), steady_device(), 1e6) == pytest.approx(factor * base, rel=1e-9)


def test_factor_two_in_offset_shows():
    node, device = cosine_node(offset=0.1), steady_device()
    assert noise.device_white(node, device, 2e6) == pytest.approx(noise.device_white(node, device, 1e6) / 4, rel=1e-9)
    assert noise.device_flicker(node, device, 2e6) == pytest.approx(noise.device_flicker(node, device, 1e6) / 8, rel=1e-9)


def test_bias_source():
    bias = BiasNoise(name="tail", gain_hz_per_v=2e7, white_v2_per_hz=1e-17, flicker_v2=1e-12, pole_hz=math.inf)
    got = noise.bias_phase_noise(bias, np.array([1e4, 1e6]))
    assert got == pytest.approx([4e14 * (1e-17 + 1e-16) / 1e8, 4e14 * (1e-17 + 1e-18) / 1e12], rel=1e-9)
    doubled = noise.bias_phase_noise(dataclasses.replace(bias, gain_hz_per_v=4e7), 1e6)
    assert doubled == pytest.approx(4 * got[1], rel=1e-9)


def test_bias_source_falls_above_its_pole():
    bias = BiasNoise(name="filter", gain_hz_per_v=2e7, white_v2_per_hz=1e-17, flicker_v2=0.0, pole_hz=1e6)
    at_pole, far = noise.bias_phase_noise(bias, np.array([1e6, 1e9]))
    assert at_pole == pytest.approx(4e14 * 1e-17 / 1e12 / 2, rel=1e-9)
    assert far == pytest.approx(4e14 * 1e-17 / 1e18 / (1 + 1e6), rel=1e-9)
    wider = noise.bias_phase_noise(dataclasses.replace(bias, pole_hz=2e6), 1e9)
    assert wider == pytest.approx(4 * far, rel=1e-5)


@pytest.mark.parametrize("pole", [0.0, -1e6, math.nan, None, True])
def test_bias_pole_must_be_positive(pole):
    bias = BiasNoise(name="filter", gain_hz_per_v=2e7, white_v2_per_hz=1e-17, flicker_v2=0.0, pole_hz=pole)
    with pytest.raises(ValueError):
        noise.bias_phase_noise(bias, 1e6)


def test_devices_of_one_name_add():
    data = vco(devices=[steady_device(name="pair"), steady_device(name="pair"), steady_device(name="tail")])
    sources = noise.vco_sources(data, 1e6)
    assert sources["pair"] == pytest.approx(2 * sources["tail"], rel=1e-12)
    assert noise.free_running(data, 1e6) == pytest.approx(3 * sources["tail"], rel=1e-12)


def test_figure_of_merit_of_the_reference_vco():
    # The course VCO of the reference chapter: -116.7 dBc/Hz at 1 MHz, 4.868 GHz, 0.766 mW, FoM 191.6 dB.
    assert noise.figure_of_merit(-116.7, 4.868e9, 1e6, 0.766e-3) == pytest.approx(191.6, abs=0.05)
    assert noise.figure_of_merit(-116.7, 4.868e9, 1e6, 2 * 0.766e-3) == pytest.approx(191.6 - 3.01, abs=0.05)


def test_dbc_is_half_the_phase_density():
    assert noise.dbc_per_hz(2e-15) == pytest.approx(-150.0)


# ----------------------------------------------------------------------------
# Integration and jitter
# ----------------------------------------------------------------------------
def test_one_pole_lowpass_integrates_to_its_closed_form():
    frequency = noise.offset_grid()
    pole = 4e6
    density = 1e-12 / (1 + (frequency / pole) ** 2)
    expected = 1e-12 * pole * (math.atan(75e6 / pole) - math.atan(10e3 / pole))
    assert noise.integrate(frequency, density) == pytest.approx(expected, rel=5e-5)
    half_pole = 1e-12 / (1 + (frequency / (pole / 2)) ** 2)
    expected_half = 1e-12 * pole / 2 * (math.atan(150e6 / pole) - math.atan(20e3 / pole))
    assert noise.integrate(frequency, half_pole) == pytest.approx(expected_half, rel=5e-5)


def test_flat_density_gives_closed_form_jitter():
    frequency = noise.offset_grid()
    got = noise.jitter_rms_s(frequency, np.full_like(frequency, 1e-13), 4.8e9)
    assert got == pytest.approx(math.sqrt(1e-13 * (75e6 - 10e3)) / (2 * np.pi * 4.8e9), rel=1e-9)
    wide = noise.offset_grid(10e3, 150e6)
    assert noise.jitter_rms_s(wide, np.full_like(wide, 1e-13), 4.8e9) / got == pytest.approx(math.sqrt(2), rel=1e-3)


def test_edge_jitter_returns_its_variance_up_to_half_the_rate():
    sigma, rate = 1e-12, 150e6
    grid = np.linspace(1.0, rate / 2, 1001)
    density = np.full_like(grid, noise.edge_timing_psd(sigma, rate))
    assert noise.integrate(grid, density) == pytest.approx(sigma ** 2, rel=1e-6)
    assert noise.timing_to_phase(1e-30, 1e9) == pytest.approx((2 * np.pi * 1e9) ** 2 * 1e-30)


def test_gated_pump_noise():
    frequency = np.array([1e4, 1e8])
    full = noise.gated_current_psd(1e-22, 1e-16, 1.0, frequency)
    gated = noise.gated_current_psd(1e-22, 1e-16, 0.5, frequency)
    assert gated[0] == pytest.approx(0.5 * 1e-22 + 0.25 * 1e-20, rel=1e-12)
    assert gated[1] / full[1] == pytest.approx((0.5e-22 + 0.25e-24) / (1e-22 + 1e-24), rel=1e-12)


def test_resistor_noise():
    assert noise.resistor_voltage_psd(16e3, 27) == pytest.approx(4 * 1.380649e-23 * 300.15 * 16e3, rel=1e-12)
    assert noise.resistor_voltage_psd(32e3, 27) == pytest.approx(2 * noise.resistor_voltage_psd(16e3, 27))


def test_white_and_flicker_fit():
    frequency = np.logspace(4, 8, 41)
    white, flicker = noise.fit_white_and_flicker(frequency, 3e-22 + 6e-16 / frequency)
    assert white == pytest.approx(3e-22, rel=1e-6)
    assert flicker == pytest.approx(6e-16, rel=1e-6)
    white, flicker = noise.fit_white_and_flicker(frequency, 6e-22 + 3e-16 / frequency)
    assert (white, flicker) == pytest.approx((6e-22, 3e-16), rel=1e-6)


# ----------------------------------------------------------------------------
# Budget through the loop
# ----------------------------------------------------------------------------
def plan_budget(**change):
    arguments = dict(loop=PLAN, vco_data=vco(), frequency_hz=noise.offset_grid(per_decade=50),
                     pump=(1e-22, 1e-16, 0.05), resistor_ohm=16e3, temperature_c=27,
                     divider_timing=300e-15, output_timing=200e-15)
    return noise.budget(**(arguments | change))


def test_budget_sources_are_positive_and_named():
    sources = plan_budget(reference_edges={"pfd": 100e-15})
    assert set(sources) == {"vco", "bias", "pump", "resistor", "reference", "dividers", "output_path", "pfd"}
    for name, density in sources.items():
        assert np.all(np.isfinite(density)) and np.all(density >= 0), name


def test_reference_in_band_is_multiplied_by_n():
    sources = plan_budget()
    frequency = noise.offset_grid(per_decade=50)
    assert sources["reference"][0] == pytest.approx(2e-15 * 32 ** 2, rel=1e-3)
    # Far above the loop bandwidth the reference is filtered away.
    assert sources["reference"][-1] < 1e-3 * sources["reference"][0]
    assert frequency[0] == pytest.approx(10e3)


def test_pump_and_reference_share_one_transfer():
    sources = plan_budget()
    frequency = noise.offset_grid(per_decade=50)
    current = noise.gated_current_psd(1e-22, 1e-16, 0.05, frequency)
    ratio = sources["pump"] / sources["reference"]
    assert ratio == pytest.approx((2 * np.pi / PLAN.icp_a) ** 2 * current / 2e-15, rel=1e-9)


@pytest.mark.parametrize("change, source, factor", [
    ({"divider_timing": 600e-15}, "dividers", 4),
    ({"output_timing": 400e-15}, "output_path", 4),
    ({"pump": (2e-22, 2e-16, 0.05)}, "pump", 2),
    ({"reference_s_phi": 4e-15}, "reference", 2),
])
def test_factor_two_in_a_source_shows(change, source, factor):
    base, changed = plan_budget(), plan_budget(**change)
    assert changed[source] == pytest.approx(factor * base[source], rel=1e-9)
    for other in base:
        if other != source:
            assert changed[other] == pytest.approx(base[other], rel=1e-12)


def test_factor_two_in_pump_current_shows():
    base = plan_budget()
    doubled = plan_budget(loop=dataclasses.replace(PLAN, icp_a=2 * PLAN.icp_a))
    # In band the closed loop passes N either way, so only the 1 / Icp^2 of the pump's transfer is left.
    assert doubled["pump"][0] / base["pump"][0] == pytest.approx(0.25, rel=0.01)


def test_factor_two_in_integration_band_shows():
    frequency = noise.offset_grid(10e3, 75e6)
    sources = plan_budget(frequency_hz=frequency)
    narrow = noise.jitter_rms_s(frequency, sources["output_path"], 4.8e9)
    wide_grid = noise.offset_grid(10e3, 150e6)
    wide = noise.jitter_rms_s(wide_grid, plan_budget(frequency_hz=wide_grid)["output_path"], 4.8e9)
    # Far above the loop bandwidth the output path's density is flat, so the added octave adds its width times it.
    flat = noise.timing_to_phase(noise.edge_timing_psd(200e-15, 2.4e9), 4.8e9)
    added = flat * 75e6 / (2 * np.pi * 4.8e9) ** 2
    assert wide ** 2 - narrow ** 2 == pytest.approx(added, rel=0.01)


def test_vco_noise_is_high_passed():
    sources = plan_budget()
    frequency = noise.offset_grid(per_decade=50)
    free = noise.free_running(vco(), frequency)
    assert sources["vco"][0] < 0.01 * free[0]
    assert sources["vco"][-1] == pytest.approx(free[-1], rel=0.02)
    assert np.all(sources["bias"] == 0)


# ----------------------------------------------------------------------------
# Shares and picks
# ----------------------------------------------------------------------------
def test_shares_and_largest_in_both_orders():
    first = noise.shares_pct({"pump": 3.0, "vco": 1.0})
    second = noise.shares_pct({"vco": 1.0, "pump": 3.0})
    assert first == pytest.approx({"pump": 75.0, "vco": 25.0})
    assert noise.largest(first) == ("pump", 75.0)
    assert noise.largest(second) == ("pump", 75.0)
    assert noise.largest(noise.shares_pct({"vco": 3.0, "pump": 1.0}))[0] == "vco"


def test_shares_refuse_bad_values():
    with pytest.raises(ValueError):
        noise.shares_pct({})
    with pytest.raises(ValueError):
        noise.shares_pct({"vco": float("nan")})
    with pytest.raises(ValueError):
        noise.shares_pct({"vco": 0.0, "pump": 0.0})


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
def test_non_finite_isf_raises():
    node = cosine_node()
    node.gamma[3] = np.nan
    with pytest.raises(ValueError):
        noise.device_white(node, steady_device(), 1e6)


def test_missing_q_max_raises():
    with pytest.raises(ValueError):
        noise.device_white(dataclasses.replace(cosine_node(), q_max_c=None), steady_device(), 1e6)


def test_phases_outside_one_cycle_raise():
    x = np.linspace(0, 2 * np.pi, 16)
    with pytest.raises(ValueError):
        noise.isf_rms(x, np.cos(x))
    with pytest.raises(ValueError):
        noise.isf_rms(x[::-1][1:], np.cos(x[1:]))


def test_mismatched_lengths_raise():
    device = steady_device()
    device.white_a2_per_hz = device.white_a2_per_hz[:-1]
    with pytest.raises(ValueError):
        noise.device_white(cosine_node(), device, 1e6)


def test_device_without_node_isf_raises():
    with pytest.raises(ValueError):
        noise.vco_sources(vco(devices=[steady_device(node="outp")]), 1e6)


def test_missing_vco_data_raises():
    with pytest.raises(ValueError):
        noise.check_vco_data(None)
    with pytest.raises(ValueError):
        noise.check_vco_data(vco(devices=[steady_device()]) and VcoNoiseData(4.8e9, 3e-3, [cosine_node()], [], []))


def test_negative_or_infinite_loop_inputs_raise():
    with pytest.raises(ValueError):
        plan_budget(divider_timing=float("inf"))
    with pytest.raises(ValueError):
        plan_budget(pump=(1e-22, 1e-16, 0.0))
    with pytest.raises(ValueError):
        plan_budget(resistor_ohm=None)


def test_vco_data_file_reads_back():
    data, sources = noise.read_vco_data(CASES / "vco_small.json")
    assert data.carrier_hz == 4.8e9 and sources == {}
    assert noise.isf_rms(data.nodes[0].phase_rad, data.nodes[0].gamma) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    sources = noise.vco_sources(data, 1e6)
    assert sources["tank_loss"] == pytest.approx(0.5 * 1e-23 / (4e-13 * 2 * np.pi * 1e6) ** 2, rel=1e-6)
    assert sources["tail_filter"] == pytest.approx(4e14 * (1e-17 + 1e-18) / 1e12, rel=1e-9)


@pytest.mark.parametrize("name", ["vco_no_qmax.json", "vco_nan_gamma.json", "vco_unknown_node.json", "absent.json"])
def test_bad_vco_data_file_raises(name):
    with pytest.raises(ValueError):
        noise.read_vco_data(CASES / name)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def sine_record(amplitude=0.5, frequency=1e9, cycles=6, steps=2000):
    time = np.linspace(0, cycles / frequency, cycles * steps + 1)
    return time, 0.6 + amplitude * np.sin(2 * np.pi * frequency * time + 0.1)


def test_sine_slew_at_its_crossings():
    time, wave = sine_record()
    assert noise.edge_slew(time, wave, 0.6, least=5) == pytest.approx(0.5 * 2 * np.pi * 1e9, rel=1e-4)
    time, wave = sine_record(amplitude=1.0)
    assert noise.edge_slew(time, wave, 0.6) == pytest.approx(2 * np.pi * 1e9, rel=1e-4)


def test_slower_edge_sets_the_slew():
    time = np.linspace(0, 4e-9, 40001)
    phase = np.mod(time, 1e-9)
    # rises in 100 ps, falls in 200 ps
    wave = np.interp(phase, [0, 0.1e-9, 0.5e-9, 0.7e-9, 1e-9], [0, 1.2, 1.2, 0, 0])
    for order in (wave, 1.2 - wave):
        assert noise.edge_slew(time, order, 0.6) == pytest.approx(1.2 / 0.2e-9, rel=1e-3)


def test_edges_missing_raise():
    time, wave = sine_record()
    with pytest.raises(ValueError):
        noise.edge_slew(time, wave, 2.0)
    with pytest.raises(ValueError):
        noise.edge_slew(time, wave, 0.6, after_s=time[-1])
    wave[10] = np.nan
    with pytest.raises(ValueError):
        noise.edge_slew(time, wave, 0.6)


def test_edge_jitter_of_a_flat_density():
    frequency = np.linspace(1e4, 1e10, 1001)
    density = np.full_like(frequency, 1e-17)
    expected = math.sqrt(1e-17 * (1e10 - 1e4)) / 1e10
    assert noise.edge_jitter_s(frequency, density, 1e10) == pytest.approx(expected, rel=1e-9)
    assert noise.edge_jitter_s(frequency, density, 2e10) == pytest.approx(expected / 2, rel=1e-9)
    with pytest.raises(ValueError):
        noise.edge_jitter_s(frequency, density, 0.0)


def test_source_node_isf_is_subtracted():
    x = phases(256)
    tail = NodeIsf(node="tail", phase_rad=x, gamma=np.full(256, 0.2), q_max_c=Q_MAX)
    drain = cosine_node(offset=0.2)
    data = vco(nodes=[drain, tail], devices=[steady_device()])
    alone = noise.vco_sources(data, 1e6)["device"]
    between = noise.vco_sources(data, 1e6, {"device": "tail"})["device"]
    # Gamma_n - Gamma_s is a plain cosine, so the flicker term vanishes and the white term is the cosine's.
    assert between == pytest.approx(0.5 * WHITE / (Q_MAX * 2 * np.pi * 1e6) ** 2, rel=1e-6)
    assert alone > between
    assert noise.vco_sources(data, 1e6, {"device": "vdd"})["device"] == pytest.approx(alone, rel=1e-12)


def test_source_node_with_its_own_q_max():
    x = phases(256)
    tail = NodeIsf(node="tail", phase_rad=x, gamma=np.full(256, 0.4), q_max_c=2 * Q_MAX)
    data = vco(nodes=[cosine_node(offset=0.2), tail], devices=[steady_device(white=0.0)])
    assert noise.vco_sources(data, 1e6, {"device": "tail"})["device"] == pytest.approx(0.0, abs=1e-30)


# ----------------------------------------------------------------------------
# Frozen-stage conversion
# ----------------------------------------------------------------------------
FROZEN_GRID = np.logspace(4, 11, 71)      # ngspice's dec 10 from 10 kHz to 100 GHz


def test_white_stage_noise_on_the_frozen_grid():
    density, slew = 2e-17, 1.5e10
    expected = math.sqrt(density * (1e11 - 1e4)) / slew
    got = noise.edge_jitter_s(FROZEN_GRID, np.full_like(FROZEN_GRID, density), slew)
    assert got == pytest.approx(expected, rel=1e-9)
    assert got == pytest.approx(94.28e-15, rel=1e-3)
    assert noise.edge_jitter_s(FROZEN_GRID, np.full_like(FROZEN_GRID, 4 * density), slew) == pytest.approx(2 * got)


def test_one_pole_stage_noise_gives_kt_over_c():
    # 4 k T R into C, pole at 1 GHz: (kT/C) (2/pi) (atan(f2/fp) - atan(f1/fp)) between f1 and f2
    kelvin, capacitance, pole = 300.0, 10e-15, 1e9
    resistance = 1 / (2 * np.pi * pole * capacitance)
    density = 4 * noise.BOLTZMANN * kelvin * resistance / (1 + (FROZEN_GRID / pole) ** 2)
    variance = noise.BOLTZMANN * kelvin / capacitance * 2 / np.pi * (np.arctan(1e11 / pole) - np.arctan(1e4 / pole))
    slew = 2e10
    got = noise.edge_jitter_s(FROZEN_GRID, density, slew)
    # Ten points a decade over-read the one-pole tail by trapezoids, by under 3 %.
    assert got == pytest.approx(math.sqrt(variance) / slew, rel=0.03)
    assert got > math.sqrt(variance) / slew


def edge_wave(rise_s, fall_s, period_s=1e-9, cycles=4, steps=40000):
    time = np.linspace(0, cycles * period_s, steps + 1)
    phase = np.mod(time, period_s)
    wave = np.interp(phase, [0, rise_s, 0.5 * period_s, 0.5 * period_s + fall_s, period_s], [0, 1.2, 1.2, 0, 0])
    return time, wave


@pytest.mark.parametrize("rise, fall", [(0.1e-9, 0.2e-9), (0.2e-9, 0.1e-9)])
def test_slew_of_one_edge_in_both_orders(rise, fall):
    time, wave = edge_wave(rise, fall)
    assert noise.edge_slew(time, wave, 0.6, edge="rise") == pytest.approx(1.2 / rise, rel=1e-3)
    assert noise.edge_slew(time, wave, 0.6, edge="fall") == pytest.approx(1.2 / fall, rel=1e-3)
    assert noise.edge_slew(time, wave, 0.6) == pytest.approx(1.2 / max(rise, fall), rel=1e-3)


def test_slew_of_a_missing_edge_raises():
    time, wave = edge_wave(0.1e-9, 0.2e-9)
    early = time < 0.3e-9
    with pytest.raises(ValueError):
        noise.edge_slew(time[early], wave[early], 0.6, edge="fall")
    assert noise.edge_slew(time[early], wave[early], 0.6, edge="rise") == pytest.approx(1.2e10, rel=1e-3)
    with pytest.raises(ValueError):
        noise.edge_slew(time, wave, 0.6, edge="up")


def test_last_crossing_between_samples():
    time = np.linspace(0, 3e-9, 301)
    wave = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * time - 0.3)
    rising = (0.3 / (2 * np.pi) + 2) * 1e-9
    falling = ((0.3 + np.pi) / (2 * np.pi) + 2) * 1e-9
    assert noise.last_crossing(time, wave, 0.6, edge="rise") == pytest.approx(rising, abs=1e-13)
    assert noise.last_crossing(time, wave, 0.6, edge="fall") == pytest.approx(falling, abs=1e-13)
    assert noise.last_crossing(time, wave, 0.6) == pytest.approx(max(rising, falling), abs=1e-13)
    assert noise.last_crossing(time, -wave, -0.6, edge="rise") == pytest.approx(falling, abs=1e-13)
    with pytest.raises(ValueError):
        noise.last_crossing(time, wave, 0.6, after_s=2.9e-9, edge="rise")


# ----------------------------------------------------------------------------
# Reference-side edges through the loop
# ----------------------------------------------------------------------------
def test_reference_edge_phase_noise():
    # L = S_phi / 2 = (2 pi f_ref)^2 sigma^2 / f_ref for one edge a reference period
    sigma, fref = 0.5e-12, 150e6
    s_phi = noise.reference_edge_phase(sigma, fref)
    assert s_phi == pytest.approx(2 * (2 * np.pi * fref) ** 2 * sigma ** 2 / fref, rel=1e-12)
    assert 10 * math.log10(s_phi / 2) == pytest.approx(-148.30, abs=0.01)
    assert noise.reference_edge_phase(2 * sigma, fref) == pytest.approx(4 * s_phi, rel=1e-12)
    assert noise.reference_edge_phase(sigma, 2 * fref) == pytest.approx(2 * s_phi, rel=1e-12)


def test_reference_edges_in_band_and_integrated():
    sigma = 400e-15
    frequency = noise.offset_grid(10e3, 20e3, 200)
    sources = plan_budget(frequency_hz=frequency, reference_edges={"reference_buffer": sigma})
    # In band the loop passes N times the reference phase, so the VCO sees the edge's own timing error.
    at_vco = noise.timing_to_phase(2 * sigma ** 2 / PLAN.fref_hz, 32 * PLAN.fref_hz)
    assert sources["reference_buffer"] == pytest.approx(np.full_like(frequency, at_vco), rel=2e-3)
    jitter = noise.jitter_rms_s(frequency, sources["reference_buffer"], 32 * PLAN.fref_hz)
    assert jitter == pytest.approx(math.sqrt(2 * sigma ** 2 / PLAN.fref_hz * 10e3), rel=1e-3)


def test_an_edge_of_0_41_ps_matches_the_reference():
    # sigma = sqrt(S_phi f_ref / 2) / (2 pi f_ref) carries the -150 dBc/Hz reference's variance.
    sigma = math.sqrt(noise.REFERENCE_S_PHI * 150e6 / 2) / (2 * np.pi * 150e6)
    assert sigma == pytest.approx(0.4109e-12, rel=1e-3)
    frequency = noise.offset_grid(per_decade=50)
    sources = plan_budget(reference_edges={"pfd": sigma, "tspc_latches": 2 * sigma})
    variances = {name: noise.integrate(frequency, density) for name, density in sources.items()}
    assert variances["pfd"] == pytest.approx(variances["reference"], rel=1e-9)
    assert variances["tspc_latches"] == pytest.approx(4 * variances["reference"], rel=1e-9)
    assert sources["dividers"] == pytest.approx((300e-15 / sigma) ** 2 * sources["pfd"], rel=1e-9)


def test_reference_edges_leave_the_other_sources_alone():
    base, added = plan_budget(), plan_budget(reference_edges={"pfd": 200e-15})
    for name in base:
        assert added[name] == pytest.approx(base[name], rel=1e-12)


@pytest.mark.parametrize("edges", [{"dividers": 1e-13}, {"pfd": -1e-13}, {"pfd": float("nan")}, {"pfd": None}])
def test_bad_reference_edges_raise(edges):
    with pytest.raises(ValueError):
        plan_budget(reference_edges=edges)


# ----------------------------------------------------------------------------
# Stages of the noise bench
# ----------------------------------------------------------------------------
def test_frozen_runs_hold_no_stage_output():
    BENCH.check_runs()
    names = [(stage.name, stage.edge) for stage in BENCH.STAGES]
    assert len(names) == len(set(names))
    groups = {stage.group for stage in BENCH.STAGES}
    assert groups == {"output_path", "dividers", "reference_buffer", "pfd", "tspc_latches"}
    assert sum(stage.group == "tspc_latches" for stage in BENCH.STAGES) == 24
    assert sum(stage.group == "pfd" for stage in BENCH.STAGES) == 8


def test_a_run_that_holds_a_stage_output_is_refused():
    stages = [stage._replace(run=0) if stage.name == "pfd_ref_clock_second" else stage for stage in BENCH.STAGES]
    with pytest.raises(ValueError, match="output of pfd_ref_clock_first"):
        BENCH.check_runs(stages)


def test_a_node_held_twice_is_refused():
    spectators = {run: list(nodes) for run, nodes in BENCH.SPECTATORS.items()}
    spectators[0].append("ref_in")
    with pytest.raises(ValueError, match="ref_in"):
        BENCH.check_runs(spectators=spectators)


def row(stage, group, sigma, edge="both", reference="sine"):
    return BENCH.EdgeRow(stage, group, 0, edge, reference, 0.6, sigma, 1e10)


@pytest.mark.parametrize("rise, fall", [(3e-14, 4e-14), (4e-14, 3e-14)])
def test_a_latch_counts_at_its_worse_crossing(rise, fall):
    rows = [row("tspc_1_q", "tspc_latches", rise, "rise"), row("tspc_1_q", "tspc_latches", fall, "fall"),
            row("tspc_2_q", "tspc_latches", 3e-14, "rise"), row("tspc_2_q", "tspc_latches", 0.0, "fall"),
            row("tap", "dividers", 1e-13), row("buffer_first", "reference_buffer", 1e-13)]
    rows += [row("buffer_first", "reference_buffer", 2e-13, reference="pulse")]
    terms, _, counted = BENCH.edge_terms(rows)
    assert terms["tspc_latches"] == pytest.approx(5e-14, rel=1e-12)
    assert terms["dividers"] == pytest.approx(1e-13)
    assert [item.sigma_s for item in counted if item.stage == "tspc_1_q"] == [4e-14]


@pytest.mark.parametrize("sine, pulse", [(3e-13, 1e-13), (1e-13, 3e-13)])
def test_the_buffer_counts_behind_its_worse_reference(sine, pulse):
    rows = [row("buffer_first", "reference_buffer", sine), row("buffer_second", "reference_buffer", 4e-13),
            row("buffer_first", "reference_buffer", pulse, reference="pulse"),
            row("buffer_second", "reference_buffer", 4e-13, reference="pulse")]
    terms, buffer, counted = BENCH.edge_terms(rows)
    assert buffer == pytest.approx({"sine": math.hypot(sine, 4e-13), "pulse": math.hypot(pulse, 4e-13)})
    assert terms["reference_buffer"] == pytest.approx(5e-13)
    worse = "sine" if sine > pulse else "pulse"
    assert {item.reference for item in counted if item.group == "reference_buffer"} == {worse}


# ----------------------------------------------------------------------------
# Coloured edge timing
# ----------------------------------------------------------------------------
FROZEN = np.logspace(4, 11, 71)
SLEW = 2e10


def test_white_stage_noise_matches_the_flat_conversion():
    density = np.full_like(FROZEN, 3e-16)
    frequency = noise.offset_grid(per_decade=50)
    sigma = noise.edge_jitter_s(FROZEN, density, SLEW)
    timing = noise.coloured_edge_timing(frequency, FROZEN, density, SLEW, PLAN.fref_hz)
    # The coloured density also covers 0 to 10 kHz, which the frozen run leaves out.
    assert timing == pytest.approx(np.full_like(frequency, noise.edge_timing_psd(sigma, PLAN.fref_hz)), rel=1e-6)
    flat = plan_budget(reference_edges={"pfd": sigma})["pfd"]
    coloured = plan_budget(reference_edges={"pfd": timing})["pfd"]
    assert coloured == pytest.approx(flat, rel=1e-6)


def test_flicker_stage_noise_keeps_its_offsets():
    flicker, fref = 4e-9, PLAN.fref_hz
    frequency = noise.offset_grid(per_decade=50)
    timing = noise.coloured_edge_timing(frequency, FROZEN, flicker / FROZEN, SLEW, fref)
    floor = 2 / fref * flicker * math.log(1e11 / (fref / 2)) / SLEW ** 2
    assert timing == pytest.approx(flicker / frequency / SLEW ** 2 + floor, rel=1e-9)
    inside = flicker * math.log(75e6 / 10e3) / SLEW ** 2 + floor * (75e6 - 10e3)
    assert noise.integrate(frequency, timing) == pytest.approx(inside, rel=1e-3)

    # In band the loop passes N times the reference phase, so the VCO sees the edge's own timing error.
    low = noise.offset_grid(10e3, 20e3, 200)
    sources = plan_budget(frequency_hz=low, reference_edges={"pfd": noise.coloured_edge_timing(
        low, FROZEN, flicker / FROZEN, SLEW, fref)})
    expected = noise.timing_to_phase(flicker / low / SLEW ** 2 + floor, 32 * fref)
    assert sources["pfd"] == pytest.approx(expected, rel=2e-3)


def test_noise_above_half_the_rate_folds_flat():
    # S_v = K / f^2 leaves K (2 / f_ref - 1 / 100 GHz) above f_ref / 2.
    fref, scale = PLAN.fref_hz, 1e3
    density = scale / FROZEN ** 2
    above = scale * (2 / fref - 1 / 1e11)
    assert noise.power_law_integral(FROZEN, density, fref / 2) == pytest.approx(above, rel=1e-9)
    frequency = noise.offset_grid()
    folded = noise.coloured_edge_timing(frequency, FROZEN, density, SLEW, fref) - scale / frequency ** 2 / SLEW ** 2
    assert folded == pytest.approx(np.full_like(frequency, 2 / fref * above / SLEW ** 2), rel=1e-9)
    assert float(folded[0]) * fref / 2 == pytest.approx(above / SLEW ** 2, rel=1e-9)


def test_power_law_interpolation_is_exact_between_points():
    between = np.sqrt(FROZEN[:-1] * FROZEN[1:])
    assert noise.power_law_interpolate(FROZEN, 5e-9 / FROZEN, between) == pytest.approx(5e-9 / between, rel=1e-9)
    assert noise.power_law_integral(FROZEN, 5e-9 / FROZEN, 2e4) == pytest.approx(5e-9 * math.log(1e11 / 2e4), rel=1e-9)


@pytest.mark.parametrize("change", [{"frequency_hz": noise.offset_grid(10e3, 150e6)},
                                    {"frequency_hz": noise.offset_grid(5e3, 75e6)},
                                    {"noise_frequency_hz": np.logspace(4, 7, 31)},
                                    {"density_v2_per_hz": np.concatenate([[0.0], np.full(70, 1e-16)])},
                                    {"slew_v_per_s": 0.0}])
def test_bad_coloured_timing_raises(change):
    arguments = dict(frequency_hz=noise.offset_grid(), noise_frequency_hz=FROZEN,
                     density_v2_per_hz=np.full_like(FROZEN, 1e-16), slew_v_per_s=SLEW, edge_rate_hz=150e6)
    with pytest.raises(ValueError):
        noise.coloured_edge_timing(**(arguments | change))


@pytest.mark.parametrize("timing", [np.full(3, 1e-30), -np.full(len(noise.offset_grid(per_decade=50)), 1e-30)])
def test_bad_edge_timing_in_the_budget_raises(timing):
    with pytest.raises(ValueError):
        plan_budget(reference_edges={"pfd": timing})


def test_the_bench_adds_coloured_edges_by_group():
    density = np.full_like(FROZEN, 1e-16)
    rows = [BENCH.EdgeRow(name, group, 0, "both", "sine", 0.6, 1e-13, SLEW, FROZEN, density)
            for name, group in [("tap", "dividers"), ("tspc_1", "dividers"), ("cml_divider", "output_path"),
                                ("buffer_first", "reference_buffer"), ("pfd_ref_slave", "pfd"),
                                ("tspc_1_q", "tspc_latches")]]
    frequency = noise.offset_grid()
    timing = BENCH.edge_timing(rows, frequency, 4.8e9)
    one = noise.coloured_edge_timing(frequency, FROZEN, density, SLEW, BENCH.FREF_HZ)
    assert timing["dividers"] == pytest.approx(2 * one, rel=1e-12)
    assert timing["pfd"] == pytest.approx(one, rel=1e-12)
    assert timing["output_path"] == pytest.approx(noise.coloured_edge_timing(frequency, FROZEN, density, SLEW, 2.4e9))
    with pytest.raises(BENCH.MeasurementError):
        BENCH.edge_timing(rows[:2], frequency, 4.8e9)
