#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit_models.py  Fitted model parameters of one corner
# ----------------------------------------------------------------------------
"""Usage: fit_models.py --corner tt --out models/fitted/tt.toml [--work FOLDER]"""

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge import fit  # noqa: E402
from selvedge.waves import MeasurementError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", help="run folder, default build/fits/CORNER")
    args = parser.parse_args()

    started = time.monotonic()
    if "SIGNOFF_DIR" in os.environ:
        setup = fit.signoff_setup()
    else:
        setup = fit.own_setup(args.corner, args.work or ROOT / "build/fits" / args.corner)
    parameters, _ = fit.characterise(setup)
    fit.write_parameters(parameters, args.out)
    for part, seconds in setup.cpu.items():
        print(f"cpu_{part}_s = {seconds:.0f}")
    print(f"wall_time_s = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"fit_models: {error}", file=sys.stderr)
        sys.exit(1)
