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

# reference outage
RATING_V      = 1.26      # lv devices, 1.2 V + 5 %
SETTLE_BAND_V = 0.05      # vctrl back around vdd/2
SETTLED_FOR   = 20e-9     # least time in the band before the record ends
HOLD_LATE     = 0.5e-9    # hold at vdd/2 at most this long after the bound edge
LOCKED_SPAN   = 2         # reference periods before the outage that give the locked stress

# The stress peaks once a VCO cycle. Gaps shorter than this between the peaks
# above the rating count as one span.
SPAN_GAP = 1e-9

# vctrl carries about 45 mV of ripple from the varactors at tt, so its return
# to vdd/2 is judged on its mean over this span, centred.
MEAN_SPAN = 2e-9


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


@dataclasses.dataclass
class OutageRun:
    """Figures of a reference outage, from the last rising reference edge to the end of the record."""

    last_ref: float
    bound_edge: float
    hold: float
    vctrl_min_v: float
    varactor_v: float
    switch_v: float
    locked_varactor_v: float
    locked_switch_v: float
    over_rating_in_lock: list
    over_rating_ns: float
    dwell_over_rating_ns: float
    stress_end_after_hold_ns: float
    hold_latency_ns: float
    hold_after_edge_ps: float
    recovery_ns: float
    vctrl_end_v: float


# ----------------------------------------------------------------------------
# Outage
# ----------------------------------------------------------------------------
def intervals_above(time, value, level, start):
    """(begin, end) of each stretch after start in which value is above level, ends interpolated."""
    inside = time >= start
    value = np.concatenate([np.interp([start], time, value), value[inside]])
    time = np.concatenate([[start], time[inside]])
    rises = list(crossings(time, value, level))
    falls = list(crossings(time, value, level, rising=False))
    if value[0] > level:
        rises.insert(0, time[0])
    if value[-1] > level:
        falls.append(time[-1])
    return list(zip(rises, falls))


def centred_mean(time, value, span):
    """Mean of value over span centred on each sample, the window cut at the ends of the record."""
    area = np.concatenate([[0], np.cumsum((value[1:] + value[:-1]) / 2 * np.diff(time))])
    early = np.clip(time - span / 2, time[0], time[-1])
    late = np.clip(time + span / 2, time[0], time[-1])
    return (np.interp(late, time, area) - np.interp(early, time, area)) / (late - early)


def merge_spans(spans, gap):
    """Stretches closer than gap joined into one."""
    merged = []
    for begin, end in spans:
        if merged and begin - merged[-1][1] < gap:
            merged[-1] = (merged[-1][0], end)
        else:
            merged.append((begin, end))
    return merged


def outage_run(waves, vdd, period, bound):
    """Figures of a run in which the reference stops and hold and pump_en follow at the bound-th divided edge.

    waves holds time, ref (the PFD's reference input), div, vctrl, hold and pump_en (the macro's
    ports), varactors {name: gate wave} and switches {name: (node wave, gate wave)}. A varactor's
    channel is on vctrl. The switches are every bank switch, closed or open, one entry a node. The
    outage starts at the last rising reference edge, and the LOCKED_SPAN periods before it give each
    node's stress in lock. A node already above RATING_V in lock is listed in over_rating_in_lock
    and left out of the time over the rating, which is the outage's own. Recovery is the time from
    hold at vdd/2 to the last exit of vctrl's centred mean from SETTLE_BAND_V around vdd/2, and the
    record must stay in the band for SETTLED_FOR after it. A divided clock that stops, a hold away
    from the bound edge, or a stress that lasts to the end of the record fails.
    """
    time = waves["time"]
    refs = crossings(time, waves["ref"], vdd / 2)
    if not len(refs):
        raise MeasurementError("no rising reference edge in the record")
    last_ref = refs[-1]

    divided = crossings(time, waves["div"], vdd / 2)
    divided = divided[divided > last_ref]
    if len(divided) < bound:
        raise MeasurementError(f"{len(divided)} divided edges after the last reference edge, where {bound} are needed")
    gaps = np.diff(np.concatenate([divided, [time[-1]]]))
    if np.any(gaps > 1.5 * period):
        stopped = divided[np.argmax(gaps > 1.5 * period)]
        raise MeasurementError(f"the divided clock stops after its edge at {stopped * 1e9:.3f} ns")
    bound_edge = divided[bound - 1]

    holds = crossings(time, waves["hold"], vdd / 2)
    holds = holds[holds > last_ref]
    releases = crossings(time, waves["pump_en"], vdd / 2, rising=False)
    releases = releases[releases > last_ref]
    if not len(holds) or not len(releases):
        raise MeasurementError("hold does not rise or pump_en does not fall after the last reference edge")
    hold = holds[0]
    for name, when in (("hold", hold), ("pump_en", releases[0])):
        if not 0 <= when - bound_edge <= HOLD_LATE:
            raise MeasurementError(f"{name} changes {(when - bound_edge) * 1e12:.0f} ps from divided edge {bound}, "
                                   f"not within {HOLD_LATE * 1e12:.0f} ps after it")

    outage = time >= last_ref
    locked = (time >= last_ref - LOCKED_SPAN * period) & ~outage
    if time[0] > last_ref - LOCKED_SPAN * period:
        raise MeasurementError(f"the record starts less than {LOCKED_SPAN} periods before the last reference edge")
    vctrl = waves["vctrl"]
    stresses = {name: np.abs(gate - vctrl) for name, gate in waves["varactors"].items()}
    stresses |= {name: np.abs(node - gate) for name, (node, gate) in waves["switches"].items()}
    varactor = np.max([stresses[name] for name in waves["varactors"]], axis=0)
    switch = np.max([stresses[name] for name in waves["switches"]], axis=0)
    in_lock = sorted(name for name, wave in stresses.items() if np.max(wave[locked]) > RATING_V)
    counted = [wave for name, wave in stresses.items() if name not in in_lock]
    stress = np.max(counted, axis=0) if counted else np.zeros_like(time)
    above = intervals_above(time, stress, RATING_V, last_ref)
    if above and above[-1][1] >= time[-1]:
        raise MeasurementError(f"the stress is still above {RATING_V} V at the end of the record")
    spans = merge_spans(above, SPAN_GAP)

    after = time[time >= hold]
    mean = centred_mean(time, vctrl, MEAN_SPAN)
    offset = np.abs(mean[time >= hold] - vdd / 2)
    if offset[-1] > SETTLE_BAND_V:
        raise MeasurementError(f"vctrl is {mean[-1]:.3f} V at the end, not within {SETTLE_BAND_V * 1e3:g} mV of vdd/2")
    back = hold
    if np.any(offset > SETTLE_BAND_V):
        last = np.nonzero(offset > SETTLE_BAND_V)[0][-1]
        share = (offset[last] - SETTLE_BAND_V) / (offset[last] - offset[last + 1])
        back = after[last] + share * (after[last + 1] - after[last])
    if time[-1] - back < SETTLED_FOR:
        raise MeasurementError(f"vctrl is back near vdd/2 only {(time[-1] - back) * 1e9:.1f} ns before the end, "
                               f"less than {SETTLED_FOR * 1e9:g} ns")

    return OutageRun(last_ref=last_ref, bound_edge=bound_edge, hold=hold,
                     vctrl_min_v=float(np.min(vctrl[outage])),
                     varactor_v=float(np.max(varactor[outage])), switch_v=float(np.max(switch[outage])),
                     locked_varactor_v=float(np.max(varactor[locked])), locked_switch_v=float(np.max(switch[locked])),
                     over_rating_in_lock=in_lock,
                     over_rating_ns=sum(end - begin for begin, end in spans) * 1e9,
                     dwell_over_rating_ns=sum(end - begin for begin, end in above) * 1e9,
                     stress_end_after_hold_ns=((above[-1][1] - hold) * 1e9 if above else 0.0),
                     hold_latency_ns=(hold - last_ref) * 1e9, hold_after_edge_ps=(hold - bound_edge) * 1e12,
                     recovery_ns=(back - hold) * 1e9, vctrl_end_v=float(mean[-1]))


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
