#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_bench.py  Run one ngspice bench deck at one corner
# ----------------------------------------------------------------------------
"""Usage: run_bench.py DECK [--corner tt|ss|ff|CROSSING] [--out FOLDER] [--param NAME=VALUE ...]"""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from selvedge.spice import ERRORS  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
def corners():
    table = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())
    return {entry["name"]: entry for entry in table["corner"]}


# Crossings of the specification's ranges, run outside sign-off. Each takes the
# supply and passives that make its own end of the VCO range worst: the top
# falls with low supply and wcs passives, the bottom rises with high supply and
# bcs passives.
CROSSINGS = {
    "ss_cold_high": {"process": "ss", "vdd": 1.26, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ff_hot_low":   {"process": "ff", "vdd": 1.14, "temp": 105, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "tt_wcs_low":   {"process": "tt", "vdd": 1.14, "temp": 27,  "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "tt_bcs_high":  {"process": "tt", "vdd": 1.26, "temp": 27,  "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}


def setting(name):
    table = corners() | {key: {"name": key, **value} for key, value in CROSSINGS.items()}
    if name not in table:
        raise SystemExit(f"run_bench: unknown corner {name}, expected one of {', '.join(table)}")
    return table[name]


def header(corner, seed=1):
    process = corner["process"]
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"),
                ("RES", f"res_{corner.get('res', 'typ')}"), ("CAP", f"cap_{corner.get('cap', 'typ')}"),
                ("HBT", f"hbt_{corner.get('hbt', 'typ')}"),
                ("DIO", f"dio_{process if process in ('ss', 'ff') else 'tt'}")]
    lines = [f".lib {MODELS}/corner{name}.lib {section}" for name, section in sections]
    lines += [f".option seed={seed}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
              f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi),
             f"setcs sourcepath = ( $sourcepath {ROOT / 'circuits'} {ROOT / 'benches'} {MODELS} )"]
    return "\n".join(lines) + "\n"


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
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    parser.add_argument("--param", action="append", default=[])
    args = parser.parse_args()
    folder, text, failed = run(args.deck, args.corner, args.out, args.param)
    sys.stdout.write(text)
    if failed:
        print(f"run_bench: ngspice failed, see {folder}/run.log", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
