#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  Loop bench: Verilog-A settling, transistor step, model agreement
# ----------------------------------------------------------------------------
import argparse
import csv
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge import fit, rnm  # noqa: E402
from selvedge.lock import lock_run, netlist_source, pair_edges  # noqa: E402
from selvedge.loop import (agreement_pct, compile_model, count_errors, cycle_charges, filter_charges,  # noqa: E402
                           mean_frequency, pfd_timing, settle_figures, sign_guard, start_phase, threshold_bracket,
                           vco_rises, worst, wrong_sign_cycles)
from selvedge.operating_point import find_operating_point  # noqa: E402
from selvedge.runs import Setup, commit, own_setup, relative, signoff_setup  # noqa: E402
from selvedge.spice import Ledger, print_figures, simulate  # noqa: E402
from selvedge.waves import MeasurementError, crossings, mean_over, read_wrdata, value_at  # noqa: E402

FREF = 150e6
PERIOD = 1 / FREF
DIVIDE = 32
DECKS = ROOT / "benches/loop"
VERILOG_A = ROOT / "models/veriloga/vco_divider.va"

# ---- whole-transistor step --------------------------------------------------
PRE_RUN = 24e-9
STEP_CYCLES = 18
LAG_CYCLES = 5
START_LAG = 0.3e-9
REF_STEP = 0.6e-9
REF_BUFFER_GUESS = 0.15e-9
PUMP_SETTLING = 3
COUNTED_CYCLES = 10
QUIET = 1e-9

# ---- Verilog-A settling runs ------------------------------------------------
SETTLE_CYCLES = 72
SETTLE_START = 0.85e-9
LARGE_CYCLES = 40
LARGE_START = 3e-9
VA_FIRST_REF = 3e-9
VA_LOCKED_CYCLES = 4
VA_ROUT = 1.2e3        # about the on-resistance of the last TSPC stage's output inverter

# ---- characterisation -------------------------------------------------------
VCO_CENTRE = 0.6
FILTER_SPREAD = 0.1
CHARGE_AGREEMENT = 0.15


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Context:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    corner: str
    blocks: Setup
    library: Path = None


def deck(context, source, params, waves, probes, cards=()):
    """A deck of benches/loop with the corner's header and cells, its includes made absolute, params and cards last."""
    title, *body = Path(source).read_text().rstrip().split("\n")
    lines = []
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".end":
            continue
        if len(words) == 2 and words[0].lower() == ".include" and (ROOT / words[1]).exists():
            line = f".include {ROOT / words[1]}"
        lines.append(line)
    control = [".control"] + ([f"pre_osdi {context.library}"] if context.library else [])
    control += ["run", "set wr_singlescale", "set wr_vecnames", f"wrdata {waves} " + " ".join(probes), ".endc"]
    return "\n".join([title, f".include {context.header}", f".include {context.netlist}", *lines, *cards,
                      *(f".param {name}={value}" for name, value in params.items()), *control, ".end", ""])


def step_deck(context, params, waves, probes):
    return deck(context, DECKS / "step.sp", params, waves, probes)


# ----------------------------------------------------------------------------
# Whole-transistor step
# ----------------------------------------------------------------------------
STEP_PROBES = {"ref_in": "v(ref_in)", "ref": "v(clk_ref)", "div": "v(div_out)", "vctrl": "v(xpll.vctrl)",
               "zero": "v(xpll.xfilter.zero)", "vco_p": "v(xpll.vco_p)", "vco_n": "v(xpll.vco_n)",
               "i_p": "v(xpll.xphase.i_p)", "i_n": "v(xpll.xphase.i_n)", "clk_0": "v(clk_0)", "tap": "v(xpll.tap)",
               "div2": "v(xpll.div2)", "div4": "v(xpll.div4)", "div8": "v(xpll.div8)",
               "up": "v(xpll.up)", "dn": "v(xpll.dn)",
               "i_up": "@n.xpll.xpump.xmup.nsg13_lv_pmos[ids]", "i_dn": "@n.xpll.xpump.xmdn.nsg13_lv_nmos[ids]"}


def transistor_step(context, band, vctrl, cycles, ledger):
    """Pre-run with the pump off, then the step run; the waves of the step run and its reference timing."""
    preset = {"band": band, "vstart": f"{vctrl:.4f}", "vzero": f"{vctrl:.4f}"}
    with ledger.part("prerun"):
        simulate(context.folder, "prerun", step_deck(context, preset | {"tstop": PRE_RUN}, "prerun.txt",
                                                     [STEP_PROBES["div"]]))
    early = read_wrdata(context.folder / "prerun.txt", [STEP_PROBES["div"]])
    edges = crossings(early["time"], early[STEP_PROBES["div"]], context.vdd / 2)
    regular = [later for earlier, later in zip(edges, edges[1:]) if abs(later - earlier - PERIOD) < 0.01 * PERIOD]
    if not regular:
        raise MeasurementError(f"no two divided edges one period apart in the first {PRE_RUN * 1e9:g} ns")

    # The first counted reference edge leaves the source START_LAG before a
    # divided edge extrapolated from the pre-run, less the buffer's delay, so
    # div lags at the PFD. The reference starts after the first divided edge.
    # The pump is enabled 1.5 ns after the first reference edge and at least
    # PUMP_SETTLING cycles before the first counted one, because its dummy
    # node needs that long after enable before its charge follows the PFD.
    # After LAG_CYCLES counted edges the reference continues REF_STEP later,
    # so div leads.
    divided = float(np.mean([later - earlier for earlier, later in zip(edges, edges[1:])
                             if abs(later - earlier - PERIOD) < 0.01 * PERIOD]))
    for index in range(16):
        counted = regular[0] + index * divided - START_LAG - REF_BUFFER_GUESS
        before = int((counted - edges[0] - 0.1e-9) / PERIOD)
        first = counted - before * PERIOD
        enable = first + 1.5e-9
        if counted - enable >= PUMP_SETTLING * PERIOD:
            break
    stop = counted + (cycles - 0.5) * PERIOD + REF_STEP + 1.5e-9
    timing = {"tfirst": f"{first:.6e}", "nfirst": before + LAG_CYCLES, "tstep": f"{REF_STEP:.4e}",
              "tenable": f"{enable:.6e}", "tstop": f"{stop:.6e}"}
    with ledger.part("step_cycles"):
        simulate(context.folder, "step", step_deck(context, preset | timing, "step.txt", list(STEP_PROBES.values())))
    table = read_wrdata(context.folder / "step.txt", list(STEP_PROBES.values()))
    return {"time": table["time"], **{key: table[name] for key, name in STEP_PROBES.items()}}, counted


def step_edges(waves, vdd, counted, cycles):
    """Counted reference edges at the PFD (one period apart but for the step) and the divided edges.

    counted is the time at which the first counted edge leaves the reference source.
    """
    time = waves["time"]
    ref = crossings(time, waves["ref"], vdd / 2)
    ref = ref[ref > counted - PERIOD / 2]
    if len(ref) < cycles:
        raise MeasurementError(f"{len(ref)} reference edges in the step run, where {cycles} are needed")
    ref = ref[:cycles]
    expected = np.full(cycles - 1, PERIOD)
    expected[LAG_CYCLES - 1] += REF_STEP
    if np.any(np.abs(np.diff(ref) - expected) > 0.01 * PERIOD):
        raise MeasurementError("the reference edges of the step run are not where the bench placed them")
    return ref, crossings(time, waves["div"], vdd / 2)


def chain_delay(waves, vdd):
    """VCO zero crossing to div_out rise through the CML divider, buffer, tap and TSPC chain, on the last edges."""
    time, half = waves["time"], vdd / 2
    vco = waves["vco_p"] - waves["vco_n"]
    stages = [np.sort(np.concatenate([crossings(time, vco, 0.0), crossings(time, vco, 0.0, False)])),
              crossings(time, waves["i_p"] - waves["i_n"], 0.0, False),
              crossings(time, waves["clk_0"], half, False),
              *(crossings(time, waves[name], half) for name in ("tap", "div2", "div4", "div8"))]
    outputs = crossings(time, waves["div"], half)[-4:]
    delays = [fit.walk_back(stages, final) for final in outputs]
    if len(delays) < 4 or np.ptp(delays) > 10e-12:
        raise MeasurementError(f"the chain delay is not steady over the last divided edges: {np.round(np.array(delays) * 1e12, 1)} ps")
    return float(np.mean(delays))


def buffer_delay(waves, vdd, ref_edges):
    """Reference source edge at ref_in to clk_ref, over the counted edges."""
    source = crossings(waves["time"], waves["ref_in"], vdd / 2)
    delays = [edge - source[source < edge][-1] for edge in ref_edges if np.any(source < edge)]
    if len(delays) != len(ref_edges) or max(delays) > 1e-9:
        raise MeasurementError("a clk_ref edge has no ref_in edge within 1 ns before it")
    return float(np.mean(delays))


def rise_time(waves, vdd, div_edges):
    """Mean 20 to 80 % rise of div_out at the PFD."""
    time, div = waves["time"], waves["div"]
    low, high = crossings(time, div, 0.2 * vdd), crossings(time, div, 0.8 * vdd)
    rises = []
    for edge in div_edges[-8:]:
        start, end = low[low <= edge], high[high >= edge]
        if len(start) and len(end) and end[0] - start[-1] < 0.5e-9:
            rises.append(end[0] - start[-1])
    if len(rises) < 4:
        raise MeasurementError("too few whole div_out rises to time")
    return float(np.mean(rises))


# ----------------------------------------------------------------------------
# Characterisation at the operating band
# ----------------------------------------------------------------------------
def vco_levels(vdd):
    """Control levels of the VCO fit, rail to rail, because a large start drives vctrl there."""
    return [0.0, 0.15, 0.3, round(vdd / 2, 4), round(vdd - 0.3, 4), round(vdd - 0.15, 4), round(vdd, 4)]


def characterise(context, band, vctrl, step):
    """Fitted parameters of the models at this band and corner, and what else the bench needs."""
    setup, vdd = context.blocks, context.vdd
    levels = vco_levels(vdd)
    points = [fit.vco_point(setup, band, level) for level in levels]
    coefficients, residual = fit.fit_cubic(levels, [point["frequency_hz"] for point in points], VCO_CENTRE)

    filtered = fit.measure_filter(setup)
    total = fit.measure_vctrl_capacitance(setup, band, vctrl, filtered["filter_r_ohm"], "operating")
    fit.simulate(setup, "vctrl_rest", fit.deck(setup, DECKS / "vctrl_rest.sp", {"vstart": f"{vctrl:.4f}"}))
    ac = fit.read_table(setup.folder / "vctrl_rest/vctrl_rest.txt", ["vctrl_re", "vctrl_im", "zero_re", "zero_im"])
    _, _, rest, spread = fit.filter_elements(ac["scale"], ac["vctrl_re"] + 1j * ac["vctrl_im"],
                                             ac["zero_re"] + 1j * ac["zero_im"])
    if spread > FILTER_SPREAD or not 0 < rest < total:
        raise MeasurementError(f"pump and filter put {rest * 1e15:.0f} fF on vctrl ({100 * spread:.0f} % spread) "
                               f"against {total * 1e15:.0f} fF on the running VCO")

    tables = fit.measure_pump_tables(setup)
    parameters = {"corner": context.corner, "vdd_v": vdd, "temp_c": setup.temp, "divide_ratio": DIVIDE,
                  "vco_v0_v": VCO_CENTRE, "vco_vmin_v": levels[0], "vco_vmax_v": levels[-1],
                  **{key: [value] * fit.BANDS for key, value in
                     zip(["vco_c0_hz", "vco_c1_hz_per_v", "vco_c2_hz_per_v2", "vco_c3_hz_per_v3"], coefficients)},
                  "filter_r_ohm": filtered["filter_r_ohm"], "filter_c1_f": filtered["filter_c1_f"],
                  "filter_c2_f": total, "filter_c2_drawn_f": filtered["filter_c2_drawn_f"],
                  "hold_v_v": filtered["hold_v_v"], "hold_r_ohm": filtered["hold_r_ohm"], **tables}
    parameters |= fit.measure_pump_dynamics(setup, parameters)

    # The dividers are only checked at the highest frequency the band reaches,
    # which is then written as their ceiling: a lower bound, enough for models
    # that stop at the band's ends. A failure there is bisected.
    top = max(point["frequency_hz"] for point in points)
    amplitude, common = points[-1]["swing"] / 2, points[-1]["vcm"]
    if fit.cml_divides(setup, top, amplitude, common):
        parameters["cml_fmax_hz"] = top
    else:
        parameters["cml_fmax_hz"], _ = fit.bisect_highest(lambda f: fit.cml_divides(setup, f, amplitude, common), top)
    if fit.tspc_first_failure(setup, top / 2) == 0:
        parameters["tspc_fmax_hz"] = [top / 2 ** stage for stage in range(1, 5)]
    else:
        parameters["tspc_fmax_hz"], _, _ = fit.tspc_ceilings(setup, top / 2)

    parameters |= {key: step[key] for key in ("ref_buffer_delay_s", "divider_delay_s", "pfd_reset_s", "pfd_delay_s")}
    parameters |= {"vctrl_cap_v_v": [vctrl], "vctrl_cap_f": [total], "operating_band": band,
                   "operating_vctrl_v": vctrl}
    up = float(np.interp(vctrl, tables["pump_v_v"], tables["pump_up_a"]))
    dn = float(np.interp(vctrl, tables["pump_v_v"], tables["pump_dn_a"]))
    extra = {"vco_residual_hz": residual, "varactor_f": total - rest, "pump_current_a": (up + dn) / 2,
             "pump_offset_s": (up - dn) / ((up + dn) / 2) * parameters["pfd_reset_s"]}
    return parameters, extra


def curve(parameters, band, vctrl):
    return float(rnm.curve(parameters, band, vctrl))


# ----------------------------------------------------------------------------
# Verilog-A settling runs
# ----------------------------------------------------------------------------
SETTLE_PROBES = {"ref": "v(clk_ref)", "div": "v(div_out)", "flag": "v(flag)", "vctrl": "v(vctrl)",
                 "zero": "v(xfilter.zero)", "v_vdd": "v(vdd)", "i_vdd": "i(vdd)"}


def veriloga_settle(context, name, parameters, extra, band, vctrl, shift, rise, start_error, cycles):
    """Settling run of the transistor PFD, pump and filter around the fitted VCO and divider.

    The lock run's figures, and the state of vctrl and the C1 plate QUIET before the first counted edge.
    """
    counted = VA_FIRST_REF + VA_LOCKED_CYCLES * PERIOD
    enable = VA_FIRST_REF + 1.5e-9
    frequency = curve(parameters, band, vctrl) + shift
    c0, c1, c2, c3 = (parameters[key][band] for key in ["vco_c0_hz", "vco_c1_hz_per_v", "vco_c2_hz_per_v2",
                                                        "vco_c3_hz_per_v3"])
    card = {"v0": VCO_CENTRE, "vmin": parameters["vco_vmin_v"], "vmax": parameters["vco_vmax_v"], "c0": c0 + shift,
            "c1": c1, "c2": c2, "c3": c3, "ratio": DIVIDE, "f_nominal": frequency,
            "phase0": start_phase(VA_FIRST_REF + parameters["ref_buffer_delay_s"], frequency,
                                  parameters["divider_delay_s"]),
            "delay": parameters["divider_delay_s"], "rise_time": rise, "rout": VA_ROUT, "cvar": extra["varactor_f"]}
    model = ".model vco_band vco_divider " + " ".join(f"{key}={value:.10g}" for key, value in card.items())
    params = {"fref": FREF, "tfirst": f"{VA_FIRST_REF:.4e}", "nfirst": VA_LOCKED_CYCLES, "tstep": f"{start_error:.4e}",
              "tenable": f"{enable:.6e}", "tstop": f"{counted + start_error + (cycles + 0.6) * PERIOD:.6e}",
              "vstart": f"{vctrl:.4f}"}
    simulate(context.folder, name, deck(context, DECKS / "settle.sp", params, f"{name}.txt",
                                        list(SETTLE_PROBES.values()), [model]))
    table = read_wrdata(context.folder / f"{name}.txt", list(SETTLE_PROBES.values()))
    waves = {"time": table["time"], **{key: table[name] for key, name in SETTLE_PROBES.items()}}
    result = lock_run(waves, context.vdd, PERIOD, cycles, start=counted - PERIOD / 2)
    sample = result.ref_edges[0] + result.phase_error[0] - QUIET
    state = [float(value_at(waves["time"], waves[node], sample)[0]) for node in ("vctrl", "zero")]
    return result, state


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def write_record(path, title, columns, rows, provenance):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {path.name}  {title}\n# Generated by benches/loop.py.\n")
        handle.writelines(f"# {line}\n" for line in provenance)
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="loop bench")
    parser.add_argument("--corner", default="tt", help="corner, for a run outside signoff")
    parser.add_argument("--out", help="run folder outside signoff, default build/loop-CORNER")
    parser.add_argument("--band", type=int, help="band code, with --vctrl, in place of the search, outside signoff")
    parser.add_argument("--vctrl", type=float, help="preset vctrl in V, with --band, outside signoff")
    parser.add_argument("--step-cycles", type=int, help=f"transistor cycles, default {STEP_CYCLES}; a long step "
                        "outside signoff")
    args = parser.parse_args()
    ledger = Ledger()
    given = [name for name in ("band", "vctrl", "step_cycles") if getattr(args, name) is not None]
    if args.step_cycles is None:
        args.step_cycles = STEP_CYCLES
    if args.step_cycles < COUNTED_CYCLES + 1 or args.step_cycles < LAG_CYCLES + 8:
        raise MeasurementError(f"--step-cycles must be at least {max(COUNTED_CYCLES + 1, LAG_CYCLES + 8)}")

    if "SIGNOFF_DIR" in os.environ:
        if given:
            raise MeasurementError("--band, --vctrl and --step-cycles are for runs outside signoff")
        setup = signoff_setup()
    else:
        if (args.band is None) != (args.vctrl is None):
            raise MeasurementError("--band and --vctrl go together")
        setup = own_setup(args.corner, args.out or ROOT / f"build/loop-{args.corner}", sys.argv)
    folder, header, netlist, vdd = setup.folder, setup.header, setup.netlist, setup.vdd
    blocks = dataclasses.replace(setup, folder=folder / "blocks")
    context = Context(folder=folder, header=header, netlist=netlist, vdd=vdd, corner=setup.corner, blocks=blocks)
    provenance = [f"run: {setup.run}", f"corner: {setup.corner}", f"commit: {commit()}", f"netlist: {relative(netlist)}"]

    # ---- operating point ----------------------------------------------------
    if args.band is not None:
        band, vctrl, levels = args.band, args.vctrl, None
    else:
        point = find_operating_point(folder, header, netlist, vdd, FREF, simulate, ledger)
        band, vctrl = point.band, point.vctrl_v
        levels = point.levels
    provenance.append(f"operating point: band {band}, vctrl {vctrl:.4f} V")

    # ---- whole-transistor step ----------------------------------------------
    waves, counted = transistor_step(context, band, vctrl, args.step_cycles, ledger)
    time_s = waves["time"]
    ref_edges, div_edges = step_edges(waves, vdd, counted, args.step_cycles)
    errors = pair_edges(ref_edges, div_edges, PERIOD)
    rises = vco_rises(time_s, waves["vco_p"], waves["vco_n"])
    counted_errors = count_errors(ref_edges[:COUNTED_CYCLES + 1], div_edges, rises, PERIOD, COUNTED_CYCLES)
    charges = cycle_charges(time_s, waves["i_up"] - waves["i_dn"], ref_edges, PERIOD)
    pulses = [(crossings(time_s, waves[side], vdd / 2), crossings(time_s, waves[side], vdd / 2, False))
              for side in ("up", "dn")]
    reset, delay = pfd_timing(ref_edges, errors, *pulses, PERIOD)
    step = {"ref_buffer_delay_s": buffer_delay(waves, vdd, ref_edges), "divider_delay_s": chain_delay(waves, vdd),
            "pfd_reset_s": reset, "pfd_delay_s": delay}
    rise = rise_time(waves, vdd, div_edges)

    # Loop state one QUIET before the step's first reference edge, and
    # the VCO's frequency over the quiet stretch before that.
    sample = ref_edges[LAG_CYCLES] - QUIET
    quiet = (ref_edges[LAG_CYCLES - 1] + QUIET, sample)
    state = {"vctrl": float(value_at(time_s, waves["vctrl"], sample)[0]),
             "zero": float(value_at(time_s, waves["zero"], sample)[0]),
             "vctrl_quiet": mean_over(time_s, waves["vctrl"], *quiet),
             "vco_hz": mean_frequency(rises, *quiet)}

    # ---- characterisation -----------------------------------------------------
    with ledger.part("characterisation"):
        parameters, extra = characterise(context, band, vctrl, step)
        if levels:
            shift = float(np.mean([DIVIDE * divided - curve(parameters, band, level) for level, divided in levels]))
        else:
            shift = state["vco_hz"] - curve(parameters, band, state["vctrl_quiet"])

    # ---- sign and count of the transistor step --------------------------------
    guard = sign_guard(extra["pump_offset_s"])
    if errors[0] <= guard:
        raise MeasurementError(f"div lags by {errors[0] * 1e12:.1f} ps at the first counted edge, not beyond the "
                               f"{guard * 1e12:.1f} ps guard")
    if errors[LAG_CYCLES] >= -guard:
        raise MeasurementError(f"the reference step leaves div {errors[LAG_CYCLES] * 1e12:.1f} ps off, not leading")
    wrong, lagging, leading = wrong_sign_cycles(errors, charges, guard, extra["pump_current_a"])

    # The switch currents must account for what the filter took in, which
    # also checks the sign convention of the devices' drain currents.
    bounds = np.r_[ref_edges - PERIOD / 2, ref_edges[-1] + PERIOD / 2]
    taken = filter_charges(time_s, waves["vctrl"], waves["zero"], rises, bounds, parameters["filter_c1_f"],
                           parameters["filter_c2_f"])
    judged = np.abs(errors) > guard
    disagreement = np.max(np.abs(taken[judged] - charges[judged])) / np.max(np.abs(charges[judged]))
    if disagreement > CHARGE_AGREEMENT:
        raise MeasurementError(f"the pump switches' charge and the filter's differ by {100 * disagreement:.0f} % "
                               "of the largest judged cycle")
    del waves

    # ---- Verilog-A settling runs --------------------------------------------
    with ledger.part("veriloga"):
        context.library = compile_model(VERILOG_A, folder / "veriloga")
        settle, _ = veriloga_settle(context, "settle", parameters, extra, band, vctrl, shift, rise, SETTLE_START,
                                    SETTLE_CYCLES)
        figures = settle_figures(settle.phase_error, settle.flags)
        large, large_state = veriloga_settle(context, "large", parameters, extra, band, vctrl, shift, rise,
                                             LARGE_START, LARGE_CYCLES)
        context.library = None

    # The detector's threshold is bracketed by the settling runs' flags; the
    # SystemVerilog phase step does not use it.
    below, above = threshold_bracket(np.r_[settle.phase_error, large.phase_error], np.r_[settle.flags, large.flags])
    parameters["window_threshold_s"] = (below + above) / 2
    fitted = fit.write_parameters(parameters, folder / "fitted.toml", generator="benches/loop.py")

    # ---- SystemVerilog loop against both --------------------------------------
    with ledger.part("systemverilog"):
        from_step = rnm.phase_step(fitted, band, state["vctrl"], state["zero"], float(errors[LAG_CYCLES]),
                                   args.step_cycles - LAG_CYCLES, FREF, folder / "rnm_step",
                                   vco_offset_hz=state["vco_hz"] - curve(parameters, band, state["vctrl_quiet"]))
        from_large = rnm.phase_step(fitted, band, *large_state, float(large.phase_error[0]), LARGE_CYCLES, FREF,
                                    folder / "rnm_large", vco_offset_hz=shift)
        agreement = {
            "transistors": agreement_pct(errors[LAG_CYCLES:], from_step, errors[LAG_CYCLES]),
            "veriloga": agreement_pct(large.phase_error, from_large, large.phase_error[0])}
        _, model_error = worst(agreement)

    # ---- records ----------------------------------------------------------------
    source = netlist_source(context.netlist)
    write_record(folder / "step_cycles.csv", f"Transistor step, one row a counted reference cycle ({source})",
                 ["cycle", "ref_edge_ns", "phase_error_ps", "pump_charge_fc", "filter_charge_fc", "model_error_ps"],
                 [[k, f"{ref_edges[k] * 1e9:.4f}", f"{errors[k] * 1e12:.2f}", f"{charges[k] * 1e15:.2f}",
                   f"{taken[k] * 1e15:.2f}",
                   f"{from_step[k - LAG_CYCLES] * 1e12:.2f}" if k >= LAG_CYCLES else ""] for k in range(args.step_cycles)],
                 provenance)
    for name, result, model in (("settle", settle, None), ("large", large, from_large)):
        write_record(folder / f"{name}_cycles.csv", "Verilog-A settling run, one row a counted reference cycle",
                     ["cycle", "phase_error_ps", "flag_next", "vctrl_mid_cycle_v", "model_error_ps"],
                     [[k, f"{result.phase_error[k] * 1e12:.2f}", int(result.flags[k]), f"{result.vctrl[k]:.4f}",
                       f"{model[k] * 1e12:.2f}" if model is not None else ""] for k in range(len(result.phase_error))],
                     provenance)

    print_figures({"band": band, "vctrl_v": vctrl, "vco_loop_shift_mhz": shift / 1e6,
                   "vco_fit_residual_mhz": extra["vco_residual_hz"] / 1e6, "varactor_ff": extra["varactor_f"] * 1e15,
                   "divider_delay_ps": step["divider_delay_s"] * 1e12, "pfd_reset_ps": step["pfd_reset_s"] * 1e12,
                   "window_threshold_ps": parameters["window_threshold_s"] * 1e12,
                   "pump_offset_ps": extra["pump_offset_s"] * 1e12,
                   "settle_initial_phase_error_ns": figures["initial_ns"],
                   "settle_flagged_cycles_last64": figures["flagged"],
                   "settle_final_phase_error_ps": figures["final_ps"],
                   "large_initial_phase_error_ns": -large.phase_error[0] * 1e9,
                   "step_start_lag_ps": errors[0] * 1e12, "step_lead_ps": -errors[LAG_CYCLES] * 1e12,
                   "count_errors": counted_errors, "judged_lagging_cycles": lagging,
                   "judged_leading_cycles": leading, "wrong_sign_cycles": wrong,
                   "model_error_transistor_pct": agreement["transistors"],
                   "model_error_veriloga_pct": agreement["veriloga"], "model_error_pct": model_error}, ledger)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
