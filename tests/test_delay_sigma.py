# ----------------------------------------------------------------------------
# test_delay_sigma.py  Device groups and sigma arithmetic of the delay table
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import delay_sigma  # noqa: E402
from delay_sigma import (GROUPS, RUNS, Run, check_runs, edge_offsets, matched_file, mismatch_header,  # noqa: E402
                         read_cells, spread_sigma, worst)
from selvedge.phases import PHASES  # noqa: E402
from selvedge.waves import MeasurementError  # noqa: E402

CASES = ROOT / "tests/cases/delay_sigma"


def read(name):
    return (CASES / name).read_text()


def statements_of(text):
    return [line for is_statement, line in delay_sigma.statements(text) if is_statement]


# ----------------------------------------------------------------------------
# Classification
# ----------------------------------------------------------------------------
def test_every_group_is_found():
    cells = read_cells(read("phase_gen.spice"))
    groups = {device.name: device.group for device in cells.devices}
    assert set(groups.values()) == set(GROUPS)
    assert len(groups) == 23
    assert groups["X0"] == "divider" and groups["X5"] == "cml_buffer" and groups["X8"] == "coupling"
    assert groups["X9"] == "stage1_nmos" and groups["X10"] == "stage1_pmos"
    assert groups["X11"] == "stage2_nmos" and groups["X12"] == "stage2_pmos"
    assert groups["X13"] == "driver_nmos" and groups["X14"] == "driver_pmos"
    assert groups["X15"] == "cross2_nmos" and groups["X16"] == "cross2_pmos"
    assert groups["X17"] == "cross3_nmos" and groups["X18"] == "cross3_pmos"
    assert {groups[name] for name in ("X19", "X20", "X21", "X22")} == {"taps"}
    check_runs(cells.devices, RUNS)


def test_continuation_lines_are_one_device():
    cells = read_cells(read("phase_gen.spice"))
    driver = next(device for device in cells.devices if device.name == "X13")
    assert driver.nets == ("clk_180", "xpathi_b2", "vss", "vss")
    assert driver.model == "sg13_lv_nmos"
    line = next(line for line in statements_of(cells.text(set())) if line.startswith("X13 "))
    assert line.endswith("l=0.13u pre_layout=0 mm_ok=0")


def test_an_unclassified_device_stops_with_its_line():
    with pytest.raises(ValueError, match="X23 vdd xpathi_a1 xpathi_zz"):
        read_cells(read("unclassified.spice"))


def test_a_device_two_rules_classify_stops(monkeypatch):
    monkeypatch.setattr(delay_sigma, "RULES", delay_sigma.RULES + (("extra", "sg13_lv_nmos", r".+", r"clk_\d+"),))
    with pytest.raises(ValueError, match="both classify"):
        read_cells(read("phase_gen.spice"))


def test_a_subcircuit_or_native_device_in_the_cell_stops():
    text = read("phase_gen.spice")
    for line in ("Xsub i_p i_n cml_div2", "M1 a b vss vss nmos w=1u l=1u"):
        with pytest.raises(ValueError, match=line.split()[0]):
            read_cells(text.replace("Cw0 ", f"{line}\nCw0 ", 1))


def test_an_unknown_cell_outside_stops():
    text = read("phase_gen.spice").replace("cparasitic", "mystery_cap")
    with pytest.raises(ValueError, match="mystery_cap"):
        read_cells(text)


def test_only_the_chosen_groups_draw_and_every_device_outside_is_matched():
    cells = read_cells(read("phase_gen.spice"))
    lines = statements_of(cells.text({"driver_pmos", "coupling"}))
    kit = [line for line in lines if line.startswith("X") and delay_sigma.instance(line)[1] in delay_sigma.MISMATCHED]
    assert {line.split()[0] for line in kit if "mm_ok=0" not in line} == {"X7", "X8", "X14"}
    assert len(kit) == 23 + 4
    bias = next(line for line in lines if line.startswith("XMp0"))
    assert bias.endswith("ng=4 mm_ok=0") and "mm_ok=1" not in bias
    every = statements_of(cells.text(set(GROUPS)))
    assert sum("mm_ok=0" in line for line in every) == 4


def test_deck_copies_keep_their_title_and_match_kit_devices():
    text = "x1 title line sg13_lv_nmos\nxm a a 0 0 sg13_lv_nmos w=1u l=1u $ mirror\nxc a 0 cparasitic c=1f\n"
    lines = matched_file(text, title=True).split("\n")
    assert lines[0] == "x1 title line sg13_lv_nmos"
    assert lines[1] == "xm a a 0 0 sg13_lv_nmos w=1u l=1u mm_ok=0"
    assert lines[2] == "xc a 0 cparasitic c=1f"


# ----------------------------------------------------------------------------
# Run table
# ----------------------------------------------------------------------------
def test_run_keys_are_unique_and_the_parts_cover_each_kind_once():
    assert len({run.key for run in RUNS}) == len(RUNS)
    cells = read_cells(read("phase_gen.spice"))
    overlapping = RUNS + (Run("driver_both", "driver NMOS", ("driver_nmos",), "both"),)
    with pytest.raises(ValueError, match="in 2 runs of its threshold"):
        check_runs(cells.devices, overlapping)
    short = tuple(run for run in RUNS if run.key != "stage2_pmos_length")
    with pytest.raises(ValueError, match="in 0 runs of its length"):
        check_runs(cells.devices, short)


def test_a_run_of_an_empty_group_or_a_passive_kind_stops():
    cells = read_cells(read("phase_gen.spice"))
    without = [device for device in cells.devices if device.group != "cross3_pmos"]
    with pytest.raises(ValueError, match="cross3_pmos"):
        check_runs(without, RUNS)
    passive = tuple(Run(run.key, run.label, run.groups, "threshold") if run.key == "coupling" else run for run in RUNS)
    with pytest.raises(ValueError, match="resistors or capacitors"):
        check_runs(cells.devices, passive)


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------
def test_mismatch_header_at_tt():
    lines = mismatch_header(read("header_tt.spice"), 17, "both").split("\n")
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in lines
    assert ".lib /kit/models/cornerMOShv.lib mos_tt_mismatch" in lines
    assert ".lib /kit/models/cornerRES.lib res_typ_mismatch" in lines
    assert ".lib /kit/models/cornerCAP.lib cap_typ_mismatch" in lines
    assert ".lib /kit/models/cornerHBT.lib hbt_typ_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_tt" in lines
    assert [line for line in lines if "seed" in line] == [".option seed=17"]
    assert ".param vdd=1.2" in lines and ".temp 27" in lines
    assert not any(line.startswith(".param sg13g2") for line in lines)


def test_mismatch_header_at_ss_zeroes_the_other_kind_after_the_sections():
    lines = mismatch_header(read("header_ss.spice"), 3, "threshold").split("\n")
    assert ".lib /kit/models/cornerRES.lib res_wcs_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_ss" in lines
    zeroed = [index for index, line in enumerate(lines) if line.startswith(".param sg13g2")]
    assert len(zeroed) == 1 and zeroed[0] > max(index for index, line in enumerate(lines) if line.startswith(".lib"))
    assert "sg13g2_lv_pmos_dl_mm=0" in lines[zeroed[0]] and "sg13g2_lv_nmos_dw_mm=0" in lines[zeroed[0]]
    assert "delvto" not in lines[zeroed[0]]
    length = mismatch_header(read("header_ss.spice"), 3, "length")
    assert "sg13g2_lv_nmos_delvto_mm=0" in length and "sg13g2_lv_pmos_factuo_mm=0" in length
    assert "dl_mm" not in length


def test_a_header_without_a_section_or_with_mismatch_already_stops():
    text = read("header_tt.spice")
    with pytest.raises(ValueError, match="MOSlv"):
        mismatch_header("\n".join(line for line in text.split("\n") if "MOSlv" not in line), 1, "both")
    with pytest.raises(ValueError, match="already"):
        mismatch_header(text.replace("mos_tt\n", "mos_tt_mismatch\n", 1), 1, "both")
    with pytest.raises(ValueError, match="does not know"):
        mismatch_header(text + ".lib /kit/models/cornerXYZ.lib xyz_tt\n", 1, "both")


# ----------------------------------------------------------------------------
# Sigma arithmetic
# ----------------------------------------------------------------------------
def duty(values, cycles=1):
    return {phase: np.full(cycles, value) for phase, value in zip(PHASES, values)}


def test_known_offsets_give_the_known_sigma_with_three_degrees_of_freedom():
    assert spread_sigma([[1, -1, 1, -1]]) == pytest.approx(math.sqrt(4 / 3), rel=1e-12)
    assert spread_sigma([[3, 0, 0, 0]]) == pytest.approx(1.5, rel=1e-12)
    assert spread_sigma([[1, -1, 1, -1], [0, 0, 0, 0]]) == pytest.approx(math.sqrt(4 / 6), rel=1e-12)
    assert spread_sigma([[5, 5, 5, 5], [-2, -2, -2, -2]]) == pytest.approx(0, abs=1e-12)
    assert spread_sigma([[2, -2, 2, -2]]) == pytest.approx(2 * spread_sigma([[1, -1, 1, -1]]), rel=1e-12)


def test_a_late_phase_reads_positive_and_its_fall_follows():
    rises, falls, duties = edge_offsets([[92, 88, 90, 90]], duty([50, 50, 50, 50]))
    assert rises == pytest.approx([0, 2, 0, 0], abs=1e-12)
    assert falls == pytest.approx([0, 2, 0, 0], abs=1e-12)
    assert duties == pytest.approx([50, 50, 50, 50])
    rises, _, _ = edge_offsets([[88, 92, 90, 90]], duty([50, 50, 50, 50]))
    assert rises == pytest.approx([0, -2, 0, 0], abs=1e-12)


def test_duty_moves_the_fall_alone():
    rises, falls, _ = edge_offsets([[90, 90, 90, 90]], duty([50, 50, 51, 49]))
    assert rises == pytest.approx([0, 0, 0, 0], abs=1e-12)
    assert falls == pytest.approx([0, 0, 3.6, -3.6], abs=1e-12)


def test_offsets_are_averaged_over_the_cycles():
    steps = [[91, 89, 90, 90], [93, 87, 90, 90]]
    rises, falls, duties = edge_offsets(steps, {phase: np.array([50.0, 52.0]) for phase in PHASES})
    assert rises == pytest.approx([0, 2, 0, 0], abs=1e-12)
    assert falls == pytest.approx([3.6, 5.6, 3.6, 3.6], abs=1e-12)
    assert duties == pytest.approx([51, 51, 51, 51])


def test_the_worst_is_taken_in_either_order():
    assert worst([0.5, 3.0]) == 3.0
    assert worst([3.0, 0.5]) == 3.0


@pytest.mark.parametrize("steps, duties", [
    ([[90, 90, 90, math.nan]], duty([50] * 4)),
    ([[90, 90, 180]], duty([50] * 4)),
    ([[90, 90, 90, 91]], duty([50] * 4)),
    ([[90, 90, 90, 90]], {phase: np.array([50.0]) for phase in PHASES[:3]}),
    ([[90, 90, 90, 90]], duty([50] * 4, cycles=2)),
])
def test_garbled_edges_fail(steps, duties):
    with pytest.raises(MeasurementError):
        edge_offsets(steps, duties)


@pytest.mark.parametrize("offsets", [[], [[1, 2, 3]], [[1, 2, 3, math.inf]]])
def test_garbled_offsets_fail(offsets):
    with pytest.raises(MeasurementError):
        spread_sigma(offsets)


def test_no_value_to_take_the_worst_of_fails():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([1.0, math.nan])
