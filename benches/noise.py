#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py  Random jitter of the I clock from the noise budget
# ----------------------------------------------------------------------------
import argparse
import collections
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge import fit, loop_model, noise, rnm  # noqa: E402
from selvedge.runs import STDCELLS, commit, own_setup, signoff_setup  # noqa: E402
from selvedge.spice import Ledger, print_figures  # noqa: E402
from selvedge.waves import MeasurementError  # noqa: E402

DECKS = ROOT / "benches/noise"
EDGE_PARTS = ["circuits/phase_gen.sp", "circuits/tspc_div2.sp", "benches/serializer_load.sp", "circuits/bias_gen.sp",
              "circuits/ref_buffer.sp", "circuits/pfd.sp", "circuits/window_detector.sp", "circuits/charge_pump.sp",
              "circuits/loop_filter.sp"]

FREF_HZ = fit.OPERATING_FREF_HZ
KVCO_STEP_V = 0.05
PUMP_FIT_HZ = (10e3, 10e6)
FROZEN_START_HZ = 10e3
FROZEN_STOP_HZ = 100e9
WORKERS = 2

# The PFD's reset pulse is measured at half supply. The pump's switches take
# about one 60 ps drive edge to turn fully on and off, half of it on each side
# of that width, so the pump conducts for the reset width plus one edge.
PUMP_TURN_ON_S = 60e-12

# The edge run settles for 50 VCO cycles before its slews are read, which
# leaves at least one rising and one falling div_out edge in 100 cycles, and
# one rising and one falling reference edge (the deck's tstart places them).
EDGE_CYCLES = 100
EDGE_SETTLE_CYCLES = 50
REFERENCES = ["sine", "pulse"]


# ----------------------------------------------------------------------------
# Stages along the edge paths
# ----------------------------------------------------------------------------
# An edge's error is an estimate: the output noise of its stage, frozen at
# its crossing from 10 kHz to 100 GHz, over the edge's slew in the edge run. A
# frozen stage keeps its full gain for as long as the noise lasts, which a
# passing edge does not, so for a stage at its threshold the estimate errs
# high. The printed edge jitter integrates the whole density. The budget
# instead keeps the density at its own offsets up to half the edge rate and
# spreads what lies above evenly below it, as sampling once an edge aliases
# it. The flicker part then stays at low offsets, where the reference
# transfer passes it at N and the loop passes the output path's.
#
# Each stage is frozen with the nodes that drive it held by sources, which
# also keep the earlier stages' noise out. An inverter is held at its
# switching threshold, where its output sits at mid-supply. A CML stage, a
# TSPC latch and the slave latch of a PFD flip-flop are held at their inputs'
# and clock's levels at the instant their output crosses, taken from the edge
# run, and their output then sits wherever those levels put it. Every stage
# runs in one of several ngspice runs, so that no stage of a run drives another
# stage of the same run, and the inverters of a run find their thresholds in
# one sweep.
Stage = collections.namedtuple("Stage", "name group run output record level edge holds")
EdgeRow = collections.namedtuple("EdgeRow", "stage group run edge reference frozen_v sigma_s slew_v_per_s "
                                             "noise_frequency_hz density_v2", defaults=(None, None))

CML_HOLDS = {"xphase.q_p": "q_p_v", "xphase.q_n": "q_n_v", "xphase.xcml.ckp": "ckp_v", "xphase.xcml.ckn": "ckn_v"}
INPUT_HOLDS = {"xphase.i_p": "i_p_v", "xphase.i_n": "i_n_v", "xphase.q_p": "q_p_v", "xphase.q_n": "q_n_v"}

# The two chains of a path are joined by cross-coupled pairs, so a stage of
# clk_0's chain is frozen with the same stage of the clk_180 chain, both
# inputs on one swept level. Each output then carries both chains' noise,
# as it does while the pair crosses.
PATH_NODES = {"x": ("xphase.xpathi.xa", "xphase.xpathi.xb"),
              "1": ("xphase.xpathi.a1", "xphase.xpathi.b1"),
              "2": ("xphase.xpathi.a2", "xphase.xpathi.b2")}

STAGES = [
    #     name           group          run  output                       record     level     edge    held or swept
    Stage("cml_divider", "output_path", 0,   "v(xphase.i_p,xphase.i_n)",  "i_v",     0.0,      "both", CML_HOLDS),
    Stage("path_cml",    "output_path", 1,   "v(xphase.xpathi.cn)",       "cn_v",    "middle", "both", INPUT_HOLDS),
    Stage("path_first",  "output_path", 0,   "v(xphase.xpathi.a1)",       "a1_v",    "half",   "both", PATH_NODES["x"]),
    Stage("path_second", "output_path", 1,   "v(xphase.xpathi.a2)",       "a2_v",    "half",   "both", PATH_NODES["1"]),
    Stage("path_driver", "output_path", 0,   "v(clk_0)",                  "clk_v",   "half",   "both", PATH_NODES["2"]),
    Stage("tap",         "dividers",    1,   "v(tap)",                    "tap_v",   "half",   "both", ("clk_0",)),
    Stage("tspc_1",      "dividers",    0,   "v(div2)",                   "div2_v",  "half",   "both", ("xdiv1.q",)),
    Stage("tspc_2",      "dividers",    1,   "v(div4)",                   "div4_v",  "half",   "both", ("xdiv2.q",)),
    Stage("tspc_3",      "dividers",    0,   "v(div8)",                   "div8_v",  "half",   "both", ("xdiv3.q",)),
    Stage("tspc_4",      "dividers",    1,   "v(div_out)",                "div16_v", "half",   "both", ("xdiv4.q",)),
]

# The PFD samples the rising edge of clk_ref, so the buffer's first inverter
# is read on its falling edge and the second on its rising edge. The first is
# held at the pad, which leaves the 50 Ohm source and the pad without effect
# on its frozen noise, and the source's own noise is the reference's term.
STAGES += [
    Stage("buffer_first",  "reference_buffer", 0, "v(xref.mid)", "v(xref.mid)", "half", "fall", ("ref_in",)),
    Stage("buffer_second", "reference_buffer", 1, "v(clk_ref)",  "v(clk_ref)",  "half", "rise", ("xref.mid",)),
]


def flip_flop(side):
    """Stages of one PFD flip-flop (sg13g2_dfrbp_1) from its clock to Q_N, on the rising clock that sets it.

    Q_N is the output the PFD uses. The slave latch node net5 is driven by the
    transmission gate from the master (net4) and by its own feedback (net2)."""
    cell, clock = f"xpfd.x{side}_ff", {"ref": "clk_ref", "div": "div_out"}[side]
    output = {"ref": "xpfd.up_qn", "div": "xpfd.dn_qn"}[side]
    slave = {f"{cell}.{node}": f"v({cell}.{node})" for node in ("clkneg", "clkpos", "net4", "net2")}
    return [
        Stage(f"pfd_{side}_clock_first",  "pfd", 0, f"v({cell}.clkneg)", f"v({cell}.clkneg)", "half", "fall", (clock,)),
        Stage(f"pfd_{side}_clock_second", "pfd", 3, f"v({cell}.clkpos)", f"v({cell}.clkpos)", "half", "rise",
              (f"{cell}.clkneg",)),
        Stage(f"pfd_{side}_slave",        "pfd", 2, f"v({cell}.net5)",   f"v({cell}.net5)",   "half", "rise", slave),
        Stage(f"pfd_{side}_output",       "pfd", 3, f"v({output})",      f"v({output})",      "half", "fall",
              (f"{cell}.net5",)),
    ]


STAGES += flip_flop("ref") + flip_flop("div")

# Each TSPC latch node is frozen at its rising and at its falling crossing,
# with its stage's clock and the latch node before it held, and the worse of
# the two counts. At those held levels a latch node sits at a rail, not at
# its threshold, and its noise is that of a conducting device, white with no
# flicker to keep in band. Only q's fall (clock high, b precharged) sets the
# rising div_out edge that the PFD samples. a and b switch on other edges and
# are counted all the same, so the latch term errs high.
CLOCKS = {1: "tap", 2: "div2", 3: "div4", 4: "div8"}
RECORDED = {"tap": "tap_v", "div2": "div2_v", "div4": "div4_v", "div8": "div8_v"}
LATCH_INPUTS = {"a": "q", "b": "a", "q": "b"}
LATCH_RUNS = {("a", "rise"): 2, ("a", "fall"): 3, ("b", "rise"): 4, ("b", "fall"): 5, ("q", "rise"): 6, ("q", "fall"): 7}


def latch(stage, node, edge):
    inside, clock, before = f"xdiv{stage}", CLOCKS[stage], LATCH_INPUTS[node]
    holds = {f"{inside}.{before}": f"v({inside}.{before})", clock: RECORDED[clock]}
    return Stage(f"tspc_{stage}_{node}", "tspc_latches", LATCH_RUNS[node, edge], f"v({inside}.{node})",
                 f"v({inside}.{node})", "half", edge, holds)


STAGES += [latch(stage, node, edge) for stage in CLOCKS for node in LATCH_INPUTS for edge in ("rise", "fall")]
RUNS = sorted({stage.run for stage in STAGES})
REFERENCE_SIDE = ["dividers", "reference_buffer", "pfd", "tspc_latches"]

# Nodes that a run holds at 0 V, so that it carries no chain of free stages:
# outputs of other runs' stages and the clocks of this run's TSPC stages.
# ngspice finds no operating point reliably for a flip-flop whose clock sits
# at its threshold, so its master (net4) and slave (net5) are held as well
# where they are free.
MASTERS = ["xpfd.xref_ff.net4", "xpfd.xdiv_ff.net4"]
SLAVES = ["xpfd.xref_ff.net5", "xpfd.xdiv_ff.net5"]
SPECTATORS = {0: ["xphase.xpathi.cn", "tap", "div4", *MASTERS, *SLAVES],
              1: ["div2", "div8", *MASTERS, *SLAVES],
              2: ["clk_ref"],
              3: ["clk_ref", *MASTERS],
              4: ["clk_ref"],
              5: ["clk_ref"],
              6: ["clk_ref"],
              7: ["clk_ref"]}
SWEEP_STEP_V = 0.005

# A TSPC node left free can float at a latch run's held levels (q with b high
# and the clock low), and ngspice's gmin stepping then fails. Every node of a
# run of TSPC latches alone gets 1 TOhm to ground, whose noise lies many
# decades below the devices'. The runs that freeze PFD nodes converge faster
# without it, and at ss one of them does not converge with it.
SHUNT_OHM = 1e12


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
def fitted(corner):
    path = ROOT / "models/fitted" / f"{corner}.toml"
    table = rnm.load(path)
    wanted = ["operating_band", "operating_vctrl_v", "pfd_reset_s", "divider_delay_s", "divide_ratio"]
    missing = [key for key in wanted if key not in table]
    if missing:
        raise MeasurementError(f"{path.relative_to(ROOT)} lacks {', '.join(missing)}")
    return table


def edge_deck(setup, template, extra, control):
    """The edge circuit with the schematic phase generator, plus extra lines and a control block of its own."""
    title, *body = template.read_text().rstrip().split("\n")
    lines = [title, f".include {setup.header}"]
    if setup.stdcells:
        lines.append(f".include {STDCELLS}")
    lines += [f".include {ROOT / part}" for part in EDGE_PARTS]
    inside = False
    for line in body:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".include" or word == ".end":
            continue
        if word == ".control":
            inside = True
        if not inside:
            lines.append(line)
        if word == ".endc":
            inside = False
    return "\n".join([*lines, *extra, ".control", *control, ".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Loop parameters
# ----------------------------------------------------------------------------
def loop_parameters(setup, table):
    """Loop at the operating point: filter, pump, KVCO and vctrl capacitance measured, band, vctrl and delay read."""
    band, level = int(table["operating_band"]), float(table["operating_vctrl_v"])
    filtered = fit.measure_filter(setup)
    pump = fit.measure_pump_tables(setup)
    current = 0.5 * (np.interp(level, pump["pump_v_v"], pump["pump_up_a"])
                     + np.interp(level, pump["pump_v_v"], pump["pump_dn_a"]))

    levels = [level - KVCO_STEP_V, level, level + KVCO_STEP_V]
    points = fit.vco_sweep(setup, [band], levels, name="vco_points")
    low, middle, high = (points[band, value] for value in levels)
    kvco = (high["frequency_hz"] - low["frequency_hz"]) / (2 * KVCO_STEP_V)
    if kvco <= 0:
        raise MeasurementError(f"the VCO does not tune upwards at band {band}, {level:.3f} V")
    capacitance = fit.measure_vctrl_capacitance(setup, band, level, filtered["filter_r_ohm"], "operating")

    loop = loop_model.Loop(r_ohm=filtered["filter_r_ohm"], c1_f=filtered["filter_c1_f"], c2_f=capacitance,
                           icp_a=float(current), kvco_hz_per_v=kvco, fref_hz=FREF_HZ,
                           divide_ratio=table["divide_ratio"], extra_delay_s=table["divider_delay_s"])
    return loop, band, level, middle


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
def pump_noise(setup, level):
    """(white A^2/Hz, flicker A^2) of the pump's output current with both sides on."""
    log = fit.simulate(setup, "pump_noise", fit.deck(setup, DECKS / "pump_noise.sp", {"vout": f"{level:.4f}"}))
    net = fit.printed(log, ["pump_net_ua"], "benches/noise/pump_noise.sp")["pump_net_ua"]
    if abs(net) > 25:
        raise MeasurementError(f"with both sides on the pump still drives {net:.1f} uA, so a side is not on")
    table = fit.read_table(setup.folder / "pump_noise/pump_noise.txt", ["current_a2"])
    inside = (table["scale"] >= PUMP_FIT_HZ[0]) & (table["scale"] <= PUMP_FIT_HZ[1])
    white, flicker = noise.fit_white_and_flicker(table["scale"][inside], table["current_a2"][inside])
    if white <= 0:
        raise MeasurementError("the pump's current noise has no white part")
    return white, flicker


# ----------------------------------------------------------------------------
# Dividers, buffers and detector
# ----------------------------------------------------------------------------
def edge_run(setup, swing, common, frequency):
    """{reference: record} of the edge run behind each reference, the two runs side by side."""
    template = DECKS / "edges.sp"
    control = template.read_text().split(".control", 1)[1].split(".endc", 1)[0].strip().split("\n")
    jobs = []
    for reference in REFERENCES:
        params = edge_params(swing, common, reference) + [f".param fvco={frequency:.6e}", f".param cycles={EDGE_CYCLES}"]
        jobs.append((setup, f"edges_{reference}", edge_deck(setup, template, params, control)))
    fit.parallel(jobs, WORKERS)
    names = {stage.record for stage in STAGES} | {column for stage in STAGES if isinstance(stage.holds, dict)
                                                  for column in stage.holds.values()}
    return {reference: fit.read_table(setup.folder / f"edges_{reference}/edges.txt", sorted(names))
            for reference in REFERENCES}


def edge_params(swing, common, reference):
    return [f".param amplitude={swing / 2:.4f}", f".param common={common:.4f}", f".param fref={FREF_HZ:.6e}",
            f".param pulse={REFERENCES.index(reference)}"]


def stage_level(record, column, rule, after, vdd):
    if rule == "half":
        return vdd / 2
    if rule == "middle":
        late = record["scale"] >= after
        return 0.5 * (record[column][late].max() + record[column][late].min())
    return float(rule)


def crossing_instant(record, stage, level, after):
    try:
        return noise.last_crossing(record["scale"], record[stage.record], level, after, stage.edge)
    except ValueError as error:
        raise MeasurementError(f"{stage.name}: its output has {error}") from None


def group_deck(setup, run, record, after, vdd, params):
    """One frozen run: its stages' holds, one sweep for the inverters' thresholds, then a noise run a stage."""
    stages = [stage for stage in STAGES if stage.run == run]
    extra = [f"vspectator{number} {node} 0 dc 0" for number, node in enumerate(SPECTATORS.get(run, []))]
    extra.append("vmaster master 0 dc 0 ac 1")
    if all(stage.group == "tspc_latches" for stage in stages):
        extra.append(f".option rshunt={SHUNT_OHM:g}")
    sweep, levels, inputs = [], {}, {}
    for stage in stages:
        levels[stage.name] = stage_level(record, stage.record, stage.level, after, vdd)
        if isinstance(stage.holds, dict):
            at = crossing_instant(record, stage, levels[stage.name], after)
            for number, (node, source) in enumerate(stage.holds.items()):
                level = np.interp(at, record["scale"], record[source])
                extra.append(f"vhold_{stage.name}_{number} {node} 0 dc {level:.5f} ac 1")
            inputs[stage.name] = f"vhold_{stage.name}_0"
        else:
            extra += [f"ehold_{stage.name}_{number} {node} 0 master 0 1" for number, node in enumerate(stage.holds)]
            inputs[stage.name] = "vmaster"
            sweep.append(stage)

    # A swept input is a VCVS from the master, since a source in series with
    # another one stops ngspice's gmin stepping. After the sweep the master
    # sits at 1 V and each gain at its stage's threshold.
    control = ["set wr_singlescale", "set wr_vecnames"]
    if sweep:
        control.append(f"dc vmaster 0 {vdd:.4f} {SWEEP_STEP_V}")
        for stage in sweep:
            trip, level = f"trip_{stage.name}", levels[stage.name]
            control += [f"let {trip} = -1", f"meas dc {trip} when {stage.output}={level:.4f} cross=1",
                        f"if {trip} < 0", f'  echo "Error: {stage.name} never reaches {level:.3f} V at its output"',
                        "end"]
        control.append("alter vmaster = 1")
        for stage in sweep:
            control += [f"alter ehold_{stage.name}_{number} gain = $&trip_{stage.name}"
                        for number in range(len(stage.holds))]
            control.append(f'echo "trip_{stage.name} = $&trip_{stage.name}"')
    control.append("op")
    for stage in stages:
        control += [f"let frozen_{stage.name} = {stage.output}", f"print frozen_{stage.name}"]
    for number, stage in enumerate(stages):
        control += [f"noise {stage.output} {inputs[stage.name]} dec 10 {FROZEN_START_HZ:g} {FROZEN_STOP_HZ:g}",
                    f"setplot noise{2 * number + 1}", "let density_v2 = onoise_spectrum^2",
                    f"wrdata frozen_{stage.name}.txt density_v2"]
    return edge_deck(setup, DECKS / "edges.sp", params + extra, control), levels


def check_runs(stages=None, spectators=None):
    """Refuses a run in which a stage's output is held, or a node is held twice."""
    stages, spectators = stages or STAGES, SPECTATORS if spectators is None else spectators
    for run in sorted({stage.run for stage in stages}):
        inside = [stage for stage in stages if stage.run == run]
        held = [*spectators.get(run, []), *(node for stage in inside for node in stage.holds)]
        twice = sorted({node for node in held if held.count(node) > 1})
        if twice:
            raise ValueError(f"frozen run {run} holds {', '.join(twice)} more than once")
        for stage in inside:
            driven = stage.output[2:-1].split(",")
            if set(driven) & set(held):
                raise ValueError(f"frozen run {run} holds the output of {stage.name}")


def edge_jitters(setup, swing, common, frequency, vdd):
    """Rows of every stage's edge: name, group, run, edge, reference, frozen output level, jitter in s, slew in V/s."""
    check_runs()
    records = edge_run(setup, swing, common, frequency)
    after = EDGE_SETTLE_CYCLES / frequency
    record = records[REFERENCES[0]]
    params = edge_params(swing, common, REFERENCES[0])
    decks = {run: group_deck(setup, run, record, after, vdd, params) for run in RUNS}

    logs = dict(zip(RUNS, fit.parallel([(setup, f"frozen_{run}", decks[run][0]) for run in RUNS], WORKERS)))
    rows = []
    for stage in STAGES:
        level = decks[stage.run][1][stage.name]
        table = fit.read_table(setup.folder / f"frozen_{stage.run}/frozen_{stage.name}.txt", ["density_v2"])
        frozen = fit.printed(logs[stage.run], [f"frozen_{stage.name}"], f"frozen run {stage.run}")[f"frozen_{stage.name}"]
        for reference in REFERENCES if stage.group == "reference_buffer" else REFERENCES[:1]:
            try:
                slew = noise.edge_slew(records[reference]["scale"], records[reference][stage.record], level, after,
                                       edge=stage.edge)
            except ValueError as error:
                raise MeasurementError(f"{stage.name} behind the {reference}: {error}") from None
            sigma = noise.edge_jitter_s(table["scale"], table["density_v2"], slew)
            rows.append(EdgeRow(stage.name, stage.group, stage.run, stage.edge, reference, frozen, sigma, slew,
                                table["scale"], table["density_v2"]))
    return rows


def edge_terms(rows):
    """({group: rms jitter of its edge}, {reference: the buffer's}, [rows counted]).

    A TSPC latch counts at the worse of its two crossings, and the buffer
    behind the worse of the two references."""
    worst = {}
    for row in rows:
        if row.group == "reference_buffer":
            continue
        key = (row.group, row.stage)
        if key not in worst or row.sigma_s > worst[key].sigma_s:
            worst[key] = row
    counted = list(worst.values())
    terms = {group: math.sqrt(sum(row.sigma_s ** 2 for row in counted if row.group == group))
             for group in ["output_path", *REFERENCE_SIDE] if group != "reference_buffer"}
    buffer = {reference: math.sqrt(sum(row.sigma_s ** 2 for row in rows
                                       if row.group == "reference_buffer" and row.reference == reference))
              for reference in REFERENCES}
    worse = max(buffer, key=buffer.get)
    terms["reference_buffer"] = buffer[worse]
    counted += [row for row in rows if row.group == "reference_buffer" and row.reference == worse]
    return terms, buffer, counted


def edge_timing(counted, frequency, carrier):
    """{group: S_t in s^2/Hz on the offsets}, the coloured densities of its counted edges added.

    The reference side is read once a reference period and the output path
    once a 2.4 GHz period. The worse crossing and reference were picked by
    their rms jitter."""
    timing = {}
    for row in counted:
        rate = carrier / 2 if row.group == "output_path" else FREF_HZ
        density = noise.coloured_edge_timing(frequency, row.noise_frequency_hz, row.density_v2, row.slew_v_per_s, rate)
        timing[row.group] = timing.get(row.group, 0) + density
    missing = [group for group in ["output_path", *REFERENCE_SIDE] if group not in timing]
    if missing:
        raise MeasurementError(f"no counted edge in {', '.join(missing)}")
    return timing


# ----------------------------------------------------------------------------
# VCO
# ----------------------------------------------------------------------------
def vco_noise(path, folder, header, netlist, vdd, band, level):
    """(VcoNoiseData, the node each core device's source sits on, where the data came from)"""
    if path:
        data, sources = noise.read_vco_data(path)
        return data, sources, f"file {path}"
    from selvedge.isf import measure_vco_noise
    report = {}
    data = measure_vco_noise(folder / "isf", header, netlist, vdd, band, level, report=report)
    if "device_sources" not in report:
        raise MeasurementError("the VCO noise measurement reported no device sources")
    return data, report["device_sources"], "selvedge.isf.measure_vco_noise"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def write_csv(path, run, corner, carrier, frequency, sources, free_running):
    with open(path, "w", newline="") as handle:
        handle.write("# phase_noise.csv  Phase noise by source at the I clock, S_phi in rad^2/Hz\n")
        handle.write(f"# run: {run}\n# corner: {corner}\n# commit: {commit()}\n# i_clock_hz: {carrier / 2:.6e}\n")
        handle.write("# L = 10 log10(S_phi / 2); vco_free_running is the VCO without the loop, divided by two\n")
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *sources, "total", "vco_free_running"])
        total = sum(sources.values())
        for index, offset in enumerate(frequency):
            writer.writerow([f"{offset:.6e}", *(f"{density[index] / 4:.6e}" for density in sources.values()),
                             f"{total[index] / 4:.6e}", f"{free_running[index] / 4:.6e}"])


def main():
    parser = argparse.ArgumentParser(description="random jitter of the I clock from the noise budget")
    parser.add_argument("--corner", default="tt", help="corner, for a run outside signoff")
    parser.add_argument("--out", default=str(ROOT / "build/noise"), help="run folder, outside signoff")
    parser.add_argument("--vco-data", help="VCO noise data as JSON instead of measuring it, outside signoff only")
    args = parser.parse_args()

    ledger = Ledger()
    if "SIGNOFF_DIR" in os.environ:
        setup = signoff_setup()
        args.vco_data = None
    else:
        setup = own_setup(args.corner, args.out, sys.argv)
    folder = setup.folder
    (folder / "phase_noise.csv").unlink(missing_ok=True)
    table = fitted(setup.corner)

    # ---- loop at the operating point ----
    with ledger.part("loop"):
        loop, band, level, point = loop_parameters(setup, table)
    print(f"noise: loop measured at band {band}, vctrl {level:.4f} V (read from models/fitted/{setup.corner}.toml): "
          f"R, C1 from the filter bench, Icp from the pump tables, KVCO from VCO points at +-{KVCO_STEP_V} V, C2 from "
          f"the vctrl step; divider delay and PFD reset width read from the fitted file", file=sys.stderr)

    # ---- sources ----
    with ledger.part("vco"):
        vco_data, device_sources, vco_source = vco_noise(args.vco_data, folder, setup.header, setup.netlist,
                                                         setup.vdd, band, level)
    with ledger.part("pump"):
        white, flicker = pump_noise(setup, level)
    duty = (table["pfd_reset_s"] + PUMP_TURN_ON_S) * FREF_HZ
    with ledger.part("edges"):
        rows = edge_jitters(setup, point["swing"], point["vcm"], vco_data.carrier_hz, setup.vdd)
    terms, buffer, counted = edge_terms(rows)
    print(f"noise: VCO data from {vco_source}; pump on {duty * 100:.2f} % of the reference period "
          f"(PFD reset {table['pfd_reset_s'] * 1e12:.0f} ps plus {PUMP_TURN_ON_S * 1e12:.0f} ps turn-on); devices "
          f"between two measured nodes: {noise.measured_sources(vco_data, device_sources) or 'none'}", file=sys.stderr)

    # ---- budget ----
    frequency = noise.offset_grid()
    timing = edge_timing(counted, frequency, vco_data.carrier_hz)
    sources = noise.budget(loop, vco_data, frequency, (white, flicker, duty), loop.r_ohm, setup.temp, timing["dividers"],
                           timing["output_path"], device_sources=device_sources,
                           reference_edges={group: timing[group] for group in REFERENCE_SIDE if group != "dividers"})
    variances = {name: noise.integrate(frequency, density) for name, density in sources.items()}
    total = sum(sources.values())
    jitter = noise.jitter_rms_s(frequency, total, vco_data.carrier_hz)
    shares = noise.shares_pct(variances)
    free = noise.free_running(vco_data, frequency, device_sources)
    at_1mhz = float(noise.dbc_per_hz(noise.free_running(vco_data, 1e6, device_sources)))
    write_csv(folder / "phase_noise.csv", f"{setup.run}; VCO data from {vco_source}", setup.corner, vco_data.carrier_hz,
              frequency, sources, free)
    with open(folder / "edges.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["stage", "group", "frozen_run", "edge", "reference", "frozen_level_v", "jitter_fs",
                         "slew_v_per_ps", "counted"])
        for row in rows:
            writer.writerow([row.stage, row.group, row.run, row.edge, row.reference, f"{row.frozen_v:.4f}",
                             f"{row.sigma_s * 1e15:.3f}", f"{row.slew_v_per_s * 1e-12:.5f}",
                             "yes" if any(row is item for item in counted) else "no"])

    # ---- figures ----
    figures = {"jitter_rms_ps": jitter * 1e12}
    figures |= {f"share_{name}_pct": value for name, value in shares.items()}
    figures |= {"vco_pn_1mhz_dbc": at_1mhz,
                "vco_fom_db": noise.figure_of_merit(at_1mhz, vco_data.carrier_hz, 1e6, vco_data.power_w),
                "vco_carrier_ghz": vco_data.carrier_hz / 1e9, "vco_power_mw": vco_data.power_w * 1e3,
                "loop_bandwidth_mhz": loop_model.bandwidth_hz(loop) / 1e6, "loop_kvco_mhz_per_v": loop.kvco_hz_per_v / 1e6,
                "loop_icp_ua": loop.icp_a * 1e6, "loop_c2_pf": loop.c2_f * 1e12, "pump_duty_pct": duty * 100,
                "pump_white_pa_per_rthz": math.sqrt(white) * 1e12, "pump_flicker_corner_mhz": flicker / white / 1e6,
                "edge_jitter_dividers_fs": terms["dividers"] * 1e15, "edge_jitter_output_path_fs": terms["output_path"] * 1e15,
                "edge_jitter_reference_buffer_sine_fs": buffer["sine"] * 1e15,
                "edge_jitter_reference_buffer_pulse_fs": buffer["pulse"] * 1e15,
                "edge_jitter_pfd_fs": terms["pfd"] * 1e15, "edge_jitter_tspc_latches_fs": terms["tspc_latches"] * 1e15}
    print_figures(figures, ledger)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, ValueError, ImportError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
