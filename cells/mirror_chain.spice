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
XP2   DRAIN  GATE VDD    VDD sky130_fd_pr__pfet_01v8 w=2 l=5 m=387 mult=387
+ ad=0.41 as=0.41 pd=2.41 ps=2.41
XOUT  OUT    PARK VDD    VDD sky130_fd_pr__pfet_01v8 w=2 l=5 m=3 mult=3
+ ad=0.41 as=0.41 pd=2.41 ps=2.41

* Output island ends
* One dummy finger on PARK at each end of the output diffusion, so the
* three outputs see the same neighbours as the array's fingers. Each has one
* net on both sides and carries no current.
XDM1  VDD    PARK VDD    VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.41 as=0.41 pd=2.41 ps=2.41
XDM2  OUT    PARK OUT    VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.41 as=0.41 pd=2.41 ps=2.41

* Diode switch
* Open while the boost amplifier drives the gate. The low-threshold NMOS
* conducts with the gate near 0.63 V at ss_cold, where the PMOS does not.
XSDP  DRAIN  BOOST  GATE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDN  DRAIN  BOOSTB GATE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output gate
* Parked at VDD while idle. The series pull-up opens on ACT before the
* transmission gate closes, and closes on the delayed ACTD after it opens.
XSPP  PARK   ACTB GATE   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPN  PARK   ACT  GATE   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUP1  MID    ACT  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUP2  PARK   ACTD MID    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Start state
* ---------------------------------------------------------------------------

* Keep current
* While idle the diode-connected array itself carries about 31 nA, so both
* phases wake from the array's own gate voltage at that current. It
* restores the gate within the 66 us of HOLD and interphase after a phase at
* any tail current, and no replica mismatch enters the start state. During
* the boost the same current times the boost on NA, and for the rest of the
* phase it goes to a PMOS diode at about the drain's level. The sink so
* never leaves saturation and does not kick IBIAS when it is steered.
XHK   KS     IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHS   DRAIN  ACTB  KS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHU   NA     BOOST KS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHV   KV     ACT   KS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHW   KD     BOOSTB KV   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHD   KD     KD    VDD   VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Boost
* ---------------------------------------------------------------------------

* Amplifier
* Unity-gain follower from DRAIN to GATE for the first 2.3 us or so of a phase, so
* the 11 pF gate follows the drain node instead of integrating the error
* current of the array. Low-threshold input pair for a common mode of
* 0.63 V at 1.45 V. The tail takes 15 to 25 uA during the boost only.
XBA1  AX     AIN   AT    VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=10 mult=10
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XBA2  AOUT   AOUT  AT    VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=10 mult=10
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XBL1  AX     AX    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBL2  AOUT   AX    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT   AT     VSS   ATS   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* standard threshold, so the tail leaks nothing while idle at ff_hot
XBS   ATS    BOOSTB VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Amplifier switches
* Open at the end of the boost before the diode switch closes, so the
* charge the amplifier releases as it turns off stays off both nodes.
XISP  AIN    AD    DRAIN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XISN  AIN    ADB   DRAIN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOSP  AOUT   AD    GATE  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOSN  AOUT   ADB   GATE  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Compensation
* 3 pF on DRAIN damps the boosted loop, whose other pole is the gate
* driven by the amplifier. It is switched off DRAIN before the diode switch
* closes, so the amplifier offset it holds does not reach the gate.
XCD   DCAP   VSS  sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 m=2 mult=2
XCSP  DCAP   AD    DRAIN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCSN  DCAP   ADB   DRAIN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Timer
* NA falls from VDD on the keep current after ACT rises, so AD follows ACT by
* about 80 fF x 0.9 V / 31 nA, 2.3 us, 45 fF of it the wiring of NA.
* A copy of the stage-1 current made the window 3.7 us at ss_cold, and the
* late handover then disturbed the comparator bias within its wake-up.
XTP   NA     ACT   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTC   VSS    NA    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Latch NA low once AD rises, because a floating NA crept back over the
* threshold on leakage at ff_hot and fired a second boost 14 us later
XTL1  NA     AD    NL    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTL2  NL     ACT   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIP  ADX    NA    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIN  ADX    NA    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAIP  ADB    ADX   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAIN  ADB    ADX   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAAP  AD     ADB   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAAN  AD     ADB   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Diode switch delay
* ADD follows AD by two slow inverters, so the amplifier switches are open
* before the diode switch closes.
XDEP  ADE    AD    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDEN  ADE    AD    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDIP  ADD    ADE   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDIN  ADD    ADE   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Boost window, ACT high and ADD low
XNP1  BNOR   ACTB  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNP2  BOOST  ADD   BNOR  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNN1  BOOST  ACTB  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN2  BOOST  ADD   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBIP  BOOSTB BOOST VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBIN  BOOSTB BOOST VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
