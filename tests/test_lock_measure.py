# ----------------------------------------------------------------------------
# test_lock_measure.py  Known answers for the lock transient's figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from selvedge.lock import lock_run
from selvedge.waves import MeasurementError, read_wrdata

VDD = 1.2
PERIOD = 1 / 150e6
START = 10e-9
EDGE = 50e-12


def square(time, rises, duty, period=PERIOD):
    """0 to VDD pulses with linear edges, rising at rises, high for duty of a period."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE, 0, 1)
        down = np.clip((time - rise - duty * period) / EDGE, 0, 1)
        value += VDD * (up - down)
    return value


def record(errors, flagged=(), cycles=40, current=-5e-3, div_duty=0.6):
    """A synthetic run: reference rising every period from START, div offset by errors[k] (div minus ref)."""
    time = np.arange(0, START + (cycles + 1.5) * PERIOD, 2e-12)
    ref_rises = START + PERIOD * np.arange(cycles + 2)
    div_rises = ref_rises[:len(errors)] + np.asarray(errors)
    flag = np.zeros_like(time)
    for cycle in flagged:
        # The register shows cycle k during the period after reference edge k + 1.
        flag[(time > ref_rises[cycle + 1] + 0.1e-9) & (time < ref_rises[cycle + 2])] = VDD
    return {"time": time, "ref": square(time, ref_rises, 0.3), "div": square(time, div_rises, div_duty),
            "flag": flag, "vctrl": np.full_like(time, 0.6), "i_vdd": np.full_like(time, current),
            "v_vdd": np.full_like(time, VDD)}


def settling(cycles=41, first=1.0e-9, last=20e-12):
    return first * (last / first) ** (np.arange(cycles) / (cycles - 5)).clip(max=1)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_settling_run():
    run = lock_run(record(settling(), flagged=[3, 30, 35]), VDD, PERIOD)
    assert run.initial_phase_error_ns == pytest.approx(1.0, rel=0.01)
    assert run.final_phase_error_ps == pytest.approx(20.0, rel=0.02)
    assert run.flagged_cycles_last16 == 2
    assert run.power_mw == pytest.approx(6.0, rel=0.01)
    assert len(run.phase_error) == 40


def test_sign_follows_div_lagging_or_leading():
    lagging = lock_run(record(np.full(41, 0.7e-9)), VDD, PERIOD)
    leading = lock_run(record(np.full(41, -0.7e-9)), VDD, PERIOD)
    assert lagging.phase_error[0] == pytest.approx(0.7e-9, rel=0.01)
    assert leading.phase_error[0] == pytest.approx(-0.7e-9, rel=0.01)
    assert leading.initial_phase_error_ns == pytest.approx(0.7, rel=0.01)


def test_rising_edges_not_falling():
    # With a 30 % reference and a 60 % div, falling edges would read 2 ns more error.
    run = lock_run(record(np.full(41, 50e-12), div_duty=0.6), VDD, PERIOD)
    assert run.final_phase_error_ps == pytest.approx(50.0, rel=0.02)


def test_last_cycle_flag_counts_and_cycle_23_does_not():
    assert lock_run(record(settling(), flagged=[39]), VDD, PERIOD).flagged_cycles_last16 == 1
    assert lock_run(record(settling(), flagged=[23]), VDD, PERIOD).flagged_cycles_last16 == 0
    assert lock_run(record(settling(), flagged=[24]), VDD, PERIOD).flagged_cycles_last16 == 1


def test_final_error_averages_the_last_four_cycles():
    errors = np.full(41, 10e-12)
    errors[36:40] = [40e-12, -80e-12, 120e-12, -160e-12]
    assert lock_run(record(errors), VDD, PERIOD).final_phase_error_ps == pytest.approx(100.0, rel=0.02)


def test_counting_starts_after_start():
    # Two earlier cycles, 0.3 ns off, come before the pump is enabled and are not counted.
    errors = np.concatenate([[0.3e-9, 0.3e-9], settling()])
    run = lock_run(record(errors, cycles=42), VDD, PERIOD, start=START + 1.5 * PERIOD)
    assert run.initial_phase_error_ns == pytest.approx(1.0, rel=0.01)
    assert run.ref_edges[0] == pytest.approx(START + 2 * PERIOD, abs=0.1e-9)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_stuck_div_fails():
    waves = record(settling())
    waves["div"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError):
        lock_run(waves, VDD, PERIOD)


def test_missing_div_edge_fails():
    waves = record(settling())
    errors = settling()
    rises = START + PERIOD * np.arange(41) + errors
    waves["div"] = square(waves["time"], np.delete(rises, 20), 0.6)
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
