# ---------------------------------------------------------------------------
# test_characterise.py -- in-situ measures on synthetic waveforms
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import characterise
from benches.characterise import CharacteriseError

VDD = 1.55
OHM = 100e3


# ---------------------------------------------------------------------------
# Synthetic phase
# ---------------------------------------------------------------------------

def synthetic_phase(steps=2, current=30e-6, ratio=16000.0, capacitance=0.4e-12, trip=0.35,
                    pulse_delay=20e-9, width=0.47e-6, release_delay=1.0e-6, stop=10e-9):
    """One cathodic phase with ideal blocks, on a 5 ns grid, and its known figures."""
    time = np.arange(0, 260e-6, 5e-9)
    start = 40e-6
    ramp = current / ratio / capacitance

    edges, steps_at, releases = [], [], [start + release_delay]
    for _ in range(steps):
        edge = releases[-1] + trip / ramp
        edges.append(edge)
        steps_at.append(edge + pulse_delay)
        releases.append(steps_at[-1] + width)
    off = steps_at[-1] + stop
    end = off + 13e-6

    on = (time >= start) & (time < off)
    tail = np.where(on, current, 0.0)
    v_e2 = 2.0 + tail * OHM
    v_e1 = np.full_like(time, 2.0)
    v_store = 4.3 - np.cumsum(tail) * 5e-9 / 100e-9
    v_en = np.where((time >= start) & (time < end), VDD, 0.0)

    v_step = np.zeros_like(time)
    v_reset = np.where(time < releases[0], VDD, 0.0)
    v_comp = np.zeros_like(time)
    v_m = np.zeros_like(time)
    for index, (edge, step) in enumerate(zip(edges, steps_at)):
        ramping = (time >= releases[index]) & (time < step)
        v_m[ramping] = ramp * (time[ramping] - releases[index])
        v_comp[(time >= edge) & (time < step + 50e-9)] = VDD
        pulse = (time >= step) & (time < step + width)
        v_step[pulse] = VDD
        v_reset[pulse] = VDD
    v_reset[time >= end] = VDD
    i_out = -tail / ratio

    known = dict(start=start, edges=edges, steps=steps_at, releases=releases, ramp=ramp,
                 charge=current * (off - start))
    return (time, v_e1, v_e2, v_store, v_en, v_step, v_comp, v_reset, v_m, i_out), known


def figures(waves):
    return characterise.phase_figures(*waves, vdd=VDD, vref=0.34, electrode_ohm=OHM)


def test_phase_figures_recover_the_blocks():
    waves, known = synthetic_phase()
    phase = figures(waves)
    assert len(phase.steps) == 2
    assert phase.start == pytest.approx(known["start"], abs=10e-9)
    assert phase.charge == pytest.approx(known["charge"], rel=1e-3)
    for step, edge, at in zip(phase.steps, known["edges"], known["steps"]):
        assert step.ratio == pytest.approx(16000, rel=1e-3)
        assert step.capacitance == pytest.approx(0.4e-12, rel=1e-3)
        assert step.ramp == pytest.approx(known["ramp"], rel=1e-3)
        assert step.current == pytest.approx(30e-6, rel=1e-3)
        assert step.edge == pytest.approx(edge, abs=10e-9)
        assert step.step == pytest.approx(at, abs=10e-9)
        assert step.v_trip == pytest.approx(0.35, abs=1e-3)
        assert step.v_start == pytest.approx(0.0, abs=1e-3)
        assert step.step_width == pytest.approx(0.47e-6, abs=10e-9)
        assert step.dead == pytest.approx(0.47e-6, abs=10e-9)


def test_first_and_last_charges():
    waves, known = synthetic_phase()
    phase = figures(waves)
    first = 30e-6 * (known["steps"][0] - known["start"])
    assert phase.first_charge == pytest.approx(first, rel=1e-3)
    assert phase.last_charge == pytest.approx(30e-6 * 10e-9, rel=0.5)


def test_ratio_and_capacitance_are_not_swapped():
    waves, _ = synthetic_phase(ratio=8000.0, capacitance=0.8e-12)
    step = figures(waves).steps[0]
    assert step.ratio == pytest.approx(8000, rel=1e-3)
    assert step.capacitance == pytest.approx(0.8e-12, rel=1e-3)


def test_trip_level_follows_the_waveform():
    waves, _ = synthetic_phase(trip=0.36)
    assert figures(waves).steps[0].v_trip == pytest.approx(0.36, abs=1e-3)


def test_missing_step_raises():
    waves, _ = synthetic_phase()
    waves = list(waves)
    waves[5] = np.zeros_like(waves[0])
    with pytest.raises(CharacteriseError):
        figures(waves)


def test_missing_comparator_edge_raises():
    waves, _ = synthetic_phase()
    waves = list(waves)
    waves[6] = np.zeros_like(waves[0])
    with pytest.raises(CharacteriseError):
        figures(waves)


def test_garbled_input_raises():
    waves, _ = synthetic_phase()
    waves = list(waves)
    waves[8] = waves[8][:-3]
    with pytest.raises(CharacteriseError):
        figures(waves)
    waves, _ = synthetic_phase()
    waves = list(waves)
    waves[8] = waves[8].copy()
    waves[8][1000] = np.nan
    with pytest.raises(CharacteriseError):
        figures(waves)


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def test_edges_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(characterise.edges(time, signal, 0.5)) == pytest.approx([0.5, 2.5])
    assert list(characterise.edges(time, signal, 0.5, rising=False)) == pytest.approx([1.5, 3.5])


def test_ramp_line_on_a_known_ramp():
    time = np.linspace(0, 100e-6, 2001)
    v_m = 0.004e6 * time - 0.001
    _, slope, offset = characterise.ramp_line(time, v_m, 0, 100e-6)
    assert slope == pytest.approx(4000, rel=1e-6)
    assert offset == pytest.approx(-0.001, abs=1e-6)


def test_ramp_line_without_a_ramp_raises():
    time = np.linspace(0, 100e-6, 2001)
    with pytest.raises(CharacteriseError):
        characterise.ramp_line(time, np.full_like(time, 0.02), 0, 100e-6)


def test_integral_outside_the_run_raises():
    time = np.linspace(0, 1, 11)
    assert characterise.integral(time, np.ones(11), 0.2, 0.7) == pytest.approx(0.5)
    with pytest.raises(CharacteriseError):
        characterise.integral(time, np.ones(11), 0.5, 2.0)


def test_printed_figures():
    log = "trip_mv = -0.13\ngain_db = 57.3\ninput_uv = nan\n"
    assert characterise.printed(log, ["trip_mv"])["trip_mv"] == pytest.approx(-0.13)
    with pytest.raises(CharacteriseError):
        characterise.printed(log, ["node_uv"])
    with pytest.raises(CharacteriseError):
        characterise.printed(log, ["input_uv"])


# ---------------------------------------------------------------------------
# Output units in the netlist
# ---------------------------------------------------------------------------

FLAT = """
.subckt monitor_core TAIL VREF IBIAS EN RESET TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMPOUT VDD VSS
XR1 vm xmirror_park xmirror_source VDD sky130_fd_pr__pfet_01v8 ad=0.41 as=0.41 l=5
+ pd=2.41 ps=2.41 w=2 m=1
XR2 xmirror_drain xmirror_gate xmirror_source VDD sky130_fd_pr__pfet_01v8 w=2 l=5 m=351
XR3 vm xmirror_park xmirror_source VDD sky130_fd_pr__pfet_01v8 w=2 l=5 m=1
XR4 VSS RESET vm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""

LEVELS = """
.subckt monitor_core TAIL VREF IBIAS EN RESET TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMPOUT VDD VSS
XMIRROR TAIL VM EN IBIAS VDD VSS mirror_chain
.ends monitor_core
.subckt mirror_chain TAIL OUT EN IBIAS VDD VSS
XP2  DRAIN GATE SOURCE VDD sky130_fd_pr__pfet_01v8 w=2 l=5 m=387 mult=387
XOUT OUT   PARK SOURCE VDD sky130_fd_pr__pfet_01v8 w=2 l=5 m=3 mult=3
.ends mirror_chain
"""


def test_output_units_of_the_extraction():
    assert characterise.output_units(FLAT) == ["xdut.xstim.xmonitor.xcore.xr1",
                                               "xdut.xstim.xmonitor.xcore.xr3"]


def test_output_units_through_the_hierarchy():
    assert characterise.output_units(LEVELS) == ["xdut.xstim.xmonitor.xcore.xmirror.xout"]


REVERSED = """
.subckt monitor_core TAIL VREF IBIAS EN RESET TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMPOUT VDD VSS
XR1 VDD xmirror_park VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=5 m=1
XR2 vm xmirror_park vm VDD sky130_fd_pr__pfet_01v8 w=2 l=5 m=1
XR3 VDD xmirror_park vm VDD sky130_fd_pr__pfet_01v8 w=2 l=5 m=3 mult=3
XR4 vm xmirror_park VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=5 m=1
.ends
"""


def test_output_units_listed_either_way_round():
    assert characterise.output_unit_signs(REVERSED) == {
        "xdut.xstim.xmonitor.xcore.xr3": -1, "xdut.xstim.xmonitor.xcore.xr4": 1}


def test_output_unit_dummies_left_out():
    dummies = LEVELS.replace(".ends mirror_chain", "XDM1 VDD PARK VDD VDD sky130_fd_pr__pfet_01v8 "
                             "w=2 l=5\nXDM2 OUT PARK OUT VDD sky130_fd_pr__pfet_01v8 w=2 l=5\n"
                             ".ends mirror_chain")
    assert characterise.output_units(dummies) == ["xdut.xstim.xmonitor.xcore.xmirror.xout"]


def test_unit_probe_names():
    probes = characterise.unit_probes(FLAT)
    assert probes[0] == "@m.xdut.xstim.xmonitor.xcore.xr1.msky130_fd_pr__pfet_01v8[id]"


def test_netlist_without_units_raises():
    with pytest.raises(CharacteriseError):
        characterise.output_units(FLAT.replace("xmirror_park", "xmirror_gate"))
    with pytest.raises(CharacteriseError):
        characterise.output_units(".subckt other A B\n.ends\n")


# ---------------------------------------------------------------------------
# Model figures from two runs
# ---------------------------------------------------------------------------

def drooping_phase(steps, trim, ratio=16000.0, node_fixed=0.2e-12, node_unit=12.5e-15,
                   threshold=0.34, delay=0.5e-6, tail_ohm=5e3, width=0.47e-6):
    """A phase whose current follows the storage through the electrode and a tail resistance."""
    step_s = 5e-9
    time = np.arange(0, 240e-6, step_s)
    capacitance = node_fixed + node_unit * trim
    start, release = 40e-6, 41e-6
    v_store = np.empty_like(time)
    current = np.zeros_like(time)
    v_m = np.zeros_like(time)
    v_comp, v_step = np.zeros_like(time), np.zeros_like(time)
    v_reset = np.full_like(time, VDD)
    store, level, count, state, timer = 4.3, 0.0, 0, "wait", 0.0
    for k, t in enumerate(time):
        v_store[k] = store
        on = t >= start and state != "off"
        current[k] = (store - 1.0) / (OHM + tail_ohm) if on else 0.0
        ramp = current[k] / ratio / capacitance
        if state == "wait" and t >= release:
            state = "ramp"
        if state == "ramp":
            v_reset[k] = 0.0
            level += ramp * step_s
            if level >= threshold + ramp * delay:
                state, timer = "pulse", t
        if state == "pulse":
            v_comp[k] = VDD if t - timer < 50e-9 else 0.0
            if t - timer >= 20e-9:
                v_step[k] = VDD
                v_reset[k] = VDD
                level = 0.0
                if t - timer >= 20e-9 + width:
                    count += 1
                    state = "off" if count == steps else "ramp"
        v_m[k] = level
        if state == "off":
            v_reset[k] = 0.0
        store -= current[k] * step_s / 100e-9
    v_en = np.where((time >= start) & (time < time[-1] - 5e-6), VDD, 0.0)
    v_e1 = np.full_like(time, 2.0)
    return (time, v_e1, v_e1 + current * OHM, v_store, v_en, v_step, v_comp, v_reset, v_m,
            -current / ratio)


def test_blocks_from_two_runs():
    from benches import sim
    from model import charge

    phases = {(2, 10): figures(drooping_phase(2, 10)), (1, 22): figures(drooping_phase(1, 22))}
    blocks = characterise.blocks_from_phases(phases, sim.Conditions(1.55, 4.3, 27.0))
    assert blocks.node_fixed == pytest.approx(0.2e-12, rel=0.01)
    assert blocks.node_unit == pytest.approx(12.5e-15, rel=0.01)
    assert blocks.ratio[0] == pytest.approx(16000, rel=1e-3)
    assert blocks.threshold[0] == pytest.approx(0.34, abs=1e-3)
    assert blocks.delay[0] == pytest.approx(0.5e-6, rel=0.1)
    assert blocks.drop_poly[0] == pytest.approx(5e3, rel=0.05)
    assert blocks.dead[0] == pytest.approx(0.47e-6, abs=20e-9)
    for (code, trim), phase in phases.items():
        modelled = charge.phase_charge(blocks, code, trim, phase.store).charge
        assert modelled == pytest.approx(phase.charge, rel=2e-3)


def test_blocks_need_two_trims():
    from benches import sim

    phases = {(2, 10): figures(drooping_phase(2, 10))}
    with pytest.raises(CharacteriseError):
        characterise.blocks_from_phases(phases, sim.Conditions(1.55, 4.3, 27.0))
