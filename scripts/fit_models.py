#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit_models.py  Fitted model parameters of one corner
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge import fit, rnm  # noqa: E402
from selvedge.runs import own_setup, signoff_setup  # noqa: E402
from selvedge.spice import Ledger  # noqa: E402
from selvedge.waves import MeasurementError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="fitted model parameters of one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True, help="parameter file, such as models/fitted/tt.toml")
    parser.add_argument("--work", help="run folder, default build/fits/CORNER")
    parser.add_argument("--blocks-from", help="parameter file whose blocks other than the VCO and the filter are taken")
    args = parser.parse_args()

    ledger = Ledger()
    if "SIGNOFF_DIR" in os.environ:
        setup = signoff_setup()
    else:
        setup = own_setup(args.corner, args.work or ROOT / "build/fits" / args.corner, sys.argv)
    # The PFD and divider chain decks find no operating point at ss_cold_high (note
    # op-crossing-ss-cold), so that crossing runs its VCO and filter alone and says so in its header.
    borrowed, notes = None, []
    if args.blocks_from:
        source = Path(args.blocks_from)
        borrowed = rnm.load(source)
        notes = [f"Only the VCO and the filter were run here. The other blocks are those of {source.name}."]
    parameters, _ = fit.characterise(setup, ledger, blocks_from=borrowed)
    fit.write_parameters(parameters, args.out, notes=notes)
    print("\n".join(ledger.lines()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"fit_models: {error}", file=sys.stderr)
        sys.exit(1)
