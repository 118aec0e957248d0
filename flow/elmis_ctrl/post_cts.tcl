set ::clock_tree_built 1
source $::env(ELMIS_SDC)

estimate_parasitics -placement

# The repair step passes over every net that a clock reaches, and stim reaches s_elec through
# logic. The nets left with slew, capacitance or fanout violators are repaired here one by one,
# with a fifth of each limit in reserve for the routed wires.
proc violating_nets {} {
  sta::redirect_string_begin
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  set report [sta::redirect_string_end]
  set nets {}
  foreach line [split $report \n] {
    if {![regexp {^(\S+)\s.*\(VIOLATED\)\s*$} $line -> name]} continue
    set pins [get_pins -quiet $name]
    if {[llength $pins] == 1} {
      lappend nets [get_full_name [get_nets -of_objects $pins]]
    } elseif {[llength [get_ports -quiet $name]] == 1} {
      lappend nets [get_full_name [get_nets -of_objects [get_ports $name]]]
    } else {
      error "cannot find the violating pin $name"
    }
  }
  return [lsort -unique $nets]
}

foreach net [violating_nets] {
  puts "repairing the limits of net $net"
  rsz::repair_net_cmd [get_nets $net] 0 20 20
}
set left [violating_nets]
if {[llength $left]} {
  puts "nets still over a limit after their repair: [join $left {, }]"
}

repair_timing_helper
detailed_placement
check_placement -verbose
