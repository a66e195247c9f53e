#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lock.py  Whole-loop lock bench and its figures
# ----------------------------------------------------------------------------
"""Usage: lock.py [--corner tt] [--out FOLDER], or as a signoff command bench"""

import argparse
import csv
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from selvedge.lock import lock_run  # noqa: E402
from selvedge.waves import MeasurementError, crossings, read_wrdata  # noqa: E402

CYCLES = 40
START_ERROR = 0.6e-9
PRE_RUN = 24e-9
FREF = 150e6
LEAF_CELLS = ["ref_buffer", "pfd", "window_detector", "bias_gen", "charge_pump", "loop_filter", "vco_bias",
              "vco", "cml_div2", "cml2cmos", "phase_tap", "tspc_div2"]
PROBES = {"ref": "v(clk_ref)", "div": "v(div_out)", "flag": "v(flag)", "vctrl": "v(xpll.vctrl)",
          "v_vdd": "v(vdd)", "i_vdd": "i(vdd)"}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def own_setup(folder, corner, behavioural=()):
    """Header and netlist for a run outside signoff. Cells named in behavioural take their bring-up models."""
    import run_bench
    (folder / ".spiceinit").write_text(run_bench.spiceinit() + f"setcs sourcepath = ( $sourcepath {ROOT} )\n")
    header = folder / "header.spice"
    header.write_text(run_bench.header(run_bench.corners()[corner]))
    netlist = folder / "cells.spice"
    sources = [ROOT / "models/behavioural" / cell if cell in behavioural else ROOT / "circuits" / cell for cell in LEAF_CELLS]
    extra = [ROOT / "models/behavioural/digital"] if behavioural else []
    netlist.write_text("".join(f".include {source}.sp\n" for source in extra + sources))
    return header, netlist, float(run_bench.corners()[corner]["vdd"])


def deck(header, netlist, params, waves):
    body = (ROOT / "benches/lock.sp").read_text().rstrip().split("\n")
    title, body = body[0], [line for line in body[1:] if line.strip().lower() != ".end"]
    control = [".control", "run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {waves} " + " ".join(PROBES.values()), ".endc"]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body,
                      *(f".param {name}={value}" for name, value in params.items()), *control, ".end", ""])


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    lines = (folder / f"{name}.log").read_text(errors="replace").split("\n")
    trouble = [line for line in lines if line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line]
    if done.returncode or trouble:
        raise MeasurementError(f"ngspice failed in {name}: {(trouble or ['exit code %d' % done.returncode])[0].strip()}")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="whole-loop lock bench")
    parser.add_argument("--corner", default="tt", help="corner, for a run outside signoff")
    parser.add_argument("--out", default=str(ROOT / "build/lock"), help="run folder, outside signoff")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE over the deck's own, outside signoff")
    parser.add_argument("--behavioural", default="", help="comma-separated cells to run as bring-up models, outside signoff")
    args = parser.parse_args()

    started = time.monotonic()
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist, vdd = own_setup(folder, args.corner, [cell for cell in args.behavioural.split(",") if cell])
        os.environ |= {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}
    period = 1 / FREF
    given = dict(entry.split("=", 1) for entry in args.param)

    # Pre-run: pump off, to find a divided edge that follows a whole period.
    simulate(folder, "prerun", deck(header, netlist, given | {"tfirst": 1, "tenable": 1, "tstop": PRE_RUN, "fref": FREF},
                                    "prerun.txt"))
    early = read_wrdata(folder / "prerun.txt", [PROBES["div"]])
    edges = crossings(early["time"], early[PROBES["div"]], vdd / 2)
    regular = [later for earlier, later in zip(edges, edges[1:]) if abs(later - earlier - period) < 0.01 * period]
    if not regular:
        raise MeasurementError(f"no two divided edges one period apart in the first {PRE_RUN * 1e9:g} ns")

    # Lock run: div leads the first counted reference edge by START_ERROR at
    # the sources; the reference buffer adds about 0.15 ns at the PFD. The
    # reference starts after the first divided edge, even one that only comes
    # from the divider's start-up, so that the PFD pairs each reference edge
    # with the divided edge before it. The pump is enabled one cycle early.
    counted = regular[-1] + START_ERROR
    first_ref = counted - int((counted - edges[0] - 0.1e-9) / period) * period
    enable = counted - period + 1.5e-9
    stop = counted + (CYCLES + 1.6) * period
    params = {"tfirst": f"{first_ref:.6e}", "tenable": f"{enable:.6e}", "tstop": f"{stop:.6e}", "fref": FREF}
    simulate(folder, "lock", deck(header, netlist, given | params, "lock.txt"))
    table = read_wrdata(folder / "lock.txt", list(PROBES.values()))
    waves = {"time": table["time"], **{key: table[name] for key, name in PROBES.items()}}
    result = lock_run(waves, vdd, period, CYCLES, start=enable)

    with open(folder / "cycles.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_edge_ns", "phase_error_ps", "vctrl_mid_cycle_v", "flag_next"])
        for cycle in range(CYCLES):
            writer.writerow([cycle, f"{result.ref_edges[cycle] * 1e9:.4f}", f"{result.phase_error[cycle] * 1e12:.2f}",
                             f"{result.vctrl[cycle]:.4f}", int(result.flags[cycle])])

    print(f"initial_phase_error_ns = {result.initial_phase_error_ns:.4f}")
    print(f"flagged_cycles_last16 = {result.flagged_cycles_last16}")
    print(f"final_phase_error_ps = {result.final_phase_error_ps:.2f}")
    print(f"power_mw = {result.power_mw:.3f}")
    print(f"wall_time_s = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
