# ----------------------------------------------------------------------------
# flow.py  Figures from the OpenROAD flow's logs and reports
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field

from selvedge.waves import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
KINDS = {"setup": "max", "hold": "min"}
CLOCKS = ("clk_ref", "div_out")
AREA_KEYS = ("core_area_um2", "die_area_um2", "cells", "flip_flops", "fill_cells", "cell_area_um2")
PORT_KEYS = ("register_input_setup", "register_input_hold", "register_output_setup", "register_output_hold")
LOCK_CROSSINGS = ("monitor", "rise_done", "fall_done", "skip_rise", "skip_fall", "watchdog_rise", "watchdog_fall",
                  "window_rise", "window_fall")
LOCK_KEYS = tuple(f"{crossing}_{kind}" for crossing in LOCK_CROSSINGS for kind in KINDS)


def number(word, what):
    """A finite number from a report, or MeasurementError naming what it was."""
    if not re.fullmatch(NUMBER, word):
        raise MeasurementError(f"{what}: {word!r} is not a number")
    return float(word)


def section(text, name):
    """Lines between '==== name' and the next '==== ' marker, which must exist."""
    lines = text.splitlines()
    marker = f"==== {name}"
    if marker not in (line.strip() for line in lines):
        raise MeasurementError(f"report has no '{name}' section")
    start = [line.strip() for line in lines].index(marker) + 1
    for end in range(start, len(lines)):
        if lines[end].startswith("==== "):
            return lines[start:end]
    raise MeasurementError(f"the '{name}' section is not closed, so the report was cut short")


# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------
def route_violations(log_text, drc_text):
    """Violations left by the detailed router.

    The last count in the router's log is taken, and the DRC report it wrote
    must list exactly as many.
    """
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise MeasurementError("the detailed route log gives no violation count")
    last = number(counts[-1], "detailed route violation count")
    if last != int(last) or last < 0:
        raise MeasurementError(f"detailed route violation count {counts[-1]} is not a count")
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if listed != last:
        raise MeasurementError(f"the route log counts {int(last)} violations, its DRC report lists {listed}")
    return int(last)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
@dataclass
class Path:
    start: str
    end: str
    group: str
    slack: float
    lines: list = field(default_factory=list)


def constraint_problems(text):
    """Lines that check_setup printed: unclocked, unconstrained or looped points."""
    return [line.strip() for line in section(text, "check_setup") if line.strip()]


def worst_slack(text, kind):
    """Worst setup or hold slack of one corner's timing report, in ns."""
    found = [(which, value) for which, value in SLACK_LINE.findall("\n".join(section(text, kind)))]
    wanted = [value for which, value in found if which == KINDS[kind]]
    if len(wanted) != 1 or len(found) != 1:
        raise MeasurementError(f"the {kind} section holds {len(found)} worst-slack lines, not one of its own")
    return number(wanted[0], f"worst {kind} slack")


def paths(text, kind):
    """Every path that report_checks printed in the setup or hold section."""
    found, current = [], None
    for line in section(text, kind):
        stripped = line.strip()
        if stripped.startswith("Startpoint:"):
            current = {"start": stripped.split(":", 1)[1].strip(), "lines": []}
        if current is None:
            continue
        current["lines"].append(line.rstrip())
        if stripped.startswith("Endpoint:"):
            current["end"] = stripped.split(":", 1)[1].strip()
        elif stripped.startswith("Path Group:"):
            current["group"] = stripped.split(":", 1)[1].strip()
        elif stripped.endswith(("slack (MET)", "slack (VIOLATED)")):
            if "end" not in current or "group" not in current:
                raise MeasurementError(f"a {kind} path has no endpoint or group")
            slack = number(stripped.split()[0], f"{kind} path slack")
            found.append(Path(current["start"], current["end"], current["group"], slack, current["lines"]))
            current = None
    if current is not None:
        raise MeasurementError(f"a {kind} path from {current['start']} has no slack")
    if not found:
        raise MeasurementError(f"the {kind} section reports no path")
    return found


def worst_path(text, kind):
    """The reported path of least slack, which must agree with the worst-slack line."""
    least = min(paths(text, kind), key=lambda path: path.slack)
    stated = worst_slack(text, kind)
    if abs(least.slack - stated) > 0.0015:
        raise MeasurementError(f"worst {kind} path has {least.slack} ns against a worst slack of {stated} ns")
    return least


def group_slack(text, kind, group):
    """Worst setup or hold slack of one path group, in ns, from the path that report_checks printed for it."""
    found = [path.slack for path in paths(text, kind) if path.group == group]
    if not found:
        raise MeasurementError(f"the {kind} section reports no path in group {group}")
    return min(found)


def clock_slacks(text):
    """{(kind, clock): worst slack} of each clock's own path group, setup and hold, in ns."""
    return {(kind, clock): group_slack(text, kind, clock) for kind in KINDS for clock in CLOCKS}


def worst_corner(slacks):
    """(corner, slack) of the least slack in {corner: slack}."""
    if not slacks:
        raise MeasurementError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


# ----------------------------------------------------------------------------
# Area and port slacks
# ----------------------------------------------------------------------------
def values(text, name, keys):
    """{key: value} of a section of 'key value' lines, every one of keys present once."""
    found = {}
    for line in section(text, name):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in keys:
            raise MeasurementError(f"{name} line {line.strip()!r} is not one of {', '.join(keys)}")
        if words[0] in found:
            raise MeasurementError(f"{name} key {words[0]} is given twice")
        found[words[0]] = number(words[1], words[0])
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasurementError(f"{name} section lacks {', '.join(missing)}")
    return found


def area(text):
    return values(text, "area", AREA_KEYS)


def port_slacks(text):
    """Worst slack of the register port's inputs and outputs, setup and hold, in ns."""
    return values(text, "ports", PORT_KEYS)


# ----------------------------------------------------------------------------
# Crossings in lock
# ----------------------------------------------------------------------------
def lock_slacks(text):
    """Setup and hold slack of each crossing's first stage with the clocks in phase, in ns."""
    return values(text, "lock", LOCK_KEYS)
