#!/usr/bin/env tclsh

set params tests/cases/model/tt.params
set benches {build/logic/logic_tb.vvp build/logic/reset_tb.vvp}

if {[info exists env(SIGNOFF_DIR)]} {
    set run $env(SIGNOFF_DIR)
} else {
    set run build/logic/run
}
file mkdir $run

proc fail {message} {
    puts "FAIL $message"
    exit 1
}

# make logic-bench compiles both benches with the RTL and model source lists
foreach bench $benches {
    if {![file exists $bench]} {
        fail "missing $bench (run make logic-bench)"
    }
}
if {![file readable $params]} {
    fail "missing model parameters $params"
}

# one vvp run, its log in the run folder, and the value printed under each name
proc simulate {name bench arguments names} {
    global run
    set log [file join $run $name.log]
    if {[catch {exec vvp -n $bench {*}$arguments > $log 2>@1} message]} {
        fail "$name: vvp failed: $message"
    }
    set file [open $log]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line]} {
            puts "$name: $line"
        }
    }
    if {[regexp -line {^(VVP ERROR|ERROR|FATAL).*$} $text line]} {
        fail "$name: $line"
    }
    set values {}
    foreach key $names {
        set found [regexp -all -line -inline "^$key = (\[0-9\]+)\$" $text]
        if {[llength $found] != 2} {
            fail "$name: no single '$key = N' line in $log"
        }
        dict set values $key [lindex $found 1]
    }
    return $values
}

set logic [simulate logic build/logic/logic_tb.vvp [list +params=$params +noise=0 +seed=1] {checks failures}]
set reset [simulate reset build/logic/reset_tb.vvp {} {reset_unknown}]

puts "checks = [dict get $logic checks]"
puts "failures = [dict get $logic failures]"
puts "reset_unknown = [dict get $reset reset_unknown]"
