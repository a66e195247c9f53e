#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lock.py  Whole-loop lock bench and its figures
# ----------------------------------------------------------------------------
import argparse
import csv
import hashlib
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge.lock import deck, lock_run, netlist_source  # noqa: E402
from selvedge.operating_point import find_operating_point  # noqa: E402
from selvedge.runs import LEAF_CELLS, PARTS, changed, commit, own_setup, relative, signoff_setup, snapshot  # noqa: E402
from selvedge.spice import Ledger, Session, netlist_cells, print_figures, simulate  # noqa: E402
from selvedge.waves import MeasurementError, crossings, read_wrdata  # noqa: E402

CYCLES = 40
START_ERROR = 0.6e-9
PRE_RUN = 24e-9
FIRST_PAUSE = 9e-9
SETTLED = 12e-9
PAUSE_AFTER = 0.3e-9
REF_EDGE = 150e-12
FREF = 150e6
TOP_LEVEL = ["circuits/pll.sp", "benches/serializer_load.sp"]
DECKS = ["benches/lock.sp", "benches/vco.sp"]
PROBES = {"ref": "v(clk_ref)", "div": "v(div_out)", "flag": "v(flag)", "vctrl": "v(xpll.vctrl)",
          "v_vdd": "v(vdd)", "i_vdd": "i(vdd)"}


# ----------------------------------------------------------------------------
# Provenance
# ----------------------------------------------------------------------------
def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def cell_sources(netlist):
    """(cell, file, hash) of every leaf cell, read through the netlist's includes.

    The hash is that of the cell's own .subckt block, because a signoff netlist holds every cell in
    one file.
    """
    found = netlist_cells(netlist)
    absent = [cell for cell in LEAF_CELLS if cell not in found]
    if absent:
        raise MeasurementError(f"{netlist}: no subcircuit {', '.join(absent)}")
    return [(cell, found[cell][0], hashlib.sha256(found[cell][1].encode()).hexdigest()[:16]) for cell in LEAF_CELLS]


def provenance(run, corner, folder, netlist):
    """Lines that say which run made the record and from which sources, taken before the first deck runs."""
    used = [f"circuits/{cell}.sp" for cell in LEAF_CELLS] + PARTS + TOP_LEVEL + DECKS
    lines = [f"run: {run}", f"corner: {corner}", f"commit: {commit()}",
             f"changed from the commit: {', '.join(changed(used)) or 'none'}", f"netlist: {relative(netlist)} sha256 {digest(netlist)}"]
    lines += [f"cell {cell}: {relative(path)}, .subckt block sha256 {code}" for cell, path, code in cell_sources(netlist)]
    lines += [f"top {name}: sha256 {digest(folder / name)}" for name in TOP_LEVEL]
    lines += [f"deck {name}: sha256 {digest(ROOT / name)}" for name in DECKS]
    return lines


# ----------------------------------------------------------------------------
# Pause at the divided edges
# ----------------------------------------------------------------------------
def pause_at_regular_edge(session, folder, vdd, period):
    """Run a Session's deck on in pauses until two rising div_out edges one period apart end after SETTLED.

    The first pause is at FIRST_PAUSE, and each later one PAUSE_AFTER a period after the last edge
    seen, so that the run never pauses on an edge. Returns the later edge, the time between the two
    and the time of the pause. The divided wave is written to prerun.txt at each pause. Reaching
    PRE_RUN without such edges raises.
    """
    probe = PROBES["div"]
    pause = FIRST_PAUSE
    session.command("set wr_singlescale", "set wr_vecnames", f"stop when time > {pause:.6e}", "run",
                    f"wrdata prerun.txt {probe}")
    while True:
        early = read_wrdata(folder / "prerun.txt", [probe])
        now, edges = float(early["time"][-1]), crossings(early["time"], early[probe], vdd / 2)
        if len(edges) >= 2 and edges[-1] >= SETTLED and abs(edges[-1] - edges[-2] - period) < 0.01 * period:
            return float(edges[-1]), float(edges[-1] - edges[-2]), now
        pause = edges[-1] + period + PAUSE_AFTER if len(edges) else now + period
        if pause < now + PAUSE_AFTER:
            pause = now + PAUSE_AFTER
        if pause > PRE_RUN:
            session.close()
            raise MeasurementError(f"no two divided edges one period apart from {SETTLED * 1e9:g} to "
                                   f"{PRE_RUN * 1e9:g} ns")
        session.command("delete all", f"stop when time > {pause:.6e}", "resume", f"wrdata prerun.txt {probe}")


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

    ledger = Ledger()
    if "SIGNOFF_DIR" in os.environ:
        if args.param or args.behavioural:
            raise MeasurementError("--param and --behavioural are for bring-up runs and are refused under signoff")
        setup = signoff_setup()
    else:
        setup = own_setup(args.corner, args.out, sys.argv,
                          behavioural=[cell for cell in args.behavioural.split(",") if cell])
    folder, header, netlist, vdd = setup.folder, setup.header, setup.netlist, setup.vdd
    (folder / "cycles.csv").unlink(missing_ok=True)
    snapshot(folder, TOP_LEVEL)
    record = provenance(setup.run, setup.corner, folder, netlist)
    period = 1 / FREF
    given = dict(entry.split("=", 1) for entry in args.param)

    # Operating point of this corner. The lock needs
    # only the preset, so the search runs the loop once, held at vdd/2, and
    # takes the slope from the VCO testbench (the loop bench also needs a
    # second loop level). A bring-up run with behavioural blocks gives its own
    # band and vstart instead, because the search measures the transistor VCO.
    if "band" in given and "vstart" in given:
        preset = {"band": given["band"], "vstart": given["vstart"], "vzero": given.get("vzero", given["vstart"])}
        found = f"given by --param: band {preset['band']}, vctrl {preset['vstart']} V"
    else:
        point = find_operating_point(folder, header, netlist, vdd, FREF, simulate, ledger, slope_from="testbench")
        preset = {"band": point.band, "vstart": f"{point.vctrl_v:.4f}", "vzero": f"{point.vctrl_v:.4f}"}
        found = f"band {point.band}, vctrl {point.vctrl_v:.4f} V"
    preset["fref"] = FREF

    # One run from the preset. Until the pause the pump is off and the
    # reference still; the run pauses, by time, until two divided edges one
    # period apart have come after the oscillator's start, and the reference
    # and the pump's enable are then set from them. Div leads the first
    # counted reference edge by START_ERROR at the sources, at the next
    # divided edge, extrapolated from the last by the period between the two;
    # the reference buffer adds about 0.15 ns at the PFD. The reference starts
    # one period before, after the last divided edge, so that the PFD pairs
    # each reference edge with the divided edge before it, and the pump is
    # enabled 1.5 ns after the reference starts. The run ends just after the
    # flag of the last counted cycle is read, half a period after the next
    # reference edge.
    started = time.monotonic()
    session = Session(folder, "lock", deck(header, netlist, preset | given | {
        "tfirst": 1, "tenable": 1, "tedge": REF_EDGE, "tstop": PRE_RUN + (CYCLES + 3) * period}))
    last, divided, now = pause_at_regular_edge(session, folder, vdd, period)
    paused_cpu, paused = session.cpu_seconds(), time.monotonic()
    ledger.add("prerun", paused_cpu, paused - started)
    counted = last + divided + START_ERROR
    while counted - period < now + PAUSE_AFTER:
        counted += divided
    first_ref, stop = counted - period, counted + (CYCLES + 0.7) * period
    enable = first_ref + 1.5e-9
    session.command(f"alter @vref[pulse] = [ 0 {vdd:g} {first_ref:.6e} {REF_EDGE:.4e} {REF_EDGE:.4e} "
                    f"{period / 2 - REF_EDGE:.6e} {period:.6e} ]",
                    f"alter @vpump[pwl] = [ 0 0 {enable:.6e} 0 {enable + 100e-12:.6e} {vdd:g} ]",
                    "delete all", f"stop when time > {stop:.6e}", "resume",
                    f"wrdata lock.txt {' '.join(PROBES.values())}")
    code = session.close()
    ledger.add("counted", session.usage_s - paused_cpu, time.monotonic() - paused)
    if code:
        raise MeasurementError(f"ngspice ended with exit code {code} in {folder / 'lock.log'}")
    table = read_wrdata(folder / "lock.txt", list(PROBES.values()))
    waves = {"time": table["time"], **{key: table[name] for key, name in PROBES.items()}}
    result = lock_run(waves, vdd, period, CYCLES, start=enable)

    with open(folder / "cycles.csv", "w", newline="") as handle:
        handle.write("# cycles.csv  Lock bench record, one row a counted reference cycle\n"
                     "# Generated by benches/lock.py from its lock transient.\n")
        handle.writelines(f"# {line}\n" for line in record + [f"operating point: {found}",
                                                               f"source: {netlist_source(netlist)}"])
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_edge_ns", "phase_error_ps", "vctrl_mid_cycle_v", "flag_next"])
        for cycle in range(CYCLES):
            writer.writerow([cycle, f"{result.ref_edges[cycle] * 1e9:.4f}", f"{result.phase_error[cycle] * 1e12:.2f}",
                             f"{result.vctrl[cycle]:.4f}", int(result.flags[cycle])])

    print_figures({"band": int(preset["band"]), "vctrl_v": float(preset["vstart"]),
                   "initial_phase_error_ns": result.initial_phase_error_ns,
                   "flagged_cycles_last16": result.flagged_cycles_last16,
                   "final_phase_error_ps": result.final_phase_error_ps, "power_mw": result.power_mw}, ledger)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
