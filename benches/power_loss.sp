power_loss -- VDD lost in the middle of a cathodic phase
* ---------------------------------------------------------------------------
* power_loss.sp -- VDD loss during a cathodic phase
* ---------------------------------------------------------------------------

.include ../cells/stimulator.spice

.param tloss = 150u
.param tramp = 1u
.param tend  = 500u

* ---------------------------------------------------------------------------
* Supplies and storage
* ---------------------------------------------------------------------------

* VDD falls linearly to 0 V over tramp, the bias and reference with it
VVDD    vdd_source 0       pwl(0 {vdd} {tloss} {vdd} {tloss+tramp} 0)
RVDD    vdd_source vdd     10
CVDD    vdd        0       1n
VPUMP   pump       0       {vstore}
RPUMP   pump       store   200k
CSTORE  store      0       100n
VSENSE  store      vstore  0

* ---------------------------------------------------------------------------
* Electrode, reference and bias
* ---------------------------------------------------------------------------

RELECTRODE e2            electrode_mid 100k
VELECTRODE electrode_mid e1            0
VVREF   vref_source 0      pwl(0 0.34 {tloss} 0.34 {tloss+tramp} 0)
RVREF   vref_source vref   10k
IBIAS   vdd         ibias  pwl(0 50n {tloss} 50n {tloss+tramp} 0)

* ---------------------------------------------------------------------------
* Logic outputs through kit buffers
* ---------------------------------------------------------------------------

* REST (N1, N2), PRE at 10 us (N1), CATHODIC one clock later (P2, N1,
* monitor on), trim code 16. A logic high is VDD, so it falls with VDD.
VLP1    lp1 0 0
VLN1    ln1 0 pwl(0 {vdd} {tloss} {vdd} {tloss+tramp} 0)
VLP2    lp2 0 pwl(0 0 16.7u 0 16.705u {vdd} {tloss} {vdd} {tloss+tramp} 0)
VLN2    ln2 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
VLEN    len 0 pwl(0 0 16.7u 0 16.705u {vdd} {tloss} {vdd} {tloss+tramp} 0)
VLT4    lt4 0 pwl(0 {vdd} {tloss} {vdd} {tloss+tramp} 0)

XDRV_P1 lp1 0 0 vdd vdd p1     sky130_fd_sc_hd__buf_2
XDRV_N1 ln1 0 0 vdd vdd n1     sky130_fd_sc_hd__buf_2
XDRV_P2 lp2 0 0 vdd vdd p2     sky130_fd_sc_hd__buf_2
XDRV_N2 ln2 0 0 vdd vdd n2     sky130_fd_sc_hd__buf_2
XDRV_EN len 0 0 vdd vdd en_mon sky130_fd_sc_hd__buf_2
XDRV_T4 lt4 0 0 vdd vdd t4     sky130_fd_sc_hd__buf_2
XDRV_T3 0   0 0 vdd vdd t3     sky130_fd_sc_hd__buf_2
XDRV_T2 0   0 0 vdd vdd t2     sky130_fd_sc_hd__buf_2
XDRV_T1 0   0 0 vdd vdd t1     sky130_fd_sc_hd__buf_2
XDRV_T0 0   0 0 vdd vdd t0     sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------------

XDUT vdd 0 vstore e1 e2 vref ibias t4 t3 t2 t1 t0 p1 n1 p2 n2 en_mon step stimulator
XSTEP_LOAD step 0 0 vdd vdd step_b sky130_fd_sc_hd__buf_1

.options method=gear reltol=5e-5

.control
set num_threads=1
save v(vdd) v(vstore) v(step) v(xdut.g_p1) v(xdut.g_p2) v(xdut.g_n1) v(xdut.g_n2)
+ i(velectrode) i(vsense)
tran 20n 500u 0 250n

let loss_start = 150u
let loss_end = 500u
let electrode = i(velectrode)
let electrode_abs = abs(i(velectrode))
let storage = i(vsense)

* phase current just before the loss
let phase_current = 0
meas tran phase_current avg electrode from=140u to=150u
if phase_current < 10u
  echo "error: the cathodic phase did not run before VDD was removed"
  quit 1
end

* charge from the start of the VDD ramp to the end
let loss_charge = -1
meas tran loss_charge integ electrode_abs from=150u to=500u
if loss_charge < 0
  echo "error: electrode charge after the loss not measured"
  quit 1
end

* time for the electrode current to fall below 1 uA
let current_gone = -1
meas tran current_gone when electrode_abs=1u fall=last
if current_gone < 0
  echo "error: the electrode current never fell below 1 uA"
  quit 1
end

* settled storage current, which every leg current is part of
let leg_current = -1
let leg_early = -1
meas tran leg_early   avg storage from=400u to=450u
meas tran leg_current avg storage from=450u to=500u
if leg_current = -1 or leg_early = -1
  echo "error: storage current after the loss not measured"
  quit 1
end

let phase_current_na = 1e9*phase_current
let loss_charge_nc = 1e9*loss_charge
let loss_off_us = 1e6*(current_gone - loss_start)
let leg_current_na = 1e9*leg_current
let leg_early_na = 1e9*leg_early
let gate_p1_v = v(xdut.g_p1)[length(time) - 1]
let gate_p2_v = v(xdut.g_p2)[length(time) - 1]
let gate_n1_v = v(xdut.g_n1)[length(time) - 1]
let gate_n2_v = v(xdut.g_n2)[length(time) - 1]
let store_v = v(vstore)[length(time) - 1]
echo "phase_current_na = $&phase_current_na"
echo "loss_charge_nc = $&loss_charge_nc"
echo "loss_off_us = $&loss_off_us"
echo "leg_early_na = $&leg_early_na"
echo "leg_current_na = $&leg_current_na"
echo "info: final gates P1 $&gate_p1_v, P2 $&gate_p2_v, N1 $&gate_n1_v, N2 $&gate_n2_v, storage $&store_v V"
.endc
.end
