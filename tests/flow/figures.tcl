# tclsh tests/flow/figures.tcl, from the project root
source flow/figures.tcl

set cases tests/cases/flow
set passed 0
set failed 0

proc report {label ok detail} {
  global passed failed
  if {$ok} {
    incr passed
    puts "pass $label"
  } else {
    incr failed
    puts "fail $label: $detail"
  }
}

# the figure of a case must come out within tolerance
proc expect {label script value tolerance} {
  if {[catch {uplevel #0 $script} got]} {
    report $label 0 "raised \"$got\", expected $value"
  } else {
    report $label [expr {abs($got - $value) <= $tolerance}] "gave $got, expected $value"
  }
}

# the case must raise an error, never give a number
proc refuse {label script} {
  if {[catch {uplevel #0 $script} got]} {
    report $label 1 ""
  } else {
    report $label 0 "gave $got, expected an error"
  }
}

proc slack_of {name} {
  worst_slack [report_figures [read_report $::cases/$name]] {slow fast}
}

# worst slack over both checks and both corners
expect "slack: hold at fast is the worst" {slack_of report_clean.log} 0.23 1e-9
expect "slack: hold at slow is the worst" {slack_of report_swapped.log} 0.23 1e-9
expect "slack: a negative setup wins" {slack_of report_setup_fails.log} -1.5 1e-9
refuse "slack: a corner's hold is missing" {slack_of report_no_fast_hold.log}
refuse "slack: no path constrained" {slack_of report_unconstrained.log}
refuse "slack: a port unconstrained" {slack_of report_open_port.log}
refuse "slack: not a number" {slack_of report_garbled.log}
refuse "slack: printed twice" {slack_of report_twice.log}
refuse "slack: no report" {slack_of report_missing.log}

# antenna count and power from the same report
expect "antenna: clean" {count_value [report_figure [report_figures [read_report $cases/report_clean.log]] antenna] antenna} 0 0
expect "antenna: two" {count_value [report_figure [report_figures [read_report $cases/report_swapped.log]] antenna] antenna} 2 0
refuse "antenna: missing" {report_figure [report_figures [read_report $cases/report_no_antenna.log]] antenna}
refuse "antenna: negative" {count_value -1 antenna}
refuse "antenna: a word" {count_value two antenna}
expect "electrical: clean" {count_value [report_figure [report_figures [read_report $cases/report_clean.log]] electrical] electrical} 0 0
expect "electrical: three" {count_value [report_figure [report_figures [read_report $cases/report_swapped.log]] electrical] electrical} 3 0
expect "power: idle" {report_figure [report_figures [read_report $cases/report_clean.log]] idle_power} 9.95e-07 1e-12

# routing violations, the last count after a repair
expect "route: clean" {route_violations [read_report $cases/route_clean.json]} 0 0
expect "route: repaired" {route_violations [read_report $cases/route_repaired.json]} 0 0
expect "route: worsened" {route_violations [read_report $cases/route_worsened.json]} 5 0
refuse "route: cut off" {route_violations [read_report $cases/route_cut.json]}
refuse "route: no count" {route_violations [read_report $cases/route_no_count.json]}
refuse "route: not a count" {route_violations [read_report $cases/route_garbled.json]}

# KLayout DRC items
expect "drc: clean" {drc_violations [read_report $cases/drc_clean.lyrdb]} 0 0
expect "drc: two" {drc_violations [read_report $cases/drc_two.lyrdb]} 2 0
refuse "drc: cut off" {drc_violations [read_report $cases/drc_cut.lyrdb]}
refuse "drc: no item list" {drc_violations [read_report $cases/drc_no_items.lyrdb]}
refuse "drc: no report" {drc_violations [read_report $cases/drc_missing.lyrdb]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
