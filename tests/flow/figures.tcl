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
  worst_slack [report_figures [spice::read_text $::cases/$name]] {slow fast}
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
expect "antenna: clean" {count_value [report_figure [report_figures [spice::read_text $cases/report_clean.log]] antenna] antenna} 0 0
expect "antenna: two" {count_value [report_figure [report_figures [spice::read_text $cases/report_swapped.log]] antenna] antenna} 2 0
refuse "antenna: missing" {report_figure [report_figures [spice::read_text $cases/report_no_antenna.log]] antenna}
refuse "antenna: negative" {count_value -1 antenna}
refuse "antenna: a word" {count_value two antenna}
expect "power: idle" {report_figure [report_figures [spice::read_text $cases/report_clean.log]] idle_power} 9.95e-07 1e-12

# slew, capacitance and fanout violators, once at each corner where a pin violates
proc electrical_of {name} {
  set text [spice::read_text $::cases/$name]
  electrical_violations $text [report_figures $text] {slow fast typical}
}

expect "electrical: clean" {electrical_of report_clean.log} 0 0
expect "electrical: four at slow and one at typical" {electrical_of report_violators.log} 5 0
expect "electrical: two at fast and one at slow, in another order" {electrical_of report_violators_swapped.log} 3 0
refuse "electrical: a corner's list is missing" {electrical_of report_violators_no_fast.log}
refuse "electrical: a corner's list printed twice" {electrical_of report_violators_twice.log}
refuse "electrical: a row split in two" {electrical_of report_violators_split.log}
refuse "electrical: a row under no check" {electrical_of report_violators_no_heading.log}
refuse "electrical: OpenSTA counts one more" {electrical_of report_violators_disagree.log}
refuse "electrical: no OpenSTA count" {electrical_of report_violators_no_count.log}
refuse "electrical: no report" {electrical_of report_missing.log}

# routing violations, the last count after a repair
expect "route: clean" {route_violations [spice::read_text $cases/route_clean.json]} 0 0
expect "route: repaired" {route_violations [spice::read_text $cases/route_repaired.json]} 0 0
expect "route: worsened" {route_violations [spice::read_text $cases/route_worsened.json]} 5 0
refuse "route: cut off" {route_violations [spice::read_text $cases/route_cut.json]}
refuse "route: no count" {route_violations [spice::read_text $cases/route_no_count.json]}
refuse "route: not a count" {route_violations [spice::read_text $cases/route_garbled.json]}

# KLayout DRC items
expect "drc: clean" {drc_violations [spice::read_text $cases/drc_clean.lyrdb]} 0 0
expect "drc: two" {drc_violations [spice::read_text $cases/drc_two.lyrdb]} 2 0
refuse "drc: cut off" {drc_violations [spice::read_text $cases/drc_cut.lyrdb]}
refuse "drc: no item list" {drc_violations [spice::read_text $cases/drc_no_items.lyrdb]}
refuse "drc: no report" {drc_violations [spice::read_text $cases/drc_missing.lyrdb]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
