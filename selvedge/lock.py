# ----------------------------------------------------------------------------
# lock.py  Figures of the whole-loop lock transient
# ----------------------------------------------------------------------------
import dataclasses
import re
from pathlib import Path

import numpy as np

from .spice import read_netlist
from .waves import MeasurementError, crossings, mean_over, value_at

ROOT = Path(__file__).resolve().parent.parent

# The detector's threshold is 0.5 ns. Outside this guard band around it the
# flag must agree with the measured error, so a dead or stuck detector fails.
FLAG_SURE = 0.65e-9
FLAG_NEVER = 0.4e-9

# The loop removes well under a quarter of a phase step in one reference cycle
# at 6 MHz of bandwidth, so a second error below half the first means a run
# that started nearly settled.
SECOND_CYCLE_SHARE = 0.5


@dataclasses.dataclass
class LockRun:
    """Per-cycle record and figures of one lock transient. Phase error is div minus ref, so positive means div lags."""

    ref_edges: np.ndarray
    phase_error: np.ndarray
    flags: np.ndarray
    vctrl: np.ndarray
    initial_phase_error_ns: float
    flagged_cycles_last16: int
    final_phase_error_ps: float
    power_mw: float


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def pair_edges(ref_edges, div_edges, period):
    """Signed error of the one divided edge in each reference cycle.

    A cycle runs from half a period before its reference edge to half a period after, so that an error
    that changes sign between two cycles still leaves one edge in each. Any cycle with no divided edge
    or more than one (a runt, or div_out at twice the rate) fails.
    """
    errors = []
    for edge in ref_edges:
        inside = div_edges[(div_edges >= edge - period / 2) & (div_edges < edge + period / 2)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} divided edges in the reference cycle at {edge * 1e9:.3f} ns, not 1")
        errors.append(inside[0] - edge)
    return np.array(errors)


def check_start(errors):
    """The bench sets div leading at the first counted edge, and the second cycle must still lead by half as much."""
    if errors[0] >= 0:
        raise MeasurementError(f"div lags the first counted reference edge by {errors[0] * 1e9:.3f} ns; "
                               "the bench sets it leading")
    if errors[1] > SECOND_CYCLE_SHARE * errors[0]:
        raise MeasurementError(f"the error falls from {errors[0] * 1e9:.3f} to {errors[1] * 1e9:.3f} ns in one cycle, "
                               "so the run did not start from the step the bench set up")


def check_flags(errors, flags):
    """Every cycle beyond FLAG_SURE is flagged and none below FLAG_NEVER."""
    missed = [cycle for cycle, (error, flag) in enumerate(zip(errors, flags)) if abs(error) > FLAG_SURE and not flag]
    false = [cycle for cycle, (error, flag) in enumerate(zip(errors, flags)) if abs(error) < FLAG_NEVER and flag]
    if missed:
        raise MeasurementError(f"the window detector did not flag cycles {missed}, each more than "
                               f"{FLAG_SURE * 1e9:g} ns off")
    if false:
        raise MeasurementError(f"the window detector flagged cycles {false}, each less than {FLAG_NEVER * 1e9:g} ns off")


def logic_levels(samples, vdd, what):
    """0 or 1 for each sample; a sample between 20 and 80 % of vdd is no logic level."""
    unsettled = (samples > 0.2 * vdd) & (samples < 0.8 * vdd)
    if np.any(unsettled):
        raise MeasurementError(f"{what} sits between logic levels at {int(np.sum(unsettled))} sample times")
    return (samples >= vdd / 2).astype(int)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def lock_run(waves, vdd, period, cycles=40, start=0.0):
    """Figures of a lock transient whose counted cycles begin at the first reference edge after start.

    waves holds time, ref (the PFD's reference input), div (the PFD's divided input), flag (the window
    detector's output), vctrl, and supply current and voltage of the macro (i_vdd, v_vdd; i_vdd is
    ngspice's source current, negative while the macro draws). The run must hold cycles + 1 reference
    edges after start. The flag register updates on each reference edge, so the flag of cycle k is read
    half a period after edge k + 1, and vctrl half a period after each counted edge, clear of the PFD's
    pulses. Power is the mean over the last 16 cycles of what the macro's supply delivers, which takes
    in the 50 uA bias input; the serializer loads have their own supply and are left out.
    """
    time = waves["time"]
    ref_edges = crossings(time, waves["ref"], vdd / 2)
    ref_edges = ref_edges[ref_edges > start]
    div_edges = crossings(time, waves["div"], vdd / 2)
    if len(ref_edges) < cycles + 1:
        raise MeasurementError(f"{len(ref_edges)} reference edges, where {cycles + 1} are needed")
    ref_edges = ref_edges[:cycles + 1]
    steps = np.diff(ref_edges)
    if np.any(np.abs(steps - period) > 0.01 * period):
        raise MeasurementError("the reference edges are not one period apart")

    errors = pair_edges(ref_edges[:cycles], div_edges, period)
    check_start(errors)
    samples = value_at(time, waves["flag"], ref_edges[1:] + period / 2)
    flags = logic_levels(samples, vdd, "flag")
    check_flags(errors, flags)
    vctrl = value_at(time, waves["vctrl"], ref_edges[:cycles] + period / 2)
    supply = -waves["i_vdd"] * waves["v_vdd"]
    power = mean_over(time, supply, ref_edges[cycles - 16], ref_edges[cycles])
    if power <= 0:
        raise MeasurementError("the macro draws no power from its supply")

    return LockRun(ref_edges=ref_edges[:cycles], phase_error=errors, flags=flags, vctrl=vctrl,
                   initial_phase_error_ns=-errors[0] * 1e9,
                   flagged_cycles_last16=int(np.sum(flags[-16:])),
                   final_phase_error_ps=float(np.mean(np.abs(errors[-4:]))) * 1e12,
                   power_mw=power * 1e3)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(header, netlist, params, waves=None, probes=()):
    """benches/lock.sp with the corner's header and cells, params after its own, and probes written to waves.

    Without waves the deck has no control section, for a Session that runs it command by command.
    """
    body = (ROOT / "benches/lock.sp").read_text().rstrip().split("\n")
    title, body = body[0], [line for line in body[1:] if line.strip().lower() != ".end"]
    control = [".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {waves} " + " ".join(probes),
               ".endc"] if waves else []
    return "\n".join([title, f".include {header}", f".include {netlist}", *body,
                      *(f".param {name}={value}" for name, value in params.items()), *control, ".end", ""])


def netlist_source(netlist):
    """What the cells of a netlist were simulated from: the schematic, or it with the named cells extracted.

    signoff's extracted netlists set pre_layout=0 on the kit's devices, and the schematics never do.
    """
    extracted = sorted(cell for cell, block in read_netlist(netlist).items()
                       if re.search(r"\bpre_layout\s*=\s*0\b", block, re.I))
    return f"schematic, {', '.join(extracted)} extracted" if extracted else "schematic"
