# ----------------------------------------------------------------------------
# test_phases_measure.py  Known answers for the quadrature and duty figures
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from selvedge import phases
from selvedge.phases import PHASES, deck, measure, range_figures, read_netlist
from selvedge.runs import STDCELLS
from selvedge.waves import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/phases"
TEMPLATE = ROOT / "benches/phases/phases.sp"

VDD = 1.2
THRESHOLD = VDD / 2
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
def read(skew_deg=(0, 0, 0, 0), duty=(0.5, 0.5, 0.5, 0.5), threshold=THRESHOLD):
    time, waves = clocks(skew_deg, duty)
    return measure(time, waves, threshold, START, CYCLES)


def rows(values):
    return np.tile(np.asarray(values, dtype=float), (CYCLES, 1))


def test_ideal_phases_read_zero():
    result = read()
    for name in ("rise", "fall", "window", "error"):
        assert getattr(result, f"quadrature_{name}_deg") == pytest.approx(0, abs=1e-6)
    assert result.complement_miss_deg == pytest.approx(0, abs=1e-6)
    assert result.complement_miss_mean_deg == pytest.approx(0, abs=1e-6)
    assert result.windows_deg == pytest.approx(rows([90] * 4), abs=1e-6)
    assert result.frequency_hz == pytest.approx(2.4e9, rel=1e-6)
    for table in (result.steps_deg, result.fall_steps_deg, result.windows_deg, result.misses_deg):
        assert table.shape == (CYCLES, 4)


def test_known_skew_read_back():
    # clk_90 late by 2 degrees moves both its edges: window 90_0 closes 2 degrees
    # sooner after it opens, window 180_90 stays open 2 degrees longer.
    result = read(skew_deg=(0, 2.0, 0, 0))
    assert result.steps_deg == pytest.approx(rows([92, 88, 90, 90]), abs=0.01)
    assert result.fall_steps_deg == pytest.approx(rows([92, 88, 90, 90]), abs=0.01)
    assert result.windows_deg == pytest.approx(rows([90, 88, 92, 90]), abs=0.01)
    assert result.misses_deg == pytest.approx(rows([0, 2, 0, -2]), abs=0.01)
    for name in ("rise", "fall", "window", "error"):
        assert getattr(result, f"quadrature_{name}_deg") == pytest.approx(2.0, abs=0.01)
    assert result.complement_miss_deg == pytest.approx(2.0, abs=0.01)
    assert result.complement_miss_mean_deg == pytest.approx(0, abs=0.01)


def test_skew_of_the_last_step_is_seen():
    # clk_270 early by 1.5 degrees stretches the step back to the next clk_0
    # and shortens the window that the next clk_0 opens.
    result = read(skew_deg=(0, 0, 0, -1.5))
    assert result.steps_deg == pytest.approx(rows([90, 90, 88.5, 91.5]), abs=0.01)
    assert result.fall_steps_deg == pytest.approx(rows([90, 90, 88.5, 91.5]), abs=0.01)
    assert result.windows_deg == pytest.approx(rows([88.5, 90, 90, 91.5]), abs=0.01)
    assert result.misses_deg == pytest.approx(rows([0, 1.5, 0, -1.5]), abs=0.01)
    assert result.quadrature_error_deg == pytest.approx(1.5, abs=0.01)


def test_duty_error_with_perfect_rising_steps_fails():
    # clk_90 high for 184 degrees (51.1 %, inside the duty row) with every rise
    # in place: its fall is 4 degrees late, so the falling steps read 94 and 86,
    # window 180_90 reads 94 and clk_270 rises 4 degrees before clk_90 falls.
    result = read(duty=(0.5, 0.5 + 4 / 360, 0.5, 0.5))
    assert result.quadrature_rise_deg == pytest.approx(0, abs=1e-6)
    assert result.fall_steps_deg == pytest.approx(rows([94, 86, 90, 90]), abs=0.01)
    assert result.windows_deg == pytest.approx(rows([90, 90, 94, 90]), abs=0.01)
    assert result.quadrature_fall_deg == pytest.approx(4.0, abs=0.01)
    assert result.quadrature_window_deg == pytest.approx(4.0, abs=0.01)
    assert result.quadrature_error_deg == pytest.approx(4.0, abs=0.01)
    assert result.quadrature_error_deg > 3
    assert result.misses_deg == pytest.approx(rows([0, 0, 0, -4]), abs=0.01)
    assert result.complement_miss_deg == pytest.approx(4.0, abs=0.01)
    assert result.complement_miss_mean_deg == pytest.approx(-1.0, abs=0.01)


def test_late_complement_fall_gives_a_signed_miss():
    # clk_180 falls 2.5 degrees late: clk_0 rises before it, and every window
    # but none of the rising steps shows it.
    result = read(duty=(0.5, 0.5, 0.5 + 2.5 / 360, 0.5))
    assert result.misses_deg[:, 0] == pytest.approx(np.full(CYCLES, -2.5), abs=0.01)
    assert result.misses_deg[:, 1:] == pytest.approx(np.zeros((CYCLES, 3)), abs=0.01)
    assert result.complement_miss_mean_deg == pytest.approx(-2.5 / 4, abs=0.01)
    assert result.windows_deg == pytest.approx(rows([90, 90, 90, 92.5]), abs=0.01)


def test_windows_sum_to_360_less_the_misses():
    result = read(skew_deg=(0, 1.2, -0.7, 0.4), duty=(0.49, 0.505, 0.5, 0.512))
    assert np.sum(result.windows_deg, axis=1) == pytest.approx(360 - np.sum(result.misses_deg, axis=1), abs=0.01)


def test_windows_are_read_at_the_threshold():
    # With equal 30 ps edges each pulse is high for 2.5 ps longer at 0.55 V than
    # at mid-swing, which widens every window and every miss by that time.
    result = read(threshold=0.55)
    widened = 2.5e-12 / PERIOD * 360
    assert result.quadrature_rise_deg == pytest.approx(0, abs=1e-6)
    assert result.windows_deg == pytest.approx(rows([90 + widened] * 4), abs=0.01)
    assert result.misses_deg == pytest.approx(rows([-widened] * 4), abs=0.01)
    assert result.quadrature_window_deg == pytest.approx(widened, abs=0.01)


def test_known_duty_read_back():
    result = read(duty=(0.47, 0.5, 0.525, 0.5))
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
    result = measure(time, waves, THRESHOLD, START, CYCLES)
    for name in ("rise", "fall", "window", "error"):
        assert getattr(result, f"quadrature_{name}_deg") == pytest.approx(180, abs=1)


def test_swapped_adjacent_phases_read_far_off():
    # clk_0 and clk_90 exchanged: the cycle starts at the old clk_90, and its
    # steps read 270, -180, 90 and 180 degrees on either edge.
    time, waves = clocks()
    waves["clk_0"], waves["clk_90"] = waves["clk_90"], waves["clk_0"]
    result = measure(time, waves, THRESHOLD, START, CYCLES)
    assert result.steps_deg == pytest.approx(rows([270, -180, 90, 180]), abs=0.01)
    assert result.fall_steps_deg == pytest.approx(rows([270, -180, 90, 180]), abs=0.01)
    assert result.windows_deg == pytest.approx(rows([0, -90, 360, 90]), abs=0.01)
    assert result.quadrature_error_deg == pytest.approx(270, abs=0.01)


# ----------------------------------------------------------------------------
# Figures of the two ends
# ----------------------------------------------------------------------------
def test_range_takes_the_worse_end_in_either_order():
    # One end has the worse rising steps and duty_min, the other the worse
    # falling steps, windows, miss and duty_max.
    skewed = read(skew_deg=(0, 2.0, 0, 0), duty=(0.5, 0.5, 0.5, 0.5 - 1 / 360))
    stretched = read(duty=(0.5, 0.5 + 4 / 360, 0.5, 0.5))
    assert skewed.quadrature_rise_deg == pytest.approx(2.0, abs=0.01)
    assert skewed.quadrature_fall_deg == pytest.approx(2.0, abs=0.01)
    assert skewed.complement_miss_deg == pytest.approx(3.0, abs=0.01)
    for bottom, top in ((skewed, stretched), (stretched, skewed)):
        figures = range_figures({"bottom": bottom, "top": top})
        assert figures["quadrature_error_bottom_deg"] == bottom.quadrature_error_deg
        assert figures["quadrature_window_top_deg"] == top.quadrature_window_deg
        assert figures["complement_miss_mean_top_deg"] == top.complement_miss_mean_deg
        assert figures["quadrature_rise_deg"] == pytest.approx(2.0, abs=0.01)
        assert figures["quadrature_fall_deg"] == pytest.approx(4.0, abs=0.01)
        assert figures["quadrature_window_deg"] == pytest.approx(4.0, abs=0.01)
        assert figures["quadrature_error_deg"] == pytest.approx(4.0, abs=0.01)
        assert figures["complement_miss_deg"] == pytest.approx(4.0, abs=0.01)
        assert figures["duty_min_pct"] == pytest.approx(50 - 100 / 360, abs=0.001)
        assert figures["duty_max_pct"] == pytest.approx(50 + 400 / 360, abs=0.001)


def test_range_keeps_the_sign_of_the_larger_mean_miss():
    early = read(duty=(0.5, 0.5, 0.5 - 8 / 360, 0.5))
    late = read(duty=(0.5, 0.5 + 4 / 360, 0.5, 0.5))
    assert early.complement_miss_mean_deg == pytest.approx(2.0, abs=0.01)
    assert late.complement_miss_mean_deg == pytest.approx(-1.0, abs=0.01)
    for bottom, top in ((early, late), (late, early)):
        figures = range_figures({"bottom": bottom, "top": top})
        assert figures["complement_miss_mean_deg"] == pytest.approx(2.0, abs=0.01)
    small = read(duty=(0.5, 0.5, 0.5 - 2 / 360, 0.5))
    for bottom, top in ((small, late), (late, small)):
        figures = range_figures({"bottom": bottom, "top": top})
        assert figures["complement_miss_mean_deg"] == pytest.approx(-1.0, abs=0.01)


def test_range_needs_both_ends():
    with pytest.raises(MeasurementError, match="need the ends"):
        range_figures({"bottom": read()})
    with pytest.raises(MeasurementError, match="need the ends"):
        range_figures({"bottom": read(), "middle": read()})


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def test_missing_phase_fails():
    time, waves = clocks()
    del waves["clk_90"]
    with pytest.raises(MeasurementError, match="no waveform for clk_90"):
        measure(time, waves, THRESHOLD, START, CYCLES)


def test_not_a_number_fails():
    time, waves = clocks()
    waves["clk_180"][len(time) // 2] = np.nan
    with pytest.raises(MeasurementError, match="clk_180 is not one finite sample"):
        measure(time, waves, THRESHOLD, START, CYCLES)


def test_phase_that_never_falls_fails():
    time, waves = clocks()
    waves["clk_270"] = VDD * np.clip((time - START) / EDGE, 0, 1)
    with pytest.raises(MeasurementError, match="clk_270 never crosses"):
        measure(time, waves, THRESHOLD, START, CYCLES)


def test_record_ending_before_the_last_fall_fails():
    # Cut 60 degrees after the rise that closes the last cycle: clk_270's last
    # pulse and the closing clk_0 pulse have not fallen yet.
    time, waves = clocks()
    closing = measure(time, waves, THRESHOLD, START, CYCLES).anchors_s[-1]
    kept = time <= closing + PERIOD / 6
    with pytest.raises(MeasurementError, match="does not fall after its rise"):
        measure(time[kept], {name: wave[kept] for name, wave in waves.items()}, THRESHOLD, START, CYCLES)


def test_record_starting_after_a_complement_fall_fails():
    # clk_180 falls 5 degrees before the first counted clk_0 rise, and the
    # record starts between the two, so clk_0's first rise has no partner.
    time, waves = clocks(duty=(0.5, 0.5, 0.5 - 5 / 360, 0.5))
    first = measure(time, waves, THRESHOLD, START, CYCLES).anchors_s[0]
    kept = time >= first - 2 / 360 * PERIOD
    with pytest.raises(MeasurementError, match="clk_180 has no fall within half a period of clk_0's rise"):
        measure(time[kept], {name: wave[kept] for name, wave in waves.items()}, THRESHOLD, START, CYCLES)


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
