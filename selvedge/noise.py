# ----------------------------------------------------------------------------
# noise.py  Phase noise and jitter budget of the loop
# ----------------------------------------------------------------------------
# Every density here is single-sided. A phase density S_phi is in rad^2/Hz at
# the VCO output unless a name says otherwise, and L = S_phi / 2 in dBc/Hz.
# The ISF method follows LC Oscillators and Phase Noise, Section 11.7
# (RFIC Design with Open-Source Tools, Chapter 11), Eqs. 11.11 to 11.13.
import json
import math

import numpy as np

from selvedge import loop_model
from selvedge.noise_data import BiasNoise, DeviceNoise, NodeIsf, VcoNoiseData

BOLTZMANN = 1.380649e-23
KELVIN_OFFSET = 273.15

BAND_START_HZ = 10e3
BAND_STOP_HZ = 75e6
POINTS_PER_DECADE = 200

# The reference's own phase noise, -150 dBc/Hz flat, as S_phi at the reference.
REFERENCE_S_PHI = 2 * 10 ** (-150 / 10)


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def finite_array(values, what):
    if values is None:
        raise ValueError(f"{what} is missing")
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise ValueError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} has a value that is not finite")
    return array


def finite_number(value, what, positive=False):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{what} is missing")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{what} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{what} must be positive, not {number}")
    return number


def cycle_phases(phase_rad, what):
    """Phases of one cycle: strictly increasing and inside [0, 2 pi)."""
    phase = finite_array(phase_rad, f"{what} phases")
    if phase.ndim != 1 or len(phase) < 4:
        raise ValueError(f"{what} needs four phases of one cycle at least")
    if np.any(np.diff(phase) <= 0) or phase[0] < 0 or phase[-1] >= 2 * np.pi:
        raise ValueError(f"{what} phases must rise strictly inside one cycle, 0 to 2 pi")
    return phase


def matching(phase, values, what):
    array = finite_array(values, what)
    if array.shape != phase.shape:
        raise ValueError(f"{what} has {array.size} values for {phase.size} phases")
    return array


# ----------------------------------------------------------------------------
# ISF statistics
# ----------------------------------------------------------------------------
def cycle_mean(phase_rad, values):
    """<v> = (1 / 2 pi) closed integral of v(x) dx, trapezoids with the wrap from the last phase to the first."""
    phase = cycle_phases(phase_rad, "cycle mean")
    values = matching(phase, values, "cycle mean values")
    closed_phase = np.append(phase, phase[0] + 2 * np.pi)
    closed_values = np.append(values, values[0])
    return float(np.trapezoid(closed_values, closed_phase) / (2 * np.pi))


def isf_rms(phase_rad, gamma):
    """Gamma_rms = sqrt(<Gamma(x)^2>)"""
    return math.sqrt(cycle_mean(phase_rad, np.asarray(gamma, dtype=float) ** 2))


def isf_dc(phase_rad, gamma):
    """Gamma_dc = <Gamma(x)>"""
    return cycle_mean(phase_rad, gamma)


def periodic_interpolate(phase_rad, values, at_rad):
    """v(x) at the phases at_rad, linear between samples and across the wrap."""
    phase = cycle_phases(phase_rad, "interpolation")
    values = matching(phase, values, "interpolation values")
    wanted = np.mod(finite_array(at_rad, "interpolation targets"), 2 * np.pi)
    return np.interp(wanted, phase, values, period=2 * np.pi)


# ----------------------------------------------------------------------------
# Free-running VCO
# ----------------------------------------------------------------------------
def node_gamma_at(node, phase_rad):
    return periodic_interpolate(node.phase_rad, node.gamma, phase_rad)


def device_sensitivity(node, device, source=None):
    """h(x) = Gamma_n(x) / q_max,n - Gamma_s(x) / q_max,s in rad/C at the device's phases.

    A device's noise current leaves its source node s and enters node n. The
    source term is left out when s is a supply, which has no ISF."""
    phase = cycle_phases(device.phase_rad, f"device {device.name}")
    q_max = finite_number(node.q_max_c, f"q_max of node {node.node}", positive=True)
    sensitivity = node_gamma_at(node, phase) / q_max
    if source is not None:
        source_q_max = finite_number(source.q_max_c, f"q_max of node {source.node}", positive=True)
        sensitivity = sensitivity - node_gamma_at(source, phase) / source_q_max
    return phase, sensitivity


def device_white(node, device, frequency_hz, source=None):
    """S_phi(f) = <h(x)^2 S_w,d(x)> / (2 pi f)^2, with h = Gamma_n / q_max,n when the source is a supply"""
    phase, sensitivity = device_sensitivity(node, device, source)
    white = matching(phase, device.white_a2_per_hz, f"white noise of {device.name}")
    if np.any(white < 0):
        raise ValueError(f"white noise of {device.name} is negative")
    return cycle_mean(phase, sensitivity ** 2 * white) / (2 * np.pi * np.asarray(frequency_hz)) ** 2


def device_flicker(node, device, frequency_hz, source=None):
    """S_phi(f) = <h(x) sqrt(K_d(x))>^2 / ((2 pi f)^2 f), with h = Gamma_n / q_max,n when the source is a supply"""
    phase, sensitivity = device_sensitivity(node, device, source)
    flicker = matching(phase, device.flicker_a2, f"flicker noise of {device.name}")
    if np.any(flicker < 0):
        raise ValueError(f"flicker noise of {device.name} is negative")
    frequency = np.asarray(frequency_hz)
    return cycle_mean(phase, sensitivity * np.sqrt(flicker)) ** 2 / ((2 * np.pi * frequency) ** 2 * frequency)


def bias_phase_noise(bias, frequency_hz):
    """S_phi(f) = gain^2 (W + K / f) / (f^2 (1 + (f / pole)^2))"""
    gain = finite_number(bias.gain_hz_per_v, f"gain of bias {bias.name}")
    white = finite_number(bias.white_v2_per_hz, f"white noise of bias {bias.name}")
    flicker = finite_number(bias.flicker_v2, f"flicker noise of bias {bias.name}")
    if white < 0 or flicker < 0:
        raise ValueError(f"noise of bias {bias.name} is negative")
    pole = bias.pole_hz
    if isinstance(pole, bool) or not isinstance(pole, (int, float)) or math.isnan(pole) or pole <= 0:
        raise ValueError(f"pole of bias {bias.name} must be a positive number or infinite, not {pole!r}")
    frequency = np.asarray(frequency_hz)
    return gain ** 2 * (white + flicker / frequency) / (frequency ** 2 * (1 + (frequency / pole) ** 2))


def check_vco_data(data):
    """The same data back, or a ValueError that names the first missing or bad field."""
    if data is None:
        raise ValueError("no VCO noise data")
    finite_number(data.carrier_hz, "VCO carrier", positive=True)
    finite_number(data.power_w, "VCO power", positive=True)
    if not data.nodes or not data.devices:
        raise ValueError("VCO noise data need nodes and devices")
    names = [node.node for node in data.nodes]
    if len(set(names)) != len(names):
        raise ValueError("a node ISF is given twice")
    for node in data.nodes:
        phase = cycle_phases(node.phase_rad, f"node {node.node}")
        matching(phase, node.gamma, f"ISF of node {node.node}")
        finite_number(node.q_max_c, f"q_max of node {node.node}", positive=True)
    for device in data.devices:
        if device.node not in names:
            raise ValueError(f"device {device.name} enters node {device.node}, which has no ISF")
    for bias in data.bias or []:
        bias_phase_noise(bias, 1.0)
    return data


def measured_sources(data, device_sources):
    """{device name: source node} for the devices whose source terminal is a node with an ISF."""
    measured = {node.node for node in data.nodes}
    return {name: node for name, node in (device_sources or {}).items() if node in measured}


def vco_sources(data, frequency_hz, device_sources=None):
    """{device or bias name: S_phi(f)} of the free-running VCO, Eq. 11.13 term by term.

    device_sources maps a device's name to the node its source terminal sits
    on. Only nodes with an ISF count, so a supply may be named."""
    check_vco_data(data)
    nodes = {node.node: node for node in data.nodes}
    sources = {}
    on_nodes = measured_sources(data, device_sources)
    for device in data.devices:
        node, source = nodes[device.node], nodes.get(on_nodes.get(device.name))
        density = device_white(node, device, frequency_hz, source) + device_flicker(node, device, frequency_hz, source)
        sources[device.name] = sources.get(device.name, 0) + density
    for bias in data.bias or []:
        sources[bias.name] = sources.get(bias.name, 0) + bias_phase_noise(bias, frequency_hz)
    return sources


def dbc_per_hz(s_phi):
    """L = 10 log10(S_phi / 2)"""
    s_phi = finite_array(s_phi, "phase noise density")
    if np.any(s_phi <= 0):
        raise ValueError("a phase noise density must be positive to be put in dBc/Hz")
    return 10 * np.log10(s_phi / 2)


def figure_of_merit(l_dbc_per_hz, carrier_hz, offset_hz, power_w):
    """FoM = -L(df) + 20 log10(f0 / df) - 10 log10(P / 1 mW), Eq. 11.15"""
    carrier = finite_number(carrier_hz, "carrier", positive=True)
    offset = finite_number(offset_hz, "offset", positive=True)
    power = finite_number(power_w, "power", positive=True)
    return -finite_number(l_dbc_per_hz, "phase noise") + 20 * math.log10(carrier / offset) - 10 * math.log10(power / 1e-3)


# ----------------------------------------------------------------------------
# Loop sources before the loop's transfer
# ----------------------------------------------------------------------------
def resistor_voltage_psd(resistance_ohm, temperature_c):
    """S_v = 4 k T R"""
    resistance = finite_number(resistance_ohm, "filter resistance", positive=True)
    kelvin = finite_number(temperature_c, "temperature") + KELVIN_OFFSET
    return 4 * BOLTZMANN * kelvin * resistance


def gated_current_psd(white_a2_per_hz, flicker_a2, duty, frequency_hz):
    """S_i(f) = d W + d^2 K / f for a current noise that reaches the filter a fraction d of each period.

    White noise keeps its mean square while the switches are on, so it scales
    with d. Flicker noise is slow against the reference period, so the switches
    pass its average over a period, d times the current, and its density scales
    with d^2."""
    white = finite_number(white_a2_per_hz, "pump white noise")
    flicker = finite_number(flicker_a2, "pump flicker noise")
    duty = finite_number(duty, "pump duty", positive=True)
    if white < 0 or flicker < 0 or duty > 1:
        raise ValueError("pump noise must be positive and its duty at most 1")
    return duty * white + duty ** 2 * flicker / np.asarray(frequency_hz)


def edge_timing_psd(sigma_s, edge_rate_hz):
    """S_t = 2 sigma^2 / f_s: uncorrelated edge errors spread evenly from 0 to f_s / 2."""
    sigma = finite_number(sigma_s, "edge jitter")
    rate = finite_number(edge_rate_hz, "edge rate", positive=True)
    if sigma < 0:
        raise ValueError("edge jitter must not be negative")
    return 2 * sigma ** 2 / rate


def timing_to_phase(timing_s2_per_hz, carrier_hz):
    """S_phi = (2 pi f_c)^2 S_t"""
    return (2 * np.pi * finite_number(carrier_hz, "carrier", positive=True)) ** 2 * np.asarray(timing_s2_per_hz)


def reference_edge_phase(sigma_s, fref_hz):
    """S_phi = 2 (2 pi f_ref)^2 sigma^2 / f_ref at the reference, for one edge error a reference period."""
    return timing_to_phase(edge_timing_psd(sigma_s, fref_hz), fref_hz)


def noise_grid(frequency_hz, density, what):
    frequency = finite_array(frequency_hz, f"{what} frequencies")
    density = finite_array(density, f"{what} density")
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError(f"{what} needs two points or more, one density a frequency")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{what} frequencies must be positive and rise")
    if np.any(density <= 0):
        raise ValueError(f"{what} density must be positive to be taken as a power law between points")
    return frequency, density


def power_law_interpolate(frequency_hz, density, at_hz):
    """S(f) at the offsets at_hz, straight between neighbouring samples on log-log axes.

    A white or 1/f density comes back exactly from ten points a decade, where
    straight lines on linear axes read 1/f up to 1.3 % high between points."""
    frequency, density = noise_grid(frequency_hz, density, "interpolated noise")
    wanted = finite_array(at_hz, "interpolation offsets")
    if np.any(wanted < frequency[0] * (1 - 1e-12)) or np.any(wanted > frequency[-1] * (1 + 1e-12)):
        raise ValueError(f"offsets {wanted.min():.4g} to {wanted.max():.4g} Hz leave the noise grid "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return np.exp(np.interp(np.log(wanted), np.log(frequency), np.log(density)))


def power_law_integral(frequency_hz, density, start_hz):
    """Integral of S df from start_hz to the last sample, each interval the power law through its two ends."""
    frequency, density = noise_grid(frequency_hz, density, "integrated noise")
    start = finite_number(start_hz, "integration start", positive=True)
    if not frequency[0] <= start < frequency[-1]:
        raise ValueError(f"integration start {start:.4g} Hz is outside the noise grid "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    above = frequency > start
    low_f = np.concatenate([[start], frequency[above][:-1]])
    low_s = np.concatenate([power_law_interpolate(frequency, density, [start]), density[above][:-1]])
    high_f, high_s = frequency[above], density[above]

    # S = S1 (f / f1)^a on each interval, with a = -1 (a logarithm) apart
    ratio = high_f / low_f
    slope = np.log(high_s / low_s) / np.log(ratio)
    power = slope + 1
    near_log = np.abs(power) < 1e-9
    safe = np.where(near_log, 1.0, power)
    pieces = np.where(near_log, low_s * low_f * np.log(ratio), low_s * low_f * (ratio ** safe - 1) / safe)
    return float(np.sum(pieces))


def coloured_edge_timing(frequency_hz, noise_frequency_hz, density_v2_per_hz, slew_v_per_s, edge_rate_hz):
    """S_t(f) in s^2/Hz at the offsets of an edge whose stage has the output noise S_v, sampled at f_s.

    S_t = S_v(f) / slew^2 + (2 / f_s) (integral of S_v above f_s / 2) / slew^2.

    The stage's noise is read once an edge, so below f_s / 2 the edge error
    keeps the stage's own spectrum and its flicker part stays at low offsets.
    The noise above f_s / 2 aliases into 0 to f_s / 2 and is spread there
    evenly. A white S_v gives edge_timing_psd of its integrated jitter. Every
    offset must lie on the stage's noise grid and at most at f_s / 2."""
    slew = finite_number(slew_v_per_s, "edge slew", positive=True)
    rate = finite_number(edge_rate_hz, "edge rate", positive=True)
    frequency, density = noise_grid(noise_frequency_hz, density_v2_per_hz, "stage noise")
    offsets = finite_array(frequency_hz, "offsets")
    if np.any(offsets > rate / 2 * (1 + 1e-12)):
        raise ValueError(f"offsets reach {offsets.max():.4g} Hz, above half the edge rate {rate / 2:.4g} Hz")
    if frequency[-1] <= rate / 2:
        raise ValueError(f"the stage noise stops at {frequency[-1]:.4g} Hz, below half the edge rate")
    folded = 2 / rate * power_law_integral(frequency, density, rate / 2)
    return (power_law_interpolate(frequency, density, offsets) + folded) / slew ** 2


def fit_white_and_flicker(frequency_hz, density):
    """(W, K) of S(f) = W + K / f by least squares, each weighted by 1 / S so that every decade counts."""
    frequency = finite_array(frequency_hz, "noise frequencies")
    density = finite_array(density, "noise density")
    if frequency.shape != density.shape or len(frequency) < 3 or np.any(density <= 0) or np.any(frequency <= 0):
        raise ValueError("a white and flicker fit needs three positive points or more")
    matrix = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    white, flicker = np.linalg.lstsq(matrix, np.ones_like(frequency), rcond=None)[0]
    return max(float(white), 0.0), max(float(flicker), 0.0)


# ----------------------------------------------------------------------------
# Budget at the VCO output
# ----------------------------------------------------------------------------
def offset_grid(start_hz=BAND_START_HZ, stop_hz=BAND_STOP_HZ, per_decade=POINTS_PER_DECADE):
    """Log-spaced offsets from start to stop, both included."""
    count = int(math.ceil(per_decade * math.log10(stop_hz / start_hz))) + 1
    return np.logspace(math.log10(start_hz), math.log10(stop_hz), count)


def integrate(frequency_hz, s_phi):
    """Integral of S_phi df by trapezoids on the given grid.

    On offset_grid's 200 points a decade a one-pole low-pass comes within
    5e-5 of its closed form."""
    frequency = finite_array(frequency_hz, "integration grid")
    density = finite_array(s_phi, "integrated density")
    if frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise ValueError("the integration grid must rise and match the density")
    return float(np.trapezoid(density, frequency))


def jitter_rms_s(frequency_hz, s_phi, carrier_hz):
    """sigma_t = sqrt(integral S_phi df) / (2 pi f_c).

    A divide-by-two quarters S_phi and halves the carrier, so for a source
    filtered by the loop the I clock at 2.4 GHz has the VCO's jitter in
    seconds. Stages after the VCO are entered here as their own jitter in
    seconds turned into S_phi at the VCO carrier, so the same figure holds
    for them."""
    return math.sqrt(integrate(frequency_hz, s_phi)) / (2 * np.pi * finite_number(carrier_hz, "carrier", positive=True))


def shares_pct(variances):
    """{source: 100 x its variance / the sum}"""
    if not variances:
        raise ValueError("no sources to share")
    values = {name: finite_number(value, f"variance of {name}") for name, value in variances.items()}
    if any(value < 0 for value in values.values()):
        raise ValueError("a variance is negative")
    total = sum(values.values())
    if total <= 0:
        raise ValueError("the sources add to no variance")
    return {name: 100 * value / total for name, value in values.items()}


def largest(shares):
    """(name, share) of the largest source."""
    if not shares:
        raise ValueError("no sources to pick from")
    name = max(shares, key=lambda key: shares[key])
    return name, shares[name]


def budget(loop, vco_data, frequency_hz, pump, resistor_ohm, temperature_c, divider_timing, output_timing,
           reference_s_phi=REFERENCE_S_PHI, device_sources=None, reference_edges=None):
    """{source: S_phi at the VCO output} of every source through the loop.

    pump is (white A^2/Hz, flicker A^2, duty). divider_timing is the error of
    each div_out edge from the tap and the TSPC output inverters, one edge a
    reference period. reference_edges is {source: error} of further stages
    that move the PFD's edges once a reference period (the reference buffer,
    the PFD's flip-flops, the TSPC latches), each taken as the dividers are.
    output_timing is the error of each clk_0 edge from the CML divider and the
    clk_0 path, one edge a 2.4 GHz period. clk_0 also clocks the tap, so the
    loop sees the output path's error as it sees the VCO's and returns it
    through 1 / (1 + L).

    An edge error is either an rms jitter in s, spread evenly up to half its
    edge rate, or S_t in s^2/Hz on the offsets (coloured_edge_timing)."""
    frequency = finite_array(frequency_hz, "offsets")
    if np.any(frequency <= 0):
        raise ValueError("offsets must be positive")
    vco = vco_sources(vco_data, frequency, device_sources)
    carrier = vco_data.carrier_hz
    to_vco = np.abs(loop_model.vco_to_output(loop, frequency)) ** 2
    to_reference = np.abs(loop_model.reference_to_output(loop, frequency)) ** 2
    bias_names = {bias.name for bias in vco_data.bias or []}

    def summed(names):
        return sum((vco[name] for name in names), np.zeros_like(frequency))

    def edge_timing(error, rate, name):
        if error is not None and np.ndim(error) == 0:
            return edge_timing_psd(error, rate)
        timing = finite_array(error, f"edge timing of {name}")
        if timing.shape != frequency.shape or np.any(timing < 0):
            raise ValueError(f"edge timing of {name} must be one density an offset, none negative")
        return timing

    def reference_edge(error, name):
        return timing_to_phase(edge_timing(error, loop.fref_hz, name), loop.fref_hz) * to_reference

    sources = {
        "vco": summed([name for name in vco if name not in bias_names]) * to_vco,
        "bias": summed([name for name in vco if name in bias_names]) * to_vco,
        "pump": gated_current_psd(*pump, frequency) * np.abs(loop_model.pump_to_output(loop, frequency)) ** 2,
        "resistor": resistor_voltage_psd(resistor_ohm, temperature_c)
                    * np.abs(loop_model.resistor_to_output(loop, frequency)) ** 2,
        "reference": finite_number(reference_s_phi, "reference noise") * to_reference,
        "dividers": reference_edge(divider_timing, "dividers"),
        "output_path": timing_to_phase(edge_timing(output_timing, carrier / 2, "output_path"), carrier) * to_vco,
    }
    for name, error in (reference_edges or {}).items():
        if name in sources:
            raise ValueError(f"edge source {name} has the name of a source already in the budget")
        sources[name] = reference_edge(error, name)
    return sources


def free_running(vco_data, frequency_hz, device_sources=None):
    """S_phi of the VCO alone, every device and bias source added."""
    return sum(vco_sources(vco_data, frequency_hz, device_sources).values())


# ----------------------------------------------------------------------------
# VCO data from a file
# ----------------------------------------------------------------------------
def read_vco_data(path):
    """(VcoNoiseData, device sources) from a JSON file with the data classes' field names.

    The device sources are read from the measurement record when the file has one."""
    try:
        raw = json.loads(open(path).read())
    except FileNotFoundError:
        raise ValueError(f"{path} does not exist") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is no JSON: {error}") from None

    def field(record, key, where):
        if key not in record:
            raise ValueError(f"{path}: {where} has no {key}")
        return record[key]

    nodes = [NodeIsf(node=field(item, "node", "a node"), phase_rad=np.asarray(field(item, "phase_rad", "a node"), float),
                     gamma=np.asarray(field(item, "gamma", "a node"), float), q_max_c=field(item, "q_max_c", "a node"))
             for item in field(raw, "nodes", "the file")]
    devices = [DeviceNoise(name=field(item, "name", "a device"), node=field(item, "node", "a device"),
                           phase_rad=np.asarray(field(item, "phase_rad", "a device"), float),
                           white_a2_per_hz=np.asarray(field(item, "white_a2_per_hz", "a device"), float),
                           flicker_a2=np.asarray(field(item, "flicker_a2", "a device"), float))
               for item in field(raw, "devices", "the file")]
    bias = [BiasNoise(name=field(item, "name", "a bias"), gain_hz_per_v=field(item, "gain_hz_per_v", "a bias"),
                      white_v2_per_hz=field(item, "white_v2_per_hz", "a bias"), flicker_v2=field(item, "flicker_v2", "a bias"),
                      pole_hz=float(field(item, "pole_hz", "a bias")))
            for item in raw.get("bias", [])]
    data = VcoNoiseData(carrier_hz=field(raw, "carrier_hz", "the file"), power_w=field(raw, "power_w", "the file"),
                        nodes=nodes, devices=devices, bias=bias)
    return check_vco_data(data), raw.get("measurement", {}).get("device_sources", {})


# ----------------------------------------------------------------------------
# Edge jitter of the dividers, buffers and detector
# ----------------------------------------------------------------------------
EDGES = ("both", "rise", "fall")


def crossings_of(time_s, values, level, after_s=0.0):
    """(instants, slopes in V/s) of every crossing of level after after_s, each from the two samples around it."""
    time = finite_array(time_s, "edge times")
    values = finite_array(values, "edge waveform")
    if time.shape != values.shape:
        raise ValueError("edge times and waveform differ in length")
    above = values > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    steps = time[index + 1] - time[index]
    index = index[steps > 0]
    slopes = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
    instants = time[index] + (level - values[index]) / slopes
    late = instants >= after_s
    return instants[late], slopes[late]


def edge_slopes(time_s, values, level, after_s=0.0):
    """(rising, falling) slopes in V/s at every crossing of level after after_s, from the two samples around it."""
    _, slopes = crossings_of(time_s, values, level, after_s)
    return slopes[slopes > 0], slopes[slopes < 0]


def edge_slew(time_s, values, level, after_s=0.0, least=1, edge="both"):
    """|dv/dt| at the crossings of level: the median slope of the edge named, or the smaller of both medians."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    rising, falling = edge_slopes(time_s, values, level, after_s)
    if edge == "rise":
        falling = -rising
    elif edge == "fall":
        rising = -falling
    if len(rising) < least or len(falling) < least:
        counted = f"{len(rising)} rising and {len(falling)} falling" if edge == "both" else f"{len(rising)} {edge}"
        raise ValueError(f"{counted} crossings of {level:.4g} V, fewer than {least}")
    return float(min(np.median(rising), -np.median(falling)))


def last_crossing(time_s, values, level, after_s=0.0, edge="both"):
    """Instant of the last crossing of level after after_s, in the direction named, between samples."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    instants, slopes = crossings_of(time_s, values, level, after_s)
    if edge != "both":
        instants = instants[slopes > 0] if edge == "rise" else instants[slopes < 0]
    if not len(instants):
        raise ValueError(f"no {'' if edge == 'both' else edge + ' '}crossing of {level:.4g} V after {after_s:.4g} s")
    return float(instants[-1])


def edge_jitter_s(frequency_hz, density_v2_per_hz, slew_v_per_s):
    """sigma_t = sqrt(integral S_v df) / slew, the output noise of the stage frozen at its crossing."""
    slew = finite_number(slew_v_per_s, "edge slew", positive=True)
    return math.sqrt(integrate(frequency_hz, density_v2_per_hz)) / slew
