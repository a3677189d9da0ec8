# ---------------------------------------------------------------------------
# test_first_pair.py -- timing of the first pair after power-up
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import first_pair
from benches.measure import MeasureError, Phase


def test_ready_time_on_the_ramp():
    assert first_pair.ready_us(1.45) == pytest.approx(5.0)
    assert first_pair.ready_us(1.55) == pytest.approx(5.0 * 1.45 / 1.55)
    assert first_pair.ready_us(1.30) == pytest.approx(5.0)


def test_start_at_once_is_in_the_first_rest_cycle():
    timing = first_pair.timing(1.55, at_once=True)
    assert timing.ramp_us == 5.0
    assert timing.rstn_us == 7.0
    assert timing.start_us == 28.0

    # reset synchronizer: two rising edges after RST_N, REST on the third
    period = 1e6 / 150e3
    edges = [period * index for index in range(10) if period * index > timing.rstn_us]
    assert edges[2] < timing.start_us < edges[2] + period


def test_start_after_the_wait_counts_from_vdd_at_1v45():
    timing = first_pair.timing(1.65, wait_us=200)
    assert timing.start_us == pytest.approx(5.0 * 1.45 / 1.65 + 200)


def test_first_step_inside_the_phase():
    time = np.linspace(0, 100e-6, 10001)
    step = np.where((time > 70e-6) & (time < 70.5e-6), 1.5, 0.0)
    step[(time > 5e-6) & (time < 5.5e-6)] = 1.5
    phase = Phase(start=10e-6, end=90e-6, steps=1, charge_nc=2.3, cathodic=True)
    assert first_pair.first_step(time, step, phase, 1.5) == pytest.approx(70e-6, abs=1e-8)
    with pytest.raises(MeasureError):
        first_pair.first_step(time, np.zeros_like(time), phase, 1.5)
