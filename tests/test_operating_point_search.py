# ----------------------------------------------------------------------------
# test_operating_point_search.py  Known answers for the band and vctrl search
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

from selvedge import operating_point as op
from selvedge.waves import MeasurementError

VDD = 1.2
FREF = 150e6
TARGET = 32 * FREF


def bank(top=5.2e9, step=40e6):
    """Divided frequency of each code of an evenly spaced bank, code 0 fastest."""
    return lambda code: (top - step * code) / 32


# ----------------------------------------------------------------------------
# Band choice
# ----------------------------------------------------------------------------
def test_search_counts_the_controller_trials():
    band, counted = op.search_band(bank(), FREF)
    assert band == 10
    assert sorted(counted) == [8, 9, 10, 12]


@pytest.mark.parametrize("target_ghz, band", [(4.83, 9), (4.81, 10), (4.79, 10), (4.77, 11)])
def test_search_takes_the_nearer_of_kept_and_rejected(target_ghz, band):
    assert op.search_band(bank(), target_ghz * 1e9 / 32)[0] == band


def test_search_does_not_assume_the_middle_code():
    # A bank shifted so that the target sits near code 2.
    band, _ = op.search_band(bank(top=4.88e9), FREF)
    assert band == 2


def test_search_counts_code_zero_when_every_bit_is_rejected():
    band, counted = op.search_band(bank(top=4.6e9), FREF)
    assert band == 0
    assert 0 in counted and len(counted) == 5


def test_search_ends_on_the_slowest_code_when_every_bit_is_kept():
    band, counted = op.search_band(bank(top=6.0e9), FREF)
    assert band == 15
    assert len(counted) == 4


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------
def test_interpolation_meets_the_target():
    vctrl, slope = op.interpolate(0.60, 149e6, 0.75, 151e6, FREF)
    assert vctrl == pytest.approx(0.675, abs=1e-9)
    assert slope == pytest.approx(2e6 / 0.15)


def test_interpolation_in_either_order_and_beyond_the_levels():
    assert op.interpolate(0.75, 151e6, 0.60, 149e6, FREF)[0] == pytest.approx(0.675, abs=1e-9)
    assert op.interpolate(0.60, 148e6, 0.75, 149e6, FREF)[0] == pytest.approx(0.90, abs=1e-9)


@pytest.mark.parametrize("levels", [
    (0.60, 151e6, 0.75, 149e6),          # falling with vctrl
    (0.60, 150e6, 0.75, 150.1e6),        # 21 MHz/V at the VCO
    (0.60, 149e6, 0.62, 151e6),          # levels 20 mV apart
    (0.60, 149e6, 0.75, float("nan")),   # not a number
])
def test_no_usable_slope_fails(levels):
    with pytest.raises(MeasurementError):
        op.interpolate(*levels, FREF)


def test_control_window():
    assert op.inside_window(0.30, VDD) and op.inside_window(0.90, VDD)
    assert not op.inside_window(0.29, VDD) and not op.inside_window(0.91, VDD)
    assert not op.inside_window(0.85, 1.14)


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def tank(time, vco_hz):
    phase = 2 * np.pi * vco_hz * time
    return VDD / 2 + 0.5 * np.sin(phase), VDD / 2 - 0.5 * np.sin(phase)


def divided(time, vco_hz, ratio=32, first=0.5e-9):
    """div_out high for half of each ratio VCO cycles after a start-up edge at first."""
    phase = ((time - first) * vco_hz / ratio) % 1
    return np.where((time > first) & (phase < 0.5), VDD, 0.0)


def write_loop(path, vco_hz, vctrl, ratio=32, stop=20e-9):
    time = np.linspace(0, stop, int(round(stop / 2e-12)) + 1)
    positive, negative = tank(time, vco_hz)
    ripple = vctrl + 0.03 * np.sin(4 * np.pi * vco_hz * time)
    columns = [time, positive, negative, ripple, divided(time, vco_hz, ratio)]
    names = ["time", *op.LOOP_PROBES]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def test_oscillation_frequency():
    time = np.linspace(0, 12e-9, 6001)
    frequency, _, _ = op.oscillation(time, *tank(time, 4.81e9), 4e-9, 12e-9)
    assert frequency == pytest.approx(4.81e9, rel=2e-5)


def test_too_few_cycles_fail():
    time = np.linspace(0, 12e-9, 6001)
    with pytest.raises(MeasurementError):
        op.oscillation(time, *tank(time, 0.8e9), 4e-9, 12e-9)


def test_loop_level_reads_mean_vctrl_and_divided_frequency(tmp_path):
    write_loop(tmp_path / "loop.txt", 4.8e9, 0.62)
    vctrl, frequency = op.loop_level(tmp_path / "loop.txt", VDD, *op.LEVEL_RUN)
    assert vctrl == pytest.approx(0.62, abs=1e-3)
    assert frequency == pytest.approx(150e6, rel=2e-5)


@pytest.mark.parametrize("ratio", [16, 31, 64])
def test_loop_level_with_a_wrong_division_fails(tmp_path, ratio):
    write_loop(tmp_path / "loop.txt", 4.8e9, 0.62, ratio=ratio, stop=30e-9)
    with pytest.raises(MeasurementError):
        op.loop_level(tmp_path / "loop.txt", VDD, *op.LEVEL_RUN)


def test_loop_level_with_a_cut_record_fails(tmp_path):
    write_loop(tmp_path / "loop.txt", 4.8e9, 0.62, stop=12e-9)
    with pytest.raises(MeasurementError):
        op.loop_level(tmp_path / "loop.txt", VDD, *op.LEVEL_RUN)


# ----------------------------------------------------------------------------
# Whole search through a stand-in for ngspice
# ----------------------------------------------------------------------------
class Loop:
    """Writes the waveforms that a deck would give, from a linear model of each band.

    The loop runs wire_hz below the VCO testbench, and held by hold it sits sag below vdd/2.
    """

    def __init__(self, top=5.2e9, step=40e6, kvco=200e6, wire_hz=12e6, sag=0.005):
        self.top, self.step, self.kvco, self.wire_hz, self.sag = top, step, kvco, wire_hz, sag
        self.decks = []

    def vco(self, band, vctrl):
        return self.top - self.step * band + self.kvco * (vctrl - VDD / 2)

    def __call__(self, folder, name, text):
        self.decks.append(name)

        def param(key):
            value = re.findall(rf"^\.param\s+{key}\s*=\s*(\S+)", text, re.M)[-1]
            return VDD / 2 if value == "{vdd/2}" else float(value)

        waves = re.search(r"^wrdata\s+(\S+)", text, re.M).group(1)
        band = int(param("band"))
        if "xpll" in text:
            vctrl = VDD / 2 - self.sag if param("hold") else param("vstart")
            write_loop(folder / waves, self.vco(band, vctrl) - self.wire_hz, vctrl)
        else:
            time = np.linspace(0, op.BAND_RUN[1], int(round(op.BAND_RUN[1] / 2e-12)) + 1)
            positive, negative = tank(time, self.vco(band, param("vctrl")))
            np.savetxt(folder / waves, np.column_stack([time, positive, negative]),
                       header="time " + " ".join(op.VCO_PROBES), comments="")


def test_whole_search_takes_vctrl_from_the_loop(tmp_path):
    loop = Loop(top=5.23e9)
    point = op.find_operating_point(tmp_path, "header.spice", "cells.spice", VDD, FREF, loop)
    assert point.band == 11
    expected = VDD / 2 + (TARGET + loop.wire_hz - loop.vco(11, VDD / 2)) / loop.kvco
    assert point.vctrl_v == pytest.approx(expected, abs=1e-3)
    assert point.slope_hz_per_v * 32 == pytest.approx(loop.kvco, rel=0.01)
    assert point.levels[0][0] == pytest.approx(VDD / 2 - loop.sag, abs=1e-3)
    assert point.levels[1][0] == pytest.approx(VDD / 2 + op.LEVEL_STEP, abs=1e-3)
    assert point.slope_from == "loop"
    assert sorted(point.search) == [8, 10, 11, 12]
    assert [name for name in loop.decks if "loop" in name] == ["op_loop11_hold", "op_loop11_preset"]


def test_whole_search_steps_the_preset_toward_the_target(tmp_path):
    # Here the loop at vdd/2 runs 2 MHz above the target, so the preset goes below.
    loop = Loop(top=5.215e9)
    point = op.find_operating_point(tmp_path, "header.spice", "cells.spice", VDD, FREF, loop)
    assert point.band == 10
    assert point.levels[0][0] == pytest.approx(VDD / 2 - op.LEVEL_STEP, abs=1e-3)
    assert point.levels[1][0] == pytest.approx(VDD / 2 - loop.sag, abs=1e-3)
    assert point.vctrl_v == pytest.approx(0.585, abs=1e-3)


def test_testbench_slope_runs_the_loop_once(tmp_path):
    # The testbench's slope is the loop's here, so the held run and that slope
    # give the loop's answer, and the preset run is a VCO testbench run.
    loop = Loop(top=5.23e9)
    point = op.find_operating_point(tmp_path, "header.spice", "cells.spice", VDD, FREF, loop, slope_from="testbench")
    assert point.band == 11
    expected = VDD / 2 + (TARGET + loop.wire_hz - loop.vco(11, VDD / 2)) / loop.kvco
    assert point.vctrl_v == pytest.approx(expected, abs=1e-3)
    assert point.slope_from == "testbench"
    assert point.slope_hz_per_v * 32 == pytest.approx(loop.kvco, rel=0.01)
    assert len(point.levels) == 1 and point.levels[0][0] == pytest.approx(VDD / 2 - loop.sag, abs=1e-3)
    assert [name for name in loop.decks if "loop" in name] == ["op_loop11_hold"]
    assert f"op_band11_{VDD / 2 + op.LEVEL_STEP:.3f}" in loop.decks


def test_testbench_slope_is_taken_where_the_preset_would_be(tmp_path):
    # A bank whose slope doubles above vdd/2: the secant from vdd/2 to 0.75 V
    # is the mean of the two, and the answer follows it, not the loop's own.
    class Bent(Loop):
        def vco(self, band, vctrl):
            bend = max(0.0, vctrl - VDD / 2)
            return super().vco(band, vctrl) + self.kvco * bend

    loop = Bent(top=5.23e9, sag=0.0)
    point = op.find_operating_point(tmp_path, "header.spice", "cells.spice", VDD, FREF, loop, slope_from="testbench")
    secant = (loop.vco(11, VDD / 2 + op.LEVEL_STEP) - loop.vco(11, VDD / 2)) / op.LEVEL_STEP
    expected = VDD / 2 + (TARGET + loop.wire_hz - loop.vco(11, VDD / 2)) / secant
    assert point.vctrl_v == pytest.approx(expected, abs=1e-3)


def test_an_unknown_slope_source_is_refused(tmp_path):
    with pytest.raises(ValueError):
        op.find_operating_point(tmp_path, "header.spice", "cells.spice", VDD, FREF, Loop(), slope_from="model")


def test_whole_search_tries_the_neighbour_band(tmp_path):
    # The loop runs 80 MHz below the testbench, so the chosen band needs 0.6 V
    # more and the next faster band puts vctrl back inside the window.
    loop = Loop(top=5.2e9, step=60e6, wire_hz=80e6)
    point = op.find_operating_point(tmp_path, "header.spice", "cells.spice", VDD, FREF, loop)
    assert point.band == 6
    assert op.inside_window(point.vctrl_v, VDD)
    assert "op_loop7_hold" in loop.decks


def test_no_band_inside_the_window_fails(tmp_path):
    loop = Loop(top=5.3e9, step=200e6, kvco=150e6)
    with pytest.raises(MeasurementError, match="no band"):
        op.find_operating_point(tmp_path, "header.spice", "cells.spice", VDD, FREF, loop)


def test_flat_tuning_fails(tmp_path):
    with pytest.raises(MeasurementError, match="slope"):
        op.find_operating_point(tmp_path, "header.spice", "cells.spice", VDD, FREF, Loop(kvco=10e6))


def test_a_failed_simulation_fails(tmp_path):
    def broken(folder, name, text):
        raise MeasurementError(f"ngspice failed in {name}")

    with pytest.raises(MeasurementError):
        op.find_operating_point(tmp_path, "header.spice", "cells.spice", VDD, FREF, broken)
