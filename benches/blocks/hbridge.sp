hbridge testbench
* ---------------------------------------------------------------------------
* hbridge.sp -- bridge, shifters and tail diode: phases and leakage
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

VVDD   vdd   0 {vdd}
VST    vst   0 {vstore}
VSTB   vst   vst_b 0
VSTS   vst   vst_s 0

IBIAS  vdd   ibias 50n
XMBIAS ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Monitor node stand-in, V_m at mid-swing for the three mirrors
VVM    vm    0 0.17

* ---------------------------------------------------------------------------
* Normal operation: rest, cathodic, rest, anodic, rest
* ---------------------------------------------------------------------------

* N off 1 us before P on and P off 1 us before N on
VP1 src_p1 0 pwl(0 0  61u 0  61.005u {vdd}  91u {vdd}  91.005u 0)
VN1 src_n1 0 pwl(0 {vdd}  60u {vdd}  60.005u 0  92u 0  92.005u {vdd})
VP2 src_p2 0 pwl(0 0  11u 0  11.005u {vdd}  41u {vdd}  41.005u 0)
VN2 src_n2 0 pwl(0 {vdd}  10u {vdd}  10.005u 0  42u 0  42.005u {vdd})

RP1  src_p1 in_p1 500
RN1  src_n1 in_n1 500
RP2  src_p2 in_p2 500
RN2  src_n2 in_n2 500

XLP1 in_p1  out_p1 g_p1    vdd vst_s 0 level_shifter
XLN1 in_n1  g_n1   outb_n1 vdd vst_s 0 level_shifter
XLP2 in_p2  out_p2 g_p2    vdd vst_s 0 level_shifter
XLN2 in_n2  g_n2   outb_n2 vdd vst_s 0 level_shifter

XHB  vst_b e1 e2 tail g_p1 g_n1 g_p2 g_n2 0 hbridge
XMC  tail  vm vdd ibias vdd 0 mirror_chain

* electrode, positive current from E2 to E1 (cathodic)
VEL  e2    e2_el 0
REL  e2_el e1    100k

* ---------------------------------------------------------------------------
* VDD absent: VSTORE ramps up with VDD held at 0
* ---------------------------------------------------------------------------

VSTR vst_r  0 pwl(0 0 100u {vstore})

XRP1 0      out_rp1 g_rp1    0 vst_r 0 level_shifter
XRN1 0      g_rn1   outb_rn1 0 vst_r 0 level_shifter
XRP2 0      out_rp2 g_rp2    0 vst_r 0 level_shifter
XRN2 0      g_rn2   outb_rn2 0 vst_r 0 level_shifter

XHBR vst_r e1_r e2_r tail_r g_rp1 g_rn1 g_rp2 g_rn2 0 hbridge
XMCR tail_r vm 0 0 0 0 mirror_chain
VELR e2_r   e2_rel 0
RELR e2_rel e1_r   100k

* ---------------------------------------------------------------------------
* VDD absent: VDD drops to 0 during a cathodic phase
* ---------------------------------------------------------------------------

* inputs are VDD-level, so they fall with VDD
VVDDD vdd_d   0 pwl(0 {vdd}  30u {vdd}  31u 0)
VP2D  src_dp2 0 pwl(0 0  11u 0  11.005u {vdd}  30u {vdd}  31u 0)
VN2D  src_dn2 0 pwl(0 {vdd}  10u {vdd}  10.005u 0)
VN1D  src_dn1 0 pwl(0 {vdd}  30u {vdd}  31u 0)

RDP2  src_dp2 in_dp2 500
RDN2  src_dn2 in_dn2 500
RDN1  src_dn1 in_dn1 500

XDP1  0       out_dp1 g_dp1    vdd_d vst 0 level_shifter
XDN1  in_dn1  g_dn1   outb_dn1 vdd_d vst 0 level_shifter
XDP2  in_dp2  out_dp2 g_dp2    vdd_d vst 0 level_shifter
XDN2  in_dn2  g_dn2   outb_dn2 vdd_d vst 0 level_shifter

XHBD  vst e1_d e2_d tail_d g_dp1 g_dn1 g_dp2 g_dn2 0 hbridge
XMCD  tail_d vm vdd_d ibias vdd_d 0 mirror_chain
VELD  e2_d    e2_del 0
RELD  e2_del  e1_d   100k

* Gear integration, because trapezoidal ringing put about 100 nA of noise on
* the supply current readings
.option method=gear

.control
set num_threads=1
save v(vdd) v(vst) v(e1) v(e2) v(tail) v(in_p1) v(in_n1) v(in_p2) v(in_n2)
+ v(g_p1) v(g_n1) v(g_p2) v(g_n2) i(vstb) i(vsts) i(vel)
+ v(vst_r) v(g_rp1) v(g_rp2) i(velr) v(vdd_d) v(g_dp1) v(g_dp2) i(veld)
tran 100n 400u

* meas echoes its raw result, so it goes to /dev/null and only the
* unit-named figures reach the log
let half_vdd = v(vdd)[0]/2
let half_vst = v(vst)[0]/2

* shifter delays, input at half VDD to bridge gate at half VSTORE
let p2_on = -1
let p2_off = -1
let n2_off = -1
let n2_on = -1
let p1_on = -1
let p1_off = -1
let n1_off = -1
let n1_on = -1
meas tran p2_on  trig v(in_p2) val=$&half_vdd rise=1 targ v(g_p2) val=$&half_vst fall=1 > /dev/null
meas tran p2_off trig v(in_p2) val=$&half_vdd fall=1 targ v(g_p2) val=$&half_vst rise=1 > /dev/null
meas tran n2_off trig v(in_n2) val=$&half_vdd fall=1 targ v(g_n2) val=$&half_vst fall=1 > /dev/null
meas tran n2_on  trig v(in_n2) val=$&half_vdd rise=1 targ v(g_n2) val=$&half_vst rise=1 > /dev/null
meas tran p1_on  trig v(in_p1) val=$&half_vdd rise=1 targ v(g_p1) val=$&half_vst fall=1 > /dev/null
meas tran p1_off trig v(in_p1) val=$&half_vdd fall=1 targ v(g_p1) val=$&half_vst rise=1 > /dev/null
meas tran n1_off trig v(in_n1) val=$&half_vdd fall=1 targ v(g_n1) val=$&half_vst fall=1 > /dev/null
meas tran n1_on  trig v(in_n1) val=$&half_vdd rise=1 targ v(g_n1) val=$&half_vst rise=1 > /dev/null
* switch drops 15 us into each phase
let vsd_p1_v = v(vst) - v(e1)
let vds_n1_v = v(e1) - v(tail)
let vsd_p2_v = v(vst) - v(e2)
let vds_n2_v = v(e2) - v(tail)
let i_bridge_a = i(vstb)
let i_shifter_a = i(vsts)
let i_excess_a = i(vstb) - i(vel)
meas tran i_cath  find i(vel)       at=26u > /dev/null
meas tran vsd_p2  find vsd_p2_v     at=26u > /dev/null
meas tran vds_n1  find vds_n1_v     at=26u > /dev/null
meas tran v_tail  find v(tail)      at=26u > /dev/null
meas tran i_pullup avg i_excess_a   from=30u to=40u > /dev/null
meas tran i_anod  find i(vel)       at=76u > /dev/null
meas tran vsd_p1  find vsd_p1_v     at=76u > /dev/null
meas tran vds_n2  find vds_n2_v     at=76u > /dev/null
* rest current from VSTORE after settling
meas tran i_bridge  avg i_bridge_a  from=300u to=400u > /dev/null
meas tran i_shifter avg i_shifter_a from=300u to=400u > /dev/null
* VDD-absent checks, peak electrode current during the ramp and the
* gate drops at the end of the run
let i_ramp_el = abs(i(velr))
let drop_rp1 = v(vst_r) - v(g_rp1)
let drop_rp2 = v(vst_r) - v(g_rp2)
let drop_dp1 = v(vst) - v(g_dp1)
let drop_dp2 = v(vst) - v(g_dp2)
meas tran vr_p1 find drop_rp1 at=400u > /dev/null
meas tran vr_p2 find drop_rp2 at=400u > /dev/null
meas tran ir_el max i_ramp_el from=0 to=400u > /dev/null
meas tran vd_p1 find drop_dp1 at=400u > /dev/null
meas tran vd_p2 find drop_dp2 at=400u > /dev/null
meas tran id_el find i(veld)  at=400u > /dev/null
let release_level = v(vst)[0] - 0.5
let release = -1
meas tran release trig v(vdd_d) val=$&half_vdd fall=1 targ v(g_dp2) val=$&release_level rise=1 > /dev/null
let i_cathodic_ua = i_cath*1e6
let i_anodic_ua = -i_anod*1e6
let ron_p1_ohm = vsd_p1/abs(i_anod)
let ron_n1_ohm = vds_n1/abs(i_cath)
let ron_p2_ohm = vsd_p2/abs(i_cath)
let ron_n2_ohm = vds_n2/abs(i_anod)
let v_tail_v = v_tail
let pullup_phase_na = i_pullup*1e9
let leak_bridge_na = i_bridge*1e9
let leak_shifters_na = i_shifter*1e9
let leak_rest_na = (i_bridge + i_shifter)*1e9
let vdd_ramp_gate_drop_mv = max(vr_p1, vr_p2)*1e3
let vdd_ramp_electrode_peak_na = ir_el*1e9
let vdd_drop_gate_drop_mv = max(vd_p1, vd_p2)*1e3
let vdd_drop_electrode_na = abs(id_el)*1e9

print i_cathodic_ua i_anodic_ua v_tail_v
if (i_cathodic_ua > 1) & (i_anodic_ua > 1)
  print ron_p1_ohm ron_n1_ohm ron_p2_ohm ron_n2_ohm pullup_phase_na
else
  echo "error: no electrode current in a phase, on-resistance not measured"
  quit 1
end

foreach name p1_on p1_off n1_off n1_on p2_on p2_off n2_off n2_on
  if $name < 0
    echo "error: shifter delay $name not found"
    quit 1
  else
    let delay_{$name}_ns = $name*1e9
    print delay_{$name}_ns
  end
end

print leak_bridge_na leak_shifters_na leak_rest_na
print vdd_ramp_gate_drop_mv vdd_ramp_electrode_peak_na vdd_drop_gate_drop_mv vdd_drop_electrode_na
if release < 0
  echo "error: P2 gate never returned high after VDD dropped"
  quit 1
end
let vdd_drop_release_us = release*1e6
print vdd_drop_release_us
quit 0
.endc
.end
