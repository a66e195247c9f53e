#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_noise.py  I clock phase noise by source from the noise bench
# ----------------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from selvedge import noise  # noqa: E402
from selvedge.runs import run_label  # noqa: E402

LABELS = {"vco": "VCO core", "bias": "VCO bias", "pump": "pump", "resistor": "filter resistor",
          "reference": "reference", "reference_buffer": "reference buffer", "pfd": "PFD flip-flops",
          "dividers": "tap and TSPC output inverters", "tspc_latches": "TSPC latches",
          "output_path": "CML divider and clk_0 path"}

# The reference-side edge sources share one shape in band, so they are told
# apart by their line style as well as their colour.
STYLES = {"reference_buffer": (0, (4, 1)), "pfd": "-.", "dividers": ":", "tspc_latches": (0, (5, 1, 1, 1, 1, 1))}


def read(source):
    lines = Path(source).read_text().splitlines()
    notes = dict(line[1:].strip().split(": ", 1) for line in lines if line.startswith("#") and ": " in line)
    rows = [{key: float(value) for key, value in row.items()}
            for row in csv.DictReader(line for line in lines if not line.startswith("#"))]
    if len(rows) < 10 or "total" not in rows[0]:
        raise SystemExit(f"{source}: no phase noise table with a total column")
    absent = [key for key in ("run", "corner", "commit", "i_clock_hz") if key not in notes]
    if absent:
        raise SystemExit(f"{source}: the record does not say its {', '.join(absent)}")
    try:
        notes["label"] = run_label(notes["run"], notes["corner"], notes["commit"])
    except ValueError as error:
        raise SystemExit(f"{source}: {error}") from None
    columns = {key: np.array([row[key] for row in rows]) for key in rows[0]}
    return notes, columns


def main(source, target, name=None):
    notes, columns = read(source)
    frequency = columns.pop("frequency_hz")
    total = columns.pop("total")
    free = columns.pop("vco_free_running")
    jitter = noise.jitter_rms_s(frequency, total, float(notes["i_clock_hz"]))

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for key, density in columns.items():
        if np.any(density > 0):
            axes.semilogx(frequency, 10 * np.log10(np.maximum(density, 1e-30) / 2), linewidth=1.0,
                          linestyle=STYLES.get(key, "-"), label=LABELS.get(key, key))
    axes.semilogx(frequency, 10 * np.log10(free / 2), "--", color="black", linewidth=0.8, label="VCO free-running")
    axes.semilogx(frequency, 10 * np.log10(total / 2), color="black", linewidth=1.8, label="total")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(max(-190, 10 * np.log10(total.min() / 2) - 40), 10 * np.log10(max(total.max(), free.max()) / 2) + 5)
    axes.set_xlabel("offset (Hz)", fontsize=8)
    axes.set_ylabel("L at the I clock (dBc/Hz)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="both", linewidth=0.3, alpha=0.5)
    axes.legend(fontsize=6, loc="lower left", ncol=2)
    title = f"I clock phase noise by source, {notes['corner']}: {jitter * 1e12:.3f} ps rms, 10 kHz to 75 MHz"
    axes.set_title(title + (f"\n{name}" if name else ""), fontsize=8)
    figure.text(0.01, 0.01, f"{notes['label']}; drawn by scripts/plot_noise.py from {Path(source).name}", fontsize=6,
                color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, metadata={"Software": "scripts/plot_noise.py"})


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_noise.py PHASE_NOISE_CSV PNG [DESCRIPTION]")
    main(*sys.argv[1:])
