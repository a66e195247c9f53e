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
from selvedge.lock import MEAN_SPAN, centred_mean, intervals_above, lock_run, merge_spans, netlist_source, outage_run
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
@pytest.mark.parametrize("option", [["--param", "band=3"], ["--behavioural", "vco"], ["--outage"]])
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


# ----------------------------------------------------------------------------
# Outage timing
# ----------------------------------------------------------------------------
FLOOR = 7.1e-9


def test_bound_edge_counts_the_paired_edge_when_it_follows_the_reference():
    # Paired 20 ps after the reference: edge 1 is the paired edge, edge 2 turns DN on.
    bound = bench.predict_bound_edge(START, START + 20e-12, PERIOD, FLOOR, 12)
    assert bound == pytest.approx(START + 20e-12 + PERIOD + 10 * FLOOR, abs=1e-15)


def test_bound_edge_skips_the_paired_edge_before_the_reference():
    bound = bench.predict_bound_edge(START, START - 20e-12, PERIOD, FLOOR, 12)
    assert bound == pytest.approx(START - 20e-12 + PERIOD + 11 * FLOOR, abs=1e-15)


def test_bound_edge_of_an_unpaired_edge_fails():
    with pytest.raises(MeasurementError, match="not paired"):
        bench.predict_bound_edge(START, START + 0.6 * PERIOD, PERIOD, FLOOR, 12)


class RecordingSession:
    def __init__(self):
        self.lines = []

    def command(self, *lines):
        self.lines += lines
        return ""


@pytest.mark.parametrize("level, delay", [("low", 1.0), ("high", START + 41 * PERIOD)])
def test_reference_stops_at_its_level(level, delay):
    # The pulse's first value holds until its delay: the low level for ever, or
    # until one more rising edge after which its width keeps it high.
    session = RecordingSession()
    last = bench.stop_reference(session, VDD, level, START, PERIOD)
    assert last == pytest.approx(START + (40 if level == "low" else 41) * PERIOD)
    words = session.lines[-1].split("= [")[1].split()
    assert words[0] == "0" and float(words[1]) == VDD
    assert float(words[2]) == pytest.approx(delay, rel=1e-6)
    if level == "high":
        assert float(words[5]) >= 1


# ----------------------------------------------------------------------------
# Reference outage
# ----------------------------------------------------------------------------
VCO = 4.8e9
BOUND = 12
GATE_LEVEL, GATE_SWING = 1.0, 0.45
VCTRL_FLOOR = 0.05
FALL, RISE = 2e-9, 2e-9


def outage_edges(stretch=1.06, count=16):
    """Divided edges after a last reference edge at START: paired 20 ps late, then one period, then stretched."""
    steps = np.r_[PERIOD, np.full(count - 2, stretch * PERIOD)]
    return START + 20e-12 + np.r_[0, np.cumsum(steps)]


def outage(stretch=1.06, hold_edge=BOUND, hold_delay=0.0, run_on=60e-9, floor=VCTRL_FLOOR, settle=0.6,
           divided=None, switch=None, ripple=0.0):
    """A synthetic outage: the reference's last rise at START, div paired 20 ps after it and then slower.

    vctrl falls linearly by FALL from the second divided edge to floor, and from hold at vdd/2 rises
    towards settle with time constant RISE. Each varactor gate swings GATE_SWING about GATE_LEVEL. The
    closed bank switch's nodes ripple 30 mV about 0 V under a gate at vdd, the open one's 0.6 V about
    0.54 V under a gate at 0 V. hold and pump_en ramp over 100 ps from hold_delay after divided edge
    hold_edge. vctrl carries ripple at twice the VCO's frequency.
    """
    rises = outage_edges(stretch, count=40) if divided is None else divided
    start = rises[hold_edge - 1] + 25e-12 + hold_delay
    hold = start + 50e-12
    time = np.arange(START - 3 * PERIOD, hold + run_on, 2e-12)
    references = START - PERIOD * np.arange(3)
    ramp = np.clip((time - start) / 100e-12, 0, 1)
    fall = np.clip((time - rises[1] - 25e-12) / FALL, 0, 1)
    vctrl = 0.6 - (0.6 - floor) * fall
    vctrl = np.where(time < hold, vctrl, settle - (settle - floor) * np.exp(-(time - hold) / RISE))
    swing = np.sin(2 * np.pi * VCO * time)
    vctrl = vctrl + ripple * np.sin(4 * np.pi * VCO * time)
    closed = 0.03 * swing if switch is None else switch(time, swing)
    return {"time": time, "ref": square(time, references, 0.5), "div": square(time, rises[rises < time[-1]], 0.5),
            "vctrl": vctrl, "hold": VDD * ramp, "pump_en": VDD * (1 - ramp),
            "varactors": {"gate1p": GATE_LEVEL + GATE_SWING * swing, "gate1n": GATE_LEVEL - GATE_SWING * swing},
            "switches": {"bank3p": (closed, np.full_like(time, VDD)), "bank3n": (-closed, np.full_like(time, VDD)),
                         "bank0p": (0.54 + 0.6 * swing, np.zeros_like(time))}}, hold


def test_known_outage():
    waves, hold = outage()
    run = outage_run(waves, VDD, PERIOD, BOUND)
    last_ref = START + 25e-12
    edges = outage_edges(count=40) + 25e-12
    assert run.last_ref == pytest.approx(last_ref, abs=2e-12)
    assert run.bound_edge == pytest.approx(edges[BOUND - 1], abs=2e-12)
    assert run.hold_latency_ns == pytest.approx((hold - last_ref) * 1e9, abs=0.005)
    assert run.hold_after_edge_ps == pytest.approx(50, abs=2)
    assert run.vctrl_min_v == pytest.approx(VCTRL_FLOOR, abs=1e-3)
    assert run.varactor_v == pytest.approx(GATE_LEVEL + GATE_SWING - VCTRL_FLOOR, abs=2e-3)
    assert run.switch_v == pytest.approx(1.23, abs=2e-3)
    # Above 1.26 V while vctrl is below 0.19 V: from 1.491 ns into the fall
    # to 0.588 ns into the rise, to within a VCO period at each end.
    threshold = GATE_LEVEL + GATE_SWING - 1.26
    begin = edges[1] + FALL * (0.6 - threshold) / (0.6 - VCTRL_FLOOR)
    end = hold + RISE * np.log((0.6 - VCTRL_FLOOR) / (0.6 - threshold))
    assert run.over_rating_ns == pytest.approx((end - begin) * 1e9, abs=0.25)
    assert run.stress_end_after_hold_ns == pytest.approx((end - hold) * 1e9, abs=0.25)
    # Two gates in antiphase: each peak above 1.26 V lasts 25.8 % of a VCO period, twice a period.
    assert run.dwell_over_rating_ns == pytest.approx(0.516 * (end - begin) * 1e9, rel=0.03)
    # The centred mean of the exponential over 2 ns is 2 sinh(0.5) times its middle value.
    assert run.recovery_ns == pytest.approx(RISE * np.log((0.6 - VCTRL_FLOOR) * 2 * np.sinh(0.5) / 0.05) * 1e9,
                                            abs=0.01)
    assert run.vctrl_end_v == pytest.approx(0.6, abs=1e-3)


def test_ripple_on_vctrl_leaves_the_recovery():
    # 45 mV of ripple, peak to peak, would keep the waveform itself outside 50 mV for long after its mean.
    smooth = outage_run(outage()[0], VDD, PERIOD, BOUND)
    rippled = outage_run(outage(ripple=0.0225)[0], VDD, PERIOD, BOUND)
    assert rippled.recovery_ns == pytest.approx(smooth.recovery_ns, abs=0.02)
    assert rippled.vctrl_end_v == pytest.approx(smooth.vctrl_end_v, abs=2e-3)
    assert rippled.vctrl_min_v == pytest.approx(VCTRL_FLOOR - 0.0225, abs=1e-3)


def test_centred_mean():
    time = np.linspace(0, 10e-9, 10001)
    ramp = centred_mean(time, time * 1e9, MEAN_SPAN)
    assert ramp[5000] == pytest.approx(5.0, abs=1e-9)
    assert ramp[0] == pytest.approx(0.5, abs=1e-3)
    sine = centred_mean(time, np.sin(2 * np.pi * 1e9 * time), MEAN_SPAN)
    assert np.max(np.abs(sine[2000:8000])) < 1e-4


def test_closed_switch_above_the_rating_counts():
    # The closed switch's nodes dip to -0.1 V for 3 ns after the hold, 1.3 V from its gate.
    def switch(time, swing):
        return np.where((time > hold_guess + 10e-9) & (time < hold_guess + 13e-9), -0.1, 0.03 * swing)

    hold_guess = outage()[1]
    waves, hold = outage(switch=switch)
    run = outage_run(waves, VDD, PERIOD, BOUND)
    assert run.switch_v == pytest.approx(1.3, abs=1e-3)
    assert run.stress_end_after_hold_ns == pytest.approx((hold_guess + 13e-9 - hold) * 1e9, abs=0.01)
    assert run.over_rating_ns > outage_run(outage()[0], VDD, PERIOD, BOUND).over_rating_ns + 2.9


def test_switch_above_the_rating_in_lock_is_listed_not_timed():
    # At the top of the supply a closed switch node sits 1.3 V from its gate before the outage too.
    waves, _ = outage(switch=lambda time, swing: -0.1 + 0.0 * swing)
    run = outage_run(waves, VDD, PERIOD, BOUND)
    assert run.over_rating_in_lock == ["bank3p"]
    assert run.locked_switch_v == pytest.approx(1.3, abs=1e-3)
    assert run.switch_v == pytest.approx(1.3, abs=1e-3)
    assert run.over_rating_ns == pytest.approx(outage_run(outage()[0], VDD, PERIOD, BOUND).over_rating_ns, abs=1e-3)


def test_locked_stress_is_read_before_the_outage():
    run = outage_run(outage()[0], VDD, PERIOD, BOUND)
    assert run.locked_varactor_v == pytest.approx(GATE_LEVEL + GATE_SWING - 0.6, abs=2e-3)
    assert run.over_rating_in_lock == []


def test_record_without_the_locked_cycles_fails():
    waves = outage()[0]
    keep = waves["time"] > START - PERIOD
    cut = {key: value[keep] for key, value in waves.items() if key not in ("varactors", "switches")}
    cut["varactors"] = {name: wave[keep] for name, wave in waves["varactors"].items()}
    cut["switches"] = {name: (node[keep], gate[keep]) for name, (node, gate) in waves["switches"].items()}
    with pytest.raises(MeasurementError, match="periods before"):
        outage_run(cut, VDD, PERIOD, BOUND)


def test_hold_one_edge_early_fails():
    with pytest.raises(MeasurementError, match="hold changes"):
        outage_run(outage(hold_edge=BOUND - 1)[0], VDD, PERIOD, BOUND)


def test_hold_late_fails():
    with pytest.raises(MeasurementError, match="hold changes"):
        outage_run(outage(hold_delay=1e-9)[0], VDD, PERIOD, BOUND)


def test_no_hold_fails():
    waves = outage()[0]
    waves["hold"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError, match="does not rise"):
        outage_run(waves, VDD, PERIOD, BOUND)


def test_stress_to_the_end_fails():
    with pytest.raises(MeasurementError, match="still above"):
        outage_run(outage(settle=VCTRL_FLOOR)[0], VDD, PERIOD, BOUND)


def test_vctrl_short_of_mid_rail_fails():
    with pytest.raises(MeasurementError, match="not within 50 mV"):
        outage_run(outage(settle=0.52)[0], VDD, PERIOD, BOUND)


def test_vctrl_back_too_late_fails():
    with pytest.raises(MeasurementError, match="before the end"):
        outage_run(outage(run_on=20e-9)[0], VDD, PERIOD, BOUND)


def test_stopped_divider_fails():
    divided = outage_edges(count=40)[:BOUND + 2]
    with pytest.raises(MeasurementError, match="divided clock stops"):
        outage_run(outage(divided=divided)[0], VDD, PERIOD, BOUND)


def test_too_few_divided_edges_fail():
    divided = outage_edges(count=40)[:BOUND - 1]
    waves = outage()[0]
    waves["div"] = square(waves["time"], divided, 0.5)
    with pytest.raises(MeasurementError, match="where 12 are needed"):
        outage_run(waves, VDD, PERIOD, BOUND)


def test_intervals_above_and_spans():
    time = np.linspace(0, 10, 1001)
    value = np.where((time > 2) & (time < 3), 2.0, 0.0) + np.where(time > 8, 2.0, 0.0)
    found = intervals_above(time, value, 1.0, 2.5)
    assert [tuple(np.round(pair, 2)) for pair in found] == [(2.5, 3.0), (8.0, 10.0)]
    assert merge_spans([(0, 1), (1.5, 2), (4, 5)], 1.0) == [(0, 2), (4, 5)]

