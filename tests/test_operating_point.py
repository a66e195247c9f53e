# ----------------------------------------------------------------------------
# test_operating_point.py  Bias currents of the whole PLL at typical
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Each window is about +-20 % of the design value, so a consumer that shares
# its bias line with two others (a third of its current) is caught.
WINDOWS = {
    "bias_cp_ua":  (45, 55),
    "bias_vco_ua": (45, 55),
    "bias_div_ua": (45, 55),
    "bias_buf_ua": (45, 55),
    "pump_up_ua":  (200, 300),
    "pump_dn_ua":  (200, 300),
    "vco_tail_ma": (1.5, 2.6),
    "div_tail_ua": (300, 500),
    "buf_tail_ua": (200, 330),
}


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    done = subprocess.run([sys.executable, str(ROOT / "scripts/run_bench.py"), str(ROOT / "benches/op.sp"),
                           "--corner", "tt", "--out", str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, f"ngspice failed, see {folder}/run.log"
    found = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return {name: float(value) for name, value in found.items() if name in WINDOWS}


@pytest.mark.parametrize("name", WINDOWS)
def test_current_within_design_window(currents, name):
    assert name in currents, f"{name} was not printed"
    low, high = WINDOWS[name]
    assert low <= currents[name] <= high, f"{name} = {currents[name]:.4g}"
