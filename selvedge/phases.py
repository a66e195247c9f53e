# ----------------------------------------------------------------------------
# phases.py  Quadrature and duty cycle of the four clock phases
# ----------------------------------------------------------------------------
import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from .runs import STDCELLS
from .spice import read_netlist
from .waves import MeasurementError, crossings

ROOT = Path(__file__).resolve().parent.parent

PHASES = ("clk_0", "clk_90", "clk_180", "clk_270")
STEPS = ("0_90", "90_180", "180_270", "270_360")
WINDOWS = ("0_270", "90_0", "180_90", "270_180")
COMPLEMENTS = ("0_180", "90_270", "180_0", "270_90")
ENDS = ("bottom", "top")

# A clk_0 cycle further than this from the median period means a lost or
# extra edge, not jitter.
PERIOD_SPREAD = 0.05

# Cells that the bench instantiates, and the standard cell that two of them use
BENCH_CELLS = ("bias_gen", "vco_bias", "vco", "phase_gen", "tspc_div2")
LIBRARY_CELL = "sg13g2_inv_1"
LOADS = ("benches/serializer_load.sp",)


@dataclasses.dataclass
class Phases:
    """Per-cycle figures of the four phases over a window of whole clk_0 periods.

    Every per-cycle array has one row a cycle and is in degrees of that cycle's period. Columns
    follow STEPS for steps_deg and fall_steps_deg, WINDOWS for windows_deg and COMPLEMENTS for
    misses_deg.
    """

    anchors_s: np.ndarray
    periods_s: np.ndarray
    duty_pct: dict
    steps_deg: np.ndarray
    fall_steps_deg: np.ndarray
    windows_deg: np.ndarray
    misses_deg: np.ndarray
    quadrature_rise_deg: float
    quadrature_fall_deg: float
    quadrature_window_deg: float
    quadrature_error_deg: float
    complement_miss_deg: float
    complement_miss_mean_deg: float
    duty_min_pct: float
    duty_max_pct: float

    @property
    def frequency_hz(self):
        return 1 / float(np.mean(self.periods_s))


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def phase_edges(time, value, threshold, name):
    """Rising and falling crossings of threshold."""
    if len(value) != len(time) or not np.all(np.isfinite(value)):
        raise MeasurementError(f"{name} is not one finite sample for each time point")
    rises = crossings(time, value, threshold, rising=True)
    falls = crossings(time, value, threshold, rising=False)
    if len(rises) == 0 or len(falls) == 0:
        raise MeasurementError(f"{name} never crosses {threshold:.4f} V in both directions")
    return rises, falls


def cycle_anchors(rises, start, cycles):
    """The first cycles + 1 rising edges of clk_0 from start, each period checked against the median."""
    anchors = rises[rises >= start]
    if len(anchors) < cycles + 1:
        raise MeasurementError(f"clk_0 has {len(anchors)} rising edges after {start * 1e9:.3f} ns, "
                               f"where {cycles + 1} are needed")
    anchors = anchors[:cycles + 1]
    periods = np.diff(anchors)
    median = float(np.median(periods))
    if median <= 0 or np.any(np.abs(periods / median - 1) > PERIOD_SPREAD):
        raise MeasurementError("clk_0's periods differ by more than "
                               f"{PERIOD_SPREAD * 100:g} %, so an edge is lost or added")
    return anchors, periods


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def measure(time, clocks, threshold, start, cycles):
    """Quadrature, complement miss and duty of clk_0 to clk_270 over cycles clk_0 periods from start.

    clocks maps each name of PHASES to its samples on time. Each cycle runs from one rising edge of
    clk_0 to the next and must hold exactly one rising edge of every other phase, and each of those
    rises (and the rise that ends the cycle) must be followed by a fall. Steps, windows and misses
    are taken in degrees of the cycle's period.

    The rising steps run from clk_0 to clk_90 and so on round to the next clk_0, and the falling
    steps the same between the falls that follow those rises. Window k runs from the rise of clk_k
    to the fall of clk_(k-90), the time in which both are high, and the cycle's clk_0 window is the
    one that opens at the next clk_0 rise, so it pairs with this cycle's clk_270 pulse. A window
    whose two pulses do not overlap reads negative. The miss of clk_k is its rise less the nearest
    fall of clk_(k+180), positive when the rise is late, so the four windows sum to 360 degrees less
    the four misses. A phase that comes out of turn gives negative steps and reads 90 degrees or
    more off. The duty of a phase in a cycle is the time from its rise there to its next fall.
    """
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("the time axis is too short or runs backwards")
    if not math.isfinite(threshold):
        raise MeasurementError("the threshold is not finite")
    absent = [name for name in PHASES if name not in clocks]
    if absent:
        raise MeasurementError(f"no waveform for {', '.join(absent)}")
    if cycles < 1:
        raise MeasurementError("the window holds no cycle")

    edges = {name: phase_edges(time, np.asarray(clocks[name], dtype=float), threshold, name) for name in PHASES}
    anchors, periods = cycle_anchors(edges["clk_0"][0], start, cycles)

    # ---- edges of each cycle ----
    rises = np.empty((cycles, len(PHASES)))
    falls = np.empty((cycles, len(PHASES)))
    for cycle in range(cycles):
        begin, end = anchors[cycle], anchors[cycle + 1]
        for column, name in enumerate(PHASES):
            phase_rises, phase_falls = edges[name]
            inside = phase_rises[(phase_rises >= begin) & (phase_rises < end)]
            if len(inside) != 1:
                raise MeasurementError(f"{name} has {len(inside)} rising edges in cycle {cycle} "
                                       f"({begin * 1e9:.4f} to {end * 1e9:.4f} ns), not 1")
            rises[cycle, column] = inside[0]
            falls[cycle, column] = next_fall(phase_falls, inside[0], name)
    closing_fall = next_fall(edges["clk_0"][1], anchors[-1], "clk_0")

    # ---- steps and windows ----
    scale = 360 / periods[:, None]
    steps = np.diff(np.column_stack([rises, anchors[1:]]), axis=1) * scale
    fall_steps = np.diff(np.column_stack([falls, np.append(falls[1:, 0], closing_fall)]), axis=1) * scale
    windows = np.column_stack([falls[:, 3] - anchors[1:], falls[:, :3] - rises[:, 1:]]) * scale

    # ---- complement misses ----
    misses = np.empty((cycles, len(PHASES)))
    for column, name in enumerate(PHASES):
        complement = PHASES[(column + 2) % len(PHASES)]
        complement_falls = edges[complement][1]
        for cycle in range(cycles):
            rise = rises[cycle, column]
            nearest = complement_falls[np.argmin(np.abs(complement_falls - rise))]
            if abs(rise - nearest) >= periods[cycle] / 2:
                raise MeasurementError(f"{complement} has no fall within half a period of {name}'s rise "
                                       f"at {rise * 1e9:.4f} ns")
            misses[cycle, column] = (rise - nearest) * scale[cycle, 0]

    # ---- duty ----
    duty = {name: 100 * (falls[:, column] - rises[:, column]) / periods for column, name in enumerate(PHASES)}
    every = np.concatenate(list(duty.values()))

    rise_error = float(np.max(np.abs(steps - 90)))
    fall_error = float(np.max(np.abs(fall_steps - 90)))
    window_error = float(np.max(np.abs(windows - 90)))
    return Phases(anchors_s=anchors, periods_s=periods, duty_pct=duty, steps_deg=steps, fall_steps_deg=fall_steps,
                  windows_deg=windows, misses_deg=misses, quadrature_rise_deg=rise_error,
                  quadrature_fall_deg=fall_error, quadrature_window_deg=window_error,
                  quadrature_error_deg=max(rise_error, fall_error, window_error),
                  complement_miss_deg=float(np.max(np.abs(misses))),
                  complement_miss_mean_deg=float(np.mean(misses)),
                  duty_min_pct=float(np.min(every)), duty_max_pct=float(np.max(every)))


def next_fall(falls, after, name):
    """The first of falls later than after."""
    later = falls[falls > after]
    if len(later) == 0:
        raise MeasurementError(f"{name} does not fall after its rise at {after * 1e9:.4f} ns")
    return later[0]


def range_figures(results):
    """Figures of each end of the range and the worse of the two, from {end: Phases}.

    The mean miss of the two ends is the one further from zero, with its sign.
    """
    absent = [name for name in ENDS if name not in results]
    if absent or len(results) != len(ENDS):
        raise MeasurementError(f"the phase figures need the ends {', '.join(ENDS)}, not {', '.join(results)}")
    names = ("quadrature_error", "quadrature_rise", "quadrature_fall", "quadrature_window", "complement_miss",
             "complement_miss_mean")
    figures = {}
    for end in ENDS:
        result = results[end]
        figures |= {f"{name}_{end}_deg": getattr(result, f"{name}_deg") for name in names}
        figures |= {f"duty_min_{end}_pct": result.duty_min_pct, f"duty_max_{end}_pct": result.duty_max_pct,
                    f"fout_{end}_ghz": result.frequency_hz / 1e9}
    measured = [results[end] for end in ENDS]
    figures |= {f"{name}_deg": max(getattr(result, f"{name}_deg") for result in measured) for name in names[:-1]}
    figures["complement_miss_mean_deg"] = max((result.complement_miss_mean_deg for result in measured), key=abs)
    figures |= {"duty_min_pct": min(result.duty_min_pct for result in measured),
                "duty_max_pct": max(result.duty_max_pct for result in measured)}
    return figures


def settled_level(time, value, start, stop, spread, name):
    """Mean of a DC node over a window, refused when it moves by more than spread."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"{name} has no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    window = value[inside]
    if not np.all(np.isfinite(window)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    if np.ptp(window) > spread:
        raise MeasurementError(f"{name} moves by {np.ptp(window) * 1e3:.1f} mV, more than {spread * 1e3:g} mV")
    return float(np.mean(window))


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def has_nodes(block, names):
    """Whether every one of names appears on an element line of a .subckt block, continuations joined."""
    text = re.sub(r"\n[ \t]*\+", " ", block)
    words = {word.lower() for line in text.split("\n")[1:] if line.strip() and line.strip()[0] not in "*.$"
             for word in line.split("$")[0].split()[1:]}
    return all(name.lower() in words for name in names)


def deck(template, header, netlist, params, waves, probes, tstop, tmax):
    """The bench's deck: template with the corner's header and cells, missing cells from circuits/.

    Cells of BENCH_CELLS that neither the header nor the netlist defines come from circuits/NAME.sp,
    and the kit's standard cells when neither defines LIBRARY_CELL. The divider starts from a set
    state when phase_gen has the nets i_p and i_n; an extracted cell without them starts from its own
    asymmetry.
    """
    cells = read_netlist(header) | read_netlist(netlist)
    title, *body = Path(template).read_text().rstrip().split("\n")
    body = [line for line in body if line.strip().lower() != ".end"]
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuits' / cell}.sp" for cell in BENCH_CELLS if cell not in cells]
    if LIBRARY_CELL not in cells:
        lines.append(f".include {STDCELLS}")
    lines += [f".include {ROOT / name}" for name in LOADS]
    lines += body
    if has_divider_nets(cells):
        lines.append(".ic v(xphase.i_p)={divider_rest+divider_kick/2} v(xphase.i_n)={divider_rest-divider_kick/2}")
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [".control", "save " + " ".join(probes), f"tran {tmax:g} {tstop:g} 0 {tmax:g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {waves} " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines)


def has_divider_nets(cells):
    """Whether the phase_gen that the deck will use, from cells or else from circuits/, has the nets i_p and i_n."""
    block = cells.get("phase_gen") or read_netlist(ROOT / "circuits/phase_gen.sp").get("phase_gen", "")
    return has_nodes(block, ["i_p", "i_n"])
