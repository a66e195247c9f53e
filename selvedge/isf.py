# ----------------------------------------------------------------------------
# isf.py  VCO impulse sensitivity and frozen-point noise
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from selvedge import fit, rnm
from selvedge.noise_data import BiasNoise, DeviceNoise, NodeIsf, VcoNoiseData
from selvedge.runs import Setup, own_setup
from selvedge.spice import cpu_seconds, read_netlist
from selvedge.waves import MeasurementError, crossings, mean_over, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches/noise"
WAVES = ["v(outp)", "v(outn)", "v(xvco.tail)", "i(vcore)", "i(vbias)"]
BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# The VCO reaches its amplitude within 2 ns of the .ic kick at tt, but its
# frequency still moves by 1 MHz up to 10 ns at ss, so the kicks start there.
TIME_STEP_S = 1e-12
SETTLE_S = 6e-9
REFERENCE_STOP_S = 12e-9
GATE_STEP_V = 5e-3

# kicks
# At tt the amplitude returns with 0.28 ns after a kick, so the fits start
# 1.5 ns after one and the kicks lie 16 cycles (3.3 ns) apart. A 5 fC kick is
# 0.8 % of q_max. Doubling it moved the normalised ISF by 2.3 % rms
# (python3 -m selvedge.isf --linearity), a second-order part of the response
# that a larger kick would grow.
KICKS = 20
KICK_CHARGE_C = 5e-15
KICK_EDGE_S = 1e-12
KICK_FLAT_S = 1e-12
KICK_SPACING_CYCLES = 16
FIRST_KICK_S = 10e-9
AFTER_GAP_S = 1.5e-9
BEFORE_GAP_S = 0.05e-9
MIN_CROSSINGS = 8
RESIDUAL_SHARE = 0.05
INJECTION_A = 20e-6

# frozen points
POINTS = 32
FLICKER_HZ = 100e3
BIAS_LOW_HZ = 1e3
BIAS_HIGH_HZ = 100e3
BIAS_FAR_HZ = 10e6

# The coil is coil_2n of circuits/vco.sp. Its 2 nH and the carrier give the
# tank's large-signal capacitance, which is what a kick sees.
COIL_H = 2e-9

CORE_DEVICES = ("xmn1", "xmn2", "xmp1", "xmp2")
TAIL_DEVICE = "xmtail"
TANK_NODES = ("outp", "outn")


# ----------------------------------------------------------------------------
# Crossings, shifts and normalisation
# ----------------------------------------------------------------------------
def phase_shift(rises, falls, kick_s, period_s, window_s, after_gap_s=AFTER_GAP_S, before_gap_s=BEFORE_GAP_S):
    """Phase step in rad (positive when the waveform moves ahead) and the fit's rms residual in s.

    window_s is the kick spacing. Rising and falling crossings from after_gap_s
    past the previous kick up to the next one are fitted together as one line
    with a slow curvature, an offset of the falling ones and a step at the kick."""
    times = np.concatenate([rises, falls])
    falling = np.concatenate([np.zeros(len(rises)), np.ones(len(falls))])
    before = (times > kick_s - window_s + after_gap_s) & (times < kick_s - before_gap_s)
    after = (times > kick_s + after_gap_s) & (times < kick_s + window_s)
    if before.sum() < MIN_CROSSINGS or after.sum() < MIN_CROSSINGS:
        raise MeasurementError(f"the kick at {kick_s * 1e9:.3f} ns has {before.sum()} crossings before and "
                               f"{after.sum()} after it, where {MIN_CROSSINGS} each are needed")
    chosen = before | after
    times, falling, later = times[chosen], falling[chosen], after[chosen].astype(float)
    half = np.round((times - times.min()) / (period_s / 2))
    columns = [np.ones_like(half), half, half ** 2, later]
    if 0 < falling.sum() < len(falling):
        columns.append(falling)
    matrix = np.vstack(columns).T
    solution = np.linalg.lstsq(matrix, times, rcond=None)[0]
    residual = float(np.sqrt(np.mean((matrix @ solution - times) ** 2)))
    return -2 * math.pi * solution[3] / period_s, residual


def kick_phase(rises, kick_s, period_s):
    """Phase in rad of a kick from the last rising crossing before it."""
    earlier = rises[rises < kick_s]
    if len(earlier) == 0:
        raise MeasurementError(f"no rising crossing before the kick at {kick_s * 1e9:.3f} ns")
    return float((2 * math.pi * (kick_s - earlier[-1]) / period_s) % (2 * math.pi))


def gamma(shift_rad, charge_c, q_max_c):
    """Normalised sensitivity, delta phase * q_max / delta q."""
    if charge_c == 0 or q_max_c <= 0:
        raise MeasurementError("a kick needs a charge and the node a positive q_max")
    return np.asarray(shift_rad, float) * q_max_c / charge_c


def node_q_max(carrier_hz, amplitude_v, coil_h=COIL_H):
    """C_node * V_node. Each node sees twice the differential tank capacitance to ground."""
    capacitance = 1 / ((2 * math.pi * carrier_hz) ** 2 * coil_h)
    return 2 * capacitance * amplitude_v


def split_noise(low_hz, low_density, high_hz, high_density):
    """White density W and flicker numerator K of S = K / f + W from readings at two offsets.

    A device that is off reads more at the carrier than at the low offset,
    where its channel is silent and only coupled noise rises with frequency.
    Its flicker is then taken as zero and its white density as the reading at
    the high offset."""
    readings = (low_hz, low_density, high_hz, high_density)
    if not all(math.isfinite(value) and value > 0 for value in readings):
        raise MeasurementError(f"noise readings {readings} are not all positive and finite")
    if low_hz >= high_hz:
        raise MeasurementError("the flicker reading must lie below the white one")
    flicker = max((low_density - high_density) / (1 / low_hz - 1 / high_hz), 0.0)
    return high_density - flicker / high_hz, flicker


def kick_times(period_s, kicks=KICKS, first_s=FIRST_KICK_S, cycles=KICK_SPACING_CYCLES):
    """Kick centres, each a kicks-th of a cycle later in phase than the one before."""
    spacing = (cycles + 1 / kicks) * period_s
    return first_s + spacing * np.arange(kicks), spacing


def kick_source(node, times, charge_c):
    """A current source that puts charge_c into node at each time, as a trapezoid."""
    peak = charge_c / (KICK_EDGE_S + KICK_FLAT_S)
    corners = ["0 0"]
    for centre in times:
        start = centre - KICK_FLAT_S / 2 - KICK_EDGE_S
        for offset, value in ((0, 0), (KICK_EDGE_S, peak), (KICK_EDGE_S + KICK_FLAT_S, peak),
                              (2 * KICK_EDGE_S + KICK_FLAT_S, 0)):
            corners.append(f"{start + offset:.6e} {value:.6e}")
    return f"Ikick 0 {node} pwl({' '.join(corners)})"


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
def read_waves(path):
    if not Path(path).exists():
        raise MeasurementError(f"{path} was not written")
    table = read_wrdata(path, WAVES)
    if len(table["time"]) < 100:
        raise MeasurementError(f"{path}: {len(table['time'])} time points are no transient of the VCO")
    return table


def printed_densities(log, names, where):
    """{name: density} from 'name = number' lines; a missing, negative or zero one raises."""
    values = fit.printed(log, names, where)
    bad = [name for name, value in values.items() if value <= 0]
    if bad:
        raise MeasurementError(f"{where}: {', '.join(bad)} is not a positive density")
    return values


def device_lines(cells, names):
    """{name: words of its instance line, continuations joined} of the VCO's devices."""
    block = cells.get("vco")
    if block is None:
        raise MeasurementError("the netlist has no subcircuit vco")
    text = re.sub(r"\n[ \t]*\+", " ", block)
    found = {}
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].lower() in names:
            found[words[0].lower()] = words
    absent = [name for name in names if name not in found]
    if absent:
        raise MeasurementError(f"the vco subcircuit has no device {', '.join(absent)}")
    return found


def placed(words, name, nodes):
    """An instance line of words renamed and moved to four new terminal nodes."""
    return " ".join([name, *nodes, *words[5:]])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def own_environment(folder):
    environment = os.environ | {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    if (folder / ".spiceinit").exists():
        environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def extended(text, lines):
    """A deck from fit.deck with lines placed before its closing .end."""
    body = text.rstrip().split("\n")
    if body[-1].strip().lower() != ".end":
        raise MeasurementError("a deck does not close with .end")
    return "\n".join([*body[:-1], *lines, ".end", ""])


@dataclasses.dataclass
class Oscillation:
    """The unkicked VCO over whole cycles after settling."""

    carrier_hz: float
    period_s: float
    amplitude_v: dict
    power_w: float
    tail_v: float
    table: dict
    rises: np.ndarray


def oscillation(table, vdd, start_s=SETTLE_S):
    time_axis = table["time"]
    difference = table["v(outp)"] - table["v(outn)"]
    rises = crossings(time_axis, difference, 0.0)
    rises = rises[rises >= start_s]
    if len(rises) < 11:
        raise MeasurementError(f"{len(rises)} rising crossings after {start_s * 1e9:g} ns, where 11 are needed")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.01):
        raise MeasurementError("the VCO's periods after settling differ by more than 1 %")
    first, last = rises[0], rises[-1]
    period = (last - first) / (len(rises) - 1)
    inside = (time_axis >= first) & (time_axis <= last)
    amplitude = {node: float(np.ptp(table[f"v({node})"][inside]) / 2) for node in TANK_NODES}
    power = -mean_over(time_axis, table["i(vcore)"] + table["i(vbias)"], first, last) * vdd
    if power <= 0 or min(amplitude.values()) < 0.05:
        raise MeasurementError(f"the VCO draws {power * 1e3:.3f} mW at {min(amplitude.values()):.3f} V amplitude")
    return Oscillation(carrier_hz=1 / period, period_s=period, amplitude_v=amplitude, power_w=power,
                       tail_v=mean_over(time_axis, table["v(xvco.tail)"], first, last), table=table, rises=rises)


def read_isf(setup, reference, node, charge_c, name, times, spacing):
    table = read_waves(setup.folder / name / "waves.txt")
    time_axis = table["time"]
    difference = table["v(outp)"] - table["v(outn)"]
    rises = crossings(time_axis, difference, 0.0)
    falls = crossings(time_axis, difference, 0.0, rising=False)
    shifts, residuals, phases = [], [], []
    for centre in times:
        shift, residual = phase_shift(rises, falls, centre, reference.period_s, spacing)
        shifts.append(shift)
        residuals.append(residual)
        phases.append(kick_phase(rises, centre, reference.period_s))
    shifts, residuals, phases = np.array(shifts), np.array(residuals), np.array(phases)
    largest = np.max(np.abs(shifts)) * reference.period_s / (2 * math.pi)
    if np.max(residuals) > RESIDUAL_SHARE * largest:
        raise MeasurementError(f"kicks into {node}: a fit leaves {np.max(residuals) * 1e15:.2f} fs rms against "
                               f"shifts up to {largest * 1e15:.1f} fs")
    peaks = half_cycle_peaks(time_axis, difference, rises, falls)
    settling = amplitude_time_constant(rises, falls, peaks, times, reference.period_s)
    order = np.argsort(phases)
    q_max = node_q_max(reference.carrier_hz, reference.amplitude_v[node])
    isf = NodeIsf(node=node, phase_rad=phases[order], gamma=gamma(shifts[order], charge_c, q_max), q_max_c=q_max)
    return isf, float(np.max(residuals)), settling


def amplitude_time_constant(rises, falls, difference_peaks, kick_times_s, period_s, span_s=2e-9):
    """Median time constant in s of the amplitude's return after the kicks, from half-cycle peaks.

    difference_peaks holds the largest |v(outp) - v(outn)| between each pair of
    successive crossings, in the order of the merged crossing times. Successive
    peaks are averaged in pairs, because the two halves of a cycle differ by
    about as much as a small kick moves them. Each kick's peaks are fitted as
    A exp(-t / tau) + B on a grid of tau, so that a slow drift goes into B."""
    edges = np.sort(np.concatenate([rises, falls]))
    middles = (edges[:-1] + edges[1:]) / 2
    cycles = len(difference_peaks) // 2
    middles = (middles[:2 * cycles:2] + middles[1:2 * cycles:2]) / 2
    peaks = (difference_peaks[:2 * cycles:2] + difference_peaks[1:2 * cycles:2]) / 2
    grid = np.geomspace(period_s / 4, span_s, 60)
    constants = []
    for centre in kick_times_s:
        settled = peaks[(middles > centre - 1e-9) & (middles < centre - period_s)]
        following = (middles > centre + period_s) & (middles < centre + span_s)
        if len(settled) < 3 or following.sum() < 6:
            continue
        scatter = max(float(np.std(settled)), 1e-7)
        later, deviation = middles[following] - centre, peaks[following] - np.median(settled)
        best = None
        for tau in grid:
            matrix = np.vstack([np.exp(-later / tau), np.ones_like(later)]).T
            solution, residual = np.linalg.lstsq(matrix, deviation, rcond=None)[:2]
            error = float(residual[0]) if len(residual) else 0.0
            if best is None or error < best[0]:
                best = (error, tau, solution[0])
        if abs(best[2]) > 5 * scatter and grid[0] < best[1] < grid[-1]:
            constants.append(best[1])
    if not constants:
        raise MeasurementError("no kick moved the amplitude clearly enough to time its return")
    return float(np.median(constants))


def half_cycle_peaks(time_axis, difference, rises, falls):
    edges = np.sort(np.concatenate([rises, falls]))
    index = np.searchsorted(time_axis, edges)
    return np.array([np.max(np.abs(difference[start:stop])) for start, stop in zip(index[:-1], index[1:])])


def frozen_points(reference, points=POINTS):
    """Phases and node voltages at points instants of the last whole cycle."""
    start = reference.rises[-2]
    phases = 2 * math.pi * np.arange(points) / points
    instants = start + phases / (2 * math.pi) * reference.period_s
    table = reference.table
    voltages = {net: np.interp(instants, table["time"], table[probe])
                for net, probe in (("outp", "v(outp)"), ("outn", "v(outn)"), ("tail", "v(xvco.tail)"))}
    return phases, voltages


def frozen_deck(setup, devices, voltages, carrier_hz):
    """frozen.sp with the core devices and a .noise of each at every point."""
    held = {"outp": "g_outp", "outn": "g_outn", "tail": "tail", "vdd": "vdd", "vss": "0"}
    lines = []
    for name in CORE_DEVICES:
        words = devices[name]
        drain, *others = (net.lower() for net in words[1:5])
        if drain not in TANK_NODES or any(net not in held for net in others):
            raise MeasurementError(f"{name} sits on {' '.join(words[1:5])}, not between a tank node and held nets")
        lines += [placed(words, f"X{name}", [f"d_{name}", *(held[net] for net in others)]),
                  f"Vd_{name} d_{name} 0 dc 0.6 ac 1", f"H_{name} o_{name} 0 Vd_{name} 1"]
    lines.append(".control")
    for point in range(len(voltages["outp"])):
        lines += [f"alter vg_outp = {voltages['outp'][point]:.6f}", f"alter vg_outn = {voltages['outn'][point]:.6f}",
                  f"alter vtail = {voltages['tail'][point]:.6f}"]
        for name in CORE_DEVICES:
            drain = devices[name][1].lower()
            lines += [f"alter vd_{name} = {voltages[drain][point]:.6f}",
                      f"noise v(o_{name}) vd_{name} lin 2 {FLICKER_HZ:g} {carrier_hz:.6e}", "setplot noise1",
                      "let low = onoise_spectrum[0]^2", "let high = onoise_spectrum[1]^2",
                      f'echo "frozen_{point}_{name}_low = $&low"', f'echo "frozen_{point}_{name}_high = $&high"',
                      "destroy all"]
    lines.append(".endc")
    return extended(fit.deck(setup, DECKS / "frozen.sp"), lines)


def read_frozen(log, devices, phases, carrier_hz):
    names = [f"frozen_{point}_{name}_{end}" for point in range(len(phases)) for name in CORE_DEVICES
             for end in ("low", "high")]
    values = printed_densities(log, names, "the frozen-point noise run")
    result = []
    for name in CORE_DEVICES:
        split = [split_noise(FLICKER_HZ, values[f"frozen_{point}_{name}_low"], carrier_hz,
                             values[f"frozen_{point}_{name}_high"]) for point in range(len(phases))]
        result.append(DeviceNoise(name=name, node=devices[name][1].lower(), phase_rad=phases,
                                  white_a2_per_hz=np.array([white for white, _ in split]),
                                  flicker_a2=np.array([flicker for _, flicker in split])))
    return result


def bias_deck(setup, devices, tail_v):
    words = devices[TAIL_DEVICE]
    lines = [placed(words, "Xtail_load", ["d_load", "tail_gate", "0", "0"]),
             placed(words, "Xtail_copy", ["d_copy", "g_copy", "0", "0"])]
    params = {"vtail": f"{tail_v:.6f}", "f_low": f"{BIAS_LOW_HZ:g}", "f_high": f"{BIAS_HIGH_HZ:g}",
              "f_far": f"{BIAS_FAR_HZ:g}"}
    return extended(fit.deck(setup, DECKS / "bias.sp", params), lines)


def read_bias(log, gain_hz_per_v):
    """BiasNoise of the filter's output, with the filter's pole, and of the tail device, unfiltered."""
    names = ["gate_low", "gate_high", "gate_far", "tail_low", "tail_high"]
    values = printed_densities(log, names, "the bias noise run")
    result = []
    for name, key in (("bias filter", "gate"), ("tail device", "tail")):
        white, flicker = split_noise(BIAS_LOW_HZ, values[f"{key}_low"], BIAS_HIGH_HZ, values[f"{key}_high"])
        result.append(BiasNoise(name=name, gain_hz_per_v=gain_hz_per_v, white_v2_per_hz=white, flicker_v2=flicker,
                                pole_hz=math.inf))
    unfiltered = result[0].white_v2_per_hz + result[0].flicker_v2 / BIAS_FAR_HZ
    if values["gate_far"] >= unfiltered:
        raise MeasurementError("the tail gate's noise does not fall above the filter's pole")
    pole = BIAS_FAR_HZ / math.sqrt(unfiltered / values["gate_far"] - 1)
    result[0].pole_hz = pole
    return result, pole


def without_control(text):
    lines = text.split("\n")
    words = [line.split()[0].lower() if line.split() else "" for line in lines]
    if ".control" not in words or ".endc" not in words:
        raise MeasurementError("the kick deck has no .control section")
    return "\n".join(lines[:words.index(".control")] + lines[words.index(".endc") + 1:])


def vco_variant(cells, name, drop=(), tail_port=False):
    """The vco subcircuit renamed, without the devices in drop, and with its tail node on an extra last port."""
    block = re.sub(r"\n[ \t]*\+", " ", cells["vco"]).split("\n")
    kept = [line for line in block if not (line.split() and line.split()[0].lower() in drop)]
    if len(block) - len(kept) != len(drop):
        raise MeasurementError("the vco subcircuit does not hold each device to be left out once")
    kept[0] = re.sub(r"(?i)^(\s*\.subckt\s+)vco\b", rf"\g<1>{name}", kept[0])
    if tail_port:
        kept[0] += " tail_port"
        kept.insert(1, "Vtail_port tail tail_port 0")
    return kept


def placed_vco(text, name, extra_node=None):
    """The deck with its Xvco instance moved to another subcircuit."""
    instance = re.compile(r"(?im)^(Xvco\s.*\s)vco\s*$")
    if len(instance.findall(text)) != 1:
        raise MeasurementError("the kick deck does not place the VCO once as Xvco")
    return instance.sub(rf"\g<1>{extra_node + ' ' if extra_node else ''}{name}", text)


def tank_deck(setup, cells, common, carrier_hz):
    """The kick deck with the core pairs taken out and a .noise of the tank across outp and outn."""
    text = placed_vco(without_control(fit.deck(setup, DECKS / "kick.sp", common)), "vco_tank")
    lines = [*vco_variant(cells, "vco_tank", drop=CORE_DEVICES),
             "* The tank has no DC path to ground without its pairs, so 1 GOhm holds each node.",
             "Vhold hold 0 {vdd/2}", "Rholdp outp hold 1g", "Rholdn outn hold 1g",
             "Itank outn outp dc 0 ac 1", ".options sparse", ".control",
             f"noise v(outp,outn) itank lin 2 {carrier_hz:.6e} {carrier_hz * 1.001:.6e}", "setplot noise1",
             "let tank = inoise_spectrum[0]^2", 'echo "tank_a2_per_hz = $&tank"', ".endc"]
    return extended(text, lines)


def read_tank(log, phases):
    """Tank loss as Rp / 2 from each node to ground, so each node carries twice the differential density."""
    differential = printed_densities(log, ["tank_a2_per_hz"], "the tank noise run")["tank_a2_per_hz"]
    return differential, [DeviceNoise(name=f"tank {node}", node=node, phase_rad=phases,
                                      white_a2_per_hz=np.full(len(phases), 2 * differential),
                                      flicker_a2=np.zeros(len(phases))) for node in TANK_NODES]


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def injection_jobs(setup, cells, common, node, current_a=INJECTION_A):
    """Two runs with a steady current of either sign into node.

    The tail is reached through a copy of the vco subcircuit with the tail on an extra port."""
    kick = fit.deck(setup, DECKS / "kick.sp", common)
    words = [line.split()[0].lower() if line.split() else "" for line in kick.split("\n")]
    control = kick.split("\n")[words.index(".control"):words.index(".endc") + 1]
    jobs = []
    for sign, label in ((1, "up"), (-1, "down")):
        text = without_control(kick)
        lines = [f"Iinject 0 {node} dc {sign * current_a:g}"]
        if node == "tail":
            text = placed_vco(text, "vco_probe", "tail")
            lines = [*vco_variant(cells, "vco_probe", tail_port=True), *lines]
        jobs.append((setup, f"inject_{node}_{label}", extended(text, [*lines, *control])))
    return jobs


def injected_gamma(setup, jobs, q_max_c, current_a=INJECTION_A):
    """DC part of a node's ISF from the frequency shift between the two injection runs."""
    up, down = (oscillation(read_waves(setup.folder / job[1] / "waves.txt"), setup.vdd).carrier_hz for job in jobs)
    return 2 * math.pi * q_max_c * (up - down) / (2 * current_a)


def make_setup(folder, header, netlist, vdd):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = read_netlist(header) | read_netlist(netlist)
    setup = Setup(folder=folder, header=Path(header).resolve(), netlist=Path(netlist).resolve(), corner="",
                  vdd=float(vdd), temp=float("nan"), environment=own_environment(folder),
                  stdcells="sg13g2_inv_1" not in cells)
    return setup, cells


def measure_vco_noise(folder, header, netlist, vdd, band, vctrl, report=None, linearity=False, dc_check=False):
    """Node ISFs, frozen-point core device noise and bias noise of the free-running VCO."""
    setup, cells = make_setup(folder, header, netlist, vdd)
    devices = device_lines(cells, [*CORE_DEVICES, TAIL_DEVICE])
    common = {"band": int(band), "vctrl": f"{float(vctrl):.6f}", "tstop": f"{REFERENCE_STOP_S:g}",
              "tstep": f"{TIME_STEP_S:g}"}

    # reference, tail gate steps and steady injection
    offsets = {"reference": 0.0, "gate_up": GATE_STEP_V, "gate_down": -GATE_STEP_V}
    injections = {node: injection_jobs(setup, cells, common, node)
                  for node in (("tail", *TANK_NODES) if dc_check else ("tail",))}
    fit.parallel([*((setup, name, fit.deck(setup, DECKS / "kick.sp", common | {"gate_offset": offset}))
                for name, offset in offsets.items()), *(job for jobs in injections.values() for job in jobs)])
    runs = {name: oscillation(read_waves(setup.folder / name / "waves.txt"), setup.vdd) for name in offsets}
    reference = runs["reference"]
    gain = (runs["gate_up"].carrier_hz - runs["gate_down"].carrier_hz) / (2 * GATE_STEP_V)
    tank_q_max = node_q_max(reference.carrier_hz, reference.amplitude_v["outp"])
    injected = {node: injected_gamma(setup, jobs, tank_q_max) for node, jobs in injections.items()}

    # kicks, one transient a node
    kicked = {}
    for node in TANK_NODES:
        times, spacing = kick_times(reference.period_s)
        stop = times[-1] + spacing
        text = fit.deck(setup, DECKS / "kick.sp", common | {"tstop": f"{stop:.6e}"})
        kicked[node] = (times, spacing, extended(text, [kick_source(node, times, KICK_CHARGE_C)]))
    jobs = [(setup, f"kick_{node}", kicked[node][2]) for node in TANK_NODES]
    if linearity:
        times, spacing, _ = kicked["outp"]
        text = fit.deck(setup, DECKS / "kick.sp", common | {"tstop": f"{times[-1] + spacing:.6e}"})
        jobs.append((setup, "kick_outp_double", extended(text, [kick_source("outp", times, 2 * KICK_CHARGE_C)])))
    fit.parallel(jobs)
    nodes, residuals, settling = [], {}, {}
    for node in TANK_NODES:
        times, spacing, _ = kicked[node]
        isf, residuals[node], settling[node] = read_isf(setup, reference, node, KICK_CHARGE_C, f"kick_{node}",
                                                        times, spacing)
        nodes.append(isf)
    # The tail capacitor shorts the tail's sensitivity at the carrier, so its
    # ISF is taken as flat at the DC part that steady injection gives.
    phases = 2 * math.pi * np.arange(KICKS) / KICKS
    nodes.append(NodeIsf(node="tail", phase_rad=phases, gamma=np.full(KICKS, injected["tail"]), q_max_c=tank_q_max))
    if linearity and report is not None:
        times, spacing, _ = kicked["outp"]
        double = read_isf(setup, reference, "outp", 2 * KICK_CHARGE_C, "kick_outp_double", times, spacing)[0]
        single = nodes[0].gamma
        report["linearity"] = {"largest_difference_share": float(np.max(np.abs(double.gamma - single)) /
                                                                 np.max(np.abs(single))),
                               "rms_difference_share": float(np.sqrt(np.mean((double.gamma - single) ** 2)) /
                                                             np.sqrt(np.mean(single ** 2)))}

    # frozen points and bias
    phases, voltages = frozen_points(reference)
    logs = fit.parallel([(setup, "frozen", frozen_deck(setup, devices, voltages, reference.carrier_hz)),
                     (setup, "bias", bias_deck(setup, devices, reference.tail_v)),
                     (setup, "tank", tank_deck(setup, cells, common, reference.carrier_hz))])
    core = read_frozen(logs[0], devices, phases, reference.carrier_hz)
    bias, pole = read_bias(logs[1], gain)
    tank_density, tank = read_tank(logs[2], phases)

    if report is not None:
        report.update({"period_s": reference.period_s, "amplitude_v": reference.amplitude_v,
                       "tail_v": reference.tail_v, "residual_s": residuals, "amplitude_tau_s": settling,
                       "kick_charge_c": KICK_CHARGE_C, "kick_spacing_s": float(kicked["outp"][1]),
                       "gate_steps_hz": {name: run.carrier_hz - reference.carrier_hz for name, run in runs.items()},
                       "tank_differential_a2_per_hz": tank_density, "bias_pole_hz": pole,
                       "injected_gamma_dc": injected,
                       "device_sources": {name: devices[name][3].lower() for name in CORE_DEVICES},
                       "tank_parallel_ohm": 4 * BOLTZMANN * (temperature(log=logs[1]) + 273.15) / tank_density})
    return VcoNoiseData(carrier_hz=reference.carrier_hz, power_w=reference.power_w, nodes=nodes,
                        devices=core + tank, bias=bias)


# ----------------------------------------------------------------------------
# Record and summary
# ----------------------------------------------------------------------------
def as_json(data):
    def plain(value):
        if isinstance(value, np.ndarray):
            return [float(item) for item in value]
        if isinstance(value, (np.floating, np.integer)):
            return float(value)
        if isinstance(value, list):
            return [plain(item) for item in value]
        if dataclasses.is_dataclass(value):
            return {field.name: plain(getattr(value, field.name)) for field in dataclasses.fields(value)}
        return value
    return plain(data)


def write_json(data, path, extra=None):
    record = as_json(data) | {"measurement": extra or {}}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    partial.replace(path)


def sensitivity(data, node, phases):
    """h(x) of a tank node in rad/C at phases, interpolated around the cycle."""
    isf = next(item for item in data.nodes if item.node == node)
    return np.interp(phases, isf.phase_rad, isf.gamma, period=2 * math.pi) / isf.q_max_c


def rough_phase_noise(data, offset_hz, sources=None):
    """{source: L(offset) in dBc/Hz} of each device, each bias source and their total.

    White noise adds as mean(h^2 S_w) and flicker as mean(h sqrt(K / f))^2 over
    the cycle. A device whose source sits on a measured node (the NMOS on the
    tail) takes the difference of its drain's and its source's h. A bias source
    moves the frequency by its gain."""
    omega = 2 * math.pi * offset_hz
    measured = {isf.node for isf in data.nodes}
    shares = {}
    for device in data.devices:
        h = sensitivity(data, device.node, device.phase_rad)
        source = (sources or {}).get(device.name)
        if source in measured:
            h = h - sensitivity(data, source, device.phase_rad)
        white = np.mean(h ** 2 * device.white_a2_per_hz)
        flicker = np.mean(h * np.sqrt(device.flicker_a2 / offset_hz)) ** 2
        shares[device.name] = (white + flicker) / omega ** 2 / 2
    for source in data.bias:
        frequency_noise = (source.gain_hz_per_v ** 2 * (source.white_v2_per_hz + source.flicker_v2 / offset_hz)
                           / (1 + (offset_hz / source.pole_hz) ** 2))
        shares[source.name] = frequency_noise / offset_hz ** 2 / 2
    shares["total"] = sum(shares.values())
    return {name: 10 * math.log10(value) if value > 0 else -math.inf for name, value in shares.items()}


def temperature(log):
    found = re.findall(r"Doing analysis at TEMP = ({fit.NUMBER})".replace("{fit.NUMBER}", fit.NUMBER), log)
    if not found:
        raise MeasurementError("an ngspice log does not give its temperature")
    return float(found[-1])


def summary(data, report, cpu_s):
    lines = [f"carrier_ghz = {data.carrier_hz / 1e9:.6f}", f"power_mw = {data.power_w * 1e3:.4f}"]
    for isf in data.nodes:
        lines += [f"gamma_rms_{isf.node} = {np.sqrt(np.mean(isf.gamma ** 2)):.4f}",
                  f"gamma_dc_{isf.node} = {np.mean(isf.gamma):.4f}",
                  f"gamma_peak_{isf.node} = {np.max(np.abs(isf.gamma)):.4f}",
                  f"q_max_{isf.node}_fc = {isf.q_max_c * 1e15:.2f}"]
    for node, value in report.get("amplitude_v", {}).items():
        lines.append(f"amplitude_{node}_v = {value:.4f}")
    for node, value in report.get("amplitude_tau_s", {}).items():
        lines.append(f"amplitude_tau_{node}_ns = {value * 1e9:.3f}")
    if "bias_pole_hz" in report:
        lines.append(f"bias_pole_mhz = {report['bias_pole_hz'] / 1e6:.3f}")
    if "tank_parallel_ohm" in report:
        lines.append(f"tank_parallel_ohm = {report['tank_parallel_ohm']:.1f}")
    for name, value in report.get("gate_steps_hz", {}).items():
        lines.append(f"frequency_step_{name}_mhz = {value / 1e6:.4f}")
    for node, value in report.get("residual_s", {}).items():
        lines.append(f"fit_residual_{node}_fs = {value * 1e15:.2f}")
    lines += [f"kick_charge_fc = {report['kick_charge_c'] * 1e15:.2f}",
              f"kick_spacing_ns = {report['kick_spacing_s'] * 1e9:.3f}"]
    for node, value in report.get("injected_gamma_dc", {}).items():
        lines.append(f"gamma_dc_injected_{node} = {value:.4f}")
    if "linearity" in report:
        lines += [f"linearity_{key} = {value:.4f}" for key, value in report["linearity"].items()]
    for device in data.devices:
        key = device.name.replace(" ", "_")
        white, flicker = np.mean(device.white_a2_per_hz), np.mean(device.flicker_a2)
        lines += [f"white_{key}_pa2_per_hz = {white * 1e24:.2f}", f"flicker_{key}_a2 = {flicker:.4e}",
                  f"flicker_corner_{key}_mhz = {flicker / white / 1e6:.3f}"]
    for source in data.bias:
        key = source.name.replace(" ", "_")
        lines += [f"gain_{key}_mhz_per_v = {source.gain_hz_per_v / 1e6:.3f}",
                  f"white_{key}_nv2_per_hz = {source.white_v2_per_hz * 1e18:.4f}",
                  f"flicker_{key}_v2 = {source.flicker_v2:.4e}"]
    for offset, label in ((100e3, "100khz"), (1e6, "1mhz")):
        for name, value in rough_phase_noise(data, offset, report.get("device_sources")).items():
            lines.append(f"phase_noise_{label}_{name.replace(' ', '_')}_dbc = {value:.2f}")
    lines.append(f"cpu_s = {cpu_s:.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="ISFs and frozen-point noise of the VCO at its operating point")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build/isf"))
    parser.add_argument("--band", type=int, help="band code, the corner's operating band when left out")
    parser.add_argument("--vctrl", type=float, help="control level in V, the corner's operating level when left out")
    parser.add_argument("--json", help="record file, OUT/vco_noise.json when left out")
    parser.add_argument("--linearity", action="store_true", help="also kick outp with twice the charge")
    parser.add_argument("--dc-check", action="store_true", help="also read each node's DC sensitivity by injection")
    args = parser.parse_args()

    started = cpu_seconds()
    fitted = rnm.load(ROOT / f"models/fitted/{args.corner}.toml")
    band = args.band if args.band is not None else int(fitted["operating_band"])
    vctrl = args.vctrl if args.vctrl is not None else float(fitted["operating_vctrl_v"])
    setup = own_setup(args.corner, args.out, sys.argv)
    report = {}
    data = measure_vco_noise(setup.folder, setup.header, setup.netlist, setup.vdd, band, vctrl, report,
                             linearity=args.linearity, dc_check=args.dc_check)
    report |= {"corner": args.corner, "band": band, "vctrl_v": vctrl}
    write_json(data, args.json or Path(args.out) / "vco_noise.json", report)
    print(summary(data, report, cpu_seconds() - started))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"isf: {error}", file=sys.stderr)
        sys.exit(1)
