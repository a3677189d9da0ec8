* stimulation pair of the stimulator macro, code {{code}}, trim {{trim}}
* ---------------------------------------------------------------------------
* pair.sp -- one stimulation pair of the co-simulated macro
* ---------------------------------------------------------------------------

* Fields in double braces are filled in by benches/sim.py before the run.
.include {{circuit}}

* Gear and reltol=5e-5 keep the one-shot latch from being set with no input
* while the comparator nears its decision. At reltol=1e-4 Newton's iteration
* left the latch set in about one pair run in five, with KLU and with the
* default sparse solver alike, so KLU is kept for its speed. sim.py fails a
* run whose STEP follows no comparator decision.
.options temp={{temp}} method=gear reltol=5e-5 klu
.temp {{temp}}
.param vdd={{vdd}} vstore={{vstore}}

* ---------------------------------------------------------------------------
* Supplies and storage
* ---------------------------------------------------------------------------

* Steady from the start, or rising together from 0 V where a bench asks for
* a power-up. In a power-up the charger holds the storage to the pump until
* the ramp is over, and only RPUMP recharges it after that.
VVDD     vdd_source 0     {{vdd_wave}}
RVDD     vdd_source vdd   10
CVDD     vdd 0            1n

* 20 ms recharge time constant keeps the droop of a phase
VPUMP    pump 0           {{pump_wave}}
RPUMP    pump vstore      200k
CSTORE   vstore 0         100n
{{charger}}

* ---------------------------------------------------------------------------
* Electrode, reference and bias
* ---------------------------------------------------------------------------

RELECTRODE e1 e2          {{electrode_ohm}}
VVREF    vref_source 0    {{vref_wave}}
RVREF    vref_source vref 10k

* The bias source draws from the core supply, as in the mote
VBIAS    vdd ibias_supply 0
IBIAS    ibias_supply ibias {{bias_wave}}

* ---------------------------------------------------------------------------
* Clock and controls
* ---------------------------------------------------------------------------

* 150 kHz clock
VCLK     clk_source 0     pulse(0 {vdd} 0 5n 5n 3.32833u 6.66667u)
RCLK     clk_source clk   1k

* RST_N low from time zero
VRSTN    rstn_source 0    {{rstn_wave}}
RRSTN    rstn_source rstn 1k
VSTART   start_source 0   {{start_wave}}
RSTART   start_source start 1k
VENABLE  enable 0         {vdd}

* Code and trim bits
VQ2      q2 0             {vdd*{{q2}}}
VQ1      q1 0             {vdd*{{q1}}}
VQ0      q0 0             {vdd*{{q0}}}
VT4      t4 0             {vdd*{{t4}}}
VT3      t3 0             {vdd*{{t3}}}
VT2      t2 0             {vdd*{{t2}}}
VT1      t1 0             {vdd*{{t1}}}
VT0      t0 0             {vdd*{{t0}}}

* ---------------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------------

XDUT vdd 0 vstore e1 e2 vref ibias clk rstn start enable q2 q1 q0
+ t4 t3 t2 t1 t0 busy fault stim_macro
CBUSY    busy 0           10f
CFAULT   fault 0          10f

.control
set num_threads=1
save v(e1) v(e2) v(xdut.en_mon) v(xdut.step) v(xdut.p1) v(busy) v(fault) i(vvdd) i(vbias) {{probes}}
stop when time > {{stop_after_us}}u when v({{stop_net}}) {{stop_sense}} {{stop_level}}
tran 20n {{stop_us}}u 0 {{max_step_ns}}n
rusage time
write {{raw}}
.endc
.end
