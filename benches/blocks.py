#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# blocks.py  Every leaf block on transistors, the fits and the models
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge import fit, loop_model, rnm  # noqa: E402
from selvedge.runs import own_setup, signoff_setup  # noqa: E402
from selvedge.spice import Ledger, print_figures  # noqa: E402
from selvedge.waves import MeasurementError  # noqa: E402

CHANNELS_HZ = [147.5e6 + 0.05e6 * step for step in range(126)]
LOCK_CHANNELS_HZ = [147.5e6, 150.625e6, 153.75e6]
COUNT_PHASES = [0.0, 0.37, 0.71]
PUMP_COMPLIANCE = 0.05


# ----------------------------------------------------------------------------
# Figures from the block simulations
# ----------------------------------------------------------------------------
def vco_figures(measured, vdd):
    points = measured["vco_points"]
    low, high = fit.WINDOW_MARGIN_V, round(vdd - fit.WINDOW_MARGIN_V, 4)
    low_edge = [points[band, low]["frequency_hz"] for band in range(fit.BANDS)]
    high_edge = [points[band, high]["frequency_hz"] for band in range(fit.BANDS)]
    stress = [point[key] for point in [*points.values(), measured["vco_rail"]] for key in ("stress_varactor_v",)]
    core = [point["stress_core_v"] for point in [*points.values(), measured["vco_rail"]]]
    return {"vco_fmin_ghz": low_edge[-1] / 1e9, "vco_fmax_ghz": high_edge[0] / 1e9,
            "band_overlap_pct": fit.band_overlap_pct(low_edge, high_edge),
            "band_step_max_mhz": max(np.diff(low_edge[::-1])) / 1e6,
            "stress_varactor_max_v": max(stress), "stress_core_max_v": max(core),
            "vco_fit_residual_max_mhz": max(measured["vco_residual_hz"]) / 1e6}


def divider_headroom_pct(highest_hz, cml_fmax_hz, tspc_fmax_hz):
    """Least margin of a stage's ceiling over the highest it receives; TSPC stage k receives highest / 2^k."""
    margins = [cml_fmax_hz / highest_hz - 1]
    margins += [ceiling / (highest_hz / 2 ** stage) - 1 for stage, ceiling in enumerate(tspc_fmax_hz, start=1)]
    return 100 * min(margins)


def pump_figures(parameters, vdd):
    levels = np.array(parameters["pump_v_v"])
    up, dn = np.array(parameters["pump_up_a"]), np.array(parameters["pump_dn_a"])
    window = (levels >= fit.WINDOW_MARGIN_V - 1e-9) & (levels <= vdd - fit.WINDOW_MARGIN_V + 1e-9)
    mismatch = 200 * (up - dn) / (up + dn)
    middle = np.interp(vdd / 2, levels, up), np.interp(vdd / 2, levels, dn)

    # Compliance: the range round mid-rail where both sides stay within 5 % of their mid-rail current.
    inside = (np.abs(up / middle[0] - 1) <= PUMP_COMPLIANCE) & (np.abs(dn / middle[1] - 1) <= PUMP_COMPLIANCE)
    centre = int(np.argmin(np.abs(levels - vdd / 2)))
    first = last = centre
    while first > 0 and inside[first - 1]:
        first -= 1
    while last < len(levels) - 1 and inside[last + 1]:
        last += 1
    return {"pump_up_min_ua": up[window].min() * 1e6, "pump_up_max_ua": up[window].max() * 1e6,
            "pump_dn_min_ua": dn[window].min() * 1e6, "pump_dn_max_ua": dn[window].max() * 1e6,
            "pump_mismatch_max_pct": np.abs(mismatch[window]).max(),
            "pump_compliance_low_v": levels[first], "pump_compliance_high_v": levels[last]}


# ----------------------------------------------------------------------------
# Loop model over the channels
# ----------------------------------------------------------------------------
def capacitance_at(parameters, level):
    return float(np.interp(level, parameters["vctrl_cap_v_v"], parameters["vctrl_cap_f"]))


def loop_at(parameters, band, level, fref_hz, current):
    fits = [[parameters[key][band] for key in ("vco_c0_hz", "vco_c1_hz_per_v", "vco_c2_hz_per_v2", "vco_c3_hz_per_v3")]]
    return loop_model.Loop(r_ohm=parameters["filter_r_ohm"], c1_f=parameters["filter_c1_f"],
                           c2_f=capacitance_at(parameters, level), icp_a=current,
                           kvco_hz_per_v=float(fit.cubic_slope(fits[0], level, parameters["vco_v0_v"])),
                           fref_hz=fref_hz, divide_ratio=parameters["divide_ratio"],
                           extra_delay_s=parameters["divider_delay_s"])


def loop_figures(parameters, settled):
    """Bandwidth and margin at every channel's settled point, with the up and the dn current there."""
    bandwidths, margins, gains = [], [], []
    outside = [(fref, band) for fref, band, level in settled if not math.isfinite(level)]
    if outside:
        # search_window fails on these; the loop has no settled point to judge there.
        print(f"blocks: {len(outside)} channel choices settle outside the fitted span and are left out of the loop figures",
              file=sys.stderr)
    for fref, band, level in [point for point in settled if math.isfinite(point[2])]:
        gains.append(float(fit.cubic_slope([parameters[key][band] for key in ("vco_c0_hz", "vco_c1_hz_per_v",
                                            "vco_c2_hz_per_v2", "vco_c3_hz_per_v3")], level, parameters["vco_v0_v"])))
        for table in ("pump_up_a", "pump_dn_a"):
            current = float(np.interp(level, parameters["pump_v_v"], parameters[table]))
            loop = loop_at(parameters, band, level, fref, current)
            bandwidths.append(loop_model.bandwidth_hz(loop))
            margins.append(loop_model.phase_margin_deg(loop))
    return {"bandwidth_min_mhz": min(bandwidths) / 1e6, "bandwidth_max_mhz": max(bandwidths) / 1e6,
            "phase_margin_min_deg": min(margins), "kvco_min_mhz_per_v": min(gains) / 1e6,
            "kvco_max_mhz_per_v": max(gains) / 1e6}


def search_margin_v(results, vdd):
    """Least distance of a settled vctrl from the control window; a choice whose curve misses 32 fref in the span
    lies beyond the span, so its margin is at most that of the span's end."""
    margins = []
    low, high = fit.WINDOW_MARGIN_V, vdd - fit.WINDOW_MARGIN_V
    for result in results:
        if result["cal_fail"]:
            raise MeasurementError(f"the search set cal_fail at {result['fref_hz'] / 1e6:.2f} MHz, phase {result['phase']}")
        level = result["settled_vctrl_v"]
        margins.append(min(level - low, high - level) if math.isfinite(level) else -math.inf)
    return min(margins)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="every leaf block on transistors, the fits and the models")
    parser.add_argument("--corner", default="tt", help="corner, for a run outside signoff")
    parser.add_argument("--out", help="run folder, outside signoff (default build/blocks-CORNER)")
    args = parser.parse_args()

    ledger = Ledger()
    if "SIGNOFF_DIR" in os.environ:
        setup = signoff_setup()
    else:
        setup = own_setup(args.corner, args.out or ROOT / f"build/blocks-{args.corner}", sys.argv)
    vdd = setup.vdd
    figures = {}

    # ---- block simulations and the fit ----
    raw, measured = fit.characterise(setup, ledger, stress=True)
    path = fit.write_parameters(raw, setup.folder / "fitted.toml", "benches/blocks.py")
    parameters = rnm.load(path) | {key: value for key, value in raw.items() if key in fit.EXTRA_KEYS}

    figures |= vco_figures(measured, vdd)
    figures["divider_headroom_pct"] = divider_headroom_pct(measured["highest_vco_hz"], parameters["cml_fmax_hz"],
                                                           parameters["tspc_fmax_hz"])
    figures |= {"cml_fmax_ghz": parameters["cml_fmax_hz"] / 1e9, "tspc1_fmax_ghz": parameters["tspc_fmax_hz"][0] / 1e9,
                "vco_rail_ghz": measured["highest_vco_hz"] / 1e9, "divider_delay_ps": parameters["divider_delay_s"] * 1e12}
    figures |= pump_figures(parameters, vdd)
    figures |= {"vctrl_cap_low_pf": parameters["vctrl_cap_f"][0] * 1e12,
                "vctrl_cap_operating_pf": parameters["filter_c2_f"] * 1e12,
                "vctrl_cap_high_pf": parameters["vctrl_cap_f"][-1] * 1e12,
                "filter_r_kohm": parameters["filter_r_ohm"] / 1e3, "filter_c1_pf": parameters["filter_c1_f"] * 1e12,
                "pfd_reset_ps": parameters["pfd_reset_s"] * 1e12,
                "window_threshold_ns": parameters["window_threshold_s"] * 1e9,
                "ref_buffer_delay_ps": parameters["ref_buffer_delay_s"] * 1e12,
                "pump_recovery_depth": parameters["pump_recovery_depth"],
                "pump_return_charge_up_pc": abs(raw["pump_return_charge_up_c"]) * 1e12,
                "pump_return_charge_dn_pc": abs(raw["pump_return_charge_dn_c"]) * 1e12}

    # ---- reference spur, search and lock time, two at a time ----
    # Each reads only the fitted file and the block parameters, so the spur's
    # transistor runs go beside the search's and the lock time's model runs.
    band, level = parameters["operating_band"], parameters["operating_vctrl_v"]
    current = 0.5 * (np.interp(level, parameters["pump_v_v"], parameters["pump_up_a"])
                     + np.interp(level, parameters["pump_v_v"], parameters["pump_dn_a"]))

    def spur():
        return fit.measure_ripple(setup, level, parameters["filter_c2_f"], parameters["filter_c1_f"], current)

    def search():
        return rnm.search(path, CHANNELS_HZ, COUNT_PHASES, setup.folder / "search")

    def lock_time():
        found = []
        for fref in LOCK_CHANNELS_HZ:
            locked = rnm.lock_time(path, fref, setup.folder / f"lock_{fref / 1e6:.3f}")
            if locked["cal_fail"]:
                print(f"blocks: the controller set cal_fail at {fref / 1e6:.3f} MHz and never locked", file=sys.stderr)
            found.append(locked["lock_time_s"] if not locked["cal_fail"] else math.inf)
        return found

    done = fit.together(ledger, {"spur": spur, "search": search, "lock_time": lock_time})
    ripple, results, times = done["spur"], done["search"], done["lock_time"]

    gain = float(fit.cubic_slope([parameters[key][band] for key in ("vco_c0_hz", "vco_c1_hz_per_v", "vco_c2_hz_per_v2",
                                                                  "vco_c3_hz_per_v3")], level))
    figures |= {"ref_spur_dbc": fit.spur_dbc(gain, ripple["ripple_v"], fit.OPERATING_FREF_HZ),
                "vctrl_ripple_uv": ripple["ripple_v"] * 1e6, "lock_skew_ps": ripple["lock_skew_s"] * 1e12}

    # ---- the search over every channel and count phase, then the loop model there ----
    figures["search_vctrl_margin_v"] = search_margin_v(results, vdd)
    if not math.isfinite(figures["search_vctrl_margin_v"]):
        print("blocks: a chosen band does not meet 32 fref inside the fitted span; the margin printed is that span's end",
              file=sys.stderr)
        figures["search_vctrl_margin_v"] = min(parameters["vco_vmin_v"] - fit.WINDOW_MARGIN_V,
                                               vdd - fit.WINDOW_MARGIN_V - parameters["vco_vmax_v"])
    settled = sorted({(result["fref_hz"], result["band"], result["settled_vctrl_v"]) for result in results})
    figures |= loop_figures(parameters, settled)
    figures["lock_time_us"] = max(times) * 1e6

    print_figures(figures, ledger)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, ValueError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
