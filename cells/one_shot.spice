* ---------------------------------------------------------------------------
* one_shot.spice -- current-starved reset pulse generator
* ---------------------------------------------------------------------------

.subckt one_shot IN EN STEP RESET IBIAS VDD VSS

* All logic is minimum width at l=0.5, which cuts the EN-low leakage at
* ff_hot more than 100 times against l=0.15. Series PMOS stacks are doubled.

* enable inverter
XMenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Input gated by the delayed enable, INB = nand(IN, ENL). The comparator's
* output is not defined while its tail starts up, and no STEP may come of it.
XMip1 INB IN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMip2 INB ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin1 INB IN  N1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin2 N1  ENL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Pulse latch
* ---------------------------------------------------------------------------

* set, S = nor(INB, DONE)
XMsp1 P1 INB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsp2 S  DONE P1  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsn1 S  INB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsn2 S  DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Q = nor(DONE, ENB, QB)
XMqp1 P2 DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMqp2 P3 ENB  P2  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMqp3 Q  QB   P3  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMqn1 Q  DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqn2 Q  ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqn3 Q  QB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* About 9 fF on each latch node. With less, the solver set the latch within
* one time step while its set input was low, which fired STEP early in about
* one pair run in ten. The pair decks also need reltol=5e-5, because at
* reltol=1e-4 the latch was still set that way in about one run in five
* since the comparator loads of w=1 l=8.
XCq   Q  VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCqb  QB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* QB = nor(S, Q)
XMbp1 P4 S  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbp2 QB Q  P4  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbn1 QB S  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbn2 QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Settling delay
* ---------------------------------------------------------------------------

* Everything downstream of the latch works from QD, a copy of QB delayed by
* 10 to 20 ns. RESET removes the comparator output that sets the latch, and
* the precharge of T removes DONE that clears it. Without the delay either
* loop can hold the latch at its metastable point, as seen at ff_hot.
* l=4 and a 2x2 um MIM on QA set the delay
XMd1p QA QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1n QA QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCd   QA VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* second stage restores the edge, minimum size
XMd2p QD QA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2n QD QA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Timer
* ---------------------------------------------------------------------------

* The timer runs while the pulse or IN is high, RUN = nand(QD, INB). Holding
* it discharged until IN falls is what blocks a second pulse.
XMrp1 RUN QD  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp2 RUN INB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrn1 RUN QD  N2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrn2 N2  INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* starved inverter, fast precharge and one 50 nA IBIAS unit to discharge
XMtp T   RUN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn T   RUN   TS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtu TS  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 28 fF on T with the gate load, 0.4 to 0.6 us to the DONE threshold
XCt T VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Long channels keep the crowbar current small while T ramps slowly through
* the threshold.
XMdp DONE T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn DONE T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Startup hold
* ---------------------------------------------------------------------------

* ENL follows EN about 2 us late on the rising edge only. The comparator's
* bias and tail take about 1.3 us to settle after EN, and the tail's rise
* couples into V_m through the input pair, so V_m is kept in reset and the
* input ignored until then.
* same starved inverter as the timer, one unit and about 100 fF
XMup U  EN    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMun U  EN    US  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMuu US IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCu  U  VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* long channels for a small crowbar current on the slow ramp of U
XMlp ENL U VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMln ENL U VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------

* STEP = not QD, sized for one logic gate and a short wire
XMop STEP QD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMon STEP QD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RESET = nand(QD, ENL), high while disabled and for the startup hold,
* w=1 to drive the gate of the w=1 reset switch in a few ns
XMrsp1 RESET QD  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsp2 RESET ENL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsn1 RESET QD  N3  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsn2 N3    ENL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends one_shot
