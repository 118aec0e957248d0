#!/usr/bin/env tclsh
# writes the crossing and result tables of doc/crossings.rst from the runs in build/crossings

set page doc/crossings.rst
set runs build/crossings
set begin_mark ".. begin of the part written by tb/crossings.tcl from build/crossings"
set end_mark ".. end of the part written by tb/crossings.tcl"

# main figure of each bench
set figures {
    bias vx_ref_mv
    comp offset_mv
    integ headroom_v
    lshv delay_ns
    loop pm_deg
    zout min_gohm
    pulse q_err_lsb
    idd supply_ua
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# crossings, in the order of tb/crossings.toml
set crossings {}
set definitions {}
regsub -all -line {^\[\[} [read_file tb/crossings.toml] "\x01\[\[" corners_text
foreach block [split $corners_text "\x01"] {
    if {![string match {\[\[corner\]\]*} $block]} continue
    set fields {}
    foreach key {name process temp vdd vddh res} {
        set value ""
        regexp -line "(?:^|\[\x7b\])$key = \"?(\[^\",\x7d\]+)" $block -> value
        lappend fields [string trim $value]
    }
    lappend crossings [lindex $fields 0]
    lappend definitions $fields
}

# limits of the locked rows, by figure, stretch rows left out
array set limit {}
regsub -all -line {^\[\[} [read_file signoff/elmis.limits.toml] "\x01\[\[" limits_text
foreach block [split $limits_text "\x01"] {
    if {![string match {\[\[spec\]\]*} $block] || [regexp -line {^stretch = true} $block]} continue
    if {[regexp -line {^figure = "([^"]+)"} $block -> figure]} {
        foreach {side words} {min "at least" max "at most"} {
            if {[regexp -line "^$side = (\\S+)" $block -> value]} {
                set limit($figure) "$words $value"
            }
        }
    }
}

# last value printed under a name in a run log
proc figure_value {log name} {
    set value ""
    if {![file exists $log]} {
        return $value
    }
    foreach line [split [read_file $log] "\n"] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S*)" $line -> found]} {
            set value $found
        }
    }
    return $value
}

set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set failures {}
set row_lines {}
set table {}
foreach {bench name} $figures {
    set summary $runs/$bench.log
    set text ""
    if {[file exists $summary]} {
        set text [read_file $summary]
    } else {
        lappend failures "$bench: no output from signoff"
    }
    foreach line [split $text "\n"] {
        if {[string match "row *" $line]} {
            lappend row_lines $line
        }
    }
    set cells [list $bench "``$name``" [expr {[info exists limit($bench.$name)] ? $limit($bench.$name) : "none"}]]
    foreach crossing $crossings {
        set cell "no run"
        if {![regexp -line "^$bench $crossing: (.*)\$" $text -> printed]} {
            lappend failures "$bench at $crossing: not run"
        } elseif {![regexp {^[A-Za-z_][A-Za-z_0-9]*=} $printed]} {
            set cell "failed"
            lappend failures "$bench at $crossing: [string range $printed 0 160]"
        } else {
            # a deck's figures are in run.log, a command bench's in command.log
            set folder $runs/$bench/spec/$bench/$crossing
            set log [expr {[file exists $folder/run.log] ? "$folder/run.log" : "$folder/command.log"}]
            set value [figure_value $log $name]
            if {[regexp $number $value]} {
                set cell [format %.4g $value]
            } else {
                set cell "no value"
                lappend failures "$bench at $crossing: $name printed no number"
            }
        }
        lappend cells $cell
    }
    lappend table $cells
}

# list-tables
proc list_table {rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach cells $rows {
        set first 1
        foreach cell $cells {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return $lines
}

set lines [list $begin_mark "" Crossings --------- ""]
set lines [concat $lines [list_table [concat [list {Crossing Process {Temperature (C)} {vdd (V)} {vddh (V)} Passives}] $definitions]]]
lappend lines "" Results ------- ""
lappend lines "Each cell is the figure as its bench printed it. A run that ended without figures" \
    "reads ``failed``, and a figure printed without a number reads ``no value``."
lappend lines ""
set lines [concat $lines [list_table [concat [list [concat [list Bench Figure Row] $crossings]] $table]]]
lappend lines ""
if {[llength $failures] > 0} {
    lappend lines "Runs without the figure:" ""
    foreach failure $failures {
        lappend lines "- ``[string map {` '} $failure]``"
    }
    lappend lines ""
}
if {[llength $row_lines] > 0} {
    lappend lines "Rows as signoff printed them, each at its worst crossing:" ""
    foreach row $row_lines {
        lappend lines "- $row"
    }
    lappend lines ""
}
lappend lines $end_mark

# replace the generated part of the page
set old [read_file $page]
set start [string first $begin_mark $old]
set stop [string first $end_mark $old]
if {$start < 0 || $stop < $start} {
    puts stderr "$page has no marks for the generated part"
    exit 1
}
set new [string range $old 0 [expr {$start - 1}]][join $lines "\n"][string range $old [expr {$stop + [string length $end_mark]}] end]
set channel [open $page w]
puts -nonewline $channel $new
close $channel

foreach failure $failures {
    puts stderr $failure
}
if {[llength $failures] > 0} {
    exit 1
}
