#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  Controller through the stock OpenROAD flow
# ----------------------------------------------------------------------------
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge import flow  # noqa: E402
from selvedge.spice import Ledger  # noqa: E402
from selvedge.waves import MeasurementError  # noqa: E402

FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "pll_controller"
CORES = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# div_out's duty cycle from the TSPC chain's bench (benches/tspc_div2.sp) at ss and ff, which places its falling
# edge in the lock check
DIVIDED_DUTY = {"slow": 0.508, "fast": 0.504}
STAGE_LOGS = ["1_2_yosys.log", "2_1_floorplan.log", "3_3_place_gp.log", "3_5_place_dp.log", "4_1_cts.log",
              "5_1_grt.log", "5_2_route.log", "5_3_fillcell.log"]


class ToolError(Exception):
    """A tool, a stage or a file that keeps the bench from running at all."""


def read(path):
    if not path.is_file():
        raise ToolError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(command, folder, log_name, environment):
    """Runs command in folder with its output in log_name; a non-zero exit is a ToolError."""
    log = folder / log_name
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").strip().splitlines()[-15:]
        raise ToolError(f"{' '.join(map(str, command[:3]))} failed with exit code {done.returncode} "
                        f"(see {log}):\n" + "\n".join(tail))
    return read(log)


def openroad(script, folder, log_name, environment, settings):
    return run(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(script)], folder, log_name,
               dict(environment, **settings))


# ----------------------------------------------------------------------------
# Summary for the datasheet
# ----------------------------------------------------------------------------
def path_lines(path, corner):
    """Start, end, group, arrival, required time and slack of a reported path."""
    heads = ("Startpoint:", "Endpoint:", "Path Group:")
    tails = ("data arrival time", "data required time", "slack (MET)", "slack (VIOLATED)")
    lines, seen = [f"corner {corner}"], set()
    for line in path.lines:
        stripped = line.strip()
        tail = next((word for word in tails if stripped.endswith(word)), None)
        if stripped.startswith(heads) or (tail and tail not in seen):
            lines.append(stripped)
            seen.add(tail)
    return lines


def write_summary(folder, setup, hold, ports, clocks, area, violations, parasitics, lock, lock_path):
    text = ["Controller through the stock OpenROAD flow, ihp-sg13g2", "",
            f"Detailed route violations: {violations}",
            f"Parasitics: {parasitics}",
            "Derate: 0.95 early, 1.05 late, cells and nets", "",
            "Routed area"]
    text += [f"  {key:<16} {value:g}" for key, value in area.items()]
    text += ["", "Register port slack, ns"]
    text += [f"  {'':<24}" + "".join(f"{corner:>8}" for corner in ports)]
    for key in flow.PORT_KEYS:
        text.append(f"  {key:<24}" + "".join(f"{ports[corner][key]:>8.3f}" for corner in ports))
    text += ["", "Worst slack of each clock's own path group, ns"]
    text += [f"  {'':<24}" + "".join(f"{corner:>8}" for corner in clocks)]
    for kind, clock in next(iter(clocks.values())):
        row = "".join(f"{clocks[corner][kind, clock]:>8.3f}" for corner in clocks)
        text.append(f"  {kind + ' ' + clock:<24}" + row)
    text += ["", "Crossings with the clocks in phase, first stage slack, ns"]
    text += [f"  {'':<24}" + "".join(f"{corner:>8}" for corner in lock)]
    for key in flow.LOCK_KEYS:
        text.append(f"  {key:<24}" + "".join(f"{lock[corner][key]:>8.3f}" for corner in lock))
    for title, (corner, path) in (("Worst setup path", setup), ("Worst hold path", hold)):
        text += ["", title] + [f"  {line}" for line in path_lines(path, corner)]
    corner, path = lock_path
    text += ["", f"Activity monitor's capture with the clocks in phase, corner {corner}"]
    text += [f"  {line.rstrip()}" for line in path if line.strip()]
    (folder / "flow_summary.txt").write_text("\n".join(text) + "\n")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="controller through the stock OpenROAD flow")
    parser.add_argument("--out", default=str(ROOT / "build/flow"), help="run folder, outside signoff")
    args = parser.parse_args()

    ledger = Ledger()
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        folder = Path(args.out).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    try:
        flow_home = Path(os.environ.get("FLOW_HOME", ""))
        if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
            raise ToolError("FLOW_HOME does not hold OpenROAD-flow-scripts")
        absent = [tool for tool in ("make", "yosys", "openroad") if shutil.which(tool) is None]
        if absent:
            raise ToolError(f"{', '.join(absent)} not found on PATH")
        platform = flow_home / "platforms" / PLATFORM

        # A make above this bench must not hand its jobserver or flags to the flow.
        environment = {key: value for key, value in os.environ.items()
                       if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
        work = folder / "work"
        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"

        # ---- flow to detailed route
        with ledger.part("route"):
            run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
                 f"PROJECT_ROOT={ROOT}", f"NUM_CORES={CORES}", "route"], folder, "make.log", environment)
        for name in STAGE_LOGS:
            read(logs / name)
        routed = results / "5_route.odb"
        read(routed)

        # ---- detailed route violations
        violations = flow.route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))

        # ---- parasitics and area
        spef = folder / "route.spef"
        with ledger.part("extract"):
            text = openroad(FLOW / "extract.tcl", folder, "extract.log", environment,
                            {"EXTRACT_ODB": str(routed), "EXTRACT_RULES": str(platform / "rcx_patterns.rules"),
                             "EXTRACT_SPEF": str(spef)})
        read(spef)
        area = flow.area(text)

        # ---- timing, one corner at a time
        setup, hold, worst_setup, worst_hold, ports, clocks, lock, lock_paths = {}, {}, {}, {}, {}, {}, {}, {}
        for corner, liberty in CORNERS.items():
            with ledger.part("timing"):
                text = openroad(FLOW / "timing.tcl", folder, f"timing_{corner}.log", environment,
                                {"TIMING_LIBERTY": str(platform / "lib" / liberty), "TIMING_ODB": str(routed),
                                 "TIMING_SDC": str(FLOW / "constraint.sdc"), "TIMING_SPEF": str(spef)})
            problems = flow.constraint_problems(text)
            if problems:
                raise MeasurementError(f"check_setup at {corner}: " + "; ".join(problems[:4]))
            setup[corner] = flow.worst_slack(text, "setup")
            hold[corner] = flow.worst_slack(text, "hold")
            worst_setup[corner] = flow.worst_path(text, "setup")
            worst_hold[corner] = flow.worst_path(text, "hold")
            ports[corner] = flow.port_slacks(text)
            clocks[corner] = flow.clock_slacks(text)
            print(f"corner {corner}: setup {setup[corner]:.3f} ns at {worst_setup[corner].end}, "
                  f"hold {hold[corner]:.3f} ns at {worst_hold[corner].end}", flush=True)

            # crossings again, with div_out in phase with clk_ref
            with ledger.part("timing"):
                text = openroad(FLOW / "lock_timing.tcl", folder, f"lock_{corner}.log", environment,
                                {"TIMING_LIBERTY": str(platform / "lib" / liberty), "TIMING_ODB": str(routed),
                                 "LOCK_SDC": str(FLOW / "lock.sdc"), "TIMING_SPEF": str(spef),
                                 "LOCK_DUTY": repr(DIVIDED_DUTY[corner])})
            lock[corner] = flow.lock_slacks(text)
            lock_paths[corner] = flow.section(text, "lock paths")

        setup_corner, setup_slack = flow.worst_corner(setup)
        hold_corner, hold_slack = flow.worst_corner(hold)
        monitor_corner = min(lock, key=lambda name: lock[name]["monitor_hold"])
        write_summary(folder, (setup_corner, worst_setup[setup_corner]), (hold_corner, worst_hold[hold_corner]),
                      ports, clocks, area, violations,
                      "OpenRCX on the routed layout with the platform's rules, at both corners",
                      lock, (monitor_corner, lock_paths[monitor_corner]))
    except (ToolError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        print("\n".join(ledger.lines()))
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
        for (kind, clock), slack in clocks[corner].items():
            print(f"{kind}_slack_{clock}_{corner}_ns = {slack:.4f}")
        for kind in flow.KINDS:
            print(f"lock_monitor_{kind}_slack_{corner}_ns = {lock[corner]['monitor_' + kind]:.4f}")
    print(f"core_area_um2 = {area['core_area_um2']:.1f}")
    print(f"die_area_um2 = {area['die_area_um2']:.1f}")
    print(f"instance_area_um2 = {area['cell_area_um2']:.1f}")
    print(f"cells = {int(area['cells'])}")
    print(f"flip_flops = {int(area['flip_flops'])}")
    print(f"fill_cells = {int(area['fill_cells'])}")
    print("\n".join(ledger.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
