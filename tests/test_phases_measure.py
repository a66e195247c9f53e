# ----------------------------------------------------------------------------
# test_phases_measure.py  Known answers for the quadrature and duty figures
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from selvedge import phases
from selvedge.phases import PHASES, deck, measure, read_netlist
from selvedge.runs import STDCELLS
from selvedge.waves import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/phases"
TEMPLATE = ROOT / "benches/phases/phases.sp"

VDD = 1.2
THRESHOLD = 0.55
PERIOD = 1 / 2.4e9
EDGE = 30e-12
START = 1e-9
CYCLES = 6
STEP = 0.25e-12


# ----------------------------------------------------------------------------
# Synthetic clocks
# ----------------------------------------------------------------------------
def clock(time, delay, duty=0.5, missing=(), fall=EDGE):
    """0 to VDD pulses with linear edges, one a period from delay.

    With equal edges (fall is EDGE) each pulse is high for duty of a period at VDD / 2.
    """
    value = np.zeros_like(time)
    for index in range(-1, int(time[-1] / PERIOD) + 2):
        if index in missing:
            continue
        rise = delay + index * PERIOD
        up = np.clip((time - rise) / EDGE, 0, 1)
        down = np.clip((time - rise - duty * PERIOD) / fall, 0, 1)
        value += VDD * (up - down)
    return value


def clocks(skew_deg=(0, 0, 0, 0), duty=(0.5, 0.5, 0.5, 0.5), missing=None, fall=EDGE):
    """The four phases, clk_N rising at N degrees plus its skew; missing maps a phase to pulses left out."""
    time = np.arange(0, START + (CYCLES + 2.5) * PERIOD, STEP)
    waves = {}
    for index, name in enumerate(PHASES):
        delay = (90 * index + skew_deg[index]) / 360 * PERIOD + 0.1 * PERIOD
        waves[name] = clock(time, delay, duty[index], (missing or {}).get(name, ()), fall)
    return time, waves


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_ideal_phases_read_zero():
    time, waves = clocks()
    result = measure(time, waves, THRESHOLD, START, CYCLES)
    assert result.quadrature_error_deg == pytest.approx(0, abs=1e-6)
    assert result.frequency_hz == pytest.approx(2.4e9, rel=1e-6)
    assert result.steps_deg.shape == (CYCLES, 4)


def test_known_skew_read_back():
    time, waves = clocks(skew_deg=(0, 2.0, 0, 0))
    result = measure(time, waves, THRESHOLD, START, CYCLES)
    assert result.quadrature_error_deg == pytest.approx(2.0, rel=0.01)
    assert result.steps_deg[:, 0] == pytest.approx(np.full(CYCLES, 92.0), rel=0.01)
    assert result.steps_deg[:, 1] == pytest.approx(np.full(CYCLES, 88.0), rel=0.01)


def test_skew_of_the_last_step_is_seen():
    # clk_270 early by 1.5 degrees stretches the step back to the next clk_0.
    time, waves = clocks(skew_deg=(0, 0, 0, -1.5))
    assert measure(time, waves, THRESHOLD, START, CYCLES).quadrature_error_deg == pytest.approx(1.5, rel=0.01)


def test_known_duty_read_back():
    time, waves = clocks(duty=(0.47, 0.5, 0.525, 0.5))
    result = measure(time, waves, VDD / 2, START, CYCLES)
    assert result.duty_min_pct == pytest.approx(47.0, rel=0.001)
    assert result.duty_max_pct == pytest.approx(52.5, rel=0.001)
    assert result.duty_pct["clk_90"] == pytest.approx(np.full(CYCLES, 50.0), rel=0.001)


def test_duty_is_read_at_the_threshold():
    # With 100 ps falls and 30 ps rises the high time depends on the level:
    # 40 % of the period plus 75 - 7.5 ps at 0.3 V, plus 25 - 22.5 ps at 0.9 V.
    time, waves = clocks(duty=(0.4, 0.4, 0.4, 0.4), fall=100e-12)
    low = measure(time, waves, 0.3, START, CYCLES)
    high = measure(time, waves, 0.9, START, CYCLES)
    assert low.duty_min_pct == pytest.approx(40 + 100 * 67.5e-12 / PERIOD, rel=0.001)
    assert high.duty_max_pct == pytest.approx(40 + 100 * 2.5e-12 / PERIOD, rel=0.001)


def test_swapped_i_and_q_reads_near_180():
    time, waves = clocks()
    waves["clk_90"], waves["clk_270"] = waves["clk_270"], waves["clk_90"]
    assert measure(time, waves, THRESHOLD, START, CYCLES).quadrature_error_deg == pytest.approx(180, abs=1)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def test_missing_edge_fails():
    time, waves = clocks(missing={"clk_180": [4]})
    with pytest.raises(MeasurementError, match="clk_180 has 0 rising edges"):
        measure(time, waves, THRESHOLD, START, CYCLES)


def test_missing_clk_0_edge_fails():
    time, waves = clocks(missing={"clk_0": [5]})
    with pytest.raises(MeasurementError, match="clk_0's periods differ"):
        measure(time, waves, THRESHOLD, START, CYCLES)


def test_flat_phase_fails():
    time, waves = clocks()
    waves["clk_270"] = np.full_like(time, 0.6 * VDD)
    with pytest.raises(MeasurementError, match="clk_270 never crosses"):
        measure(time, waves, THRESHOLD, START, CYCLES)


def test_short_record_fails():
    time, waves = clocks()
    with pytest.raises(MeasurementError, match="where 21 are needed"):
        measure(time, waves, THRESHOLD, START, 20)


def test_threshold_outside_the_swing_fails():
    time, waves = clocks()
    with pytest.raises(MeasurementError, match="never crosses"):
        measure(time, waves, VDD + 0.1, START, CYCLES)


# ----------------------------------------------------------------------------
# Deck writer
# ----------------------------------------------------------------------------
def included(text):
    return [line.split(None, 1)[1] for line in text.split("\n") if line.lower().startswith(".include")]


def write_deck(header, netlist):
    return deck(TEMPLATE, header, netlist, {"band": 15, "vctrl": 0.3}, "bottom.txt", ["v(clk_0)"], 11e-9, 2e-12)


def test_deck_adds_the_cells_a_flat_netlist_lacks(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    text = write_deck(header, CASES / "phase_gen_flat.sp")
    paths = included(text)
    for cell in ("bias_gen", "vco_bias", "vco", "tspc_div2"):
        assert str(ROOT / f"circuits/{cell}.sp") in paths
    assert str(ROOT / "circuits/phase_gen.sp") not in paths
    assert str(ROOT / "benches/serializer_load.sp") in paths
    assert str(STDCELLS) in paths
    assert "v(xphase.i_p)" not in text


def test_deck_adds_nothing_a_netlist_defines(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {STDCELLS}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".include {ROOT / 'circuits' / cell}.sp\n" for cell in phases.BENCH_CELLS))
    paths = included(write_deck(header, netlist))
    assert not [path for path in paths if "/circuits/" in path]
    assert paths == [str(header), str(netlist), str(ROOT / "benches/serializer_load.sp")]
    assert "v(xphase.i_p)" in write_deck(header, netlist)


def test_deck_takes_the_template_title_and_parameters_last(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {STDCELLS}\n")
    text = write_deck(header, CASES / "phase_gen_flat.sp")
    lines = text.rstrip().split("\n")
    assert lines[0] == TEMPLATE.read_text().split("\n")[0]
    assert lines[-1] == ".end"
    defaults = [index for index, line in enumerate(lines) if line.startswith(".param band ")]
    assert lines.index(".param band=15") > max(defaults)


def test_netlist_reader_follows_includes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {ROOT / 'circuits/phase_gen.sp'}\n")
    assert {"phase_gen", "cml_div2", "phase_path", "phase_tap"} <= set(read_netlist(netlist))


def test_labelled_flat_cell_gets_the_divider_kick(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {STDCELLS}\n")
    netlist = tmp_path / "cells.spice"
    flat = (CASES / "phase_gen_flat.sp").read_text()
    labelled = ("XM1 i_p vco_p a_3_7# vss\n+ sg13_lv_nmos w=6u l=0.13u ng=2\n"
                "XR9 i_n vdd vss rppd w=2u l=6u b=0")
    netlist.write_text(flat.replace("XM1 a_12_40# vco_p a_3_7# vss sg13_lv_nmos w=6u l=0.13u ng=2", labelled))
    assert "v(xphase.i_p)" in write_deck(header, netlist)
