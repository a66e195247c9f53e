# ----------------------------------------------------------------------------
# tuning.py  VCO frequency lag after a step of vctrl
# ----------------------------------------------------------------------------
import math

import numpy as np

from selvedge.waves import MeasurementError, crossings, read_wrdata

PROBES = ["v(outp)", "v(outn)"]

# Cycles from 2 ns before the step, fit from 2 ns after it
LEAD = 2e-9
FIT_DELAY = 2e-9
STOP_MARGIN = 2e-9
LEAST_CYCLES = 40
LEAST_BEFORE = 4
LEAST_FITTED = 40

# Lag grid, 5 % apart from 0.25 ns to twice the run after the step
SHORTEST_LAG = 0.25e-9
LAG_RATIO = 1.05
SETTLED_LAGS = 5

# Share of the settled change at 10 ns and 40 ns, from the cycles within 1 ns
CHECKPOINTS = (10e-9, 40e-9)
CHECKPOINT_HALF_WIDTH = 1e-9
LEAST_NEAR = 4

FIGURES = ["tuning_freq_ghz", "tuning_step_mhz", "tuning_gain_mhz_per_v", "tuning_prompt_fraction", "tuning_lag_ns",
           "tuning_fraction_10ns", "tuning_fraction_40ns", "tuning_fit_rms_mhz"]


# ----------------------------------------------------------------------------
# Cycles of one run
# ----------------------------------------------------------------------------
def cycles(path, tstep, tstop):
    """(mid-cycle times, frequencies) of every whole cycle from 2 ns before the step to the last rising edge."""
    try:
        table = read_wrdata(path, PROBES)
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    rises = crossings(table["time"], table["v(outp)"] - table["v(outn)"], 0.0)
    rises = rises[rises >= tstep - LEAD]
    if len(rises) < 2 or rises[-1] < tstop - STOP_MARGIN:
        raise MeasurementError(f"{path}: the oscillation stopped around the step")
    periods = np.diff(rises)
    if len(periods) < LEAST_CYCLES:
        raise MeasurementError(f"{path}: the oscillation stopped around the step, {len(periods)} cycles")
    if np.any(periods <= 0):
        raise MeasurementError(f"{path}: two rising edges at one time")
    return rises[:-1] + periods / 2, 1 / periods


# ----------------------------------------------------------------------------
# Lag fit
# ----------------------------------------------------------------------------
def lag_scores(after, change, taus):
    """Share of the variance of change that F + b exp(-after / tau) explains, up to a constant, at each tau."""
    shapes = np.exp(-after[None, :] / taus[:, None])
    centred = shapes - shapes.mean(axis=1, keepdims=True)
    spread = np.mean(centred ** 2, axis=1)
    product = np.mean(centred * (change - change.mean()), axis=1)
    return product ** 2 / spread


def fit_lag(after, change, span):
    """(settled change F, exponential part b, tau, rms residual) of F + b exp(-after / tau)."""
    steps = math.ceil(math.log(2 * span / SHORTEST_LAG) / math.log(LAG_RATIO)) + 1
    scores = lag_scores(after, change, SHORTEST_LAG * LAG_RATIO ** np.arange(steps))
    best = int(np.argmax(scores))
    if not 1 <= best <= steps - 2 or not np.all(np.isfinite(scores)):
        raise MeasurementError("the lag time constant lies outside 0.25 ns to twice the run after the step")

    # parabola through the best three, in the log of tau
    low, peak, high = scores[best - 1:best + 2]
    offset = 0.5 * (low - high) / (low - 2 * peak + high)
    tau = SHORTEST_LAG * LAG_RATIO ** (best + offset)

    shape = np.exp(-after / tau)
    centred = shape - shape.mean()
    slope = np.mean(centred * (change - change.mean())) / np.mean(centred ** 2)
    settled = change.mean() - slope * shape.mean()
    residual = math.sqrt(np.mean((change - settled - slope * shape) ** 2))
    return settled, slope, tau, residual


# ----------------------------------------------------------------------------
# Step measurement
# ----------------------------------------------------------------------------
def measure(stepped, held, tstep, tstop, vstep):
    """Tuning figures of the stepped and held waveform files of benches/vco_step.sp.

    Cycle k of the stepped run is compared with cycle k of the held run, and
    the change is given at the held run's mid-cycle times."""
    if vstep == 0:
        raise MeasurementError("a step of 0 V gives no tuning figures")
    _, step_freq = cycles(stepped, tstep, tstop)
    times, held_freq = cycles(held, tstep, tstop)
    count = min(len(times), len(step_freq))
    times, held_freq = times[:count], held_freq[:count]
    change = step_freq[:count] - held_freq

    before = times < tstep
    fitted = times >= tstep + FIT_DELAY
    if before.sum() < LEAST_BEFORE or fitted.sum() < LEAST_FITTED:
        raise MeasurementError("too few cycles before or after the step")

    span = tstop - tstep
    settled, slope, tau, residual = fit_lag(times[fitted] - tstep, change[fitted], span)
    if settled * vstep <= 0:
        raise MeasurementError("the frequency did not follow the step of vctrl")
    if SETTLED_LAGS * tau > span:
        raise MeasurementError("the run ends within five lag time constants of the step")

    fractions = []
    for delay in CHECKPOINTS:
        near = np.abs(times - tstep - delay) < CHECKPOINT_HALF_WIDTH
        if near.sum() < LEAST_NEAR:
            raise MeasurementError("the run ends before 41 ns after the step")
        fractions.append(change[near].mean() / settled)

    figures = {"tuning_freq_ghz": held_freq[before].mean() / 1e9,
               "tuning_step_mhz": settled / 1e6,
               "tuning_gain_mhz_per_v": settled / vstep / 1e6,
               "tuning_prompt_fraction": (settled + slope) / settled,
               "tuning_lag_ns": tau * 1e9,
               "tuning_fraction_10ns": fractions[0],
               "tuning_fraction_40ns": fractions[1],
               "tuning_fit_rms_mhz": residual / 1e6}
    if not all(math.isfinite(value) for value in figures.values()):
        raise MeasurementError("a tuning figure is not finite")
    return figures
