#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py  Lock transient plot from the lock bench's cycles
# ----------------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from selvedge.runs import run_label  # noqa: E402

NEEDED = ("run", "corner", "commit")


def read_cycles(source):
    """The record's own facts ("# key: value" lines) and its rows. A record that cannot name its run fails."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    facts = {}
    for line in lines:
        if line.startswith("#") and ":" in line:
            key, value = line[1:].split(":", 1)
            facts.setdefault(key.strip(), value.strip())
    absent = [key for key in NEEDED if key not in facts]
    if absent:
        raise SystemExit(f"{source}: the record does not say its {', '.join(absent)}")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if len(rows) < 2:
        raise SystemExit(f"{source}: no cycles")
    try:
        facts["label"] = run_label(facts["run"], facts["corner"], facts["commit"])
    except ValueError as error:
        raise SystemExit(f"{source}: {error}") from None
    return facts, rows


def main(source, target):
    facts, rows = read_cycles(source)
    cycle = [int(row["cycle"]) for row in rows]
    error = [float(row["phase_error_ps"]) / 1e3 for row in rows]
    vctrl = [float(row["vctrl_mid_cycle_v"]) for row in rows]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True, dpi=100)
    top.plot(cycle, error, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.axhspan(-0.1, 0.1, color="green", alpha=0.15)
    top.set_ylabel("div - ref (ns)")
    bottom.plot(cycle, vctrl, "o-", markersize=3, color="tab:orange")
    bottom.set_ylabel("vctrl mid-cycle (V)")
    bottom.set_xlabel("reference cycle")
    title = f"Lock transient, whole PLL on transistors, {facts['corner']}\n{facts.get('source', 'schematic')}"
    if "operating point" in facts:
        title += f"\npreset {facts['operating point']}"
    top.set_title(title, fontsize=9)
    figure.text(0.01, 0.035, facts["label"], fontsize=6, color="grey")
    figure.text(0.01, 0.01, "drawn by scripts/plot_lock.py from the run's cycles.csv", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(target, metadata={"Software": "scripts/plot_lock.py"})


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py CYCLES_CSV PNG")
    main(sys.argv[1], sys.argv[2])
