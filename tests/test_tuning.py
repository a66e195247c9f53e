# ----------------------------------------------------------------------------
# test_tuning.py  VCO tuning step on known waveforms
# ----------------------------------------------------------------------------
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from selvedge import tuning
from selvedge.waves import MeasurementError

from modules import load

ROOT = Path(__file__).resolve().parent.parent
STEP_BENCH = ROOT / "benches/vco_step.sp"
STEP_AT = 8e-9
STEP_FROM = 6e-9


measures = load("tests/test_bench_measures.py", "bench_measures")


# ----------------------------------------------------------------------------
# Known steps
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class TuningCase:
    """Frequency that jumps by prompt x step at the step and lags by the rest, over a drift common to both runs."""

    vstep: float
    step_hz: float
    prompt: float
    lag: float
    stop: float
    drift_hz: float
    drift_time: float = 60e-9
    frequency: float = 4.6e9
    amplitude: float = 0.4
    common: float = 0.7
    held_stops: float = 0.0
    begins: float = 1e-9

    def phase(self, times, stepped):
        """Cycles of oscillation since time 0."""
        cycles = self.frequency * times + self.drift_hz * (
            times - self.drift_time * (1 - np.exp(-times / self.drift_time)))
        if stepped:
            after = np.clip(times - STEP_AT, 0, None)
            cycles = cycles + self.step_hz * (after - (1 - self.prompt) * self.lag * (1 - np.exp(-after / self.lag)))
        return cycles

    def vertices(self, stepped):
        """Times and half-differences at 32 vertices a cycle, 0.1 of a step off the zero crossings."""
        fine = np.arange(0, self.stop + 1e-9, 0.05e-12)
        cycles = self.phase(fine, stepped)
        targets = np.arange(math.ceil(cycles[np.searchsorted(fine, self.begins)] * 32), cycles[-1] * 32) - 0.9
        times = np.interp(targets / 32, cycles, fine)
        values = self.amplitude * np.sin(2 * np.pi * targets / 32)
        if not stepped and self.held_stops:
            values = np.where(times < self.held_stops, values, 0.0)
        keep = times <= self.stop
        return np.concatenate([[0.0, times[0] - 0.1e-9], times[keep]]), np.concatenate([[0.0, 0.0], values[keep]])

    def write(self, path, stepped):
        """The run as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
        times, values = self.vertices(stepped)
        rows = [f" {time:.12e} {self.common + value:.12e} {self.common - value:.12e}" for time, value in zip(times, values)]
        path.write_text("\n".join(["time v(outp) v(outn)", *rows, ""]))
        return path

    def files(self, folder):
        return self.write(folder / "stepped.txt", True), self.write(folder / "held.txt", False)

    def stub(self):
        """Stand-in VCO that plays the stepped waveform while vctrl sits past half the step, and the held one otherwise.

        Both waveforms are equal before the step, so the switch shows only where
        the deck moves vctrl."""
        middle = 0.6 + self.vstep / 2
        sign = 1 if self.vstep > 0 else -1
        lines = [f"Rbias_load ibias 0 {measures.BIAS_LOAD:g}",
                 "Xvco vctrl band0 band1 band2 band3 tail_gate outp outn vdd_core 0 vco_known",
                 ".subckt vco_known vctrl band0 band1 band2 band3 tail_gate outp outn vdd vss",
                 "rtail_gate tail_gate vss 1meg"]
        for run, stepped in [("step", True), ("held", False)]:
            times, values = self.vertices(stepped)
            for side, polarity in [("p", 1), ("n", -1)]:
                points = [(measures.seconds(time), f"{self.common + polarity * value:.9g}")
                          for time, value in zip(times, values)]
                lines.append(measures.pwl(f"{run}{side}", f"{run}{side}", points, "vss", "1"))
        for side in "pn":
            lines += [f"bdrive{side} drive{side} vss v = v(held{side}) + (v(step{side}) - v(held{side}))"
                      f" * u({sign} * (v(vctrl) - {middle:.6g}))",
                      f"rdrive{side} drive{side} out{side} 1"]
        lines.append(".ends")
        return "\n".join(lines)

    def params(self):
        return ["band=7", "vctrl=0.6", f"vstep={self.vstep}", f"tstep={STEP_AT:.6g}", f"tstop={self.stop:.6g}"]

    def expected(self):
        fine = np.arange(STEP_FROM, STEP_AT + 1e-9, 0.05e-12)
        cycles = self.phase(fine, False)
        rises = np.interp(np.arange(math.ceil(cycles[0]), cycles[-1]), cycles, fine)
        before = (rises[:-1] + rises[1:]) / 2 < STEP_AT
        return {"tuning_freq_ghz": np.mean((1 / np.diff(rises))[before]) / 1e9, "tuning_step_mhz": self.step_hz / 1e6,
                "tuning_gain_mhz_per_v": self.step_hz / self.vstep / 1e6,
                "tuning_prompt_fraction": self.prompt, "tuning_lag_ns": self.lag * 1e9,
                **{f"tuning_fraction_{delay}ns": 1 - (1 - self.prompt) * math.exp(-delay * 1e-9 / self.lag)
                   for delay in (10, 40)}}

    def measure(self, folder):
        return tuning.measure(folder / "stepped.txt", folder / "held.txt", STEP_AT, self.stop, self.vstep)


# The two cases differ in the sign of the step and the drift, and in which of
# the prompt part and the lag is larger.
FIRST = TuningCase(vstep=0.05, step_hz=12e6, prompt=0.8, lag=7e-9, stop=52e-9, drift_hz=8e6)
SECOND = TuningCase(vstep=-0.04, step_hz=-9e6, prompt=0.55, lag=2.5e-9, stop=52e-9, drift_hz=-6e6,
                    drift_time=30e-9, frequency=4.9e9)
TOLERANCE = {"tuning_freq_ghz": 2e-5, "tuning_step_mhz": 0.05, "tuning_gain_mhz_per_v": 1.0,
             "tuning_prompt_fraction": 0.005, "tuning_lag_ns": 0.02, "tuning_fraction_10ns": 0.005,
             "tuning_fraction_40ns": 0.005}


def check(case, figures):
    assert sorted(figures) == sorted(tuning.FIGURES)
    for name, value in case.expected().items():
        tolerance = TOLERANCE[name] * (abs(value) if name == "tuning_lag_ns" else 1)
        assert figures[name] == pytest.approx(value, abs=tolerance), name
    assert figures["tuning_fit_rms_mhz"] < 0.01


@pytest.mark.parametrize("case", [FIRST, SECOND], ids=["rising", "falling"])
def test_known_tuning_step(tmp_path, case):
    case.files(tmp_path)
    check(case, case.measure(tmp_path))


def test_lag_fit_known_answer():
    after = np.arange(0, 40e-9, 0.2e-9)
    settled, slope, tau, residual = tuning.fit_lag(after, 5e6 - 2e6 * np.exp(-after / 4.3e-9), 48e-9)
    assert settled == pytest.approx(5e6, abs=2e3)
    assert slope == pytest.approx(-2e6, abs=2e3)
    assert tau == pytest.approx(4.3e-9, rel=2e-3)
    assert residual < 2e3


@pytest.mark.parametrize("tau", [0.1e-9, 200e-9], ids=["too_fast", "too_slow"])
def test_lag_off_the_grid_fails(tau):
    after = np.arange(0, 40e-9, 0.2e-9)
    with pytest.raises(MeasurementError, match="lag time constant lies outside"):
        tuning.fit_lag(after, 5e6 - 2e6 * np.exp(-after / tau), 48e-9)


@pytest.mark.parametrize("change,message", [
    ({"step_hz": -12e6}, "did not follow the step"),
    ({"lag": 12e-9}, "within five lag time constants"),
    ({"stop": 45e-9, "lag": 3e-9}, "before 41 ns after the step"),
    ({"held_stops": 20e-9}, "oscillation stopped"),
    ({"begins": STEP_AT - 0.5e-9}, "too few cycles before or after the step"),
    ({"step_hz": 0.0}, "lag time constant lies outside")],
    ids=["wrong_sign", "run_too_short", "no_40ns_window", "held_run_stops", "late_start", "no_step"])
def test_broken_tuning_step_fails(tmp_path, change, message):
    case = dataclasses.replace(FIRST, **change)
    case.files(tmp_path)
    with pytest.raises(MeasurementError, match=message):
        case.measure(tmp_path)


def test_zero_step_fails(tmp_path):
    FIRST.files(tmp_path)
    with pytest.raises(MeasurementError):
        tuning.measure(tmp_path / "stepped.txt", tmp_path / "held.txt", STEP_AT, FIRST.stop, 0.0)


# ----------------------------------------------------------------------------
# Garbled and missing files
# ----------------------------------------------------------------------------
def garble(path, how):
    lines = path.read_text().split("\n")
    middle = len(lines) // 2
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "header_only":
        path.write_text(lines[0] + "\n")
    elif how == "word_in_row":
        lines[middle] = lines[middle].replace("e-", "x-", 1)
    elif how == "short_row":
        lines[middle] = " ".join(lines[middle].split()[:2])
    elif how == "no_outn":
        lines[0] = "time v(outp) v(outm)"
    elif how == "not_finite":
        lines[middle] = " ".join(lines[middle].split()[:2] + ["nan"])
    elif how == "time_backwards":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    elif how == "cut_short":
        path.write_text(path.read_text()[:len(path.read_text()) // 2])
    elif how == "binary":
        path.write_bytes(b"\xff\xfe\x00\x81" * 64)
    if how in ("word_in_row", "short_row", "no_outn", "not_finite", "time_backwards"):
        path.write_text("\n".join(lines))


@pytest.mark.parametrize("how", ["missing", "empty", "header_only", "word_in_row", "short_row", "no_outn",
                                 "not_finite", "time_backwards", "cut_short", "binary"])
@pytest.mark.parametrize("run", ["stepped", "held"])
def test_garbled_run_fails(tmp_path, run, how):
    FIRST.files(tmp_path)
    garble(tmp_path / f"{run}.txt", how)
    with pytest.raises(MeasurementError):
        FIRST.measure(tmp_path)


# ----------------------------------------------------------------------------
# Deck on a known oscillation
# ----------------------------------------------------------------------------
def test_deck_steps_vctrl_and_writes_both_runs(tmp_path):
    """The stand-in plays the stepped waveform only while vctrl has stepped, so the held run must hold vctrl."""
    log, failed, _ = measures.simulate(tmp_path, STEP_BENCH, FIRST.stub(), FIRST.params())
    assert not failed, log[-2000:]
    check(FIRST, FIRST.measure(tmp_path / "run"))


def circuit(path):
    """Lines from the supplies to the kick, without the control source."""
    lines = path.read_text().split("\n")
    start = lines.index("* Supplies")
    stop = next(index for index, line in enumerate(lines) if line.startswith(".ic "))
    return [line for line in lines[start:stop + 1] if not line.startswith("Vctl ")]


def test_deck_carries_the_vco_testbench():
    assert circuit(STEP_BENCH) == circuit(ROOT / "benches/vco.sp")
