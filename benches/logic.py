#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  Controller bench in Icarus around the analog models
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge import rnm  # noqa: E402
from selvedge.controller import WATCHDOG_BOUND_CYCLES, WATCHDOG_QUIET_CYCLES  # noqa: E402
from selvedge.spice import Ledger  # noqa: E402
from selvedge.waves import MeasurementError  # noqa: E402

TARGET = 512
RATIO = 32
WINDOW_CYCLES = 256
REF_LOW = 147.5e6
REF_HIGH = 153.75e6
WINDOW_MARGIN_V = 0.3
CORNERS = ["tt", "ss", "ff"]
# Crossings that lift the whole bank, slow devices with bcs passives at 1.26 V, where band 15 at mid-rail comes
# nearest the lowest channel
CROSSING_SETS = ["ss_hot_high", "ss_cold_high"]
FITTED = ROOT / "models" / "fitted"
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl"

# Bounds, in reference cycles from reset release or from the fault, that the cases hold the controller to.
START_CYCLES = 128
STEP_CYCLES = 16 + WINDOW_CYCLES + 8
SEARCH_BOUND = 1 + START_CYCLES + 5 * STEP_CYCLES + 30
VERIFIED_BOUND = SEARCH_BOUND + STEP_CYCLES
DIV_STUCK_BOUND = 1 + START_CYCLES + 4
DIV_STOP_LOST_BOUND = 16 + 5
DIV_STOP_FAIL_BOUND = DIV_STOP_LOST_BOUND + 2
OVERRIDE_BOUND = 1 + START_CYCLES + STEP_CYCLES + 2
ACQUIRE_CYCLES = 512
FLAG_CYCLES = 8

# A good channel's two counts of one code differ by at most one, so the verifying window repeats the search only
# at a split of VERIFY_SPLIT or a miss of more than VERIFY_MISS.
VERIFY_SPLIT = 2
VERIFY_MISS = 3

# div_out stopped in ACQUIRE: reference cycles into ACQUIRE, and how long it stays stopped (0 for ever).
ACQUIRE_STOPS = [(20, 0.0), (40, 0.0), (60, 0.0), (40, 2e-6)]
ACQUIRE_STOP_FAIL_BOUND = DIV_STOP_FAIL_BOUND

# Reference glitches in every window of one search: missing rising edges, or 0 for a second edge 0.2 ns after one.
GLITCH_FREF = 151.8e6
GLITCH_PERIODS = [1, 3, 7, 0]
GLITCH_DELAY = 100
VOIDED_PERIODS = 3

# Searches from random count phases at both reference ends; a good channel never repeats.
SWEEP_PHASES = 16
SWEEP_SEED = 5

# The VCO moved by 2.5 counts in the verifying window, and an override whose band counts 4 over the target.
VERIFY_OFFSET_COUNTS = 2.5
MISS_FOUR_COUNT = 516.1
REPEATED_BOUND = VERIFIED_BOUND + 6 * STEP_CYCLES

# A count misses 2 x 256 x f / (32 fref) by less than one when div_out is square.
COUNT_TOLERANCE = 1.0

# Reference outages: reference cycles into each state before the stop, and the outage length in divided cycles.
OUTAGE_STATES = {"START": (1, 40), "SEARCH": (2, 60), "ACQUIRE": (3, 20), "LOCKED": (4, 40)}
OUTAGE_EDGES = 400
SHORT_OUTAGE_EDGES = WATCHDOG_BOUND_CYCLES + 1
NO_REFERENCE_S = 3e-6

# Locked div_out held where lock places it: reference, rising edge this far from clk_ref's (ps), seed. Each runs
# this many reference cycles after lock, where 16 alternating resolutions of one synchroniser take about 2^16.
HOLD_CASES = [(REF_LOW, 20, 3), (REF_LOW, -30, 4), (REF_HIGH, 20, 5), (REF_HIGH, -30, 6)]
HOLD_CYCLES = 1500000
HOLD_FIELDS = ("cycles", "offset_ps", "windows", "losses", "exits", "dead_in_lock", "lock_lost", "cal_fail",
               "whole_min", "whole_max", "hits_rise", "hits_fall", "hits_monitor", "hits_watchdog", "ref_lost_rises",
               "unknown", "state")

# A bench divider of 255.75 cycles a window gives sums of 511 and 512 in turn.
TEAR_RATIO = 511.5 / 512
TEAR_UPDATES = ((511, 512), (512, 511))


class ToolError(Exception):
    """A tool or a source that keeps the bench from running at all."""


# ----------------------------------------------------------------------------
# Figures from the fitted curves
# ----------------------------------------------------------------------------
def mid_rail_hz(params, code):
    return float(rnm.curve(params, code, params["hold_v_v"]))


def exact_count(vco_hz, fref_hz):
    """Edges of both kinds of div_out over the window, as a real number."""
    return 2 * WINDOW_CYCLES * vco_hz / (RATIO * fref_hz)


def count_hz(fref_hz):
    """One count as a VCO frequency."""
    return RATIO * fref_hz / TARGET


def nearest_codes(params, fref_hz):
    """Codes whose mid-rail frequency lies within one count of the nearest one's distance from 32 fref."""
    target = RATIO * fref_hz
    misses = [abs(mid_rail_hz(params, code) - target) for code in range(16)]
    best = min(misses)
    return sorted(code for code, miss in enumerate(misses) if miss <= best + count_hz(fref_hz))


def boundary_points(params, offset_hz=1e6):
    """(code, fref) with 32 fref at each band's mid-rail frequency +-offset_hz, inside the reference range."""
    points = []
    for code in range(16):
        for sign in (-1, 1):
            fref = (mid_rail_hz(params, code) + sign * offset_hz) / RATIO
            if REF_LOW <= fref <= REF_HIGH:
                points.append((code, sign, fref))
    return points


def reach_hz(params, code):
    """Least distance the band tunes from mid-rail to either edge of the control window."""
    middle = mid_rail_hz(params, code)
    low = float(rnm.curve(params, code, WINDOW_MARGIN_V))
    high = float(rnm.curve(params, code, params["vdd_v"] - WINDOW_MARGIN_V))
    return min(abs(high - middle), abs(middle - low))


def cal_fail_bracket(param_sets, steps=1251):
    """(lowest, highest) admissible miss limit in counts over the parameter sets.

    The lower end is the largest miss the nearest choice leaves anywhere in the reference range, plus one count
    for the count's own resolution. The upper end is the least reach from mid-rail of any band that can be
    chosen, in counts at the highest reference, where a count is widest. A limit must be at least the first and
    below the second.
    """
    if not param_sets:
        raise MeasurementError("no parameter set for the cal_fail bracket")
    lower, upper = 0.0, math.inf
    for params in param_sets:
        chosen = set()
        for fref in np.linspace(REF_LOW, REF_HIGH, steps):
            target = RATIO * fref
            misses = [abs(mid_rail_hz(params, code) - target) for code in range(16)]
            lower = max(lower, min(misses) / count_hz(fref) + 1)
            chosen.update(nearest_codes(params, fref))
        for code in chosen:
            upper = min(upper, reach_hz(params, code) / count_hz(REF_HIGH))
    return lower, upper


def shifted(params, band, edge_hz, top):
    """A copy of params with every band moved so that band's highest (top) or lowest frequency is edge_hz."""
    grid = np.linspace(params["vco_vmin_v"], params["vco_vmax_v"], 201)
    values = rnm.curve(params, band, grid)
    shift = edge_hz - (float(np.max(values)) if top else float(np.min(values)))
    copy = dict(params)
    copy["vco_c0_hz"] = [value + shift for value in params["vco_c0_hz"]]
    return copy


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------
@dataclass
class Run:
    records: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    fatal: str = ""

    def first(self, kind):
        found = self.records.get(kind, [])
        return found[0] if found else None

    def all(self, kind):
        return self.records.get(kind, [])


RECORD_KINDS = {"state", "window", "lock_lost", "cal_fail", "locked", "released", "result", "reset_check",
                "reset_summary", "div_stopped", "flag_forced", "flag_released", "bench_divider", "parameter",
                "lock_lost_fell", "lock_lost_set", "ref_lost_set", "ref_lost_fell", "outage_released", "ref_stopped",
                "outage", "ref_returned", "relocked", "cleared", "no_reference", "ref_started", "tear", "glitch",
                "div_resumed", "div_dead_outputs", "vco_offset"}
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def value(word):
    try:
        return int(word)
    except ValueError:
        try:
            return float(word)
        except ValueError:
            return word


def parse(text):
    """Records of a testbench's output. A line that is none of them raises MeasurementError."""
    run = Run()
    lines = text.splitlines()
    for number, line in enumerate(lines, start=1):
        stripped = line.strip()
        if not stripped or FINISH_LINE.match(stripped):
            continue
        if stripped.startswith("FATAL"):
            run.fatal = stripped
            continue
        if stripped.startswith("Time:") and run.fatal:
            continue
        if stripped.startswith("error:"):
            run.errors.append(stripped[6:].strip())
            continue
        words = stripped.split()
        if words[0] not in RECORD_KINDS or not all("=" in word for word in words[1:]):
            raise MeasurementError(f"output line {number} is not a record: {stripped[:100]!r}")
        run.records.setdefault(words[0], []).append(
            {key: value(item) for key, item in (word.split("=", 1) for word in words[1:])})
    return run


class Icarus:
    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
        absent = [name for name, where in self.tools.items() if where is None]
        if absent:
            raise ToolError(f"{', '.join(absent)} not found on PATH")

    def compile(self, name, sources, top, include_dir=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        missing = [str(source) for source in sources if not Path(source).exists()]
        if missing:
            raise ToolError(f"sources missing: {', '.join(missing)}")
        image = folder / f"{top}.vvp"
        command = [self.tools["iverilog"], "-g2012", "-s", top, "-o", str(image)]
        if include_dir:
            command += ["-I", str(include_dir)]
        command += [str(source) for source in sources]
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / "iverilog.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or not image.exists():
            raise ToolError(f"iverilog failed on {name}: {(done.stdout + done.stderr).strip()[-1500:]}")
        return image

    def run(self, image, name, plusargs):
        folder = self.folder / "runs" / name
        folder.mkdir(parents=True, exist_ok=True)
        arguments = [f"+{key}={item}" for key, item in plusargs.items()]
        done = subprocess.run([self.tools["vvp"], "-n", str(image), *arguments], cwd=folder,
                              capture_output=True, text=True)
        text = done.stdout + done.stderr
        (folder / "vvp.log").write_text(text)
        run = parse(text)
        if done.returncode != 0 and not run.fatal:
            raise ToolError(f"vvp failed in {name} with exit code {done.returncode}")
        return run


# ----------------------------------------------------------------------------
# Judges
# ----------------------------------------------------------------------------
@dataclass
class Case:
    name: str
    problems: list
    detail: str = ""

    @property
    def passed(self):
        return not self.problems


def common_problems(run, outage=False):
    """What fails any case: a model assertion, an error line, an unknown output, no result.

    Outside an outage case the reference watchdog must never fire.
    """
    problems = []
    if run.fatal:
        problems.append(f"model stopped the run: {run.fatal}")
    problems += run.errors[:3]
    result = run.first("result")
    if result is None:
        problems.append("no result line")
    elif result.get("unknown", 0):
        problems.append(f"{result['unknown']} edges saw an unknown output")
    fired = run.all("ref_lost_set")
    if fired and not outage:
        problems.append(f"the reference watchdog fired at cycle {fired[0]['cycle']} with the reference running")
    return problems, result


def window_problems(run, params, fref_hz, states=("SEARCH", "VERIFY"), skip_after=None):
    """Every window counted in the given states must match the fitted curve of its band within one count.

    Void windows are not judged, and neither is the first window to end after the time skip_after.
    """
    problems = []
    skipped = skip_after is None
    for window in run.all("window"):
        if not skipped and window["time"] > skip_after:
            skipped = True
            continue
        if window["state"] not in states or window.get("void", 0):
            continue
        expected = exact_count(mid_rail_hz(params, window["band"]), fref_hz)
        if abs(window["sum"] - expected) >= COUNT_TOLERANCE:
            problems.append(f"band {window['band']} counted {window['sum']} against {expected:.2f}")
    return problems


def verify_problems(run, result):
    """One verifying window after one search, on the chosen band, within the split and the miss of its search count."""
    problems = []
    checks = [window for window in run.all("window") if window["state"] == "VERIFY"]
    if len(checks) != 1:
        return [f"{len(checks)} verifying windows, not 1"]
    check = checks[0]
    searched = [window for window in run.all("window")
                if window["state"] == "SEARCH" and window["band"] == check["band"] and window["cycle"] < check["cycle"]]
    if check["band"] != result["band"]:
        problems.append(f"verified band {check['band']}, chose {result['band']}")
    if not searched:
        problems.append(f"band {check['band']} verified but never counted in the search")
    elif abs(check["sum"] - searched[-1]["sum"]) >= VERIFY_SPLIT or abs(check["sum"] - TARGET) > VERIFY_MISS:
        problems.append(f"verifying count {check['sum']} against {searched[-1]['sum']} in the search")
    if check.get("void", 0):
        problems.append("the verifying window was void")
    return problems


def judge_search(run, params, fref_hz, accepted, windows_expected=(4, 5)):
    """One search and its verifying window, ending in ACQUIRE on an accepted band within the bounds."""
    problems, result = common_problems(run)
    if result is None:
        return problems, ""
    windows = [window for window in run.all("window") if window["state"] == "SEARCH"]
    if result["state"] != "ACQUIRE" or result["cal_fail"] != 0:
        problems.append(f"search ended in {result['state']} with cal_fail {result['cal_fail']}")
    if result["band"] not in accepted:
        problems.append(f"chose band {result['band']}, nearest {accepted}")
    if len(windows) not in windows_expected:
        problems.append(f"{len(windows)} search windows, not {' or '.join(map(str, windows_expected))}")
    verify = [record["cycle"] for record in run.all("state") if record["to"] == "VERIFY"]
    if not verify or verify[0] > SEARCH_BOUND:
        problems.append(f"band chosen at cycle {verify[0] if verify else 'never'}, bound {SEARCH_BOUND}")
    if result["cycle"] > VERIFIED_BOUND:
        problems.append(f"search verified at cycle {result['cycle']}, after {VERIFIED_BOUND}")
    if result["state"] == "ACQUIRE":
        problems += verify_problems(run, result)
    problems += window_problems(run, params, fref_hz)
    return problems, f"band {result['band']} count {result['count']} after {len(windows)} windows"


def judge_lock(run, params, fref_hz):
    problems, result = common_problems(run)
    if result is None:
        return problems, "", None
    if result["outcome"] != "done" or result["state"] != "LOCKED" or result["locked"] != 1:
        problems.append(f"ended {result['outcome']} in {result['state']}")
    if result["cal_fail"] or result["lock_lost"]:
        problems.append(f"cal_fail {result['cal_fail']} lock_lost {result['lock_lost']}")
    accepted = nearest_codes(params, fref_hz)
    if result["band"] not in accepted:
        problems.append(f"locked on band {result['band']}, nearest {accepted}")
    locked_windows = [window for window in run.all("window") if window["state"] == "LOCKED"]
    if not locked_windows:
        problems.append("no window counted in lock")
    for window in locked_windows:
        if not 255 <= window["whole"] <= 257:
            problems.append(f"window in lock counted {window['whole']} whole cycles")
    problems += window_problems(run, params, fref_hz)
    lock = run.first("locked")
    released = run.first("released")
    lock_time = None
    if lock is None or released is None:
        problems.append("no lock or release time")
    else:
        lock_time = lock["time"] - released["time"]
    detail = f"band {result['band']}" + (f", locked {lock_time * 1e6:.2f} us after release" if lock_time else "")
    return problems, detail, lock_time


def judge_failure(run, band, bound, state="FAILED"):
    """The calibration must fail, on the given band (None for any), within bound cycles of reset release."""
    problems, result = common_problems(run)
    if result is None:
        return problems, ""
    if result["state"] != state or result["cal_fail"] != 1 or result["locked"] != 0:
        problems.append(f"ended in {result['state']} with cal_fail {result['cal_fail']} locked {result['locked']}")
    if band is not None and result["band"] != band:
        problems.append(f"ended on band {result['band']}, not {band}")
    failed = run.first("cal_fail")
    if failed is None or failed["cycle"] > bound:
        problems.append(f"cal_fail at cycle {failed['cycle'] if failed else 'never'}, bound {bound}")
    return problems, f"cal_fail at cycle {failed['cycle'] if failed else '-'} on band {result['band']}"


def judge_div_stop(run):
    problems, result = common_problems(run)
    stopped = run.first("div_stopped")
    lost = run.first("lock_lost")
    failed = run.first("cal_fail")
    if result is None or stopped is None:
        return problems + ["div_out was never stopped"], ""
    if lost is None or lost["cycle"] - stopped["cycle"] > DIV_STOP_LOST_BOUND:
        problems.append(f"lock_lost {lost['cycle'] - stopped['cycle'] if lost else 'never'} cycles after the stop")
    if failed is None or failed["cycle"] - stopped["cycle"] > DIV_STOP_FAIL_BOUND:
        problems.append(f"cal_fail {failed['cycle'] - stopped['cycle'] if failed else 'never'} cycles after the stop")
    if result["state"] != "FAILED" or result["locked"] != 0:
        problems.append(f"ended in {result['state']} with locked {result['locked']}")
    detail = ""
    if lost and failed:
        detail = f"lock_lost {lost['cycle'] - stopped['cycle']} and cal_fail {failed['cycle'] - stopped['cycle']} cycles after"
    return problems, detail


def judge_acquire_div_stop(run, resumes):
    """div_out stopped in ACQUIRE: FAILED with cal_fail alone within the bound, and locked never high meanwhile."""
    problems, result = common_problems(run)
    stopped = run.first("div_stopped")
    outputs = run.first("div_dead_outputs")
    failed = run.first("cal_fail")
    if result is None or stopped is None or outputs is None:
        return problems + ["div_out was never stopped in ACQUIRE"], ""
    if stopped["state"] != "ACQUIRE":
        problems.append(f"div_out stopped in {stopped['state']}")
    latency = failed["cycle"] - stopped["cycle"] if failed else None
    if latency is None or latency > ACQUIRE_STOP_FAIL_BOUND:
        problems.append(f"cal_fail {latency if failed else 'never'} cycles after the stop, "
                        f"bound {ACQUIRE_STOP_FAIL_BOUND}")
    if outputs["locked"]:
        problems.append(f"locked high for {outputs['locked']} cycles with div_out stopped")
    if outputs["pump"] > ACQUIRE_STOP_FAIL_BOUND:
        problems.append(f"pump on for {outputs['pump']} cycles with div_out stopped")
    if result["state"] != "FAILED" or (result["locked"], result["lock_lost"], result["cal_fail"]) != (0, 0, 1):
        problems.append(f"ended in {result['state']} with locked {result['locked']} lock_lost {result['lock_lost']} "
                        f"cal_fail {result['cal_fail']}")
    after = [record["to"] for record in run.all("state") if record["cycle"] >= stopped["cycle"]]
    if after[:2] != ["SEARCH", "FAILED"]:
        problems.append(f"states after the stop: {' '.join(after) or 'none'}")
    if any(record["to"] == "LOCKED" for record in run.all("state")):
        problems.append("LOCKED reached")
    if resumes and run.first("div_resumed") is None:
        problems.append("div_out never resumed")
    detail = (f"lock count {stopped['lock_count']} at the stop and {outputs['lock_count_highest']} at most after it, "
              f"cal_fail {latency if failed else '-'} cycles after, "
              f"pump on {outputs['pump']} cycles" + (", still FAILED after div_out resumed" if resumes else ""))
    return problems, detail


def judge_glitch(run, params, fref_hz, periods):
    """A glitch in one window: the nearest band in the end, with or without a repeated search, and no status.

    A gap of VOIDED_PERIODS or more must void the window it falls in.
    """
    problems, result = common_problems(run)
    glitch = run.first("glitch")
    if result is None or glitch is None:
        return problems + ["the glitch was never applied"], ""
    if result["state"] != "ACQUIRE" or result["cal_fail"] or result["lock_lost"]:
        problems.append(f"ended in {result['state']} with cal_fail {result['cal_fail']} "
                        f"lock_lost {result['lock_lost']}")
    accepted = nearest_codes(params, fref_hz)
    if result["band"] not in accepted:
        problems.append(f"chose band {result['band']}, nearest {accepted}")
    hit = [window for window in run.all("window") if window["time"] > glitch["time"]][:1]
    if not hit:
        problems.append("no window ended after the glitch")
    elif periods >= VOIDED_PERIODS and not hit[0]["void"]:
        problems.append(f"a gap of {periods} periods left the count {hit[0]['sum']} of band {hit[0]['band']} standing")
    problems += window_problems(run, params, fref_hz, skip_after=glitch["time"])
    searches = sum(record["to"] == "SEARCH" for record in run.all("state"))
    if hit:
        effect = "void" if hit[0]["void"] else f"counted {hit[0]['sum']}"
    else:
        effect = "-"
    return problems, (f"{glitch['state'].lower()} window on band {glitch['band']} {effect}, "
                      f"{'search repeated, ' if searches > 1 else ''}band {result['band']}")


def judge_repeat(run, accepted, fails):
    """A verifying window out of step repeats the search once; a second sets cal_fail within REPEATED_BOUND.

    accepted lists the bands that may end the run in ACQUIRE, when it must not fail.
    """
    problems, result = common_problems(run)
    if result is None:
        return problems, ""
    states = [record["to"] for record in run.all("state")]
    checks = [window for window in run.all("window") if window["state"] == "VERIFY"]
    if states[2:] != ["SEARCH", "VERIFY", "SEARCH", "VERIFY", "FAILED" if fails else "ACQUIRE"]:
        problems.append(f"states {' '.join(states)}")
    if len(checks) != 2:
        problems.append(f"{len(checks)} verifying windows, not 2")
    if fails:
        failed = run.first("cal_fail")
        if result["state"] != "FAILED" or result["cal_fail"] != 1 or failed is None or failed["cycle"] > REPEATED_BOUND:
            problems.append(f"ended in {result['state']} with cal_fail {result['cal_fail']} at cycle "
                            f"{failed['cycle'] if failed else 'never'}, bound {REPEATED_BOUND}")
    else:
        if result["state"] != "ACQUIRE" or result["cal_fail"] or result["band"] not in accepted:
            problems.append(f"ended in {result['state']} on band {result['band']} with cal_fail {result['cal_fail']}, "
                            f"nearest {accepted}")
        if result["cycle"] > REPEATED_BOUND:
            problems.append(f"verified at cycle {result['cycle']}, bound {REPEATED_BOUND}")
    if result["lock_lost"]:
        problems.append("lock_lost set")
    counts = ", ".join(str(window["sum"]) for window in checks)
    ending = "cal_fail" if fails else f"band {result['band']}"
    return problems, f"verifying counts {counts}, {ending} at cycle {result['cycle']}"


def judge_acquire_timeout(run):
    problems, result = common_problems(run)
    if result is None:
        return problems, ""
    states = run.all("state")
    acquire = [index for index, record in enumerate(states) if record["to"] == "ACQUIRE"]
    if len(acquire) != 2:
        problems.append(f"{len(acquire)} passes through ACQUIRE, not 2")
    for index in acquire:
        if index + 1 >= len(states):
            problems.append("ACQUIRE never left")
            continue
        spent = states[index + 1]["cycle"] - states[index]["cycle"]
        if spent != ACQUIRE_CYCLES:
            problems.append(f"ACQUIRE lasted {spent} cycles, not {ACQUIRE_CYCLES}")
    if len(acquire) == 2 and [record["to"] for record in states[acquire[0] + 1:acquire[1]]][:1] != ["SEARCH"]:
        problems.append("the first timeout did not repeat SEARCH")
    if result["state"] != "FAILED" or result["cal_fail"] != 1 or result["locked"] != 0:
        problems.append(f"ended in {result['state']} with cal_fail {result['cal_fail']}")
    return problems, f"cal_fail at cycle {result['cycle']} after {len(acquire)} acquisitions"


def judge_flag_loss(run, flagged):
    problems, result = common_problems(run)
    forced = run.first("flag_forced")
    lost = run.first("lock_lost")
    if result is None or forced is None:
        return problems + ["flag was never forced"], ""
    if flagged >= FLAG_CYCLES:
        # The flag register adds one cycle, so the eighth flagged cycle is acted on one edge later.
        if lost is None or not FLAG_CYCLES <= lost["cycle"] - forced["cycle"] <= FLAG_CYCLES + 2:
            problems.append(f"lock_lost {lost['cycle'] - forced['cycle'] if lost else 'never'} cycles after the flag")
        if result["outcome"] != "relocked" or result["state"] != "LOCKED":
            problems.append(f"ended {result['outcome']} in {result['state']}")
        detail = f"lock_lost {lost['cycle'] - forced['cycle'] if lost else '-'} cycles after the flag, relocked"
    else:
        if lost is not None or result["outcome"] != "stayed":
            problems.append(f"{flagged} flagged cycles lost lock")
        detail = f"{flagged} flagged cycles kept lock"
    return problems, detail


def judge_count_loss(run, must_see):
    """Every window in lock after the bench divider: lock lost at the next edge exactly when outside 255 to 257."""
    problems, result = common_problems(run)
    started = run.first("bench_divider")
    if result is None or started is None:
        return problems + ["the bench divider never took over"], ""
    leave = [record["cycle"] for record in run.all("state") if record["to"] == "SEARCH" and record["cycle"] > started["cycle"]]
    seen = set()
    for window in run.all("window"):
        if window["state"] != "LOCKED" or window["cycle"] <= started["cycle"]:
            continue
        outside = window["whole"] <= 254 or window["whole"] >= 258
        lost_here = window["cycle"] in leave
        seen.add((window["whole"], lost_here))
        if outside != lost_here:
            problems.append(f"count {window['whole']} {'kept' if not lost_here else 'lost'} lock")
    if must_see not in seen:
        problems.append(f"no window counted {must_see[0]} with lock {'lost' if must_see[1] else 'kept'}")
    return problems, "windows " + ", ".join(f"{count}{'(lost)' if lost else ''}" for count, lost in sorted(seen))


def judge_registers(run):
    problems, result = common_problems(run)
    if result is None:
        return problems, ""
    if result["outcome"] != "done" or result["register_errors"]:
        problems.append(f"{result['register_errors']} register errors, outcome {result['outcome']}")
    return problems, "every address written and read"


def judge_reset(run):
    problems, result = common_problems(run)
    summary = run.first("reset_summary")
    checks = run.all("reset_check")
    if summary is None or len(checks) != 5:
        return problems + [f"{len(checks)} reset checks, not 5"], "", None
    unknown = sum(check["unknown_bits"] for check in checks)
    if summary["wrong"]:
        problems.append(f"{summary['wrong']} checks found outputs away from their reset values")
    if result is None or result["outcome"] != "done":
        problems.append("no lock after the second reset")
    return problems, f"{unknown} unknown output bits over {len(checks)} checks", unknown


def aperture_result(run, what):
    """The aperture bench's errors and its result line, or None for a run that did not reach its end."""
    problems = ([run.fatal] if run.fatal else []) + run.errors[:3]
    result = run.first("result")
    if result is None or result.get("outcome") != "done":
        return problems + [f"the {what} did not run to its end"], None
    return problems, result


def judge_aperture(run, windows_wanted):
    problems, result = aperture_result(run, "sweep")
    if result is None:
        return problems, ""
    if result["windows"] < windows_wanted:
        problems.append(f"{result['windows']} windows, not {windows_wanted}")
    if result["losses"] or result["lock_lost"] or result["state"] != 4:
        problems.append(f"lock lost ({result['losses']} times), state {result['state']}")
    if not 255 <= result["whole_min"] <= result["whole_max"] <= 257:
        problems.append(f"whole counts {result['whole_min']} to {result['whole_max']}")
    if result["hits_rise"] == 0 or result["hits_fall"] == 0 or result["off_nominal"] == 0:
        problems.append("the sweep never put an enable edge inside an aperture")
    if result["unknown"]:
        problems.append(f"{result['unknown']} edges saw an unknown output")
    if result.get("hits_watchdog", 0) == 0:
        problems.append("the sweep never put a reference toggle inside the watchdog synchroniser's aperture")
    if result.get("hits_monitor", 0) == 0:
        problems.append("the sweep never put the div_out toggle inside the activity monitor's aperture")
    if result.get("ref_lost_rises", 1):
        problems.append(f"the reference watchdog fired {result.get('ref_lost_rises', 'an unknown number of')} times")
    return problems, (f"{result['windows']} windows over {result['swept_ps']} ps, whole {result['whole_min']} to "
                      f"{result['whole_max']}, {result['hits_rise']} rising, {result['hits_fall']} falling, "
                      f"{result.get('hits_monitor', 0)} monitor and {result.get('hits_watchdog', 0)} watchdog hits")


def judge_aperture_hold(run, offset_ps, cycles_wanted):
    """Lock kept over the whole hold: no exit from LOCKED, no lock_lost, no cal_fail, no stopped-div_out alarm."""
    problems, result = aperture_result(run, "hold")
    if result is None:
        return problems, ""
    missing = [key for key in HOLD_FIELDS if key not in result]
    if missing:
        return problems + [f"the result lacks {', '.join(missing)}"], ""
    if abs(result["offset_ps"] - offset_ps) > 0.5:
        problems.append(f"div_out held {result['offset_ps']} ps from clk_ref, not {offset_ps} ps")
    lost = run.first("lock_lost")
    failed = run.first("cal_fail")
    if result["exits"] or result["losses"] or result["lock_lost"] or result["cal_fail"] or result["state"] != 4:
        problems.append(f"lock lost {result['exits']} times"
                        + (f", first {lost['since_lock']} cycles after lock" if lost else "")
                        + f", {result['dead_in_lock']} stopped-div_out alarms"
                        + (f", cal_fail {failed['since_lock']} cycles after lock" if failed else "")
                        + f", ended in state {result['state']}")
    if result["cycles"] < cycles_wanted:
        problems.append(f"{result['cycles']} cycles after lock, not {cycles_wanted}")
    if result["windows"] and not 255 <= result["whole_min"] <= result["whole_max"] <= 257:
        problems.append(f"whole counts {result['whole_min']} to {result['whole_max']}")
    if result["unknown"]:
        problems.append(f"{result['unknown']} edges saw an unknown output")
    if result["ref_lost_rises"]:
        problems.append(f"the reference watchdog fired {result['ref_lost_rises']} times")
    return problems, (f"{result['cycles']} cycles after lock, {result['windows']} windows, "
                      f"{result['hits_monitor']} monitor, {result['hits_watchdog']} watchdog, "
                      f"{result['hits_rise']} rising and {result['hits_fall']} falling enable hits")


def after(records, moment):
    return [record for record in records if record["time"] > moment]


def judge_outage(run, params, fref_hz, state, level, edges):
    """Outputs in their outage state within the bound and for the whole outage, then a new search and lock.

    Returns (problems, detail, latency in divided cycles or None).
    """
    problems, result = common_problems(run, outage=True)
    stopped, outage, returned = run.first("ref_stopped"), run.first("outage"), run.first("ref_returned")
    if result is None or stopped is None or outage is None:
        return problems + ["the reference was never stopped"], "", None
    parameter = run.first("parameter")
    if parameter is None or parameter.get("watchdog_quiet_cycles") != WATCHDOG_QUIET_CYCLES:
        problems.append(f"the watchdog counts {parameter.get('watchdog_quiet_cycles') if parameter else 'unknown'} "
                        f"quiet cycles, not {WATCHDOG_QUIET_CYCLES}")
    if stopped["state"] != state or stopped["level"] != level:
        problems.append(f"stopped {'high' if stopped['level'] else 'low'} in {stopped['state']}")

    # during the outage
    latency = outage["latency"]
    if latency < 0:
        problems.append("hold, pump_en, locked and lock_lost never all reached their outage values")
        latency = None
    elif latency > WATCHDOG_BOUND_CYCLES:
        problems.append(f"outputs moved at divided cycle {latency}, after {WATCHDOG_BOUND_CYCLES}")
    if outage["broken"]:
        problems.append(f"outputs left their outage values at {outage['broken']} divided edges")
    if outage["unknown_bits"]:
        problems.append(f"{outage['unknown_bits']} unknown output bits during the outage")
    if outage["edges"] < edges:
        problems.append(f"the outage lasted {outage['edges']} divided cycles, not {edges}")
    shown = latency if latency is not None else "-"
    if returned is None:
        problems.append(f"the reference never returned, the run ended {result['outcome']}")
        return problems, f"latency {shown} divided cycles", latency

    # the sequencer sets lock_lost before the watchdog lets go of it
    set_after = after(run.all("lock_lost_set"), returned["time"])
    fell_after = after(run.all("ref_lost_fell"), returned["time"])
    margin = None
    if not set_after or not fell_after:
        problems.append("the sequencer never set lock_lost or ref_lost never fell after the return")
    else:
        margin = fell_after[0]["time"] - set_after[0]["time"]
        if margin <= 0:
            problems.append(f"ref_lost fell {-margin * 1e9:.2f} ns before the sequencer set lock_lost")
    cleared = run.first("cleared")
    end = cleared["time"] if cleared else math.inf
    early = [record for record in run.all("lock_lost_fell") if stopped["time"] < record["time"] < end]
    if early:
        problems.append(f"lock_lost fell at cycle {early[0]['cycle']}, before it was cleared")

    # after the return
    released = after(run.all("outage_released"), returned["time"])
    if not released or released[0]["state"] != "SEARCH" or released[0]["timer"] != 0:
        problems.append("the sequencer did not hold a new search at its start through the outage")
    states = [record["to"] for record in after(run.all("state"), returned["time"])]
    if states[-2:] != ["ACQUIRE", "LOCKED"] or any(name not in ("SEARCH", "VERIFY", "ACQUIRE", "LOCKED")
                                                   for name in states):
        problems.append(f"states after the return: {' '.join(states) or 'none'}")
    windows = [window for window in run.all("window") if window["state"] == "SEARCH"
               and window["cycle"] > returned["cycle"]]
    if len(windows) not in (4, 5):
        problems.append(f"{len(windows)} search windows after the return, not 4 or 5")
    problems += window_problems(run, params, fref_hz)
    relocked = run.first("relocked")
    if relocked is None or relocked["lock_lost"] != 1:
        problems.append("lock_lost was not set when lock was declared again")
    if result["outcome"] != "done" or result["state"] != "LOCKED" or result["locked"] != 1:
        problems.append(f"ended {result['outcome']} in {result['state']}")
    if result["lock_lost"] or result["cal_fail"] or result["register_errors"]:
        problems.append(f"lock_lost {result['lock_lost']} cal_fail {result['cal_fail']} after the clear, "
                        f"{result['register_errors']} register errors")
    accepted = nearest_codes(params, fref_hz)
    if result["band"] not in accepted:
        problems.append(f"locked again on band {result['band']}, nearest {accepted}")
    detail = (f"latency {shown} divided cycles over {outage['edges']}"
              + (f", lock_lost set {margin * 1e9:.1f} ns before ref_lost fell" if margin else "")
              + f", relocked on band {result['band']}")
    return problems, detail, latency


def judge_no_reference(run, params, fref_hz):
    """Reset values and no unknown output while no reference runs, then a normal start-up and lock.

    Returns (problems, detail, unknown output bits or None).
    """
    problems, result = common_problems(run)
    quiet, started = run.first("no_reference"), run.first("ref_started")
    if result is None or quiet is None or started is None:
        return problems + ["the reset with no reference was not run to its end"], "", None
    if quiet["samples"] == 0:
        problems.append("the outputs were never sampled before the reference started")
    if quiet["wrong"]:
        problems.append(f"{quiet['wrong']} samples found outputs away from their reset values")
    if quiet["div_edges"]:
        problems.append(f"div_out ran {quiet['div_edges']} cycles with no reference")
    states = [record["to"] for record in after(run.all("state"), started["time"])]
    if states != ["START", "SEARCH", "VERIFY", "ACQUIRE", "LOCKED"]:
        problems.append(f"states after the reference started: {' '.join(states) or 'none'}")
    if result["outcome"] != "done" or result["state"] != "LOCKED" or result["lock_lost"] or result["cal_fail"]:
        problems.append(f"ended {result['outcome']} in {result['state']} with lock_lost {result['lock_lost']} "
                        f"cal_fail {result['cal_fail']}")
    locked = run.first("locked")
    lock_time = locked["time"] - started["time"] if locked else None
    detail = (f"{quiet['samples']} samples, {quiet['unknown_bits']} unknown bits"
              + (f", locked {lock_time * 1e6:.2f} us after the reference started" if lock_time else ""))
    return problems, detail, quiet["unknown_bits"]


def judge_count_tear(run):
    """Both bytes of the count read across an update belong to one window's count."""
    problems, result = common_problems(run)
    if result is None:
        return problems, ""
    tears = run.all("tear")
    for tear in tears:
        if tear["read"] not in (tear["old"], tear["new"]):
            problems.append(f"read {tear['read']} across the update from {tear['old']} to {tear['new']}")
    seen = {(tear["old"], tear["new"]) for tear in tears}
    for old, new in TEAR_UPDATES:
        if (old, new) not in seen:
            problems.append(f"no update from {old} to {new} was straddled")
    return problems, ", ".join(f"{tear['old']} to {tear['new']} read {tear['read']}" for tear in tears)


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------
def synthesise(folder, sources=None, top="pll_controller"):
    """(problems, cells, latches) from Yosys on the controller, or on sources with that top."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise ToolError("yosys not found on PATH")
    sources = sorted(RTL.glob("*.sv")) if sources is None else sources
    if not sources:
        raise ToolError("no controller sources")
    folder.mkdir(parents=True, exist_ok=True)
    script = (f"read_slang {' '.join(str(path) for path in sources)} --top {top}\n"
              f"hierarchy -check -top {top}\n"
              f"synth -top {top}\n"
              "check\n"
              "tee -o stat.txt stat\n")
    (folder / "synth.ys").write_text(script)
    environment = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run([yosys, "-s", "synth.ys"], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / "yosys.log").write_text(log)
    problems = []
    if done.returncode != 0:
        errors = [line for line in log.splitlines() if "ERROR" in line]
        problems.append("yosys: " + (errors[0].strip() if errors else f"exit code {done.returncode}"))
    stat = (folder / "stat.txt").read_text() if (folder / "stat.txt").exists() else ""
    cells = re.search(r"^\s*(\d+)\s+cells\s*$", stat, re.M)
    latches = sum(int(count) for count, kind in re.findall(r"^\s*(\d+)\s+\$_(DLATCH|SR)\w*\s*$", stat, re.M))
    found = re.findall(r"Found and reported (\d+) problems", log)
    if not found:
        problems.append("yosys check printed no summary")
    elif int(found[-1]):
        problems.append(f"yosys check found {found[-1]} problems")
    if cells is None:
        problems.append("yosys printed no cell count")
    if latches:
        problems.append(f"{latches} latches")
    warnings = [line.strip() for line in log.splitlines() if line.startswith("Warning")]
    problems += [f"yosys {line}" for line in warnings[:3]]
    return problems, int(cells.group(1)) if cells else -1, latches


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def closed_loop_sources(folder_with_include):
    return [BENCH / "logic_tb.sv", *rnm.model_sources(), *sorted(RTL.glob("*.sv"))]


def compile_model(icarus, name, params):
    folder = icarus.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    rnm.write_include(params, folder / "fitted.svh")
    try:
        sources = closed_loop_sources(folder)
    except MeasurementError as error:
        raise ToolError(str(error)) from None
    return icarus.compile(name, sources, "logic_tb", folder)


def run_cases(icarus, param_sets, crossing_sets):
    cases = []
    lock_times = []
    images = {corner: compile_model(icarus, corner, params) for corner, params in (param_sets | crossing_sets).items()}
    slow_top = shifted(param_sets["ss"], 0, 4.85e9, top=True)
    fast_bottom = shifted(param_sets["ff"], 15, 4.79e9, top=False)
    images["ss_band0_4g85"] = compile_model(icarus, "ss_band0_4g85", slow_top)
    images["ff_band15_4g79"] = compile_model(icarus, "ff_band15_4g79", fast_bottom)
    aperture = icarus.compile("aperture", [BENCH / "aperture_watch.sv", BENCH / "aperture_tb.sv",
                                           *sorted(RTL.glob("*.sv"))], "aperture_tb")

    def add(name, problems, detail=""):
        cases.append(Case(name, problems, detail))
        print(f"case {name}: {'pass' if not problems else 'FAIL'}" + (f" ({detail})" if detail else "")
              + ("" if not problems else " -- " + "; ".join(problems[:4])), flush=True)

    def run(image_name, name, **plusargs):
        return icarus.run(images[image_name], name, {"seed": 1, **plusargs})

    # ---- locked div_out held at the monitor's sampling edge, random resolution, at both reference ends
    # These are the longest cases by far, so they run one after another on a second core beside the rest and are
    # judged last.
    holding = ThreadPoolExecutor(max_workers=1)
    held = []
    for fref, offset_ps, seed in HOLD_CASES:
        name = f"aperture_hold.{fref / 1e6:.2f}mhz.{'after' if offset_ps > 0 else 'before'}_{abs(offset_ps)}ps"
        held.append((name, offset_ps, holding.submit(icarus.run, aperture, name, {
            "fref_hz": repr(fref), "hold_s": f"{offset_ps}e-12", "cycles": HOLD_CYCLES, "seed": seed})))
    try:
        # ---- finding 1: nearest code at every band boundary and both reference ends
        for corner, params in param_sets.items():
            for code, sign, fref in boundary_points(params):
                name = f"{corner}.boundary.band{code:02d}.{'minus' if sign < 0 else 'plus'}1mhz"
                result = run(corner, name, scenario="search", fref_hz=repr(fref), vco_phase_init=0.37 * code)
                add(name, *judge_search(result, params, fref, [code]))
            for fref in (REF_LOW, REF_HIGH):
                name = f"{corner}.reference_end.{fref / 1e6:.2f}mhz"
                result = run(corner, name, scenario="search", fref_hz=repr(fref))
                add(name, *judge_search(result, params, fref, nearest_codes(params, fref)))

        # ---- finding 2: odd counts across a boundary, in 1 MHz steps
        for corner, params in param_sets.items():
            code = min(range(16), key=lambda c: abs(mid_rail_hz(params, c) - 4.8e9))
            problems, counts = [], []
            for step in range(-10, 11):
                fref = (mid_rail_hz(params, code) + step * 1e6) / RATIO
                result = run(corner, f"{corner}.odd_counts.{step:+d}mhz", scenario="override", override=code,
                             fref_hz=repr(fref), vco_phase_init=0.11 * (step + 10))
                found, _ = common_problems(result)
                problems += found
                windows = [window for window in result.all("window") if window["state"] == "SEARCH"]
                if len(windows) != 1 or windows[0]["band"] != code:
                    problems.append(f"{len(windows)} windows at {step:+d} MHz")
                    continue
                counts.append(windows[0]["sum"])
                problems += window_problems(result, params, fref)
            parities = {count % 2 for count in counts}
            if parities != {0, 1}:
                problems.append(f"counts {sorted(set(counts))} are all {'even' if parities == {0} else 'odd'}")
            if not counts or not (min(counts) <= TARGET < max(counts)):
                problems.append(f"counts {sorted(set(counts))} do not cross the target")
            add(f"{corner}.odd_counts.band{code:02d}", problems, f"counts {sorted(set(counts))}")

        # ---- finding 2: locked div_out swept over a period with random resolution, at both reference ends
        windows_wanted = 1000
        for fref in (REF_LOW, REF_HIGH):
            name = f"aperture_sweep.{fref / 1e6:.2f}mhz"
            result = icarus.run(aperture, name, {"fref_hz": repr(fref), "windows": windows_wanted,
                                                 "per_step": 8, "step_s": "50e-12", "seed": 1})
            add(name, *judge_aperture(result, windows_wanted))

        # ---- the search on the crossings' bands at both reference ends
        for crossing, params in crossing_sets.items():
            for fref in (REF_LOW, REF_HIGH):
                name = f"{crossing}.reference_end.{fref / 1e6:.2f}mhz"
                result = run(crossing, name, scenario="search", fref_hz=repr(fref))
                add(name, *judge_search(result, params, fref, nearest_codes(params, fref)))

        # ---- finding 3 and lock time: each model and crossing set at both reference ends
        for corner, params in (param_sets | crossing_sets).items():
            for fref in (REF_LOW, REF_HIGH):
                name = f"{corner}.lock.{fref / 1e6:.2f}mhz"
                result = run(corner, name, scenario="lock", fref_hz=repr(fref), hold_windows=3)
                problems, detail, lock_time = judge_lock(result, params, fref)
                add(name, problems, detail)
                if lock_time is not None:
                    lock_times.append(lock_time)
        result = run("ss_band0_4g85", "ss.band0_top_4g85.153.75mhz", scenario="search", fref_hz=repr(REF_HIGH))
        add("ss.band0_top_4g85.153.75mhz", *judge_failure(result, 0, SEARCH_BOUND))
        result = run("ff_band15_4g79", "ff.band15_bottom_4g79.147.50mhz", scenario="search", fref_hz=repr(REF_LOW))
        add("ff.band15_bottom_4g79.147.50mhz", *judge_failure(result, 15, SEARCH_BOUND))

        # ---- finding 7: dead div_out, div_out stopping, unreachable override
        params = param_sets["tt"]
        result = run("tt", "tt.div_stuck_from_reset", scenario="div_stuck", fref_hz="150e6", max_cycles=2000)
        add("tt.div_stuck_from_reset", *judge_failure(result, None, DIV_STUCK_BOUND))
        result = run("tt", "tt.div_stops_in_lock", scenario="div_stop", fref_hz="150e6")
        add("tt.div_stops_in_lock", *judge_div_stop(result))
        farthest = max(range(16), key=lambda c: abs(mid_rail_hz(params, c) - RATIO * REF_HIGH))
        result = run("tt", "tt.override_unreachable", scenario="override", override=farthest, fref_hz=repr(REF_HIGH))
        add("tt.override_unreachable", *judge_failure(result, farthest, OVERRIDE_BOUND))
        nearest = nearest_codes(params, 150e6)[0]
        result = run("tt", "tt.override_reachable", scenario="override", override=nearest, fref_hz="150e6")
        add("tt.override_reachable", *judge_search(result, params, 150e6, [nearest], windows_expected=(1,)))

        # ---- div_out stopped in ACQUIRE, for ever or for a while
        for corner in param_sets:
            for delay, length in ACQUIRE_STOPS:
                name = f"{corner}.acquire_div_stop.{delay}_cycles" + (f".{length * 1e6:g}us" if length else "")
                result = run(corner, name, scenario="acquire_div_stop", fref_hz="152.406e6", div_stop_delay=delay,
                             div_stop_s=repr(length), max_cycles=4000)
                add(name, *judge_acquire_div_stop(result, length > 0))

        # ---- reference gaps and double edges in every window of one search
        for corner, params in param_sets.items():
            clean = run(corner, f"{corner}.glitch.none", scenario="search", fref_hz=repr(GLITCH_FREF))
            add(f"{corner}.glitch.none", *judge_search(clean, params, GLITCH_FREF, nearest_codes(params, GLITCH_FREF)))
            for window in range(1, len(clean.all("window")) + 1):
                for periods in GLITCH_PERIODS:
                    name = f"{corner}.glitch.window{window}." + (f"gap{periods}" if periods else "double_edge")
                    result = run(corner, name, scenario="glitch", fref_hz=repr(GLITCH_FREF), glitch_window=window,
                                 glitch_delay=GLITCH_DELAY, glitch_periods=periods)
                    add(name, *judge_glitch(result, params, GLITCH_FREF, periods))

        # ---- no repeated search from random count phases at both reference ends
        generator = np.random.default_rng(SWEEP_SEED)
        for corner, params in param_sets.items():
            for fref in (REF_LOW, REF_HIGH):
                problems, repeats = [], 0
                for phase in generator.uniform(0.0, RATIO, SWEEP_PHASES):
                    name = f"{corner}.count_phases.{fref / 1e6:.2f}mhz.{phase:.3f}"
                    result = run(corner, name, scenario="search", fref_hz=repr(fref), vco_phase_init=repr(float(phase)))
                    found, _ = judge_search(result, params, fref, nearest_codes(params, fref))
                    repeats += sum(record["to"] == "SEARCH" for record in result.all("state")) > 1
                    problems += [f"phase {phase:.3f}: {problem}" for problem in found]
                add(f"{corner}.count_phases.{fref / 1e6:.2f}mhz", problems,
                    f"{SWEEP_PHASES} phases, {repeats} repeated searches")

        # ---- verifying windows out of step: the VCO moved, or a band that misses by 4 counts
        for corner, params in param_sets.items():
            offset = VERIFY_OFFSET_COUNTS * count_hz(150e6)
            for offsets in (1, 2) if corner == "tt" else (1,):
                name = f"{corner}.verify_split.{'once' if offsets == 1 else 'twice'}"
                result = run(corner, name, scenario="verify_offset", fref_hz="150e6", verify_offset_hz=repr(offset),
                             verify_offsets=offsets)
                add(name, *judge_repeat(result, nearest_codes(params, 150e6), offsets == 2))
        code = nearest_codes(param_sets["tt"], 150e6)[0]
        fref = 2 * WINDOW_CYCLES * mid_rail_hz(param_sets["tt"], code) / (RATIO * MISS_FOUR_COUNT)
        result = run("tt", "tt.verify_miss_4_counts", scenario="override", override=code, fref_hz=repr(fref),
                     max_cycles=4000)
        add("tt.verify_miss_4_counts", *judge_repeat(result, [], True))

        # ---- calibration that cannot succeed: no cycle ever unflagged
        result = run("tt", "tt.acquire_timeout", scenario="acquire_timeout", fref_hz="150e6", max_cycles=6000)
        add("tt.acquire_timeout", *judge_acquire_timeout(result))

        # ---- loss of lock by flags and by count
        for flagged in (FLAG_CYCLES - 1, FLAG_CYCLES):
            name = f"tt.flag_loss.{flagged}_cycles"
            result = run("tt", name, scenario="flag_loss", fref_hz="150e6", flag_cycles=flagged)
            add(name, *judge_flag_loss(result, flagged))
        for cycles, must_see in ((256.75, (257, False)), (257.25, (258, True)),
                                 (255.25, (255, False)), (254.75, (254, True))):
            name = f"tt.count_loss.{cycles:.2f}_cycles"
            result = run("tt", name, scenario="count_loss", fref_hz="150e6", hold_windows=4,
                         bench_ratio=repr(cycles / WINDOW_CYCLES))
            add(name, *judge_count_loss(result, must_see))

        # ---- reference outages in every running state, stopped high and low
        latencies = []
        outages = [(corner, state, level, OUTAGE_EDGES) for corner in param_sets for state in OUTAGE_STATES
                   for level in (1, 0)]
        outages.append(("tt", "LOCKED", 0, SHORT_OUTAGE_EDGES))
        for corner, state, level, edges in outages:
            code, delay = OUTAGE_STATES[state]
            name = (f"{corner}.ref_outage.{state.lower()}.stopped_{'high' if level else 'low'}"
                    + (".short" if edges < OUTAGE_EDGES else ""))
            result = run(corner, name, scenario="outage", fref_hz="150e6", outage_state=code, outage_delay=delay,
                         outage_edges=edges, outage_bound=WATCHDOG_BOUND_CYCLES, stop_level=level, max_cycles=8000)
            problems, detail, latency = judge_outage(result, param_sets[corner], 150e6, state, level, edges)
            add(name, problems, detail)
            latencies.append(latency)

        # ---- registers and reset
        result = run("tt", "tt.registers", scenario="registers", fref_hz="150e6", max_cycles=8000)
        add("tt.registers", *judge_registers(result))
        result = run("tt", "tt.count_tear", scenario="count_tear", fref_hz="150e6", bench_ratio=repr(TEAR_RATIO),
                     max_cycles=8000)
        add("tt.count_tear", *judge_count_tear(result))
        result = run("tt", "tt.reset", scenario="reset", fref_hz="150e6")
        problems, detail, unknown = judge_reset(result)
        add("tt.reset", problems, detail)
        parameter = result.first("parameter")
        result = run("tt", "tt.no_reference", scenario="no_reference", fref_hz="150e6",
                     ref_start_s=repr(NO_REFERENCE_S))
        problems, detail, quiet_unknown = judge_no_reference(result, param_sets["tt"], 150e6)
        add("tt.no_reference", problems, detail)
        unknown = None if unknown is None or quiet_unknown is None else unknown + quiet_unknown

        for name, offset_ps, future in held:
            add(name, *judge_aperture_hold(future.result(), offset_ps, HOLD_CYCLES))
    finally:
        holding.shutdown(wait=True, cancel_futures=True)
    return cases, lock_times, unknown, parameter, latencies


def main():
    parser = argparse.ArgumentParser(description="controller bench in Icarus around the analog models")
    parser.add_argument("--out", default=str(ROOT / "build/logic"), help="run folder, outside signoff")
    parser.add_argument("--params", default=str(FITTED),
                        help="folder of tt.toml, ss.toml, ff.toml and the crossings' files, outside signoff")
    args = parser.parse_args()

    ledger = Ledger()
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "logic"
        if Path(args.params).resolve() != FITTED.resolve():
            print("error: --params is refused under signoff", file=sys.stderr)
            return 2
    else:
        folder = Path(args.out).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    failures = 0
    try:
        loaded = {}
        for corner in CORNERS + CROSSING_SETS:
            path = Path(args.params) / f"{corner}.toml"
            try:
                loaded[corner] = rnm.load(path)
            except MeasurementError as error:
                raise ToolError(str(error)) from None
            if loaded[corner]["corner"] != corner:
                raise ToolError(f"{path} holds corner {loaded[corner]['corner']}")
        param_sets = {corner: loaded[corner] for corner in CORNERS}
        crossing_sets = {crossing: loaded[crossing] for crossing in CROSSING_SETS}
        print(f"parameters from {Path(args.params).resolve().relative_to(ROOT) if Path(args.params).resolve().is_relative_to(ROOT) else args.params}")

        icarus = Icarus(folder)
        with ledger.part("cases"):
            cases, lock_times, unknown, parameter, latencies = run_cases(icarus, param_sets, crossing_sets)

        # ---- cal_fail bracket from the parameter sets
        lower, upper = cal_fail_bracket(list(loaded.values()))
        limit = parameter["cal_fail_counts"] if parameter else None
        problems = []
        if limit is None:
            problems.append("the testbench did not report CAL_FAIL_COUNTS")
        elif not lower <= limit < upper:
            problems.append(f"CAL_FAIL_COUNTS {limit} outside {lower:.2f} to {upper:.2f}")
        cases.append(Case("cal_fail_bracket", problems, f"{limit} counts in {lower:.2f} to {upper:.2f}"))
        print(f"case cal_fail_bracket: {'pass' if not problems else 'FAIL'} ({cases[-1].detail})"
              + ("" if not problems else " -- " + "; ".join(problems)))

        # ---- synthesis
        with ledger.part("synthesis"):
            problems, cells, latches = synthesise(folder / "synth")
        cases.append(Case("synthesis", problems, f"{cells} cells, {latches} latches"))
        print(f"case synthesis: {'pass' if not problems else 'FAIL'} ({cases[-1].detail})"
              + ("" if not problems else " -- " + "; ".join(problems)))
    except (ToolError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        print("\n".join(ledger.lines()))
        return 1

    failures = sum(not case.passed for case in cases)
    print(f"cases = {len(cases)}")
    print(f"cal_fail_counts = {limit}")
    print(f"cal_fail_bracket_low_counts = {lower:.3f}")
    print(f"cal_fail_bracket_high_counts = {upper:.3f}")
    if lock_times:
        print(f"lock_time_max_us = {max(lock_times) * 1e6:.3f}")
    if latencies and None not in latencies:
        print(f"watchdog_latency_max_cycles = {max(latencies)}")
        print(f"watchdog_latency_min_cycles = {min(latencies)}")
    print(f"synth_cells = {cells}")
    print(f"synth_latches = {latches}")
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown if unknown is not None else 18}")
    print("\n".join(ledger.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
