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
