* ---------------------------------------------------------------------------
* stim_macro.spice -- stimulator with its co-simulated phase logic
* ---------------------------------------------------------------------------

* The logic runs in Icarus through d_cosim. Its inputs from the mote's
* controller (clock, reset, start, enable, code and trim bits) touch no
* analog block and reach the logic's bridge as they arrive at the pins; a
* kit buffer switching on every clock edge cost more than half the CPU of
* a pair and moved no charge (design notes, section 10.5). STEP, which comes
* from the one-shot, loads a kit buffer before its bridge, and each output
* is driven onto the analog by one, so only the two bridge models sit at
* the logic boundary.

.include ../../cells/stimulator.spice

.model stim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stim_fsm.vvp"]

.subckt stim_macro VDD VSS VSTORE E1 E2 VREF IBIAS CLK RST_N START ENABLE
+ Q2 Q1 Q0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BUSY FAULT

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n

* STEP receiver: the one-shot's load
XRX_STEP  STEP  VSS VSS VDD VDD STEP_B  sky130_fd_sc_hd__buf_1

ARX [CLK RST_N START ENABLE Q2 Q1 Q0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 STEP_B]
+ [d_clk d_rstn d_start d_en d_q2 d_q1 d_q0 d_t4 d_t3 d_t2 d_t1 d_t0 d_step] to_logic

* Phase logic
ALOGIC [d_clk d_rstn d_start d_en d_q2 d_q1 d_q0 d_t4 d_t3 d_t2 d_t1 d_t0 d_step]
+ [d_p1 d_n1 d_p2 d_n2 d_enmon d_l4 d_l3 d_l2 d_l1 d_l0 d_busy d_fault] stim_logic

* Output drivers
ATX [d_p1 d_n1 d_p2 d_n2 d_enmon d_l4 d_l3 d_l2 d_l1 d_l0 d_busy d_fault]
+ [P1_A N1_A P2_A N2_A ENMON_A L4_A L3_A L2_A L1_A L0_A BUSY_A FAULT_A] to_analog
XTX_P1    P1_A    VSS VSS VDD VDD P1     sky130_fd_sc_hd__buf_2
XTX_N1    N1_A    VSS VSS VDD VDD N1     sky130_fd_sc_hd__buf_2
XTX_P2    P2_A    VSS VSS VDD VDD P2     sky130_fd_sc_hd__buf_2
XTX_N2    N2_A    VSS VSS VDD VDD N2     sky130_fd_sc_hd__buf_2
XTX_ENMON ENMON_A VSS VSS VDD VDD EN_MON sky130_fd_sc_hd__buf_2
XTX_L4    L4_A    VSS VSS VDD VDD TRIM_L4 sky130_fd_sc_hd__buf_2
XTX_L3    L3_A    VSS VSS VDD VDD TRIM_L3 sky130_fd_sc_hd__buf_2
XTX_L2    L2_A    VSS VSS VDD VDD TRIM_L2 sky130_fd_sc_hd__buf_2
XTX_L1    L1_A    VSS VSS VDD VDD TRIM_L1 sky130_fd_sc_hd__buf_2
XTX_L0    L0_A    VSS VSS VDD VDD TRIM_L0 sky130_fd_sc_hd__buf_2
XTX_BUSY  BUSY_A  VSS VSS VDD VDD BUSY   sky130_fd_sc_hd__buf_2
XTX_FAULT FAULT_A VSS VSS VDD VDD FAULT  sky130_fd_sc_hd__buf_2

* Analog macro
XSTIM VDD VSS VSTORE E1 E2 VREF IBIAS TRIM_L4 TRIM_L3 TRIM_L2 TRIM_L1 TRIM_L0
+ P1 N1 P2 N2 EN_MON STEP stimulator

.ends stim_macro
