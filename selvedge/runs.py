# ----------------------------------------------------------------------------
# runs.py  Corners, deck headers and run folders of the benches
# ----------------------------------------------------------------------------
import dataclasses
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .spice import merge_fingers
from .waves import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAF_CELLS = ["ref_buffer", "pfd", "window_detector", "bias_gen", "charge_pump", "loop_filter", "vco_bias", "vco",
              "cml_div2", "phase_gen", "tspc_div2"]

# phase_gen.sp includes these by name
PARTS = ["circuits/cml_div2.sp", "circuits/phase_path.sp", "circuits/phase_tap.sp"]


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
    "ss_hot_high":  {"process": "ss", "vdd": 1.26, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ff_hot_low":   {"process": "ff", "vdd": 1.14, "temp": 105, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "tt_wcs_low":   {"process": "tt", "vdd": 1.14, "temp": 27,  "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "tt_bcs_high":  {"process": "tt", "vdd": 1.26, "temp": 27,  "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}


def setting(name):
    """A corner of the specification or a crossing, by name."""
    table = corners() | {key: {"name": key, **value} for key, value in CROSSINGS.items()}
    if name not in table:
        raise ValueError(f"unknown corner {name}, expected one of {', '.join(table)}")
    return table[name]


def header(corner, seed=1):
    """Model sections, seed, temperature, supply and standard cells of one corner."""
    process = corner["process"]
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"),
                ("RES", f"res_{corner.get('res', 'typ')}"), ("CAP", f"cap_{corner.get('cap', 'typ')}"),
                ("HBT", f"hbt_{corner.get('hbt', 'typ')}"),
                ("DIO", f"dio_{process if process in ('ss', 'ff') else 'tt'}")]
    lines = [f".lib {MODELS}/corner{name}.lib {section}" for name, section in sections]
    lines += [f".option seed={seed}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
              f".include {STDCELLS}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    """ngspice start-up file: one thread, the kit's compiled models, and the project's folders to include from."""
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi),
             f"setcs sourcepath = ( $sourcepath {ROOT / 'circuits'} {ROOT / 'benches'} {MODELS} {ROOT} )"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Setup:
    """Where and how a bench's decks run: the corner's header, the cells, a run folder and what made the run.

    stdcells is set where the header does not hold the kit's standard cells, so that decks include them.
    """

    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float
    environment: dict
    run: str = ""
    stdcells: bool = False


def relative(path):
    """A path under the project as it reads from the project's root."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


MISMATCH = re.compile(r"^[ \t]*(\.lib\b.*(_mismatch|_mm|_stat)\b|\.param\b.*\bmc_\w*_switch\s*=\s*1)", re.M | re.I)
PLAIN_MOS = re.compile(r"^[ \t]*\.lib[ \t]+\S*cornerMOSlv\.lib[ \t]+mos_(tt|ss|ff|sf|fs)[ \t]*$", re.M | re.I)


def draws_mismatch(header):
    """Whether a deck header loads the kit's mismatch or statistical sections.

    A header that loads neither those nor a plain low-voltage MOS corner cannot be judged, and raises.
    """
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise MeasurementError(f"the header {header} cannot be read: {error}") from error
    if MISMATCH.search(text):
        return True
    if PLAIN_MOS.search(text):
        return False
    raise MeasurementError(f"the header {header} loads no low-voltage MOS corner, so its mismatch is unknown")


def merged_netlist(netlist, folder):
    """The netlist with identical parallel fingers merged, written into the run folder; its path."""
    text, before, after = merge_fingers(Path(netlist).read_text(), str(netlist))
    target = Path(folder) / "cells_merged.spice"
    target.write_text(f"* {Path(netlist).name} with identical parallel fingers merged (selvedge.spice.merge_fingers)\n"
                      + text)
    print(f"runs: {before} kit MOS instances of {Path(netlist).name} run as {after}, identical parallel fingers "
          f"merged, because the run draws no mismatch", file=sys.stderr)
    return target


def signoff_setup():
    """The set-up that signoff hands a command bench.

    Without mismatch the cells run with their identical parallel fingers merged, because every
    finger of an extracted cell is a PSP instance of its own. A mismatch run keeps one instance a
    finger, since the kit draws each instance's mismatch.
    """
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    if not draws_mismatch(header):
        netlist = merged_netlist(netlist, folder)
    return Setup(folder=folder, header=header, netlist=netlist, corner=os.environ["SIGNOFF_CORNER"],
                 vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                 environment=dict(os.environ), run=f"signoff, {relative(folder)}", stdcells=True)


def snapshot(folder, names):
    """Copy project files into the run folder at the same relative paths.

    Other work can change a circuit while a run lasts, and ngspice reads its includes again for each
    deck. A run therefore reads its own copies, which ngspice finds before the project's own because
    it resolves an include from the run folder first.
    """
    for name in names:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_bytes((ROOT / name).read_bytes())
    return [folder / name for name in names]


def own_setup(corner_name, folder, argv=(), cells=LEAF_CELLS, behavioural=()):
    """Header, cells and start-up file for a run outside signoff, in folder.

    The cells are copies of circuits/, or of models/behavioural/ for those named in behavioural. The
    phase generator's parts come with it, so cml_div2 is then not included again. ngspice finds its start-up file through SPICE_USERINIT_DIR, which is set in this process's
    environment too, because some runners take the process's own.
    """
    corner = setting(corner_name)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "header.spice").write_text(header(corner))
    if "phase_gen" in cells:
        snapshot(folder, PARTS)
        cells = [cell for cell in cells if f"circuits/{cell}.sp" not in PARTS]
    names = [f"models/behavioural/{cell}.sp" if cell in behavioural else f"circuits/{cell}.sp" for cell in cells]
    extra = ["models/behavioural/digital.sp"] if behavioural else []
    (folder / "cells.spice").write_text("".join(f".include {copy}\n" for copy in snapshot(folder, extra + names)))
    added = {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OPENBLAS_NUM_THREADS": "1"}
    os.environ.update(added)
    words = [relative(word) if Path(word).is_absolute() else word for word in argv]
    return Setup(folder=folder, header=folder / "header.spice", netlist=folder / "cells.spice", corner=corner_name,
                 vdd=float(corner["vdd"]), temp=float(corner["temp"]), environment=os.environ | added,
                 run="outside signoff: " + " ".join(words))


# ----------------------------------------------------------------------------
# Provenance
# ----------------------------------------------------------------------------
def commit():
    """git describe of the checkout, marked when any tracked file differs from it."""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty=+changes", "--abbrev=12"], cwd=ROOT,
                              capture_output=True, text=True)
    except OSError:
        return "unknown (no git)"
    return done.stdout.strip() if done.returncode == 0 else "unknown (not a git checkout)"


def changed(names):
    """Those of names that differ from the commit, or are not in it."""
    try:
        done = subprocess.run(["git", "status", "--porcelain", "--", *names], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return ["unknown (no git)"]
    if done.returncode:
        return ["unknown (not a git checkout)"]
    return sorted(line[3:] for line in done.stdout.splitlines())


def run_label(run, corner, commit_name):
    """A record's run named by its configuration, bench, corner and commit, for a plot's footer.

    A record that names its run by an absolute path is refused, because a committed plot must not
    carry a path of the machine that made it.
    """
    if any(word.startswith("/") for word in run.replace(",", " ").split()):
        raise ValueError(f"the record names its run by an absolute path: {run}")
    parts = run.removeprefix("signoff, ").split("/")
    if run.startswith("signoff, ") and len(parts) == 6 and parts[:2] == ["build", "signoff"] and parts[3] == "spec":
        name, command = parts[2].split(".")[0], "signoff sim" if ".sim." in parts[2] else "signoff run"
        return f"{command} signoff/{name}.toml, bench {parts[4]}, corner {parts[5]}, commit {commit_name}"
    return f"{run}, corner {corner}, commit {commit_name}"
