# ----------------------------------------------------------------------------
# test_isf.py  Known answers for the kick and frozen-noise figures
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from selvedge import isf
from selvedge.noise_data import BiasNoise, DeviceNoise, NodeIsf, VcoNoiseData
from selvedge.phases import read_netlist
from selvedge.waves import MeasurementError, crossings

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/isf"

FREQUENCY = 4.8e9
PERIOD = 1 / FREQUENCY
STEP = 1e-12
KICK = 10.03e-9
SPACING = 3.4e-9


# ----------------------------------------------------------------------------
# Synthetic oscillation
# ----------------------------------------------------------------------------
def kicked_sine(step_rad, offset=0.0, drift_hz_per_s=0.0, settle_s=0.3e-9, kick=KICK, earlier_rad=0.0):
    """Sine whose phase steps by step_rad at kick, with an exponential tail and a slow frequency drift.

    earlier_rad is a step one spacing before the kick."""
    time = np.arange(0, kick + SPACING, STEP)
    phase = 2 * math.pi * (FREQUENCY * time + drift_hz_per_s * time ** 2 / 2)
    for when, step in ((kick - SPACING, earlier_rad), (kick, step_rad)):
        later = np.clip(time - when, 0, None)
        phase += np.where(time > when, step * (1 - 0.3 * np.exp(-later / settle_s)), 0)
    return time, np.sin(phase) + offset


def shift_of(step_rad, kick=KICK, **options):
    time, value = kicked_sine(step_rad, kick=kick, **options)
    rises = crossings(time, value, 0.0)
    falls = crossings(time, value, 0.0, rising=False)
    return isf.phase_shift(rises, falls, kick, PERIOD, SPACING)


def test_phase_shift_reads_a_known_step():
    shift, residual = shift_of(5e-3)
    assert shift == pytest.approx(5e-3, rel=0.01)
    assert residual < 1e-15


def test_phase_shift_doubles_and_keeps_its_sign():
    single = shift_of(4e-3)[0]
    double = shift_of(8e-3)[0]
    delayed = shift_of(-4e-3)[0]
    assert double / single == pytest.approx(2, rel=0.01)
    assert delayed == pytest.approx(-single, rel=0.01)


def test_phase_shift_leaves_out_the_previous_kick():
    assert shift_of(5e-3, earlier_rad=-8e-3)[0] == pytest.approx(5e-3, rel=0.01)


def test_phase_shift_ignores_drift_and_crossing_offset():
    shift = shift_of(5e-3, offset=0.2, drift_hz_per_s=2e13)[0]
    assert shift == pytest.approx(5e-3, rel=0.02)


@pytest.mark.parametrize("fraction", [0.0, 0.25, 0.5, 0.75, 0.999])
def test_phase_shift_at_any_kick_phase(fraction):
    kick = round(KICK / PERIOD) * PERIOD + fraction * PERIOD / 2
    assert shift_of(5e-3, kick=kick)[0] == pytest.approx(5e-3, rel=0.01)


def test_phase_shift_needs_crossings_on_both_sides():
    time, value = kicked_sine(5e-3)
    rises = crossings(time, value, 0.0)
    with pytest.raises(MeasurementError):
        isf.phase_shift(rises[rises < KICK], np.array([]), KICK, PERIOD, SPACING)


def test_kick_phase_from_last_rise():
    rises = 1e-9 + PERIOD * np.arange(10)
    assert isf.kick_phase(rises, rises[4] + PERIOD / 4, PERIOD) == pytest.approx(math.pi / 2)
    assert isf.kick_phase(rises, rises[4] + 0.9 * PERIOD, PERIOD) == pytest.approx(1.8 * math.pi)
    with pytest.raises(MeasurementError):
        isf.kick_phase(rises, 0.5e-9, PERIOD)


# ----------------------------------------------------------------------------
# Normalisation
# ----------------------------------------------------------------------------
def test_gamma_scales_with_charge():
    assert isf.gamma(0.01, 10e-15, 600e-15) == pytest.approx(0.6)
    assert isf.gamma(0.01, 20e-15, 600e-15) == pytest.approx(0.3)
    assert isf.gamma(-0.01, 10e-15, 600e-15) == pytest.approx(-0.6)
    with pytest.raises(MeasurementError):
        isf.gamma(0.01, 0.0, 600e-15)


def test_q_max_from_resonance():
    capacitance = 550e-15
    carrier = 1 / (2 * math.pi * math.sqrt(isf.COIL_H * capacitance))
    assert isf.node_q_max(carrier, 0.5) == pytest.approx(2 * capacitance * 0.5)
    assert isf.node_q_max(carrier, 1.0) == pytest.approx(2 * isf.node_q_max(carrier, 0.5))


def test_kicks_step_through_one_cycle():
    times, spacing = isf.kick_times(PERIOD, kicks=20)
    phases = ((times - times[0]) / PERIOD) % 1
    assert sorted(np.round(phases * 20).astype(int) % 20) == list(range(20))
    assert spacing > 10 * PERIOD


def test_kick_source_carries_its_charge():
    line = isf.kick_source("outp", [1e-9, 2e-9], 10e-15)
    words = line.split("pwl(")[1].rstrip(")").split()
    points = np.array(words, float).reshape(-1, 2)
    assert line.startswith("Ikick 0 outp ")
    assert np.sum((points[1:, 1] + points[:-1, 1]) * np.diff(points[:, 0])) / 2 == pytest.approx(20e-15, rel=1e-4)


# ----------------------------------------------------------------------------
# White and flicker
# ----------------------------------------------------------------------------
def test_split_noise_recovers_k_and_w():
    white, flicker = 2e-22, 3e-15
    white_read, flicker_read = isf.split_noise(1e5, flicker / 1e5 + white, 4.8e9, flicker / 4.8e9 + white)
    assert white_read == pytest.approx(white, rel=1e-9)
    assert flicker_read == pytest.approx(flicker, rel=1e-9)
    doubled = isf.split_noise(1e5, 2 * flicker / 1e5 + white, 4.8e9, 2 * flicker / 4.8e9 + white)
    assert doubled[1] == pytest.approx(2 * flicker, rel=1e-9)


def test_split_noise_of_an_off_device():
    assert isf.split_noise(1e5, 2.4e-28, 4.8e9, 7.4e-27) == (7.4e-27, 0.0)


@pytest.mark.parametrize("readings", [(1e5, -1e-20, 4.8e9, 1e-22), (1e5, float("nan"), 4.8e9, 1e-22),
                                      (4.8e9, 1e-20, 1e5, 1e-22), (1e5, 1e-20, 4.8e9, 0.0)])
def test_split_noise_refuses_bad_readings(readings):
    with pytest.raises(MeasurementError):
        isf.split_noise(*readings)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
DEVICES = {"xmn1": ["XMn1", "outp"], "xmn2": ["XMn2", "outn"], "xmp1": ["XMp1", "outp"], "xmp2": ["XMp2", "outn"]}


def test_frozen_log_read():
    phases = np.array([0.0, math.pi])
    result = isf.read_frozen((CASES / "frozen_good.log").read_text(), DEVICES, phases, 4.8e9)
    assert [device.name for device in result] == list(isf.CORE_DEVICES)
    assert [device.node for device in result] == ["outp", "outn", "outp", "outn"]
    nmos = result[0]
    assert nmos.flicker_a2[1] == pytest.approx(2 * nmos.flicker_a2[0])
    assert nmos.flicker_a2[0] == pytest.approx((1.0e-20 - 9.0e-23) / (1 / 1e5 - 1 / 4.8e9))
    assert result[1].flicker_a2[0] == 0.0


@pytest.mark.parametrize("case", ["frozen_missing.log", "frozen_garbled.log", "frozen_negative.log"])
def test_frozen_log_faults(case):
    with pytest.raises(MeasurementError):
        isf.read_frozen((CASES / case).read_text(), DEVICES, np.array([0.0, math.pi]), 4.8e9)


@pytest.mark.parametrize("case", ["waves_truncated.txt", "waves_no_tail.txt", "absent.txt"])
def test_waves_faults(case):
    with pytest.raises(MeasurementError):
        isf.read_waves(CASES / case)


def test_device_missing_from_netlist():
    cells = read_netlist(CASES / "vco_without_tail.sp")
    found = isf.device_lines(cells, list(isf.CORE_DEVICES))
    assert found["xmp2"][1:5] == ["outn", "outp", "vdd", "vdd"]
    assert "w=120u" in found["xmp2"]
    with pytest.raises(MeasurementError):
        isf.device_lines(cells, [*isf.CORE_DEVICES, isf.TAIL_DEVICE])


# ----------------------------------------------------------------------------
# Oscillation figures
# ----------------------------------------------------------------------------
def sine_table(amplitude=0.5, current=-2e-3):
    time = np.arange(0, 12e-9, STEP)
    angle = 2 * math.pi * FREQUENCY * time
    return {"time": time, "v(outp)": 0.6 + amplitude * np.sin(angle), "v(outn)": 0.6 - amplitude * np.sin(angle),
            "v(xvco.tail)": 0.1 + 0.01 * np.cos(2 * angle), "i(vcore)": np.full_like(time, current),
            "i(vbias)": np.full_like(time, -50e-6)}


def test_oscillation_figures():
    result = isf.oscillation(sine_table(), 1.2)
    assert result.carrier_hz == pytest.approx(FREQUENCY, rel=1e-6)
    assert result.amplitude_v["outp"] == pytest.approx(0.5, rel=1e-3)
    assert result.power_w == pytest.approx(2.05e-3 * 1.2, rel=1e-6)
    assert result.tail_v == pytest.approx(0.1, abs=1e-4)
    with pytest.raises(MeasurementError):
        isf.oscillation(sine_table(current=1e-3), 1.2)


def test_frozen_points_follow_the_cycle():
    result = isf.oscillation(sine_table(), 1.2)
    phases, voltages = isf.frozen_points(result, 8)
    assert voltages["outp"] - voltages["outn"] == pytest.approx(np.sin(phases), abs=2e-3)


def test_amplitude_time_constant():
    tau = 0.3e-9
    time = np.arange(0, 12e-9, STEP)
    kick = 6.01e-9
    envelope = 1 - np.where(time > kick, 0.02 * np.exp(-(time - kick) / tau), 0)
    value = envelope * np.sin(2 * math.pi * FREQUENCY * time)
    rises = crossings(time, value, 0.0)
    falls = crossings(time, value, 0.0, rising=False)
    peaks = isf.half_cycle_peaks(time, value, rises, falls)
    assert isf.amplitude_time_constant(rises, falls, peaks, [kick], PERIOD) == pytest.approx(tau, rel=0.1)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def cosine_data(white):
    phases = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    nodes = [NodeIsf("outp", phases, np.cos(phases), 600e-15), NodeIsf("outn", phases, -np.cos(phases), 600e-15)]
    devices = [DeviceNoise("xmn1", "outp", phases, np.full(64, white), np.zeros(64))]
    return VcoNoiseData(carrier_hz=FREQUENCY, power_w=3e-3, nodes=nodes, devices=devices,
                        bias=[BiasNoise("bias filter", 0.0, 1e-17, 0.0, 1e6)])


def test_rough_phase_noise_of_a_cosine():
    white = 1e-21
    expected = 10 * math.log10(0.5 * white / (600e-15 * 2 * math.pi * 1e6) ** 2 / 2)
    assert isf.rough_phase_noise(cosine_data(white), 1e6)["xmn1"] == pytest.approx(expected, abs=0.01)
    assert isf.rough_phase_noise(cosine_data(2 * white), 1e6)["xmn1"] == pytest.approx(expected + 3.0103, abs=0.01)


def test_rough_phase_noise_of_the_bias():
    data = cosine_data(1e-21)
    data.bias = [BiasNoise("bias filter", 1e9, 1e-16, 1e-11, 1e6)]
    expected = 10 * math.log10(1e18 * (1e-16 + 1e-11 / 1e5) / 1e5 ** 2 / 2 / (1 + (1e5 / 1e6) ** 2))
    assert isf.rough_phase_noise(data, 1e5)["bias filter"] == pytest.approx(expected, abs=0.01)


def test_json_round_trip(tmp_path):
    path = tmp_path / "vco_noise.json"
    isf.write_json(cosine_data(1e-21), path, {"corner": "tt"})
    record = __import__("json").loads(path.read_text())
    assert record["nodes"][0]["gamma"][0] == pytest.approx(1.0)
    assert record["devices"][0]["node"] == "outp"
    assert record["measurement"]["corner"] == "tt"


def test_bias_log_read():
    bias, pole = isf.read_bias((CASES / "bias_good.log").read_text(), -1e9)
    gate, tail = bias
    assert gate.name == "bias filter" and tail.name == "tail device"
    assert gate.gain_hz_per_v == tail.gain_hz_per_v == -1e9
    assert gate.flicker_v2 == pytest.approx((4.01e-14 - 4.9e-16) / (1 / 1e3 - 1 / 1e5))
    assert gate.white_v2_per_hz == pytest.approx(4.9e-16 - gate.flicker_v2 / 1e5)
    assert tail.flicker_v2 == pytest.approx(1e-12, rel=1e-3)
    assert tail.white_v2_per_hz == pytest.approx(7.8e-19, rel=1e-2)
    assert pole == pytest.approx(1e7 / math.sqrt((gate.white_v2_per_hz + gate.flicker_v2 / 1e7) / 8e-19 - 1))
    assert 0.5e6 < pole < 2e6


@pytest.mark.parametrize("case", ["bias_garbled.log", "bias_flat.log"])
def test_bias_log_faults(case):
    with pytest.raises(MeasurementError):
        isf.read_bias((CASES / case).read_text(), -1e9)


def test_rough_phase_noise_takes_the_source_node():
    data = cosine_data(1e-21)
    phases = data.nodes[0].phase_rad
    data.nodes.append(NodeIsf("tail", phases, np.full(len(phases), 1.0), 600e-15))
    data.devices[0].flicker_a2 = np.full(len(phases), 1e-15)
    alone = isf.rough_phase_noise(data, 1e5)["xmn1"]
    with_tail = isf.rough_phase_noise(data, 1e5, {"xmn1": "tail"})["xmn1"]
    white = np.mean((np.cos(phases) - 1) ** 2) * 1e-21 + (np.mean(np.cos(phases) - 1) ** 2) * 1e-15 / 1e5
    expected = 10 * math.log10(white / (600e-15 * 2 * math.pi * 1e5) ** 2 / 2)
    assert with_tail == pytest.approx(expected, abs=0.01)
    assert with_tail > alone + 10
