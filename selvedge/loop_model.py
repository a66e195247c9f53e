# ----------------------------------------------------------------------------
# loop_model.py  Linear phase-domain model of the charge-pump loop
# ----------------------------------------------------------------------------
import dataclasses
import math

import numpy as np


@dataclasses.dataclass(frozen=True)
class Loop:
    """Loop values in SI units. KVCO is in Hz/V at the VCO output, Icp in A."""

    r_ohm: float
    c1_f: float
    c2_f: float
    icp_a: float
    kvco_hz_per_v: float
    fref_hz: float
    divide_ratio: float = 32
    extra_delay_s: float = 0.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"loop parameter {field.name} must be a number, not {value!r}")
            if value < 0 or value == 0 and field.name != "extra_delay_s":
                raise ValueError(f"loop parameter {field.name} must be positive, not {value!r}")

    # The PFD and pump deliver one charge packet a reference period. Its
    # average over the period, a zero-order hold, is taken as a pure delay of
    # half a period, exp(-s T/2). A delay inside the loop, such as the
    # dividers' from a VCO edge to div_out, adds to it.
    @property
    def delay_s(self):
        return 0.5 / self.fref_hz + self.extra_delay_s


# ----------------------------------------------------------------------------
# Transfer functions, s = j 2 pi f
# ----------------------------------------------------------------------------
def filter_impedance(loop, s):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))"""
    series = loop.c1_f * loop.c2_f / (loop.c1_f + loop.c2_f)
    return (1 + s * loop.r_ohm * loop.c1_f) / (s * (loop.c1_f + loop.c2_f) * (1 + s * loop.r_ohm * series))


def open_loop(loop, frequency_hz, delay=True):
    """L(s) = Icp/(2 pi) Z(s) 2 pi KVCO / (s N), times exp(-s T/2) when delay is set."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    gain = loop.icp_a * filter_impedance(loop, s) * loop.kvco_hz_per_v / (s * loop.divide_ratio)
    return gain * np.exp(-s * loop.delay_s) if delay else gain


def bandwidth_hz(loop):
    """Open-loop unity-gain frequency. |L| falls monotonically, so a bisection on log f finds it."""
    low, high = 1.0, 100 * loop.fref_hz
    if not abs(open_loop(loop, low)) > 1 > abs(open_loop(loop, high)):
        raise ValueError("the open-loop gain does not cross unity between 1 Hz and 100 fref")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(loop, middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin_deg(loop, delay=True):
    """180 degrees plus the phase of L at the crossover; the delay leaves |L| as it is."""
    crossover = bandwidth_hz(loop)
    return 180 + math.degrees(np.angle(open_loop(loop, crossover, delay)))


# ----------------------------------------------------------------------------
# Noise transfers to the VCO output phase
# ----------------------------------------------------------------------------
def reference_to_output(loop, frequency_hz):
    """Output phase over reference phase, N L / (1 + L)."""
    gain = open_loop(loop, frequency_hz)
    return loop.divide_ratio * gain / (1 + gain)


def pump_to_output(loop, frequency_hz):
    """Output phase (rad) over pump noise current (A), 2 pi N / Icp L / (1 + L)."""
    return 2 * np.pi / loop.icp_a * reference_to_output(loop, frequency_hz)


def resistor_to_output(loop, frequency_hz):
    """Output phase (rad) over a noise voltage in series with R (V)."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    series = loop.c1_f * loop.c2_f / (loop.c1_f + loop.c2_f)
    at_vctrl = loop.c1_f / (loop.c1_f + loop.c2_f) / (1 + s * loop.r_ohm * series)
    return 2 * np.pi * loop.kvco_hz_per_v / s * at_vctrl / (1 + open_loop(loop, frequency_hz))


def vco_to_output(loop, frequency_hz):
    """Output phase over the free-running VCO's phase, 1 / (1 + L)."""
    return 1 / (1 + open_loop(loop, frequency_hz))


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------
def step_response(loop, cycles=60, steps_per_cycle=400):
    """(time in s, phase error at the PFD as a fraction of the step) after a reference phase step at t = 0.

    The states are the C2 node, the C1 plate and the divided phase, integrated
    by fourth-order Runge-Kutta. The pump current lags the error by the
    sampling delay, read from the stored error by linear interpolation.
    """
    step = 1 / (loop.fref_hz * steps_per_cycle)
    count = cycles * steps_per_cycle
    lag = loop.delay_s / step
    time = np.arange(count + 1) * step
    error = np.empty(count + 1)
    vctrl, plate, phase = 0.0, 0.0, 0.0
    gain = 2 * np.pi * loop.kvco_hz_per_v / loop.divide_ratio

    def error_at(index):
        place = index - lag
        if place < 0:
            return 0.0
        low = int(place)
        fraction = place - low
        return error[low] if fraction == 0 else (1 - fraction) * error[low] + fraction * error[low + 1]

    def slope(state, current):
        node, zero, _ = state
        through_r = (node - zero) / loop.r_ohm
        return np.array([(current - through_r) / loop.c2_f, through_r / loop.c1_f, gain * node])

    state = np.array([vctrl, plate, phase])
    for index in range(count + 1):
        error[index] = 1.0 - state[2] / (2 * np.pi)
        if index == count:
            break
        # The delayed error at the half step is known only when the lag spans a step.
        start = loop.icp_a * error_at(index)
        end = loop.icp_a * error_at(index + 1) if lag >= 1 else start
        middle = 0.5 * (start + end)
        k1 = slope(state, start)
        k2 = slope(state + 0.5 * step * k1, middle)
        k3 = slope(state + 0.5 * step * k2, middle)
        k4 = slope(state + step * k3, end)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return time, error
