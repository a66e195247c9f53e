#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lock.py  Whole-loop lock bench and its figures
# ----------------------------------------------------------------------------
import argparse
import csv
import hashlib
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge.lock import deck, lock_run, netlist_source  # noqa: E402
from selvedge.operating_point import find_operating_point  # noqa: E402
from selvedge.runs import LEAF_CELLS, PARTS, changed, commit, own_setup, relative, signoff_setup, snapshot  # noqa: E402
from selvedge.spice import Ledger, netlist_cells, print_figures, simulate  # noqa: E402
from selvedge.waves import MeasurementError, crossings, read_wrdata  # noqa: E402

CYCLES = 40
START_ERROR = 0.6e-9
PRE_RUN = 24e-9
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

    # Operating point of this corner, then a pre-run from it with the pump
    # off to find a divided edge that follows a whole period. A bring-up run
    # with behavioural blocks gives its own band and vstart instead, because
    # the search measures the transistor VCO.
    if "band" in given and "vstart" in given:
        preset = {"band": given["band"], "vstart": given["vstart"], "vzero": given.get("vzero", given["vstart"])}
        found = f"given by --param: band {preset['band']}, vctrl {preset['vstart']} V"
    else:
        point = find_operating_point(folder, header, netlist, vdd, FREF, simulate, ledger)
        preset = {"band": point.band, "vstart": f"{point.vctrl_v:.4f}", "vzero": f"{point.vctrl_v:.4f}"}
        found = f"band {point.band}, vctrl {point.vctrl_v:.4f} V"
    preset["fref"] = FREF
    with ledger.part("prerun"):
        simulate(folder, "prerun", deck(header, netlist, preset | given | {"tfirst": 1, "tenable": 1, "tstop": PRE_RUN},
                                        "prerun.txt", [PROBES["div"]]))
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
    # The run ends just after the flag of the last counted cycle is read,
    # half a period after the next reference edge.
    counted = regular[-1] + START_ERROR
    first_ref = counted - int((counted - edges[0] - 0.1e-9) / period) * period
    enable = counted - period + 1.5e-9
    stop = counted + (CYCLES + 0.7) * period
    timing = {"tfirst": f"{first_ref:.6e}", "tenable": f"{enable:.6e}", "tstop": f"{stop:.6e}"}
    with ledger.part("counted"):
        simulate(folder, "lock", deck(header, netlist, preset | given | timing, "lock.txt", list(PROBES.values())))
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
