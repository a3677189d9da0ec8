# ---------------------------------------------------------------------------
# test_open_electrode.py -- watchdog figures from bridge and FAULT waves
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import measure
from benches.open_electrode import watchdog_figures

VDD = 1.5


def wave(time, windows):
    signal = np.zeros_like(time)
    for start, end in windows:
        signal[(time >= start) & (time < end)] = VDD
    return signal


TIME = np.linspace(0, 700e-6, 7001)


def test_watchdog_that_fires():
    p2 = wave(TIME, [(20e-6, 320e-6)])
    p1 = wave(TIME, [])
    fault = wave(TIME, [(321e-6, 1)])
    fault_set, cathodic_us, anodic = watchdog_figures(TIME, p1, p2, fault, VDD)
    assert fault_set == 1
    assert cathodic_us == pytest.approx(300.0, abs=0.2)
    assert anodic == 0


def test_dead_watchdog_reads_the_whole_run():
    p2 = wave(TIME, [(20e-6, 1)])
    fault_set, cathodic_us, anodic = watchdog_figures(TIME, wave(TIME, []), p2,
                                                      wave(TIME, []), VDD)
    assert (fault_set, anodic) == (0, 0)
    assert cathodic_us == pytest.approx(680.0, abs=0.2)


def test_anodic_phase_after_the_cathodic_is_counted():
    p2 = wave(TIME, [(20e-6, 120e-6)])
    p1 = wave(TIME, [(180e-6, 280e-6)])
    fault_set, cathodic_us, anodic = watchdog_figures(TIME, p1, p2, wave(TIME, []), VDD)
    assert (fault_set, anodic) == (0, 1)
    assert cathodic_us == pytest.approx(100.0, abs=0.2)


def test_no_cathodic_phase_fails():
    with pytest.raises(measure.MeasureError):
        watchdog_figures(TIME, wave(TIME, []), wave(TIME, []), wave(TIME, []), VDD)


def test_garbled_waves_fail():
    with pytest.raises(measure.MeasureError):
        watchdog_figures(TIME, wave(TIME, []), wave(TIME, [(20e-6, 1)])[:-5],
                         wave(TIME, []), VDD)
