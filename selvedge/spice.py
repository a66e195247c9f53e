# ----------------------------------------------------------------------------
# spice.py  Netlist reading and ngspice runs for the benches
# ----------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import tempfile
import threading
import time
from contextlib import contextmanager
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
# Parallel fingers
# ----------------------------------------------------------------------------
# The kit's MOS subcircuits pass m to the PSP instance as mult. Without
# mismatch, k identical fingers in parallel are one instance with m=k.
FINGER_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
FINGER_KEYS = {"w", "l", "ng", "m", "mm_ok", "as", "ad", "ps", "pd", "trise", "z1", "z2", "wmin", "rfmode", "pre_layout"}
SIDE_PAIRS = (("as", "ad"), ("ps", "pd"))
PARAMETER = re.compile(r"[a-z_]\w*", re.I)
NUMBER = re.compile(r"[0-9]+(\.[0-9]*)?")


def spice_words(text, where):
    """Words of one logical line, with NAME = VALUE joined and braces and quotes kept whole."""
    words, word, closing = [], "", []
    pairs = {"{": "}", "(": ")", "'": "'", '"': '"'}
    for char in text:
        if closing and char == closing[-1]:
            closing.pop()
        elif char in pairs and not (closing and closing[-1] in "'\""):
            closing.append(pairs[char])
        elif char in "})" and not (closing and closing[-1] in "'\""):
            raise MeasurementError(f"{where}: unbalanced '{char}' in: {text.strip()[:120]}")
        if char.isspace() and not closing:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if closing:
        raise MeasurementError(f"{where}: '{closing[-1]}' never closed in: {text.strip()[:120]}")
    if word:
        words.append(word)
    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def without_comment(line):
    """A netlist line up to its inline comment ($ or ; after a space)."""
    found = re.search(r"\s[$;]", line)
    return line[:found.start()] if found else line


def finger(words, where):
    """(key, parameters) of a kit MOS instance's words, or None for any other line.

    The key holds the model, the four nodes with drain and source in sorted order, and every
    parameter but m, with the source and drain areas and perimeters exchanged where the order was
    turned. A line that names a kit MOS but cannot be read raises.
    """
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    if not positional or not positional[0].lower().startswith("x") or positional[-1].lower() not in FINGER_MODELS:
        return None
    if len(positional) != 6:
        raise MeasurementError(f"{where}: {positional[0]} has {len(positional) - 2} nodes, not 4")
    parameters = {}
    for word in words[len(positional):]:
        name, equals, value = word.partition("=")
        if not equals or not PARAMETER.fullmatch(name) or not value:
            raise MeasurementError(f"{where}: {positional[0]} has a word that is no NAME=VALUE: {word}")
        if name.lower() in parameters:
            raise MeasurementError(f"{where}: {positional[0]} sets {name} twice")
        parameters[name.lower()] = value.lower()
    if set(parameters) - FINGER_KEYS or not NUMBER.fullmatch(parameters.get("m", "1")):
        return None
    drain, gate, source, bulk = (node.lower() for node in positional[1:5])
    shared = {name: value for name, value in parameters.items() if name != "m"}
    if drain > source:
        drain, source = source, drain
        for one, other in SIDE_PAIRS:
            shared[one], shared[other] = parameters.get(other), parameters.get(one)
    key = (positional[5].lower(), drain, gate, source, bulk, tuple(sorted((k, v) for k, v in shared.items() if v)))
    return key, parameters


def merge_fingers(text, where="netlist"):
    """(text, instances before, instances after) with identical parallel kit MOS instances merged.

    Instances merge within one subcircuit when they have the same model, the same gate and bulk,
    the same drain and source in either order and the same parameters, m aside. The first keeps its
    place and name and takes the sum of their m. The text is an included netlist, with no title
    line. Only for runs without mismatch, where the kit draws nothing per instance.
    """
    # ---- logical lines ----
    logical = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            owners = [entry for entry in logical if entry[1] and not entry[1].startswith("*")]
            if not owners:
                raise MeasurementError(f"{where}, line {number}: a continuation with no line before it")
            owners[-1][1] += " " + without_comment(stripped[1:]).strip()
            owners[-1][2].append(line)
        elif stripped.startswith("*"):
            logical.append([number, stripped, [line]])
        else:
            logical.append([number, without_comment(line).strip(), [line]])

    # ---- groups of identical fingers ----
    kept, groups, before, region = [], {}, 0, 0
    for number, stripped, originals in logical:
        if stripped.lower().startswith((".subckt", ".ends")):
            region += 1
        found = None
        if stripped and not stripped.startswith(("*", ".")):
            words = spice_words(stripped, f"{where}, line {number}")
            found = finger(words, f"{where}, line {number}")
        if found is None:
            kept.append(originals)
            continue
        before += 1
        key, parameters = found
        if (region, key) not in groups:
            groups[region, key] = {"words": words, "originals": originals, "m": 0.0, "count": 0, "slot": len(kept)}
            kept.append(None)
        group = groups[region, key]
        group["m"] += float(parameters.get("m", "1"))
        group["count"] += 1

    # ---- one instance a group ----
    for group in groups.values():
        if group["count"] == 1:
            kept[group["slot"]] = group["originals"]
            continue
        words = [word for word in group["words"] if not word.lower().startswith("m=")]
        kept[group["slot"]] = [" ".join(words + [f"m={group['m']:g}"])]
    merged = "\n".join(line for lines in kept for line in lines) + "\n"
    return merged, before, len(groups)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
_THREAD = threading.local()


def wait_counted(process):
    """Wait for a child; its exit code, with its CPU time added to this thread's count, and that time."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    _THREAD.runs = getattr(_THREAD, "runs", 0.0) + seconds
    return process.returncode, seconds


def fresh_deck(folder, name, text):
    """Write NAME.sp in folder after removing its earlier outputs (NAME.*), so a failed run leaves nothing to read."""
    for old in Path(folder).glob(f"{name}.*"):
        old.unlink()
    (Path(folder) / f"{name}.sp").write_text(text)


def failure_line(text):
    """The first line of an ngspice log that ERRORS finds, shortened, or None."""
    trouble = ERRORS.search(text)
    if not trouble:
        return None
    start, end = text.rfind("\n", 0, trouble.start()) + 1, text.find("\n", trouble.start())
    return text[start:end if end >= 0 else None].strip()[:160]


def run_ngspice(deck, folder, log, environment):
    """ngspice in batch on one deck in folder, its output in log; returns the exit code.

    The run's own CPU time is added to this thread's count, which the ledger reads for parts that
    run side by side.
    """
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=environment, stdout=stream,
                                   stderr=subprocess.STDOUT)
        return wait_counted(process)[0]


def run_program(command, cwd):
    """A program other than ngspice (iverilog, vvp), its CPU time counted as run_ngspice counts it.

    Returns (exit code, stdout, stderr). The output goes through files, so that the child can be
    waited for with its own resource usage.
    """
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        code, _ = wait_counted(subprocess.Popen(command, cwd=cwd, stdout=out, stderr=err, text=True))
        out.seek(0)
        err.seek(0)
        return code, out.read(), err.read()


def simulate(folder, name, text):
    """Run one deck in folder. Its earlier outputs (NAME.*) go first, so a failed run leaves nothing to read."""
    folder = Path(folder)
    fresh_deck(folder, name, text)
    code = run_ngspice(f"{name}.sp", folder, folder / f"{name}.log",
                       os.environ | {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"})
    found = failure_line((folder / f"{name}.log").read_text(errors="replace"))
    if code or found:
        raise MeasurementError(f"ngspice failed in {folder / name}.log: {found or f'exit code {code}'}")


class Session:
    """ngspice in pipe mode on one deck, for a run that pauses, is read, and goes on with its sources altered.

    Each command's output goes to NAME.log, and an error in it raises MeasurementError as simulate
    does. close() ends ngspice and counts its CPU time as run_ngspice does.
    """

    MARK = "selvedge-session-mark"

    def __init__(self, folder, name, text):
        self.folder, self.name = Path(folder), name
        fresh_deck(self.folder, name, text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        env=os.environ | {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"})

    def command(self, *lines):
        """Send lines and return what ngspice printed until it has done them all."""
        self.process.stdin.write("".join(f"{line}\n" for line in (*lines, f"echo {self.MARK}")))
        self.process.stdin.flush()
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(printed))
                self.close()
                raise MeasurementError(f"ngspice ended in {self.folder / self.name}.log before it had done: "
                                       f"{'; '.join(lines)[:160]}")
            if line.strip() == self.MARK:
                break
            printed.append(line)
        text = "".join(printed)
        self.log.write(text)
        self.log.flush()
        found = failure_line(text)
        if found:
            self.close()
            raise MeasurementError(f"ngspice failed in {self.folder / self.name}.log: {found}")
        return text

    def cpu_seconds(self):
        """CPU time ngspice has used so far, read from /proc while it runs."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        """End ngspice; its exit code. Its CPU time in all is then in usage_s."""
        if self.process.returncode is not None:
            return self.process.returncode
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.log.write(self.process.stdout.read())
        self.log.close()
        code, self.usage_s = wait_counted(self.process)
        return code


# ----------------------------------------------------------------------------
# Figures and time
# ----------------------------------------------------------------------------
def cpu_seconds():
    """CPU time of this process and of the runs it has waited for (ngspice, OpenVAF, Icarus)."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(entry.ru_utime + entry.ru_stime for entry in usage)


def thread_seconds():
    """CPU time of the calling thread and of the ngspice runs it waited for."""
    own = resource.getrusage(resource.RUSAGE_THREAD)
    return own.ru_utime + own.ru_stime + getattr(_THREAD, "runs", 0.0)


class Ledger:
    """CPU and wall time of each part of a bench, the runs it waited for included.

    A part in the main thread counts the whole process. A part in a worker thread runs beside others,
    so it counts its own thread and its own ngspice runs only.
    """

    def __init__(self):
        self.started = time.monotonic()
        self.cpu, self.wall = {}, {}
        self.lock = threading.Lock()

    @contextmanager
    def part(self, name):
        clock = cpu_seconds if threading.current_thread() is threading.main_thread() else thread_seconds
        wall, cpu = time.monotonic(), clock()
        try:
            yield
        finally:
            with self.lock:
                self.wall[name] = self.wall.get(name, 0.0) + time.monotonic() - wall
                self.cpu[name] = self.cpu.get(name, 0.0) + clock() - cpu

    def add(self, name, cpu, wall):
        """Time of a part measured by its caller, such as the stretch of a Session before a pause."""
        with self.lock:
            self.wall[name] = self.wall.get(name, 0.0) + wall
            self.cpu[name] = self.cpu.get(name, 0.0) + cpu

    def lines(self):
        lines = []
        for name in self.cpu:
            lines += [f"cpu_{name}_s = {self.cpu[name]:.1f}", f"wall_{name}_s = {self.wall[name]:.1f}"]
        return lines + [f"cpu_s = {cpu_seconds():.1f}", f"wall_time_s = {time.monotonic() - self.started:.0f}"]


def print_figures(figures, ledger):
    """The bench's figures as name = value, then its CPU and wall time by part and in all."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(ledger.lines()))
