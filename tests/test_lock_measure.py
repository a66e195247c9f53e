# ----------------------------------------------------------------------------
# test_lock_measure.py  Known answers for the lock transient's figures
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from selvedge import runs
from selvedge.lock import lock_run, netlist_source
from selvedge.waves import MeasurementError, read_wrdata

from modules import load

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
PERIOD = 1 / 150e6
START = 10e-9
EDGE = 50e-12
THRESHOLD = 0.5e-9


bench = load("benches/lock.py", "lock_bench")


def square(time, rises, duty, period=PERIOD):
    """0 to VDD pulses with linear edges, rising at rises, high for duty of a period."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE, 0, 1)
        down = np.clip((time - rise - duty * period) / EDGE, 0, 1)
        value += VDD * (up - down)
    return value


def record(errors, flagged=None, cycles=40, current=-5e-3, div_duty=0.6):
    """A synthetic run: reference rising every period from START, div offset by errors[k] (div minus ref).

    The flag register shows cycle k during the period after reference edge k + 1. By default a
    detector at 0.5 ns flags each cycle; flagged lists the cycles to flag instead.
    """
    time = np.arange(0, START + (cycles + 1.5) * PERIOD, 2e-12)
    errors = np.asarray(errors)
    ref_rises = START + PERIOD * np.arange(cycles + 2)
    div_rises = ref_rises[:len(errors)] + errors
    if flagged is None:
        flagged = np.nonzero(np.abs(errors) > THRESHOLD)[0]
    flag = np.zeros_like(time)
    for cycle in flagged:
        flag[(time > ref_rises[cycle + 1] + 0.1e-9) & (time < ref_rises[cycle + 2])] = VDD
    supply = current(time) if callable(current) else np.full_like(time, current)
    return {"time": time, "ref": square(time, ref_rises, 0.3), "div": square(time, div_rises, div_duty),
            "flag": flag, "vctrl": np.full_like(time, 0.6), "i_vdd": supply, "v_vdd": np.full_like(time, VDD)}


def settling(cycles=41, first=1.0e-9, last=20e-12):
    """Div leading by first at the first counted edge and decaying to last, as the bench sets up."""
    return -first * (last / first) ** (np.arange(cycles) / (cycles - 5)).clip(max=1)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_settling_run():
    run = lock_run(record(settling()), VDD, PERIOD)
    assert run.initial_phase_error_ns == pytest.approx(1.0, rel=0.01)
    assert run.phase_error[0] == pytest.approx(-1.0e-9, rel=0.01)
    assert run.final_phase_error_ps == pytest.approx(20.0, rel=0.02)
    assert run.flagged_cycles_last16 == 0
    assert run.power_mw == pytest.approx(6.0, rel=0.01)
    assert len(run.phase_error) == 40


def test_rising_edges_not_falling():
    # With a 30 % reference and a 60 % div, falling edges would read 2 ns more error.
    run = lock_run(record(np.full(41, -50e-12), div_duty=0.6), VDD, PERIOD)
    assert run.final_phase_error_ps == pytest.approx(50.0, rel=0.02)


def test_last_cycle_flag_counts_and_cycle_23_does_not():
    # Held at 0.5 ns, inside the detector's guard band, where either flag is accepted.
    held = np.full(41, -0.5e-9)
    assert lock_run(record(held, flagged=[39]), VDD, PERIOD).flagged_cycles_last16 == 1
    assert lock_run(record(held, flagged=[23]), VDD, PERIOD).flagged_cycles_last16 == 0
    assert lock_run(record(held, flagged=[24]), VDD, PERIOD).flagged_cycles_last16 == 1
    assert lock_run(record(held, flagged=range(40)), VDD, PERIOD).flagged_cycles_last16 == 16


def test_final_error_averages_the_last_four_cycles():
    errors = np.full(41, -10e-12)
    errors[36:40] = [40e-12, -80e-12, 120e-12, -160e-12]
    assert lock_run(record(errors), VDD, PERIOD).final_phase_error_ps == pytest.approx(100.0, rel=0.02)


def test_error_changing_sign_between_cycles_keeps_one_edge_each():
    errors = np.full(41, -10e-12)
    errors[30:34] = [15e-12, -15e-12, 15e-12, -15e-12]
    run = lock_run(record(errors), VDD, PERIOD)
    assert run.phase_error[30:34] * 1e12 == pytest.approx([15, -15, 15, -15], abs=0.5)


def test_counting_starts_after_start():
    # Two earlier cycles, 0.3 ns lagging, come before the pump is enabled and are not counted.
    errors = np.concatenate([[0.3e-9, 0.3e-9], settling()])
    run = lock_run(record(errors, cycles=42), VDD, PERIOD, start=START + 1.5 * PERIOD)
    assert run.initial_phase_error_ns == pytest.approx(1.0, rel=0.01)
    assert run.ref_edges[0] == pytest.approx(START + 2 * PERIOD, abs=0.1e-9)


def test_power_averages_the_last_16_cycles():
    # The current falls by 1 mA a cycle, so a window one cycle late or early,
    # or 8 or 17 cycles long, reads at least 3 % off.
    def current(time):
        cycle = np.floor((time - START) / PERIOD).clip(min=0)
        return -(2e-3 + 1e-3 * cycle)

    run = lock_run(record(settling(), current=current), VDD, PERIOD)
    assert run.power_mw == pytest.approx(1.2 * (2 + 31.5), rel=0.005)


# ----------------------------------------------------------------------------
# Window detector against the measured error
# ----------------------------------------------------------------------------
def test_dead_detector_fails():
    # A 0.73 ns start puts cycles 0 and 1 above 0.65 ns.
    with pytest.raises(MeasurementError, match="did not flag"):
        lock_run(record(settling(first=0.73e-9), flagged=[]), VDD, PERIOD)


def test_detector_stuck_high_fails():
    with pytest.raises(MeasurementError, match="flagged cycles"):
        lock_run(record(settling(first=0.73e-9), flagged=range(40)), VDD, PERIOD)


def test_one_missed_flag_fails():
    with pytest.raises(MeasurementError, match=r"\[1\]"):
        lock_run(record(settling(first=0.73e-9), flagged=[0]), VDD, PERIOD)


def test_flag_inside_the_guard_band_is_either():
    errors = settling(first=0.73e-9)
    errors[1] = -0.55e-9
    for flagged in ([0], [0, 1]):
        lock_run(record(errors, flagged=flagged), VDD, PERIOD)


# ----------------------------------------------------------------------------
# Start as the bench sets it up
# ----------------------------------------------------------------------------
def test_lagging_start_fails():
    with pytest.raises(MeasurementError, match="lags"):
        lock_run(record(-settling(first=0.73e-9)), VDD, PERIOD)


def test_second_cycle_of_the_other_sign_fails():
    # The start-artefact case: a start-up edge read as a 0.78 ns lead, with div lagging one cycle later.
    errors = settling(first=0.73e-9)
    errors[0:2] = [-0.78e-9, 0.18e-9]
    with pytest.raises(MeasurementError, match="one cycle"):
        lock_run(record(errors), VDD, PERIOD)


def test_run_that_started_settled_fails():
    errors = settling(first=0.73e-9)
    errors[0:2] = [-0.78e-9, -0.18e-9]
    with pytest.raises(MeasurementError, match="one cycle"):
        lock_run(record(errors), VDD, PERIOD)


def test_leading_start_that_decays_passes():
    run = lock_run(record(settling(first=0.73e-9)), VDD, PERIOD)
    assert run.phase_error[0] == pytest.approx(-0.73e-9, rel=0.01)
    assert run.initial_phase_error_ns == pytest.approx(0.73, rel=0.01)


# ----------------------------------------------------------------------------
# Divided edges
# ----------------------------------------------------------------------------
def test_double_rate_div_fails():
    # The true edges are 20 ps late, with one more edge half a period after each.
    waves = record(settling())
    rises = START + PERIOD * np.arange(41) + 20e-12
    waves["div"] = square(waves["time"], np.sort(np.concatenate([rises, rises + PERIOD / 2])), 0.3)
    with pytest.raises(MeasurementError, match="2 divided edges"):
        lock_run(waves, VDD, PERIOD)


def test_runt_edge_each_cycle_fails():
    waves = record(settling())
    rises = START + PERIOD * np.arange(41) + PERIOD * 0.8
    runt = np.zeros_like(waves["time"])
    for rise in rises:
        runt += 0.7 * VDD * np.exp(-(((waves["time"] - rise) / 60e-12) ** 2))
    waves["div"] = np.maximum(waves["div"], runt)
    with pytest.raises(MeasurementError, match="2 divided edges"):
        lock_run(waves, VDD, PERIOD)


def test_missing_div_edge_fails():
    waves = record(settling())
    rises = START + PERIOD * np.arange(41) + settling()
    waves["div"] = square(waves["time"], np.delete(rises, 20), 0.6)
    with pytest.raises(MeasurementError, match="0 divided edges"):
        lock_run(waves, VDD, PERIOD)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_stuck_div_fails():
    waves = record(settling())
    waves["div"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError):
        lock_run(waves, VDD, PERIOD)


def test_short_run_fails():
    with pytest.raises(MeasurementError):
        lock_run(record(settling(31), cycles=30), VDD, PERIOD)


def test_flag_between_levels_fails():
    waves = record(settling())
    waves["flag"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(MeasurementError):
        lock_run(waves, VDD, PERIOD)


def test_supply_sign_swapped_fails():
    with pytest.raises(MeasurementError):
        lock_run(record(settling(), current=5e-3), VDD, PERIOD)


def test_wrong_reference_period_fails():
    with pytest.raises(MeasurementError):
        lock_run(record(settling()), VDD, PERIOD * 1.05)


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints FAKE_LOG and exits with FAKE_EXIT."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text('#!/bin/sh\nprintf "%s\\n" "$FAKE_LOG"\nexit "${FAKE_EXIT:-0}"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_LOG", "Circuit: lock\nNo. of Data Rows : 100")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder, monkeypatch


def test_clean_log_passes(fake_ngspice):
    folder, _ = fake_ngspice
    bench.simulate(folder, "lock", "* deck\n.end\n")
    assert (folder / "lock.log").exists()


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xpll",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08",
    "ngspice.c: simulation(s) aborted",
    "Unable to open lock.txt for writing",
    "Fatal error: out of memory",
])
def test_each_failure_line_fails(fake_ngspice, line):
    folder, monkeypatch = fake_ngspice
    monkeypatch.setenv("FAKE_LOG", f"Circuit: lock\n{line}\nNo. of Data Rows : 100")
    with pytest.raises(MeasurementError):
        bench.simulate(folder, "lock", "* deck\n.end\n")


def test_exit_code_fails(fake_ngspice):
    folder, monkeypatch = fake_ngspice
    monkeypatch.setenv("FAKE_EXIT", "1")
    with pytest.raises(MeasurementError):
        bench.simulate(folder, "lock", "* deck\n.end\n")


def test_old_outputs_are_removed(fake_ngspice):
    folder, _ = fake_ngspice
    (folder / "lock.txt").write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    bench.simulate(folder, "lock", "* deck\n.end\n")
    assert not (folder / "lock.txt").exists()
    with pytest.raises(FileNotFoundError):
        read_wrdata(folder / "lock.txt", ["v(a)"])


# ----------------------------------------------------------------------------
# Pauses at the divided edges, and the pipe-mode session
# ----------------------------------------------------------------------------
class FakeSession:
    """Answers pause_at_regular_edge's commands with a divided wave whose rising edges are given."""

    def __init__(self, folder, edges):
        self.folder, self.edges, self.pauses, self.closed = folder, np.asarray(edges), [], False

    def command(self, *lines):
        stops = [float(line.split(">")[1]) for line in lines if line.startswith("stop when time >")]
        if stops:
            self.pauses.append(stops[-1])
        time_axis = np.arange(0, self.pauses[-1], 1e-12)
        high = np.zeros_like(time_axis, dtype=bool)
        for edge in self.edges:
            high |= (time_axis >= edge) & (time_axis < edge + PERIOD / 2)
        np.savetxt(self.folder / "prerun.txt", np.column_stack([time_axis, np.where(high, VDD, 0.0)]),
                   header="time v(div_out)", comments="")
        return ""

    def close(self):
        self.closed = True


def test_pause_waits_for_two_regular_edges_after_the_start(tmp_path):
    # The start's first interval is 1.6 % long, and the pair at 7.4 ns comes
    # before the oscillator has settled, so the answer is the pair ending at 14.7 ns.
    edges = [1.2e-9, 8.0e-9, 8.0e-9 + 6.684e-9, 8.0e-9 + 6.684e-9 + 6.677e-9]
    session = FakeSession(tmp_path, edges)
    last, between, now = bench.pause_at_regular_edge(session, tmp_path, VDD, PERIOD)
    assert last == pytest.approx(edges[2], abs=2e-12)
    assert between == pytest.approx(6.684e-9, abs=2e-12)
    assert now == pytest.approx(session.pauses[-1], abs=2e-12)
    # Each pause falls PAUSE_AFTER after where the edge was expected, which
    # this edge missed by 17 ps, and never on an edge.
    for pause in session.pauses:
        assert min(abs(pause - edge) for edge in edges) >= bench.PAUSE_AFTER / 2


def test_pause_without_regular_edges_fails(tmp_path):
    session = FakeSession(tmp_path, [1.2e-9, 8.4e-9, 15.6e-9, 22.8e-9])
    with pytest.raises(MeasurementError, match="one period apart"):
        bench.pause_at_regular_edge(session, tmp_path, VDD, PERIOD)
    assert session.closed


def test_session_pauses_alters_a_source_and_goes_on(tmp_path):
    # A step source held off until the pause, then set to rise at 3 ns.
    from selvedge.spice import Session
    deck = "* session test\nvs in 0 pwl(0 0 1 0 1.1 1)\nr1 in out 1k\nc1 out 0 1p\n.tran 1p 6n 0 10p\n.end\n"
    session = Session(tmp_path, "rc", deck)
    session.command("set wr_singlescale", "set wr_vecnames", "stop when time > 2n", "run", "wrdata early.txt v(out)")
    early = read_wrdata(tmp_path / "early.txt", ["v(out)"])
    assert early["time"][-1] == pytest.approx(2e-9, abs=20e-12) and np.all(early["v(out)"] == 0)
    session.command("alter @vs[pwl] = [ 0 0 3n 0 3.01n 1 ]", "delete all", "resume", "wrdata late.txt v(out)")
    assert session.close() == 0 and session.usage_s > 0
    late = read_wrdata(tmp_path / "late.txt", ["v(out)"])
    after = late["time"] > 3.01e-9
    expected = 1 - np.exp(-(late["time"][after] - 3.005e-9) / 1e-9)
    assert np.max(np.abs(late["v(out)"][after] - expected)) < 0.01


def test_session_error_fails(tmp_path):
    from selvedge.spice import Session
    session = Session(tmp_path, "rc", "* session test\nr1 in 0 1k\n.tran 1p 1n\n.end\n")
    with pytest.raises(MeasurementError):
        session.command("wrdata nothing.txt v(nowhere)", "no_such_command_here")
    session.close()


# ----------------------------------------------------------------------------
# Refusals under signoff and the record's provenance
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("option", [["--param", "band=3"], ["--behavioural", "vco"]])
def test_bring_up_options_refused_under_signoff(tmp_path, option):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.2",
                                "SIGNOFF_CORNER": "tt"}
    done = subprocess.run([sys.executable, str(ROOT / "benches/lock.py"), *option], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "refused under signoff" in done.stderr
    assert not list(tmp_path.glob("*.sp"))


def test_cell_sources_follow_the_includes(tmp_path):
    (tmp_path / "cells").mkdir()
    for cell in bench.LEAF_CELLS:
        (tmp_path / "cells" / f"{cell}.sp").write_text(f"* {cell}\n.subckt {cell} a b\nr1 a b 1k\n.ends {cell}\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join(f".include cells/{cell}.sp\n" for cell in bench.LEAF_CELLS))
    sources = bench.cell_sources(netlist)
    assert [cell for cell, _, _ in sources] == bench.LEAF_CELLS
    assert sources[7][1] == (tmp_path / "cells/vco.sp").resolve()
    assert len({code for _, _, code in sources}) == len(bench.LEAF_CELLS)


def test_cells_in_one_file_get_a_hash_each(tmp_path):
    blocks = {cell: f".subckt {cell} a b\nr1 a b {number}k\n.ends {cell}\n" for number, cell in enumerate(bench.LEAF_CELLS)}
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* netlist\n" + "".join(blocks.values()))
    first = dict((cell, code) for cell, _, code in bench.cell_sources(netlist))
    netlist.write_text("* netlist\n" + "".join(blocks.values()).replace("r1 a b 7k", "r1 a b 70k"))
    second = dict((cell, code) for cell, _, code in bench.cell_sources(netlist))
    assert [cell for cell in bench.LEAF_CELLS if first[cell] != second[cell]] == ["vco"]


def test_cell_missing_from_the_netlist_fails(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt vco a b\n.ends vco\n")
    with pytest.raises(MeasurementError, match="no subcircuit"):
        bench.cell_sources(netlist)


def test_run_reads_its_own_copies_and_records_them(tmp_path):
    netlist = runs.own_setup("tt", tmp_path).netlist
    runs.snapshot(tmp_path, bench.TOP_LEVEL)
    lines = bench.provenance("outside signoff: benches/lock.py --corner tt", "tt", tmp_path, netlist)
    assert lines[:2] == ["run: outside signoff: benches/lock.py --corner tt", "corner: tt"]
    assert lines[2].startswith("commit: ") and lines[3].startswith("changed from the commit: ")
    vco = next(line for line in lines if line.startswith("cell vco:"))
    assert str(tmp_path / "circuits/vco.sp") in vco
    assert (tmp_path / "circuits/pll.sp").read_bytes() == (ROOT / "circuits/pll.sp").read_bytes()


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------
def test_wrdata_reads_named_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    waves = read_wrdata(path, ["v(b)"])
    assert waves["v(b)"].tolist() == [2, 4]


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1e-9 3\n",              # no column v(b)
    " time v(a) v(b)\n 0 1 2\n 1e-9 3\n",       # cut line
    " time v(a) v(b)\n 0 1 2\n 1e-9 x 4\n",     # not a number
    " time v(a) v(b)\n 0 1 2\n 0 3 nan\n",      # not finite
    " time v(a) v(b)\n 0 1 2\n",                # one point
    " time v(a) v(b)\n 1e-9 1 2\n 0 3 4\n",     # time runs backwards
    "",                                          # empty
])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(b)"])


def test_netlist_source_names_extracted_cells(tmp_path):
    (tmp_path / "drawn.spice").write_text(".subckt cell_a a b\nX0 a b b b sg13_lv_nmos w=1u l=0.13u pre_layout=0\n.ends\n")
    (tmp_path / "cells.spice").write_text(".include drawn.spice\n.subckt cell_b a b\nXM1 a b b b sg13_lv_nmos w=1u l=0.13u\n"
                                          ".ends cell_b\n")
    assert netlist_source(tmp_path / "cells.spice") == "schematic, cell_a extracted"
    (tmp_path / "drawn.spice").write_text("* nothing drawn\n")
    assert netlist_source(tmp_path / "cells.spice") == "schematic"
