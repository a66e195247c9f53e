# ----------------------------------------------------------------------------
# test_operating_point.py  Bias currents of the whole PLL at each corner
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Design values at each corner, from benches/op.sp on the schematic. Each
# window is +-20 % of its value, so a consumer that shares its bias line with
# another one (half its reference current or less) is caught. The VCO tail is
# the DC current of the idle core, in which the pairs, not the 46:1 mirror,
# limit it at ss.
DESIGN = {
    "tt": {"bias_cp_ua": 50.5, "bias_vco_ua": 50.9, "bias_div_ua": 50.6, "bias_buf_ua": 50.8,
           "pump_up_ua": 234, "pump_dn_ua": 254, "vco_tail_ma": 1.60, "div_tail_ua": 395, "buf_tail_ua": 1113},
    "ss": {"bias_cp_ua": 49.7, "bias_vco_ua": 50.2, "bias_div_ua": 49.9, "bias_buf_ua": 50.1,
           "pump_up_ua": 229, "pump_dn_ua": 250, "vco_tail_ma": 1.02, "div_tail_ua": 369, "buf_tail_ua": 1016},
    "ff": {"bias_cp_ua": 51.1, "bias_vco_ua": 51.4, "bias_div_ua": 51.2, "bias_buf_ua": 51.3,
           "pump_up_ua": 255, "pump_dn_ua": 258, "vco_tail_ma": 2.24, "div_tail_ua": 421, "buf_tail_ua": 1196},
}
TOLERANCE = 0.2
CASES = [(corner, name) for corner, values in DESIGN.items() for name in values]


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    found = {}
    for corner in DESIGN:
        folder = tmp_path_factory.mktemp(f"op-{corner}")
        done = subprocess.run([sys.executable, str(ROOT / "scripts/run_bench.py"), str(ROOT / "benches/op.sp"),
                               "--corner", corner, "--out", str(folder)], capture_output=True, text=True)
        printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
        found[corner] = {name: float(value) for name, value in printed.items() if name in DESIGN[corner]}
        found[corner]["failed"] = done.returncode != 0
    return found


@pytest.mark.parametrize("corner,name", CASES, ids=[f"{corner}-{name}" for corner, name in CASES])
def test_current_within_design_window(currents, corner, name):
    assert not currents[corner]["failed"], f"ngspice failed at {corner}"
    assert name in currents[corner], f"{name} was not printed at {corner}"
    value, design = currents[corner][name], DESIGN[corner][name]
    assert (1 - TOLERANCE) * design <= value <= (1 + TOLERANCE) * design, f"{name} = {value:.4g} at {corner}"
