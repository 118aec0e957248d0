# Figures from the stock flow's reports, read with spice::read_text. Each proc raises an
# error where a report is missing or cannot be read.
source [file join [file dirname [file normalize [info script]]] .. tb spice_lib.tcl]

# "figure NAME... VALUE" lines that flow/report.tcl prints, as a dict keyed by the names
proc report_figures {text} {
  set figures {}
  foreach line [split $text \n] {
    if {![regexp {^figure\s} $line]} continue
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 3} {
      error "unread figure line: $line"
    }
    set value [lindex $words end]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
      error "figure line without a number: $line"
    }
    set key [lrange $words 1 end-1]
    if {[dict exists $figures $key]} {
      error "figure printed twice: $key"
    }
    dict set figures $key $value
  }
  return $figures
}

proc report_figure {figures key} {
  if {![dict exists $figures $key]} {
    error "no figure '$key' in the report"
  }
  return [dict get $figures $key]
}

# OpenSTA returns about 1e30 where no path is constrained, which is no slack at all.
# check_setup gives 1 only when every port and endpoint is constrained.
proc worst_slack {figures corners} {
  if {[report_figure $figures constrained] != 1} {
    error "the constraints leave a port or an endpoint unconstrained"
  }
  set worst {}
  foreach corner $corners {
    foreach check {setup hold} {
      set slack [report_figure $figures [list slack $check $corner]]
      if {abs($slack) >= 1e20} {
        error "no constrained $check path at the $corner corner"
      }
      if {$worst eq "" || $slack < $worst} {
        set worst $slack
      }
    }
  }
  return $worst
}

proc count_value {value what} {
  if {![string is integer -strict $value] || $value < 0} {
    error "$what is not a count: $value"
  }
  return $value
}

# Detailed routing's violations from its metrics. A repair of antennas routes again
# and appends its own count, so the last count is the routed design's.
proc route_violations {text} {
  set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $text]
  if {![regexp {\}\s*$} $text] || ![llength $found]} {
    error "the routing metrics give no violation count"
  }
  return [count_value [lindex $found end] "the routing violation count"]
}

# items of a KLayout report database; a cut-off file is not read as clean
proc drc_violations {text} {
  if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
    error "the DRC report is not a whole KLayout report database"
  }
  if {![regexp {<items>.*</items>|<items/>} $text]} {
    error "the DRC report holds no item list"
  }
  return [regexp -all {<item>} $text]
}

# Slew, capacitance and fanout violators that flow/report.tcl lists between "checks CORNER"
# and "end checks CORNER" at each corner. A pin counts once at every corner where it
# violates, and the pins listed under each check must be as many as OpenSTA counts.
proc electrical_violations {text figures corners} {
  set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
  set lines [lmap line [split $text \n] {string trimright $line}]
  set count 0
  set pins {slew {} capacitance {} fanout {}}
  foreach corner $corners {
    set first [lsearch -all -exact $lines "checks $corner"]
    set last [lsearch -all -exact $lines "end checks $corner"]
    if {[llength $first] != 1 || [llength $last] != 1 || $last < $first} {
      error "no single check report of the $corner corner"
    }
    set check ""
    foreach line [lrange $lines $first+1 $last-1] {
      if {$line eq "" || [regexp {^-+$} $line] || [regexp {^Pin\s+Limit\s+\w+\s+Slack$} $line]} {
        continue
      }
      if {[regexp {^max (slew|capacitance|fanout)$} $line -> check]} {
        continue
      }
      if {$check ne "" && [regexp "^(\\S+)\\s+$number\\s+$number\\s+-$number \\(VIOLATED\\)\$" $line -> pin]} {
        dict lappend pins $check $pin
        incr count
        continue
      }
      error "unread line in the check report of the $corner corner: $line"
    }
  }
  foreach check {slew capacitance fanout} {
    set counted [count_value [report_figure $figures [list violators $check]] "the $check violator count"]
    set listed [llength [lsort -unique [dict get $pins $check]]]
    if {$listed != $counted} {
      error "OpenSTA counts $counted $check violators, and the check reports list $listed"
    }
  }
  return $count
}
