#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep_vco.py  VCO tuning curves over every band and vctrl
# ----------------------------------------------------------------------------
"""Usage: sweep_vco.py [--corner tt] [--jobs 2] [--out build/vco-sweep-tt]"""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VCTRL = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
BANDS = range(16)


def point(corner, band, vctrl, out):
    folder, text, failed = run_bench.run(ROOT / "benches/vco.sp", corner, out / f"b{band:02d}_v{vctrl:.2f}",
                                         [f"band={band}", f"vctrl={vctrl:.2f}"])
    found = re.search(r"^freq_ghz = (\S+)", text, re.M)
    if failed or not found:
        raise SystemExit(f"band {band} at {vctrl:.2f} V gave no frequency, see {folder}/run.log")
    return {"band": band, "vctrl": vctrl, "freq_ghz": float(found[1])}


def summary(rows):
    bands = {}
    for row in rows:
        bands.setdefault(row["band"], {})[row["vctrl"]] = row["freq_ghz"] * 1e3
    lines = ["band  fmin_mhz  fmax_mhz  f0.6_mhz  kvco0.6_mhz_per_v"]
    for band, curve in sorted(bands.items()):
        kvco = (curve[0.7] - curve[0.5]) / 0.2
        lines.append(f"{band:4d}  {min(curve.values()):8.1f}  {max(curve.values()):8.1f}  {curve[0.6]:8.1f}  {kvco:8.1f}")
    ranges = [(min(curve.values()), max(curve.values())) for _, curve in sorted(bands.items())]
    centres = [curve[0.6] for _, curve in sorted(bands.items())]
    overlap = min((min(high, other_high) - max(low, other_low)) / min(high - low, other_high - other_low)
                  for (low, high), (other_low, other_high) in zip(ranges, ranges[1:]))
    spacing = max(abs(first - second) for first, second in zip(centres, centres[1:]))
    lines.append(f"coverage_ghz = {min(r[0] for r in ranges) / 1e3:.4f} to {max(r[1] for r in ranges) / 1e3:.4f}")
    lines.append(f"largest_spacing_mhz = {spacing:.1f}")
    lines.append(f"least_overlap_pct = {overlap * 100:.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out")
    args = parser.parse_args()
    out = Path(args.out or ROOT / f"build/vco-sweep-{args.corner}")
    out.mkdir(parents=True, exist_ok=True)

    points = [(band, vctrl) for band in BANDS for vctrl in VCTRL]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda job: point(args.corner, *job, out), points))
    with open(out / "tuning.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["band", "vctrl", "freq_ghz"])
        writer.writeheader()
        writer.writerows(rows)
    print(summary(rows))


if __name__ == "__main__":
    main()
