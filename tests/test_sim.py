# ---------------------------------------------------------------------------
# test_sim.py -- start-up file guard of the pair runs
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from benches import sim


def test_missing_start_up_file_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(sim.SimulationError):
        sim._spice_environment()


def test_start_up_file_without_hsa_stops_the_run(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(sim.SimulationError):
        sim._spice_environment()


def test_hsa_start_up_file_is_passed_on(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert sim._spice_environment()["SPICE_USERINIT_DIR"] == str(tmp_path)


# ---------------------------------------------------------------------------
# Logic model guard
# ---------------------------------------------------------------------------

MACRO = """\
.model stim_logic d_cosim simulation="ivlng" sim_args=["{model}"]
.subckt stim_macro A B
ALOGIC [d_clk d_rstn d_start]
+ [d_p1 d_n1] stim_logic
.ends stim_macro
"""

VVP_THREE_IN_TWO_OUT = """\
S_0x1 .scope module, "stim_fsm" "stim_fsm" 2 1;
    .port_info 0 /INPUT 1 "clk";
    .port_info 1 /INPUT 2 "code";
    .port_info 2 /OUTPUT 1 "p1";
    .port_info 3 /OUTPUT 1 "n1";
"""


def write_case(folder, vvp_text):
    model = folder / "stim_fsm.vvp"
    macro = folder / "macro.spice"
    source = folder / "stim_fsm.sv"
    source.write_text("module stim_fsm; endmodule\n")
    if vvp_text is not None:
        model.write_text(vvp_text)
    macro.write_text(MACRO.format(model=model))
    return macro, source


def test_macro_ports_are_counted_across_continuation_lines(tmp_path):
    macro, _ = write_case(tmp_path, VVP_THREE_IN_TWO_OUT)
    path, inputs, outputs = sim.cosim_ports(macro.read_text())
    assert (path, inputs, outputs) == (str(tmp_path / "stim_fsm.vvp"), 3, 2)


def test_vvp_port_widths_add_up():
    assert sim.vvp_ports(VVP_THREE_IN_TWO_OUT) == (3, 2)


def test_matching_logic_model_passes(tmp_path):
    macro, source = write_case(tmp_path, VVP_THREE_IN_TWO_OUT)
    sim.check_logic_model(macro, source)


def test_missing_logic_model_stops_the_run(tmp_path):
    macro, source = write_case(tmp_path, None)
    with pytest.raises(sim.SimulationError, match="missing"):
        sim.check_logic_model(macro, source)


def test_port_count_mismatch_stops_the_run(tmp_path):
    vvp = VVP_THREE_IN_TWO_OUT.replace('/OUTPUT 1 "n1"', '/OUTPUT 2 "n1"')
    macro, source = write_case(tmp_path, vvp)
    with pytest.raises(sim.SimulationError, match="3 inputs and 3 outputs"):
        sim.check_logic_model(macro, source)


def test_logic_model_older_than_its_source_stops_the_run(tmp_path):
    import os
    macro, source = write_case(tmp_path, VVP_THREE_IN_TWO_OUT)
    model = tmp_path / "stim_fsm.vvp"
    os.utime(model, (1_000_000, 1_000_000))
    with pytest.raises(sim.SimulationError, match="older"):
        sim.check_logic_model(macro, source)


def test_garbled_logic_model_stops_the_run(tmp_path):
    macro, source = write_case(tmp_path, "not a vvp file\n")
    with pytest.raises(sim.SimulationError, match="no ports"):
        sim.check_logic_model(macro, source)


def test_built_macro_matches_its_logic_model():
    if not (sim.ROOT / "build" / "rtl" / "stim_fsm.vvp").is_file():
        pytest.fail("build/rtl/stim_fsm.vvp is missing; the test target runs make first")
    sim.check_logic_model()


# ---------------------------------------------------------------------------
# End of a transient
# ---------------------------------------------------------------------------

CLEAN_STOP = """\
Note: Compatibility modes selected: hs a
Initial Transient Solution
10: condition met: stop  when v(xdut.p1) > 0.775
doAnalyses: pause requested
"""

STEPPED_OP = """\
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Initial Transient Solution
10: condition met: stop  when v(xdut.p1) > 0.775
doAnalyses: Too many iterations without convergence
"""


def test_clean_stop_passes():
    sim.check_run_end(CLEAN_STOP, 100e-6, 400e-6, "anodic")


def test_stale_operating_point_message_at_a_stop_passes():
    sim.check_run_end(STEPPED_OP, 100e-6, 400e-6, "anodic")


def test_iteration_limit_without_a_stepped_operating_point_fails():
    log = CLEAN_STOP.replace("pause requested", "Too many iterations without convergence")
    with pytest.raises(sim.SimulationError, match="Too many iterations"):
        sim.check_run_end(log, 100e-6, 400e-6, "anodic")


def test_failed_step_without_a_stop_fails():
    log = STEPPED_OP.replace("10: condition met: stop  when v(xdut.p1) > 0.775\n", "")
    with pytest.raises(sim.SimulationError):
        sim.check_run_end(log, 100e-6, 400e-6, "busy")


def test_timestep_too_small_at_a_stop_fails():
    log = STEPPED_OP.replace("Too many iterations without convergence",
                             "TRAN:  Timestep too small")
    with pytest.raises(sim.SimulationError, match="Timestep too small"):
        sim.check_run_end(log, 100e-6, 400e-6, "busy")


def test_run_short_of_its_bound_fails():
    log = "Initial Transient Solution\n"
    with pytest.raises(sim.SimulationError, match="before its bound"):
        sim.check_run_end(log, 300e-6, 400e-6, "end")
    sim.check_run_end(log, 400e-6, 400e-6, "end")


def test_search_run_without_its_stop_fails():
    with pytest.raises(sim.SimulationError, match="anodic phase never started"):
        sim.check_run_end("Initial Transient Solution\n", 400e-6, 400e-6, "anodic")
    with pytest.raises(sim.SimulationError, match="cathodic phase never ended"):
        sim.check_run_end("Initial Transient Solution\n", 400e-6, 400e-6, "cathodic")


# ---------------------------------------------------------------------------
# Nets inside the core
# ---------------------------------------------------------------------------

SCHEMATIC_CORE = """\
.subckt monitor_core TAIL VREF IBIAS EN RESET TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMPOUT VDD VSS
XMIRROR TAIL VM EN IBIAS VDD VSS mirror_chain
.ends monitor_core
"""

EXTRACTED_CORE = """\
.subckt monitor_core TAIL VREF IBIAS EN RESET TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMPOUT VDD VSS
X0 xmirror_source xmirror_gate xmirror_drain VDD sky130_fd_pr__pfet_01v8 w=2 l=5
.ends monitor_core
"""


def test_core_net_on_the_schematic_keeps_the_hierarchy(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mirror_chain TAIL OUT EN IBIAS VDD VSS\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert sim.core_net("xmirror.gate") == "v(xdut.xstim.xmonitor.xcore.xmirror.gate)"


def test_core_net_on_the_extraction_is_flat(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED_CORE)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert sim.core_net("xmirror.gate") == "v(xdut.xstim.xmonitor.xcore.xmirror_gate)"


def test_core_net_missing_from_the_extraction_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED_CORE)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(sim.SimulationError):
        sim.core_net("xcomp.pb")


def test_core_net_on_a_listed_schematic_core_keeps_the_hierarchy(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_CORE)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert sim.core_net("xmirror.gate") == "v(xdut.xstim.xmonitor.xcore.xmirror.gate)"


# ---------------------------------------------------------------------------
# Pair deck
# ---------------------------------------------------------------------------

CONDITIONS = sim.Conditions(vdd=1.55, vstore=4.3, temp=27.0)


def _source_value(deck, name):
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            return fields[-1]
    raise AssertionError(f"{name} missing")


def test_pair_deck_sets_code_and_trim_bits():
    deck = sim.pair_deck(6, 0b10011, CONDITIONS, 500, "x.raw", "circuit.spice")
    assert [_source_value(deck, name) for name in ("VQ2", "VQ1", "VQ0")] == \
        ["{vdd*1}", "{vdd*1}", "{vdd*0}"]
    assert [_source_value(deck, f"VT{bit}") for bit in (4, 3, 2, 1, 0)] == \
        ["{vdd*1}", "{vdd*0}", "{vdd*0}", "{vdd*1}", "{vdd*1}"]
    assert "{{" not in deck
    assert ".include circuit.spice" in deck
    assert ".param vdd=1.55 vstore=4.3" in deck


def test_pair_deck_stop_conditions():
    deck = sim.pair_deck(7, 16, CONDITIONS, 900, "x.raw", "c.spice", until="cathodic")
    assert "stop when time > 60u when v(xdut.en_mon) < 0.7750" in deck
    deck = sim.pair_deck(7, 16, CONDITIONS, 900, "x.raw", "c.spice", until="end")
    assert "stop when time > 900u" in deck
    assert "tran 20n 900u 0 250n" in deck
    with pytest.raises(ValueError):
        sim.pair_deck(7, 16, CONDITIONS, 900, "x.raw", "c.spice", until="never")


def test_steady_supplies_keep_start_at_10_us():
    deck = sim.pair_deck(7, 16, CONDITIONS, sim.pair_stop_us(7), "x.raw", "c.spice")
    assert _source_value(deck, "VVDD") == "{vdd}"
    assert _source_value(deck, "VPUMP") == "{vstore}"
    assert "BCHARGE" not in deck
    assert "pwl(0 0 2u 0 2.005u {vdd})" in deck
    assert "pwl(0 0 10u 0 10.005u {vdd} 25u {vdd} 25.005u 0)" in deck
    assert "stop when time > 80u when v(busy)" in deck
    assert sim.pair_stop_us(7) == 40 + 14 * sim.STEP_US_MAX + 120


def test_power_up_ramps_every_source_and_moves_start():
    timing = sim.Timing(rstn_us=7, start_us=205, ramp_us=5)
    deck = sim.pair_deck(7, 16, CONDITIONS, sim.pair_stop_us(7, timing), "x.raw", "c.spice",
                         timing=timing)
    assert "VVDD     vdd_source 0     pwl(0 0 5u {vdd})" in deck
    assert "VPUMP    pump 0           pwl(0 0 5u {vstore})" in deck
    assert "pwl(0 0 5u 0.34)" in deck and "pwl(0 0 5u 50n)" in deck
    assert "pwl(time, 0, 1, 6e-06, 1, 6.5e-06, 0, 1, 0)" in deck
    assert "pwl(0 0 7u 0 7.005u {vdd})" in deck
    assert "pwl(0 0 205u 0 205.005u {vdd} 220u {vdd} 220.005u 0)" in deck
    assert "stop when time > 275u when v(busy)" in deck
    assert sim.pair_stop_us(7, timing) == sim.pair_stop_us(7) + 195


def test_power_up_out_of_order_fails():
    with pytest.raises(sim.SimulationError):
        sim.timing_fields(sim.Timing(rstn_us=4, start_us=30, ramp_us=5))
    with pytest.raises(sim.SimulationError):
        sim.timing_fields(sim.Timing(rstn_us=12, start_us=10))


def test_pair_deck_refuses_codes_out_of_range():
    with pytest.raises(sim.SimulationError):
        sim.pair_deck(8, 16, CONDITIONS, 900, "x.raw", "c.spice")
    with pytest.raises(sim.SimulationError):
        sim.pair_deck(7, 32, CONDITIONS, 900, "x.raw", "c.spice")


def test_fill_deck_refuses_missing_and_unknown_fields():
    with pytest.raises(sim.SimulationError):
        sim.fill_deck("R1 a b {{value}}", {})
    with pytest.raises(sim.SimulationError):
        sim.fill_deck("R1 a b 1k", {"value": 3})
    assert sim.fill_deck("R1 a b {{ value }}", {"value": "2k"}) == "R1 a b 2k"


def test_bench_values_match_the_pair_deck():
    deck = sim.pair_deck(7, 16, CONDITIONS, 900, "x.raw", "c.spice")
    assert _source_value(deck, "CSTORE") == f"{sim.STORE_F * 1e9:g}n"
    assert _source_value(deck, "RPUMP") == f"{sim.PUMP_OHM / 1e3:g}k"
    assert _source_value(deck, "IBIAS") == f"{sim.BIAS_A * 1e9:g}n"
    period_us = 1e6 / sim.CLOCK_HZ
    assert f"{period_us:.5f}u)" in deck


def test_mismatch_is_read_from_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.option seed=3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert sim.mismatch_drawn()
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n")
    assert not sim.mismatch_drawn()
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert not sim.mismatch_drawn()


# ---------------------------------------------------------------------------
# Pairs side by side
# ---------------------------------------------------------------------------

def test_every_pair_runs_at_once_without_a_limit(monkeypatch):
    monkeypatch.delenv("PAIR_JOBS", raising=False)
    assert sim.pair_workers(4) == 4
    assert sim.pair_workers(0) == 1


def test_pair_jobs_caps_the_pairs_at_once(monkeypatch):
    monkeypatch.setenv("PAIR_JOBS", "3")
    assert sim.pair_workers(4) == 3
    assert sim.pair_workers(2) == 2


def test_garbled_pair_jobs_fails(monkeypatch):
    for value in ("0", "-2", "three", "1.5"):
        monkeypatch.setenv("PAIR_JOBS", value)
        with pytest.raises(sim.SimulationError, match="PAIR_JOBS"):
            sim.pair_workers(4)


# ---------------------------------------------------------------------------
# STEP without a comparator decision
# ---------------------------------------------------------------------------

def _pair_waves(decisions_us, steps_us, vdd=1.55):
    """One cathodic phase, EN_MON high 10-40 us, comparator and STEP pulses."""
    time = np.linspace(0, 60e-6, 60001)

    def pulses(starts_us, width_us):
        signal = np.zeros_like(time)
        for start in starts_us:
            signal[(time >= start * 1e-6) & (time < (start + width_us) * 1e-6)] = vdd
        return signal

    v_e2 = np.where((time >= 10e-6) & (time < 38e-6), 3.0, 0.0)
    return {"time": time, "v(e1)": np.zeros_like(time), "v(e2)": v_e2,
            "v(xdut.en_mon)": pulses([10], 30), "v(xdut.step)": pulses(steps_us, 0.5),
            sim.COMPOUT: pulses(decisions_us, 0.05)}


def _fake_runs(monkeypatch, waves):
    calls = []

    def run_once(*arguments):
        calls.append(arguments)
        return waves

    monkeypatch.setattr(sim, "check_logic_model", lambda: None)
    monkeypatch.setattr(sim, "_run_pair_once", run_once)
    return calls


def test_steps_after_decisions_give_the_pair(monkeypatch):
    calls = _fake_runs(monkeypatch, _pair_waves([14.9, 24.9], [15, 25]))
    pair, _ = sim.run_pair(2, 16, CONDITIONS)
    assert [phase.steps for phase in pair.phases] == [2]
    assert len(calls) == 1


def test_step_without_decision_fails_the_run_without_a_repeat(monkeypatch):
    calls = _fake_runs(monkeypatch, _pair_waves([14.9], [15, 25]))
    with pytest.raises(sim.SimulationError, match=r"no comparator decision at 25\.00 us"):
        sim.run_pair(2, 16, CONDITIONS, name="jump")
    assert len(calls) == 1


def test_second_step_on_one_decision_fails(monkeypatch):
    _fake_runs(monkeypatch, _pair_waves([14.9], [15, 15.8]))
    with pytest.raises(sim.SimulationError, match="solver jump"):
        sim.run_pair(2, 16, CONDITIONS)
