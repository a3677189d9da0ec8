core step -- charge of one step on the monitor core alone
* ---------------------------------------------------------------------------
* core_step.sp -- charge of one step at code 16 against a tail current
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies, bias and reference
* ---------------------------------------------------------------------------

VVDD   vdd_source 0 {vdd}
RVDD   vdd_source vdd 10
IBIAS  vdd ibias 50n
XMBIAS ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VVREF  vref_source 0 0.34
RVREF  vref_source vref 10k

* Tail current from the storage, as the bridge passes it in a phase
VSTORE store 0 {vstore}
ITAIL  store tail dc 30u

* ---------------------------------------------------------------------------
* Controls from kit buffers: code 16, monitor on at 10 us, reset released at 20 us
* ---------------------------------------------------------------------------

VHIGH  high 0 {vdd}
VEN    en_source 0 pwl(0 0 10u 0 10.01u {vdd})
VRST   reset_source 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
XDRV_EN en_source 0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
XDRV_RS reset_source 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
XDRV_T4 high 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
XDRV_T3 0    0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
XDRV_T2 0    0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
XDRV_T1 0    0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
XDRV_T0 0    0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2

.include ../../cells/monitor_core.spice

* Core, its output loaded as the one-shot input loads it
XCORE  tail vref ibias en reset t4 t3 t2 t1 t0 compout vdd 0 monitor_core
XLOAD  compout 0 0 vdd vdd compout_b sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(compout) v(reset) v(vdd)
tran 10n 200u 0 100n
let half = v(vdd)[0] / 2
meas tran release when v(reset)=$&half fall=1
meas tran crossing when v(compout)=$&half rise=1
if crossing < release
  echo "error: the comparator fired before the reset was released"
  quit 1
end
let step_nc = 30e-6 * (crossing - release) * 1e9
let error_pct = 100 * (step_nc - 2.29) / 2.29
echo "step_nc = $&step_nc"
echo "code16_error_pct = $&error_pct"
quit 0
.endc
.end
