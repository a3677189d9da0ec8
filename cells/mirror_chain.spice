* ---------------------------------------------------------------------------
* mirror_chain.spice -- tail diode and 1:16,641 current divider
* ---------------------------------------------------------------------------

.subckt mirror_chain TAIL OUT EN IBIAS VDD VSS

* ---------------------------------------------------------------------------
* Signal path
* ---------------------------------------------------------------------------

* Tail diode
* Units of l=16 run stage 1 in moderate inversion, so its output unit adds
* about 1.2 % of ratio spread where w=2 l=4 added 4 %.
XTAIL TAIL   TAIL VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 m=129 mult=129
+ ad=0.5 as=0.5 pd=3 ps=3

* Stage 1
XN1   DRAIN  TAIL VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3

* Stage 2
* Three units per output and 387 in the diode keep the ratio at 129:1. At
* about 0.7 nA a unit the spread falls only with unit area and the gate
* slows in proportion. Two units leave 2.9 % of spread, three leave 2.5 %.
* Neighbouring fingers share their source and drain diffusion, hence the
* junction areas of half a 0.41 um contact strip.
XP2   DRAIN  GATE SOURCE VDD sky130_fd_pr__pfet_01v8 w=2 l=5 m=387 mult=387
+ ad=0.41 as=0.41 pd=2.41 ps=2.41
XOUT  OUT    PARK SOURCE VDD sky130_fd_pr__pfet_01v8 w=2 l=5 m=3 mult=3
+ ad=0.41 as=0.41 pd=2.41 ps=2.41

* Stage-2 supply switch
* shared by the array and the output units, so its drop leaves the ratio alone
XSS   SOURCE ACTB VDD    VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Diode switch
XSDP  DRAIN  ACTB GATE   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN  DRAIN  ACT  GATE   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output gate
* Parked at VDD while idle. The series pull-up opens on ACT before the
* transmission gate closes, and closes on the delayed ACTD after it opens.
XSPP  PARK   ACTB GATE   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPN  PARK   ACT  GATE   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUP1  MID    ACT  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUP2  PARK   ACTD MID    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Gate hold
* ---------------------------------------------------------------------------

* Replica
* One stage-2 unit at about 2.2 nA holds the gate about 60 mV below its
* value at 35 uA, which offsets the upward kick the gate takes when the
* array drain, idle near VDD, joins it.
XPR   HOLD   HOLD VDD    VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSHP  HOLD   ACT  GATE   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHN  HOLD   ACTB GATE   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Replica sink
* 25 bias units in series
XR1   HOLD IBIAS S1   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2   S1   IBIAS S2   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3   S2   IBIAS S3   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4   S3   IBIAS S4   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR5   S4   IBIAS S5   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR6   S5   IBIAS S6   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR7   S6   IBIAS S7   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR8   S7   IBIAS S8   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR9   S8   IBIAS S9   VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR10  S9   IBIAS S10  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR11  S10  IBIAS S11  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR12  S11  IBIAS S12  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR13  S12  IBIAS S13  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR14  S13  IBIAS S14  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR15  S14  IBIAS S15  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR16  S15  IBIAS S16  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR17  S16  IBIAS S17  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR18  S17  IBIAS S18  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR19  S18  IBIAS S19  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR20  S19  IBIAS S20  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR21  S20  IBIAS S21  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR22  S21  IBIAS S22  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR23  S22  IBIAS S23  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR24  S23  IBIAS S24  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR25  S24  IBIAS VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Interphase compensation
* KICK is held at VSS while active and joins the gate when the chain goes
* idle. The charge it takes pulls the gate down by about as much as the
* array drain and source push it up at the next wake, which the weak
* replica cannot restore within a 53 us interphase. Sides of 10.5 um
* balance the wake after the interphase against the wake after the HOLD
* cycles on the drawn array.
XCK   KICK   VSS  sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 m=3 mult=3
XKGP  KICK   ACTD GATE   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKGN  KICK   ACTB GATE   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR1  KICK   ACT  KMID   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR2  KMID   ACTD VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Tail current detector
* ---------------------------------------------------------------------------

* A copy of the tail unit pulls DETECT low against 50 nA whenever the tail
* carries more than about 6.5 uA. The chain is active only while EN is high
* and DETECT is low. When the bridge stops the tail current with EN still
* high (the HOLD cycles), the chain goes idle within about 0.2 us, before the
* gate can follow the decaying tail.
XDET  DETECT TAIL VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
XPU   DETECT PBIAS VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull-up bias
* runs only while EN is high
XPB   PBIAS  PBIAS VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN   PBIAS  IBIAS BSRC  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBE   BSRC   EN    VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------

* Enable inverter
XIP   ENB    EN   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN   ENB    EN   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Active, EN high with tail current
XAP1  ANOR   ENB  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAP2  ACT    DETECT ANOR VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAN1  ACT    ENB  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN2  ACT    DETECT VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Active inverter
XKP   ACTB   ACT  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN   ACTB   ACT  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Delayed active
XDP   ACTD   ACTB VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN   ACTD   ACTB VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends mirror_chain
