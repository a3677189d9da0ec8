mirror_chain testbench
* ---------------------------------------------------------------------------
* mirror_chain.sp -- division ratio, wake-up and supply current
* ---------------------------------------------------------------------------

* Supplies and bias
* The bias current and the enable buffer have supplies of their own, so
* VVDD carries the mirror current alone.
VVDD   vdd_source 0 {vdd}
RVDD   vdd_source vdd 10
VAUX   aux 0 {vdd}
IBIAS  aux ibias 50n
XMBIAS ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Phase sequence
* The DC sweep sees the dc values, with the monitor on. Every phase turns
* the bridge and the monitor on together. The first wakes from the settled
* disabled state and ends with EN and the tail current together, the second
* follows a 53 us interphase and ends as the HOLD state does, with the tail
* current stopping 13 us before EN falls, and the third follows that.
ITAIL  0 tail dc 35u pwl(0 0  20u 0  20.05u 35u  220u 35u  220.05u 0
+ 273u 0  273.05u 35u  473u 35u  473.05u 0  539u 0  539.05u 35u)
VENS   en_source 0 dc {vdd} pwl(0 0  20u 0  20.001u {vdd}  220u {vdd}  220.001u 0
+ 273u 0  273.001u {vdd}  486u {vdd}  486.001u 0  539u 0  539.001u {vdd})
XEN    en_source 0 0 aux aux en sky130_fd_sc_hd__buf_2

* Output held at mid-swing of V_m
* The source sits directly on OUT, because a series resistor turns the node
* tolerance into nanoamps of noise on a 2 nA reading.
VOUT   out 0 0.17

.csparam vdd_level = {vdd}

XMC    tail out en ibias vdd 0 mirror_chain

.control
set num_threads=1
* Gear integration, because trapezoidal ringing puts tens of nanoamps of
* point-to-point noise on the 2 nA output current.
option abstol=1e-15 reltol=1e-5 vntol=1e-9 method=gear

* ---------------------------------------------------------------------------
* Division ratio
* ---------------------------------------------------------------------------

save i(vout) v(tail)
dc ITAIL 23u 40u 1u
let tail_current = 23e-6 + 1e-6*vector(18)
let iout = i(vout)
if iout[0] <= 0 or iout[12] <= 0 or iout[17] <= 0
  echo "error: no output current in the DC sweep"
  quit 1
end
let ratio = tail_current/iout
let ratio_23ua = ratio[0]
let ratio_35ua = ratio[12]
let ratio_40ua = ratio[17]
let iout_35ua_na = 1e9*iout[12]
echo "ratio_23ua = $&ratio_23ua"
echo "ratio_35ua = $&ratio_35ua"
echo "ratio_40ua = $&ratio_40ua"
echo "iout_35ua_na = $&iout_35ua_na"
let tail_35ua_v = v(tail)[12]
echo "tail_35ua_v = $&tail_35ua_v"
destroy all

* ---------------------------------------------------------------------------
* Wake-up from rest and from interphase
* ---------------------------------------------------------------------------

save i(vout) i(vvdd) v(en) v(xmc.gate)
tran 10n 740u 0 0.2u

let iout = i(vout)
let idd = -i(vvdd)
let gate = v(xmc.gate)
let en_half = vdd_level/2
let gate_band = 8.617e-5*(273.15 + @rvdd[temp])*ln(1.02)
let wake_rest_us = -1
let wake_gap_us = -1
let wake_hold_gap_us = -1
let gate_wake_rest_us = -1
let gate_wake_gap_us = -1
let gate_wake_hold_gap_us = -1
let final_1 = 0
let final_2 = 0
let final_3 = 0

* Output current within 2 %, stage-2 gate within U_T*ln(1.02) of its final
* value, which is the same 2 % or better for any slope factor. Each phase
* takes its final value from the last 70 us before its tail current stops.
foreach phase 1 2 3
  let start = -1
  meas tran start when v(en)=$&en_half rise=$phase > /dev/null
  if start < 0
    echo "error: EN never rises for phase $phase"
    quit 1
  end
  let stop = 219u
  if $phase = 2
    let stop = 472u
  end
  if $phase = 3
    let stop = 738u
  end
  let from = stop - 70u
  let final = 0
  let gate_final = 0
  meas tran final avg iout from=$&from to=$&stop > /dev/null
  meas tran gate_final avg gate from=$&from to=$&stop > /dev/null
  if final <= 0
    echo "error: no output current in phase $phase"
    quit 1
  end
  let final_{$phase} = final
  let window = (time gt start) * (time lt stop)
  let error = window * abs(iout/final - 1)
  let gate_error = window * abs(gate - gate_final)/gate_band
  let settle = -1
  let gate_settle = -1
  meas tran settle when error=0.02 cross=last > /dev/null
  meas tran gate_settle when gate_error=1 cross=last > /dev/null
  if settle < start or gate_settle < start
    echo "error: phase $phase never settles"
    quit 1
  end
  if $phase = 1
    let wake_rest_us = 1e6*(settle - start)
    let gate_wake_rest_us = 1e6*(gate_settle - start)
    let charge_start_1 = start
  end
  if $phase = 2
    let wake_gap_us = 1e6*(settle - start)
    let gate_wake_gap_us = 1e6*(gate_settle - start)
    let charge_start_2 = start
  end
  if $phase = 3
    let wake_hold_gap_us = 1e6*(settle - start)
    let gate_wake_hold_gap_us = 1e6*(gate_settle - start)
    let charge_start_3 = start
  end
end

* start state: gate just before each phase against its value in phase 1
let held_1 = -1
let held_2 = -1
let held_3 = -1
meas tran held_1 find v(xmc.gate) at=19.9u > /dev/null
meas tran held_2 find v(xmc.gate) at=272.9u > /dev/null
meas tran held_3 find v(xmc.gate) at=538.9u > /dev/null
meas tran gate_phase_1 avg v(xmc.gate) from=149u to=219u > /dev/null
if held_1 < 0 or held_2 < 0 or held_3 < 0
  echo "error: no gate voltage before a phase"
  quit 1
end
let start_offset_mv = 1000*(held_1 - gate_phase_1)
let start_gap_mv = 1000*(held_2 - held_1)
let start_hold_gap_mv = 1000*(held_3 - held_1)

* supply current and charge of the first 50 us
let idle_rest = -1
let idle_gap = -1
let active = -1
let charge_1 = -1
let charge_2 = -1
let charge_3 = -1
let charge_stop_1 = charge_start_1 + 50u
let charge_stop_2 = charge_start_2 + 50u
let charge_stop_3 = charge_start_3 + 50u
meas tran idle_rest avg idd from=5u to=19u > /dev/null
meas tran idle_gap avg idd from=230u to=272u > /dev/null
meas tran active avg idd from=150u to=219u > /dev/null
meas tran charge_1 integ iout from=$&charge_start_1 to=$&charge_stop_1 > /dev/null
meas tran charge_2 integ iout from=$&charge_start_2 to=$&charge_stop_2 > /dev/null
meas tran charge_3 integ iout from=$&charge_start_3 to=$&charge_stop_3 > /dev/null
if idle_rest <= 0 or idle_gap <= 0 or active <= 0 or charge_1 <= 0 or charge_2 <= 0 or charge_3 <= 0
  echo "error: supply or charge measurement failed"
  quit 1
end

* early charge against the settled current, in percent of 50 us
let wake_charge_rest_pct = 100*(charge_1/(50u*final_1) - 1)
let wake_charge_gap_pct = 100*(charge_2/(50u*final_2) - 1)
let wake_charge_hold_gap_pct = 100*(charge_3/(50u*final_3) - 1)
let idle_rest_na = 1e9*idle_rest
let idle_gap_na = 1e9*idle_gap
let active_na = 1e9*active
echo "wake_rest_us = $&wake_rest_us"
echo "wake_gap_us = $&wake_gap_us"
echo "wake_hold_gap_us = $&wake_hold_gap_us"
echo "gate_wake_rest_us = $&gate_wake_rest_us"
echo "gate_wake_gap_us = $&gate_wake_gap_us"
echo "gate_wake_hold_gap_us = $&gate_wake_hold_gap_us"
echo "wake_charge_rest_pct = $&wake_charge_rest_pct"
echo "wake_charge_gap_pct = $&wake_charge_gap_pct"
echo "wake_charge_hold_gap_pct = $&wake_charge_hold_gap_pct"
echo "start_offset_mv = $&start_offset_mv"
echo "start_gap_mv = $&start_gap_mv"
echo "start_hold_gap_mv = $&start_hold_gap_mv"
echo "idle_rest_na = $&idle_rest_na"
echo "idle_gap_na = $&idle_gap_na"
echo "active_na = $&active_na"
quit 0
.endc
.end
