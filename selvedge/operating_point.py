# ----------------------------------------------------------------------------
# operating_point.py  Band and vctrl of the whole loop at one corner
# ----------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import numpy as np

from .lock import deck
from .spice import Ledger
from .waves import MeasurementError, crossings, mean_over, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DIVIDE = 32
BANDS = 16
WINDOW_MARGIN = 0.3
LEVEL_STEP = 0.15
MIN_SLOPE = 50e6 / DIVIDE
MIN_SPAN = 0.05

# The band runs are short because vctrl is driven there. In the loop the
# VCO's start pulls vctrl down by about 30 mV, and it recovers from the C1
# plate over some 15 ns, so the loop runs measure late and pair each
# frequency with the mean vctrl of the same window.
BAND_RUN = (4e-9, 12e-9)
LEVEL_RUN = (10e-9, 20e-9)

# The loop runs go on past the window until div_out has risen three times.
# Its first edge comes 7.3 to 8.6 ns after the start at tt, ss and ff, while
# the phase paths' cross-coupled stages resolve, so at ss the third edge is
# at 21.9 ns.
LEVEL_STOP = 23e-9

VCO_PROBES = ["v(outp)", "v(outn)"]
LOOP_PROBES = ["v(xpll.vco_p)", "v(xpll.vco_n)", "v(xpll.vctrl)", "v(div_out)"]


@dataclasses.dataclass
class OperatingPoint:
    """Band and vctrl that put div_out at the reference, with what was measured to find them.

    search maps each band code counted by the search to its divided frequency at vdd/2 in the VCO
    testbench. levels holds (mean vctrl, divided frequency) of each loop run with the pump off at the
    chosen band, lowest vctrl first, and slope_hz_per_v the divided frequency's slope used, taken from
    where slope_from says.
    """

    band: int
    vctrl_v: float
    levels: list
    slope_hz_per_v: float
    slope_from: str
    search: dict


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------
def search_band(divided, target_hz, bands=BANDS):
    """Band code chosen as the controller's search chooses it, and {code: divided frequency} counted.

    Bits are set from the MSB and kept while the divided frequency is above the target, since more
    capacitance slows the VCO. The search ends on a kept code c and a rejected c + 1, the one nearer
    the target is chosen, and code 0 is counted last only when every bit was rejected.
    """
    counted = {}

    def count(code):
        if code not in counted:
            counted[code] = float(divided(code))
        return counted[code]

    code = 0
    for bit in reversed(range(bands.bit_length() - 1)):
        trial = code | (1 << bit)
        if count(trial) > target_hz:
            code = trial
    if code == bands - 1:
        return code, counted
    candidates = [code, code + 1]
    if code == 0:
        count(0)
    nearest = min(candidates, key=lambda candidate: (abs(counted[candidate] - target_hz), candidate))
    return nearest, counted


def interpolate(v_first, f_first, v_second, f_second, target_hz):
    """vctrl at which the line through two (vctrl, divided frequency) points meets the target, and the slope."""
    span = v_second - v_first
    if abs(span) < MIN_SPAN:
        raise MeasurementError(f"the two vctrl levels, {v_first:.4f} and {v_second:.4f} V, are too close for a slope")
    slope = (f_second - f_first) / span
    if not np.isfinite(slope) or slope < MIN_SLOPE:
        raise MeasurementError(f"no usable slope between the two levels: {slope * DIVIDE / 1e6:.1f} MHz/V at the VCO")
    return v_first + (target_hz - f_first) / slope, slope


def inside_window(vctrl, vdd):
    return WINDOW_MARGIN - 1e-9 <= vctrl <= vdd - WINDOW_MARGIN + 1e-9


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def oscillation(time, positive, negative, start, stop):
    """Frequency of a differential signal from its rising zero crossings between start and stop, and the span used."""
    if time[-1] < stop - 1e-12:
        raise MeasurementError(f"the record ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:g} ns")
    edges = crossings(time, positive - negative, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 10:
        raise MeasurementError(f"{len(edges)} oscillator cycles between {start * 1e9:g} and {stop * 1e9:g} ns, not 10")
    return (len(edges) - 1) / (edges[-1] - edges[0]), edges[0], edges[-1]


def loop_level(path, vdd, start, stop):
    """Mean vctrl and divided frequency of one loop run with the pump off."""
    waves = read_wrdata(path, LOOP_PROBES)
    time = waves["time"]
    vco_hz, first, last = oscillation(time, waves["v(xpll.vco_p)"], waves["v(xpll.vco_n)"], start, stop)
    vctrl = mean_over(time, waves["v(xpll.vctrl)"], first, last)

    # The chain's first edge comes from its start-up, so only the last interval is a whole count.
    edges = crossings(time, waves["v(div_out)"], vdd / 2)
    if len(edges) < 3:
        raise MeasurementError(f"{path}: {len(edges)} divided edges, where 3 are needed")
    divided = DIVIDE / vco_hz
    if abs(edges[-1] - edges[-2] - divided) > 0.01 * divided:
        raise MeasurementError(f"{path}: div_out period {(edges[-1] - edges[-2]) * 1e9:.3f} ns is not 32 VCO cycles "
                               f"({divided * 1e9:.3f} ns)")
    return vctrl, vco_hz / DIVIDE


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def vco_deck(header, netlist, band, waves, vctrl="{vdd/2}"):
    """The VCO testbench (VCO, bias and divider load) at one band with vctrl driven to a level, vdd/2 unless given.

    Cells come from the netlist. Only the bench's own includes that are not circuits are kept.
    """
    lines = (ROOT / "benches/vco.sp").read_text().rstrip().split("\n")
    body, skipping = [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            skipping = True
        included = word.split()[1] if word.startswith(".include") else None
        if not skipping and included and (ROOT / "benches" / included).exists() and not (ROOT / "circuits" / included).exists():
            body.append(f".include {ROOT / 'benches' / included}")
        elif not skipping and not word.startswith((".include", ".end")):
            body.append(line)
        if word.startswith(".endc"):
            skipping = False
    control = [".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {waves} " + " ".join(VCO_PROBES),
               ".endc"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, f".param band={band}",
                      f".param vctrl={vctrl}", f".tran 4p {BAND_RUN[1]:g} 0 4p", f".save {' '.join(VCO_PROBES)}",
                      *control, ".end", ""])


def loop_params(band, vctrl, hold):
    return {"tfirst": 1, "tenable": 1, "tstop": f"{LEVEL_STOP:g}", "band": band, "vstart": f"{vctrl:.4f}",
            "vzero": f"{vctrl:.4f}", "hold": int(hold)}


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
def find_operating_point(folder, header, netlist, vdd, fref_hz, simulate, ledger=None, slope_from="loop"):
    """Band and vctrl of the whole transistor loop at which div_out runs at fref_hz.

    The band is chosen in the VCO testbench at vdd/2 as the controller's search chooses it. The loop
    (benches/lock.sp, pump off) is then run at that band with hold high, so that vctrl sits at vdd/2,
    and the vctrl that meets the reference is taken on the line through that point with a slope
    found one of two ways. With slope_from "loop" the loop runs once more, hold low and vctrl preset
    0.15 V toward the target; with "testbench" the VCO testbench runs at that level instead, and its
    slope between vdd/2 and there is used. When vctrl falls outside the control window, the
    neighbouring band on that side is measured the same way. simulate(folder, name, text) runs one
    deck in folder and raises MeasurementError when ngspice fails. The VCO runs, the held runs and the
    preset runs are parts of the ledger.
    """
    if slope_from not in ("loop", "testbench"):
        raise ValueError(f"slope_from is loop or testbench, not {slope_from}")
    folder = Path(folder)
    ledger = ledger or Ledger()

    def divided_at(band, level=None):
        name = f"op_band{band}" if level is None else f"op_band{band}_{level:.3f}"
        with ledger.part("search_vco"):
            simulate(folder, name, vco_deck(header, netlist, band, f"{name}.txt",
                                            "{vdd/2}" if level is None else f"{level:.4f}"))
        waves = read_wrdata(folder / f"{name}.txt", VCO_PROBES)
        vco_hz, _, _ = oscillation(waves["time"], waves["v(outp)"], waves["v(outn)"], *BAND_RUN)
        return vco_hz / DIVIDE

    def loop_run(band, vctrl, hold, name):
        with ledger.part("search_held" if hold else "search_preset"):
            simulate(folder, name, deck(header, netlist, loop_params(band, vctrl, hold), f"{name}.txt", LOOP_PROBES))
        return loop_level(folder / f"{name}.txt", vdd, *LEVEL_RUN)

    band, search = search_band(divided_at, fref_hz)
    tried = []
    while True:
        v_mid, f_mid = loop_run(band, vdd / 2, True, f"op_loop{band}_hold")
        step = LEVEL_STEP if f_mid < fref_hz else -LEVEL_STEP
        if slope_from == "loop":
            levels = [(v_mid, f_mid), loop_run(band, vdd / 2 + step, False, f"op_loop{band}_preset")]
            vctrl, slope = interpolate(*levels[0], *levels[1], fref_hz)
        else:
            if band not in search:
                search[band] = divided_at(band)
            moved = divided_at(band, vdd / 2 + step) - search[band]
            levels = [(v_mid, f_mid)]
            vctrl, slope = interpolate(v_mid, f_mid, v_mid + step, f_mid + moved, fref_hz)
        tried.append((band, vctrl))
        if inside_window(vctrl, vdd):
            return OperatingPoint(band=band, vctrl_v=float(vctrl), levels=sorted((float(v), float(f)) for v, f in levels),
                                  slope_hz_per_v=float(slope), slope_from=slope_from, search=search)
        neighbour = band - 1 if vctrl > vdd - WINDOW_MARGIN else band + 1
        if len(tried) > 1 or not 0 <= neighbour < BANDS:
            break
        band = neighbour
    found = ", ".join(f"band {code} at {level:.3f} V" for code, level in tried)
    raise MeasurementError(f"no band brings vctrl inside {WINDOW_MARGIN} to {vdd - WINDOW_MARGIN:.2f} V: {found}")
