# ----------------------------------------------------------------------------
# test_rnm.py  Known answers for the real-number models and their harness
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from selvedge import rnm
from selvedge.waves import MeasurementError

CASES = Path(__file__).resolve().parent / "cases" / "rnm"
LINEAR = CASES / "linear.toml"
CIRCUIT = CASES / "circuit_like.toml"
TOP = CASES / "model_top.sv"
FREF = 150e6


def run_top(params, folder, plusargs, defines=()):
    """Records of tests/cases/rnm/model_top.sv around the models with params."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rnm.write_include(params, folder / "fitted.svh")
    text = rnm.simulate([*rnm.model_sources(), TOP], "model_top", folder, folder, plusargs, defines)
    found = rnm.records(text, ["sample", "ref", "div", "up", "dn", "flag", "done"])
    assert found["done"], "model_top ended before +stop_s"
    return found


def edges(found, name, level):
    return np.array([row[0] for row in found[name] if row[1] == level and row[0] > 0])


# ----------------------------------------------------------------------------
# Filter and pump
# ----------------------------------------------------------------------------
def test_constant_current_gives_the_closed_form_ramp(tmp_path):
    params = rnm.load(LINEAR)
    current = 10e-6
    params["pump_up_a"] = [current] * len(params["pump_v_v"])
    start = 0.3
    # One reference edge with the VCO off: UP rises and stays on.
    found = run_top(params, tmp_path, ["en=0", "pump_en=1", "ref_edges=1", "ref_first_s=1e-9", "stop_s=40e-9",
                                       "sample_s=0.5e-9", f"vctrl_init={start}", f"zero_init={start}"])
    on = edges(found, "up", 1)
    assert len(on) == 1 and len(edges(found, "dn", 1)) == 0
    samples = np.array(found["sample"])
    time, vctrl = samples[:, 0], samples[:, 1]
    r, c1, c2 = params["filter_r_ohm"], params["filter_c1_f"], params["filter_c2_f"]
    tau = r * c1 * c2 / (c1 + c2)
    elapsed = np.clip(time - on[0], 0, None)
    expected = start + (current * elapsed + c1 * current * r * c1 / (c1 + c2) * (1 - np.exp(-elapsed / tau))) / (c1 + c2)
    assert np.max(np.abs(vctrl - expected)) < 1e-9
    assert vctrl[-1] - start == pytest.approx(current * (time[-1] - on[0]) / (c1 + c2)
                                              + current * r * (c1 / (c1 + c2)) ** 2, rel=1e-6)


def reference_pulse(params, up_on, up_off, dn_on, dn_off, times, start, step=0.05e-12):
    """vctrl and zero at times from the pump and filter equations, by RK4 at a fine step."""
    table = np.array(params["pump_v_v"])
    up_a, dn_a = np.array(params["pump_up_a"]), np.array(params["pump_dn_a"])
    r, c1, c2 = params["filter_r_ohm"], params["filter_c1_f"], params["filter_c2_f"]
    depth, collapse, recovery = (params["pump_recovery_depth"], params["pump_collapse_s"],
                                 params["pump_recovery_s"])

    def derivative(t, state):
        v, z, g_up, g_dn = state
        s_up, s_dn = up_on <= t < up_off, dn_on <= t < dn_off
        i = s_up * g_up * np.interp(v, table, up_a) - s_dn * g_dn * np.interp(v, table, dn_a)
        rate_up = ((1 - depth - g_up) / collapse) if (s_dn and not s_up) else ((1 - g_up) / recovery)
        rate_dn = ((1 - depth - g_dn) / collapse) if (s_up and not s_dn) else ((1 - g_dn) / recovery)
        return np.array([(i - (v - z) / r) / c2, (v - z) / (r * c1), rate_up, rate_dn])

    state, t, out = np.array([start, start, 1.0, 1.0]), 0.0, []
    for target in times:
        while t < target - step / 2:
            h = min(step, target - t)
            k1 = derivative(t, state)
            k2 = derivative(t + h / 2, state + h / 2 * k1)
            k3 = derivative(t + h / 2, state + h / 2 * k2)
            k4 = derivative(t + h, state + h * k3)
            state, t = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4), t + h
        out.append(state[:2].copy())
    return np.array(out)


def pulse_run(params, folder, defines=()):
    """A UP pulse of about 4 ns from mid-rail: the divided edge follows the reference edge by 4 ns."""
    freq = float(rnm.curve(params, 7, 0.6))
    crossing = 1.06e-9 + 4e-9 - params["divider_delay_s"]
    found = run_top(params, folder, ["en=1", "pump_en=1", "band=7", "ref_edges=1", "ref_first_s=1e-9",
                                     "stop_s=10e-9", "sample_s=0.25e-9", f"vco_phase_init={32 - freq * crossing}"],
                    defines)
    return found, np.array(found["sample"])


def test_one_sided_pulse_follows_compliance_and_collapse(tmp_path):
    params = rnm.load(CIRCUIT)
    found, samples = pulse_run(params, tmp_path)
    up_on, up_off = edges(found, "up", 1)[0], edges(found, "up", 0)[0]
    dn_on, dn_off = edges(found, "dn", 1)[0], edges(found, "dn", 0)[0]
    # The pulse speeds the VCO up, so the divided edge comes a little early.
    assert up_off - up_on == pytest.approx(4e-9 + params["pfd_reset_s"], abs=100e-12)
    truth = reference_pulse(params, up_on, up_off, dn_on, dn_off, samples[:, 0], 0.6)
    assert np.max(np.abs(samples[:, 1] - truth[:, 0])) < 1e-3
    charge = params["filter_c1_f"] * (samples[-1, 2] - 0.6)
    assert charge == pytest.approx(params["filter_c1_f"] * (truth[-1, 1] - 0.6), rel=0.01)
    # Compliance holds the C1 charge well under the 1 pC that 4 ns at 250 uA would give.
    assert 0.1e-12 < charge < 0.6e-12


def test_halving_the_step_moves_the_pulse_charge_under_one_percent(tmp_path):
    params = rnm.load(CIRCUIT)
    _, normal = pulse_run(params, tmp_path / "normal")
    _, fine = pulse_run(params, tmp_path / "fine", defines=["RNM_FILTER_STEP_S=5e-12"])
    normal_charge = normal[-1, 2] - 0.6
    fine_charge = fine[-1, 2] - 0.6
    assert abs(normal_charge - fine_charge) < 0.01 * abs(fine_charge)
    assert np.max(np.abs(normal[:, 1] - fine[:, 1])) < 0.01 * np.ptp(fine[:, 1])


def test_hold_ties_vctrl_to_its_level(tmp_path):
    params = rnm.load(CIRCUIT)
    found = run_top(params, tmp_path, ["en=0", "hold=1", "stop_s=1e-6", "sample_s=0.05e-6",
                                       "vctrl_init=0.9", "zero_init=0.3"])
    samples = np.array(found["sample"])
    r, c1, c2, tie = (params[key] for key in ("filter_r_ohm", "filter_c1_f", "filter_c2_f", "hold_r_ohm"))
    matrix = np.array([[-(1 / r + 1 / tie) / c2, 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
    rates, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, np.array([0.9, 0.3]) - params["hold_v_v"])
    expected = params["hold_v_v"] + (vectors @ (weights[:, None] * np.exp(np.outer(rates, samples[:, 0])))).T
    assert np.max(np.abs(samples[:, 1:] - expected)) < 1e-6
    assert abs(samples[-1, 2] - params["hold_v_v"]) < 0.01


# ----------------------------------------------------------------------------
# Reference buffer, PFD and window detector
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("error, flagged", [(0.7e-9, 1), (0.3e-9, 0), (-0.7e-9, 1), (-0.3e-9, 0)])
def test_detector_timing_and_flag(tmp_path, error, flagged):
    # The pump is off and the divided clock runs at the reference rate, so the error holds.
    params = rnm.load(CIRCUIT)
    freq = float(rnm.curve(params, 7, params["hold_v_v"]))
    period, first = 32 / freq, 2e-9
    crossing = first + params["ref_buffer_delay_s"] + error - params["divider_delay_s"]
    found = run_top(params, tmp_path, ["en=1", "hold=1", "band=7", "ref_edges=12", f"ref_first_s={first}",
                                       f"ref_period_s={period!r}", "stop_s=70e-9", "sample_s=10e-9",
                                       f"vco_phase_init={32 - freq * crossing!r}"])
    ref = np.array([row[0] for row in found["ref"]])
    div = np.array([row[0] for row in found["div"]])
    assert ref[0] == pytest.approx(first + params["ref_buffer_delay_s"], abs=1e-15)
    assert np.max(np.abs(div[:10] - ref[:10] - error)) < 1e-15
    up_rise, up_fall = edges(found, "up", 1), edges(found, "up", 0)
    dn_rise, dn_fall = edges(found, "dn", 1), edges(found, "dn", 0)
    leader, follower = (ref, div) if error > 0 else (div, ref)
    wide_rise, narrow_rise = (up_rise, dn_rise) if error > 0 else (dn_rise, up_rise)
    assert np.max(np.abs(wide_rise[:8] - leader[:8] - params["pfd_delay_s"])) < 1e-15
    assert np.max(np.abs(narrow_rise[:8] - follower[:8] - params["pfd_delay_s"])) < 1e-15
    assert np.max(np.abs(up_fall[:8] - dn_fall[:8])) < 1e-15
    assert np.max(np.abs(dn_fall[:8] - np.maximum(up_rise[:8], dn_rise[:8]) - params["pfd_reset_s"])) < 1e-15
    # flag shows, from each reference edge, the pair that closed in the period before it
    flag_rises = [row[0] for row in found["flag"] if row[1] == 1 and row[0] > 0]
    if flagged:
        first_pair_end = dn_fall[0]
        assert flag_rises and flag_rises[0] == pytest.approx(ref[ref > first_pair_end][0], abs=1e-15)
    else:
        assert not flag_rises


# ----------------------------------------------------------------------------
# VCO and dividers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("band, level", [(3, 0.7), (12, 0.45)])
def test_vco_counts_the_closed_form_divided_edges(tmp_path, band, level):
    params = rnm.load(CIRCUIT)
    params["hold_v_v"] = level
    freq = float(rnm.curve(params, band, level))
    start_phase, window = 5.0, 2e-6
    found = run_top(params, tmp_path, ["en=1", "hold=1", f"band={band}", f"stop_s={window}", "sample_s=1e-6",
                                       f"vctrl_init={level}", f"zero_init={level}",
                                       f"vco_phase_init={start_phase}"])
    rises = np.array([row[0] for row in found["div"]])
    k = np.arange(1, 1000)
    expected = (32 * k - start_phase) / freq + params["divider_delay_s"]
    expected = expected[expected <= window]
    assert len(rises) == len(expected) == math.floor((start_phase + freq * (window - params["divider_delay_s"])) / 32)
    assert np.max(np.abs(rises - expected)) < 5e-15


def test_band_code_zero_is_the_fastest(tmp_path):
    params = rnm.load(CIRCUIT)
    counts = []
    for band in (0, 15):
        found = run_top(params, tmp_path / str(band), ["en=1", "hold=1", f"band={band}", "stop_s=1e-6",
                                                       "sample_s=1e-6"])
        counts.append(len(found["div"]))
    assert counts[0] > counts[1]
    assert counts[0] == pytest.approx(float(rnm.curve(params, 0, 0.6)) * 1e-6 / 32, abs=1)


def test_vctrl_outside_the_span_fires(tmp_path):
    params = rnm.load(CIRCUIT)
    with pytest.raises(MeasurementError, match="outside the fitted span"):
        run_top(params, tmp_path, ["en=1", "band=7", "stop_s=10e-9", "vctrl_init=1.16", "zero_init=1.16"])


def test_vctrl_outside_the_span_is_allowed_while_the_vco_is_off(tmp_path):
    params = rnm.load(CIRCUIT)
    found = run_top(params, tmp_path, ["en=0", "band=7", "stop_s=10e-9", "vctrl_init=1.16", "zero_init=1.16"])
    assert not found["div"]


def test_pump_outside_its_tables_fires(tmp_path):
    params = rnm.load(CIRCUIT)
    with pytest.raises(MeasurementError, match="outside the fitted tables"):
        run_top(params, tmp_path, ["en=0", "pump_en=1", "ref_edges=1", "stop_s=10e-9", "vctrl_init=1.25",
                                   "zero_init=1.25"])


@pytest.mark.parametrize("key, index, match", [("cml_fmax_hz", None, "cml_div2_rn"),
                                               ("tspc_fmax_hz", 0, "stage 1"),
                                               ("tspc_fmax_hz", 3, "stage 4")])
def test_divider_over_its_limit_fires(tmp_path, key, index, match):
    params = rnm.load(CIRCUIT)
    freq = float(rnm.curve(params, 7, 0.6)) / (2 ** (index + 1) if index is not None else 1)
    if index is None:
        params[key] = freq * 0.99
    else:
        params[key][index] = freq * 0.99
    with pytest.raises(MeasurementError, match=match):
        run_top(params, tmp_path, ["en=1", "hold=1", "band=7", "stop_s=10e-9"])
    if index is None:
        params[key] = freq * 1.01
    else:
        params[key][index] = freq * 1.01
    run_top(params, tmp_path / "below", ["en=1", "hold=1", "band=7", "stop_s=10e-9"])


def test_divider_fires_when_the_vco_is_pumped_past_its_limit(tmp_path):
    params = rnm.load(CIRCUIT)
    params["cml_fmax_hz"] = float(rnm.curve(params, 7, 0.8))
    with pytest.raises(MeasurementError, match="cml_div2_rn"):
        run_top(params, tmp_path, ["en=1", "pump_en=1", "band=7", "ref_edges=1", "stop_s=10e-9"])


# ----------------------------------------------------------------------------
# Phase step
# ----------------------------------------------------------------------------
def second_order(params, start, time):
    kvco, current = params["vco_c1_hz_per_v"][7], params["pump_up_a"][0]
    gain = kvco * current / params["divide_ratio"]
    natural = math.sqrt(gain / (params["filter_c1_f"] + params["filter_c2_f"]))
    sigma = gain * params["filter_r_ohm"] / 2
    damped = math.sqrt(natural ** 2 - sigma ** 2)
    return start * np.exp(-sigma * time) * (np.cos(damped * time) - sigma / damped * np.sin(damped * time))


@pytest.mark.parametrize("start", [0.5e-9, -0.5e-9])
def test_linear_phase_step_decays_as_second_order(tmp_path, start):
    params = rnm.load(LINEAR)
    errors = rnm.phase_step(LINEAR, 7, 0.6, 0.6, start, 250, FREF, tmp_path)
    expected = second_order(params, start, np.arange(250) / FREF)
    assert errors[0] == pytest.approx(start, abs=0.1e-12)
    assert np.max(np.abs(errors - expected)) < 0.03 * abs(start)
    # The undershoot is there and has the sign of the closed form.
    assert np.sign(errors[np.argmax(np.abs(expected[50:])) + 50]) == -np.sign(start)


def test_phase_step_starts_at_the_asked_error_with_offset(tmp_path):
    errors = rnm.phase_step(CIRCUIT, 7, 0.62, 0.6, 0.8e-9, 5, FREF, tmp_path, vco_offset_hz=-12e6)
    assert errors[0] == pytest.approx(0.8e-9, abs=0.1e-12)
    assert len(errors) == 5


def test_phase_step_offset_moves_the_settled_frequency(tmp_path):
    # With the band's curve raised by an offset, the loop settles with vctrl lower.
    params = rnm.load(LINEAR)
    plain = rnm.phase_step(LINEAR, 7, 0.6, 0.6, 0.0, 400, FREF, tmp_path / "plain")
    shifted = rnm.phase_step(LINEAR, 7, 0.6, 0.6, 0.0, 400, FREF, tmp_path / "shifted", vco_offset_hz=4e6)
    assert np.max(np.abs(plain)) < 1e-12
    # A frequency step of 4 MHz at the VCO first makes div lead.
    assert shifted[5] < -5e-12
    assert abs(shifted[-1]) < 0.1 * np.max(np.abs(shifted))
    assert params["vco_c1_hz_per_v"][7] > 0


# ----------------------------------------------------------------------------
# Harness failures
# ----------------------------------------------------------------------------
def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="not found"):
        rnm.phase_step(LINEAR, 7, 0.6, 0.6, 0.5e-9, 5, FREF, tmp_path)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken_top; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(MeasurementError, match="iverilog failed"):
        rnm.simulate([broken], "broken_top", tmp_path, tmp_path)


def test_error_line_fails(tmp_path):
    source = tmp_path / "error_top.sv"
    source.write_text("module error_top; initial begin $error(\"planted\"); $finish(0); end endmodule\n")
    with pytest.raises(MeasurementError, match="planted"):
        rnm.simulate([source], "error_top", tmp_path, tmp_path)


@pytest.mark.parametrize("text", ["ref 1.0e-9\ndiv 1.2e-9\n", "ref 1.0e-9\ndiv one\ndone 2\n",
                                  "VCD info: dumpfile\nref 1e-9\ndiv 1e-9\ndone 2\n"])
def test_garbled_or_short_output_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(rnm, "run_image", lambda *args, **kwargs: text)
    with pytest.raises(MeasurementError):
        rnm.phase_step(LINEAR, 7, 0.6, 0.6, 0.5e-9, 1, FREF, tmp_path)


def test_missing_or_garbled_parameters_fail(tmp_path):
    good = LINEAR.read_text()
    cases = {"missing.toml": good.replace("filter_c2_f", "filter_c9_f"),
             "garbled.toml": good + "\nfilter_r_ohm = \n",
             "short.toml": good.replace("tspc_fmax_hz = [3.0e9, 1.6e9, 0.8e9, 0.4e9]", "tspc_fmax_hz = [3.0e9]"),
             "kit.toml": good.replace('corner = "tt"', 'corner = "nokit"')}
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(MeasurementError):
            rnm.load(tmp_path / name)
    with pytest.raises(MeasurementError):
        rnm.load(tmp_path / "absent.toml")


def test_include_holds_every_key(tmp_path):
    params = rnm.load(CIRCUIT)
    rnm.write_include(params, tmp_path / "fitted.svh")
    text = (tmp_path / "fitted.svh").read_text()
    assert "Generated by selvedge/rnm.py" in text.splitlines()[3]
    for key in params:
        assert f" {key} " in text
    assert "const real tspc_fmax_hz [0:3] = '{3000000000.0, 1600000000.0, 800000000.0, 400000000.0};" in text


def test_settled_vctrl_inverts_the_curve():
    params = rnm.load(CIRCUIT)
    level = rnm.settled_vctrl(params, 7, float(rnm.curve(params, 7, 0.71)))
    assert level == pytest.approx(0.71, abs=1e-9)
    assert math.isnan(rnm.settled_vctrl(params, 0, 4.5e9))


# ----------------------------------------------------------------------------
# Controller around the models
# ----------------------------------------------------------------------------
def write_toml(params, path):
    """A parameter file from a dict, for variants of the hand-written cases."""
    lines = ["# Variant of a hand-written test input, written by tests/test_rnm.py."]
    for key, value in params.items():
        if isinstance(value, str):
            lines.append(f'{key} = "{value}"')
        elif isinstance(value, list):
            lines.append(f"{key} = [{', '.join(repr(float(x)) for x in value)}]")
        else:
            lines.append(f"{key} = {value!r}")
    path.write_text("\n".join(lines) + "\n")
    return path


def slow_top_band(tmp_path):
    """The circuit-like case with every band lowered so that band 0 tops out at 4.85 GHz at mid-rail."""
    params = rnm.load(CIRCUIT)
    shift = 4.85e9 - params["vco_c0_hz"][0]
    params["vco_c0_hz"] = [value + shift for value in params["vco_c0_hz"]]
    return write_toml(params, tmp_path / "slow_top.toml")


@pytest.mark.parametrize("fref", [147.5e6, 153.75e6])
def test_search_chooses_the_nearest_band(tmp_path, fref):
    params = rnm.load(CIRCUIT)
    level = params["hold_v_v"]
    target = 32 * fref
    misses = [abs(float(rnm.curve(params, code, level)) - target) for code in range(16)]
    for result in rnm.search(CIRCUIT, [fref], [0.0, 0.5], tmp_path):
        band = result["band"]
        exact = 2 * 256 * float(rnm.curve(params, band, level)) / target
        assert result["count"] == pytest.approx(exact, abs=1)
        assert misses[band] <= min(misses) + target / 512
        # four search windows, then the chosen band's verifying window
        assert result["windows"][0][0] == 8 and len(result["windows"]) == 5
        assert result["windows"][-1][0] == band
        assert abs(result["windows"][-1][1] - [count for code, count in result["windows"][:4] if code == band][-1]) <= 1
        assert not result["cal_fail"]
        assert result["settled_vctrl_v"] == pytest.approx(rnm.settled_vctrl(params, band, target), abs=1e-9)
        assert result["fref_hz"] == fref


def test_search_sets_cal_fail_where_no_band_reaches(tmp_path):
    path = slow_top_band(tmp_path)
    (result,) = rnm.search(path, [153.75e6], [0.0], tmp_path / "run")
    assert result["cal_fail"] and result["band"] == 0
    assert result["count"] < 512 - 4


def test_lock_time_from_reset(tmp_path):
    params = rnm.load(CIRCUIT)
    result = rnm.lock_time(CIRCUIT, 150e6, tmp_path)
    (search,) = rnm.search(CIRCUIT, [150e6], [0.0], tmp_path / "search")
    assert not result["cal_fail"] and result["band"] == search["band"]
    # start, four windows and the verifying one with their settling and the 64 unflagged cycles are the least it
    # can take
    assert (128 + 5 * (16 + 256) + 64) / 150e6 < result["lock_time_s"] < 15e-6
    # acquire_s starts on the falling edge after pump_en rises, half a cycle into ACQUIRE
    assert result["acquire_s"] > 63.5 / 150e6 - 1e-12
    assert result["final_vctrl_v"] == pytest.approx(search["settled_vctrl_v"], abs=0.03)
    assert params["vco_vmin_v"] < result["final_vctrl_v"] < params["vco_vmax_v"]


def test_lock_time_reports_cal_fail(tmp_path):
    result = rnm.lock_time(slow_top_band(tmp_path), 153.75e6, tmp_path / "run")
    assert result["cal_fail"] and math.isnan(result["lock_time_s"]) and math.isnan(result["final_vctrl_v"])


def test_missing_controller_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rnm, "RTL", tmp_path / "rtl")
    with pytest.raises(MeasurementError, match="no controller sources"):
        rnm.lock_time(CIRCUIT, 150e6, tmp_path)
