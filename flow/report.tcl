# run by flow/run.tcl through the stock flow's "make run", which sets the flow's variables
set results $::env(RESULTS_DIR)

define_corners {*}$::env(CORNERS) typical
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
foreach library $::env(LIB_FILES) {
  read_liberty -corner typical $library
}

read_db $results/6_final.odb
foreach corner [concat $::env(CORNERS) typical] {
  read_spef -corner $corner $results/6_final.spef
}

set ::clock_tree_built 1
source $::env(ELMIS_SDC)

puts "figure constrained [check_setup -verbose]"

# Slew, capacitance and fanout violators at each corner. The markers tell an empty list
# from a missing one, and OpenSTA's own counts over all corners check the lists.
foreach corner [concat $::env(CORNERS) typical] {
  sta::redirect_string_begin
  report_check_types -corner $corner -max_slew -max_capacitance -max_fanout -violators
  set violators [sta::redirect_string_end]
  puts "checks $corner\n[string trim $violators \n]\nend checks $corner"
}
puts "figure violators slew [sta::max_slew_violation_count]"
puts "figure violators capacitance [sta::max_capacitance_violation_count]"
puts "figure violators fanout [sta::max_fanout_violation_count]"

# worst slacks of the routed design
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    report_checks -path_delay [string range $side 1 end] -corner $corner -format full_clock_expanded
    puts "figure slack $check $corner [sta::worst_slack $side -corner $corner]"
  }
}

puts "figure antenna [check_antennas]"

# Power at the typical corner while idle: the free clock runs and the gate is closed.
# The pin events are no clocks here, and the gate's output is given no activity,
# because case analysis on its enable crashes OpenSTA's power report.
delete_clock [get_clocks {wr cal stim}]
set gate [get_cells -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*"]
if {[llength $gate] != 1} {
  error "expected one kit clock gate, found [llength $gate]"
}
set_power_activity -input -activity 0
set_power_activity -pins [get_pins [get_full_name $gate]/GCLK] -activity 0 -duty 0
report_power -corner typical
lassign [sta::design_power [sta::find_scene typical]] internal switching leakage total
puts "figure idle_power $total"
