* ---------------------------------------------------------------------------
* reset_switch.spice -- monitor node discharge switch
* ---------------------------------------------------------------------------

.subckt reset_switch TOP RESET VSS

* Minimum size for the least charge injection. It still discharges 0.4 pF
* within a few ns at ss_cold and leaks about 1 pA at ff_hot.
XRS TOP RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET reaches the gate on a long m3 run and ends in a bare n+ antenna
* tie-down, drawn without a diode marker, so it has no device here

.ends reset_switch
