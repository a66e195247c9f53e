# ----------------------------------------------------------------------------
# test_fingers.py  Merging identical parallel fingers
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from selvedge import runs
from selvedge.spice import merge_fingers, simulate
from selvedge.waves import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/fingers"


def instances(text):
    """{name: line} of the instances of a netlist, by upper-case name and subcircuit."""
    found, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0][0] in "xX":
            found[cell, words[0].upper()] = line
    return found


# ----------------------------------------------------------------------------
# Known netlist
# ----------------------------------------------------------------------------
def test_identical_fingers_merge_and_others_stay():
    text, before, after = merge_fingers((CASES / "cells.spice").read_text())
    assert (before, after) == (10, 6)
    found = instances(text)
    assert set(found) == {("pair", name) for name in ("X0", "X2", "X3", "X4", "X6", "X9", "X10", "X11")} | {("other", "X0")}
    assert found["pair", "X0"].endswith(" m=4")
    assert found["pair", "X6"].endswith(" m=3")
    for name in ("X2", "X3", "X4"):
        assert "m=" not in found["pair", name]
    assert "m=" not in found["other", "X0"]


def test_unmerged_lines_keep_their_text():
    original = (CASES / "cells.spice").read_text()
    text, _, _ = merge_fingers(original)
    for line in ("X2 b g a vss sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0",
                 "X9 a b vss rppd w=1u l=2u b=0", "X10 a b inv", "X11 a b inv", ".ends pair"):
        assert line in text.splitlines()
    assert not re.search(r"(?m)^\+", text)


def test_merged_line_keeps_the_first_fingers_parameters():
    text, _, _ = merge_fingers((CASES / "cells.spice").read_text())
    line = instances(text)["pair", "X0"]
    assert line.split()[:6] == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    assert "ad=1.02p" in line and "as=0.57p" in line and "$" not in line


def test_swapped_fingers_merge_in_either_order():
    text = ("X1 b g a 0 sg13_lv_nmos ad=0.57p as=1.02p w=3u l=0.13u\n"
            "X0 a g b 0 sg13_lv_nmos ad=1.02p as=0.57p w=3u l=0.13u\n")
    merged, before, after = merge_fingers(text)
    assert (before, after) == (2, 1)
    assert merged.split()[0] == "X1" and merged.split()[-1] == "m=2"


# ----------------------------------------------------------------------------
# Garbled netlists
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    ("X0 a g b sg13_lv_nmos w=1u l=0.13u\n", "3 nodes"),
    ("X0 a g b vss sg13_lv_nmos w=1u l\n", "no NAME=VALUE"),
    ("X0 a g b vss sg13_lv_nmos w={2*wf l=0.13u\n", "never closed"),
    ("X0 a g b vss sg13_lv_nmos w=1u w=2u\n", "twice"),
    ("+ w=1u l=0.13u\n", "continuation"),
])
def test_garbled_line_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        merge_fingers(text)


# ----------------------------------------------------------------------------
# Mismatch from the header
# ----------------------------------------------------------------------------
def test_header_decides_the_merge():
    assert runs.draws_mismatch(CASES / "header_mismatch.spice")
    assert not runs.draws_mismatch(CASES / "header_plain.spice")


@pytest.mark.parametrize("name", ["header_unknown.spice", "no_such_header.spice"])
def test_header_that_cannot_be_judged_fails(name):
    with pytest.raises(MeasurementError):
        runs.draws_mismatch(CASES / name)


@pytest.mark.parametrize("header, merged", [("header_plain.spice", True), ("header_mismatch.spice", False)])
def test_signoff_setup_merges_only_without_mismatch(tmp_path, monkeypatch, header, merged):
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": CASES / header,
                        "SIGNOFF_NETLIST": CASES / "cells.spice", "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.14",
                        "SIGNOFF_TEMP": "105"}.items():
        monkeypatch.setenv(name, str(value))
    setup = runs.signoff_setup()
    if merged:
        assert setup.netlist == tmp_path / "cells_merged.spice"
        assert " m=4" in setup.netlist.read_text()
    else:
        assert setup.netlist == (CASES / "cells.spice").resolve()
        assert not (tmp_path / "cells_merged.spice").exists()


# ----------------------------------------------------------------------------
# ngspice: fingers against the merged instance
# ----------------------------------------------------------------------------
CELL = """.subckt fingers d g s vdd
X0 d g s 0 sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X1 s g d 0 sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X2 d g vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X3 vdd g d vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 d g vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
.ends fingers
"""


def supply_currents(folder, name, cell):
    (folder / f"{name}_cell.spice").write_text(cell)
    deck = (f"fingers against one instance\n.include {folder / 'header.spice'}\n.include {folder / name}_cell.spice\n"
            "vdd vdd 0 {vdd}\nvg g 0 0.6\nvs s 0 0.05\nrd vdd d 2k\nx1 d g s vdd fingers\n"
            ".control\nop\nprint i(vdd) i(vs) > " + f"{name}.txt\n" + ".endc\n.end\n")
    simulate(folder, name, deck)
    text = (folder / f"{name}.txt").read_text()
    return [float(value) for value in re.findall(r"=\s*(\S+)", text)]


def test_merged_fingers_draw_the_same_currents(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text(runs.spiceinit())
    (tmp_path / "header.spice").write_text(runs.header(runs.setting("tt")))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    merged, before, after = merge_fingers(CELL)
    assert (before, after) == (5, 2)
    fingers, one = supply_currents(tmp_path, "fingers", CELL), supply_currents(tmp_path, "merged", merged)
    assert len(fingers) == 2 and all(abs(value) > 1e-6 for value in fingers)
    assert one == pytest.approx(fingers, rel=1e-6)
