# ----------------------------------------------------------------------------
# test_macro_ports.py  Macro top level against the analog netlist
# ----------------------------------------------------------------------------
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

MACRO_PORTS = [("vdd", "inout", 1), ("vss", "inout", 1), ("ref_in", "input", 1), ("ibias", "inout", 1),
               ("clk_0", "output", 1), ("clk_90", "output", 1), ("clk_180", "output", 1), ("clk_270", "output", 1),
               ("rst_n", "input", 1), ("reg_addr", "input", 4), ("reg_wdata", "input", 8), ("reg_we", "input", 1),
               ("reg_rdata", "output", 8), ("locked", "output", 1), ("lock_lost", "output", 1),
               ("cal_fail", "output", 1)]


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if match is None:
        raise ValueError(f"no .subckt {name} in {path}")
    return [word for word in match.group(1).split() if "=" not in word]


def module_ports(path, name):
    text = re.sub(r"//.*", "", Path(path).read_text())
    match = re.search(rf"\bmodule\s+{name}\s*\((.*?)\);", text, re.S)
    if match is None:
        raise ValueError(f"no module {name} in {path}")
    return [re.split(r"\s+", declaration.strip())[-1] for declaration in match.group(1).split(",")]


def test_black_box_follows_the_analog_netlist():
    assert module_ports(ROOT / "rtl/pll.sv", "pll") == subckt_ports(ROOT / "circuits/pll.sp", "pll")


def test_reader_sees_a_changed_port_list(tmp_path):
    netlist = tmp_path / "pll.sp"
    netlist.write_text((ROOT / "circuits/pll.sp").read_text().replace("pump_en hold", "hold pump_en", 1))
    assert module_ports(ROOT / "rtl/pll.sv", "pll") != subckt_ports(netlist, "pll")
    with pytest.raises(ValueError):
        subckt_ports(netlist, "nothing")


def test_macro_elaborates_with_its_ports(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys not found on PATH"
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = (f"read_slang {sources} --top selvedge_clock\nhierarchy -check -top selvedge_clock\n"
              f"write_json {tmp_path / 'macro.json'}\n")
    done = subprocess.run([yosys, "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    modules = json.loads((tmp_path / "macro.json").read_text())["modules"]
    ports = modules["selvedge_clock"]["ports"]
    assert [(name, port["direction"], len(port["bits"])) for name, port in ports.items()] == MACRO_PORTS
    assert "pll" in {cell["type"] for cell in modules["selvedge_clock"]["cells"].values()}
