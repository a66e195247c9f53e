#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  Block benches judged at the crossings
# ----------------------------------------------------------------------------
import argparse
import csv
import importlib.util
import math
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import run_bench  # noqa: E402
import sweep_vco  # noqa: E402
from selvedge import runs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
COUNTERS = ("failures", "pfd_failures", "measurement_failures", "window_measure_failures")
GROUPS = ("vout", "output", "f", "start_fraction_of_vdd")
HEADROOM = 1.1
INF = math.inf


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# The dividers take their input frequency from the VCO's rail point, so they
# are left out of this table and run after it.
BENCHES = {
    "ref_buffer":      ("ref_buffer", ()),
    "pfd":             ("pfd", ("skew_count=5",)),
    "window_detector": ("window_threshold", ()),
    "charge_pump":     ("charge_pump", ()),
    "loop_filter":     ("loop_filter", ()),
    "bias_gen":        ("bias_gen", ()),
    "buffers":         ("buffers", ()),
    "op":              ("op", ()),
}
DIVIDERS = {"cml_div2": 1.0, "tspc_div2": 0.5}
BLOCKS = [*BENCHES, "vco", *DIVIDERS]


def operating_point_design():
    """Bias currents and tolerance that the operating-point test holds at tt."""
    spec = importlib.util.spec_from_file_location("operating_point", ROOT / "tests/test_operating_point.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.DESIGN["tt"], module.TOLERANCE


# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
@dataclass
class Budget:
    block: str
    figure: str
    names: tuple
    worst: str = ""
    low: float = -INF
    high: float = INF
    window: bool = False

    def bound(self):
        if self.low == -INF and self.high == INF:
            return "-"
        if self.low == self.high:
            return f"{self.low:g}"
        if self.low == -INF:
            return f"<= {self.high:g}"
        if self.high == INF:
            return f">= {self.low:g}"
        return f"{self.low:g} to {self.high:g}"


def budgets():
    design, tolerance = operating_point_design()
    bias = [(output, f"bias_{short}_ua") for output, short in
            (("vcp", "cp"), ("vvco", "vco"), ("vdiv", "div"), ("vbuf", "buf"))]
    table = [
        # reference edges at the PFD from a pulse
        Budget("ref_buffer", "edge_ps_pulse", ("rise_ps_p", "fall_ps_p"), "max", high=50),
        Budget("ref_buffer", "edge_ps_sine", ("rise_ps_s", "fall_ps_s"), "max"),

        # reset pulse present, no dead zone, make before break
        Budget("pfd", "reset_width_ps", ("reset_width_ps",), low=0),
        Budget("pfd", "net_pulse_ps_skew_p200", ("net_pulse_ps_skew_p200",), low=0),
        Budget("pfd", "net_pulse_ps_skew_m200", ("net_pulse_ps_skew_m200",), high=0),
        Budget("pfd", "pfd_glitch_after_reset", ("pfd_glitch_after_reset",), low=0, high=0),
        Budget("pfd", "pair_gap_ps", ("up_pair_gap_rise_ps", "up_pair_gap_fall_ps",
                                      "dn_pair_gap_rise_ps", "dn_pair_gap_fall_ps"), "min", low=0),

        # guard band of the lock measurement
        Budget("window_detector", "threshold_ref_lead_ns", ("threshold_ref_lead_ns",), low=0.4, high=0.65),
        Budget("window_detector", "threshold_div_lead_ns", ("threshold_div_lead_ns",), low=0.4, high=0.65),

        # 250 uA within 5 %, and the sides within 5 % of each other
        Budget("charge_pump", "current_ua_least", ("i_up_ua@", "i_dn_ua@"), "min", low=237.5, window=True),
        Budget("charge_pump", "current_ua_most", ("i_up_ua@", "i_dn_ua@"), "max", high=262.5, window=True),
        Budget("charge_pump", "mismatch_pct", ("mismatch_pct@",), "abs", high=5, window=True),

        # no budget for the filter alone
        Budget("loop_filter", "z_kohm_4mhz", ("z_kohm@4meg",)),
        Budget("loop_filter", "hold_settle_ns", ("settle_ns@0", "settle_ns@1"), "max"),

        # each output within the operating-point window of tt
        *(Budget("bias_gen", f"i_on_ua_{output}", (f"i_on_ua@{output}",),
                 low=(1 - tolerance) * design[name], high=(1 + tolerance) * design[name]) for output, name in bias),
        *(Budget("op", name, (name,), low=(1 - tolerance) * design[name], high=(1 + tolerance) * design[name])
          for _, name in bias),
        *(Budget("op", name, (name,)) for name in ("pump_up_ua", "pump_dn_ua", "vco_tail_ma", "supply_ma")),

        # band coverage, tuning and gain inside the control window
        Budget("vco", "f_low_ghz", ("f_low_ghz",), high=4.72),
        Budget("vco", "f_high_ghz", ("f_high_ghz",), low=4.92),
        Budget("vco", "least_tuning_mhz", ("least_tuning_mhz",), low=100),
        Budget("vco", "kvco_settled_min", ("kvco_settled_min",), low=160),
        Budget("vco", "kvco_settled_max", ("kvco_settled_max",), high=250),

        # the search holds vctrl at mid-rail, so the bank must span the channels there
        Budget("vco", "mid_rail_low_ghz", ("mid_rail_low_ghz",), high=4.72),
        Budget("vco", "mid_rail_high_ghz", ("mid_rail_high_ghz",), low=4.92),
        Budget("vco", "f_rail_ghz", ("f_rail_ghz",)),
        Budget("vco", "stress_switch_v", ("stress_switch_v",)),

        # divider headroom above the rail frequency
        Budget("cml_div2", "fin_ghz", ("fin_ghz",)),
        Budget("cml_div2", "divide_ok", ("divide_ok",), low=1, high=1),
        Budget("tspc_div2", "fin_ghz", ("fin_ghz",)),
        Budget("tspc_div2", "divides_by_16", ("divides_by_16",), low=1, high=1),

        # every phase
        Budget("buffers", "duty_pct_least", ("duty_pct_0", "duty_pct_90", "duty_pct_180", "duty_pct_270"),
               "min", low=47),
        Budget("buffers", "duty_pct_most", ("duty_pct_0", "duty_pct_90", "duty_pct_180", "duty_pct_270"),
               "max", high=53),
    ]
    return table


# ----------------------------------------------------------------------------
# Reading and judging
# ----------------------------------------------------------------------------
def parse(text):
    """Printed figures by name; a figure after a group line (vout = 0.3) is named figure@0.3."""
    found, group = {}, None
    for name, value in FIGURE.findall(text):
        if name in GROUPS:
            group = value
            continue
        found[f"{name}@{group}" if group is not None else name] = value
    return found


def select(budget, found, vdd):
    """Figure names of a budget; a name ending in @ takes every group, inside the control window if asked."""
    names = []
    for name in budget.names:
        if not name.endswith("@"):
            names.append(name)
            continue
        for key in found:
            if not key.startswith(name):
                continue
            if budget.window:
                level = float(key[len(name):])
                if not sweep_vco.WINDOW_EDGE - 1e-9 <= level <= vdd - sweep_vco.WINDOW_EDGE + 1e-9:
                    continue
            names.append(key)
    return names


def judge(budget, found, vdd):
    """(value, verdict) of one budget; a missing, garbled or non-finite figure fails."""
    names = select(budget, found, vdd)
    if not names:
        return None, "failed"
    values = []
    for name in names:
        try:
            value = float(found[name])
        except (KeyError, ValueError):
            return None, "failed"
        if not math.isfinite(value):
            return None, "failed"
        values.append(value)

    if budget.worst == "max":
        value = max(values)
    elif budget.worst == "min":
        value = min(values)
    elif budget.worst == "abs":
        value = max(abs(entry) for entry in values)
    elif len(values) == 1:
        value = values[0]
    else:
        raise ValueError(f"{budget.figure}: {len(values)} figures and no worst")

    if budget.bound() == "-":
        return value, "no budget"
    return value, "pass" if budget.low <= value <= budget.high else "miss"


def run_failed(text, failed):
    """True when ngspice failed or the deck counted a failed measurement."""
    if failed:
        return True
    for name, value in FIGURE.findall(text):
        if name in COUNTERS:
            try:
                if float(value) != 0:
                    return True
            except ValueError:
                return True
    return False


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def bench(block, crossing, out, params=()):
    deck, fixed = BENCHES.get(block, (block, ()))
    folder = out / f"{block}-{crossing}"
    try:
        folder, text, failed = run_bench.run(ROOT / "benches" / f"{deck}.sp", crossing, folder, [*fixed, *params])
    except (OSError, SystemExit) as error:
        return {"found": {}, "failed": True, "log": folder / "run.log", "errors": [str(error)]}
    return {"found": parse(text), "failed": run_failed(text, failed), "log": folder / "run.log"}


def vco_point(crossing, band, vctrl, out):
    try:
        return sweep_vco.point(crossing, band, vctrl, out / f"vco-{crossing}")
    except SystemExit as error:
        return {"error": str(error)}


def vco_figures(rows, rail, vdd, out, crossing):
    """Sweep figures of the window points and the rail frequency of band 0."""
    errors = [row["error"] for row in [*rows, rail] if "error" in row]
    if errors:
        return {"found": {}, "failed": True, "log": out / f"vco-{crossing}", "errors": errors}
    try:
        text, figures = sweep_vco.summary(rows, vdd)
    except ValueError as error:
        return {"found": {}, "failed": True, "log": out / f"vco-{crossing}", "errors": [str(error)]}
    (out / f"vco-{crossing}" / "summary.txt").write_text(text + "\n")
    found = {name: repr(value) for name, value in figures.items()}
    found["f_rail_ghz"] = repr(rail["freq_ghz"])
    return {"found": found, "failed": False, "log": out / f"vco-{crossing}"}


def divider_input(block, rail_ghz):
    """Input frequency in Hz that leaves the headroom above the VCO's rail frequency."""
    return HEADROOM * rail_ghz * DIVIDERS[block] * 1e9


def divider(block, crossing, rail, out):
    if "error" in rail:
        return {"found": {}, "failed": True, "log": out / f"vco-{crossing}", "errors": [rail["error"]]}
    fin = divider_input(block, rail["freq_ghz"])
    result = bench(block, crossing, out, [f"fin={fin:.6g}"])
    result["found"]["fin_ghz"] = repr(fin / 1e9)
    return result


def run_all(crossings, blocks, jobs, step, out):
    """Results by (block, crossing); at most jobs ngspice runs at once."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # band 0 at the rail first, since the dividers need its frequency
        rails = {}
        if "vco" in blocks or any(block in blocks for block in DIVIDERS):
            for crossing in crossings:
                vdd = float(runs.setting(crossing)["vdd"])
                rails[crossing] = pool.submit(vco_point, crossing, 0, vdd, out)
            rails = {crossing: future.result() for crossing, future in rails.items()}

        # The VCO points go last so that the block results come in early.
        pending = {}
        for block in sorted(blocks, key=lambda name: name == "vco"):
            for crossing in crossings:
                vdd = float(runs.setting(crossing)["vdd"])
                if block in BENCHES:
                    pending[block, crossing] = pool.submit(bench, block, crossing, out)
                elif block in DIVIDERS:
                    pending[block, crossing] = pool.submit(divider, block, crossing, rails[crossing], out)
                else:
                    pending[block, crossing] = [pool.submit(vco_point, crossing, band, vctrl, out)
                                                for band in range(16) for vctrl in sweep_vco.grid(vdd, step)]

        for (block, crossing), future in pending.items():
            if block == "vco":
                vdd = float(runs.setting(crossing)["vdd"])
                rows = [entry.result() for entry in future]
                results[block, crossing] = vco_figures(rows, rails[crossing], vdd, out, crossing)
            else:
                results[block, crossing] = future.result()
    return results


def rows_of(results, table):
    rows = []
    for (block, crossing), result in results.items():
        vdd = float(runs.setting(crossing)["vdd"])
        for budget in (entry for entry in table if entry.block == block):
            value, verdict = judge(budget, result["found"], vdd)
            if result["failed"]:
                value, verdict = None, "failed"
            rows.append({"block": block, "crossing": crossing, "figure": budget.figure,
                         "value": "-" if value is None else f"{value:.4g}", "bound": budget.bound(),
                         "verdict": verdict})
    return rows


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def table_text(rows):
    columns = ["block", "crossing", "figure", "value", "bound", "verdict"]
    widths = {name: max(len(name), *(len(row[name]) for row in rows)) for name in columns}
    lines = ["  ".join(name.ljust(widths[name]) for name in columns).rstrip()]
    lines += ["  ".join(row[name].ljust(widths[name]) for name in columns).rstrip() for row in rows]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="shortest bench of each block at the crossings, judged against the block budgets")
    parser.add_argument("--crossing", action="append", choices=list(runs.CROSSINGS))
    parser.add_argument("--block", action="append", choices=BLOCKS)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--vco-step", type=float, default=0.1,
                        help="vctrl step of the VCO points, that of make vco-crossings unless given")
    parser.add_argument("--out", default=str(ROOT / "build/crossings"))
    args = parser.parse_args()
    crossings = args.crossing or list(runs.CROSSINGS)
    blocks = [block for block in BLOCKS if block in (args.block or BLOCKS)]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    results = run_all(crossings, blocks, args.jobs, args.vco_step, out)
    rows = rows_of(results, budgets())
    order = {block: index for index, block in enumerate(BLOCKS)}
    rows.sort(key=lambda row: (order[row["block"]], crossings.index(row["crossing"])))

    with open(out / "summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(table_text(rows))
    cpu = sum(usage.ru_utime + usage.ru_stime for usage in
              (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {cpu:.0f}")

    failed = sorted({(row["block"], row["crossing"]) for row in rows if row["verdict"] == "failed"})
    for block, crossing in failed:
        result = results[block, crossing]
        detail = "; ".join(result.get("errors", [])) or f"see {result['log']}"
        print(f"crossings: {block} at {crossing} did not run or print its figures, {detail}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
