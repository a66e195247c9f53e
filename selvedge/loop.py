# ----------------------------------------------------------------------------
# loop.py  Figures of the loop bench: count, sign, settling and agreement
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .waves import MeasurementError, crossings

DIVIDE_RATIO = 32

# Sign check: the guard is the larger of GUARD_FLOOR and GUARD_FACTOR pump
# offsets, and a judged cycle needs at least CHARGE_SHARE of the charge that
# the pump current would give over its error.
GUARD_FLOOR = 50e-12
GUARD_FACTOR = 4
CHARGE_SHARE = 0.25
LEAST_JUDGED = 3

FLAG_WINDOW = 64
ERROR_WINDOW = 16


# ----------------------------------------------------------------------------
# Verilog-A
# ----------------------------------------------------------------------------
def compile_model(source, folder):
    """Compile a Verilog-A file with OpenVAF into folder; the path of the .osdi library."""
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise MeasurementError("openvaf not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / (Path(source).stem + ".osdi")
    library.unlink(missing_ok=True)
    done = subprocess.run([openvaf, str(Path(source).resolve()), "-o", str(library)], capture_output=True, text=True)
    (folder / (Path(source).stem + ".openvaf.log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not library.exists():
        raise MeasurementError(f"openvaf failed on {source}: {(done.stdout + done.stderr).strip()[-1000:]}")
    return library


def start_phase(first_edge_s, frequency_hz, delay_s, ratio=DIVIDE_RATIO):
    """phase0 of vco_divider, in VCO cycles, that puts a div_out rise at first_edge_s.

    At a steady frequency f the model rises where phase0 + f t - f delay is a multiple of the ratio.
    """
    if not first_edge_s > delay_s:
        raise MeasurementError("the first divided edge must come after the chain delay")
    return float(np.mod(-frequency_hz * (first_edge_s - delay_s), ratio))


# ----------------------------------------------------------------------------
# Divided cycles
# ----------------------------------------------------------------------------
def cycle_edges(ref_edges, div_edges, period):
    """The one divided edge in each reference cycle (half a period either side of its edge), or NaN."""
    found = []
    for edge in ref_edges:
        inside = div_edges[(div_edges >= edge - period / 2) & (div_edges < edge + period / 2)]
        found.append(inside[0] if len(inside) == 1 else math.nan)
    return np.array(found)


def count_errors(ref_edges, div_edges, vco_edges, period, cycles=10, ratio=DIVIDE_RATIO):
    """Of the first `cycles` divided cycles, those missing or not closing exactly `ratio` VCO periods.

    Divided cycle k runs from the divided edge of reference cycle k to that of cycle k + 1. A reference
    cycle with no divided edge or more than one leaves its two divided cycles missing. vco_edges are
    the rising zero crossings of the VCO, counted in (start, end] of each divided cycle.
    """
    ref_edges = np.asarray(ref_edges, float)
    if len(ref_edges) < cycles + 1:
        raise MeasurementError(f"{len(ref_edges)} reference edges, where {cycles + 1} are needed for {cycles} divided cycles")
    own = cycle_edges(ref_edges[:cycles + 1], np.asarray(div_edges, float), period)
    vco_edges = np.asarray(vco_edges, float)
    errors = 0
    for start, end in zip(own[:-1], own[1:]):
        if math.isnan(start) or math.isnan(end):
            errors += 1
            continue
        periods = int(np.searchsorted(vco_edges, end, side="right") - np.searchsorted(vco_edges, start, side="right"))
        errors += periods != ratio
    return errors


# ----------------------------------------------------------------------------
# Pump charge and its sign
# ----------------------------------------------------------------------------
def cycle_charges(time, current, ref_edges, period):
    """Net charge into vctrl in each reference cycle, from half a period before its edge to half a period after."""
    charges = []
    for edge in np.asarray(ref_edges, float):
        start, stop = edge - period / 2, edge + period / 2
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"the reference cycle at {edge * 1e9:.3f} ns is not inside the record")
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        samples = np.interp(points, time, current)
        charges.append(float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2))
    return np.array(charges)


def filter_charges(time, vctrl, zero, vco_edges, bounds, c1, c2, periods=8):
    """Charge taken in by C1 and the capacitance on vctrl between consecutive bounds.

    Each node is averaged over whole VCO periods around each bound, which removes the ripple that the
    varactors put on vctrl.
    """
    levels = []
    for bound in bounds:
        index = int(np.searchsorted(vco_edges, bound))
        if index < periods // 2 or index + periods // 2 >= len(vco_edges):
            raise MeasurementError(f"too few VCO periods around {bound * 1e9:.3f} ns")
        start, stop = vco_edges[index - periods // 2], vco_edges[index + periods // 2]
        inside = (time >= start) & (time <= stop)
        points = np.r_[start, time[inside], stop]
        levels.append([np.trapezoid(np.interp(points, time, node), points) / (stop - start) for node in (vctrl, zero)])
    levels = np.array(levels)
    return c2 * np.diff(levels[:, 0]) + c1 * np.diff(levels[:, 1])


def sign_guard(pump_offset_s, floor=GUARD_FLOOR, factor=GUARD_FACTOR):
    """Error below which a cycle's sign is not judged."""
    if not math.isfinite(pump_offset_s):
        raise MeasurementError("the pump offset is not a number")
    return max(floor, factor * abs(pump_offset_s))


def wrong_sign_cycles(errors, charges, guard, pump_current, least=LEAST_JUDGED, share=CHARGE_SHARE):
    """(wrong, judged lagging, judged leading) over the cycles whose error exceeds the guard.

    errors are div minus ref, so a lagging div (positive) must bring net charge into vctrl (UP) and a
    leading one net charge out (DN). A judged cycle is wrong when its charge has the other sign or is
    less than share times pump_current times its error, which counts a missing pulse. Fewer than
    `least` judged cycles either way fails, because such a run shows nothing.
    """
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if len(errors) != len(charges) or not len(errors):
        raise MeasurementError(f"{len(errors)} errors against {len(charges)} charges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasurementError("an error or a charge is not a number")
    if not pump_current > 0:
        raise MeasurementError("the pump current must be positive")
    lagging, leading = errors > guard, errors < -guard
    if lagging.sum() < least or leading.sum() < least:
        raise MeasurementError(f"{int(lagging.sum())} lagging and {int(leading.sum())} leading cycles beyond the "
                               f"{guard * 1e12:.1f} ps guard, where {least} of each are needed")
    judged = lagging | leading
    right = (np.sign(charges) == np.sign(errors)) & (np.abs(charges) >= share * pump_current * np.abs(errors))
    return int(np.sum(judged & ~right)), int(lagging.sum()), int(leading.sum())


# ----------------------------------------------------------------------------
# PFD pulses and window detector
# ----------------------------------------------------------------------------
def pulse_width(rises, falls, start, stop):
    """Width of the one pulse that rises in [start, stop); none or more than one fails."""
    inside = rises[(rises >= start) & (rises < stop)]
    if len(inside) != 1:
        raise MeasurementError(f"{len(inside)} pulses rise between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, not 1")
    after = falls[falls > inside[0]]
    if not len(after):
        raise MeasurementError(f"the pulse rising at {inside[0] * 1e9:.3f} ns does not fall")
    return float(after[0] - inside[0]), float(inside[0])


def pfd_timing(ref_edges, errors, up, dn, period):
    """(reset width, delay) of the PFD in a loop run: the narrower of UP and DN in each reference cycle,
    and the reference edge to UP in the cycles where the reference leads. up and dn are (rises, falls)."""
    narrower, delays = [], []
    for edge, error in zip(ref_edges, errors):
        start, stop = edge - period / 2, edge + period / 2
        up_width, up_rise = pulse_width(*up, start, stop)
        dn_width, _ = pulse_width(*dn, start, stop)
        narrower.append(min(up_width, dn_width))
        if error > 0:
            delays.append(up_rise - edge)
    if not delays:
        raise MeasurementError("no cycle where the reference leads, so no PFD delay")
    return float(np.mean(narrower)), float(np.mean(delays))


def threshold_bracket(errors, flags):
    """(largest unflagged, smallest flagged) absolute error; the detector's threshold lies between."""
    errors, flags = np.abs(np.asarray(errors, float)), np.asarray(flags).astype(bool)
    if len(errors) != len(flags) or not np.any(flags) or np.all(flags):
        raise MeasurementError("a threshold needs both flagged and unflagged cycles")
    below, above = float(np.max(errors[~flags])), float(np.min(errors[flags]))
    if below >= above:
        raise MeasurementError(f"an unflagged cycle of {below * 1e12:.0f} ps is wider than a flagged one of "
                               f"{above * 1e12:.0f} ps")
    return below, above


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------
def settle_figures(errors, flags, flag_window=FLAG_WINDOW, error_window=ERROR_WINDOW):
    """Start (ns, div leading), flagged cycles in the last flag_window and mean |error| (ps) over the last error_window."""
    errors, flags = np.asarray(errors, float), np.asarray(flags)
    if len(errors) != len(flags):
        raise MeasurementError(f"{len(errors)} errors against {len(flags)} flags")
    if len(errors) < flag_window + 1:
        raise MeasurementError(f"{len(errors)} cycles, where more than {flag_window} are needed")
    if errors[0] >= 0:
        raise MeasurementError("div does not lead at the first counted edge")
    return {"initial_ns": float(-errors[0] * 1e9), "flagged": int(np.sum(flags[-flag_window:])),
            "final_ps": float(np.mean(np.abs(errors[-error_window:])) * 1e12)}


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------
def vco_rises(time, positive, negative):
    """Rising zero crossings of the differential VCO output."""
    return crossings(time, positive - negative, 0.0)


def mean_frequency(edges, start, stop, least=8):
    """Frequency from the rising edges inside start to stop, first to last."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least:
        raise MeasurementError(f"{len(inside)} oscillator edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                               f"not {least}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------
def agreement_pct(reference, model, step, least=8):
    """Largest difference of two phase-error records over their common cycles, in percent of the step."""
    reference, model = np.asarray(reference, float), np.asarray(model, float)
    count = min(len(reference), len(model))
    if count < least:
        raise MeasurementError(f"{count} cycles to compare, where {least} are needed")
    if not (np.all(np.isfinite(reference[:count])) and np.all(np.isfinite(model[:count]))):
        raise MeasurementError("a phase error to compare is not a number")
    if not abs(step) > 0:
        raise MeasurementError("the step is zero")
    return float(100 * np.max(np.abs(reference[:count] - model[:count])) / abs(step))


def worst(figures):
    """(name, value) of the largest of named figures; a missing or non-finite one fails."""
    if not figures:
        raise MeasurementError("no figure to take the worst of")
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{name} is not a number")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]
