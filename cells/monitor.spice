* ---------------------------------------------------------------------------
* monitor.spice -- charge monitor: drawn core, one-shot and bias diode
* ---------------------------------------------------------------------------

.include monitor_core.spice
.include one_shot.spice

.subckt monitor TAIL VREF IBIAS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 STEP VDD VSS

* Bias diode
* One unit at 50 nA, so each w=1 l=4 copy in the blocks sinks 50 nA. A
* larger input current would be drawn from the core supply at all times.
XMBIAS IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Core and step pulse
XCORE    TAIL VREF IBIAS EN RESET TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMPOUT VDD VSS
+ monitor_core
XONESHOT COMPOUT EN STEP RESET IBIAS VDD VSS one_shot

* Wire load estimates
* Routed lengths of the first floorplan at about 0.1 fF/um on met2 and met3
CWIRE_VREF    VREF    VSS 10f
CWIRE_IBIAS   IBIAS   VSS 30f
CWIRE_EN      EN      VSS 20f
CWIRE_COMPOUT COMPOUT VSS 5f
CWIRE_RESET   RESET   VSS 10f
CWIRE_STEP    STEP    VSS 10f
CWIRE_TRIM4   TRIM4   VSS 10f
CWIRE_TRIM3   TRIM3   VSS 10f
CWIRE_TRIM2   TRIM2   VSS 10f
CWIRE_TRIM1   TRIM1   VSS 10f
CWIRE_TRIM0   TRIM0   VSS 10f

.ends monitor
