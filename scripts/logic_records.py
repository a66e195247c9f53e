#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_records.py  Writes the recorded logic testbench runs
# ----------------------------------------------------------------------------
import argparse
import importlib.util
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge import rnm  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
PUMP_FAULT = ROOT / "tests" / "faults" / "logic_watchdog_pump.patch"

# The torn read serves the high byte from the live count instead of its copy.
COPY_LINE = "assign count_high = {6'd0, count_copy[9:8]};"
TORN_LINE = "assign count_high = {6'd0, last_count[9:8]};"


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def scenarios(bench):
    outage = dict(scenario="outage", fref_hz="150e6", outage_edges=bench.OUTAGE_EDGES,
                  outage_bound=bench.WATCHDOG_BOUND_CYCLES, max_cycles=8000)
    tear = dict(scenario="count_tear", fref_hz="150e6", bench_ratio=repr(bench.TEAR_RATIO), max_cycles=8000)
    return {
        "outage_locked_low": (None, dict(outage, outage_state=4, outage_delay=40, stop_level=0)),
        "outage_search_high": (None, dict(outage, outage_state=2, outage_delay=60, stop_level=1)),
        "outage_pump_ungated": ("pump", dict(outage, outage_state=4, outage_delay=40, stop_level=0)),
        "count_tear": (None, tear),
        "count_tear_torn": ("torn", tear),
        "no_reference": (None, dict(scenario="no_reference", fref_hz="150e6", ref_start_s=repr(bench.NO_REFERENCE_S))),
    }


def controller_copy(folder, change):
    """A copy of rtl/ in folder with the planted pump fault or the torn read; rtl/ itself for None."""
    if change is None:
        return ROOT / "rtl"
    copy = folder / f"rtl_{change}"
    shutil.copytree(ROOT / "rtl", copy)
    if change == "pump":
        done = subprocess.run(["git", "apply", "--directory", str(copy.relative_to(folder)), "-p2",
                               str(PUMP_FAULT)], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise SystemExit(f"the pump fault does not apply: {done.stderr.strip()}")
    else:
        registers = copy / "pll_registers.sv"
        text = registers.read_text()
        if text.count(COPY_LINE) != 1:
            raise SystemExit("the count copy's read line is not in pll_registers.sv")
        registers.write_text(text.replace(COPY_LINE, TORN_LINE))
    return copy


def main():
    parser = argparse.ArgumentParser(description="writes the recorded logic testbench runs of tests/cases/logic")
    parser.add_argument("--out", default=str(CASES), help="folder for the .log files")
    args = parser.parse_args()

    bench = load_bench()
    params = rnm.load(CASES / "standin" / "tt.toml")
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        icarus = bench.Icarus(work / "icarus")
        rnm.write_include(params, work / "fitted.svh")
        images = {}
        for name, (change, plusargs) in scenarios(bench).items():
            if change not in images:
                sources = [bench.BENCH / "logic_tb.sv", *rnm.model_sources(),
                           *sorted(controller_copy(work, change).glob("*.sv"))]
                images[change] = icarus.compile(f"image_{change}", sources, "logic_tb", work)
            icarus.run(images[change], name, {"seed": 1, **plusargs})
            text = (icarus.folder / "runs" / name / "vvp.log").read_text()
            text = re.sub(r"^\S*/(benches/logic/logic_tb\.sv:\d+: \$finish)", r"\1", text, flags=re.M)
            (Path(args.out) / f"{name}.log").write_text(text)
            print(f"{name}.log written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
