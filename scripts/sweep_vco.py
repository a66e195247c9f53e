#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep_vco.py  VCO tuning curves over every band and vctrl
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import run_bench  # noqa: E402
from selvedge import runs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ["freq_ghz", "swing", "vcm", "tail_ma", "power_mw", "startup_ns",
           "stress_varactor_v", "stress_core_v", "stress_switch_v"]
WINDOW_EDGE = 0.3
SETTLED_GHZ = 4.8
CHANNELS_MHZ = [4720 + 10 * index for index in range(21)]
COUNT_MHZ = 9.4


def grid(vdd, step):
    """Control voltages from 0.3 V to vdd - 0.3 V in steps, with mid-rail and the top edge."""
    top = round(vdd - WINDOW_EDGE, 3)
    points = {round(WINDOW_EDGE + index * step, 3) for index in range(int((top - WINDOW_EDGE) / step + 1e-6) + 1)}
    return sorted(points | {round(vdd / 2, 3), top})


def point(corner, band, vctrl, out):
    folder, text, failed = run_bench.run(ROOT / "benches/vco.sp", corner, out / f"b{band:02d}_v{vctrl:.3f}",
                                         [f"band={band}", f"vctrl={vctrl}"])
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    missing = [name for name in FIGURES if name not in found]
    if failed or missing:
        raise SystemExit(f"band {band} at {vctrl:.3f} V: ngspice failed or {', '.join(missing)} missing, "
                         f"see {folder}/run.log")
    return {"corner": corner, "band": band, "vctrl": vctrl, **{name: float(found[name]) for name in FIGURES}}


# ----------------------------------------------------------------------------
# Figures of a sweep
# ----------------------------------------------------------------------------
def at(curve, vctrl):
    """Frequency at vctrl, interpolated linearly between grid points."""
    points = sorted(curve)
    for low, high in zip(points, points[1:]):
        if low <= vctrl <= high:
            return curve[low] + (curve[high] - curve[low]) * (vctrl - low) / (high - low)
    raise ValueError(f"{vctrl} V is outside the swept span {points[0]} to {points[-1]} V")


def crossing(curve, target_mhz):
    """vctrl and slope of the grid segment on which the curve crosses the target, or None."""
    points = sorted(curve)
    for low, high in zip(points, points[1:]):
        if (curve[low] - target_mhz) * (curve[high] - target_mhz) <= 0 and curve[high] != curve[low]:
            slope = (curve[high] - curve[low]) / (high - low)
            return low + (target_mhz - curve[low]) / slope, slope
    return None


def summary(rows, vdd):
    """Per-band table and the figures the band search and the range rows depend on."""
    bands = {}
    for row in rows:
        bands.setdefault(row["band"], {})[row["vctrl"]] = row["freq_ghz"] * 1e3
    if sorted(bands) != list(range(min(bands), max(bands) + 1)):
        raise ValueError("bands are not contiguous")
    bottom, top, middle = WINDOW_EDGE, round(vdd - WINDOW_EDGE, 3), vdd / 2

    lines = ["band  f_low_mhz  f_high_mhz  tuning_mhz  f_mid_mhz  kvco_0.6  kvco_4.8"]
    table = []
    for band, curve in sorted(bands.items()):
        low, high, mid = at(curve, bottom), at(curve, top), at(curve, middle)
        kvco_06 = (at(curve, 0.65) - at(curve, 0.55)) / 0.1
        settled = crossing(curve, SETTLED_GHZ * 1e3)
        table.append((band, low, high, mid))
        settled_text = f"{settled[1]:8.1f}" if settled else f"{'-':>8}"
        lines.append(f"{band:4d}  {low:9.1f}  {high:10.1f}  {high - low:10.1f}  {mid:9.1f}  {kvco_06:8.1f}  {settled_text}")

    # The search picks the band whose mid-rail frequency is nearest the target,
    # and the loop settles where that band's curve meets it.
    chosen = []
    for target in CHANNELS_MHZ:
        band = min(table, key=lambda entry: abs(entry[3] - target))[0]
        found = crossing(bands[band], target)
        chosen.append((target, band, *(found or (math.nan, math.nan))))
    lines.append("channel_mhz  band  vctrl_v  kvco_mhz_per_v")
    lines += [f"{target:11d}  {band:4d}  {vctrl:7.3f}  {kvco:14.1f}" for target, band, vctrl, kvco in chosen]

    pairs = list(zip(table, table[1:]))
    overlap = min((min(high, next_high) - max(low, next_low)) / min(high - low, next_high - next_low)
                  for (_, low, high, _), (_, next_low, next_high, _) in pairs) if pairs else math.nan
    spacing = max((first[3] - second[3] for first, second in pairs), default=math.nan)
    near = [first[3] - second[3] for first, second in pairs
            if second[3] <= CHANNELS_MHZ[-1] and first[3] >= CHANNELS_MHZ[0]]
    settled = [kvco for *_, kvco in chosen]
    figures = {
        "f_low_ghz": min(entry[1] for entry in table) / 1e3,
        "f_high_ghz": max(entry[2] for entry in table) / 1e3,
        "least_tuning_mhz": min(entry[2] - entry[1] for entry in table),
        "largest_spacing_mhz": spacing,
        "largest_spacing_channels_mhz": max(near, default=math.nan),
        "least_overlap_pct": overlap * 100,
        "least_reach_mhz": min(min(mid - low, high - mid) for _, low, high, mid in table),
        "mid_rail_low_ghz": min(entry[3] for entry in table) / 1e3,
        "mid_rail_high_ghz": max(entry[3] for entry in table) / 1e3,
        "search_miss_mhz": max(near, default=math.nan) / 2 + COUNT_MHZ,
        "kvco_settled_min": min(settled),
        "kvco_settled_max": max(settled),
        "settled_vctrl_min": min(entry[2] for entry in chosen),
        "settled_vctrl_max": max(entry[2] for entry in chosen),
        "stress_varactor_v": max(row["stress_varactor_v"] for row in rows),
        "stress_core_v": max(row["stress_core_v"] for row in rows),
        "stress_switch_v": max(row["stress_switch_v"] for row in rows),
        "tail_ma_min": min(row["tail_ma"] for row in rows),
        "tail_ma_max": max(row["tail_ma"] for row in rows),
        "power_mw_max": max(row["power_mw"] for row in rows),
        "swing_min": min(row["swing"] for row in rows),
        "startup_ns_max": max(row["startup_ns"] for row in rows),
    }
    lines += [f"{name} = {value:.4g}" for name, value in figures.items()]
    return "\n".join(lines), figures


def parse_bands(text):
    first, _, last = text.partition("-")
    return range(int(first), int(last or first) + 1)


def main():
    parser = argparse.ArgumentParser(description="VCO tuning sweep: every band every step of vctrl at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--step", type=float, default=0.05)
    parser.add_argument("--bands", default="0-15")
    parser.add_argument("--out")
    parser.add_argument("--summary", help="print the figures of an earlier sweep's tuning.csv and stop")
    args = parser.parse_args()
    if args.summary:
        with open(args.summary) as handle:
            rows = [{key: value if key == "corner" else float(value) for key, value in row.items()}
                    for row in csv.DictReader(handle)]
        for row in rows:
            row["band"] = int(row["band"])
        corner = rows[0]["corner"]
        print(f"corner = {corner}\n{summary(rows, float(runs.setting(corner)['vdd']))[0]}")
        return
    out = Path(args.out or ROOT / f"build/vco-sweep-{args.corner}")
    out.mkdir(parents=True, exist_ok=True)
    vdd = float(runs.setting(args.corner)["vdd"])

    points = [(band, vctrl) for band in parse_bands(args.bands) for vctrl in grid(vdd, args.step)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda job: point(args.corner, *job, out), points))
    with open(out / "tuning.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["corner", "band", "vctrl", *FIGURES])
        writer.writeheader()
        writer.writerows(rows)
    text, _ = summary(rows, vdd)
    (out / "summary.txt").write_text(f"corner = {args.corner}\n{text}\n")
    print(f"corner = {args.corner}\n{text}")


if __name__ == "__main__":
    main()
