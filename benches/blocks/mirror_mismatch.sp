mirror mismatch -- division ratio of one mismatch sample
* ---------------------------------------------------------------------------
* mirror_mismatch.sp -- mirror chain ratio from a DC sweep of the tail
* ---------------------------------------------------------------------------

* Supply and bias
VVDD   vdd_source 0 {vdd}
RVDD   vdd_source vdd 10
IBIAS  vdd ibias 50n
XMBIAS ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail current and enable
ITAIL  0 tail dc 35u
VEN    en 0 {vdd}

* Output held at mid-swing of V_m
VOUT   out 0 0.17

XMC    tail out en ibias vdd 0 mirror_chain

.control
set num_threads=1
option abstol=1e-15 reltol=1e-5 vntol=1e-9
save i(vout) v(tail)
dc ITAIL 23u 40u 1u

* 23, 35 and 40 uA are points 0, 12 and 17
let tail_current = 23e-6 + 1e-6*vector(18)
let iout = i(vout)
if iout[0] <= 0 or iout[12] <= 0 or iout[17] <= 0
  echo "error: no output current"
  quit 1
end
let ratio_all = tail_current/iout
let ratio = ratio_all[12]
let ratio_23ua = ratio_all[0]
let ratio_40ua = ratio_all[17]
let iout_na = 1e9*iout[12]
echo "ratio = $&ratio"
echo "ratio_23ua = $&ratio_23ua"
echo "ratio_40ua = $&ratio_40ua"
echo "iout_na = $&iout_na"
let tail_v = v(tail)[12]
echo "tail_v = $&tail_v"
quit 0
.endc
.end
