power_up -- power-up of the macro in both supply orders
* ---------------------------------------------------------------------------
* power_up.sp -- power-up with VDD late and with VSTORE late
* ---------------------------------------------------------------------------

.include ../cells/stimulator.spice

* VDD and the pump each start at 0 or at their full value (vdd_on, pump_on)
* and step up at tvdd and tpump. The storage charges from the pump through
* its own 20 ms time constant, so an empty storage takes about 60 ms.
.param vdd_on  = 0
.param pump_on = 1
.param tvdd    = 10u
.param tpump   = 10u
.param tramp   = 10u

* ---------------------------------------------------------------------------
* Supplies and storage
* ---------------------------------------------------------------------------

VVDD    vdd_source 0       pwl(0 {vdd*vdd_on} {tvdd} {vdd*vdd_on} {tvdd+tramp} {vdd})
RVDD    vdd_source vdd     10
CVDD    vdd        0       1n
VPUMP   pump       0       pwl(0 {vstore*pump_on} {tpump} {vstore*pump_on} {tpump+5n} {vstore})
RPUMP   pump       store   200k
CSTORE  store      0       100n
VSENSE  store      vstore  0

* ---------------------------------------------------------------------------
* Electrode, reference and bias
* ---------------------------------------------------------------------------

* bias and reference come up with VDD
RELECTRODE e2            electrode_mid 100k
VELECTRODE electrode_mid e1            0
VVREF   vref_source 0      pwl(0 {0.34*vdd_on} {tvdd} {0.34*vdd_on} {tvdd+tramp} 0.34)
RVREF   vref_source vref   10k
IBIAS   vdd         ibias  pwl(0 {50n*vdd_on} {tvdd} {50n*vdd_on} {tvdd+tramp} 50n)

* ---------------------------------------------------------------------------
* Logic outputs in reset, all low
* ---------------------------------------------------------------------------

XDRV_P1 0 0 0 vdd vdd p1     sky130_fd_sc_hd__buf_2
XDRV_N1 0 0 0 vdd vdd n1     sky130_fd_sc_hd__buf_2
XDRV_P2 0 0 0 vdd vdd p2     sky130_fd_sc_hd__buf_2
XDRV_N2 0 0 0 vdd vdd n2     sky130_fd_sc_hd__buf_2
XDRV_EN 0 0 0 vdd vdd en_mon sky130_fd_sc_hd__buf_2
XDRV_T4 0 0 0 vdd vdd t4     sky130_fd_sc_hd__buf_2
XDRV_T3 0 0 0 vdd vdd t3     sky130_fd_sc_hd__buf_2
XDRV_T2 0 0 0 vdd vdd t2     sky130_fd_sc_hd__buf_2
XDRV_T1 0 0 0 vdd vdd t1     sky130_fd_sc_hd__buf_2
XDRV_T0 0 0 0 vdd vdd t0     sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------------

XDUT vdd 0 vstore e1 e2 vref ibias t4 t3 t2 t1 t0 p1 n1 p2 n2 en_mon step stimulator
XSTEP_LOAD step 0 0 vdd vdd step_b sky130_fd_sc_hd__buf_1

* The storage charged with VDD off is what the cold start below leaves, and
* that ramp resolves every shifter reset. With both supplies given, the
* shifters' latches have two operating points and the solver took either,
* so the first run starts from the reset one.
.nodeset v(xdut.g_p1)={vstore} v(xdut.sp1)=0 v(xdut.g_p2)={vstore} v(xdut.sp2)=0
.nodeset v(xdut.g_n1)=0 v(xdut.sn1)={vstore} v(xdut.g_n2)=0 v(xdut.sn2)={vstore}

.options method=gear reltol=5e-5

.control
set num_threads=1
save v(vdd) v(vstore) v(xdut.g_p1) v(xdut.g_p2) v(xdut.g_n1) v(xdut.g_n2)
+ i(velectrode) i(vsense)

* ---------------------------------------------------------------------------
* VDD late
* ---------------------------------------------------------------------------

tran 10n 200u 0 100n
let electrode_abs = abs(i(velectrode))
let storage = i(vsense)
let charge = -1
let peak = -1
meas tran charge integ electrode_abs from=0 to=200u
meas tran peak max storage from=0 to=200u
if charge < 0 or peak = -1
  echo "error: power-up with VDD late not measured"
  quit 1
end
let vdd_start = v(vdd)[0]
let store_start = v(vstore)[0]
if vdd_start > 0.1 or store_start < 3
  echo "error: the VDD-late run did not start with VDD off and the storage charged"
  quit 1
end
let powerup_vdd_late_nc = 1e9*charge
let powerup_vdd_late_peak_na = 1e9*peak
let store_v = v(vstore)[length(time) - 1]
let gate_p1_v = v(xdut.g_p1)[length(time) - 1]
let gate_p2_v = v(xdut.g_p2)[length(time) - 1]
let gate_n1_v = v(xdut.g_n1)[length(time) - 1]
let gate_n2_v = v(xdut.g_n2)[length(time) - 1]
echo "powerup_vdd_late_nc = $&powerup_vdd_late_nc"
echo "powerup_vdd_late_peak_na = $&powerup_vdd_late_peak_na"
echo "info: VDD late, final gates P1 $&gate_p1_v, P2 $&gate_p2_v, N1 $&gate_n1_v, N2 $&gate_n2_v, storage $&store_v V"

* ---------------------------------------------------------------------------
* VSTORE late
* ---------------------------------------------------------------------------

alterparam vdd_on = 1
alterparam pump_on = 0
reset
tran 1u 100m 0 20u
let electrode_abs = abs(i(velectrode))
let storage = i(vsense)
let charge = -1
let peak = -1
meas tran charge integ electrode_abs from=0 to=100m
meas tran peak max storage from=0 to=100m
if charge < 0 or peak = -1
  echo "error: power-up with VSTORE late not measured"
  quit 1
end
let vdd_start = v(vdd)[0]
let store_start = v(vstore)[0]
if vdd_start < 1 or store_start > 0.1
  echo "error: the VSTORE-late run did not start with VDD on and the storage empty"
  quit 1
end
let powerup_vstore_late_nc = 1e9*charge
let powerup_vstore_late_peak_na = 1e9*peak
let store_v = v(vstore)[length(time) - 1]
let gate_p1_v = v(xdut.g_p1)[length(time) - 1]
let gate_p2_v = v(xdut.g_p2)[length(time) - 1]
let gate_n1_v = v(xdut.g_n1)[length(time) - 1]
let gate_n2_v = v(xdut.g_n2)[length(time) - 1]
echo "powerup_vstore_late_nc = $&powerup_vstore_late_nc"
echo "powerup_vstore_late_peak_na = $&powerup_vstore_late_peak_na"
echo "info: VSTORE late, final gates P1 $&gate_p1_v, P2 $&gate_p2_v, N1 $&gate_n1_v, N2 $&gate_n2_v, storage $&store_v V"
* ---------------------------------------------------------------------------
* Cold start, storage first
* ---------------------------------------------------------------------------

* both supplies from 0, VDD only once the storage has charged
alterparam vdd_on = 0
alterparam tvdd = 60m
reset
tran 1u 100m 0 20u
let electrode_abs = abs(i(velectrode))
let storage = i(vsense)
let charge = -1
let peak = -1
meas tran charge integ electrode_abs from=0 to=100m
meas tran peak max storage from=0 to=100m
if charge < 0 or peak = -1
  echo "error: cold start not measured"
  quit 1
end
let vdd_start = v(vdd)[0]
let store_start = v(vstore)[0]
let store_late = -1
meas tran store_late find v(vstore) at=59m
if vdd_start > 0.1 or store_start > 0.1 or store_late < 3
  echo "error: the cold start did not charge the storage before VDD"
  quit 1
end
let powerup_cold_nc = 1e9*charge
let powerup_cold_peak_na = 1e9*peak
let store_v = v(vstore)[length(time) - 1]
let gate_p1_v = v(xdut.g_p1)[length(time) - 1]
let gate_p2_v = v(xdut.g_p2)[length(time) - 1]
let gate_n1_v = v(xdut.g_n1)[length(time) - 1]
let gate_n2_v = v(xdut.g_n2)[length(time) - 1]
echo "powerup_cold_nc = $&powerup_cold_nc"
echo "powerup_cold_peak_na = $&powerup_cold_peak_na"
echo "info: cold start, final gates P1 $&gate_p1_v, P2 $&gate_p2_v, N1 $&gate_n1_v, N2 $&gate_n2_v, storage $&store_v V"
.endc
.end
