* ---------------------------------------------------------------------------
* monitor_core.spice -- drawn core: mirror, trim array, reset, comparator
* ---------------------------------------------------------------------------

.include mirror_chain.spice
.include trim_capacitor.spice
.include reset_switch.spice
.include comparator.spice

.subckt monitor_core TAIL VREF IBIAS EN RESET TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMPOUT
+ VDD VSS

* Signal path
XMIRROR TAIL VM EN IBIAS VDD VSS mirror_chain
XTRIM   VM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS trim_capacitor
XRESET  VM RESET VSS reset_switch
XCOMP   VM VREF COMPOUT EN IBIAS VDD VSS comparator

.ends monitor_core
