#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py  Random jitter of the I clock from the noise budget
# ----------------------------------------------------------------------------
import argparse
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
EDGE_PARTS = ["circuits/phase_gen.sp", "circuits/tspc_div2.sp", "benches/serializer_load.sp", "circuits/bias_gen.sp"]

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
# leaves at least one rising and one falling div_out edge in 100 cycles.
EDGE_CYCLES = 100
EDGE_SETTLE_CYCLES = 50


# ----------------------------------------------------------------------------
# Stages along the edge path
# ----------------------------------------------------------------------------
# An edge's jitter is an estimate: the output noise of its stage, frozen at the
# threshold and integrated from 10 kHz to 100 GHz, over the edge's slew in the
# edge run. A frozen stage keeps its full gain for as long as the noise lasts,
# which a passing edge does not, so the estimate errs high. Of each TSPC stage
# only the output inverter is counted, not the clocked latch before it.
#
# Each stage is frozen with the nodes that drive it held by sources, which
# also keep the earlier stages' noise out. An inverter is held at its
# switching threshold, where its output sits at mid-supply. A CML stage is
# held at its inputs' levels at the instant its output crosses, taken from
# the edge run. Every other stage runs in one of two ngspice runs, so that no
# stage of a run drives another stage of the same run, and the inverters of a
# run find their thresholds in one sweep.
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
    # name            group          output                        record     level     held nodes or swept inputs
    ("cml_divider",   "output_path", "v(xphase.i_p,xphase.i_n)",   "i_v",     0.0,      CML_HOLDS),
    ("path_cml",      "output_path", "v(xphase.xpathi.cn)",        "cn_v",    "middle", INPUT_HOLDS),
    ("path_first",    "output_path", "v(xphase.xpathi.a1)",        "a1_v",    "half",   PATH_NODES["x"]),
    ("path_second",   "output_path", "v(xphase.xpathi.a2)",        "a2_v",    "half",   PATH_NODES["1"]),
    ("path_driver",   "output_path", "v(clk_0)",                   "clk_v",   "half",   PATH_NODES["2"]),
    ("tap",           "dividers",    "v(tap)",                     "tap_v",   "half",   ("clk_0",)),
    ("tspc_1",        "dividers",    "v(div2)",                    "div2_v",  "half",   ("xdiv1.q",)),
    ("tspc_2",        "dividers",    "v(div4)",                    "div4_v",  "half",   ("xdiv2.q",)),
    ("tspc_3",        "dividers",    "v(div8)",                    "div8_v",  "half",   ("xdiv3.q",)),
    ("tspc_4",        "dividers",    "v(div_out)",                 "div16_v", "half",   ("xdiv4.q",)),
]

# Outputs of the other run's stages, and the clocks of this run's TSPC
# stages, that a run holds at 0 V, so that it carries no chain of free stages.
SPECTATORS = {0: ["xphase.xpathi.cn", "tap", "div4"], 1: ["div2", "div8"]}
SWEEP_STEP_V = 0.005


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
# Dividers and buffers
# ----------------------------------------------------------------------------
def edge_run(setup, swing, common, frequency):
    params = [f".param amplitude={swing / 2:.4f}", f".param common={common:.4f}", f".param fvco={frequency:.6e}",
              f".param cycles={EDGE_CYCLES}"]
    template = DECKS / "edges.sp"
    control = template.read_text().split(".control", 1)[1].split(".endc", 1)[0].strip().split("\n")
    fit.simulate(setup, "edges", edge_deck(setup, template, params, control))
    names = [stage[3] for stage in STAGES] + ["i_p_v", "i_n_v", "q_p_v", "q_n_v", "ckp_v", "ckn_v"]
    return fit.read_table(setup.folder / "edges/edges.txt", names)


def stage_level(record, column, rule, after, vdd):
    if rule == "half":
        return vdd / 2
    if rule == "middle":
        late = record["scale"] >= after
        return 0.5 * (record[column][late].max() + record[column][late].min())
    return float(rule)


def crossing_instant(record, column, level, after, name):
    time_axis, above = record["scale"], record[column] > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    index = index[time_axis[index] >= after]
    if not len(index):
        raise MeasurementError(f"{name}: its output does not cross {level:.3f} V after settling")
    return time_axis[index[-1]]


def group_deck(setup, group, record, after, vdd, params):
    """One frozen run: its stages' holds, one sweep for the inverters' thresholds, then a noise run a stage."""
    stages = STAGES[group::2]
    extra = [f"vspectator{number} {node} 0 dc 0" for number, node in enumerate(SPECTATORS[group])]
    extra.append("vmaster master 0 dc 0")
    sweep, inputs, levels = [], {}, {}
    for stage in stages:
        name, _, output, column, rule, holds = stage
        levels[name] = stage_level(record, column, rule, after, vdd)
        if isinstance(holds, dict):
            at = crossing_instant(record, column, levels[name], after, name)
            for number, (node, source) in enumerate(holds.items()):
                extra.append(f"vhold_{name}_{number} {node} 0 dc {np.interp(at, record['scale'], record[source]):.5f} ac 1")
            inputs[name] = f"vhold_{name}_0"
        else:
            for number, node in enumerate(holds):
                extra += [f"vhold_{name}_{number} {node} mid_{name}_{number} dc 0 ac 1",
                          f"ehold_{name}_{number} mid_{name}_{number} 0 master 0 1"]
            inputs[name] = f"vhold_{name}_0"
            sweep.append(stage)

    control = ["set wr_singlescale", "set wr_vecnames"]
    if sweep:
        control.append(f"dc vmaster 0 {vdd:.4f} {SWEEP_STEP_V}")
        for name, _, output, *_ in sweep:
            control += [f"let trip_{name} = -1", f"meas dc trip_{name} when {output}={levels[name]:.4f} cross=1",
                        f"if trip_{name} < 0", f'  echo "Error: {name} never reaches {levels[name]:.3f} V at its output"',
                        "end"]
        control.append("alter vmaster = 0")
        for name, *_, holds in sweep:
            control += [f"alter vhold_{name}_{number} = $&trip_{name}" for number in range(len(holds))]
            control.append(f'echo "trip_{name} = $&trip_{name}"')
    control.append("op")
    for number, (name, _, output, *_) in enumerate(stages):
        control += [f"noise {output} {inputs[name]} dec 10 {FROZEN_START_HZ:g} {FROZEN_STOP_HZ:g}",
                    f"setplot noise{2 * number + 1}", "let density_v2 = onoise_spectrum^2",
                    f"wrdata frozen_{name}.txt density_v2"]
    return edge_deck(setup, DECKS / "edges.sp", params + extra, control), levels


def edge_jitters(setup, swing, common, frequency, vdd):
    """{stage: (group, rms jitter of its edge in s, slew in V/s)} from the edge run and the two frozen runs."""
    record = edge_run(setup, swing, common, frequency)
    after = EDGE_SETTLE_CYCLES / frequency
    params = [f".param amplitude={swing / 2:.4f}", f".param common={common:.4f}"]
    decks = [group_deck(setup, group, record, after, vdd, params) for group in (0, 1)]

    fit.parallel([(setup, f"frozen_{group}", decks[group][0]) for group in (0, 1)], WORKERS)
    found = {}
    for index, (name, kind, _, column, *_) in enumerate(STAGES):
        group = index % 2
        table = fit.read_table(setup.folder / f"frozen_{group}/frozen_{name}.txt", ["density_v2"])
        slew = noise.edge_slew(record["scale"], record[column], decks[group][1][name], after)
        found[name] = (kind, noise.edge_jitter_s(table["scale"], table["density_v2"], slew), slew)
    return found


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
        stages = edge_jitters(setup, point["swing"], point["vcm"], vco_data.carrier_hz, setup.vdd)
    dividers = math.sqrt(sum(sigma ** 2 for group, sigma, _ in stages.values() if group == "dividers"))
    output_path = math.sqrt(sum(sigma ** 2 for group, sigma, _ in stages.values() if group == "output_path"))
    print(f"noise: VCO data from {vco_source}; pump on {duty * 100:.2f} % of the reference period "
          f"(PFD reset {table['pfd_reset_s'] * 1e12:.0f} ps plus {PUMP_TURN_ON_S * 1e12:.0f} ps turn-on); devices "
          f"between two measured nodes: {noise.measured_sources(vco_data, device_sources) or 'none'}", file=sys.stderr)

    # ---- budget ----
    frequency = noise.offset_grid()
    sources = noise.budget(loop, vco_data, frequency, (white, flicker, duty), loop.r_ohm, setup.temp, dividers, output_path,
                           device_sources=device_sources)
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
        writer.writerow(["stage", "group", "jitter_fs", "slew_v_per_ps"])
        for name, (group, sigma, slew) in stages.items():
            writer.writerow([name, group, f"{sigma * 1e15:.3f}", f"{slew * 1e-12:.5f}"])

    # ---- figures ----
    figures = {"jitter_rms_ps": jitter * 1e12}
    figures |= {f"share_{name}_pct": value for name, value in shares.items()}
    figures |= {"vco_pn_1mhz_dbc": at_1mhz,
                "vco_fom_db": noise.figure_of_merit(at_1mhz, vco_data.carrier_hz, 1e6, vco_data.power_w),
                "vco_carrier_ghz": vco_data.carrier_hz / 1e9, "vco_power_mw": vco_data.power_w * 1e3,
                "loop_bandwidth_mhz": loop_model.bandwidth_hz(loop) / 1e6, "loop_kvco_mhz_per_v": loop.kvco_hz_per_v / 1e6,
                "loop_icp_ua": loop.icp_a * 1e6, "loop_c2_pf": loop.c2_f * 1e12, "pump_duty_pct": duty * 100,
                "pump_white_pa_per_rthz": math.sqrt(white) * 1e12, "pump_flicker_corner_mhz": flicker / white / 1e6,
                "edge_jitter_dividers_fs": dividers * 1e15, "edge_jitter_output_path_fs": output_path * 1e15}
    print_figures(figures, ledger)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, ValueError, ImportError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
