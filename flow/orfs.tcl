set root [file normalize [file join [file dirname [info script]] ..]]
set config [file join $root flow elmis_ctrl config.mk]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

# synthesis takes the files of RTL_SOURCES under rtl/, so the kit's simulation models stay out
proc rtl_sources {} {
  global root
  if {[catch {exec make -s --no-print-directory -C $root \
      {--eval=print-rtl-sources: ; @echo $(RTL_SOURCES)} print-rtl-sources} listed]} {
    fail "cannot read RTL_SOURCES from the Makefile: $listed"
  }
  set sources {}
  foreach source $listed {
    if {[string match rtl/* $source]} {
      lappend sources [file join $root $source]
    }
  }
  if {![llength $sources]} {
    fail "RTL_SOURCES names no file under rtl/"
  }
  return $sources
}

# one stock-flow target, run in its own work folder on one core
proc orfs {work log args} {
  global config env
  if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
  }
  set work [file normalize $work]
  set home [file normalize $env(FLOW_HOME)]
  if {[string first $home/ $work/] == 0} {
    fail "the work folder $work lies inside FLOW_HOME"
  }
  file mkdir $work
  set command [list make -C $work -f [file join $home Makefile] \
    DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=1 \
    "VERILOG_FILES=[rtl_sources]" {*}$args]
  if {[catch {exec {*}$command > $log 2>@1}]} {
    fail "make [join $args] failed, see $log"
  }
}
