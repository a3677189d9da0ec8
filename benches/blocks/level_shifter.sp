level_shifter -- shifter delay and static current into bridge gates
* ---------------------------------------------------------------------------
* level_shifter.sp -- shifter delay and static current into bridge gates
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

VVDD    vdd_source 0 {vdd}
RVDD    vdd_source vdd 10
VST     vst   0     {vstore}
VSTP    vst   vst_p 0
VSTN    vst   vst_n 0
IBIAS   vdd   ibias 50n
XMBIAS  ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Shifters into one side of the bridge
* ---------------------------------------------------------------------------

* rest, then N1 off and P1 on from 100 us to 250 us, then rest
VINP    src_p 0 pwl(0 0 101u 0 101.005u {vdd} 250u {vdd} 250.005u 0)
VINN    src_n 0 pwl(0 {vdd} 100u {vdd} 100.005u 0 251u 0 251.005u {vdd})
RINP    src_p in_p 500
RINN    src_n in_n 500

XLP     in_p out_p          g_p1   vdd vst_p 0 level_shifter
XLN     in_n g_n1          outb_n vdd vst_n 0 level_shifter

* The far side stays in rest, so P1 on drives the electrode into N2. The
* tail is a mirror_chain instance with the monitor off, so the bench does
* not depend on which cell holds the tail diode.
XHB     vst e1 e2 tail g_p1 g_n1 vst vst 0 hbridge
RELECTRODE e1 e2 100k
XMC     tail mirror_out 0 ibias vdd 0 mirror_chain
CMIRROR mirror_out 0 0.4p

* Gear integration, because trapezoidal ringing put about 100 nA of noise on
* the supply current readings
.options method=gear

.control
set num_threads=1
save v(vdd) v(vst) v(in_p) v(in_n) v(g_p1) v(g_n1) v(e1) v(e2) i(vstp) i(vstn)
tran 100n 300u

let half_vdd = v(vdd)[0]/2
let half_vst = v(vst)[0]/2

* input at half VDD to bridge gate at half VSTORE
let p_on = -1
let p_off = -1
let n_off = -1
let n_on = -1
meas tran p_on  trig v(in_p) val=$&half_vdd rise=1 targ v(g_p1) val=$&half_vst fall=1
meas tran p_off trig v(in_p) val=$&half_vdd fall=1 targ v(g_p1) val=$&half_vst rise=1
meas tran n_off trig v(in_n) val=$&half_vdd fall=1 targ v(g_n1) val=$&half_vst fall=1
meas tran n_on  trig v(in_n) val=$&half_vdd rise=1 targ v(g_n1) val=$&half_vst rise=1
if p_on <= 0 or p_off <= 0 or n_off <= 0 or n_on <= 0
  echo "error: a shifter edge did not reach the bridge gate"
  quit 1
end

* electrode current while P1 is on, to show the bridge conducts
let electrode = (v(e1) - v(e2))/100k
let drive = -1
meas tran drive avg electrode from=200u to=250u
if drive < 10u
  echo "error: the bridge did not drive the electrode with P1 on"
  quit 1
end

* VSTORE current of each shifter with its input low and high
let supply_p = i(vstp)
let supply_n = i(vstn)
let p_low = -1
let p_high = -1
let n_low = -1
let n_high = -1
meas tran p_low  avg supply_p from=50u  to=100u
meas tran p_high avg supply_p from=200u to=250u
meas tran n_high avg supply_n from=50u  to=100u
meas tran n_low  avg supply_n from=200u to=250u
if p_low = -1 or p_high = -1 or n_low = -1 or n_high = -1
  echo "error: shifter supply current not measured"
  quit 1
end

let delay_p_on_us = 1e6*p_on
let delay_p_off_us = 1e6*p_off
let delay_n_off_us = 1e6*n_off
let delay_n_on_us = 1e6*n_on
let delay_max = p_on
if p_off > delay_max
  let delay_max = p_off
end
if n_off > delay_max
  let delay_max = n_off
end
if n_on > delay_max
  let delay_max = n_on
end
let delay_max_us = 1e6*delay_max
let electrode_na = 1e9*drive
let static_p_in_low_na = 1e9*p_low
let static_p_in_high_na = 1e9*p_high
let static_n_in_low_na = 1e9*n_low
let static_n_in_high_na = 1e9*n_high
let static_max = abs(p_low)
if abs(p_high) > static_max
  let static_max = abs(p_high)
end
if abs(n_low) > static_max
  let static_max = abs(n_low)
end
if abs(n_high) > static_max
  let static_max = abs(n_high)
end
let static_max_na = 1e9*static_max
echo "delay_p_on_us = $&delay_p_on_us"
echo "delay_p_off_us = $&delay_p_off_us"
echo "delay_n_off_us = $&delay_n_off_us"
echo "delay_n_on_us = $&delay_n_on_us"
echo "delay_max_us = $&delay_max_us"
echo "electrode_na = $&electrode_na"
echo "static_p_in_low_na = $&static_p_in_low_na"
echo "static_p_in_high_na = $&static_p_in_high_na"
echo "static_n_in_low_na = $&static_n_in_low_na"
echo "static_n_in_high_na = $&static_n_in_high_na"
echo "static_max_na = $&static_max_na"
.endc
.end
