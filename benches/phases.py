#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phases.py  Quadrature and duty bench of the four clocks
# ----------------------------------------------------------------------------
import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge.phases import (BENCH_CELLS, COMPLEMENTS, PHASES, STEPS, WINDOWS, deck, has_divider_nets,  # noqa: E402
                             measure, range_figures, settled_level)
from selvedge.runs import own_setup, relative, signoff_setup  # noqa: E402
from selvedge.spice import Ledger, print_figures, read_netlist, simulate  # noqa: E402
from selvedge.waves import MeasurementError, mean_over, read_wrdata  # noqa: E402

TEMPLATE = ROOT / "benches/phases/phases.sp"

# Ends of the tuning range: band 15 at the bottom of the control window gives
# the lowest frequency and band 0 at its top the highest.
WINDOW_MARGIN_V = 0.3


def ends(vdd):
    return {"bottom": {"band": 15, "vctrl": WINDOW_MARGIN_V},
            "top":    {"band": 0,  "vctrl": round(vdd - WINDOW_MARGIN_V, 4)}}

# The VCO starts within about 1 ns and the clocks run by about 4 ns. The
# common mode of each path's self-biased inputs then settles with about 3 ns:
# at ss, top of the range, the miss of a rise against its complement's fall
# is 0.2 degree short of its final value at 11 ns and within 0.02 degree of it
# from 16 ns. A divider that cannot be set (an extracted cell without the nets
# i_p and i_n) leaves its balanced state about 1.5 ns later, so it gets 2 ns
# more. The stop time leaves room for the window at 2 GHz, below the slowest
# end at any corner. A 4 ps step moved the extracted cell's matched error at
# tt by 0.002 degrees against 2 ps and took 29 s of CPU against 47 s.
SETTLE = 16e-9
SETTLE_UNSET = 18e-9
CYCLES = 4
SLOWEST_HZ = 2.0e9
TIME_STEP = 4e-12
THRESHOLD_SPREAD = 2e-3

PROBES = {"clk_0": "v(clk_0)", "clk_90": "v(clk_90)", "clk_180": "v(clk_180)", "clk_270": "v(clk_270)",
          "threshold": "v(threshold)", "v_phase": "v(vdd_phase)", "i_phase": "i(vphase)"}


# ----------------------------------------------------------------------------
# One end of the range
# ----------------------------------------------------------------------------
def run_end(folder, header, netlist, name, setting, settle):
    """Threshold, phase figures and phase generator power at one end."""
    stop = settle + (CYCLES + 2) / SLOWEST_HZ
    text = deck(TEMPLATE, header, netlist, setting, f"{name}.txt", list(PROBES.values()), stop, TIME_STEP)
    simulate(folder, name, text)
    table = read_wrdata(folder / f"{name}.txt", list(PROBES.values()))
    time_axis = table["time"]
    waves = {key: table[probe] for key, probe in PROBES.items()}

    threshold = settled_level(time_axis, waves["threshold"], settle, time_axis[-1], THRESHOLD_SPREAD,
                              "the serializer threshold")
    result = measure(time_axis, {phase: waves[phase] for phase in PHASES}, threshold, settle, CYCLES)
    power = mean_over(time_axis, -waves["i_phase"] * waves["v_phase"], result.anchors_s[0], result.anchors_s[-1])
    if power <= 0:
        raise MeasurementError(f"the phase generator draws no power at the {name} end")
    return threshold, result, power


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="quadrature and duty bench of the four clocks")
    parser.add_argument("--corner", default="tt", help="corner, for a run outside signoff")
    parser.add_argument("--out", default=str(ROOT / "build/phases"), help="run folder, outside signoff")
    args = parser.parse_args()

    ledger = Ledger()
    if "SIGNOFF_DIR" in os.environ:
        setup = signoff_setup()
    else:
        setup = own_setup(args.corner, args.out, sys.argv, cells=BENCH_CELLS)
    folder, header, netlist, vdd = setup.folder, setup.header, setup.netlist, setup.vdd
    seed = os.environ.get("SIGNOFF_SEED", "") or "none"
    (folder / "phases.csv").unlink(missing_ok=True)
    settle = SETTLE
    if not has_divider_nets(read_netlist(header) | read_netlist(netlist)):
        print("phases: phase_gen has no nets i_p and i_n, so the divider starts from its own asymmetry",
              file=sys.stderr)
        settle = SETTLE_UNSET

    # ---- both ends of the range ----
    points = ends(vdd)
    with ledger.part("ends"):
        results = {name: run_end(folder, header, netlist, name, setting, settle) for name, setting in points.items()}
    thresholds = [threshold for threshold, _, _ in results.values()]
    if max(thresholds) - min(thresholds) > THRESHOLD_SPREAD:
        raise MeasurementError("the serializer threshold differs between the two runs")

    with open(folder / "phases.csv", "w", newline="") as handle:
        handle.write("# phases.csv  Phase bench record, one row a clk_0 cycle at one end of the range\n")
        handle.write(f"# run: {setup.run}\n# corner: {setup.corner}, mismatch seed: {seed}\n# netlist: {relative(netlist)}\n")
        for name, (threshold, _, power) in results.items():
            handle.write(f"# {name}: band {points[name]['band']}, vctrl {points[name]['vctrl']} V, "
                         f"threshold {threshold:.4f} V, power {power * 1e3:.3f} mW\n")
        writer = csv.writer(handle)
        writer.writerow(["end", "cycle", "period_ps", *(f"step_{step}_deg" for step in STEPS),
                         *(f"fall_step_{step}_deg" for step in STEPS), *(f"window_{pair}_deg" for pair in WINDOWS),
                         *(f"miss_{pair}_deg" for pair in COMPLEMENTS), *(f"duty_{phase}_pct" for phase in PHASES)])
        for name, (_, result, _) in results.items():
            for cycle, period in enumerate(result.periods_s):
                angles = (result.steps_deg, result.fall_steps_deg, result.windows_deg, result.misses_deg)
                writer.writerow([name, cycle, f"{period * 1e12:.3f}",
                                 *(f"{angle:.4f}" for table in angles for angle in table[cycle]),
                                 *(f"{result.duty_pct[phase][cycle]:.4f}" for phase in PHASES)])

    # ---- figures ----
    figures = range_figures({name: result for name, (_, result, _) in results.items()})
    figures |= {f"power_{name}_mw": power * 1e3 for name, (_, _, power) in results.items()}
    figures |= {"power_mw": max(power for _, _, power in results.values()) * 1e3,
                "serializer_threshold_v": float(np.mean(thresholds))}
    print_figures(figures, ledger)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
