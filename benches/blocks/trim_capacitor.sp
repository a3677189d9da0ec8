trim_capacitor -- monitor node capacitance against trim code
* ---------------------------------------------------------------------------
* trim_capacitor.sp -- monitor node capacitance against trim code
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, bias and trim code
* ---------------------------------------------------------------------------

VVDD    vdd_source 0 {vdd}
RVDD    vdd_source vdd 10
IBIAS   vdd ibias 50n
XMBIAS  ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRV_EN vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* code set by alter before each run
VTRIM4  trim4 0 0
VTRIM3  trim3 0 0
VTRIM2  trim2 0 0
VTRIM1  trim1 0 0
VTRIM0  trim0 0 0

* ---------------------------------------------------------------------------
* Array alone
* ---------------------------------------------------------------------------

IARRAY  0 array pwl(0 0 0.1u 0 0.101u 20n)
XARRAY  array trim4 trim3 trim2 trim1 trim0 0 trim_capacitor

* ---------------------------------------------------------------------------
* Loaded monitor node
* ---------------------------------------------------------------------------

* The node carries what monitor_core puts on V_m: mirror output, array,
* reset switch, comparator input and the 20 fF wire estimate. The tail is
* held at 0 V, so the mirror output unit only adds its junction.
INODE   0 node pwl(0 0 0.1u 0 0.101u 20n)
VTAIL   tail 0 0
XMIRROR tail node en ibias vdd 0 mirror_chain
XNODE   node trim4 trim3 trim2 trim1 trim0 0 trim_capacitor
XCMP    node vref cmpout en ibias vdd 0 comparator
XOS     cmpout en step reset_pulse ibias vdd 0 one_shot
CWIRE   node 0 20f

* reference for the comparator
VVREF   vref_source 0 0.34
RVREF   vref_source vref 10k

* reset switch, released before the ramp starts
VRESET  reset_source 0 pwl(0 {vdd} 50n {vdd} 51n 0)
RRESET  reset_source reset 2k
XRESET  node reset 0 reset_switch

.control
set num_threads=1

op
let supply = v(vdd)
set supply_volts = "$&supply"
destroy all

foreach code 0 15 16 31
  let bit4 = floor($code/16)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  let level4 = bit4*$supply_volts
  let level3 = bit3*$supply_volts
  let level2 = bit2*$supply_volts
  let level1 = bit1*$supply_volts
  let level0 = bit0*$supply_volts
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0

  save v(array) v(node)
  tran 1n 20u 0 10n

  * 20 nA over 10 mV to 340 mV
  let array_low = -1
  let array_high = -1
  let node_low = -1
  let node_high = -1
  meas tran array_low  when v(array)=0.01 rise=1
  meas tran array_high when v(array)=0.34 rise=1
  meas tran node_low   when v(node)=0.01  rise=1
  meas tran node_high  when v(node)=0.34  rise=1
  if array_low <= 0 or array_high <= 0 or node_low <= 0 or node_high <= 0
    echo "error: ramp did not cross at code $code"
    quit 1
  end
  let array_ff = 1e15*20n*(array_high - array_low)/0.33
  let node_ff = 1e15*20n*(node_high - node_low)/0.33
  set array_$code = "$&array_ff"
  set node_$code = "$&node_ff"
  destroy all
end

let step_ff = $node_16 - $node_15
let extra_ff = $node_16 - $array_16
let range_low = 100*($node_0/$node_16 - 1)
let range_high = 100*($node_31/$node_16 - 1)
echo "array_code0_ff = $array_0"
echo "array_code16_ff = $array_16"
echo "array_code31_ff = $array_31"
echo "node_code0_ff = $node_0"
echo "node_code16_ff = $node_16"
echo "node_code31_ff = $node_31"
echo "node_step_15_16_ff = $&step_ff"
echo "node_extra_ff = $&extra_ff"
echo "range_low_pct = $&range_low"
echo "range_high_pct = $&range_high"
.endc
.end
