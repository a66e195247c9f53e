# ----------------------------------------------------------------------------
# spice.py  Netlist reading and ngspice runs for the benches
# ----------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import time
from pathlib import Path

from .waves import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|"
                    r"Unable to open|no such command|Too (few|many) parameters", re.M)
INCLUDE = re.compile(r"^[ \t]*\.include[ \t]+(\S+)", re.M | re.I)
SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+).*?^[ \t]*\.ends\b.*?$", re.M | re.I | re.S)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def netlist_cells(path):
    """{cell: (file, .subckt text)} of a file and of what it includes, the first definition of each.

    A relative include is looked for beside its file. One that is not there is passed over, because
    ngspice may find it through its sourcepath; a caller that needs a cell checks that it was found.
    """
    pending, seen, cells = [Path(path)], set(), {}
    while pending:
        file = pending.pop(0).resolve()
        if file in seen or not file.exists():
            continue
        seen.add(file)
        text = file.read_text(errors="replace")
        for match in SUBCKT.finditer(text):
            cells.setdefault(match.group(1).lower(), (file, match.group(0)))
        for match in INCLUDE.finditer(text):
            name = Path(match.group(1).strip("'\""))
            pending.append(name if name.is_absolute() else file.parent / name)
    return cells


def read_netlist(path):
    """{cell: .subckt text} of a file and of what it includes."""
    return {cell: block for cell, (_, block) in netlist_cells(path).items()}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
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


def simulate(folder, name, text):
    """Run one deck in folder. Its earlier outputs (NAME.*) go first, so a failed run leaves nothing to read."""
    folder = Path(folder)
    for old in folder.glob(f"{name}.*"):
        old.unlink()
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"})
    text = (folder / f"{name}.log").read_text(errors="replace")
    trouble = ERRORS.search(text)
    if done.returncode or trouble:
        found = f"exit code {done.returncode}"
        if trouble:
            start, end = text.rfind("\n", 0, trouble.start()) + 1, text.find("\n", trouble.start())
            found = text[start:end if end >= 0 else None].strip()[:160]
        raise MeasurementError(f"ngspice failed in {folder / name}.log: {found}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def cpu_seconds():
    """CPU time of this process and of the ngspice runs it has waited for."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(entry.ru_utime + entry.ru_stime for entry in usage)


def print_figures(figures, started):
    """The bench's figures as name = value, then its CPU and wall time."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_time_s = {time.monotonic() - started:.0f}")
