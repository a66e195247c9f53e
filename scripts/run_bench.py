#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_bench.py  Run one ngspice bench deck at one corner
# ----------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge.runs import header, setting, spiceinit  # noqa: E402
from selvedge.spice import ERRORS  # noqa: E402


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def run(deck, corner_name="tt", out=None, params=()):
    corner = setting(corner_name)
    folder = Path(out or ROOT / "build/benches" / f"{Path(deck).stem}-{corner_name}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())

    # Parameters from the command line go after the deck's own, since the last .param wins.
    title, *body = Path(deck).read_text().rstrip().split("\n")
    if body and body[-1].strip().lower() == ".end":
        body.pop()
    extra = [f".param {param}" for param in params]
    (folder / "deck.sp").write_text("\n".join([title, header(corner), *body, *extra, ".end", ""]))
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OPENBLAS_NUM_THREADS": "1"}
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=log,
                              stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    failed = ERRORS.findall(text)
    return folder, text, done.returncode or bool(failed)


def main():
    parser = argparse.ArgumentParser(description="run one ngspice bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", help="tt, ss, ff or a crossing")
    parser.add_argument("--out", help="run folder, default build/benches/DECK-CORNER")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE after the deck's own")
    args = parser.parse_args()
    folder, text, failed = run(args.deck, args.corner, args.out, args.param)
    sys.stdout.write(text)
    if failed:
        print(f"run_bench: ngspice failed, see {folder}/run.log", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
