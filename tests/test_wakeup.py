# ---------------------------------------------------------------------------
# test_wakeup.py -- settling of a bias net to its final voltage
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import wakeup
from benches.measure import MeasureError

FINAL = 1.05
TOLERANCE = 1e-3


def exponential(tau, start=5e-6, step=0.1):
    """Net that jumps by step at start and decays back to FINAL."""
    time = np.linspace(0, 60e-6, 60001)
    signal = FINAL + step * np.exp(-np.clip(time - start, 0, None) / tau)
    signal[time < start] = FINAL
    return time, signal


def test_first_order_settles_in_tau_log_of_step_over_tolerance():
    time, signal = exponential(1e-6)
    expected = 1e-6 * np.log(0.1 / TOLERANCE)
    assert wakeup.settle_time(time, signal, 5e-6, TOLERANCE) == pytest.approx(expected, abs=2e-9)


def test_step_from_below_is_timed_too():
    time, signal = exponential(2e-6, step=-0.05)
    expected = 2e-6 * np.log(0.05 / TOLERANCE)
    assert wakeup.settle_time(time, signal, 5e-6, TOLERANCE) == pytest.approx(expected, abs=4e-9)


def test_late_settling_fails():
    time, signal = exponential(8e-6)
    with pytest.raises(MeasureError):
        wakeup.settle_time(time, signal, 5e-6, TOLERANCE)


def test_short_run_fails():
    time, signal = exponential(1e-6)
    with pytest.raises(MeasureError):
        wakeup.settle_time(time[:20000], signal[:20000], 5e-6, TOLERANCE)


def test_zero_tolerance_fails():
    time, signal = exponential(1e-6)
    with pytest.raises(MeasureError):
        wakeup.settle_time(time, signal, 5e-6, 0.0)


def test_gate_tolerance_is_thermal_voltage_times_log_1_02():
    assert wakeup.gate_tolerance(27.0) == pytest.approx(0.025865 * 0.0198026, rel=1e-4)
    assert wakeup.gate_tolerance(70.0) > wakeup.gate_tolerance(0.0)


def held_then_released(held=0.08, tau=1e-6, start=5e-6):
    """Net held at FINAL + held until start, then relaxing to FINAL."""
    time = np.linspace(0, 60e-6, 60001)
    signal = FINAL + held * np.exp(-np.clip(time - start, 0, None) / tau)
    return time, signal


def test_start_state_reads_the_held_level_and_its_error():
    time, signal = held_then_released(held=0.08)
    level, error = wakeup.start_state(time, signal, 5e-6)
    assert level == pytest.approx(FINAL + 0.08, abs=1e-9)
    assert error == pytest.approx(0.08, abs=1e-6)


def test_start_state_keeps_the_sign_of_a_low_start():
    time, signal = held_then_released(held=-0.03)
    assert wakeup.start_state(time, signal, 5e-6)[1] == pytest.approx(-0.03, abs=1e-6)


def test_start_state_before_the_run_fails():
    time, signal = held_then_released()
    with pytest.raises(MeasureError):
        wakeup.start_state(time, signal, 0.05e-6)


def test_start_state_of_a_short_run_fails():
    time, signal = held_then_released()
    with pytest.raises(MeasureError):
        wakeup.start_state(time[:20000], signal[:20000], 5e-6)


def test_run_covers_the_anodic_window_at_the_slowest_step():
    anodic = 40.0 + wakeup.sim.STEP_US_MAX + 12 * 1e6 / wakeup.sim.CLOCK_HZ
    assert wakeup.STOP_US >= anodic + wakeup.FINAL_TO_US
    assert wakeup.STOP_US < wakeup.sim.pair_stop_us(1)
