# tclsh tests/idd/run.tcl, from the project root
source [file join [file dirname [info script]] .. .. tb idd_lib.tcl]

set cases [file join $idd::root tests cases idd]
set failures 0
set checks 0

proc check {name condition} {
    global failures checks
    incr checks
    if {![uplevel 1 [list expr $condition]]} {
        puts "FAIL $name"
        incr failures
    }
}

proc fails {name script} {
    global failures checks
    incr checks
    if {![catch {uplevel 1 $script}]} {
        puts "FAIL $name: no error"
        incr failures
    }
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected) + 1e-18}
}

# averaging over whole periods
set times {0 1e-7 1e-7 4e-7 4e-7 5e-7 5e-7 8e-7}
set values {4 4 0 0 4 4 0 0}
check "square wave, a quarter high" {[near [idd::average_over_periods $times $values 0 4e-7 2] 1.0]}
check "square wave doubled" {[near [idd::average_over_periods $times [lmap v $values {expr {2 * $v}}] 0 4e-7 2] 2.0]}
check "one period" {[near [idd::average_over_periods $times $values 0 4e-7 1] 1.0]}
check "window between samples" {[near [idd::average_over_periods {0 1} {0 1} 0.25 0.5 1] 0.5]}
check "ramp of one period" {[near [idd::average_over_periods {0 1e-7} {0 2e-6} 0 1e-7 1] 1e-6]}
fails "window past the waveform" {idd::average_over_periods $times $values 0 4e-7 3}
fails "window before the waveform" {idd::average_over_periods {1 2} {0 0} 0 1 1}
fails "value not a number" {idd::average_over_periods {0 1 2} {0 nan 0} 0 1 2}
fails "no whole period" {idd::average_over_periods $times $values 0 4e-7 0}
fails "lengths differ" {idd::average_over_periods {0 1} {0} 0 1 1}

# wrdata files
lassign [idd::read_wrdata [file join $cases current.data]] times values
check "wrdata samples" {[llength $times] == 4 && [lindex $values 2] == -3.0e-06}
check "wrdata average" {[near [idd::average_over_periods $times $values 0 1e-7 3] -2.0e-6]}
fails "garbled wrdata" {idd::read_wrdata [file join $cases garbled.data]}
fails "missing wrdata" {idd::read_wrdata [file join $cases nothing.data]}

# idle levels and toggles
lassign [idd::read_vcd [file join $cases idle.vcd]] levels toggled
check "escaped scalar" {[dict get $levels write_sync_0_] eq "1"}
check "bus bits" {[dict get $levels rsel.3] eq "0" && [dict get $levels rsel.2] eq "1" && [dict get $levels rsel.0] eq "1"}
check "only clk toggles" {$toggled eq "clk"}
lassign [idd::read_vcd [file join $cases toggling.vcd]] levels toggled
check "gclk toggles" {[lsort $toggled] eq "clk gclk"}
lassign [idd::read_vcd [file join $cases unknown.vcd]] levels toggled
fails "unknown level" {idd::level_of $levels write_sync_0_}
fails "net with no level" {idd::level_of $levels nothing}
check "open output" {[idd::unconnected _NC0] && [idd::unconnected _NC12]}
check "named nets are connected" {![idd::unconnected n3] && ![idd::unconnected _NC] && ![idd::unconnected x_NC0]}
fails "garbled vcd" {idd::read_vcd [file join $cases garbled.vcd]}
fails "missing vcd" {idd::read_vcd [file join $cases nothing.vcd]}

# partition and cover
set kit [idd::read_kit [file join $cases kit.spice]]
check "transistors of a kit cell" {[dict get $kit cell_gate transistors] == 4}
lassign [idd::read_netlist [file join $cases netlist.spice] $kit] ports cells
check "netlist ports" {$ports eq "clk en vdd vss"}
set clock [idd::clock_cells $kit $cells clk]
check "buffer and gate on the clock" {$clock eq "2 5"}
set drivers [idd::drivers $kit $cells]
check "driver of n3" {[dict get $drivers n3] == 3}
set parts [idd::partition $kit $cells $clock 3 6]
check "clock cells in the first part" {[lrange [lindex $parts 0] 0 1] eq "2 5"}
check "parts within their limits" {$parts eq {{2 5} {0 1 3} 4}}
idd::check_cover $parts [llength $cells]
check "clock cells in a part of their own" {[idd::partition $kit $cells $clock 100 100] eq {{2 5} {0 1 3 4}}}
check "parts by cell count" {[idd::partition $kit $cells $clock 2 100] eq {{2 5} {0 1} {3 4}}}
fails "cell in two parts" {idd::check_cover {{2 5} {0 1 3} {4 3}} 6}
fails "cell left out" {idd::check_cover {{2 5} {0 1 3}} 6}
fails "cell outside the netlist" {idd::check_cover {{2 5} {0 1 3} {4 6}} 6}
fails "clock cells over the limit" {idd::partition $kit $cells $clock 1 100}
fails "no clock cell" {idd::clock_cells $kit $cells nothing}
fails "two drivers" {idd::drivers $kit [concat $cells [list [lindex $cells 0]]]}
fails "missing netlist" {idd::read_netlist [file join $cases nothing.spice] $kit}

# ngspice runs of this process, from the process table
proc ngspice_children {} {
    set found {}
    foreach path [glob -nocomplain /proc/\[0-9\]*/stat] {
        if {[catch {spice::read_text $path} stat]} {
            continue
        }
        set name [string range $stat [string first ( $stat]+1 [string last ) $stat]-1]
        set fields [string range $stat [string last ) $stat]+2 end]
        if {$name eq "ngspice" && [lindex $fields 1] == [pid] && [lindex $fields 0] ne "Z"} {
            lappend found [file tail [file dirname $path]]
        }
    }
    return $found
}

# A slow deck runs about a minute, so a run that was not ended shows in its log.
set directory [file join $idd::root build idd stop_test]
file delete -force $directory
file mkdir $directory
set slow "slow rc\nv1 in 0 sin(0 1 1meg)\nr1 in out 1k\nc1 out 0 1n\n.option interp\n.control\nset num_threads=1\ntran 1u 20m 0 1n\necho finished\n.endc\n.end\n"
spice::write_text [file join $directory slow1.sp] $slow
spice::write_text [file join $directory slow2.sp] $slow
spice::write_text [file join $directory broken.sp] "broken\nv1 in 0 1\nm1 in in 0 0 nomodel w=1u l=1u\n.control\ntran 1n 1u\n.endc\n.end\n"

# one run stopped by its process id
set channel [spice::start $directory slow1.sp]
after 500
check "a started run is seen" {[llength [ngspice_children]] == 1}
spice::stop $channel
check "a stopped run is gone" {[llength [ngspice_children]] == 0}
check "a stopped run did not finish" {![regexp -line {^finished$} [spice::read_text [file join $directory slow1.log]]]}

# a broken deck between two slow ones ends them both
set status [catch {spice::run_all [list [list $directory slow1.sp] [list $directory broken.sp] [list $directory slow2.sp]]} message]
check "a broken deck fails its group" {$status == 1 && [string match "*broken.sp*" $message]}
check "the slow runs beside it are gone" {[llength [ngspice_children]] == 0}
foreach deck {slow1 slow2} {
    check "$deck was ended before it finished" {![regexp -line {^finished$} [spice::read_text [file join $directory $deck.log]]]}
}
file delete -force $directory

puts "idd tests: [expr {$checks - $failures}] of $checks passed"
exit [expr {$failures > 0}]
