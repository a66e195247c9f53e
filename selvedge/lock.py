# ----------------------------------------------------------------------------
# lock.py  Figures of the whole-loop lock transient
# ----------------------------------------------------------------------------
import dataclasses

import numpy as np

from .waves import MeasurementError, crossings, mean_over, value_at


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


def pair_edges(ref_edges, div_edges, period):
    """Signed error of the nearest divided edge to each reference edge. Every reference edge needs its own."""
    if len(div_edges) == 0:
        raise MeasurementError("no divided edge in the record")
    errors, used = [], set()
    for edge in ref_edges:
        nearest = int(np.argmin(np.abs(div_edges - edge)))
        error = div_edges[nearest] - edge
        if abs(error) >= period / 2 or nearest in used:
            raise MeasurementError(f"no divided edge of its own within half a period of the reference edge at {edge * 1e9:.3f} ns")
        used.add(nearest)
        errors.append(error)
    return np.array(errors)


def logic_levels(samples, vdd, what):
    """0 or 1 for each sample; a sample between 20 and 80 % of vdd is no logic level."""
    unsettled = (samples > 0.2 * vdd) & (samples < 0.8 * vdd)
    if np.any(unsettled):
        raise MeasurementError(f"{what} sits between logic levels at {int(np.sum(unsettled))} sample times")
    return (samples >= vdd / 2).astype(int)


def lock_run(waves, vdd, period, cycles=40, start=0.0):
    """Figures of a lock transient whose counted cycles begin at the first reference edge after start.

    waves holds time, ref (the PFD's reference input), div (the PFD's divided input), flag (the window
    detector's output), vctrl, and supply current and voltage of the macro (i_vdd, v_vdd; i_vdd is
    ngspice's source current, negative while the macro draws). The run must hold cycles + 1 reference
    edges after start. The flag register updates on each reference edge, so the flag of cycle k is read half a period
    after edge k + 1, and vctrl half a period after each counted edge, clear of the PFD's pulses.
    """
    time = waves["time"]
    ref_edges = crossings(time, waves["ref"], vdd / 2)
    ref_edges = ref_edges[ref_edges > start]
    div_edges = crossings(time, waves["div"], vdd / 2)
    div_edges = div_edges[div_edges > start - period / 2]
    if len(ref_edges) < cycles + 1:
        raise MeasurementError(f"{len(ref_edges)} reference edges, where {cycles + 1} are needed")
    ref_edges = ref_edges[:cycles + 1]
    steps = np.diff(ref_edges)
    if np.any(np.abs(steps - period) > 0.01 * period):
        raise MeasurementError("the reference edges are not one period apart")

    errors = pair_edges(ref_edges[:cycles], div_edges, period)
    samples = value_at(time, waves["flag"], ref_edges[1:] + period / 2)
    flags = logic_levels(samples, vdd, "flag")
    vctrl = value_at(time, waves["vctrl"], ref_edges[:cycles] + period / 2)
    supply = -waves["i_vdd"] * waves["v_vdd"]
    power = mean_over(time, supply, ref_edges[cycles - 16], ref_edges[cycles])
    if power <= 0:
        raise MeasurementError("the macro draws no power from its supply")

    return LockRun(ref_edges=ref_edges[:cycles], phase_error=errors, flags=flags, vctrl=vctrl,
                   initial_phase_error_ns=abs(errors[0]) * 1e9,
                   flagged_cycles_last16=int(np.sum(flags[-16:])),
                   final_phase_error_ps=float(np.mean(np.abs(errors[-4:]))) * 1e12,
                   power_mw=power * 1e3)
