# ----------------------------------------------------------------------------
# test_bench_measures.py  Bench measurements on known waveforms
# ----------------------------------------------------------------------------
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import make_window_bench  # noqa: E402
import run_bench  # noqa: E402
from selvedge import runs  # noqa: E402

VDD = float(runs.setting("tt")["vdd"])
FIGURE = re.compile(r"(?m)^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SHORT_TITLE = re.compile(r"^\* -{4} (.+?) -+$")
RULE = re.compile(r"^\* -{20,}$")


# ----------------------------------------------------------------------------
# Deck surgery and runs
# ----------------------------------------------------------------------------
def titles(lines):
    """(first line, first line after the title, name) of every ruled title."""
    found = []
    index = 0
    while index < len(lines):
        short = SHORT_TITLE.match(lines[index])
        if short:
            found.append((index, index + 1, short.group(1).strip().lower()))
            index += 1
        elif RULE.match(lines[index]) and index + 2 < len(lines) and RULE.match(lines[index + 2]):
            found.append((index, index + 3, lines[index + 1].lstrip("* ").strip().lower()))
            index += 3
        else:
            index += 1
    return found


def substitute(bench, replacement):
    """The bench's text with its device-under-test section, up to the next ruled title, replaced."""
    lines = Path(bench).read_text().split("\n")
    found = titles(lines)
    heads = [number for number, entry in enumerate(found) if entry[2] == "device under test"]
    assert len(heads) == 1, f"{bench} has {len(heads)} device-under-test titles"
    start = found[heads[0]][1]
    assert heads[0] + 1 < len(found), f"{bench} has no ruled title after its device under test"
    stop = found[heads[0] + 1][0]
    return "\n".join(lines[:start] + replacement.rstrip().split("\n") + [""] + lines[stop:])


def simulate(tmp_path, bench, replacement, params=()):
    deck = tmp_path / Path(bench).name
    deck.write_text(substitute(bench, replacement))
    folder, log, failed = run_bench.run(deck, "tt", tmp_path / "run", list(params))
    assert "non-increasing PWL" not in log, "a known waveform is out of order"
    return log, bool(failed), {name: float(value) for name, value in FIGURE.findall(log)}


def pwl(name, net, points, reference="0", resistor="100"):
    """A PWL source on net through a resistor, from (time, level) pairs given as text or numbers."""
    words = [f"{time} {level}" for time, level in points]
    rows = ["+ " + "  ".join(words[index:index + 4]) for index in range(0, len(words), 4)]
    return "\n".join([f"v{name} {name}_source {reference} pwl(", *rows, "+ )", f"r{name} {name}_source {net} {resistor}"])


def seconds(value):
    return f"{value:.12g}"


def first_crossing(times, values, level):
    """Time at which the piecewise-linear waveform first rises through level."""
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if low < level <= high:
            return times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
    raise AssertionError(f"no rise through {level}")


# ----------------------------------------------------------------------------
# PFD bench
# ----------------------------------------------------------------------------
PFD = ROOT / "benches/pfd.sp"
PFD_PERIOD = 6.6667e-9
PFD_SKEW_BOUNDS = [-0.6e-9, -0.1e-9, 0.1e-9, 0.6e-9]
PFD_LABELS = ["m1000", "m200", "0", "p200", "p1000"]
THIRD_REF = 2e-9 + 2 * PFD_PERIOD + 25e-12
GLITCH = (19.0e-9, 19.2e-9)
EDGE = 20e-12

# The supply load is 50 uA plus 1 mA for exactly 1 ns of the 13.3333 ns window.
LOAD = [(0, "50u"), ("15.4n", "50u"), ("15.41n", "1.05m"), ("16.4n", "1.05m"), ("16.41n", "50u")]
LOAD_UW = VDD * (50e-6 + 1e-3 * 1e-9 / (22e-9 - 8.6667e-9)) * 1e6


def pick(values):
    """Parameter expression that takes values[i] at the bench's i-th skew."""
    expression = f"{values[-1]:.9g}"
    for bound, value in zip(reversed(PFD_SKEW_BOUNDS), reversed(values[:-1])):
        expression = f"skew < {bound:g} ? {value:.9g} : ({expression})"
    return "{" + expression + "}"


@dataclasses.dataclass
class PfdCase:
    """Known pulses of the third cycle in ps, one value a skew, repeated in cycles 1, 2 and 4."""

    up_delay: list
    up_width: list
    dn_delay: list
    dn_width: list
    gap_up_rise: list
    gap_up_fall: list
    gap_dn_rise: list
    gap_dn_fall: list
    glitch_up: list = dataclasses.field(default_factory=lambda: [0] * 5)
    glitch_dn: list = dataclasses.field(default_factory=lambda: [0] * 5)
    present: dict = dataclasses.field(default_factory=dict)
    third: dict = dataclasses.field(default_factory=dict)

    def edges(self, index):
        """Crossing times in s of every net's active edge and return edge in the third cycle."""
        up_on = THIRD_REF + self.up_delay[index] * 1e-12
        up_off = up_on + self.up_width[index] * 1e-12
        dn_on = THIRD_REF + self.dn_delay[index] * 1e-12
        dn_off = dn_on + self.dn_width[index] * 1e-12
        return {"up": (up_on, up_off),
                "upb": (up_on - self.gap_up_rise[index] * 1e-12, up_off + self.gap_up_fall[index] * 1e-12),
                "dn": (dn_on, dn_off),
                "dnb": (dn_on + self.gap_dn_rise[index] * 1e-12, dn_off - self.gap_dn_fall[index] * 1e-12)}

    def stub(self):
        lines = [f"iload vdd 0 pwl({' '.join(f'{time} {level}' for time, level in LOAD)})"]
        for net in ["up", "upb", "dn", "dnb"]:
            times = [self.edges(index)[net] for index in range(5)]
            lines += [f".param {net}_on = {pick([on for on, _ in times])}",
                      f".param {net}_off = {pick([off for _, off in times])}",
                      f".param {net}_all = {pick(self.present.get(net, [1] * 5))}",
                      f".param {net}_third = {pick(self.third.get(net, [1] * 5))}"]
            low = net.endswith("b")
            rest = "{vdd}" if low else "0"
            points = [(0, rest)]
            for cycle in range(4):
                shift = (cycle - 2) * PFD_PERIOD * 1e12
                height = f"{net}_all" + (f"*{net}_third" if cycle == 2 else "")
                active = f"{{vdd*(1-{height})}}" if low else f"{{vdd*{height}}}"
                points += [(f"{{{net}_on{shift - 10:+.1f}p}}", rest), (f"{{{net}_on{shift + 10:+.1f}p}}", active),
                           (f"{{{net}_off{shift - 10:+.1f}p}}", active), (f"{{{net}_off{shift + 10:+.1f}p}}", rest)]

                # second pulse between the third and fourth cycles
                if cycle == 2 and not low:
                    glitch = self.glitch_up if net == "up" else self.glitch_dn
                    lines.append(f".param {net}_glitch = {pick(glitch)}")
                    level = f"{{vdd*{net}_glitch}}"
                    points += [(seconds(GLITCH[0]), 0), (seconds(GLITCH[0] + EDGE), level),
                               (seconds(GLITCH[1]), level), (seconds(GLITCH[1] + EDGE), 0)]
            lines.append(pwl(net, net, points))
        return "\n".join(lines)

    def expected(self):
        figures = {}
        for index, label in enumerate(PFD_LABELS):
            figures[f"up_width_ps_skew_{label}"] = self.up_width[index]
            figures[f"dn_width_ps_skew_{label}"] = self.dn_width[index]
            figures[f"net_pulse_ps_skew_{label}"] = self.up_width[index] - self.dn_width[index]
        zero = self.edges(2)
        figures["upb_low_width_ps_skew_0"] = (zero["upb"][1] - zero["upb"][0]) * 1e12
        figures["dnb_low_width_ps_skew_0"] = (zero["dnb"][1] - zero["dnb"][0]) * 1e12
        figures["up_pair_gap_rise_ps"] = min(self.gap_up_rise)
        figures["up_pair_gap_fall_ps"] = min(self.gap_up_fall)
        figures["dn_pair_gap_rise_ps"] = min(self.gap_dn_rise)
        figures["dn_pair_gap_fall_ps"] = min(self.gap_dn_fall)
        figures["reset_width_ps"] = min(self.up_width[2], self.dn_width[2])
        figures["delay_ps"] = self.up_delay[2]
        figures["supply_power_uw"] = LOAD_UW
        figures["pfd_glitch_after_reset"] = max(self.glitch_up[2], self.glitch_dn[2])
        figures["pfd_failures"] = 0
        return figures


# Gaps of +20 ps and -15 ps, and the worst of every pair, sit at different
# skews, and the second case reverses each list.
PFD_FIRST = PfdCase(up_delay=[310, 230, 150, 190, 270], up_width=[180, 260, 170, 420, 1150],
                    dn_delay=[-850, -60, 160, 250, 1100], dn_width=[1200, 430, 210, 230, 240],
                    gap_up_rise=[-15, 20, 30, 25, 35], gap_up_fall=[35, 28, 40, 20, 30],
                    gap_dn_rise=[30, 25, -8, 35, 40], gap_dn_fall=[40, 35, 30, 25, 12],
                    glitch_up=[1, 1, 0, 1, 1])
PFD_SECOND = PfdCase(up_delay=[260, 180, 95, 140, 240], up_width=[240, 230, 210, 430, 1200],
                     dn_delay=[-900, -110, 120, 330, 1050], dn_width=[1150, 420, 170, 260, 180],
                     gap_up_rise=[35, 25, 30, 20, -15], gap_up_fall=[30, 20, 40, 28, 35],
                     gap_dn_rise=[40, 35, -8, 25, 30], gap_dn_fall=[12, 25, 30, 35, 40],
                     glitch_dn=[0, 0, 1, 0, 0])


@pytest.mark.parametrize("case", [PFD_FIRST, PFD_SECOND], ids=["first_order", "second_order"])
def test_pfd_reads_known_pulses(tmp_path, case):
    log, failed, figures = simulate(tmp_path, PFD, case.stub())
    assert not failed, log[-2000:]
    for name, value in case.expected().items():
        assert name in figures, f"{name} not printed"
        tolerance = 0.1 if name == "supply_power_uw" else 0.5
        assert figures[name] == pytest.approx(value, abs=tolerance), name


def pfd_fault(tmp_path, case):
    log, failed, figures = simulate(tmp_path, PFD, case.stub())
    assert failed
    assert figures.get("pfd_failures", 0) >= 1
    for name in ["up_pair_gap_rise_ps", "up_pair_gap_fall_ps", "dn_pair_gap_rise_ps", "dn_pair_gap_fall_ps",
                 "reset_width_ps", "delay_ps", "supply_power_uw"]:
        assert name not in figures, f"{name} printed after a failed measurement"
    return log


def test_pfd_missing_third_cycle_fails(tmp_path):
    """The up pair skips the measured cycle at one skew, while the fourth cycle is still simulated."""
    case = dataclasses.replace(PFD_FIRST, glitch_up=[0] * 5, third={"up": [1, 1, 1, 1, 0], "upb": [1, 1, 1, 1, 0]})
    log = pfd_fault(tmp_path, case)
    assert "Error: pfd width measurement failed at skew p1000" in log


def test_pfd_flat_dn_fails(tmp_path):
    case = dataclasses.replace(PFD_FIRST, present={"dn": [1, 0, 1, 1, 1]})
    log = pfd_fault(tmp_path, case)
    assert "Error: pfd width measurement failed at skew m200" in log


def test_pfd_flat_complement_fails(tmp_path):
    case = dataclasses.replace(PFD_FIRST, present={"dnb": [1, 1, 1, 0, 1]})
    log = pfd_fault(tmp_path, case)
    assert "Error: pfd gap measurement failed at skew p200" in log


# ----------------------------------------------------------------------------
# VCO bench
# ----------------------------------------------------------------------------
VCO = ROOT / "benches/vco.sp"
VCO_STOP = 16e-9
SETTLED = 6e-9
BIAS_LOAD = 10e3
GATES = ["gate1p", "gate1n", "gate2p", "gate2n"]
BANKS = [f"bank{bit}{side}" for bit in range(4) for side in "pn"]


def bits(band):
    return [VDD * ((band >> bit) & 1) for bit in range(4)]


@dataclasses.dataclass
class VcoCase:
    """A differential sine on outp and outn, excursions on the gate nodes, and a known core current.

    outn rests offset above outp, so each of the five core stress terms can be made the only worst.
    """

    frequency: float
    common: float
    amplitude: float
    start: float
    tail: float
    core_ma: float
    band: int
    vctrl: float
    gates: list
    banks: list
    offset: float = 0.0
    end: float = VCO_STOP
    missing: str = ""

    def sine(self):
        """Vertices of the differential half-signal: 32 a cycle, 0.1 of a step off the zero crossings."""
        step = 1 / (32 * self.frequency)
        times, values = [0.0, self.start], [0.0, 0.0]
        count = 1
        while times[-1] < VCO_STOP:
            time = self.start + (count - 0.9) * step
            envelope = min(1.0, (time - self.start) / 1e-9) if time < self.end else 0.0
            times.append(time)
            values.append(self.amplitude * envelope * math.sin(2 * math.pi * (count - 0.9) / 32))
            count += 1
        return np.array(times), np.array(values)

    def excursion(self, name, rest, height, peak):
        """A triangle of the given height at peak inside the measured cycles, and larger ones outside them."""
        points = [(0, rest), ("2.9n", rest), ("3n", rest - 2 * height), ("3.1n", rest),
                  (seconds(peak - 0.1e-9), rest), (seconds(peak), rest + height), (seconds(peak + 0.1e-9), rest),
                  ("13.4n", rest), ("13.5n", rest + 2 * height), ("13.6n", rest)]
        return pwl(name, name, [(time, f"{level:.6g}") for time, level in points], reference="vss", resistor="1")

    def stub(self):
        times, values = self.sine()
        outp = [(seconds(time), f"{self.common + value:.9g}") for time, value in zip(times, values)]
        outn = [(seconds(time), f"{self.common + self.offset - value:.9g}") for time, value in zip(times, values)]
        lines = [f"Rgen_load ibias 0 {BIAS_LOAD:g}", f"Rbias_load vdd_bias 0 {BIAS_LOAD:g}",
                 "Xvco vctrl band0 band1 band2 band3 tail_gate outp outn vdd_core 0 vco_known",
                 ".subckt vco_known vctrl band0 band1 band2 band3 tail_gate outp outn vdd vss",
                 "rtail_gate tail_gate vss 1meg",
                 f"icore vdd vss pwl(0 {self.core_ma + 4:g}m 4.9n {self.core_ma + 4:g}m 5n {self.core_ma:g}m)",
                 pwl("outp", "outp", outp, "vss", "1"), pwl("outn", "outn", outn, "vss", "1")]
        if self.missing != "tail":
            lines.append(f"vtail tail vss {self.tail:g}")
        for number, (name, height) in enumerate(zip(GATES, self.gates)):
            if name != self.missing:
                lines.append(self.excursion(name, self.vctrl, height, 7.6e-9 + 0.2e-9 * number))
        for number, (name, height) in enumerate(zip(BANKS, self.banks)):
            if name != self.missing:
                lines.append(self.excursion(name, bits(self.band)[number // 2], height, 7.5e-9 + 0.15e-9 * number))
        lines.append(".ends")
        return "\n".join(lines)

    def params(self):
        return [f"band={self.band}", f"vctrl={self.vctrl}"]

    def expected(self):
        times, values = self.sine()
        outp, outn = self.common + values, self.common + self.offset - values
        difference = outp - outn
        rising = [times[index - 1] - difference[index - 1] * (times[index] - times[index - 1])
                  / (difference[index] - difference[index - 1])
                  for index in range(1, len(times))
                  if difference[index - 1] < 0 <= difference[index] and times[index] > SETTLED]
        first, last = rising[0], rising[20]
        inside = (times > first) & (times < last)
        peak = difference[inside].max()
        # The bias generator's supply, which feeds Rgen_load, is left out of the power.
        bias_a = VDD / BIAS_LOAD
        core = max(np.abs(difference[inside]).max(), *(np.abs(wave[inside] - level).max()
                                                        for wave in (outp, outn) for level in (self.tail, VDD)))
        return {"freq_ghz": 20 / (last - first) / 1e9, "swing": outp[inside].max() - outp[inside].min(),
                "vcm": self.common + self.offset / 2, "tail_ma": self.core_ma,
                "power_mw": (self.core_ma * 1e-3 + bias_a) * VDD * 1e3,
                "startup_ns": first_crossing(times, difference, 0.9 * peak) * 1e9,
                "stress_varactor_v": max(abs(height) for height in self.gates),
                "stress_core_v": core, "stress_switch_v": max(abs(height) for height in self.banks)}


# Every worst figure comes from a different node or term in the two cases:
# the varactor and switch figures from the last node and then the first,
# the core figure from outn to the tail and then from outn to the supply.
VCO_FIRST = VcoCase(frequency=4.5e9, common=0.9, amplitude=0.35, start=2.5e-9, tail=0.1, core_ma=1.0, band=7,
                    vctrl=0.6, gates=[0.30, -0.45, 0.40, -0.55],
                    banks=[-0.70, -0.50, -0.95, -0.60, -0.80, -0.85, 0.90, 1.05], offset=0.05)
VCO_SECOND = VcoCase(frequency=3.9e9, common=0.55, amplitude=0.30, start=1.5e-9, tail=0.5, core_ma=2.5, band=10,
                     vctrl=0.45, gates=[0.62, -0.35, 0.25, -0.50],
                     banks=[1.10, 0.40, -0.75, -0.30, 0.85, 0.60, -0.90, -0.20], offset=-0.04)

# the other three core terms as the worst: outp to tail, outp to supply and the difference
VCO_CORE = [dataclasses.replace(VCO_FIRST, offset=-0.05), dataclasses.replace(VCO_SECOND, offset=0.04),
            dataclasses.replace(VCO_FIRST, common=0.6, amplitude=0.65)]


@pytest.mark.parametrize("case", [VCO_FIRST, VCO_SECOND, *VCO_CORE],
                         ids=["first_order", "second_order", "core_outp_tail", "core_outp_supply", "core_difference"])
def test_vco_reads_known_sine(tmp_path, case):
    log, failed, figures = simulate(tmp_path, VCO, case.stub(), case.params())
    assert not failed, log[-2000:]
    for name, value in case.expected().items():
        assert name in figures, f"{name} not printed"
        tolerance = 1e-4 if name == "freq_ghz" else 1e-3
        assert figures[name] == pytest.approx(value, abs=tolerance), name


@pytest.mark.parametrize("change", [{"amplitude": 0.0}, {"end": 8e-9}, {"missing": "gate2n"}, {"missing": "bank3n"},
                                    {"missing": "tail"}], ids=["flat", "stops_early", "no_gate2n", "no_bank3n", "no_tail"])
def test_vco_broken_input_fails(tmp_path, change):
    case = dataclasses.replace(VCO_FIRST, **change)
    log, failed, figures = simulate(tmp_path, VCO, case.stub(), case.params())
    assert failed
    assert re.search(r"(?m)^Error", log)
    for name in ["stress_varactor_v", "stress_core_v", "stress_switch_v"]:
        assert name not in figures, f"{name} printed after a failed measurement"


# ----------------------------------------------------------------------------
# Window detector bench
# ----------------------------------------------------------------------------
WINDOW = ROOT / "benches/window_detector.sp"
WINDOW_SKEWS = [skew * 1e-9 for skew in make_window_bench.SKEWS_NS]
WINDOW_PERIOD = 6.6667e-9
LISTED = range(2, 16)
REF_STAIR = range(16, 42)
DIV_STAIR = range(42, 68)
PFD_DELAY = 120e-12
PFD_RESET = 150e-12
DRIVEN = [(difference * 1e-9, overlap * 1e-9) for difference, overlap in make_window_bench.DRIVEN]

# The stand-in PFD turns a skew into 0.96 of it in width difference, so the
# thresholds differ from the skews the bench steps through.
PFD_GAIN = 0.96


def pulse_pair(points_up, points_dn, up_on, dn_on, off):
    for points, on in [(points_up, up_on), (points_dn, dn_on)]:
        points += [(on - 10e-12, 0), (on + 10e-12, 1), (off - 10e-12, 1), (off + 10e-12, 0)]


def flag_step(points, cycle, level):
    change = 2e-9 + cycle * WINDOW_PERIOD + 25e-12 + WINDOW_PERIOD + 0.5e-9
    points += [(change, points[-1][1]), (change + 50e-12, level)]


@dataclasses.dataclass
class WindowCase:
    """Flags raised above a threshold of skew, one for ref leading and one for div leading, in ns.

    The driven detector flags on the same thresholds applied to its width difference. resets and
    overlaps narrow the pair of one PFD or driven cycle to a given width in s.
    """

    ref_threshold: float
    div_threshold: float
    flag_changes: dict = dataclasses.field(default_factory=dict)
    driven_flag_changes: dict = dataclasses.field(default_factory=dict)
    skipped: tuple = ()
    driven_skipped: tuple = ()
    resets: dict = dataclasses.field(default_factory=dict)
    overlaps: dict = dataclasses.field(default_factory=dict)

    def flagged(self, cycle):
        if cycle in self.flag_changes:
            return self.flag_changes[cycle]
        skew = WINDOW_SKEWS[cycle] * 1e9
        return int(skew > self.ref_threshold or -skew > self.div_threshold)

    def driven_flagged(self, cycle):
        if cycle in self.driven_flag_changes:
            return self.driven_flag_changes[cycle]
        difference = DRIVEN[cycle][0] * 1e9
        return int(difference > self.ref_threshold or -difference > self.div_threshold)

    def pfd_pair(self, cycle):
        up_on = 2e-9 + cycle * WINDOW_PERIOD + 25e-12 + PFD_DELAY
        dn_on = up_on + PFD_GAIN * WINDOW_SKEWS[cycle]
        return up_on, dn_on, max(up_on, dn_on) + self.resets.get(cycle, PFD_RESET)

    def driven_pair(self, cycle):
        up_on, dn_on, _ = (edge * 1e-9 for edge in make_window_bench.driven_edges(cycle))
        return up_on, dn_on, max(up_on, dn_on) + self.overlaps.get(cycle, DRIVEN[cycle][1])

    def stub(self):
        nets = {name: [(0, 0)] for name in ["up", "dn", "flag", "up_narrow", "dn_narrow", "flag_narrow"]}
        for cycle in range(len(WINDOW_SKEWS)):
            if cycle not in self.skipped:
                pulse_pair(nets["up"], nets["dn"], *self.pfd_pair(cycle))
            flag_step(nets["flag"], cycle, self.flagged(cycle))
        for cycle in range(len(DRIVEN)):
            if cycle not in self.driven_skipped:
                pulse_pair(nets["up_narrow"], nets["dn_narrow"], *self.driven_pair(cycle))
            flag_step(nets["flag_narrow"], cycle, self.driven_flagged(cycle))
        return "\n".join(pwl(net, net, [(seconds(time), "{vdd}" if level else "0") for time, level in points])
                         for net, points in nets.items())

    def threshold(self, cycles):
        for cycle in cycles[1:]:
            if self.flagged(cycle) and not self.flagged(cycle - 1):
                return PFD_GAIN * 0.5e9 * (abs(WINDOW_SKEWS[cycle - 1]) + abs(WINDOW_SKEWS[cycle]))
        raise AssertionError("no flag step")

    def guard_errors(self):
        """Cycles from the second on whose flag disagrees with their width difference outside 0.4 to 0.65 ns."""
        judged = [(PFD_GAIN * abs(WINDOW_SKEWS[cycle]), self.flagged(cycle)) for cycle in range(1, len(WINDOW_SKEWS))]
        judged += [(abs(DRIVEN[cycle][0]), self.driven_flagged(cycle)) for cycle in range(1, len(DRIVEN))]
        return sum((flag and difference < 0.4e-9) or (not flag and difference > 0.65e-9) for difference, flag in judged)

    def expected(self):
        figures = {f"flag_cycle{cycle - 1}": self.flagged(cycle) for cycle in LISTED}
        figures["flag_errors"] = sum(self.flagged(cycle) != (abs(WINDOW_SKEWS[cycle]) > 0.5e-9) for cycle in LISTED)
        figures["threshold_ref_lead_ns"] = self.threshold(REF_STAIR)
        figures["threshold_div_lead_ns"] = self.threshold(DIV_STAIR)
        figures["order_errors_ref_leads"] = 0
        figures["order_errors_div_leads"] = 0
        figures["pfd_overlap_ps"] = 1e12 * min(self.resets.get(cycle, PFD_RESET) for cycle in range(1, len(WINDOW_SKEWS)))
        figures["driven_overlap_ps"] = 1e12 * min(self.overlaps.get(cycle, DRIVEN[cycle][1])
                                                  for cycle in range(1, len(DRIVEN)))
        figures["guard_flag_errors"] = self.guard_errors()
        figures["window_measure_failures"] = 0
        return figures


# The two cases swap which direction flags first, and each misses some of
# the listed cycles. The narrowest PFD and driven pairs are early in the
# first case and late in the second.
WINDOW_FIRST = WindowCase(ref_threshold=0.49, div_threshold=0.57, resets={20: 130e-12, 90: 140e-12},
                          overlaps={4: 80e-12, 27: 95e-12})
WINDOW_SECOND = WindowCase(ref_threshold=0.61, div_threshold=0.43, resets={20: 140e-12, 90: 120e-12},
                           overlaps={4: 95e-12, 27: 70e-12})


def test_window_bench_matches_generator():
    assert WINDOW.read_text() == make_window_bench.deck()


@pytest.mark.parametrize("case", [WINDOW_FIRST, WINDOW_SECOND], ids=["first_order", "second_order"])
def test_window_reads_known_flags(tmp_path, case):
    log, failed, figures = simulate(tmp_path, WINDOW, case.stub())
    assert not failed, log[-2000:]
    for name, value in case.expected().items():
        assert name in figures, f"{name} not printed"
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def window_fault(tmp_path, case):
    log, failed, figures = simulate(tmp_path, WINDOW, case.stub())
    assert failed
    assert "threshold_ref_lead_ns" not in figures and "threshold_div_lead_ns" not in figures
    assert "pfd_overlap_ps" not in figures and "driven_overlap_ps" not in figures
    assert figures.get("window_measure_failures", 0) >= 1
    return log, figures


def test_window_flag_twice_in_staircase_fails(tmp_path):
    log, figures = window_fault(tmp_path, dataclasses.replace(WINDOW_FIRST, flag_changes={19: 1}))
    assert figures["order_errors_ref_leads"] == 1
    assert "Error: no single flag step in the ref_leads staircase" in log


def test_window_flat_flag_fails(tmp_path):
    log, figures = window_fault(tmp_path, dataclasses.replace(WINDOW_FIRST, ref_threshold=9, div_threshold=9))
    assert "Error: no single flag step in the ref_leads staircase" in log
    assert "Error: no single flag step in the div_leads staircase" in log


def test_window_missing_pulses_at_step_fail(tmp_path):
    """The PFD skips the first flagged cycle of the ref staircase, so no width can be read there."""
    window_fault(tmp_path, dataclasses.replace(WINDOW_FIRST, skipped=(26,)))


def test_window_missing_driven_pair_fails(tmp_path):
    log, _ = window_fault(tmp_path, dataclasses.replace(WINDOW_FIRST, driven_skipped=(12,)))
    assert "Error: driven cycle 12 has no whole pulse pair or flag" in log


def guard_fault(tmp_path, case, errors):
    """A flag outside the guard band fails the run but leaves the measurements printed."""
    log, failed, figures = simulate(tmp_path, WINDOW, case.stub())
    assert failed
    assert "Error: window detector flags disagree with the guard band" in log
    for name, value in case.expected().items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name
    assert figures["guard_flag_errors"] == errors
    return log


def test_window_stale_flag_fails(tmp_path):
    """A settling cycle 30 ps off is flagged, as after a stale first edge."""
    cycle = 68 + 11
    assert abs(WINDOW_SKEWS[cycle] - 0.03e-9) < 1e-15
    log = guard_fault(tmp_path, dataclasses.replace(WINDOW_FIRST, flag_changes={cycle: 1}), 1)
    assert f"Error: pfd cycle {cycle} flagged" in log


def test_window_missed_narrow_flags_fail(tmp_path):
    """The driven detector misses both 0.7 ns cycles, one of each sign, as with a sample clock too narrow."""
    missed = {cycle: 0 for cycle, (difference, _) in enumerate(DRIVEN) if abs(abs(difference) - 0.7e-9) < 1e-15}
    assert len(missed) == 2
    log = guard_fault(tmp_path, dataclasses.replace(WINDOW_SECOND, driven_flag_changes=missed), 2)
    for cycle in missed:
        assert f"Error: driven cycle {cycle} not flagged" in log
