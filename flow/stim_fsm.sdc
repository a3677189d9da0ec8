# ---------------------------------------------------------------------------
# stim_fsm.sdc -- clocks, ports and derate of stim_fsm
# ---------------------------------------------------------------------------

current_design stim_fsm

# Clocks
# STEP clocks the step counter. Its period is the shortest step at the
# fastest ramp on V_m, 0.34 V at 10 mV/us, with margin.
set clock_period  6666.667
set step_period   25000.0
set io_fraction   0.2

create_clock -name clk  -period $clock_period [get_ports clk]
create_clock -name step -period $step_period  [get_ports step]

# The two domains meet only through synchronizers and the counter clear
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks step]

# Ports
set data_inputs [get_ports {rst_n start enable q_stim[*] trim[*]}]
set_input_delay  [expr {$clock_period * $io_fraction}] -clock clk $data_inputs
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
