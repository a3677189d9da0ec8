step_loop -- comparator delay, one-shot pulse and step loop recovery
* ---------------------------------------------------------------------------
* step_loop.sp -- comparator and one-shot closing the step loop
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

VVDD   vdd_source 0 {vdd}
RVDD   vdd_source vdd 10

* zero-volt sources read each block's supply current
VCMP   vdd vdd_cmp  0
VOS    vdd vdd_os   0
VOPEN  vdd vdd_open 0

IBIAS  vdd ibias 50n
XMBIAS ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
CIBIAS ibias 0 30f

* reference behind a DAC-like source impedance
VVREF  vref_source 0 0.34
RVREF  vref_source vref 50k
CVREF  vref 0 10f

* EN from a kit buffer, low long enough to settle
VEN    en_source 0 pwl(0 0 20u 0 20.01u {vdd})
XUEN   en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
CEN    en 0 20f

* ---------------------------------------------------------------------------
* Step loop
* ---------------------------------------------------------------------------

* Monitor node at trim code 16 with its reset switch and wire load. The
* mirror output is an ideal current, set in the control section for the
* ramp rate.
IRAMP  vdd vm 1n
XTRIM  vm vdd 0 0 0 0 0 trim_capacitor
XRS    vm reset 0 reset_switch
CVM    vm 0 20f

XCMP   vm vref cmpout en ibias vdd_cmp 0 comparator
XOS    cmpout en step reset ibias vdd_os 0 one_shot
CCMP   cmpout 0 5f
CRESET reset 0 10f

* STEP load, one logic gate
XUSTEP step 0 0 vdd vdd step_load sky130_fd_sc_hd__buf_2
CSTEP  step 0 10f

* ---------------------------------------------------------------------------
* Open-loop copy
* ---------------------------------------------------------------------------

* In the loop the one-shot resets V_m as soon as OUT passes its input
* threshold, so OUT may never reach VDD/2. The comparator delay is taken from
* this copy, whose node is released once and ramps on through V_REF. It has
* the same node load and its own one-shot as the OUT load.
IOPEN  vdd vm_open 1n
XTRIMO vm_open vdd 0 0 0 0 0 trim_capacitor
XRSO   vm_open hold 0 reset_switch
CVMO   vm_open 0 20f
VHOLD  hold 0 pwl(0 {vdd} 25u {vdd} 25.01u 0)
RVREFO vref_source vref_open 50k
CVREFO vref_open 0 10f

XOPEN  vm_open vref_open out_open en ibias vdd_open 0 comparator
XOSO   out_open en step_open reset_open ibias vdd 0 one_shot
COPEN  out_open 0 5f

* Gear integration, because trapezoidal rings on the latch nodes in step
* with the time points. With the default trtol the solver steps over the
* one-shot's latch edges at a 20 ns step, and a false second STEP was seen
* at ff_hot, so the truncation error is held tighter.
.options method=gear trtol=1

.control
set num_threads=1
save v(vdd_cmp) v(en) v(vm) v(vref) v(cmpout) v(step) v(reset) v(xos.t)
save v(vm_open) v(out_open) i(vcmp) i(vos)

* ---------------------------------------------------------------------------
* Node capacitance
* ---------------------------------------------------------------------------

* A fast ramp from the released node gives the capacitance near V_REF,
* from which both ramp currents are set, and its mean from 10 mV up.
let i_probe = 10n
alter iramp dc = 10n
tran 5n 40u 0 20n
let t_start = -1
let t_low = -1
let t_high = -1
meas tran t_start when v(vm)=0.01 rise=1 > /dev/null
meas tran t_low when v(vm)=0.32 rise=1 > /dev/null
meas tran t_high when v(vm)=0.34 rise=1 > /dev/null
if t_start < 0 | t_low <= t_start | t_high <= t_low
  echo "error: monitor node does not ramp through V_REF"
  quit 1
end
let c_node = i_probe * (t_high - t_low) / 0.02
let c_node_ff = c_node * 1e15
let c_mean_ff = i_probe * (t_high - t_start) / 0.33 * 1e15
echo "node_ff = $&c_node_ff"
echo "node_mean_ff = $&c_mean_ff"
set c_node = "$&c_node"
destroy all

* ---------------------------------------------------------------------------
* Slow and fast ramps
* ---------------------------------------------------------------------------

set failed = 0
foreach rate 2.5 10
  if $rate = 2.5
    set tstop = 460u
    set ramp_name = ramp_mv_us
    set delay_name = delay_us
    set reset_name = reset_delay_us
    set pulse_name = pulse_us
    set loop_name = loop_us
    set cmp_name = cmp_on_na
    set os_name = oneshot_on_na
  else
    set tstop = 140u
    set ramp_name = ramp_fast_mv_us
    set delay_name = delay_fast_us
    set reset_name = reset_delay_fast_us
    set pulse_name = pulse_fast_us
    set loop_name = loop_fast_us
    set cmp_name = cmp_on_fast_na
    set os_name = oneshot_on_fast_na
  end
  let i_ramp = $c_node * $rate * 1e3
  alter iramp dc = $&i_ramp
  alter iopen dc = $&i_ramp

  * 20 ns at most per step, longer steps can miss the few-ns OUT runt
  tran 5n $tstop 0 20n
  let vmid = v(vdd_cmp)[0] / 2
  let vlow = v(vdd_cmp)[0] / 10
  let vref_now = v(vref)[0]

  * ramp actually seen at V_REF
  let t_a = -1
  let t_b = -1
  meas tran t_a when v(vm_open)=0.32 rise=1 > /dev/null
  meas tran t_b when v(vm_open)=0.34 rise=1 > /dev/null
  if t_a < 0 | t_b <= t_a
    echo "error: open-loop node does not reach V_REF"
    set failed = 1
    destroy all
    continue
  end
  let ramp = 0.02 / (t_b - t_a) * 1e-3
  echo "$ramp_name = $&ramp"

  * disabled current over the settled part of EN low
  if $rate = 2.5
    let i_cmp = -1
    let i_os = -1
    meas tran i_cmp avg i(vcmp) from=5u to=19u > /dev/null
    meas tran i_os avg i(vos) from=5u to=19u > /dev/null
    if i_cmp = -1 | i_os = -1
      echo "error: no EN-low supply current"
      set failed = 1
    else
      let cmp_off = i_cmp * 1e9
      let os_off = i_os * 1e9
      echo "cmp_off_na = $&cmp_off"
      echo "oneshot_off_na = $&os_off"
    end

    * Start-up hold, and the step that V_m takes at its release beyond the
    * ramp. The first STEP must follow the first crossing.
    let t_en = -1
    let t_release = -1
    let t_first_cross = -1
    let t_first_step = -1
    meas tran t_en when v(en)=$&vmid rise=1 > /dev/null
    meas tran t_release when v(reset)=$&vmid fall=1 > /dev/null
    meas tran t_first_cross when v(vm)=$&vref_now rise=1 > /dev/null
    meas tran t_first_step when v(step)=$&vmid rise=1 > /dev/null
    if t_en < 0 | t_release <= t_en | t_first_cross < 0 | t_first_step < 0
      echo "error: no start-up hold or no first step"
      set failed = 1
    else
      if t_first_step < t_first_cross
        echo "error: STEP before the first crossing"
        set failed = 1
      end
      let hold = (t_release - t_en) * 1e6
      let t_after = t_release + 1u
      let vm_after = 1
      meas tran vm_after find v(vm) at=$&t_after > /dev/null
      let kick = vm_after * 1e3 - ramp * 1
      echo "hold_us = $&hold"
      echo "start_kick_mv = $&kick"
    end
  end

  * comparator delay, open loop, from the crossing of the source's V_REF
  let t_open = -1
  let t_open_out = -1
  meas tran t_open when v(vm_open)=$&vref_now rise=1 td=26u > /dev/null
  meas tran t_open_out when v(out_open)=$&vmid rise=1 td=26u > /dev/null
  if t_open < 0 | t_open_out <= t_open
    echo "error: open-loop comparator does not switch"
    set failed = 1
  else
    let delay = (t_open_out - t_open) * 1e6
    echo "$delay_name = $&delay"
  end

  * loop figures from the second crossing, the first follows EN
  let t_cross = -1
  meas tran t_cross when v(vm)=$&vref_now rise=2 > /dev/null
  if t_cross < 0
    echo "error: no second crossing of V_REF"
    set failed = 1
    destroy all
    continue
  end

  let t_reset = -1
  let t_step = -1
  let t_step_end = -1
  let t_vm_low = -1
  let t_reset_end = -1
  let t_rearm = -1
  let t_next = -1
  meas tran t_reset when v(reset)=$&vmid rise=1 td=$&t_cross > /dev/null
  meas tran t_step when v(step)=$&vmid rise=1 td=$&t_cross > /dev/null
  meas tran t_step_end when v(step)=$&vmid fall=1 td=$&t_cross > /dev/null
  meas tran t_vm_low when v(vm)=1m fall=1 td=$&t_cross > /dev/null
  meas tran t_reset_end when v(reset)=$&vmid fall=1 td=$&t_cross > /dev/null
  meas tran t_next when v(step)=$&vmid rise=2 td=$&t_cross > /dev/null
  if t_reset < 0 | t_step < 0 | t_step_end < 0 | t_vm_low < 0 | t_reset_end < 0
    echo "error: step loop does not complete after the crossing"
    set failed = 1
    destroy all
    continue
  end
  meas tran t_rearm when v(xos.t)=$&vmid rise=1 td=$&t_step > /dev/null
  if t_rearm < 0
    echo "error: one-shot does not re-arm"
    set failed = 1
    destroy all
    continue
  end

  * Ready once the pulse is over, V_m is empty, the switch has let go, the
  * one-shot has re-armed and OUT is low. OUT is often a runt of a few ns
  * that ended long before, so it is read at that time and searched for
  * only if still high.
  let t_ready = t_step_end
  if t_vm_low > t_ready
    let t_ready = t_vm_low
  end
  if t_reset_end > t_ready
    let t_ready = t_reset_end
  end
  if t_rearm > t_ready
    let t_ready = t_rearm
  end
  let out_ready = 1
  meas tran out_ready find v(cmpout) at=$&t_ready > /dev/null
  if out_ready > vlow
    let t_out_low = -1
    meas tran t_out_low when v(cmpout)=$&vlow fall=1 td=$&t_ready > /dev/null
    if t_out_low < 0
      echo "error: comparator output stays high after the reset"
      set failed = 1
      destroy all
      continue
    end
    let t_ready = t_out_low
  end

  let reset_delay = (t_reset - t_cross) * 1e6
  let pulse = (t_step_end - t_step) * 1e6
  let loop = (t_ready - t_cross) * 1e6
  echo "$reset_name = $&reset_delay"
  echo "$pulse_name = $&pulse"
  echo "$loop_name = $&loop"

  * exactly one STEP for the crossing
  let t_cross_next = -1
  meas tran t_cross_next when v(vm)=$&vref_now rise=3 > /dev/null
  if t_next < 0 | t_cross_next < 0
    echo "error: no next crossing and step after the crossing"
    set failed = 1
    destroy all
    continue
  end
  if t_next < t_cross_next
    echo "error: a second STEP before the next crossing"
    set failed = 1
    destroy all
    continue
  end

  * enabled current over one full step period
  let i_cmp = -1
  let i_os = -1
  meas tran i_cmp avg i(vcmp) from=$&t_step to=$&t_next > /dev/null
  meas tran i_os avg i(vos) from=$&t_step to=$&t_next > /dev/null
  if i_cmp <= 0 | i_os <= 0
    echo "error: no EN-high supply current"
    set failed = 1
  else
    let cmp_on = i_cmp * 1e9
    let os_on = i_os * 1e9
    echo "$cmp_name = $&cmp_on"
    echo "$os_name = $&os_on"
  end
  destroy all
end

if $failed = 1
  quit 1
end
quit 0
.endc
.end
