comparator_offset -- trip point of V_m against V_REF
* ---------------------------------------------------------------------------
* comparator_offset.sp -- comparator trip point from a DC sweep of V_m
* ---------------------------------------------------------------------------

* Supply and bias
VVDD   vdd_source 0 {vdd}
RVDD   vdd_source vdd 10
IBIAS  vdd ibias 50n
XMBIAS ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference and monitor node
* Both inputs are gates, so the source resistors set no DC drop. They keep
* the inputs off ideal sources.
VVREF  vref_source 0 0.34
RVREF  vref_source vref 50k
VVM    vm_source 0 0.34
RVM    vm_source vm 10k

* Enable from a kit buffer
XEN    vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Comparator loaded by the one-shot
XCMP   vm vref cmpout en ibias vdd 0 comparator
XOS    cmpout en step reset ibias vdd 0 one_shot
XSTEP  step 0 0 vdd vdd step_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vdd) v(vref) v(cmpout)

* Coarse sweep
* Past the trip point each DC step converges slowly on the one-shot's
* latch, so the fine sweep stops just after the trip point.
dc VVM 0.28 0.40 0.5m
let vmid = v(vdd)[0] / 2
let vcoarse = -1
meas dc vcoarse when v(cmpout)=$&vmid rise=1 > /dev/null
if vcoarse < 0
  echo "error: comparator output does not switch"
  quit 1
end
let vstart = vcoarse - 1m
let vstop = vcoarse + 0.5m
set vstart = "$&vstart"
set vstop = "$&vstop"

* Fine sweep
dc VVM $vstart $vstop 10u
let vmid = v(vdd)[0] / 2
let vref_dc = v(vref)[0]
let vtrip = -1
meas dc vtrip when v(cmpout)=$&vmid rise=1
if vtrip < 0
  echo "error: comparator output does not switch in the fine sweep"
  quit 1
end
let offset = (vtrip - vref_dc) * 1000
echo "offset_mv = $&offset"
quit 0
.endc
.end
