#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# delay_sigma.py  Delay spread of the extracted phase generator by group
# ----------------------------------------------------------------------------
import argparse
import csv
import dataclasses
import importlib.util
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge import phases as phase_figures  # noqa: E402
from selvedge.phases import PHASES, has_divider_nets  # noqa: E402
from selvedge.runs import commit, relative, spiceinit  # noqa: E402
from selvedge.spice import read_netlist, simulate, thread_seconds  # noqa: E402
from selvedge.waves import MeasurementError  # noqa: E402

SOURCE = ROOT / "build/signoff/pll.sim.phases/spec/phases"
OUT = ROOT / "build/delay-sigma"
TEMPLATE = ROOT / "benches/phases/phases.sp"
LOAD = ROOT / "benches/serializer_load.sp"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# ----------------------------------------------------------------------------
# Device groups of the extracted phase generator
# ----------------------------------------------------------------------------
# Every device must match exactly one rule. Nets are the extracted names as
# regular expressions. A MOS rule names its gate and one net of its channel,
# and a resistor or capacitor rule one of its two terminals (gate is None).
RULES = (
    # group          model       gate                channel or terminal
    ("divider",      NMOS,       r".+",              r"xcml_.+"),
    ("divider",      NMOS,       r"i_div",           r"i_div"),
    ("divider",      "rppd",     None,               r"[iq]_[pn]|xcml_ck[pn]"),
    ("divider",      "cap_cmim", None,               r"xcml_ck[pn]"),
    ("cml_buffer",   NMOS,       r"i_buf",           r"i_buf|xpath[iq]_tail"),
    ("cml_buffer",   NMOS,       r"[iq]_[pn]",       r"xpath[iq]_tail"),
    ("cml_buffer",   "rppd",     None,               r"xpath[iq]_c[pn]"),
    ("coupling",     "cap_cmim", None,               r"xpath[iq]_c[pn]"),
    ("coupling",     "rppd",     None,               r"xpath[iq]_x[ab]"),
    ("stage1_nmos",  NMOS,       r"xpath[iq]_x[ab]", r"xpath[iq]_[ab]1"),
    ("stage1_pmos",  PMOS,       r"xpath[iq]_x[ab]", r"xpath[iq]_[ab]1"),
    ("stage2_nmos",  NMOS,       r"xpath[iq]_[ab]1", r"xpath[iq]_[ab]2"),
    ("stage2_pmos",  PMOS,       r"xpath[iq]_[ab]1", r"xpath[iq]_[ab]2"),
    ("driver_nmos",  NMOS,       r"xpath[iq]_[ab]2", r"clk_\d+"),
    ("driver_pmos",  PMOS,       r"xpath[iq]_[ab]2", r"clk_\d+"),
    ("cross2_nmos",  NMOS,       r"xpath[iq]_[ab]2", r"xpath[iq]_[ab]2"),
    ("cross2_pmos",  PMOS,       r"xpath[iq]_[ab]2", r"xpath[iq]_[ab]2"),
    ("cross3_nmos",  NMOS,       r"clk_\d+",         r"clk_\d+"),
    ("cross3_pmos",  PMOS,       r"clk_\d+",         r"clk_\d+"),
    ("taps",         NMOS,       r"clk_\d+",         r"tap|dummy\d+"),
    ("taps",         PMOS,       r"clk_\d+",         r"tap|dummy\d+"),
    ("taps",         NMOS,       r"dummy\d+",        r"vdd|vss"),
    ("taps",         PMOS,       r"dummy\d+",        r"vdd|vss"),
)
GROUPS = tuple(dict.fromkeys(rule[0] for rule in RULES))

# Kit devices that draw mismatch unless mm_ok=0, and kit cells that draw none
MISMATCHED = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil", "rhigh",
              "cap_cmim", "cap_rfcmim"}
UNMATCHED = {"cparasitic"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# ----------------------------------------------------------------------------
# Run configurations
# ----------------------------------------------------------------------------
# A kind names the mismatch that the chosen devices draw: threshold with
# mobility, length with width, or both. Every device but the chosen ones gets
# mm_ok=0. The runs other than "every" and "matched" must cover each device
# and kind exactly once, because their rss is compared with "every".
ZEROED = {"threshold": ("dl", "dw"), "length": ("delvto", "factuo"), "both": ()}


@dataclasses.dataclass(frozen=True)
class Run:
    key: str
    label: str
    groups: tuple
    kind: str
    part: bool = True
    samples: int = 0


STAGES = (
    # label                  key       groups, each with _nmos or _pmos
    ("first stage",          "stage1", ("stage1",)),
    ("second stage",         "stage2", ("stage2",)),
    ("driver",               "driver", ("driver",)),
    ("cross-coupled pairs",  "cross",  ("cross2", "cross3")),
)

# The matched run draws nothing, so one sample serves. Samples 0 takes the
# count given on the command line.
RUNS = (
    Run("matched", "no device (matched)", (), "both", part=False, samples=1),
    Run("every", "every phase_gen device", GROUPS, "both", part=False),
    Run("divider", "divider (cml_div2)", ("divider",), "both"),
    Run("cml_buffer", "CML buffer (diode, tail, pair, loads)", ("cml_buffer",), "both"),
    Run("coupling", "coupling capacitors and self-bias resistors", ("coupling",), "both"),
    *(Run(f"{key}_{device}_{kind}", f"{label} {device.upper()}", tuple(f"{stem}_{device}" for stem in stems), kind)
      for label, key, stems in STAGES for device in ("nmos", "pmos") for kind in ("threshold", "length")),
    Run("taps", "taps and dummy loads", ("taps",), "both"),
)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Device:
    name: str
    model: str
    nets: tuple
    line: str
    group: str = ""


def statements(text):
    """Lines of a netlist with continuations joined and inline comments cut, as (is_statement, text).

    Comment and blank lines come back unchanged as (False, line).
    """
    result = []
    for raw in text.split("\n"):
        stripped = raw.strip()
        if stripped.startswith("+"):
            body = re.split(r"\s[$;]", " " + stripped[1:], maxsplit=1)[0].strip()
            if not result or not result[-1][0]:
                raise ValueError(f"a continuation line follows no statement: {raw}")
            result[-1] = (True, f"{result[-1][1]} {body}")
        elif not stripped or stripped.startswith("*"):
            result.append((False, raw))
        else:
            result.append((True, re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()))
    return result


def instance(line):
    """Name, model and nets of an X line, or None for any other statement."""
    if not line.lstrip()[:1].lower() == "x":
        return None
    words = re.sub(r"\s*=\s*", "=", line).split()
    bare = [index for index, word in enumerate(words) if "=" not in word]
    if len(bare) < 3 or bare != list(range(len(bare))):
        raise ValueError(f"an instance line that cannot be read: {line}")
    return words[0], words[bare[-1]].lower(), tuple(word.lower() for word in words[1:bare[-1]])


def matched(line):
    """An X line with mm_ok=0, replacing any mm_ok it has."""
    return re.sub(r"\s+mm_ok\s*=\s*\S+", "", line, flags=re.I) + " mm_ok=0"


def classify(device):
    """The group of one phase_gen device, by RULES."""
    found = []
    for group, model, gate, channel in RULES:
        if device.model != model:
            continue
        if gate is None:
            terminals = device.nets[:2]
        else:
            if len(device.nets) != 4:
                raise ValueError(f"a MOS device without four nets: {device.line}")
            if not re.fullmatch(gate, device.nets[1]):
                continue
            terminals = (device.nets[0], device.nets[2])
        if any(re.fullmatch(channel, net) for net in terminals):
            found.append(group)
    if not found:
        raise ValueError(f"no rule classifies this phase_gen device (is the netlist the extracted cell?): "
                         f"{device.line}")
    if len(found) > 1:
        raise ValueError(f"rules of {' and '.join(found)} both classify this device: {device.line}")
    return found[0]


@dataclasses.dataclass
class Cells:
    """The bench's cells split into the phase generator's classified devices and everything else."""

    parts: list
    devices: list

    def text(self, chosen):
        """The netlist with every device matched but those of the groups in chosen."""
        lines = []
        for part in self.parts:
            if isinstance(part, Device):
                lines.append(part.line if part.group in chosen else matched(part.line))
            else:
                lines.append(part)
        return "\n".join(lines) + "\n"


def read_cells(text, cell="phase_gen"):
    """Cells with the devices of cell classified and every kit device elsewhere matched.

    An instance of anything that is neither a kit device nor a cell defined in text stops the run,
    as does a device of cell that no rule or two rules classify.
    """
    defined = {match.lower() for match in re.findall(r"^[ \t]*\.subckt[ \t]+(\S+)", text, re.M | re.I)}
    parts, devices, inside, found = [], [], None, False
    for is_statement, line in statements(text):
        if not is_statement:
            parts.append(line)
            continue
        words = line.split()
        directive = words[0].lower()
        if directive == ".subckt":
            inside = words[1].lower()
            found |= inside == cell
        elif directive == ".ends":
            inside = None
        read = instance(line)
        if read is None:
            if inside == cell and directive[0] not in ".crl":
                raise ValueError(f"an element of {cell} that is not a kit device: {line}")
            parts.append(line)
            continue
        name, model, nets = read
        if inside == cell:
            if model not in MISMATCHED:
                raise ValueError(f"no rule classifies this {cell} device, which is no kit device: {line}")
            device = Device(name, model, nets, line)
            device.group = classify(device)
            devices.append(device)
            parts.append(device)
        elif model in MISMATCHED:
            parts.append(matched(line))
        elif model in UNMATCHED or model in defined:
            parts.append(line)
        else:
            raise ValueError(f"an instance of {model}, which is neither a kit device nor a cell here: {line}")
    if not found:
        raise ValueError(f"the netlist defines no {cell}")
    return Cells(parts, devices)


def matched_file(text, title=False):
    """A deck or cell file with every kit device matched; title keeps the first line as it is."""
    head, body = (text.split("\n", 1) if title else ("", text))
    lines = []
    for is_statement, line in statements(body):
        read = instance(line) if is_statement else None
        lines.append(matched(line) if read and read[1] in MISMATCHED else line)
    return (head + "\n" if title else "") + "\n".join(lines) + "\n"


def check_runs(devices, runs):
    """Stop on a run whose groups hold no device or whose kind its devices cannot take, or on parts that overlap."""
    present = {device.group for device in devices}
    for run in runs:
        empty = [group for group in run.groups if group not in present]
        if empty:
            raise ValueError(f"run {run.key}: no device of the extracted cell is in {', '.join(empty)}")
        if run.kind != "both" and any(device.model not in MOS for device in devices if device.group in run.groups):
            raise ValueError(f"run {run.key}: a {run.kind} run holds resistors or capacitors, which draw both kinds")
    for device in devices:
        for kind in ("threshold", "length"):
            covering = [run.key for run in runs
                        if run.part and device.group in run.groups and run.kind in (kind, "both")]
            if len(covering) != 1:
                raise ValueError(f"{device.name} ({device.group}) is in {len(covering)} runs of its {kind} "
                                 f"({', '.join(covering) or 'none'}), where the parts must hold it once")


# ----------------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------------
SECTION = re.compile(r"^\s*\.lib\s+(\S+/corner(\w+)\.lib)\s+(\w+)\s*$", re.I)
DRAWN = {"MOSlv", "MOShv", "RES", "CAP", "HBT"}


def mismatch_header(text, seed, kind):
    """The corner's header with the kit's mismatch sections, seed and the kind's zeroed sigmas.

    The sigma parameters are set again after the sections, and ngspice takes the later value.
    """
    lines, seen = [], set()
    for line in text.rstrip("\n").split("\n"):
        if re.match(r"^\s*\.option\s+seed\s*=", line, re.I):
            continue
        match = SECTION.match(line)
        if match:
            path, library, section = match.groups()
            if section.endswith(("_mismatch", "_stat")):
                raise ValueError(f"the header already draws mismatch: {line}")
            if library in DRAWN:
                line = f".lib {path} {section}_mismatch"
                seen.add(library)
            elif library != "DIO":
                raise ValueError(f"a model section that this script does not know: {line}")
        elif re.match(r"^\s*\.lib\b", line, re.I):
            raise ValueError(f"a header line that cannot be read: {line}")
        lines.append(line)
    missing = DRAWN - seen
    if missing:
        raise ValueError(f"the header has no section of {', '.join(sorted(missing))}")
    last = max(index for index, line in enumerate(lines) if SECTION.match(line))
    zeroed = [f"sg13g2_{voltage}_{device}_{name}_mm=0" for name in ZEROED[kind]
              for voltage in ("lv", "hv") for device in ("nmos", "pmos")]
    extra = [f".param {' '.join(zeroed)}"] if zeroed else []
    return "\n".join(lines[:last + 1] + extra + [f".option seed={seed}"] + lines[last + 1:]) + "\n"


def probe_kind(folder, header, kind):
    """Run a four-device deck on header and stop unless exactly the kind's parameters vary.

    Each type gets one device that draws and one with mm_ok=0.
    """
    lines = [f"probe of the {kind} mismatch", f".include {header}", "vd d 0 0.6", "vg g 0 0.6"]
    names = []
    for model in (NMOS, PMOS):
        for mm_ok in (1, 0):
            name = f"x{model[-4]}{mm_ok}"
            lines.append(f"{name} d g 0 0 {model} w=1u l=0.13u mm_ok={mm_ok}")
            names.append((name, model, mm_ok))
    probes = [f"@n.{name}.n{model}[{parameter}]" for name, model, _ in names
              for parameter in ("l", "w", "delvto", "factuo")]
    lines += [".control", "op", *(f"print {probe}" for probe in probes), ".endc", ".end", ""]
    simulate(folder, f"probe_{kind}", "\n".join(lines))
    log = (folder / f"probe_{kind}.log").read_text(errors="replace")
    values = {}
    for probe in probes:
        match = re.search(re.escape(probe) + r"\s*=\s*(\S+)", log)
        if not match:
            raise MeasurementError(f"the probe of the {kind} mismatch printed no {probe}")
        values[probe] = float(match.group(1))
    nominal = {"l": 0.13e-6, "w": 1e-6, "delvto": 0.0, "factuo": 1.0}
    drawn = {"threshold": {"delvto", "factuo"}, "length": {"l", "w"}, "both": {"l", "w", "delvto", "factuo"}}[kind]
    for name, model, mm_ok in names:
        for parameter, value in nominal.items():
            moved = not math.isclose(values[f"@n.{name}.n{model}[{parameter}]"], value, rel_tol=1e-9, abs_tol=1e-15)
            if moved != (mm_ok == 1 and parameter in drawn):
                raise MeasurementError(f"in the probe of the {kind} mismatch {parameter} of {name} (mm_ok={mm_ok}) "
                                       f"{'moved' if moved else 'did not move'}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def edge_offsets(steps_deg, duty_pct):
    """Each phase's rising-edge, falling-edge and duty offsets, averaged over the cycles.

    steps_deg holds one row a clk_0 cycle of the four steps from clk_0 round to the next clk_0,
    duty_pct each phase's duty in each cycle. A rise is taken against 90 degrees a phase after
    clk_0, a fall against 180 degrees more, both in degrees of the cycle, so a late edge is positive.
    """
    steps = np.asarray(steps_deg, dtype=float)
    if steps.ndim != 2 or steps.shape[1] != len(PHASES) or steps.shape[0] < 1:
        raise MeasurementError(f"the steps are not one row of {len(PHASES)} a cycle")
    missing = [phase for phase in PHASES if phase not in duty_pct]
    if missing:
        raise MeasurementError(f"no duty cycle of {', '.join(missing)}")
    duty = np.column_stack([np.asarray(duty_pct[phase], dtype=float) for phase in PHASES])
    if duty.shape != steps.shape:
        raise MeasurementError("the duty cycles and the steps cover different cycles")
    if not (np.all(np.isfinite(steps)) and np.all(np.isfinite(duty))):
        raise MeasurementError("a step or duty cycle is not finite")
    if not np.allclose(steps.sum(axis=1), 360, atol=1e-6):
        raise MeasurementError("the steps of a cycle do not add up to 360 degrees")
    ideal = 90.0 * np.arange(len(PHASES))
    rises = np.column_stack([np.zeros(len(steps)), np.cumsum(steps[:, :-1], axis=1)]) - ideal
    falls = rises + duty * 3.6 - 180
    return rises.mean(axis=0), falls.mean(axis=0), duty.mean(axis=0)


def spread_sigma(offsets):
    """rms over the samples and phases of each phase's offset from the mean of its sample's four.

    Each sample of four offsets gives three degrees of freedom.
    """
    table = np.asarray(offsets, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(PHASES) or table.shape[0] < 1:
        raise MeasurementError(f"the offsets are not one row of {len(PHASES)} a sample")
    if not np.all(np.isfinite(table)):
        raise MeasurementError("an offset is not finite")
    spread = table - table.mean(axis=1, keepdims=True)
    return float(np.sqrt(np.sum(spread ** 2) / ((len(PHASES) - 1) * len(table))))


def worst(values):
    """The largest of values, which must be finite and not empty."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite value to take the worst of")
    return float(np.max(values))


def rss(values):
    return float(np.sqrt(np.sum(np.square(values))))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def load_bench():
    spec = importlib.util.spec_from_file_location("phases_bench", ROOT / "benches/phases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@dataclasses.dataclass
class Sample:
    run: Run
    seed: int
    rises: np.ndarray = None
    falls: np.ndarray = None
    duty: np.ndarray = None
    worst_step: float = math.nan
    cpu_s: float = 0.0
    error: str = ""


def run_sample(bench, folder, header_text, cells, run, seed, end, setting, settle):
    """One phases run at one end of the range, folder its own."""
    folder.mkdir(parents=True, exist_ok=True)
    sample = Sample(run, seed)
    start = thread_seconds()
    try:
        (folder / "header.spice").write_text(mismatch_header(header_text, seed, run.kind))
        _, result, _ = bench.run_end(folder, folder / "header.spice", cells, end, setting, settle)
        sample.rises, sample.falls, sample.duty = edge_offsets(result.steps_deg, result.duty_pct)
        sample.worst_step = result.quadrature_error_deg
        (folder / f"{end}.txt").unlink()
    except MeasurementError as error:
        sample.error = str(error)
    sample.cpu_s = thread_seconds() - start
    return sample


@dataclasses.dataclass
class Row:
    run: Run
    samples: list

    @property
    def failed(self):
        return [sample for sample in self.samples if sample.error]

    def figures(self):
        if self.failed:
            return None
        return {"rise_sigma_deg": spread_sigma([sample.rises for sample in self.samples]),
                "fall_sigma_deg": spread_sigma([sample.falls for sample in self.samples]),
                "duty_sigma_pct": spread_sigma([sample.duty for sample in self.samples]),
                "worst_step_deg": worst([sample.worst_step for sample in self.samples])}


COLUMNS = ("rise_sigma_deg", "fall_sigma_deg", "duty_sigma_pct", "worst_step_deg")


def table_rows(rows):
    """Table lines: one a run, then the rss of the parts."""
    lines = []
    for row in rows:
        figures = row.figures()
        values = ([f"{figures[name]:.3f}" for name in COLUMNS] if figures
                  else [f"failed ({len(row.failed)} of {len(row.samples)})"] * len(COLUMNS))
        cpu = sum(sample.cpu_s for sample in row.samples)
        lines.append([row.run.label, row.run.kind, len(row.samples), *values, f"{cpu:.0f}"])
    parts = [row.figures() for row in rows if row.run.part]
    if parts and all(parts):
        lines.append(["rss of the parts", "", "", *(f"{rss([part[name] for part in parts]):.3f}"
                                                    for name in COLUMNS[:3]), "", ""])
    return lines


def print_table(corner, header, lines):
    widths = [max(len(str(line[column])) for line in [header, *lines]) for column in range(len(header))]
    print(f"delay sigma, {corner}")
    for line in [header, *lines]:
        print("  ".join(str(value).ljust(width) for value, width in zip(line, widths)).rstrip())


def merge_tables(out):
    """build/delay-sigma/table.csv from every corner's table.csv there."""
    corners, labels, values = [], [], {}
    for path in sorted(out.glob("*/table.csv")):
        corner = path.parent.name
        corners.append(corner)
        rows = [row for row in csv.reader(line for line in path.read_text().splitlines() if not line.startswith("#"))]
        for row in rows[1:]:
            label = f"{row[0]}, {row[1]}" if row[1] else row[0]
            if label not in labels:
                labels.append(label)
            values[label, corner] = row[3:7]
    with open(out / "table.csv", "w", newline="") as handle:
        handle.write("# table.csv  Delay sigma of the extracted phase generator by group, every corner run\n")
        handle.write("# written by scripts/delay_sigma.py from the corners' own table.csv\n")
        writer = csv.writer(handle)
        writer.writerow(["configuration", *(f"{name}_{corner}" for corner in corners for name in COLUMNS)])
        for label in labels:
            writer.writerow([label, *(value for corner in corners for value in values.get((label, corner), [""] * 4))])


def main():
    parser = argparse.ArgumentParser(description="delay sigma of the extracted phase generator by device group")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--source", help="signoff sim run folder of the phases bench at the corner "
                        "(default build/signoff/pll.sim.phases/spec/phases/CORNER)")
    parser.add_argument("--out", default=str(OUT), help="folder of every corner's runs and tables")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--end", choices=("top", "bottom"), default="top")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--only", nargs="*", help="these run keys alone")
    args = parser.parse_args()

    source = Path(args.source) if args.source else SOURCE / args.corner
    needed = [source / "header.spice", source / "cells.spice"]
    absent = [str(path) for path in needed if not path.is_file()]
    if absent:
        print(f"delay_sigma: no {' or '.join(absent)}; run signoff sim signoff/pll.toml phases --corner "
              f"{args.corner} --samples 0 first", file=sys.stderr)
        return 1
    header_text = needed[0].read_text()
    cells_text = needed[1].read_text()
    runs = [run for run in RUNS if not args.only or run.key in args.only]
    unknown = set(args.only or ()) - {run.key for run in RUNS}
    if unknown:
        print(f"delay_sigma: no run {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1

    # ---- devices and run folders ----
    cells = read_cells(cells_text)
    check_runs(cells.devices, RUNS)
    folder = Path(args.out).resolve() / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    os.environ.update({"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OPENBLAS_NUM_THREADS": "1"})
    with open(folder / "devices.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "group", "model", "nets"])
        for device in cells.devices:
            writer.writerow([device.name, device.group, device.model, " ".join(device.nets)])
    netlists = {}
    for run in runs:
        (folder / run.key).mkdir(exist_ok=True)
        netlists[run.key] = folder / run.key / "cells.spice"
        netlists[run.key].write_text(cells.text(set(run.groups)))

    # The bench's deck and loads hold kit devices of their own, so its module
    # is pointed at copies with those devices matched.
    bench = load_bench()
    bench.TEMPLATE = folder / "phases.sp"
    bench.TEMPLATE.write_text(matched_file(TEMPLATE.read_text(), title=True))
    phase_figures.LOADS = (folder / "serializer_load.sp",)
    phase_figures.LOADS[0].write_text(matched_file(LOAD.read_text()))

    # ---- the kinds' sigmas reach the devices ----
    for kind in sorted({run.kind for run in runs}):
        probe = folder / f"header_probe_{kind}.spice"
        probe.write_text(mismatch_header(header_text, args.first_seed, kind))
        probe_kind(folder, probe, kind)

    supply = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", header_text, re.M | re.I)
    if not supply:
        raise ValueError(f"{relative(needed[0])} sets no vdd")
    vdd = float(supply.group(1))
    setting = bench.ends(vdd)[args.end]
    cells_any = read_netlist(source / "header.spice") | read_netlist(source / "cells.spice")
    settle = bench.SETTLE if has_divider_nets(cells_any) else bench.SETTLE_UNSET
    seeds = list(range(args.first_seed, args.first_seed + args.samples))

    # ---- samples ----
    tasks = [(run, seed) for run in runs for seed in (seeds[:run.samples] if run.samples else seeds)]
    lock = threading.Lock()
    records = open(folder / "samples.csv", "w", newline="")
    records.write(f"# samples.csv  One phases run a row, corner {args.corner}, {args.end} end "
                  f"(band {setting['band']}, vctrl {setting['vctrl']} V), extracted phase_gen\n")
    records.write(f"# commit {commit()}, cells from {relative(source / 'cells.spice')}\n")
    writer = csv.writer(records)
    writer.writerow(["run", "kind", "seed", *(f"rise_{phase}_deg" for phase in PHASES),
                     *(f"fall_{phase}_deg" for phase in PHASES), *(f"duty_{phase}_pct" for phase in PHASES),
                     "worst_step_deg", "cpu_s", "error"])

    def one(task):
        run, seed = task
        sample = run_sample(bench, folder / run.key / f"seed{seed}", header_text, netlists[run.key], run, seed,
                            args.end, setting, settle)
        with lock:
            numbers = ([f"{value:.4f}" for part in (sample.rises, sample.falls, sample.duty) for value in part]
                       if not sample.error else [""] * 12)
            writer.writerow([run.key, run.kind, seed, *numbers, f"{sample.worst_step:.4f}", f"{sample.cpu_s:.1f}",
                             sample.error])
            records.flush()
            print(f"{run.key} seed {seed}: " + (f"worst step {sample.worst_step:.3f} deg, {sample.cpu_s:.0f} s"
                                                  if not sample.error else f"failed, {sample.error}"), flush=True)
        return sample

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(one, tasks))
    records.close()

    # ---- table ----
    rows = [Row(run, [sample for sample in done if sample.run == run]) for run in runs]
    header = ["configuration", "kind", "samples", *COLUMNS, "cpu_s"]
    lines = table_rows(rows)
    total = sum(sample.cpu_s for sample in done)
    with open(folder / "table.csv", "w", newline="") as handle:
        handle.write(f"# table.csv  Delay sigma of the extracted phase generator by group, corner {args.corner}\n")
        handle.write(f"# {args.end} end (band {setting['band']}, vctrl {setting['vctrl']} V), seeds {seeds[0]} to "
                     f"{seeds[-1]}, commit {commit()}, written by scripts/delay_sigma.py\n")
        handle.write(f"# {len(done)} runs, {total:.0f} s of CPU\n")
        csv.writer(handle).writerows([header, *lines])
    merge_tables(Path(args.out).resolve())
    print_table(args.corner, header, lines)
    print(f"{len(done)} runs, {total:.0f} s of CPU, {total / max(len(done), 1):.1f} s a run")
    failed = [sample for sample in done if sample.error]
    if failed:
        print(f"delay_sigma: {len(failed)} runs failed, listed in {relative(folder / 'samples.csv')}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, MeasurementError) as error:
        print(f"delay_sigma: {error}", file=sys.stderr)
        sys.exit(1)
