# ---------------------------------------------------------------------------
# test_measure.py -- phase charge, steps, balance and INL
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError, Pair, Phase

VDD = 1.5


def pulse_train(time, edges, width, high=VDD):
    signal = np.zeros_like(time)
    for edge in edges:
        signal[(time >= edge) & (time < edge + width)] = high
    return signal


def two_phase_run(cathodic_volts=3.0, anodic_volts=3.0):
    """EN_MON high 10-20 us and 30-40 us, current 9 us in each."""
    time = np.linspace(0, 50e-6, 50001)
    enable = pulse_train(time, [10e-6, 30e-6], 10e-6)
    v_e1 = np.zeros_like(time)
    v_e2 = np.zeros_like(time)
    v_e2[(time >= 10e-6) & (time < 19e-6)] = cathodic_volts
    v_e1[(time >= 30e-6) & (time < 39e-6)] = anodic_volts
    step = pulse_train(time, [12e-6, 15e-6, 25e-6, 33e-6, 36e-6, 38e-6], 0.5e-6)
    return time, v_e1, v_e2, enable, step


# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------

def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.crossings(time, signal, 0.5, rising=True) == pytest.approx([0.25])
    assert measure.crossings(time, signal, 0.5, rising=False) == pytest.approx([2.75])


def test_integrate_known_area():
    time = np.linspace(0, 1, 101)
    assert measure.integrate(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0, rel=1e-9)
    assert measure.integrate(time, 2 * time, 0.5, 1.0) == pytest.approx(0.75, rel=1e-6)


@pytest.mark.parametrize("time, signal", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_garbled_waveforms_fail(time, signal):
    with pytest.raises(MeasureError):
        measure.crossings(time, signal, 0.5)


# ---------------------------------------------------------------------------
# One pair
# ---------------------------------------------------------------------------

def test_pair_charges_steps_and_direction():
    pair = measure.pair_from_waveforms(3, *two_phase_run(3.0, 2.0), VDD)
    assert len(pair.phases) == 2
    cathodic, anodic = pair.phases

    # 30 uA for 9 us, then 20 uA for 9 us
    assert cathodic.charge_nc == pytest.approx(0.27, rel=1e-3)
    assert anodic.charge_nc == pytest.approx(0.18, rel=1e-3)
    assert cathodic.cathodic and not anodic.cathodic

    # the STEP at 25 us falls between the windows
    assert (cathodic.steps, anodic.steps) == (2, 3)
    assert cathodic.start == pytest.approx(10e-6, abs=2e-9)


def test_pair_swapped_electrodes_reads_anodic_first():
    time, v_e1, v_e2, enable, step = two_phase_run()
    pair = measure.pair_from_waveforms(3, time, v_e2, v_e1, enable, step, VDD)
    assert not pair.phases[0].cathodic and pair.phases[1].cathodic


# ---------------------------------------------------------------------------
# Figures over codes
# ---------------------------------------------------------------------------

def make_pair(code, cathodic_nc, anodic_nc, steps=None, order=True):
    steps = (code, code) if steps is None else steps
    return Pair(code, [Phase(0, 1, steps[0], cathodic_nc, order),
                       Phase(2, 3, steps[1], anodic_nc, not order)])


def good_pairs():
    return {code: make_pair(code, 2.3 * code, 2.28 * code) for code in (1, 2, 4, 7)}


def test_failed_codes_none_when_all_good():
    assert measure.failed_codes(good_pairs()) == {}


def test_failed_codes_catch_count_order_and_charge():
    pairs = good_pairs()
    pairs[2] = make_pair(2, 4.6, 4.56, steps=(2, 3))
    pairs[4] = make_pair(4, 9.2, 9.12, order=False)
    pairs[1] = make_pair(1, 2.3 + 1.2, 2.28)
    failures = measure.failed_codes(pairs)
    assert set(failures) == {1, 2, 4}
    assert "anodic counted 3 steps" in failures[2]
    assert "phases out of order" in failures[4]


def test_charge_within_half_step_passes():
    pairs = good_pairs()
    pairs[4] = make_pair(4, 9.2 + 1.1, 9.12)
    assert measure.failed_codes(pairs) == {}


def test_code_zero_must_deliver_nothing():
    pairs = good_pairs()
    pairs[0] = Pair(0, [])
    assert measure.failed_codes(pairs) == {}
    pairs[0] = Pair(0, [Phase(0, 1, 0, 0.0, True)])
    assert 0 in measure.failed_codes(pairs)


def test_missing_phase_and_missing_code_7_fail():
    pairs = good_pairs()
    pairs[2] = Pair(2, [Phase(0, 1, 2, 4.6, True)])
    assert 2 in measure.failed_codes(pairs)
    del pairs[7]
    with pytest.raises(MeasureError):
        measure.balance_nc(pairs)


def test_balance_is_magnitude_in_both_orders():
    assert measure.balance_nc({7: make_pair(7, 16.0, 15.7)}) == pytest.approx(0.3)
    assert measure.balance_nc({7: make_pair(7, 15.7, 16.0)}) == pytest.approx(0.3)


def test_inl_known_value_and_worse_phase_in_both_orders():
    # anodic code 4 sits 0.3 step high, cathodic code 2 sits 0.1 step low
    step = 2.0
    cathodic = {1: 2.0, 2: 4.0 - 0.1 * step, 4: 8.0, 7: 14.0}
    anodic = {1: 2.0, 2: 4.0, 4: 8.0 + 0.3 * step, 7: 14.0}
    pairs = {code: make_pair(code, cathodic[code], anodic[code]) for code in cathodic}
    assert measure.inl_steps(pairs) == pytest.approx(0.3)
    swapped = {code: make_pair(code, anodic[code], cathodic[code]) for code in cathodic}
    assert measure.inl_steps(swapped) == pytest.approx(0.3)


def test_inl_is_zero_for_offset_line():
    pairs = {code: make_pair(code, 0.4 + 2.2 * code, 0.3 + 2.2 * code) for code in (1, 2, 4, 7)}
    assert measure.inl_steps(pairs) == pytest.approx(0.0, abs=1e-12)


def test_inl_fails_on_falling_charge():
    pairs = {code: make_pair(code, 20.0 - code, 20.0 - code) for code in (1, 2, 4, 7)}
    with pytest.raises(MeasureError):
        measure.inl_steps(pairs)


# ---------------------------------------------------------------------------
# STEP without a comparator decision
# ---------------------------------------------------------------------------

def _pulses(time, starts, width=0.5e-6, vdd=1.55):
    signal = np.zeros_like(time)
    for start in starts:
        signal[(time >= start) & (time < start + width)] = vdd
    return signal


def test_every_step_after_a_decision_passes():
    time = np.linspace(0, 100e-6, 100001)
    compout = _pulses(time, [20e-6, 60e-6], width=0.05e-6)
    step = _pulses(time, [20.02e-6, 60.02e-6])
    assert measure.steps_without_decision(time, step, compout, 1.55) == []


def test_step_with_no_decision_is_reported():
    time = np.linspace(0, 100e-6, 100001)
    compout = _pulses(time, [20e-6], width=0.05e-6)
    step = _pulses(time, [20.02e-6, 45e-6])
    lonely = measure.steps_without_decision(time, step, compout, 1.55)
    assert len(lonely) == 1 and abs(lonely[0] - 45e-6) < 1e-8


def test_decision_after_its_step_does_not_count():
    time = np.linspace(0, 100e-6, 100001)
    compout = _pulses(time, [30e-6], width=0.05e-6)
    step = _pulses(time, [25e-6])
    assert len(measure.steps_without_decision(time, step, compout, 1.55)) == 1


def test_decision_check_refuses_unequal_lengths():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.steps_without_decision(time, np.zeros(11), np.zeros(10), 1.55)
