reset_switch -- discharge time, injection residual and leakage
* ---------------------------------------------------------------------------
* reset_switch.sp -- discharge time, injection residual and leakage
* ---------------------------------------------------------------------------

VVDD    vdd_source 0 {vdd}
RVDD    vdd_source vdd 10

* ---------------------------------------------------------------------------
* Discharged node
* ---------------------------------------------------------------------------

* The node is the trim array at code 16. It is held reset, charged to
* 0.38 to 0.5 V by 24 nA, left floating, then reset by a 0.3 us pulse with
* 1 ns edges through a gate-like output resistance. Charging it by a ramp
* rather than from an initial condition keeps the floating bottom plates of
* the off bits where operation leaves them.
VPULSE  pulse 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 8u 0 8.001u {vdd} 8.3u {vdd} 8.301u 0)
RPULSE  pulse reset 2k
ICHARGE 0 top pwl(0 0 0.2u 0 0.201u 24n 7.2u 24n 7.201u 0)
XRS     top reset 0 reset_switch
XARRAY  top trim4 0 0 0 0 0 trim_capacitor
VTRIM4  trim4 0 {vdd}

* ---------------------------------------------------------------------------
* Leakage copy
* ---------------------------------------------------------------------------

* held at the comparator threshold with RESET low
VHOLD   held 0 0.34
XOFF    held 0 0 reset_switch

.options abstol=1e-15 reltol=1e-5 vntol=1e-9

.control
set num_threads=1
save v(top) v(reset) i(vhold)
tran 0.1n 15u 0 1n

* timed from the 50% point of the driver edge
let start = 8.0005u
let peak = -1
let done = -1
let residual = -1
let leak = -1
meas tran peak     max v(top) from=7.5u to=8u
meas tran done     when v(top)=1m fall=1
meas tran residual avg v(top)  from=10u to=15u
meas tran leak     avg i(vhold) from=10u to=15u
if peak < 0.34 or done <= start or residual = -1 or leak = -1
  echo "error: reset measurement failed"
  quit 1
end

* current drawn out of the held node
let discharge_us = 1e6*(done - start)
let residual_mv = 1000*residual
let leakage_na = -1e9*leak
echo "discharge_us = $&discharge_us"
echo "residual_mv = $&residual_mv"
echo "leakage_na = $&leakage_na"
.endc
.end
