# ----------------------------------------------------------------------------
# fit.py  Block simulations and the fitted model parameters
# ----------------------------------------------------------------------------
import concurrent.futures
import functools
import math
import re
from pathlib import Path

import numpy as np

from selvedge.runs import LEAF_CELLS, STDCELLS
from selvedge.spice import Ledger, run_ngspice
from selvedge.waves import MeasurementError, crossings

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECKS = BENCHES / "blocks"

DIVIDE_RATIO = 32
BANDS = 16
WINDOW_MARGIN_V = 0.3
VCO_CENTRE_V = 0.6
PUMP_STEP_V = 0.05
OPERATING_FREF_HZ = 150e6
VCO_SETTLE = "3n"
VCO_CYCLES = 10
VCO_STOP = "6n"
VCO_VECTORS = ["v(outp)", "v(outn)", "v(vctrl)", "v(vdd_core)", "v(xvco.tail)", "i(vcore)", "i(vbias)",
               *(f"v(xvco.gate{slice}{side})" for slice in (1, 2) for side in "pn"),
               *(f"v(band{bit})" for bit in range(4)), *(f"v(xvco.bank{bit}{side})" for bit in range(4) for side in "pn")]

# Fit bounds
VCO_RESIDUAL_HZ = 4e6
FILTER_SPREAD = 0.02
HOLD_RESIDUAL_V = 2e-3
PUMP_TAIL_RESIDUAL = 0.35
BISECTION_STEPS = 5

# Window detector staircases
THRESHOLD_SPAN_NS = (0.30, 0.80)
THRESHOLD_COARSE_NS = 0.10
THRESHOLD_STEP_NS = 0.02

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open|"
                    r"^Too (few|many) parameters|Can't evaluate|RHS .* invalid", re.M)
FAILED_MEASURE = re.compile(r"(?im)^\s*error: measure\s.*$|^\s*\.?meas(ure)?\s+\w+\s+\S+.*failed!.*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------
def deck(setup, source, params=None):
    """A bench file made runnable: the corner's header and cells in place of its own cell includes, parameters last."""
    title, *body = Path(source).read_text().rstrip().split("\n")
    lines = [f".include {setup.header}", f".include {setup.netlist}"]
    if setup.stdcells:
        lines.append(f".include {STDCELLS}")
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".end":
            continue
        if len(words) == 2 and words[0].lower() == ".include":
            name = words[1].strip("\"'")
            if Path(name).stem in LEAF_CELLS:
                continue
            if not Path(name).is_absolute():
                found = [place / name for place in (Path(source).parent, BENCHES, ROOT / "circuits", ROOT) if (place / name).exists()]
                if not found:
                    raise MeasurementError(f"{source}: no file {name} to include")
                line = f".include {found[0]}"
        lines.append(line)
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([title, *lines, ".end", ""])


def simulate(setup, name, text):
    """Runs one deck in its own folder and returns the log; any ngspice error raises."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    code = run_ngspice("deck.sp", folder, folder / "run.log", setup.environment)
    text = (folder / "run.log").read_text(errors="replace")
    # A failed .meas is not an error of the run; the deck reports it by its own figures.
    trouble = ERRORS.search(FAILED_MEASURE.sub("", text))
    if code or trouble:
        reason = trouble.group(0).strip() if trouble else f"exit code {code}"
        line = next((line for line in text.split("\n") if trouble and trouble.group(0) in line), reason)
        raise MeasurementError(f"ngspice failed in {folder}: {line.strip()[:160]}")
    return text


def parallel(jobs, workers=2):
    """Runs (setup, name, text) jobs a few at a time and returns their logs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return [future.result() for future in [pool.submit(simulate, *job) for job in jobs]]


def together(ledger, tasks, workers=2):
    """Runs {part: function} a few at a time, each a part of the ledger, and returns {part: result}."""
    def run(item):
        name, function = item
        with ledger.part(name):
            return function()

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(tasks, pool.map(run, tasks.items())))


def printed(log, names, where=""):
    """{name: value} of the last 'name = number' line of each name; a missing one raises."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log)
        if not matches:
            raise MeasurementError(f"{where or 'the log'} printed no '{name} = number'")
        value = float(matches[-1])
        if not math.isfinite(value):
            raise MeasurementError(f"{where or 'the log'}: {name} is not finite")
        found[name] = value
    return found


def read_table(path, wanted=()):
    """Columns of an ngspice wrdata file with wr_singlescale and wr_vecnames; the first is the scale."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if len(words) != len(names):
                raise MeasurementError(f"{path}: line {number} has {len(words)} columns, not {len(names)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasurementError(f"{path}: line {number} is not numbers") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(names)}
    absent = [name for name in wanted if name.lower() not in columns]
    if absent:
        raise MeasurementError(f"{path}: no column {', '.join(absent)}")
    columns["scale"] = table[:, 0]
    return columns


def window_points(vdd):
    """The control levels run for the VCO fit: both rails, the window's ends and mid-rail.

    The pump can drive vctrl to either rail during acquisition, so the fit
    spans 0 to vdd, which holds the required 0.15 V to vdd - 0.15 V."""
    return [0.0, WINDOW_MARGIN_V, round(vdd / 2, 4), round(vdd - WINDOW_MARGIN_V, 4), round(vdd, 4)]


def pump_levels(vdd):
    """0 to vdd in 0.05 V steps, the last step at or above vdd, so the table spans the rail."""
    count = math.ceil(vdd / PUMP_STEP_V - 1e-9)
    return [round(PUMP_STEP_V * index, 4) for index in range(count + 1)]


# ----------------------------------------------------------------------------
# VCO
# ----------------------------------------------------------------------------
def vco_point(setup, band, vctrl, stress=False):
    """Frequency, swing and common level of one band at one control level, from benches/vco.sp."""
    return vco_sweep(setup, [band], [vctrl], stress, f"vco_b{band}_{vctrl:.3f}")[band, vctrl]


def vco_sweep(setup, bands, levels, stress=False, name="vco", source=BENCHES / "vco.sp"):
    """{(band, level): figures} of benches/vco.sp at every band and level, from one ngspice run.

    The bench's own measurement lines run once a point after alterparam and
    reset, so the kit's models are read once. A marker line before each point
    splits the log, and each point must print every figure. Only the vectors
    that the measurement reads are saved, which saves a tenth of the time; a
    vector it needs and does not find fails its measurement."""
    # Ten cycles from 3 ns, which 6 ns holds down to 3.7 GHz, give the frequency of the bench's default
    # window to within 0.1 MHz; the varactor gate levels still drift by that much up to 20 ns.
    text = deck(setup, source, {"tstop": VCO_STOP, "tsettle": VCO_SETTLE, "cycles": VCO_CYCLES})
    lines = text.rstrip().split("\n")
    words = [line.split()[0].lower() if line.split() else "" for line in lines]
    if ".control" not in words or ".endc" not in words or "tran" not in words:
        raise MeasurementError("benches/vco.sp has no .control section with a tran line")
    start, stop = words.index(".control"), words.index(".endc")
    measure = lines[words.index("tran"):stop]
    bands, levels = [int(band) for band in bands], list(levels)
    control = [".control", f"foreach band_value {' '.join(str(band) for band in bands)}",
               f"foreach vctrl_value {' '.join(f'{level:.4f}' for level in levels)}",
               "alterparam band = $band_value", "alterparam vctrl = $vctrl_value", "reset", f"save {' '.join(VCO_VECTORS)}",
               'echo "vco_point_band = $band_value"', 'echo "vco_point_vctrl = $vctrl_value"',
               *measure, "destroy all", "end", "end", ".endc"]
    log = simulate(setup, name, "\n".join([*lines[:start], *lines[stop + 1:-1], *control, ".end", ""]))

    wanted = ["freq_ghz", "swing", "vcm"] + (["stress_varactor_v", "stress_core_v"] if stress else [])
    segments = re.split(r"(?m)^vco_point_band = ", log)[1:]
    expected = [(band, level) for band in bands for level in levels]
    if len(segments) != len(expected):
        raise MeasurementError(f"benches/vco.sp ran {len(segments)} of {len(expected)} points")
    points = {}
    for segment, (band, level) in zip(segments, expected):
        where = f"benches/vco.sp at band {band}, vctrl {level:.4f} V"
        marker = re.match(rf"{band}\s*\nvco_point_vctrl = {level:.4f}\s*\n", segment)
        if not marker:
            raise MeasurementError(f"{where}: the log's point marker reads {segment[:40]!r}")
        got = printed(segment, wanted, where)
        if not 1.0 < got["freq_ghz"] < 20.0:
            raise MeasurementError(f"{where}: {got['freq_ghz']} GHz is no oscillation of this VCO")
        points[band, level] = {"frequency_hz": got["freq_ghz"] * 1e9,
                               **{key: got[key] for key in wanted if key != "freq_ghz"}}
    return points


def fit_cubic(levels, frequencies, centre=VCO_CENTRE_V, bound=VCO_RESIDUAL_HZ):
    """c0..c3 of f = c0 + c1 x + c2 x^2 + c3 x^3, x = v - centre, by least squares; a residual over bound raises."""
    levels, frequencies = np.asarray(levels, float), np.asarray(frequencies, float)
    if len(levels) < 5:
        raise MeasurementError("a cubic needs five levels at least, so that its residual says something")
    coefficients = np.polyfit(levels - centre, frequencies, 3)[::-1]
    residual = float(np.max(np.abs(np.polyval(coefficients[::-1], levels - centre) - frequencies)))
    if residual > bound:
        raise MeasurementError(f"the cubic misses a measured point by {residual / 1e6:.2f} MHz, over the {bound / 1e6:g} MHz bound")
    return [float(value) for value in coefficients], residual


def cubic(coefficients, vctrl, centre=VCO_CENTRE_V):
    x = np.asarray(vctrl, float) - centre
    return coefficients[0] + coefficients[1] * x + coefficients[2] * x ** 2 + coefficients[3] * x ** 3


def cubic_slope(coefficients, vctrl, centre=VCO_CENTRE_V):
    x = np.asarray(vctrl, float) - centre
    return coefficients[1] + 2 * coefficients[2] * x + 3 * coefficients[3] * x ** 2


def band_overlap_pct(low_edge, high_edge):
    """Least overlap of adjacent bands as a share of the narrower band's tuning, from each band's window ends.

    low_edge[k] and high_edge[k] are band k's frequencies at the bottom and top of
    the control window; code k + 1 is the slower band."""
    least = math.inf
    for code in range(len(low_edge) - 1):
        overlap = high_edge[code + 1] - low_edge[code]
        narrower = min(high_edge[code] - low_edge[code], high_edge[code + 1] - low_edge[code + 1])
        if narrower <= 0:
            raise MeasurementError(f"band {code} or {code + 1} does not tune upwards inside the window")
        least = min(least, 100 * overlap / narrower)
    return least


def vctrl_at(coefficients, frequency_hz, low, high, centre=VCO_CENTRE_V):
    """vctrl in [low, high] where the band's cubic meets frequency_hz, or None when it does not."""
    grid = np.linspace(low, high, 2001)
    values = cubic(coefficients, grid, centre) - frequency_hz
    sign = np.nonzero(np.diff(np.sign(values)) != 0)[0]
    if not len(sign):
        return None
    index = sign[0]
    a, b = grid[index], grid[index + 1]
    for _ in range(60):
        middle = 0.5 * (a + b)
        if (cubic(coefficients, a, centre) - frequency_hz) * (cubic(coefficients, middle, centre) - frequency_hz) <= 0:
            b = middle
        else:
            a = middle
    return 0.5 * (a + b)


def operating_band(fits, vdd, frequency_hz):
    """(band, vctrl): the band whose cubic meets frequency_hz nearest mid-rail, inside the control window."""
    best = None
    for band, coefficients in enumerate(fits):
        level = vctrl_at(coefficients, frequency_hz, WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V)
        if level is not None and (best is None or abs(level - vdd / 2) < abs(best[1] - vdd / 2)):
            best = (band, level)
    if best is None:
        raise MeasurementError(f"no band reaches {frequency_hz / 1e9:.4f} GHz inside the control window")
    return best


# ----------------------------------------------------------------------------
# Loop filter and hold
# ----------------------------------------------------------------------------
def filter_elements(frequency, vctrl, zero):
    """(R, C1, C2, spread) from the node voltages for 1 A into vctrl at each frequency.

    With H = V(zero)/V(vctrl), 1/H - 1 = j w R C1 at each frequency. Kirchhoff
    at vctrl, G V(vctrl) + j w (C1 V(zero) + C2 V(vctrl)) = 1, is solved for G,
    C1 and C2 by least squares over the frequencies; G holds the leakage of
    the hold switch and the junctions, which grows with temperature. spread
    is the larger of the relative spread of R C1 and the relative rms misfit."""
    frequency, vctrl, zero = np.asarray(frequency), np.asarray(vctrl), np.asarray(zero)
    omega = 2 * np.pi * frequency
    tau = ((1 / (zero / vctrl) - 1) / (1j * omega)).real
    real_rows = np.column_stack([vctrl.real, -omega * zero.imag, -omega * vctrl.imag])
    imag_rows = np.column_stack([vctrl.imag, omega * zero.real, omega * vctrl.real])
    matrix = np.vstack([real_rows, imag_rows])
    target = np.concatenate([np.ones(len(omega)), np.zeros(len(omega))])
    scale = np.array([1e-6, 1e-12, 1e-12])
    solution = np.linalg.lstsq(matrix * scale, target, rcond=None)[0] * scale
    _, c1, c2 = solution
    misfit = float(np.sqrt(np.mean((matrix @ solution - target) ** 2)))
    spread = max(float(np.ptp(tau) / abs(np.median(tau))), misfit)
    return float(np.median(tau) / c1), float(c1), float(c2), spread


def measure_filter(setup):
    simulate(setup, "filter", deck(setup, DECKS / "filter.sp"))
    ac = read_table(setup.folder / "filter/filter_ac.txt", ["vctrl_re", "vctrl_im", "zero_re", "zero_im"])
    r, c1, c2, spread = filter_elements(ac["scale"], ac["vctrl_re"] + 1j * ac["vctrl_im"], ac["zero_re"] + 1j * ac["zero_im"])
    if spread > FILTER_SPREAD or min(r, c1, c2) <= 0:
        raise MeasurementError(f"R, C1 and C2 of the filter differ by {100 * spread:.1f} % over 300 kHz to 30 MHz, over the "
                               f"{100 * FILTER_SPREAD:g} % bound")
    hold = read_table(setup.folder / "filter/filter_hold.txt", ["held_v"])
    level, resistance = held_source(hold["scale"], hold["held_v"])
    return {"filter_r_ohm": r, "filter_c1_f": c1, "filter_c2_drawn_f": c2, "hold_v_v": level, "hold_r_ohm": resistance}


def held_source(current, voltage, bound=HOLD_RESIDUAL_V):
    """(level, resistance) of the straight line through v against the current forced into the node."""
    slope, level = np.polyfit(current, voltage, 1)
    residual = float(np.max(np.abs(np.polyval([slope, level], current) - voltage)))
    if residual > bound or slope <= 0:
        raise MeasurementError(f"the held node is no resistive source: {residual * 1e3:.2f} mV off a line, slope {slope:.4g} Ohm")
    return float(level), float(slope)


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
def measure_pump_tables(setup):
    levels = pump_levels(setup.vdd)
    tables = {}
    for side, switches in (("up", {"up_on": 1, "dn_on": 0}), ("dn", {"up_on": 0, "dn_on": 1})):
        simulate(setup, f"pump_{side}", deck(setup, DECKS / "pump_dc.sp", switches | {"vtop": f"{levels[-1] + 1e-4:.4f}"}))
        table = read_table(setup.folder / f"pump_{side}/pump_dc.txt", ["pump_a"])
        if len(table["scale"]) != len(levels) or np.max(np.abs(table["scale"] - levels)) > 1e-6:
            raise MeasurementError(f"the {side} sweep did not run 0 to {levels[-1]} V in {PUMP_STEP_V} V steps")
        tables[side] = table["pump_a"] if side == "up" else -table["pump_a"]
    middle = levels.index(min(levels, key=lambda level: abs(level - setup.vdd / 2)))
    for side in ("up", "dn"):
        if not 50e-6 < tables[side][middle] < 1e-3:
            raise MeasurementError(f"the {side} current at mid-rail is {tables[side][middle] * 1e6:.1f} uA, no pump current")
    return {"pump_v_v": levels, "pump_up_a": [float(value) for value in tables["up"]],
            "pump_dn_a": [float(value) for value in tables["dn"]]}


PUMP_PULSES = [(5e-9, 1e-9), (46e-9, 3e-9), (89e-9, 10e-9), (139e-9, 40e-9)]
PUMP_PULSES_DN = [(219e-9, 1e-9), (260e-9, 3e-9), (303e-9, 10e-9), (353e-9, 40e-9)]
PUMP_PROBE = 25e-9
PUMP_SPIKE = 2e-9


def idle_tail(time, current, start, idle_current, sign):
    """(missing charge in s of the idle side's current, its decay time) after both sides turn on at start.

    The first PUMP_SPIKE after the switch holds the charge of the idle side's
    own nodes and is left out. After it the missing fraction of the idle
    current is y(t) = sign (i - i_end) / I_idle; its decay time comes from the
    log slope from its peak down to a tenth of it."""
    end = start + PUMP_PROBE
    settled = np.mean(current[(time > end - 3e-9) & (time < end)])
    inside = (time > start + PUMP_SPIKE) & (time < end)
    t, y = time[inside], sign * (current[inside] - settled) / idle_current
    charge = float(np.trapezoid(np.clip(y, 0, None), t))
    peak = int(np.argmax(y))
    if y[peak] <= 0.01:
        return charge, None
    after = np.nonzero(y[peak:] < 0.1 * y[peak])[0]
    stop = peak + (after[0] if len(after) else len(y) - peak)
    if stop - peak < 3:
        return charge, None
    slope = np.polyfit(t[peak:stop], np.log(y[peak:stop]), 1)[0]
    return charge, (-1 / slope if slope < 0 else None)


def collapse_time(lengths, charges, bound=PUMP_TAIL_RESIDUAL):
    """Time constant tau of Q(T) = Q_long (1 - exp(-T / tau)), by a search over tau; the longest pulse sets Q_long."""
    lengths, charges = np.asarray(lengths, float), np.asarray(charges, float)
    best = None
    for tau in np.geomspace(0.1e-9, 200e-9, 400):
        shape = 1 - np.exp(-lengths / tau)
        scale = float(np.dot(shape, charges) / np.dot(shape, shape))
        error = float(np.sqrt(np.mean((scale * shape - charges) ** 2)))
        if best is None or error < best[0]:
            best = (error, tau, scale)
    error, tau, scale = best
    if scale <= 0 or error > bound * scale:
        raise MeasurementError(f"the idle-side charge does not follow one time constant over the pulse lengths "
                               f"({100 * error / max(scale, 1e-30):.0f} % rms)")
    return tau, scale


def returning_charge(time, current, start):
    """Charge (C) of the net current's excess over its settled value in the first PUMP_SPIKE after both turn on."""
    end = start + PUMP_PROBE
    settled = np.mean(current[(time > end - 3e-9) & (time < end)])
    inside = (time >= start) & (time <= start + PUMP_SPIKE)
    return float(np.trapezoid(current[inside] - settled, time[inside]))


def measure_pump_dynamics(setup, tables):
    """Idle-side collapse and recovery for the pump model, and the charge the idle side brings back at once.

    The model has one depth for both sides, so the side whose idle current
    is missing longer after the switch sets it. The charge in the first 2 ns
    after both turn on is outside the model and is returned for the record."""
    simulate(setup, "pump_pulse", deck(setup, DECKS / "pump_pulse.sp", {"vout": f"{setup.vdd / 2:.4f}"}))
    table = read_table(setup.folder / "pump_pulse/pump_pulse.txt", ["pump_a"])
    time, current = table["scale"], table["pump_a"]
    if time[-1] < PUMP_PULSES_DN[-1][0] + PUMP_PULSES_DN[-1][1] + PUMP_PROBE:
        raise MeasurementError("the pump pulse run ended early")
    idle_up = float(np.interp(setup.vdd / 2, tables["pump_v_v"], tables["pump_up_a"]))
    idle_dn = float(np.interp(setup.vdd / 2, tables["pump_v_v"], tables["pump_dn_a"]))
    result = {"pump_collapse_s": PUMP_SPIKE, "pump_recovery_s": PUMP_SPIKE, "pump_recovery_depth": 0.0}
    worst = 0.0
    for pulses, idle, sign, side in ((PUMP_PULSES, idle_dn, 1, "dn"), (PUMP_PULSES_DN, idle_up, -1, "up")):
        start, length = pulses[-1]
        result[f"pump_return_charge_{side}_c"] = returning_charge(time, current, start + length)
        tails = [idle_tail(time, current, begin + width, idle, sign) for begin, width in pulses]
        decay = tails[-1][1]
        if decay is None or tails[-1][0] < 0.01e-9:
            continue
        collapse, long_charge = collapse_time([width for _, width in pulses], [charge for charge, _ in tails])
        if long_charge > worst:
            worst = long_charge
            result |= {"pump_collapse_s": collapse, "pump_recovery_s": decay, "pump_recovery_depth": long_charge / decay}
    if not 0 <= result["pump_recovery_depth"] < 1:
        raise MeasurementError(f"the idle side's missing share fits as {result['pump_recovery_depth']:.2f}, outside 0 to 1")
    return result


# ----------------------------------------------------------------------------
# PFD, window detector and reference buffer
# ----------------------------------------------------------------------------
def measure_pfd(setup):
    # The fit takes only the zero-skew pulse.
    log = simulate(setup, "pfd", deck(setup, BENCHES / "pfd.sp", {"skew_count": 1}))
    got = printed(log, ["reset_width_ps", "delay_ps"], "benches/pfd.sp")
    if not 20 < got["reset_width_ps"] < 2000 or not 0 < got["delay_ps"] < 2000:
        raise MeasurementError(f"benches/pfd.sp printed a reset width of {got['reset_width_ps']} ps and a delay of {got['delay_ps']} ps")
    return {"pfd_reset_s": got["reset_width_ps"] * 1e-12, "pfd_delay_s": got["delay_ps"] * 1e-12}


def measure_window(setup):
    """Both thresholds from benches/window_threshold.sp, at the skews of the staircases of benches/window_detector.sp.

    A run at 0.1 ns steps over 0.30 to 0.80 ns finds each flag step, and a
    run at 20 ps steps from the last unflagged skew measures the threshold
    there."""
    bench, where = BENCHES / "window_threshold.sp", "benches/window_threshold.sp"
    low, high = THRESHOLD_SPAN_NS
    log = simulate(setup, "window_coarse", deck(setup, bench, {"ref_start": low, "div_start": low,
                                                                "step": THRESHOLD_COARSE_NS}))
    steps = printed(log, ["first_flag_ref_leads", "first_flag_div_leads"], where)
    params = {"step": THRESHOLD_STEP_NS}
    for direction in ("ref", "div"):
        index = steps[f"first_flag_{direction}_leads"]
        if index != round(index) or not 1 <= index <= round((high - low) / THRESHOLD_COARSE_NS):
            raise MeasurementError(f"{where}: the {direction}-leading flag step is at staircase index {index}")
        params[f"{direction}_start"] = round(low + (index - 1) * THRESHOLD_COARSE_NS, 4)
    log = simulate(setup, "window_detector", deck(setup, bench, params))
    got = printed(log, ["threshold_ref_lead_ns", "threshold_div_lead_ns"], where)
    if min(got.values()) <= 0:
        raise MeasurementError(f"{where} found no threshold: {got}")
    # The smaller threshold flags more cycles, which delays lock detection.
    return {"window_threshold_s": min(got.values()) * 1e-9,
            "window_threshold_ref_lead_s": got["threshold_ref_lead_ns"] * 1e-9,
            "window_threshold_div_lead_s": got["threshold_div_lead_ns"] * 1e-9}


def measure_ref_buffer(setup):
    log = simulate(setup, "ref_buffer", deck(setup, DECKS / "ref_delay.sp"))
    delay = printed(log, ["delay_ps"], "benches/blocks/ref_delay.sp")["delay_ps"]
    if not 0 < delay < 1000:
        raise MeasurementError(f"benches/blocks/ref_delay.sp printed a delay of {delay} ps")
    return {"ref_buffer_delay_s": delay * 1e-12}


# ----------------------------------------------------------------------------
# Dividers
# ----------------------------------------------------------------------------
def bisect_highest(passes, known, steps=BISECTION_STEPS, span=(0.5, 2.5)):
    """(highest passing frequency found, whether it is only a lower bound) by a bisection of a fixed count.

    known is the frequency that must be reached; the search brackets it
    between span[0] and span[1] times known. The span's end is run first,
    since a divider that passes there needs no bisection, and known itself
    only when no step above it passed."""
    def bisect(low, high):
        outcomes = []
        for _ in range(steps):
            middle = 0.5 * (low + high)
            outcomes.append(passes(middle))
            if outcomes[-1]:
                low = middle
            else:
                high = middle
        return low, outcomes

    top = span[1] * known
    if passes(top):
        return top, True
    low, outcomes = bisect(known, top)
    if any(outcomes) or passes(known):
        return low, False

    # below known
    low, outcomes = bisect(span[0] * known, known)
    if not any(outcomes) and not passes(low):
        raise MeasurementError(f"the divider fails even at {low / 1e9:.3f} GHz")
    return low, False


def cml_divides(setup, frequency, amplitude, common):
    name = f"cml_{frequency / 1e9:.4f}"
    params = {"fin": f"{frequency:.6e}", "amplitude": f"{amplitude:.4f}", "common": f"{common:.4f}", "settle": "3n",
              "rsource": 50}
    log = simulate(setup, name, deck(setup, BENCHES / "cml_div2.sp", params))
    failures = printed(log, ["measurement_failures"], "benches/cml_div2.sp")["measurement_failures"]
    if failures:
        return False
    return printed(log, ["divide_ok"], "benches/cml_div2.sp")["divide_ok"] == 1


def divides_by_two(clock_rises, output_rises, least):
    """True when at least `least` output periods each hold exactly two clock rises."""
    if len(output_rises) < least + 1:
        return False
    counts = np.diff(np.searchsorted(clock_rises, output_rises))
    return bool(np.all(counts == 2))


def tspc_first_failure(setup, frequency):
    """0 when all four stages divide at this chain input, else the first stage (1 to 4) that does not."""
    name = f"tspc_{frequency / 1e9:.4f}"
    simulate(setup, name, deck(setup, DECKS / "tspc_chain.sp", {"fin": f"{frequency:.6e}"}))
    table = read_table(setup.folder / name / "tspc_chain.txt", ["tap_v", "div2_v", "div4_v", "div8_v", "div16_v"])
    time = table["scale"]
    settle = 8 / frequency
    nodes = ["tap_v", "div2_v", "div4_v", "div8_v", "div16_v"]
    rises = [edges[edges > settle] for edges in (crossings(time, table[node], setup.vdd / 2) for node in nodes)]
    for stage in range(1, 5):
        least = max(2, (len(rises[0]) >> stage) - 2)
        if not divides_by_two(rises[stage - 1], rises[stage], least):
            return stage
    return 0


def tspc_ceilings(setup, known):
    """Highest input of each TSPC stage while it and the stages before it divide, known the highest the first receives."""
    runs = {}

    def first_failure(frequency):
        if frequency not in runs:
            runs[frequency] = tspc_first_failure(setup, frequency)
        return runs[frequency]

    ceilings, bounded = [], []
    for stage in (4, 3, 2, 1):
        def passes(frequency, stage=stage):
            failure = first_failure(frequency)
            return failure == 0 or failure > stage
        tried = sorted(runs)
        good = [frequency for frequency in tried if passes(frequency)]
        bad = [frequency for frequency in tried if not passes(frequency) and (not good or frequency > max(good))]
        if good and bad and min(bad) - max(good) <= (2.5 - 1) * known / 2 ** BISECTION_STEPS:
            highest, lower_bound = max(good), False
        else:
            highest, lower_bound = bisect_highest(passes, known)
        ceilings.append(highest / 2 ** (stage - 1))
        bounded.append(lower_bound)
    return ceilings[::-1], bounded[::-1], len(runs)


def walk_back(rises_by_stage, final):
    """Time from the causing edge at the chain's start to the edge `final` of its end.

    rises_by_stage lists, from the start of the chain, the edge times that
    can cause an edge of the next list. Each stage's edge is caused by the
    latest edge of the stage before it."""
    time = final
    for edges in reversed(rises_by_stage):
        earlier = edges[edges < time]
        if not len(earlier):
            raise MeasurementError("an edge of the divider chain has no edge before it to cause it")
        time = earlier[-1]
    return final - time


def measure_divider_delay(setup, frequency, amplitude, common):
    params = {"fvco": f"{frequency:.6e}", "amplitude": f"{amplitude:.4f}", "common": f"{common:.4f}"}
    simulate(setup, "divider_chain", deck(setup, DECKS / "divider_chain.sp", params))
    names = ["vco_v", "i_v", "clk_v", "tap_v", "div2_v", "div4_v", "div8_v", "div16_v"]
    table = read_table(setup.folder / "divider_chain/divider_chain.txt", names)
    time, half = table["scale"], setup.vdd / 2
    settle = 60 / frequency
    vco = np.sort(np.concatenate([crossings(time, table["vco_v"], 0), crossings(time, table["vco_v"], 0, False)]))
    divided = crossings(time, table["i_v"], 0, False)
    clock_falls = crossings(time, table["clk_v"], half, False)
    stages = [crossings(time, table[name], half) for name in ("tap_v", "div2_v", "div4_v", "div8_v")]
    outputs = crossings(time, table["div16_v"], half)
    outputs = outputs[outputs > settle]
    if len(outputs) < 2:
        raise MeasurementError("the divider chain gave fewer than two div_out edges after settling")
    if abs(np.diff(outputs[-2:])[0] * frequency - DIVIDE_RATIO) > 0.05:
        raise MeasurementError(f"div_out runs at fvco / {np.diff(outputs[-2:])[0] * frequency:.2f}, not / {DIVIDE_RATIO}")
    # Buffer 0 follows i_p, and the tap inverts clk_0, so a falling I output
    # makes the falling clk_0 and the rising tap edge that clocks the first stage.
    delays = [walk_back([vco, divided, clock_falls, *stages], final) for final in outputs[-2:]]
    if abs(delays[0] - delays[1]) > 5e-12:
        raise MeasurementError(f"the chain delay differs by {abs(delays[0] - delays[1]) * 1e12:.1f} ps from one edge to the next")
    return {"divider_delay_s": float(np.mean(delays))}


# ----------------------------------------------------------------------------
# Capacitance on vctrl
# ----------------------------------------------------------------------------
def step_capacitance(time, vctrl, zero, oscillation, start, width, current, resistance):
    """C = (I dt - charge through R) / dV, with dV between whole VCO periods before and after the step.

    The slope before the step, from leakage or the VCO's start, is taken out."""
    edges = crossings(time, oscillation, 0)
    before = edges[edges < start]
    after = edges[edges > start + width + 0.2e-9]
    if len(before) < 7 or len(after) < 4:
        raise MeasurementError("too few VCO periods around the vctrl step")

    def mean(first, last):
        inside = (time >= first) & (time <= last)
        return float(np.trapezoid(np.interp(np.r_[first, time[inside], last], time, vctrl), np.r_[first, time[inside], last]) / (last - first))

    early, late = (before[-4], before[-1]), (after[0], after[3])
    drift_start = (before[-7], before[-4])
    slope = (mean(*early) - mean(*drift_start)) / (0.5 * (early[0] + early[1]) - 0.5 * (drift_start[0] + drift_start[1]))
    t0, t1 = 0.5 * (early[0] + early[1]), 0.5 * (late[0] + late[1])
    inside = (time >= t0) & (time <= t1)
    through_r = float(np.trapezoid((vctrl[inside] - zero[inside]) / resistance, time[inside]))
    early_inside = (time >= early[0]) & (time <= early[1])
    through_r_before = float(np.mean((vctrl[early_inside] - zero[early_inside]) / resistance)) * (t1 - t0)
    step = mean(*late) - mean(*early) - slope * (t1 - t0)
    if step <= 0:
        raise MeasurementError("vctrl did not rise with the current step")
    return (current * width - (through_r - through_r_before)) / step


def measure_vctrl_capacitance(setup, band, level, resistance, tag):
    current, width, start = 20e-6, 1e-9, 3e-9
    begin = level - 0.5 * current * width / 0.5e-12
    params = {"band": band, "vstart": f"{begin:.4f}", "istep": f"{current:.3e}", "tstep": f"{start:.3e}",
              "tpulse": f"{width:.3e}", "tstop": "5.5n"}
    name = f"vctrl_cap_{tag}"
    simulate(setup, name, deck(setup, DECKS / "vctrl_cap.sp", params))
    table = read_table(setup.folder / name / "vctrl_cap.txt", ["vctrl_v", "zero_v", "vco_v"])
    return step_capacitance(table["scale"], table["vctrl_v"], table["zero_v"], table["vco_v"], start, width, current, resistance)


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------
def ripple_at(time, value, frequency, start, cycles):
    """Phasor (peak amplitude) of the component at `frequency` over whole cycles from start, a straight drift removed."""
    stop = start + cycles / frequency
    if time[0] > start or time[-1] < stop:
        raise MeasurementError("the ripple window is not inside the record")
    grid = np.linspace(start, stop, 200 * cycles, endpoint=False)
    samples = np.interp(grid, time, value)
    samples = samples - np.polyval(np.polyfit(grid, samples, 1), grid)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - start))))


def spur_dbc(kvco_hz_per_v, amplitude_v, fref_hz):
    """Narrow-band FM sideband: 20 log10(KVCO A / (2 fref))."""
    if amplitude_v <= 0 or kvco_hz_per_v <= 0:
        raise MeasurementError("a spur needs a positive ripple and gain")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * fref_hz))


def net_charge(time, vctrl, zero, edges, c1, c2, first):
    """Mean net charge a cycle, from the charge on C1 and C2 just before each reference edge from edge `first` on."""
    marks = edges[first:] - 0.3e-9
    charge = c1 * np.interp(marks, time, zero) + c2 * np.interp(marks, time, vctrl)
    return float(np.mean(np.diff(charge)))


def measure_ripple(setup, level, total_capacitance, c1, current, fref=OPERATING_FREF_HZ, attempts=3):
    """vctrl ripple at fref in lock, from runs with div skewed, taken where the pump leaves no charge a cycle.

    The charge a cycle and the ripple phasor are both taken as linear in the
    skew between two runs. The first run has no skew and the second the
    skew that its charge over the pump current asks for. When the two do not
    bracket zero charge, a third run is placed by the secant through them.
    The ripple of lock is interpolated between the two runs nearest zero
    charge, which must bracket it or leave the nearer under a third of the
    other. The node capacitance from the first run's AC analysis is passed
    to the later runs, which skip it."""
    runs = []
    skew = 0.0
    node = None
    for attempt in range(attempts):
        params = {"fref": f"{fref:.6e}", "vstart": f"{level:.4f}", "ctotal": f"{total_capacitance:.4e}", "skew": f"{skew:.4e}"}
        if node:
            params["cnode"] = f"{node:.6e}"
        name = f"spur_{attempt}"
        log = simulate(setup, name, deck(setup, DECKS / "spur.sp", params))
        node = printed(log, ["node_capacitance_f"], "benches/blocks/spur.sp")["node_capacitance_f"]
        table = read_table(setup.folder / name / "spur.txt", ["vctrl_v", "zero_v", "ref_v"])
        edges = crossings(table["scale"], table["ref_v"], setup.vdd / 2)
        if len(edges) < 12:
            raise MeasurementError(f"the spur run saw {len(edges)} reference edges, not 12 or more")
        left = net_charge(table["scale"], table["vctrl_v"], table["zero_v"], edges[:12], c1, total_capacitance, 3)
        phasor = ripple_at(table["scale"], table["vctrl_v"], fref, edges[3] - 0.5e-9, 8)
        runs.append((skew, left, phasor))
        if len(runs) == 1:
            skew = -left / current
            continue
        (s0, q0, _), (s1, q1, _) = sorted(runs, key=lambda run: abs(run[1]))[:2]
        if q0 * q1 <= 0 or abs(q0) < abs(q1) / 3:
            break
        if q1 == q0:
            raise MeasurementError("the charge a cycle does not move with the skew")
        skew = s1 - q1 * (s1 - s0) / (q1 - q0)
    (s0, q0, p0), (s1, q1, p1) = sorted(runs, key=lambda run: abs(run[1]))[:2]
    if not (q0 * q1 <= 0 or abs(q0) < abs(q1) / 3) or q1 == q0:
        raise MeasurementError("no two skews bracket the lock: " +
                               ", ".join(f"{s * 1e12:.1f} ps gave {q * 1e15:.2f} fC" for s, q, _ in runs))
    locked = s0 - q0 * (s1 - s0) / (q1 - q0)
    phasor = p0 + (p1 - p0) * (locked - s0) / (s1 - s0)
    return {"ripple_v": abs(phasor), "node_capacitance_f": node, "lock_skew_s": locked,
            "net_charge_c": [run[1] for run in runs], "spur_runs": len(runs)}


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
KEYS = ["corner", "vdd_v", "temp_c", "divide_ratio", "vco_v0_v", "vco_vmin_v", "vco_vmax_v", "vco_c0_hz",
        "vco_c1_hz_per_v", "vco_c2_hz_per_v2", "vco_c3_hz_per_v3", "filter_r_ohm", "filter_c1_f", "filter_c2_f",
        "hold_v_v", "hold_r_ohm", "pump_v_v", "pump_up_a", "pump_dn_a", "pump_collapse_s", "pump_recovery_s",
        "pump_recovery_depth", "pfd_reset_s", "pfd_delay_s", "window_threshold_s", "ref_buffer_delay_s",
        "cml_fmax_hz", "tspc_fmax_hz", "divider_delay_s"]
EXTRA_KEYS = ["vctrl_cap_v_v", "vctrl_cap_f", "filter_c2_drawn_f", "window_threshold_ref_lead_s",
              "window_threshold_div_lead_s", "operating_band", "operating_vctrl_v"]


def format_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple, np.ndarray)):
        return "[" + ", ".join(format_value(item) for item in value) + "]"
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return str(int(value))
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError("a fitted value is not finite")
    return f"{value:.7e}"


def write_parameters(parameters, path, generator="scripts/fit_models.py", notes=()):
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise MeasurementError(f"the fit lacks {', '.join(missing)}")
    path = Path(path)
    corner = parameters["corner"]
    rule = "# " + "-" * 76
    lines = [rule, f"# {path.name}  Fitted model parameters at {corner}", rule,
             f"# Generated by {generator} from block simulations at this corner.",
             *(["# make fits writes the corners and crossings; do not edit by hand."] if generator.endswith("fit_models.py") else []),
             *(f"# {note}" for note in notes), ""]
    width = max(len(key) for key in KEYS + EXTRA_KEYS)
    for key in KEYS + [key for key in EXTRA_KEYS if key in parameters]:
        lines.append(f"{key:<{width}} = {format_value(parameters[key])}")
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Whole characterisation
# ----------------------------------------------------------------------------
def characterise(setup, ledger=None, stress=False, blocks_from=None):
    """Every block simulation that the fitted file needs; returns the parameters and the raw VCO points.

    The blocks do not depend on each other once the VCO is fitted, so they run two at a time, the
    longest first, each a part of the ledger. With blocks_from, a parameter set of another corner,
    only the VCO and the filter are run and every other block's values are taken from that set.
    """
    ledger = ledger or Ledger()
    vdd = setup.vdd
    parameters = {"corner": setup.corner, "vdd_v": vdd, "temp_c": setup.temp, "divide_ratio": DIVIDE_RATIO,
                  "vco_v0_v": VCO_CENTRE_V, "vco_vmin_v": 0.0, "vco_vmax_v": round(vdd, 4)}
    measured = {}

    # ---- VCO, half the bands a run
    levels = window_points(vdd)
    halves = {"vco_low_bands": range(BANDS // 2), "vco_high_bands": range(BANDS // 2, BANDS)}
    swept = together(ledger, {name: functools.partial(vco_sweep, setup, bands, levels, stress, name)
                              for name, bands in halves.items()})
    points = {key: value for half in swept.values() for key, value in half.items()}
    fits = []
    for band in range(BANDS):
        coefficients, residual = fit_cubic(levels, [points[band, level]["frequency_hz"] for level in levels])
        fits.append(coefficients)
        measured.setdefault("vco_residual_hz", []).append(residual)
    for index, key in enumerate(["vco_c0_hz", "vco_c1_hz_per_v", "vco_c2_hz_per_v2", "vco_c3_hz_per_v3"]):
        parameters[key] = [fit[index] for fit in fits]
    rail = points[0, round(vdd, 4)]
    measured |= {"vco_points": points, "vco_rail": rail, "fits": fits}

    with ledger.part("filter"):
        filtered = measure_filter(setup)
    parameters |= {key: filtered[key] for key in ("filter_r_ohm", "filter_c1_f", "hold_v_v", "hold_r_ohm")}
    parameters["filter_c2_drawn_f"] = filtered["filter_c2_drawn_f"]
    band, level = operating_band(fits, vdd, DIVIDE_RATIO * OPERATING_FREF_HZ)
    amplitude, common, highest = rail["swing"] / 2, rail["vcm"], rail["frequency_hz"]
    if blocks_from is not None:
        parameters |= {"operating_band": band, "operating_vctrl_v": level}
        kept = set(parameters)
        parameters |= {key: value for key, value in blocks_from.items() if key in KEYS + EXTRA_KEYS and key not in kept}
        return parameters, measured | {"highest_vco_hz": highest}

    # ---- the other blocks
    def dividers():
        fmax, bound = bisect_highest(lambda frequency: cml_divides(setup, frequency, amplitude, common), highest)
        ceilings, bounded, runs = tspc_ceilings(setup, highest / 2)
        delay = measure_divider_delay(setup, DIVIDE_RATIO * OPERATING_FREF_HZ, amplitude, common)
        return {"cml_fmax_hz": fmax, "tspc_fmax_hz": ceilings, **delay}, {"cml_bound": bound, "tspc_bound": bounded,
                                                                          "tspc_runs": runs}

    def capacitances():
        points = (("low", WINDOW_MARGIN_V), ("operating", level), ("high", vdd - WINDOW_MARGIN_V))
        found = {at: measure_vctrl_capacitance(setup, band, at, filtered["filter_r_ohm"], tag) for tag, at in points}
        order = sorted(found)
        return {"filter_c2_f": found[level], "vctrl_cap_v_v": order, "vctrl_cap_f": [found[at] for at in order],
                "operating_band": band, "operating_vctrl_v": level}

    def pump():
        tables = measure_pump_tables(setup)
        return tables | measure_pump_dynamics(setup, tables)

    blocks = together(ledger, {"dividers": dividers, "window_detector": functools.partial(measure_window, setup),
                               "vctrl_capacitance": capacitances, "pfd": functools.partial(measure_pfd, setup),
                               "pump": pump, "ref_buffer": functools.partial(measure_ref_buffer, setup)})
    divided, found = blocks.pop("dividers")
    for result in blocks.values():
        parameters |= result
    parameters |= divided
    measured |= found | {"highest_vco_hz": highest}
    return parameters, measured
