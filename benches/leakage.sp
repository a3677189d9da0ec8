leakage -- storage current of the macro at rest
* ---------------------------------------------------------------------------
* leakage.sp -- storage current with the bridge at rest
* ---------------------------------------------------------------------------

.include ../cells/stimulator.spice

* Supplies
VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 10
VSTORE store_source 0 {vstore}
RSTORE store_source vstore 1k

* Electrode, reference and bias
RELECTRODE e1 e2 100k
VVREF vref_source 0 0.34
RVREF vref_source vref 10k
IBIAS vdd ibias 50n

* Rest state from kit buffers
* N1 and N2 short the electrodes, P1 and P2 are off, monitor disabled
VHIGH high 0 {vdd}
XDRV_P1 0    0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
XDRV_N1 high 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2
XDRV_P2 0    0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
XDRV_N2 high 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_2
XDRV_EN 0    0 0 vdd vdd en_mon sky130_fd_sc_hd__buf_2
XDRV_T4 high 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
XDRV_T3 0    0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
XDRV_T2 0    0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
XDRV_T1 0    0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
XDRV_T0 0    0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2

XDUT vdd 0 vstore e1 e2 vref ibias t4 t3 t2 t1 t0 p1 n1 p2 n2 en_mon step stimulator
XSTEP_LOAD step 0 0 vdd vdd step_b sky130_fd_sc_hd__buf_1

.options method=gear reltol=5e-5

.control
set num_threads=1
save i(vstore) v(vstore)
tran 100n 400u
meas tran store_current avg i(vstore) from=300u to=400u
let leakage = -store_current*1e9
echo "leakage_na = $&leakage"
.endc
.end
