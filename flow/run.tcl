# tclsh flow/run.tcl: stock flow of elmis_ctrl, then its slack and violation counts
source [file join [file dirname [info script]] orfs.tcl]
source [file join [file dirname [info script]] figures.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
  set work [file join $env(SIGNOFF_DIR) orfs]
} else {
  set work [file join $root build flow run]
}
file delete -force $work
file mkdir $work
set start [clock seconds]

orfs $work [file join $work flow.log] finish drc
orfs $work [file join $work report.log] run RUN_SCRIPT=[file join $root flow report.tcl]

set reports [file join $work reports sky130hd elmis_ctrl base]
set logs [file join $work logs sky130hd elmis_ctrl base]

if {[catch {
  set report [spice::read_text [file join $logs run.log]]
  set figures [report_figures $report]
  set slack [worst_slack $figures {slow fast}]
  set routing [route_violations [spice::read_text [file join $logs 5_2_route.json]]]
  set drc [drc_violations [spice::read_text [file join $reports 6_drc.lyrdb]]]
  set antenna [count_value [report_figure $figures antenna] "the antenna violation count"]
  set electrical [electrical_violations $report $figures {slow fast typical}]
  set power [report_figure $figures idle_power]
} message]} {
  fail $message
}

puts "flow took [expr {[clock seconds] - $start}] s in $work"
puts "slack_ns = [format %.3f $slack]"
puts "violations = [expr {$routing + $drc + $antenna + $electrical}]"
puts "route_violations = $routing"
puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts "electrical_violations = $electrical"
puts "idle_power_uw = [format %.4f [expr {$power * 1e6}]]"
