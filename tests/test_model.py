# ---------------------------------------------------------------------------
# test_model.py -- charge model equations and the trim search on them
# ---------------------------------------------------------------------------

import os

import pytest

from benches import model_mc, trim
from model import Blocks, Noise, charge


def ideal_blocks(**changes):
    """Blocks with no delays, a stiff storage and a constant current of 30 uA."""
    values = dict(
        drop_poly=(0.0, 1.3), electrode_ohm=100e3,
        currents=(30e-6,), ratio=(16000.0,), threshold=(0.34,), delay=(0.0,),
        start_level=(0.0,), pulse_delay=(0.0,), dead=(0.0,), wake=(0.0,), stop=(0.0,),
        node_fixed=0.2e-12, node_unit=12.5e-15,
        store_farad=1.0, pump_ohm=1e12, pump_volt=4.3, gap=80e-6)
    values.update(changes)
    return Blocks(**values)


def test_current_solves_the_drop():
    blocks = ideal_blocks(drop_poly=(2e3, 1.0))
    current = blocks.current(4.3)
    assert current == pytest.approx(3.3 / 102e3, rel=1e-9)


def test_ideal_phase_is_code_times_n_c_vref():
    blocks = ideal_blocks()
    capacitance = blocks.capacitance(16)
    assert capacitance == pytest.approx(0.4e-12)
    phase = charge.phase_charge(blocks, 7, 16, 4.3)
    assert phase.charge == pytest.approx(7 * 16000 * 0.4e-12 * 0.34, rel=1e-9)
    assert len(phase.charges) == 7


def test_delay_adds_current_times_time():
    plain = charge.phase_charge(ideal_blocks(), 1, 16, 4.3).charge
    delayed = charge.phase_charge(ideal_blocks(pulse_delay=(1e-6,)), 1, 16, 4.3).charge
    current = ideal_blocks().current(4.3)
    assert delayed - plain == pytest.approx(current * 1e-6, rel=1e-6)


def test_comparator_delay_acts_through_the_ramp():
    blocks = ideal_blocks(delay=(1e-6,))
    current = blocks.current(4.3)
    extra = charge.phase_charge(blocks, 1, 16, 4.3).charge - \
        charge.phase_charge(ideal_blocks(), 1, 16, 4.3).charge
    assert extra == pytest.approx(current * 1e-6, rel=1e-6)


def test_wake_counts_once_and_dead_time_on_later_steps():
    base = charge.phase_charge(ideal_blocks(), 3, 16, 4.3)
    wake = charge.phase_charge(ideal_blocks(wake=(2e-6,)), 3, 16, 4.3)
    dead = charge.phase_charge(ideal_blocks(dead=(1e-6,)), 3, 16, 4.3)
    current = base.currents[0]
    assert wake.charge - base.charge == pytest.approx(2e-6 * current, rel=1e-6)
    assert dead.charge - base.charge == pytest.approx(2 * 1e-6 * current, rel=1e-6)


def test_storage_droop_lowers_later_steps():
    blocks = ideal_blocks(store_farad=100e-9, pulse_delay=(1e-6,))
    phase = charge.phase_charge(blocks, 7, 16, 4.3)
    assert phase.currents[0] > phase.currents[-1]
    assert phase.v_store_end == pytest.approx(4.3 - phase.charge / 100e-9, rel=1e-3)
    cathodic, anodic = charge.pair_charges(blocks, 7, 16, 4.3)
    assert anodic.currents[0] < cathodic.currents[0]


def test_figures_interpolate_between_operating_points():
    blocks = ideal_blocks(currents=(20e-6, 40e-6), ratio=(15000.0, 17000.0))
    assert blocks.figure("ratio", 30e-6) == pytest.approx(16000)
    assert blocks.figure("ratio", 50e-6) == pytest.approx(17000)


def test_noise_sigma_grows_with_root_of_steps():
    blocks = ideal_blocks()
    noise = Noise(reset_volt=3e-4, comparator_volt=4e-4)
    assert noise.step_volt() == pytest.approx(5e-4)
    one = charge.charge_sigma(blocks, noise, 1, 16, 30e-6)
    assert one == pytest.approx(16000 * 0.4e-12 * 5e-4)
    assert charge.charge_sigma(blocks, noise, 4, 16, 30e-6) == pytest.approx(2 * one)


def test_negative_node_raises():
    with pytest.raises(ValueError):
        charge.phase_charge(ideal_blocks(node_fixed=-1e-12), 1, 0, 4.3)


def test_search_on_the_model_lands_next_to_the_target():
    blocks = ideal_blocks()
    code, measured = model_mc.model_trim(blocks)
    unit = 7 * 16000 * 12.5e-15 * 0.34 * 1e9
    assert abs(measured[code] - trim.TARGET_NC) <= unit / 2 + 1e-9
    assert len(measured) <= 6


def test_seeded_run_needs_signoff_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", os.devnull)
    with pytest.raises(model_mc.sim.SimulationError):
        model_mc.require_sample_netlist()
    assert model_mc.main([]) == 1


def test_identity_line_names_the_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "8")
    blocks = ideal_blocks(ratio=(16703.97,), threshold=(0.34318,))
    assert model_mc.identity_line(blocks) == "sample seed 8: ratio 16703.97, offset_mv 3.180"


def test_worst_error_keeps_its_sign():
    assert model_mc.worst_error_pct([15.7, 16.1]) == pytest.approx(-1.875)
    assert model_mc.worst_error_pct([16.4, 15.9]) == pytest.approx(2.5)
