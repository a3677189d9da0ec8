* ---------------------------------------------------------------------------
* comparator.spice -- continuous comparator, PMOS-input OTA and gain stage
* ---------------------------------------------------------------------------

.subckt comparator INP INM OUT EN IBIAS VDD VSS

* enable inverter, l=0.5 for low leakage
XMenp  ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMenn  ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* two IBIAS units, 100 nA into the PMOS diode
XMbn   NB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable switch, wide enough to drop only millivolts
XMbsw  PB EN    NB  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS unit w=1 l=2 at 50 nA, two in the diode
XMbp   PB PB    VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls PB to VDD while disabled, so every PMOS source is off
XMboff PB EN    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Input stage
* ---------------------------------------------------------------------------

* tail, twelve units or 600 nA, sets the delay at the slow ramp
XMtail TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The pair sits in its own well tied to TAIL. With the well on VDD the body
* effect leaves the tail too little headroom at 1.45 V and 0.34 V common mode.
* Four w=8 l=1 units a side, 32 um2 for 1.5 mV of pair offset. W/L of 32
* keeps the source-gate voltage near that of a w=10 l=0.5 device.
XM1    D INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2    X INM TAIL TAIL sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Dummy gate at each end of the pair's diffusion, sized as a pair finger and
* sharing the end finger's drain D, so every finger has a gate on both sides.
* Gates on VDD hold them off.
XMdum  D VDD TAIL TAIL sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Loads in moderate inversion near weak, so D sits low enough that the pair stays in
* saturation with V_m just reset to 0 V at 70 C; with w=0.5 l=16 D sat
* 30 mV under TAIL there, the pair's gate charge loaded V_m early in each
* ramp and the code-7 charge rose 3 to 6% from 27 C to 70 C. Two w=1 l=8
* units a side keep the gate area of the longer loads, so their mismatch
* is unchanged and adds about 1 mV through their larger gm.
XM3    D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4    X D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamps X low while disabled, minimum size
XMxoff X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Holds TAIL and the pair's well at VSS while disabled. A floating TAIL
* decays to a level that depends on how long the comparator was off, and
* its rise at enable couples into V_m through the pair, so each phase must
* start from the same level.
XMtoff TAIL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Gain stage and output
* ---------------------------------------------------------------------------

* Twice the load W/L at the least gate area, because its gate capacitance on
* X sets the delay at a slow ramp
XM6    Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Eight units or 400 nA. It carries current only while X is high, so it
* costs nothing between crossings.
XM7    Y PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds Y high while disabled so that OUT is low, minimum size
XMyoff Y EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter, l=0.5 for low leakage, drives one gate of the one-shot
XMop   OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMon   OUT Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator
