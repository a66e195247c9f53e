#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco_step.py  VCO frequency lag after a step of vctrl
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge import fit, tuning  # noqa: E402
from selvedge.runs import own_setup  # noqa: E402
from selvedge.waves import MeasurementError  # noqa: E402

BENCH = ROOT / "benches/vco_step.sp"
STEP_AT = 8e-9
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    """A time from a number with an optional SPICE scale letter, such as 150n."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time")
    return float(match.group(1)) * SCALES[match.group(2)]


def main():
    parser = argparse.ArgumentParser(description="VCO frequency lag after a step of vctrl, against a run with vctrl held")
    parser.add_argument("--corner", default="tt", help="tt, ss, ff or a crossing")
    parser.add_argument("--band", type=int, default=7, choices=range(16), metavar="0-15", help="band code")
    parser.add_argument("--vctrl", type=float, default=0.6, help="vctrl before the step in V")
    parser.add_argument("--vstep", type=float, default=0.05, help="step of vctrl in V, either sign")
    parser.add_argument("--tstop", type=seconds, default=150e-9, help="run length in s, or with a scale letter (150n)")
    parser.add_argument("--out", help="run folder, default build/vco-step-CORNER")
    args = parser.parse_args()

    # The fit needs cycles up to 41 ns after the step, so a shorter run is refused before it starts.
    if args.vstep == 0:
        parser.error("--vstep must not be 0")
    shortest = STEP_AT + tuning.CHECKPOINTS[-1] + tuning.CHECKPOINT_HALF_WIDTH
    if args.tstop <= shortest:
        parser.error(f"--tstop must exceed {shortest * 1e9:g} ns")

    setup = own_setup(args.corner, args.out or ROOT / f"build/vco-step-{args.corner}", sys.argv)
    folder = setup.folder / "vco_step"
    stepped, held = folder / "stepped.txt", folder / "held.txt"
    for path in (stepped, held):
        path.unlink(missing_ok=True)
    params = {"band": args.band, "vctrl": f"{args.vctrl:.6g}", "vstep": f"{args.vstep:.6g}",
              "tstep": f"{STEP_AT:.6g}", "tstop": f"{args.tstop:.6g}"}
    try:
        fit.simulate(setup, "vco_step", fit.deck(setup, BENCH, params))
        figures = tuning.measure(stepped, held, STEP_AT, args.tstop, args.vstep)
    except MeasurementError as error:
        print(f"vco_step: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
