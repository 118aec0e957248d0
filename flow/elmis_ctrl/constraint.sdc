source /opt/signoff/sdc.tcl

set period 100.0
set port_max 20.0
set event_period 100.0
set code_setup 10.0
set code_hold 10.0

# free-running clock, and the gated clock behind the kit clock gate
create_clock -name clk -period $period [get_ports clk]
set gate [get_cells -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*"]
if {[llength $gate] != 1} {
  error "expected one kit clock gate, found [llength $gate]"
}
create_generated_clock -name gclk -source [get_ports clk] -divide_by 1 \
  [get_pins [get_full_name $gate]/GCLK]

# wr, cal and stim clock their own capture flip-flops. They are events, so their
# period only bounds the paths inside each of their domains.
foreach event {wr cal stim} {
  create_clock -name $event -period $event_period [get_ports $event]
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# ports against the gated registers' mean clock arrival
set outside [at_mean_arrival gclk]
set inputs [get_ports {rst_n rsel[*]}]
set_input_delay {*}$outside -max $port_max $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $port_max [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# code is registered on the wr edge
set_input_delay -clock wr -max [expr {$event_period - $code_setup}] [get_ports {code[*]}]
set_input_delay -clock wr -min $code_hold [get_ports {code[*]}]

# The comparator and the four clock domains are asynchronous to each other. Every
# crossing is synchronised or has settled before it is used, so it keeps a bound of
# one clock and no hold check.
set_input_delay -clock gclk 0 [get_ports cmp]
set_max_delay $period -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]

set domains [list {clk gclk} wr cal stim]
foreach from $domains {
  foreach to $domains {
    if {$from eq $to} continue
    set_max_delay $period -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
  }
}
