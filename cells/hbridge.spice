* ---------------------------------------------------------------------------
* hbridge.spice -- storage H-bridge with gate pull-ups
* ---------------------------------------------------------------------------

.subckt hbridge VSTORE E1 E2 TAIL G_P1 G_N1 G_P2 G_N2 VSS

* high-side switches
* W=12 keeps the on-resistance near 0.5 kOhm at ss_cold with VSTORE at 3.5 V
XMP1     E1     G_P1   VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=12   l=0.5 ad=6 as=6 pd=25 ps=25
* same as XMP1
XMP2     E2     G_P2   VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=12   l=0.5 ad=6 as=6 pd=25 ps=25

* low-side switches
* W=6 keeps the on-resistance near 0.45 kOhm at ss_cold with the source on TAIL
XMN1     E1     G_N1   TAIL   VSS    sky130_fd_pr__nfet_g5v0d10v5 w=6    l=0.5 ad=3 as=3 pd=13 ps=13
* same as XMN1
XMN2     E2     G_N2   TAIL   VSS    sky130_fd_pr__nfet_g5v0d10v5 w=6    l=0.5 ad=3 as=3 pd=13 ps=13

* G_P1 pull-up
* Holds P1 off while VDD is absent and the shifter latch is undefined.
* 20 series segments with their gates on VSS act as one W=0.42 L=400 device
* (the kit's longest is L=20). About 150 nA flows while the shifter holds
* G_P1 low, and the gate rises within about 4 us once VDD is lost.
XMU1_01  U1_01  VSS    VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_02  U1_02  VSS    U1_01  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_03  U1_03  VSS    U1_02  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_04  U1_04  VSS    U1_03  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_05  U1_05  VSS    U1_04  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_06  U1_06  VSS    U1_05  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_07  U1_07  VSS    U1_06  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_08  U1_08  VSS    U1_07  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_09  U1_09  VSS    U1_08  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_10  U1_10  VSS    U1_09  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_11  U1_11  VSS    U1_10  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_12  U1_12  VSS    U1_11  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_13  U1_13  VSS    U1_12  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_14  U1_14  VSS    U1_13  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_15  U1_15  VSS    U1_14  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_16  U1_16  VSS    U1_15  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_17  U1_17  VSS    U1_16  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_18  U1_18  VSS    U1_17  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_19  U1_19  VSS    U1_18  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU1_20  G_P1   VSS    U1_19  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84

* G_P2 pull-up
* same as the G_P1 pull-up
XMU2_01  U2_01  VSS    VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_02  U2_02  VSS    U2_01  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_03  U2_03  VSS    U2_02  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_04  U2_04  VSS    U2_03  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_05  U2_05  VSS    U2_04  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_06  U2_06  VSS    U2_05  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_07  U2_07  VSS    U2_06  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_08  U2_08  VSS    U2_07  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_09  U2_09  VSS    U2_08  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_10  U2_10  VSS    U2_09  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_11  U2_11  VSS    U2_10  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_12  U2_12  VSS    U2_11  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_13  U2_13  VSS    U2_12  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_14  U2_14  VSS    U2_13  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_15  U2_15  VSS    U2_14  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_16  U2_16  VSS    U2_15  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_17  U2_17  VSS    U2_16  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_18  U2_18  VSS    U2_17  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_19  U2_19  VSS    U2_18  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84
XMU2_20  G_P2   VSS    U2_19  VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.21 as=0.21 pd=1.84 ps=1.84

.ends hbridge
