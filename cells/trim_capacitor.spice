* ---------------------------------------------------------------------------
* trim_capacitor.spice -- 5-bit trimmed MIM array on the monitor node
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Switched unit
* ---------------------------------------------------------------------------

.subckt trim_unit TOP TRIM VSS

* 2.5 um square, about 13.6 fF
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* Minimum size keeps the floating bottom node near 1.5 fF, so an off unit
* leaves a residue that scales with its bit. At ff_hot it leaks about
* 1.3 pA, less than any longer switch up to l=4.
XS BOT TRIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1974 as=0.1974 pd=1.78 ps=1.78

.ends trim_unit

* ---------------------------------------------------------------------------
* Array
* ---------------------------------------------------------------------------

.subckt trim_capacitor TOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS

* Fixed plate
* Seven units centre the trim search on the extracted core, where the code-7
* charge at code 16 with ten units was 12% high at tt, 31% at ss_cold and
* 4% low at ff_hot. The drawn array itself adds about 39 fF at code 16.
XCF     TOP VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=7 mult=7

* Binary bits
* one switch under every unit
XB4_0   TOP TRIM4 VSS trim_unit
XB4_1   TOP TRIM4 VSS trim_unit
XB4_2   TOP TRIM4 VSS trim_unit
XB4_3   TOP TRIM4 VSS trim_unit
XB4_4   TOP TRIM4 VSS trim_unit
XB4_5   TOP TRIM4 VSS trim_unit
XB4_6   TOP TRIM4 VSS trim_unit
XB4_7   TOP TRIM4 VSS trim_unit
XB4_8   TOP TRIM4 VSS trim_unit
XB4_9   TOP TRIM4 VSS trim_unit
XB4_10  TOP TRIM4 VSS trim_unit
XB4_11  TOP TRIM4 VSS trim_unit
XB4_12  TOP TRIM4 VSS trim_unit
XB4_13  TOP TRIM4 VSS trim_unit
XB4_14  TOP TRIM4 VSS trim_unit
XB4_15  TOP TRIM4 VSS trim_unit

XB3_0   TOP TRIM3 VSS trim_unit
XB3_1   TOP TRIM3 VSS trim_unit
XB3_2   TOP TRIM3 VSS trim_unit
XB3_3   TOP TRIM3 VSS trim_unit
XB3_4   TOP TRIM3 VSS trim_unit
XB3_5   TOP TRIM3 VSS trim_unit
XB3_6   TOP TRIM3 VSS trim_unit
XB3_7   TOP TRIM3 VSS trim_unit

XB2_0   TOP TRIM2 VSS trim_unit
XB2_1   TOP TRIM2 VSS trim_unit
XB2_2   TOP TRIM2 VSS trim_unit
XB2_3   TOP TRIM2 VSS trim_unit

XB1_0   TOP TRIM1 VSS trim_unit
XB1_1   TOP TRIM1 VSS trim_unit

XB0_0   TOP TRIM0 VSS trim_unit

* Each row's gate track ends in a bare n+ antenna tie-down, drawn without
* a diode marker, so it extracts as wiring and has no device here

.ends trim_capacitor
