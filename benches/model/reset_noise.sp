reset_noise -- noise left on the monitor node by the reset switch
* ---------------------------------------------------------------------------
* reset_noise.sp -- noise left on the monitor node by the reset switch
* ---------------------------------------------------------------------------

.include {{circuit}}

.options temp={{temp}}
.temp {{temp}}
.param vdd={{vdd}}

VVDD  vdd 0 {vdd}

* Monitor node at the trim code, switch closed
VGATE gate 0 dc {vdd} ac 1
XRS   vm gate 0 reset_switch
XTRIM vm t4 t3 t2 t1 t0 0 trim_capacitor
VT4   t4 0 {vdd*{{t4}}}
VT3   t3 0 {vdd*{{t3}}}
VT2   t2 0 {vdd*{{t2}}}
VT1   t1 0 {vdd*{{t1}}}
VT0   t0 0 {vdd*{{t0}}}

.control
set num_threads=1
noise v(vm) vgate dec 20 1 100g
* onoise_total is the integrated rms value
setplot noise2
let node_uv = onoise_total * 1e6
echo "node_uv = $&node_uv"
quit 0
.endc
.end
