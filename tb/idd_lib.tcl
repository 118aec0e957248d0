# procedures of the idd bench (tb/idd.tcl) and of its tests (tests/idd/run.tcl)
source [file join [file dirname [file normalize [info script]]] spice_lib.tcl]

namespace eval idd {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # output pins of the kit's cells; every other pin but the supplies is an input
    variable output_pins {X Y Q Q_N GCLK HI LO COUT SUM}
    variable supply_pins {VPWR VPB VGND VNB}

    # clock of the bench, s
    variable period 100e-9
    variable edge 2e-9

    # Storage nodes of the kit's flip-flops, so that each one starts in its idle state. The
    # operating point cannot find the state of a holding latch, and a wrong guess would stay.
    # Each entry gives the clock pin, the clock level at which the master is transparent,
    # the master nodes that carry and invert its level, and the same for the slave.
    variable flops {
        sky130_fd_sc_hd__dfrtp_1 {CLK 0 a_761_289# a_543_47# a_1108_47# a_1283_21#}
        sky130_fd_sc_hd__dfrtn_1 {CLK_N 1 a_761_289# a_543_47# a_1108_47# a_1283_21#}
        sky130_fd_sc_hd__dfstp_1 {CLK 0 a_652_21# a_476_47# a_1032_413# a_1182_261#}
    }
}

# a finite number, as ngspice prints it
proc idd::is_number {text} {
    expr {[string is double -strict $text] && [regexp -nocase {^[-+0-9.e]+$} $text]}
}



# port list and transistor count of every subcircuit of a kit library
proc idd::read_kit {path} {
    set kit [dict create]
    set current ""
    foreach line [split [spice::read_text $path] \n] {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*?)\s*$} $line -> name ports]} {
            set current $name
            dict set kit $name [dict create ports $ports transistors 0 text ""]
        }
        if {$current ne ""} {
            dict with kit $current {
                append text $line\n
                if {[regexp {^X} $line]} {
                    incr transistors
                }
            }
            if {[regexp -nocase {^\.ends} $line]} {
                set current ""
            }
        }
    }
    return $kit
}

# cells of the synthesised netlist as {instance cell nets}, nets in the kit's port order
proc idd::read_netlist {path kit} {
    set cells {}
    set ports ""
    foreach line [split [spice::read_text $path] \n] {
        if {[regexp {^\.SUBCKT\s+elmis_ctrl\s+(.*?)\s*$} $line -> ports]} {
            continue
        }
        if {![regexp {^X} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set cell [lindex $fields end]
        if {![dict exists $kit $cell]} {
            error "cell [lindex $fields 0] is a $cell, which the kit does not hold"
        }
        set nets [lrange $fields 1 end-1]
        if {[llength $nets] != [llength [dict get $kit $cell ports]]} {
            error "cell [lindex $fields 0] has [llength $nets] pins, the kit's $cell [llength [dict get $kit $cell ports]]"
        }
        lappend cells [list [lindex $fields 0] $cell $nets]
    }
    if {$ports eq ""} {
        error "$path holds no subcircuit elmis_ctrl"
    }
    if {[llength $cells] == 0} {
        error "$path holds no cell"
    }
    return [list $ports $cells]
}

# inputs and outputs of one cell as lists of {pin net}
proc idd::cell_pins {kit entry} {
    variable output_pins
    variable supply_pins
    lassign $entry instance cell nets
    set inputs {}
    set outputs {}
    foreach pin [dict get $kit $cell ports] net $nets {
        if {$pin in $supply_pins} {
            continue
        }
        if {$pin in $output_pins} {
            lappend outputs [list $pin $net]
        } else {
            lappend inputs [list $pin $net]
        }
    }
    return [list $inputs $outputs]
}

# the cell index that drives each net; a net with two drivers is refused
proc idd::drivers {kit cells} {
    set drivers [dict create]
    set index 0
    foreach entry $cells {
        foreach pair [lindex [cell_pins $kit $entry] 1] {
            set net [lindex $pair 1]
            if {[dict exists $drivers $net]} {
                error "net $net is driven by two cells"
            }
            dict set drivers $net $index
        }
        incr index
    }
    return $drivers
}

# cells on the free-running clock: those fed from the clock port, and onwards through
# every cell that is not a clock gate
proc idd::clock_cells {kit cells clock} {
    set found {}
    set nets [list $clock]
    while {[llength $nets] > 0} {
        set next {}
        set index 0
        foreach entry $cells {
            if {$index ni $found} {
                foreach pair [lindex [cell_pins $kit $entry] 0] {
                    if {[lindex $pair 1] in $nets} {
                        lappend found $index
                        if {![string match *dlclkp* [lindex $entry 1]]} {
                            foreach output [lindex [cell_pins $kit $entry] 1] {
                                lappend next [lindex $output 1]
                            }
                        }
                        break
                    }
                }
            }
            incr index
        }
        set nets $next
    }
    if {[llength $found] == 0} {
        error "no cell is fed from the clock port $clock"
    }
    return [lsort -integer $found]
}

# Cell indices in parts of at most max_cells cells and max_transistors transistors, the
# clock cells alone in the first part. Cells go in netlist order, which keeps the
# synthesised groups together.
proc idd::partition {kit cells clock_cells max_cells max_transistors} {
    set first {}
    set count 0
    foreach index $clock_cells {
        lappend first $index
        incr count [dict get $kit [lindex $cells $index 1] transistors]
    }
    if {[llength $first] > $max_cells || $count > $max_transistors} {
        error "the clock cells alone exceed a part ([llength $first] cells, $count transistors)"
    }
    # The clock part alone runs with fine time steps, so it holds nothing else. The other
    # parts are static and take long steps.
    set parts [list $first]
    set part {}
    set count 0
    set index 0
    foreach entry $cells {
        if {$index ni $clock_cells} {
            set size [dict get $kit [lindex $entry 1] transistors]
            if {[llength $part] + 1 > $max_cells || $count + $size > $max_transistors} {
                lappend parts $part
                set part {}
                set count 0
            }
            lappend part $index
            incr count $size
        }
        incr index
    }
    if {[llength $part] > 0} {
        lappend parts $part
    }
    return $parts
}

# every cell in exactly one part
proc idd::check_cover {parts count} {
    set seen [dict create]
    foreach part $parts {
        foreach index $part {
            if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
                error "a part holds cell $index, which is not in the netlist"
            }
            if {[dict exists $seen $index]} {
                error "cell $index is in two parts"
            }
            dict set seen $index 1
        }
    }
    if {[dict size $seen] != $count} {
        error "the parts hold [dict size $seen] of $count cells"
    }
}

# Levels of every net at the start of the dump, by the names of the SPICE netlist (a[3]
# becomes a_3_, bit 3 of a bus a.3), and the nets that change after it.
proc idd::read_vcd {path} {
    set names [dict create]
    set levels [dict create]
    set toggled [dict create]
    set phase header
    foreach line [split [spice::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$phase eq "header"} {
            if {[regexp {^\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)\s*(\[(\d+):(\d+)\])?\s*\$end$} $line -> width code name - msb lsb]} {
                set name [string trimleft $name \\]
                if {$width == 1 && $msb eq ""} {
                    set bits [list [string map {[ _ ] _} $name]]
                } elseif {$msb ne "" && $width == abs($msb - $lsb) + 1} {
                    set bits {}
                    set step [expr {$msb >= $lsb ? -1 : 1}]
                    for {set bit $msb} {$bit != $lsb + $step} {incr bit $step} {
                        lappend bits $name.$bit
                    }
                } else {
                    error "cannot read the VCD variable line '$line'"
                }
                dict lappend names $code {*}$bits
            } elseif {[regexp {^\$enddefinitions} $line]} {
                set phase before
            }
            continue
        }
        if {[regexp {^#(\d+)$} $line -> time]} {
            if {$phase eq "dump"} {
                set phase after
            }
            continue
        }
        if {$line eq {$dumpvars}} {
            set phase dump
            continue
        }
        if {[regexp {^\$(end|dumpall|comment.*)$} $line]} {
            continue
        }
        if {[regexp {^([01xzXZ])(\S+)$} $line -> value code]} {
            set values [list [string tolower $value]]
        } elseif {[regexp {^b([01xzXZ]+)\s+(\S+)$} $line -> value code]} {
            set values [split [string tolower $value] ""]
        } else {
            error "cannot read the VCD line '$line'"
        }
        if {![dict exists $names $code]} {
            error "the VCD changes an undeclared variable $code"
        }
        set bits [dict get $names $code]
        # a vector's value is extended on the left with zeros, or x and z
        while {[llength $values] < [llength $bits]} {
            set pad [lindex $values 0]
            set values [linsert $values 0 [expr {$pad eq "1" ? "0" : $pad}]]
        }
        foreach bit $bits value $values {
            if {$phase eq "dump"} {
                dict set levels $bit $value
            } elseif {$phase eq "after"} {
                if {![dict exists $levels $bit]} {
                    error "net $bit changes before the VCD gives its level"
                }
                if {[dict get $levels $bit] ne $value} {
                    dict set toggled $bit 1
                }
            }
        }
    }
    if {[dict size $levels] == 0} {
        error "$path holds no dumped levels"
    }
    return [list $levels [dict keys $toggled]]
}

# Mean of a sampled waveform over count whole periods from start, by the trapezoid rule
# with the ends interpolated.
proc idd::average_over_periods {times values start period count} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "the waveform has [llength $times] times and [llength $values] values"
    }
    if {$period <= 0 || $count < 1} {
        error "no whole period to average over"
    }
    set stop [expr {$start + $period * $count}]
    if {[lindex $times 0] > $start || [lindex $times end] < $stop * (1 - 1e-9)} {
        error "the waveform from [lindex $times 0] to [lindex $times end] s does not cover $start to $stop s"
    }
    set area 0.0
    set previous_time ""
    foreach time $times value $values {
        if {![is_number $time] || ![is_number $value]} {
            error "the waveform holds a sample that is not a number: '$time $value'"
        }
        if {$previous_time ne ""} {
            if {$time < $previous_time} {
                error "the waveform's time goes back at $time s"
            }
            set low [expr {max($previous_time, $start)}]
            set high [expr {min($time, $stop)}]
            if {$high > $low} {
                set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
                set at_low [expr {$previous_value + $slope * ($low - $previous_time)}]
                set at_high [expr {$previous_value + $slope * ($high - $previous_time)}]
                set area [expr {$area + 0.5 * ($at_low + $at_high) * ($high - $low)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($stop - $start)}]
}

# time and value columns of an ngspice wrdata file of one vector
proc idd::read_wrdata {path} {
    set times {}
    set values {}
    foreach line [split [spice::read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 || ![is_number [lindex $fields 0]] || ![is_number [lindex $fields 1]]} {
            error "cannot read the line '$line' of $path"
        }
        lappend times [lindex $fields 0]
        lappend values [lindex $fields 1]
    }
    if {[llength $times] < 2} {
        error "$path holds no waveform"
    }
    return [list $times $values]
}

# figures printed as "NAME = NUMBER"
proc idd::read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            if {![is_number $value]} {
                error "figure $name is not a number: '$value'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc idd::figure {figures name source} {
    if {![dict exists $figures $name]} {
        error "$source printed no $name"
    }
    return [dict get $figures $name]
}

# ngspice in the run folder; a failed measure fails too
variable idd::failures {failed {no such vector}}

proc idd::run_ngspice {directory deck} {
    variable failures
    spice::run $directory $deck $failures
}

# Deck of one part: its cells on a supply of their own, every input from another part held
# at its idle level through 50 Ohm, and the clock port on a 10 MHz source where the part
# holds the clock cells. Returns the deck and the nets whose final level is checked.
proc idd::part_deck {title header kit_file kit cells part drivers levels clock vdd stop} {
    variable flops
    variable period
    variable edge

    set numbers [dict create]
    set lines {}
    set sources {}
    set conditions {}
    set checked {}
    set held [dict create]

    foreach index $part {
        lassign [lindex $cells $index] instance cell nets
        set nodes {}
        foreach net $nets {
            switch -- $net {
                vdd {lappend nodes vpart}
                vss {lappend nodes 0}
                default {
                    if {![dict exists $numbers $net]} {
                        dict set numbers $net n[dict size $numbers]
                    }
                    set node [dict get $numbers $net]
                    lappend nodes $node
                    if {[unconnected $net]} {
                        # an output that the netlist leaves open carries no idle level
                    } elseif {[dict exists $drivers $net] && [dict get $drivers $net] in $part} {
                        if {$node ni $checked} {
                            lappend checked $node
                            lappend conditions "v($node)=[expr {[level_of $levels $net] * $vdd}]"
                        }
                    } elseif {![dict exists $held $net]} {
                        dict set held $net $node
                    }
                }
            }
        }
        lappend lines "$instance [join $nodes] $cell"

        # storage nodes of a flip-flop from its clock, D and Q levels
        if {[dict exists $flops $cell]} {
            lassign [dict get $flops $cell] clock_pin transparent master master_bar slave slave_bar
            set pins [dict create]
            foreach pin [dict get $kit $cell ports] net $nets {
                dict set pins $pin $net
            }
            set q [level_of $levels [dict get $pins Q]]
            set d [level_of $levels [dict get $pins D]]
            set m [expr {[level_of $levels [dict get $pins $clock_pin]] == $transparent ? $d : $q}]
            set name [string tolower $instance]
            foreach {node value} [list $master $m $master_bar [expr {1 - $m}] $slave $q $slave_bar [expr {1 - $q}]] {
                lappend conditions "v($name.$node)=[expr {$value * $vdd}]"
            }
        } elseif {[regexp {__(df|dl|sdf|edf)} $cell] && ![string match *dlclkp* $cell]} {
            error "$cell stores a state that the part decks cannot set"
        }
    }

    dict for {net node} $held {
        if {$net eq $clock} {
            lappend sources "vclock ${node}_source 0 pulse(0 {vdd} 0 $edge $edge [expr {$period / 2 - $edge}] $period)"
        } else {
            lappend sources "vheld_$node ${node}_source 0 [expr {[level_of $levels $net] * $vdd}]"
        }
        lappend sources "rheld_$node ${node}_source $node 50"
    }

    set measures {}
    foreach node $checked {
        lappend measures "meas tran level_[string range $node 1 end] find v($node) at=$stop"
    }

    set text "$title\n\n.include $header\n.include $kit_file\n\n"
    append text "vpart vpart 0 {vdd}\n\n"
    append text "* cells of this part\n[join $lines \n]\n\n"
    append text "* The rest of the logic is static while idle, so these sources stand for it: each holds\n"
    append text "* one input of this part at its idle level from the gate-level run.\n"
    append text "[join $sources \n]\n\n"
    append text "* idle levels, so that every latch starts in its own state\n"
    foreach condition $conditions {
        append text ".ic $condition\n"
    }
    append text "\n.control\nset num_threads=1\nsave i(vpart) [join [lmap node $checked {string cat v( $node )}]]\n"
    # the clock needs fine steps; a static part can take long ones
    set step [expr {[dict exists $held $clock] ? "0.5n" : "20n"}]
    append text "tran $step $stop\nwrdata part_current i(vpart)\n[join $measures \n]\n.endc\n.end\n"
    return [list $text $checked $numbers]
}

# write_spice names an output pin that the netlist leaves open _NC and a number
proc idd::unconnected {net} {
    regexp {^_NC[0-9]+$} $net
}

proc idd::level_of {levels net} {
    if {![dict exists $levels $net]} {
        error "the idle state gives no level for net $net"
    }
    set value [dict get $levels $net]
    if {$value ni {0 1}} {
        error "net $net is $value in the idle state"
    }
    return $value
}
