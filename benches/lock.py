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

from selvedge.controller import WATCHDOG_BOUND_CYCLES  # noqa: E402
from selvedge.lock import deck, lock_run, netlist_source, outage_run  # noqa: E402
from selvedge.operating_point import BAND_RUN, VCO_PROBES, find_operating_point, oscillation, vco_deck  # noqa: E402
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

# reference outage
OUTAGE_CORNERS = ("tt",)  # in sign-off; make outage CORNER=ss runs the others
STOP_LEVELS = ("low", "high")
HOLD_EDGE  = 100e-12     # hold and pump_en edges
HOLD_DELAY = 100e-12     # the watchdog's clock to output, after its bound edge
RUN_ON     = 40e-9       # after the hold; vctrl is back near vdd/2 in 9 to 12 ns at tt, ss and ff
FLOOR_V    = 0.02        # vctrl with the pump's sink in triode
SLOWEST    = 1.15        # divided period stretch the deck's end allows for
VARACTORS = [f"v(xpll.xvco.gate{slice}{side})" for slice in (1, 2) for side in "pn"]
SWITCHES = {f"v(xpll.xvco.bank{bit}{side})": f"v(band{bit})" for bit in range(4) for side in "pn"}
OUTAGE_PROBES = [PROBES["ref"], PROBES["div"], PROBES["vctrl"], "v(hold)", "v(pump_en)", *VARACTORS,
                 *SWITCHES, *sorted(set(SWITCHES.values()))]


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
# Reference outage
# ----------------------------------------------------------------------------
def stop_reference(session, vdd, level, counted, period):
    """Alter the reference source so that it keeps a level after the lock part; its last rising edge at the source.

    The lock part ends 0.7 of a period after a rising edge, with the source low. Stopped low, the
    source stays there. Stopped high, it makes one more rising edge and stays high.
    """
    last = counted + CYCLES * period
    if level == "high":
        last += period
        session.command(f"alter @vref[pulse] = [ 0 {vdd:g} {last:.6e} {REF_EDGE:.4e} {REF_EDGE:.4e} 1 2 ]")
    else:
        session.command(f"alter @vref[pulse] = [ 0 {vdd:g} 1 {REF_EDGE:.4e} {REF_EDGE:.4e} "
                        f"{period / 2 - REF_EDGE:.6e} {period:.6e} ]")
    return last


def stretch(folder, header, netlist, band, locked_v):
    """Divided period at vctrl FLOOR_V over that at locked_v, from the VCO testbench at the band.

    The whole loop cannot be preset at the floor: its operating point fails at ff and its divider
    starts too late at ss. The testbench's load differs from the loop's, so only its ratio is used.
    """
    frequency = {}
    for name, level in (("outage_vco_locked", locked_v), ("outage_vco_floor", FLOOR_V)):
        simulate(folder, name, vco_deck(header, netlist, band, f"{name}.txt", f"{level:.4f}"))
        waves = read_wrdata(folder / f"{name}.txt", VCO_PROBES)
        frequency[name] = oscillation(waves["time"], waves["v(outp)"], waves["v(outn)"], *BAND_RUN)[0]
    return frequency["outage_vco_locked"] / frequency["outage_vco_floor"]


def predict_bound_edge(last_ref, paired, locked, floor, bound):
    """Time of the bound-th rising divided edge after last_ref, the last rising reference edge at the PFD.

    paired is the divided edge that the PFD pairs with that reference edge. The next divided edge
    turns DN on for good, so the period is locked up to it and floor, that of vctrl at the pump's
    floor, after it.
    """
    if abs(paired - last_ref) > locked / 2:
        raise MeasurementError(f"the divided edge at {paired * 1e9:.3f} ns is not paired with the reference edge "
                               f"at {last_ref * 1e9:.3f} ns")
    edges = [paired, paired + locked]
    while len(edges) < bound + 2:
        edges.append(edges[-1] + floor)
    return [edge for edge in edges if edge > last_ref][bound - 1]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="whole-loop lock bench")
    parser.add_argument("--corner", default="tt", help="corner, for a run outside signoff")
    parser.add_argument("--out", default=str(ROOT / "build/lock"), help="run folder, outside signoff")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE over the deck's own, outside signoff")
    parser.add_argument("--behavioural", default="", help="comma-separated cells to run as bring-up models, outside signoff")
    parser.add_argument("--stop", default="low", choices=STOP_LEVELS, help="level at which the reference stops")
    parser.add_argument("--outage", action="store_true",
                        help=f"run the reference outage at a corner other than {', '.join(OUTAGE_CORNERS)}, outside signoff")
    args = parser.parse_args()

    ledger = Ledger()
    if "SIGNOFF_DIR" in os.environ:
        if args.param or args.behavioural or args.outage:
            raise MeasurementError("--param, --behavioural and --outage are for runs outside signoff and are refused "
                                   "under signoff")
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

    # The outage costs about a third of the counted cycles' time, so sign-off
    # runs it at tt alone. The deck's end stays the same either way.
    with_outage = not args.behavioural and (args.outage or setup.corner in OUTAGE_CORNERS)

    # divided period at the pump's floor, for the outage
    if with_outage:
        with ledger.part("outage_vco"):
            slower = stretch(folder, header, netlist, preset["band"], float(preset["vstart"]))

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
    # reference edge. The deck's end leaves room for the outage after it: the
    # watchdog's bound at the most stretched divided period, and the run on.
    started = time.monotonic()
    locked_end = PRE_RUN + (CYCLES + 3) * period
    outage_end = locked_end + (WATCHDOG_BOUND_CYCLES + 3) * SLOWEST * period + RUN_ON
    session = Session(folder, "lock", deck(header, netlist, preset | given | {
        "tfirst": 1, "tenable": 1, "tedge": REF_EDGE, "tstop": outage_end}))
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
    locked_cpu, locked = session.cpu_seconds(), time.monotonic()
    ledger.add("counted", locked_cpu - paused_cpu, locked - paused)
    table = read_wrdata(folder / "lock.txt", list(PROBES.values()))
    waves = {"time": table["time"], **{key: table[name] for key, name in PROBES.items()}}
    try:
        result = lock_run(waves, vdd, period, CYCLES, start=enable)
    except MeasurementError:
        session.close()
        raise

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

    # Reference outage, in the same run from the locked state, after the
    # pause that ends the lock part. The controller is not simulated: the
    # bench drives hold high and pump_en low through their 1 kOhm at the
    # watchdog's stated latency, the bound-th rising divided edge after the
    # last rising reference edge, plus HOLD_DELAY for the logic's own delay.
    # The run is not paused again to find that edge, because ngspice 45 fails
    # nearly every resume once the loop has run (note on the outage run's
    # resume). The edge is predicted from the locked period, stretched as in
    # the VCO testbench, and the measurement checks the hold against the edge
    # the run produced.
    outage = None
    if with_outage:
        driven = (f"hold and pump_en driven by the bench, not by the controller, at the stated latency of the "
                  f"watchdog, rising div_out edge {WATCHDOG_BOUND_CYCLES} after the last rising reference edge")
        session.command(f"echo outage: reference stopped {args.stop}. hold and pump_en are driven by the bench and not "
                        f"by the controller at rising div_out edge {WATCHDOG_BOUND_CYCLES} after the last rising "
                        f"reference edge as the watchdog states")
        references = crossings(table["time"], table[PROBES["ref"]], vdd / 2)
        divided_edges = crossings(table["time"], table[PROBES["div"]], vdd / 2)
        delay = references[-1] - (counted + CYCLES * period)
        if not 0 < delay < 1e-9:
            session.close()
            raise MeasurementError(f"the last reference edge at the PFD is {delay * 1e9:.3f} ns from its source")
        last_ref = stop_reference(session, vdd, args.stop, counted, period) + delay
        locked_period = divided_edges[-1] - divided_edges[-2]
        paired = divided_edges[-1] + round((last_ref - divided_edges[-1]) / locked_period) * locked_period
        try:
            bound = predict_bound_edge(last_ref, paired, locked_period, slower * locked_period, WATCHDOG_BOUND_CYCLES)
        except MeasurementError:
            session.close()
            raise
        hold = bound + HOLD_DELAY
        if hold + RUN_ON > outage_end:
            session.close()
            raise MeasurementError(f"the outage would end at {(hold + RUN_ON) * 1e9:.1f} ns, after the deck's "
                                   f"{outage_end * 1e9:.1f} ns")
        session.command(f"alter @vhold[pwl] = [ 0 0 {hold:.6e} 0 {hold + HOLD_EDGE:.6e} {vdd:g} ]",
                        f"alter @vpump[pwl] = [ 0 0 {enable:.6e} 0 {enable + 100e-12:.6e} {vdd:g} "
                        f"{hold:.6e} {vdd:g} {hold + HOLD_EDGE:.6e} 0 ]",
                        "delete all", f"stop when time > {hold + RUN_ON:.6e}", "resume",
                        f"wrdata outage.txt {' '.join(OUTAGE_PROBES)}")
    code = session.close()
    ledger.add("outage" if with_outage else "close", session.usage_s - locked_cpu, time.monotonic() - locked)
    if code:
        raise MeasurementError(f"ngspice ended with exit code {code} in {folder / 'lock.log'}")
    if with_outage:
        table = read_wrdata(folder / "outage.txt", OUTAGE_PROBES)
        outage = outage_run({"time": table["time"], "ref": table[PROBES["ref"]], "div": table[PROBES["div"]],
                             "vctrl": table[PROBES["vctrl"]], "hold": table["v(hold)"], "pump_en": table["v(pump_en)"],
                             "varactors": {name: table[name] for name in VARACTORS},
                             "switches": {name: (table[name], table[gate]) for name, gate in SWITCHES.items()}},
                            vdd, period, WATCHDOG_BOUND_CYCLES)

    figures = {"band": int(preset["band"]), "vctrl_v": float(preset["vstart"]),
               "initial_phase_error_ns": result.initial_phase_error_ns,
               "flagged_cycles_last16": result.flagged_cycles_last16,
               "final_phase_error_ps": result.final_phase_error_ps, "power_mw": result.power_mw}
    if outage:
        print(f"outage: reference stopped {args.stop} after its rising edge at {outage.last_ref * 1e9:.3f} ns, "
              f"{driven}")
        print(f"outage: bound edge predicted at {bound * 1e9:.3f} ns with the divided period {slower:.5f} times "
              f"longer at vctrl {FLOOR_V} V (VCO testbench), came at {outage.bound_edge * 1e9:.3f} ns")
        if outage.over_rating_in_lock:
            print(f"outage: above 1.26 V in lock already, left out of the time over the rating: "
                  f"{', '.join(outage.over_rating_in_lock)}")
        figures |= {"outage_vctrl_min_v": outage.vctrl_min_v, "outage_varactor_v": outage.varactor_v,
                    "outage_switch_v": outage.switch_v, "locked_varactor_v": outage.locked_varactor_v,
                    "locked_switch_v": outage.locked_switch_v,
                    "outage_nodes_over_rating_in_lock": len(outage.over_rating_in_lock),
                    "outage_over_rating_ns": outage.over_rating_ns,
                    "outage_dwell_over_rating_ns": outage.dwell_over_rating_ns,
                    "outage_stress_end_after_hold_ns": outage.stress_end_after_hold_ns,
                    "outage_hold_latency_ns": outage.hold_latency_ns,
                    "outage_hold_after_edge_ps": outage.hold_after_edge_ps,
                    "outage_recovery_ns": outage.recovery_ns, "outage_vctrl_end_v": outage.vctrl_end_v}
    elif args.behavioural:
        print("outage: not run, because bring-up models stand in for some cells")
    else:
        print(f"outage: not run at {setup.corner}, which sign-off leaves to make outage CORNER={setup.corner}")
    print_figures(figures, ledger)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
